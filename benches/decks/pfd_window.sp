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
foreach s 0 150p -150p 400p -400p
alterparam skew=$s
reset
tran 2p 42n
meas tran uprise when v(up)=0.9 rise=4
meas tran upfall when v(up)=0.9 fall=4
meas tran dnrise when v(dn)=0.9 rise=4
meas tran dnfall when v(dn)=0.9 fall=4
meas tran latev find v(late) at=40n
meas tran holdv max v(hold) from=3n to=42n
meas tran isup avg i(vdd) from=10n to=42n
let overlap = (min(upfall, dnfall) - max(uprise, dnrise))*1e12
let lateb = latev > 0.9
print overlap lateb holdv isup
end
.endc
.end
