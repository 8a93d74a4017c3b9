* a tracking DAC with a known answer for the tdac deck
* vtrack is 0.28 V plus 10 mV a code, with EXTRA more from code 64 up. It follows the code through 1 pF
* charged through RISE while rising and FALL while falling, and the DAC draws 45 uA from vdd.
.subckt tdac code6 code5 code4 code3 code2 code1 code0 vtrack vdd vss
bcode target vss v = 0.28 + 0.01*(64*u(v(code6) - 0.9) + 32*u(v(code5) - 0.9) + 16*u(v(code4) - 0.9)
+ + 8*u(v(code3) - 0.9) + 4*u(v(code2) - 0.9) + 2*u(v(code1) - 0.9) + u(v(code0) - 0.9))
+ + EXTRA*u(v(code6) - 0.9)
bcharge vss level i = (v(target) - v(level))/(v(target) > v(level) ? RISE : FALL)
clevel level vss 1p
eout vtrack vss level vss 1
rsupply vdd vss 40k
.ends tdac
