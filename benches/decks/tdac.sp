* tracking dac: transfer over all 64 codes and settling of the 31 to 32 step into the tracking slices
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include circuits/tdac.sp
.param vdd=1.8 slot=250n down=0

vdd vdd 0 {vdd}

* CODE PINS COUNTING UP ONE CODE A SLOT, OR DOWN FROM 63 WITH DOWN=1
vc0 src0 0 pulse({down*vdd} {(1-down)*vdd} {slot} 100p 100p {slot-100p} {2*slot})
vc1 src1 0 pulse({down*vdd} {(1-down)*vdd} {2*slot} 100p 100p {2*slot-100p} {4*slot})
vc2 src2 0 pulse({down*vdd} {(1-down)*vdd} {4*slot} 100p 100p {4*slot-100p} {8*slot})
vc3 src3 0 pulse({down*vdd} {(1-down)*vdd} {8*slot} 100p 100p {8*slot-100p} {16*slot})
vc4 src4 0 pulse({down*vdd} {(1-down)*vdd} {16*slot} 100p 100p {16*slot-100p} {32*slot})
vc5 src5 0 pulse({down*vdd} {(1-down)*vdd} {32*slot} 100p 100p {32*slot-100p} {64*slot})
rc0 src0 code0 200
rc1 src1 code1 200
rc2 src2 code2 200
rc3 src3 code3 200
rc4 src4 code4 200
rc5 src5 code5 200

xdac code5 code4 code3 code2 code1 code0 vtrack vdd 0 tdac

* TRACKING SLICES
* The core's twelve slices with their coupling capacitors, gate feeds and 20 kOhm feeds, then the wire of the
* core and of the route to it. The tanks sit at the running core's common mode.
vtank tank 0 {vdd-0.8}
.subckt slice vtrack tank vdd vss
xcg tank gate sky130_fd_pr__cap_mim_m3_1 w=10.4 l=10.4
xcs tank source sky130_fd_pr__cap_mim_m3_1 w=10.4 l=10.4
xv source gate source vdd sky130_fd_pr__pfet_01v8 w=18 l=0.25 nf=4 ad=2.61 as=2.61 pd=21.6 ps=21.6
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
tran 20p 16u 0 1n
let vsup = v(vdd)[0]
let tslot = 250n
let code = vector(64)
let vout = vector(64)
let valid = 1
let k = 0
while k lt 64
  let vk = -1
  let tk = (k + 1)*tslot - 5n
  meas tran vk find v(vtrack) at=$&tk
  let vout[k] = vk
  let valid = valid*(vk gt 0)
  let k = k + 1
end
let iavg = 1
meas tran iavg avg i(vdd) from=0 to=16u
let valid = valid*(iavg lt 0)

* TRANSFER
let lsb = (vout[63] - vout[0])/63
let step = vout[1,63] - vout[0,62]
let dnl = step/lsb - 1
let inl = (vout - vout[0] - code*lsb)/lsb
let x = vout[0]
set v0 = "$&x"
let x = vout[63]
set v63 = "$&x"
let x = 1e3*(vout[0] - 0.15*vsup)
set v0err = "$&x"
let x = 1e3*(vout[63] - 0.85*vsup)
set v63err = "$&x"
let x = 1e3*vecmin(step)
set stepmin = "$&x"
let x = 1e3*vecmax(step)
set stepmax = "$&x"
let x = vecmin(dnl)
set dnlmin = "$&x"
let x = vecmax(dnl)
set dnlmax = "$&x"
let x = vecmax(abs(inl))
set inlmax = "$&x"
let x = -1e6*iavg
set idd = "$&x"

* SETTLING OF 31 TO 32 TO HALF AN LSB OF THE VALUE READ AT THE SLOT END
let tedge = 32*tslot + 50p
let tend = 33*tslot - 5n
let half = lsb/2
set half = "$&half"
let err = abs(v(vtrack) - vout[32])
let tup = -1
meas tran tup when err=$&half cross=last from=$&tedge to=$&tend
let valid = valid*(tup gt tedge)
let x = 1e9*(tup - tedge)
set settleup = "$&x"
set validup = "$&valid"

* DOWN SWEEP FROM 63 TO 31, SETTLING OF 32 TO 31
alterparam down=1
reset
tran 20p 8.25u 0 1n
let vk = -1
meas tran vk find v(vtrack) at=8.245u
let err = abs(v(vtrack) - vk)
let tedge = 8u + 50p
let tdown = -1
meas tran tdown when err=$half cross=last from=$&tedge to=8.245u
let valid = $validup*(vk gt 0)*(tdown gt tedge)
let x = 1e9*(tdown - tedge)
set settledown = "$&x"

if valid
  let v0_v = $v0
  let v63_v = $v63
  let v0_err_mv = $v0err
  let v63_err_mv = $v63err
  let step_min_mv = $stepmin
  let step_max_mv = $stepmax
  let dnl_min_lsb = $dnlmin
  let dnl_max_lsb = $dnlmax
  let inl_lsb = $inlmax
  let settle_up_ns = $settleup
  let settle_down_ns = $settledown
  let settle_ns = max(settle_up_ns, settle_down_ns)
  let idd_ua = $idd
  print v0_v v63_v v0_err_mv v63_err_mv step_min_mv step_max_mv
  print dnl_min_lsb dnl_max_lsb inl_lsb settle_up_ns settle_down_ns settle_ns idd_ua
else
  echo "tdac: a measurement failed, no figures"
end
.endc
.end
