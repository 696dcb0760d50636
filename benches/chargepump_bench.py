#!/usr/bin/env python3
# =============================================================================
# chargepump_bench.py      charge pump currents, mismatch and reset charge
# =============================================================================
"""Charge pump figures at one corner, on the bias block and PFD-like drivers.

Run as `CORNER=ss python3 benches/chargepump_bench.py`. `--filter` adds the
loop filter's switch, preset and leakage tables, which print no figures.
The decks are benches/chargepump_*.sp and benches/filter_*.sp.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sim  # noqa: E402

PUMP_CELLS   = ["bias", "chargepump"]
START_CELLS  = ["bias", "chargepump", "filter"]
FILTER_CELLS = ["filter"]

# -----------------------------------------------------------------------------
# Settings
# -----------------------------------------------------------------------------
SETTINGS     = {"locked": (1, 4.8e-6), "track": (0, 1.6e-6)}    # cp_hi, nominal A
EDGE_MARGIN  = 0.2         # V, output range is this far from either rail
SWEEP_STEP   = 0.005       # V
RESET_POINTS = 5           # output voltages of the reset-charge runs
PULSE_AT     = 0.4e-9      # s, driver input edge
PULSE_WIDTH  = 30e-12      # s, about the PFD's reset pulse at zero skew
PULSE_EDGE   = 15e-12      # s
WINDOW       = 0.3e-9      # s, charge and baseline windows
RESET_STOP   = 0.7e-9      # s
# Against 0.2 ps, 0.5 ps moved the net charge of the six ss runs at levels
# 0, 2 and 4 by at most 0.06 aC (0.03 ps of the figure) and took 4.2 CPU-s
# a run instead of 10.6 (reset decks of the clean-clone CI run of 589b1b6).
RESET_STEP   = 0.5e-12     # s

# filter design values, before rscale and cscale
R_TRACK      = 160e3       # ohm
R_LOCK       = 16e3        # ohm, branch added in parallel when locked
C1           = 0.45e-12    # F
C2           = 0.025e-12   # F

# start-up: supply ramped from zero with the pump enabled and the filter on out
STARTUP_RAMP = 0.2e-9      # s, supply ramp, as in the whole-chip decks
STARTUP_STOP = 30e-9       # s
STARTUP_STEP = 5e-12       # s
STARTUP_TOL  = 0.005       # V, rep and dum within this of out

# LOCKED series resistance, from a current step into vctrl
STEP_CURRENT = 2e-6        # A
STEP_AT      = 1e-9        # s
STEP_STOP    = 9e-9        # s
STEP_SAMPLE  = 2e-12       # s

LEAK_STOP    = 100e-9      # s


class MeasureError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Measurements
# -----------------------------------------------------------------------------
def _series(x, y):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or len(x) < 2:
        raise MeasureError("expected two equal one-dimensional arrays")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("NaN or infinite value")
    if np.any(np.diff(x) <= 0):
        raise MeasureError("abscissa does not strictly increase")
    return x, y


def worst_signed(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(list(values), dtype=float)
    if values.size == 0:
        raise MeasureError("no values")
    if not np.all(np.isfinite(values)):
        raise MeasureError("NaN or infinite value")
    return float(values[np.argmax(np.abs(values))])


def mismatch_pct(vout, i_up, i_dn, low, high):
    """Worst signed (up - dn) / mean of up and dn, in %, for low <= vout <= high."""
    vout, i_up = _series(vout, i_up)
    _, i_dn = _series(vout, i_dn)
    inside = (vout >= low - 1e-9) & (vout <= high + 1e-9)
    if inside.sum() < 2:
        raise MeasureError(f"fewer than two points from {low} to {high} V")
    up, dn = np.abs(i_up[inside]), np.abs(i_dn[inside])
    mean = 0.5 * (up + dn)
    if np.any(mean <= 0):
        raise MeasureError("no pump current")
    return worst_signed((up - dn) / mean * 100)


def current_at(vout, i_up, i_dn, at):
    """Mean of the up and down magnitudes at vout = at, interpolated."""
    vout, i_up = _series(vout, i_up)
    _, i_dn = _series(vout, i_dn)
    if not vout[0] <= at <= vout[-1]:
        raise MeasureError(f"{at} V outside the sweep")
    return 0.5 * (np.interp(at, vout, np.abs(i_up)) + np.interp(at, vout, np.abs(i_dn)))


def _integral(time, current, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s outside the waveform")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, current)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)))


def net_charge(time, current, pulse_at, window):
    """Charge into the output over [pulse_at - window/6, + 5/6 window], less
    the same length of baseline before it. current is positive into out."""
    time, current = _series(time, current)
    start = pulse_at - window / 6
    pulse = _integral(time, current, start, start + window)
    base = _integral(time, current, start - window, start)
    return pulse - base


def step_filter(time, vctrl, zero, current, start):
    """R, C1 and C2 of a two-capacitor filter from its response to a current
    step into vctrl at start. The difference u = vctrl - zero rises as
    u_end (1 - exp(-t / tau)) with u_end = I R C1 / (C1 + C2) and
    tau = R C1 C2 / (C1 + C2), while zero ramps at I / (C1 + C2)."""
    time, vctrl = _series(time, vctrl)
    _, zero = _series(time, zero)
    if not current > 0:
        raise MeasureError("step current must be positive")
    after = time >= start
    if after.sum() < 20 or time[-1] - start <= 0:
        raise MeasureError("no samples after the step")
    span = time[-1] - start
    u = (vctrl - zero) - np.interp(start, time, vctrl - zero)

    late = after & (time >= start + 0.6 * span)
    u_end = float(np.median(u[late]))
    if not u_end > 0:
        raise MeasureError("vctrl does not rise above the filter's zero node")
    slope = np.polyfit(time[late], zero[late], 1)[0]
    if not slope > 0:
        raise MeasureError("the zero node does not ramp")

    rising = after & (u > 0.1 * u_end) & (u < 0.8 * u_end)
    if rising.sum() < 5:
        raise MeasureError("too few samples on the rise")
    tau = -1.0 / np.polyfit(time[rising], np.log(1 - u[rising] / u_end), 1)[0]
    if not 0 < tau < span / 8:
        raise MeasureError(f"rise time {tau:.3g} s does not settle in the run")

    total = current / slope
    c2 = tau * current / u_end
    c1 = total - c2
    if not c1 > 0:
        raise MeasureError("C2 fit exceeds the total capacitance")
    return u_end * total / (current * c1), c1, c2


def settle_time(time, out, followers, tol):
    """First time after which every follower stays within tol of out to the
    end of the run. A follower that is still outside at the end fails."""
    time, out = _series(time, out)
    if not followers:
        raise MeasureError("no follower nodes")
    if not tol > 0:
        raise MeasureError("tolerance must be positive")
    settle = time[0]
    for wave in followers:
        _, wave = _series(time, wave)
        outside = np.abs(wave - out) > tol
        if outside[-1]:
            raise MeasureError("a follower is still outside the tolerance at the end")
        if outside.any():
            last = int(np.nonzero(outside)[0][-1])
            settle = max(settle, time[last + 1])
    return float(settle)


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------
def run_deck(workdir, deck, name, params, cells, output=None):
    """Render one deck and run it as name. The deck's wrdata table output is
    kept as name.txt. Returns the log, the CPU seconds and that path."""
    workdir = Path(workdir)
    kept = workdir / f"{name}.txt"
    written = workdir / output if output else None

    # stale tables from an earlier run must never be read as this run's
    for path in (kept, written):
        if path is not None and path.exists():
            path.unlink()
    log, cpu = sim.run(sim.render(deck, params, sim.netlist(cells)), workdir, name)
    if written is None:
        return log, cpu, None
    if not written.exists():
        raise sim.SimError(f"{name}: no {output} written")
    written.replace(kept)
    return log, cpu, kept


def pump_sweep(workdir, direction, hi):
    """Output current against out with one switch held on. i(vout) is
    positive when the pump sources into out."""
    vdd = sim.supply()
    params = {"up_on": int(direction == "up"), "dn_on": int(direction == "dn"),
              "hi_on": hi, "sweep_stop": f"{vdd - 0.1:.4f}", "sweep_step": SWEEP_STEP}
    name = f"cp_dc_{direction}_{hi}"
    _, cpu, path = run_deck(workdir, "chargepump_dc.sp", name, params, PUMP_CELLS, "cp_dc.txt")
    table = sim.read_table(path)
    names = list(table)
    if len(names) != 2:
        raise sim.SimError(f"{name}: expected two columns, found {names}")
    return table[names[0]], table[names[1]], cpu


def reset_runs(workdir, hi, levels):
    """One run per output level, a reset pulse on both switches."""
    charges, cpu = [], 0.0
    for k, level in enumerate(levels):
        params = {"up_pulse": 1, "dn_pulse": 1, "hi_on": hi, "vout": f"{level:.4f}",
                  "t_pulse": PULSE_AT, "width": PULSE_WIDTH, "edge": PULSE_EDGE,
                  "tstep": RESET_STEP, "tstop": RESET_STOP}
        _, run_cpu, path = run_deck(workdir, "chargepump_reset.sp", f"cp_reset_{hi}_{k}",
                                    params, PUMP_CELLS, "cp_reset.txt")
        charges.append(reset_charge_file(path))
        cpu += run_cpu
    return charges, cpu


def reset_charge_file(path):
    """Net charge of one wrdata table of time and i(vout)."""
    table = sim.read_table(path, stop=RESET_STOP)
    names = list(table)
    if len(names) != 2:
        raise sim.SimError(f"{path}: expected two columns, found {names}")
    return net_charge(table[names[0]], table[names[1]], PULSE_AT, WINDOW)


def startup(workdir, vstart):
    """Time after the supply starts to ramp until the replica node and the
    dummy node follow out within STARTUP_TOL, the pump enabled and LOCKED
    from the start, the filter on out and no pulses."""
    params = {"hi_on": 1, "vstart": vstart, "ramp": STARTUP_RAMP,
              "tstep": STARTUP_STEP, "tstop": STARTUP_STOP}
    _, cpu, path = run_deck(workdir, "chargepump_startup.sp", "cp_startup", params,
                            START_CELLS, "cp_startup.txt")
    return startup_file(path), cpu


def startup_file(path):
    """Settling time of one wrdata table of time, v(out), v(rep), v(dum)."""
    table = sim.read_table(path, stop=STARTUP_STOP)
    names = list(table)
    if len(names) != 4:
        raise sim.SimError(f"{path}: expected four columns, found {names}")
    time, out, rep, dum = (table[n] for n in names)
    return settle_time(time, out, [rep, dum], STARTUP_TOL)


# -----------------------------------------------------------------------------
# Filter tables
# -----------------------------------------------------------------------------
def lock_switch(workdir, vbias):
    """Series resistance with locked high, from the impedance at 100 MHz."""
    freq = 100e6
    params = {"preset_on": 0, "locked_on": 1, "vbias": vbias, "freq": freq}
    name = f"flt_lock_{int(vbias * 1000)}"
    _, _, path = run_deck(workdir, "filter_ac.sp", name, params, FILTER_CELLS, "filter_ac.txt")
    table = sim.read_table(path)
    names = list(table)
    z = table[names[1]][0] + 1j * table[names[2]][0]
    entry = sim.corner()
    cscale = entry["params"]["cscale"]
    rscale = entry["params"]["rscale"]
    omega = 2 * np.pi * freq
    series = (1 / (1 / z - 1j * omega * C2 * cscale)
              - 1 / (1j * omega * C1 * cscale))
    branch = 1 / (1 / series.real - 1 / (R_TRACK * rscale))
    return series.real, branch - R_LOCK * rscale


def lock_resistance(workdir, vbias):
    """LOCKED series resistance (ohm) of the filter at vctrl = vbias."""
    params = {"preset_on": 0, "locked_on": 1, "vbias": vbias,
              "istep": STEP_CURRENT, "t_step": STEP_AT,
              "tstep": STEP_SAMPLE, "tstop": STEP_STOP}
    _, cpu, path = run_deck(workdir, "filter_step.sp", "flt_step", params, FILTER_CELLS,
                            "filter_step.txt")
    resistance, _, _ = step_filter_file(path)
    return resistance, cpu


def step_filter_file(path):
    """R, C1 and C2 from one wrdata table of time, v(vctrl) and v(xflt.zero)."""
    table = sim.read_table(path, stop=STEP_STOP)
    names = list(table)
    if len(names) != 3:
        raise sim.SimError(f"{path}: expected three columns, found {names}")
    return step_filter(table[names[0]], table[names[1]], table[names[2]],
                       STEP_CURRENT, STEP_AT)


def preset_hold(workdir, iload):
    params = {"preset_dc": 1, "preset_on": 1, "locked_on": 0, "iload": iload}
    name = f"flt_hold_{int(iload * 1e6)}"
    log, _, _ = run_deck(workdir, "filter_hold.sp", name, params, FILTER_CELLS)
    values = {}
    for line in log.splitlines():
        for key in ("v(vctrl)", "v(xflt.tap)"):
            if line.strip().startswith(key + " ="):
                values[key] = float(line.split("=")[1])
    if len(values) != 2:
        raise sim.SimError(f"{name}: operating point not printed")
    return values["v(vctrl)"], values["v(xflt.tap)"]


def leakage_drift(workdir, start):
    """vctrl drift over LEAK_STOP with the pump disabled and the filter idle."""
    params = {"en_on": 0, "hi_on": 1, "vstart": start, "tstop": LEAK_STOP}
    name = f"leak_{int(start * 1000)}"
    _, _, path = run_deck(workdir, "chargepump_leak.sp", name, params, START_CELLS,
                          "cp_leak.txt")
    table = sim.read_table(path, stop=LEAK_STOP)
    out = table[list(table)[1]]
    return out[-1] - out[0]


def filter_tables(workdir, vdd):
    print("\nlock switch, filter series resistance with locked high")
    for v in (0.2, 0.3, 0.4, 0.5):
        total, switch = lock_switch(workdir, v)
        print(f"vctrl {v:.2f} V  series {total / 1e3:7.2f} kohm  switch {switch:8.1f} ohm")
    print("\npreset hold")
    for iload in (0.0, 7e-6, -7e-6):
        v, tap = preset_hold(workdir, iload)
        print(f"load {iload * 1e6:6.1f} uA  vctrl {v:.4f} V  error {(v - tap) * 1e3:7.2f} mV")
    print("\nleakage, pump disabled, 100 ns")
    for start in (EDGE_MARGIN, 0.35, vdd - EDGE_MARGIN):
        print(f"vctrl {start:.3f} V  drift {leakage_drift(workdir, start) * 1e3:8.3f} mV")


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--filter", action="store_true", help="add the filter tables")
    parser.add_argument("--workdir", help="run folder, unless signoff names one")
    args = parser.parse_args()

    entry = sim.corner()
    vdd = sim.supply()
    workdir = Path(os.environ.get("SIGNOFF_DIR") or args.workdir
                   or sim.ROOT / "build" / "chargepump" / f"{entry['name']}_{int(entry['temp'])}")
    workdir.mkdir(parents=True, exist_ok=True)
    if not os.environ.get("SIGNOFF_NETLIST"):
        sim.snapshot(workdir)
    low, high = EDGE_MARGIN, vdd - EDGE_MARGIN
    levels = list(np.linspace(low, high, RESET_POINTS))
    start = os.times()
    cpu = 0.0
    figures = {}

    try:
        for setting, (hi, nominal) in SETTINGS.items():
            vout, i_up, up_cpu = pump_sweep(workdir, "up", hi)
            vout_dn, i_dn, dn_cpu = pump_sweep(workdir, "dn", hi)
            if len(vout) != len(vout_dn) or np.any(vout != vout_dn):
                raise sim.SimError("up and down sweeps differ in their points")
            charges, reset_cpu = reset_runs(workdir, hi, levels)
            cpu += up_cpu + dn_cpu + reset_cpu

            offsets = [q / nominal * 1e12 for q in charges]
            figures[f"mismatch_{setting}_pct"] = mismatch_pct(vout, i_up, i_dn, low, high)
            figures[f"icp_{setting}_ua"] = current_at(vout, i_up, i_dn, vdd / 2) * 1e6
            figures[f"reset_charge_{setting}_ps"] = worst_signed(offsets)

            print(f"\n{setting}, cp_hi {hi}, {entry['name']} {entry['temp']} C")
            print(f"{'out V':>7} {'up uA':>8} {'dn uA':>8} {'mismatch %':>11}")
            for target in levels:
                k = int(np.argmin(np.abs(vout - target)))
                mean = 0.5 * (abs(i_up[k]) + abs(i_dn[k]))
                print(f"{vout[k]:7.3f} {abs(i_up[k]) * 1e6:8.3f} {abs(i_dn[k]) * 1e6:8.3f} "
                      f"{(abs(i_up[k]) - abs(i_dn[k])) / mean * 100:11.2f}")
            print(f"{'out V':>7} {'charge aC':>10} {'ps of nominal':>14}")
            for level, charge, offset in zip(levels, charges, offsets):
                print(f"{level:7.3f} {charge * 1e18:10.2f} {offset:14.3f}")
        r_locked, step_cpu = lock_resistance(workdir, vdd / 2)
        cpu += step_cpu
        settle, startup_cpu = startup(workdir, vdd / 2)
        cpu += startup_cpu
        figures["startup_ns"] = settle * 1e9
        print(f"pump start-up, rep and dum within {STARTUP_TOL * 1e3:.0f} mV of out: "
              f"{settle * 1e9:.2f} ns after the supply ramp starts")
        figures["icp_r_locked_mv"] = figures["icp_locked_ua"] * 1e-6 * r_locked * 1e3
        print(f"\nLOCKED filter resistance at vctrl {vdd / 2:.3f} V: {r_locked / 1e3:.3f} kohm")
        if args.filter:
            filter_tables(workdir, vdd)
    except (sim.SimError, MeasureError) as exc:
        print(f"chargepump bench failed: {exc}", file=sys.stderr)
        return 1

    figures["reset_charge_ps"] = worst_signed(
        [figures["reset_charge_locked_ps"], figures["reset_charge_track_ps"]])
    figures["mismatch_pct"] = worst_signed(
        [figures["mismatch_locked_pct"], figures["mismatch_track_pct"]])
    end = os.times()
    cpu += end.user - start.user + end.system - start.system
    figures["cpu_s"] = cpu

    print()
    for key in ("reset_charge_ps", "reset_charge_locked_ps", "reset_charge_track_ps",
                "mismatch_pct", "mismatch_locked_pct", "mismatch_track_pct",
                "icp_locked_ua", "icp_track_ua", "icp_r_locked_mv", "startup_ns", "cpu_s"):
        print(f"{key} = {figures[key]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
