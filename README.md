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

RESULTS_TABLE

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
