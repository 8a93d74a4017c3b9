.subckt qvco_core ip in qp qn vctrl vtrack band4 band3 band2 band1 band0 itail vdd vss

* TANK I PAIRS
xpi1 ip in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=0.35 nf=24 ad=13.9 as=13.9 pd=110 ps=110 $ lvt, a standard pfet gives under 10 uA/um at 0.9 V
xpi2 in ip vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=0.35 nf=24 ad=13.9 as=13.9 pd=110 ps=110
xni1 ip in si vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=16 ad=4.64 as=4.64 pd=41.6 ps=41.6 $ gm for start-up with both tails on
xni2 in ip si vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=16 ad=4.64 as=4.64 pd=41.6 ps=41.6
xci1 ip cqp si vss sky130_fd_pr__nfet_01v8_lvt w=12.8 l=0.15 nf=4 ad=1.86 as=1.86 pd=15.2 ps=15.2 $ coupling ratio 0.4 of the switching pair
xci2 in cqn si vss sky130_fd_pr__nfet_01v8_lvt w=12.8 l=0.15 nf=4 ad=1.86 as=1.86 pd=15.2 ps=15.2

* TANK Q PAIRS
xpq1 qp qn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=0.35 nf=24 ad=13.9 as=13.9 pd=110 ps=110
xpq2 qn qp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=0.35 nf=24 ad=13.9 as=13.9 pd=110 ps=110
xnq1 qp qn sq vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=16 ad=4.64 as=4.64 pd=41.6 ps=41.6
xnq2 qn qp sq vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=16 ad=4.64 as=4.64 pd=41.6 ps=41.6
* Q takes I with the opposite sign to the coupling into I
xcq1 qp cin sq vss sky130_fd_pr__nfet_01v8_lvt w=12.8 l=0.15 nf=4 ad=1.86 as=1.86 pd=15.2 ps=15.2
xcq2 qn cip sq vss sky130_fd_pr__nfet_01v8_lvt w=12.8 l=0.15 nf=4 ad=1.86 as=1.86 pd=15.2 ps=15.2

* COUPLING LAG
* Each coupling gate is fed through 1 kohm, about 30 degrees of lag with its own gate, so that only the
* rotation with Q lagging I is stable at tt, ss and ff. At ff, 1.89 V and 125 C the other rotation, once
* forced, holds, and a start from rest picks the wanted one. Without the lag a start in the other rotation
* stays there.
xlqp qp cqp vss sky130_fd_pr__res_high_po w=0.35 l=1.1
xlqn qn cqn vss sky130_fd_pr__res_high_po w=0.35 l=1.1
xlin in cin vss sky130_fd_pr__res_high_po w=0.35 l=1.1
xlip ip cip vss sky130_fd_pr__res_high_po w=0.35 l=1.1

* SWITCHED TAILS
xti1 si gi1 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=6 ad=1.74 as=1.74 pd=15.4 ps=15.4 $ narrower than 16 because the stacked rail sits higher and the floor adds current
xti2 si gi2 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=6 ad=1.74 as=1.74 pd=15.4 ps=15.4
xtq1 sq gq1 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=6 ad=1.74 as=1.74 pd=15.4 ps=15.4
xtq2 sq gq2 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=6 ad=1.74 as=1.74 pd=15.4 ps=15.4

* TAIL FLOOR
* A fixed 0.75 mA a tank runs beside the switched tails. Without it a kick at full swing, while the rail and the
* trip bias still sit at their rest values, turned both switched tails off and the swing collapsed and recovered
* for tens of nanoseconds when cold. The floor keeps the common-source node down through that transient.
xfi si itail vss vss sky130_fd_pr__nfet_01v8 w=60 l=1 nf=15 ad=8.7 as=8.7 pd=69 ps=69 $ 15 times xmb0, 0.75 mA, keeps the core under 9 mA at ff
xfq sq itail vss vss sky130_fd_pr__nfet_01v8 w=60 l=1 nf=15 ad=8.7 as=8.7 pd=69 ps=69

