#!/usr/bin/env python3
# =============================================================================
# model_bench.py           block measurements of one corner, then the model
# =============================================================================
"""Loop model figures from the block simulations of one corner.

measure() simulates the blocks through the corner's header and netlist and
returns a model.params.Params. figures() runs the model on it. Jitter is an
estimate from simulated sensitivities (ISF) and device noise (.noise at bias
points of the cycle), because ngspice has no periodic noise analysis.
"""

import argparse
import json
import math
import os
import re
import sys
import time
import warnings
from dataclasses import asdict, replace
from pathlib import Path

import numpy as np
from scipy.optimize import OptimizeWarning, curve_fit

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))
import inject                # noqa: E402
import loop as loop_bench   # noqa: E402
import measure as wave       # noqa: E402
import sim                  # noqa: E402
from model import loop, noise, params as model_params, sequence   # noqa: E402

# realignment: pulses either side of the replica crossing, ring cycles of lead
REALIGN_PHASES  = (-0.1, 0.0, 0.1)
REALIGN_FIRST   = 0.9e-9
REALIGN_DECK    = "model_realign.sp"
# The whole cycle away from the zero-work phase, both sides out to 0.45
# cycle, closer where the advance side turns over. The three points above
# add their own on the lead side, where they lie outside the linear span.
REALIGN_WIDE    = (-0.45, -0.35, -0.25, -0.18, -0.12, 0.25, 0.35, 0.45)
WIDE_DECK       = inject.TRANSFER_DECK
# The loop's steps stay within 0.2 cycle of the zero-work phase, so its
# comparison takes the points out to 0.25 cycle, which set the law there
# alone, in a deck of four copies. On the lead side the law leaves beta's
# line before 0.1 cycle, where the near points leave a gap (without 0.1 the
# lead step read 22.7 % at ff instead of 19.7 %). A fifth copy at -0.18,
# where the lag side turns over (at ss the jump falls from +1 deg to -9 deg
# between 42 and 60 deg behind the zero), moved neither step at tt or ff
# and took about 20 s at tt, over the loop bench's share.
STEP_WIDE       = (-0.25, -0.12, 0.1, 0.25)
STEP_DECK       = "model_realign_step.sp"
# The loop runs at 4 ps, and so do these decks. Against 2 ps, with the jump
# read 2 periods after the pulse, beta moved by at most 0.003 (ff), the zero
# by 0.54 deg (tt), each law point by at most 0.5 deg and each model figure
# by under 1.5 %, except the advance hold range at ss (3.83 to 4.09 MHz);
# the decks took 0.6 of the Newton iterations (model bench at tt, ss and
# ff), which pays for the later read below. The probe runs at the same step
# as the copies, because the free ring's phase at each pulse is placed from
# the probe's edges.
REALIGN_STEP    = 4e-12
# The jump keeps growing after the pulse, by a further -1.1, -1.2 and
# -0.6 deg from 2 to 12 ring periods at tt, ss and ff, and the loop reads
# the phase just before its next pulse. The copies' jump is therefore read
# on the last inject.READ ring edges before their next reference edge.

# PFD zero: one copy behind the top level's tap loads, the divider, the PFD
# and the pump, its pulse aimed at the zero of the transfer. The pump only
# loads the PFD here, because its first pulses after rest are not yet in
# their periodic state (-240 aC, then +850 aC, then +15 aC at tt), so its
# reset charge (about -1 ps of LOCKED current at tt) is left out.
PFD_DECK        = "model_realign_pfd.sp"
PFD_CELLS       = ["refbuf", "pulsegen", "ring", "bias", "tapstage", "outbuf", "divbuf",
                   "divider", "pfd", "chargepump"]
PFD_RELEASE     = 0.55e-9       # divider released after the first ring edge past this
PFD_READ        = 0.4e-9        # after the replica crossing, both PFD pulses over
# The PFD's zero and slope come from two runs aimed either side of the zero
# of the transfer. The divider takes its edge before the pulse, so the aims
# need not lie in the transfer's linear span. 0.04 cycle behind the zero and
# at it, 8 ps of excess width apart, read a slope of 0.68 at ff where the
# loop run's edges read 0.82.
PFD_AIMS        = (0.06, -0.06)

# filter kick
KICK_CURRENT    = 40e-6
KICK_WIDTH      = 50e-12
KICK_EDGE       = 1e-12
KICK_AT         = 1e-9
FILTER_STOP     = 45e-9

# The tuning law's far point, this far inside either rail, on the side of
# the target. The loop bench's locked control voltage needs no such point.
TUNING_FAR      = 0.2

# ring ISF
ISF_KICKS       = 24
ISF_CHARGE      = 0.5e-15
ISF_BASE        = 4e-12         # triangle base of one kick
ISF_GAP         = 3             # ring cycles between kicks
ISF_SKIP        = 1.2           # cycles after a kick before edges are fitted
ISF_FIRST       = 2.4e-9
ISF_STEP        = 2e-12
ISF_HARMONICS   = 6
BIAS_POINTS     = 4             # time points, each giving all eight nodes
NOISE_GAIN      = 1e6           # current-sense gain of the noise decks

# ring gain: central difference about the locked control voltage
KV_STEP         = loop_bench.KV_STEP

# pump output range, as its mismatch is specified
COMPLIANCE      = 0.2

# PFD reset pulse, the time both pump switches conduct in lock (pfd design value)
RESET_PULSE     = 23e-12


# -----------------------------------------------------------------------------
# Noise spectra
# -----------------------------------------------------------------------------
def read_spectrum(path):
    table = sim.read_table(path)
    names = list(table)
    freq = table[names[0]]
    density = table[names[1]] / NOISE_GAIN
    if len(freq) < 5 or np.any(density <= 0):
        raise sim.SimError(f"{path}: no usable noise spectrum")
    return freq, density ** 2


def white_flicker(freq, psd, low=1e4, high=1e9):
    """Fit psd = white + flicker / f on low..high with relative weights."""
    freq = np.asarray(freq, dtype=float)
    psd = np.asarray(psd, dtype=float)
    keep = (freq >= low) & (freq <= high)
    if keep.sum() < 3:
        raise ValueError("too few noise points to fit")
    f, s = freq[keep], psd[keep]
    basis = np.column_stack([np.ones_like(f), 1 / f]) / s[:, None]
    fit, *_ = np.linalg.lstsq(basis, np.ones_like(f), rcond=None)
    white, flicker = float(fit[0]), float(fit[1])
    if white < 0:
        white, flicker = 0.0, float(np.median(s * f))
    if flicker < 0:
        white, flicker = float(np.median(s)), 0.0
    return white, flicker


# -----------------------------------------------------------------------------
# Charge pump and filter
# -----------------------------------------------------------------------------
PUMP_CASES = ("up_hi", "dn_hi", "up_lo", "dn_lo")


def pump_deck(vctrl):
    return sim.render("model_pump.sp", {"vctrl": f"{vctrl:.5f}"},
                      sim.netlist(["bias", "chargepump"]))


def pump_currents(workdir, vctrl):
    """Up and down currents of both settings into vctrl held at the locked
    voltage, with the real bias block."""
    log, cpu = sim.run(pump_deck(vctrl), workdir / "pump", "pump")
    values = {}
    for name in PUMP_CASES:
        match = re.search(rf"i\(vo_{name}\)\s*=\s*([-+0-9.eE]+)", log)
        if not match:
            raise sim.SimError(f"pump: current of {name} not printed")
        values[name] = float(match.group(1))
    # current into out flows into the + end of the holding source
    for name, value in values.items():
        if (value > 0) != name.startswith("up"):
            raise sim.SimError(f"pump: {name} current {value:.3e} A has the wrong sign")
    track = 0.5 * (abs(values["up_lo"]) + abs(values["dn_lo"]))
    locked = 0.5 * (abs(values["up_hi"]) + abs(values["dn_hi"]))
    return track, locked, values, cpu


