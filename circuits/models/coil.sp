.subckt coil p n vss
* 2 nH sets about 1.6 pF a node at 4.0 GHz, which leaves room for a +-10 % bank over the device load
lcoil p mid 2n
* Q = 10 at 4 GHz gives 2*pi*4e9*2n/10
rcoil mid n 5.03
* plate to substrate of a 200 um octagon in the top metal, half at each end
cend_p p vss 40f
cend_n n vss 40f
.ends coil
