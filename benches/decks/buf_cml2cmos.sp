Buffer cml2cmos: duty cycle and delay into the serializer load
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../circuits/cml2cmos.sp
.include serializer_load.sp

.param vdd=1.8 fin=4g amp=0.5 vcm=0.9

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vbuf vdd vddb 0
ibias vdd ibias 50u

* TANK STAND-IN
* A sine pair behind 150 ohm, about the tank's own impedance at resonance.
vsp sp 0 sin({vcm} {amp} {fin} 0 0 0)
vsn sn 0 sin({vcm} {amp} {fin} 0 0 180)
rsp sp inp 150
rsn sn inn 150

* DEVICE UNDER TEST
xbuf inp inn outp outn ibias vddb 0 cml2cmos
xloadp outp vdd 0 serializer_load
xloadn outn vdd 0 serializer_load

.option method=trap
.control
set num_threads=1
tran 2p 8n

* DUTY CYCLE AND DELAY
let half = mean(v(vdd))/2
let vin = v(inp)-v(inn)
meas tran tin when vin=0 rise=1 td=5n
meas tran tr1 when v(outp)=half rise=1 td=$&tin
meas tran tf1 when v(outp)=half fall=1 td=$&tr1
meas tran tr2 when v(outp)=half rise=9 td=$&tin
meas tran tn1 when v(outn)=half fall=1 td=$&tin
let period = (tr2-tr1)/8
let duty_pct = 100*(tf1-tr1)/period
let delay_ps = 1e12*(tr1-tin)
let skew_ps = 1e12*(tn1-tr1)
let fout_ghz = 1e-9/period
meas tran ibuf avg i(vbuf) from=5n to=7.5n
let current_ma = 1e3*ibuf
print fout_ghz duty_pct delay_ps skew_ps current_ma
.endc
.end
