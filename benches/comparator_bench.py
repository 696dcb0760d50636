#!/usr/bin/env python3
# =============================================================================
# comparator_bench.py      comparator offset, resolution and decision time
# =============================================================================
"""Comparator bench: input ramps up and down at three common modes, both swaps.

inp carries the monitor's 0.3 pF average capacitor and inn is fed like the
string DAC at mid code (60 kohm into 5 fF), so kickback is seen as it will be.
`--stiff` feeds inn through 1 kohm instead, which shows the latch alone.
The deck is benches/comparator_ramps.sp.
Run as `CORNER=tt python3 benches/comparator_bench.py [--stiff] [--temp T]`.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sim  # noqa: E402

WORK = sim.ROOT / "build" / "comparator"
DECK = Path(__file__).resolve().parent / "comparator_ramps.sp"
CELLS = ["comparator"]
CLOCK = 1.25e-9
EDGE = 20e-12
SPAN = 3e-3             # ramp from -SPAN to +SPAN and back
STEPS = 20              # comparisons per ramp direction, as written in the deck
COMMON = (0.32, 0.50, 0.68)
SWAPS = (0, 1)


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------
def differences():
    up = np.linspace(-SPAN, SPAN, STEPS)
    return np.concatenate([up, up[::-1]])


def params(stiff):
    stop = (len(differences()) + 0.75) * CLOCK
    values = {"clock": CLOCK, "edge": EDGE, "span": SPAN, "stop": stop, "stiff": int(stiff)}
    values.update({f"cm{a}": vcm for a, vcm in enumerate(COMMON)})
    return values


def deck(temp, stiff):
    values = params(stiff)
    return sim.render(DECK, values, sim.netlist(CELLS), temp=temp), values["stop"]


# -----------------------------------------------------------------------------
# Measurements
# -----------------------------------------------------------------------------
def first_crossing(time, wave, level, after):
    index = np.nonzero((time > after) & (wave < level))[0]
    if len(index) == 0:
        return None
    i = index[0]
    frac = (level - wave[i - 1]) / (wave[i] - wave[i - 1])
    return time[i - 1] + frac * (time[i] - time[i - 1])


def sample(time, wave, at):
    return float(np.interp(at, time, wave))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--stiff", action="store_true")
    parser.add_argument("--temp", type=float, default=None)
    parser.add_argument("--workdir", default=None)
    args = parser.parse_args()
    work = Path(os.environ.get("SIGNOFF_DIR") or args.workdir or WORK)
    temp = args.temp
    vdd = sim.supply()
    tag = f"{sim.corner()['name']}" + ("" if temp is None else f"_{temp:g}")
    text, stop = deck(temp, args.stiff)
    _, cpu = sim.run(text, work, f"ramps_{tag}")
    table = sim.read_table(work / "ramps.txt", stop=stop)
    print(f"# inn source {'1 kohm' if args.stiff else '60 kohm'}")
    print(f"# corner {tag}, vdd {vdd} V")
    analyse(table, vdd)
    print(f"cpu_s = {cpu:.1f}")
    return 0


def analyse(table, vdd):
    time = table["time"]
    count = len(differences())
    print(f"# ramp step {2 * SPAN / (STEPS - 1) * 1e3:.3f} mV")
    print(f"# {'cm/vdd':>7} {'swap':>4} {'trip up':>9} {'trip down':>9} {'offset':>8} "
          f"{'hyst':>7} {'bad':>4} {'t_dec max':>10} {'t_out max':>10}")
    offsets = {}
    slowest = 0.0
    wrong = 0
    for a, vcm in enumerate(COMMON):
        for swap in SWAPS:
            name = f"{a}{swap}"
            delta, decision, settle, answer = [], [], [], []
            for n in range(count):
                rise = (n + 1) * CLOCK + EDGE / 2
                delta.append(sample(time, table[f"v(p{name})"], rise - 5e-12)
                             - sample(time, table[f"v(n{name})"], rise - 5e-12))
                answer.append(sample(time, table[f"v(out{name})"], rise + CLOCK * 0.45) > vdd / 2)
                fall = [first_crossing(time, table[f"v(xcmp{name}.{node})"], vdd / 2, rise)
                        for node in ("outp", "outn")]
                fall = [f for f in fall if f is not None and f < rise + CLOCK / 2]
                if not fall:
                    raise sim.SimError(f"{name}: no decision in cycle {n}")
                decision.append(min(fall) - rise)
                if n and answer[-1] != answer[-2]:
                    wave = table[f"v(out{name})"]
                    mask = (time > rise) & (time < rise + CLOCK / 2)
                    level = wave[mask] - vdd / 2
                    flip = np.nonzero(np.sign(level[1:]) != np.sign(level[:-1]))[0]
                    if len(flip):
                        settle.append(time[mask][flip[0]] - rise)
            delta = np.array(delta)
            answer = np.array(answer)
            decision = np.array(decision)
            # both ramps must give one clean step from low to high and back
            up, down = answer[:STEPS], answer[STEPS:]
            bad = int(np.sum(np.diff(up.astype(int)) < 0) + np.sum(np.diff(down.astype(int)) > 0))
            if up.all() or not up.any() or down.all() or not down.any():
                raise sim.SimError(f"{name}: trip point outside the ramp")
            i = int(np.argmax(up))
            trip_up = (delta[:STEPS][i - 1] + delta[:STEPS][i]) / 2
            j = int(np.argmin(down))
            trip_down = (delta[STEPS:][j - 1] + delta[STEPS:][j]) / 2
            offset = (trip_up + trip_down) / 2
            offsets[(vcm, swap)] = offset
            near = np.abs(delta - offset) < 0.5e-3
            far = np.abs(delta - offset) > 2e-3
            slowest = max(slowest, float(decision.max()))
            wrong += bad
            print(f"# {vcm:7.2f} {swap:4d} {trip_up * 1e3:8.3f}m {trip_down * 1e3:8.3f}m "
                  f"{offset * 1e3:7.3f}m {(trip_up - trip_down) * 1e3:6.3f}m {bad:4d} "
                  f"{decision.max() * 1e12:8.1f}ps "
                  f"{(max(settle) * 1e12 if settle else float('nan')):8.1f}ps")
            print(f"# {'':12} decision time within 0.5 mV of the trip "
                  f"{decision[near].max() * 1e12:.1f} ps, beyond 2 mV {decision[far].max() * 1e12:.1f} ps")
    for vcm in COMMON:
        mean = (offsets[(vcm, 0)] + offsets[(vcm, 1)]) / 2
        print(f"offset_cm{round(vcm * 100):02d}_mv = {mean * 1e3:.3f}")
        print(f"offset_cm{round(vcm * 100):02d}_deg = {mean / vdd * 180:.3f}")
    print(f"decision_max_ps = {slowest * 1e12:.1f}")
    print(f"wrong_decisions = {wrong}")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (sim.SimError, ValueError) as exc:
        print(f"comparator_bench: {exc}", file=sys.stderr)
        sys.exit(1)