# The LOCKED pump's charge per second of the PFD's excess width, from two
# pulse pairs that end together, the up pulse PUMP_EXTRA longer in one and
# the down pulse in the other
PUMP_EXTRA      = 10e-12
PUMP_PULSE_AT   = 1e-9


def pump_charge_deck(vctrl, up_extra, down_extra):
    params = {"vctrl": f"{vctrl:.5f}", "up_extra": f"{up_extra:g}",
              "dn_extra": f"{down_extra:g}", "t_pulse": f"{PUMP_PULSE_AT:g}"}
    return sim.render("model_pump_charge.sp", params, sim.netlist(["bias", "chargepump"]),
                      sim.control("run", ["v(up)", "v(dn)", "i(vout)"]))


def pulse_charge(table, vdd, start):
    """Excess of the up pulse's width over the down pulse's (s) at vdd / 2,
    and the charge into the held output after start (C, positive into the
    filter)."""
    t = table["time"]
    widths = []
    for name in ("v(up)", "v(dn)"):
        rises = int(np.sum(wave.crossings(t, table[name], vdd / 2, True) > start))
        if rises != 1:
            raise sim.SimError(f"pump charge run: {rises} {name[2:-1]} pulses, one expected")
        width = float(loop_bench.pulse_widths(t, table[name], vdd, [start])[0])
        if not np.isfinite(width):
            raise sim.SimError(f"pump charge run: {name[2:-1]} pulse does not end")
        widths.append(width)
    after = t >= start
    return widths[0] - widths[1], float(np.trapezoid(table["i(vout)"][after], t[after]))


def charge_line(runs):
    """Slope (C/s) and intercept (C) of the line through (excess, charge)
    pairs of two or more runs."""
    excess = np.array([r[0] for r in runs], dtype=float)
    charge = np.array([r[1] for r in runs], dtype=float)
    if len(runs) < 2 or np.ptp(excess) < 2e-12:
        raise sim.SimError("pump charge run: two runs 2 ps apart or more are needed")
    slope, intercept = np.polyfit(excess, charge, 1)
    return float(slope), float(intercept)


def charge_share(runs, icp_locked):
    """The pump's charge per second of excess width as a share of
    icp_locked, from (excess, charge) pairs of two or more runs."""
    share = charge_line(runs)[0] / icp_locked
    if not 0.3 < share < 1.5:
        raise sim.SimError(f"pump charge run: {share:.3f} of Icp x width")
    return share


def charge_offset(runs):
    """The pump's charge at zero excess width (C), where the line through
    the (excess, charge) runs crosses it."""
    return charge_line(runs)[1]


def pump_charge(workdir, vctrl, vdd, icp_locked):
    """The LOCKED pump's charge share, its runs and CPU seconds."""
    runs, cpu = [], 0.0
    for index, (up, down) in enumerate(((PUMP_EXTRA, 0.0), (0.0, PUMP_EXTRA))):
        name = f"pump_charge_{index}"
        _, used = sim.run(pump_charge_deck(vctrl, up, down), workdir / name, name)
        cpu += used
        table = sim.read_table(workdir / name / "out.txt")
        runs.append(pulse_charge(table, vdd, PUMP_PULSE_AT - 0.2e-9))
    return charge_share(runs, icp_locked), runs, cpu


def filter_deck(vctrl):
    """Twin filters in each mode, one of each pair kicked."""
    params = {"vctrl": f"{vctrl:.5f}", "kick_i": f"{KICK_CURRENT:g}", "kick_at": f"{KICK_AT:g}",
              "kick_edge": f"{KICK_EDGE:g}", "kick_width": f"{KICK_WIDTH:g}",
              "stop": f"{FILTER_STOP:g}"}
    nodes = [f"vc_{mode}_{copy}" for mode in ("track", "locked") for copy in ("kick", "still")]
    return sim.render("model_filter.sp", params, sim.netlist(["filter"]),
                      sim.control("run", [f"v({n})" for n in nodes]))


def filter_values(workdir, vctrl):
    """R, C1 and C2 in both modes from the response to a charge kick, read
    against an unkicked copy so that the start-up drift drops out."""
    _, cpu = sim.run(filter_deck(vctrl), workdir / "filter", "filter")
    table = sim.read_table(workdir / "filter" / "out.txt", stop=FILTER_STOP)
    charge = KICK_CURRENT * (KICK_WIDTH + KICK_EDGE)
    found = {}
    for mode in ("track", "locked"):
        response = table[f"v(vc_{mode}_kick)"] - table[f"v(vc_{mode}_still)"]
        found[mode] = kick_response(table["time"], response, charge,
                                    KICK_AT + KICK_EDGE + KICK_WIDTH / 2)
    return found, cpu


def kick_response(time, volts, charge, centre):
    """R, C1 and C2 from v(t) = v_end + a exp(-(t - centre) / tau) after a
    charge kick into C2 at centre."""
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    before = volts[time < centre - 0.1e-9]
    after = time > centre + 0.2e-9
    if len(before) < 3 or after.sum() < 20:
        raise ValueError("kick response does not cover the kick")
    start = float(before[-1])
    t, v = time[after] - centre, volts[after]
    guess = (v[-1], v[0] - v[-1], (t[-1] - t[0]) / 8)
    with warnings.catch_warnings():
        warnings.simplefilter("error", OptimizeWarning)
        try:
            (end, amplitude, tau), _ = curve_fit(
                lambda x, e, a, s: e + a * np.exp(-x / s), t, v, p0=guess, maxfev=20000)
        except (OptimizeWarning, RuntimeError) as exc:
            raise ValueError(f"kick response does not fit a decay: {exc}") from exc
    if tau <= 0 or amplitude * charge <= 0:
        raise ValueError("kick response has no decay of the right sign")
    c2 = charge / (end + amplitude - start)
    total = charge / (end - start)
    c1 = total - c2
    if c1 <= 0 or c2 <= 0:
        raise ValueError("kick response gives a negative capacitor")
    resistor = tau * total / (c1 * c2)
    return resistor, c1, c2


