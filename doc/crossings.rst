Crossings
=========

The specification's three corners pair slow transistors with heat, high passives and low supply, and fast transistors with cold, low passives and high supply. The crossings below take the pairings apart. We ran the shortest bench of every block once at each crossing, on schematic netlists (no layout is extracted yet), through ``signoff sim`` on this tree. None of these runs is part of CI. ``make crossings`` repeats them with scripts/crossings.py, two runs at a time, and leaves every log and a table of results (results.csv) in build/crossings.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - R and C
     - Temperature
     - Supply
     - Corner given to signoff
   * - slow_cold
     - ss
     - high
     - -40 C
     - 1.71 V
     - ``--corner ss --at temp=-40 --at vdd=1.71``
   * - fast_hot_low
     - ff
     - low
     - 125 C
     - 1.71 V
     - ``--corner ff --at temp=125 --at vdd=1.71``
   * - ss_passives_low
     - ss
     - low
     - 125 C
     - 1.71 V
     - ``--corner ss_rc_low --at temp=125 --at vdd=1.71``
   * - ff_passives_high
     - ff
     - high
     - -40 C
     - 1.89 V
     - ``--corner ff_rc_high --at temp=-40 --at vdd=1.89``

signoff takes the passives from a corner's ``res`` and ``cap`` keys, which move together on this kit. Since the kit pairs its passive corners with typical transistors only, signoff swaps the named ``res_*`` and ``cap_*`` sections into the process section that it loads. ``--at`` sets only the supply, the temperature and deck parameters, so the two passive crossings are corners of their own. The script writes build/crossings/crossings.toml, which includes signoff/laitra.toml and adds ss_rc_low and ff_rc_high at the temperature and supply of the specification's ss and ff corners. It also gives those two their temperature and supply with ``--at``, so that a row with an ``at`` of its own (deck div_bias) runs once at the crossing.

The benches are ``osc`` and every deck bench of signoff/laitra.toml, a list that the script reads from laitra.toml. ``make crossings`` runs two ``signoff sim`` runs at a time, each with ``-j 1``, so it starts at most two ngspice processes; ``--crossing`` and ``--bench`` narrow it.

Results
-------

A bench is met when every row of laitra.toml that it feeds holds at the crossing. The table holds runs of three trees. The osc run at ff_passives_high and the bias run are on the final core, commit 4eb006d, whose circuits are those of commit cc01e28 (stacked rail, tail floor and the wider div16_tspc input stage), made by ``scripts/crossings.py --parallel 1 --crossing ff_passives_high --bench osc`` and ``scripts/crossings.py --parallel 1 --bench bias --bench divider --bench restart``. The divider, divider_bias and restart runs are on the circuits of commit 9c0875d, where div2_cml sets its tails from a replica of its load, made by ``scripts/crossings.py --parallel 2 --bench divider --bench divider_bias --bench restart`` on a machine running five other simulations. The other rows come from the earlier run of commit c9b423e. The buffer, cp, pfd, pumpdir, hold and balance decks hold neither qvco_core nor div16_tspc, and none of their cells has changed since, so their rows stand. The osc rows at slow_cold, fast_hot_low and ss_passives_low are those of the core before the stacked rail and the floor and were not rerun. CPU times are those of each ``signoff sim`` run with its ngspice (wait4), on a machine shared with other jobs.

