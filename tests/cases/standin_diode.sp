* A resistor in place of the kit's nfet, for runs of the loop's stand-in without the PDK
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
rdiode d s 14e3
.ends sky130_fd_pr__nfet_01v8
