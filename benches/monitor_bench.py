#!/usr/bin/env python3
# =============================================================================
# monitor_bench.py         quadrature monitor over mismatch, split and whole
# =============================================================================
"""Monitor bench: the reading of the quadrature monitor against the direct
skew, worst of 16 mismatch seeds with the string's residual at the readout's
wait, and at ss one whole transient of the chain on the worst seed.

Run as `CORNER=tt python3 benches/monitor_bench.py [--workdir DIR]`. With
--rest it makes only the whole transients of the circuit without mismatch,
which it leaves to make bist.
"""

import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure      # noqa: E402
import ring_startup  # noqa: E402
import sim          # noqa: E402

BENCHES = Path(__file__).resolve().parent
WORK = sim.ROOT / "build" / "monitor"
CELLS = ("outbuf", "monitor", "dac", "comparator")

FOUT = 4.8e9
PERIOD = 1 / FOUT
START = 20e-12              # s, first I edge
SETTLE_PERIODS = 1          # periods before the XOR window
WINDOW_PERIODS = 1          # periods averaged, as steady as two

SEEDS = tuple(range(1, 17))
SIGMA_VT = 0.012            # V for one fin, scaled by 1/sqrt(nfin)
SKEWS = (-25.0, -22.5, -20.0, -10.0, 0.0, 10.0, 20.0, 22.5, 25.0)
JUDGED = 20.0               # deg, error_deg covers skews up to this size
LIMIT = 2.5                 # deg, a skew reads when every seed is this close
WHOLE_SKEWS = (20.0, -20.0)
# The bench makes one whole run, at ss, the corner with the least margin on
# both rows and the slowest string, on the seed and skew of its worst error.
# make bist makes the runs without mismatch at WHOLE_SKEWS at every corner.
BENCH_WHOLE = ("ss",)

BITS = 6
STEP = 0.005625             # string step over vdd
MID = 31.5                  # tap at vdd/2

COMMON = (0.39, 0.61)       # comparator common modes over vdd (+-20 deg)
BRACKET = 0.032             # V, first bracket of the trip point
GUESSED = 0.002             # V, half bracket about a guessed trip point
RESOLUTION = 0.5e-3         # V, bisection stops here
DECIDED = 0.2               # out within this fraction of a rail
NUDGE = 0.05e-3             # V, a replay's level inside its decisions' range

# whole-run readout timing
# Every trial waits from its code change to the comparator clock exactly as
# rtl/sar_readout.sv does, since the string settles for all of that wait. The
# clock's high time and the time from its fall to the next code are cut to
# 0.35 and 0.25 ns, since the latch decides in under 0.2 ns and holds.
RTL = sim.ROOT / "rtl" / "sar_readout.sv"
FREF = 400e6                # Hz, readout clock
READOUT_PARAMS = ("SETTLE_CYCLES", "START_CODE", "CLOCK_ON", "CLOCK_OFF", "SAMPLE",
                  "SWAP_CYCLES")
CLOCK_HIGH = 0.35e-9
DECIDE = 0.2e-9             # s, clock fall to sample
RELEASE = 0.05e-9           # s, sample to the next code
LEAD = 0.5e-9               # s, clocks run before the first code
CONTROL_EDGE = 20e-12
# The string holds the start code from the operating point, as it does after
# the readout's 64-cycle wait, so the first clock comes FIRST_WAIT after LEAD
# rather than 70 cycles after the start code. avg falls 1.0 mV in the first
# 0.2 ns as the buffers start, and its period mean at 2 ns is within 0.4 mV
# of that over the rest of the run (ss, seed 14, -20 deg).
FIRST_WAIT = 1.5e-9

# string residual, first pass as at the first skew and second as at the other
SETTLE_SKEWS = (-JUDGED, JUDGED)
# starts after a failed one: avg held this much away (V), KLU or not
STARTS = ((0.0, True), (1e-3, True), (0.0, False), (1e-3, False), (-5e-3, True),
          (-5e-3, False))
WORKERS = 2


class BenchError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# SAR readout, as rtl/sar_readout.sv
# -----------------------------------------------------------------------------
def sar_outcomes(decide):
    """Every readout that a comparator may give when some decisions can go
    either way. decide(code, swap) returns the set of possible decisions.
    Returns a list of (result, (first, second), trials), one per path."""
    paths = [((), 0, 0, BITS - 1, [])]
    done = []
    while paths:
        codes, swap, partial, bit, trials = paths.pop()
        trial = partial | (1 << bit)
        choices = decide(trial, swap)
        if not choices or not set(choices) <= {0, 1}:
            raise BenchError(f"decisions {choices!r} are not bits")
        for decision in sorted(set(choices)):
            kept = trial if decision else partial
            seen = trials + [(trial, swap)]
            if bit:
                paths.append((codes, swap, kept, bit - 1, seen))
            elif swap:
                done.append((codes[0] + kept, (codes[0], kept), seen))
            else:
                paths.append(((kept,), 1, 0, BITS - 1, seen))
    return sorted(done, key=lambda path: path[1])


def sar_convert(decide):
    """One readout as rtl/sar_readout.sv runs it: a 6-bit search from the top
    bit with swap low, the same with swap high, and the sum of both codes.
    decide(code, swap) is the comparator's out, high when avg is above the
    tap. Returns (result, (first, second), trials) with trials the
    (code, swap) pairs in the order the comparator sees them."""
    trials = []
    codes = []
    for swap in (0, 1):
        partial = 0
        for bit in range(BITS - 1, -1, -1):
            trial = partial | (1 << bit)
            trials.append((trial, swap))
            decision = decide(trial, swap)
            if decision not in (0, 1, True, False):
                raise BenchError(f"decision {decision!r} is not a bit")
            if decision:
                partial = trial
        codes.append(partial)
    return codes[0] + codes[1], tuple(codes), trials


