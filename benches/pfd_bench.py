#!/usr/bin/env python3
# =============================================================================
# pfd_bench.py             PFD widths, dead zone, wide flag and matching
# =============================================================================
"""Transient bench of the PFD behind the divider at the corner in CORNER.

clk and ref come from matched 100 ohm sources with 15 ps edges. The divider
runs at N = 8, and each reference period places the ref edge at one skew from
the clk edge that launches div_pfd (positive skew: fb leads, dn is wide).
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sim  # noqa: E402
from divider_bench import rising  # noqa: E402

RATIO = 8
FREQ = 6.0e9
EDGE = 15e-12
DELAY = 50e-12
SETTLE = 2
TAP_FREQ = 4.8e9
TAP_EDGE = 60e-12           # ring-like phase edges
TAP_CYCLES = 12
SKEWS_PS = ([0, 0, 0, -100, -60, -40, -30, -20, -16, -12, -10, -8, -6, -4, -2, 0,
             2, 4, 6, 8, 10, 12, 16, 20, 30, 40, 60, 100, 0])


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------
def launch_edges(period):
    """Start times of the clk edges that launch div_pfd, one per skew."""
    first = 4
    return [DELAY + (first + RATIO * (j + 1) - 1) * period for j in range(len(SKEWS_PS))]


def deck():
    """pfd_skew.sp with the sweep's timing, its stop time and the launch edges."""
    period = 1.0 / FREQ
    launches = launch_edges(period)
    stop = launches[-1] + RATIO * period
    params = {"period": f"{period:.17g}", "delay": f"{DELAY:g}", "edge": f"{EDGE:g}",
              "release": f"{DELAY + 3.75 * period:.6e}", "stop": f"{stop:.6e}"}
    params.update({f"skew{j}": f"{skew}p" for j, skew in enumerate(SKEWS_PS)})
    vectors = ["v(clk)", "v(ref)", "v(div_pfd)", "v(up)", "v(up_b)", "v(dn)", "v(dn_b)",
               "v(wide)", "v(xpfd.up_q)", "v(xpfd.dn_q)", "v(xpfd.rstb)"]
    text = sim.render("pfd_skew.sp", params, sim.netlist(["divider", "pfd"]),
                      sim.control("run", vectors))
    return text, stop, launches


def tap_deck():
    """Two crossing stages on one ring-like input pair, loaded as tap0 (the
    divider clock buffer) and as ref_tap (the PFD's reference buffer), for
    the static skew of the two paths."""
    period = 1.0 / TAP_FREQ
    stop = TAP_CYCLES * period
    params = {"period": f"{period:.17g}", "edge": f"{TAP_EDGE:g}", "stop": f"{stop:.6e}"}
    text = sim.render("pfd_tap.sp", params,
                      sim.netlist(["tapstage", "divbuf", "divider", "pfd"]),
                      sim.control("run", ["v(tap0)", "v(tapr)"], "tap.txt"))
    return text, stop


def tap_skew(table, vdd, settle):
    """Mean delay of the ref_tap edge after the tap0 edge, rising and falling."""
    time = table["time"]
    skews = []
    for sign in (1, -1):
        first = rising(time, sign * table["v(tap0)"], sign * vdd / 2)
        second = rising(time, sign * table["v(tapr)"], sign * vdd / 2)
        first, second = first[first > settle], second[second > settle]
        count = min(len(first), len(second))
        if count < 3:
            raise sim.SimError("tap load match: too few crossing-stage edges")
        skews.append(float(np.mean(second[:count] - first[:count])))
    return skews


# -----------------------------------------------------------------------------
# Measurement
# -----------------------------------------------------------------------------
def falling(time, wave, level):
    return rising(time, -wave, -level)


def first_after(times, start, stop):
    inside = times[(times >= start) & (times < stop)]
    return inside[0] if len(inside) else None


