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
bias: beta multiplier --> every reference current
```

| Block | File | What it is |
|---|---|---|
| qvco_core | circuits/qvco_core.sp | Both tanks' active parts: complementary cross-coupled pairs, NMOS coupling pairs, switched tails with their squaring inverters, sliced varactors, 5-bit MIM banks |
| coil | circuits/models/coil.sp | Pi model of one coil, Q = 10 at 4 GHz, outside the drawn core |
| div2_cml | circuits/div2_cml.sp | CML divide-by-2 clocked by I, with a matched dummy input on Q |
| div16_tspc | circuits/div16_tspc.sp | CML-to-CMOS input stage and four TSPC divide-by-2 stages, with restart |
| cml2cmos | circuits/cml2cmos.sp | Differential amplifier and inverter chain, one for I and one for Q |
| pfd | circuits/pfd.sp | Tri-state PFD of kit flip-flops with reset delay, lock-window discriminator, missing-reference hold and clear |
| cp | circuits/cp.sp | Current-steering pump with replica buffer, 4-bit trim, hold and preset |
| lpf | circuits/lpf.sp | Passive second-order filter of res_high_po and cap_mim_m3_1 |
| bias | circuits/bias.sp | Beta multiplier with start-up and enable |

The levels above the leaf cells, the oscillator with its coils (circuits/qvco.sp) and the whole loop (built by benches/loop.py), are include files and decks, never cells. Sign of the loop: the oscillator's frequency falls as vctrl rises, so `up` sinks current from vctrl.

## Results

Only SIGNOFF PASS is signed off. The table below is written by `scripts/results.py` from the report of the last whole `signoff run signoff/laitra.toml`, and says only what that run showed. Rows not met are listed with their reasons in signoff/pending.

<!-- results: begin -->
No run has been recorded yet.
<!-- results: end -->

## Where the design departs from its plan

- The varactor slices are differential across each tank, with their wells on vdd, gates fed from vss and sources and drains from vctrl. Slices with their wells on vctrl and gates on a bias ladder accumulated at the low end of vctrl and gave Kvco of the wrong sign there. The frequency still falls as vctrl rises.
- The squaring inverters' rail is fed by a x40 mirror of `itail` (about 2 mA), not x10, because x10 could not supply the inverters' switching charge. The core stays within its 9 mA budget (6.5 mA at tt in a hand run).
- The PFD has a `clear` input that holds both flip-flops in reset. The loop releases it just after the reference edge that releases the divider, so that edge cannot set `up` for a whole period.
- The bias block has one output for each buffer (`ibias_bufi`, `ibias_bufq`), so that each receiver sinks its own current.

## Running it

The project needs the `signoff` command (the project's sign-off tool, installed on the machine), ngspice, GNU make, Python 3.11 or newer and the SKY130 PDK under `$PDK_ROOT`. Python packages (numpy, scipy, control, cocotb, matplotlib, pytest) are installed into `.venv` by the make targets.

Main job: the whole transistor loop at the typical corner, the results table and the lock plot.

    make all

Tests: the pytest suite, then `signoff run` whole on every configuration in signoff/.

    make test

CI runs `bash .ci/run`, which installs the system packages and calls `make test`.

## Benches

| Bench | Kind | What it prints |
|---|---|---|
| osc | command, cells qvco_core and bias | band table edges, overlap, signed Kvco of the locking band, start-up from rest, I/Q rotation |
| loop | command, every block | whole transistor loop after a 0.5 ns reference step: locked, settling, peak, power, and the same figures from the linear model fed by the corner's blocks |
| loop_behavioural | command, cell lpf | the loop on behavioural stand-ins around the real filter, used only while closing the loop; no row uses it |

The short block decks in benches/decks/ are run by hand with ngspice while designing.
