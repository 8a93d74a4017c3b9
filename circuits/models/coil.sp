.subckt coil p n vss
* 3 nH puts the bank and the device load near 1.05 pF a node at 4.0 GHz
lcoil p mid 3n
* Q = 10 at 4 GHz gives 2*pi*4e9*3n/10
rcoil mid n 7.54
* plate to substrate of a 200 um octagon in the top metal, half at each end
cend_p p vss 40f
cend_n n vss 40f
.ends coil
