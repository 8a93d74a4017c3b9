* tracking dac: recovery of vtrack from the tracking slices' start charge, and its noise at 1 MHz
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include circuits/tdac.sp
.param vdd=1.8 bit6=1 bit5=0 bit4=0 bit3=0 bit2=0 bit1=0 bit0=0 start=200n fall=5n drop=0.8

vdd vdd 0 {vdd} ac 1
vc6 code6 0 {bit6*vdd}
vc5 code5 0 {bit5*vdd}
vc4 code4 0 {bit4*vdd}
vc3 code3 0 {bit3*vdd}
vc2 code2 0 {bit2*vdd}
vc1 code1 0 {bit1*vdd}
vc0 code0 0 {bit0*vdd}
xdac code6 code5 code4 code3 code2 code1 code0 vtrack vdd 0 tdac

* TANK COMMON MODE
* Both nodes of both tanks fall together when the core starts. The oscillation is left out, and in a start of
* the core at tt it doubled the dip but added only about 9 ns to the recovery.
vtank tank 0 pwl(0 {vdd} {start} {vdd} {start+fall} {vdd-drop})

* TRACKING SLICES
* The core's twelve slices with their coupling capacitors, gate feeds and 20 kOhm feeds, then the wire of the
* core and of the route to it.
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

* RECOVERY AT CODES 0, 64 AND 127
* Times follow start=200n. The level is read just before the start and the run ends 600 ns after it. Every
* value starts from -1, so a failed meas is caught below.
set valid = 1
set recover = "-1"
set dipmax = "-1"
set noisemax = "-1"
foreach code 0 64 127
  set recover$code = "-1"
  set dip$code = "-1"
  set noise$code = "-1"
end
foreach code 0 64 127
  let ones = ($code eq 127)
  let top = ($code ge 64)
  alterparam bit6=$&top
  alterparam bit5=$&ones
  alterparam bit4=$&ones
  alterparam bit3=$&ones
  alterparam bit2=$&ones
  alterparam bit1=$&ones
  alterparam bit0=$&ones
  reset
  tran 0.1n 800n 0 0.5n
  let lsb = 0.7*v(vdd)[0]/127
  let level = -1
  let final = -1
  meas tran level find v(vtrack) at=199n
  meas tran final find v(vtrack) at=800n
  let err = abs(v(vtrack) - level)
  let dip = -1
  meas tran dip max err from=200n to=800n
  let back = -1
  if dip gt lsb
    meas tran back when err=$&lsb cross=last from=200n to=800n
  else
    let back = 200n
  end
  let ok = $valid*(level gt 0)*(dip ge 0)*(abs(final - level) lt lsb/2)*(back ge 200n)
  set valid = "$&ok"
  let ns = 1e9*(back - 200n)
  let mv = 1e3*dip
  set recover$code = "$&ns"
  set dip$code = "$&mv"
  let worst = max($recover, ns)
  set recover = "$&worst"
  let worst = max($dipmax, mv)
  set dipmax = "$&worst"
end

* NOISE AT 1 MHZ
* Sparse solver, since KLU breaks .noise.
foreach code 0 64 127
  let ones = ($code eq 127)
  let top = ($code ge 64)
  alterparam bit6=$&top
  alterparam bit5=$&ones
  alterparam bit4=$&ones
  alterparam bit3=$&ones
  alterparam bit2=$&ones
  alterparam bit1=$&ones
  alterparam bit0=$&ones
  reset
  noise v(vtrack) vdd lin 1 1meg 1meg
  let density = 1e9*onoise_spectrum
  set noise$code = "$&density"
  let worst = max($noisemax, density)
  set noisemax = "$&worst"
end

let ok = $valid*($recover0 ge 0)*($recover64 ge 0)*($recover127 ge 0)*($noise0 gt 0)*($noise64 gt 0)*($noise127 gt 0)
if ok
  let recover0_ns = $recover0
  let recover64_ns = $recover64
  let recover127_ns = $recover127
  let recover_ns = $recover
  let dip0_mv = $dip0
  let dip64_mv = $dip64
  let dip127_mv = $dip127
  let dip_mv = $dipmax
  let noise0_nv = $noise0
  let noise64_nv = $noise64
  let noise127_nv = $noise127
  let noise_nv = $noisemax
  print recover0_ns recover64_ns recover127_ns recover_ns dip0_mv dip64_mv dip127_mv dip_mv
  print noise0_nv noise64_nv noise127_nv noise_nv
else
  echo "tdac_start: a measurement failed, no figures"
end
.endc
.end
