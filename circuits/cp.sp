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
xpd dac dac vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=2 nf=4 ad=7.25 as=7.25 pd=54 ps=54 $ 56 uA at trim 8, one eighth of the source
xpr nrep dac vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=2 nf=4 ad=7.25 as=7.25 pd=54 ps=54 $ copy of the dac diode for the sink
xnr nrep nrep vss vss sky130_fd_pr__nfet_01v8 w=10.05 l=1 ad=2.91 as=2.91 pd=20.7 ps=20.7 $ one eighth of the sink in one finger of the same width, which holds the ratio over corners

* PUMP SOURCES
xsrc psrc dac vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=2 nf=32 ad=58 as=58 pd=432 ps=432 $ eight dac units, 450 uA at trim 8, long for output resistance
xsnk nsnk nrep vss vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=8 ad=11.6 as=11.6 pd=93 ps=93 $ eight replica units, 450 uA at trim 8

* STEERING LOGIC
xhor hold preset vss vss vdd vdd holdall sky130_fd_sc_hd__or2_1 $ hold or preset
xhnr hold preset vss vss vdd vdd run sky130_fd_sc_hd__nor2_1 $ pump allowed
xuon upb holdall vss vss vdd vdd upon sky130_fd_sc_hd__nor2_2 $ drives the sink switch to vctrl
xuof up run vss vss vdd vdd upoff sky130_fd_sc_hd__nand2_2 $ drives the sink switch to the dump
xdon dnb holdall vss vss vdd vdd dnon sky130_fd_sc_hd__nor2_2 $ drives the source switch to the dump
xdof dn run vss vss vdd vdd dnoffb sky130_fd_sc_hd__nand2_2 $ drives the source switch to vctrl

* STEERING SWITCHES
xsu vctrl upon nsnk vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=2.9 pd=23 ps=23 $ about 0.1 V drop at 450 uA
xsud dump upoff nsnk vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=2.9 pd=23 ps=23 $ as xsu
xsd vctrl dnoffb psrc vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=6.96 pd=56 ps=56 $ about 0.2 V drop at 450 uA, most of it threshold
xsdd dump dnon psrc vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=6.96 pd=56 ps=56 $ as xsd

* REPLICA BUFFER
* Two single-stage transconductors share the output so that the dump follows vctrl over the whole control range.
xna1 na vctrl ntail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low threshold pair reaches 0.4 V
xna2 dump dump ntail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xna1
xnl1 na na vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror load
xnl2 dump na vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xnl1
xnt ntail iref vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=2.32 pd=20.5 ps=20.5 $ 25 uA
xpa1 pa vctrl ptail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=1.16 pd=10.3 ps=10.3 $ low threshold pair reaches vdd - 0.4 V
xpa2 dump dump ptail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=1.16 pd=10.3 ps=10.3 $ as xpa1
xpl1 pa pa vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load
xpl2 dump pa vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xpl1
xpt ptail dac vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=2 nf=2 ad=3.63 as=3.63 pd=27 ps=27 $ 28 uA at trim 8
xcd dump vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF, holds the dump through switching

* PRESET
xpinv preset vss vss vdd vdd presetb sky130_fd_sc_hd__inv_1 $ minimum inverter
xrt vdd presetb rtop vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ divider switch, drop negligible at 45 uA
xr1 rtop mid vss sky130_fd_pr__res_high_po w=1 l=60 $ 20 kOhm
xr2 mid rbot vss sky130_fd_pr__res_high_po w=1 l=60 $ as xr1
xrb rbot preset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xrt
xtn vctrl preset mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 1 kOhm with xtp
xtp vctrl presetb mid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xtn
.ends cp
