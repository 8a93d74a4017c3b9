* detector and pump charge balance at zero phase error, vctrl held
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include circuits/bias.sp
.include circuits/pfd.sp
.include circuits/cp.sp
.param vdd=1.8 tref=8n skew=0 trimhigh=0

vdd vdd 0 {vdd}
xbias vdd itail idiv ibufi ibufq iref vdd 0 bias
rtail itail 0 10k
rdiv idiv 0 10k
rbufi ibufi 0 10k
rbufq ibufq 0 10k

* CLOCKS THROUGH 200 OHM AND KIT BUFFERS, FB LATE BY SKEW
vref refsrc 0 pulse(0 {vdd} 2n 50p 50p {tref/2-50p} {tref})
rref refsrc refraw 200
xbr refraw 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2
vfb fbsrc 0 pulse(0 {vdd} {2n+skew} 50p 50p {tref/2-50p} {tref})
rfb fbsrc fbraw 200
xbf fbraw 0 0 vdd vdd fb sky130_fd_sc_hd__buf_2

* TRIM 9, OR 15 WITH TRIMHIGH=1, ARMED
vt3 trim3 0 {vdd}
vt2 trim2 0 {trimhigh*vdd}
vt1 trim1 0 {trimhigh*vdd}
vt0 trim0 0 {vdd}
varm arm 0 {vdd}
vlow low 0 0

xpfd ref fb arm low up upb dn dnb late hold vdd 0 pfd
xcp up upb dn dnb trim3 trim2 trim1 trim0 hold low iref vctrl vdd 0 cp

* VCTRL HELD NEAR THE LOCK POINT
* The source's current is the charge the pair puts into vctrl.
vctrl vctrl 0 {vdd*0.47}

.option method=trap
.control
set num_threads=1

* CHARGE OVER THREE CYCLES AFTER THREE TO SETTLE, AT ZERO ERROR AND WITH FB 100 PS LATE
* The offset is where the charge crosses zero on the line through the two points, so the pump current it
* divides by is the one the loop sees, switching included. A failed meas leaves its 1 C start and fails the row.
foreach trim 0 1
  alterparam trimhigh=$trim
  alterparam skew=0
  reset
  tran 2p 52n 0 5p
  let qzero = 1
  meas tran qzero integ i(vctrl) from=25n to=49n
  set qzero = "$&qzero"
  alterparam skew=100p
  reset
  tran 2p 52n 0 5p
  let qlate = 1
  meas tran qlate integ i(vctrl) from=25n to=49n
  set qlate = "$&qlate"
  let valid = ($qzero lt 0.5)*($qlate lt 0.5)*($qzero gt $qlate)
  let offset = valid*100*$qzero/($qzero - $qlate + 1 - valid) + (1 - valid)*1e6
  let charge = valid*1e15*$qzero/3 + (1 - valid)*1e6
  if $trim eq 0
    set offset9 = "$&offset"
    set charge9 = "$&charge"
  else
    set offset15 = "$&offset"
  end
end

let offset_ps = $offset9
let offset15_ps = $offset15
let charge_fc = $charge9
print offset_ps offset15_ps charge_fc
.endc
.end
