.subckt pfd ref fb arm clear up upb dn dnb late hold vdd vss

* DETECTOR
xfu ref vdd rstb vss vss vdd vdd upq upqb sky130_fd_sc_hd__dfrbp_1 $ kit flip-flop with both outputs for complementary drive
xfd fb vdd rstb vss vss vdd vdd dnq dnqb sky130_fd_sc_hd__dfrbp_1 $ as xfu

* RESET
xboth upq dnq vss vss vdd vdd both sky130_fd_sc_hd__and2_1 $ smallest and gate
xrd1 both vss vss vdd vdd bothd sky130_fd_sc_hd__buf_1 $ sets the overlap against the dead zone
xrst bothd clear vss vss vdd vdd rstb sky130_fd_sc_hd__nor2_1 $ reset and clear

* OUTPUTS
xoup upqb vss vss vdd vdd up sky130_fd_sc_hd__inv_2 $ drives the pump gates
xoupb upq vss vss vdd vdd upb sky130_fd_sc_hd__inv_2 $ as xoup
xodn dnqb vss vss vdd vdd dn sky130_fd_sc_hd__inv_2 $ as xoup
xodnb dnq vss vss vdd vdd dnb sky130_fd_sc_hd__inv_2 $ as xoup

* LOCK WINDOW
* The error pulse is sampled when the second edge arrives. Its copy through the window delay is then high only if
* the pulse began more than one window earlier, so a single flip-flop latches late once each comparison.
xerr upq dnq vss vss vdd vdd err sky130_fd_sc_hd__xor2_1 $ excludes the reset overlap
xw1 err vss vss vdd vdd errd1 sky130_fd_sc_hd__buf_1 $ window delay, same cell as the reset delay
xw2 errd1 vss vss vdd vdd errd2 sky130_fd_sc_hd__buf_1 $ as xw1
xw3 errd2 vss vss vdd vdd errd3 sky130_fd_sc_hd__buf_1 $ as xw1
xw4 errd3 vss vss vdd vdd errd sky130_fd_sc_hd__buf_1 $ as xw1, four stages make about 250 ps
xclb clear vss vss vdd vdd clearb sky130_fd_sc_hd__inv_1 $ minimum inverter
xlate both errd clearb vss vss vdd vdd late sky130_fd_sc_hd__dfrtp_1 $ sampled by the second edge of each comparison

* MISSING REFERENCE
* dn alone in lock lasts only the phase error, inside the lock window. The window's delayed error, taken further
* through a delay gate, marks dn alone for longer than the hold delay, and the hold then lasts until upq rises.
xhd errd vss vss vdd vdd errdl sky130_fd_sc_hd__dlygate4sd1_1 $ hold 0.5 ns after dn at tt (0.4 to 0.74 ns over corners), above the 250 ps window
xhold arm dnq upqb errdl vss vss vdd vdd hold sky130_fd_sc_hd__and4_1 $ armed, dn alone, error older than the delay
.ends pfd
