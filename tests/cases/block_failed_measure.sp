* ----------------------------------------------------------------------------
* block_failed_measure.sp  body whose measure fails, for the tests
* ----------------------------------------------------------------------------

Vsupply  supply  0  PULSE(0 1 1n 10p 10p 1n 2n)
Rload    supply  0  1k

.control
tran 10p 5n
let crossing = 99
meas tran crossing when v(supply)=5 rise=1
echo probe_level_v = 1
.endc
