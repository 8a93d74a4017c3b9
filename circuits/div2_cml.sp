.subckt div2_cml ip in qp qn op on ibias vdd vss

* BIAS CURRENT
* The ibias pin feeds only the amplifier's tail and holds its source off while the bias cell is disabled.
xrsh ibias nd vss sky130_fd_pr__res_high_po w=0.35 l=5.1 $ 6 kohm, lifts ibias to about 1 V for xoff
xdia nd nd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reference of the amplifier's tail, the tails' own unit

* SWING CONTROL
* The bias current spreads from 34 to 83 uA over the supply and temperature crossings, so the tails are not
* copies of it. An amplifier sets them so that a replica load drops 0.25 vdd, and the swing stays large
* enough to clock div16_tspc at every crossing. The clock gates sit one resistor drop above the tails' diode,
* and that drop scales with the swing, so the tails and the clock pairs keep their headroom at every corner.
xrt1 vdd vr vss sky130_fd_pr__res_high_po w=0.35 l=40 $ reference divider, vr at 0.75 vdd
xrt2 vr vss vss sky130_fd_pr__res_high_po w=0.35 l=120
xrr1 vdd rr1 vss sky130_fd_pr__res_high_po w=1 l=2.5 $ replica load, eight latch loads in series
xrr2 rr1 rr2 vss sky130_fd_pr__res_high_po w=1 l=2.5
xrr3 rr2 rr3 vss sky130_fd_pr__res_high_po w=1 l=2.5
xrr4 rr3 rr4 vss sky130_fd_pr__res_high_po w=1 l=2.5
xrr5 rr4 rr5 vss sky130_fd_pr__res_high_po w=1 l=2.5
xrr6 rr5 rr6 vss sky130_fd_pr__res_high_po w=1 l=2.5
xrr7 rr6 rr7 vss sky130_fd_pr__res_high_po w=1 l=2.5
xrr8 rr7 rx vss sky130_fd_pr__res_high_po w=1 l=2.5
xrck rx cb rt vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one eighth of the clock pair at its crossing, so rt sits where the tails do
xrtl rt nt vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one eighth of a latch tail
xat at nd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the bias current, so the swing settles within 80 ns of enable
xap ad vr at vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long pair for a few mV of offset
xan ag rx at vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xam ad ad vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ eight times the pair, the pfet being weaker, keeps the pair out of triode when hot
xao ag ad vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcc ag vdd sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF dominant pole, a 20 mV step at the replica settles with under 16 % overshoot
xoff ag ibias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, since ibias sits near 1 V while enabled
xsrc cb ag vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=2.9 pd=22.9 ps=22.9 $ 64 to 77 uA into the diode over the corners with its gate 0.67 to 1.18 V, clear of the amplifier's limits
xrsc cb nt vss sky130_fd_pr__res_high_po w=1 l=10 $ clock bias 0.24 to 0.27 V above the diode
xdtl nt nt vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of every tail

* CLOCK COUPLING
* The tank common mode is set by the oscillator and moves with band and corner, so the clock is AC-coupled.
xcip ip ckp sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5 $ 60 fF, five times the gate load
xcin in ckn sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xrbp ckp cb vss sky130_fd_pr__res_high_po w=0.35 l=19.2 $ 20 kohm, corner near 130 MHz
xrbn ckn cb vss sky130_fd_pr__res_high_po w=0.35 l=19.2

* MASTER LATCH
xtm tm nt vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ eight units, 0.49 mA at tt and 4 GHz from the swing control
xmck ms ckp tm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmhd ml ckn tm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdp mn on ms vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ slave fed back inverted
xmdn mp op ms vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmlp mn mp ml vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmln mp mn ml vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrmp vdd mp vss sky130_fd_pr__res_high_po w=1 l=2.5 $ 1.2 kohm, 0.5 V swing
xrmn vdd mn vss sky130_fd_pr__res_high_po w=1 l=2.5

* SLAVE LATCH
xts ts nt vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=4.64 as=4.64 pd=32.6 ps=32.6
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
* drains at vdd. It is 9.5 um wide rather than 8 um, because drains at vdd show less gate
* capacitance than drains on a latch, and this width matches the I input at 4 GHz.
xcqp qp dqp sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcqn qn dqn sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xrqp dqp cb vss sky130_fd_pr__res_high_po w=0.35 l=19.2
xrqn dqn cb vss sky130_fd_pr__res_high_po w=0.35 l=19.2
xtd td nt vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=16 ad=9.28 as=9.28 pd=64.6 ps=64.6
xdqp vdd dqp td vss sky130_fd_pr__nfet_01v8_lvt w=9.5 l=0.15 nf=2 ad=1.38 as=2.75 pd=10.66 ps=20.16
xdqn vdd dqn td vss sky130_fd_pr__nfet_01v8_lvt w=9.5 l=0.15 nf=2 ad=1.38 as=2.75 pd=10.66 ps=20.16
.ends div2_cml