.. list-table::
   :header-rows: 1
   :widths: 12 8 44 8 6 22

   * - Crossing
     - Bench
     - Figures
     - Met
     - CPU (s)
     - Command
   * - slow_cold
     - osc
     - band_low 3.632 GHz; band_high 4.759 GHz; band_overlap 311.5 %; envelope_min_ratio 0.9412; pushing_mhz_v -149.2; band_lock 18
     - met
     - 507
     - ``signoff sim signoff/laitra.toml osc --corner ss --at temp=-40 --at vdd=1.71``
   * - slow_cold
     - bias
     - bias_current 34.48 uA (missed); bias_startup 33.15 ns
     - not met
     - 6
     - ``signoff sim signoff/laitra.toml bias --corner ss --at temp=-40 --at vdd=1.71``
   * - slow_cold
     - divider
     - divider_ratio 32; divider_ratio_low 32; divider_ratio_high 32
     - met
     - 51
     - ``signoff sim signoff/laitra.toml divider --corner ss --at temp=-40 --at vdd=1.71``
   * - slow_cold
     - divider_bias
     - divider_bias_ratio_low 32; divider_bias_ratio_high 32 (bias cell 34.3 uA, swing 519 mV)
     - met
     - 36
     - ``signoff sim signoff/laitra.toml divider_bias --corner ss --at temp=-40 --at vdd=1.71``
   * - slow_cold
     - restart
     - restart_latency 7.971 ns
     - met
     - 15
     - ``signoff sim signoff/laitra.toml restart --corner ss --at temp=-40 --at vdd=1.71``
   * - slow_cold
     - buffer
     - buffer_duty 46.25 %
     - met
     - 14
     - ``signoff sim signoff/laitra.toml buffer --corner ss --at temp=-40 --at vdd=1.71``
   * - slow_cold
     - cp
     - pump_current 440.3 uA (missed); pump_mismatch 0.206 %
     - not met
     - 2
     - ``signoff sim signoff/laitra.toml cp --corner ss --at temp=-40 --at vdd=1.71``
   * - slow_cold
     - pfd
     - pfd_overlap 598.7 ps; pfd_late_inside 0; pfd_late_outside 1
     - met
     - 94
     - ``signoff sim signoff/laitra.toml pfd --corner ss --at temp=-40 --at vdd=1.71``
   * - slow_cold
     - pumpdir
     - pump_direction -284.4 mV
     - met
     - 23
     - ``signoff sim signoff/laitra.toml pumpdir --corner ss --at temp=-40 --at vdd=1.71``
   * - slow_cold
     - hold
     - hold_shift 7.948 mV; hold_shift_trim15 10.87 mV; hold_sets 1; hold_unarmed 0
     - met
     - 743
     - ``signoff sim signoff/laitra.toml hold --corner ss --at temp=-40 --at vdd=1.71``
   * - slow_cold
     - balance
     - pump_balance 11.85 ps; pump_balance_trim15 11.58 ps
     - met
     - 93
     - ``signoff sim signoff/laitra.toml balance --corner ss --at temp=-40 --at vdd=1.71``
   * - fast_hot_low
     - osc
     - band_low 3.563 GHz; band_high 4.292 GHz; band_overlap 335.5 %; envelope_min_ratio 0.9284; pushing_mhz_v -167.5; band_lock 10
     - met
     - 518
     - ``signoff sim signoff/laitra.toml osc --corner ff --at temp=125 --at vdd=1.71``
   * - fast_hot_low
     - bias
     - bias_current 78.21 uA (missed); bias_startup 79.8 ns
     - not met
     - 7
     - ``signoff sim signoff/laitra.toml bias --corner ff --at temp=125 --at vdd=1.71``
   * - fast_hot_low
     - divider
     - divider_ratio 32; divider_ratio_low 32; divider_ratio_high 32
     - met
     - 87
     - ``signoff sim signoff/laitra.toml divider --corner ff --at temp=125 --at vdd=1.71``
   * - fast_hot_low
     - divider_bias
     - divider_bias_ratio_low 32; divider_bias_ratio_high 32 (bias cell 77.5 uA, swing 398 mV)
     - met
     - 27
     - ``signoff sim signoff/laitra.toml divider_bias --corner ff --at temp=125 --at vdd=1.71``
   * - fast_hot_low
     - restart
     - restart_latency 7.389 ns
     - met
     - 17
     - ``signoff sim signoff/laitra.toml restart --corner ff --at temp=125 --at vdd=1.71``
   * - fast_hot_low
     - buffer
     - buffer_duty 51.63 %
     - met
     - 15
     - ``signoff sim signoff/laitra.toml buffer --corner ff --at temp=125 --at vdd=1.71``
   * - fast_hot_low
     - cp
     - pump_current 1028 uA (missed); pump_mismatch 1.078 %
     - not met
     - 2
     - ``signoff sim signoff/laitra.toml cp --corner ff --at temp=125 --at vdd=1.71``
   * - fast_hot_low
     - pfd
     - pfd_overlap 401.5 ps; pfd_late_inside 0; pfd_late_outside 1
     - met
     - 132
     - ``signoff sim signoff/laitra.toml pfd --corner ff --at temp=125 --at vdd=1.71``
   * - fast_hot_low
     - pumpdir
     - pump_direction -247.6 mV
     - met
     - 33
     - ``signoff sim signoff/laitra.toml pumpdir --corner ff --at temp=125 --at vdd=1.71``
   * - fast_hot_low
     - hold
     - hold_shift 20.22 mV; hold_shift_trim15 23.44 mV; hold_sets 1; hold_unarmed 0
     - met
     - 736
     - ``signoff sim signoff/laitra.toml hold --corner ff --at temp=125 --at vdd=1.71``
   * - fast_hot_low
     - balance
     - pump_balance -0.9546 ps; pump_balance_trim15 1.208 ps
     - met
     - 103
     - ``signoff sim signoff/laitra.toml balance --corner ff --at temp=125 --at vdd=1.71``
   * - ss_passives_low
     - osc
     - band_low 3.643 GHz; band_high 4.405 GHz; band_overlap 335.5 %; envelope_min_ratio 0.9223; pushing_mhz_v -261.4; band_lock 14
     - met
     - 464
     - ``signoff sim build/crossings/crossings.toml osc --corner ss_rc_low``
   * - ss_passives_low
     - bias
     - bias_current 83.07 uA (missed); bias_startup 100.3 ns
     - not met
     - 7
     - ``signoff sim build/crossings/crossings.toml bias --corner ss_rc_low``
   * - ss_passives_low
     - divider
     - divider_ratio 32; divider_ratio_low 32; divider_ratio_high 32
     - met
     - 84
     - ``signoff sim build/crossings/crossings.toml divider --corner ss_rc_low --at temp=125 --at vdd=1.71``
   * - ss_passives_low
     - divider_bias
     - divider_bias_ratio_low 32; divider_bias_ratio_high 32 (bias cell 81.8 uA, swing 389 mV)
     - met
     - 29
     - ``signoff sim build/crossings/crossings.toml divider_bias --corner ss_rc_low --at temp=125 --at vdd=1.71``
   * - ss_passives_low
     - restart
     - restart_latency 7.759 ns
     - met
     - 17
     - ``signoff sim build/crossings/crossings.toml restart --corner ss_rc_low --at temp=125 --at vdd=1.71``
   * - ss_passives_low
     - buffer
     - buffer_duty 51.49 %
     - met
     - 17
     - ``signoff sim build/crossings/crossings.toml buffer --corner ss_rc_low``
   * - ss_passives_low
     - cp
     - pump_current 1081 uA (missed); pump_mismatch 0.7746 %
     - not met
     - 2
     - ``signoff sim build/crossings/crossings.toml cp --corner ss_rc_low``
   * - ss_passives_low
     - pfd
     - pfd_overlap 593.8 ps; pfd_late_inside 0; pfd_late_outside 1
     - met
     - 98
     - ``signoff sim build/crossings/crossings.toml pfd --corner ss_rc_low``
   * - ss_passives_low
     - pumpdir
     - pump_direction -300.8 mV
     - met
     - 26
     - ``signoff sim build/crossings/crossings.toml pumpdir --corner ss_rc_low``
   * - ss_passives_low
     - hold
     - hold_shift 23.54 mV; hold_shift_trim15 26.1 mV (missed); hold_sets 1; hold_unarmed 0
     - not met
     - 651
     - ``signoff sim build/crossings/crossings.toml hold --corner ss_rc_low``
   * - ss_passives_low
     - balance
     - pump_balance 10.69 ps; pump_balance_trim15 10.12 ps
     - met
     - 91
     - ``signoff sim build/crossings/crossings.toml balance --corner ss_rc_low``
   * - ff_passives_high
     - osc
     - band_low 3.495 GHz; band_high 4.479 GHz; band_overlap 242.9 %; envelope_min_ratio 0.9792; pushing_mhz_v -167; band_lock 12
     - met
     - 1178
     - ``signoff sim build/crossings/crossings.toml osc --corner ff_rc_high``
   * - ff_passives_high
     - bias
     - bias_current 34.15 uA (missed); bias_startup 19.3 ns
     - not met
     - 8
     - ``signoff sim build/crossings/crossings.toml bias --corner ff_rc_high``
   * - ff_passives_high
     - divider
     - divider_ratio 32; divider_ratio_low 32; divider_ratio_high 32
     - met
     - 83
     - ``signoff sim build/crossings/crossings.toml divider --corner ff_rc_high --at temp=-40 --at vdd=1.89``
   * - ff_passives_high
     - divider_bias
     - divider_bias_ratio_low 32; divider_bias_ratio_high 32 (bias cell 34.1 uA, swing 526 mV)
     - met
     - 29
     - ``signoff sim build/crossings/crossings.toml divider_bias --corner ff_rc_high --at temp=-40 --at vdd=1.89``
   * - ff_passives_high
     - restart
     - restart_latency 7.345 ns
     - met
     - 16
     - ``signoff sim build/crossings/crossings.toml restart --corner ff_rc_high --at temp=-40 --at vdd=1.89``
   * - ff_passives_high
     - buffer
     - buffer_duty 47.72 %
     - met
     - 16
     - ``signoff sim build/crossings/crossings.toml buffer --corner ff_rc_high``
   * - ff_passives_high
     - cp
     - pump_current 454.8 uA (missed); pump_mismatch 0.4888 %
     - not met
     - 2
     - ``signoff sim build/crossings/crossings.toml cp --corner ff_rc_high``
   * - ff_passives_high
     - pfd
     - pfd_overlap 339.4 ps; pfd_late_inside 0; pfd_late_outside 1
     - met
     - 118
     - ``signoff sim build/crossings/crossings.toml pfd --corner ff_rc_high``
   * - ff_passives_high
     - pumpdir
     - pump_direction -333 mV
     - met
     - 20
     - ``signoff sim build/crossings/crossings.toml pumpdir --corner ff_rc_high``
   * - ff_passives_high
     - hold
     - hold_shift 7.301 mV; hold_shift_trim15 8.649 mV; hold_sets 1; hold_unarmed 0
     - met
     - 704
     - ``signoff sim build/crossings/crossings.toml hold --corner ff_rc_high``
   * - ff_passives_high
     - balance
     - pump_balance 1.679 ps; pump_balance_trim15 3.977 ps
     - met
     - 77
     - ``signoff sim build/crossings/crossings.toml balance --corner ff_rc_high``

