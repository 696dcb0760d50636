#!/usr/bin/env python3
# =============================================================================
# ring.py                  band coverage, overlap and gain of the ring
# =============================================================================
import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sim  # noqa: E402

VCTRL_MARGIN    = 0.2       # V, vctrl runs from this to vdd minus this
BANDS           = 64
STEPS_PER_CYCLE = 50
MAX_STEP        = 10e-12    # s, longer steps stop ngspice on ring_en
SETTLE          = 0.06e-9   # s, plus half a cycle, vtop settles from its guess
MEASURED_CYCLES = 1
DRIFT_CYCLES    = 1.5       # end bands only, the drift check rests on them
PRESET_CYCLES   = 1
WINDOW_MARGIN   = 1.03      # on the estimated period
END_MARGIN      = 1.03      # on the window end read from the neighbour bands
RERUNS          = 2         # wider windows for a band slower than its estimate
RERUN_MARGIN    = 1.25      # on the period seen in the short window
VTOP_GUESS      = 0.42      # V, initial condition of the calibration runs
PRESET_STOP     = 60e-9     # s, filter settles on its preset tap
PRESET_STEP     = 50e-12    # s
TARGET_GHZ      = 4.8
OUTPUT_GHZ      = (3.2, 4.0, 4.8)
DRIFT_LIMIT_PCT = 1.0       # first against last period of a window
TARGET_CYCLES   = 3         # run at the target's vctrl, taps judged
STOPPED_PERIODS = 0.75      # a running ring crosses zero every half period
TAPS            = (0, 1, 2, 3, 5, 7)

# Calibration runs set the windows of the end bands and the vtop guess, and
# are not reused as results. The one of band 0 spans the corners: its step
# suits the fastest ring and its window the slowest. The slowest band runs
# 3 to 6 times the period of band 0. A ring slower than its window is rerun
# over a window sized from what it did.
CALIBRATION = (10e9, 3.5e9)
BANK_SPAN   = (3.0, 6.0)

BENCHES      = Path(__file__).resolve().parent
PRESET_DECK  = BENCHES / "ring_preset.sp"
BAND_DECK    = BENCHES / "ring_band.sp"
PRESET_CELLS = ["filter", "bias"]
BAND_CELLS   = ["ring", "bias", "tapstage"]
CP_BIAS      = "@n.xbias.nvbn[ids]"     # mirror unit diode current


