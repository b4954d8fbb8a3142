two output words, code changing with the rising edge of valid
* ----------------------------------------------------------------------------
* strobe.cir    two output words for the capture tests
* ----------------------------------------------------------------------------

vvalid valid 0 pulse(0 1.2 2n 0.1n 0.1n 2.4n 5n)
vchan  chan  0 pwl(0 0 7n 0 7.1n 1.2)
vc7    code7 0 pwl(0 0 2n 0 2.1n 1.2 7n 1.2 7.1n 0)
vc6    code6 0 0
vc5    code5 0 0
vc4    code4 0 0
vc3    code3 0 0
vc2    code2 0 0
vc1    code1 0 0
vc0    code0 0 pwl(0 0 7n 0 7.1n 1.2)
.control
set wr_singlescale
set wr_vecnames
tran 0.1n 10n
wrdata strobe.txt v(valid) v(chan) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
.end
