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

The project needs `signoff`, the sign-off command of this machine, to judge
it, and only a last line of SIGNOFF PASS from that command is signed off.
The release check, `signoff run signoff/jacamar.toml --release`, last ended
SIGNOFF FAIL (section 2 names the run and the rows that hold it back).

## 1. Block diagram

```
ref_in -> refbuf -> pulsegen --inj---------------------------------> ring stage 0 switch (ph0 to ph4, 5 fins)
                       '--rep/repb on vrep -> tapstage -> ref_tap -> divbuf -> pfd.ref (retime replica)
ring ph0/ph4 -> tapstage -> tap0 -> divbuf -> divider (TSPC /2 then /4 /5 /6, retime on ph0)
                                        -> div_pfd -> pfd.fb, div_clk -> logic
ring ph1 ph3 ph5 ph7 -> tapstage x4 -> outbuf x4 -> ck_i ck_q ck_ib ck_qb (25 fF each)
                           |              '-> monitor (XOR, RC) -> avg -> comparator <- dac
                           '- each output tap and a dummy stage on ph2/ph6 drive a divbuf dummy
pfd -> chargepump (1.6 or 4.9 uA, own reference) -> filter (160 kohm or R/11) -> vctrl
vctrl -> bias (steered pair) -> vtop -> ring;  vtop -> 2 kohm, 1 pF -> vrep
logic: band[5:0] n_sel pw ring_en start div_rst inj_en cp_en cp_hi locked preset mon_en swap cmp_clk code[5:0]
```

Every analog block is a hand-written SPICE subcircuit in `spice/`, one block
a file, on the kit's BSIM-CMG devices, with junction area and perimeter on
every device and a wire load on every local net. `spice/jacamar.sp` wires
them. The logic is in `rtl/`, one module a file, and the loop model is the
Python package `model/`.

## 2. Results

The table below gives every row of the specification at tt, ss and ff, each
the worst over the row's temperature ends and supplies at that corner. The
analog figures come from the schematic (no analog layout is drawn) and from
the loop model, and the logic's from its RTL and its OpenROAD flow. The
table is written by `make datasheet` from the clean-clone CI run of
commit a2cd23b (`HOME=$(mktemp -d) bash .ci/run` on this 8-core machine,
every bench through `signoff run signoff/jacamar.toml`), which ended
SIGNOFF OPEN with exit 0: 33 of 35 rows met, the other two in
`signoff/pending`, and all four planted faults caught. A row
that is not met stands in `signoff/pending` with its reason, which CI
prints. `doc/datasheet.rst` holds the same table with each row's wording,
the planted faults, the wire-load margins and the crossing runs (both made
before the generator of design notes 3.14, and named there) and the open
items.

<!-- results begin: written by doc/datasheet.py -->

The table below is written by `make datasheet` from the clean-clone CI run of commit e50ee2c.

