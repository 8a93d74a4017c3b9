* tracking dac: transfer over all 128 codes and settling of the 63 to 64 step into the tracking slices
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include circuits/tdac.sp
.param vdd=1.8 slot=250n sweep=1 before=0 after=0
.func bit(code, weight) {floor(code/weight) - 2*floor(code/(2*weight))}

vdd vdd 0 {vdd}

* CODE PINS
* Each pin's sweep source counts up one code a slot with sweep=1, in series with a source that steps the code
* from before to after at 100 ns.
vc0 src0 step0 pulse(0 {sweep*vdd} {slot} 100p 100p {slot-100p} {2*slot})
vc1 src1 step1 pulse(0 {sweep*vdd} {2*slot} 100p 100p {2*slot-100p} {4*slot})
vc2 src2 step2 pulse(0 {sweep*vdd} {4*slot} 100p 100p {4*slot-100p} {8*slot})
vc3 src3 step3 pulse(0 {sweep*vdd} {8*slot} 100p 100p {8*slot-100p} {16*slot})
vc4 src4 step4 pulse(0 {sweep*vdd} {16*slot} 100p 100p {16*slot-100p} {32*slot})
vc5 src5 step5 pulse(0 {sweep*vdd} {32*slot} 100p 100p {32*slot-100p} {64*slot})
vc6 src6 step6 pulse(0 {sweep*vdd} {64*slot} 100p 100p {64*slot-100p} {128*slot})
vs0 step0 0 pwl(0 {bit(before, 1)*vdd} 100n {bit(before, 1)*vdd} 100.1n {bit(after, 1)*vdd})
vs1 step1 0 pwl(0 {bit(before, 2)*vdd} 100n {bit(before, 2)*vdd} 100.1n {bit(after, 2)*vdd})
vs2 step2 0 pwl(0 {bit(before, 4)*vdd} 100n {bit(before, 4)*vdd} 100.1n {bit(after, 4)*vdd})
vs3 step3 0 pwl(0 {bit(before, 8)*vdd} 100n {bit(before, 8)*vdd} 100.1n {bit(after, 8)*vdd})
vs4 step4 0 pwl(0 {bit(before, 16)*vdd} 100n {bit(before, 16)*vdd} 100.1n {bit(after, 16)*vdd})
vs5 step5 0 pwl(0 {bit(before, 32)*vdd} 100n {bit(before, 32)*vdd} 100.1n {bit(after, 32)*vdd})
vs6 step6 0 pwl(0 {bit(before, 64)*vdd} 100n {bit(before, 64)*vdd} 100.1n {bit(after, 64)*vdd})
rc0 src0 code0 200
rc1 src1 code1 200
rc2 src2 code2 200
rc3 src3 code3 200
rc4 src4 code4 200
rc5 src5 code5 200
rc6 src6 code6 200

xdac code6 code5 code4 code3 code2 code1 code0 vtrack vdd 0 tdac

* TRACKING SLICES
* The core's twelve slices with their coupling capacitors, gate feeds and 20 kOhm feeds, then the wire of the
* core and of the route to it. The tanks sit at the running core's common mode.
vtank tank 0 {vdd-0.8}
.subckt slice vtrack tank vdd vss
xcg tank gate sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5
xcs tank source sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5
xv source gate source vdd sky130_fd_pr__pfet_01v8 w=22 l=0.25 nf=4 ad=3.19 as=3.19 pd=26.4 ps=26.4
xrg gate vss vss sky130_fd_pr__res_high_po w=0.35 l=43
xrs source vtrack vss sky130_fd_pr__res_high_po w=0.35 l=21.5
.ends slice
xs1 vtrack tank vdd 0 slice
xs2 vtrack tank vdd 0 slice
xs3 vtrack tank vdd 0 slice
xs4 vtrack tank vdd 0 slice
xs5 vtrack tank vdd 0 slice
xs6 vtrack tank vdd 0 slice
xs7 vtrack tank vdd 0 slice
xs8 vtrack tank vdd 0 slice
xs9 vtrack tank vdd 0 slice
xs10 vtrack tank vdd 0 slice
xs11 vtrack tank vdd 0 slice
xs12 vtrack tank vdd 0 slice
cwcore vtrack 0 20f
cwroute vtrack 0 30f