# -----------------------------------------------------------------------------
# Realignment
# -----------------------------------------------------------------------------
def realignment(workdir, n, band, vctrl, vtop, vdd, cpu, away=REALIGN_WIDE,
                away_deck=WIDE_DECK):
    """beta and the zero-work phase (cycles against the replica crossing)
    from three pulsed copies and a free one, then the transfer away from
    the zero for the model's large-signal law, then the PFD's zero.

    vtop starts where the ring's own run settled, which saves the transfer
    bench's first probe. When the zero lies outside the three pulses, one
    more run is centred on it. Returns beta, the zero, the rows near it, the
    rows away from it, the law's rows (every row outside the linear span,
    wrapped about the zero), how beta was read, and the PFD zero and slope
    with the runs' figures."""
    pw0, pw1 = loop_bench.PULSE_WIDTH[n]
    pw = (pw1, pw0)
    target = 1 / (n * model_params.FREF)
    cpu["realign"] = 0.0

    # free copy: ring edges and the delay from the reference to the replica crossing
    probe_stop = REALIGN_FIRST + 0.4e-9 + 3 * target
    deck = inject.deck(inject.PROBE_DECK, band, vctrl, pw, probe_stop, [], vtop, REALIGN_FIRST,
                       step=REALIGN_STEP)
    _, used = sim.run(deck, workdir / "realign_probe", "probe")
    cpu["realign"] += used
    probe = sim.read_table(workdir / "realign_probe" / "out.txt", stop=probe_stop)
    free = inject.ring_edges(probe, 0)
    cross = wave.diff_crossings(probe["time"], probe["v(rep_0)"], probe["v(repb_0)"])
    cross = cross[cross > REALIGN_FIRST]
    if len(cross) == 0:
        raise sim.SimError("realignment probe: no replica crossing")
    delay = float(cross[0] - REALIGN_FIRST)
    settle = n - inject.READ

    def copies(phases, name, deck_name=REALIGN_DECK):
        times, period = inject.placement(free, delay, phases, REALIGN_FIRST)
        # up to the copies' next reference edge, with a period to spare
        stop = max(times) + delay + (settle + inject.READ + 1) * period + 0.1e-9
        deck = inject.deck(deck_name, band, vctrl, pw, stop, times, vtop, step=REALIGN_STEP)
        _, used = sim.run(deck, workdir / name, name)
        cpu["realign"] += used
        table = sim.read_table(workdir / name / "out.txt", stop=stop)
        return inject.transfer(table, vdd, period, times, settle)

    rows, centre, found = [], 0.0, None
    for attempt in range(2):
        rows = sorted(rows + copies([centre + p for p in REALIGN_PHASES], f"realign_{attempt}"))
        found = transfer_zero([r[0] for r in rows], [r[1] for r in rows])
        if found is not None:
            break
        try:
            centre = chord_zero([r[0] for r in rows], [r[1] for r in rows])
        except sim.SimError:
            break
    if found is not None:
        beta, zero = found
        how = "slope at the zero of the transfer"
    else:
        # No zero near the replica crossing: the loop still parks the ring
        # on the PFD's zero, so the transfer is taken as its tangent there.
        beta, zero = transfer_tangent([r[0] for r in rows], [r[1] for r in rows])
        if beta <= 0:
            points = ", ".join(f"{r[1] * 360:+.2f} deg at {r[0] * 360:+.1f} deg" for r in rows)
            raise sim.SimError(f"realignment: the transfer rises through the replica "
                               f"crossing (jumps {points})")
        how = "no zero near the replica crossing; slope there, zero of the tangent"

    wide = copies([zero + p for p in away], "realign_wide", away_deck)
    law = whole_cycle(wide + law_rows(rows, wide, zero), zero)
    pfd = pfd_zero(workdir, n, band, vctrl, vtop, vdd, probe, delay, zero, cpu)
    return beta, zero, rows, wide, law, how, pfd


def pfd_deck(n, band, vctrl, vtop, ref_at, release, stop):
    """model_realign_pfd.sp with its reference edge at ref_at and the
    divider released at release."""
    pw0, pw1 = loop_bench.PULSE_WIDTH[n]
    n_sel0, n_sel1 = loop_bench.N_SELECT[n]
    params = {"vctrl": f"{vctrl:.5f}", "pw0": pw0, "pw1": pw1, **loop_bench.band_params(band),
              "n_sel0": n_sel0, "n_sel1": n_sel1, "ref_at": f"{ref_at:.6e}",
              "release": f"{release:.6e}", "edge": f"{inject.EDGE:g}",
              "vtop0": f"{vtop:.4f}", "vrep0": f"{vtop - inject.VREP_DROP:.4f}",
              "step": f"{REALIGN_STEP:.3e}", "stop": f"{stop:.4e}"}
    vectors = ["v(ph0)", "v(ph4)", "v(rep)", "v(repb)", "v(up)", "v(dn)"]
    return sim.render(PFD_DECK, params, sim.netlist(PFD_CELLS), sim.control("run", vectors))


def pfd_placement(free, taps, delay, n, aim, release_after=PFD_RELEASE):
    """Divider release and reference edge for the PFD zero run, from the
    probe's ring edges and tap0 edges: the release falls midway between two
    tap0 edges, the divider's first output comes from the n-th ring edge
    after it, and the replica crossing lands aim cycles after that edge
    (positive: the ring leads)."""
    free = np.asarray(free, dtype=float)
    taps = np.asarray(taps, dtype=float)
    if len(free) < 4:
        raise sim.SimError("PFD zero run: too few probe ring edges to place the pulse")
    period = float(np.mean(np.diff(free[-3:])))
    first = free[free > release_after]
    if len(first) == 0:
        raise sim.SimError("PFD zero run: the probe's ring does not run past the release")
    following = [taps[taps > e][0] - e for e in free[:-1] if np.any(taps > e)]
    if not following:
        raise sim.SimError("PFD zero run: no tap0 edge in the probe")
    tap_delay = float(np.median(following))
    if not 0 < tap_delay < period / 2:
        raise sim.SimError(f"PFD zero run: crossing-stage delay {tap_delay:.3e} s")
    release = float(first[0]) + tap_delay + period / 2
    if len(first) > n:
        captured = float(first[n])
    else:
        # the ring still speeds up as vtop settles, so this lands late
        captured = float(free[-1] + period * (n - len(first) + 1))
    return release, captured + aim * period - delay, captured, period


def pfd_edge(table, ref_at, vdd, pulse_fit=loop_bench.PULSE_FIT):
    """One reference edge of a PFD run: the ring's phase before the pulse
    (cycles, positive when it leads), the up pulse's excess width over the
    down pulse (s) and the ring period."""
    t = table["time"]
    ring = wave.diff_crossings(t, table["v(ph0)"], table["v(ph4)"])
    cross = wave.diff_crossings(t, table["v(rep)"], table["v(repb)"])
    cross = cross[cross > ref_at]
    if len(cross) == 0:
        raise sim.SimError("PFD zero run: no replica crossing")
    cross = float(cross[0])
    before = ring[ring < cross - pulse_fit]
    if len(before) < 4:
        raise sim.SimError("PFD zero run: too few ring edges before the pulse")
    period = float(np.mean(np.diff(before[-4:])))
    phase = float(wave.phase_before(np.array([cross]), ring, pulse_fit)[0])
    widths = []
    for name in ("v(up)", "v(dn)"):
        width = float(loop_bench.pulse_widths(t, table[name], vdd, [cross])[0])
        if not np.isfinite(width):
            raise sim.SimError(f"PFD zero run: no whole {name[2:-1]} pulse after the "
                               f"replica crossing")
        widths.append(width)
    excess = widths[0] - widths[1]
    if abs(excess) > period / 2:
        raise sim.SimError(f"PFD zero run: up and down pulses {excess * 1e12:+.1f} ps apart, "
                           f"the divider took another ring edge")
    return {"phase": phase, "excess": excess, "period": period}


def pfd_gain(edges, zero):
    """PFD zero (phase before the pulse at which up and down are equal) and
    its slope (excess width in ring periods per cycle of phase, positive
    when a lagging ring gets the wider up pulse), from two or more PFD runs
    at different phases."""
    phase = np.array([e["phase"] for e in edges], dtype=float)
    width = np.array([e["excess"] / e["period"] for e in edges], dtype=float)
    if len(edges) < 2 or np.ptp(phase) < 0.01:
        raise sim.SimError("PFD zero run: two runs 0.01 cycle apart or more are needed "
                           "for the slope")
    fit = np.polyfit(phase, width, 1)
    slope = -float(fit[0])
    if not 0.5 < slope < 2.0:
        raise sim.SimError(f"PFD zero run: slope {slope:.3f} of excess width against phase")
    balance = float(fit[1]) / slope
    if abs(balance - zero) > model_params.LINEAR_SPAN:
        raise sim.SimError(f"PFD zero run: balance at {balance * 360:+.1f} deg, over "
                           f"{model_params.LINEAR_SPAN * 360:.0f} deg from the zero at "
                           f"{zero * 360:+.1f} deg")
    return balance, slope


