.subckt qvco_core ip in qp qn vctrl band4 band3 band2 band1 band0 itail vdd vss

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
* rotation with Q lagging I is stable. Without it a start in the other rotation stays there.
xlqp qp cqp vss sky130_fd_pr__res_high_po w=0.35 l=1.1
xlqn qn cqn vss sky130_fd_pr__res_high_po w=0.35 l=1.1
xlin in cin vss sky130_fd_pr__res_high_po w=0.35 l=1.1
xlip ip cip vss sky130_fd_pr__res_high_po w=0.35 l=1.1

* SWITCHED TAILS
xti1 si gi1 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=5 ad=1.74 as=1.74 pd=14.3 ps=14.3 $ 1.5 mA each with the rail on the gate
xti2 si gi2 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=5 ad=1.74 as=1.74 pd=14.3 ps=14.3
xtq1 sq gq1 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=5 ad=1.74 as=1.74 pd=14.3 ps=14.3
xtq2 sq gq2 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=5 ad=1.74 as=1.74 pd=14.3 ps=14.3

* SQUARING INVERTERS
* The pull-downs return to the common source node, not to vss. A tail that weakens lets the tank common mode
* and the common source rise together, and the tail gates then follow instead of latching the tails off.
xiip1 gi1 xi1 rail rail sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=4 ad=1.16 as=1.16 pd=10.4 ps=10.4 $ lvt, the rail is only about 1.15 V
xiin1 gi1 xi1 si vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=3 ad=0.87 as=0.87 pd=8.3 ps=8.3
xiip2 gi2 xi2 rail rail sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=4 ad=1.16 as=1.16 pd=10.4 ps=10.4
xiin2 gi2 xi2 si vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=3 ad=0.87 as=0.87 pd=8.3 ps=8.3
xiqp1 gq1 xq1 rail rail sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=4 ad=1.16 as=1.16 pd=10.4 ps=10.4
xiqn1 gq1 xq1 sq vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=3 ad=0.87 as=0.87 pd=8.3 ps=8.3
xiqp2 gq2 xq2 rail rail sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=4 ad=1.16 as=1.16 pd=10.4 ps=10.4
xiqn2 gq2 xq2 sq vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=3 ad=0.87 as=0.87 pd=8.3 ps=8.3

* INVERTER INPUT COUPLING
xkci1 ip xi1 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF, three times the inverter input
xkci2 in xi2 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xkcq1 qp xq1 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xkcq2 qn xq2 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xkri1 xi1 trip_i vss sky130_fd_pr__res_high_po w=0.35 l=4.3 $ 4 kohm, corner at 300 MHz keeps the tank common mode out
xkri2 xi2 trip_i vss sky130_fd_pr__res_high_po w=0.35 l=4.3
xkrq1 xq1 trip_q vss sky130_fd_pr__res_high_po w=0.35 l=4.3
xkrq2 xq2 trip_q vss sky130_fd_pr__res_high_po w=0.35 l=4.3

* TRIP BIAS
* The inverter inputs sit at 0.45 of the rail, below the trip point, so at rest the inverters draw little
* crowbar current from the 500 uA rail and the tails are fully on.
xtui rail trip_i vss sky130_fd_pr__res_high_po w=0.35 l=59.2 $ 55 kohm over 45 kohm
xtdi trip_i vss vss sky130_fd_pr__res_high_po w=0.35 l=48.5
xtuq rail trip_q vss sky130_fd_pr__res_high_po w=0.35 l=59.2
xtdq trip_q vss vss sky130_fd_pr__res_high_po w=0.35 l=48.5
xdtrip_i trip_i vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.3 pF, settles within 10 ns of the rail
xdtrip_q trip_q vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* RAIL BIAS
xmb0 itail itail vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sinks the 50 uA of itail
xmb1 pm itail vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp0 pm pm vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=1.16 pd=10.4 ps=10.4
xmp1 rail pm vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=20 ad=11.6 as=11.6 pd=92 ps=92 $ ten times the reference, 500 uA
xmrail rail rail vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.44 as=0.44 pd=4.2 ps=4.2 $ rail near 1.15 V at 500 uA
xdrail_i rail vss sky130_fd_pr__cap_mim_m3_1 w=39 l=39 $ 3 pF a tank for the tail-gate charge
xdrail_q rail vss sky130_fd_pr__cap_mim_m3_1 w=39 l=39

