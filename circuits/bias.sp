.subckt bias en itail ibias_div ibias_bufi ibias_bufq iref_cp vdd vss

* ENABLE
xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter, drives only gates
xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
xoffp vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds every pmos gate at vdd while disabled
xoffn vbn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ grounds the nmos gates while disabled

* BETA MULTIPLIER
xmn1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=1.45 pd=11.5 ps=11.5 $ unit nmos
xmn2 vbp vbn vsrc vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=8 ad=5.8 as=5.8 pd=46.4 ps=46.4 $ four units, K = 4
xr1 vsrc vss vss sky130_fd_pr__res_high_po w=2 l=9.6 $ sets 50 uA
xmp1 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 nf=8 ad=11.6 as=11.6 pd=93 ps=93 $ same unit as every output
xmp2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 nf=8 ad=11.6 as=11.6 pd=93 ps=93 $ matches xmp1

* START-UP
xsup kick enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, a few uA
xsdn kick vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ outruns the weak pull-up once vbn is up
xsof kick enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ keeps the start-up off while disabled
xsin vbp kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls vbp down until vbn rises

* OUTPUTS
xoti itail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 nf=8 ad=11.6 as=11.6 pd=93 ps=93 $ long channel for 0.4 V to 1.4 V compliance
xodv ibias_div vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 nf=8 ad=11.6 as=11.6 pd=93 ps=93 $ as xoti
xobi ibias_bufi vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 nf=8 ad=11.6 as=11.6 pd=93 ps=93 $ as xoti
xobq ibias_bufq vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 nf=8 ad=11.6 as=11.6 pd=93 ps=93 $ as xoti
xocp iref_cp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 nf=8 ad=11.6 as=11.6 pd=93 ps=93 $ as xoti
.ends bias
