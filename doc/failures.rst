Design failures
===============

Each failure met while building the blocks and closing the loop, with its cause and its fix. Figures are from schematic runs unless a note says otherwise.

Oscillator
----------

- **Model bins refused.** ngspice stopped on nfet w=4 l=1 nf=2 (negative Dsub), on an nfet finger of 1.6 um, and on pfet_01v8_lvt at l=0.15, for which the kit has no model. We use single-finger or 3.2 um fingers and l=0.35 for lvt PMOS.
- **Oscillation died and restarted every 8 to 20 ns.** When the tails weakened, the tank's common mode rose, and the AC coupling passed that rise to the squaring inverters, which turned the tails further off. The inverter pull-downs now return to the tank's common-source node, so the inverter follows the tail's own source.
- **Tank stalled after the kick at the real bias current.** A small rail diode put the inverter rail at 1.49 V. A wider diode holds it near 1.15 V.
- **A dying ring was read as a frequency.** The band table once measured a decaying tank. The bench now refuses any window in which the differential amplitude falls below 0.2 V.
- **The core could run in the wrong rotation.** Started with Q leading I at tt, it stayed there at -90 degrees (3.41 GHz), because both rotations satisfy the tank equations. A 1 kOhm resistor on each coupling gate adds about 30 degrees of lag, so only the rotation with Q lagging I is stable at tt, ss and ff. From -140 degrees the core returns to +90 within 3 ns at tt. At ff, 1.89 V and 125 C the other rotation, once forced, holds, and a start from rest picks the wanted one.
- **Kvco changed sign at the low end of vctrl.** With source, drain and body on vctrl, a varactor gate that swings above its well enters accumulation, and the capacitance rises again. Shorter slices, lower ladder taps and a smaller gate swing reduced it. At ff it is still +12.9 MHz/V at 0.4 V in the first cut.
- **Squaring inverters did not square.** In the first cut the tail gates swung only between about 1.0 and 1.6 V at 4 GHz, so the tails were modulated rather than switched. Two causes stacked up. The inverter pull-downs returned to the common-source node, which held every tail gate at 1.0 V or more, and the x10 rail (500 uA) could not supply the inverters' switching charge, so the core settled at 0.65 V of differential swing with half-on tails. The pull-downs now return to vss, the rail is a x40 mirror (about 2 mA) into a wider diode, and the inverters and their 200 fF input coupling are larger. The tail gates now swing from below 0.15 V to about 1.37 V at every corner, on for 55 to 66 % of the cycle.
- **Core dead at rest.** A standard-threshold inverter biased at 0.45 of the rail had its input above its trip point, so the tail gates sat at 0.54 to 0.8 V and the core never started. The pull-ups are lvt devices, and the trip bias comes from a quarter-size shorted replica of the inverters, divided to 0.85 of its trip point, so it tracks the inverters over corners.
- **Varactor gain of the wrong sign at the low end.** Slices whose gates sat on higher ladder taps accumulated at low vctrl, and the taps could not reach 0.4 V because the PMOS threshold is 0.6 to 0.9 V. Each slice is now differential, with its gate AC-coupled to one tank node and its source and drain to the other, gates fed from vss, sources and drains from vctrl and the wells on vdd. No slice can accumulate, and Kvco is negative at 0.4 V, mid-rail and vdd - 0.4 V at every corner. Its spread (27 to 48 %) still misses the +-20 % aim.
- **Oscillation stopped at code 0 and vctrl 0.4 V.** Varactor feeds of 5 and 10 kOhm loaded the tank enough that a kicked start died. The feeds are now 20 kOhm (sources) and 40 kOhm (gates).
- **Oscillator bench over its CPU limit.** With the real loads the bench took 402 s at tt. A 7 ps largest step and shorter holds bring it to about 290 s. With 7 ps steps the trapezoidal rule reads frequencies about 10 MHz low.
- **Oscillator bench first in the CI queue.** Bench osc took 1095 to 1187 CPU-s a corner in the CI run of 680772b, and it holds slots that the whole loop waits for. Every step of its runs is the 7 ps largest step, so only the cost of a step can fall without moving the figures. KLU gives the same waveforms (85 uV apart at most) in 15.3 s in place of 18.2 s for one code of the band table at tt (two hand runs of the CI deck side by side, schematic), and the bench now uses it. With it the bench took 908 CPU-s at tt and 818 CPU-s at ss (`signoff sim signoff/laitra.toml osc --corner tt`, and ss, on branch osc2, schematic, on a machine shared with other simulations). Its frequencies match the CI run's within 0.1 MHz and its gains within 0.8 MHz/V. Device bypass cut the one-code run to 11.8 s but read that code 14 to 19 MHz low, so it stays off.
- **Band table read before the bias settles.** The envelope is flat within a few nanoseconds of the kick, but the frequency still falls by 0.5 to 0.7 MHz/ns at the end of the first hold and by 1 to 1.4 MHz/ns at the end of the other two, at tt and ss (CI run of 680772b, schematic). Code 13 at tt, kicked and held at mid-rail, reads 4.0007 GHz after 30 ns and 3.9976 GHz after 150 ns, while the tracking varactors' gates (40 kOhm and 216 fF) recover and the open bank plates' bias sinks by about 20 mV (hand run of the table's deck, KLU, schematic). The table reads 4.0022 GHz for that point, so its frequencies are a few MHz high. Shorter holds would read higher still, and settled readings need about 100 ns a level, so the holds are kept.

- **Lock band drifts by -272 MHz over temperature.** With vctrl and vtrack at mid-rail, band 16 runs at 4.109 GHz at -40 C and 3.837 GHz at 125 C at tt (-412 ppm/C), and from 4.069 to 3.856 GHz at ss (scripts/drift.py on the schematic core with its tracking slices). The fundamental current into each group of tank elements shows where the capacitance grows. At tt the PMOS pair gives 53 % of it, because its gates spend more of each cycle in inversion as the threshold falls, the varactors 35 % (their threshold falls by about 1.5 mV/C), and the NMOS pair and the squaring inverters' input taps about 7 % each. The bank, the MIM capacitors (the kit's model has no temperature coefficient) and res_high_po give under 1 %. The rail diode rises by 1.1 mV/C and holds the amplitude nearly flat, which is the wrong way: a rail held at its 27 C value removes 30 % of the drift at tt and 18 % at ss, while an amplitude held flat adds 15 % and 38 %. A rail of two stacked nfet_01v8_lvt diodes of 288/0.15 (about -0.5 mV/C) with 14/0.15 tails brings the drift to -148 MHz at tt and -152 MHz at ss, for 0.3 mA more supply, 5 to 7 % less pull, the band centre 27 to 32 MHz lower and 0.97 V of amplitude at 125 C at tt (1.17 V before). This rail is now in the core, with 12/0.15 tails and a tail floor (below).
- **Six tracking bits cannot carry the final core's drift.** With vctrl at mid-rail and the DAC at its reset code, band 13 falls by 173.3 MHz from -40 to 125 C at tt, band 10 by 188.3 MHz at ss and band 17 by 175.8 MHz at ff. The DAC reaches 171.1 MHz towards code 63 at 125 C at tt (190.7 MHz at ss, 151.9 MHz at ff), so track_margin_mhz reads -2.2 MHz at tt, +2.4 MHz at ss and -23.9 MHz at ff. The largest step at 27 C is 6.04 MHz a code at tt, and the mean step over the reach is 6.32 MHz at ss and 5.84 MHz at ff (`scripts/drift.py --lock-band --corners tt --band tt=13`, and `--ends-only` with ss=10 and ff=17, schematic, 1017, 765 and 608 s CPU). Since reach and step both scale with the tracking slices, six bits with steps of 5 MHz carry at most about 142 MHz at tt, 151 MHz at ss and 130 MHz at ff. A seventh bit over the same span halves the step and closes both rows.
- **Envelope collapsed after the kick when cold.** At tt and -40 C code 0 moved by 3.3 % between 17 and 20 ns after the kick, and at ff with high R and C, -40 C and 1.89 V it fell to nothing twice and settled only after 35 ns (hand runs of bench osc's kick deck at code 0 and vctrl 0.4 V). The switched tails both turned off while the rail and the trip bias were still at rest (Crossings, section Oscillator envelope). A fixed tail of 0.75 mA a tank (nfet_01v8 w=60 l=1, fifteen times the itail diode) from each common-source node to vss holds the node down, and code 0 now settles within 1 ns at tt and -40 C and within 13 ns at that crossing, with no dip below 0.95 of the settled envelope.
- **A 1 mA floor left the core at 8.83 mA.** With the stacked rail, 14 um tails and a 1 mA floor, the core drew 8.83 mA at ff against its 9 mA budget, because the floor and the rail's mirror both scale with itail. Tails of 12 um and a 0.75 mA floor give 7.96 mA in the same run, and bench osc at ff reads 8.24 mA (`signoff sim signoff/laitra.toml osc --corner ff`, schematic).
- **Start-up slower with the floor.** The floor's gates add about 1 pF to itail, so the core starts from rest in 67 ns at ss in place of 59 ns. Bench osc refuses a start-up later than 79 ns, so at ss and ss_passives_low the margin is about 12 ns.

- **Bench osc stalled at ff with KLU.** With KLU in every osc run, the supply-pushing run at ff stopped advancing about 15 minutes into the clean-clone CI run of ceac480 and the bench ran into its 60-minute time-out, so band_low, band_high, band_overlap and envelope_hold went unmeasured at ff. Only tt and ss had been run with KLU. The osc runs are back on the default solver, the one every earlier CI run used.

Dividers and buffers
--------------------

- **div2_cml tails in triode.** The first diode (w=1, l=0.5) put ibias at 1.42 V, because the nfet needs about 0.85 V at 50 uA. A short-channel diode and tails fixed it.
- **div2_cml did not toggle.** With w=2 pairs and 1 kOhm loads the latch swing was 0.1 V and the gain too low, so both outputs sat equal. lvt w=4 pairs with 1.2 kOhm loads toggle without an initial condition.
- **lvt model bin at ff.** nfet_01v8_lvt w=4 nf=2 stops ngspice at ff and -40 C (negative Pclm). A single finger of w=4 works.
- **First restart scheme.** Holding the clock low with the outputs low gave 17 edges and needed a kit flip-flop as a mask. Holding the clock high and pulling each stage's inner node low gives exactly 16 edges with an 18-transistor latch.
- **Buffer without full swing.** The regular-threshold chain with 1.2 kOhm loads swung 0.24 to 1.74 V with 58 % duty at 4 GHz. 2 kOhm loads and lvt NMOS in the first two inverters give full swing and 49 % duty.
- **Hand runs disagreed with signoff.** Without `set ngbehavior=hsa` the divider drew 1.54 mA by hand against 1.28 mA under signoff. Hand runs now use a .spiceinit with that line.
- **Edge count ran to 47.** A failed measure kept its old value, and the count went on from it. Each measured vector is now preset to a value that stops the count.
- **div16_tspc saw no edge at ss, -40 C and 1.71 V.** Its self-biased input inverter swung 0.38 V. Input inverters of 2 and 1 um (the dn dummy alike) divide there up to 4.4 GHz. Inverters of 1.5 and 0.75 um did not divide.
- **Dividers fed by the bias cell stopped at ss, -40 C and 1.71 V.** The beta multiplier gives 34.3 uA there against 51 to 53 uA at tt, ss and ff, and div2_cml's tails copied it, so its outputs swung 0.32 V peak to peak and div16_tspc's self-biased input clocked nothing (no feedback edge from 3.4 to 4.9 GHz). The divider deck fed div2_cml from an ideal 50 uA and met its rows there. The same tails failed the other way at ss with low R and C, 125 C and 1.71 V, where 82 uA squeezed the latch stack until the outputs stopped toggling (51 mV). Deck div_bias now feeds the dividers from the bias cell at both ends of the supply and temperature ranges. div2_cml sets its tails with an amplifier so that a replica at an eighth of a latch's current, through eight loads in series, drops 0.25 vdd, and biases its clock gates one resistor drop above the tails' diode. Five cuts failed on the way. A 4/0.5 PMOS source gave only 28 uA at ss and -40 C. A replica clock device biased at the ibias pin left the replica tail 0.09 V, so the amplifier sat at its rail. Mirror loads of 1/1 drove the pair into triode at ff and 125 C, and the outputs stopped toggling (39 mV). A replica clock device of 0.5 um, an eighth of one clock device fully on, starved the replica tail against the real ones (0.14 against 0.21 V), so the tails ran at 1.5 times the replica's share and the latch stopped at ss with low R and C and 125 C. With a quarter of the bias current in the amplifier's tail, its 0.5 pF slewed so slowly that the swing settled 178 ns after enable at ss and -40 C. At 1 um, an eighth of the pair at its crossing, and with half the bias current in the amplifier, div2_cml swings 0.39 to 0.56 V peak to peak at 3.4 GHz over tt, ss, ff and both passive corners at both ends of supply and temperature, settles within 79 ns of enable (hand runs at ss, -40 C and 1.71 V, at tt, ss, ff and ss with low R and C at 125 C and 1.71 V, and at ff, -40 C and 1.89 V), and draws 1.90 mA at tt against 1.28 mA. The dummy on Q went from 9.4 to 9.5 um to keep the inputs within 0.1 % at 4 GHz (signoff sim of decks div_bias and divider and a hand run of the inputs at tt, schematic).
- **Crossings script refused the passive crossings.** With deck div_bias's rows carrying their own temperatures and supplies, ``signoff sim`` at ss_rc_low and ff_rc_high ran all four combinations, and scripts/crossings.py, which takes one figure line a run, reported the runs as failed. The script now gives the passive crossings their own temperature and supply with ``--at`` as well.
- **Divider deck read 31 at ss.** With the wider input inverters the second feedback edge fell 0.4 ps before an input crossing, and the deck's count of crossings after it missed that crossing, although the feedback period was 8.000 ns at 4 GHz. The deck now takes the feedback period over the input period, rounded, and runs 120 input cycles so that the third edge lies inside the run at every crossing.
- **Buffer tail below its comment.** The tail comment gave 0.4 mA, while a single 2/0.15 diode into a 16/0.15 tail read 0.300 mA at tt, 0.339 mA at ss and 0.267 mA at ff in hand runs of bench iq's deck. The mirror is now a 6/1 diode and a tail of eight such fingers, which reads 0.388, 0.384 and 0.399 mA at tt, ss and ff (operating point of bench iq's band deck, schematic), and the comment gives that range.

