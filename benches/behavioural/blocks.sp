* Behavioural stand-ins for closing the loop before the transistor blocks exist.
* They are never used by a row of the specification, and every figure made with them says so.

* OSCILLATOR
* Quadrature pair of integrators with amplitude control, x = cos and y = sin, so Q lags I.
* Frequency is f0 + kvco * (vctrl - v0), with kvco signed.
.subckt vco_behavioural ip in qp qn vctrl vdd vss f0=4e9 kvco=-110e6 v0=0.9 amp=0.3
cx x vss 1p
cy y vss 1p
.ic v(x)=1 v(y)=0
bx vss x i = 1p * (-6.283185307 * ({f0} + {kvco} * (v(vctrl) - {v0})) * v(y) + 2e9 * (1 - v(x) * v(x) - v(y) * v(y)) * v(x))
by vss y i = 1p * (6.283185307 * ({f0} + {kvco} * (v(vctrl) - {v0})) * v(x) + 2e9 * (1 - v(x) * v(x) - v(y) * v(y)) * v(y))
bip ip vss v = v(vdd) / 2 + {amp} * v(x)
bin in vss v = v(vdd) / 2 - {amp} * v(x)
bqp qp vss v = v(vdd) / 2 + {amp} * v(y)
bqn qn vss v = v(vdd) / 2 - {amp} * v(y)
.ends

* DIVIDER BY 32
.subckt divider_behavioural ip in restart fb vdd vss
bclock clock vss v = v(ip) - v(in)
brestart restarta vss v = v(restart) - v(vdd) / 2
aclock [clock restarta] [dclock drestart] to_digital
* Inverted outputs feed the next stage, so the chain counts up from the restart state.
x1 dclock drestart d1 d1b tff_one
x2 d1b drestart d2 d2b tff_one
x3 d2b drestart d3 d3b tff_one
x4 d3b drestart d4 d4b tff_one
x5 d4b drestart d5 d5b tff_one
afb [d5] [fb_ideal] to_analog
bfb fb vss v = v(fb_ideal) * v(vdd)
.model to_digital adc_bridge(in_low=-0.01 in_high=0.01 rise_delay=1e-12 fall_delay=1e-12)
.model to_analog dac_bridge(out_low=0 out_high=1 t_rise=30e-12 t_fall=30e-12)
.ends

.subckt tff_one clock reset out outb
atoggle one clock NULL reset out outb toggle
aone one high
.model toggle d_tff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12)
.model high d_pullup(load=0)
.ends

* PHASE-FREQUENCY DETECTOR
* Tri-state, with 300 ps of reset delay.
.subckt pfd_behavioural ref fb clear up dn vdd vss
bref refd vss v = v(ref) - v(vdd) / 2
bfb fbd vss v = v(fb) - v(vdd) / 2
bclear cleara vss v = v(clear) - v(vdd) / 2
aref [refd fbd cleara] [dref dfb dclear] to_digital
aone one high
aup one dref NULL reset dup dupb flipflop
adn one dfb NULL reset ddn ddnb flipflop
aboth [dup ddn] both gate
aclear [both dclear] reset either
aout [dup ddn] [upn dnn] to_analog
bup up vss v = v(upn) * v(vdd)
bdn dn vss v = v(dnn) * v(vdd)
.model to_digital adc_bridge(in_low=-0.01 in_high=0.01 rise_delay=1e-12 fall_delay=1e-12)
.model to_analog dac_bridge(out_low=0 out_high=1 t_rise=30e-12 t_fall=30e-12)
.model flipflop d_dff(clk_delay=50e-12 set_delay=50e-12 reset_delay=50e-12)
.model gate d_and(rise_delay=300e-12 fall_delay=50e-12)
.model either d_or(rise_delay=1e-12 fall_delay=1e-12)
.model high d_pullup(load=0)
.ends

* CHARGE PUMP
* up sinks icp from vctrl, dn sources it.
.subckt cp_behavioural up dn vctrl vdd vss icp=400e-6
bpump vctrl vss i = {icp} * (v(up) - v(dn)) / v(vdd)
.ends
