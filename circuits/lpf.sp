.subckt lpf vctrl vss

* ZERO
xr1 vctrl zero vss sky130_fd_pr__res_high_po w=2 l=73 $ R1, 12 kOhm
xc1a zero vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ C1, ten 2 pF units
xc1b zero vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ as xc1a
xc1c zero vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ as xc1a
xc1d zero vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ as xc1a
xc1e zero vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ as xc1a
xc1f zero vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ as xc1a
xc1g zero vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ as xc1a
xc1h zero vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ as xc1a
xc1i zero vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ as xc1a
xc1j zero vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ as xc1a

* RIPPLE POLE
* No capacitor of its own: the varactor feeds and pump junctions put about 1.2 pF on vctrl, which with C1 makes
* C1/C2 about 16.6 and the phase margin near 63 deg before sampling.
.ends lpf
