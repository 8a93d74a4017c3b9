* phase detector hold on a missing reference, and clear
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include circuits/pfd.sp
.param vdd=1.8 tref=8n armlevel=1.8 clearlevel=0

vdd vdd 0 {vdd}

* REFERENCE MISSING FROM 17 NS TO 41 NS, FEEDBACK 0.2 NS LATE
vref refraw 0 pulse(0 {vdd} 2n 50p 50p {tref/2-50p} {tref})
vgate gate 0 pwl(0 {vdd} 17n {vdd} 17.05n 0 41n 0 41.05n {vdd})
xgate refraw gate 0 0 vdd vdd ref sky130_fd_sc_hd__and2_1
vfb fbraw 0 pulse(0 {vdd} 2.2n 50p 50p {tref/2-50p} {tref})
xbf fbraw 0 0 vdd vdd fb sky130_fd_sc_hd__buf_2
varm armraw 0 {armlevel}
rarm armraw arm 1k
vclr clearraw 0 {clearlevel}
rclr clearraw clear 1k

xpfd ref fb arm clear up upb dn dnb late hold vdd 0 pfd
cwup up 0 10f
cwupb upb 0 10f
cwdn dn 0 10f
cwdnb dnb 0 10f

.option method=trap
.control
set num_threads=1

* ARMED
tran 5p 48n
meas tran tset when v(hold)=0.9 rise=1
meas tran tclear when v(hold)=0.9 fall=1
let hold_set_ns = tset*1e9
let hold_clear_ns = tclear*1e9
print hold_set_ns hold_clear_ns

* NOT ARMED
alterparam armlevel=0
reset
tran 5p 48n
meas tran holdmax max v(hold)
let hold_unarmed = holdmax gt 0.9
print hold_unarmed

* CLEAR
alterparam clearlevel=1.8
reset
tran 5p 48n
meas tran upmax max v(up) from=1n to=48n
meas tran dnmax max v(dn) from=1n to=48n
let clear_up = upmax gt 0.9
let clear_dn = dnmax gt 0.9
print clear_up clear_dn
.endc
.end