Range of the extracted core
---------------------------

The extracted core must keep at least 100 MHz of range beyond 3.90 and 4.10 GHz at every corner and crossing, so the top of its range (code 0 at vctrl 0.4 V) must reach 4.20 GHz and the bottom (code 31 at vdd - 0.4 V) must stay at or under 3.80 GHz. Bench edges of signoff/qvco_core.toml reads these two points with bench osc's deck, kick and loads on the extracted layout of the drawn core. Each point is held for 20 ns from the kick at its own vctrl and read over the last 3 ns, where bench osc reaches vdd - 0.4 V after two vctrl steps. The runs below are ``signoff sim signoff/qvco_core.toml edges`` with the options given, at commit ff58b66 (layout of commit 6c2ccb8), with the CPU time that the bench prints.

.. list-table::
   :header-rows: 1

   * - Corner or crossing
     - Options
     - Top (GHz)
     - Bottom (GHz)
     - CPU (s)
   * - tt
     - ``--corner tt``
     - 3.580
     - 3.122
     - 93
   * - ss
     - ``--corner ss``
     - 3.528
     - 3.027
     - 90
   * - ff
     - ``--corner ff``
     - 3.615
     - 3.195
     - 117
   * - ff at 125 C
     - ``--corner ff --at temp=125``
     - 3.493
     - 3.103
     - 107
   * - fast_hot_low
     - ``--corner ff --at temp=125 --at vdd=1.71``
     - 3.512
     - 3.122
     - 77
   * - tt at 125 C
     - ``--corner tt --at temp=125``
     - 3.505
     - 3.063
     - 100
   * - tt at -40 C
     - ``--corner tt --at temp=-40``
     - 3.626
     - 3.159
     - 93
   * - slow_cold
     - ``--corner ss --at temp=-40``
     - 3.669
     - 3.136
     - 95