def pfd_zero(workdir, n, band, vctrl, vtop, vdd, probe, delay, zero, cpu):
    """PFD zero and slope from copies behind the top level's PFD paths and
    pump, with injection on as in LOCKED and each copy's pulse aimed at one
    of PFD_AIMS from the zero of the transfer."""
    free = inject.ring_edges(probe, 0)
    taps = wave.crossings(probe["time"], probe["v(tap0_0)"], vdd / 2, True)
    edges = []
    for index, aim in enumerate(PFD_AIMS):
        release, ref_at, _, _ = pfd_placement(free, taps, delay, n, zero + aim)
        stop = ref_at + delay + PFD_READ
        name = f"realign_pfd_{index}"
        _, used = sim.run(pfd_deck(n, band, vctrl, vtop, ref_at, release, stop),
                          workdir / name, name)
        cpu["realign"] += used
        table = sim.read_table(workdir / name / "out.txt", stop=stop)
        edges.append(pfd_edge(table, ref_at, vdd))
    balance, slope = pfd_gain(edges, zero)
    return balance, slope, edges


def law_rows(near, wide, zero, apart=0.02):
    """Rows near the zero that the law takes besides the wide ones: those
    outside the linear span and further than `apart` (cycles) from every
    wide row, so that no two law points share a phase."""
    def distance(a, b):
        return abs((a - b) - round(a - b))
    return [r for r in near if distance(r[0], zero) > model_params.LINEAR_SPAN
            and all(distance(r[0], w[0]) > apart for w in wide)]


def whole_cycle(rows, zero):
    """Transfer rows with each phase wrapped to within half a cycle of the
    zero, in phase order, as the model's periodic law takes them."""
    wrapped = []
    for phase, jump, *rest in rows:
        offset = phase - zero
        wrapped.append((zero + offset - round(offset), jump, *rest))
    return sorted(wrapped)


def transfer_zero(phase, jump):
    """Zero of the realignment transfer where the jump falls through zero,
    and beta, the negative slope there, from a parabola through the three
    points around it. None when no such zero lies within the points."""
    phase = np.asarray(phase, dtype=float)
    jump = np.asarray(jump, dtype=float)
    if len(phase) < 3 or phase.shape != jump.shape or np.any(np.diff(phase) <= 0):
        raise ValueError("need three or more transfer points in phase order")
    best = None
    for k in range(len(phase) - 1):
        if not jump[k] > 0 >= jump[k + 1]:
            continue
        first = min(max(k - 1, 0), len(phase) - 3)
        fit = np.polyfit(phase[first:first + 3], jump[first:first + 3], 2)
        roots = np.roots(fit)
        roots = roots[np.isreal(roots)].real
        roots = roots[(roots >= phase[k]) & (roots <= phase[k + 1])]
        if len(roots) == 0:
            continue
        zero = float(roots[0])
        beta = -float(np.polyval(np.polyder(fit), zero))
        if beta > 0 and (best is None or abs(zero) < abs(best[1])):
            best = (beta, zero)
    return best


def transfer_tangent(phase, jump):
    """beta as the negative slope of the transfer at the replica crossing
    (phase 0), from a parabola through the three points nearest it, and the
    zero of that tangent, where a transfer without a zero of its own puts
    its zero-work point."""
    phase = np.asarray(phase, dtype=float)
    jump = np.asarray(jump, dtype=float)
    if len(phase) < 3 or phase.shape != jump.shape:
        raise ValueError("need three or more transfer points")
    nearest = np.argsort(np.abs(phase))[:3]
    if len(set(phase[nearest])) < 3:
        raise ValueError("transfer points repeat a phase")
    fit = np.polyfit(phase[nearest], jump[nearest], 2)
    beta = -float(fit[1])
    return beta, float(fit[2] / beta) if beta != 0 else math.nan


def chord_zero(phase, jump):
    """Zero of the straight line through the transfer points."""
    slope, offset = np.polyfit(np.asarray(phase, dtype=float), np.asarray(jump, dtype=float), 1)
    if slope >= 0:
        raise sim.SimError("realignment: the transfer does not fall with phase")
    return float(np.clip(-offset / slope, -0.3, 0.3))


# -----------------------------------------------------------------------------
# Ring ISF and device noise
# -----------------------------------------------------------------------------
def kick_times(period):
    spacing = (ISF_GAP + 1.0 / ISF_KICKS) * period
    return ISF_FIRST + spacing * np.arange(ISF_KICKS)


def isf_deck(band, vctrl, period):
    kicks = kick_times(period)
    stop = kicks[-1] + (ISF_GAP + 1) * period
    spacing = (ISF_GAP + 1.0 / ISF_KICKS) * period
    params = {"vctrl": f"{vctrl:.5f}", **loop_bench.band_params(band),
              "first": f"{ISF_FIRST:.17g}", "spacing": f"{spacing:.17g}",
              "base": f"{ISF_BASE:g}", "charge": f"{ISF_CHARGE:g}",
              "step": f"{ISF_STEP:g}", "stop": f"{stop:.5e}"}
    vectors = ([f"v(ph{k})" for k in range(8)] + ["v(vtop)"]
               + [f"v({node})" for node in PATH_NODES + PATH_FIXED])
    deck = sim.render("model_isf.sp", params,
                      sim.netlist(["ring", "bias", "tapstage", "outbuf"]),
                      sim.control("run", vectors))
    return deck, kicks, stop


def isf_from_edges(edges, kicks, period):
    """Phase (cycles after the ring's rising crossing) and phase shift (rad,
    positive: advanced) of each kick, from lines fitted to the crossings
    between kicks."""
    edges = np.asarray(edges, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    index = np.arange(len(edges), dtype=float)
    rows = []
    bounds = list(kicks) + [kicks[-1] + (ISF_GAP + 1) * period]
    segments = []
    previous = kicks[0] - ISF_GAP * period
    for k in range(len(kicks) + 1):
        end = bounds[k] - 0.1 * period if k < len(kicks) else bounds[-1]
        begin = previous + ISF_SKIP * period if k > 0 else previous
        keep = (edges > begin) & (edges < end)
        if keep.sum() < 3:
            raise ValueError(f"too few ring crossings around kick {k}")
        segments.append(np.polyfit(edges[keep], index[keep], 1))
        previous = bounds[k]
    for k, t in enumerate(kicks):
        count = np.polyval(segments[k], t)
        shift = np.polyval(segments[k + 1], t) - count
        half = count / 2.0          # two crossings a cycle, first one rising
        rows.append((half - np.floor(half), 2 * np.pi * shift / 2.0))
    return sorted(rows)


def fourier_fit(phase, values, harmonics=ISF_HARMONICS):
    """Coefficients of a Fourier series through samples over one cycle."""
    phase = np.asarray(phase, dtype=float)
    columns = [np.ones_like(phase)]
    for m in range(1, harmonics + 1):
        columns += [np.cos(2 * np.pi * m * phase), np.sin(2 * np.pi * m * phase)]
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)
    return coefficients


