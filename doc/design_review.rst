Design review
=============

The plan was read by reviewers who had no part in it and got only the requirements and the plan. They worked concrete cases through it at the worst corner and reported only faults that they could show. A second reading of the plan later added cases S1 to S3, a reading of the finished corners L20 to L31, and a run of the dividers at the crossings L32. Each case stays in this table with the run or test that covers it, or the part that it waits for.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix, or the reason for none
     - Covered by
   * - R1
     - high
     - Tail inverters with a high rail below their DC-coupled input never switch, so every tail stays off and the core is dead at every corner. Split tails under separate sources cancel the coupling pairs.
     - One common source node a tank for the switching and coupling pairs, two tails switched in antiphase, inverter inputs AC-coupled and biased below the trip point by a replica of the inverter, inverter rail from a local mirror decoupled by 3 pF a tank. The mirror is x40 (about 2 mA), because x10 could not supply the gate charge and left the tails half on.
     - Bench ``osc``: ``startup_ns`` from rest with no kick and no initial condition, at every corner.
   * - R2
     - high
     - Frequency falls as vctrl rises, so a pump whose ``up`` raises vctrl makes the loop positive.
     - ``up`` sinks current from vctrl. Kvco carries its sign in every bench and in the model.
     - Bench ``osc`` prints signed Kvco. Deck ``pump_direction`` (reference leading by 1 ns) shows vctrl falling. Row ``lock_tt``.
   * - R3
     - high
     - Keeping a bit only when the count is above 256 leaves a one-sided residual beyond the varactor's pull at ss. Code 0 is never counted, and a dead oscillator hangs the sequencer.
     - Counts stored, the nearer of c and c + 1 chosen, code 0 counted in a sixth window, ``cal_fail`` only from a measured count, a 3 us window time-out.
     - Bench ``logic``: cases ``cold_lock_edge``, ``count_exact``, ``count_above``, ``all_slow``, ``slow_limit``, ``slow_over``, ``all_fast``, ``fast_limit``, ``fast_over``, ``code0_lockable`` and ``no_feedback``. Bench ``model``: ``cold_lock_us`` at every corner.
   * - R4
     - high
     - One inversion-mode varactor swings within 0.5 V, so Kvco varies about 5:1 over the control range.
     - Varactor in slices. Slices on a ladder of gate biases with their wells on vctrl accumulated at the low end and gave Kvco of the wrong sign there, so each slice is now differential across the tank with its well on vdd, its gate fed from vss and its source and drain from vctrl. Kvco keeps its sign over 0.4 V to vdd - 0.4 V at every corner, but its spread is 27 to 48 %, not within 20 %.
     - Bench ``osc`` prints Kvco at 0.4 V, mid-rail and vdd - 0.4 V for the locking band and their spread (``kvco_spread_pct``). The spread is still open. Bench ``model``: ``relock_ends_us``, the relock with the reference set so that the picked band locks at 0.4 V and at vdd - 0.4 V (project row relock_range_ends), at every corner, in the CI run of 9af6df8. It is met at tt and ff there and missed at ss, because the detector and pump's static phase offset at both ends (91 and -92 ps in the model, and -150 ps at vdd - 0.4 V in a hand run of the balance deck at tt) lies outside the lock definition's 50 ps, while the logic's own lock returns within 0.7 us.
   * - R5
     - high
     - With the logic clocked from the reference, a lost reference leaves ``lock`` set and the hold unreached.
     - Missing-reference hold inside the PFD, a feedback-domain watchdog, void windows, asynchronous resets.
     - Bench ``logic``: cases ``ref_stop_window1`` to ``ref_stop_window5``, ``ref_stop_between``, ``ref_stop_acquire`` and ``ref_stop_lock``, each at 100 ns, 1 us and 10 us, and ``reset`` (row logic_reset, with either clock stopped).
   * - R6
     - medium
     - A hold after eight feedback edges lets dn move vctrl by about a band step.
     - The PFD holds the pump when dn is high and up low for about 0.5 ns while armed (L6).
     - Deck ``pfd_hold`` (rows hold_shift and hold_shift_trim15 at every corner). Bench ``logic``: ``ref_stop_lock`` cases, relock with the code kept. Bench ``model``: ``relock_us``.
   * - R7
     - medium
     - Kit flip-flops give 0.3 to 1.2 ns of up/dn overlap, so a window built on up or dn flags every cycle.
     - ``late`` from up XOR dn against a delay of the same cells, latched once a cycle. Overlap, spur and jitter budgets redone.
     - Deck ``pfd_window`` (overlap and ``late`` at several errors). Spur waits for the pump bench (pending).
   * - R8
     - medium
     - A 0.5 ns step trips a four-cycle loss-of-lock rule.
     - Loss of lock is 16 consecutive late cycles, and a relock keeps the code. A new search follows only a relock that fails within 5 us.
     - Bench ``logic``: cases ``ref_step_lead``, ``ref_step_lag``, ``lock_loss_relock`` and ``lock_loss_search``.
   * - R9
     - medium
     - Bench ``loop`` with whole flip-flops as load passes 30 CPU-minutes a corner.
     - The loop deck loads the buffers with the flip-flops' clock-path transistors only, and measures again only Kvco, Icp and the filter.
     - Bench ``loop`` prints ``cpu_s`` at every corner, and the README records it. With KLU and a 10 ps largest step the whole run took 1799 CPU-seconds at tt in the CI run of 9af6df8, at its 30 CPU-minute budget, and 1941 at ff, since device bypass, which halved it, moved vtrack and is off (doc/failures.rst).
   * - S1
     - high
     - Both rotations of the coupled tanks satisfy the tank equations. If start-up picks Q leading I, every row can still pass while Q is 180 degrees wrong.
     - A 1 kOhm resistor on each coupling gate adds about 30 degrees of lag, so only the rotation with Q lagging I is stable at tt, ss and ff. At ff, 1.89 V and 125 C the other rotation, once forced, holds, and a start from rest picks the wanted one. Without it a start in the wrong rotation stayed at -90 degrees at tt. With it the core returned from -140 to +90 degrees within 3 ns at tt, and within about 9 ns at ss, in hand runs with an initial condition.
     - Bench ``osc`` prints ``iq_lag_deg`` after a start from rest (+90 at tt, ss and ff). The start in the unwanted mode as a bench case waits for bench ``iq`` (pending).
   * - S2
     - medium
     - After the search at ss and -40 C only about 7 MHz of pull is left for drift up to 125 C, while the varactor's transition moves with the PMOS threshold.
     - Still open. A hand run at ss, 1.71 V, code 16 and vctrl 0.855 V gave 4.182 GHz at -40 C and 3.990 GHz at 125 C, a drift of -192 MHz, against 45 to 80 MHz of varactor pull over the control range. The drift is 2.4 to 4 times the pull, so a band chosen cold cannot be held to 125 C. A band move by the logic as temperature drifts, or a wider pull, is needed.
     - Pending (``drift_row``).
   * - S3
     - medium
     - The reference edge that releases the divider also sets ``up``, so the first comparison can read 7.2 ns in place of -0.8 ns and slip a cycle.
     - The PFD has a ``clear`` input. The logic keeps it asserted and the pump held during the divider restart and releases both after the releasing reference edge.
     - The logic releases ``clear`` and ``restart`` together on a logic clock edge, which is a reference edge. Bench ``loop`` runs that sequence from the RTL through d_cosim. Its behavioural version showed the case before the fix: released before that edge, the PFD held ``up`` for 5 ns and pulled vctrl to -1.3 V. Bench ``logic``: every cold lock and relock case checks the release.

