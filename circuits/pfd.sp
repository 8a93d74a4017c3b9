.subckt pfd ref fb arm clear up upb dn dnb late hold vdd vss

* DETECTOR
xfu ref vdd rstb vss vss vdd vdd upq upqb sky130_fd_sc_hd__dfrbp_1
xfd fb vdd rstb vss vss vdd vdd dnq dnqb sky130_fd_sc_hd__dfrbp_1

* RESET
xboth upq dnq vss vss vdd vdd both sky130_fd_sc_hd__and2_1
xrd1 both vss vss vdd vdd bothd sky130_fd_sc_hd__buf_1 $ sets the overlap against the dead zone
xrst bothd clear vss vss vdd vdd rstb sky130_fd_sc_hd__nor2_1

* OUTPUTS
xoup upqb vss vss vdd vdd up sky130_fd_sc_hd__inv_2
xoupb upq vss vss vdd vdd upb sky130_fd_sc_hd__inv_2
xodn dnqb vss vss vdd vdd dn sky130_fd_sc_hd__inv_2
xodnb dnq vss vss vdd vdd dnb sky130_fd_sc_hd__inv_2

* LOCK WINDOW
* The error pulse is sampled when the second edge arrives. Its copy through the window delay is then high only if
* the pulse began more than one window earlier, so a single flip-flop latches late once each comparison.
xerr upq dnq vss vss vdd vdd err sky130_fd_sc_hd__xor2_1
xw1 err vss vss vdd vdd errd1 sky130_fd_sc_hd__buf_1
xw2 errd1 vss vss vdd vdd errd2 sky130_fd_sc_hd__buf_1
xw3 errd2 vss vss vdd vdd errd sky130_fd_sc_hd__buf_1
xclb clear vss vss vdd vdd clearb sky130_fd_sc_hd__inv_1
xlate both errd clearb vss vss vdd vdd late sky130_fd_sc_hd__dfrtp_1

* MISSING REFERENCE
xarb arm vss vss vdd vdd armb sky130_fd_sc_hd__inv_1
xhrs upq armb vss vss vdd vdd holdrb sky130_fd_sc_hd__nor2_1
xhold fb dnq holdrb vss vss vdd vdd hold sky130_fd_sc_hd__dfrtp_1
.ends pfd