| Row | Limit | Source | tt | ss | ff | Status |
|---|---|---|---|---|---|---|
| cp_mismatch | -5 to 5 % | schematic | 0.096 | 0.319 | 0.047 | met on the schematic |
| cp_reset_charge | -1 to 1 ps | schematic | 5.705 | 6.671 | 6.651 | missed on the schematic |
| cp_startup | <= 20 ns | schematic | 12.48 | 17.25 | 8.088 | met on the schematic |
| lock_tt | <= 3.6 deg | schematic | 1.695 | - | - | met on the schematic |
| lock | <= 3.6 deg | schematic | 1.695 | 1.62 | 1.204 | met on the schematic |
| lock_count | = 12 cycles | schematic | 12 | 12 | 12 | met on the schematic |
| lock_correction | >= 1 sign | schematic | 1 | 1 | 1 | met on the schematic |
| lock_step | >= 30 deg | schematic | 57.74 | 64.15 | 63.34 | met on the schematic |
| lock_residual | <= 0.018 cycle | schematic | 0.00165 | 0.00439 | 0.00533 | met on the schematic |
| lock_wide | <= 0 cycles | schematic | 0 | 0 | 0 | met on the schematic |
| spur | <= -35 dBc | schematic | -60.97 | -45.95 | -45.49 | met on the schematic |
| power | <= 7 mW | schematic | 1.365 | - | - | met on the schematic |
| power_stretch | <= 5 mW | schematic | 1.365 | - | - | stretch, met on the schematic (stretch) |
| agreement | <= 20 % | model and schematic | 13.01 | 16.96 | 26.04 | missed on the schematic |
| band_low | <= 3.2 GHz | schematic | 1.741 | 1.088 | 2.795 | met on the schematic |
| band_high | >= 4.8 GHz | schematic | 7.04 | 5.518 | 8.676 | met on the schematic |
| band_overlap | >= 10 % | schematic | 60.78 | 49.48 | 70.76 | met on the schematic |
| quadrature | <= 4 deg | schematic, 16 seeds | 1.125 | 1.828 | 0.859 | met on the schematic |
| duty_low | >= 47 % | schematic, 16 seeds | 50.49 | 50.13 | 50.52 | met on the schematic |
| duty_high | <= 53 % | schematic, 16 seeds | 52.57 | 52.81 | 52.3 | met on the schematic |
| jitter | <= 4 ps | model | 0.7644 | 1.189 | 0.687 | met on the schematic; the figures leave out the bias block's noise on vtop, and with it counted the jitter row fails at ss (signoff/pending, jitter_bias_noise) |
| jitter_stretch | <= 3 ps | model | 0.7644 | 1.189 | 0.687 | stretch, met on the schematic (stretch); the figures leave out the bias block's noise on vtop, and with it counted the jitter row fails at ss (signoff/pending, jitter_bias_noise) |
| lock_time | <= 2 us | model | 1.593 | 1.735 | 1.485 | met on the schematic |
| phase_margin | >= 55 deg | model | 86.53 | 79.1 | 81.54 | met on the schematic |
| track_phase_margin | >= 45 deg | model | 56.63 | 58.31 | 56.11 | met on the schematic |
| bandwidth_tt | 3.6 to 4.4 MHz | model | 4.351 | - | - | met on the schematic |
| bandwidth | 2 to 8 MHz | model | 4.351 | 4.318 | 6.383 | met on the schematic |
| monitor | <= 2.5 deg | schematic, 16 seeds | 1.543 | 2.28 | 1.269 | met on the schematic |
| monitor_range | >= 20 deg | schematic, 16 seeds | 24.99 | 22.5 | 24.99 | met on the schematic |
| logic_bench | <= 0 cases | RTL in Icarus | 0 | - | - | met |
| logic_cases | >= 4 cases | RTL in Icarus | 34 | - | - | met |
| reset_test | <= 0 bits | RTL in Icarus | 0 | - | - | met |
| setup_slack | >= 0 ps | OpenROAD flow | 443.2 | - | - | met |
| hold_slack | >= 0 ps | OpenROAD flow | 24.22 | - | - | met |
| route | <= 0 violations | OpenROAD flow | 0 | - | - | met |
| flow_derate | >= 5 % | OpenROAD flow | 5 | - | - | met |
| flow_period | <= 2.5 ns | OpenROAD flow | 2.5 | - | - | met |

<!-- results end -->

The release check, `signoff run signoff/jacamar.toml --release`, was last
run in a clean clone of commit 3cd548b with an empty HOME, and ended
SIGNOFF FAIL with exit 1 on the two rows open then, agreement and
cp_reset_charge, which the release bars do not excuse. It was not run on
the present circuit, where both rows are still open (agreement reads 26.04 % at ff and cp_reset_charge 6.671 ps at ss in the CI run of commit a2cd23b). Every
other item of `signoff/pending` also stands between this design and a
release.

The model reads the PFD on the ring's phase before the realign pulse, which
is what the divider captures, with the PFD's slope and the LOCKED pump's
charge per unit width measured at every corner (design notes 8.12). On that
gain the LOCKED pump carries 4.9 uA at tt (12 fins in its mirror) and C1 is
0.45 pF. The loop bench fits the same two gains on its own transistor edges
and prints the crossing that they give beside the model's. The fitted
crossing lies 18.8, 15.8 and 14.6 % below the model's at tt, ss and ff
(signoff/pending, loop_gain_witness); the pump standing-charge deck, with
the real PFD, reads the pump's share of its current 15 % below the model's
pump deck at ff (design notes 1.10). bandwidth_tt reads 4.351 MHz against
4.4.