* SQUARING INVERTERS
xiip1 gi1 xi1 rail rail sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=12 ad=3.48 as=3.48 pd=28 ps=28 $ lvt, charges the tail gate to the 1.2 V rail each cycle
xiin1 gi1 xi1 vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=1.16 as=1.16 pd=10.4 ps=10.4 $ pulls the tail gate below 0.2 V every cycle
xiip2 gi2 xi2 rail rail sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=12 ad=3.48 as=3.48 pd=28 ps=28
xiin2 gi2 xi2 vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=1.16 as=1.16 pd=10.4 ps=10.4
xiqp1 gq1 xq1 rail rail sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=12 ad=3.48 as=3.48 pd=28 ps=28
xiqn1 gq1 xq1 vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=1.16 as=1.16 pd=10.4 ps=10.4
xiqp2 gq2 xq2 rail rail sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=12 ad=3.48 as=3.48 pd=28 ps=28
xiqn2 gq2 xq2 vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=1.16 as=1.16 pd=10.4 ps=10.4

* INVERTER INPUT COUPLING
xkci1 ip xi1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF, about twice the inverter input
xkci2 in xi2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xkcq1 qp xq1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xkcq2 qn xq2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xkri1 xi1 trip_i vss sky130_fd_pr__res_high_po w=0.35 l=4.3 $ 4 kohm, corner near 140 MHz keeps the tank common mode out
xkri2 xi2 trip_i vss sky130_fd_pr__res_high_po w=0.35 l=4.3
xkrq1 xq1 trip_q vss sky130_fd_pr__res_high_po w=0.35 l=4.3
xkrq2 xq2 trip_q vss sky130_fd_pr__res_high_po w=0.35 l=4.3

* TRIP BIAS
* A shorted replica of the squaring inverters sits at their trip point at every corner. The inputs are biased
* at 0.85 of it, so at rest the tails are on and the core starts as a fixed-bias oscillator.
xrepp trep trep rail rail sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=3 ad=0.87 as=0.87 pd=8.3 ps=8.3 $ quarter of an inverter
xrepn trep trep vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
xtui trep trip_i vss sky130_fd_pr__res_high_po w=0.35 l=7 $ 6.5 kohm over 37 kohm
xtdi trip_i vss vss sky130_fd_pr__res_high_po w=0.35 l=40
xtuq trep trip_q vss sky130_fd_pr__res_high_po w=0.35 l=7
xtdq trip_q vss vss sky130_fd_pr__res_high_po w=0.35 l=40
xdtrip_i trip_i vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.3 pF
xdtrip_q trip_q vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* RAIL BIAS
xmb0 itail itail vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sinks the 50 uA of itail
xmb1 pm itail vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp0 pm pm vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=1.16 pd=10.4 ps=10.4
xmp1 rail pm vdd vdd sky130_fd_pr__pfet_01v8 w=320 l=0.5 nf=80 ad=46.4 as=46.4 pd=368 ps=368 $ 40 times the reference, 2 mA covers the inverters' switching current
* The rail is two stacked lvt diodes, which fall by about 0.5 mV/C, so the amplitude and with it the PMOS pair's
* capacitance shrink when hot. A single nfet_01v8 diode rose by 1.1 mV/C and nearly doubled the drift over temperature.
xmrail rail rail mrail vss sky130_fd_pr__nfet_01v8_lvt w=288 l=0.15 nf=48 ad=41.8 as=41.8 pd=330 ps=330 $ wide, so the rail sits two lvt thresholds up with what the inverters leave
xmrail2 mrail mrail vss vss sky130_fd_pr__nfet_01v8_lvt w=288 l=0.15 nf=48 ad=41.8 as=41.8 pd=330 ps=330 $ same device, so both halves share the rail's voltage
xdrail_i rail vss sky130_fd_pr__cap_mim_m3_1 w=39 l=39 $ 3 pF a tank for the tail-gate charge
xdrail_q rail vss sky130_fd_pr__cap_mim_m3_1 w=39 l=39