The bottom holds everywhere, and the top misses 4.20 GHz everywhere, by 531 MHz at slow_cold to 707 MHz at ff, 125 C and 1.89 V. No band reaches 4.0 GHz, so the loop cannot lock on this layout. The schematic's top at ff, 125 C and 1.89 V is 4.218 GHz (hand run of the same deck). The cause is the extracted wiring, about 400 fF a tank node (Design failures, section Layout). Bench osc of signoff/laitra.toml was not run on the extracted core. Its qvco_core has no layout key in this tree, and on the extracted netlist, which runs about eight times slower than the schematic, it would take some three CPU-hours a run (an estimate from the edges deck's cost). The two passive crossings were not run on it either.

What stops working
------------------

**Bias current.** The beta multiplier's current goes as 1/(mu R^2), and the specification's corners pair mobility and resistance so that they partly cancel. At the crossings the current runs from 34 uA (slow_cold and ff_passives_high) to 83 uA (ss_passives_low), against 40 to 60 uA, while it reads 51.1, 51.1 and 52.6 uA at tt, ss and ff. Every output of the bias cell carries it, so its spread moves these rows:

- pump_current follows it at every crossing, from 440 to 1081 uA at trim 8 against 607 to 741 uA, while pump_mismatch stays within 1.1 %.
- hold_shift_trim15 reads 26.1 mV at ss_passives_low (at most 25), where the pump runs at 83/50 of its current.
- The loop's bandwidth and phase margin move with the pump's current, because the trim table is indexed by the band code, which tells the passives but not the transistors or the temperature. Bench model has not been run at the crossings.