Review of the first closed loop
-------------------------------

The first loop on transistors was read at a design review, with held-out runs of its own benches at other temperatures and supplies, and its plan changes by a reviewer who had only the requirements, the amended plan and the locked rows. Rows temp_hold and bandwidth were added to the locked limits.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix, or the reason for none
     - Covered by
   * - L1
     - high
     - The core drifts by about -420 ppm/C at a fixed code, far more than one band's varactor pull, so a band chosen cold loses lock hot.
     - Background tracking: window comparators (vwin) on vctrl at vdd/3 and 2 vdd/3, six tracking varactor slices a tank on vtrack, a 6-bit resistor-string DAC (tdac), and the logic stepping the DAC one code toward the window's centre after 2 us outside it. The drift's causes were measured at a fixed code (the PMOS pair 53 % of it and the varactors 35 % at tt), and a rail with a negative temperature coefficient that nearly halves it is measured but not in the core.
     - Bench ``model``: ``temp_hold`` from a 165 C sweep from either end, and ``drift_mhz``, ``track_margin_mhz`` and ``track_step_max_mhz`` (rows temp_hold, track_reach and track_step) at every corner, in the CI run of 9af6df8. Bench ``logic``: the ten ``track_`` and ``ramp_`` cases. Decks ``vwin`` and ``tdac`` with their rows.
   * - L2
     - medium
     - C1/C2 of 8.4 caps the phase margin near 54 degrees, and fixed trim left the bandwidth between 2.39 and 3.44 MHz over corners.
     - C1 of 28 pF and a 0.9 pF C2 on vctrl, which with the varactor feeds give C1/C2 of 13 at every corner. R1 of 10 kOhm and a pump at 12 times its DAC chosen from the measured Kvco and the pump's measured pulses' gain, and a trim table by band[4:2] (3, 3, 4, 8, 15, 15, 15, 15). With the final core the table became 2, 2, 3, 9, 15, 15, 15, 15, R1 12 kOhm and C2 0.6 pF (doc/failures.rst, Loop).
     - Bench ``model``: ``bandwidth_mhz`` (row bandwidth) and ``phase_margin_deg`` of the sampled loop at every corner, in the CI run of 9af6df8. The phase margin reads 54.0 degrees at ss there, and is pending.
   * - L3
     - medium
     - The transistor loop's controls came from PWL sources, so the logic that acts during the run was not the product's.
     - The RTL drives every control of bench ``loop`` through d_cosim, started in its register mode.
     - Rows lock_tt and lock_corners.
   * - L4
     - medium
     - The IP had no top netlist.
     - circuits/laitra.sp holds every analog block with the logic's signals as ports, and the README gives its ports.
     - Bench ``loop`` instantiates it.
   * - L5
     - medium
     - agree_peak was 19.15 % at ff, and the model had no overlap, no divider delay and one Kvco slope.
     - The model takes the PFD overlap, the dividers' delay, the pump's measured charge per second of error in pulses (0.72 to 0.93 of its operating-point currents), the detector and pump's charge at zero error and its change with vctrl, and the Kvco curve, and starts from the transistor run's state one cycle before the step.
     - Rows agree_settle and agree_peak at every corner, in the CI run of 9af6df8. agree_peak was 47 % at ss before the pulses' gain and the charge's slope went in, and is pending.
   * - L6
     - high
     - The hold set only at the next feedback edge, so dn pumped for up to a whole period.
     - While armed, ``hold`` is the AND of dn, not-up and the lock window's delayed error through a delay cell, so it sets 0.4 to 0.8 ns after dn rises alone.
     - Deck ``pfd_hold``, eight stop phases at trims 8 and 15, rows hold_shift and hold_shift_trim15 at every corner. Bench ``model``: ``relock_us`` from the shift that the hold leaves.
   * - L7
     - medium
     - Bench ``osc`` fails at the slow and cold crossing, where the kicked envelope rings.
     - The bench reads only settled envelopes and prints the lowest envelope after a vctrl step and a supply step. The short benches of every block were run at four crossings (doc/crossings.rst): the divider at ss, -40 C and 1.71 V, the bias current at three crossings and the kicked start at ff with high R and C at -40 C stay open, with causes and proposed fixes there.
     - Bench ``osc``: ``envelope_min_ratio`` (row envelope_hold) at every corner, in the CI run of 9af6df8. ``make crossings`` outside CI.
   * - L8
     - low
     - Supply pushing through the varactor wells is unmeasured.
     - Bench ``osc`` prints the pushing at the lock point from runs at vdd plus and minus 25 mV with vctrl held. About 70 % of it comes through the tracking DAC's string, which follows the supply.
     - Bench ``osc``: ``pushing_mhz_v`` (stretch row supply_pushing) at every corner, in the CI run of 9af6df8.
   * - L9
     - high
     - One count exceeds half a band step at ss, so c and c + 1 can read 257 and 255.
     - The tie goes to c + 1, and after lock the tracking path centres vctrl in the window, so a band up to one step off 4.0 GHz still locks and holds.
     - Bench ``logic``: cases ``tie_nearer_c`` and ``tie_nearer_next`` lock with the ss pull, and ``track_step_down`` and ``track_step_up`` centre vctrl.
   * - L10
     - low
     - A trim for each of 32 codes fills every register address.
     - The trim table is indexed by band[4:2], four bytes.
     - Bench ``logic``: case ``registers``.
   * - L11
     - high
     - The whole sequence from reset in the transistor loop would exceed the loop's CPU budget.
     - A register mode starts the logic armed with band, trim and DAC from registers, and cocotb runs the whole sequence around the model.
     - Bench ``loop`` prints ``cpu_s`` at every corner. Bench ``logic``: case ``register_mode``.

