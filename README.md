# jacamar

jacamar is an injection-locked ring clock multiplier for the clock and strobe
path of a DRAM interface PHY. It takes a 400 MHz reference and delivers
quadrature clocks at 3.2, 4.0 or 4.8 GHz (N = 8, 10, 12) on the ASAP7
predictive FinFET kit at 0.7 V +-5 %, -40 to 125 C. A short pulse realigns a
four-stage pseudo-differential ring once per reference period, while a PFD
and charge pump park the ring's free-running frequency on N x fref through
matched replica paths, so the realignment does almost no work. A control
block in SystemVerilog powers the ring up, picks its capacitor band by
counting divided cycles, closes the tracking loop, turns injection on and
watches lock.

## 1. Block diagram

```
ref_in -> refbuf -> pulsegen --inj---------------------------------> ring stage 0 switch (5 fins)
                       '--rep/repb on vrep -> tapstage -> ref_tap -> pfd.ref (retime replica)
                                                          '-> outbuf dummy
ring ph0 ph2 ph4 ph6 -> tapstage x4 -> outbuf x4 -> ck_i ck_q ck_ib ck_qb (25 fF each)
                           |      '-> monitor (XOR, RC) -> avg -> comparator <- dac
                           '- tap0 -> divider (TSPC /2 then /4 /5 /6, retime on ph0)
                                        -> div_pfd -> pfd.fb, div_clk -> logic
pfd -> chargepump (1.6 or 6.5 uA, own reference) -> filter (160 kohm or R/11) -> vctrl
vctrl -> bias (steered pair) -> vtop -> ring;  vtop -> 2 kohm, 1 pF -> vrep
logic: band[5:0] n_sel pw ring_en start div_rst inj_en cp_en cp_hi locked preset mon_en swap cmp_clk code[5:0]
```

Every analog block is a hand-written SPICE subcircuit in `spice/`, one block
a file, on the kit's BSIM-CMG devices, with junction area and perimeter on
every device and a wire load on every local net. `spice/jacamar.sp` wires
them. The logic is in `rtl/`, one module a file, and the loop model is the
Python package `model/`.

## 2. Results