* VARACTORS TANK I
* Each slice sits across the tank, its gate coupled to one node and its source and drain to the other, so it
* sees the whole differential swing and its C-V step is spread over the whole control range. Gates are fed from
* vss, sources and drains from vctrl, and wells are on vdd, so no slice ever accumulates.
* At the low end of vctrl the slices are depleted and every feed sees nearly the full tank swing. The feeds are
* therefore 20 kohm or more, because 5 kohm feeds stopped the oscillation at code 0 and vctrl = 0.4 V.
xvi1 svi1 gvi1 svi1 vdd sky130_fd_pr__pfet_01v8 w=9 l=0.25 nf=2 ad=1.31 as=1.31 pd=10.8 ps=10.8 $ four slices a tank give about 115 MHz/V
xvi2 svi2 gvi2 svi2 vdd sky130_fd_pr__pfet_01v8 w=9 l=0.25 nf=2 ad=1.31 as=1.31 pd=10.8 ps=10.8
xvi3 svi3 gvi3 svi3 vdd sky130_fd_pr__pfet_01v8 w=9 l=0.25 nf=2 ad=1.31 as=1.31 pd=10.8 ps=10.8
xvi4 svi4 gvi4 svi4 vdd sky130_fd_pr__pfet_01v8 w=9 l=0.25 nf=2 ad=1.31 as=1.31 pd=10.8 ps=10.8
xcgi1 ip gvi1 sky130_fd_pr__cap_mim_m3_1 w=7.35 l=7.35 $ 108 fF, about ten times the slice
xcsi1 in svi1 sky130_fd_pr__cap_mim_m3_1 w=7.35 l=7.35
xcgi2 ip gvi2 sky130_fd_pr__cap_mim_m3_1 w=7.35 l=7.35
xcsi2 in svi2 sky130_fd_pr__cap_mim_m3_1 w=7.35 l=7.35
xcgi3 in gvi3 sky130_fd_pr__cap_mim_m3_1 w=7.35 l=7.35
xcsi3 ip svi3 sky130_fd_pr__cap_mim_m3_1 w=7.35 l=7.35
xcgi4 in gvi4 sky130_fd_pr__cap_mim_m3_1 w=7.35 l=7.35
xcsi4 ip svi4 sky130_fd_pr__cap_mim_m3_1 w=7.35 l=7.35
xrgi1 gvi1 vss vss sky130_fd_pr__res_high_po w=0.35 l=43 $ 40 kohm
xrsi1 svi1 vctrl vss sky130_fd_pr__res_high_po w=0.35 l=21.5 $ 20 kohm, settles within 10 ns of a vctrl step
xrgi2 gvi2 vss vss sky130_fd_pr__res_high_po w=0.35 l=43
xrsi2 svi2 vctrl vss sky130_fd_pr__res_high_po w=0.35 l=21.5
xrgi3 gvi3 vss vss sky130_fd_pr__res_high_po w=0.35 l=43
xrsi3 svi3 vctrl vss sky130_fd_pr__res_high_po w=0.35 l=21.5
xrgi4 gvi4 vss vss sky130_fd_pr__res_high_po w=0.35 l=43
xrsi4 svi4 vctrl vss sky130_fd_pr__res_high_po w=0.35 l=21.5

* VARACTORS TANK Q
xvq1 svq1 gvq1 svq1 vdd sky130_fd_pr__pfet_01v8 w=9 l=0.25 nf=2 ad=1.31 as=1.31 pd=10.8 ps=10.8
xvq2 svq2 gvq2 svq2 vdd sky130_fd_pr__pfet_01v8 w=9 l=0.25 nf=2 ad=1.31 as=1.31 pd=10.8 ps=10.8
xvq3 svq3 gvq3 svq3 vdd sky130_fd_pr__pfet_01v8 w=9 l=0.25 nf=2 ad=1.31 as=1.31 pd=10.8 ps=10.8
xvq4 svq4 gvq4 svq4 vdd sky130_fd_pr__pfet_01v8 w=9 l=0.25 nf=2 ad=1.31 as=1.31 pd=10.8 ps=10.8
xcgq1 qp gvq1 sky130_fd_pr__cap_mim_m3_1 w=7.35 l=7.35
xcsq1 qn svq1 sky130_fd_pr__cap_mim_m3_1 w=7.35 l=7.35
xcgq2 qp gvq2 sky130_fd_pr__cap_mim_m3_1 w=7.35 l=7.35
xcsq2 qn svq2 sky130_fd_pr__cap_mim_m3_1 w=7.35 l=7.35
xcgq3 qn gvq3 sky130_fd_pr__cap_mim_m3_1 w=7.35 l=7.35
xcsq3 qp svq3 sky130_fd_pr__cap_mim_m3_1 w=7.35 l=7.35
xcgq4 qn gvq4 sky130_fd_pr__cap_mim_m3_1 w=7.35 l=7.35
xcsq4 qp svq4 sky130_fd_pr__cap_mim_m3_1 w=7.35 l=7.35
xrgq1 gvq1 vss vss sky130_fd_pr__res_high_po w=0.35 l=43
xrsq1 svq1 vctrl vss sky130_fd_pr__res_high_po w=0.35 l=21.5
xrgq2 gvq2 vss vss sky130_fd_pr__res_high_po w=0.35 l=43
xrsq2 svq2 vctrl vss sky130_fd_pr__res_high_po w=0.35 l=21.5
xrgq3 gvq3 vss vss sky130_fd_pr__res_high_po w=0.35 l=43
xrsq3 svq3 vctrl vss sky130_fd_pr__res_high_po w=0.35 l=21.5
xrgq4 gvq4 vss vss sky130_fd_pr__res_high_po w=0.35 l=43
xrsq4 svq4 vctrl vss sky130_fd_pr__res_high_po w=0.35 l=21.5

