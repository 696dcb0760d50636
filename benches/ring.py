#!/usr/bin/env python3
# =============================================================================
# ring.py                  band coverage, overlap and gain of the ring
# =============================================================================
import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sim  # noqa: E402

VCTRL_MARGIN    = 0.2       # V, vctrl runs from this to vdd minus this
BANDS           = 64
STEPS_PER_CYCLE = 50
MAX_STEP        = 10e-12    # s
SETTLE          = 0.06e-9   # s, plus half a cycle, vtop settles from its guess
MEASURED_CYCLES = 1.5
PRESET_CYCLES   = 1         # the drift check rests on the vctrl ends
WINDOW_MARGIN   = 1.03      # on the estimated period
RERUNS          = 2         # wider windows for a band slower than its estimate
RERUN_MARGIN    = 1.25      # on the period seen in the short window
VTOP_GUESS      = 0.42      # V, initial condition of the calibration runs
PRESET_STOP     = 60e-9     # s, filter settles on its preset tap
PRESET_STEP     = 50e-12    # s
TARGET_GHZ      = 4.8
OUTPUT_GHZ      = (3.2, 4.0, 4.8)
DRIFT_LIMIT_PCT = 1.0       # first against last period of a window
TARGET_CYCLES   = 3         # run at the target's vctrl, taps judged
TAPS            = (0, 2, 4, 6)

# Calibration runs span the corners: the step suits the fastest ring and the
# window the slowest one. A ring slower than that is rerun over a window
# sized from what it did.
CALIBRATION = {0: (10e9, 3.5e9), BANDS - 1: (3.4e9, 0.9e9)}

BENCHES      = Path(__file__).resolve().parent
PRESET_DECK  = BENCHES / "ring_preset.sp"
BAND_DECK    = BENCHES / "ring_band.sp"
PRESET_CELLS = ["filter", "bias"]
BAND_CELLS   = ["ring", "bias", "tapstage"]
CP_BIAS      = "@n.xbias.nvbn[ids]"     # charge-pump diode current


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


def band_periods(fast, slow, bands=BANDS):
    """Period estimate of every band, linear in the code between band 0
    (fast) and the last band (slow). The bank is binary, so the period is
    nearly linear in the code."""
    if not (np.isfinite(fast) and np.isfinite(slow)) or not 0 < fast < slow:
        raise ValueError("need 0 < fast period < slow period")
    return fast + (slow - fast) * np.arange(bands) / (bands - 1)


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


def measure_run(table, start, cycles, taps=False):
    time = table["time"]
    freq, drift = frequency(time, table["vdiff"], start, cycles)
    window = time >= start
    found = {"freq": freq, "drift": drift,
             "vtop": float(np.mean(table["v(vtop)"][window])),
             "swing": float(np.ptp(table["v(ph0)"][window])),
             "current": float(-np.mean(table["i(vsup)"][window])),
             "ring_current": float(np.mean(table["i(vring)"][window]))}
    if taps:
        level = sim.supply() / 2
        diffs = {0: table["vdiff"], 2: table["vdiff2"],
                 4: -table["vdiff"], 6: -table["vdiff2"]}
        for k in TAPS:
            tap = table[f"v(tap{k})"]
            found[f"duty{k}"] = duty_pct(time, tap, level, start)
            found[f"rise{k}"], found[f"fall{k}"] = tap_delays(
                time, diffs[k], tap, level, start)
    return found


