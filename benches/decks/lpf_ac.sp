* loop filter seen from vctrl, its C1 over C2 from the admittance
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include circuits/lpf.sp

xlpf vctrl 0 lpf
iprobe 0 vctrl dc 0 ac 1
rleak vctrl 0 1e12

.control
set num_threads=1
op

* At 1 kHz both capacitors load vctrl, and at 1 GHz R1 hides C1, since w R1 C1 is near 2000.
ac lin 1 1k 1k
let total = 1e12 * imag(1 / v(vctrl)) / (2 * pi * 1e3)
set total_pf = "$&total"
ac lin 1 1g 1g
let c2_pf = 1e12 * imag(1 / v(vctrl)) / (2 * pi * 1e9)
let c_total_pf = $total_pf
let c1_c2_ratio = (c_total_pf - c2_pf) / c2_pf
print c_total_pf c2_pf c1_c2_ratio
.endc
.end
