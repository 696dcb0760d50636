#!/usr/bin/env python3
# =============================================================================
# pump_standing.py         standing charge of the PFD, pump and filter
# =============================================================================
"""Net charge into vctrl a reference period against the PFD's excess.

Run as `CORNER=ff python3 benches/pump_standing.py --workdir /tmp/run`. One
long run of benches/pump_standing.sp holds each of seven skews for two
reference periods after the pump's start-up, and two short runs before it
find the skew of zero excess. The intercept of charge against excess is
the loop's standing charge, and each skew's charge is split by the devices
that carry it into vctrl.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import sim  # noqa: E402
from chargepump_bench import MeasureError, _integral, _series  # noqa: E402,F401

CELLS = ["tapstage", "divbuf", "divider", "pfd", "chargepump", "filter", "bias"]

# -----------------------------------------------------------------------------
# Settings
# -----------------------------------------------------------------------------
TREF         = 2.5e-9      # s
REF_FIRST    = 3.0e-9      # s, first replica edge at skew 0
EXCESS_PS    = (-8, -6, -4, -2, 0, 2, 4)     # aimed excess of skew1 to skew7
SETTLE_EDGES = 8           # edges at skew0, for the pump's start-up
GROUP_EDGES  = 2           # edges at each of skew1 to skew7
EDGES        = SETTLE_EDGES + GROUP_EDGES * len(EXCESS_PS)
CAL_EDGES    = 4           # edges of the calibration runs
STEP         = 1e-12       # s, largest time step
SAMPLE_AHEAD = 0.3e-9      # s, vctrl sampled this long before a replica edge
QUIET        = (1.0e-9, 2.0e-9)   # s after a replica edge, for continuous currents
VCTRL        = {"tt": 0.350, "ss": 0.343, "ff": 0.367}   # V, near the loop's

# filter design values, before cscale
C1           = 0.45e-12    # F
C2           = 0.025e-12   # F

# Currents into vctrl: (name, vector, sign). A drain or source current is
# into the device, so it leaves vctrl; a gate current leaves it too.
PATHS = [
    ("pump up switch",         "@n.xcp.nsu_o[ideff]",     -1),
    ("pump down switch",       "@n.xcp.nsd_o[ideff]",     -1),
    ("pump replica pair gate", "@n.xcp.nqp_o[igtot]",     -1),
    ("pump replica pair gate", "@n.xcp.nqn_o[igtot]",     -1),
    ("pump dummy buffer gate", "@n.xcp.nin_a[igtot]",     -1),
    ("pump dummy buffer gate", "@n.xcp.nip_a[igtot]",     -1),
    ("filter preset switch",   "@n.xfilter.npv_n[iseff]", -1),
    ("filter preset switch",   "@n.xfilter.npv_p[iseff]", -1),
    ("filter preset buffer gate", "@n.xfilter.nb_fb[igtot]", -1),
    ("bias vctrl pair gate",   "@n.xbias.nvcp[igtot]",    -1),
]
VECTORS = (["v(vctrl)", "v(xfilter.zero)", "v(up)", "v(dn)", "v(up_b)", "v(dn_b)",
            "v(ref_pfd)", "v(div_pfd)", "v(xcp.su)", "v(xcp.sd)", "v(xcp.dum)"]
           + [vector for _, vector, _ in PATHS])


# -----------------------------------------------------------------------------
# Measurements
# -----------------------------------------------------------------------------
def period_charges(t, vctrl, zero, samples, c1, c2):
    """Charge into the filter between successive sample times (C), one
    value fewer than samples: C2's charge on vctrl and C1's on the zero
    node, which holds whether or not the two have settled together."""
    t, vctrl = _series(t, vctrl)
    _, zero = _series(t, zero)
    samples = np.asarray(samples, dtype=float)
    if len(samples) < 2 or np.any(np.diff(samples) <= 0):
        raise MeasureError("need two or more increasing sample times")
    if samples[0] < t[0] or samples[-1] > t[-1]:
        raise MeasureError("sample time outside the waveform")
    if not (c1 > 0 and c2 > 0):
        raise MeasureError("filter capacitances must be positive")
    charge = c2 * np.interp(samples, t, vctrl) + c1 * np.interp(samples, t, zero)
    return np.diff(charge)


def window_charge(t, current, start, stop):
    """Trapezoid integral of current from start to stop (C)."""
    t, current = _series(t, current)
    return _integral(t, current, start, stop)


def pulse_widths(t, signal, level, after, span):
    """Width at level of the first pulse that rises within span after each
    time in after (s). A missing or unfinished pulse raises."""
    rise = measure.crossings(t, signal, level, True)
    fall = measure.crossings(t, signal, level, False)
    widths = []
    for start in after:
        rising = rise[(rise > start) & (rise < start + span)]
        if len(rising) == 0:
            raise MeasureError(f"no pulse within {span:.3g} s after {start:.4g} s")
        ends = fall[fall > rising[0]]
        if len(ends) == 0:
            raise MeasureError(f"pulse from {rising[0]:.4g} s does not end")
        widths.append(ends[0] - rising[0])
    return np.array(widths)


def standing_fit(excess, charges):
    """Slope (C/s) and intercept (C) of charge against excess, from two or
    more runs whose excesses span at least 1 ps."""
    excess = np.asarray(excess, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if excess.ndim != 1 or excess.shape != charges.shape:
        raise MeasureError("one charge for each excess")
    if not (np.all(np.isfinite(excess)) and np.all(np.isfinite(charges))):
        raise MeasureError("NaN or infinite value")
    if len(excess) < 2 or np.ptp(excess) < 1e-12:
        raise MeasureError("excesses span under 1 ps, too little for a slope")
    slope, intercept = np.polyfit(excess, charges, 1)
    if not slope > 0:
        raise MeasureError(f"slope {slope:.3g} C/s: a wider up pulse must add charge")
    return float(slope), float(intercept)


def read_run(table, vdd, c1, c2, edges):
    """Excess (s), charge (C) and charge by path (C) a reference period,
    each the mean over the periods that start at the replica edges in
    edges. A path's continuous part is its mean current in the quiet window
    times the period, and its edge part the rest."""
    t = table["time"]
    samples = np.append(edges, edges[-1] + TREF) - SAMPLE_AHEAD
    charges = period_charges(t, table["v(vctrl)"], table["v(xfilter.zero)"], samples, c1, c2)
    span = TREF / 2
    excess = (pulse_widths(t, table["v(up)"], vdd / 2, samples[:-1], span)
              - pulse_widths(t, table["v(dn)"], vdd / 2, samples[:-1], span))
    paths = {}
    for name, vector, sign in PATHS:
        if vector not in table:
            raise MeasureError(f"vector {vector} missing from the run")
        total = np.mean([sign * window_charge(t, table[vector], a, a + TREF)
                         for a in samples[:-1]])
        quiet = np.mean([sign * window_charge(t, table[vector], e + QUIET[0], e + QUIET[1])
                         for e in edges]) / (QUIET[1] - QUIET[0]) * TREF
        held = paths.setdefault(name, [0.0, 0.0])
        held[0] += quiet
        held[1] += total - quiet
    return float(np.mean(excess)), float(np.mean(charges)), paths, excess, charges


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------
def control(outfile):
    saved = " ".join(VECTORS)
    return (".control\nset wr_singlescale\nset wr_vecnames\n"
            f"save {saved}\nrun\nwrdata {outfile} {saved}\n"
            "echo jacamar_done\n.endc\n")


def one_run(workdir, name, skews, vctrl, edges=EDGES, step=STEP):
    """One run with the first SETTLE_EDGES replica edges at skews[0] and
    each later GROUP_EDGES at the next skew, stopped just after the last
    vctrl sample and off the source's breakpoints, where the last point
    repeats. Returns its table and the replica source's edge times."""
    workdir = Path(workdir)
    out = workdir / f"{name}.txt"
    if out.exists():
        out.unlink()
    if len(skews) != 1 + len(EXCESS_PS):
        raise MeasureError(f"{len(skews)} skews, {1 + len(EXCESS_PS)} expected")
    group = [0] * SETTLE_EDGES + [1 + k // GROUP_EDGES
                                  for k in range(EDGES - SETTLE_EDGES)]
    times = np.array([REF_FIRST + k * TREF + skews[group[k]] for k in range(EDGES)])
    stop = REF_FIRST + edges * TREF - SAMPLE_AHEAD + 0.1e-9 + max(skews)
    params = {f"skew{k}": value for k, value in enumerate(skews)}
    params.update({"ref_first": REF_FIRST, "tref": TREF, "vctrl0": vctrl,
                   "step": step, "stop": stop})
    deck = sim.render("pump_standing.sp", params, sim.netlist(CELLS), control(f"{name}.txt"))
    _, cpu = sim.run(deck, workdir, name)
    table = sim.read_table(out, stop=stop)
    return table, times, cpu


