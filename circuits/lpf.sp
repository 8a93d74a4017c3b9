.subckt lpf vctrl vss

* ZERO
xr1 vctrl zero vss sky130_fd_pr__res_high_po w=2 l=72.8 $ R1, 12 kOhm
xc1a zero vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ C1, fourteen 2 pF units
xc1b zero vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ as xc1a
xc1c zero vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ as xc1a
xc1d zero vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ as xc1a
xc1e zero vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ as xc1a
xc1f zero vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ as xc1a
xc1g zero vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ as xc1a
xc1h zero vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ as xc1a
xc1i zero vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ as xc1a
xc1j zero vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ as xc1a
xc1k zero vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ as xc1a
xc1l zero vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ as xc1a
xc1m zero vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ as xc1a
xc1n zero vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ as xc1a

* RIPPLE POLE
* C2 must sit on vctrl itself. The varactor feeds add about 1.1 pF, but each behind 20 kOhm, so without xc2 a
* pump pulse sees little capacitance and vctrl leaves the pump's compliance.
xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3 $ C2, 0.6 pF, C1/C2 about 15 with the feeds, which keeps 55 degrees at ss with R1 at 12 kOhm
.ends lpf
