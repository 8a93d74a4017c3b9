# Laitra

Laitra is a 4.0 GHz quadrature clock PLL on SKY130. It makes the forwarded clock of a chiplet die-to-die link: the transmitter serializes on the I and Q phases and forwards them beside the data. It is an integer-N charge-pump loop with a 125 MHz reference and a fixed divide-by-32.

The oscillator is a parallel-coupled quadrature LC oscillator with inverter-based tail noise shaping. Each tank has two tail transistors from its common source node, switched in antiphase by small inverters that square the tank's own output, so each tail conducts only near its half's current peak and its flicker noise is shaped. The technique follows "Phase Noise Reduction in Quadrature LC Oscillators Using Inverter-Based Tail Noise Shaping" (Mukherjee, Shojaei-Baghini and Johnson), Section IV.

## Block diagram

```
ref 125 MHz --> PFD --up/dn/hold--> CP --vctrl--+--> QVCO core + 2 coils --I--> cml2cmos --> I, IB
                 ^                              |         |           \--Q--> cml2cmos --> Q, QB
                 |                             LPF        | I
                 |                                        v
                 +------ fb 125 MHz ---- div16_tspc <-- div2_cml (dummy input on Q)
vctrl --> vwin (window comparators, clocked by ref) --win_low/win_high--> logic --dac[6:0]--> tdac --vtrack--> QVCO core
bias: beta multiplier --> every reference current
logic (62.5 MHz, rtl/): en --> osc_en, band[4:0], trim[3:0], dac[6:0], preset, clear, restart, arm;
                        ref, fb, late, win_low, win_high --> logic
```

