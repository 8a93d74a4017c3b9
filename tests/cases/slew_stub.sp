* stand-ins for deck cp_slew: a pump that puts set charges into vctrl, one 1 ns pulse a reference period
.subckt bias en itail ibias_div ibias_bufi ibias_bufq iref_cp vdd vss
rload iref_cp vss 1k
.ends bias

.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
rpass A X 1
.ends sky130_fd_sc_hd__buf_2

.subckt pfd ref fb arm clear up upb dn dnb late hold vdd vss
rup up vss 1k
rupb upb vss 1k
rdn dn vss 1k
rdnb dnb vss 1k
rlate late vss 1k
rhold hold vss 1k
.ends pfd

* ZERO is each cycle's charge at zero error, UPk and DNk the pulses' charges in fC; err's sign picks the set.
.subckt cp up upb dn dnb trim3 trim2 trim1 trim0 hold preset iref vctrl vdd vss
.param late = {(1 + err/300p)/2}
.param q1 = {ZERO - late*UP1 + (1 - late)*DN1}
.param q2 = {ZERO - late*UP2 + (1 - late)*DN2}
.param q3 = {ZERO - late*UP3 + (1 - late)*DN3}
.param q4 = {ZERO - late*UP4 + (1 - late)*DN4}
iout vss vctrl pwl(0 0 10n 0 10.01n {ZERO*1e-6} 10.99n {ZERO*1e-6} 11n 0
+ 18n 0 18.01n {q1*1e-6} 18.99n {q1*1e-6} 19n 0 26n 0 26.01n {q2*1e-6} 26.99n {q2*1e-6} 27n 0
+ 34n 0 34.01n {q3*1e-6} 34.99n {q3*1e-6} 35n 0 42n 0 42.01n {q4*1e-6} 42.99n {q4*1e-6} 43n 0)
.ends cp

.subckt lpf vctrl vss
r1 vctrl zero 10k
c1 zero vss 20p
c2 vctrl vss 1p
.ends lpf