def fourier_value(coefficients, phase):
    phase = np.asarray(phase, dtype=float)
    value = np.full_like(phase, coefficients[0])
    for m in range(1, (len(coefficients) - 1) // 2 + 1):
        value = value + coefficients[2 * m - 1] * np.cos(2 * np.pi * m * phase)
        value = value + coefficients[2 * m] * np.sin(2 * np.pi * m * phase)
    return value


def ring_noise_deck(band, voltages, vtop):
    """The ring with every phase and vtop held at one instant of the cycle,
    each phase behind its own current sense."""
    params = {**loop_bench.band_params(band), "vtop_v": f"{vtop:.6f}",
              "gain": f"{NOISE_GAIN:g}"}
    params.update({f"ph{k}_v": f"{value:.6f}" for k, value in enumerate(voltages)})
    return sim.render("model_ring_noise.sp", params, sim.netlist(["ring"]))


def ring_noise(workdir, band, vctrl, vdd, period):
    """Ring phase-noise coefficients from the ISF and the device noise, the
    output path's white floor, and the ring's settled vtop."""
    deck, kicks, stop = isf_deck(band, vctrl, period)
    _, cpu = sim.run(deck, workdir / "isf", "isf")
    table = sim.read_table(workdir / "isf" / "out.txt", stop=stop)
    t = table["time"]
    edges = wave.diff_crossings(t, table["v(ph0)"], table["v(ph4)"], rising=True)
    falls = wave.diff_crossings(t, table["v(ph0)"], table["v(ph4)"], rising=False)
    crossings = np.sort(np.concatenate([edges, falls]))
    crossings = crossings[crossings > 0.8e-9]
    if len(crossings) and crossings[0] in falls:
        crossings = crossings[1:]
    steady = edges[(edges > 1.2e-9) & (edges < kicks[0] - 0.1e-9)]
    if len(steady) < 3:
        raise sim.SimError("isf: ring not running before the first kick")
    period = float(np.mean(np.diff(steady)))
    rows = isf_from_edges(crossings, kicks, period)
    phase = np.array([r[0] for r in rows])
    shift = np.array([r[1] for r in rows])
    sensitivity = fourier_fit(phase, shift / ISF_CHARGE)     # rad/C

    # node phases against ph0 - ph4, from the steady cycle before the kicks
    anchor = steady[-2]
    offsets = []
    middle = float(np.mean(table["v(vtop)"][(t > anchor) & (t < anchor + period)])) / 2
    for k in range(8):
        rises = wave.crossings(t, table[f"v(ph{k})"], middle, True)
        rises = rises[(rises > anchor - period) & (rises < anchor + period)]
        if len(rises) == 0:
            raise sim.SimError(f"isf: ph{k} does not rise near the anchor edge")
        first = wave.crossings(t, table["v(ph0)"], middle, True)
        first = first[(first > anchor - period) & (first < anchor + period)][0]
        offsets.append(((rises[0] - first) / period) % 1.0)

    samples = []
    for i in range(BIAS_POINTS):
        at = anchor + period * i / (8 * BIAS_POINTS)
        voltages = [float(np.interp(at, t, table[f"v(ph{k})"])) for k in range(8)]
        vtop = float(np.interp(at, t, table["v(vtop)"]))
        name = f"ring_noise_{i}"
        _, used = sim.run(ring_noise_deck(band, voltages, vtop), workdir / name, name)
        cpu += used
        for k in range(8):
            freq, psd = read_spectrum(workdir / name / f"noise_ph{k}.txt")
            white, flicker = white_flicker(freq, psd)
            # node k at this instant is where ph0 was offsets[k] of a cycle earlier
            equivalent = (i / (8 * BIAS_POINTS) - offsets[k]) % 1.0
            samples.append((equivalent, white, flicker))
    samples = np.array(sorted(samples))
    h = fourier_value(sensitivity, samples[:, 0])
    white = 8 * np.mean(h ** 2 * samples[:, 1]) / (2 * np.pi) ** 2
    flicker = 8 * np.mean(h * np.sqrt(samples[:, 2])) ** 2 / (2 * np.pi) ** 2
    floor, path, used = output_path_noise(workdir, table, period, vdd)
    cpu += used
    vtop_settled = float(np.mean(table["v(vtop)"][(t > anchor - period) & (t < anchor + period)]))
    detail = {"isf_rows": rows, "isf_coefficients": sensitivity.tolist(),
              "noise_samples": samples.tolist(), "offsets": offsets, "period": period,
              "path_jitter": path}
    return {"white": white, "flicker": flicker, "floor": floor, "detail": detail,
            "vtop": vtop_settled, "cpu": cpu}


def pump_noise_deck(vctrl):
    # vctrl to 10 uV on the bias and to 1 uV on the held output
    params = {"vctrl": f"{vctrl:.5f}", "vhold": f"{vctrl:.6f}", "gain": f"{NOISE_GAIN:g}"}
    return sim.render("model_pump_noise.sp", params,
                      sim.netlist(["bias", "chargepump", "filter"]))


def pump_noise(workdir, vctrl):
    """Current noise into vctrl with both pump switches on (the reset pulse),
    and the filter's own short-circuit noise, each with vctrl held."""
    _, cpu = sim.run(pump_noise_deck(vctrl), workdir / "pump_noise", "pump_noise")
    freq, psd = read_spectrum(workdir / "pump_noise" / "noise_cp.txt")
    cp_white, cp_flicker = white_flicker(freq, psd)
    freq, psd = read_spectrum(workdir / "pump_noise" / "noise_fl.txt")
    return (cp_white, cp_flicker), (freq, psd), cpu


def filter_series_noise(freq, psd, resistor, c1):
    """Series voltage noise of the filter branch from its short-circuit
    current noise: e^2 = i^2 |R + 1 / (j w C1)|^2, median over frequency."""
    omega = 2 * np.pi * np.asarray(freq)
    series = np.abs(resistor + 1 / (1j * omega * c1)) ** 2
    keep = (freq >= 1e5) & (freq <= 1e9)
    return float(np.median(np.asarray(psd)[keep] * series[keep]))


# -----------------------------------------------------------------------------
# Output path
# -----------------------------------------------------------------------------
def netlist_text(path, depth=0):
    """Text of a netlist file with its .include files spliced in."""
    path = Path(path)
    if depth > 5 or not path.exists():
        raise sim.SimError(f"netlist {path} not found")
    lines = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            lines.append(netlist_text(path.parent / words[1].strip("'\""), depth + 1))
        else:
            lines.append(line)
    return "\n".join(lines)


def subckt_body(name):
    """Ports and element lines of one subcircuit, continuation lines joined,
    from the netlist of this run."""
    source = os.environ.get("SIGNOFF_NETLIST")
    text = netlist_text(source if source else sim.CELL_DIR / f"{name}.sp")
    lines, inside = [], False
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and inside:
            lines[-1] += " " + line[1:].strip()
            continue
        words = line.split()
        if words[0].lower() == ".subckt" and words[1].lower() == name:
            inside, lines = True, [line]
            continue
        if inside and words[0].lower().startswith(".ends"):
            return lines[0].split()[2:], lines[1:]
        if inside:
            lines.append(line)
    raise sim.SimError(f"subcircuit {name} not found in the netlist")


def flatten(name, connections, prefix):
    """Element lines of a subcircuit with its ports tied to `connections` and
    its internal nodes renamed prefix_node, so a deck can hold them."""
    ports, body = subckt_body(name)
    if len(ports) != len(connections):
        raise sim.SimError(f"{name}: {len(ports)} ports, {len(connections)} given")
    mapping = dict(zip(ports, connections))
    rename = lambda node: mapping.get(node, node if node in ("0",) else f"{prefix}_{node}")
    out = []
    for line in body:
        words = line.split()
        kind = words[0][0].upper()
        count = {"N": 4, "M": 4, "C": 2, "R": 2}.get(kind)
        if count is None:
            raise sim.SimError(f"{name}: element {words[0]} not handled")
        nodes = [rename(node) for node in words[1:1 + count]]
        out.append(" ".join([f"{words[0]}_{prefix}"] + nodes + words[1 + count:]))
    internal = sorted({n for line in out for n in line.split()[1:5]
                       if n.startswith(prefix + "_")})
    return out, internal


# The stage on the switched pair and its buffer stand for the four output
# paths, which the chip takes from the odd taps, one stage further on.
PATH_NODES = ["xtap0.swing", "xtap0.mid", "tap0", "xout.mid", "ck"]
PATH_FIXED = ["xtap0.diode", "xtap0.tail"]


def path_node(name):
    """Deck node of a saved output-path vector."""
    return name.replace("xtap0.", "tp_").replace("xout.", "ob_")


PATH_PARAMS = {"ph0": "ph0_v", "ph4": "ph4_v", "xtap0.swing": "swing_v",
               "xtap0.mid": "mid_v", "tap0": "tap0_v", "xout.mid": "buffer_mid_v",
               "ck": "ck_v", "xtap0.diode": "diode_v", "xtap0.tail": "tail_v"}


def output_path_deck(values, folder):
    """model_path.sp at one instant, on the crossing stage and buffer
    flattened into folder/path_cells.sp. Returns the deck and the tags of
    the held nodes."""
    tap, _ = flatten("tapstage", ["p0", "p4", "tap0", "vdd", "0"], "tp")
    buffer, _ = flatten("outbuf", ["tap0", "ck", "vdd", "0"], "ob")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cells = folder / "path_cells.sp"
    cells.write_text("* tapstage and outbuf, flattened\n" + "\n".join(tap + buffer) + "\n")
    params = {label: f"{values[node]:.{5 if node in PATH_FIXED else 6}f}"
              for node, label in PATH_PARAMS.items()}
    params["gain"] = f"{NOISE_GAIN:g}"
    deck = sim.render("model_path.sp", params, f".include {cells.resolve()}\n")
    return deck, [path_node(node).replace(".", "_") for node in PATH_NODES]


def output_path_noise(workdir, table, period, vdd):
    """Edge jitter of the crossing stage and buffer on ph0: for each node, the
    white current noise at its own mid transition, integrated over the time
    it takes to get there, over its charging current. Returns the white
    phase-noise floor at the output (rad^2/Hz) and the per-node jitter."""
    t = table["time"]
    start = t[-1] - 2.2 * period
    window = t > start
    variance, detail, cpu = 0.0, {}, 0.0
    for node in PATH_NODES:
        signal = table[f"v({node})"]
        low, high = float(np.min(signal[window])), float(np.max(signal[window]))
        swing = high - low
        if swing < 0.3 * vdd:
            raise sim.SimError(f"output path: {node} swings only {swing:.3f} V")
        per_edge = []
        for rising in (True, False):
            middle = wave.crossings(t, signal, low + 0.5 * swing, rising)
            early = wave.crossings(t, signal, low + (0.1 if rising else 0.9) * swing, rising)
            middle = middle[middle > start + 0.2 * period]
            if len(middle) == 0:
                raise sim.SimError(f"output path: no {node} edge in the last cycles")
            at = float(middle[0])
            before = early[early < at]
            if len(before) == 0:
                raise sim.SimError(f"output path: {node} edge has no start")
            span = 1.25 * (at - float(before[-1]))
            values = {name: float(np.interp(at, t, table[f"v({name})"]))
                      for name in PATH_NODES + PATH_FIXED + ["ph0", "ph4"]}
            tag = path_node(node).replace(".", "_")
            name = f"path_{tag}_{'rise' if rising else 'fall'}"
            deck, tags = output_path_deck(values, workdir / name)
            log, used = sim.run(deck, workdir / name, name)
            cpu += used
            match = re.search(rf"i\(vs_{tag}\)\s*=\s*([-+0-9.eE]+)", log)
            if not match:
                raise sim.SimError(f"{name}: charging current not printed")
            current = abs(float(match.group(1)))
            freq, psd = read_spectrum(workdir / name / f"noise_{tag}.txt")
            white = float(np.median(psd[(freq >= 1e8) & (freq <= 3e9)]))
            if current <= 0:
                raise sim.SimError(f"{name}: no charging current")
            per_edge.append(0.5 * white * span / current ** 2)
        detail[node] = math.sqrt(np.mean(per_edge))
        variance += float(np.mean(per_edge))
    f0 = 1 / period
    return (2 * np.pi * f0) ** 2 * 2 * variance / f0, detail, cpu


# -----------------------------------------------------------------------------
# Whole corner
# -----------------------------------------------------------------------------
def tuning_points(points, vlock, spacing=2e-3):
    """Tuning points of the chosen band, thinned so that no two lie closer
    than `spacing`: two runs microvolts apart give a slope of noise. The
    point nearest lock is kept first."""
    points = sorted(points, key=lambda p: abs(p[0] - vlock))
    kept = []
    for volts, freq in points:
        if all(abs(volts - other) >= spacing for other, _ in kept):
            kept.append((volts, freq))
    return sorted(kept)


def measure_corner(workdir, n=12, bench=None, noise=True, whole=True):
    """Measure every parameter of the model at the corner of this run. The
    loop bench passes its own ring bench, so that the band search and the
    netlist snapshot are shared and not run twice.

    With noise False the ring ISF, the .noise runs and the output path are
    skipped: the noise fields come back NaN, so any jitter read from them
    fails, and the realignment starts from the vtop of the band's ring run
    at the locked control voltage.

    With whole False (the loop bench's step comparison) the tuning law
    takes no point out at TUNING_FAR, and the transfer away from the zero
    only the points of STEP_WIDE, as far as a step reaches."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    if bench is None and not os.environ.get("SIGNOFF_NETLIST"):
        sim.snapshot(workdir)
    entry = sim.corner()
    vdd = sim.supply()
    cpu = {}
    cpu_before = 0.0 if bench is None else bench.cpu
    bench = loop_bench.Bench(workdir, n) if bench is None else bench

    # band, preset and gain as the loop bench finds them
    preset = bench.preset_voltage()
    band = bench.search(preset)
    vlock, flock, _ = bench.locked_vctrl(band, preset)
    if whole:
        beyond = bench.frequency(band, preset) < bench.target
        bench.frequency(band, bench.vdd - TUNING_FAR if beyond else TUNING_FAR)
    # The secant's last two points can sit microvolts apart on one side of
    # lock, and the curve bends there, so the gain is a central difference.
    above = bench.frequency(band, vlock + KV_STEP)
    below = bench.frequency(band, vlock - KV_STEP)
    kv = (above - below) / (2 * KV_STEP)
    cpu["ring"] = bench.cpu - cpu_before
    at_preset = round(preset, 5)
    law = sorted({b: f for (b, v), f in bench.cache.items() if abs(v - at_preset) < 1e-9}.items())
    tuning = tuning_points([(v, f) for (b, v), f in bench.cache.items() if b == band], vlock)
    if len(law) < 2 or len(tuning) < 2:
        raise sim.SimError("band search gave too few points for the band law")
    band_freqs = [f for _, f in law]
    if np.any(np.diff(band_freqs) >= 0):
        raise sim.SimError(f"band law does not slow with the code: {law}")
    tuning_v = [v for v, _ in tuning]
    tuning_f = [f for _, f in tuning]
    if np.any(np.diff(tuning_f) <= 0):
        raise sim.SimError(f"tuning does not rise with vctrl: {tuning}")

    # charge pump and filter
    icp_track, icp_locked, currents, cpu["pump"] = pump_currents(workdir, vlock)
    share, charge_runs, cpu["pump_charge"] = pump_charge(workdir, vlock, vdd, icp_locked)
    offset = charge_offset(charge_runs)
    filters, cpu["filter"] = filter_values(workdir, vlock)
    (r_track, c1, c2), (r_locked, c1_locked, c2_locked) = filters["track"], filters["locked"]

    # ring sensitivity and noise, pump and filter noise
    if noise:
        ring = ring_noise(workdir, band, vlock, vdd, 1 / flock)
        cpu["isf"] = ring["cpu"]
        (cp_white, cp_flicker), (freq, psd), cpu["pump_noise"] = pump_noise(workdir, vlock)
        duty = RESET_PULSE * model_params.FREF
        sources = dict(ring_white=ring["white"], ring_flicker=ring["flicker"],
                       cp_white=duty * cp_white, cp_flicker=duty ** 2 * cp_flicker,
                       filter_white=filter_series_noise(freq, psd, r_locked, c1_locked),
                       buffer_floor=ring["floor"])
        vtop, ring_detail = ring["vtop"], ring["detail"]
    else:
        key = (band, round(vlock, 5))
        if key not in bench.vtop:
            raise sim.SimError(f"no ring run of band {band} at {vlock:.5f} V for its vtop")
        sources = {name: math.nan for name in model_params.NOISE_FIELDS}
        vtop, ring_detail = bench.vtop[key], {}

    result = model_params.Params(
        n=n, vdd=vdd, temp=float(entry["temp"]), beta=math.nan, zero_work=math.nan,
        vctrl_min=COMPLIANCE, vctrl_max=vdd - COMPLIANCE,
        band=band, band_codes=tuple(b for b, _ in law), band_freqs=tuple(band_freqs),
        tuning_v=tuple(tuning_v), tuning_f=tuple(tuning_f), kv=kv, preset=preset,
        vlock=vlock, icp_track=icp_track, icp_locked=icp_locked, pump_charge=share,
        pump_offset=offset,
        r_track=r_track, r_locked=r_locked, c1=0.5 * (c1 + c1_locked),
        c2=0.5 * (c2 + c2_locked),
        **sources, source=f"model_bench {entry['name']}")
    result.notes.update({"currents": currents, "filters": filters, "flock": flock,
                         "pump_charge_runs": charge_runs,
                         "corner": entry["name"], "ring": ring_detail,
                         "vtop": vtop, "noise": noise, "cpu": cpu})

    # realignment, on the ring's own vtop
    try:
        away, away_deck = (REALIGN_WIDE, WIDE_DECK) if whole else (STEP_WIDE, STEP_DECK)
        beta, zero_work, rows, wide, law, how, (pfd, slope, runs) = realignment(
            workdir, n, band, vlock, vtop, vdd, cpu, away, away_deck)
    except sim.SimError as exc:
        raise Incomplete(str(exc), result) from exc
    result = replace(result, beta=beta, zero_work=zero_work, pfd_zero=pfd, pfd_slope=slope,
                     transfer_phase=tuple(float(r[0]) for r in law),
                     transfer_jump=tuple(float(r[1]) for r in law))
    result.notes["realign"] = rows + wide
    result.notes["realign_method"] = how
    result.notes["pfd_runs"] = runs
    return result.check()


class Incomplete(sim.SimError):
    """A measurement failed after the parameters before it were measured."""

    def __init__(self, message, partial):
        super().__init__(message)
        self.partial = partial


def measure(workdir, n=12, bench=None, noise=True, whole=True):
    """The corner's block measurements as a Params (interface of the loop
    bench, which asks for noise=False and whole=False: the step comparison
    needs no noise and no law beyond the step)."""
    return measure_corner(workdir, n, bench, noise, whole)


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------
def figures(params):
    """The five model figures of one corner."""
    bandwidth, margin = loop.crossover(params, loop.LOCKED)
    _, track_margin = loop.crossover(params, loop.TRACK)
    lock, _ = sequence.lock_time(params)
    jitter = noise.jitter(params)
    return {"jitter_ps": jitter * 1e12, "lock_time_us": lock * 1e6,
            "phase_margin_deg": margin, "track_phase_margin_deg": track_margin,
            "bandwidth_mhz": bandwidth / 1e6}


def large_signal(params):
    """Hold ranges of the whole-cycle law against the worst errors that TRACK
    hands over, with the phase where the law slips a cycle and the largest
    reference steps that it holds from the settled phase."""
    advance, retard = loop.hold_range(params)
    found = sequence.handover(params)
    lag_slip, lead_slip = loop.slip_phases(params)
    # reference steps that the law holds from the settled phase: a late step
    # moves the ring toward the lag side's slip point, an early one toward
    # the lead side's
    settled = settled_phase(params) - params.zero_work
    # handover phases against the zero-work phase, margins against the law's
    lag = found.phase_lag - params.zero_work
    lead = found.phase_lead - params.zero_work
    return {"hold_advance_mhz": advance / 1e6, "hold_retard_mhz": retard / 1e6,
            "slip_lag_deg": lag_slip * 360, "slip_lead_deg": lead_slip * 360,
            "step_hold_late_deg": (settled - lag_slip) * 360,
            "step_hold_early_deg": (lead_slip - settled) * 360,
            "handover_lead_deg": found.phase_lead * 360,
            "handover_lag_deg": found.phase_lag * 360,
            "handover_slow_mhz": found.slow / 1e6, "handover_fast_mhz": found.fast / 1e6,
            "handover_slow_margin_mhz": (advance - found.slow) / 1e6,
            "handover_fast_margin_mhz": (retard - found.fast) / 1e6,
            "handover_lag_margin_deg": (lag - lag_slip) * 360,
            "handover_lead_margin_deg": (lead_slip - lead) * 360}


def step_error_pct(params, errors_cycles, vctrl_offset_v, pump_start=0, settled=False,
                   scale=1.0):
    """Largest difference between model and transistor phase over the first
    edges of the loop run, in percent of the starting error.

    errors_cycles holds the transistor run's phase before each pulse,
    relative to its settled phase. The model starts from the same error and
    control-voltage offset, with the pump enabled from the same edge, and is
    read the same way. The offset is taken from the locked control voltage
    of the free ring, or with settled True from the control voltage at which
    the loop settles (a step from lock, whose offset the run reads against
    its own last edges)."""
    errors = np.asarray(errors_cycles, dtype=float)
    if errors.ndim != 1 or len(errors) < 2 or not np.all(np.isfinite(errors)):
        raise ValueError("errors_cycles must be a finite 1-D array of two or more edges")
    if not math.isfinite(vctrl_offset_v):
        raise ValueError("vctrl offset is not finite")
    if errors[0] == 0:
        raise ValueError("a zero starting error cannot scale the comparison")
    if not 0 <= pump_start < len(errors):
        raise ValueError("the pump must start within the compared edges")
    modelled = step_response(params, errors[0], vctrl_offset_v, len(errors), pump_start,
                             settled, scale)
    return float(np.max(np.abs(modelled - errors)) / abs(errors[0]) * 100)


def step_response(params, start_error, vctrl_offset, edges, pump_start=0, settled=False,
                  scale=1.0):
    """Model phase before each pulse, relative to its settled value, from a
    starting error and control-voltage offset in LOCKED. scale is the chip
    ring's speed against the free-ring law, as the loop bench's pilot reads
    it."""
    phase, vctrl = settled_state(params, scale)
    base = vctrl if settled else params.vlock
    state = loop.LoopState.start(params, phase=0.0, vctrl=base + vctrl_offset)
    state.scale = scale
    # the first edge's phase before its pulse is the starting error
    state.phase = np.asarray(start_error + phase - loop.period_phase(params, state, loop.LOCKED))
    result = loop.run(params, state, loop.LOCKED, edges, pump_start)
    return np.asarray(result.phase, dtype=float) - phase


def settled_phase(params):
    """Phase before the pulse in lock: the PFD reads that phase, so the
    pump's mean current is zero with it at pfd_zero."""
    return settled_state(params)[0]


