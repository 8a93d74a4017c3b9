* Stand-ins of the settling run of bench loop at ss and ff, and of no other bench. The oscillator and both
* dividers are one behavioural block fitted to the corner's own measurements, and the PFD, pump, filter, bias
* and window comparators around it stay transistors.

* OSCILLATOR AND DIVIDERS
* The feedback frequency follows the lock band's curve against vctrl at the characterisation's eleven levels,
* taken at the DAC's reset code. The phase counts feedback cycles from -0.875 at restart's fall, so the first
* edge comes 28 oscillator cycles and one divider delay later, as div16_tspc leaves restart two counts in.
.subckt oscillator_divider_fitted vctrl restart fb itail ibias vdd vss
+ v1=0 v2=0.18 v3=0.36 v4=0.54 v5=0.72 v6=0.9 v7=1.08 v8=1.26 v9=1.44 v10=1.62 v11=1.8
+ f1=4.135e+09 f2=4.108e+09 f3=4.081e+09 f4=4.054e+09 f5=4.027e+09 f6=4e+09 f7=3.973e+09 f8=3.946e+09 f9=3.919e+09 f10=3.892e+09 f11=3.865e+09
+ delay=0.5e-9 rfeed=2.5e3 cfeed=1.1e-12

* LOADS
rfeed vctrl feed {rfeed} $ varactor feeds, the filter fit's second branch
cfeed feed vss {cfeed}
xtail itail itail vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the core's tail diode
xdivider ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same diode as the bias bench's

* PHASE
* rate is the feedback frequency in units of 100 MHz, so that every node but the phase stays near a volt,
* and 10 nF counts 1e8 cycles a second for each volt of rate.
brate rate vss v = pwl(v(vctrl), {v1}, {f1}, {v2}, {f2}, {v3}, {f3}, {v4}, {f4}, {v5}, {f5}, {v6}, {f6}, {v7}, {f7}, {v8}, {f8}, {v9}, {f9}, {v10}, {f10}, {v11}, {f11}) / 3.2e9
* The count follows restart linearly over its whole swing, since a sharp threshold inside one time step
* lost 15 ps of phase at the release.
bcount vss phase i = v(rate) * max(0, min(1, 1 - v(restart) / v(vdd)))
cphase phase vss 1e-8
.ic v(phase)=-0.875

* FEEDBACK
* The divider delay is a phase lag at the present frequency, exact to first order. The mask keeps the
* output's high half at the start from reaching the PFD, and switches where the output is low.
blag lag vss v = v(phase) - {delay} * 1e8 * v(rate)
bfb fbsrc vss v = v(vdd) * (0.5 + 0.5 * tanh(50 * sin(6.283185307 * v(lag)))) * (0.5 + 0.5 * tanh(50 * (v(lag) + 0.25)))
rfb fbsrc fb 200 $ TSPC output's drive
.ends oscillator_divider_fitted

* BIAS LOADS
* The two output buffers are absent, so their bias outputs sink into their input diodes.
.subckt buffer_bias_loads ibias_bufi ibias_bufq vss
xbufi ibias_bufi ibias_bufi vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the bias bench's
xbufq ibias_bufq ibias_bufq vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xbufi
.ends buffer_bias_loads