* TRACKING VARACTORS TANK I
* The slice as on vctrl, 22 um wide, so that the DAC's 0.70 vdd span carries the lock band's drift
* from -40 to 125 C towards either end from code 64 at every corner, at under 5 MHz a code.
xvti1 sti1 gti1 sti1 vdd sky130_fd_pr__pfet_01v8 w=22 l=0.25 nf=4 ad=3.19 as=3.19 pd=26.4 ps=26.4 $ 18 fell 17.2 MHz short of the drift at ff (CI run of 0f1fdaf), 22 clears it by 5.5 MHz (branch track_wide), bench model on the schematic
xvti2 sti2 gti2 sti2 vdd sky130_fd_pr__pfet_01v8 w=22 l=0.25 nf=4 ad=3.19 as=3.19 pd=26.4 ps=26.4
xvti3 sti3 gti3 sti3 vdd sky130_fd_pr__pfet_01v8 w=22 l=0.25 nf=4 ad=3.19 as=3.19 pd=26.4 ps=26.4
xvti4 sti4 gti4 sti4 vdd sky130_fd_pr__pfet_01v8 w=22 l=0.25 nf=4 ad=3.19 as=3.19 pd=26.4 ps=26.4
xvti5 sti5 gti5 sti5 vdd sky130_fd_pr__pfet_01v8 w=22 l=0.25 nf=4 ad=3.19 as=3.19 pd=26.4 ps=26.4
xvti6 sti6 gti6 sti6 vdd sky130_fd_pr__pfet_01v8 w=22 l=0.25 nf=4 ad=3.19 as=3.19 pd=26.4 ps=26.4
xcgti1 ip gti1 sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5 $ 264 fF, ten times the slice as on vctrl
xcsti1 in sti1 sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5
xcgti2 ip gti2 sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5
xcsti2 in sti2 sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5
xcgti3 ip gti3 sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5
xcsti3 in sti3 sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5
xcgti4 in gti4 sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5
xcsti4 ip sti4 sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5
xcgti5 in gti5 sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5
xcsti5 ip sti5 sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5
xcgti6 in gti6 sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5
xcsti6 ip sti6 sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5
xrgti1 gti1 vss vss sky130_fd_pr__res_high_po w=0.35 l=43 $ 40 kohm as on vctrl
xrsti1 sti1 vtrack vss sky130_fd_pr__res_high_po w=0.35 l=21.5 $ 20 kohm, the DAC steps every 2 us at most
xrgti2 gti2 vss vss sky130_fd_pr__res_high_po w=0.35 l=43
xrsti2 sti2 vtrack vss sky130_fd_pr__res_high_po w=0.35 l=21.5
xrgti3 gti3 vss vss sky130_fd_pr__res_high_po w=0.35 l=43
xrsti3 sti3 vtrack vss sky130_fd_pr__res_high_po w=0.35 l=21.5
xrgti4 gti4 vss vss sky130_fd_pr__res_high_po w=0.35 l=43
xrsti4 sti4 vtrack vss sky130_fd_pr__res_high_po w=0.35 l=21.5
xrgti5 gti5 vss vss sky130_fd_pr__res_high_po w=0.35 l=43
xrsti5 sti5 vtrack vss sky130_fd_pr__res_high_po w=0.35 l=21.5
xrgti6 gti6 vss vss sky130_fd_pr__res_high_po w=0.35 l=43
xrsti6 sti6 vtrack vss sky130_fd_pr__res_high_po w=0.35 l=21.5