def band_run(temp, workdir, name, band, vctrl, vtop_guess, step_period,
             window_period, cycles=MEASURED_CYCLES, taps=False):
    """One band at one vctrl. A window that held too few cycles is run again
    over a wider one, at most RERUNS times. Returns the measurements and the
    CPU seconds."""
    vectors = ["vdiff", "v(vtop)", "v(ph0)", "i(vsup)", "i(vring)"]
    lets = ["let vdiff = v(ph0) - v(ph4)"]
    if taps:
        vectors += ["vdiff2"] + [f"v(tap{k})" for k in TAPS]
        lets.append("let vdiff2 = v(ph2) - v(ph6)")
    cpu = 0.0
    for attempt in range(RERUNS + 1):
        run_name = name if not attempt else f"{name}_rerun{attempt}"
        step, start, stop = window(step_period, window_period, cycles)
        control = sim.control("run", vectors, f"{run_name}.txt", "\n".join(lets))
        text = sim.render(BAND_DECK, band_values(band, vctrl, vtop_guess, step, stop),
                          sim.netlist(BAND_CELLS), control, temp)
        _, seconds = sim.run(text, workdir, run_name)
        cpu += seconds
        table = sim.read_table(Path(workdir) / f"{run_name}.txt", stop=stop)
        try:
            return measure_run(table, start, cycles, taps), cpu
        except ShortWindow as short:
            if attempt == RERUNS:
                raise sim.SimError(f"{run_name}: {short}, window sized for "
                                   f"{1 / window_period / 1e9:.3g} GHz") from None
            try:
                wider = wider_window(table["time"], table["vdiff"], SETTLE, window_period)
            except ValueError as stopped:
                raise sim.SimError(f"{run_name}: {stopped}") from None
            print(f"# {name}: {short} in a window for {1 / window_period / 1e9:.3g} GHz, "
                  f"rerun for {1 / wider / 1e9:.3g} GHz")
            window_period = wider


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--temp", type=float, default=None,
                        help="temperature override in C")
    parser.add_argument("--bands", default=None,
                        help="comma-separated subset of bands, table only")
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

    # preset voltage from the filter, pump bias at the operating point
    control = sim.control("run", ["v(vctrl)", CP_BIAS], "preset_filter.txt")
    text = sim.render(PRESET_DECK, preset_values(), sim.netlist(PRESET_CELLS), control, temp)
    _, seconds = sim.run(text, workdir, "preset_filter")
    cpu += seconds
    table = sim.read_table(workdir / "preset_filter.txt", stop=PRESET_STOP)
    if table["time"][0] != 0:
        raise sim.SimError("preset run has no point at t = 0")
    cp_bias = float(table[CP_BIAS][0])
    preset = settled_value(table["time"], table["v(vctrl)"], PRESET_STOP)
    vctrls = {"low": VCTRL_MARGIN, "preset": preset, "high": vdd - VCTRL_MARGIN}
    if not vctrls["low"] < preset < vctrls["high"]:
        raise sim.SimError(f"preset {preset:.3f} V outside the vctrl range")

    # Both end bands at both vctrl ends set the windows and the vtop guess
    # of the band runs. They start from a rough vtop, which leaves band 0
    # about 1 % fast at ss, so they are not reused as results.
    calibration = {}
    for key in ("low", "high"):
        for band, (fast, slow) in CALIBRATION.items():
            name = f"{key}{band:02d}"
            calibration[name], seconds = band_run(
                temp, workdir, f"cal_{name}", band, vctrls[key], VTOP_GUESS,
                1 / fast, 1 / slow)
            cpu += seconds

    bands = (range(BANDS) if args.bands is None
             else [int(b) for b in args.bands.split(",")])
    periods, guesses = {}, {}
    for key in ("low", "high"):
        periods[key] = band_periods(
            1 / calibration[f"{key}00"]["freq"],
            1 / calibration[f"{key}{BANDS - 1:02d}"]["freq"])
        guesses[key] = np.mean([calibration[f"{key}{b:02d}"]["vtop"]
                                for b in CALIBRATION])
    periods["preset"] = (periods["low"] + periods["high"]) / 2
    guesses["preset"] = (guesses["low"] + guesses["high"]) / 2

    # every band at both vctrl ends and the preset
    results = {}
    for key in ("low", "high", "preset"):
        cycles = PRESET_CYCLES if key == "preset" else MEASURED_CYCLES
        for band in bands:
            name = f"{key}{band:02d}"
            results[name], seconds = band_run(
                temp, workdir, name, band, vctrls[key], guesses[key],
                periods[key][band], periods[key][band], cycles)
            cpu += seconds

    drift = max(abs(r["drift"]) for n, r in results.items()
                if not n.startswith("preset")) * 100
    if drift > DRIFT_LIMIT_PCT:
        raise sim.SimError(f"frequency still settling: {drift:.2f} % drift")

    def column(key, field="freq"):
        return np.array([results[f"{key}{b:02d}"][field] for b in bands])

    low, middle, high = column("low"), column("preset"), column("high")
    kv = (high - low) / (vctrls["high"] - vctrls["low"]) / 1e9
    position = preset_position(low, middle, high)
    if args.bands is not None:
        print(f"# preset {preset:.4f} V  cp bias {cp_bias * 1e6:.3f} uA  "
              f"cpu {cpu:.1f} s  drift {drift:.3f} %")
        for index, band in enumerate(bands):
            print(f"# band {band:2d}  {low[index] / 1e9:7.4f} "
                  f"{middle[index] / 1e9:7.4f} {high[index] / 1e9:7.4f} GHz  "
                  f"pos {position[index]:.3f}  "
                  f"{column('preset', 'current')[index] * 1e3:.3f} mA")
        return

    # band for each output frequency, and where the target sits in it
    chosen = {}
    for ghz in OUTPUT_GHZ:
        band = band_for(ghz * 1e9, low, middle, high)
        chosen[ghz] = (band, float(preset_position(
            low[band], ghz * 1e9, high[band])))
    nearest = chosen[TARGET_GHZ][0]
    target = TARGET_GHZ * 1e9
    vctrl_target = vctrl_for(target, list(vctrls.values()),
                             [low[nearest], middle[nearest], high[nearest]])

    # the chosen band at the target's vctrl, with the crossing stages
    period = 1 / middle[nearest]
    at_target, seconds = band_run(
        temp, workdir, "target", nearest,
        vctrls["preset"] if vctrl_target is None else vctrl_target,
        guesses["preset"], period, period, TARGET_CYCLES, taps=True)
    cpu += seconds
    rise = [at_target[f"rise{k}"] for k in TAPS]
    fall = [at_target[f"fall{k}"] for k in TAPS]
    duty = [at_target[f"duty{k}"] for k in TAPS]

    end_cpu = os.times()
    cpu += (end_cpu.user - start_cpu.user + end_cpu.system - start_cpu.system)

    figures = {
        "fmin_ghz": float(np.min(low)) / 1e9,
        "fmax_ghz": float(np.max(high)) / 1e9,
        "overlap_pct": overlap_pct(low, high),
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
        "drift_pct": drift,
        "preset_v": preset,
        "preset_pos_min": float(np.min(position)),
        "preset_pos_max": float(np.max(position)),
        "cp_bias_ua": cp_bias * 1e6,
    }
    for ghz, (band, place) in chosen.items():
        name = f"{ghz:.1f}".replace(".", "g")
        figures[f"band_{name}"] = band
        figures[f"target_pos_{name}"] = place
        figures[f"preset_pos_{name}"] = position[band]
    for b in range(BANDS):
        figures[f"kv_band{b:02d}"] = kv[b]
    for b in range(BANDS):
        figures[f"preset_pos_band{b:02d}"] = position[b]
    figures["cpu_s"] = cpu

    # vctrl for the target exists only where a band reaches it
    if vctrl_target is not None:
        figures["vctrl_4g8"] = vctrl_target
    missing = [k for k, v in figures.items() if not np.isfinite(v)]
    if missing:
        raise sim.SimError(f"figures missing: {missing}")
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    for b in range(BANDS):
        print(f"# band {b:2d}  {low[b] / 1e9:7.4f} {middle[b] / 1e9:7.4f} "
              f"{high[b] / 1e9:7.4f} GHz")


if __name__ == "__main__":
    main()