Review of the calibrated loop
-----------------------------

The loop with its logic, model and tracking path was read at the CI run of 9af6df8 and a clean-clone rerun of c883c0a, with runs of bench osc at -40 and 125 C at tt. The plan that followed was read once more, by hand and without circuit simulation. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix, or the reason for none
     - Covered by
   * - L12
     - high
     - When the core starts, the tracking slices draw about 2.3 pC from vtrack, which dipped to 0.10 V and recovered over about 600 ns through the string, so the loop acquired on a moving frequency and agree_peak read 38.1 % at tt.
     - The string drives vtrack through a folded-cascode amplifier with a native input pair and a 46 kOhm zero resistor in its Miller branch. vtrack returns within one LSB (about 10 mV with seven bits) 27 to 89 ns after a start in deck ``tdac_start`` with the 22 um slices (schematic, every corner). div16_tspc leaves restart two counts into its cycle, so the release's first error fell from 1.19 ns to 237 ps at tt, and the whole loop steps at edge 104, 3.4 ps from its final error (CI run named in the README). agree_peak still misses at ss (pending).
     - Deck ``tdac_start``: rows tdac_recovery and tdac_noise at every corner. Bench ``loop``: agree_settle, agree_peak and settled_before_step at every corner.
   * - L13
     - high
     - temp_hold read 1 while vctrl reached 0.08 V in the sweeps, below the measured curve and the pump's compliance, where the model extrapolated.
     - The band curves are measured from rail to rail, and a sweep holds only while the logic stays locked, no search starts and vctrl stays inside the curve and the pump's compliance at the sweep's temperature. The sweep takes 4 us a DAC step of the drift and at least 100 us. Bench model prints vctrl's range over both sweeps. With six bits the sweep from a cold lock left the compliance near 112 C at tt and 115 C at ff. With seven bits every sweep holds at every corner, vctrl staying within 0.55 to 1.30 V and inside the curve and the compliance (bench model on the schematic characterisation, CI run named in the README).
     - Bench ``model``: temp_hold with sweep_vctrl_min_v and sweep_vctrl_max_v at every corner. Tests in tests/test_plant.py and tests/test_model_runs.py in which a trace leaves the curve or the compliance.
   * - L14
     - high
     - The locking band drifts by 231 to 270 MHz from -40 to 125 C, and six bits gave neither the reach nor a step under 5 MHz.
     - The tail inverters' rail sits on two stacked lvt diodes, which brought the drift to 173 to 188 MHz (scripts/drift.py on the final core, schematic). Six bits still carry at most 130 to 151 MHz at 5 MHz a step, so the DAC has seven bits over the same span, reset at code 64. The tracking slices are 22 um wide in place of 18 um, which carries the drift with 5.5 to 19.2 MHz to spare and a largest step of 3.85 to 4.10 MHz (bench model, CI run named in the README). Their capacitance moved the lock band down by three or four codes, and the trim table moved one group with it.
     - Bench ``model``: track_reach and track_step at every corner. Bench ``logic``: the tracking cases at codes 0, 64 and 127.
   * - L15
     - medium
     - The detector and pump needed -150 ps of static offset at vctrl 1.4 V at tt, and the balance rows sat at a trim that the table never picks.
     - The sink's gate comes from a twelfth-scale replica whose middle node an amplifier holds at vctrl, the drivers are doubled and each source switch has a small nfet beside it. The balance deck runs every trim of the table at 0.4 V, vdd/3, 2 vdd/3 and vdd - 0.4 V in one ngspice run.
     - Deck ``cp_balance``: rows pump_balance_window_low and pump_balance_window_high at the table's trims (2, 3, 9 and 15) and every corner, with the range ends printed. Bench ``model``: relock_range_ends, with the zero-error charge measured at the range ends.
   * - L16
     - medium
     - CI took 53 minutes against 45, pfd_hold took over 600 CPU-s a corner, and a rerun on another machine timed out in benches loop, model and hold.
     - Deck ``pfd_hold`` runs on a tightened truncation tolerance with steps up to 500 ps and saves only what it reads, and decks ``pfd_window`` and ``vwin`` stop once their last reading is taken. Bench loop runs whole at tt and in its two runs at ss and ff, fixed in the configuration, and the whole loop steps at edge 104 and ends at edge 199. The clean-clone CI run of e02d7d6 took 51.1 minutes and 219.6 CPU-minutes, with bench loop at tt starting 11.1 minutes in and taking 35.4, so ci_time, model_cpu and short_decks_cpu (deck ``pfd_hold``, 176 to 189 s) stay on the pending list. Every time-out is at least three times the bench's wall time in that run.
     - CPU time of every bench in the README, from the CI run.
   * - L17
     - medium
     - Bench osc refused code 0 at tt and -40 C, and the kicked start at ff with high R and C settled only after 27 ns.
     - Each tank's tail has a fixed floor of 0.75 mA beside its switched tails, which damps the amplitude loop through the squaring inverters. The input inverters of div16_tspc are twice as wide, so it divides at ss, -40 C and 1.71 V.
     - Bench ``osc`` at every corner and at tt and -40 C, and the crossings of doc/crossings.rst (``make crossings``, outside CI).
   * - L18
     - medium
     - The trim stays fixed through a sweep while the pump's current moves by about half with temperature, and the model kept the corner's current.
     - The model takes the pump's current by trim, its compliance and its zero-error charge at -40 and 125 C, interpolated like the band curves, and prints the bandwidth and sampled margin at the start, turn and end of each sweep. A flat pump reference was tried and dropped (doc/failures.rst). While locked, the trim follows the tracking DAC, one step for every four codes since the code was loaded, so the bandwidth there reads 2.40 to 2.89 MHz at every corner (bench model, CI run named in the README).
     - Bench ``model``: rows sweep_bandwidth_low and sweep_bandwidth_high at every corner. Bench ``logic``: the trim follow cases each way, at both clamps and with FOLLOW off.
   * - L19
     - medium
     - A stiff vtrack removes the pole near 1.8 MHz that the string and the slices made, so the driver's noise reaches the core through the tracking gain.
     - The driver's output noise is held to 66 nV/rtHz at 1 MHz, the 80 nV/rtHz first set scaled down by the 21 % rise of the tracking gain that the 22 um slices give. The driver's folding sinks are longer and run at 1.2 uA, and its tail at 14.1 uA, so deck ``tdac_start`` reads 34 to 59 nV/rtHz over the corners (schematic). vtrack joins the jitter's sources when the jitter estimate is built.
     - Deck ``tdac_start``: row tdac_noise at every corner. The jitter estimate of bench ``model`` (pending).
   * - L20
     - high
     - The current match's 1 pF Miller capacitor takes about 6 uA while vctrl slews at 6 mV/ns, and the main sink copies it twelve times, so the transistor loop corrects faster than the model after a step.
     - The match senses vctrl through a 1.9 MOhm res_xhigh_po and an 8 um MIM (about 370 ns), with 4 pF on the dump. The sense node already starts at its operating point in bench pump's lock run, which still takes about three times the CPU per time point at ss (pump_cpu, pending).
     - Deck ``cp_slew``: rows pump_slew_up and pump_slew_dn at every corner (-5.5 to +7.2 % in signoff sim runs, schematic). Bench ``loop``: agree_peak and agree_settle on the new pump in the next CI run.
   * - L21
     - high
     - The bandwidth at ss sits at its floor and ff at trim 15, and neighbouring table entries differ by 1.46x and 1.32x.
     - Bench ``model`` prints the lock band, trim and bandwidth for locks at -40, 0, 27, 60, 90 and 125 C, the trim's spare each way and the bandwidth and tracking margins. A filter of 15.6 kOhm, 50 pF and 0.3 pF with an interpolated table was tried on the schematic and left out, because sweep_bandwidth_low fell to 2.21 MHz at tt and the trim's spare to 9.6 % at ss. The table must be set from the extracted core, which does not reach 4.0 GHz yet.
     - Open. Bench ``model``: the printed margins at every corner.
   * - L22
     - high
     - The mismatch samples' mean and three standard deviations of the I/Q error reach -4.97 deg, and the extracted core adds an error of its own.
     - Bench ``core`` reads the extracted core's own error from rest (0.35 to 1.83 deg at code 0 near 3.5 GHz, since no band reaches 4.0 GHz). The buffers' matching and the signed row are taken by the noise and quadrature work.
     - Bench ``core``: rows core_iq and core_iq_budget (pending) at every corner.
   * - L23
     - medium
     - The 0.75 mA tail floor is an unshaped fixed-bias tail.
     - Taken by the noise and quadrature work, with bench pn.
     - Open (bench_pn pending).
   * - L24
     - medium
     - No circuit fault moves a row of the model.
     - Taken by the noise and quadrature work, with a lean model bench.
     - Open.
   * - L25
     - medium
     - The loop's rows stood late in the lock, and the CI took 53 minutes and 227 CPU-minutes.
     - The lock now lists the loop's rows first. The tt loop starts near lock, with the reference edges after the release moved so that the first feedback edge meets its reference edge, and steps at edge 92. Both configurations are signed off side by side. The loop, model and pump benches are still over their budgets (loop_cpu, model_cpu, pump_cpu, ci_time, pending).
     - CPU time of every bench in the README, from the CI run.
   * - L26
     - medium
     - A tracking step leaves 40 to 60 ps of phase transient that no bench prints.
     - Taken by the noise and quadrature work.
     - Open.
   * - L27
     - low
     - At ff both in-lock runs started late.
     - The late run is placed from the characterised restart latency and run again if it did not start late, and the early run from the late run's measured time to its first feedback edge. Both first errors are printed (88.4 and -99.9 ps at ss, 212.9 and -100.0 ps at ff in signoff sim runs, schematic).
     - Bench ``loop``: lock_corners at ss and ff.
   * - L28
     - medium
     - With the layout key, the coupling fault patching the schematic alone would not reach bench iq.
     - The coupling fault patches circuits/qvco_core.sp and layout/qvco_core.tcl alike, and LVS still matches in the patched copy. The loop's benches stay on the schematic until the core is redrawn, so the fault is caught there today.
     - The coupling fault's entry failing iq_error_corners.
   * - L29
     - medium
     - The impulse-sensitivity kicks of bench pn and bench model are not in the budget.
     - Taken by the noise and quadrature work.
     - Open.
   * - L30
     - medium
     - The pulses' charge is 32 to 34 % larger for dn than for up at 300 ps, and bench loop took the step's sign as fixed.
     - The peak takes its sign from the step, with a test of each sign, and the settling runs at ss and ff step back at edge 265 with both steps read. The asymmetry was traced to the source's inner node, which follows vctrl through the triode pfet switch and the nfet beside it after an up pulse. Removing those nfets brought it to 1.6 and 2.7 % at ss and tt but moved pump_balance_window_low out of its row at tt, so it is not in.
     - Deck ``cp_slew``: row pump_gain_sign (13.7 to 29.1 %, pending). Bench ``loop``: settled_before_step on the step back at ss (pending).
   * - L31
     - medium
     - The range's top is thinnest at ff, 125 C and 1.89 V, and the layout adds capacitance.
     - The drawn core adds about 400 fF a tank node, half on the tank nets and half on the MIM bottom plates, and its range tops out at 3.49 to 3.67 GHz over the corners and crossings run (bench ``edges``, extracted layout). The tank must be redrawn compactly before the fixed capacitance is retrimmed.
     - Bench ``edges`` of qvco_core.toml and doc/crossings.rst (extracted_range, pending).
   * - L32
     - high
     - Fed by the bias cell at ss, -40 C and 1.71 V, the dividers gave no feedback edge.
     - div2_cml sets its tails from a replica of its load.
     - Deck ``div_bias``: divider_bias_ratio_low and _high at both supply and temperature ends.
