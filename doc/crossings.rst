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
     - ``--corner ss_rc_low``
   * - ff_passives_high
     - ff
     - high
     - -40 C
     - 1.89 V
     - ``--corner ff_rc_high``

signoff takes the passives from a corner's ``res`` and ``cap`` keys, which move together on this kit. Since the kit pairs its passive corners with typical transistors only, signoff swaps the named ``res_*`` and ``cap_*`` sections into the process section that it loads. ``--at`` sets only the supply, the temperature and deck parameters, so the two passive crossings are corners of their own. The script writes build/crossings/crossings.toml, which includes signoff/laitra.toml and adds ss_rc_low and ff_rc_high at the temperature and supply of the specification's ss and ff corners.

The benches are ``osc`` and every deck bench of signoff/laitra.toml: bias, divider, restart, buffer, cp, pfd, pumpdir, hold and balance. The script reads that list from laitra.toml, so the tdac and vwin decks join once they are benches there. The osc figures include the proposed row envelope_hold (``envelope_min_ratio``, at least 0.5) and the stated supply pushing, which are not rows of laitra.toml yet.

Results
-------

A bench is met when every row of laitra.toml that it feeds holds at the crossing. CPU times are those of each ``signoff sim`` run with its ngspice, from the same runs, on a machine shared with seven other jobs.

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
     - 3
     - ``signoff sim signoff/laitra.toml bias --corner ss --at temp=-40 --at vdd=1.71``
   * - slow_cold
     - divider
     - no feedback edge at any input frequency (div16_tspc does not toggle)
     - no figures
     - 17
     - ``signoff sim signoff/laitra.toml divider --corner ss --at temp=-40 --at vdd=1.71``
   * - slow_cold
     - restart
     - no feedback edge after the release (div16_tspc does not toggle)
     - no figures
     - 9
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
     - 3
     - ``signoff sim signoff/laitra.toml bias --corner ff --at temp=125 --at vdd=1.71``
   * - fast_hot_low
     - divider
     - divider_ratio 32; divider_ratio_low 32; divider_ratio_high 32
     - met
     - 46
     - ``signoff sim signoff/laitra.toml divider --corner ff --at temp=125 --at vdd=1.71``
   * - fast_hot_low
     - restart
     - restart_latency 8.41 ns
     - met
     - 11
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
     - 3
     - ``signoff sim build/crossings/crossings.toml bias --corner ss_rc_low``
   * - ss_passives_low
     - divider
     - divider_ratio 0 (missed); divider_ratio_low 0 (missed); divider_ratio_high 32
     - not met
     - 17
     - ``signoff sim build/crossings/crossings.toml divider --corner ss_rc_low``
   * - ss_passives_low
     - restart
     - restart_latency 8.796 ns
     - met
     - 10
     - ``signoff sim build/crossings/crossings.toml restart --corner ss_rc_low``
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
     - refused: code 0 still collapses and recovers 17 to 20 ns after the kick
     - no figures
     - 344
     - ``signoff sim build/crossings/crossings.toml osc --corner ff_rc_high``
   * - ff_passives_high
     - bias
     - bias_current 34.15 uA (missed); bias_startup 19.3 ns
     - not met
     - 3
     - ``signoff sim build/crossings/crossings.toml bias --corner ff_rc_high``
   * - ff_passives_high
     - divider
     - divider_ratio 32; divider_ratio_low 32; divider_ratio_high 32
     - met
     - 43
     - ``signoff sim build/crossings/crossings.toml divider --corner ff_rc_high``
   * - ff_passives_high
     - restart
     - restart_latency 8.365 ns
     - met
     - 11
     - ``signoff sim build/crossings/crossings.toml restart --corner ff_rc_high``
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

What stops working
------------------

