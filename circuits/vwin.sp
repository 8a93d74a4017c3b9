.subckt vwin vctrl clk low high vdd vss

* LADDER
* Six equal units keep the tap ratios independent of the sheet resistance.
xl1 vdd lu1 vss sky130_fd_pr__res_high_po_1p41 l=129 $ 30 kOhm unit, wide for matching, 10 uA at 1.8 V in six units
xl2 lu1 taph vss sky130_fd_pr__res_high_po_1p41 l=129 $ as xl1
xl3 taph lu2 vss sky130_fd_pr__res_high_po_1p41 l=129 $ as xl1
xl4 lu2 tapl vss sky130_fd_pr__res_high_po_1p41 l=129 $ as xl1
xl5 tapl lu3 vss sky130_fd_pr__res_high_po_1p41 l=129 $ as xl1
xl6 lu3 vss vss sky130_fd_pr__res_high_po_1p41 l=129 $ as xl1

* CLOCK
xck1 clk vss vss vdd vdd clkn sky130_fd_sc_hd__inv_2 $ small pin load, sharp edge for the pmos latch
xck2 clkn vss vss vdd vdd clkp sky130_fd_sc_hd__inv_2 $ rising edge for the nmos latch

* INPUT FILTERS
* Each latch gate takes its kickback from a local capacitor behind 100 kOhm, so the filter node only sees the
* ripple averaged over 20 ns (0.3 to 0.7 fC a period). The tap side carries the same filter so that the common-mode kick cancels.
xhrv vctrl hin vss sky130_fd_pr__res_high_po_0p35 l=92 $ 100 kOhm, 20 ns with the capacitor
xhcv hin vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF, a 4 fC kick moves the gate 20 mV
xhrr taph hrf vss sky130_fd_pr__res_high_po_0p35 l=92 $ as xhrv
xhcr hrf vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ as xhcv
xlrv vctrl lin vss sky130_fd_pr__res_high_po_0p35 l=92 $ as xhrv
xlcv lin vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ as xhcv
xlrr tapl lrf vss sky130_fd_pr__res_high_po_0p35 l=92 $ as xhrv
xlcr lrf vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ as xhcv

* HIGH LATCH
* An nmos pair decides near 1.2 V with 0.7 V of overdrive. ha falls when hin is above hrf.
xht htail clkp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail switch, stronger than the pair
xhi1 hx1 hin htail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for matching, small gate charge
xhi2 hx2 hrf htail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xhi1
xhn1 ha hb hx1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regeneration, minimum length for speed
xhn2 hb ha hx2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xhn1
xhp1 ha hb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regeneration and full swing
xhp2 hb ha vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xhp1
xhs1 ha clkp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ precharge within the low half of clk
xhs2 hb clkp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xhs1
xhs3 hx1 clkp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ clears the memory of the last decision
xhs4 hx2 clkp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xhs3

* LOW LATCH
* A pmos pair decides near 0.6 V with 1.2 V of source-gate voltage. la rises when lin is below lrf.
* Its devices are two to four times as wide as their nmos counterparts in the high latch, for the same speed.
xlt ltail clkn vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=10.3 ps=10.3 $ tail switch, stronger than the pair
xli1 lx1 lin ltail vdd sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ shorter than xhi1 for speed, 1.4 um2 of gate
xli2 lx2 lrf ltail vdd sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xli1
xlp1 la lb lx1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regeneration, body effect at the lx nodes needs the width
xlp2 lb la lx2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xlp1
xln1 la lb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xhp1
xln2 lb la vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xln1
xls1 la clkn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xhs1
xls2 lb clkn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xls1
xls3 lx1 clkn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xhs3
xls4 lx2 clkn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xls3

* HOLD
* Each latch drives one inverter a side, because a set-reset gate on the latch nodes loads them by its state
* and gave 35 mV of hysteresis. Both latch nodes rest at the inactive level between decisions.
xhis ha vss vss vdd vdd hs sky130_fd_sc_hd__inv_1 $ same load on ha and hb in either state
xhir hb vss vss vdd vdd hr sky130_fd_sc_hd__inv_1 $ as xhis
xhq hr hqb vss vss vdd vdd hq sky130_fd_sc_hd__nor2_1 $ reset when hb falls
xhqb hs hq vss vss vdd vdd hqb sky130_fd_sc_hd__nor2_1 $ set when ha falls
xlis la vss vss vdd vdd ls sky130_fd_sc_hd__inv_1 $ as xhis
xlir lb vss vss vdd vdd lr sky130_fd_sc_hd__inv_1 $ as xhis
xlq ls lqb vss vss vdd vdd lq sky130_fd_sc_hd__nand2_1 $ set when la rises
xlqb lr lq vss vss vdd vdd lqb sky130_fd_sc_hd__nand2_1 $ reset when lb rises

* OUTPUTS
xoh hq vss vss vdd vdd high sky130_fd_sc_hd__buf_2 $ drives the route to the synchroniser
xol lq vss vss vdd vdd low sky130_fd_sc_hd__buf_2 $ as xoh

* WIRE LOADS
cwvctrl vctrl vss 10f
cwclkn clkn vss 2f
cwclkp clkp vss 2f
cwha ha vss 1f
cwhb hb vss 1f
cwla la vss 1f
cwlb lb vss 1f
cwhigh high vss 5f
cwlow low vss 5f
.ends vwin