The realign switch clamps the ring pair ph0 and ph4, and the output clocks
come from the odd phases, one stage on, because the clamped pair's crossing
within the pulse had put one ck_i edge a reference period 5.4 ps early at
ss, the ss spur's source (design notes 3.11). The spur row takes the worst
of both edges of all four outputs. The pulse generator's delay and replica
stages carry four times their fins with a fixed load in place of the wire,
so doubled wire loads widen the pulse by 3.9, 7.0 and 2.0 ps at tt, ss and
ff instead of 13.4, 24.1 and 7.2, and the loop holds its lock with them
(design notes 3.14). The pump's switch gates used to leave +13.9 aC a
reference period in the filter at ff with equal PFD pulses, which parked
the ring off the pulse's zero-work point and set the ff spur at
-35.55 dBc; two gate-kick dummies leave -0.3 aC there (design notes 1.10).

Each loop run starts with the ring 60 deg early and its free frequency
2 MHz slow at ss and 2 MHz fast at tt and ff. The run stops one reference
period before edge 20, estimates its own settled phase from the phases so
far, and steps the reference early so that the ring lands 45 deg behind
that phase, where the advance side of the realignment pulls it in. The step
landed at -46.4, -49.1 and -51.0 deg at tt, ss and ff (design notes 8.13; pending row
late_step_aim_ss). The loop runs leave out the monitor's idle readout (DAC
string and comparator), whose only tie to the loop is the monitor's
average, low with the monitor off, and put in place of the gated monitor a
capacitor on each output clock that takes the same charge as its pin at
the corner; the monitor bench runs the whole chain. The model's step
comparison reads 13.0, 17.0 and 26.0 % on the first step and 12.2, 9.5 and 8.2 % on the late
step at tt, ss and ff, and the row takes the worse. The locked loop's mean
correction over the last 10 edges is +0.0004, +0.0040 and -0.0043 cycle, so the PFD parks the
ring +0.3, +5.7 and -2.9 ps from the pulse's zero-work point (positive: late).
The model prints the reference steps that the realignment law holds from
the settled phase, 57.0, 55.7 and 64.2 deg late and 125.8, 134.5 and 119.2 deg early (design
notes 8.15), and the advance side's hold range (6.53, 3.50 and 8.25 MHz) against the
worst frequency error at the TRACK to LOCKED handover (0.84, 0.79 and 0.62 MHz). The
loop bench also reads the nominal chip's I to Q error over its last two
reference periods: -0.25, -0.15 and -0.24 deg at tt, ss and ff (same runs).

The readout waits six reference cycles (15 ns) after every code change
before it clocks the comparator and starts on code 32, so a conversion
takes 188 reference cycles (470 ns) from go to result. The monitor rows
count the string's residual at that wait (0.012, 0.084 and 0.002 step at
tt, ss and ff) by deciding each trial within it both ways, and CI's one
whole transient at ss runs the split run's worst seed (seed 14 at -20 deg),
which read the split figure to 0.000 deg (design notes 13.11). The
quadrature seeds draw one threshold shift for each device of the ring,
bias, crossing stages and buffers in order, and the crossing stages now
sit on six ring pairs, so every seed's draws from xtap1 on moved (design
notes 14.16).

That run took 35 minutes of wall time and 196 CPU-minutes (bash's time
over `make check`), within CI's budget of 45 minutes and 200 CPU-minutes,
by 4 CPU-minutes, inside this machine's spread from run to run (design
notes 7.6). By bench, in CPU-seconds at tt, ss and ff: loop 937, 984 and
983, quadrature 768, 645 and 1162, monitor 235, 986 and 245, model 321,
310 and 366, charge pump 167 and ring 650 over their runs, logic 71 and
flow 894. The faults took 1954 (flow_density 939, ring_latch 636, cp_ratio
320, search_sign 60). Every loop figure of the table equals that of the
loop runs of design notes 3.14 on commit d90de2d. The CI log prints this
table after the pending list. The logic bench's plants at tt, ss and ff
(`model/corner_plants.py`) were written by `make plants` from the model
bench on commit d90de2d (`signoff sim signoff/jacamar.toml model`), whose
model figures this run repeats, and the logic bench passed its 34 cases on
them (67.4 CPU-seconds, run outside CI).

