* pump charge of four successive 300 ps pulses each way, vctrl free on the loop filter
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include circuits/bias.sp
.include circuits/pfd.sp
.include circuits/cp.sp
.include circuits/lpf.sp
.param vdd=1.8 err=300p level=0.846 b3=1 b2=0 b1=0 b0=1

vdd vdd 0 {vdd}
xbias vdd itail idiv ibufi ibufq iref vdd 0 bias
rtail itail 0 10k
rdiv idiv 0 10k
rbufi ibufi 0 10k
rbufq ibufq 0 10k

* CLOCKS THROUGH 200 OHM AND KIT BUFFERS
* Reference edges every 8 ns from 2 ns. The feedback is on time for two cycles, then off by err for four.
vref refsrc 0 pulse(0 {vdd} {2n-25p} 50p 50p 3.95n 8n)
rref refsrc refraw 200
xbr refraw 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2
vfb fbsrc 0 pwl(0 0
+ {2n-25p} 0 {2n+25p} {vdd} {6n-25p} {vdd} {6n+25p} 0
+ {10n-25p} 0 {10n+25p} {vdd} {14n-25p} {vdd} {14n+25p} 0
+ {18n-25p+err} 0 {18n+25p+err} {vdd} {22n-25p+err} {vdd} {22n+25p+err} 0
+ {26n-25p+err} 0 {26n+25p+err} {vdd} {30n-25p+err} {vdd} {30n+25p+err} 0
+ {34n-25p+err} 0 {34n+25p+err} {vdd} {38n-25p+err} {vdd} {38n+25p+err} 0
+ {42n-25p+err} 0 {42n+25p+err} {vdd} {46n-25p+err} {vdd} {46n+25p+err} 0)
rfb fbsrc fbraw 200
xbf fbraw 0 0 vdd vdd fb sky130_fd_sc_hd__buf_2

* TRIM BITS AND ARM
vt3 trim3 0 {b3*vdd}
vt2 trim2 0 {b2*vdd}
vt1 trim1 0 {b1*vdd}
vt0 trim0 0 {b0*vdd}
vlow low 0 0

xpfd ref fb low low up upb dn dnb late hold vdd 0 pfd
xcp up upb dn dnb trim3 trim2 trim1 trim0 hold low iref vctrl vdd 0 cp
vmeter vctrl filt 0
xlpf filt 0 lpf

* The oscillator's varactor feeds as the filter fit sees them at tt.
rvar filt var 2.8k
cvar var 0 1.1p

.ic v(vctrl)={level} v(filt)={level} v(xlpf.zero)={level} v(var)={level}
.option method=trap
.control
set num_threads=1
let supply = @vdd[dc]

* LOCK POINT OF THE CORNER
* A deck is not told the corner's name, so its supply picks the lock point that bench loop found there: trim 3 at
* 0.737 V at ss (1.71 V), trim 15 at 0.923 V at ff (1.89 V), and at tt trim 9 at 0.47 vdd, deck cp_balance's level.
let isss = supply lt 1.75
let isff = supply gt 1.85
let istt = 1 - isss - isff
let lev = isss*0.737 + isff*0.923 + istt*0.47*supply
let code = isss*3 + isff*15 + istt*9
let bit3 = floor(code/8)
let bit2 = floor((code - 8*bit3)/4)
let bit1 = floor((code - 8*bit3 - 4*bit2)/2)
let bit0 = code - 8*bit3 - 4*bit2 - 2*bit1
alterparam level = $&lev
alterparam b3 = $&bit3
alterparam b2 = $&bit2
alterparam b1 = $&bit1
alterparam b0 = $&bit0

* FOUR LATE, THEN FOUR EARLY COMPARISONS
* Each pulse's charge is its cycle's charge less that of the zero-error cycle before the first, from 2 ns before
* its reference edge. A failed meas leaves the 1 C start and fails the rows.
foreach sign 1 -1
  alterparam err = $sign*300p
  reset
  tran 2p 48.2n 0 10p
  let q0 = 1
  let q1 = 1
  let q2 = 1
  let q3 = 1
  let q4 = 1
  meas tran q0 integ i(vmeter) from=8n to=16n
  meas tran q1 integ i(vmeter) from=16n to=24n
  meas tran q2 integ i(vmeter) from=24n to=32n
  meas tran q3 integ i(vmeter) from=32n to=40n
  meas tran q4 integ i(vmeter) from=40n to=48n
  let first = $sign*1e15*(q0 - q1)
  let second = $sign*1e15*(q0 - q2)
  let third = $sign*1e15*(q0 - q3)
  let fourth = $sign*1e15*(q0 - q4)
  let valid = (abs(q0) lt 0.5)*(first gt 0)*(fourth gt 0)
  echo "trim $&code, vctrl $&lev V, error $sign x 300 ps: $&first, $&second, $&third, $&fourth fC"
  let growth = valid*100*(fourth/(first + 1 - valid) - 1) + (1 - valid)*1e6
  let first = valid*first
  if $sign eq 1
    set upfirst = "$&first"
    set upgrowth = "$&growth"
  else
    set dnfirst = "$&first"
    set dngrowth = "$&growth"
  end
end

* Vectors do not carry over from one run's plot to the next, so the figures come from the variables set above.
let fourth_up_pct = $upgrowth
let fourth_dn_pct = $dngrowth
let valid = ($upfirst gt 0)*($dnfirst gt 0)
let sign_gain_pct = valid*100*($dnfirst/($upfirst + 1 - valid) - 1) + (1 - valid)*1e6
print fourth_up_pct fourth_dn_pct sign_gain_pct
.endc
.end
