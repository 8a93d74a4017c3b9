* phase detector overlap and lock window
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include circuits/pfd.sp
.param vdd=1.8 tref=8n skew=0

vdd vdd 0 {vdd}

* CLOCKS THROUGH KIT BUFFERS, FB SHIFTED BY SKEW (POSITIVE: REFERENCE LEADS)
vref refraw 0 pulse(0 {vdd} 2n 50p 50p {tref/2-50p} {tref})
vfb fbraw 0 pulse(0 {vdd} {2n+skew} 50p 50p {tref/2-50p} {tref})
xbr refraw 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2
xbf fbraw 0 0 vdd vdd fb sky130_fd_sc_hd__buf_2
varm arm 0 0
vclr clear 0 0

xpfd ref fb arm clear up upb dn dnb late hold vdd 0 pfd

* PUMP SWITCH LOGIC STAND-IN
cwup up 0 10f
cwupb upb 0 10f
cwdn dn 0 10f
cwdnb dnb 0 10f

.option method=trap
.control
set num_threads=1
save v(up) v(dn) v(late) v(hold) i(vdd)

* ZERO ERROR: OVERLAP, LATE AND SUPPLY
tran 2p 42n
meas tran uprise when v(up)=0.9 rise=4
meas tran upfall when v(up)=0.9 fall=4
meas tran dnrise when v(dn)=0.9 rise=4
meas tran dnfall when v(dn)=0.9 fall=4
meas tran latev find v(late) at=40n
meas tran holdv max v(hold) from=3n to=42n
meas tran isup avg i(vdd) from=10n to=42n
let overlap_ps = (min(upfall, dnfall) - max(uprise, dnrise))*1e12
let late_0 = latev gt 0.9
let hold_0 = holdv gt 0.9
let pfd_ua = -isup*1e6
print overlap_ps late_0 hold_0 pfd_ua

* LATE AGAINST THE WINDOW
* late holds its level from the second comparison on, so these runs end at 16 ns and read it at 15 ns.
alterparam skew=150p
reset
tran 2p 16n
meas tran latev find v(late) at=15n
let late_p150 = latev gt 0.9
print late_p150

alterparam skew=-150p
reset
tran 2p 16n
meas tran latev find v(late) at=15n
let late_m150 = latev gt 0.9
print late_m150

alterparam skew=400p
reset
tran 2p 16n
meas tran latev find v(late) at=15n
let late_p400 = latev gt 0.9
print late_p400

alterparam skew=-400p
reset
tran 2p 16n
meas tran latev find v(late) at=15n
let late_m400 = latev gt 0.9
print late_m400
.endc
.end