The logic goes through the kit's stock OpenROAD flow for asap7 by
`flow/run.sh`: synthesis at the slow corner, repair and reports at the slow
and fast corners, ref_clk at 2.5 ns and div_clk at 1 ns as asynchronous
clocks, and a 5 % on-chip variation derate. In the same run it placed 1899
cells on a 24 um square with a worst setup slack of 443.19 ps (slow) and a
worst hold slack of 24.22 ps (fast), and the detailed router left no
violation (design notes 16). The planted fault flow_density packs the same
logic at 82 % utilisation and 0.99 placement density, and the router leaves
two spacing violations, which the route row catches. The flow runs on four
threads, which route the same wires as two (design notes 16.3). The flow's make lvs is
not called, because it fails as installed.

The jitter figure is an estimate from simulated sensitivities and device
noise: the ring's impulse sensitivity from charge kicks in one transient,
and each device's noise from .noise at bias points of the cycle, because
ngspice has no periodic noise analysis and its devices are silent in
transient. `doc/phase_noise.png` is drawn by `doc/plots_noise.py`, the script of `make plots`, from the saved
parameters of the model bench at ss in the CI run above, and names that run
in its title. The per-device weighting of the ring's flicker and the bias
block's noise are still open (signoff/pending, review_m3_ring_noise). The
jitter figures and the plot leave out the bias block's noise on vtop, which
reaches the ring's header current unfiltered through the 15 x mirror; with
that noise counted the jitter row fails at ss (signoff/pending,
jitter_bias_noise).

The loop was also run at N = 8 and N = 10 at every corner on commit
d90de2d (`make loop CORNER=tt N=8` and the like, schematic, outside CI,
design notes 3.14). These runs gate nothing. The spur is the worst of both
edges of the four outputs, as the spur row reads it. The model's step
comparison read 13.8, 20.5 and 30.4 % at N = 8 and 12.8, 19.6 and 28.4 % at
N = 10 at tt, ss and ff.

| Corner, N | phase drift (deg) | cycles per reference | largest correction (cycle) | wide, last 10 | spur (dBc) | power (mW) |
|---|---|---|---|---|---|---|
| tt, 8 | 1.07 | 8.000 | 0.0022 | 0 | -54.27 | 1.196 |
| tt, 10 | 1.43 | 10.000 | 0.0012 | 0 | -59.64 | 1.276 |
| ss, 8 | 0.43 | 8.000 | 0.0070 | 0 | -43.13 | 0.856 |
| ss, 10 | 0.13 | 10.000 | 0.0058 | 0 | -44.44 | 0.934 |
| ff, 8 | 2.21 | 8.000 | 0.0084 | 0 | -41.57 | 1.774 |
| ff, 10 | 1.38 | 10.000 | 0.0075 | 0 | -43.27 | 1.868 |

The band tuning curves at tt and 25 C (`make ring CORNER=tt` on commit
5387175, outside CI, with the bias unit of design notes 5.13), the lock
transient of the tt loop run of the CI run of commit a2cd23b, the model's
phase noise by source at ss from the same run, and the routed logic from
that run's flow bench are plotted below. The first two are written by `doc/plots.py`, the
third by `doc/plots_noise.py` and the fourth by `doc/plot_layout.py`, which
draws the GDS with KLayout's Python module.

![Band tuning curves at tt](doc/tuning_tt.png)

![Lock transient at tt](doc/lock_tt.png)

