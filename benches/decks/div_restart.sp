Divider div16_tspc: latency from restart falling to the first feedback edge
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../circuits/div16_tspc.sp

.param vdd=1.8 fin=2g amp=0.25 vcm=1.55 trel=3n

* SUPPLY
vdd vdd 0 {vdd}
vdv16 vdd vdd16 0

* CML STAND-IN
* A sine pair behind 1.2 kohm, the load resistance of div2_cml, at its output common mode.
vdp sdp 0 sin({vcm} {amp} {fin} 0 0 0)
vdn sdn 0 sin({vcm} {amp} {fin} 0 0 180)
rdp sdp dp 1.2k
rdn sdn dn 1.2k

* RESTART
vrs rsn 0 pwl(0 0 {trel} 0 {trel+50p} {vdd})
xrs rsn 0 0 vdd vdd restart sky130_fd_sc_hd__inv_1

* DEVICE UNDER TEST
xdiv16 dp dn restart fb vdd16 0 div16_tspc
xff fb vdd vdd 0 0 vdd vdd pfdq sky130_fd_sc_hd__dfrtp_1
cfb fb 0 10f

.option method=trap
.control
set num_threads=1
let lat_min = 100
let lat_max = 0
compose phases values 0 0.25 0.5 0.75
let k = 0
while k < length(phases)
  let trel = 3e-9 + phases[k]*0.5e-9
  alterparam trel = $&trel
  reset
  tran 10p 32n
  let half = mean(v(vdd))/2
  let vid = v(dp)-v(dn)

  * RESTART FALL TO FIRST FEEDBACK EDGE
  * A failed meas keeps the value set before it, so each one starts from a value that stops the count.
  let trs = 1
  let tfb1 = 0
  let tfb2 = 0
  meas tran trs when v(restart)=half fall=1
  meas tran tfb1 when v(fb)=half rise=1
  meas tran tfb2 when v(fb)=half rise=2
  let count = 0
  let n = 1
  while n < 40
    if tfb1 < trs
      break
    end
    let tedge = 1
    meas tran tedge when vid=0 rise=$&n td=$&trs
    if tedge > tfb1
      break
    end
    let count = n
    let n = n + 1
  end
  if count < lat_min
    let lat_min = count
  end
  if count > lat_max
    let lat_max = count
  end

  * HELD LOW IN RESTART, THEN DIVIDE BY 16
  if k = 0
    let fbhold = 1
    meas tran fbhold max v(fb) from=0.5n to=$&trs
    let fb_restart_v = fbhold
    let latency_ns = 1e9*(tfb1-trs)
    let ndiv = 0
    let n = 1
    while n < 24
      let tedge = 1
      meas tran tedge when vid=0 rise=$&n td=$&tfb1
      if tedge > tfb2
        break
      end
      let ndiv = n
      let n = n + 1
    end
    let div16_ratio = ndiv
    meas tran idv16 avg i(vdv16) from=$&tfb1 to=$&tfb2
    let div16_ma = 1e3*idv16
    print fb_restart_v latency_ns div16_ratio div16_ma
  end
  let k = k + 1
end
let latency_min_cycles = lat_min
let latency_max_cycles = lat_max
print latency_min_cycles latency_max_cycles
.endc
.end