The figures below come from the schematic (no layout is drawn) and from the
model, from `signoff run signoff/jacamar.toml` on this commit's netlists as
`.ci/run` runs it on a clean clone. Loop figures are from the loop bench
(N = 12, 40 reference cycles of the whole transistor loop, 3 ps steps), ring
figures from the ring bench (worst of -40 C and 125 C), model figures from
the model bench (the model on that corner's block measurements), and the
pump rows from the charge-pump bench. A row marked open stands in
`signoff/pending`.

| Row | Limit | Source | tt | ss | ff | Status |
|---|---|---|---|---|---|---|
| lock_tt, lock (phase drift, last 10 cycles) | <= 3.6 deg | schematic | 43.6 | 407.6 | 5.9 | open |
| lock_count (cycles per reference) | = 12 | schematic | 12.000 | 11.900 | 12.000 | open at ss |
| lock_correction (sign) | >= +1 | schematic | -1 | +1 | +1 | open at tt |
| lock_step (starting error) | >= 30 deg | schematic | -64.4 | 100.1 | 74.8 | open at tt |
| lock_residual (largest correction, last 10) | <= 0.018 cycle | schematic | 0.028 | 0.034 | 0.011 | open at tt, ss |
| lock_wide (cycles with wide high, last 10) | <= 0 | schematic | 10 | 10 | 0 | open at tt, ss |
| spur | <= -35 dBc | schematic | -33.4 | -27.8 | -40.0 | open at tt, ss |
| power (tt only) | <= 7 mW (stretch 5) | schematic | 1.04 | 0.76 | 1.48 | met, stretch met |
| agreement (model against the loop's phase step) | <= 20 % | model and schematic | 207 | 82 | 56 | open |
| band_low (ring.fmin_ghz) | <= 3.2 GHz | schematic | 1.75 | 1.09 | 2.82 | met |
| band_high (ring.fmax_ghz) | >= 4.8 GHz | schematic | 7.19 | 5.63 | 8.87 | met |
| band_overlap (ring.overlap_pct) | >= 10 % | schematic | 59.7 | 48.7 | 70.0 | met |
| jitter (10 kHz to 200 MHz, estimate) | <= 4 ps (stretch 3) | model | 0.78 | 1.07 | 0.79 | met, stretch met |
| lock_time | <= 2 us | model | 1.63 | 1.80 | 1.50 | met |
| phase_margin (LOCKED) | >= 55 deg | model | 88.3 | 85.5 | 77.7 | met |
| track_phase_margin (TRACK) | >= 45 deg | model | 57.6 | 58.3 | 57.5 | met |
| bandwidth_tt, bandwidth (LOCKED crossing) | 3.6 to 4.4 MHz at tt, 2 to 8 MHz | model | 3.92 | 3.78 | 7.73 | met |
| cp_mismatch (own row) | within +-5 % | schematic | 0.12 | 0.38 | 0.06 | met |
| cp_reset_charge (own row) | within +-1 ps | schematic | 6.0 | 7.1 | 7.4 | open |
| logic_bench, logic_cases, reset_test | 0 failures, >= 4 cases, 0 unknowns | RTL in Icarus around the model | 0 of 18, 0 unknowns | | | met |

The jitter figure is an estimate from simulated sensitivities and device
noise: the ring's impulse sensitivity from charge kicks in one transient,
and each device's noise from .noise at bias points of the cycle, because
ngspice has no periodic noise analysis and its devices are silent in
transient. Phase noise by source at ss, the worst corner, is plotted in
`doc/phase_noise.png`.

The whole loop locks at ff and does not settle within 40 reference cycles at
tt and ss. At tt the pump's net charge stays near zero while the PFD shows
over 20 ps of net dn time each cycle, which the pump bench with a fixed
output does not show (design notes 8.3). Quadrature, duty, the monitor and
the logic's layout flow are not built yet, and their rows are open.

The loop was also run once at N = 8 and N = 10 (`make loop CORNER=tt N=8`
and the like, schematic, the same netlists). These runs gate nothing. At ss
both stopped in their pilot run, because the divider is released at 1 ns,
before the slower ss ring gives it clock edges, and they are listed in
`signoff/pending`.

| Corner, N | phase drift (deg) | cycles per reference | correction sign | residual correction (cycle) | wide, last 10 | spur (dBc) | power (mW) |
|---|---|---|---|---|---|---|---|
| tt, 8 | 179.2 | 8.000 | -1 | 0.032 | 9 | -39.5 | 0.91 |
| tt, 10 | 111.7 | 10.000 | -1 | 0.037 | 10 | -34.6 | 0.97 |
| ff, 8 | 1.8 | 8.000 | +1 | 0.003 | 0 | -43.8 | 1.33 |
| ff, 10 | 4.5 | 10.000 | +1 | 0.006 | 0 | -42.5 | 1.40 |

The band tuning curves at tt and 25 C (ring bench), the lock transient of the
tt loop run and the model's phase noise by source at ss are plotted below.
The first two are written by `doc/plots.py` and the third by
`doc/plots_noise.py`.

![Band tuning curves at tt](doc/tuning_tt.png)

![Lock transient at tt](doc/lock_tt.png)

![Phase noise by source at ss](doc/phase_noise.png)

## 3. Use

Two commands do all the set-up on a fresh machine. Each installs the Python
packages it needs (numpy, scipy, matplotlib, pytest, cocotb) on first call.

| Command | What it does |
|---|---|
| `make loop CORNER=tt N=12` | band search, locked control voltage, the whole transistor loop for 40 reference cycles, then the model's step comparison |
| `make check` | pytest, then `signoff run signoff/jacamar.toml`, then the pending list |
| `make model CORNER=ss` | the block measurements of one corner and the model's lock time, jitter, margins and bandwidth |
| `make logic` | Yosys check, the cocotb bench around the model and the Icarus reset test |
| `make ring CORNER=ss` | the ring band bench at one corner |
| `make inject CORNER=tt N=12` | phase jump of the free ring against where one realign pulse lands |
| `make bist CORNER=tt` | the monitor bench, then the production-test reading of the frequency monitor (COUNT) and of the quadrature error through the monitor chain |
| `make corners` | every specification row at every corner |
| `make wireload` | after `make corners`, every row again with wire loads doubled, and the margin of each row at both |
| `make crossings` | the block benches at the crossings of the specification's ranges |
| `make plots` | the tuning and lock plots in `doc/` from the last runs |

`make datasheet` belongs to a part that is not built yet and fails with a
message.

## 4. Tools

The project needs ngspice (45, with OSDI), the ASAP7 kit under `$PDK_ROOT`,
Python 3.11, Icarus Verilog, Yosys with read_slang, and `signoff`, the
sign-off command of this machine. `signoff run` judges every row of
`signoff/jacamar.limits.toml` (an unchanged copy of the locked limits) on the
project's benches. Only a last line of SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed stands in `signoff/pending` with its
reason, which CI prints.

## 5. Repository

| Folder | Contents |
|---|---|
| `spice/` | the blocks and the top level |
| `benches/` | bench scripts and decks, and the measurement code |
| `model/` | the loop model: parameters, loop, noise, sequencer counts, plant of the logic bench |
| `rtl/` | the control logic |
| `tb/` | the cocotb bench and the reset test |
| `signoff/` | configuration, locked limits copy, pending list |
| `tests/` | pytest cases, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | design review, design notes, plots |