# -----------------------------------------------------------------------------
# Measurement helpers
# -----------------------------------------------------------------------------
def waveform(time, signal, name="signal"):
    """time and signal as float arrays; raises unless they are equal, 1-D,
    at least two samples long and finite."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or len(time) < 2:
        raise ValueError(f"time and {name} must be equal 1-D arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise ValueError("non-finite sample")
    return time, signal


def rising_crossings(time, signal):
    """Times where signal crosses zero going up, linearly interpolated."""
    time, signal = waveform(time, signal)
    index = np.where((signal[:-1] < 0) & (signal[1:] >= 0))[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 - v0 * (t1 - t0) / (v1 - v0)


class ShortWindow(ValueError):
    pass


def zero_crossings(time, signal):
    """Crossings of zero in both directions, in time order."""
    return np.sort(np.concatenate([rising_crossings(time, signal),
                                   rising_crossings(time, -np.asarray(signal))]))


def frequency(time, signal, start, cycles):
    """Mean frequency over the first `cycles` periods after `start`.

    Crossings of both signs count, so the window opens at most half a period
    after `start` and `cycles` may be a whole or a half number, at least 1.
    Returns (frequency, drift), where drift is the relative difference of
    the last full period against the first. Raises ShortWindow if the
    window holds too few cycles.
    """
    crossings = round(2 * cycles)
    if crossings < 2 or abs(crossings - 2 * cycles) > 1e-9:
        raise ValueError("cycles must be a whole or half number, at least 1")
    edges = zero_crossings(time, signal)
    edges = edges[edges >= start]
    if len(edges) < crossings + 1:
        raise ShortWindow(f"{max(len(edges) - 1, 0) / 2:g} cycles after "
                          f"{start:.3g} s, {cycles:g} needed")
    edges = edges[:crossings + 1]
    first = edges[2] - edges[0]
    last = edges[-1] - edges[-3]
    return cycles / (edges[-1] - edges[0]), (last - first) / first


def window_end(time, signal, start, cycles):
    """Time of the last crossing that frequency() reads over `cycles` from
    `start`."""
    edges = zero_crossings(time, signal)
    edges = edges[edges >= start]
    crossings = round(2 * cycles)
    if len(edges) < crossings + 1:
        raise ShortWindow(f"{max(len(edges) - 1, 0) / 2:g} cycles after "
                          f"{start:.3g} s, {cycles:g} needed")
    return float(edges[crossings])


def overlap_pct(low, high):
    """Smallest overlap of adjacent bands, in % of the band range.

    For bands b and b+1 the overlap is the length of the intersection of
    their frequency ranges [low, high], divided by the wider of the two
    ranges. A gap between two bands gives a negative value.
    """
    low = np.asarray(low, dtype=float)
    high = np.asarray(high, dtype=float)
    if low.shape != high.shape or low.ndim != 1 or len(low) < 2:
        raise ValueError("need two equal 1-D arrays of at least two bands")
    if not (np.all(np.isfinite(low)) and np.all(np.isfinite(high))):
        raise ValueError("non-finite band edge")
    if np.any(high <= low):
        raise ValueError("a band range is empty or reversed")
    shared = (np.minimum(high[:-1], high[1:])
              - np.maximum(low[:-1], low[1:]))
    width = np.maximum(high[:-1] - low[:-1], high[1:] - low[1:])
    return float(np.min(100.0 * shared / width))


def preset_position(low, preset, high):
    """Place of the preset frequency within each band, 0 at low, 1 at high."""
    low, preset, high = (np.asarray(x, dtype=float) for x in (low, preset, high))
    if np.any(high <= low):
        raise ValueError("a band range is empty or reversed")
    return (preset - low) / (high - low)


def vctrl_for(target, vctrl, freq):
    """vctrl for the target frequency by piecewise-linear interpolation.

    freq must rise with vctrl. Returns None when the target is out of range.
    """
    vctrl = np.asarray(vctrl, dtype=float)
    freq = np.asarray(freq, dtype=float)
    if np.any(np.diff(freq) <= 0) or np.any(np.diff(vctrl) <= 0):
        raise ValueError("frequency must rise with vctrl")
    if target < freq[0] or target > freq[-1]:
        return None
    return float(np.interp(target, freq, vctrl))


def band_for(target, low, middle, high):
    """Band the search ends on: of the bands whose range holds the target,
    the one whose preset frequency is nearest; with none, the nearest
    preset frequency."""
    low, middle, high = (np.asarray(x, dtype=float) for x in (low, middle, high))
    if not (low.shape == middle.shape == high.shape) or low.ndim != 1 or not len(low):
        raise ValueError("need three equal 1-D arrays")
    if not (np.all(np.isfinite(low)) and np.all(np.isfinite(middle))
            and np.all(np.isfinite(high))):
        raise ValueError("non-finite band edge")
    inside = np.where((low <= target) & (target <= high))[0]
    candidates = inside if len(inside) else np.arange(len(low))
    return int(candidates[np.argmin(np.abs(middle[candidates] - target))])


def measuring_order(bands=BANDS):
    """Band codes in the order they are measured: both end bands, then the
    midpoint of every span between measured bands, halving until every band
    is in."""
    if bands < 2:
        raise ValueError("need at least two bands")
    order = [0, bands - 1]
    spans = [(0, bands - 1)]
    while spans:
        halves = []
        for first, last in spans:
            if last - first > 1:
                middle = (first + last) // 2
                order.append(middle)
                halves += [(first, middle), (middle, last)]
        spans = halves
    return order


def neighbours(band, measured):
    """Nearest measured bands at or below and at or above `band`. Raises
    unless there is one on each side."""
    below = [b for b in measured if b <= band]
    above = [b for b in measured if b >= band]
    if not below or not above:
        raise ValueError(f"band {band} has no measured band on one side")
    return max(below), min(above)


def between(band, measured):
    """Value at `band` on the straight line between the nearest measured
    bands on either side. The period is convex in the code, so the chord
    between neighbours sits at or just above it. Raises unless a finite
    value lies on each side."""
    first, last = neighbours(band, measured)
    values = (float(measured[first]), float(measured[last]))
    if not all(np.isfinite(values)):
        raise ValueError("non-finite measured value")
    if first == last:
        return values[0]
    return values[0] + (values[1] - values[0]) * (band - first) / (last - first)


def wider_window(time, signal, after, window_period, margin=RERUN_MARGIN):
    """Window period for the rerun of a run whose window held too few cycles.

    The period is read from the crossings after `after` and the larger of it
    and the old window gets the margin. Where fewer than two half periods
    were seen the window doubles. Raises when the ring has not crossed for a
    whole period before the run ended, because it then stopped rather than
    ran slow.
    """
    time, signal = waveform(time, signal)
    if not (np.isfinite(window_period) and window_period > 0):
        raise ValueError("need a positive window period")
    crossings = zero_crossings(time, signal)
    crossings = crossings[crossings >= after]
    if len(crossings) < 3:
        return 2 * window_period
    seen = 2 * float(np.median(np.diff(crossings)))
    if time[-1] - crossings[-1] > seen:
        raise ValueError(f"ring stopped at {crossings[-1]:.3g} s after "
                         f"{len(crossings) - 1} half periods of {seen / 2:.3g} s")
    return margin * max(seen, window_period)


def settled_value(time, value, stop, window=5e-9, tolerance=1e-3):
    """Mean of value over the last `window` before stop.

    Raises if the run ended early or the value still moves by more than
    `tolerance` across that window.
    """
    time, value = waveform(time, value, "value")
    if time[-1] < stop * (1 - 1e-6) or time[0] > stop - window:
        raise ValueError("run does not cover the settling window")
    part = value[time >= stop - window]
    if len(part) < 2:
        raise ValueError("no samples in the settling window")
    if abs(part[-1] - part[0]) > tolerance:
        raise ValueError(f"still settling: {part[-1] - part[0]:.3g} across "
                         f"the last {window:.3g} s")
    return float(np.mean(part))


def edges(time, signal, level):
    """Rising and falling crossings of `level`, each interpolated."""
    time, signal = waveform(time, signal)
    shifted = signal - level
    return rising_crossings(time, shifted), rising_crossings(time, -shifted)


def duty_pct(time, signal, level, start):
    """High time over period in %, averaged over every whole period after
    `start`, a period running from one rising crossing of `level` to the
    next. Raises unless the window holds one whole period."""
    rises, falls = edges(time, signal, level)
    rises = rises[rises >= start]
    falls = falls[falls >= start]
    if len(rises) < 2:
        raise ValueError("no whole period after start")
    high = []
    for first, second in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > first) & (falls < second)]
        if len(inside) != 1:
            raise ValueError("not one falling edge in a period")
        high.append((inside[0] - first) / (second - first))
    return 100.0 * float(np.mean(high))


def tap_delays(time, ring_diff, tap, level, start):
    """Mean delay from each zero crossing of the ring's differential phase
    to the next crossing of the tap output through `level`, rising and
    falling apart. A stage that switches at the crossing of its inputs has
    equal delays for both edges. Raises when an edge has no answer."""
    ring_rise, ring_fall = edges(time, ring_diff, 0.0)
    tap_rise, tap_fall = edges(time, tap, level)
    if len(ring_rise) < 2:
        raise ValueError("no whole ring period")
    half = 0.5 * float(np.median(np.diff(ring_rise)))
    delays = []
    for ring_edges, tap_edges in ((ring_rise, tap_rise), (ring_fall, tap_fall)):
        ring_edges = ring_edges[ring_edges >= start]
        found = []
        for edge in ring_edges:
            later = tap_edges[tap_edges > edge]
            if len(later) and later[0] - edge < half:
                found.append(later[0] - edge)
            elif len(later):
                raise ValueError("a tap edge is missing")
        if not found:
            raise ValueError("no tap edge follows a ring edge")
        delays.append(float(np.mean(found)))
    return delays[0], delays[1]


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------
def window(step_period, window_period, cycles):
    """Time step, start and stop of the measured window of one run."""
    step = min(step_period / STEPS_PER_CYCLE, MAX_STEP)
    start = SETTLE + 0.5 * window_period
    stop = start + window_period * (cycles + 0.5) * WINDOW_MARGIN
    return step, start, stop


def preset_values():
    return {"step": f"{PRESET_STEP:.4g}", "stop": f"{PRESET_STOP:.4g}"}


def band_values(band, vctrl, vtop_guess, step, stop):
    values = {f"band{b}": (band >> b) & 1 for b in range(6)}
    values.update(vctrl=f"{vctrl:.5f}", vtop0=f"{vtop_guess:.4f}",
                  step=f"{step:.4g}", stop=f"{stop:.4g}")
    return values


def read_first_point(path):
    """Node voltages at the first point of an ASCII raw file: {node: volts},
    the node named without its v( ). Device-internal nodes (names with #)
    are left out. Raises on a missing file, a garbled header or a value that
    is not a finite number."""
    path = Path(path)
    if not path.exists():
        raise sim.SimError(f"missing output {path}")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines
                         if line.startswith("No. Variables:")).split(":")[1])
        first = lines.index("Variables:") + 1
        variables = [line.split() for line in lines[first:first + count]]
        values = lines.index("Values:") + 1
        numbers = [float(line.split()[-1]) for line in lines[values:values + count]]
    except (StopIteration, ValueError, IndexError):
        raise sim.SimError(f"{path}: garbled raw file") from None
    if (count < 2 or len(numbers) != count
            or any(len(v) != 3 or v[0] != str(k) for k, v in enumerate(variables))
            or lines[values].split()[0] != "0" or variables[0][1] != "time"):
        raise sim.SimError(f"{path}: garbled raw file")
    if not all(np.isfinite(numbers)) or numbers[0] != 0:
        raise sim.SimError(f"{path}: first point not a finite one at t = 0")
    return {re.sub(r"^v\((.*)\)$", r"\1", name): value
            for (_, name, kind), value in zip(variables, numbers)
            if kind == "voltage" and "#" not in name}


def start_point_lines(point, per_line=6):
    """A .nodeset of every node in `point`, and the option that lets the
    operating point try Newton from it."""
    if not point:
        raise ValueError("no node voltages")
    items = [f"v({name})={value:.10g}" for name, value in point.items()]
    rows = [" ".join(items[k:k + per_line]) for k in range(0, len(items), per_line)]
    return ".nodeset " + "\n+ ".join(rows) + "\n.options noopiter=0\n"


def measure_run(table, start, cycles, drift=False, taps=False):
    """Frequency over `cycles` from start, drift over DRIFT_CYCLES where
    asked (None otherwise), and the mean supply, swing and currents. Raises
    where the ring stopped crossing zero after the window."""
    time = table["time"]
    freq, _ = frequency(time, table["vdiff"], start, cycles)
    change = frequency(time, table["vdiff"], start, DRIFT_CYCLES)[1] if drift else None
    tail = time[-1] - zero_crossings(time, table["vdiff"])[-1]
    if tail > STOPPED_PERIODS / freq:
        raise sim.SimError(f"ring stopped {tail:.3g} s before the end of its run")
    window = time >= start
    found = {"freq": freq, "drift": change,
             "end": window_end(time, table["vdiff"], start, cycles),
             "vtop": float(np.mean(table["v(vtop)"][window])),
             "swing": float(np.ptp(table["v(ph0)"][window])),
             "current": float(-np.mean(table["i(vsup)"][window])),
             "ring_current": float(np.mean(table["i(vring)"][window]))}
    if taps:
        level = sim.supply() / 2
        diffs = {0: table["vdiff"], 1: table["vdiff1"], 2: table["vdiff2"],
                 3: table["vdiff3"], 5: -table["vdiff1"], 7: -table["vdiff3"]}
        for k in TAPS:
            tap = table[f"v(tap{k})"]
            found[f"duty{k}"] = duty_pct(time, tap, level, start)
            found[f"rise{k}"], found[f"fall{k}"] = tap_delays(
                time, diffs[k], tap, level, start)
    return found


def band_run(temp, workdir, name, band, vctrl, vtop_guess, step_period,
             window_period, cycles=MEASURED_CYCLES, drift=False, taps=False,
             start_point="", end=None):
    """One band at one vctrl, its operating point started from the
    `start_point` lines where given. A run stops at `end` where that comes
    before the end of its window. A window that held too few cycles is run
    again, first to its own end where it stopped at `end`, then over a wider
    window, at most RERUNS times. Returns the measurements and the CPU
    seconds."""
    vectors = ["vdiff", "v(vtop)", "v(ph0)", "i(vsup)", "i(vring)"]
    lets = ["let vdiff = v(ph0) - v(ph4)"]
    if taps:
        vectors += ["vdiff1", "vdiff2", "vdiff3"] + [f"v(tap{k})" for k in TAPS]
        lets += [f"let vdiff{k} = v(ph{k}) - v(ph{k + 4})" for k in (1, 2, 3)]
    cpu = 0.0
    wider_runs = 0
    for attempt in range(RERUNS + 2):
        run_name = name if not attempt else f"{name}_rerun{attempt}"
        step, start, stop = window(step_period, window_period,
                                   max(cycles, DRIFT_CYCLES) if drift else cycles)
        early = end is not None and start < end < stop
        if early:
            stop = end
        control = start_point + sim.control("run", vectors, f"{run_name}.txt",
                                            "\n".join(lets))
        text = sim.render(BAND_DECK, band_values(band, vctrl, vtop_guess, step, stop),
                          sim.netlist(BAND_CELLS), control, temp)
        _, seconds = sim.run(text, workdir, run_name)
        cpu += seconds
        table = sim.read_table(Path(workdir) / f"{run_name}.txt", stop=stop)
        try:
            return measure_run(table, start, cycles, drift, taps), cpu
        except ShortWindow as short:
            if early:
                print(f"# {name}: {short} before the neighbours' window end, "
                      f"rerun to its own")
                end = None
                continue
            if wider_runs == RERUNS:
                raise sim.SimError(f"{run_name}: {short}, window sized for "
                                   f"{1 / window_period / 1e9:.3g} GHz") from None
            try:
                wider = wider_window(table["time"], table["vdiff"], SETTLE, window_period)
            except ValueError as stopped:
                raise sim.SimError(f"{run_name}: {stopped}") from None
            print(f"# {name}: {short} in a window for {1 / window_period / 1e9:.3g} GHz, "
                  f"rerun for {1 / wider / 1e9:.3g} GHz")
            window_period = wider
            wider_runs += 1


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------
def measure_end(temp, workdir, key, vctrl, bands, start_point=""):
    """Every band of `bands` and both end bands at one vctrl end. Returns
    {band: measurements} and the CPU seconds.

    Every band starts from one vtop guess, the mean vtop of a calibration
    run of band 0 over CALIBRATION, which also gives band 0 its window. A
    second calibration run over BANK_SPAN of band 0 gives the last band its
    window. The end bands are judged for drift. Every other band takes the
    chord of its measured neighbours' periods, in measuring order.
    """
    last = BANDS - 1
    results, cpu = {}, 0.0

    def run(name, band, step_period, window_period, drift=False, end=None):
        nonlocal cpu
        found, seconds = band_run(temp, workdir, name, band, vctrl, vtop_guess,
                                  step_period, window_period, drift=drift,
                                  start_point=start_point, end=end)
        cpu += seconds
        found["end_periods"] = found["end"] * found["freq"]
        found["guess"] = vtop_guess
        return found

    vtop_guess = VTOP_GUESS
    calibration = run(f"cal_{key}00", 0, 1 / CALIBRATION[0], 1 / CALIBRATION[1])
    vtop_guess = calibration["vtop"]
    period = 1 / calibration["freq"]
    results[0] = run(f"{key}00", 0, period, period, drift=True)

    period = 1 / results[0]["freq"]
    calibration = run(f"cal_{key}{last:02d}", last,
                      BANK_SPAN[0] * period, BANK_SPAN[1] * period)
    period = 1 / calibration["freq"]
    results[last] = run(f"{key}{last:02d}", last, period, period, drift=True)

    # The window ends where the later of the two neighbours' ended, in
    # periods. Every run starts from the same state, so its crossings fall
    # at nearly the same fractions of the period, and the half period that
    # the window otherwise waits for its first crossing is saved. The chord
    # estimate sits at or above the period, which keeps the end on the safe
    # side.
    for band in measuring_order():
        if band in results or band not in bands:
            continue
        period = between(band, {b: 1 / r["freq"] for b, r in results.items()})
        end = END_MARGIN * period * max(results[b]["end_periods"]
                                        for b in neighbours(band, results))
        results[band] = run(f"{key}{band:02d}", band, period, period, end=end)
    return results, cpu


def operating_point(temp, workdir, vctrl):
    """Node voltages of band 0 at vctrl and t = 0, vtop held at VTOP_GUESS,
    from a run of two steps. Returns them and the CPU seconds."""
    step, _, _ = window(1 / CALIBRATION[0], 1 / CALIBRATION[1], MEASURED_CYCLES)
    stop = 2 * step
    control = sim.control("run", ["v(vtop)"], "operating_point.txt",
                          "set filetype=ascii\nwrite operating_point.raw")
    text = sim.render(BAND_DECK, band_values(0, vctrl, VTOP_GUESS, step, stop),
                      sim.netlist(BAND_CELLS), control, temp)
    _, seconds = sim.run(text, workdir, "operating_point")
    sim.read_table(Path(workdir) / "operating_point.txt", stop=stop)
    return read_first_point(Path(workdir) / "operating_point.raw"), seconds


def preset_point(temp, workdir):
    """Settled preset voltage of the filter and the pump bias at t = 0.
    Returns both and the CPU seconds."""
    control = sim.control("run", ["v(vctrl)", CP_BIAS], "preset_filter.txt")
    text = sim.render(PRESET_DECK, preset_values(), sim.netlist(PRESET_CELLS), control, temp)
    _, seconds = sim.run(text, workdir, "preset_filter")
    table = sim.read_table(Path(workdir) / "preset_filter.txt", stop=PRESET_STOP)
    if table["time"][0] != 0:
        raise sim.SimError("preset run has no point at t = 0")
    cp_bias = float(table[CP_BIAS][0])
    preset = settled_value(table["time"], table["v(vctrl)"], PRESET_STOP)
    return preset, cp_bias, seconds


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--temp", type=float, default=None,
                        help="temperature override in C")
    parser.add_argument("--bands", default=None,
                        help="comma-separated subset of bands, table only")
    parser.add_argument("--detail", action="store_true",
                        help="also the preset in every band and the 4.8 GHz "
                             "band with its taps, which no row reads")
    parser.add_argument("--workdir", default=None,
                        help="run folder, default build/ring/<corner>_<temp>")
    args = parser.parse_args()
    temp = args.temp
    if temp is None and os.environ.get("SIGNOFF_TEMP"):
        temp = float(os.environ["SIGNOFF_TEMP"])
    entry = sim.corner()
    label = f"{entry['name']}_{int(temp if temp is not None else entry['temp'])}"
    workdir = Path(os.environ.get("SIGNOFF_DIR") or args.workdir
                   or sim.ROOT / "build" / "ring" / label)
    workdir.mkdir(parents=True, exist_ok=True)
    start_cpu = os.times()
    cpu = 0.0
    vdd = sim.supply()
    vctrls = {"low": VCTRL_MARGIN, "high": vdd - VCTRL_MARGIN}
    bands = (list(range(BANDS)) if args.bands is None
             else [int(b) for b in args.bands.split(",")])
    if any(not 0 <= b < BANDS for b in bands):
        raise ValueError(f"bands run from 0 to {BANDS - 1}")

    # preset voltage from the filter, pump bias at the operating point
    if args.detail:
        preset, cp_bias, seconds = preset_point(temp, workdir)
        cpu += seconds
        if not vctrls["low"] < preset < vctrls["high"]:
            raise sim.SimError(f"preset {preset:.3f} V outside the vctrl range")
        vctrls["preset"] = preset

    # Every band run starts its operating point from that of one held ring.
    # Source stepping from scratch took about 70 Newton iterations, 13 % of
    # a band run, and a start from this point takes under 10.
    point, seconds = operating_point(temp, workdir, vctrls["low"])
    cpu += seconds
    start_point = start_point_lines(point)

    # every band at both vctrl ends
    results = {}
    for key in ("low", "high"):
        results[key], seconds = measure_end(temp, workdir, key, vctrls[key], bands,
                                            start_point)
        cpu += seconds

    # every band at the preset, from the mean of its two ends
    if args.detail:
        results["preset"] = {}
        for band in bands:
            ends = [results[key][band] for key in ("low", "high")]
            period = np.mean([1 / r["freq"] for r in ends])
            guess = np.mean([r["guess"] for r in ends])
            results["preset"][band], seconds = band_run(
                temp, workdir, f"preset{band:02d}", band, vctrls["preset"], guess,
                period, period, PRESET_CYCLES, start_point=start_point)
            results["preset"][band]["guess"] = guess
            cpu += seconds

    drift = max(abs(r["drift"]) for key in ("low", "high")
                for r in results[key].values() if r["drift"] is not None) * 100
    if drift > DRIFT_LIMIT_PCT:
        raise sim.SimError(f"frequency still settling: {drift:.2f} % drift")

    def column(key, field="freq"):
        return np.array([results[key][b][field] for b in bands])

    low, high = column("low"), column("high")
    kv = (high - low) / (vctrls["high"] - vctrls["low"]) / 1e9
    if args.bands is not None:
        print(f"# cpu {cpu:.1f} s  drift {drift:.3f} %")
        for index, band in enumerate(bands):
            line = f"# band {band:2d}  {low[index] / 1e9:7.4f} {high[index] / 1e9:7.4f} GHz"
            if args.detail:
                middle = results["preset"][band]
                line += (f"  preset {middle['freq'] / 1e9:7.4f} GHz  pos "
                         f"{preset_position(low[index], middle['freq'], high[index]):.3f}  "
                         f"{middle['current'] * 1e3:.3f} mA")
            print(line)
        return

    figures = {
        "fmin_ghz": float(np.min(low)) / 1e9,
        "fmax_ghz": float(np.max(high)) / 1e9,
        "overlap_pct": overlap_pct(low, high),
        "drift_pct": drift,
    }
    for b in range(BANDS):
        figures[f"kv_band{b:02d}"] = kv[b]
    if args.detail:
        cpu_detail, found = detail_figures(temp, workdir, results, vctrls, kv, vdd,
                                           start_point)
        cpu += cpu_detail
        figures.update(found)
        figures["cp_bias_ua"] = cp_bias * 1e6

    end_cpu = os.times()
    cpu += (end_cpu.user - start_cpu.user + end_cpu.system - start_cpu.system)
    figures["cpu_s"] = cpu

    missing = [k for k, v in figures.items() if not np.isfinite(v)]
    if missing:
        raise sim.SimError(f"figures missing: {missing}")
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    for b in range(BANDS):
        line = f"# band {b:2d}  {low[b] / 1e9:7.4f} "
        if args.detail:
            line += f"{results['preset'][b]['freq'] / 1e9:7.4f} "
        print(line + f"{high[b] / 1e9:7.4f} GHz")


def detail_figures(temp, workdir, results, vctrls, kv, vdd, start_point):
    """Preset position in every band, the band for each output frequency,
    and the 4.8 GHz band at the target's vctrl with its crossing stages.
    Returns the CPU seconds and the figures."""
    def column(key):
        return np.array([results[key][b]["freq"] for b in range(BANDS)])

    low, middle, high = column("low"), column("preset"), column("high")
    position = preset_position(low, middle, high)

    # band for each output frequency, and where the target sits in it
    chosen = {}
    for ghz in OUTPUT_GHZ:
        band = band_for(ghz * 1e9, low, middle, high)
        chosen[ghz] = (band, float(preset_position(
            low[band], ghz * 1e9, high[band])))
    nearest = chosen[TARGET_GHZ][0]
    target = TARGET_GHZ * 1e9
    vctrl_target = vctrl_for(target, [vctrls[k] for k in ("low", "preset", "high")],
                             [low[nearest], middle[nearest], high[nearest]])

    # the chosen band at the target's vctrl, with the crossing stages
    period = 1 / middle[nearest]
    at_target, cpu = band_run(
        temp, workdir, "target", nearest,
        vctrls["preset"] if vctrl_target is None else vctrl_target,
        results["preset"][nearest]["guess"], period, period, TARGET_CYCLES, taps=True,
        start_point=start_point)
    rise = [at_target[f"rise{k}"] for k in TAPS]
    fall = [at_target[f"fall{k}"] for k in TAPS]
    duty = [at_target[f"duty{k}"] for k in TAPS]

    figures = {
        "band_4g8": nearest,
        "kv_4g8_ghz_per_v": kv[nearest],
        "freq_4g8_ghz": at_target["freq"] / 1e9,
        "current_4g8_ma": at_target["current"] * 1e3,
        "ring_current_4g8_ma": at_target["ring_current"] * 1e3,
        "ring_power_4g8_mw": at_target["ring_current"] * vdd * 1e3,
        "vtop_4g8": at_target["vtop"],
        "swing_4g8": at_target["swing"],
        "tap_delay_ps": float(np.mean(rise + fall)) * 1e12,
        "tap_skew_ps": float(max(abs(r - f) for r, f in zip(rise, fall))) * 1e12,
        "tap_duty_min_pct": min(duty),
        "tap_duty_max_pct": max(duty),
        "preset_v": vctrls["preset"],
        "preset_pos_min": float(np.min(position)),
        "preset_pos_max": float(np.max(position)),
    }
    for ghz, (band, place) in chosen.items():
        name = f"{ghz:.1f}".replace(".", "g")
        figures[f"band_{name}"] = band
        figures[f"target_pos_{name}"] = place
        figures[f"preset_pos_{name}"] = position[band]
    for b in range(BANDS):
        figures[f"preset_pos_band{b:02d}"] = position[b]

    # vctrl for the target exists only where a band reaches it
    if vctrl_target is not None:
        figures["vctrl_4g8"] = vctrl_target
    return cpu, figures


if __name__ == "__main__":
    main()
