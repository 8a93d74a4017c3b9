.subckt lpf vctrl vss

* ZERO
xr1 vctrl zero vss sky130_fd_pr__res_high_po w=2 l=85 $ R1, 14 kOhm
xc1a zero vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ C1, eight 2 pF units
xc1b zero vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ as xc1a
xc1c zero vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ as xc1a
xc1d zero vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ as xc1a
xc1e zero vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ as xc1a
xc1f zero vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ as xc1a
xc1g zero vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ as xc1a
xc1h zero vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ as xc1a

* RIPPLE POLE
xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=18.7 l=18.7 $ C2 less the 0.3 pF of varactor wells
.ends lpf
