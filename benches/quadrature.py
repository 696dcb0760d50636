#!/usr/bin/env python3
# =============================================================================
# quadrature.py            I to Q error and duty over mismatch seeds
# =============================================================================
"""Quadrature bench: the injection-locked ring into the four output buffers.

Each mismatch seed is parked on N x fref by free-running runs, then
injected for EDGES reference edges, and measured over the last two
reference periods. Run as `CORNER=ss python3 benches/quadrature.py`.
"""

import argparse
import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import freering  # noqa: E402
import loop     # noqa: E402
import measure  # noqa: E402
import sim      # noqa: E402

TEMPLATE    = Path(__file__).resolve().parent / "quadrature.sp"
CELLS       = ["refbuf", "pulsegen", "ring", "bias", "tapstage", "outbuf", "divbuf",
               "filter"]
N           = 12
FREF        = 400e6
TREF        = 1 / FREF
TARGET      = N * FREF

# -----------------------------------------------------------------------------
# Mismatch
# -----------------------------------------------------------------------------
# Every device of these instances draws its own threshold shift (delvtrand)
# from a Gaussian of SIGMA_VT / sqrt(nfin), in this order and in file order
# within each cell, from numpy's default_rng(SEED_ROOT + index).
SIGMA_VT    = 0.012         # V for one fin
SEED_ROOT   = 4800
SEEDS       = [f"seed{index:02d}" for index in range(16)]
MISMATCHED  = [("xring", "ring"), ("xbias", "bias"),
               ("xtap0", "tapstage"), ("xtap2", "tapstage"),
               ("xtap1", "tapstage"), ("xtap3", "tapstage"),
               ("xtap5", "tapstage"), ("xtap7", "tapstage"),
               ("xtapref", "tapstage"),
               ("xoutI", "outbuf"), ("xoutQ", "outbuf"),
               ("xoutIb", "outbuf"), ("xoutQb", "outbuf")]
RING_SIDE   = ("ring", "bias")
BUFFER_SIDE = ("tapstage", "outbuf")

# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------
# 6 ps is 35 steps an output cycle. Against 3 ps it moved seed00's I to Q
# error at tt by 0.06 deg, its duties by under 0.1 % and the free ring by
# -0.27 %, which parking takes up because every run uses the same step.
# 8 ps saved only 15 % of the Newton iterations and moved seed00's rising
# lag by 1.5 deg.
STEP          = 6e-12
PARK_REF      = 1.2e-9      # first reference edge of the park runs
# Half a reference period, six output cycles. Against a whole period it
# moved the parked frequency by -0.019 to +0.019 % over the 48 seeds and
# corners (re-read from the same runs), which moves the residual correction
# by about 0.6 deg and the error by less than the park's own spread.
PARK_SPAN     = TREF / 2    # frequency averaged over this window
PARK_TAIL     = 1.5         # ring cycles after the window, one edge for a seed 20 % slow
PARK_STEP_V   = 10e-3       # second point of the nominal park, toward target
# A secant whose last run missed the target by more than this gets a run of
# its own. Twelve secants from a last run within 0.25 % missed by 0.042 % at
# most (read by the run at their answer), fifteen from 0.27 to 0.88 % by
# 0.010 to 0.17 %, eight of them by more than 0.05 %, which moves the
# residual correction by 1.0 to 1.6 deg. The old check, 3 mV from the last
# run, was 0.29 % at ff and 0.16 % at ss. Seeds 6 % fast at ff park near
# vctrl 0.25 V, where the curve flattens and each secant lands short:
# seed03's last run read +0.19 %, and its secant's answer left it correcting
# 6.7 deg an edge (0.16 %), over CORRECTION_LIMIT_DEG, so the check is 0.1 %
# and a seed may take four reruns.
PARK_CHECK    = 0.001
PARK_RERUNS   = 4           # reruns at most, in one band
BAND_TRIES    = 3           # bands at most for one seed
# A seed this far from the target at the corner's band skips that band when
# the search chooses another. Seeds up to 9.5 % off parked in the corner's
# band, and every seed 12 % or more off left it, five at ff only after a
# second run there whose secant left the pump's range.
BAND_FAR      = 0.12
VCTRL_MARGIN  = 0.2         # V, the pump holds vctrl from this to vdd less this
PARK_EDGE     = 0.02        # V, a park this near an end of the range must reach the target
BANDS         = 64
# The first correction is the largest. A slow drift follows, up to 0.4 deg
# an edge at ss and 0.9 deg at ff, which moves the error little. Against 12
# edges (seeds 0, 5, 11 and 13 at ff, 11, 13 and 14 at ss), 5 moved the I to
# Q error by 0.02 to 0.03 deg at ss and 0.07 to 0.18 deg at ff, where
# windows of one 12-edge run differ by up to 0.54 deg, and left the
# correction under 2.7 deg.
EDGES         = 5           # injected reference edges
MEASURED      = 2           # last reference periods measured
PULSE_FIT     = 60e-12      # ring edges this close to a pulse are not fitted
TAIL_CYCLES   = 4           # ring cycles after the last pulse
CORRECTION_LIMIT_DEG = 6.0  # residual correction per edge of a parked seed
VREP_DROP     = 2e-3        # vrep below vtop at the replica's mean current
# A last start shunts every node by 10 Gohm (70 pA at 0.7 V, against the
# ring's 0.6 mA). seed13's first park in band 43 at ff failed its op from
# all three starts at vctrl 0.365678 V and passed from the nominal guess at
# 0.365733 V; with the shunt it passed from the held start (quadrature
# decks of the clean-clone CI run of commit 31b074a).
RETRY_SHUNT   = "1e10"

