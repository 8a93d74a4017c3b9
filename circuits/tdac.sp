.subckt tdac code6 code5 code4 code3 code2 code1 code0 vtrack vdd vss

* STRING
* Every element is the same unit, so the taps keep their ratio at every res corner. Each end of 27.25 units
* is 27 units and four in parallel, which puts code 0 at 0.15 vdd and code 127 at 0.85 vdd. The coarse taps
* c0 to c7 are 16 units apart. Code0 to code3 put their units in the string either below the coarse taps or
* above them, so 181.5 units are in use at every code and a fine code of f raises every coarse tap by f units.

* END BELOW
xrlo1 vss lo1 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ quarter unit with xrlo2 to xrlo4
xrlo2 vss lo1 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo1
xrlo3 vss lo1 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo1
xrlo4 vss lo1 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo1
xrlo5 lo1 lo2 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ 1.2 kOhm, 218 kOhm and 8.2 uA in all at tt, which leaves the current for the driver
xrlo6 lo2 lo3 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrlo7 lo3 lo4 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrlo8 lo4 lo5 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrlo9 lo5 lo6 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrlo10 lo6 lo7 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrlo11 lo7 lo8 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrlo12 lo8 lo9 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrlo13 lo9 lo10 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrlo14 lo10 lo11 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrlo15 lo11 lo12 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrlo16 lo12 lo13 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrlo17 lo13 lo14 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrlo18 lo14 lo15 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrlo19 lo15 lo16 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrlo20 lo16 lo17 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrlo21 lo17 lo18 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrlo22 lo18 lo19 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrlo23 lo19 lo20 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrlo24 lo20 lo21 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrlo25 lo21 lo22 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrlo26 lo22 lo23 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrlo27 lo23 lo24 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrlo28 lo24 lo25 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrlo29 lo25 lo26 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrlo30 lo26 lo27 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrlo31 lo27 f0 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5

* FINE UNITS BELOW, CODE0 NEXT TO THE END
xrd0_0 fs0 f1 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrd1_0 fs1 fs1_1 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrd1_1 fs1_1 f2 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrd2_0 fs2 fs2_1 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrd2_1 fs2_1 fs2_2 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrd2_2 fs2_2 fs2_3 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrd2_3 fs2_3 f3 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrd3_0 fs3 fs3_1 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrd3_1 fs3_1 fs3_2 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrd3_2 fs3_2 fs3_3 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrd3_3 fs3_3 fs3_4 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrd3_4 fs3_4 fs3_5 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrd3_5 fs3_5 fs3_6 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrd3_6 fs3_6 fs3_7 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrd3_7 fs3_7 c0 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5

