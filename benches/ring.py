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

PRESET_FRACTION = 0.5       # preset vctrl as a share of vdd
VCTRL_MARGIN    = 0.2       # vctrl runs from this to vdd minus this, in V
BANDS           = 64
STEPS_PER_CYCLE = 40
MAX_STEP        = 5e-12     # s, ff at -40 C fails to converge at 8 ps
SETTLE          = 0.3e-9    # s, vtop settles from its initial guess
MEASURED_CYCLES = 2
VTOP_GUESS      = 0.42      # V, initial condition only
TARGET_GHZ      = 4.8
DRIFT_LIMIT_PCT = 1.0       # first against last period of a window


# -----------------------------------------------------------------------------
# Measurement helpers
# -----------------------------------------------------------------------------
def rising_crossings(time, signal):
    """Times where signal crosses zero going up, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or len(time) < 2:
        raise ValueError("time and signal must be equal 1-D arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise ValueError("non-finite sample")
    index = np.where((signal[:-1] < 0) & (signal[1:] >= 0))[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 - v0 * (t1 - t0) / (v1 - v0)


def frequency(time, signal, start, cycles):
    """Mean frequency over the first `cycles` periods after `start`.

    Returns (frequency, drift), where drift is the relative difference of the
    last period against the first. Raises if the window holds too few cycles.
    """
    edges = rising_crossings(time, signal)
    edges = edges[edges >= start]
    if len(edges) < cycles + 1:
        raise ValueError(f"{len(edges) - 1} cycles after {start:.3g} s, "
                         f"{cycles} needed")
    edges = edges[:cycles + 1]
    periods = np.diff(edges)
    drift = (periods[-1] - periods[0]) / periods[0]
    return cycles / (edges[-1] - edges[0]), drift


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


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------
def bench_deck(temp, body):
    bits = "\n".join(f"vband{b} bandsrc{b} 0 0\nRband{b} bandsrc{b} band{b} 1k"
                     for b in range(6))
    caps = "\n".join(f"Cband{b} band{b} 0 20f" for b in range(6))
    return f"""* jacamar ring band bench
{sim.header(temp=temp)}
{sim.netlist(['ring', 'bias', 'tapstage'])}
.options method=trap

* supplies
vsup  vdd  0 {{vdd}}
vtap  vddt 0 {{vdd}}
vgnd  vss  0 0

* controls through a source resistance
ven   ring_en_src 0 {{vdd}}
Ren   ring_en_src ring_en 1k
vvc   vcsrc 0 0.2
Rvc   vcsrc vctrl 1k
vinj  injsrc 0 0
Rinj  injsrc inj 1k
vstart startsrc 0 0
Rstart startsrc start 1k
{bits}
* Routed control lines. Below about 20 fF the 1 kohm sources leave nodes
* faster than the time step, and trap loses convergence on them.
Cen   ring_en 0 20f
Cvc   vctrl   0 20f
Cinj  inj     0 20f
Cst   start   0 20f
{caps}

* bias and ring
Xbias vctrl ring_en vtop vbp vbn vdd vss bias
Cvbp  vbp 0 {{2f*cscale}}
Cvbn  vbn 0 {{2f*cscale}}
Xring vtop inj start band0 band1 band2 band3 band4 band5
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vss ring

* crossing stages, divider clock on ph0, buffers on ph2, dummies on ph1, ph3
Xtap0 ph0 ph4 tap0 vddt vss tapstage
Xtap1 ph1 ph5 tap1 vddt vss tapstage
Xtap2 ph2 ph6 tap2 vddt vss tapstage
Xtap3 ph3 ph7 tap3 vddt vss tapstage
Ctap0 tap0 0 {{2f*cscale}}
Ctap1 tap1 0 {{1f*cscale}}
Ctap2 tap2 0 {{1f*cscale}}
Ctap3 tap3 0 {{1f*cscale}}

* a state that oscillates at once
.ic v(vtop)={VTOP_GUESS} v(ph0)=0 v(ph1)=0 v(ph2)=0 v(ph3)=0
+ v(ph4)={VTOP_GUESS} v(ph5)={VTOP_GUESS} v(ph6)={VTOP_GUESS} v(ph7)={VTOP_GUESS}