.option method=trap
.control
set num_threads=1

* UP SWEEP
* Times below follow slot=250n. Each code is read 5 ns before its slot ends, and every value starts from -1 V,
* so a failed meas is caught below.
tran 20p 32u 0 1n
let vsup = v(vdd)[0]
let tslot = 250n
let code = vector(128)
let vout = vector(128)
let valid = 1
let k = 0
while k lt 128
  let vk = -1
  let tk = (k + 1)*tslot - 5n
  meas tran vk find v(vtrack) at=$&tk
  let vout[k] = vk
  let valid = valid*(vk gt 0)
  let k = k + 1
end
let iavg = 1
meas tran iavg avg i(vdd) from=0 to=32u
let valid = valid*(iavg lt 0)

* TRANSFER
* Steps are counted in the ideal LSB of 0.70 vdd / 127 at the run's supply, DNL and INL in the measured one.
let lsb = (vout[127] - vout[0])/127
let ideal = 0.7*vsup/127
let step = vout[1,127] - vout[0,126]
let dnl = step/lsb - 1
let inl = (vout - vout[0] - code*lsb)/lsb
let x = vout[0]
set v0 = "$&x"
let x = vout[127]
set v127 = "$&x"
let x = 1e3*(vout[0] - 0.15*vsup)
set v0err = "$&x"
let x = 1e3*(vout[127] - 0.85*vsup)
set v127err = "$&x"
let x = vecmin(step)/ideal
set stepmin = "$&x"
let x = vecmax(step)/ideal
set stepmax = "$&x"
let x = vecmin(dnl)
set dnlmin = "$&x"
let x = vecmax(dnl)
set dnlmax = "$&x"
let x = vecmax(abs(inl))
set inlmax = "$&x"
let x = -1e6*iavg
set idd = "$&x"

* SETTLING OF 63 TO 64 AND 64 TO 63
* Each step starts from rest and is judged against the operating point at its new code, which the run's end
* must also reach within a quarter LSB, so a slow DAC cannot pass on a reference that is still moving.
let half = lsb/2
set half = "$&half"
let quarter = lsb/4
set quarter = "$&quarter"
set valid = "$&valid"
alterparam sweep=0
foreach before 63 64
  set settle$before = "-1"
  let after = 127 - $before
  alterparam before=$&after
  alterparam after=$&after
  reset
  op
  let x = v(vtrack)
  set level = "$&x"
  alterparam before=$before
  reset
  tran 20p 1.1u 0 1n
  let err = abs(v(vtrack) - $level)
  let tend = -1
  meas tran tend find err at=1.1u
  let tk = -1
  meas tran tk when err=$half cross=last from=100.05n to=1.1u
  let ok = $valid*($level gt 0)*(tend ge 0)*(tend lt $quarter)*(tk gt 100.05n)
  set valid = "$&ok"
  let x = 1e9*(tk - 100.05n)
  set settle$before = "$&x"
end

let valid = $valid
if valid
  let v0_v = $v0
  let v127_v = $v127
  let v0_err_mv = $v0err
  let v127_err_mv = $v127err
  let step_min_lsb = $stepmin
  let step_max_lsb = $stepmax
  let dnl_min_lsb = $dnlmin
  let dnl_max_lsb = $dnlmax
  let inl_lsb = $inlmax
  let settle_up_ns = $settle63
  let settle_down_ns = $settle64
  let settle_ns = max(settle_up_ns, settle_down_ns)
  let idd_ua = $idd
  print v0_v v127_v v0_err_mv v127_err_mv step_min_lsb step_max_lsb
  print dnl_min_lsb dnl_max_lsb inl_lsb settle_up_ns settle_down_ns settle_ns idd_ua
else
  echo "tdac: a measurement failed, no figures"
end
.endc
.end
