* window comparator: thresholds, hysteresis, kickback into vctrl, decision delay and supply current
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include circuits/vwin.sp
.include circuits/lpf.sp
.param vdd=1.8 centre=0.6 span=60m tset=200n tramp=1920n thold=100n

vdd vdd 0 {vdd}

* REFERENCE CLOCK
vclk clkraw 0 pulse(0 {vdd} 2n 100p 100p 3.9n 8n)
rclk clkraw clk 200

* VCTRL
* The ramps move span/240 a clock period, up from centre - span and back. With span 0 the source holds centre.
vramp src 0 pwl(0 {centre-span} {tset} {centre-span} {tset+tramp} {centre+span} {tset+tramp+thold} {centre+span}
+ {tset+2*tramp+thold} {centre-span})
xdrv src vctrl 0 sky130_fd_pr__res_high_po_1p41 l=8 $ 2 kOhm source, small against R1
xlpf vctrl 0 lpf
vsense vctrl pin 0
xdut pin clk low high vdd 0 vwin
cload1 low 0 5f
cload2 high 0 5f

.option method=trap
.control
set num_threads=1
save v(vdd) v(pin) v(clk) v(low) v(high) i(vsense) i(vdd)
op
let supply = v(vdd)
let half = supply/2
set vs = "$&supply"
set half = "$&half"
set ok = 1

* THRESHOLD RAMPS
* Each trip point is vctrl at the clk edge that made the output change, and the delay is taken from that edge.
* The ramp's step of 0.5 mV a cycle leaves at most that much overdrive at the deciding edge. The cell's 20 ns
* input filter lags the ramp by about 1.2 mV, which adds about 2.5 mV to each hysteresis.
foreach side low high
  if $side eq low
    let centre = $vs/3
    set before = 1
    set edge = fall
    set back = rise
    set ends = gt
  else
    let centre = 2*$vs/3
    set before = 0
    set edge = rise
    set back = fall
    set ends = lt
  end
  set centre = "$&centre"
  alterparam centre=$centre
  alterparam span=60m
  reset
* The run stops just after the output returns on the falling ramp, because nothing later is read.
  stop when time gt 2.3u when v($side) $ends $half
  tran 50p 4.2u
* delete also clears the save list, so it is given again.
  delete all
  save v(vdd) v(pin) v(clk) v(low) v(high) i(vsense) i(vdd)
  let vstart = -1
  let tup = -1
  let tdown = -1
  let tupclk = -1
  let tdownclk = -1
  let vup = -1
  let vdown = -1
  meas tran vstart find v($side) at=190n
  meas tran tup when v($side)=$half $edge=1 from=200n to=2220n
  meas tran tdown when v($side)=$half $back=1 from=2220n to=4200n
  let valid = (abs(vstart - $before*$vs) lt 0.1*$vs)*(tup gt 0)*(tdown gt 0)
  if valid
    meas tran tupclk when v(clk)=$half rise=last from=200n to=$&tup
    meas tran tdownclk when v(clk)=$half rise=last from=2220n to=$&tdown
    let valid = (tupclk gt 0)*(tdownclk gt 0)
  end
  if valid
    meas tran vup find v(pin) at=$&tupclk
    meas tran vdown find v(pin) at=$&tdownclk
    let valid = (vup gt 0)*(vdown gt 0)
  end
  let valid = $ok*valid
  let trip = (vup + vdown)/2
  let hysteresis = 1e3*(vup - vdown)
  let delayup = 1e9*(tup - tupclk)
  let delaydown = 1e9*(tdown - tdownclk)
  let slower = (delayup gt delaydown)*delayup + (delayup le delaydown)*delaydown
  set ok = "$&valid"
  set {$side}_trip = "$&trip"
  set {$side}_hysteresis = "$&hysteresis"
  set {$side}_delay = "$&slower"
end

* KICKBACK AND CURRENT AT A HELD VCTRL
* vctrl is held at each trip point and at mid-rail. The kickback is the peak-to-peak charge through the vctrl
* pin over the last whole clock period, and the current is the supply's mean over the last five periods.
set kick = 0
set current = 0
if $ok
  alterparam span=0
  foreach level $low_trip $half $high_trip
    alterparam centre=$level
    reset
    tran 20p 400n
    let charge = integ(i(vsense))
    let qmax = 1
    let qmin = 1
    let mean = 1
    meas tran qmax max charge from=386n to=394n
    meas tran qmin min charge from=386n to=394n
    meas tran mean avg i(vdd) from=354n to=394n
    let valid = $ok*(qmax lt 1)*(qmin lt 1)*(mean lt 1)
    let kick = 1e15*(qmax - qmin)
    let current = -1e6*mean
    let larger = (kick gt $kick)*kick + (kick le $kick)*$kick
    set kick = "$&larger"
    let larger = (current gt $current)*current + (current le $current)*$current
    set current = "$&larger"
    set ok = "$&valid"
  end
end

if $ok
  let low_v = $low_trip
  let high_v = $high_trip
  let low_offset_mv = 1e3*($low_trip - $vs/3)
  let high_offset_mv = 1e3*($high_trip - 2*$vs/3)
  let low_hysteresis_mv = $low_hysteresis
  let high_hysteresis_mv = $high_hysteresis
  let delay_ns = ($low_delay gt $high_delay)*$low_delay + ($low_delay le $high_delay)*$high_delay
  let kickback_fc = $kick
  let current_ua = $current
  print low_v high_v low_offset_mv high_offset_mv low_hysteresis_mv high_hysteresis_mv
  print delay_ns kickback_fc current_ua
else
  echo "vwin: a trip point or a held-level measurement failed, nothing printed"
end
.endc
.end
