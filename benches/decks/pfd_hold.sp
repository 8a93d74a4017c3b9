* missing-reference hold: settled vctrl shift with the reference stopped at eight phases, unarmed hold and clear
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include circuits/bias.sp
.include circuits/pfd.sp
.include circuits/cp.sp
.include circuits/lpf.sp
.param vdd=1.8 tref=8n phase=0 armed=1 cleared=0 trimhigh=0

vdd vdd 0 {vdd}
xbias vdd itail idiv ibufi ibufq iref vdd 0 bias
rtail itail 0 10k
rdiv idiv 0 10k
rbufi ibufi 0 10k
rbufq ibufq 0 10k

* CLOCKS IN LOCK, REFERENCE GATED OFF FROM 26.5 NS PLUS PHASE NS UNTIL 190 NS
vref refraw 0 pulse(0 {vdd} 2n 50p 50p {tref/2-50p} {tref})
vgate gate 0 pwl(0 {vdd} {26.5n+phase*1n} {vdd} {26.55n+phase*1n} 0 190n 0 190.05n {vdd})
xgate refraw gate 0 0 vdd vdd ref sky130_fd_sc_hd__and2_1
vfb fbraw 0 pulse(0 {vdd} 2n 50p 50p {tref/2-50p} {tref})
xfbgate fbraw vdd 0 0 vdd vdd fb sky130_fd_sc_hd__and2_1 $ same delay as the reference gate
varm armraw 0 {armed*vdd}
rarm armraw arm 1k
vclr clearraw 0 {cleared*vdd}
rclr clearraw clear 1k

* TRIM 8, OR 15 WITH TRIMHIGH=1
vt3 trim3 0 {vdd}
vt2 trim2 0 {trimhigh*vdd}
vt1 trim1 0 {trimhigh*vdd}
vt0 trim0 0 {trimhigh*vdd}
vpre preset 0 0

xpfd ref fb arm clear up upb dn dnb late hold vdd 0 pfd
xcp up upb dn dnb trim3 trim2 trim1 trim0 hold preset iref vctrl vdd 0 cp
xlpf vctrl 0 lpf
cwup up 0 10f
cwupb upb 0 10f
cwdn dn 0 10f
cwdnb dnb 0 10f

* The oscillator's varactor feeds as the filter fit sees them at tt.
rvar vctrl var 2.8k
cvar var 0 1.1p

.ic v(vctrl)={vdd/2} v(xlpf.zero)={vdd/2} v(var)={vdd/2}

* The truncation tolerance is tightened so that the steps grow to 500 ps while vctrl settles and stay short at
* the edges. Against a fixed 10 ps step the shift moved by 0.04 mV at under a fifth of the CPU time.
.option method=trap trtol=0.5
.control
set num_threads=1
save v(vctrl) v(hold) v(up) v(dn) v(vdd)

* ARMED, EIGHT STOP PHASES AT TRIM 8 AND AT TRIM 15
* The shift is taken from 25.5 ns, before the last reference edge, to 150 ns after the stop, because each pump
* pulse lands on C2 first and settles into C1 over about 20 ns. The clocks are ideal and in phase, so every stop
* removes the same kind of edge, and the eight phases place the stop's start across one period.
foreach trim 0 1
  set worst = 0
  set everyset = 1
  set everyclear = 1
  alterparam trimhigh=$trim
  foreach k 0 1 2 3 4 5 6 7
    alterparam phase=$k
    reset
    tran 100p 196n 0 500p
    let tstop = 26.5e-9 + $k*1e-9
    let tend = tstop + 150e-9
    let vstart = 1e3
    let vend = -1e3
    let holdmax = 0
    let holdlock = 1e3
    let holdback = 1e3
    meas tran vstart find v(vctrl) at=25.5n
    meas tran vend find v(vctrl) at=$&tend
    meas tran holdmax max v(hold) from=$&tstop to=$&tend
    meas tran holdlock max v(hold) from=3n to=$&tstop
    meas tran holdback max v(hold) from=195n to=196n
    let shift = 1e3*abs(vend - vstart)
    echo "trim high $trim, stop $k: shift $&shift mV, hold $&holdmax V"
    let last = $worst
    let larger = (shift gt last)*shift + (shift le last)*last
    set worst = "$&larger"
    let flag = (holdmax gt 0.9)*(holdlock lt 0.9)*$everyset
    set everyset = "$&flag"
    let flag = (holdback lt 0.9)*$everyclear
    set everyclear = "$&flag"
  end
  if $trim eq 0
    set shift8 = $worst
    set set8 = $everyset
    set clear8 = $everyclear
  else
    set shift15 = $worst
    set set15 = $everyset
    set clear15 = $everyclear
  end
end
alterparam trimhigh=0

* HOLD DELAY, DN RISING TO HOLD RISING
* The first lone dn comes at 34 ns, so the run ends soon after it with a fixed 10 ps step for the timing.
alterparam phase=3
reset
tran 10p 40n 0 10p
let half = v(vdd)[0]/2
meas tran tdn when v(dn)=$&half rise=1 from=30n
meas tran thold when v(hold)=$&half rise=1 from=30n
let delay = (thold - tdn)*1e12
set delay = "$&delay"

* NOT ARMED
alterparam armed=0
reset
tran 100p 76n 0 500p
meas tran holdmax max v(hold)
let unarmed = holdmax gt 0.9
set unarmed = "$&unarmed"

* CLEAR
alterparam armed=1
alterparam cleared=1
reset
tran 100p 76n 0 500p
meas tran upmax max v(up) from=1n to=76n
meas tran dnmax max v(dn) from=1n to=76n
let clear_up = upmax gt 0.9
let clear_dn = dnmax gt 0.9

let hold_delay_ps = $delay
let hold_unarmed = $unarmed
let dvctrl_max_mv = $shift8
let dvctrl_max15_mv = $shift15
let hold_set = $set8*$set15
let hold_cleared = $clear8*$clear15
print dvctrl_max_mv dvctrl_max15_mv hold_set hold_cleared hold_delay_ps
print hold_unarmed clear_up clear_dn
.endc
.end
