#!/usr/bin/env python3
# =============================================================================
# dac_bench.py             resistor-string DAC transfer and settling
# =============================================================================
"""DAC bench: all 64 codes on DC, INL and DNL, and settling after code steps.

The decks are benches/dac_static.sp and benches/dac_settle.sp.

Run as `CORNER=tt python3 benches/dac_bench.py [--temp T] [--workdir DIR]`.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sim  # noqa: E402

WORK = sim.ROOT / "build" / "dac"
HERE = Path(__file__).resolve().parent
STATIC = HERE / "dac_static.sp"
SETTLE = HERE / "dac_settle.sp"
CELLS = ["dac"]
BITS = 6
CODES = 1 << BITS
SLOT = 10e-9            # time per code in the settling run
STEPS = ((0, 63), (63, 0), (31, 32), (32, 31), (15, 16), (47, 48))


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------
def static_deck(temp):
    return sim.render(STATIC, {}, sim.netlist(CELLS), temp=temp)


def settling_params():
    values = {"slot": SLOT, "stop": len(STEPS) * 2 * SLOT}
    for n, (first, second) in enumerate(STEPS):
        values.update({f"from{n}": first, f"to{n}": second})
    return values


def settling_deck(temp):
    values = settling_params()
    return sim.render(SETTLE, values, sim.netlist(CELLS), temp=temp), values["stop"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--temp", type=float, default=None)
    parser.add_argument("--workdir", default=None)
    args = parser.parse_args()
    work = Path(os.environ.get("SIGNOFF_DIR") or args.workdir or WORK)
    temp = args.temp
    vdd = sim.supply()
    tag = f"{sim.corner()['name']}" + ("" if temp is None else f"_{temp:g}")
    log, cpu_static = sim.run(static_deck(temp), work, f"static_{tag}")
    names = [f"level{c}" for c in range(CODES)]
    values = sim.read_meas(log, names + ["string"])
    level = np.array([values[n] for n in names])

    ideal_step = 0.36 * vdd / 64
    fit = np.polyfit(np.arange(CODES), level, 1)
    steps = np.diff(level)
    dnl = steps / fit[0] - 1
    inl = (level - np.polyval(fit, np.arange(CODES))) / fit[0]
    degrees = level / vdd * 180 - 90
    print(f"# corner {tag}, vdd {vdd} V, ideal step {ideal_step * 1e3:.4f} mV")
    print(f"code0_vdd = {level[0] / vdd:.4f}")
    print(f"code63_vdd = {level[-1] / vdd:.4f}")
    print(f"step_mv = {fit[0] * 1e3:.4f}")
    print(f"step_deg = {fit[0] / vdd * 180:.4f}")
    print(f"span_low_deg = {degrees[0]:.2f}")
    print(f"span_high_deg = {degrees[-1]:.2f}")
    print(f"dnl_max_lsb = {np.abs(dnl).max():.4f}")
    print(f"inl_max_lsb = {np.abs(inl).max():.4f}")
    print(f"string_ua = {values['string'] * 1e6:.3f}")

    deck, stop = settling_deck(temp)
    _, cpu_settle = sim.run(deck, work, f"settle_{tag}")
    table = sim.read_table(work / "settle.txt", stop=stop)
    time, out = table["time"], table["v(out)"]
    print(f"# {'step':>9} {'final':>9} {'to 0.5 LSB':>11} {'to 0.1 LSB':>11}")
    for slot, (first, second) in enumerate(STEPS):
        start = slot * 2 * SLOT + SLOT
        mask = (time >= start) & (time <= start + SLOT)
        t, v = time[mask] - start, out[mask]
        final = level[second]
        result = []
        for tolerance in (0.5, 0.1):
            outside = np.nonzero(np.abs(v - final) > tolerance * fit[0])[0]
            if len(outside) and outside[-1] == len(v) - 1:
                result.append("  not settled")
            else:
                result.append(f"{(t[outside[-1] + 1] if len(outside) else 0) * 1e9:9.3f}ns")
        print(f"# {first:3d} -> {second:2d} {final * 1e3:8.2f}m {result[0]:>11} {result[1]:>11}")
    print(f"cpu_s = {cpu_static + cpu_settle:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (sim.SimError, ValueError) as exc:
        print(f"dac_bench: {exc}", file=sys.stderr)
        sys.exit(1)
