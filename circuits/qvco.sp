.subckt qvco ip in qp qn vctrl vtrack band4 band3 band2 band1 band0 itail vdd vss
xcore ip in qp qn vctrl vtrack band4 band3 band2 band1 band0 itail vdd vss qvco_core
xcoil_i ip in vss coil
xcoil_q qp qn vss coil
.ends qvco
