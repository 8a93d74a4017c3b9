* ideal loop filter for the tests of deck lpf_ac
.subckt lpf vctrl vss
r1 vctrl zero R1
c1 zero vss C1
c2 vctrl vss C2
.ends lpf