.control
set wr_singlescale
set wr_vecnames
{body}
echo jacamar_done
.endc
.end
"""


def run_block(name, band, vctrl, period):
    """Control lines for one transient of one band at one vctrl."""
    step = min(period / STEPS_PER_CYCLE, MAX_STEP)
    stop = SETTLE + period * (MEASURED_CYCLES + 1) * 1.1
    lines = [f"alter vband{b} dc={sim.supply() if (band >> b) & 1 else 0}"
             for b in range(6)]
    lines += [f"alter vvc dc={vctrl:.5f}",
              f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
              "let vdiff = v(ph0) - v(ph4)",
              f"wrdata {name}.txt vdiff v(vtop) v(ph0) i(vsup)"]
    return "\n".join(lines)


def measure_run(workdir, name):
    table = sim.read_table(Path(workdir) / f"{name}.txt")
    time = table["time"]
    start = SETTLE
    freq, drift = frequency(time, table["vdiff"], start, MEASURED_CYCLES)
    window = time >= start
    return {"freq": freq, "drift": drift,
            "vtop": float(np.mean(table["v(vtop)"][window])),
            "swing": float(np.ptp(table["v(ph0)"][window])),
            "current": float(-np.mean(table["i(vsup)"][window]))}


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--temp", type=float, default=None,
                        help="temperature override in C")
    args = parser.parse_args()
    temp = args.temp
    if temp is None and os.environ.get("SIGNOFF_TEMP"):
        temp = float(os.environ["SIGNOFF_TEMP"])
    entry = sim.corner()
    label = f"{entry['name']}_{int(temp if temp is not None else entry['temp'])}"
    workdir = Path(os.environ.get("SIGNOFF_DIR")
                   or sim.ROOT / "build" / "ring" / label)
    workdir.mkdir(parents=True, exist_ok=True)
    start_cpu = os.times()

    vdd = sim.supply()
    vctrls = {"low": VCTRL_MARGIN, "preset": PRESET_FRACTION * vdd,
              "high": vdd - VCTRL_MARGIN}

    # Period calibration at both ends of the code. The guesses are the slowest
    # corner's periods, so every window holds enough cycles.
    guesses = {0: 1 / 4e9, BANDS - 1: 1 / 1e9}
    body = "\n".join(run_block(f"cal{band}", band, vctrls["preset"], guess)
                     for band, guess in guesses.items())
    _, cpu_cal = sim.run(bench_deck(temp, body), workdir, "ring_cal")
    period_fast = 1 / measure_run(workdir, "cal0")["freq"]
    period_slow = 1 / measure_run(workdir, f"cal{BANDS - 1}")["freq"]

    def period_of(band, key):
        base = period_fast + (period_slow - period_fast) * band / (BANDS - 1)
        return base * (1.1 if key == "low" else 1.0)

    # every band at both vctrl ends and the preset
    blocks, names = [], {}
    for key, vctrl in vctrls.items():
        for band in range(BANDS):
            name = f"{key}{band:02d}"
            names[(key, band)] = name
            blocks.append(run_block(name, band, vctrl, period_of(band, key)))
    _, cpu_bands = sim.run(bench_deck(temp, "\n".join(blocks)), workdir, "ring_bands")

    results = {k: measure_run(workdir, n)
               for k, n in names.items()}
    drift = max(abs(r["drift"]) for r in results.values()) * 100
    if drift > DRIFT_LIMIT_PCT:
        raise sim.SimError(f"frequency still settling: {drift:.2f} % drift")

    def column(key, field="freq"):
        return np.array([results[(key, b)][field] for b in range(BANDS)])

    low, preset, high = column("low"), column("preset"), column("high")
    kv = (high - low) / (vctrls["high"] - vctrls["low"]) / 1e9
    position = preset_position(low, preset, high)

    # band nearest the target, its vctrl and supply figures
    target = TARGET_GHZ * 1e9
    inside = [b for b in range(BANDS) if low[b] <= target <= high[b]]
    nearest = (min(inside, key=lambda b: abs(preset[b] - target)) if inside
               else int(np.argmin(np.abs(preset - target))))
    vctrl_target = vctrl_for(target, list(vctrls.values()),
                             [low[nearest], preset[nearest], high[nearest]])
    at_target = results[("preset", nearest)]

    end_cpu = os.times()
    cpu = (cpu_cal + cpu_bands + end_cpu.user - start_cpu.user
           + end_cpu.system - start_cpu.system)

    figures = {
        "fmin_ghz": float(np.min(low)) / 1e9,
        "fmax_ghz": float(np.max(high)) / 1e9,
        "overlap_pct": overlap_pct(low, high),
        "band_4g8": nearest,
        "kv_4g8_ghz_per_v": kv[nearest],
        "current_4g8_ma": at_target["current"] * 1e3,
        "vtop_4g8": at_target["vtop"],
        "swing_4g8": at_target["swing"],
        "drift_pct": drift,
    }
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
        print(f"ring.{key} = {value:.6g}")
    for b in range(BANDS):
        print(f"# band {b:2d}  {low[b] / 1e9:7.4f} {preset[b] / 1e9:7.4f} "
              f"{high[b] / 1e9:7.4f} GHz")


if __name__ == "__main__":
    main()
