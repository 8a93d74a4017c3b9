.subckt cp up upb dn dnb trim3 trim2 trim1 trim0 hold preset iref vctrl vdd vss

* REFERENCE AND TRIM
xref iref iref vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=8 ad=4.64 as=4.64 pd=40 ps=40 $ eight units
xdb dac vdd db vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ always on, matches the trim switches
xdbs db iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=5 ad=2.9 as=2.9 pd=25 ps=25 $ base, ten units, 31.25 uA
xd0 dac trim0 d0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ trim switch, small drop at 3 uA
xd0s d0 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lsb, 3.125 uA
xd1 dac trim1 d1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xd0
xd1s d1 iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 6.25 uA
xd2 dac trim2 d2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xd0
xd2s d2 iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=1.16 pd=10.3 ps=10.3 $ 12.5 uA
xd3 dac trim3 d3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xd0
xd3s d3 iref vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=2.32 pd=20.5 ps=20.5 $ 25 uA, msb
xpd dac dac vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=2 nf=4 ad=7.25 as=7.25 pd=54 ps=54 $ 56 uA at trim 8, one twelfth of the source

* CURRENT MATCH
* A twelfth-scale copy of the source, both switches and the sink, with its middle node held at vctrl, sets the sink's
* gate. The sink then carries the source's current at the drain voltages that the pump sees at every vctrl. A fixed
* diode matched the two only near mid-rail, and the dump buffer could not absorb the difference towards the ends.
xpr rsrc dac vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=2 nf=4 ad=7.25 as=7.25 pd=54 ps=54 $ one twelfth of xsrc
xprs rsrc vss rep vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ one twelfth of xsd, held on
xprn rsrc vdd rep vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one twelfth of xsdn, held on
xnrs rep vdd rsnk vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ one twelfth of xsu, held on
xnr rsnk nrep vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one of the sink's twelve fingers
xma1 ma rep mtail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low threshold pair works down to 0.4 V
xma2 nrep vsense mtail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xma1
xml1 ma ma vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror load, low threshold keeps xma1 saturated at vdd - 0.4 V
xml2 nrep ma vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xml1
xmt mtail iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 6 uA, an eighth of the reference
xmb1 mb rep mptail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=1.16 pd=10.3 ps=10.3 $ low threshold pair works up to vdd - 0.4 V
xmb2 nrep vsense mptail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=1.16 pd=10.3 ps=10.3 $ as xmb1
xmk1 mb mb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load
xmk2 nrep mb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xmk1
xmpt mptail dac vdd vdd sky130_fd_pr__pfet_01v8 w=6.25 l=2 ad=1.81 as=1.81 pd=13.08 ps=13.08 $ 7 uA at trim 8, an eighth of the dac diode
xcc nrep rep sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF miller across the replica sink, a 50 mV step of vctrl settles in about 30 ns
xcng nrep vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, holds the sink's gate against the switches' edges, 3.5 ps less offset at trim 3
* The copy's middle node follows vctrl through a low-pass. Followed directly, the slew of vctrl after a phase step
* put xcc's current (about 15 % of the copy's at 6 mV/ns) through xnr, and the sink took twelve times that, so at ss
* four 300 ps up pulses into the filter grew from 89 to 190 fC. xcc moved to vss instead rang by 60 to 70 % after a
* 50 mV step of vctrl even at 10 and 20 pF, because rep is a cascoded node and needs the Miller split.
xrsn vctrl vsense vss sky130_fd_pr__res_xhigh_po w=0.35 l=263 $ 1.9 MOhm, about 0.5 uS beside C2 so the filter fit is not moved
xcsn vsense vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ with the pair's gates about 370 ns

* PUMP SOURCES
xsrc psrc dac vdd vdd sky130_fd_pr__pfet_01v8 w=600 l=2 nf=48 ad=87 as=87 pd=648 ps=648 $ twelve dac units, 675 uA at trim 8, long for output resistance
xsnk nsnk nrep vss vss sky130_fd_pr__nfet_01v8 w=120 l=1 nf=12 ad=17.4 as=17.4 pd=138 ps=138 $ twelve units of xnr, 675 uA at trim 8