def reading_deg(result):
    """Skew in degrees from the 7-bit sum of both passes. Each pass keeps the
    highest tap below avg, half a step low on average."""
    if not 0 <= result <= 2 * ((1 << BITS) - 1):
        raise BenchError(f"result {result} out of range")
    return (result / 2 + 0.5 - MID) * STEP * 180


def readout_timing(text):
    """Readout timing in reference cycles from the readout RTL. The code is
    set on the edge that clears the timer, and cmp_clk rises on the edge that
    finds the timer at CLOCK_ON, so a trial waits CLOCK_ON + 1 cycles from
    its code change to the clock, and the first trial after the swap
    SWAP_CYCLES more. The first trial waits SETTLE_CYCLES more when the
    start code is its code. Returns a dict of first, wait and swap (code
    change to clock), high (clock high), bit (code to code) and start."""
    values = {}
    for name in READOUT_PARAMS:
        found = re.findall(rf"\blocalparam\s+int\s+{name}\s*=\s*(\d+)\s*;", text)
        if len(found) != 1:
            raise BenchError(f"readout RTL: {len(found)} values of {name}")
        values[name] = int(found[0])
    if not values["CLOCK_ON"] < values["CLOCK_OFF"] < values["SAMPLE"]:
        raise BenchError(f"readout RTL: clock on, off and sample out of order: {values}")
    if not 0 <= values["START_CODE"] < 1 << BITS:
        raise BenchError(f"readout RTL: start code {values['START_CODE']} out of range")
    wait = values["CLOCK_ON"] + 1
    first = wait + (values["SETTLE_CYCLES"] if values["START_CODE"] == 1 << (BITS - 1) else 0)
    return {"first": first, "wait": wait, "swap": wait + values["SWAP_CYCLES"],
            "high": values["CLOCK_OFF"] - values["CLOCK_ON"], "bit": values["SAMPLE"] + 1,
            "start": values["START_CODE"]}


def rtl_timing(path=RTL):
    """readout_timing() of the RTL file."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"missing readout RTL {path}")
    return readout_timing(path.read_text())


def rtl_waits(path=RTL):
    """Waits from a code change to the clock in seconds, (first trial,
    within a pass, at the swap), from the RTL file."""
    timing = rtl_timing(path)
    return tuple(timing[name] / FREF for name in ("first", "wait", "swap"))


def cycles_to_settle(tau, steps, tolerance, period=1 / FREF):
    """Reference cycles after which a single-pole string with time constant
    tau is within tolerance of the end of a change of steps."""
    if not (tau > 0 and steps > 0 and tolerance > 0 and period > 0):
        raise BenchError("time constant, change, tolerance and period must be positive")
    if steps <= tolerance:
        return 0
    return int(np.ceil(tau * np.log(steps / tolerance) / period - 1e-9))


def tap_voltage(code, vdd):
    return vdd / 2 + (code - MID) * STEP * vdd


def trip_at(common, trips, level):
    """Trip point at one input level, linear through the measured common modes
    and extended beyond them."""
    common = np.asarray(common, dtype=float)
    trips = np.asarray(trips, dtype=float)
    if len(common) < 2 or len(common) != len(trips) or np.any(np.diff(common) <= 0):
        raise BenchError("trip points need two or more rising common modes")
    if not (np.all(np.isfinite(trips)) and np.isfinite(level)):
        raise BenchError("trip point or level not finite")
    k = int(np.clip(np.searchsorted(common, level) - 1, 0, len(common) - 2))
    slope = (trips[k + 1] - trips[k]) / (common[k + 1] - common[k])
    return float(trips[k] + slope * (level - common[k]))


def comparator_model(average, taps, common, trips):
    """decide(code, swap) of a comparator that flips where inp - inn passes
    its trip point. taps are the string's 64 tap voltages, trips[swap] the
    trip points at the common modes."""
    if len(taps) != 1 << BITS:
        raise BenchError(f"{len(taps)} taps, expected {1 << BITS}")

    def decide(code, swap):
        tap = taps[code]
        return int(average - tap > trip_at(common, trips[swap], tap))
    return decide


def comparator_band(average, taps, common, trips, band):
    """decide(code, swap) as comparator_model(), as a set of decisions: both
    where avg lies within band (V) of the flip point, since a string still
    band away from its tap may decide either way."""
    if not (np.isfinite(band) and band >= 0):
        raise BenchError(f"band {band!r} is not a voltage")
    if len(taps) != 1 << BITS:
        raise BenchError(f"{len(taps)} taps, expected {1 << BITS}")

    def decide(code, swap):
        tap = taps[code]
        margin = average - tap - trip_at(common, trips[swap], tap)
        if abs(margin) <= band:
            return {0, 1}
        return {int(margin > 0)}
    return decide


def worst_reading(outcomes, direct):
    """(reading, error, clipped) of the outcome read furthest from the direct
    skew, clipped when any outcome kept an end code in either pass."""
    if not outcomes:
        raise BenchError("no readout outcomes")
    readings = [reading_deg(result) for result, _, _ in outcomes]
    worst = max(readings, key=lambda reading: abs(reading - direct))
    clipped = any(code in (0, (1 << BITS) - 1) for _, codes, _ in outcomes for code in codes)
    return worst, worst - direct, clipped


def consistent_interval(taps, common, trips, trials, decisions):
    """Range (low, high) of averages (V) for which the comparator model gives
    every decision of a run. low > high when no level does."""
    if len(trials) != len(decisions) or not trials:
        raise BenchError("trials and decisions differ in number")
    low, high = -np.inf, np.inf
    for (code, swap), decision in zip(trials, decisions):
        edge = taps[code] + trip_at(common, trips[swap], taps[code])
        if decision:
            low = max(low, edge)
        else:
            high = min(high, edge)
    return low, high


def consistent_shift(average, taps, common, trips, trials, decisions):
    """Smallest change of the average (V) for which the comparator model gives
    every decision of a run. Zero when it gives them already, infinite when
    no level does."""
    low, high = consistent_interval(taps, common, trips, trials, decisions)
    if low > high:
        return np.inf
    if average < low:
        return low - average
    if average > high:
        return average - high
    return 0.0


def consistent_level(average, taps, common, trips, trials, decisions, margin=NUDGE):
    """The level nearest the average for which the comparator model gives
    every decision so far, margin inside the range (or at its middle if it
    is narrower). None when no level does."""
    low, high = consistent_interval(taps, common, trips, trials, decisions)
    if low > high:
        return None
    inside = min(margin, (high - low) / 2)
    return float(np.clip(average, low + inside, high - inside))


# -----------------------------------------------------------------------------
# Waveform measurements
# -----------------------------------------------------------------------------
def window_mean(time, wave, start, stop):
    """Mean of a waveform from start to stop, linear between samples."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if len(time) != len(wave) or len(time) < 2:
        raise BenchError("waveform too short or ragged")
    if start < time[0] or stop > time[-1] or stop <= start:
        raise BenchError("window outside the waveform")
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    values = np.interp(grid, time, wave)
    return float(np.trapezoid(values, grid) / (stop - start))


