.subckt cml2cmos inp inn outp outn ibias vdd vss

* BIAS
* The input gates sit at the ibias pin, one resistor drop above the diode, so the tail keeps about 0.3 V.
xrsh ibias nd vss sky130_fd_pr__res_high_po w=0.35 l=5.1 $ 6 kohm
xdia nd nd vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 6 um2 at l=1 for matching, a 2/0.15 diode spread the delay by 1.8 ps rms

* INPUT COUPLING
* The tank common mode is set by the oscillator and moves with band and corner, so the input is AC-coupled.
xcip inp gp sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5 $ 60 fF
xcin inn gn sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xrbp gp ibias vss sky130_fd_pr__res_high_po w=0.35 l=19.2 $ 20 kohm
xrbn gn ibias vss sky130_fd_pr__res_high_po w=0.35 l=19.2

* DIFFERENTIAL AMPLIFIER
xtail tl nd vss vss sky130_fd_pr__nfet_01v8 w=48 l=1 nf=8 ad=6.96 as=6.96 pd=48.6 ps=48.6 $ eight units of the diode, 0.38 to 0.40 mA over the corners
xinp an gp tl vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinn ap gn tl vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrlp vdd ap vss sky130_fd_pr__res_high_po w=1 l=4.8 $ 2 kohm, 0.8 V swing
xrln vdd an vss sky130_fd_pr__res_high_po w=1 l=4.8

* SELF-BIASED INVERTERS
* Each inverter is AC-coupled and held at its own trip point, so the duty cycle does not depend on the amplifier's common mode.
xccp ap sp sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9 $ 30 fF
xccn an sn sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xrfp sp bp vss sky130_fd_pr__res_high_po w=0.35 l=39.3 $ 40 kohm feedback
xrfn sn bn vss sky130_fd_pr__res_high_po w=0.35 l=39.3
xpbp bp sp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnbp bp sp vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpbn bn sn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnbn bn sn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* INVERTER CHAIN
xpcp cp bp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6
xncp cp bp vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpcn cn bn vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6
xncn cn bn vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpkp cp cn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak cross-coupled pair keeps the phases complementary
xnkp cp cn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpkn cn cp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnkn cn cp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpop outn cp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 50 fF of load
xnop outn cp vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpon outp cn vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnon outp cn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwoutp outp vss 5f
cwoutn outn vss 5f
.ends cml2cmos