RUN_KINDS = ["operating point", "held", "park", "inject", "split"]

PARK_VECTORS = ["v(ph0)", "v(ph4)", "v(rep)", "v(repb)", "v(vtop)"]
INJECT_VECTORS = PARK_VECTORS + ["v(ck_i)", "v(ck_q)", "v(ck_ib)", "v(ck_qb)"]
OUTPUTS = ["ck_i", "ck_q", "ck_ib", "ck_qb"]


# -----------------------------------------------------------------------------
# Netlist text
# -----------------------------------------------------------------------------
DEVICE = re.compile(r"^(N\S*\s.*?\bnfin\s*=\s*(\d+))(.*)$", re.IGNORECASE)


def statements(text):
    """Lines of a SPICE text with '+' continuations joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def subcircuits(text):
    """Definitions in a netlist: name -> (.subckt line, body lines)."""
    found, name = {}, None
    for line in statements(text):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if name is not None:
                raise ValueError(f"nested .subckt {words[1]} in {name}")
            name, head, body = words[1].lower(), line, []
        elif keyword == ".ends":
            if name is None:
                raise ValueError(".ends without .subckt")
            found[name] = (head, body)
            name = None
        elif name is not None:
            body.append(line)
    if name is not None:
        raise ValueError(f".subckt {name} has no .ends")
    return found


def devices(body):
    """(name, nfin) of every transistor of a cell body, in file order."""
    found = []
    for line in body:
        first = line[:1].lower()
        if first == "x":
            raise ValueError(f"instance inside a mismatched cell: {line}")
        if first != "n":
            continue
        match = DEVICE.match(line)
        if not match:
            raise ValueError(f"transistor without nfin: {line}")
        if "delvtrand" in line.lower():
            raise ValueError(f"delvtrand already set: {line}")
        found.append((line.split()[0], int(match.group(2))))
    return found


def draw_shifts(cells, index, sigma=SIGMA_VT, instances=MISMATCHED):
    """Threshold shift of every device: {instance: {device: volts}}."""
    rng = np.random.default_rng(SEED_ROOT + index)
    shifts = {}
    for instance, cell in instances:
        if cell not in cells:
            raise ValueError(f"cell {cell} missing from the netlist")
        shifts[instance] = {name: float(rng.normal(0.0, sigma / math.sqrt(nfin)))
                            for name, nfin in devices(cells[cell][1])}
    return shifts


def keep_side(shifts, side, instances=MISMATCHED):
    """The shifts of the instances whose cell is in side, the rest zero."""
    cell_of = dict(instances)
    return {instance: (values if cell_of[instance] in side
                       else {name: 0.0 for name in values})
            for instance, values in shifts.items()}


def mismatched_cell(head, body, name, shifts):
    """A copy of one cell named name, with delvtrand on every transistor."""
    words = head.split()
    lines = [" ".join([words[0], name] + words[2:])]
    for line in body:
        if line[:1].lower() == "n":
            match = DEVICE.match(line)
            device = line.split()[0]
            if device not in shifts:
                raise ValueError(f"no shift for {device}")
            line = f"{match.group(1)} delvtrand={shifts[device]:.6f}{match.group(3)}"
        lines.append(line)
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def mismatch_netlist(cells, shifts, instances=MISMATCHED):
    """Copies of the cells, one for each instance: (text, {instance: copy})."""
    text, names = [], {}
    for instance, cell in instances:
        name = f"{cell}_{instance}".lower()
        head, body = cells[cell]
        text.append(mismatched_cell(head, body, name, shifts[instance]))
        names[instance] = name
    return "".join(text), names


def source_cells():
    """The cells' text: signoff's netlist where given, else the snapshot."""
    if os.environ.get("SIGNOFF_NETLIST"):
        paths = [Path(os.environ["SIGNOFF_NETLIST"])]
    else:
        paths = [sim.CELL_DIR / f"{cell}.sp" for cell in CELLS]
    text = []
    for path in paths:
        for line in path.read_text().splitlines():
            if line.lower().startswith(".include"):
                text.append(Path(line.split(None, 1)[1].strip("'\" ")).read_text())
            else:
                text.append(line)
    return subcircuits("\n".join(text))


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------
CORNER_BLOCK = re.compile(r"^\.control\npre_osdi .*?^\* end of corner and cells\n",
                          re.MULTILINE | re.DOTALL)
CONTROL_BLOCK = re.compile(r"^\.control\n.*?^\.endc\n", re.MULTILINE | re.DOTALL)


def make_deck(template, cells_text, params, vectors, copies, analysis="run"):
    """The template with the corner and cells, parameters, the instances'
    own cell copies and a control block that runs `analysis` and writes
    vectors."""
    deck, count = CORNER_BLOCK.subn(lambda _: cells_text, template)
    if count != 1:
        raise ValueError("deck has no corner and cells block")
    for key, value in params.items():
        deck, count = re.subn(rf"^\.param\s+{key}\s*=.*$", f".param {key} = {value}",
                              deck, flags=re.MULTILINE)
        if count != 1:
            raise ValueError(f"deck has no single .param {key}")
    lines = statements(deck)
    for instance, name in copies.items():
        hits = [k for k, line in enumerate(lines)
                if line.split()[:1] and line.split()[0].lower() == instance.lower()]
        if len(hits) != 1:
            raise ValueError(f"deck has no single instance {instance}")
        words = lines[hits[0]].split()
        lines[hits[0]] = " ".join(words[:-1] + [name])
    deck = "\n".join(lines) + "\n"
    # Only the written vectors are kept in memory, except for an op, whose
    # every node becomes the later runs' .nodeset.
    keep = "" if vectors == ["all"] else f"save {' '.join(vectors)}\n"
    control = (f".control\nset wr_singlescale\nset wr_vecnames\n{keep}{analysis}\n"
               f"wrdata out.txt {' '.join(vectors)}\necho jacamar_done\n.endc\n")
    deck, count = CONTROL_BLOCK.subn(lambda _: control, deck)
    if count != 1:
        raise ValueError("deck has no control block with run")
    return deck


# -----------------------------------------------------------------------------
# Measurements
# -----------------------------------------------------------------------------
def window_frequency(edges, start, span):
    """Mean frequency of an edge train over [start, start + span], from the
    interpolated edge count at both ends."""
    count = measure.edge_count(edges, [start, start + span])
    return float((count[1] - count[0]) / span)


def secant(v_a, f_a, v_b, f_b, target):
    """Control voltage for target on the line through two points."""
    if not all(math.isfinite(x) for x in (v_a, f_a, v_b, f_b, target)):
        raise ValueError("non-finite park point")
    if v_a == v_b or f_a == f_b:
        raise ValueError("park points give no gain")
    return v_a + (target - f_a) * (v_b - v_a) / (f_b - f_a)


def predict_edges(edges_a, edges_b, v_a, v_b, v):
    """Free ring edges at v, interpolated index by index between two runs
    that start alike at v_a and v_b, and the nearer run's edges outside
    them. The start-up phase differs from run to run by up to 14 ps (seed13
    at ff), and extrapolated 1.78 spans beyond the runs it placed the first
    reference edge 12 ps late, which left 5.65 deg of correction at the
    third edge against 2.11 deg."""
    edges_a = measure._times(edges_a, "edges_a")
    edges_b = measure._times(edges_b, "edges_b")
    count = min(len(edges_a), len(edges_b))
    if count < 4 or v_a == v_b:
        raise ValueError("too few edges or equal control voltages")
    weight = min(max((v - v_a) / (v_b - v_a), 0.0), 1.0)
    return edges_a[:count] + weight * (edges_b[:count] - edges_a[:count])


def first_reference(edges, earliest, centre_delay):
    """Reference edge time that puts the first pulse centre on a ring edge:
    the first edge at or after earliest + centre_delay, extrapolated at the
    mean of the last three periods."""
    edges = measure._times(edges, "edges")
    if len(edges) < 4 or not 0 < centre_delay:
        raise ValueError("too few edges or no centre delay")
    period = float(np.mean(np.diff(edges[-4:])))
    aim = earliest + centre_delay
    later = edges[edges >= aim]
    if len(later):
        return float(later[0] - centre_delay)
    steps = math.ceil((aim - edges[-1]) / period)
    return float(edges[-1] + steps * period - centre_delay)


def quadrature_error_deg(i_edges, q_edges, start, stop):
    """Mean I to Q lag less 90 deg, over every I edge in [start, stop) that
    has a following I edge. Each lag runs to the next Q edge and is taken in
    degrees of that I period (positive: Q lags by more than 90 deg)."""
    i_edges = measure._times(i_edges, "i_edges")
    q_edges = measure._times(q_edges, "q_edges")
    errors = []
    for first, second in zip(i_edges[:-1], i_edges[1:]):
        if not start <= first < stop:
            continue
        later = q_edges[q_edges > first]
        if not len(later) or later[0] >= second:
            raise ValueError(f"no Q edge in the I period at {first:.4e} s")
        errors.append(360.0 * (later[0] - first) / (second - first) - 90.0)
    if not errors:
        raise ValueError("no whole I period in the window")
    return float(np.mean(errors))


def duty_pct(rises, falls, start, stop):
    """High time over period in %, averaged over the whole periods (rise to
    rise) that lie in [start, stop]."""
    rises = measure._times(rises, "rises")
    falls = measure._times(falls, "falls")
    high = []
    for first, second in zip(rises[:-1], rises[1:]):
        if first < start or second > stop:
            continue
        inside = falls[(falls > first) & (falls < second)]
        if len(inside) != 1:
            raise ValueError(f"not one falling edge in the period at {first:.4e} s")
        high.append((inside[0] - first) / (second - first))
    if not high:
        raise ValueError("no whole period in the window")
    return 100.0 * float(np.mean(high))


def residual_deg(pulses, ring_edges, last):
    """Largest correction of the last `last` pulses, in output degrees."""
    jumps = measure.corrections(pulses, ring_edges, PULSE_FIT)
    if len(jumps) < last:
        raise ValueError(f"{len(jumps)} corrections, {last} needed")
    return float(np.max(np.abs(jumps[-last:]))) * 360.0


def injected_figures(table, vdd, ref_first):
    """I to Q error (rising edges, falling edges and their mean), duties
    and residual correction over the last MEASURED reference periods of an
    injected run."""
    missing = [v for v in ["time"] + INJECT_VECTORS if v not in table]
    if missing:
        raise sim.SimError(f"vectors missing from the run: {missing}")
    t = table["time"]
    pulses = measure.diff_crossings(t, table["v(rep)"], table["v(repb)"])
    pulses = pulses[pulses > ref_first]
    if len(pulses) < EDGES:
        raise sim.SimError(f"{len(pulses)} pulse centres, {EDGES} expected")
    pulses = pulses[:EDGES]
    ring_edges = measure.diff_crossings(t, table["v(ph0)"], table["v(ph4)"])
    start, stop = pulses[-1 - MEASURED], pulses[-1]

    level = vdd / 2
    rises = {k: measure.crossings(t, table[f"v({k})"], level) for k in OUTPUTS}
    falls = {k: measure.crossings(t, table[f"v({k})"], level, rising=False)
             for k in OUTPUTS}
    found = {
        "rise_deg": quadrature_error_deg(rises["ck_i"], rises["ck_q"], start, stop),
        "fall_deg": quadrature_error_deg(falls["ck_i"], falls["ck_q"], start, stop),
        "residual_deg": residual_deg(pulses, ring_edges, MEASURED + 1),
    }
    # The error is that of the fundamentals, the mean of the rising and
    # falling lags, which is also what the monitor's XOR average reads. An
    # I and Q duty difference moves the two lags apart by equal and opposite
    # amounts, and the duty rows hold it.
    found["error_deg"] = (found["rise_deg"] + found["fall_deg"]) / 2
    for k in OUTPUTS:
        found[f"duty_{k}"] = duty_pct(rises[k], falls[k], start, stop)
    return found


def first_point(table):
    """Node voltages at the first time point of a run: {name: volts}."""
    point = {name: float(values[0]) for name, values in table.items() if name != "time"}
    if not point:
        raise sim.SimError("run without node voltages")
    return point


def nodeset(point, skip=("vrep",)):
    """.nodeset lines for the plain nodes of an operating point. Branch
    currents and device-internal nodes (names with #) are left out, and so
    are nodes that the deck sets with .ic."""
    lines = [f".nodeset v({name})={value:.6g}" for name, value in point.items()
             if "#" not in name and not name.startswith("i(") and name not in skip]
    if not lines:
        raise sim.SimError("operating point without node voltages")
    return "\n".join(lines) + "\n"


def with_supplies(deck):
    """The deck with vtop held beside vrep in its initial op."""
    deck, count = re.subn(r"^(\.ic v\(vrep\)=\{vrep0\})\s*$",
                          rf"\1 v(vtop)={{vrep0+{VREP_DROP * 1e3:g}m}}", deck,
                          flags=re.MULTILINE)
    if count != 1:
        raise ValueError("deck has no single .ic on vrep")
    return deck


def with_shunt(deck):
    """The deck with every node shunted by RETRY_SHUNT ohm to ground."""
    deck, count = re.subn(r"^(\.options .*\brshunt=)\S+", rf"\g<1>{RETRY_SHUNT}", deck,
                          flags=re.MULTILINE)
    if count != 1:
        raise ValueError("deck has no single .options line with rshunt")
    return deck


def start_failed(log):
    """True where an ngspice log shows that the run's operating point failed,
    or that its transient stopped on a time step too small after an
    operating point that only the transient op found. seed13's park in band
    38 at ff took that op and stopped at the first reference edge."""
    low = log.lower()
    if "operating point could not be simulated" in low or "initial timepoint" in low:
        return True
    return "source stepping failed" in low and "timestep too small" in low


def worst_seed(errors):
    """The seed of the largest |error|, and that error."""
    if not errors:
        raise ValueError("no seeds")
    magnitude, key = measure.worst({k: abs(v) for k, v in errors.items()}, "max")
    return key, errors[key]


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------
class Quadrature:
    def __init__(self, workdir, step):
        self.workdir = Path(workdir).resolve()
        self.step = step
        self.vdd = sim.supply()
        self.template = TEMPLATE.read_text()
        self.cells = source_cells()
        self.cpu = {kind: 0.0 for kind in RUN_KINDS}
        self.runs = {kind: 0 for kind in RUN_KINDS}
        self.guess = {}
        self.restarts = [0, 0, 0, 0]
        self.low_starts = 0
        self.start = {}

    def deck(self, folder, params, stop, vectors, shifts, analysis="run", guess=True,
             supplies=False, shunt=False):
        folder.mkdir(parents=True, exist_ok=True)
        copies = {}
        cells_text = sim.header() + sim.netlist(CELLS)
        if guess:
            cells_text += self.guess.get(int(params.get("inj_on", 0)), "")
        if shifts is not None:
            text, copies = mismatch_netlist(self.cells, shifts)
            (folder / "mismatch.sp").write_text(text)
            cells_text += f".include {folder / 'mismatch.sp'}\n"
        values = dict(step=f"{self.step:.4g}", stop=f"{stop:.6g}", **params)
        deck = make_deck(self.template, cells_text, values, vectors, copies, analysis)
        deck = with_supplies(deck) if supplies else deck
        return with_shunt(deck) if shunt else deck

    def simulate(self, name, params, stop, vectors, shifts, kind):
        folder = self.workdir / name
        before = os.times()
        # From the nominal op's nodes, the op of a run in another band went
        # to NaN at ff. Such a run starts again from the default op. A seed
        # whose vtop rises 90 mV on release failed there too, with vrep held
        # far above the held vtop, and starts with vtop held beside vrep.
        # That start moved seed11's error at ss by 0.08 deg, so it is kept
        # for runs that need it, and a run that fails there too takes the
        # shunt of RETRY_SHUNT. Each failed op cost about 16 CPU-seconds at
        # ff, so the later runs of one seed in one band (the name's first
        # word and the band bits) begin where its last run succeeded.
        tries = [dict(), dict(guess=False), dict(guess=False, supplies=True),
                 dict(guess=False, supplies=True, shunt=True)]
        family = self.family(name, params)
        first = self.start.get(family, 0)
        guessed = bool(self.guess.get(int(params.get("inj_on", 0))))
        try:
            for count, options in enumerate(tries):
                # without a guess the second start repeats the first
                if count < first or (count == 1 and not guessed):
                    continue
                try:
                    sim.run(self.deck(folder, params, stop, vectors, shifts, **options),
                            folder, "quadrature")
                    break
                except sim.SimError:
                    log = folder / "quadrature.log"
                    if (count == len(tries) - 1 or not log.exists()
                            or not start_failed(log.read_text())):
                        raise
            self.restarts[count] += 1
            self.start[family] = count
        finally:
            after = os.times()
            self.cpu[kind] += (after.children_user - before.children_user
                               + after.children_system - before.children_system)
        self.runs[kind] += 1
        return sim.read_table(folder / "out.txt", stop=stop)

    @staticmethod
    def family(name, params):
        """Runs that share their start: one seed (the name's first word) in
        one band."""
        return (name.split("_")[0],) + tuple(params.get(f"band{bit}") for bit in range(6))

    def first_guess(self, vctrl, vtop):
        """Starting points of the nominal deck with injection off and on,
        given to every later run in the same state as .nodeset. From the
        default start the op takes about 1200 Newton iterations of gmin
        stepping, a third of a park run. The pulse generator's gate sits in
        another state with injection on, and from the other state's nodes the
        op of an ff injected run went to NaN.

        Each point is the first time point of a short run, whose op holds vrep
        as every later run does, with simulate's restarts. A plain op, with
        vrep floating, failed at ff from the default start and even from the
        nodes of a run with vtop held. A point found with vtop held is found
        again from its own nodes with vtop free: from the held point, 49 of
        the 124 runs at ff failed their first op. The point with injection on
        is found from the nodes of the one without."""
        for inj_on in (0, 1):
            if inj_on:
                self.guess[inj_on] = self.guess[0]
            name = f"inj{inj_on}_start"
            params = {"vctrl": f"{vctrl:.6f}", "inj_on": inj_on,
                      "vrep0": f"{vtop - VREP_DROP:.5f}", **band_params(self.band)}
            for again in (False, True):
                held = self.restarts[2] + self.restarts[3]
                table = self.simulate(name, params, 3 * self.step, ["all"], None,
                                      "operating point")
                self.guess[inj_on] = nodeset(first_point(table))
                if again or self.restarts[2] + self.restarts[3] == held:
                    break
                self.start.pop(self.family(name, params), None)

    def held_vtop(self, name, vctrl, vrep, shifts, release=0.0):
        """vtop at the start of a run, the ring held by start and vrep at vrep.
        Where no start reaches the op, vrep starts again `release` lower, at
        the level of the held ring's own vtop."""
        stop = 3 * self.step

        def held(level, suffix=""):
            table = self.simulate(name + suffix, {"vctrl": f"{vctrl:.6f}", "inj_on": 0,
                                                  "vrep0": f"{level:.5f}",
                                                  **band_params(self.band)},
                                  stop, ["v(vtop)"], shifts, "held")
            return float(table["v(vtop)"][0])

        # With the outputs on the odd phases, seed13's held deck at tt failed
        # every start with vrep 23 mV above the held vtop, and passed from it.
        try:
            return held(vrep)
        except sim.SimError:
            if release <= 0:
                raise
            self.low_starts += 1
            return held(vrep - release, "_low")

    def set_corner(self, search, preset, band):
        """The loop bench's search, its preset voltage and the corner's band."""
        self.search, self.preset, self.band = search, preset, band

    def free_run(self, name, band, vctrl, vtop, shifts):
        """Free ring with the reference running from PARK_REF: frequency over
        one reference period, the edges before it, the pulse centre delay
        and vtop. vtop is the guess that vrep starts from."""
        stop = PARK_REF + PARK_SPAN + PARK_TAIL / TARGET
        table = self.simulate(name, {"vctrl": f"{vctrl:.6f}", "inj_on": 0,
                                     "ref_first": f"{PARK_REF:.6g}",
                                     "vrep0": f"{vtop - VREP_DROP:.5f}",
                                     **band_params(band)},
                              stop, PARK_VECTORS, shifts, "park")
        t = table["time"]
        edges = measure.diff_crossings(t, table["v(ph0)"], table["v(ph4)"])
        centres = measure.diff_crossings(t, table["v(rep)"], table["v(repb)"])
        centres = centres[centres > PARK_REF]
        if not len(centres):
            raise sim.SimError(f"{name}: no replica crossing")
        window = (t > PARK_REF) & (t < PARK_REF + PARK_SPAN)
        vtop = float(np.mean(table["v(vtop)"][window]))
        return {"vctrl": vctrl, "band": band, "held": float(table["v(vtop)"][0]),
                "freq": window_frequency(edges, PARK_REF, PARK_SPAN),
                "edges": edges[edges < PARK_REF],
                "centre_delay": float(centres[0] - PARK_REF),
                "vtop": vtop}

    def park(self, name, shifts, v_first, nominal):
        """Two free runs, the second a Newton step on the nominal gain from
        the first, and the control voltage on their secant, checked by
        a further run while the last run missed by more than PARK_CHECK
        (settle).

        Bias mismatch moves a seed's ring by several per cent, more than
        vctrl can take up. Such a seed moves to the band that the start-up
        search would choose for it, and its first run is repeated there.

        vrep charges through 2 ns from its start, and 8 mV of error there
        moved the measured frequency by 0.1 %. The first run starts it from
        the seed's vtop with the ring held plus the nominal rise on release
        (within 4 mV of the running vtop at tt), the second from the first
        run's vtop moved by the nominal slope, and the injected run from vtop
        on the same secant."""
        low, high = VCTRL_MARGIN, self.vdd - VCTRL_MARGIN
        guess = (self.held_vtop(f"{name}_held", v_first, nominal["vrep_start"], shifts,
                                nominal["release"])
                 + nominal["release"])
        first = self.free_run(f"{name}_park_a", self.band, v_first, guess, shifts)
        ratio = first["freq"] / nominal["free"]
        bands = [self.band]
        other = band_for_seed(ratio, lambda b: self.search.frequency(b, self.preset))
        if other != self.band:
            bands.append(other)

        # The corner's band first, unless the seed runs more than BAND_FAR
        # off or the Newton step already leaves the pump's range, then the
        # band that the search would choose. A
        # band whose secant leaves the range gives way to the next in the
        # list, and the last to its neighbour on the side of the miss: the
        # search scales the nominal curve by the seed's ratio, and at ss one
        # seed's chosen band ran 3 % fast at the preset and bent flat before
        # the bottom of the range.
        aim = v_first + (TARGET - first["freq"]) / nominal["kv"]
        far = abs(first["freq"] / TARGET - 1) > BAND_FAR
        if len(bands) > 1 and (far or not low <= aim <= high):
            bands = bands[1:]
        tried = []
        while True:
            band = bands.pop(0)
            if band != first["band"]:
                first = self.free_run(f"{name}_band{band:02d}_park_a", band, v_first,
                                      first["vtop"], shifts)
                aim = v_first + (TARGET - first["freq"]) / nominal["kv"]
            move = min(max(aim, low), high) - v_first
            if abs(move) < 1e-3:
                move = math.copysign(1e-3, move)
            second = self.free_run(f"{name}_band{band:02d}_park_b", band, v_first + move,
                                   first["vtop"] + nominal["vtop_slope"] * move, shifts)
            try:
                return self.settle(name, band, first, second, shifts)
            except OutOfRange as miss:
                tried.append(band)
                if bands:
                    continue
                neighbour = band + miss.step
                if neighbour in tried or not 0 <= neighbour < BANDS or len(tried) >= BAND_TRIES:
                    raise
                bands = [neighbour]

    def settle(self, name, band, first, second, shifts):
        """Secant of the last two runs, with a further run at its answer
        while the last run missed the target by more than PARK_CHECK, at most
        PARK_RERUNS of them. The steered pair bends the tuning curve within
        about 0.1 V of vmid, so a long secant can miss by 0.2 %."""
        runs = [first, second]
        point = park_point(first, second, self.vdd, name)
        for label in (chr(ord("c") + k) for k in range(PARK_RERUNS)):
            if abs(runs[-1]["freq"] / TARGET - 1) <= PARK_CHECK:
                break
            runs.append(self.free_run(f"{name}_band{band:02d}_park_{label}", band,
                                      point["vctrl"], point["vtop"], shifts))
            point = park_point(runs[-2], runs[-1], self.vdd, name)
        # Where the curve bends flat near an end of the range, the secant
        # settles on that end while the ring still misses, and the seed
        # moves to the neighbouring band as the search would.
        edge = min(point["vctrl"] - VCTRL_MARGIN, self.vdd - VCTRL_MARGIN - point["vctrl"])
        if abs(runs[-1]["freq"] / TARGET - 1) > PARK_CHECK and edge < PARK_EDGE:
            raise OutOfRange(f"{name}: parked vctrl {point['vctrl']:.4f} V at the end of the "
                             f"range with the ring {runs[-1]['freq'] / TARGET - 1:+.2%} off",
                             1 if runs[-1]["freq"] > TARGET else -1)
        return point

    def inject(self, name, parked, shifts, kind="inject"):
        ref_first = first_reference(parked["edges"], PARK_REF, parked["centre_delay"])
        stop = (ref_first + parked["centre_delay"] + (EDGES - 1) * TREF
                + PULSE_FIT + TAIL_CYCLES / TARGET)
        table = self.simulate(name, {"vctrl": f"{parked['vctrl']:.6f}", "inj_on": 1,
                                     "ref_first": f"{ref_first:.6g}",
                                     "vrep0": f"{parked['vtop'] - VREP_DROP:.5f}",
                                     **band_params(parked["band"])},
                              stop, INJECT_VECTORS, shifts, kind)
        return injected_figures(table, self.vdd, ref_first)


def seed_list(only, count=len(SEEDS)):
    """The seeds to run: the names in `only` (comma-separated), else the
    first `count`."""
    if only is None:
        if not 0 < count <= len(SEEDS):
            raise ValueError(f"--seeds {count}: 1 to {len(SEEDS)}")
        return SEEDS[:count]
    names = [name.strip() for name in only.split(",") if name.strip()]
    unknown = [name for name in names if name not in SEEDS]
    if unknown or not names:
        raise ValueError(f"--only {only!r}: unknown seeds {unknown}")
    return sorted(set(names), key=SEEDS.index)


class OutOfRange(sim.SimError):
    """A secant outside the pump's range. step is the band move that brings
    the ring nearer: +1 (more capacitance) where even the lowest vctrl is
    too fast, -1 where the highest is too slow."""

    def __init__(self, message, step):
        super().__init__(message)
        self.step = step


def band_params(band):
    return {f"band{bit}": value for bit, value in enumerate(loop.band_bits(band))}


def band_for_seed(ratio, frequency, bands=BANDS):
    """Band that the start-up search would choose for a ring running ratio
    times the nominal one: the binary search on ratio x frequency(code), then
    the neighbour check, as the sequencer does it. frequency(code) is the
    nominal ring at the preset, falling as the code rises. Each new code
    costs a ring run, and the first codes are the corner search's own."""
    if not math.isfinite(ratio) or ratio <= 0:
        raise ValueError(f"ring ratio {ratio}")
    return freering.search_code(lambda code: ratio * frequency(code), TARGET, bands)


def park_point(first, second, vdd, name):
    """Control voltage, predicted edges, gain and vtop on the secant of two
    free runs in one band."""
    if first["band"] != second["band"]:
        raise ValueError("park runs in two bands")
    vpark = secant(first["vctrl"], first["freq"], second["vctrl"],
                   second["freq"], TARGET)
    if not VCTRL_MARGIN <= vpark <= vdd - VCTRL_MARGIN:
        raise OutOfRange(f"{name}: parked vctrl {vpark:.4f} V out of range",
                         1 if vpark < VCTRL_MARGIN else -1)
    span = second["vctrl"] - first["vctrl"]
    weight = (vpark - first["vctrl"]) / span
    return {"vctrl": vpark, "band": first["band"], "free": first["freq"],
            "edges": predict_edges(first["edges"], second["edges"],
                                   first["vctrl"], second["vctrl"], vpark),
            "kv": (second["freq"] - first["freq"]) / span,
            "vtop_slope": (second["vtop"] - first["vtop"]) / span,
            "vtop": first["vtop"] + weight * (second["vtop"] - first["vtop"]),
            "centre_delay": first["centre_delay"]}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--workdir", default=None,
                        help="run folder, default build/quad/<corner>")
    parser.add_argument("--step", type=float, default=STEP,
                        help="largest time step of every run")
    parser.add_argument("--seeds", type=int, default=len(SEEDS),
                        help="first seeds only, for development")
    parser.add_argument("--only", default=None,
                        help="these seeds only, for development (seed11,seed05)")
    parser.add_argument("--split", action="store_true",
                        help="also inject the worst seed with mismatch on one side only")
    args = parser.parse_args()
    chosen = seed_list(args.only, args.seeds)
    corner = sim.corner()
    workdir = Path(os.environ.get("SIGNOFF_DIR") or args.workdir
                   or sim.ROOT / "build" / "quad" / corner["name"]).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    sim.snapshot(workdir)
    wall = time.time()

    # band and locked control voltage, as the loop bench finds them
    search = loop.Bench(workdir / "search", N)
    preset = search.preset_voltage()
    band = search.search(preset)
    vlock, _, _ = search.locked_vctrl(band, preset)
    vtop = search.vtop[(band, round(vlock, 5))]
    print(f"band = {band}")
    print(f"vctrl_lock_v = {vlock:.4f}")

    bench = Quadrature(workdir, args.step)
    bench.set_corner(search, preset, band)

    # nominal park: the ring's gain in this deck, and the buffer-only start
    bench.first_guess(vlock, vtop)
    first = bench.free_run("nominal_park_a", band, vlock, vtop, None)
    move = math.copysign(PARK_STEP_V, TARGET - first["freq"])
    second = bench.free_run("nominal_park_b", band, vlock + move, first["vtop"], None)
    nominal = park_point(first, second, bench.vdd, "nominal")
    if not nominal["kv"] > 0:
        raise sim.SimError(f"nominal park: gain {nominal['kv']:.3e} Hz/V")
    nominal["release"] = first["vtop"] - first["held"]
    nominal["vrep_start"] = vtop - VREP_DROP
    print(f"vctrl_nominal_v = {nominal['vctrl']:.4f}")
    print(f"kv_ghz_per_v = {nominal['kv'] / 1e9:.3f}")
    print(f"free_offset_pct = {(first['freq'] / TARGET - 1) * 100:.3f}")

    # seeds
    results, parks, draws = {}, {}, {}
    for seed in chosen:
        draws[seed] = draw_shifts(bench.cells, SEEDS.index(seed))
        parks[seed] = bench.park(seed, draws[seed], vlock, nominal)
        results[seed] = bench.inject(f"{seed}_inject", parks[seed], draws[seed])

    # worst seed with mismatch on one side only, for diagnosis
    worst, error = worst_seed({s: r["error_deg"] for s, r in results.items()})
    sides = {}
    if args.split:
        sides["ring only"] = bench.inject("ring_only_inject", parks[worst],
                                          keep_side(draws[worst], RING_SIDE), "split")
        sides["buffers only"] = bench.inject("buffer_only_inject", nominal,
                                             keep_side(draws[worst], BUFFER_SIDE), "split")

    duties = {f"{s} {k}": r[f"duty_{k}"] for s, r in results.items() for k in OUTPUTS}
    duty_min, duty_min_at = measure.worst(duties, "min")
    duty_max, duty_max_at = measure.worst(duties, "max")
    correction, correction_at = measure.worst(
        {s: r["residual_deg"] for s, r in results.items()}, "max")

    print(f"error_deg = {abs(error):.3f}")
    for edge in ("rise", "fall"):
        value, _ = measure.worst({s: abs(r[f"{edge}_deg"]) for s, r in results.items()}, "max")
        print(f"error_{edge}_deg = {value:.3f}")
    print(f"duty_min_pct = {duty_min:.3f}")
    print(f"duty_max_pct = {duty_max:.3f}")
    print(f"correction_max_deg = {correction:.3f}")
    for label, found in sides.items():
        print(f"{label.replace(' ', '_')}_error_deg = {abs(found['error_deg']):.3f}")
    print(f"step_ps = {args.step * 1e12:.1f}")
    print(f"runs = {sum(bench.runs.values()) + search.runs}")
    used = os.times()
    print(f"cpu_s = {used.children_user + used.children_system + used.user + used.system:.1f}")
    print(f"wall_s = {time.time() - wall:.1f}")
    print(f"# cpu: search {search.cpu:.1f} s in {search.runs} runs, "
          + ", ".join(f"{kind} {bench.cpu[kind]:.1f} s in {bench.runs[kind]} runs"
                      for kind in RUN_KINDS))
    if any(bench.restarts[1:]):
        print(f"# op failed from the nominal nodes: {bench.restarts[1]} runs started from "
              f"the default op, {bench.restarts[2]} with vtop held beside vrep, "
              f"{bench.restarts[3]} with that and every node shunted")
    if bench.low_starts:
        print(f"# {bench.low_starts} held runs passed only with vrep started at the held "
              "ring's level")
    if len(chosen) < len(SEEDS):
        print(f"# seeds {', '.join(chosen)} only")

    print(f"# sigma {SIGMA_VT * 1e3:.0f} mV / sqrt(nfin) on every device of "
          f"ring, bias, tapstage and outbuf; worst seed {worst}")
    print(f"# worst duty {duty_min_at} (low), {duty_max_at} (high); "
          f"largest correction {correction_at}")
    print("# seed    band  vctrl V  I-Q     rise     fall     duty I  duty Q  duty Ib"
          " duty Qb  correction deg")
    for seed, found in results.items():
        print(f"# {seed}  {parks[seed]['band']:4d}  {parks[seed]['vctrl']:.4f}  "
              f"{found['error_deg']:+7.3f}  "
              f"{found['rise_deg']:+7.3f}  {found['fall_deg']:+7.3f}  "
              + "  ".join(f"{found[f'duty_{k}']:6.2f}" for k in OUTPUTS)
              + f"  {found['residual_deg']:8.3f}")
    for label, found in sides.items():
        print(f"# {worst} {label}: I-Q {found['error_deg']:+.3f}  rise {found['rise_deg']:+.3f}"
              f"  fall {found['fall_deg']:+.3f}  correction {found['residual_deg']:.3f} deg")

    # A seed that injection still corrects by more than the limit is not
    # parked, so its figures do not count as a pass.
    unparked = [s for s, r in results.items() if r["residual_deg"] > CORRECTION_LIMIT_DEG]
    if unparked:
        print(f"quadrature.py: residual correction over {CORRECTION_LIMIT_DEG} deg "
              f"for {', '.join(unparked)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (sim.SimError, ValueError) as exc:
        print(f"quadrature.py: {exc}", file=sys.stderr)
        sys.exit(1)