**div16_tspc at slow_cold.** Neither the divider deck nor the restart deck sees a feedback edge at ss, -40 C and 1.71 V. div2_cml still toggles (0.85 V of differential swing at 4 GHz), but the self-biased input inverter of div16_tspc swings only 0.38 V and the squaring inverter behind it 0.61 V, so the clock gate's output swings 0.5 V about 0.21 V and the first TSPC stage never toggles. The same deck at the same crossing toggles at 1.8 V. With the input inverters (xpip, xnip, xpin, xnin) and the squaring inverter (xpib, xnib) at twice their width, the input inverter swings 0.60 V, the squaring inverter 1.68 V, and the fourth stage toggles (hand run of the divider deck at 4 GHz with signoff's slow_cold header). We propose that change for circuits/div16_tspc.sp, to be rerun with the divider and restart decks at the three corners.

**Bias current.** The beta multiplier's current goes as 1/(mu R^2), and the specification's corners pair mobility and resistance so that they partly cancel. At the crossings the current runs from 34 uA (slow_cold and ff_passives_high) to 83 uA (ss_passives_low), against 40 to 60 uA. The pump at trim 8 follows it, from 440 to 1081 uA against 607 to 741 uA, while its mismatch stays within 1.1 %. The trim table is indexed by the band code, which tells the capacitance corner and so the passives, but not the transistors or the temperature. The loop's bandwidth at these crossings is not measured yet (bench model). A bias current with less spread, for example a beta multiplier whose resistor has a positive temperature coefficient, is the candidate fix. This stays open.

**Divider deck window.** At ss_passives_low the divider rows at 3.6 and 4.0 GHz read 0, because the third feedback edge falls after the end of the deck's run. The first edge comes about 10.3 ns after the release, so at 4 GHz the third is due at 27.3 ns, after the 27 ns of 2 ns plus 100 input cycles. The chain divides by 32 at 4.4 GHz in the same run, and the restart deck gives 8.80 ns at this crossing. The window is short at every crossing (at fast_hot_low the third edge at 3.6 GHz lands at 28.4 of 29.8 ns), so we propose 2 ns plus 120 input cycles in benches/decks/div_chain.sp.

**Oscillator after the kick at ff_passives_high.** Bench osc refuses code 0, whose envelope still collapses and recovers 17 to 20 ns after the kick. The next section gives the cause and the fix.

Every other bench met its rows at every crossing.

Oscillator envelope
-------------------

Bench osc reads a frequency only over the last 3 ns of a hold whose envelope has settled. The envelope is half the peak-to-peak of the differential tank voltage in bins of 0.3 ns, which is longer than the period of any band and needs no zero crossing, so a dead stretch reads as a small envelope. A window is settled when it holds at least 8 bins within 3 % of their mean, and a window that is not settled stops the bench with its spread. The band table holds 20 ns after the kick and 12 ns after each vctrl step. The bench used to read 1.5 ns after each step. On the core before the tracking varactors, that put code 0 at 4.69 GHz at tt where the settled reading is 4.54 GHz, and chose band 18 in place of 15.

After the kick that starts each run the core can lose its oscillation and regain it several times before it settles. At tt and -40 C code 0 falls from 1.42 to 0.03 V within 5 ns, recovers, falls again near 11 ns and settles at 1.36 V by 14 ns. At ff_passives_high it dies for 4 ns and settles only after 27 ns, which is longer than the first hold. The cause is a common-mode loop through the switched tails. The kick puts the tanks at full swing while the inverter rail and the trip bias are still at their rest values. As the inverters start to draw current the rail falls and with it their trip point, while the tank's common mode rises with the common-source node. The 200 fF couplings carry that rise onto the inverter inputs, and through the 4 kOhm bias resistors onto the trip node as well. The inverter outputs then stay low, both tails turn off, the common-source node rises to about 1 V and the swing collapses until the couplings have discharged.