* COARSE UNITS, A TAP EVERY 16
xrc0_0 c0 c0_1 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrc0_1 c0_1 c0_2 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrc0_2 c0_2 c0_3 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrc0_3 c0_3 c0_4 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrc0_4 c0_4 c0_5 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrc0_5 c0_5 c0_6 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrc0_6 c0_6 c0_7 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrc0_7 c0_7 c0_8 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrc0_8 c0_8 c0_9 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrc0_9 c0_9 c0_10 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrc0_10 c0_10 c0_11 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrc0_11 c0_11 c0_12 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrc0_12 c0_12 c0_13 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrc0_13 c0_13 c0_14 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrc0_14 c0_14 c0_15 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrc0_15 c0_15 c1 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrc1_0 c1 c1_1 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrc1_1 c1_1 c1_2 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrc1_2 c1_2 c1_3 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrc1_3 c1_3 c1_4 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrc1_4 c1_4 c1_5 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrc1_5 c1_5 c1_6 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrc1_6 c1_6 c1_7 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrc1_7 c1_7 c1_8 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrc1_8 c1_8 c1_9 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrc1_9 c1_9 c1_10 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrc1_10 c1_10 c1_11 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrc1_11 c1_11 c1_12 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrc1_12 c1_12 c1_13 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrc1_13 c1_13 c1_14 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrc1_14 c1_14 c1_15 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrc1_15 c1_15 c2 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrc2_0 c2 c2_1 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrc2_1 c2_1 c2_2 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrc2_2 c2_2 c2_3 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrc2_3 c2_3 c2_4 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrc2_4 c2_4 c2_5 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrc2_5 c2_5 c2_6 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrc2_6 c2_6 c2_7 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrc2_7 c2_7 c2_8 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrc2_8 c2_8 c2_9 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrc2_9 c2_9 c2_10 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrc2_10 c2_10 c2_11 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrc2_11 c2_11 c2_12 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrc2_12 c2_12 c2_13 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrc2_13 c2_13 c2_14 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrc2_14 c2_14 c2_15 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrc2_15 c2_15 c3 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrc3_0 c3 c3_1 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrc3_1 c3_1 c3_2 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrc3_2 c3_2 c3_3 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrc3_3 c3_3 c3_4 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrc3_4 c3_4 c3_5 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrc3_5 c3_5 c3_6 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrc3_6 c3_6 c3_7 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrc3_7 c3_7 c3_8 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrc3_8 c3_8 c3_9 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrc3_9 c3_9 c3_10 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrc3_10 c3_10 c3_11 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrc3_11 c3_11 c3_12 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrc3_12 c3_12 c3_13 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrc3_13 c3_13 c3_14 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrc3_14 c3_14 c3_15 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrc3_15 c3_15 c4 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrc4_0 c4 c4_1 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrc4_1 c4_1 c4_2 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrc4_2 c4_2 c4_3 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrc4_3 c4_3 c4_4 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrc4_4 c4_4 c4_5 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrc4_5 c4_5 c4_6 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrc4_6 c4_6 c4_7 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrc4_7 c4_7 c4_8 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrc4_8 c4_8 c4_9 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrc4_9 c4_9 c4_10 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrc4_10 c4_10 c4_11 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrc4_11 c4_11 c4_12 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrc4_12 c4_12 c4_13 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrc4_13 c4_13 c4_14 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrc4_14 c4_14 c4_15 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrc4_15 c4_15 c5 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrc5_0 c5 c5_1 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrc5_1 c5_1 c5_2 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrc5_2 c5_2 c5_3 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrc5_3 c5_3 c5_4 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrc5_4 c5_4 c5_5 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrc5_5 c5_5 c5_6 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrc5_6 c5_6 c5_7 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrc5_7 c5_7 c5_8 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrc5_8 c5_8 c5_9 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrc5_9 c5_9 c5_10 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrc5_10 c5_10 c5_11 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrc5_11 c5_11 c5_12 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrc5_12 c5_12 c5_13 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrc5_13 c5_13 c5_14 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrc5_14 c5_14 c5_15 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrc5_15 c5_15 c6 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrc6_0 c6 c6_1 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrc6_1 c6_1 c6_2 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrc6_2 c6_2 c6_3 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrc6_3 c6_3 c6_4 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrc6_4 c6_4 c6_5 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrc6_5 c6_5 c6_6 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrc6_6 c6_6 c6_7 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrc6_7 c6_7 c6_8 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrc6_8 c6_8 c6_9 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrc6_9 c6_9 c6_10 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrc6_10 c6_10 c6_11 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrc6_11 c6_11 c6_12 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrc6_12 c6_12 c6_13 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrc6_13 c6_13 c6_14 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrc6_14 c6_14 c6_15 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrc6_15 c6_15 c7 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5

* FINE UNITS ABOVE, CODE0 NEXT TO THE END
xru3_0 c7 us3_1 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xru3_1 us3_1 us3_2 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xru3_2 us3_2 us3_3 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xru3_3 us3_3 us3_4 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xru3_4 us3_4 us3_5 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xru3_5 us3_5 us3_6 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xru3_6 us3_6 us3_7 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xru3_7 us3_7 us3 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xru2_0 u3 us2_1 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xru2_1 us2_1 us2_2 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xru2_2 us2_2 us2_3 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xru2_3 us2_3 us2 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xru1_0 u2 us1_1 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xru1_1 us1_1 us1 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xru0_0 u1 us0 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5

* END ABOVE
xrhi31 u0 hi27 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrhi30 hi27 hi26 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrhi29 hi26 hi25 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrhi28 hi25 hi24 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrhi27 hi24 hi23 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrhi26 hi23 hi22 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrhi25 hi22 hi21 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrhi24 hi21 hi20 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrhi23 hi20 hi19 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrhi22 hi19 hi18 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrhi21 hi18 hi17 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrhi20 hi17 hi16 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrhi19 hi16 hi15 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrhi18 hi15 hi14 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrhi17 hi14 hi13 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrhi16 hi13 hi12 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrhi15 hi12 hi11 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrhi14 hi11 hi10 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrhi13 hi10 hi9 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrhi12 hi9 hi8 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrhi11 hi8 hi7 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrhi10 hi7 hi6 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrhi9 hi6 hi5 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrhi8 hi5 hi4 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrhi7 hi4 hi3 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrhi6 hi3 hi2 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrhi5 hi2 hi1 vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrlo5
xrhi4 hi1 vdd vss sky130_fd_pr__res_high_po w=1.41 l=4 $ quarter unit with xrhi1 to xrhi3
xrhi3 hi1 vdd vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrhi4
xrhi2 hi1 vdd vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrhi4
xrhi1 hi1 vdd vss sky130_fd_pr__res_high_po w=1.41 l=4 $ as xrhi4

