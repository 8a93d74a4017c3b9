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
xpr nrep dac vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=2 nf=4 ad=7.25 as=7.25 pd=54 ps=54 $ copy of the dac diode for the sink
xnr nrep nrep vss vss sky130_fd_pr__nfet_01v8 w=10.05 l=1 ad=2.91 as=2.91 pd=20.7 ps=20.7 $ one twelfth of the sink in one finger of the same width, which holds the ratio over corners

* PUMP SOURCES
xsrc psrc dac vdd vdd sky130_fd_pr__pfet_01v8 w=600 l=2 nf=48 ad=87 as=87 pd=648 ps=648 $ twelve dac units, 675 uA at trim 8, long for output resistance
xsnk nsnk nrep vss vss sky130_fd_pr__nfet_01v8 w=120 l=1 nf=12 ad=17.4 as=17.4 pd=138 ps=138 $ twelve replica units, 675 uA at trim 8

* STEERING LOGIC
* The sink's gates are driven through a nand2 or nor2 and an inverter, the source's by one wide gate. With a
* nor2 or nand2 rising edge straight on a switch gate, up reached its switch late and dn left its switch late,
* about 90 ps of static offset. The drivers below were sized against the pump's net charge at zero phase error
* at every corner, so a change to any of them must be checked there again.
xhor hold preset vss vss vdd vdd holdall sky130_fd_sc_hd__or2_1 $ hold or preset
xhnr hold preset vss vss vdd vdd run sky130_fd_sc_hd__nor2_1 $ pump allowed
xuon up run vss vss vdd vdd uonb sky130_fd_sc_hd__nand2_2 $ first stage of the sink's vctrl side, fast falling edge at turn-on
xuonb uonb vss vss vdd vdd upon sky130_fd_sc_hd__inv_2 $ drives the sink switch to vctrl, with xuonc
xuonc uonb vss vss vdd vdd upon sky130_fd_sc_hd__inv_1 $ third unit, inv_2 alone left dn 10 to 20 ps long
xuof upb holdall vss vss vdd vdd uoffb sky130_fd_sc_hd__nor2_2 $ first stage of the sink's dump side
xuofb uoffb vss vss vdd vdd upoff sky130_fd_sc_hd__clkinv_2 $ weak fall holds the dump side on through the sink's turn-on, inv_2 left up 15 to 25 ps long
xdon dnb holdall vss vss vdd vdd dnon sky130_fd_sc_hd__nor2_4 $ drives the source switch to the dump in one stage, as xdof
xdof dn run vss vss vdd vdd dnoffb sky130_fd_sc_hd__nand2_4 $ drives the wide source switch to vctrl in one stage, with xdofb
xdofb dn run vss vss vdd vdd dnoffb sky130_fd_sc_hd__nand2_1 $ fifth unit, nand2_4 alone left up 10 ps long at ss

* STEERING SWITCHES
xsu vctrl upon nsnk vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=4.35 pd=35 ps=35 $ about 0.1 V drop at 940 uA
xsud dump upoff nsnk vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=4.35 pd=35 ps=35 $ as xsu
xsd vctrl dnoffb psrc vdd sky130_fd_pr__pfet_01v8 w=72 l=0.15 nf=12 ad=10.4 as=10.4 pd=84 ps=84 $ about 0.3 V drop at 940 uA, most of it threshold
xsdd dump dnon psrc vdd sky130_fd_pr__pfet_01v8 w=72 l=0.15 nf=12 ad=10.4 as=10.4 pd=84 ps=84 $ as xsd

* REPLICA BUFFER
* Two single-stage transconductors share the output so that the dump follows vctrl over the whole control range.
* Their tails are sized to absorb the source and sink difference near the bottom of the range. With half these
* currents the dump sat 0.13 V above vctrl at 0.4 V, and a 1 ns up pulse there lost 11 % of its charge.
xna1 na vctrl ntail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=1.16 pd=10.3 ps=10.3 $ low threshold pair reaches 0.4 V
xna2 dump dump ntail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=1.16 pd=10.3 ps=10.3 $ as xna1
xnl1 na na vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=1.16 pd=10.3 ps=10.3 $ mirror load
xnl2 dump na vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=1.16 pd=10.3 ps=10.3 $ as xnl1
xnt ntail iref vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=8 ad=4.64 as=4.64 pd=40 ps=40 $ 50 uA, twice the reference
xpa1 pa vctrl ptail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=2.32 pd=20.5 ps=20.5 $ low threshold pair reaches vdd - 0.4 V
xpa2 dump dump ptail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=2.32 pd=20.5 ps=20.5 $ as xpa1
xpl1 pa pa vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror load
xpl2 dump pa vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xpl1
xpt ptail dac vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=2 nf=4 ad=7.25 as=7.25 pd=54 ps=54 $ 56 uA at trim 8
xcd dump vss sky130_fd_pr__cap_mim_m3_1 w=19.6 l=19.6 $ 0.75 pF, holds the dump through switching

* PRESET
xpinv preset vss vss vdd vdd presetb sky130_fd_sc_hd__inv_1 $ minimum inverter
xrt vdd presetb rtop vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ divider switch, drop negligible at 45 uA
xr1 rtop mid vss sky130_fd_pr__res_high_po w=1 l=60 $ 20 kOhm
xr2 mid rbot vss sky130_fd_pr__res_high_po w=1 l=60 $ as xr1
xrb rbot preset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xrt
xtn vctrl preset mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 1 kOhm with xtp
xtp vctrl presetb mid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xtn
.ends cp
