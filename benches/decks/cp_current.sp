* charge pump current over trim, control voltage and direction
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include circuits/bias.sp
.include circuits/cp.sp
.param vdd=1.8

vdd vdd 0 {vdd}
vpump vddp 0 {vdd}
xbias vdd itail idiv ibufi ibufq iref vdd 0 bias
rtail itail 0 10k
rdiv idiv 0 10k
rbufi ibufi 0 10k
rbufq ibufq 0 10k

* STATIC CONTROLS
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vt3 trim3 0 {vdd}
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
vhold hold 0 0
vpre preset 0 0
vc vctrl 0 {vdd/2}

xpump up upb dn dnb trim3 trim2 trim1 trim0 hold preset iref vctrl vddp 0 cp

.option method=trap
.control
set num_threads=1
op
let supply = v(vdd)
let top = v(vdd) - 0.4
set vs = "$&supply"
set vtop = "$&top"

* IDLE AT TRIM 8
let leak = i(vc)
let supply_current = -i(vpump)
set ioff = "$&leak"
set idle = "$&supply_current"

* UP SINKS FROM VCTRL
alter vup dc = $vs
alter vupb dc = 0
op
let sink = -i(vc)
set iup8 = "$&sink"

* DN SOURCES INTO VCTRL
alter vup dc = 0
alter vupb dc = $vs
alter vdn dc = $vs
alter vdnb dc = 0
op
let source = i(vc)
set idn8 = "$&source"

* TRIM 0 AND 15 ON DN
alter vt3 dc = 0
op
let source = i(vc)
set idn0 = "$&source"
alter vt3 dc = $vs
alter vt2 dc = $vs
alter vt1 dc = $vs
alter vt0 dc = $vs
op
let source = i(vc)
set idn15 = "$&source"
alter vt2 dc = 0
alter vt1 dc = 0
alter vt0 dc = 0

* RANGE ENDS AT TRIM 8
alter vc dc = 0.4
op
let source = i(vc)
set idnlow = "$&source"
alter vc dc = $vtop
op
let source = i(vc)
set idnhigh = "$&source"
alter vdn dc = 0
alter vdnb dc = $vs
alter vup dc = $vs
alter vupb dc = 0
op
let sink = -i(vc)
set iuphigh = "$&sink"
alter vc dc = 0.4
op
let sink = -i(vc)
set iuplow = "$&sink"

* HOLD WITH UP ASSERTED
alter vhold dc = $vs
op
let leak = i(vc)
set ihold = "$&leak"

* PRESET FROM THE LOW END
alter vhold dc = 0
alter vup dc = 0
alter vupb dc = $vs
alter vpre dc = $vs
op
let source = i(vc)
set ipreset = "$&source"

let icp_ua = 1e6*($iup8 + $idn8)/2
let mismatch_pct = 100*abs($idn8 - $iup8)/(($iup8 + $idn8)/2)
let icp0_ua = 1e6*$idn0
let icp15_ua = 1e6*$idn15
let up_low_pct = 100*$iuplow/$iup8
let up_high_pct = 100*$iuphigh/$iup8
let dn_low_pct = 100*$idnlow/$idn8
let dn_high_pct = 100*$idnhigh/$idn8
let off_na = 1e9*abs($ioff)
let hold_na = 1e9*abs($ihold)
let preset_ua = 1e6*$ipreset
let pump_supply_ua = 1e6*$idle
print icp_ua mismatch_pct icp0_ua icp15_ua
print up_low_pct up_high_pct dn_low_pct dn_high_pct
print off_na hold_na preset_ua pump_supply_ua
.endc
.end
