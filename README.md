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
commit 3cd548b (`HOME=$(mktemp -d) bash .ci/run` on this 8-core machine,
every bench through `signoff run signoff/jacamar.toml`), which ended
SIGNOFF OPEN with exit 0: 33 of 35 rows met, the other two in
`signoff/pending`, and all four planted faults caught. A row
that is not met stands in `signoff/pending` with its reason, which CI
prints. `doc/datasheet.rst` holds the same table with each row's wording,
the planted faults, the wire-load margins, the crossing runs and the open
items.

<!-- results begin: written by doc/datasheet.py -->

The table below is written by `make datasheet` from the clean-clone CI run of commit 3cd548b.

| Row | Limit | Source | tt | ss | ff | Status |
|---|---|---|---|---|---|---|
| cp_mismatch | -5 to 5 % | schematic | 0.096 | 0.319 | 0.047 | met on the schematic |
| cp_reset_charge | -1 to 1 ps | schematic | 6.152 | 7.164 | 7.486 | missed on the schematic |
| cp_startup | <= 20 ns | schematic | 12.48 | 17.24 | 8.088 | met on the schematic |
| lock_tt | <= 3.6 deg | schematic | 1.872 | - | - | met on the schematic |
| lock | <= 3.6 deg | schematic | 1.872 | 1.534 | 0.629 | met on the schematic |
| lock_count | = 12 cycles | schematic | 12 | 12 | 12 | met on the schematic |
| lock_correction | >= 1 sign | schematic | 1 | 1 | 1 | met on the schematic |
| lock_step | >= 30 deg | schematic | 52.91 | 59.18 | 47.9 | met on the schematic |
| lock_residual | <= 0.018 cycle | schematic | 0.00463 | 0.00184 | 0.01447 | met on the schematic |
| lock_wide | <= 0 cycles | schematic | 0 | 0 | 0 | met on the schematic |
| spur | <= -35 dBc | schematic | -46.74 | -46.38 | -35.55 | met on the schematic |
| power | <= 7 mW | schematic | 1.355 | - | - | met on the schematic |
| power_stretch | <= 5 mW | schematic | 1.355 | - | - | stretch, met on the schematic (stretch) |
| agreement | <= 20 % | model and schematic | 13.83 | 56.56 | 27.56 | missed on the schematic |
| band_low | <= 3.2 GHz | schematic | 1.741 | 1.088 | 2.795 | met on the schematic |
| band_high | >= 4.8 GHz | schematic | 7.039 | 5.517 | 8.674 | met on the schematic |
| band_overlap | >= 10 % | schematic | 60.81 | 49.53 | 70.75 | met on the schematic |
| quadrature | <= 4 deg | schematic, 16 seeds | 1.205 | 1.845 | 0.834 | met on the schematic |
| duty_low | >= 47 % | schematic, 16 seeds | 50.42 | 50.07 | 50.29 | met on the schematic |
| duty_high | <= 53 % | schematic, 16 seeds | 52.5 | 52.78 | 52.33 | met on the schematic |
| jitter | <= 4 ps | model | 0.7905 | 1.246 | 0.701 | met on the schematic |
| jitter_stretch | <= 3 ps | model | 0.7905 | 1.246 | 0.701 | stretch, met on the schematic (stretch) |
| lock_time | <= 2 us | model | 1.593 | 1.735 | 1.485 | met on the schematic |
| phase_margin | >= 55 deg | model | 86.03 | 76.68 | 81.42 | met on the schematic |
| track_phase_margin | >= 45 deg | model | 56.63 | 58.31 | 56.11 | met on the schematic |
| bandwidth_tt | 3.6 to 4.4 MHz | model | 4.339 | - | - | met on the schematic |
| bandwidth | 2 to 8 MHz | model | 4.339 | 4.519 | 6.256 | met on the schematic |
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

The release check, `signoff run signoff/jacamar.toml --release`, was run
once, in a second clean clone of commit 3cd548b with an empty HOME, and
ended SIGNOFF FAIL with exit 1. Its lock and faults checks passed (all four
faults caught), and its spec check failed on the two open rows, agreement
(56.56 % at ss against 20 %) and cp_reset_charge (7.486 ps at ff against
+-1 ps), which the release bars do not excuse. Every other item of
`signoff/pending` (wire-load loss at ss, CI time, review findings) also
stands between this design and a release.

The model reads the PFD on the ring's phase before the realign pulse, which
is what the divider captures, with the PFD's slope and the LOCKED pump's
charge per unit width measured at every corner (design notes 8.12). On that
gain the LOCKED pump carries 4.9 uA at tt (12 fins in its mirror) and C1 is
0.45 pF. The loop bench fits the same two gains on its own transistor edges
and prints the crossing that they give beside the model's. The pump charge
fitted from the control voltage's steps reads below the pump deck's, so the
fitted crossing lies 16, 11 and 14 % below the model's at tt, ss and ff
(signoff/pending, loop_gain_witness). bandwidth_tt reads 4.34 MHz against
4.4, because the tap change of design notes 3.11 raised the PFD's slope by
4 % and lowered the realignment factor by 4 %.