def input_skew(t, ref, fb, vdd, after):
    """Mean time of the fb edge after the ref edge at the PFD's inputs (s),
    each fb edge taken nearest to a ref edge after the time after."""
    ref_edges = measure.crossings(t, ref, vdd / 2, True)
    fb_edges = measure.crossings(t, fb, vdd / 2, True)
    ref_edges = ref_edges[ref_edges > after]
    if len(ref_edges) == 0 or len(fb_edges) == 0:
        raise MeasureError("no edges at the PFD's inputs")
    gaps = [fb_edges[np.argmin(np.abs(fb_edges - r))] - r for r in ref_edges]
    return float(np.mean(gaps))


def calibrate(workdir, vctrl, vdd, step=STEP):
    """Skews of skew0 to skew7 for the aimed excesses, from two short runs:
    the first finds the skew that brings fb onto ref at the PFD's inputs,
    the second the excess there. Returns the skews and the CPU seconds."""
    table, times, cpu = one_run(workdir, "cal_inputs", [0.0] * 8, vctrl, CAL_EDGES, step)
    inputs = input_skew(table["time"], table["v(ref_pfd)"], table["v(div_pfd)"], vdd,
                        times[1])
    table, times, more = one_run(workdir, "cal_excess", [inputs] * 8, vctrl, CAL_EDGES, step)
    starts = times[1:CAL_EDGES - 1] - SAMPLE_AHEAD
    excess = np.mean(pulse_widths(table["time"], table["v(up)"], vdd / 2, starts, TREF / 2)
                     - pulse_widths(table["time"], table["v(dn)"], vdd / 2, starts, TREF / 2))
    # excess falls one for one with skew
    zero = inputs + excess
    return [zero] + [zero - e * 1e-12 for e in EXCESS_PS], cpu + more


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--workdir", required=True, help="run folder")
    parser.add_argument("--vctrl", type=float, help="vctrl start (V), else the corner's")
    parser.add_argument("--step", type=float, default=STEP, help="largest time step (s)")
    args = parser.parse_args()

    entry = sim.corner()
    vdd = sim.supply()
    vctrl = args.vctrl if args.vctrl is not None else VCTRL[entry["name"]]
    c1 = C1 * entry["params"]["cscale"]
    c2 = C2 * entry["params"]["cscale"]
    workdir = Path(args.workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    sim.snapshot(workdir)
    cpu = 0.0

    try:
        skews, cpu = calibrate(workdir, vctrl, vdd, args.step)
        table, times, run_cpu = one_run(workdir, "scan", skews, vctrl, EDGES, args.step)
        cpu += run_cpu
        rows = []
        for g in range(len(EXCESS_PS)):
            first = SETTLE_EDGES + g * GROUP_EDGES
            edges = times[first:first + GROUP_EDGES]
            excess, charge, paths, each_excess, each_charge = read_run(table, vdd, c1, c2,
                                                                       edges)
            vmean = float(np.interp(edges[0], table["time"], table["v(vctrl)"]))
            rows.append((excess, charge, paths, vmean, each_excess, each_charge))
    except (sim.SimError, MeasureError) as exc:
        print(f"pump standing bench failed: {exc}", file=sys.stderr)
        return 1

    print(f"{entry['name']} {entry['temp']} C {vdd} V, vctrl start {vctrl:.3f} V, "
          f"C1 + C2 {(c1 + c2) * 1e15:.1f} fF, largest step {args.step * 1e12:g} ps")
    names = list(rows[0][2])
    print(f"\n{'excess ps':>10} {'charge aC':>10} {'budget aC':>10} {'vctrl V':>8} "
          f"{'periods ps':>16} {'periods aC':>16}")
    for excess, charge, paths, vmean, each_excess, each_charge in rows:
        budget = sum(sum(v) for v in paths.values())
        print(f"{excess * 1e12:10.3f} {charge * 1e18:10.3f} {budget * 1e18:10.3f} "
              f"{vmean:8.4f} " + " ".join(f"{e * 1e12:7.3f}" for e in each_excess) + " "
              + " ".join(f"{q * 1e18:7.2f}" for q in each_charge))

    print("\ncharge by path, aC a reference period (continuous / edge)")
    print(f"{'excess ps':>10} " + " ".join(f"{n[:24]:>24}" for n in names))
    for excess, _, paths, _, _, _ in rows:
        print(f"{excess * 1e12:10.3f} " + " ".join(
            f"{paths[n][0] * 1e18:11.3f}/{paths[n][1] * 1e18:12.3f}" for n in names))

    excess = [r[0] for r in rows]
    slope, intercept = standing_fit(excess, [r[1] for r in rows])
    _, budget_intercept = standing_fit(excess, [sum(sum(v) for v in r[2].values()) for r in rows])
    print(f"\nslope = {slope * 1e6:.3f} aC/ps")
    print(f"standing_charge_ac = {intercept * 1e18:.3f}")
    print(f"standing_charge_budget_ac = {budget_intercept * 1e18:.3f}")
    print(f"standing_charge_ps_of_slope = {intercept / slope * 1e12:.3f}")
    for name in names:
        parts = [np.polyfit(excess, [r[2][name][k] for r in rows], 1)[1] for k in (0, 1)]
        print(f"intercept {name}: continuous {parts[0] * 1e18:.3f} aC, "
              f"edge {parts[1] * 1e18:.3f} aC")
    end = os.times()
    print(f"cpu_s = {cpu + end.user + end.system:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