def cycles(table, launches, period, vdd):
    """Per reference cycle: skew, up and dn widths, delays and the wide flag."""
    time = table["time"]
    level = vdd / 2
    clk_up = rising(time, table["v(clk)"], level)
    ref_up = rising(time, table["v(ref)"], level)
    up_rise, up_fall = rising(time, table["v(up)"], level), falling(time, table["v(up)"], level)
    dn_rise, dn_fall = rising(time, table["v(dn)"], level), falling(time, table["v(dn)"], level)
    ub_fall = falling(time, table["v(up_b)"], level)
    db_fall = falling(time, table["v(dn_b)"], level)
    upq_rise = rising(time, table["v(xpfd.up_q)"], level)
    dnq_rise = rising(time, table["v(xpfd.dn_q)"], level)
    rstb_fall = falling(time, table["v(xpfd.rstb)"], level)
    rows = []
    for index, (launch, skew) in enumerate(zip(launches, SKEWS_PS)):
        if index < SETTLE:
            continue
        begin = launch - 150e-12
        end = launch + RATIO * period - 150e-12
        clk_edge = first_after(clk_up, launch, launch + period / 2)
        ref_edge = first_after(ref_up, begin, end)
        times = [first_after(x, begin, end) for x in (up_rise, up_fall, dn_rise, dn_fall,
                                                          ub_fall, db_fall)]
        if clk_edge is None or ref_edge is None or any(t is None for t in times):
            raise sim.SimError(f"cycle {index}: missing edge")
        u_r, u_f, d_r, d_f, ub_f, db_f = times
        later = max(first_after(upq_rise, begin, end), first_after(dnq_rise, begin, end))
        reset = first_after(rstb_fall, later, end) - later
        sample = end - 10e-12
        wide = float(np.interp(sample, time, table["v(wide)"])) > level
        rows.append({"skew": skew, "measured_skew": (ref_edge - clk_edge) * 1e12,
                     "up_width": (u_f - u_r) * 1e12, "dn_width": (d_f - d_r) * 1e12,
                     "up_delay": (u_r - ref_edge) * 1e12, "dn_delay": (d_r - clk_edge) * 1e12,
                     "up_cross": (ub_f - u_r) * 1e12, "dn_cross": (db_f - d_r) * 1e12,
                     "reset": reset * 1e12, "wide": wide})
    return rows


def threshold(rows, sign):
    """Smallest |skew| of one sign that sets wide, interpolated to the last clear one."""
    side = sorted((r for r in rows if r["skew"] * sign > 0), key=lambda r: abs(r["skew"]))
    clear = 0.0
    for row in side:
        if row["wide"]:
            return (clear + abs(row["skew"])) / 2
        clear = abs(row["skew"])
    return None


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--workdir", default=None)
    args = parser.parse_args()
    entry = sim.corner()
    name = entry["name"]
    workdir = Path(os.environ.get("SIGNOFF_DIR") or args.workdir
                   or sim.ROOT / "build" / "pfd" / f"{name}_{entry['temp']:g}C")
    text, stop, launches = deck()
    log, cpu = sim.run(text, workdir, "pfd")
    table = sim.read_table(workdir / "out.txt", stop=stop)
    vdd = sim.supply()
    rows = cycles(table, launches, 1.0 / FREQ, vdd)
    print(f"# {'skew':>6} {'up_w':>7} {'dn_w':>7} {'dn-up':>7} {'up_d':>6} {'dn_d':>6} "
          f"{'x_up':>5} {'x_dn':>5} wide")
    for r in rows:
        print(f"# {r['skew']:6d} {r['up_width']:7.1f} {r['dn_width']:7.1f} "
              f"{r['dn_width'] - r['up_width']:7.1f} {r['up_delay']:6.1f} {r['dn_delay']:6.1f} "
              f"{r['up_cross']:5.1f} {r['dn_cross']:5.1f} {int(r['wide'])}")
    zero = [r for r in rows if r["skew"] == 0]
    mismatch = np.mean([r["up_delay"] - r["dn_delay"] for r in zero])
    near = [r for r in rows if abs(r["skew"]) <= 20]
    skew = np.array([r["skew"] for r in near], float)
    diff = np.array([r["dn_width"] - r["up_width"] for r in near])
    slope, offset = np.polyfit(skew, diff, 1)
    local = np.diff(diff) / np.diff(skew)
    local = local[np.isfinite(local)]
    minimum = min(min(r["up_width"], r["dn_width"]) for r in rows)
    print(f"delay_mismatch_ps = {mismatch:.2f}")
    print(f"up_delay_ps = {np.mean([r['up_delay'] for r in zero]):.2f}")
    print(f"reset_delay_ps = {np.mean([r['reset'] for r in zero]):.2f}")
    print(f"gain_slope = {slope:.3f}")
    print(f"gain_offset_ps = {offset:.2f}")
    print(f"min_local_slope = {local.min():.3f}")
    print(f"min_pulse_ps = {minimum:.1f}")
    for sign, label in ((-1, "neg"), (1, "pos")):
        value = threshold(rows, sign)
        if value is None:
            raise sim.SimError(f"wide never set for {label} skews")
        print(f"wide_threshold_{label}_ps = {value:.1f}")

    text, stop = tap_deck()
    _, used = sim.run(text, workdir, "tap")
    cpu += used
    table = sim.read_table(workdir / "tap.txt", stop=stop)
    rise, fall = tap_skew(table, vdd, 4 / TAP_FREQ)
    print(f"tap_skew_rise_ps = {rise * 1e12:.2f}")
    print(f"tap_skew_fall_ps = {fall * 1e12:.2f}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (sim.SimError, ValueError) as exc:
        print(f"pfd_bench: {exc}", file=sys.stderr)
        sys.exit(1)
