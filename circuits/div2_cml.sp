.subckt div2_cml ip in qp qn op on ibias vdd vss

* BIAS
* The clock gates are biased at the ibias pin, one resistor drop above the diode, so the tails keep about 0.3 V.
xrsh ibias nd vss sky130_fd_pr__res_high_po w=0.35 l=5.1 $ 6 kohm, 0.3 V shift at 50 uA
xdia nd nd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of every tail

* CLOCK COUPLING
* The tank common mode is set by the oscillator and moves with band and corner, so the clock is AC-coupled.
xcip ip ckp sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5 $ 60 fF, five times the gate load
xcin in ckn sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xrbp ckp ibias vss sky130_fd_pr__res_high_po w=0.35 l=19.2 $ 20 kohm, corner near 130 MHz
xrbn ckn ibias vss sky130_fd_pr__res_high_po w=0.35 l=19.2

* MASTER LATCH
xtm tm nd vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ 0.4 mA
xmck ms ckp tm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmhd ml ckn tm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdp mn on ms vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ slave fed back inverted
xmdn mp op ms vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmlp mn mp ml vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmln mp mn ml vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrmp vdd mp vss sky130_fd_pr__res_high_po w=1 l=2.5 $ 1.2 kohm, 0.5 V swing
xrmn vdd mn vss sky130_fd_pr__res_high_po w=1 l=2.5

* SLAVE LATCH
xts ts nd vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=4.64 as=4.64 pd=32.6 ps=32.6
xsck ss ckn ts vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xshd sl ckp ts vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsdp on mp ss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsdn op mn ss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xslp on op sl vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsln op on sl vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrsp vdd op vss sky130_fd_pr__res_high_po w=1 l=2.5
xrsn vdd on vss sky130_fd_pr__res_high_po w=1 l=2.5

* OUTPUTS
cwop op vss 4f
cwon on vss 4f

* DUMMY ON Q
* Each clock phase drives two clock devices, so the dummy is one pair on a double tail with
* drains at vdd. It is 9.4 um wide rather than 8 um, because drains at vdd show less gate
* capacitance than drains on a latch, and this width matches the I input at 4 GHz.
xcqp qp dqp sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcqn qn dqn sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xrqp dqp ibias vss sky130_fd_pr__res_high_po w=0.35 l=19.2
xrqn dqn ibias vss sky130_fd_pr__res_high_po w=0.35 l=19.2
xtd td nd vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=16 ad=9.28 as=9.28 pd=64.6 ps=64.6
xdqp vdd dqp td vss sky130_fd_pr__nfet_01v8_lvt w=9.4 l=0.15 nf=2 ad=1.36 as=2.73 pd=10.6 ps=19.96
xdqn vdd dqn td vss sky130_fd_pr__nfet_01v8_lvt w=9.4 l=0.15 nf=2 ad=1.36 as=2.73 pd=10.6 ps=19.96
.ends div2_cml