The realign switch clamps the ring pair ph0 and ph4, and the output clocks
come from the odd phases, one stage on, because the clamped pair's crossing
within the pulse had put one ck_i edge a reference period 5.4 ps early at
ss, the ss spur's source (design notes 3.11). The spur row takes the worst
of both edges of all four outputs.

Each loop run starts with the ring 60 deg early and its free frequency
2 MHz slow at ss and 2 MHz fast at tt and ff. The run stops one reference
period before edge 20, estimates its own settled phase from the phases so
far, and steps the reference early so that the ring lands 45 deg behind
that phase, where the advance side of the realignment pulls it in. The step
landed at -46.5, -54.4 and -52.1 deg at tt, ss and ff (design notes 8.13;
pending row late_step_aim_ss). The loop runs leave out the monitor's idle
readout (DAC string and comparator), whose only tie to the loop is the
monitor's average, low with the monitor off, and put in place of the gated
monitor a capacitor on each output clock that takes the same charge as its
pin at the corner; the monitor bench runs the whole chain. The model's step
comparison reads 13.0, 21.7 and 24.1 % on the first step and 13.8, 56.6
and 27.6 % on the late step at tt, ss and ff, and the row takes the worse;
at ss the late step lands at the realignment law's turn, where the model
and the transistors part. The locked loop's mean correction over the last
10 edges is -0.0035, +0.0015 and -0.0140 cycle, so the PFD parks the ring
2.7 ps early, 2.4 ps late and 9.5 ps early against the pulse's zero-work
point. The model prints the reference steps that the realignment law holds
from the settled phase, 55.2, 51.8 and 56.9 deg late and 129.2, 139.6 and
126.6 deg early (design notes 8.15), and the advance side's hold range
(6.18, 3.49 and 8.60 MHz) against the worst frequency error at the TRACK to
LOCKED handover (0.84, 0.79 and 0.59 MHz). The loop bench also reads the
nominal chip's I to Q error over its last two reference periods: -0.29,
-0.17 and -0.34 deg at tt, ss and ff (same runs).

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

That run took 50 minutes of wall time and 268 CPU-minutes (bash's time
over `make check`), over CI's budget of 45 minutes and 200 CPU-minutes
(signoff/pending, ci_budget, and design notes 7.5). By bench, in
CPU-seconds at tt, ss and ff: loop 1233, 1364 and 1347, quadrature 1293,
989 and 1659, monitor 273, 1203 and 267, model 504, 482 and 458, charge
pump 197 and ring 811 over their runs, logic 84 and flow 934. The faults
took 2879 (flow_density 1252, ring_latch 1050, cp_ratio 500, search_sign
77). Every figure of the table equals that of the clean-clone CI run of
commit 796f450, which took 185 CPU-minutes and 32 minutes without the flow;
the same runs' CPU moves by 13 to 21 % from one CI run to the next on this
machine (design notes 7.4), and two crossing runs shared the machine for
the first 13 minutes of this one. The CI log prints this table after the
pending list. The logic bench's plants at tt, ss and ff
(`model/corner_plants.py`) were written by `make plants` from the model
bench of the run of 796f450, whose model figures this run repeats, and the
logic bench passed its 34 cases on them (63.4 CPU-seconds, run outside CI).

The logic goes through the kit's stock OpenROAD flow for asap7 by
`flow/run.sh`: synthesis at the slow corner, repair and reports at the slow
and fast corners, ref_clk at 2.5 ns and div_clk at 1 ns as asynchronous
clocks, and a 5 % on-chip variation derate. In the same run it placed 1899
cells on a 24 um square with a worst setup slack of 443.19 ps (slow) and a
worst hold slack of 24.22 ps (fast), and the detailed router left no
violation (design notes 16). The planted fault flow_density packs the same
logic at 82 % utilisation and 0.99 placement density, and the router leaves
two spacing violations, which the route row catches. The flow's make lvs is
not called, because it fails as installed.

The jitter figure is an estimate from simulated sensitivities and device
noise: the ring's impulse sensitivity from charge kicks in one transient,
and each device's noise from .noise at bias points of the cycle, because
ngspice has no periodic noise analysis and its devices are silent in
transient. `doc/phase_noise.png` is drawn by `doc/plots_noise.py`, the script of `make plots`, from the saved
parameters of the model bench at ss in the CI run above, and names that run
in its title. The per-device weighting of the ring's flicker and the bias
block's noise are still open (signoff/pending, review_m3_ring_noise).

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
796f450, outside CI; the ring has not changed since), the lock transient of
the tt loop run of the CI run of commit 3cd548b, the model's phase noise by
source at ss from the same run, and the routed logic from that run's flow
bench are plotted below. The first two are written by `doc/plots.py`, the
third by `doc/plots_noise.py` and the fourth by `doc/plot_layout.py`, which
draws the GDS with KLayout's Python module.

![Band tuning curves at tt](doc/tuning_tt.png)

![Lock transient at tt](doc/lock_tt.png)

![Phase noise by source at ss](doc/phase_noise.png)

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