def edge_skew(time, first, second, level, start, stop, period, rising):
    """Mean delay from each first-clock crossing in [start, stop) to the next
    second-clock crossing, in degrees less a quarter period."""
    a = measure.crossings(time, first, level, rising)
    b = measure.crossings(time, second, level, rising)
    a = a[(a >= start) & (a < stop)]
    if len(a) == 0:
        raise BenchError("no clock edge in the window")
    delays = []
    for t in a:
        later = b[b > t]
        if len(later) == 0:
            raise BenchError("no following edge of the second clock")
        delays.append(later[0] - t)
    degrees = np.array(delays) / period * 360 - 90
    return float(np.mean(degrees))


def direct_skew(time, ck_i, ck_q, vdd, start, stop, period=PERIOD):
    """Skew of ck_q against ck_i at their vdd/2 crossings, the mean of the
    rising-edge and falling-edge skews. Positive means Q late."""
    rise = edge_skew(time, ck_i, ck_q, vdd / 2, start, stop, period, True)
    fall = edge_skew(time, ck_i, ck_q, vdd / 2, start, stop, period, False)
    return (rise + fall) / 2


def hold_residuals(time, hold, clocks, codes, swaps, taps, step):
    """Steps between the comparator's hold node and the settled tap just
    before each clock. hold maps swap to the hold node that the string
    drives with that swap."""
    if not (len(clocks) == len(codes) == len(swaps)) or not clocks:
        raise BenchError("clocks, codes and swaps differ in number")
    if not step > 0:
        raise BenchError("string step must be positive")
    residuals = []
    for at, code, swap in zip(clocks, codes, swaps):
        before = at - 1e-12
        if before < time[0] or before > time[-1]:
            raise BenchError(f"clock at {at:.4g} s outside the run")
        seen = float(np.interp(before, time, hold[swap]))
        residuals.append((seen - taps[code]) / step)
    if not np.all(np.isfinite(residuals)):
        raise BenchError("residual not finite")
    return residuals


def settled_average(xor_mean, leakage, resistance):
    """avg where the resistor's mean current equals the leakage out of avg."""
    return xor_mean - leakage * resistance


def bisect(low, high, decision, middle):
    """New bracket after a decision at middle: high (out = 1) moves the top."""
    if not low < middle < high:
        raise BenchError(f"{middle} outside the bracket {low}..{high}")
    return (low, middle) if decision else (middle, high)


def decisions_at(time, out, times, vdd):
    """Comparator out at each sample time as bits. An out between the rails
    is a failed decision."""
    bits = []
    for at in times:
        if at < time[0] or at > time[-1]:
            raise BenchError(f"sample at {at:.4g} s outside the run")
        level = float(np.interp(at, time, out)) / vdd
        if DECIDED < level < 1 - DECIDED:
            raise BenchError(f"out at {level:.2f} vdd at {at * 1e9:.2f} ns")
        bits.append(int(level > 0.5))
    return bits


def worst_error(errors):
    """Largest |error| over a dict keyed by case, with its key."""
    if not errors:
        raise BenchError("no errors to judge")
    for key, value in errors.items():
        if not np.isfinite(value):
            raise BenchError(f"{key}: error not finite")
    key = max(errors, key=lambda k: abs(errors[k]))
    return abs(errors[key]), key