Detector, pump, filter and bias
-------------------------------

- **Bias devices too small.** With nfet 5/2 and pfet 40/2, vbn sat at 1.2 V and the PMOS needed 1.45 V of Vsg at 50 uA. The devices were resized to 10/1 and 80/2.
- **Bias start-up stayed on.** The start-up's turn-off device (w=1, l=0.5) lost to its pull-up and left the block at 15 uA. A w=2, l=0.15 turn-off device fixed it.
- **Fatal model check at ss.** A pfet of 0.42/20 fell in a bin with negative Pclm at ss and 125 C. l=8 works.
- **Pump current low and mismatched.** The first cut gave 386 uA and -2.5 % mismatch at mid-rail, because each output device sat at another drain voltage than its diode. A smaller reference diode and a 2.5 % wider sink replica bring it to 394 uA and 0.04 %.
- **Pump mismatch at ss (2.02 %).** The sink's replica diode had 5.4 um fingers against the sink's 10 um fingers, so their narrow-width effects drifted apart over the corners. A replica of one 10.05 um finger brings the mismatch to 0.16 % at ss, 0.04 % at tt and 0.14 % at ff, with no widening offset.
- **Pump switch drops understated.** The switch comments claimed 50 mV, but the drop was 0.3 V on the PMOS and 0.155 V on the NMOS at 400 uA. The PMOS switch passing mid-rail runs near its threshold, so widening helps little. The comments now give the measured drops, and the switches were doubled.
- **Hold set only at the next feedback edge.** dn pumped for up to a whole period before the first-cut hold set, about 190 mV of vctrl. The hold is now the AND of arm, dn, not-up and the lock window's delayed error through one delay cell, so it sets 0.4 to 0.74 ns after dn rises alone. A 1 ns threshold would have moved vctrl beyond 25 mV at ss with the larger pump.
- **Hold shift read from the stop instant.** Each comparison puts a 30 to 40 mV pulse on the small C2 for about 1.5 ns. Read from the moment of the stop, a stop just after an edge showed 24 to 38 mV that leaves no net charge. The deck now reads the shift from the locked level before the last reference edge.
- **Pump lost charge at the bottom of its range at 12 times the DAC.** With the old replica buffer the dump node sat 0.13 V above vctrl at 0.4 V, and a 1 ns up pulse there lost 11 % of its charge while the sink node was pulled down. The buffer's tails and pairs are doubled, which keeps 94 % at tt. A wider sink did not help, because the loss came from the sink's output resistance.
- **Hold shift read before C2 had settled.** With a 0.9 pF C2 on vctrl, the charge of the missing edge lands on C2 and drains into C1 over about 20 ns. Read 40 ns after the stop, the deck showed 27.6 mV at ss where the settled shift is about 14 mV. The deck now reads the shift 150 ns after the stop.
- **Late window too short.** With three buffers `late` tripped below 170 ps. A fourth buffer puts the threshold near 250 ps.
- **Detector deck over its CPU time.** Deck ``pfd_window`` took 197 to 258 s a corner in the CI run of 680772b (eight runs at once), because each of its four late runs ran 42 ns on the 2 ps step. late holds its level from the second comparison on, within 6 mV of its rail from 11 to 42 ns at all four skews (hand run at tt, schematic), so the late runs now end at 16 ns on the same step and read late at 15 ns. The deck then took 51.7, 50.6 and 58.7 CPU-s at tt, ss and ff against 108.7, 105.1 and 103.5 s before, with the same figures at every corner (`signoff sim signoff/laitra.toml pfd` on branch decks, schematic, with other simulations on the machine).
- **Hold deck still over its CPU time.** Deck ``pfd_hold`` took 366 to 375 s a corner in the CI run of 680772b. Its 16 stops each run 196 ns of a circuit with 2077 equations, about 1980 points and 9500 iterations, and about 25 of the points sit at each edge of the feedback clock, which keeps running after the stop. In hand runs of the trim 8 stop at 27.5 ns (tt, schematic) trtol=1 cut the iterations by 18 % and moved the shift by 0.024 mV, a largest step of 1 or 2 ns cut them by 4 to 5 % and moved it by 0.008 to 0.012 mV, and device bypass cut the run's time by about a third but moved the shift by 0.29 mV. Only the vectors that the measurements read are now saved, which leaves the figures unchanged. The deck then took 157.6, 141.3 and 148.8 CPU-s at tt, ss and ff against 202.8, 159.6 and 196.8 s before (`signoff sim signoff/laitra.toml hold` on branch decks, schematic, with other simulations on the machine). A stop needs about 4 CPU-s to meet the budget, so the deck stays over it. Open.
- **Dump moved during a lone pulse.** While only one side is switched to vctrl, the other side's whole current lands on the dump, which the buffer's tails cannot absorb. With 0.75 pF the dump moved by 190 mV in a 300 ps pulse at ss, and the idle side's inner node shared that step with vctrl when it switched in, so dn pulses grew over four in a row. The dump capacitor is now 4 pF, and the dump moves by about 40 mV.
- **Pulses' gain depended on the error's sign.** With vctrl free on the fitted filter, the charge of a 300 ps pulse was 32 to 34 % larger for dn than for up at every corner (bench loop's characterisation, direct sense), against a static mismatch of 0.4 %. With the sense low-pass (Current match copied vctrl's slew into the sink, section Logic and model) deck ``cp_slew`` reads 13.7 % at ss, 20.1 % at tt and 29.1 % at ff (`signoff sim signoff/laitra.toml slew` on branch pump, schematic). A hand run of the deck at ss (trim 3, 0.737 V) with an ammeter in the drains of each side's vctrl switches traced the rest. In the late comparison the sink took 119.3 fC more from vctrl than at zero error, but the source also gave 26.5 fC more, while in the early comparison the source gave 103.5 fC more and the sink 1.3 fC less. The up pulse pulls vctrl about 160 mV down on C2 before dn turns on. The source's inner node (about 0.45 pF, mostly the 600 um source's drain) follows vctrl through the pfet switch, which is in triode, and the small nfet beside it, so it settles about 60 mV lower than at zero error and that charge goes into vctrl. The sink's inner node shares charge with vctrl in the same way in the early comparison (about 17 fC), but its switch then turns off earlier from the higher node and takes it back. A 200 fF MIM capacitor on the sink's inner node lowered both pulses and left the asymmetry at 21.4 % at tt. Without the small nfets beside the source's switches it read 1.6 % at ss and 2.7 % at tt, with every pulse within 3.1 % of the first, but deck ``cp_balance`` then read +19.2 to +20.9 ps at vdd/3 at tt over trims 2, 3, 9 and 15, against 20 ps (hand runs of the decks' netlists, schematic). Open. The nfets stay until the offset's slope against vctrl is held another way.
- **Bench pump's lock run slow with the sense low-pass.** The lock run at ss took 1048 CPU-s and the bench 1167 CPU-s, against 318 s for the whole bench with the direct sense (`signoff sim signoff/laitra.toml pump --corner ss` on branch pump, schematic). The sense node already starts at its operating point (0.7371 V at ss), because the operating point carries the .ic of vctrl through the resistor, so an .ic of its own does not apply. In hand runs of the first 100 ns at ss the run took 88 CPU-s and 4346 time points, 84 CPU-s with an ideal 1.9 MOhm resistor in place of the kit's res_xhigh_po, and 28 CPU-s and 3028 points with the direct sense. The cost is in the iterations at each point, not in the resistor's model. Not traced.
- **The sense node's start broke the loop's characterisation.** In the clean-clone CI run of d1bb0c6, the first with the sense low-pass, bench loop and bench model stopped at tt and ss in the characterisation's pump-gain run, where ngspice printed "out of range for ^" in the sense resistor's model while it searched for the operating point, and went on with gmin stepping. The deck started vctrl and the filter at the lock voltage but left the sense node free. It now starts at the same voltage in that deck and in the loop's own decks, and the tt and ss decks of that run printed no error with it (hand runs of the decks).

Loop
----

- **Behavioural loop pumped vctrl to -1.3 V after the divider release.** The divider was released four nanoseconds before a reference edge, which set `up` for a whole period before the first feedback edge. This is the case of the reference edge that releases the divider also setting `up`. The PFD now has a `clear` input, and the bench releases it just after the releasing reference edge and the divider so that its first edge meets the next one.
- **Initial condition on the tank nodes stopped the run.** An .ic kick of 0.6 V across the coil gave a time step too small at 49 ps. The measurement runs seed the tanks with short current pulses, and the loop deck lets the oscillator start from rest on the enable edge.
- **Model and transistors disagreed by 49 % on settling at tt.** The loop bench read Kvco as -313 MHz/V, because it took the gain from 3.5 ns holds just after the kick, while the amplitude was still ringing and the varactor feeds were still following the vctrl step. The preset vctrl was wrong for the same reason, so the loop was still acquiring when the step came. The oscillator measurements now hold each level for 15 ns (40 ns for the first) and read only the last 8 ns. Kvco reads -112 MHz/V at tt, and settling agrees within 2 %.
- **Filter fit failed with the second-cut core.** The varactors' 20 kOhm feeds put a series RC on vctrl whose pole lies near 60 MHz, so the admittance no longer fitted R1, C1 and C2 within 5 %. The fit now has a fourth branch for the feeds, counted in C2, since its pole lies far above the loop's bandwidth.
- **Pump currents read as zero.** ngspice drops a `let` vector when `reset` loads a new plot, so the currents are printed right after each operating point.
- **First transistor loop did not lock at tt.** The divider was released at the third reference edge, while the oscillator was still growing (its start-up from rest takes about 50 ns at tt), so the first feedback edge came 2.2 ns late in place of on time. The pump pulled vctrl to 0.15 V within a few cycles, where the first-cut varactor gives almost no gain, and the error stayed near 2.5 ns to the end. The divider is now released at the ninth reference edge, after the start-up, and the varactor's low end is being reworked so that the gain keeps its sign over the whole control range.
- **Whole loop over its CPU budget.** With 50 points a cycle the whole loop needed 103 s for each 30 ns, about 73 CPU-minutes a run. KLU, device bypass and a 10 ps largest step (25 points a cycle) bring it to about 22 CPU-minutes at tt (1295 s in the last CI run). The oscillator measurements that set the preset vctrl and Kvco use the same step, so the trapezoidal rule's frequency error is common to both. The PFD, pump and divider hold two thirds of the devices but act a few times a cycle: without them the same deck ran four times faster.
- **Operating point with the logic in the deck.** d_cosim holds every output at 0 through the operating point, so the PFD and the divider came out of reset there, gmin stepping left their latches at mid-rail, and vctrl jumped from 0.85 to 1.2 V within 1 ns. The host now sends `clear` and `restart` inverted and the bridges invert them back, so the operating point matches the logic's reset state.
- **XSPICE lowered the transient tolerance.** Any XSPICE device sets trtol to 1, which gave 37 % more time points and 80 % more CPU. The deck sets `xtrtol=7`, the accuracy of the deck with sources.
- **Clear released inside the flip-flops' removal time.** With tens of picoseconds of logic delay, `clear` fell 60 ps after the releasing reference edge, which then set `up` for a whole period and pulled vctrl to 0.05 V. The cosimulation's delay is now 0.75 ns, the clock-to-output of the kit cells that make and use the logic clock at tt.
- **No C2 directly on vctrl.** With the filter's MIM C2 removed and the varactor feeds counted as C2, a pump pulse saw almost no capacitance on vctrl, because the feeds sit behind their 20 kOhm resistors (a branch of about 2.8 kOhm and 1.1 pF). In the whole loop at tt vctrl fell to 0.10 V during every up pulse, the pump left compliance and the loop had not settled by the end of the run.
- **Late window depended on the time step.** With a 20 to 50 ps largest step the window read 20 to 40 ps wider than at 5 ps. The characterisation's PFD run uses 5 ps, with comparisons packed 2.5 ns apart to keep its CPU time down.
- **Restart latency depended on the release phase.** Four releases covered only part of the 2 GHz period, so the mean moved by 60 ps between two netlists. Eight releases spread over the period are taken, and the latency is read halfway between the shortest and the longest.
- **Oscillator started from enable settles slowly.** Its amplitude overshoots and its frequency reads 5 MHz low for about 180 ns, while a kicked start settles within 0.3 MHz by 40 ns. The curves use the kick, and the divider run uses its own measured frequency.

- **Filter fit swapped its two branches.** With C1 at 28 pF the fit of the admittance on vctrl took the varactor feeds (2.8 kOhm, 1.1 pF) as R1 and C1 at tt and counted the real C1 in C2, because both series branches fit equally well either way round. The model then gave 1.4 MHz and a phase margin near zero, and cold lock failed. The branch with the longer time constant is now taken as R1 and C1, with a test in both orders.
- **Static phase offset from the detector and pump.** After the pump went to 12 times its DAC with larger switches, the PFD and pump put a net 77.5 fC a cycle into vctrl at zero error, so the loop settled about 90 ps late at tt and ff, outside the lock definition's 50 ps. The NOR2 and NAND2 drove the large switch gates directly on their slow rising edges: the sink's vctrl switch turned on about 320 ps after `upb`, while the source's turned off about 225 ps after `dn`, so up was shortened and dn lengthened. The sink switches now have a small gate and a kit inverter, and the source switches one wide gate, which brings the offset within 12 ps at every corner's lock point (deck ``cp_balance``).
- **First two-stage source driver.** With an inverter after each source gate, the dump side turned off about 115 ps before the vctrl side turned on, the source's inner node rose to 1.53 V and spilled about 50 fC into vctrl (+33 ps at tt). The source switches are driven in one stage.
- **Offset still moves with vctrl.** The balance falls by about 13 ps for 100 mV at tt and 26 ps at ss, from +49 ps at 0.5 V to -158 ps at 1.3 V at ss. The charge sits near the edges, which points at charge sharing at the switched nodes where the dump does not follow vctrl exactly. The next entry gives the causes found and the fix.
- **Offset at the ends of the control range.** Three causes stacked up. The sink's gate came from a fixed diode, which matched the source only near mid-rail. The replica buffer's standard-threshold mirror loads ran out of headroom above 1.0 V, so the dump sat 180 mV under vctrl at 1.4 V and put about -60 fC a cycle into vctrl. The switches turn at gate levels that follow vctrl, so slow edges moved the charge with vctrl. A twelfth-scale copy of the source, its switches and the sink now sets the sink's gate through an amplifier that holds the copy's middle node at vctrl, the buffer's loads are wide lvt devices, the drivers are doubled and each source switch has a small nfet beside it. Deck ``cp_balance`` (``signoff sim signoff/laitra.toml balance`` at tt, ss and ff on branch pump, schematic) then read -13.5 to +6.2 ps at vdd/3 and 2 vdd/3 over trims 3, 4, 8 and 15, and -7.7 to +16.3 ps at 0.4 V and vdd - 0.4 V. The offset now peaks near mid-rail instead, at +19.7 ps (trim 9) and +20.9 ps (trim 15) at 0.47 vdd at ss.
- **Balance and hold decks over their CPU time.** Both ran a fixed 5 or 10 ps step through the quiet part of every cycle and through the 150 ns of settling. With trtol=0.5 and a largest step of 50 ps (balance) or 500 ps (hold), the steps stay short only around the edges. In hand runs of single points at tt on one machine (schematic), the same balance comparisons took a quarter to a third of the CPU time and moved by under 1 ps, and a hold stop fell from 187 to 34 CPU-s and moved by 0.04 mV. The balance deck also takes two comparisons a point in place of six, the first straight from the operating point.
- **Model blind to the zero-error charge.** The model knew only the DC mismatch and headed for zero offset, so agree_peak missed by 25 to 48 %. The characterisation now measures the charge per comparison at trims 0, 8 and 15, and the model and the plant add it to C2 at each comparison.
- **Step inside the release transient.** The step at edge 45 came 17 cycles after the release, while the tail of the 1.2 ns release error was still tens of picoseconds. At edge 120 the slow corner was still 26 ps from its final offset, so the step is now at edge 160, and the model starts from the transistor run's state one cycle before it.
- **Release beyond the pump's compliance.** The first error after the release, about 1.3 ns (the logic's clock-to-output and the dividers' delay), pulls vctrl to 0.12 V on the 1 pF C2, far below the 0.32 V that the pump needs for 90 % of its current. It lengthens the release transient, which the step comparison no longer depends on.
- **Tracking DAC started at code 0.** d_cosim holds every output low through the operating point, so the tracking DAC began the run at code 0 (0.27 V) and not at its reset code. The host now sends the top bit inverted and the bridge inverts it back, so the operating point finds code 32.
- **Device bypass moved vtrack.** With the tracking path in the top, the loop at tt locked near vctrl 0.59 V against the characterised 0.995 V and had not settled by the step. vtrack settled at 1.01 to 1.04 V against the DAC's 0.908 V tap, from below and from above alike. In hand runs at tt (schematic) the oscillator alone with its DAC at code 32 settled at 0.90 V without `option bypass=1` and at 1.013 V with it, while holding the detector cleared, ideal DAC pins, no window comparators, the dividers and loads, or a band write at the start did not move it. Bypass is off in the loop and in the characterisation. Without it the run stopped at the reference edge of 58 ns with a time step too small, at every corner. The logic's pins were driven through 200 Ohm into a few femtofarads of gate, a mode far faster than the time step, on which the trapezoidal rule rang (the supply's branch and the control pins flipped sign every step). Blending in backward Euler (`xmu`) passed the edge at some corners but moved the oscillator enough to change the lock band at tt. A 20 fF wire load on every driven pin and on the reference passes it at every corner with the plain trapezoidal rule. Without bypass the transient took 1403, 1384 and 1534 CPU-s at tt, ss and ff and the characterisation 366 to 407 s in the CI run of 9af6df8. In `signoff sim` runs of b5f082e with five other simulations on the machine, ff took 39.6 minutes against the bench's 40-minute time-out. A run with the step at edge 150 and its end at edge 240 (a CI run of 6a012c4, 1971 CPU-s at ff) left ss still 10 ps from its final error at the end, because the slow tail of the release and of vtrack's recovery after the start lasts past the step, so the step stays at edge 160 and the end at edge 265. The bench is at its 30 CPU-minute budget at tt (1799 s in the CI run of 9af6df8) until vtrack recovers faster after the start.

- **Mismatch counted twice in the model.** With the pulses' currents in the model, the charge left at zero error was still taken net of the operating points' mismatch over the overlap, while the model put the pulses' mismatch (dn 0.91 against up 0.84 of their currents at tt) over it. At tt the model then settled 56 ps late, outside the lock definition, and cold lock read 100 us. The charge is now taken net of the model's own currents, so that the model's whole charge at zero error is the measured one.
- **Bandwidth below its row once the pulses' gain was in.** With the pump's pulses at 0.72 to 0.93 of their operating-point currents the model's bandwidth fell to 2.45 MHz at ss and 2.13 MHz at ff, and at ff even trim 15 gave only 2.33 MHz, because at the highest trims the gain falls further. R1 went from 8 to 10 kOhm and the trim table was set again from the three corners' characterisation with the new core (trims 3, 3, 4, 8, 15, 15, 15, 15 by band[4:2]); bench model at ff then gave 2.75 MHz and 59 degrees.
- **Tracking DAC doubled the loop's run time.** With the tracking DAC's 126 transmission gates in the top, a 100 ns stretch of the whole loop at tt took the same 10 181 time points and 31 100 iterations but 52 s of matrix load against 29 s without it, and bench loop no longer finished within its 40 minutes. A binary tree over 64 taps needs 126 switches even with single devices, so the DAC now splits its code: code0 to code2 move every coarse tap of the string by series and bypass switches on each fine bit, and code3 to code5 select one of eight coarse taps through a tree of lvt nfets in the lower half and lvt pfets in the upper half. It has 48 MOSFETs in place of 276, and a 100 ns run of the DAC with its load took 3.5 s of matrix load against 20 s.
- **Release tail outlasted the step in the settling run.** At ss the settling run stepped at edge 120, and the error over the 16 cycles before the step averaged -34.3 ps against a final -9.2 ps, 25.1 ps apart (`signoff sim signoff/laitra.toml loop --corner ss` at 0176187, schematic). That run has no tracking DAC and its oscillator follows a fixed curve, so the tail is the loop's own and not vtrack's. A fit to the errors after the release gives a time constant of about 90 reference cycles, where the model's response to the step decays in about 45. The settling run now steps at edge 160 and ends at edge 265, while the whole loop keeps edge 120.
- **Settling run refused the rail-to-rail curve.** The settling run's stand-in took the band's curve at seven levels, and the characterisation now measures eleven from vss to vdd, so bench loop stopped at ss and ff before its settling run with "the stand-in takes the band's curve at seven finite vctrl levels" (CI run of 02b0c3e). The stand-in's table now holds the characterisation's eleven levels.
- **One in-lock run could not replace the two.** To save the second in-lock run's CPU, one run kept the feedback 100 ps late against its expected edge for 10 comparisons after the release and then moved the reference 200 ps later for 10 more. At ss the release leaves the loop moving: over the late half the error grew from 211 to 347 ps and the held vctrl rose by 17.5 mV, so after the move the feedback was still 211 ps late and the early half never saw an early edge. Its vctrl fell by 41.6 mV, the correction read +59.1 mV and the in-lock check failed, which set lock_corners to 0 (`signoff sim signoff/laitra.toml loop --corner ss` at 95100cf, schematic, 333 CPU-s for the in-lock run). At ff the same run passed with 10 and 10 edges and -10.4 mV. In two runs the release's own transient is common to both and drops out of their difference, so the bench keeps the two runs.
- **CI past its 120 minutes.** The clean-clone CI run of ceac480 took 118 minutes on the machine of that run, and the run that was to land d483c99 there had not ended after 7200 s. signoff starts runs in the order of the locked rows, so bench loop at tt waited 23 minutes for osc, model, pump and the 20 iq samples, and with eight runs at once each run there took about twice its CPU time alone (4406 CPU-s for a transient of 2168 CPU-s in a run alone at d483c99). The whole loop cannot be shortened without moving its figures: the release tail decays with R1 C1 and is still 21 ps from its final value at the step. Decks pfd_window and vwin now stop once their last reading is taken and deck pfd_hold saves only what it reads, with every printed figure unchanged at every corner. On a machine where eight runs at once take about 1.3 times their time alone, the clean-clone run of 0f1fdaf took 55.6 minutes, with bench loop at tt starting 11.7 minutes in and ending 39.2 minutes later.
- **Settling run with a 30 ps step.** With the settling run's largest time step at 30 ps in place of 20 ps, the ff run ended 11.2 ps from its final error and printed no step figures, and settled_before_step moved from 2.2 to 11.1 ps. At ss agree_peak moved from 46.3 to 63.9 % and the peak from 50.5 to 44.9 ps (`signoff sim signoff/laitra.toml loop --corner CORNER` at 5670282 with the step changed, schematic). The stand-in's own test also failed, with 3.5 ps of scatter in its period against the 2 ps allowed. The step stays at 20 ps.
- **Pump bench repeated the rails.** The pump bench's stand-in added 0 V and vdd around the band curve's levels, which with a rail-to-rail curve repeated both ends, and ngspice stopped at every corner with "the abscissa of points must be monotonic" (CI run of 02b0c3e), so the reference spur went unmeasured. A rail is now added only where the curve stops short of it.
- **Planted filter fault would have cost an hour of CI.** The exchanged C1 and C2 were caught by lock_cold, which reruns bench model at three corners on two cores in the fault's copy, about 35 minutes a corner once the characterisation grew (estimate from the CI run of 02b0c3e). Deck lpf_ac now reads C1 over C2 from the filter's admittance (its row carries a reason, because signoff refuses a corner row whose deck never uses vdd) at vctrl at 1 kHz and 1 GHz (30.6 at ss, 0.03 with the fault, schematic), in seconds, and the fault is caught there.
- **Bandwidth below its row with the final core.** The final core's gain at lock is -99 MHz/V at tt and -90 MHz/V at ff, about 15 % under the core for which the trim table was set, so the bandwidth at the picked trim fell to 2.39 MHz at tt and 2.26 MHz at ff (bench model, CI run of 02b0c3e). At ff the band sits in a group whose trim is already 15. R1 went from 10 to 12 kOhm, which lifts ff at trim 15 to 2.56 MHz, and the table to 2, 2, 3, 9, 15, 15, 15, 15 by band[4:2]. At ss the larger R1 alone cost 3 degrees of phase margin (53.5 at trim 3), because the pole of R1 with C2 came down with it, so the filter's own C2 went from 0.9 to 0.6 pF. Bench model then read 2.89, 2.64 and 2.56 MHz with 59.3, 56.5 and 61.5 degrees at tt, ss and ff (`signoff sim signoff/laitra.toml model --corner CORNER` on branch bw, schematic). The choice was made on the sampled model's margins with the three corners' characterisation of the CI run of 680772b and R1 and C2 scaled.
- **Release error's tail at the step.** The first feedback edge after the release came 1.19 ns after its reference edge at tt, because restart falls 0.75 ns after the releasing edge and the dividers took one reference period and their own delay from there. The undershoot that followed (-181 ps at edge 58) decayed with R1 C1, so with the step at edge 120 the 16 cycles before it were still 21.0 ps from the final error (clean-clone CI run of 97011e6, schematic). div16_tspc now leaves restart with stage 2 low, two counts in, and its first edge comes two input cycles (1.00 ns) earlier at tt, ss and ff. The first error is 0.19 ns, the undershoot -67 ps and the gap +3.0 ps with the step at edge 120. The whole loop now steps at edge 96 and ends at edge 191, which reads -7.1 ps and took 2060 CPU-s against 2307 CPU-s for the run to edge 215 beside it (`signoff sim signoff/laitra.toml loop --corner tt` at 2e9be32 and 43f9d90, schematic).
- **Less margin before the step with the wider slices.** With the 22 um tracking slices the lock band at tt moved from 12 to 9, and the whole loop's first error after the release was 346 ps against 188 ps with the earlier slices, so with the step at edge 96 the 16 cycles before it were 15.7 ps from the final error against 7.1 ps before (clean-clone CI run of 5aca582, schematic). The tail there falls by about a quarter every 4 cycles, so the step now comes at edge 104 and the run ends at edge 199.
- **Loop's characterisation read a late window that its run no longer held.** Bench loop leaves out the figures that only the plant reads, so its PFD run stops after the zero-error cycles. The flag that skips the late window shared its name with the charge window's start time inside the same function, which overwrote it, so the window was still read from the shortened run and both ss and ff stopped with "late does not change over the errors of sign +1" (`signoff sim signoff/laitra.toml loop --corner CORNER` at bf15c8f). The flag has its own name now, and a test runs the PFD figures both ways.
- **Step back at ss left a slow tail.** The settling run at ss now steps back 0.5 ns later at edge 265. After the step back the error overshot to +49 ps and decayed with a time constant of about 84 cycles, against about 21 after the step earlier, whose tail lies on the side of dn pulses (estimates from that run's errors). The run ended at +18.5 ps against -8.0 ps before the step back, so settled_before_step read -26.5 ps on that step, and the transistors overshot by 30.7 ps against the model's 86.6 ps, agree_peak 181.7 % (`signoff sim signoff/laitra.toml loop --corner ss` at 998cfd4, schematic). This is the up pulses' smaller charge per second of error (L30, 33.8 % at ss) and the current match's slew (L20). It stays open with the pump.
- **Whole loop started on the expected first edge.** At tt the reference after the release was placed from the characterised restart latency (336 ps of shift), and the first error read -99.4 ps against 0 aimed at. The error still rose to +246 ps within 9 cycles, because the oscillator runs slow just after the release, then undershot to -24 ps and stood 7.7 ps from its final value before the step at edge 92 (`signoff sim signoff/laitra.toml loop --corner tt` at 998cfd4, schematic). The frequency offset at the release, not the first error, now sets the release transient.
- **Plant and characterisation counted 32 cycles from restart.** Both took the first feedback edge after restart as 32 oscillator cycles and the divider delay later. With the new restart state the characterisation read 7.558 ns of restart latency at tt, which leaves -0.442 ns of divider delay, and the sampled model refuses a negative delay, the plant a latency under 32 cycles and the settling run's stand-in a delay that is not positive. All three now count 28 cycles, and the divider delay reads 550.4 ps at tt against 554.8 ps before.

Logic and model
---------------

- **Icarus refused `inside` and enum ternaries.** Icarus 13 reports "sorry" for `inside` expressions and needs a cast on a ternary between enum values. The controls are decoded with a `case` on the next state, and the transitions are written as if/else.
- **Constant part-selects in `always_comb`.** Icarus makes every bit of the vector sensitive and warns. The selects moved to continuous assignments, so `make rtl` runs without a warning.
- **Slang warnings passed the synthesis check.** Slang's warnings do not go through Yosys's logger, so `logger -werror` let a truncating constant through. `read_slang` now runs with `-Werror`, and a test plants such a constant.
- **Feedback clock rose only once in the cosimulation.** Scheduling a new feedback rise overwrote the pending fall of the previous edge, so the band counter saw no edges and the search ran to code 0 with `cal_fail`. Pending falls are kept in a queue.
- **First feedback period after restart 0.25 ns short in the plant.** The first edge took the restart remainder while later edges took the divider delay. The divider's count now restarts one divider delay before its first edge.
- **Model start missed the first up pulse.** A positive first error left out the `up` current that flows between the reference edge and the crossing (0.18 ps). The start phase is now found with that current on.
- **A reference step moved an edge already in use.** The logic bench changed the reference while the loop driver held the end of the current slot, and the plant refused the step. Steps and stops are now applied two slots ahead.
- **Polls raced the state monitor.** Polls on the reference's falling edge raced the monitors on that same edge. Polls now come 1 ns after the falling edge.
- **Simulator start took 8 s.** cocotb rewrote the assertions of every imported module, including scipy and matplotlib through python-control. The benches turn the rewriting off, which brings a start to about 2 s.
- **Temperature hold.** A band chosen at one end of -40 to 125 C loses lock part-way across at every corner in bench ``model`` (from cold at 24 to 75 C, from hot at 49 to 3 C), with vctrl at a rail first. This is L1 of the review. The tracking path is the planned fix and is not built yet.
- **Preset not settled when the first window opens.** From a discharged filter, the 1 us wait leaves vctrl 28 to 111 mV short of the preset over the corners. The first decision is far from 4.0 GHz, so no choice changed, but a longer wait or a stronger preset would remove the hazard.
- **Logic bench hold check over 25 mV.** With the trim table moved to trim 9 at band 15, the plan's parameter set (1 ns hold delay) moved vctrl by 26.3 mV in the 100 ns stop in lock. The built PFD holds after 0.54 ns at tt, so the set now carries that delay. A trial with every loop figure taken from the tt characterisation (the larger C1 and the preset through 14.4 kOhm) picked code 16 in place of 15 in the 100 ns stop between windows, where code 15 sits at exactly 256 counts. The preset settles more slowly with the larger C1, and that trial set was not kept.
- **Model peak after the step at ss.** After the 0.5 ns step the transistor loop corrected more slowly and undershot less than the model (70 against 103 ps), so agree_peak read 47 % at ss. Two causes were found in the pump, read from the charge per comparison in the loop run (C1 and C2 times their voltages, one reference period apart). First, the charge per second of error is only 0.80 of the operating-point current at every corner: while up runs alone the source's current goes into the dump node, which the replica buffer cannot hold, so the dump rises by about 155 mV in 400 ps and the source's drain charge spills back into vctrl when dn turns on. Second, the charge at zero error falls by about 100 fC for each volt that vctrl rises at ss. Part of it is the replica buffer's offset, which runs from +72 mV at 0.4 V to -136 mV at 1.3 V at ss; the rest is not traced. That is a conductance of about 12 uS from vctrl, which damps the loop. The characterisation now measures the pulses' gain with the detector and pump into the fitted filter (errors of plus and minus 300 ps) and the zero-error charge 150 mV either side of the lock point, and the model takes both. agree_peak then reads 5.3 % at ss and 1.8 % at tt (bench loop on the schematic, before the tracking path). The pump itself is unchanged. In short pump decks at ss with vctrl held, a 6 pF dump capacitor took the pulses' gain from 0.89 to 0.94, and lvt mirror loads with longer channels in the buffer cut its offset at 1.3 V from -136 to -27 mV but the zero-error charge's slope only from about -93 to -73 fC/V.
- **Current match copied vctrl's slew into the sink.** After the 22 um slices and the charge table, agree_peak read 81.0 % at ss: the settling run corrected faster than the model in the first cycles after the step and undershot by 45.5 ps against 82.3 ps (clean-clone CI run of e02d7d6). Replaying that run's errors through the model's pump and filter left vctrl 45 to 79 mV above the run's, and short pump runs at ss with the fitted filter showed why: four 300 ps up pulses in a row put 89, 124, 160 and 190 fC into vctrl and four dn pulses 119, 158, 184 and 197 fC, while the same pulses into a held vctrl gave 108 fC each. The amplifier of the current match holds the copy's middle node at vctrl, and while vctrl slews the Miller capacitor across the copy's sink takes about 6 uA (15 % of the copy's current at 6 mV/ns) through that sink, which the main sink copies twelve times. The dump then fell 150 mV under vctrl. Three fixes were run at ss (hand runs of the pump and `signoff sim signoff/laitra.toml loop --corner ss` on branch pump_gate, schematic). A 175 kOhm low-pass on the sink's gate gave agree_peak 2.0 % but moved every balance offset by +2.5 ps (pump_balance 22.1 ps), and with 1 pF more on the gate the release tail left settled_before_step at -34 ps. A 175 kOhm and 1 pF low-pass on the amplifier's vctrl input gave 12.1 % and 8.2 % but loaded vctrl enough to move the filter fit's R1 from 14.42 to 13.55 kOhm, and the bandwidth to 2.35 MHz. Sensing the dump instead of vctrl closed a positive loop through the buffer and latched. The input now takes vctrl through 1.9 MOhm of res_xhigh_po and about 190 fF (about 370 ns), so the branch beside C2 is about 0.5 uS and the fit moves by under 1 %, and 1 pF on nrep lowers the balance offsets by about 3.5 ps. With about 200 ns the settling run at ss read agree_peak 14.2 % but agree_settle 30.6 %, with about 110 ns 26.0 % and 4.8 %, and with 370 ns 6.1 % and 4.9 %. With about 200 ns the same four pulses read 91, 89, 90 and 93 fC up and 115 to 127 fC dn (hand run). With 370 ns the settling runs read agree_peak and agree_settle 6.1 and 4.9 % at ss and 6.1 and 5.9 % at ff, the whole loop 11.3 and 0.0 % at tt, and every balance row was met, pump_balance_trim15 at 18.1 ps (commit b66d68f, schematic). Bench model then read sweep_bandwidth_low 2.397 MHz at ff against 2.42 before. In the clean-clone CI run of daf1d42 bench pump's lock run at ss (trim 15) had not ended after 20 minutes against about 5 minutes before, and a hand run of its first 100 ns took 87 CPU-s, so the run would have passed its time-out. Only ss was slow, which points at the high-impedance sense node with the pair's gate-drain capacitance to nrep, not traced. The low-pass is back in the pump, with its run time open (Bench pump's lock run slow with the sense low-pass, section Detector, pump, filter and bias). Deck ``cp_slew`` now reads the fourth of four 300 ps pulses within -5.5 and +5.3 % of the first at ss, -3.6 and +7.2 % at tt and -2.5 and +7.1 % at ff (`signoff sim signoff/laitra.toml slew` on branch pump, schematic).

- **First DAC reading taken as a step.** The logic bench's DAC monitor logged the starting code as a change, so a wait for a settled code returned at once and the step checks saw nothing. The first entry is skipped and the quiet time is measured from the call.
- **Register-mode case locked on the wrong band.** A tracking case in register mode left BAND at its reset value and locked on band 16 at 0.61 V rather than band 15. The case now writes BAND first.
- **Malformed-input test changed a shared table.** A plant test that garbled a tracking table's codes changed the list that later tests shared. Each table is now its own copy.
- **Hold lost from a cold lock at tt and ff.** Once the hold was judged on the band's measured curve and the pump's compliance at the sweep's temperature, the sweep from a cold lock at tt (band 20, trim 15) failed. The DAC reaches code 0 and vctrl carries the rest of the drift, so it falls below the pump's low compliance (0.308 V) at 111.6 C, reaches 50 mV at 123 C, and the logic drops lock at 124.8 C. The tracking reach at tt is 98 MHz short of the 269 MHz drift (bench model at tt, schematic). At ff the same sweep leaves the compliance (0.364 V) at 115.2 C with the DAC at code 0, and the reach is 92 MHz short. At ss the hold is met, with vctrl between 0.522 and 1.186 V. Earlier runs held only because the model extrapolated the curve below 0.3 V and pumped full current there. The model is right, and the fix lies in the tracking reach or a lower drift.
- **Loop bandwidth moves with temperature at a fixed trim.** The trim is chosen once at lock, but the pump's current at a given trim rises by about 53 % from -40 to 125 C (630 to 965 uA at trim 15 at tt). A lock at 125 C cooled to -40 C falls to 1.91 MHz at tt, 1.92 MHz at ss and 1.99 MHz at ff, and a cold lock heated to 125 C reaches 4.27 MHz with 47.0 deg of sampled margin at ss (bench model at tt, ss and ff, schematic). A pump reference that stays flat over temperature was tried and dropped (section Bias over temperature), and the trim now follows the tracking DAC (section Trim following the DAC).
- **Characterisation over its CPU budget.** With the band curves from rail to rail and the pump, its compliance and the zero-error charge at -40 and 125 C, the characterisation took 1557 CPU-s at tt, 1428 at ss and 1568 at ff against the bench's 10 CPU-minutes, on a machine running about ten simulations on 8 cores. The largest runs are the detector (412 s at tt), the divider start-up (331 s), the tracking table (234 s) and the lock band's neighbours (218 s). Not yet shortened.
- **Detector sweep stopped at a 20 ps step.** With a 20 ps largest step the PFD sweep stopped at 129 ns with a time step too small at the pump's presetb node (hand run at tt, schematic). The sweep runs at 10 ps, where the overlap, the late window and the hold delay stay within 3 ps of the 5 ps run. The zero-error charges moved by up to 1.6 % and their slope by 6 % at 10 ps, and by 0.5 % and 1.7 % at 7 ps, so they keep their 5 ps reruns.
- **Start-up run stopped at its last point.** A start-up run of the core that ended at 111 ns, on its 10 ps step's grid, stopped with a time step too small at exactly that time. It now ends 2.5 ps later.
- **Restart releases covered three quarters of the CML period.** The eight releases were 16.0625 ns apart, a quarter tank cycle past 64 cycles at 4 GHz. The core started from enable still drifted from 3995 to 3999 MHz over them at tt, so each stepped by about 0.22 of a cycle and they covered 76 % of the period, which leaves the halfway latency up to 60 ps from the mean over all phases. The releases now run on sources fitted to the settled tank, and each steps by exactly a quarter cycle at the fitted frequency. The divider delay reads 554.8 ps against 555.3 ps before (tt, schematic).
- **Pump has two operating points at tt.** In the pump deck with trim 8 and up held on, an `op` at vctrl 1.025 V falls back to gmin stepping and gives 673.7 uA, while a `dc` sweep of vctrl from 0 V that converges without gmin stepping gives 650.2 uA there, 3.5 % less (hand runs at tt, schematic). Which one a run reaches depends on the solver's path. After one `option` command in the control block the sweep failed to converge at 41 of its 73 points, fell back to gmin stepping at each and stayed on the first, and after two it converged at every point on the second. The characterisation's operating points and compliance sweeps are on the first, and most of the compliance sweeps' CPU time is that gmin stepping. Not traced.
- **Characterisation still over its budget after the first cuts.** The detector's sweep at 10 ps, stopped after the hold test, the shorter pump-gain run and the divider's releases on fitted sources took the characterisation at tt from 1566 to 1314 CPU-s for bench model and from 911 to 648 CPU-s for bench loop's corner-only set (`signoff sim signoff/laitra.toml model --corner tt` and hand runs of the same function on its netlists, schematic, with other simulations on the machine). The detector went from 471 to 263 s, the pump-gain run from 116 to 68 s and the divider from 218 to 161 s in bench model. The rest is bound by the oscillator runs (about 500 s at the 10 ps step and the holds that the frequency readings need), the pump's compliance sweeps (about 320 s, mostly the gmin stepping above) and the detector's 5 ps charge reruns. Open.
- **Charge reruns on a step set by the truncation error.** To shorten the detector's 5 ps charge reruns, we tried a largest step of 10 or 20 ps with trtol at 0.5 or 1, so that the quiet part of each period would run on long steps. Against reruns at a 1 ps step, the fixed 5 ps step reads the zero-error charge within 0.1 fC at trims 0, 8 and 15, at 0.4 and 1.4 V and at -40 and 125 C. With trtol at 0.5 and 20 ps the charge was off by up to 0.42 fC, and with a 10 ps largest step by up to 0.66 fC, in a third to a half of the CPU time (hand runs of single reruns of bench model's detector deck at tt, schematic). The charge is the small difference of the up and dn pulses' charges, and its error did not fall steadily with the tolerance. The reruns keep the fixed 5 ps step.
- **Pump-gain run stopped at its last point.** Stopped at the end of the early comparison's charge window plus 0.2 ns (46.7 ns) in place of a period after that comparison, the pump-gain run ended with a time step too small at exactly that time at tt and ss, as the start-up run once did. The saving was about 1 CPU-s, so the run keeps its old stop, and so does the detector's sweep.
- **Zero-error charge extrapolated to the ends of the control range.** The model and the plant took the detector and pump's charge at zero error as a straight line through the lock point, with the slope read 150 mV either side of it. The charge is not straight. At ff and the main trim it reads -7.4 and +7.3 fC either side of the lock point (0.895 V), a slope of 48.9 fC/V, but -2.7 fC at 0.4 V and +3.6 fC at 1.49 V. The line put 29 fC more into each comparison at 1.49 V than at the lock point, where the measurement gives 0.9 fC more, so the model settled 57.5 ps late there, outside the lock definition, and relock_range_ends read 10 us at ff in the clean-clone CI run of 0f1fdaf. In the same run deck cp_balance read 6.6 ps at 1.49 V at trim 15, the trim the logic picks at ff. The characterisation now also measures the main trim's charge at 0.4 V and vdd - 0.4 V, where the range-end runs lock, in the detector run's short reruns. The model and the plant take the five levels as a table, straight between them and held at the end values beyond. Each trim's and temperature's charge at the lock point is moved by the table's change from the lock point, and the sampled margin uses the table's slope at its operating point, which at the lock point is the old slope. Bench model (`signoff sim signoff/laitra.toml model` at ff, tt and ss, schematic) then reads relock_range_ends as 0.69 us at ff, 0.67 us at tt and 0.82 us at ss (0.69 and 0.70 us before at tt and ss).
- **Zero-error charge shape taken from one trim.** With the table above, bench model's static offset at 0.4 V and vdd - 0.4 V reads +1.2 and +11.5 ps at ff (trim 15) and -4.9 and -2.2 ps at tt (trim 9), near cp_balance's -2.4 and +6.6 ps and -3.3 and +0.8 ps at those trims. At ss the logic picks trim 3, and the model reads -6.1 and -25.0 ps against cp_balance's +0.7 and -2.7 ps. The main trim's change from the lock point to 1.31 V is -16.3 fC at ss, while hand runs of the detector run on the same netlists read -5.7 fC at trim 0 and -23.6 fC at trim 15, so the change grows with the trim and the main trim's shape overstates it at trim 3. These hand runs had no `ngbehavior=hsa`, and their trim 8 charge at the lock point reads 10.6 fC against 11.0 fC under signoff. Tables at trims 0 and 15 as well, interpolated by trim like the charge at the lock point, would bring trim 3 to about -9.7 fC at 1.31 V, for eight more reruns of the detector run. Open.

Temperature tracking
--------------------

- **Six bits cannot give both the reach and the step.** The loop locks with the DAC at its reset code and must carry the whole drift from -40 to 125 C towards either end, 200 to 245 MHz at the lock point over the corners (bench model), so the tracking varactors span about 410 MHz over the 63 steps. The largest step is then 6.0 to 6.4 MHz against the 5 MHz aim, and at ff the reach towards code 63 is still 113 MHz short of the drift; the window's own range of vctrl carries the rest, and temp_hold holds at every corner with the DAC at its ends. A seventh bit, or a band step with compensation once the DAC sits at an end, would close both; the drift lowered at its cause would reduce them.
- **Slow switches near mid-rail in the DAC.** With standard nfet and pfet gates of 1 um the 31 to 32 step took 44 ns to settle at tt, because near mid-rail both devices sit near threshold and six levels in series dominate. Low-threshold nfets brought it to 28 ns at tt and 38 ns at ss. Wider upper levels settled more slowly, because their junctions share more charge with vtrack.
- **Fine shorting switches kicked the DAC's string.** A single switch shorting each fine bit's units gave good steps, but at the 31 to 32 step the channel charge of the pfets turning off pushed the whole string up by about 10 LSB, which settled in 57 ns at tt and 68 ns at ss. A series switch and a bypass switch on each bit, driven from opposite code lines, cancel each other's charge and keep their resistance out of the step, so narrow devices suffice (29 ns at tt, 37 ns at ss).
- **Standard pfets slow near mid-rail in the DAC.** A standard pfet passing 0.506 vdd measured about 62 kOhm um at tt and 100 kOhm um at ff, which slowed the upper half of the coarse tree. pfet_01v8_lvt at 0.35 um gives 11 to 21 kOhm um over the corners.
- **Window comparator's latch loaded unequally.** A nand2 set-reset latch straight on the high comparator's latch nodes gave 35 mV of hysteresis and a wrong decision 10 mV above the tap. An inverter on each latch node ahead of the set-reset latch brought the hysteresis to 2.9 mV, most of it the input filter lagging the ramp.
- **Slow pmos latch.** The low comparator at its first sizing took 1.2 ns at 10 mV of overdrive at tt, because the cross-coupled pfets' sources sit near 1 V with their wells on vdd. Wider devices gave 0.6 ns.
- **Spur read from the solver's tolerance.** At ss the pump bench's ripple fundamental read 0.15, 0.42 and 0.27 mV with 250, 20 and 5 ps step limits, because the remainder of the up and dn charges lies below the default reltol of the pulse charge. With reltol 1e-4 and trtol 1 the limits of 250 and 60 ps agree within 1 %, and trtol 1 also removed a 55 mV ripple that trap's ringing made.
- **vtrack dips when the core starts.** When the oscillator starts, the tanks' common mode falls from 1.8 to about 1.04 V, and the tracking slices' MIM capacitors draw about 2.3 pC from vtrack. In bench loop at tt (CI run of 9af6df8) it dips to 0.10 V at 126 ns and recovers through the DAC's output resistance, to 0.76 V at 400 ns, 0.89 V at 700 ns and 0.907 V at 1 us, so the loop acquires while the frequency is still moving. A string of a quarter of the resistance (units of w=2.82, l=2) brought it to 0.87 V at 400 ns in a hand run of the loop deck at tt with `xmu=0.45`, against 0.73 V with the present string in the same deck (xmu=0.49). The tree's switches then dominate, so a faster drive needs them widened too. A lower-impedance drive of vtrack, or a DAC held at low impedance while the core starts, would shorten it.
- **Window deck over its CPU time.** Deck ``vwin`` took 234 to 261 s a corner in the CI run of 680772b. Most of it is the two 4.2 us ramps on the 50 ps step. A 250 ps largest step moved the low comparator's deciding edge on the rising ramp by four clock cycles and its hysteresis from 2.5 to 0.06 mV (hand run at tt, schematic), and the ramp's span and rate fix its length. The held-level runs cannot end sooner either. At the low trip point the supply current over five periods wanders between 27.8 and 29.8 uA through the 400 ns, and at the high trip point the kickback still falls from 0.443 to 0.438 fC after 100 ns. Each ramp run now stops at the first point after the output returns on the falling ramp, since nothing later is read. The deck then took 107.7, 85.9 and 93.9 CPU-s at tt, ss and ff against 133.4, 108.6 and 106.2 s before, with the same figures (`signoff sim signoff/laitra.toml vwin` on branch decks, schematic, with other simulations on the machine). It stays over the budget. Open.
- **Tracking reach short of the drift with 18 um slices.** The reach from code 64 towards the weaker end fell 2.6, 6.8 and 17.2 MHz short of the lock band's drift at tt, ss and ff (bench model, CI run of 0f1fdaf, schematic). At ff the weak side is code 127 at 125 C, where the slices are nearly all in inversion. Widening the slices adds less than their width to the margin, because their own capacitance also grows with temperature: at 22 um the drift at ff rose from 173.3 to 185.3 MHz while the reach went from 156.1 to 190.8 MHz, and 24 um gave 16.7 MHz of margin with a largest step of 4.18 MHz (a copy of the branch). The slices are now 22 um (nf=4) with 264 fF coupling capacitors, and track_reach reads +19.2, +15.0 and +5.5 MHz with largest steps of 3.89, 4.10 and 3.85 MHz at tt, ss and ff (`signoff sim signoff/laitra.toml model --corner CORNER` on branch track_wide, schematic).
- **Wider tracking slices moved the lock band out of its trim group.** The added capacitance moves the lock band down by three or four codes (12 to 9 at tt, 9 to 6 at ss, 17 to 13 at ff). With the table 2, 2, 3, 9, 15, 15, 15, 15 by band[4:2], ff then locked at trim 9 and its bandwidth fell to 2.02 MHz. The table is now 2, 3, 9, 15, 15, 15, 15, 15, which keeps every corner at its former trim. Bench model reads 2.78, 2.40 and 2.65 MHz with 59.7, 57.9 and 61.5 degrees at tt, ss and ff (same runs). At ss the bandwidth is only 3 kHz above its row, because the lock point fell from 0.848 to 0.736 V and the pump gives 323 uA there against 355 uA before.
- **Relock at the ends of the control range lost at ss.** With the zero-error charge taken as a line through the lock point, the new ss lock point (0.736 V) gave a slope of +37.6 fC/V against -6.4 fC/V at 0.848 V before, so the model's static offset at vdd - 0.4 V grew from 7.9 to 75.3 ps and relock_range_ends read 10 us (0.70 us before). Deck balance reads -7.7 ps at that level at trim 3 (CI run of 0f1fdaf), so the line made the miss, not the pump. With the charge measured at the range ends (the zero-error charge table above), the offsets read -7.4 and -27.3 ps and the row 0.90 us at ss, and 1.1 and 11.1 ps with 0.69 us at ff (bench model on branch track_wide rebased on that table, schematic).
- **DAC noise above its scaled row at ss.** The row on vtrack's noise was set through a tracking gain of about 270 MHz/V. The 22 um slices raise the gain at mid-span by up to 21 % (x1.212 at ff and 27 C, the bench model runs above against the CI run), so the row is now 66 nV/rtHz. Deck tdac_start reads 51.5, 68.0 and 39.8 nV/rtHz at tt, ss and ff (67.8 at ss with 18 um slices), since the driver's own noise sets it and the load barely moves it at 1 MHz. The row missed at ss by 2 nV/rtHz until the driver's folding sinks were changed (Tracking DAC driver below).

Logic flow
----------

- **Count crossing timed as synchronous.** The exception on the band counter's count named its registers as ``counter.count[*]``, which matches nothing in OpenSTA because the bit index is followed by Yosys's cell suffix, so only ``void_flag`` was covered. The flow then timed the count against the logic clock at the feedback clock's nearest edge and ended at -2.79 ns of setup and -1.34 ns of hold. The pattern is now ``counter.count[*``, and every pattern in the SDC goes through a check that stops the flow when it matches nothing.
- **Pin beside a grid via.** With the stock 1 um between die and core, the met3 pin of ``win_low`` sat next to a VDD via at the core's right edge, and the router kept that spacing fault through 27 iterations (345 s of routing) before clearing it. A 10 um ring (die 185 um, core 165 um) keeps the pins off the grid, and routing took 92 s with no fault after iteration 4.
- **Controls late through the divided clock.** The trim outputs met their 2 ns budget before the next reference edge by only 0.10 ns at the slow corner. The logic clock arrived 2.8 ns after the reference, 1.03 ns of it in the toggle flip-flop, a dfrtp_1 that the resizer leaves alone because it drives a clock. A floorplan step replaces it with dfrtp_4, and the worst setup slack rose to 0.27 ns.
- **Flow stopped before synthesis under make test.** `make test` runs the suite and the sign-off side by side with `-j2`, and the make of the stock flow, started from bench flow, joined that job server. Its floorplan rules then asked for 2_1_floorplan.sdc before synthesis had written anything, and the flow stopped within a second, so the flow rows went unmeasured in the clean-clone CI run of ceac480. Bench flow now drops the outer make's variables (MAKEFLAGS, MFLAGS, MAKELEVEL, MAKEOVERRIDES) and the flow runs serially with its tools on NUM_CORES threads. Under MAKEFLAGS=-j2 it then read 0 violations, 0.30 ns of setup and 0.10 ns of hold slack and 2.68 mW (`signoff sim signoff/laitra.toml flow`, 5944e84).

Tracking DAC driver
-------------------

- **Driver nodes shared the string's names.** The folding nodes were first called f1 and f2, which are the string's fine nodes, so the string fed the amplifier directly and vtrack sat at 0 V in deck ``tdac``. The driver's nodes now have names of their own (fold1, fold2, gate, drive, tail, zero, bias, cascode).
- **Standard pfet diode starved the bias.** pfet_01v8 at w=1 l=2 needs about 1.2 V of gate drive at 2 uA, so the reference branch carried 0.3 to 0.5 uA. The diode and the folding devices are pfet_01v8_lvt.
- **Low-threshold output device left the cascode in triode.** With an lvt output device the drive node sat at 1.46 V, 80 mV below the folding node, and the loop gain fell to 36 dB at ss with 22 mV of offset. A standard-threshold output device puts the drive node near 0.8 V.
- **Small zero resistor slowed the recovery.** With 4.6 kOhm in series with the Miller capacitor the margin was 57 to 64 degrees and vtrack took 155 ns to return within one LSB at ss. With 28 kOhm it overshot by about one LSB after the start and settled over about 60 ns at ss, so the recovery read 28 or 62 ns depending on whether the overshoot stayed inside the band. 46 kOhm puts the zero below the crossover, with 78 to 97 degrees of margin and a crossover of 10 to 43 MHz over the corners, and the recovery reads 14 to 23 ns.
- **Pair in triode at code 63 when fast and hot.** At ff, 125 C and 1.71 V the native pair's source rose to 1.26 V against 1.31 V on the folding nodes, so the loop gain fell to 50 dB, the noise at vtrack reached 151 nV/rtHz and the recovery 82 ns. A cascode-bias diode of twice the width lifts the folding nodes by about 0.1 V, and the noise there is now 67 nV/rtHz.
- **Load of deck tdac was not the core's.** The deck fed sixteen feeds into 12.5 fF each, while the core has twelve slices behind 216 fF coupling capacitors, about 2.9 pF in all. The deck now carries the core's slices, which moved the 31 to 32 settling at tt from 37 to 46 ns with the first driver. The final driver settles in 38 ns.
- **Start of the core is faster than first modelled.** In a start from rest at tt the tanks' common mode first rises by about 70 mV and then falls by 0.94 V within about 5 ns, so deck ``tdac_start`` drops the slices' tank side by 0.8 V in 5 ns. The core's start still dips vtrack by 594 mV against 289 mV in the deck, because the tanks also swing, but the recovery is close: 27 ns from the fall in the core and 18 ns in the deck at tt.
- **Settling read against a moving reference.** Deck ``tdac`` judged the 31 to 32 and 32 to 31 steps against vtrack at the end of the code's 250 ns slot. A stub DAC with a 1 us time constant, still moving at the slot's end, then gave a figure of 119 ns, and a DAC near the row's limit would read about 20 % short (estimate). Each step now starts from rest and is judged against the operating point at the new code, which the run's end must reach within a quarter LSB. The real DAC's worse-of-two figures moved by less than 0.1 ns at every corner.
- **Folding sinks set the driver's noise.** With the wider tracking slices, deck ``tdac_start`` read 68.0 nV/rtHz at ss (code 64) against the 66 nV/rtHz row. A `.noise` run with each device's share at that code (hand run of the deck's netlist, schematic) put 37.2 nV/rtHz on the string's tap resistance and 15.8 on the switches, and in the driver 27.8 and 29.1 on the two folding sinks (2 uA each at w=2 l=2), 22.2 on each native input device and 11.4 to 11.9 on the folding devices. The sinks are now w=2 l=4 at 1.2 uA and the tail w=12 at 14.1 uA (tt), so the sinks make less noise and the pair's gm divides it further. With the cascodes kept at w=4 this lowered the folding nodes at ff, 125 C and 1.71 V, where the pair's drain-source voltage at code 127 fell from 115 to 100 mV (hand op run, no row covers it), so the cascodes are now w=3 and it reads 110 mV. The row then reads 44.3, 58.5 and 34.3 nV/rtHz at tt, ss and ff, the supply current 41.6, 36.2 and 51.1 uA (38.5, 33.6 and 47.2 before), the settling at ss 94.0 ns (93.6) and the recovery at ss 88.5 ns (92.9) (`signoff sim signoff/laitra.toml tdac_start` and ``tdac`` at each corner on branch tdac_quiet, schematic). At ff, 125 C and 1.71 V the noise at code 127 reads 66.8 nV/rtHz against 67.5 before, but the loop gain there fell from 58.2 to 55.7 dB and the crossover from 11.3 to 7.4 MHz (hand runs).

I/Q bench
---------

- **Bench iq far over its CPU budget.** The first bench started the loaded deck from rest with the bias off, ran it until the bias had settled (up to 200 ns with 768 flip-flop transistors), and took its points from tightened truncation control. In a `signoff sim` run at tt with eight samples in parallel on a fully loaded machine, the band search alone took 529 to 550 CPU-s a sample. The largest step now sets 41 points a cycle, and the loaded run starts from the band run's mean tank state and a kick, so it settles within 10 ns and is read over two windows of 8 cycles. The mismatch samples leave out the run in the unwanted rotation, which no sampled row reads. With both tanks kicked, the nominal runs took 139, 223 and 140 CPU-s at tt, ss and ff (`signoff sim signoff/laitra.toml iq --corner CORNER --samples 0 -j 1` on branch iq, schematic), of which the unwanted rotation took 78 s at ss, and the 20 samples at tt took 88 to 251 s each, 2877 s in all, on a machine shared with five other simulations.
- **A kick in the wanted rotation hid the reversed coupling.** With both tanks kicked a quarter period apart, the core with Q+ and Q- exchanged at its coupling gates stayed with Q lagging I at 3.85 GHz for the whole 30 ns at tt, its error still falling through 2.6 degrees at 28 ns, so the planted fault would have passed. The loaded run now kicks tank I alone and the coupling picks the rotation. The faulty core then runs with Q leading I (an error near 180 degrees) from 3 ns on, while the intact core settles with Q lagging as before (tt, 174 CPU-s, schematic).
- **The coupling fault was not caught at ff.** With Q+ and Q- exchanged at the coupling gates, the core runs in the other rotation, about 90 MHz above the intact core's code, so the band search, which measured one more code a round, ended after four rounds at ff without a nearest code and bench iq stopped there. The fault's run gave no figure at ff, and signoff counts that as not caught. The search now measures, in its next round, every code out to where the measured codes' slope in 1/f^2 places 4.0 GHz. The faulty core at ff then takes code 18 after two rounds and reads 179.97 degrees (`signoff sim signoff/laitra.toml iq --corner ff --samples 0` on a patched copy, schematic, 240 CPU-s).
- **Band search read a code still settling at ss and ff.** With the 22 um tracking slices, bench iq's band run at ss measured codes 7, 6, 5 and 8 in that order, 8 ns each, and read code 8 at 4.015 GHz against 3.991 GHz for code 7, so the run stopped because the frequency did not fall at every code (clean-clone CI run of 5aca582, and ff alike). A step that toggles band3 kicks the frequency up by 80 to 100 MHz, and it decays over about 10 ns with a tail (hand run of the same deck at ss: 4.080 GHz 0 to 4 ns after the step from 5 to 8, 3.983 GHz 12 to 16 ns after, 3.968 GHz 36 to 40 ns after). The codes now run from the highest down, one code a step where they are contiguous, with 12 ns holds, and `signoff sim signoff/laitra.toml iq --samples 0` reads band 7 at 3.993 GHz at ss and band 14 at 4.015 GHz at ff (51 and 58 CPU-s, schematic).

Seven-bit tracking DAC
----------------------

- **Half steps halve the tracking slew.** The tracker still takes one step after 2 us outside the window, so with half the frequency a code it follows at most half as fast. With the hand-made tt path of 2.4 MHz a code (tests/cases/tt_track.py), the model's sweep from -40 to 125 C in 100 us lost lock from cold in the model-runs test: vctrl ran to the rail and a new search followed. The same path held lock in a hand run with a 200 us sweep, and six bits at 4.8 MHz a code held it at 100 us. This is open. A tracker hold of about 1 us would restore the six-bit slew, but it would step the DAC inside the 1.5 us stops of the relock runs at the ends of the control range, and a sweep matched to the tracker's slew would change bench model.
- **Test window on the edge of a step.** In logic case track_step_down, 33 steps of 2 MHz lift vctrl by exactly 0.6 V to the 1.5 V edge of the moved window, so low toggled there and the last step came 676 cycles after the one before, not 250. The case's upper window now starts at 1.51 V, which 34 steps cross with 8 mV to spare.
- **Ramp case read the code before tracking caught up.** In logic case ramp_tracked the code read 20 at 125 C against the 17 that brings vctrl back into the window, because 2 MHz every 2 us trails the ramp's 1.19 MHz/us. Lock held through the ramp, and the code is now read once it stops moving.

Bias over temperature
---------------------

- **A flat pump reference missed pump_current at ss and ff.** The beta multiplier's current goes as 1/(mu R^2) and rose by 50 % from -40 to 125 C at tt, and the pump's current with it, so the loop's bandwidth in the temperature sweeps of bench model left 2.4 to 3.6 MHz. We tried a low-threshold xmn2 of sixteen units over an n-diffusion resistor (res_generic_nd, w=2, l=83), which sets the current mostly by the threshold difference over the resistor. The current then stays within 3.5 % of its 27 C value from -40 to 125 C at tt, ss and ff, and reads 51.2 uA at tt against 51.1 uA (hand operating points of the cell, schematic). The specification's corners pair heat with high R and cold with low R, and the old coefficient cancelled the resistor's spread there. With a flat current the spread shows. pump_current read 591.4 uA at ss and 767.5 uA at ff against 607 to 741 uA, while bias_current held at 44.4 and 58.5 uA (`signoff sim signoff/laitra.toml cp` and `bias`, schematic). The n-diffusion resistor has the least spread of the kit's resistors (10 %), so a flat reference on any of them would miss pump_current as well. The attempt is commit 9ab3975, and the cell is back on the high_po beta multiplier.
- **What the flat reference gained.** The oscillator's tail current (itail) comes from the same cell and was flat as well. In the same bench model runs the lock band drifted by 137.8 MHz from -40 to 125 C at tt against 173.8 MHz in the CI run, and track_reach read 27.8, 17.6 and 21.6 MHz at tt, ss and ff against -2.6, -6.8 and -17.2 MHz. relock_range_ends read 0.67 us at ff against 10 us. At the four crossings the bias current ran from 45.5 to 57.0 uA against 34.2 to 83.1 uA, and pump_current from 579 to 755 uA against 440 to 1081 uA (`scripts/crossings.py --parallel 1 --bench bias --bench cp`, schematic). A flat tail current with the pump left on the old reference was not tried.
- **A flat pump did not hold the sweep bandwidth from a hot lock.** The trim is picked by band group. At tt a lock at 125 C picks band 10 (trim 3) and a lock at -40 C picks band 15 (trim 9), so a hot lock had enough bandwidth only while the pump's current rose with heat. With the flat reference, bench model read sweep_bandwidth_low 2.01, 2.14 and 1.88 MHz at tt, ss and ff against 1.71, 1.68 and 1.48 MHz in the CI run of 0f1fdaf, and sweep_bandwidth_high 3.21, 3.24 and 3.99 MHz against 3.55, 4.23 and 4.16 MHz, so only the high row at tt and ss closed (`signoff sim signoff/laitra.toml model` on commit 7642220, schematic, about 13 CPU-minutes a corner). Before the runs we had scaled the pump tables of the CI run's corner files to a current flat at its 27 C value and evaluated the model's margins at the ends of that run's sweep traces, which gave 2.09, 2.04 and 1.80 MHz from a hot lock (an estimate with no cocotb run). A bias cell alone cannot close both rows, because the trim table reads process from the band code and cannot tell a hot lock from a slow corner.
- **The bias deck's compliance sweep found a false point with the diffusion resistor.** Run after the deck's transient, the dc sweep of the second copy settled at 565 uA (tt), with 547 uA in the resistor's junction diode at 0.1 V of reverse bias. The same diode alone carries picoamperes there, and an operating point taken before any transient gives 51.2 uA. compliance_pct read 12.8 % at tt and 29.3 % at ss against 1.7 % and 2.5 % with the high_po resistor. No row reads it, and the figure is not used.

Trim following the DAC
----------------------

- **Sweep bandwidth at a fixed trim.** A hot lock cooled to -40 C fell to 1.63, 1.55 and 1.53 MHz at tt, ss and ff, and a cold lock heated to 125 C rose to 4.27, 3.87 and 4.24 MHz (bench model in the clean-clone CI run of 5aca582, schematic), because the pump's current at a fixed trim rises by about 53 % over the range. The trim now moves one step every four DAC codes from the code at lock, and the same bench reads 2.58 to 2.89, 2.40 to 2.62 and 2.42 to 2.74 MHz (`signoff sim signoff/laitra.toml model` at 07d8c7b, 12.3, 11.2 and 11.3 CPU-minutes).
- **Icarus refused the trim's part selects.** The first follow computed the trim in an ``always_comb`` block, and `make rtl` printed Icarus's "sorry: constant selects in always_* processes are not fully supported" for ``raised[3:0]`` and ``steps[3:0]``, which the RTL test refuses. The sums are now continuous assignments.
- **Trim checks read the change record as samples.** The logic bench keeps one entry a trim change, and the first follow cases looked the trim up only at the times of DAC steps, so most steps read no trim. The cases now take the last change at or before each step. trim_clamp_high then found the reset trim of 15 (band 16 before the search) as the first code at 15, and it now looks only after LOCKED.
- **The follow's sums sat on the path to the pump.** The trim was combinational from the band and the table, and bench flow had found the trim outputs only 0.10 ns inside their 2 ns budget before the next reference edge (section Logic flow). A subtraction, a shift, an addition and a clamp after the table's multiplexer would have added to that path. The trim now comes from a register one logic cycle behind `band` and `dac`. Through a search the pump is held in preset, and at the release clear and restart hold the detector for that cycle, so the lag reaches no comparison.
- **A centred loop, first attempt.** With R1 at 12 kOhm ff needs trim 15, the top of the pump's range, and ss sits 3 kHz inside 2.4 MHz. A filter of R1 15.6 kOhm, C1 50 pF and an own C2 of 0.3 pF with the trim interpolated between groups by band[1:0] was tried on the schematic, the core without its ideal wire loads (bench model at tt, ss and ff in signoff sim runs). The table that scripts/trim_table.py chose from those runs (2, 2, 1, 8, 15, 15, 15, 15) left sweep_bandwidth_low at 2.21 MHz at tt against 2.4, the locks from -40 to 125 C at 2.37 to 2.83 MHz at tt against the 2.6 MHz aim, and 9.6 % of current to spare at ss against 15 %. The loop is about 15 % too strong for that core, and the chooser puts R1 near 13 kOhm, which no transistor run has tried. The halved C2 was not run through deck pfd_hold, bench pump or bench loop. The filter and table stay as they were, since the table must be set from the extracted core, which does not reach 4.0 GHz yet (section Layout). Bench model now prints the locks over temperature, the trim's spare each way and the bandwidth and tracking margins.

Layout
------

- **Common-source nodes split in LVS.** Netgen reported the schematic's si and sq as unmatched nets. Each half of a tank carried its common-source node on its own track, and nothing joined the two halves, so the halves' floor and tail devices were not in parallel. A metal2 bar across the tank, between the coupling pair and the NMOS pair, now joins the two tracks, and LVS matches (`signoff run signoff/qvco_core.toml --only drc,lvs,pex`).
- **Extracted core runs 0.75 GHz low.** With the drawn core in place of the schematic, the band table at tt spans 3.118 to 3.580 GHz and code 0 runs at 3.546 GHz at mid-rail, so no band reaches 4.0 GHz. The schematic spans 3.515 to 4.328 GHz at tt (clean-clone CI run of e02d7d6). The extracted figures come from the band-table run of `signoff sim signoff/laitra.toml osc --corner tt` (3050 CPU-s on a machine shared with other simulations), read with the bench's own functions from its waveform files. The extraction gives each tank node about 325 fF of wiring (`signoff run signoff/qvco_core.toml --only drc,lvs,pex`) against the 15 fF that the schematic's wire loads assumed, and the coil's 3 nH then needs about 420 fF less on each node to bring code 0 back to its schematic frequency. Each half tank is 317 um tall, and its node track runs that height in metal4 with a 1 um metal4 strap from every MIM's top plate across the track column. Of ip's 325 fF, 76 fF is to vss, 25 fF to in, 23 fF to vdd and about 100 fF to the varactor slices' inner nodes. This is not fixed yet. The tank must be drawn far more compactly, with the capacitors beside the pairs and short node straps.
- **Bench osc over its time-out on the extracted core.** `signoff sim signoff/laitra.toml osc --corner tt` on the drawn core stopped at the bench's 60 minutes, during its envelope runs. The band table took 3050 CPU-s and the start-up and gain run 523 CPU-s (ngspice's own counts, on a machine shared with other simulations), against about 290 s for the whole bench on the schematic. The extracted netlist adds about 1300 coupling capacitors to the core. The start-up run, read with the bench's own functions, gives at code 0 a start-up of 52.2 ns, 1.31 V of differential amplitude, Q lagging I by 89.3 degrees, 7.19 mA and Kvco of -90.6, -79.1 and -62.8 MHz/V at 0.4 V, mid-rail and vdd - 0.4 V. Not fixed yet. A compact tank will have fewer wiring capacitors, and the bench's time-out must be set from its run on the extracted core. Until the tank is redrawn, the layout key stays out of laitra.toml, so the loop's benches run on the schematic with the estimated wires from the core's ports to the coils (circuits/qvco.sp), and the drawn core is signed off alone in qvco_core.toml.
- **Range far below 4.0 GHz on the extracted core.** Bench edges at ff, 125 C and 1.89 V reads 3.493 GHz at code 0 and vctrl 0.4 V and 3.103 GHz at code 31 and vdd - 0.4 V (`signoff sim signoff/qvco_core.toml edges --corner ff --at temp=125` at ff58b66, extracted layout), where the same deck on the schematic reads 4.218 and 3.512 GHz (hand run at ff, 125 C and 1.89 V on circuits/qvco_core.sp, which no longer holds its wire loads). No band reaches 4.0 GHz at any corner or crossing that was run (Crossings, section Range of the extracted core). Magic extracts 5.48 pF of wiring in the core. Each tank node carries 325 fF of it (76 fF to vss, 25 fF to the other node of its tank, 23 fF to vdd, 10 fF to each node of the other tank, 11.5 fF to its common-source node and 13 fF to each tracking MIM's bottom plate), and the bottom plates of the bank, varactor and tracking MIMs carry 14 to 42 fF each. Hand runs of the edges deck at ff, 125 C and 1.89 V on the extracted netlist with wire capacitors taken out read 4.165 GHz at code 0 with none of them, 3.811 GHz with only those off the tank nodes and 3.770 GHz with only those on the tank nodes. Each half adds about 20 % to the tank's capacitance at the top of the range, about 400 fF a node in all against about 970 fF without wiring. Code 0 needs 31 % less capacitance to reach 4.20 GHz, more than the fixed parts of the banks, the couplings or the device sizes can give up. The fix is open and lies with the layout: the tank nets on the top metals and short, the MIM bottom plates away from the substrate and from the tank wires, then a retrim of the fixed tank capacitance on the new extraction.
- **Quadrature error at code 0 on the extracted core.** Bench core reads 0.777 deg at tt, 1.832 deg at ss and 0.351 deg at ff, all at code 0 near 3.5 GHz (`signoff sim signoff/qvco_core.toml core --corner tt`, and ss, ff, at af1e3d9, extracted layout). The schematic started from rest at code 0 reads 0.23 deg at ss (hand run of bench core's start deck, 4.214 GHz). The extracted wiring is mirror-symmetric between the tanks within 0.1 fF on every node compared (tank nodes, common-source nodes, coupling gates, inverter inputs and tail gates), and the capacitances that the symmetry between the tanks pairs up (ip to qp against in to qp, in to qn against ip to qn) differ by 0.1 fF at most. At ss the extracted netlist without its wire capacitors reads 0.20 deg at code 0 (4.162 GHz), and the schematic reads 0.16 deg at code 31 (3.452 GHz), so neither the extracted devices nor the lower frequency and the loads' response to it account for the error (hand runs of bench core's start deck). It comes with the wiring, and its cause within the wiring is not traced. The fix is open.
- **Bench core over its CPU budget on the extracted core.** Bench core took 575, 442 and 562 CPU-s at tt, ss and ff in the runs above, against 3 CPU-minutes, and 67 CPU-s at tt on the schematic. The extraction splits each device into its fingers (794 instances in place of 224), and the edges deck took 75 CPU-s on the extracted netlist without its wire capacitors against 8 CPU-s on the schematic (hand runs at ff and 125 C), so the device count, not the wiring, sets the cost. The start from rest takes up to 67 ns at ss on the schematic and the two windows of 96 cycles take about 55 ns at 3.5 GHz, so the run cannot be much shorter. A netlist with each device's fingers merged back into one instance, given to signoff as the cell's `extracted` netlist, is the candidate fix. The bench's time-out is 30 minutes, three times the 10-minute wall time at tt.
