# jacamar

jacamar is an injection-locked ring clock multiplier for the clock and strobe
path of a DRAM interface PHY. It takes a 400 MHz reference and delivers
quadrature clocks at 3.2, 4.0 or 4.8 GHz (N = 8, 10, 12) on the ASAP7
predictive FinFET kit at 0.7 V +-5 %, -40 to 125 C. A short pulse realigns a
four-stage pseudo-differential ring once per reference period, while a PFD
and charge pump park the ring's free-running frequency on N x fref through
matched replica paths, so the realignment does almost no work.

## 1. Block diagram

```
ref_in -> refbuf -> pulsegen --inj---------------------------------> ring stage 0 switch
                       '--rep/repb (ring-like edge) -> tapstage -> pfd.ref (retime replica)
ring ph0 ph2 ph4 ph6 -> tapstage x4 -> outbuf x4 -> ck_i ck_q ck_ib ck_qb (25 fF each)
                           |      '-> monitor (XOR, RC) -> avg -> comparator <- dac
                           '- tap0 -> divider (TSPC /2 then /4 /5 /6, retime on ph0)
                                        -> div_pfd -> pfd.fb, div_clk -> logic
pfd -> chargepump (5 or 22 uA) -> filter (R or R/8) -> vctrl -> bias -> vtop -> ring
```

Every analog block is a hand-written SPICE subcircuit in `spice/`, one block
a file, on the kit's BSIM-CMG devices. `spice/jacamar.sp` wires them.

## 2. Results

The figures below come from the schematic (no layout is drawn) in ngspice,
from the runs named in each row. Loop figures are from `signoff run
signoff/jacamar.toml` on this commit's netlists (loop bench, 40 reference
cycles at N = 12 on transistors, 3 ps steps). Ring figures are from the same
run's ring bench. A row marked open stands in `signoff/pending`.

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| lock_tt and lock, phase_drift_deg | <= 3.6 deg | 0.04 | 0.43 | did not run | met at tt and ss; ff open |
| lock_count, cycles_per_ref | = 12 | 12.000 | 12.000 | did not run | met at tt and ss; ff open |
| lock_correction, correction_sign | >= +1 | +1 | +1 | did not run | met at tt and ss; ff open |
| lock_step, initial_error_deg | >= 30 deg | 84.0 | 93.3 | did not run | met at tt and ss; ff open |
| spur, spur_dbc | <= -35 dBc | -33.8 | -32.7 | did not run | open |
| power, power_mw (tt only) | <= 7 mW (stretch 5) | 0.81 | 0.61 | did not run | met, stretch met |
| residual correction, last 10 edges (cycle) | under 0.018 (plan) | 0.0040 | 0.0068 | did not run | printed |
| loop bench CPU time (s) | 25 min (plan) | 1567 | 1467 | did not run | printed |
| band_low, ring.fmin_ghz (worst of -40 C and 125 C) | <= 3.2 GHz | 1.80 | 1.13 | 2.87 | met |
| band_high, ring.fmax_ghz (worst of -40 C and 125 C) | >= 4.8 GHz | 6.78 | 5.41 | 8.2 | met |
| band_overlap, ring.overlap_pct (worst of -40 C and 125 C) | >= 10 % | 46.7 | 26.9 | 63.8 | met |

At ff the loop run stops on a time step of ngspice at the bench's 3 ps step
and runs at 1 ps, where 40 cycles would take well over an hour, so ff needs
the two-run form of the specification, which is not built. The loop bench
took 1567 CPU-seconds at tt in that sign-off run, with nine benches sharing
the machine, and 1393 to 1418 CPU-seconds when run alone.

Jitter, lock time, phase margin, bandwidth and the model's agreement come
from the model, and quadrature, duty and the monitor from their own benches.
None of these is built yet, and their rows are open.

The loop was also run once at tt for N = 8 and N = 10 (`make loop CORNER=tt
N=8` and `N=10`, schematic). Both runs stopped 0.3 ns short of the 41st
reference edge, so their figures are taken over the first 39 cycles, with
the drift over cycles 29 to 39. These runs gate nothing.

| N | phase drift (deg) | cycles per reference | correction sign | starting error (deg) | spur (dBc) | power (mW) |
|---|---|---|---|---|---|---|
| 8 | 0.35 | 8.000 | +1 | 65.5 | -34.5 | 0.71 |
| 10 | 0.44 | 10.000 | +1 | 67.5 | -33.5 | 0.76 |

The band tuning curves at tt and 25 C (`make ring CORNER=tt`) and the lock
transient of the tt loop run are plotted below. Both plots are written by
`doc/plots.py`.

![Band tuning curves at tt](doc/tuning_tt.png)

![Lock transient at tt](doc/lock_tt.png)

## 3. Use

Two commands do all the set-up on a fresh machine. Each installs the Python
packages it needs (numpy, scipy, matplotlib, pytest) on first call.

| Command | What it does |
|---|---|
| `make loop CORNER=tt N=12` | band search, locked control voltage, then the whole transistor loop for 40 reference cycles |
| `make check` | pytest, then `signoff run signoff/jacamar.toml`, then the pending list |
| `make ring CORNER=ss` | the ring band bench at one corner |
| `make inject CORNER=tt` | phase jump of the free ring against where one realign pulse lands |
| `make corners` | every specification row at every corner |
| `make wireload` | the rows with wire loads doubled |
| `make plots` | the PNG plots in `doc/` from the last runs |

`make model`, `make bist` and `make datasheet` belong to parts that are not
built yet and fail with a message.

## 4. Tools

The project needs ngspice (45, with OSDI), the ASAP7 kit under `$PDK_ROOT`,
Python 3.11 and `signoff`, the sign-off command of this machine. `signoff run`
judges every row of `signoff/jacamar.limits.toml` (an unchanged copy of the
locked limits) on the project's benches. Only a last line of SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending` with its reason, which CI prints.

## 5. Repository

| Folder | Contents |
|---|---|
| `spice/` | the blocks and the top level |
| `benches/` | bench scripts and decks, and the measurement code |
| `signoff/` | configuration, locked limits copy, pending list |
| `tests/` | pytest cases, test inputs in `tests/cases/` |
| `doc/` | design review, design notes, plots |
