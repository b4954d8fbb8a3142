* ----------------------------------------------------------------------------
* block_echo.sp  small body for the tests of block_runs.py
* ----------------------------------------------------------------------------

Vsupply  supply  0  1.5
Rload    supply  0  1k

.control
op
let level = v(supply)
echo probe_level_v = $&level
.endc