The core's rail mirror and tail floor and the buffers take the same share, and their rows hold at every crossing that was run. div2_cml does not (Dividers fed by the bias cell, below). A bias current with less spread, for example a beta multiplier whose resistor has a positive temperature coefficient, is the candidate fix.

**Fixed since the earlier run.** div16_tspc now divides at slow_cold, where its self-biased input inverter swung 0.38 V. Its input inverters are twice as wide, and the divider and restart decks meet their rows at every crossing. The divider deck now runs 120 input cycles and takes the ratio from the feedback period, so the third edge no longer falls after the end of the run at ss_passives_low. Bench osc accepts code 0 at ff_passives_high with the tail floor in the core (next section).

**Dividers fed by the bias cell.** Deck div_bias feeds div2_cml from the bias cell, as the top wires them, with the tanks' sines at 3.4, 4.0 and 4.8 GHz, the oscillator's range at every corner and crossing run (3.49 to 4.76 GHz). Its rows hold at -40 and 125 C and 1.71 and 1.89 V at every corner, so signoff runs it at four points a corner. div2_cml sets its tails with an amplifier so that a replica of its load at an eighth of a latch's current drops 0.25 vdd, and its swing does not follow the bias current. The ratio is 32 at all 20 combinations of tt, ss, ff, ss_rc_low and ff_rc_high with those temperatures and supplies, and the swing at 3.4 GHz reads 389 to 564 mV peak to peak, lowest at ss with low R and C, 125 C and 1.71 V and highest at ss, -40 C and 1.89 V (``signoff sim`` of div_bias on signoff/laitra.toml and build/crossings/crossings.toml at commit 9c0875d, schematic). The divider deck's highest frequency is 5.2 GHz at slow_cold and 7.2 GHz at the other crossings, and 4.8 GHz at ss with low R and C, -40 C and 1.71 V (``signoff sim build/crossings/crossings.toml divider --corner ss_rc_low --at temp=-40 --at vdd=1.71``), a combination not run for the oscillator.

Oscillator envelope
-------------------

Bench osc reads a frequency only over the last 3 ns of a hold whose envelope has settled. The envelope is half the peak-to-peak of the differential tank voltage in bins of 0.3 ns, which is longer than the period of any band and needs no zero crossing, so a dead stretch reads as a small envelope. A window is settled when it holds at least 8 bins within 3 % of their mean, and a window that is not settled stops the bench with its spread. The band table holds 20 ns after the kick and 12 ns after each vctrl step. The bench used to read 1.5 ns after each step. On the core before the tracking varactors, that put code 0 at 4.69 GHz at tt where the settled reading is 4.54 GHz, and chose band 18 in place of 15.

