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

ROOT = Path(__file__).resolve().parent.parent
WORKDIR = ROOT / "build" / "outbuf"

FOUT = 4.8e9
PERIOD = 1 / FOUT
EDGE = 15e-12
LOAD = 25e-15
SETTLE = 6
CYCLES = 4


def deck(vdd):
    start = SETTLE * PERIOD
    stop = (SETTLE + CYCLES) * PERIOD
    half = vdd / 2
    lines = [
        "outbuf bench",
        sim.header(),
        sim.netlist(["outbuf"]),
        ".options method=trap",
        "vsup vdd 0 {vdd}",
        "vbuf vddbuf 0 {vdd}",

        # The 4-fin inverter ahead of the buffer is the tapstage output stage.
        f"vclk src 0 pulse(0 {vdd} 0 {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})",
        "rclk src drive 50",
        "Ndp1 pre drive vdd vdd pmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u",
        "Ndn1 pre drive 0 0 nmos_lvt l=21n nfin=2 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u",
        "Ndp2 in pre vdd vdd pmos_lvt l=21n nfin=4 asej=0.002916p adej=0.002916p psej=0.216u pdej=0.216u",
        "Ndn2 in pre 0 0 nmos_lvt l=21n nfin=4 asej=0.002916p adej=0.002916p psej=0.216u pdej=0.216u",
        "cwpre pre 0 {0.15f*wire*cscale}",
        "cwin in 0 {0.15f*wire*cscale}",

        # device under test
        "xbuf in out vddbuf 0 outbuf",
        f"cload out 0 {LOAD}",

        f".meas tran in_r1 when v(in)={half} rise={SETTLE}",
        f".meas tran in_f1 when v(in)={half} fall={SETTLE}",
        f".meas tran in_r2 when v(in)={half} rise={SETTLE + CYCLES}",
        f".meas tran in_f2 when v(in)={half} fall={SETTLE + 1}",
        f".meas tran out_r1 when v(out)={half} rise={SETTLE}",
        f".meas tran out_f1 when v(out)={half} fall={SETTLE}",
        f".meas tran out_r2 when v(out)={half} rise={SETTLE + CYCLES}",
        f".meas tran out_f2 when v(out)={half} fall={SETTLE + 1}",
        f".meas tran out_rise trig v(out) val={0.1 * vdd} rise={SETTLE}"
        f" targ v(out) val={0.9 * vdd} rise={SETTLE}",
        f".meas tran out_fall trig v(out) val={0.9 * vdd} fall={SETTLE}"
        f" targ v(out) val={0.1 * vdd} fall={SETTLE}",
        f".meas tran ibuf avg i(vbuf) from={start} to={start + CYCLES * PERIOD}",
        ".control",
        f"tran 0.5p {stop + PERIOD} 0 0.5p",
        "echo jacamar_done",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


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
    log, cpu = sim.run(deck(vdd), workdir, f"outbuf_{name}_{temp:g}C_{vdd * 1e3:.0f}mV")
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
