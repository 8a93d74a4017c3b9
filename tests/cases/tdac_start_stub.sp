* a tracking DAC with a known answer for the tdac_start deck
* vtrack falls by ten LSB at 200 ns and returns linearly over the code's ramp, so it is back within one LSB
* after 0.9 of the ramp. Its noise is that of 1 kOhm times the code's gain.
.subckt tdac code5 code4 code3 code2 code1 code0 vtrack vdd vss
rnoise noise vss 1k
bout vtrack vss v = 0.3 + 0.3*v(code5) + 0.1*v(code0)
+ - 0.2*u(time - 200n)*max(0, min(1, (200n + RAMP - time)/RAMP))
+ + GAIN*v(noise)
.ends tdac
