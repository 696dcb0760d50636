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
                       '--rep/repb on vrep -> tapstage -> ref_tap -> divbuf -> pfd.ref (retime replica)
                                                          '-> outbuf dummy (25 fF)
ring ph0 ph2 ph4 ph6 -> tapstage x4 -> outbuf x4 -> ck_i ck_q ck_ib ck_qb (25 fF each)
                           |      '-> monitor (XOR, RC) -> avg -> comparator <- dac
                           '- tap0 -> divbuf -> divider (TSPC /2 then /4 /5 /6, retime on ph0)
                              (taps 2, 4 and 6 drive the same divbuf, unloaded)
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
model. Unless a row says otherwise they are from the clean-clone CI run of
commit 34df9be (`HOME=$(mktemp -d) bash .ci/run`, every bench through
`signoff run signoff/jacamar.toml`). In that run the loop bench at ss stopped
on its one-hour run limit, because a second sign-off run and helper runs
shared the machine; the ss lock and spur figures are therefore from a loop
run of this commit's netlists after the CI run (`CORNER=ss python3
benches/loop.py --mode loop`), the ss agreement figure from the loop run on
the previous crossing stage (section 8.9 of doc/design_notes.rst), and the
quadrature bench at ff, stopped the same way, is from `make quadrature
CORNER=ff` on this commit's cells. Ring figures are the worst of -40 C and
125 C. A row marked open stands in `signoff/pending`.

| Row | Limit | Source | tt | ss | ff | Status |
|---|---|---|---|---|---|---|
| lock_tt, lock (phase drift, last 10 cycles) | <= 3.6 deg | schematic | 2.24 | 0.28 | 0.10 | met |
| lock_count (cycles per reference) | = 12 | schematic | 12.000 | 12.000 | 12.000 | met |
| lock_correction (sign) | >= +1 | schematic | +1 | +1 | +1 | met |
| lock_step (starting error) | >= 30 deg | schematic | 89.4 | 102.5 | 84.1 | met |
| lock_residual (largest correction, last 10) | <= 0.018 cycle | schematic | 0.0106 | 0.0121 | 0.0043 | met |
| lock_wide (cycles with wide high, last 10) | <= 0 | schematic | 0 | 0 | 0 | met |
| spur | <= -35 dBc | schematic | -37.2 | -35.6 | -43.1 | met |
| power (tt only) | <= 7 mW (stretch 5) | schematic | 1.22 | 0.77 | 1.76 | met, stretch met |
| agreement (model against the loop's phase step) | <= 20 % | model and schematic | 18.0 | 25.8 | 14.0 | open at ss |
| band_low (ring.fmin_ghz) | <= 3.2 GHz | schematic | 1.75 | 1.09 | 2.82 | met |
| band_high (ring.fmax_ghz) | >= 4.8 GHz | schematic | 7.17 | 5.62 | 8.84 | met |
| band_overlap (ring.overlap_pct) | >= 10 % | schematic | 59.7 | 48.7 | 70.0 | met |
| jitter (10 kHz to 200 MHz, estimate) | <= 4 ps (stretch 3) | model | 0.77 | 1.10 | 0.78 | met, stretch met |
| lock_time | <= 2 us | model | 1.61 | 2.40 | 1.49 | open at ss |
| phase_margin (LOCKED) | >= 55 deg | model | 88.0 | 85.1 | 77.0 | met |
| track_phase_margin (TRACK) | >= 45 deg | model | 57.9 | 58.6 | 57.3 | met |
| bandwidth_tt, bandwidth (LOCKED crossing) | 3.6 to 4.4 MHz at tt, 2 to 8 MHz | model | 3.84 | 3.71 | 7.87 | met |
| monitor (reading against direct skew) | <= 2.5 deg | schematic, 16 seeds | 1.54 | 2.28 | 1.27 | met |
| monitor_range | >= 20 deg | schematic, 16 seeds | 25.0 | 22.5 | 25.0 | met |
| quadrature | <= 4 deg | schematic, 16 seeds | 1.49 | 2.07 | 1.01 | met |
| duty_low, duty_high | 47 to 53 % | schematic, 16 seeds | 50.4 to 52.4 | 50.0 to 52.5 | 50.8 to 52.3 | met |
| cp_mismatch (own row) | within +-5 % | schematic | 0.12 | 0.38 | 0.06 | met |
| cp_reset_charge (own row) | within +-1 ps | schematic | 5.8 | 7.0 | 7.1 | open |
| cp_startup (own row) | <= 20 ns | schematic | 10.3 | 14.2 | 6.7 | met |
| logic_bench, logic_cases, reset_test | 0 failures, >= 4 cases, 0 unknowns | RTL in Icarus around the model | 0 failures, 0 unknowns | | | met |
| setup_slack, hold_slack, route, flow_derate, flow_period | | OpenROAD flow | | | | not built |

The loop bench also reads the nominal chip's I to Q error over its last two
reference periods: 0.49, 0.48 and 0.33 deg at tt, ss and ff (same runs).

The jitter figure is an estimate from simulated sensitivities and device
noise: the ring's impulse sensitivity from charge kicks in one transient,
and each device's noise from .noise at bias points of the cycle, because
ngspice has no periodic noise analysis and its devices are silent in
transient. Phase noise by source at ss, the worst corner, is plotted in
`doc/phase_noise.png`. The logic's layout flow is not built yet, and its
rows are open.

The loop was also run once at N = 8 and N = 10 at every corner (`make loop
CORNER=tt N=8` and the like, schematic, 60 cycles at ss), on the netlists of
commit 36c887f, before the divider clock buffer and the present crossing
stage; they have not been rerun.
These runs gate nothing. The model's step comparison read 9.8 % at tt and
26.0 % at ss for N = 10 and 29.8 % and 28.7 % at ff for N = 8 and 10; at
N = 8 at tt and ss the model's tuning measurement stopped, because ring
runs 2 mV apart read a falling frequency.

| Corner, N | phase drift (deg) | cycles per reference | correction sign | residual correction (cycle) | wide, last 10 | spur (dBc) | power (mW) |
|---|---|---|---|---|---|---|---|
| tt, 8 | 0.81 | 8.000 | +1 | 0.0071 | 0 | -37.5 | 0.92 |
| tt, 10 | 0.86 | 10.000 | +1 | 0.0086 | 0 | -36.1 | 0.97 |
| ss, 8 | 0.51 | 8.000 | +1 | 0.0141 | 0 | -32.6 | 0.66 |
| ss, 10 | 0.68 | 10.000 | +1 | 0.0109 | 0 | -33.3 | 0.72 |
| ff, 8 | 0.43 | 8.000 | +1 | 0.0011 | 0 | -45.3 | 1.35 |
| ff, 10 | 0.09 | 10.000 | +1 | 0.0022 | 0 | -42.9 | 1.42 |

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
| `make quadrature CORNER=tt` | the quadrature and duty bench over 16 mismatch seeds |
| `make quadrature-loop CORNER=tt SEED=0` | the whole loop bench with one quadrature seed's mismatch, for comparison with that seed's bench figure |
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
