* stand-ins for the kit devices of the tdac_start deck's load
.subckt sky130_fd_pr__res_high_po a b sub w=1 l=1
r1 a b {325*l/w}
.ends
.subckt sky130_fd_pr__cap_mim_m3_1 a b w=1 l=1
c1 a b {2f*w*l}
.ends
.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=1 nf=1 ad=0 as=0 pd=0 ps=0
c1 d g {8.5f*w*l}
.ends