* CODE BUFFERS
xi0b code0 vss vss vdd vdd sel0b sky130_fd_sc_hd__inv_1 $ the pin sees one small gate
xi0t sel0b vss vss vdd vdd sel0 sky130_fd_sc_hd__inv_1 $ true line, both lines static between code changes
xi1b code1 vss vss vdd vdd sel1b sky130_fd_sc_hd__inv_1 $ as xi0b
xi1t sel1b vss vss vdd vdd sel1 sky130_fd_sc_hd__inv_1 $ as xi0t
xi2b code2 vss vss vdd vdd sel2b sky130_fd_sc_hd__inv_1 $ as xi0b
xi2t sel2b vss vss vdd vdd sel2 sky130_fd_sc_hd__inv_1 $ as xi0t
xi3b code3 vss vss vdd vdd sel3b sky130_fd_sc_hd__inv_1 $ as xi0b
xi3t sel3b vss vss vdd vdd sel3 sky130_fd_sc_hd__inv_1 $ as xi0t
xi4b code4 vss vss vdd vdd sel4b sky130_fd_sc_hd__inv_1 $ as xi0b
xi4t sel4b vss vss vdd vdd sel4 sky130_fd_sc_hd__inv_1 $ as xi0t
xi5b code5 vss vss vdd vdd sel5b sky130_fd_sc_hd__inv_1 $ as xi0b
xi5t sel5b vss vss vdd vdd sel5 sky130_fd_sc_hd__inv_1 $ as xi0t
xi6b code6 vss vss vdd vdd sel6b sky130_fd_sc_hd__inv_1 $ as xi0b

* FINE SWITCHES
* Each fine bit has a switch in series with its units and a bypass, driven from opposite lines and placed on
* the node that only the lower bits move. One of the pair is in series at either value of the bit, so its
* on-resistance drops out of the steps, and at a code change the channel charge of one cancels the other's.
* Note that a carry out of code3 moves every coarse tap by up to 15 units, which sets the 63 to 64 settling.
xsd0 f0 sel0 fs0 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt, about 0.4 kOhm near 0.2 vdd at ss
xbd0 f0 sel0b f1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xsd0, the same node and Ron, so they cancel in the step
xsd1 f1 sel1 fs1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xsd0
xbd1 f1 sel1b f2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xbd0
xsd2 f2 sel2 fs2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xsd0
xbd2 f2 sel2b f3 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xbd0
xsd3 f3 sel3 fs3 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xsd0
xbd3 f3 sel3b c0 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xbd0
xsu0 u0 sel0 us0 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=2.32 pd=18.56 ps=18.56 $ 0.4 kOhm near 0.8 vdd at ss, a third of a unit
xbu0 u0 sel0b u1 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=2.32 pd=18.56 ps=18.56 $ as xsu0
xsu1 u1 sel1 us1 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=2.32 pd=18.56 ps=18.56 $ as xsu0
xbu1 u1 sel1b u2 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=2.32 pd=18.56 ps=18.56 $ as xsu0
xsu2 u2 sel2 us2 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=2.32 pd=18.56 ps=18.56 $ as xsu0
xbu2 u2 sel2b u3 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=2.32 pd=18.56 ps=18.56 $ as xsu0
xsu3 u3 sel3 us3 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=2.32 pd=18.56 ps=18.56 $ as xsu0
xbu3 u3 sel3b c7 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=2.32 pd=18.56 ps=18.56 $ as xsu0