* VARACTOR BIAS LADDER
* The wells are on vctrl with the body, so a gate that swings above its well accumulates and the gain turns
* positive at the low end of vctrl. Short slices (l = 0.25 um) barely accumulate, and the taps stay low.
xlad4 vdd tap4 vss sky130_fd_pr__res_high_po w=0.35 l=162 $ taps at 0.6, 0.4 and 0.2 V at 1.8 V
xlad3 tap4 tap3 vss sky130_fd_pr__res_high_po w=0.35 l=27
xlad2 tap3 tap2 vss sky130_fd_pr__res_high_po w=0.35 l=27
xlad1 tap2 vss vss sky130_fd_pr__res_high_po w=0.35 l=27

* VARACTORS TANK I
xvip1 vctrl gip1 vctrl vctrl sky130_fd_pr__pfet_01v8 w=24 l=0.25 nf=6 ad=3.48 as=3.48 pd=27.6 ps=27.6 $ short channel, hardly any accumulation, 30 fF swing a slice
xvip2 vctrl gip2 vctrl vctrl sky130_fd_pr__pfet_01v8 w=24 l=0.25 nf=6 ad=3.48 as=3.48 pd=27.6 ps=27.6
xvip3 vctrl gip3 vctrl vctrl sky130_fd_pr__pfet_01v8 w=24 l=0.25 nf=6 ad=3.48 as=3.48 pd=27.6 ps=27.6
xvip4 vctrl gip4 vctrl vctrl sky130_fd_pr__pfet_01v8 w=24 l=0.25 nf=6 ad=3.48 as=3.48 pd=27.6 ps=27.6
xvin1 vctrl gin1 vctrl vctrl sky130_fd_pr__pfet_01v8 w=24 l=0.25 nf=6 ad=3.48 as=3.48 pd=27.6 ps=27.6
xvin2 vctrl gin2 vctrl vctrl sky130_fd_pr__pfet_01v8 w=24 l=0.25 nf=6 ad=3.48 as=3.48 pd=27.6 ps=27.6
xvin3 vctrl gin3 vctrl vctrl sky130_fd_pr__pfet_01v8 w=24 l=0.25 nf=6 ad=3.48 as=3.48 pd=27.6 ps=27.6
xvin4 vctrl gin4 vctrl vctrl sky130_fd_pr__pfet_01v8 w=24 l=0.25 nf=6 ad=3.48 as=3.48 pd=27.6 ps=27.6
xcvip1 ip gip1 sky130_fd_pr__cap_mim_m3_1 w=9 l=9 $ 170 fF, three times the slice in inversion
xcvip2 ip gip2 sky130_fd_pr__cap_mim_m3_1 w=9 l=9
xcvip3 ip gip3 sky130_fd_pr__cap_mim_m3_1 w=9 l=9
xcvip4 ip gip4 sky130_fd_pr__cap_mim_m3_1 w=9 l=9
xcvin1 in gin1 sky130_fd_pr__cap_mim_m3_1 w=9 l=9
xcvin2 in gin2 sky130_fd_pr__cap_mim_m3_1 w=9 l=9
xcvin3 in gin3 sky130_fd_pr__cap_mim_m3_1 w=9 l=9
xcvin4 in gin4 sky130_fd_pr__cap_mim_m3_1 w=9 l=9
xrvip1 gip1 vss vss sky130_fd_pr__res_high_po w=0.35 l=21.5 $ 20 kohm gate feeds
xrvip2 gip2 tap2 vss sky130_fd_pr__res_high_po w=0.35 l=21.5
xrvip3 gip3 tap3 vss sky130_fd_pr__res_high_po w=0.35 l=21.5
xrvip4 gip4 tap4 vss sky130_fd_pr__res_high_po w=0.35 l=21.5
xrvin1 gin1 vss vss sky130_fd_pr__res_high_po w=0.35 l=21.5
xrvin2 gin2 tap2 vss sky130_fd_pr__res_high_po w=0.35 l=21.5
xrvin3 gin3 tap3 vss sky130_fd_pr__res_high_po w=0.35 l=21.5
xrvin4 gin4 tap4 vss sky130_fd_pr__res_high_po w=0.35 l=21.5