| Block | File | What it is |
|---|---|---|
| qvco_core | circuits/qvco_core.sp | Both tanks' active parts: complementary cross-coupled pairs, NMOS coupling pairs, switched tails with their squaring inverters, sliced varactors on vctrl and tracking varactors on vtrack, 5-bit MIM banks |
| coil | circuits/models/coil.sp | Pi model of one coil, Q = 10 at 4 GHz, outside the drawn core |
| div2_cml | circuits/div2_cml.sp | CML divide-by-2 clocked by I, with a matched dummy input on Q, its tails set by an amplifier so that a replica of its load drops a quarter of vdd |
| div16_tspc | circuits/div16_tspc.sp | CML-to-CMOS input stage and four TSPC divide-by-2 stages, with restart |
| cml2cmos | circuits/cml2cmos.sp | Differential amplifier and inverter chain, one for I and one for Q |
| pfd | circuits/pfd.sp | Tri-state PFD of kit flip-flops with reset delay, lock-window discriminator, missing-reference hold and clear |
| cp | circuits/cp.sp | Current-steering pump with replica buffer, 4-bit trim, hold and preset |
| lpf | circuits/lpf.sp | Passive second-order filter of res_high_po and cap_mim_m3_1 |
| bias | circuits/bias.sp | Beta multiplier with start-up and enable |
| vwin | circuits/vwin.sp | Two clocked comparators on vctrl against ladder taps at vdd/3 and 2 vdd/3 |
| tdac | circuits/tdac.sp | 7-bit resistor-string DAC of res_high_po, four fine bits moving every coarse tap and a three-level coarse tree over eight taps, and a folded-cascode driver in unity gain that holds vtrack from 0.15 to 0.85 vdd against the tracking slices' start charge |
| logic | rtl/*.sv | Sequencer, band search, band counter and watchdog on the feedback clock, lock detection, temperature tracking, registers and trim table |

The levels above the leaf cells, the oscillator with its coils (circuits/qvco.sp) and the IP's top (circuits/laitra.sp), are include files, never cells. Sign of the loop: the oscillator's frequency falls as vctrl rises, so `up` sinks current from vctrl.

## Top netlist

circuits/laitra.sp holds `.subckt laitra`, every analog block of the IP with the estimated wire loads between the dividers. It instantiates the cells and defines none of them, so a deck includes it after the cells, circuits/models/coil.sp and circuits/qvco.sp. The logic is outside it and drives the control pins, which are CMOS levels from vss to vdd. The serializer's clock loads are outside it too.

    xpll en band4 band3 band2 band1 band0 trim3 trim2 trim1 trim0 dac6 dac5 dac4 dac3 dac2 dac1 dac0
    + preset clear restart arm fb late win_low win_high ref iout ibout qout qbout vctrl vtrack vdd vss laitra

| Port | Dir | From or to the logic | Meaning |
|---|---|---|---|
| en | in | osc_en | enables the bias and so the oscillator, dividers and buffers |
| band4 to band0 | in | band[4:0] | bank code, a higher code giving a lower frequency |
| trim3 to trim0 | in | trim[3:0] | pump current trim |
| dac6 to dac0 | in | dac[6:0] | tracking DAC code, a higher code giving a lower frequency |
| preset | in | preset | holds the pump and pulls vctrl to mid-rail |
| clear | in | clear | holds both PFD flip-flops and `late` in reset |
| restart | in | restart | holds div16_tspc in restart, two counts into its cycle, so that its first edge comes one reference period less two input cycles, and the dividers' delay, after the release |
| arm | in | arm | arms the PFD's hold on a missing reference edge |
| fb | out | fb_clk | 125 MHz feedback from div16_tspc |
| late | out | late | lock-window flag, latched once a comparison |
| win_low, win_high | out | win_low, win_high | vctrl below vdd/3 or above 2 vdd/3, decided on each reference rising edge and held |
| ref | in | ref_clk | 125 MHz reference, shared by the PFD and the logic |
| iout, ibout | out | | I clock and its complement, CMOS, each to be loaded by the serializer |
| qout, qbout | out | | Q clock and its complement, Q lagging I by 90 degrees |
| vctrl | out | | control voltage, for observation only, since any load on it adds to the filter's C2 |
| vtrack | out | | tracking DAC output, for observation only |
| vdd, vss | supply | | 1.8 V and ground |

## Logic

The logic (module `laitra_logic`, rtl/) runs on a 62.5 MHz clock that a toggle flip-flop makes from the reference, so every logic clock edge is a reference rising edge and every control changes just after one. The band counter and the watchdog run on the feedback clock. Every flip-flop is reset asynchronously by `rst_n`, and each of the three clock domains releases its reset through its own two-flop synchroniser, so the outputs take their reset values with either clock stopped. `make synth` runs Yosys (`read_slang`) on it with every warning fatal and fails on any latch (1244 generic cells with 220 flip-flops in `make synth` of this commit), and `make rtl` compiles it in Icarus and lints it with Verilator.

After `en`, the logic enables the bias and the oscillator, presets vctrl to mid-rail with the pump held, and waits 1 us. The band search then sets one bit at a time from the MSB, skips 8 feedback cycles, counts feedback edges over 256 reference cycles and keeps the bit when the count is above 256. It stores the counts of c, the highest code still too fast, and of c + 1, and chooses the one nearer 256 (c + 1 on a tie). When c is 0, code 0 is counted in a sixth window. The pump is then released with the PFD cleared and the divide-by-16 in restart, both released on the next logic clock edge. Lock is declared after 64 consecutive reference cycles with `late` clear, and `arm` is then set.

While locked, the logic tracks temperature in the background. The window comparators (vwin) tell whether vctrl lies below vdd/3 or above 2 vdd/3, and when one of them stays set for 2 us the tracking DAC (tdac) moves vtrack by one code toward the window's centre. The tracking varactors have the sign of the vctrl ones, so a high vctrl takes the code up. The count restarts after each step and whenever the flag changes, so a vctrl that crosses the window never steps. The code starts from the DAC register at enable and at each new search and is kept over a relock.

| Event | Response |
|---|---|
| 16 consecutive late cycles in lock | relock with the code kept; a relock not locked within 5 us starts a new search |
| 8 feedback edges with no reference edge | `ref_lost` set (sticky), `lock` cleared at once from the feedback domain; on the reference's return, relock with the code kept after a lock, or a new search during one |
| a window cut by a reference loss | the window returns void and the search restarts from code 16 |
| no window done within 3 us (no feedback clock) | `cal_fail`, and the logic stops in FAIL until disabled |
| code 0 counting below 255, or code 31 above 257 | `cal_fail`, and the logic still tries to lock on that code |
| `en` or CONTROL.enable low | every state returns to OFF |
| win_low or win_high held for 125 logic cycles (2 us) while locked | DAC one code toward the window's centre (win_high up, win_low down), count restarted, no step past 0 or 127 |

In register mode (CONTROL.direct) the logic skips the wait, the preset and the search: it takes the band from BAND, the trim from the table and the DAC code from DAC, sets `arm`, holds restart and clear for 8 logic cycles while the oscillator starts, and then releases them as above. Bench `loop` starts the logic this way.

| Port | Dir | Width | After reset | Meaning |
|---|---|---|---|---|
| rst_n | in | 1 | | asynchronous reset, active low |
| en | in | 1 | | enable pin; the logic runs while `en` and CONTROL.enable are both 1 |
| ref_clk | in | 1 | | 125 MHz reference |
| fb_clk | in | 1 | | feedback from the divider, clock of the band counter and the watchdog |
| late | in | 1 | | PFD lock-window flag, sampled on every reference rising edge |
| win_low | in | 1 | | vctrl below the window, through a two-flop synchroniser |
| win_high | in | 1 | | vctrl above the window, through a two-flop synchroniser |
| reg_addr | in | 4 | | register address |
| reg_wdata | in | 8 | | write data |
| reg_we | in | 1 | | write enable, sampled on the logic clock's rising edge |
| reg_rdata | out | 8 | register at reg_addr | combinational read |
| osc_en | out | 1 | 0 | bias and oscillator enable |
| band | out | 5 | 0, then BAND | band code in use |
| trim | out | 4 | table entry | pump trim, the trim table's entry for band[4:2] moved with the tracked DAC code (FOLLOW), from a register one logic cycle behind `band` and `dac` |
| dac | out | 7 | 64 | tracking DAC code, from DAC on enable and at each new search, then tracked while locked |
| preset | out | 1 | 0 | pump held and vctrl preset to mid-rail |
| clear | out | 1 | 1 | PFD flip-flops held in reset |
| restart | out | 1 | 1 | divide-by-16 held in restart |
| arm | out | 1 | 0 | arms the PFD's missing-reference hold |
| lock | out | 1 | 0 | locked |
| cal_fail | out | 1 | 0 | band search failed |
| ref_lost | out | 1 | 0 | sticky, 8 feedback edges with no reference edge |

A register write needs `reg_addr`, `reg_wdata` and `reg_we` steady across one logic clock rising edge.

| Address | Name | Bits | Reset |
|---|---|---|---|
| 0x0 | CONTROL | [0] enable, [1] direct (register mode), [2] band_override (search skipped, BAND used), [7] write 1 to clear `ref_lost` (reads 0) | 0x01 |
| 0x1 | BAND | [4:0] band for band_override and register mode | 0x10 |
| 0x2 | DAC | [6:0] tracking DAC code, taken on enable, at each new search and at the register-mode start | 0x40 |
| 0x3 | FOLLOW | [1:0] scale, one trim step every 2^scale DAC codes, [2] trim follows the DAC, both taken with the DAC code | 0x06 |
| 0x4 to 0x7 | TRIM0 to TRIM3 | TRIMk [3:0] is the trim of group 2k and [7:4] of group 2k + 1, where the group is band[4:2] | see below |
| 0x8 | STATUS | [3:0] state, [4] lock as the sequencer holds it, [5] cal_fail, [6] ref_lost, [7] track_end, the DAC at 0 with win_low or at 127 with win_high while locked (a level) | |
| 0x9 | BAND_NOW | [4:0] band in use | |
| 0xA | TRIM_NOW | [3:0] trim in use, the follow's steps included | |
| 0xB | DAC_NOW | [6:0] DAC code in use, the tracked code included | |
| 0xC | COUNT_LO | [7:0] count of the last window | |
| 0xD | COUNT_HI | [1:0] count bits 9:8, [7] the last window was void | |
| 0xE, 0xF | reserved | read 0 | |

| STATUS[3:0] | State | | STATUS[3:0] | State |
|---|---|---|---|---|
| 0 | OFF | | 5 | RELEASE |
| 1 | WAIT | | 6 | ACQUIRE |
| 2 | SKIP | | 7 | LOCKED |
| 3 | COUNT | | 8 | DIRECT (register mode start) |
| 4 | DECIDE | | 9 | FAIL |

The trim table's reset value holds the loop's bandwidth between 2.5 and 3.0 MHz at every corner. The band that the search picks tells the corner (about 6 at ss, 9 at tt and 13 at ff), so each corner's trim sits in the group of its own band and the groups between take values between them. The table was set from the measured Kvco, pump current and filter of each corner with the sampled model.

| Group (band[4:2]) | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| Bands | 0-3 | 4-7 | 8-11 | 12-15 | 16-19 | 20-23 | 24-27 | 28-31 |
| Trim | 2 | 3 | 9 | 15 | 15 | 15 | 15 | 15 |

While locked, the trim follows the tracking DAC, because the pump's current at a fixed trim rises by about 53 % from -40 to 125 C while the tracked code falls as the die heats. The logic keeps the code it last took from DAC and moves the trim one step from the table's entry for every four codes that the DAC has moved since, down as the code falls and up as it rises, held within 0 and 15. The steps are rounded towards the entry, so the trim at lock is the entry and a drift of up to three codes leaves it there. The DAC moves one code at a time and only while locked, so the trim moves by one step at most every 2 us and holds through acquisition and a relock. FOLLOW is taken with the DAC code, on enable, at each new search and at the register-mode start, so a write in lock takes effect only at the next of these.

Four codes a step was chosen with the sampled model at the start, turn and end of the temperature sweeps in the bench model runs before the follow (schematic), with the trim changed and the code, vctrl and temperature of each point kept. A trim step moves the bandwidth there by about 0.11 MHz at -40 C and 0.17 MHz at 125 C. A hot lock (trim 3) cooled to -40 C had the DAC 43 to 53 codes up and needs trim 10 or 11 for 2.4 MHz, so at most about 5 codes a step. A cold lock (trim 15) heated to 125 C had it 39 to 42 codes down and needs trim 12 or less at ss and 10 at tt and ff for 3.6 MHz, so at most about 8. At two codes a step the heated loop reaches trim 0 and 1.8 MHz, and at eight the cooled one stays at 2.1 to 2.2 MHz.

| Bandwidth at the sweeps' start, turn and end (model, schematic) | tt | ss | ff |
|---|---|---|---|
| least, fixed trim and with the follow (MHz) | 1.63, 2.58 | 1.55, 2.40 | 1.53, 2.42 |
| greatest, fixed trim and with the follow (MHz) | 4.27, 2.89 | 3.87, 2.62 | 4.24, 2.74 |
| least sampled phase margin there, fixed trim and with the follow (deg) | 53.5, 59.3 | 49.2, 56.6 | 58.2, 61.4 |

The fixed trim's figures come from bench model in the clean-clone CI run of 5aca582 and the follow's from `signoff sim signoff/laitra.toml model --corner tt --out build/signoff/tf_model_tt` (and ss, ff) at 07d8c7b. Every other row of the bench reads the same in both. The least figure at ss is the start of the sweep from a hot lock, where the trim is still the table's 3, so it sits 0.003 MHz inside the row and only the table can move it. The rows read only these three points. Between them the trim trails the code by up to three codes, and the sampled model on the earlier sweep traces dips to about 2.1 MHz there.

The registered trim leaves the outputs' path shorter than before. In the clean-clone CI run of e02d7d6 bench flow reads no routing violation, 0.48 ns of setup and 0.11 ns of hold slack and 3.31 mW of logic power, beside the analog top's 24.7 mW at tt (bench loop). Bench flow at 07d8c7b (`signoff sim signoff/laitra.toml flow --out build/signoff/tf_flow`) reads no routing violation, 0.48 ns of setup and 0.11 ns of hold slack and 3.31 mW, against 0.28 ns, 0.12 ns and 2.67 mW in the clean-clone CI run of 5aca582.

## Results

Only SIGNOFF PASS is signed off. The table below is written by `scripts/results.py` (`make results`) from the report of the last whole `signoff run signoff/laitra.toml`, here the one that `.ci/run` made in a clean clone of commit 72172ab (named under the table), and says only what that run showed. Figures of benches osc, loop and the block decks come from schematic netlists (the drawn core is signed off alone in qvco_core.toml, section Drawn core), those of bench model from the sampled model and event plant fed by the schematic characterisation of the same corner, and the agreement rows from both. Rows not met are listed with their reasons and best figures in signoff/pending. The commits after 72172ab change documents, a comment in the core's netlist and the tests' shared deck runner, and no circuit, bench or row.

<!-- results: begin -->
| Row | Limit | Figure | From | Run | Status |
|---|---|---|---|---|---|
| lock_tt | min 1  | 1 | schematic | clean-clone CI run of 72172ab, bench loop at tt | met |
| lock_corners | min 1  | 1 | schematic | clean-clone CI run of 72172ab, bench loop at tt | met |
| agree_settle | max 20 % | 47.37 % | model and schematic | clean-clone CI run of 72172ab, bench loop at ss | pending |
| agree_peak | max 20 % | 30.46 % | model and schematic | clean-clone CI run of 72172ab, bench loop at ss | pending |
| power | max 45 mW | 25.97 mW | schematic | clean-clone CI run of 72172ab, bench loop at tt | met |
| lock_cold | max 20 us | 12.98 us | model on the schematic | clean-clone CI run of 72172ab, bench model at ss | met |
| lock_relock | max 2 us | 0.808 us | model on the schematic | clean-clone CI run of 72172ab, bench model at ff | met |
| bandwidth | min 2.4 max 3.6 MHz | 2.758 MHz | model on the schematic | clean-clone CI run of 72172ab, bench model at ff | met |
| temp_hold | min 1  | 1 | model on the schematic | clean-clone CI run of 72172ab, bench model at tt | met |
| pn_tail_gain | min 3 dB | not measured | model estimate | none | stretch, not measured |
| phase_margin | min 55 deg | 55.24 deg | model on the schematic | clean-clone CI run of 72172ab, bench model at ss | stretch, met |
| band_low | max 3.9 GHz | 3.625 GHz | schematic | clean-clone CI run of 72172ab, bench osc at ff | met |
| band_high | min 4.1 GHz | 4.248 GHz | schematic | clean-clone CI run of 72172ab, bench osc at ss | met |
| band_overlap | min 30 % | 251.9 % | schematic | clean-clone CI run of 72172ab, bench osc at ss | met |
| iq_error | max 4 deg | 3.616 deg | schematic | clean-clone CI run of 72172ab, bench iq at tt sample 19 | met |
| iq_error_corners | max 4 deg | 0.09456 deg | schematic | clean-clone CI run of 72172ab, bench iq at ss | met |
| jitter | max 1.5 ps | not measured | model | none | pending |
| ref_spur | max -40 dBc | -66.68 dBc | schematic | clean-clone CI run of 72172ab, bench pump at ss | met |
| logic_bench | max 0  | 0 | RTL | clean-clone CI run of 72172ab, bench logic at tt | met |
| logic_reset | max 0  | 0 | RTL | clean-clone CI run of 72172ab, bench logic at tt | met |
| flow_routed | max 0  | 0 | flow | clean-clone CI run of 72172ab, bench flow at tt | met |
| flow_setup | min 0 ns | 0.48 ns | flow | clean-clone CI run of 72172ab, bench flow at tt | met |
| flow_hold | min 0 ns | 0.11 ns | flow | clean-clone CI run of 72172ab, bench flow at tt | met |

Verdict of that run: SIGNOFF OPEN.
<!-- results: end -->

The table holds the specification's rows only. The project rows (block decks, relock_range_ends, envelope_hold, the tracking DAC and window comparators) are in the same report, and the benches' own figures are given below.

## Oscillator and pump

Bench `osc` runs the core with its coils and buffers alone, and bench `pump` runs the detector, pump and filter on transistors in lock, with the oscillator replaced by the corner's measured Kvco, at trim 15. Figures from the CI run of 72172ab in a clean clone, schematic netlists, with the pump's sense low-pass and the dividers' swing control:

| Figure | tt | ss | ff |
|---|---|---|---|
| band table, code 31 to code 0 (GHz) | 3.512 to 4.322 | 3.397 to 4.248 | 3.625 to 4.386 |
| band nearest 4.0 GHz at mid-rail, its frequency (GHz) | 10, 3.988 | 6, 4.003 | 13, 4.009 |
| Kvco at mid-rail (MHz/V), spread over 0.4 V to vdd - 0.4 V (%) | -111.6, 15.9 | -155.0, 27.0 | -94.4, 5.4 |
| start-up from rest (ns), differential amplitude (V) | 48.1, 1.43 | 67.2, 1.23 | 34.1, 1.51 |
| I/Q lag of the tanks (deg) | 90.00 | 90.02 | 90.05 |
| core current (mA) | 7.41 | 6.12 | 8.30 |
| lowest envelope after a vctrl step and a supply step, of its settled value | 0.96 | 0.95 | 0.98 |
| supply pushing at the lock point (MHz/V) | -193 | -220 | -145 |
| reference spur (dBc) | -73.8 | -66.7 | -72.8 |
| pump mismatch in lock (%), static offset (ps) | -0.04, 11.1 | -0.37, 11.9 | 0.37, 5.4 |
| vctrl shift at a lost reference (mV) | 15.8 | 16.7 | 13.3 |

The static offset is the mean of the feedback edge's time less the reference edge's in bench pump's lock, so it is positive with the feedback late. The whole loop's own offset at tt is given in section Loop on transistors.

The core's tails have a fixed floor of 0.75 mA a tank beside the switched pair, which damps the amplitude loop through the squaring inverters, so the envelope settles after a kick at every corner and at -40 C. The squaring inverters' rail sits on two stacked lvt diodes, which lowered the locking band's drift from -40 to 125 C from 270 to 174 MHz at tt (bench model before and after the change, schematic). Each tank's six tracking slices are 22 um wide, so that the tracking DAC's reach covers that drift at every corner. Their capacitance moved the bands down, so the locking band is three or four codes lower than with 18 um slices, and the Kvco spread at tt rose from 7.8 to 16.1 % (bench osc at tt before and after the change, schematic).

The supply pushing is read from runs at vdd plus and minus 25 mV with vctrl held. At tt a supply ripple of 10 mV moves the oscillator by about 2.5 MHz until the loop takes it out. The short benches of every block at the crossings of corner, temperature and supply are recorded in doc/crossings.rst (`make crossings`, outside CI).

## Loop on transistors

Bench `loop` instantiates the top (circuits/laitra.sp) with the serializer's clock-path loads on the four buffer outputs, and the RTL drives every control through ngspice's d_cosim in Icarus. A bench-only host (benches/rtl_host/loop_host.sv) resets the logic and starts it in register mode on the corner's locking band, so the logic enables the oscillator, holds restart and clear for 8 logic cycles, releases them at the 26th reference edge and declares lock itself. The whole loop starts near lock. vctrl and C1 start at the lock voltage of the corner's measured curve, the band and the DAC code come from the registers, and every reference edge after the release is moved so that the expected first feedback edge (the logic's clock-to-output and the characterised restart latency after the releasing edge) meets its reference edge, where it came 237 ps late before. The reference moves 0.5 ns earlier at the 92nd edge, and the run ends at the 187th. Every control leaves the logic through a bridge with 0.75 ns of delay, the clock-to-output of the kit cells that make and use the logic clock at tt, and 200 Ohm into a 20 fF wire load. Before the deck, the same script characterises the corner's blocks (benches/characterise.py), and the sampled model is started from the transistor run's phase error, vctrl and filter node one cycle before the step, with the measured Kvco curve, pump currents at the logic's trim, zero-error charge, overlap and divider delay.

The whole loop runs at tt, where lock_tt needs it. At ss and ff the bench takes the two runs of the plan in its place, fixed in signoff/laitra.toml (`--two-runs ss,ff`), never chosen from a measured time. The settling run replaces the oscillator and dividers by one behavioural block fitted to the corner's band curve and divider delay (benches/behavioural/settling.sp), keeps the PFD, pump, filter, bias and window comparators on transistors with the logic in the deck, and steps at the 160th edge, because at ss the release's own tail outlasted the 120th edge with the earlier restart state. The reference steps back 0.5 ns later at the 265th edge and the run ends at the 370th, so that each step keeps 105 cycles. Both steps are read under the same names, each against its own sign, so every agreement row takes the worse of the two. Two in-lock runs of the whole top on transistors then start 10 reference cycles from the lock point with the feedback 100 ps late in one and early in the other. The late run is placed from the characterised restart latency. Every run is the same up to its first feedback edge, so the early run is placed from the late run's own time from the release to that edge, and the late run is made again from it if it did not start late. Each run must start on its own side of zero by at least half its aim, and both first errors are printed. At ss and ff, lock_corners takes the settling run's lock at both steps with the in-lock runs' cycle count, sides and correction sign, and the agreement rows and settled_before_step take the settling run.

Figures of the settling runs at ss and ff from the CI run of 72172ab in a clean clone (schematic netlists, model where marked), each pair for the step and the step back:

| Figure | ss, settling run | ff, settling run |
|---|---|---|
| locked (lock definition on the last 32 cycles), the logic's own `lock` | 1, 1 | 1, 1 |
| first error after the release (ps) | 588 | 159 |
| offset before the step, at the end (ps) | -2.7, 13.2 | -3.4, 4.4 |
| error before each step less its final value (ps) | 4.4, -19.1 | 2.0, -8.4 |
| settling, transistors / model (us) | 0.344 / 0.472, 0.304 / 0.448 | 0.528 / 0.504, 0.480 / 0.528 |
| peak from the final value, transistors / model (ps) | 94.4 / 72.5, 84.9 / 59.0 | 90.9 / 77.8, 101.4 / 87.1 |
| agree_settle, agree_peak (%) | 37.2 and 47.4, 23.2 and 30.5 | 4.5 and 10.0, 14.4 and 14.1 |
| band code, trim, vctrl at 4.0 GHz (V) | 5, 3, 0.947 | 13, 15, 0.876 |
| Kvco at lock (MHz/V), Icp (uA), mismatch of the pulses' charge (%), zero-error charge (fC) | -120.3, 407, 4.0, -7.0 | -89.1, 671, 16.5, -34.0 |
| R1 (kOhm), C1 (pF), C2 with the feeds (pF) | 14.33, 31.9, 2.09 | 9.94, 25.1, 1.64 |
| overlap, divider delay (ps) | 570, 814 | 311, 380 |
| model bandwidth (MHz), sampled phase margin (deg) | 2.82, 57.6 | 2.86, 59.8 |
| CPU of the characterisation, of the settling run (s) | 624, 1465 | 715, 1447 |
| in-lock runs: feedback edges a run, correction of vctrl from late to early (mV), power (mW) | 10 and 10, -22.6, 20.9 | 10 and 10, -32.2, 31.0 |
| CPU of the in-lock runs (s) | 1355 | 2352 |

The in-lock runs started 252.3 and -99.9 ps from their reference edges at ss and 100.3 and -100.0 ps at ff, where 100 and -100 ps were aimed at. At ff the late run was made again from the early run's first edge, so three runs were made there. The count and the sign of the correction, which lock_corners reads, come from the difference of the two runs. The CPU times of this run are about 1.7 times those of the same benches in the clean-clone CI run of 80c0070 on the same kind of machine, for the extracted core's bench core as well, which holds none of the blocks changed since.

The whole loop at tt in the same CI run (schematic netlists, model where marked) locked on band 9 at trim 9, with the logic's own `lock` and the lock definition over the last 32 cycles, and drew 26.0 mW. The first error after the release was 232 ps. The offset, the feedback edge's time less the reference edge's, was -30.5 ps over the 16 cycles before the step and -26.1 ps over the last 32 cycles, so the feedback ran ahead of the reference and the error before the step was -4.4 ps from its final value (settled_before_step). After the step the error settled in 0.48 us against the model's 0.48 us (agree_settle 0.0 %) and peaked 99.3 ps from its final value against the model's 83.9 ps (agree_peak 15.6 %). The model read 2.90 MHz of bandwidth and 58.0 degrees of sampled phase margin on that run's characterisation. The transient took 3953 CPU-s and the whole bench 4404 CPU-s. The shift after the release was 308 ps, and the first feedback edge still came 7.773 ns after restart fell against the characterised 7.533 ns, about one oscillator period late, so the first error was 232 ps where 0 was aimed at. In hand runs of the dividers fed by the bias cell at tt, with the former and the present div2_cml, the latency differs by 6 ps between them, so the swing control does not account for it, and its cause is not traced.

With the whole loop started near lock and the settling runs stepped back, `signoff sim signoff/laitra.toml loop --corner CORNER` at 998cfd4 (schematic, pump of main, a shared machine) read the following. At tt the shift of 336 ps left a first error of -99.4 ps, the error before the step at edge 92 was 7.7 ps from its final value, the loop settled in 0.504 us against the model's 0.448 us (agree_settle 11.1 %) and peaked 56.7 ps against 68.2 ps (agree_peak 20.4 %), with lock, the logic's `lock` and 24.7 mW. The transient took 2167 CPU-s and the whole bench 2515 CPU-s. At ss agree_settle read 10.3 and 6.9 % and agree_peak 81.9 and 181.7 % on the step and the step back, settled_before_step 4.2 and -26.5 ps, and the in-lock runs started 88.4 and -99.8 ps from their reference edges, in 1835 CPU-s in all. At ff the settling run read agree_settle 11.3 and 7.0 %, agree_peak 1.0 and 12.3 % and settled_before_step 9.5 and -14.0 ps, and the in-lock runs started 212.9 and -100.0 ps from their reference edges, in 2124 CPU-s in all.

At ss the transistor loop corrects faster than the model after both steps. It settles in 0.344 and 0.304 us against the model's 0.472 and 0.448 us and peaks 94.4 and 84.9 ps from its final value against 72.5 and 59.0 ps, so agree_settle and agree_peak miss there and stand on the pending list. The pump's current match holds the replica's middle node at vctrl through a low-pass of about 370 ns (1.9 MOhm into the pair's gates), because while vctrl slews a direct sense lets the match's Miller capacitor draw about 15 % of the replica's current, which the main sink copies twelve times. With the direct sense ss read agree_peak 81.9 and 181.7 % (the runs at 998cfd4 above). In the same CI run deck cp_slew reads the first dn pulse's charge 13.7, 20.1 and 29.1 % larger than the first up pulse's at ss, tt and ff (pump_gain_sign, pending), and the cause of the faster settling at ss is not traced (doc/failures.rst, Detector, pump, filter and bias).

![Lock transient at tt](doc/lock_tt.png)

The plot, made in that clone by `make plots LOOP_TT=build/signoff/laitra/spec/loop/tt LOOP_RUN="CI run of 72172ab in a clean clone"` from the files of that run's bench loop at tt (schematic), shows the phase error at each reference edge and vctrl: the release with its 232 ps first error, the undershoot to about -88 ps and its tail to about -28 ps, and the 0.5 ns step, after which the error peaks at 473 ps and undershoots to about -125 ps. div16_tspc leaves restart two counts into its cycle, so its first edge comes two input cycles earlier than a full count, and the release's first error is about a fifth of that with the earlier restart state (1.19 ns in the CI run of 0f1fdaf).

## Model

Bench `model` is the same script stopping before the transistor deck. It characterises the corner on its netlists (the locking band and its neighbours against vctrl at -40, 27 and 125 C, codes 0 and 31, the pump by trim with its zero-error charge, R1, C1 and C2 seen from vctrl, the PFD's overlap, late window and hold delay, the dividers' restart latency, the preset and the start-up), writes the parameters as JSON and runs the RTL in Icarus around an event model of the loop (laitra/plant.py) under cocotb. The plant takes the sampled model's exact filter update between events, the band's frequency curve, preset, clear, restart, the PFD's hold and the latched `late`.

| Figure (model, from the schematic characterisation of the clean-clone CI run of 72172ab) | tt | ss | ff |
|---|---|---|---|
| cold lock from `en`, search included (us) | 12.60 | 12.98 | 12.68 |
| relock with the code kept, worst of eight 1 us stops (us) | 0.77 | 0.62 | 0.81 |
| band and trim that the logic picked, vctrl at lock (V) | 9, 9, 0.855 | 6, 3, 0.695 | 13, 15, 0.876 |
| Kvco at lock (MHz/V), pump current at lock (uA) | -97.4, 544 | -117.9, 407 | -89.1, 671 |
| bandwidth (MHz), sampled phase margin (deg) | 2.82, 59.8 | 2.88, 55.2 | 2.76, 61.6 |
| temp_hold | 1 | 1 | 1 |
| vctrl over both sweeps (V) | 0.58 to 1.23 | 0.55 to 1.16 | 0.61 to 1.30 |
| bandwidth at the sweeps' ends, least and greatest (MHz) | 2.69, 2.82 | 2.79, 3.14 | 2.60, 2.85 |
| drift of the locking band from -40 to 125 C at mid-rail (MHz) | 184.6 | 207.6 | 183.2 |
| tracking reach down, up (MHz); margin over the drift (MHz) | 202.4, 211.9; 17.9 | 220.0, 235.0; 12.5 | 203.9, 190.1; 6.9 |
| largest DAC step (MHz) | 3.83 | 4.11 | 3.79 |
| DAC codes reached in the sweeps from -40 C and from 125 C | 23 to 64, 64 to 108 | 21 to 64, 64 to 106 | 22 to 64, 64 to 109 |
| CPU of characterisation, of the cocotb runs (s) | 1188, 95 | 1153, 91 | 1240, 96 |

Lock time is taken when the logic's `lock` is high and the lock definition holds: over the last 32 reference cycles every phase error is within 50 ps and the mean feedback period within 100 ppm of the reference's. The phase margin is that of the sampled loop, with each comparison's charge landing at the feedback edge and the divider's delay.

The loop's bandwidth at the trim that the logic picks is 2.82, 2.88 and 2.76 MHz at tt, ss and ff, with 59.8, 55.2 and 61.6 degrees of phase margin (bench model on the schematic, clean-clone CI run of 72172ab). R1 is 12 kOhm, the filter's own C2 0.6 pF and the trim table 2, 3, 9, 15, 15, 15, 15, 15 by band[4:2], set from the final core's measured gain. At ff the band falls in group 3 at trim 15, the table's top, so R1 carries the corner. At ss the logic picks band 6 at trim 3 with its lock point at 0.695 V, and the sampled phase margin there, 55.2 degrees, is the least of the three.

temp_hold is met at every corner. The sweep runs from -40 to 125 C and back from 125 C, 232 to 240 us each way (4 us for each of the 58 to 60 DAC steps that the drift needs), and the tracking path carries the drift. Every sweep holds with vctrl inside the measured curve (rail to rail) and the pump's compliance at the sweep's temperature, and the DAC never reaches an end. The reach towards the weaker end is 6.9 to 17.9 MHz more than the drift (row track_reach). The pump's current at a fixed trim moves by about half from -40 to 125 C, and with the trim following the DAC the bandwidth at the sweeps' start, turn and end runs from 2.60 to 3.14 MHz (rows sweep_bandwidth_low and sweep_bandwidth_high, section Logic).

The bench took 21.4 to 22.3 CPU-minutes a corner in the clean-clone CI run of 72172ab, about 1.7 times its cost on the same kind of machine in that of 80c0070, against its 10-minute budget (signoff/pending), almost all of it the characterisation (1153 to 1240 CPU-s): the PFD and the pump by trim at three temperatures, the dividers, the band curves and the tracking table.

### Relock at the ends of the control range

The relock is also run with the lock point forced to each end of the control range. On the band that the logic picked in the relock above, the reference's period is set so that the corner's curve meets the target at 0.4 V and at vdd - 0.4 V, and the logic is started with `band_override`, so that it waits and presets but does not search. Eight 1 us stops follow at each end, as above. Relock time has the same definition as for lock_relock, and project row relock_range_ends holds the worse end to the same 2 us.

Each stop comes 1.5 us after the logic's own lock, not after the lock definition holds. After 2 us in lock with vctrl outside the window, the tracker would step the DAC and carry the lock point back towards mid-rail, and a lock point that never meets the lock definition would never be stopped. A relock of 10 us means that the lock definition did not hold within the window from the return to the next stop.

| Figure (model, from the schematic characterisation of the clean-clone CI run of 72172ab) | tt | ss | ff |
|---|---|---|---|
| relock at the low end, at the high end (us) | 0.78, 0.79 | 0.58, 0.59 | 0.83, 0.85 |
| the logic's own relock, worse end (us) | 0.65 | 0.59 | 0.68 |
| lock point, low and high end (V) | 0.402, 1.402 | 0.402, 1.317 | 0.401, 1.491 |
| Kvco there (MHz/V) | -90.1, -97.8 | -106.9, -107.3 | -80.6, -89.5 |
| static phase offset there (ps) | -9.7, -13.2 | -11.0, -38.2 | 0.2, -0.6 |
| DAC steps during the runs | 0 | 0 | 0 |

Row relock_range_ends is met at every corner. The model takes the detector and pump's charge at zero error as a table measured at 0.4 V, 0.15 V either side of the lock point and vdd - 0.4 V at the main trim, straight between the points, where it took a line through the lock point before and read 57.5 ps at the high end at ff. At tt and ff the offsets at the ends lie within 13.2 ps of zero, near deck cp_balance's -6.9 and -10.5 ps at trim 9 at tt and -4.8 and -5.8 ps at trim 15 at ff in the same run. At ss the high end reads -38.2 ps against cp_balance's -15.3 ps at trim 3, because the table's shape comes from the main trim and the change from the lock point grows with the trim (doc/failures.rst).

Bench `logic` runs 60 cases of the RTL around the same plant (tests/logic/, parameter sets in tests/cases/), and printed no failed check and no unknown output after reset in that run, in 41 s of wall time (110 CPU-seconds in the simulators, four at a time). Its cases cover the search rule, the tie at ss in both orders, `cal_fail` from counts and from a dead oscillator, the reference stopped for 0.1, 1 and 10 us in each window, between windows, in acquisition and in lock, steps and loss of lock, `en` dropped, the registers and the register mode.

## Drawn core

layout/qvco_core.tcl draws qvco_core in Magic from the kit's device generators (MOS devices, cap_mim_m3_1 and res_high_po), without the coils. A half tank is drawn once and mirrored about the tank's axis, tank Q is a copy of tank I, and the rail bias, trip replica, band inverters and bank dividers sit between the tanks. The four coupling wires between the tanks have equal length. `make gds` builds build/gds/qvco_core.gds, and `make layout-png` draws doc/qvco_core_layout.png from it with KLayout's Python module (`$PYTHON_EXE`).

signoff/qvco_core.toml signs off the core alone: DRC in the kit's KLayout deck and Magic's rules, LVS, extraction with capacitance only, bench `core` (the I/Q error of the extracted core with its coils, started from rest at the band nearest 4.0 GHz) and bench `edges` (the top and bottom of the range, with no row). The planted fault layout_gate puts the coupling gates on the tank's opposite node in the script and must fail LVS.

| Figure | Value | Run |
|---|---|---|
| size | 165 x 951 um (157,219 um2) | clean-clone CI run of 80c0070, qvco_core.toml |
| DRC, LVS | clean, matched (224 devices, 14 ports) | same run |
| wiring capacitance in all, on each tank node | 5.48 pF, about 325 fF | same run (the tank node's share read from its extracted netlist) |
| top and bottom of the range at tt, ss, ff (GHz) | 3.580 and 3.122, 3.528 and 3.027, 3.615 and 3.195 | bench edges in signoff sim runs at ff58b66, extracted layout |
| I/Q error from rest at tt, ss, ff (deg) | 0.775, 1.819, 0.349 (at code 0, near 3.5 GHz) | bench core in the clean-clone CI run of 80c0070, extracted layout |

The drawn core does not reach 4.0 GHz yet. The half tank is 317 um tall, and its node tracks run its height beside the capacitor columns, so the wiring adds about 400 fF to each tank node against about 970 fF of devices at the top of the range (doc/failures.rst, Layout). The tank must be drawn compactly, with short node straps on the top metals, before the fixed capacitance is retrimmed on the new extraction. Until then the benches of laitra.toml run on the schematic, with estimated wires from the core's ports to the coils and the loop in circuits/qvco.sp, and the extracted core stays in its own configuration (qvco_core_in_loop and extracted_range in signoff/pending).

## Where the design departs from its plan

- The varactor slices are differential across each tank, with their wells on vdd, gates fed from vss and sources and drains from vctrl. Slices with their wells on vctrl and gates on a bias ladder accumulated at the low end of vctrl and gave Kvco of the wrong sign there. The frequency still falls as vctrl rises.
- The squaring inverters' rail is fed by a x40 mirror of `itail` (about 2 mA), not x10, because x10 could not supply the inverters' switching charge. The core stays within its 9 mA budget: bench osc reads 7.32 mA at tt and 8.24 mA at ff (schematic).
- The PFD has a `clear` input that holds both flip-flops in reset. The loop releases it just after the reference edge that releases the divider, so that edge cannot set `up` for a whole period.
- The bias block has one output for each buffer (`ibias_bufi`, `ibias_bufq`), so that each receiver sinks its own current.
- The PFD's hold sets 0.38 to 0.71 ns after dn rises alone (ff to ss, deck pfd_hold in the CI run of e7fce81, schematic), not after about 1 ns, because at the larger pump current a 1 ns hold would move vctrl by more than 25 mV at ss.
- The logic has no hold output of its own. It arms the PFD's hold with `arm` and holds the pump with `preset` during the search.
- The preset is asserted from the enable on, through the 1 us wait, so that vctrl settles during it. From a discharged filter it is still 28 to 111 mV short when the first window opens (event model on the corner parameters of the first bench model runs by hand, before the pump was rebalanced). No decision of the search changed because of it there, but a code that sits on the edge between two counts can flip.
- The filter's own C2 is a 0.6 pF MIM capacitor on vctrl. The varactor feeds add about 1.2 pF behind their resistors, which counts in C1/C2 but not against a pump pulse.
- The pump is 12 times its trim DAC (375 to 940 uA), so the project row pump_current, at trim 8 and mid-rail, moved to 607 to 741 uA, 10 % either side of the typical figure. It was 360 to 440 uA for the first pump.
- `cal_fail` from the counts allows one count of the counter's error: code 0 fails below 255 and code 31 above 257.
- div16_tspc leaves restart with its second stage low, two counts into its cycle, so the first feedback edge comes one reference period less two input cycles, and the dividers' delay, after restart falls (restart_latency 7.33 to 7.97 ns over the corners and crossings). The logic's clock-to-output of 0.75 ns then lands the first edge near its reference edge: the first error after a release is 232 ps at tt in the whole loop and 588 and 159 ps at ss and ff in the settling runs (clean-clone CI run of 72172ab, schematic), against 1.19, 1.59 and 1.12 ns with a full count.

## Running it

The project needs the `signoff` command (the project's sign-off tool, installed on the machine), ngspice with XSPICE and its Icarus bridge (d_cosim, ivlng), Icarus Verilog, Yosys with `read_slang`, Verilator, OpenROAD with OpenSTA and the OpenROAD flow scripts under `$FLOW_HOME` (bench flow), GNU make, Magic, Netgen and KLayout (the drawn core), Python 3.11 or newer and the SKY130 PDK under `$PDK_ROOT`. Only SIGNOFF PASS is signed off. Python packages (numpy, scipy, control, cocotb, matplotlib, pytest) are installed into `.venv` by the make targets.

The logic alone: `make rtl` (Icarus and Verilator) and `make synth` (Yosys, no latch, no warning).

Main job: the whole transistor loop at the typical corner, the results table and the lock plot.

    make all

Tests: the pytest suite and, beside it, `signoff run` whole on every configuration in signoff/, side by side, after `make gds`.

    make test

CI runs `bash .ci/run`, which installs the system packages and calls `make test`.

## Benches

| Bench | Kind | What it prints |
|---|---|---|
| osc | command, cells qvco_core and bias | band table edges, overlap, signed Kvco of the locking band, start-up from rest, I/Q rotation |
| loop | command, every block | whole transistor loop after a 0.5 ns reference step: locked, settling, peak, power, and the same figures from the linear model fed by the corner's blocks |
| model | command, every block | the corner's blocks (band curves at -40, 27 and 125 C, pump by trim, filter, overlap, divider delay, zero-error charge), then the RTL around the event model: cold lock, relock at the natural lock point and at either end of the control range, bandwidth and phase margin at the trim the logic picked, temp_hold |
| logic | command, no corners | self-checking cocotb bench of the RTL around the event model: failed checks, unknown outputs after reset, and each case's failed checks |
| iq | command, cells qvco_core, cml2cmos and bias | I/Q error at the buffer outputs with whole flip-flop loads, at every corner and over 20 mismatch samples at tt (fixed seed), and the return from a start in the unwanted rotation |
| flow | command, no corners | the logic through the stock OpenROAD flow on sky130hd at the slow and fast Liberty corners: routing violations, worst setup and hold slack, and the logic's power |
| core | command, cell qvco_core (qvco_core.toml) | I/Q error of the extracted core with its coils, started from rest at the band nearest 4.0 GHz and mid-rail vctrl |
| edges | command, cell qvco_core (qvco_core.toml) | top and bottom of the extracted core's range, code 0 at vctrl 0.4 V and code 31 at vdd - 0.4 V; no row uses it |
| loop_behavioural | command, cell lpf | the loop on behavioural stand-ins around the real filter, used only while closing the first loop; its model values are the first plan's, and no row uses it |
| bias, divider, divider_bias, restart, buffer, cp, pfd, pumpdir, hold, balance, tdac, tdac_start, vwin | decks in benches/decks/ | bias current and start-up, divide ratio at 3.6, 4.0 and 4.4 GHz from an ideal bias current, divide ratio fed by the bias cell at 3.4, 4.0 and 4.8 GHz at both ends of the supply and temperature ranges, restart latency, buffer duty cycle, pump current and mismatch, PFD overlap and lock window, the pump's direction with the reference leading by 1 ns, the settled vctrl shift with the reference stopped, the static offset that the detector and pump need at zero error at every trim of the table and four vctrl levels, the tracking DAC's transfer and settling, its recovery from the core's start and its output noise, and the window comparators' offsets |
| slew | deck benches/decks/cp_slew.sp | the charge of four successive 300 ps pulses each way with vctrl free on the filter, and the first dn pulse's charge against the first up pulse's |

Each block deck carries project rows in signoff/laitra.toml. Bench `model` and bench `loop` are one script (benches/loop.py): `--model` stops before the transistor deck.

Time of each bench a corner in the clean-clone CI run of commit 72172ab (8 cores, both configurations side by side). Benches osc, iq, pump, loop and model give their own CPU figures (ngspice's own count), the decks the wall time of their run folders, and benches logic and flow their wall time. The plan's budget is beside each. Every bench took about 1.7 times its CPU in the clean-clone CI run of 80c0070 on the same kind of machine, the extracted core's bench core as well, whose blocks have not changed since.

| Bench | tt | ss | ff | Budget |
|---|---|---|---|---|
| loop (characterisation, whole CPU) | 656 s, 4404 s | 624 s, 3221 s | 715 s, 4341 s | 35 CPU-min at tt, 10 at ss and ff |
| model (characterisation, cocotb CPU) | 1188 s, 95 s | 1153 s, 91 s | 1240 s, 96 s | 7 CPU-min a corner |
| osc (CPU) | 1417 s | 1316 s | 912 s | 4 CPU-min a corner |
| pump (CPU) | 494 s | 2108 s | 509 s | 3 CPU-min a corner |
| iq (CPU), and the 20 mismatch samples at tt (wall) | 81 s; 11 min | 94 s | 106 s | 1 CPU-min a corner, 10 for the samples |
| core (qvco_core.toml, extracted core, CPU) | 1554 s | 1470 s | 1577 s | 3 CPU-min a corner |
| hold, pfd, balance, slew (wall) | 268, 80, 87, 45 s | 239, 75, 70, 59 s | 270, 84, 82, 57 s | 3 CPU-min a corner for every short deck |
| divider_bias, four runs (wall) | 30 to 36 s each | 25 to 35 s each | 28 to 36 s each | the same |

Benches loop, model, osc, pump, iq and core and decks hold and divider_bias are over their budgets (signoff/pending).

The whole `.ci/run` of that commit took 88.5 minutes of wall time on 8 cores and 522.7 CPU-minutes of user time, the suite, the drawn core's configuration and the planted faults included, against its 45-minute budget, its aim of 30 minutes and 180 CPU-minutes. The whole loop at tt set the wall time with about 82 minutes. Every time-out is at least three times its bench's wall time in that run except bench loop's, which is held at the 110 minutes that CI's 120 can hold (loop 110 minutes, model 95, osc 75, pump 110, core 85, flow 35, iq 20, decks 30).