def skew_span(results, limit=LIMIT):
    """Smallest of the largest positive and negative skews read. results maps
    a set skew to (smallest |direct| over seeds, every seed read). A skew
    counts only when it and every smaller skew of its sign read."""
    span = {}
    for sign in (1, -1):
        side = sorted((s for s in results if s * sign > 0), key=abs)
        if not side:
            raise BenchError(f"no skews of sign {sign:+d}")
        best = 0.0
        for skew in side:
            size, read = results[skew]
            if not read:
                break
            best = size
        span[sign] = best
    return min(span.values())


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------
def set_params(deck, values):
    """The deck with each name=value of its .param lines set. A name that no
    .param line holds raises."""
    lines = deck.splitlines()
    left = dict(values)
    for i, line in enumerate(lines):
        if not line.lower().startswith(".param"):
            continue
        for name in list(left):
            pattern = re.compile(rf"(\b{re.escape(name)}\s*=\s*)(\S+)")
            if pattern.search(line):
                line = pattern.sub(lambda m: m.group(1) + f"{left.pop(name):.9g}", line)
        lines[i] = line
    if left:
        raise BenchError(f"no .param for {sorted(left)}")
    return "\n".join(lines) + "\n"


def set_sources(deck, bodies):
    """The deck with the value of each named source replaced by its body."""
    lines = deck.splitlines()
    left = dict(bodies)
    for i, line in enumerate(lines):
        words = line.split()
        if words and words[0].lower() in left:
            lines[i] = " ".join(words[:3]) + " " + left.pop(words[0].lower())
    if left:
        raise BenchError(f"no source {sorted(left)}")
    return "\n".join(lines) + "\n"


def set_stop(deck, stop):
    text, count = re.subn(r"(?m)^\.tran\s+(\S+)\s+\S+", rf".tran \g<1> {stop:.6e}", deck)
    if count != 1:
        raise BenchError("deck needs exactly one .tran line")
    return text


def assemble(deck, cells, control):
    """Title, corner header, cells, the deck's body, then the measurement."""
    lines = deck.splitlines()
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    return (lines[0] + "\n" + sim.header() + cells + "\n".join(body) + "\n"
            + control + ".end\n")


def template(name):
    path = BENCHES / f"monitor_{name}.sp"
    if not path.exists():
        raise BenchError(f"missing deck {path}")
    return path.read_text()


def source_cells():
    if os.environ.get("SIGNOFF_NETLIST"):
        return Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    return "".join((sim.CELL_DIR / f"{cell}.sp").read_text() + "\n" for cell in CELLS)


_written = set()


def seed_cells(work, seed):
    """Cells of one seed, written once a run so that every deck of the seed
    reads the same draws. seed None is the circuit without mismatch."""
    path = Path(work) / "mismatch" / f"seed_{seed if seed is not None else 'none'}.sp"
    if path not in _written:
        text = source_cells()
        if seed is not None:
            text = ring_startup.with_mismatch(text, seed, SIGMA_VT)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        _written.add(path)
    return f".include {path.resolve()}\n"


def transient(folder, name, deck, vectors, stop):
    """Run a deck's transient and return its table, checked to its stop."""
    control = sim.control("run", vectors, f"{name}.txt")
    sim.run(deck(control), folder, name)
    return sim.read_table(Path(folder) / f"{name}.txt", stop=stop)


def held_transient(folder, name, deck, values, cells, vectors, stop):
    """transient() of a deck whose avg is held at the start. At ff and -40 C
    a few seeds find no operating point with avg held (NaN on the enable
    node), while the same deck converges with avg held a few mV away or with
    the other sparse solver. A failed start is therefore retried that way.
    The held value only sets where avg starts."""
    for nudge, solver in STARTS:
        text = set_params(deck, dict(values, avg0=values["avg0"] + nudge))
        if not solver:
            text = re.sub(r"(?m)^(\.options\b.*?)\s+klu\b", r"\1", text)
        try:
            return transient(folder, name, lambda control: assemble(text, cells, control),
                             vectors, stop)
        except sim.SimError:
            log = Path(folder) / f"{name}.log"
            if not log.exists() or "initial timepoint" not in log.read_text():
                raise
    raise BenchError(f"{name}: no operating point with avg held")


operating_point = sim.read_operating_point


def nodeset(point, held=("avg",)):
    """.nodeset lines for the plain nodes of an operating point, without
    branch currents, device-internal nodes and the nodes a deck holds."""
    lines = [f".nodeset v({name})={value:.6g}" for name, value in point.items()
             if "#" not in name and not name.startswith("i(") and name not in held]
    if not lines:
        raise sim.SimError("operating point without node voltages")
    return "\n".join(lines) + "\n"


# -----------------------------------------------------------------------------
# Part 1: XOR and RC per seed and skew
# -----------------------------------------------------------------------------
def xor_guess(work, vdd):
    """.nodeset of the XOR deck's operating point without mismatch. With all
    clocks low at t = 0 every seed and skew starts near it, and the op then
    takes a few Newton iterations instead of about 280 of gmin stepping."""
    deck = set_params(template("xor"), {"skew": 0.0, "avg0": vdd / 2})
    control = sim.control("op", ["all"], "op.txt")
    folder = Path(work) / "runs" / "xor_op"
    sim.run(assemble(deck, seed_cells(work, None), control), folder, "xor_op")
    return nodeset(operating_point(folder / "op.txt"))


