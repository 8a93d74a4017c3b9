* SERIALIZER CLOCK LOADS

.subckt serializer_load clk vdd vss
xff0 clk vss vss vss vdd vdd q0 sky130_fd_sc_hd__dfxtp_1
xff1 clk vss vss vss vdd vdd q1 sky130_fd_sc_hd__dfxtp_1
xff2 clk vss vss vss vdd vdd q2 sky130_fd_sc_hd__dfxtp_1
xff3 clk vss vss vss vdd vdd q3 sky130_fd_sc_hd__dfxtp_1
xff4 clk vss vss vss vdd vdd q4 sky130_fd_sc_hd__dfxtp_1
xff5 clk vss vss vss vdd vdd q5 sky130_fd_sc_hd__dfxtp_1
xff6 clk vss vss vss vdd vdd q6 sky130_fd_sc_hd__dfxtp_1
xff7 clk vss vss vss vdd vdd q7 sky130_fd_sc_hd__dfxtp_1
cq0 q0 vss 2f
cq1 q1 vss 2f
cq2 q2 vss 2f
cq3 q3 vss 2f
cq4 q4 vss 2f
cq5 q5 vss 2f
cq6 q6 vss 2f
cq7 q7 vss 2f
cwclk clk vss 30f
.ends serializer_load

* Eight sky130_fd_sc_hd__dfxtp_1 clock paths merged into one. The two clock inverters (kit
* devices X18 X19 and X16 X20) are eight times as wide, and the clocked gates they drive
* (X2 X3 X12 X17 on the inverted clock, X0 X4 X13 X15 on the buffered clock) are kept as
* gate load only, with drain and source tied. The nmos gate load uses nfet_01v8 in two
* fingers, because the kit's special_nfet_01v8 has no model bin at that width.
.subckt serializer_clock_load clk vdd vss

* CLOCK INVERTERS
xn18 clkb clk vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=2 ad=0.49 as=0.97 pd=3.94 ps=7.9
xp19 clkb clk vdd vdd sky130_fd_pr__pfet_01v8_hvt w=5.12 l=0.15 nf=2 ad=0.74 as=1.48 pd=5.7 ps=11.4
xn16 clkd clkb vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=2 ad=0.49 as=0.97 pd=3.94 ps=7.9
xp20 clkd clkb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=5.12 l=0.15 nf=2 ad=0.74 as=1.48 pd=5.7 ps=11.4

* CLOCKED GATES
xgbp vdd clkb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=6.72 l=0.15 nf=2 ad=0.97 as=1.95 pd=7.3 ps=14.6
xgbn vss clkb vss vss sky130_fd_pr__nfet_01v8 w=5.76 l=0.15 nf=2 ad=0.84 as=1.67 pd=6.34 ps=12.7
xgdp vdd clkd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=6.72 l=0.15 nf=2 ad=0.97 as=1.95 pd=7.3 ps=14.6
xgdn vss clkd vss vss sky130_fd_pr__nfet_01v8 w=5.76 l=0.15 nf=2 ad=0.84 as=1.67 pd=6.34 ps=12.7

cwclk clk vss 30f
.ends serializer_clock_load