def settled_state(params, scale=1.0):
    """Phase before the pulse and control voltage in lock. The phase is
    where the PFD's excess width cancels the pump's offset charge, pfd_zero
    with no offset, and the ring then runs off N x fref by the jump that it
    takes there every period, on the tuning law as the model extends it past
    its points, times scale."""
    excess = -params.pump_offset / (params.pump_charge * params.icp_locked)
    phase = float(params.pfd_zero) - excess * params.fout / params.pfd_slope
    target = (params.fout - float(loop.realign_jump(params, phase)) * params.fref) / scale
    volts = np.asarray(params.tuning_v, dtype=float)
    span = (volts[0] - 0.1, volts[-1] + 0.1)
    if not (loop.ring_frequency(params, params.band, span[0]) < target
            < loop.ring_frequency(params, params.band, span[1])):
        raise ValueError("no settled control voltage within the tuning law")
    return phase, loop.bisect(
        lambda x: loop.ring_frequency(params, params.band, x) > target, *span)


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------
def print_params(params):
    names = ["beta", "zero_work", "pfd_zero", "pfd_slope", "pump_charge", "pump_offset", "band", "kv", "preset", "vlock", "icp_track",
             "icp_locked", "r_track", "r_locked", "c1", "c2", "ring_white",
             "ring_flicker", "cp_white", "cp_flicker", "filter_white", "buffer_floor"]
    units = {"zero_work": ("zero_work_deg", 360.0), "pfd_zero": ("pfd_zero_deg", 360.0),
             "kv": ("kv_ghz_per_v", 1e-9),
             "icp_track": ("icp_track_ua", 1e6), "icp_locked": ("icp_locked_ua", 1e6),
             "r_track": ("r_track_kohm", 1e-3), "r_locked": ("r_locked_kohm", 1e-3),
             "c1": ("c1_pf", 1e12), "c2": ("c2_pf", 1e12),
             "pump_offset": ("pump_offset_ac", 1e18)}
    for name in names:
        label, scale = units.get(name, (name, 1.0))
        print(f"{label} = {getattr(params, name) * scale:.6g}")