def xor_case(work, seed, skew, vdd, guess=""):
    window = START + SETTLE_PERIODS * PERIOD
    stop = window + WINDOW_PERIODS * PERIOD + 10e-12
    deck = set_stop(template("xor"), stop)
    cells = seed_cells(work, seed) + guess
    tag = f"xor_{seed if seed is not None else 'none'}_{skew:+g}"
    vectors = ["v(ck_i)", "v(ck_q)", "v(xmon.xor_out)", "v(avg)"]
    table = held_transient(Path(work) / "runs" / tag, tag, deck,
                           {"skew": skew, "avg0": vdd * (90 + skew) / 180}, cells, vectors, stop)
    time = table["time"]
    end = window + WINDOW_PERIODS * PERIOD
    direct = direct_skew(time, table["v(ck_i)"], table["v(ck_q)"], vdd, window, end)
    xor_mean = window_mean(time, table["v(xmon.xor_out)"], window, end)
    return direct, xor_mean


# -----------------------------------------------------------------------------
# Part 2: string taps, input leakage and comparator trip points on DC inputs
# -----------------------------------------------------------------------------
def string_case(work, seed, swap, vdd):
    deck = set_params(template("string"), {"vin": vdd / 2, "swap": swap})
    cells = seed_cells(work, seed)
    names = [f"tap{k}" for k in range(1 << BITS)] + ["leak"]
    lets = "".join(f"let tap{k} = v(xdac.t{k})\n" for k in range(1 << BITS))
    control = (".control\nrun\n" + lets + "let leak = i(vmeter)\n"
               + "print " + " ".join(names) + "\necho jacamar_done\n.endc\n")
    tag = f"string_{seed if seed is not None else 'none'}_{swap}"
    log, _ = sim.run(assemble(deck, cells, control), Path(work) / "runs" / tag, tag)
    values = sim.read_meas(log, names)
    return np.array([values[f"tap{k}"] for k in range(1 << BITS)]), values["leak"]


def decision(work, seed, swap, common, delta, vdd, label):
    deck = set_params(template("cmp"), {"vcm": common, "delta": delta, "swap": swap})
    cells = seed_cells(work, seed)
    tag = f"cmp_{seed if seed is not None else 'none'}_{swap}_{common:.3f}_{label}"
    stop = 280e-12
    table = transient(Path(work) / "runs" / tag, tag,
                      lambda control: assemble(deck, cells, control), ["v(out)"], stop)
    return decisions_at(table["time"], table["v(out)"], [stop - 5e-12], vdd)[0]


def trip_points(work, cases, vdd, pool, guesses=None):
    """Trip point (inp - inn where out flips) of each (seed, swap, common) by
    bisection, every open case one step at a time. guesses, where given,
    centre a narrower first bracket. An end of a bracket is run only when
    every decision inside it came out alike, since a flip inside brackets the
    trip already. Where an end does not hold, the bracket is widened about
    its middle to twice its width and searched again, and a level that was
    decided before is not run again."""
    guesses = guesses or {}
    outer = {case: ([guesses[case] - GUESSED, guesses[case] + GUESSED] if case in guesses
                    else [-BRACKET, BRACKET]) for case in cases}
    count = 0
    decided = {}

    def submit(case, delta, label):
        # the deck holds delta to 9 digits
        key = (case, f"{delta:.9g}")
        if key not in decided:
            seed, swap, common = case
            decided[key] = pool.submit(decision, work, seed, swap, common * vdd, delta, vdd,
                                       label)
        return decided[key]

    search = list(cases)
    state = {}
    for widen in range(5):
        # bisection, (low, high) with flags for the ends a decision confirmed
        for case in search:
            state[case] = [*outer[case], False, False]
        while True:
            open_cases = [case for case in search
                          if state[case][1] - state[case][0] > RESOLUTION * 1.001]
            if not open_cases:
                break
            jobs = {case: submit(case, (state[case][0] + state[case][1]) / 2, f"{count}")
                    for case in open_cases}
            count += 1
            for case, job in jobs.items():
                low, high, low_held, high_held = state[case]
                middle = (low + high) / 2
                if bisect(low, high, job.result(), middle) == (low, middle):
                    state[case] = [low, middle, low_held, True]
                else:
                    state[case] = [middle, high, True, high_held]

        # an end no decision confirmed
        jobs = {}
        for case in search:
            low, high, low_held, high_held = state[case]
            if not low_held:
                jobs[case] = (submit(case, low, f"{count}low"), 0)
            elif not high_held:
                jobs[case] = (submit(case, high, f"{count}high"), 1)
        count += 1
        search = [case for case, (job, expected) in jobs.items() if job.result() != expected]
        if not search:
            break
        if widen == 4:
            raise BenchError(f"no trip point within {outer[search[0]][1] * 1e3:.0f} mV: "
                             f"{search[0]}")
        for case in search:
            low, high = outer[case]
            middle, half = (low + high) / 2, high - low
            outer[case] = [middle - half, middle + half]
    return {case: (low + high) / 2 for case, (low, high, _, _) in state.items()}


def comparator_trips(work, seeds, vdd, pool):
    """Trip points of every seed at both common modes. The swapped reading's
    trip lies near the negative of the direct one, so it starts from there."""
    direct = trip_points(work, [(s, 0, c) for s in seeds for c in COMMON], vdd, pool)
    guesses = {(s, 1, c): -direct[(s, 0, c)] for s in seeds for c in COMMON}
    swapped = trip_points(work, list(guesses), vdd, pool, guesses)
    return {**direct, **swapped}


# -----------------------------------------------------------------------------
# Part 2b: string residual at the readout's wait
# -----------------------------------------------------------------------------
def settle_trials(taps, vdd, skews=SETTLE_SKEWS):
    """Trials of a readout whose first pass is that of an offset-free
    comparator at the first skew and whose second pass is that at the
    other, so that one run steps the code 16 steps down and 16 up."""
    common = [c * vdd for c in COMMON]
    passes = []
    for swap, skew in enumerate(skews):
        average = vdd * (90 + skew) / 180
        _, _, trials = sar_convert(comparator_model(average, taps, common, [[0.0, 0.0]] * 2))
        passes += [trial for trial in trials if trial[1] == swap]
    return passes


