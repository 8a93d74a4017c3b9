Divider chain fed by the bias cell as the top wires it: ratio over the oscillator's range
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../circuits/bias.sp
.include ../../circuits/div2_cml.sp
.include ../../circuits/div16_tspc.sp

.param vdd=1.8 fin=4g amp=0.45 vcm=0.9

* SUPPLIES
vdd vdd 0 {vdd}
ven en 0 {vdd}

* BIAS CELL
* Every output but the divider's goes into a diode, as the receiving blocks take it.
xbias en itail ibias_div ibufi ibufq icp vdd 0 bias
xdt itail itail 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdi ibufi ibufi 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdq ibufq ibufq 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdc icp icp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmdiv ibias_div ibias 0

* TANK STAND-IN
* As in the divider deck: sine pairs behind 150 ohm, Q lagging I by 90 degrees.
vip sip 0 sin({vcm} {amp} {fin} 0 0 0)
vin sin 0 sin({vcm} {amp} {fin} 0 0 180)
vqp sqp 0 sin({vcm} {amp} {fin} 0 0 -90)
vqn sqn 0 sin({vcm} {amp} {fin} 0 0 90)
rip sip ip 150
rin sin in 150
rqp sqp qp 150
rqn sqn qn 150

* RESTART
vrs rsn 0 pwl(0 0 1n 0 1.05n {vdd})
xrs rsn 0 0 vdd vdd restart sky130_fd_sc_hd__inv_1

* DIVIDERS AS THE TOP WIRES THEM
xdiv2 ip in qp qn op on ibias vdd 0 div2_cml
cwop op 0 5f
cwon on 0 5f
xdiv16 op on restart fb vdd 0 div16_tspc
xff fb vdd vdd 0 0 vdd vdd pfdq sky130_fd_sc_hd__dfrtp_1

.option method=trap
.control
set num_threads=1

* OSCILLATOR'S RANGE
* Code 31 at vdd - 0.4 V to code 0 at 0.4 V spans 3.49 to 4.76 GHz over the corners and crossings,
* so both ends and the lock frequency.
compose flist values 3.4e9 4.0e9 4.8e9
let nf = length(flist)
let ratio_min = 1000
let ratio_max = 0
let k = 0
while k < nf
  let f = flist[k]
  alterparam fin = $&f
  reset
  let tstop = 2e-9 + 120/f
  let tstep = 0.02/f
  tran $&tstep $&tstop
  let half = mean(v(vdd))/2

  * A failed meas keeps the value set before it, so no edge gives a count of 0.
  let tfb2 = 1
  let tfb3 = 0
  meas tran tfb2 when v(fb)=half rise=2
  meas tran tfb3 when v(fb)=half rise=3
  let count = 0
  if tfb3 > tfb2
    let count = floor((tfb3 - tfb2)*f + 0.5)
  end
  if count < ratio_min
    let ratio_min = count
  end
  if count > ratio_max
    let ratio_max = count
  end
  if k = 0
    let ibias_ua = 1e6*mean(i(vmdiv))
    meas tran opmax max v(op) from=30n
    meas tran opmin min v(op) from=30n
    let swing_mv = 1e3*(opmax - opmin)
    print ibias_ua swing_mv
  end
  let k = k + 1
end
print ratio_min ratio_max
.endc
.end