* TRACKING VARACTORS TANK Q
xvtq1 stq1 gtq1 stq1 vdd sky130_fd_pr__pfet_01v8 w=22 l=0.25 nf=4 ad=3.19 as=3.19 pd=26.4 ps=26.4
xvtq2 stq2 gtq2 stq2 vdd sky130_fd_pr__pfet_01v8 w=22 l=0.25 nf=4 ad=3.19 as=3.19 pd=26.4 ps=26.4
xvtq3 stq3 gtq3 stq3 vdd sky130_fd_pr__pfet_01v8 w=22 l=0.25 nf=4 ad=3.19 as=3.19 pd=26.4 ps=26.4
xvtq4 stq4 gtq4 stq4 vdd sky130_fd_pr__pfet_01v8 w=22 l=0.25 nf=4 ad=3.19 as=3.19 pd=26.4 ps=26.4
xvtq5 stq5 gtq5 stq5 vdd sky130_fd_pr__pfet_01v8 w=22 l=0.25 nf=4 ad=3.19 as=3.19 pd=26.4 ps=26.4
xvtq6 stq6 gtq6 stq6 vdd sky130_fd_pr__pfet_01v8 w=22 l=0.25 nf=4 ad=3.19 as=3.19 pd=26.4 ps=26.4
xcgtq1 qp gtq1 sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5
xcstq1 qn stq1 sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5
xcgtq2 qp gtq2 sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5
xcstq2 qn stq2 sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5
xcgtq3 qp gtq3 sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5
xcstq3 qn stq3 sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5
xcgtq4 qn gtq4 sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5
xcstq4 qp stq4 sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5
xcgtq5 qn gtq5 sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5
xcstq5 qp stq5 sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5
xcgtq6 qn gtq6 sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5
xcstq6 qp stq6 sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5
xrgtq1 gtq1 vss vss sky130_fd_pr__res_high_po w=0.35 l=43
xrstq1 stq1 vtrack vss sky130_fd_pr__res_high_po w=0.35 l=21.5
xrgtq2 gtq2 vss vss sky130_fd_pr__res_high_po w=0.35 l=43
xrstq2 stq2 vtrack vss sky130_fd_pr__res_high_po w=0.35 l=21.5
xrgtq3 gtq3 vss vss sky130_fd_pr__res_high_po w=0.35 l=43
xrstq3 stq3 vtrack vss sky130_fd_pr__res_high_po w=0.35 l=21.5
xrgtq4 gtq4 vss vss sky130_fd_pr__res_high_po w=0.35 l=43
xrstq4 stq4 vtrack vss sky130_fd_pr__res_high_po w=0.35 l=21.5
xrgtq5 gtq5 vss vss sky130_fd_pr__res_high_po w=0.35 l=43
xrstq5 stq5 vtrack vss sky130_fd_pr__res_high_po w=0.35 l=21.5
xrgtq6 gtq6 vss vss sky130_fd_pr__res_high_po w=0.35 l=43
xrstq6 stq6 vtrack vss sky130_fd_pr__res_high_po w=0.35 l=21.5

* BAND BIT INVERTERS
xbp4 nb4 band4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, static control
xbn4 nb4 band4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbp3 nb3 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn3 nb3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbp2 nb2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn2 nb2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbp1 nb1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn1 nb1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbp0 nb0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn0 nb0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* BANK BIAS
* An open switch has its plates' inner nodes held at half the supply, so its junctions stay reverse biased
* and no node sees more than the supply. A closed switch pulls them to vss.
xhu4 nb4 h4 vss sky130_fd_pr__res_high_po w=0.35 l=43 $ 40 kohm halves
xhd4 h4 vss vss sky130_fd_pr__res_high_po w=0.35 l=43
xhu3 nb3 h3 vss sky130_fd_pr__res_high_po w=0.35 l=43
xhd3 h3 vss vss sky130_fd_pr__res_high_po w=0.35 l=43
xhu2 nb2 h2 vss sky130_fd_pr__res_high_po w=0.35 l=43
xhd2 h2 vss vss sky130_fd_pr__res_high_po w=0.35 l=43
xhu1 nb1 h1 vss sky130_fd_pr__res_high_po w=0.35 l=43
xhd1 h1 vss vss sky130_fd_pr__res_high_po w=0.35 l=43
xhu0 nb0 h0 vss sky130_fd_pr__res_high_po w=0.35 l=43
xhd0 h0 vss vss sky130_fd_pr__res_high_po w=0.35 l=43