def settle_case(work, taps, vdd, timing, skews=SETTLE_SKEWS):
    """One readout of the string and comparator without mismatch, with the
    trials of settle_trials() on the whole run's control waveforms and avg
    held at the ideal level of the first skew. Returns (previous code, code,
    kind, residual in steps) for every trial, kind being first, pass or
    swap."""
    average = vdd * (90 + skews[0]) / 180
    trials = settle_trials(taps, vdd, skews)
    bodies, rises, _, stop = control_waveforms(trials, vdd, whole_waits(timing), timing["start"])
    deck = set_sources(set_stop(set_params(template("settle"), {"vin": average}), stop), bodies)
    cells = seed_cells(work, None)
    tag = "settle"
    table = transient(Path(work) / "runs" / tag, tag,
                      lambda control: assemble(deck, cells, control),
                      ["v(xcmp.gn)", "v(xcmp.gp)"], stop)
    hold = {0: table["v(xcmp.gn)"], 1: table["v(xcmp.gp)"]}
    codes = [code for code, _ in trials]
    swaps = [swap for _, swap in trials]
    residuals = hold_residuals(table["time"], hold, rises, codes, swaps, taps, STEP * vdd)
    previous = [timing["start"]] + codes[:-1]
    kinds = ["first"] + ["swap" if b != a else "pass" for a, b in zip(swaps, swaps[1:])]
    return list(zip(previous, codes, kinds, residuals))


def single_pole(residual, steps, wait):
    """Time constant of a single pole that leaves residual of a change of
    steps after wait."""
    if not 0 < abs(residual) < steps or not wait > 0:
        raise BenchError(f"residual {residual} of a {steps}-step change has no single pole")
    return wait / np.log(steps / abs(residual))


# -----------------------------------------------------------------------------
# Part 3 check: the whole chain in one transient
# -----------------------------------------------------------------------------
def control_waveforms(trials, vdd, waits, start=0, high=CLOCK_HIGH, after=DECIDE + RELEASE,
                      lead=LEAD):
    """PWL bodies of code bits, swap and comparator clock for a list of
    (code, swap) trials. waits is the wait from a code change to the clock
    (first trial, within a pass, at the swap) in seconds, the code bits hold
    the start code until the first trial, high is the clock's high time and
    after the time from its fall to the next code. Returns the bodies, the
    clock rises, the sample times (DECIDE after each fall) and the stop."""
    if len(waits) != 3 or not trials:
        raise BenchError("waits need the first, pass and swap values, and trials one trial")
    slots = []
    at = lead
    for n, (code, swap) in enumerate(trials):
        if n == 0:
            wait = waits[0]
        else:
            wait = waits[2] if swap != trials[n - 1][1] else waits[1]
        slots.append((at, code, swap, wait))
        at += wait + high + after
    stop = at
    bodies = {}

    def pwl(levels):
        points = [(0.0, levels[0][1])]
        for time, level in levels:
            if level != points[-1][1]:
                points.append((time, points[-1][1]))
                points.append((time + CONTROL_EDGE, level))
        points.append((stop, points[-1][1]))
        return "PWL(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"

    for bit in range(BITS):
        levels = ([(0.0, vdd * (start >> bit & 1))]
                  + [(t, vdd * (code >> bit & 1)) for t, code, _, _ in slots])
        bodies[f"vcode{bit}"] = pwl(levels)
    bodies["vswap"] = pwl([(0.0, 0.0)] + [(t, vdd * swap) for t, _, swap, _ in slots])
    clock = [(0.0, 0.0)]
    for t, _, _, wait in slots:
        clock += [(t + wait, vdd), (t + wait + high, 0.0)]
    bodies["vclk"] = pwl(clock)
    rises = [t + wait for t, _, _, wait in slots]
    samples = [t + wait + high + DECIDE for t, _, _, wait in slots]
    return bodies, rises, samples, stop


def whole_waits(timing):
    """Waits of a whole run in seconds, (first trial, within a pass, at the
    swap). The first trial waits FIRST_WAIT where the string holds its code
    from the operating point, else the readout's wait."""
    first = FIRST_WAIT if timing["first"] > timing["wait"] else timing["wait"] / FREF
    return (first, timing["wait"] / FREF, timing["swap"] / FREF)