After the kick that starts each run, the core without a tail floor could lose its oscillation and regain it several times before it settled. At tt and -40 C code 0 fell from 1.42 to 0.03 V within 5 ns, recovered, fell again near 11 ns and settled at 1.36 V by 14 ns. At ff_passives_high it died for 4 ns and settled only after 27 ns, which is longer than the first hold. The cause is a common-mode loop through the switched tails. The kick puts the tanks at full swing while the inverter rail and the trip bias are still at their rest values. As the inverters start to draw current the rail falls and with it their trip point, while the tank's common mode rises with the common-source node. The 200 fF couplings carry that rise onto the inverter inputs, and through the 4 kOhm bias resistors onto the trip node as well. The inverter outputs then stay low, both tails turn off, the common-source node rises to about 1 V and the swing collapses until the couplings have discharged.

Lower bias resistors (1 and 2 kOhm), four times the trip decoupling, and a trip bias at 0.75 in place of 0.85 of the replica's trip point did not remove the collapse. A fixed tail beside the switched ones did. The core now carries a floor of 0.75 mA a tank (nfet_01v8 w=60 l=1 nf=15 from each common-source node to vss, gate on itail, fifteen times the 50 uA reference), sized together with 12 um switched tails so that the core stays under its 9 mA budget at ff. It holds the common-source node down while the rail and trip bias settle. Its effect on phase noise (stretch row pn_tail_gain) is not measured yet, because bench pn is not built.

Steps from a settled state do not disturb the present core. Bench osc holds each of codes 0 and 31 and the lock band for 24 ns after the kick at vctrl 0.4 V, steps vctrl to vdd - 0.4 V and back in 100 ps, then the supply down by 5 % and back, holds each level for 16 ns, and prints the lowest envelope after any step as a share of the settled envelope before it (envelope_min_ratio). Row envelope_hold asks for at least 0.5.

.. list-table::
   :header-rows: 1

   * - Corner or crossing
     - envelope_min_ratio
     - pushing_mhz_v
     - Lock band
     - Start-up (ns)
     - Core (mA)
     - osc CPU (s)
   * - tt
     - 0.963
     - -164.8
     - 13
     - 48.1
     - 7.32
     - 1300
   * - ss
     - 0.955
     - -200.0
     - 10
     - 67.5
     - 6.11
     - 1249
   * - ff
     - 0.976
     - -125.2
     - 17
     - 34.0
     - 8.24
     - 1598
   * - tt at -40 C
     - 0.960
     - -200.9
     - 16
     - 42.3
     - 7.45
     - 1528
   * - ff_passives_high
     - 0.979
     - -167.0
     - 12
     - 35.2
     - 6.61
     - 1243

These runs are on the final core (circuits of commit cc01e28, schematic). The rows for tt, ss and ff come from ``signoff sim signoff/laitra.toml osc --corner tt`` (and ss, ff), the row at -40 C from ``signoff sim signoff/laitra.toml osc --corner tt --at temp=-40``, and the last from the crossings' command in the table above. Every osc row (band_low, band_high, band_overlap, envelope_hold) is met in all five, and code 0 is accepted in each. The CPU time is the one that the bench prints (ngspice's analysis time). Bench osc at tt and 125 C and at the other three crossings was not run on the final core. The start-up from rest must come within 79 ns, so at ss the margin is 12 ns.

Supply pushing
--------------

The varactor wells sit on vdd, so the supply moves the tanks. Bench osc measures the pushing at the lock band with vctrl held at the lock point, the vctrl at which the band's table crosses 4.0 GHz. Two runs from the kick, at vdd - 25 mV and vdd + 25 mV, are read over 52 to 56 ns and 56 to 60 ns, and the two readings must agree within 10 % (or 2 MHz/V), because the frequency still creeps for tens of nanoseconds after the kick at -40 C. In every osc run vtrack comes from two 15 kOhm resistors across the supply, the reset code's nominal with about the DAC's output resistance, so it follows the supply as the DAC's string does.

The pushing is -125 to -201 MHz/V over the runs above, the same order as Kvco. On the core before the stacked rail most of it came through vtrack at tt: with vtrack held at 0.9 V through 7.5 kOhm, the same two runs gave -71.0 MHz/V against -248.5 MHz/V (schematic, hand run of the bench's pushing deck at tt). Half of any supply change reaches the tracking varactors through the DAC's string, so a 10 mV step moves the oscillator by about 2.5 MHz until the loop corrects it. A DAC string fed from a supply-independent reference would leave about 29 % of it. This is open for the tdac and the loop's supply rejection.