* COARSE TREE
* Taps c0 to c3 never rise above 0.497 vdd and c4 to c7 never fall below 0.503 vdd, so each half of the tree
* is a single polarity. Both output devices take sel6b, which turns on one of them at a time.
xm0 c0 sel4b m0 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, about 2.1 kOhm near mid-rail at ss, wider gates share more charge with the tap
xm1 c1 sel4 m0 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xm0
xm2 c2 sel4b m1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xm0
xm3 c3 sel4 m1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xm0
xm4 c4 sel4 m2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt at its shortest length, about 4.9 kOhm near mid-rail at ss
xm5 c5 sel4b m2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xm4
xm6 c6 sel4 m3 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xm4
xm7 c7 sel4b m3 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xm4
xn0 m0 sel5b nlo vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xm0
xn1 m1 sel5 nlo vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xm0
xn2 m2 sel5 nhi vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xm4
xn3 m3 sel5b nhi vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xm4
xo0 nlo sel6b tap vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xm0
xo1 nhi sel6b tap vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xm4

* DRIVER
* A two-stage amplifier in unity gain drives vtrack, because the tracking slices draw about 2.8 pC when the
* core starts (264 fF coupling capacitors, scaled from 2.3 pC at 216 fF). Its input pair is native, so the
* tail stays in saturation at 0.15 vdd, and the folded cascode keeps the pair out of triode at 0.85 vdd.

* BIAS
xbp cascode cascode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds xf1 and xf2 near 0.25 V; a narrower diode left the pair in triode at the top code when fast and hot
xrb cascode bias vss sky130_fd_pr__res_high_po w=0.35 l=200 $ 190 kOhm, 2 uA at tt
xbn bias bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long, the reference that the tail, sinks and output mirror

* INPUT STAGE
xtail tail bias vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 14.1 uA at tt, half as much again as at w=8, so the pair's gm divides the sinks' noise further
xin1 fold1 vtrack tail vss sky130_fd_pr__nfet_03v3_nvt w=8 l=0.9 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ native, its threshold near 0 V works from 0.15 to 0.85 vdd; the longest length the model bins, wide for the noise
xin2 fold2 tap tail vss sky130_fd_pr__nfet_03v3_nvt w=8 l=0.9 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xin1
xf1 fold1 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 8.2 uA at tt, long so that its noise stays below the pair's
xf2 fold2 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xf1
xc1 gate cascode fold1 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ cascode in weak inversion, lvt for the headroom of xf1; narrower than w=4 to hold the folding nodes up at the sinks' lower current, for the pair's headroom at the top code
xc2 drive cascode fold2 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as xc1
xs1 gate bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1.2 uA at tt through each cascode; long and at a lower current, since at w=2 l=2 the sinks led the noise
xs2 drive bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xs1

* OUTPUT STAGE
* The Miller capacitor pulls drive down with vtrack, so the output device answers the start at once. The zero
* resistor puts the crossover between 8 and 40 MHz with at least 81 degrees of margin into the slices' feeds
* (loop broken at xin1's gate, codes 0, 64 and 127 at tt, ss and ff, hand ac runs on the schematic), and it
* shortens the overshoot after the start, which with 28 kOhm lasted about 60 ns at ss.
xout vtrack drive vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.35 nf=4 ad=5.8 as=5.8 pd=44 ps=44 $ sources the start's 200 uA peak; standard threshold so that drive sits near 0.8 V, inside the cascode's range
xsink vtrack bias vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 14 uA at tt
xcc vtrack zero sky130_fd_pr__cap_mim_m3_1 w=18 l=18 $ 0.65 pF, which with the pair's gm sets the crossover
xrz zero drive vss sky130_fd_pr__res_high_po w=0.35 l=50 $ 46 kOhm, a zero below the crossover

* WIRE LOADS
* The fine lines reach both ends of the string, and the code4 lines cross the coarse taps.
cwsel0 sel0 vss 30f
cwsel0b sel0b vss 30f
cwsel1 sel1 vss 30f
cwsel1b sel1b vss 30f
cwsel2 sel2 vss 30f
cwsel2b sel2b vss 30f
cwsel3 sel3 vss 30f
cwsel3b sel3b vss 30f
cwsel4 sel4 vss 20f
cwsel4b sel4b vss 20f
cwsel5 sel5 vss 10f
cwsel5b sel5b vss 10f
cwsel6b sel6b vss 10f
cwm0 m0 vss 5f
cwm1 m1 vss 5f
cwm2 m2 vss 5f
cwm3 m3 vss 5f
cwnlo nlo vss 10f
cwnhi nhi vss 10f
cwtap tap vss 10f
cwtail tail vss 3f
cwfold1 fold1 vss 3f
cwfold2 fold2 vss 3f
cwgate gate vss 3f
cwdrive drive vss 5f
cwbias bias vss 5f
cwcascode cascode vss 3f
cwvtrack vtrack vss 10f
.ends tdac
