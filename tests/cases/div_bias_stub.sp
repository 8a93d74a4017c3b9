* stand-ins for the div_bias deck: kit devices, the bias cell and a divider whose ratio is set for each band of fin
.param nr = {fin < 3.7e9 ? RATIO_LOW : (fin > 4.5e9 ? RATIO_HIGH : RATIO_MID)}

.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
r1 d s 10k
.ends
.subckt sky130_fd_sc_hd__inv_1 a vgnd vnb vpb vpwr y
b1 y vgnd v = v(vpwr) - v(a)
.ends
.subckt sky130_fd_sc_hd__dfrtp_1 clk d reset_b vgnd vnb vpb vpwr q
c1 clk vgnd 2f
.ends

.subckt bias en itail ibias_div ibias_bufi ibias_bufq iref_cp vdd vss
i1 vdd ibias_div 50u
i2 vdd itail 50u
i3 vdd ibias_bufi 50u
i4 vdd ibias_bufq 50u
i5 vdd iref_cp 50u
.ends
.subckt div2_cml ip in qp qn op on ibias vdd vss
r1 ibias vss 20k
rl vdd op 1k
rr vdd on 1k
.ends
.subckt div16_tspc dp dn restart fb vdd vss
vfb fb vss pulse(0 {vdd} 1n 20p 20p {nr/fin/2} {nr/fin})
.ends
