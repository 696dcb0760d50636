#!/usr/bin/env python3
# =============================================================================
# outbuf_bench.py          output buffer duty, edges and current
# =============================================================================
"""Output buffer at 4.8 GHz into 25 fF, at the corner in CORNER."""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sim  # noqa: E402

HERE = Path(__file__).resolve().parent
DECK = HERE / "outbuf_tran.sp"
WORKDIR = sim.ROOT / "build" / "outbuf"
CELLS = ["outbuf"]

FOUT = 4.8e9
LOAD = 25e-15
SETTLE = 6
CYCLES = 4


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------
def deck():
    params = {"fout": FOUT, "load": LOAD, "settle": SETTLE, "cycles": CYCLES}
    return sim.render(DECK, params, sim.netlist(CELLS))


def duty(value, node):
    """High time over the mean period, from the first fall after the first rise."""
    rise1, rise2 = value[f"{node}_r1"], value[f"{node}_r2"]
    fall = min(t for t in (value[f"{node}_f1"], value[f"{node}_f2"]) if t > rise1)
    period = (rise2 - rise1) / CYCLES
    return 100 * (fall - rise1) / period


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--workdir", default=None)
    args = parser.parse_args()
    vdd = sim.supply()
    name = sim.corner()["name"]
    temp = sim.corner()["temp"]
    workdir = Path(os.environ.get("SIGNOFF_DIR") or args.workdir or WORKDIR)
    log, cpu = sim.run(deck(), workdir, f"outbuf_{name}_{temp:g}C_{vdd * 1e3:.0f}mV")
    names = [f"{n}_{e}" for n in ("in", "out") for e in ("r1", "f1", "r2", "f2")]
    names += ["out_rise", "out_fall", "ibuf"]
    value = sim.read_meas(log, names)

    result = {node: duty(value, node) for node in ("in", "out")}
    current = -value["ibuf"]
    print(f"# corner {name}  {temp:g} C  vdd {vdd:.3f} V  {FOUT / 1e9:.1f} GHz into {LOAD * 1e15:.0f} fF")
    print(f"duty_in_pct = {result['in']:.2f}")
    print(f"duty_out_pct = {result['out']:.2f}")
    print(f"rise_ps = {value['out_rise'] * 1e12:.1f}")
    print(f"fall_ps = {value['out_fall'] * 1e12:.1f}")
    print(f"current_ua = {current * 1e6:.1f}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (sim.SimError, ValueError) as exc:
        print(f"outbuf_bench: {exc}", file=sys.stderr)
        sys.exit(1)
