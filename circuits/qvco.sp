.subckt qvco ip in qp qn vctrl vtrack band4 band3 band2 band1 band0 itail vdd vss
xcore ip in qp qn vctrl vtrack band4 band3 band2 band1 band0 itail vdd vss qvco_core
xcoil_i ip in vss coil
xcoil_q qp qn vss coil

* WIRE LOADS
* Estimated wires from the core's ports to the coils and the loop, outside the drawn core
cwip ip vss 15f
cwin in vss 15f
cwqp qp vss 15f
cwqn qn vss 15f
cwvctrl vctrl vss 20f
cwvtrack vtrack vss 20f
.ends qvco