* VARACTORS TANK Q
xvqp1 vctrl gqp1 vctrl vctrl sky130_fd_pr__pfet_01v8 w=24 l=0.25 nf=6 ad=3.48 as=3.48 pd=27.6 ps=27.6
xvqp2 vctrl gqp2 vctrl vctrl sky130_fd_pr__pfet_01v8 w=24 l=0.25 nf=6 ad=3.48 as=3.48 pd=27.6 ps=27.6
xvqp3 vctrl gqp3 vctrl vctrl sky130_fd_pr__pfet_01v8 w=24 l=0.25 nf=6 ad=3.48 as=3.48 pd=27.6 ps=27.6
xvqp4 vctrl gqp4 vctrl vctrl sky130_fd_pr__pfet_01v8 w=24 l=0.25 nf=6 ad=3.48 as=3.48 pd=27.6 ps=27.6
xvqn1 vctrl gqn1 vctrl vctrl sky130_fd_pr__pfet_01v8 w=24 l=0.25 nf=6 ad=3.48 as=3.48 pd=27.6 ps=27.6
xvqn2 vctrl gqn2 vctrl vctrl sky130_fd_pr__pfet_01v8 w=24 l=0.25 nf=6 ad=3.48 as=3.48 pd=27.6 ps=27.6
xvqn3 vctrl gqn3 vctrl vctrl sky130_fd_pr__pfet_01v8 w=24 l=0.25 nf=6 ad=3.48 as=3.48 pd=27.6 ps=27.6
xvqn4 vctrl gqn4 vctrl vctrl sky130_fd_pr__pfet_01v8 w=24 l=0.25 nf=6 ad=3.48 as=3.48 pd=27.6 ps=27.6
xcvqp1 qp gqp1 sky130_fd_pr__cap_mim_m3_1 w=9 l=9
xcvqp2 qp gqp2 sky130_fd_pr__cap_mim_m3_1 w=9 l=9
xcvqp3 qp gqp3 sky130_fd_pr__cap_mim_m3_1 w=9 l=9
xcvqp4 qp gqp4 sky130_fd_pr__cap_mim_m3_1 w=9 l=9
xcvqn1 qn gqn1 sky130_fd_pr__cap_mim_m3_1 w=9 l=9
xcvqn2 qn gqn2 sky130_fd_pr__cap_mim_m3_1 w=9 l=9
xcvqn3 qn gqn3 sky130_fd_pr__cap_mim_m3_1 w=9 l=9
xcvqn4 qn gqn4 sky130_fd_pr__cap_mim_m3_1 w=9 l=9
xrvqp1 gqp1 vss vss sky130_fd_pr__res_high_po w=0.35 l=21.5
xrvqp2 gqp2 tap2 vss sky130_fd_pr__res_high_po w=0.35 l=21.5
xrvqp3 gqp3 tap3 vss sky130_fd_pr__res_high_po w=0.35 l=21.5
xrvqp4 gqp4 tap4 vss sky130_fd_pr__res_high_po w=0.35 l=21.5
xrvqn1 gqn1 vss vss sky130_fd_pr__res_high_po w=0.35 l=21.5
xrvqn2 gqn2 tap2 vss sky130_fd_pr__res_high_po w=0.35 l=21.5
xrvqn3 gqn3 tap3 vss sky130_fd_pr__res_high_po w=0.35 l=21.5
xrvqn4 gqn4 tap4 vss sky130_fd_pr__res_high_po w=0.35 l=21.5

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

* FIXED LOAD
xfip ip vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ centres the bank on 4.0 GHz with the 3 nH coil
xfin in vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xfqp qp vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xfqn qn vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* WIRE LOADS
cwip ip vss 15f
cwin in vss 15f
cwqp qp vss 15f
cwqn qn vss 15f
cwsi si vss 5f
cwsq sq vss 5f
cwgi1 gi1 vss 3f
cwgi2 gi2 vss 3f
cwgq1 gq1 vss 3f
cwgq2 gq2 vss 3f
cwrail rail vss 5f
cwvctrl vctrl vss 20f

.ends qvco_core
