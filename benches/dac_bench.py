#!/usr/bin/env python3
# =============================================================================
# dac_bench.py             resistor-string DAC transfer and settling
# =============================================================================
"""DAC bench: all 64 codes on DC, INL and DNL, and settling after code steps.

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
BITS = 6
CODES = 1 << BITS
LOAD = "1f"             # comparator input
SLOT = 10e-9            # time per code in the settling run
STEPS = ((0, 63), (63, 0), (31, 32), (32, 31), (15, 16), (47, 48))


def bit_sources(vdd, values):
    """One 1 kohm source per code bit. values[k] is a DC level or a PWL body."""
    text = ""
    for k in range(BITS):
        text += f"vc{k} c{k}_src 0 {values[k]}\nrc{k} c{k}_src c{k} 1k\n"
    return text


def dut():
    return "Xdac c0 c1 c2 c3 c4 c5 out vdd 0 dac\n" + f"Cload out 0 {LOAD}\n"


def static_deck(vdd, temp):
    deck = "dac static\n" + sim.header(temp=temp) + sim.netlist(["dac"])
    deck += "vsup vdd 0 {vdd}\n" + bit_sources(vdd, ["dc 0"] * BITS) + dut()
    deck += ".control\n"
    for code in range(CODES):
        for k in range(BITS):
            deck += f"alter vc{k} dc = {vdd if code >> k & 1 else 0}\n"
        deck += f"op\nlet level{code} = v(out)\nprint level{code}\n"
        if code == 0:
            deck += "let string = -i(vsup)\nprint string\n"
    deck += "echo jacamar_done\n.endc\n.end\n"
    return deck


def settling_deck(vdd, temp):
    edge = 20e-12
    bodies = []
    for k in range(BITS):
        points = []
        for slot, (first, second) in enumerate(STEPS):
            begin = slot * 2 * SLOT
            for part, code in enumerate((first, second)):
                level = vdd if code >> k & 1 else 0
                at = begin + part * SLOT
                points.append(f"{at + (edge if at > 0 else 0):.6e} {level}")
                points.append(f"{at + SLOT:.6e} {level}")
        bodies.append("PWL(" + " ".join(points) + ")")
    stop = len(STEPS) * 2 * SLOT
    deck = "dac settling\n" + sim.header(temp=temp) + sim.netlist(["dac"])
    deck += "vsup vdd 0 {vdd}\n" + bit_sources(vdd, bodies) + dut()
    deck += ".options method=trap\n"
    deck += sim.control(f"tran 2p {stop:.6e} 0 5p", ["v(out)"], "settle.txt")
    deck += ".end\n"
    return deck, stop


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--temp", type=float, default=None)
    parser.add_argument("--workdir", default=None)
    args = parser.parse_args()
    work = Path(os.environ.get("SIGNOFF_DIR") or args.workdir or WORK)
    temp = args.temp
    vdd = sim.supply()
    tag = f"{sim.corner()['name']}" + ("" if temp is None else f"_{temp:g}")
    log, cpu_static = sim.run(static_deck(vdd, temp), work, f"static_{tag}")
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

    deck, stop = settling_deck(vdd, temp)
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
