* bias start-up from en into diode loads
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include circuits/bias.sp
.param vdd=1.8

vdd vdd 0 {vdd}

* ENABLE THROUGH A KIT BUFFER
ven enraw 0 pulse(0 {vdd} 200n 50p 50p 1u 2u)
xbuf enraw 0 0 vdd vdd en sky130_fd_sc_hd__buf_1

xbias en itail idiv ibufi ibufq icp vdd 0 bias

* RECEIVER DIODE STAND-INS
vmt itail dt 0
xdt dt dt 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwt dt 0 0.5p
vmd idiv dd 0
xdd dd dd 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwd dd 0 0.5p
vmi ibufi di 0
xdi di di 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwi di 0 0.5p
vmq ibufq dq 0
xdq dq dq 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwq dq 0 0.5p
vmc icp dc 0
xdc dc dc 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwc dc 0 0.5p

* OUTPUT COMPLIANCE, SECOND COPY WITH ITAIL ON A SWEPT SOURCE
vdd2 vdd2 0 {vdd}
xcomp vdd2 ctail cdiv cbufi cbufq ccp vdd2 0 bias
vport ctail 0 0.9
rdiv cdiv 0 10k
rbufi cbufi 0 10k
rbufq cbufq 0 10k
rcp ccp 0 10k

.option method=trap
.control
set num_threads=1
tran 0.1n 1.19u
meas tran ioff avg i(vdd) from=100n to=190n
meas tran itail avg i(vmt) from=1.1u to=1.18u
meas tran idiv avg i(vmd) from=1.1u to=1.18u
meas tran ibufi avg i(vmi) from=1.1u to=1.18u
meas tran ibufq avg i(vmq) from=1.1u to=1.18u
meas tran icp avg i(vmc) from=1.1u to=1.18u
meas tran isupply avg i(vdd) from=1.1u to=1.18u
meas tran ten when v(en)=0.9 rise=1
let settled = 0.9*itail
meas tran tset when i(vmt)=settled rise=1 from=200n
let itail_ua = itail*1e6
let idiv_ua = idiv*1e6
let ibufi_ua = ibufi*1e6
let ibufq_ua = ibufq*1e6
let icp_ua = icp*1e6
let iown_ua = (-isupply - itail - idiv - ibufi - ibufq - icp)*1e6
let ioff_ua = -ioff*1e6
let startup_ns = (tset - ten)*1e9
print itail_ua idiv_ua ibufi_ua ibufq_ua icp_ua iown_ua ioff_ua startup_ns

dc vport 0.4 1.4 0.05
meas dc ilow find i(vport) at=0.4
meas dc ihigh find i(vport) at=1.4
meas dc imid find i(vport) at=0.9
let compliance_pct = 100*(ilow - ihigh)/imid
print compliance_pct
.endc
.end