![Phase noise by source at ss, without the bias block's noise on vtop](doc/phase_noise.png)

![Routed control logic](doc/logic_layout.png)

## 3. Use

Two commands set up a fresh clone and check it: `make deps` installs the
Python packages that the project imports (numpy, scipy, matplotlib, pytest,
cocotb) with pip, and `make test` runs the pytest cases. Every other target
below installs the packages on its first call too. CI runs `bash .ci/run`,
which calls `make check`.

| Command | What it does |
|---|---|
| `make loop CORNER=tt N=12` | band search, locked control voltage, the model's block measurements, then the whole transistor loop for 40 reference cycles (50 at ss) with the reference stepped 45 deg early on edge 20, and the model's step comparison on both steps |
| `WIRE=2 make loop CORNER=ss LOOP_OUT=build/loop/ss_w2` | the same with every local net's wire load doubled, in its own run folder; `JACAMAR_RSCALE` and `JACAMAR_CSCALE` scale the passives and `SIGNOFF_TEMP` and `SIGNOFF_VDD` move the corner's temperature and supply in the same way |
| `make pump-standing CORNER=ff` | the real PFD, divider, pump, filter and bias input at seven skews, and the charge into the filter against the PFD's excess, split by the devices that carry it |
| `make check` | pytest, then `signoff run signoff/jacamar.toml`, then the pending list |
| `make model CORNER=ss` | the block measurements of one corner and the model's lock time, jitter, margins and bandwidth |
| `make logic` | Yosys check, the cocotb bench around the model and the Icarus reset test |
| `make plants RUN="..."` | after a sign-off run, the logic bench's tt, ss and ff plants in `model/corner_plants.py` from its model bench, with RUN named in the file (`PLANTS_FROM` gives another run folder) |
| `make ring CORNER=ss` | the ring band bench at one corner, with the preset position of every band and the 4.8 GHz band's taps, which sign-off leaves out |
| `make inject CORNER=tt N=12` | phase jump of the free ring against where one realign pulse lands |
| `make bist CORNER=tt` | the monitor's whole end-to-end transients that sign-off leaves out (the circuit without mismatch at +20 and -20 deg), then the production-test reading of the frequency monitor (COUNT) and of the quadrature error through the monitor chain |
| `make quadrature CORNER=tt` | the quadrature and duty bench over 16 mismatch seeds |
| `make quadrature-loop CORNER=tt SEED=0` | the whole loop bench with one quadrature seed's mismatch, for comparison with that seed's bench figure |
| `make quadrature-split CORNER=ss SEED=11` | one seed's I to Q error with mismatch on the ring side alone and on the buffers alone |
| `make corners` | every specification row at every corner |
| `make wireload` | after `make corners`, every row again with wire loads doubled, and the margin of each row at both |
| `make crossings` | the block benches at the crossings of the specification's ranges |
| `make datasheet RUN="..."` | after `make check` (or `make corners`), `make wireload` and `make crossings`, `doc/datasheet.rst` and the results table of this README from that run, with RUN naming it; after `make wireload` it reads the wire = 1 copy that `make wireload` kept, because the sign-off folder then holds the wire = 2 run |
| `make flow` | the logic through the kit's OpenROAD flow in `build/flow`, with its slack at the slow and fast corners and the router's violations |
| `make layout-plot RUN="..."` | `doc/logic_layout.png` from the last sign-off run's routed logic, with RUN in its title |
| `make plots RUN="..."` | the tuning and lock plots in `doc/` from the last runs, and the phase noise by source from the last sign-off run's model bench at ss, with RUN in the lock and phase-noise titles |

## 4. Tools

The project needs ngspice (45, with OSDI), the ASAP7 kit under `$PDK_ROOT`,
Python 3.11, Icarus Verilog, Yosys with read_slang, OpenROAD with the
OpenROAD flow scripts under `$FLOW_HOME`, KLayout's Python module under
`$PYTHON_EXE`, and `signoff`, the sign-off command of this machine.
`signoff run` judges every row of `signoff/jacamar.limits.toml` (an
unchanged copy of the locked limits) on the project's benches and applies
the planted faults of `tests/faults/` to copies. Only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
stands in `signoff/pending` with its reason.

## 5. Repository

| Folder | Contents |
|---|---|
| `spice/` | the blocks and the top level |
| `benches/` | bench scripts and decks, and the measurement code |
| `model/` | the loop model: parameters, loop, noise, sequencer counts, plant of the logic bench |
| `rtl/` | the control logic |
| `flow/` | the logic's OpenROAD flow configuration, SDC and run script |
| `tb/` | the cocotb bench and the reset test |
| `signoff/` | configuration, locked limits copy, pending list |
| `tests/` | pytest cases, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | design review, design notes, plots |