def print_details(params, shares=True):
    notes = params.notes
    if "realign_method" in notes:
        print(f"# realignment: {notes['realign_method']}")
    for phase, jump, offset, width in notes.get("realign", []):
        print(f"# realign phase {phase * 360:+7.2f} deg  jump {jump * 360:+7.2f} deg"
              f"  width {width * 1e12:6.2f} ps")
    for run in notes.get("pfd_runs", []):
        print(f"# pfd zero run: ring {run['phase'] * 360:+.2f} deg before the pulse, up"
              f" {run['excess'] * 1e12:+.2f} ps wider than down")
    for phase, jump in zip(params.transfer_phase, params.transfer_jump):
        print(f"# transfer {(phase - params.zero_work) * 360:+7.1f} deg from the zero"
              f"  jump {jump * 360:+7.2f} deg")
    for mode, (resistor, c1, c2) in notes.get("filters", {}).items():
        print(f"# filter {mode:6s} R {resistor / 1e3:8.3f} kohm  C1 {c1 * 1e12:.4f} pF"
              f"  C2 {c2 * 1e12:.4f} pF")
    for name, value in notes.get("currents", {}).items():
        print(f"# pump {name} {value * 1e6:+.3f} uA")
    for node, sigma in notes.get("ring", {}).get("path_jitter", {}).items():
        print(f"# output path {node} {sigma * 1e15:.1f} fs per edge")
    if shares:
        for name, value in noise.jitter_by_source(params).items():
            print(f"# jitter from {name} {value * 1e12:.3f} ps (estimate)")
    for name, value in notes.get("cpu", {}).items():
        print(f"# cpu {name} {value:.1f} s")