Lower bias resistors (1 and 2 kOhm), four times the trip decoupling, and a trip bias at 0.75 in place of 0.85 of the replica's trip point did not remove the collapse. A fixed tail of 1 mA a tank did: an nfet_01v8 of w=80, l=1, nf=20 from each common-source node to vss with its gate on itail, twenty times the 50 uA reference. With it code 0 settles within 2 ns of the kick with no dip, both at ff_passives_high and at slow_cold, where the core without it falls to 0.08 V. Half that floor still left a dip to 0.42 V at ff_passives_high. The floor costs about 2 mA of supply current and leaves part of the tail current unswitched, so its effect on phase noise (stretch row pn_tail_gain) has to be measured before it goes into the core. These kick runs are schematic hand runs of the bench's deck at code 0 and vctrl 0.4 V with signoff's headers and .spiceinit. On a copy of this tree whose core carries the floor, bench osc completes at ff_passives_high with every row met (band_low 3.532 GHz, band_high 4.590 GHz, band_overlap 321 %), envelope_min_ratio 0.967 and pushing -223 MHz/V (schematic, ``signoff sim build/crossings/crossings.toml osc --corner ff_rc_high`` in that copy, 494 s). In the same copy at tt and ss every osc row is still met, the bank moves down by 40 to 110 MHz and the lock band from 15 to 13 at tt and from 10 to 9 at ss, the settled amplitude rises from 1.23 to 1.49 V at tt, and the start-up from rest takes 50 and 69 ns in place of 42 and 59 ns.

Steps from a settled state do not disturb the present core. Bench osc holds each of codes 0 and 31 and the lock band for 24 ns after the kick at vctrl 0.4 V, steps vctrl to vdd - 0.4 V and back in 100 ps, then the supply down by 5 % and back, holds each level for 16 ns, and prints the lowest envelope after any step as a share of the settled envelope before it (envelope_min_ratio). The proposed row envelope_hold asks for at least 0.5.

.. list-table::
   :header-rows: 1

   * - Corner or crossing
     - envelope_min_ratio
     - pushing_mhz_v
     - Lock band
     - osc CPU (s)
   * - tt
     - 0.937
     - -248.5
     - 15
     - 528
   * - ss
     - 0.873
     - -172.0
     - 10
     - 442
   * - ff
     - 0.966
     - -236.0
     - 20
     - 538
   * - slow_cold
     - 0.941
     - -149.2
     - 18
     - 522
   * - fast_hot_low
     - 0.928
     - -167.5
     - 10
     - 516
   * - ss_passives_low
     - 0.922
     - -261.4
     - 14
     - 461
   * - ff_passives_high
     - none, code 0 refused
     - none
     - none
     - 
   * - ff_passives_high, core with the 1 mA floor
     - 0.967
     - -223.3
     - 14
     - 494

The first three rows come from ``signoff sim signoff/laitra.toml osc --corner tt`` (and ss, ff), the others from the crossings' commands in the table above, all on the schematic. The CPU time is the one that the bench prints (ngspice's analysis time). The lowest ratio follows a supply step everywhere: the return from 95 % to 100 % at tt, ss and slow_cold, the drop to 95 % at ff, fast_hot_low and ss_passives_low.

Supply pushing
--------------

The varactor wells sit on vdd, so the supply moves the tanks. Bench osc measures the pushing at the lock band with vctrl held at the lock point, the vctrl at which the band's table crosses 4.0 GHz. Two runs from the kick, at vdd - 25 mV and vdd + 25 mV, are read over 52 to 56 ns and 56 to 60 ns, and the two readings must agree within 10 % (or 2 MHz/V), because the frequency still creeps for tens of nanoseconds after the kick at -40 C. In every osc run vtrack comes from two 15 kOhm resistors across the supply, the reset code's nominal with about the DAC's output resistance, so it follows the supply as the DAC's string does.

The pushing is -149 to -261 MHz/V over the corners and crossings above, the same order as Kvco. At tt most of it comes through vtrack. With vtrack held at 0.9 V through 7.5 kOhm, the same two runs give -71.0 MHz/V against -248.5 MHz/V (schematic, hand run of the bench's pushing deck at tt). Half of any supply change reaches the tracking varactors through the DAC's string, so a 10 mV step moves the oscillator by about 2.5 MHz until the loop corrects it. A DAC string fed from a supply-independent reference would leave about 29 % of it. This is open for the tdac and the loop's supply rejection.