* BANK TANK I
xbci4a ip ai4 sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1 $ 16 units of 15 fF
xbci4b in bi4 sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1
xsi4 ai4 band4 bi4 vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=16 ad=9.3 as=9.3 pd=74 ps=74 $ 4 um a unit keeps the switch Q near 30
xrai4 ai4 h4 vss sky130_fd_pr__res_high_po w=0.35 l=43
xrbi4 bi4 h4 vss sky130_fd_pr__res_high_po w=0.35 l=43
xbci3a ip ai3 sky130_fd_pr__cap_mim_m3_1 w=11.1 l=5.55
xbci3b in bi3 sky130_fd_pr__cap_mim_m3_1 w=11.1 l=5.55
xsi3 ai3 band3 bi3 vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.6 as=4.6 pd=37 ps=37
xrai3 ai3 h3 vss sky130_fd_pr__res_high_po w=0.35 l=43
xrbi3 bi3 h3 vss sky130_fd_pr__res_high_po w=0.35 l=43
xbci2a ip ai2 sky130_fd_pr__cap_mim_m3_1 w=5.55 l=5.55
xbci2b in bi2 sky130_fd_pr__cap_mim_m3_1 w=5.55 l=5.55
xsi2 ai2 band2 bi2 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.3 as=2.3 pd=18.4 ps=18.4
xrai2 ai2 h2 vss sky130_fd_pr__res_high_po w=0.35 l=43
xrbi2 bi2 h2 vss sky130_fd_pr__res_high_po w=0.35 l=43
xbci1a ip ai1 sky130_fd_pr__cap_mim_m3_1 w=5.55 l=2.78
xbci1b in bi1 sky130_fd_pr__cap_mim_m3_1 w=5.55 l=2.78
xsi1 ai1 band1 bi1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.2 ps=9.2
xrai1 ai1 h1 vss sky130_fd_pr__res_high_po w=0.35 l=43
xrbi1 bi1 h1 vss sky130_fd_pr__res_high_po w=0.35 l=43
xbci0a ip ai0 sky130_fd_pr__cap_mim_m3_1 w=2.78 l=2.78
xbci0b in bi0 sky130_fd_pr__cap_mim_m3_1 w=2.78 l=2.78
xsi0 ai0 band0 bi0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.6 ps=8.6
xrai0 ai0 h0 vss sky130_fd_pr__res_high_po w=0.35 l=43
xrbi0 bi0 h0 vss sky130_fd_pr__res_high_po w=0.35 l=43

* BANK TANK Q
xbcq4a qp aq4 sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1
xbcq4b qn bq4 sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1
xsq4 aq4 band4 bq4 vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=16 ad=9.3 as=9.3 pd=74 ps=74
xraq4 aq4 h4 vss sky130_fd_pr__res_high_po w=0.35 l=43
xrbq4 bq4 h4 vss sky130_fd_pr__res_high_po w=0.35 l=43
xbcq3a qp aq3 sky130_fd_pr__cap_mim_m3_1 w=11.1 l=5.55
xbcq3b qn bq3 sky130_fd_pr__cap_mim_m3_1 w=11.1 l=5.55
xsq3 aq3 band3 bq3 vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.6 as=4.6 pd=37 ps=37
xraq3 aq3 h3 vss sky130_fd_pr__res_high_po w=0.35 l=43
xrbq3 bq3 h3 vss sky130_fd_pr__res_high_po w=0.35 l=43
xbcq2a qp aq2 sky130_fd_pr__cap_mim_m3_1 w=5.55 l=5.55
xbcq2b qn bq2 sky130_fd_pr__cap_mim_m3_1 w=5.55 l=5.55
xsq2 aq2 band2 bq2 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.3 as=2.3 pd=18.4 ps=18.4
xraq2 aq2 h2 vss sky130_fd_pr__res_high_po w=0.35 l=43
xrbq2 bq2 h2 vss sky130_fd_pr__res_high_po w=0.35 l=43
xbcq1a qp aq1 sky130_fd_pr__cap_mim_m3_1 w=5.55 l=2.78
xbcq1b qn bq1 sky130_fd_pr__cap_mim_m3_1 w=5.55 l=2.78
xsq1 aq1 band1 bq1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.2 ps=9.2
xraq1 aq1 h1 vss sky130_fd_pr__res_high_po w=0.35 l=43
xrbq1 bq1 h1 vss sky130_fd_pr__res_high_po w=0.35 l=43
xbcq0a qp aq0 sky130_fd_pr__cap_mim_m3_1 w=2.78 l=2.78
xbcq0b qn bq0 sky130_fd_pr__cap_mim_m3_1 w=2.78 l=2.78
xsq0 aq0 band0 bq0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.6 ps=8.6
xraq0 aq0 h0 vss sky130_fd_pr__res_high_po w=0.35 l=43
xrbq0 bq0 h0 vss sky130_fd_pr__res_high_po w=0.35 l=43


.ends qvco_core