def save(params, path):
    """The measured parameters of the run, for plots and later reading."""
    data = asdict(params)
    data["notes"] = json.loads(json.dumps(params.notes, default=float))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(json.dumps(data, indent=1, default=float))


def load(path, check=True):
    data = json.loads(Path(path).read_text())
    data = {k: tuple(v) if isinstance(v, list) else v for k, v in data.items()}
    params = model_params.Params(**data)
    return params.check() if check else params


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--n", type=int, default=int(os.environ.get("JACAMAR_N", "12")),
                        choices=[8, 10, 12])
    parser.add_argument("--workdir", default="build/model_part/run")
    parser.add_argument("--plot", default=None, help="write the phase-noise plot here")
    args = parser.parse_args(argv)
    workdir = Path(os.environ.get("SIGNOFF_DIR") or args.workdir)
    start = time.time()
    try:
        params = measure(workdir, args.n)
    except Incomplete as exc:
        # what was measured still goes into the log; the run fails
        partial = exc.partial
        save(partial, workdir / "params_partial.json")
        print(f"# incomplete: {exc}")
        print(f"# track_phase_margin_deg {loop.crossover(partial, loop.TRACK)[1]:.4g}")
        print_params(partial)
        print_details(partial, shares=False)
        print(f"cpu_s = {sum(partial.notes['cpu'].values()) + time.process_time():.1f}")
        print(f"model_bench: {exc}", file=sys.stderr)
        return 1
    except (sim.SimError, ValueError, RuntimeError) as exc:
        print(f"model_bench: {exc}", file=sys.stderr)
        return 1
    save(params, workdir / "params.json")
    print("# model figures; jitter is an estimate from simulated ISF and device noise")
    try:
        values = figures(params)
    except (ValueError, RuntimeError) as exc:
        # the figures that do not need the failed one are still printed
        print(f"# not computed: {exc}")
        print(f"jitter_ps = {noise.jitter(params) * 1e12:.4g}")
        for mode, names in ((loop.LOCKED, ("bandwidth_mhz", "phase_margin_deg")),
                            (loop.TRACK, (None, "track_phase_margin_deg"))):
            try:
                found = loop.crossover(params, mode)
            except ValueError as error:
                print(f"# {mode}: {error}")
                continue
            if names[0]:
                print(f"{names[0]} = {found[0] / 1e6:.4g}")
            print(f"{names[1]} = {found[1]:.4g}")
        print_params(params)
        print_details(params)
        print(f"cpu_s = {sum(params.notes['cpu'].values()) + time.process_time():.1f}")
        print(f"model_bench: {exc}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4g}")
    print("# hold ranges from the whole-cycle law; handover worst over the target's"
          " band position and the divider's phase")
    for name, value in large_signal(params).items():
        print(f"{name} = {value:.4g}")
    print_params(params)
    print_details(params)
    if args.plot:
        noise.plot(params, args.plot)
    print(f"cpu_s = {sum(params.notes['cpu'].values()) + time.process_time():.1f}")
    print(f"# wall {time.time() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
