Divider chain div2_cml and div16_tspc: ratio and highest input frequency
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../circuits/div2_cml.sp
.include ../../circuits/div16_tspc.sp

.param vdd=1.8 fin=4g amp=0.45 vcm=0.9

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vdv2 vdd vdd2 0
vdv16 vdd vdd16 0
ibias vdd ibias 50u

* TANK STAND-IN
* Sine pairs behind 150 ohm, about the tank's own impedance at resonance. Q lags I by 90 degrees.
vip sip 0 sin({vcm} {amp} {fin} 0 0 0)
vin sin 0 sin({vcm} {amp} {fin} 0 0 180)
vqp sqp 0 sin({vcm} {amp} {fin} 0 0 -90)
vqn sqn 0 sin({vcm} {amp} {fin} 0 0 90)
rip sip ip 150
rin sin in 150
rqp sqp qp 150
rqn sqn qn 150

* RESTART
* Released after 1 ns through a kit inverter, as from the logic.
vrs rsn 0 pwl(0 0 1n 0 1.05n {vdd})
xrs rsn 0 0 vdd vdd restart sky130_fd_sc_hd__inv_1

* DEVICES UNDER TEST
xdiv2 ip in qp qn op on ibias vdd2 0 div2_cml
xdiv16 op on restart fb vdd16 0 div16_tspc
xff fb vdd vdd 0 0 vdd vdd pfdq sky130_fd_sc_hd__dfrtp_1
cfb fb 0 10f

.option method=trap
.control
set num_threads=1
let fmax = 0
compose flist values 3.6e9 4.0e9 4.4e9 4.8e9 5.2e9 5.6e9 6.0e9 6.4e9 6.8e9 7.2e9
let nf = length(flist)
let k = 0
let failed = 0
while k < nf
  let f = flist[k]
  alterparam fin = $&f
  reset
  let tstop = 2e-9 + 120/f
  let tstep = 0.02/f
  tran $&tstep $&tstop
  let half = mean(v(vdd))/2
  * INPUT PERIODS BETWEEN THE SECOND AND THIRD FEEDBACK EDGES
  * A failed meas keeps the value set before it, so each one starts from a value that gives no count.
  * The count is the feedback period over the input period, rounded. Counting input crossings after tfb2
  * missed one that fell within a time step of tfb2, and read 31 where the chain divided by 32.
  let tfb2 = 1
  let tfb3 = 0
  meas tran tfb2 when v(fb)=half rise=2
  meas tran tfb3 when v(fb)=half rise=3
  let count = 0
  if tfb3 > tfb2
    let count = floor((tfb3 - tfb2)*f + 0.5)
  end
  if k = 0
    let div_ratio_low = count
    print div_ratio_low
  end
  if k = 1
    let div_ratio = count
    print div_ratio
    let idv2 = 0
    let idv16 = 0
    meas tran idv2 avg i(vdv2) from=$&tfb2 to=$&tfb3
    meas tran idv16 avg i(vdv16) from=$&tfb2 to=$&tfb3
    let div2_ma = 1e3*idv2
    let div16_ma = 1e3*idv16
    print div2_ma div16_ma
  end
  if k = 2
    let div_ratio_high = count
    print div_ratio_high
  end
  if count = 32
    if failed = 0
      let fmax = f
    end
  else
    let failed = 1
  end
  if failed = 1
    if k > 2
      break
    end
  end
  let k = k + 1
end
let fmax_ghz = fmax/1e9
print fmax_ghz
.endc
.end