* STEERING LOGIC
* The sink's gates are driven through a nand2 or nor2 and an inverter, the source's by one wide gate. With a
* nor2 or nand2 rising edge straight on a switch gate, up reached its switch late and dn left its switch late,
* about 90 ps of static offset. The switches turn at a gate level that follows vctrl, so the net charge at zero
* phase error moved with vctrl by as much as the edges are slow. The drivers are therefore twice their first size,
* and the source switches have an nfet beside them (below). They were set against the pump's net charge at zero
* phase error at vdd/3 and 2 vdd/3 at every corner, so a change to any of them must be checked there again.
xhor hold preset vss vss vdd vdd holdall sky130_fd_sc_hd__or2_1 $ hold or preset
xhnr hold preset vss vss vdd vdd run sky130_fd_sc_hd__nor2_1 $ pump allowed
xuon up run vss vss vdd vdd uonb sky130_fd_sc_hd__nand2_4 $ first stage of the sink's vctrl side, fast falling edge at turn-on
xuonb uonb vss vss vdd vdd upon sky130_fd_sc_hd__inv_2 $ drives the sink switch to vctrl, with xuonc
xuonc uonb vss vss vdd vdd upon sky130_fd_sc_hd__inv_1 $ third unit; twice these two moved the offset 18 to 25 ps negative at tt
xuof upb holdall vss vss vdd vdd uoffb sky130_fd_sc_hd__nor2_4 $ first stage of the sink's dump side
xuofb uoffb vss vss vdd vdd upoff sky130_fd_sc_hd__clkinv_4 $ dump side falls about 85 ps after the vctrl side rises at tt
xdon dnb holdall vss vss vdd vdd dnon sky130_fd_sc_hd__nor2_8 $ drives the source switch to the dump in one stage, as xdof
xdof dn run vss vss vdd vdd dnoffb sky130_fd_sc_hd__nand2_8 $ drives the wide source switch to vctrl in one stage, with xdofb
xdofb dn run vss vss vdd vdd dnoffb sky130_fd_sc_hd__nand2_2 $ fifth of the drive, kept through the doubling
xdofn dnoffb vss vss vdd vdd dnoffn sky130_fd_sc_hd__inv_2 $ gate of the nfet beside the source's vctrl switch
xdonn dnon vss vss vdd vdd dnonn sky130_fd_sc_hd__inv_2 $ as xdofn on the dump side

* STEERING SWITCHES
* A pfet switch turns on late at low vctrl and the nfet switches late at high vctrl. The small nfet beside each
* source switch turns the slope of the offset against vctrl from -27 ps to about +13 ps across the window at trim 3
* (tt). With the sink's drivers doubled too, 6, 10 and 30 um gave +5, +12 and +37 ps, and left it 30 ps off centre.
xsu vctrl upon nsnk vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=4.35 pd=35 ps=35 $ about 0.1 V drop at 940 uA
xsud dump upoff nsnk vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=4.35 pd=35 ps=35 $ as xsu
xsd vctrl dnoffb psrc vdd sky130_fd_pr__pfet_01v8 w=72 l=0.15 nf=12 ad=10.4 as=10.4 pd=84 ps=84 $ about 0.3 V drop at 940 uA, most of it threshold
xsdd dump dnon psrc vdd sky130_fd_pr__pfet_01v8 w=72 l=0.15 nf=12 ad=10.4 as=10.4 pd=84 ps=84 $ as xsd
xsdn vctrl dnoffn psrc vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ balances the edges' timing against vctrl, see above
xsddn dump dnonn psrc vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as xsdn, keeps the dump side's charge equal

* REPLICA BUFFER
* Two single-stage transconductors share the output so that the dump follows vctrl over the whole control range.
* Their tails are sized to absorb the source and sink difference near the bottom of the range. With half these
* currents the dump sat 0.13 V above vctrl at 0.4 V, and a 1 ns up pulse there lost 11 % of its charge. With
* standard pfet mirror loads of 8 um, xnl1 needed 1.26 V across it, xna1 left saturation above 1.0 V and the dump
* sat 180 mV under vctrl at 1.4 V, which put about -60 fC a cycle into vctrl at zero phase error.
xna1 na vctrl ntail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=1.16 pd=10.3 ps=10.3 $ low threshold pair reaches 0.4 V
xna2 dump dump ntail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=1.16 pd=10.3 ps=10.3 $ as xna1
xnl1 na na vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=2.32 pd=18.6 ps=18.6 $ mirror load, low threshold and wide for headroom at vdd - 0.4 V
xnl2 dump na vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=2.32 pd=18.6 ps=18.6 $ as xnl1
xnt ntail iref vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=8 ad=4.64 as=4.64 pd=40 ps=40 $ 50 uA, twice the reference
xpa1 pa vctrl ptail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=2.32 pd=20.5 ps=20.5 $ low threshold pair reaches vdd - 0.4 V
xpa2 dump dump ptail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=2.32 pd=20.5 ps=20.5 $ as xpa1
xpl1 pa pa vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror load
xpl2 dump pa vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xpl1
xpt ptail dac vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=2 nf=4 ad=7.25 as=7.25 pd=54 ps=54 $ 56 uA at trim 8
* While only one side is switched to vctrl, the other side's whole current lands on the dump, which the buffer's
* tails cannot absorb. With 0.75 pF the dump moved by 190 mV in a 300 ps pulse at ss, and the idle side's switch node
* then shared that step with vctrl when it switched in, so dn pulses grew over four in a row and the pulses' gain
* differed by sign.
xcd dump vss sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7 $ 4 pF, dump moves about 40 mV in a 300 ps pulse at trim 3

* PRESET
xpinv preset vss vss vdd vdd presetb sky130_fd_sc_hd__inv_1 $ minimum inverter
xrt vdd presetb rtop vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ divider switch, drop negligible at 45 uA
xr1 rtop mid vss sky130_fd_pr__res_high_po w=1 l=60 $ 20 kOhm
xr2 mid rbot vss sky130_fd_pr__res_high_po w=1 l=60 $ as xr1
xrb rbot preset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xrt
xtn vctrl preset mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 1 kOhm with xtp
xtp vctrl presetb mid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xtn
.ends cp
