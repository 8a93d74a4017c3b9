* detector and pump charge balance at zero phase error, vctrl held across the control range at the trim table's values
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include circuits/bias.sp
.include circuits/pfd.sp
.include circuits/cp.sp
.param vdd=1.8 tref=8n skew=100p level=0.846 b3=1 b2=0 b1=0 b0=1

vdd vdd 0 {vdd}
xbias vdd itail idiv ibufi ibufq iref vdd 0 bias
rtail itail 0 10k
rdiv idiv 0 10k
rbufi ibufi 0 10k
rbufq ibufq 0 10k

* CLOCKS THROUGH 200 OHM AND KIT BUFFERS
* Reference edges at 2 and 10 ns. The feedback's first edge is on time and its second is late by skew.
vref refsrc 0 pulse(0 {vdd} 2n 50p 50p {tref/2-50p} {tref})
rref refsrc refraw 200
xbr refraw 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2
vfb fbsrc 0 pwl(0 0 2n 0 2.05n {vdd} 6n {vdd} 6.05n 0 {10n+skew} 0 {10.05n+skew} {vdd} 14n {vdd} 14.05n 0)
rfb fbsrc fbraw 200
xbf fbraw 0 0 vdd vdd fb sky130_fd_sc_hd__buf_2

* TRIM BITS AND ARM
vt3 trim3 0 {b3*vdd}
vt2 trim2 0 {b2*vdd}
vt1 trim1 0 {b1*vdd}
vt0 trim0 0 {b0*vdd}
varm arm 0 {vdd}
vlow low 0 0

xpfd ref fb arm low up upb dn dnb late hold vdd 0 pfd
xcp up upb dn dnb trim3 trim2 trim1 trim0 hold low iref vctrl vdd 0 cp

* VCTRL HELD
* The source's current is the charge the pair puts into vctrl.
vctrl vctrl 0 {level}

* The truncation tolerance is tightened so that the steps grow to 50 ps between the comparisons and stay short
* through them. A fixed 5 ps step read the same offsets within 1 ps at four points, at three to four times the
* CPU time.
.option method=trap trtol=0.5
.control
set num_threads=1
let supply = @vdd[dc]
set vs = "$&supply"

* ONE RUN A TRIM AND LEVEL
* Each run starts from the operating point at its own trim and level, because the current match settles over tens
* of nanoseconds after a step of vctrl. The first comparison is at zero error and the second has the feedback
* 100 ps late. The late one must come second, since its extra charge is still settling 8 ns later and moved a
* zero-error cycle after it by up to 7 ps. A zero-error cycle straight from the operating point read within
* 0.8 fC of one that follows another. The offset is where the charge crosses zero on the line through the
* two, so the current it divides by is the one the loop sees, switching included. A failed meas leaves its 1 C
* start and fails the rows.
* Places: 0.47 vdd (trims 9 and 15), then 0.4 V, vdd/3, 2 vdd/3 and vdd - 0.4 V at the table's trims (2, 3, 9, 15).
foreach trim 9 15 2 3
  foreach place 0 1 2 3 4
    let wanted = ($trim ge 9) + ($trim lt 9)*($place gt 0)
    if wanted
      let code = $trim
      let bit3 = floor(code/8)
      let bit2 = floor((code - 8*bit3)/4)
      let bit1 = floor((code - 8*bit3 - 4*bit2)/2)
      let bit0 = code - 8*bit3 - 4*bit2 - 2*bit1
      let lev = ($place eq 0)*0.47*$vs + ($place eq 1)*0.4 + ($place eq 2)*$vs/3
      let lev = lev + ($place eq 3)*2*$vs/3 + ($place eq 4)*($vs - 0.4)
      alterparam b3 = $&bit3
      alterparam b2 = $&bit2
      alterparam b1 = $&bit1
      alterparam b0 = $&bit0
      alterparam level = $&lev
      set lev = "$&lev"
      reset
      tran 20p 17.5n 0 50p
      let qzero = 1
      let qlate = 1
      meas tran qzero integ i(vctrl) from=1n to=9n
      meas tran qlate integ i(vctrl) from=9n to=17n
      let valid = (qzero lt 0.5)*(qlate lt 0.5)*(qzero gt qlate)
      let offset = valid*100*qzero/(qzero - qlate + 1 - valid) + (1 - valid)*1e6
      let charge = valid*1e15*qzero + (1 - valid)*1e6
      let gain = valid*1e6*(qzero - qlate)/100e-12 + (1 - valid)*1e6
      echo "trim $trim, vctrl $lev V: offset $&offset ps, charge $&charge fC, gain $&gain uA"
      if $place eq 0
        if $trim eq 9
          let offset_ps = offset
          let charge_fc = charge
          print offset_ps charge_fc
        else
          let offset15_ps = offset
          print offset15_ps
        end
      end
      if $place eq 1
        let offset_floor_ps = offset
        print offset_floor_ps
      end
      if $place eq 2
        let offset_third_ps = offset
        print offset_third_ps
      end
      if $place eq 3
        let offset_twothirds_ps = offset
        print offset_twothirds_ps
      end
      if $place eq 4
        let offset_ceiling_ps = offset
        print offset_ceiling_ps
      end
    end
  end
end
.endc
.end
