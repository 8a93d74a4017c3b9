.subckt laitra en band4 band3 band2 band1 band0 trim3 trim2 trim1 trim0 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ preset clear restart arm fb late win_low win_high ref iout ibout qout qbout vctrl vtrack vdd vss

* BIAS
xbias en itail ibias_div ibias_bufi ibias_bufq iref_cp vdd vss bias

* OSCILLATOR AND OUTPUT BUFFERS
xosc ip in qp qn vctrl vtrack band4 band3 band2 band1 band0 itail vdd vss qvco
xbufi ip in iout ibout ibias_bufi vdd vss cml2cmos
xbufq qp qn qout qbout ibias_bufq vdd vss cml2cmos

* DIVIDERS
xdiv2 ip in qp qn op on ibias_div vdd vss div2_cml
cwop op vss 5f $ estimated wire from div2_cml to div16_tspc
cwon on vss 5f $ as cwop
xdiv16 op on restart fb vdd vss div16_tspc

* DETECTOR, PUMP AND FILTER
xpfd ref fb arm clear up upb dn dnb late hold vdd vss pfd
xcp up upb dn dnb trim3 trim2 trim1 trim0 hold preset iref_cp vctrl vdd vss cp
xlpf vctrl vss lpf

* TEMPERATURE TRACKING
xvwin vctrl ref win_low win_high vdd vss vwin
xtdac dac6 dac5 dac4 dac3 dac2 dac1 dac0 vtrack vdd vss tdac
cwvtrack vtrack vss 30f $ estimated wire from tdac to the oscillator
.ends laitra