def whole_run(work, skew, average, model, vdd, limit=4, seed=None):
    """The chain at one skew, with the mismatch draws of seed (None for the
    circuit without mismatch), with the readout replayed: the codes follow
    the decisions that the split model (taps, common modes, trip points of
    the same seed) predicts at the average. Where the comparator decides
    otherwise, the run is repeated with the decisions up to that one kept.
    In the repeat a code that the chain has already decided keeps the chain's
    decision, since the string's residual after a code step, which the model
    leaves out, comes back in the swapped pass. Other codes are predicted at
    the level nearest the average that fits the kept decisions. Returns
    (result, trials, decisions, runs, table, sample times)."""
    cells = seed_cells(work, seed)
    timing = rtl_timing()
    waits = whole_waits(timing)
    forced = []
    known = {}
    level = average
    for attempt in range(1, limit + 1):
        predict = comparator_model(level, *model)

        def decide(code, swap, _forced=list(forced), _known=dict(known)):
            index = len(sequence)
            if index < len(_forced):
                bit = _forced[index]
            else:
                bit = _known.get(code, predict(code, swap))
            sequence.append(bit)
            return bit
        sequence = []
        result, _, trials = sar_convert(decide)
        bodies, _, samples, stop = control_waveforms(trials, vdd, waits, timing["start"])
        deck = set_sources(set_stop(template("whole"), stop), bodies)
        tag = f"whole_{seed if seed is not None else 'none'}_{skew:+.0f}_{attempt}"
        table = held_transient(Path(work) / "runs" / tag, tag, deck,
                               {"skew": skew, "avg0": average}, cells,
                               ["v(cmp_out)", "v(avg)"], stop)
        got = decisions_at(table["time"], table["v(cmp_out)"], samples, vdd)
        differ = [n for n, (a, b) in enumerate(zip(got, sequence)) if a != b]
        if not differ:
            return result, trials, got, attempt, table, samples
        forced = got[:differ[0] + 1]
        known.update((code, bit) for (code, _), bit in zip(trials, forced))
        fitted = consistent_level(average, *model, trials[:len(forced)], forced)
        level = average if fitted is None else fitted
    raise BenchError(f"whole run at {skew:+g} deg: decisions still moving after {limit} runs")


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------
def whole_plan(corner, rest=False, corners=None):
    """Whole runs at a corner: "worst" for the bench's run on the seed and
    skew of its worst error, or with rest the skews of the runs without
    mismatch, which make bist makes at every corner."""
    corners = BENCH_WHOLE if corners is None else corners
    if rest:
        return WHOLE_SKEWS
    return ("worst",) if corner in corners else ()


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--workdir", default=None)
    parser.add_argument("--rest", action="store_true",
                        help="only the whole runs without mismatch, which make bist makes")
    args = parser.parse_args()
    work = Path(os.environ.get("SIGNOFF_DIR") or args.workdir or WORK).resolve()
    work.mkdir(parents=True, exist_ok=True)
    if not os.environ.get("SIGNOFF_NETLIST"):
        sim.snapshot(work)
    before = os.times()
    vdd = sim.supply()
    corner = sim.corner()
    resistance = 50e3 * float(corner.get("params", {}).get("rscale", 1.0))
    whole = whole_plan(corner["name"], args.rest)
    seeds = [None] if args.rest else list(SEEDS)
    for seed in [None] + seeds:
        seed_cells(work, seed)
    name = lambda seed: "none" if seed is None else f"{seed:2d}"  # noqa: E731
    skews = WHOLE_SKEWS if args.rest else SKEWS
    timing = rtl_timing()
    waits = rtl_waits()

    spent = {}
    mark = [os.times()]

    def lap(part):
        now = os.times()
        spent[part] = (now.children_user - mark[0].children_user
                       + now.children_system - mark[0].children_system)
        mark[0] = now

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        # part 2, DC, with the circuit without mismatch for the string residual
        strings = {seed: pool.submit(string_case, work, seed, 0, vdd)
                   for seed in dict.fromkeys([None] + seeds)}
        taps = {seed: job.result()[0] for seed, job in strings.items()}
        leak = {seed: job.result()[1] for seed, job in strings.items()}
        lap("string")

        # part 2b, string residual just before each comparator clock
        settles = []
        if not args.rest:
            settles = settle_case(work, taps[None], vdd, timing)
        lap("settle")

        trips = comparator_trips(work, seeds, vdd, pool)
        trip = {seed: {swap: [trips[(seed, swap, c)] for c in COMMON] for swap in (0, 1)}
                for seed in seeds}
        levels = [c * vdd for c in COMMON]
        lap("comparator")

        # part 1, XOR per seed and skew
        guess = xor_guess(work, vdd)
        jobs = {(seed, skew): pool.submit(xor_case, work, seed, skew, vdd, guess)
                for seed in seeds for skew in skews}
        xor = {key: job.result() for key, job in jobs.items()}
        lap("xor")

    if args.rest:
        print(f"# corner {corner['name']}, vdd {vdd} V, schematic, no mismatch, the whole "
              f"runs that the bench leaves to make bist")
    else:
        print(f"# corner {corner['name']}, vdd {vdd} V, schematic, mismatch sigma "
              f"{SIGMA_VT * 1e3:.0f} mV / sqrt(nfin) on every device, seeds {SEEDS[0]} to "
              f"{SEEDS[-1]}")
    print(f"# readout waits {timing['wait']} cycles ({waits[1] * 1e9:.1f} ns) from a code "
          f"change to the comparator clock, {timing['swap']} ({waits[2] * 1e9:.1f} ns) after "
          f"the swap and {timing['first']} ({waits[0] * 1e9:.1f} ns) for the first trial, "
          f"as {RTL.name}")

    # string residual
    residual = 0.0
    if settles:
        print(f"# string residual just before each clock in steps, no mismatch, first pass "
              f"as at {SETTLE_SKEWS[0]:+.0f} deg and second as at {SETTLE_SKEWS[1]:+.0f} deg")
        print("#   " + " ".join(f"{previous}>{code}{'s' if kind == 'swap' else ''} {value:+.3f}"
                             for previous, code, kind, value in settles))
        rows = settles
        residual = max(abs(row[3]) for row in rows)
        for kind in ("first", "pass", "swap"):
            print(f"#   largest {kind}: {max(abs(row[3]) for row in rows if row[2] == kind):.3f} "
                  f"step")
        largest = max((row for row in rows if row[2] == "pass"),
                      key=lambda row: (abs(row[1] - row[0]), abs(row[3])))
        steps = abs(largest[1] - largest[0])
        if abs(largest[3]) > 0:
            tau = single_pole(largest[3], steps, waits[1])
            print(f"#   {largest[0]}>{largest[1]} as a single pole: {tau * 1e9:.2f} ns, "
                  f"{cycles_to_settle(tau, steps, 0.1)} cycles to 0.1 step against "
                  f"{timing['wait']}")
        print(f"# each trial within {residual:.3f} step ({residual * STEP * 180:.3f} deg) of "
              f"avg is decided both ways")
    band = residual * STEP * vdd

    # part 3, SAR in Python on each seed and skew
    print(f"# {'seed':>4} {'skew':>6} {'direct':>8} {'avg':>8} {'result':>6} "
          f"{'codes':>7} {'reading':>8} {'error':>7} {'ways':>4}   trips at swap 0 and 1 (mV)")
    errors = {}
    read = {}
    settled = {}
    readings = {}
    for seed in seeds:
        for skew in skews:
            direct, xor_mean = xor[(seed, skew)]
            average = settled_average(xor_mean, leak[seed], resistance)
            settled[(seed, skew)] = average
            result, codes, _ = sar_convert(comparator_model(average, taps[seed], levels,
                                                            trip[seed]))
            readings[(seed, skew)] = reading_deg(result)
            outcomes = sar_outcomes(comparator_band(average, taps[seed], levels, trip[seed],
                                                    band))
            reading, error, clipped = worst_reading(outcomes, direct)
            if seed is not None and abs(skew) <= JUDGED:
                errors[(seed, skew)] = error
            if seed is not None:
                size, ok = read.get(skew, (np.inf, True))
                read[skew] = (min(size, abs(direct)),
                              ok and abs(error) <= LIMIT and not clipped)
            print(f"# {name(seed):>4} {skew:6.1f} {direct:8.3f} {average * 1e3:7.2f}m "
                  f"{result:6d} {codes[0]:3d} {codes[1]:3d} {reading:8.3f} {error:7.3f} "
                  f"{len(outcomes):4d}"
                  f"   {' '.join(f'{t * 1e3:6.2f}' for t in trip[seed][0])}"
                  f"  {' '.join(f'{t * 1e3:6.2f}' for t in trip[seed][1])}")

    if not args.rest:
        worst, key = worst_error(errors)
        print(f"# worst error at seed {key[0]}, skew {key[1]:+.0f} deg")

    # whole chain
    runs_of = [key] if "worst" in whole else [(None, skew) for skew in whole]
    if not runs_of:
        print(f"# no whole run at {corner['name']} in the bench: make bist runs the circuit "
              f"without mismatch at {' and '.join(f'{skew:+.0f}' for skew in WHOLE_SKEWS)} deg")
    agreement = 0.0
    whole_error = None
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = {}
        for seed, skew in runs_of:
            model = (taps[seed], levels, trip[seed])
            jobs[(seed, skew)] = pool.submit(whole_run, work, skew, settled[(seed, skew)], model,
                                             vdd, seed=seed)
        for (seed, skew), job in jobs.items():
            result, trials, got, runs, table, samples = job.result()
            average = settled[(seed, skew)]
            shift = consistent_shift(average, taps[seed], levels, trip[seed], trials, got)
            instants = [t - DECIDE - CLOCK_HIGH for t in samples]
            seen = float(np.mean(np.interp(instants, table["time"], table["v(avg)"])))
            drift = (seen - average) / vdd * 180
            degrees = shift / vdd * 180
            agreement = max(agreement, degrees, abs(drift))
            reading = reading_deg(result)
            direct = xor[(seed, skew)][0]
            print(f"# whole run, seed {name(seed).strip()}, {skew:+.1f} deg: result {result}, "
                  f"reading {reading:.3f} deg against {readings[(seed, skew)]:.3f} split, "
                  f"error {reading - direct:+.3f} deg, decisions {''.join(map(str, got))}, "
                  f"{runs} run(s)")
            print(f"#   avg at the decisions {seen * 1e3:.2f} mV against {average * 1e3:.2f} mV "
                  f"split ({drift:+.3f} deg), decisions {degrees:.3f} deg from the split model")
            if seed is not None:
                whole_error = reading - direct
                difference = reading - readings[(seed, skew)]
                # the chain's own reading of the worst case counts in both rows
                if abs(skew) <= JUDGED and abs(whole_error) > worst:
                    worst = abs(whole_error)
                size, ok = read[skew]
                read[skew] = (size, ok and abs(whole_error) <= LIMIT)
    lap("whole")
    print("# CPU by part: " + ", ".join(f"{part} {value:.0f} s" for part, value in spent.items()))

    after = os.times()
    cpu = (after.children_user - before.children_user
           + after.children_system - before.children_system)
    if settles:
        print(f"settle_residual_steps = {residual:.4f}")
        print(f"settle_residual_deg = {residual * STEP * 180:.4f}")
    if not args.rest:
        print(f"error_deg = {worst:.3f}")
        print(f"skew_span_deg = {skew_span(read):.2f}")
    if runs_of:
        print(f"split_whole_deg = {agreement:.3f}")
    if whole_error is not None:
        print(f"whole_split_worst_seed_deg = {difference:+.3f}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (sim.SimError, BenchError, ValueError) as exc:
        print(f"monitor_bench: {exc}", file=sys.stderr)
        sys.exit(1)
