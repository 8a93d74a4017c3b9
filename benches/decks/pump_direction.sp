* pump direction with the reference leading by 1 ns
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include circuits/bias.sp
.include circuits/pfd.sp
.include circuits/cp.sp
.include circuits/lpf.sp
.param vdd=1.8 tref=8n lead=1n

vdd vdd 0 {vdd}
xbias vdd itail idiv ibufi ibufq iref vdd 0 bias
rtail itail 0 10k
rdiv idiv 0 10k
rbufi ibufi 0 10k
rbufq ibufq 0 10k

* CLOCKS THROUGH KIT BUFFERS, FEEDBACK LATE BY LEAD
vref refraw 0 pulse(0 {vdd} 2n 50p 50p {tref/2-50p} {tref})
vfb fbraw 0 pulse(0 {vdd} {2n+lead} 50p 50p {tref/2-50p} {tref})
xbr refraw 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2
xbf fbraw 0 0 vdd vdd fb sky130_fd_sc_hd__buf_2

* CONTROLS: TRIM 8, NO HOLD, NO PRESET
vlow low 0 0
vhigh high 0 {vdd}

xpfd ref fb low low up upb dn dnb late hold vdd 0 pfd
xcp up upb dn dnb high low low low hold low iref vctrl vdd 0 cp
xlpf vctrl 0 lpf

* The oscillator's varactor feeds as the filter fit sees them at tt.
rvar vctrl var 2.8k
cvar var 0 1.1p

.ic v(vctrl)={vdd/2} v(xlpf.zero)={vdd/2} v(var)={vdd/2}
.option method=trap
.control
set num_threads=1
tran 5p 43n
meas tran vstart find v(vctrl) at=1.9n
meas tran vend find v(vctrl) at=41.9n
meas tran holdmax max v(hold) from=2n to=43n
let dvctrl_mv = (vend - vstart)*1e3
let hold_high = holdmax gt 0.9
print dvctrl_mv hold_high
.endc
.end
