#!/usr/bin/env python3
# =============================================================================
# pulsegen_bench.py        refbuf and pulsegen widths, replica crossing
# =============================================================================
"""Reference buffer and injection pulse generator, at the corner in CORNER."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sim  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
WORKDIR = ROOT / "build" / "pulsegen"

FREF = 400e6
PERIOD = 1 / FREF
EDGE = 30e-12
START = 0.2e-9
STOP = START + PERIOD + 0.45e-9
SWITCH_FINS = 12

# (pw1, pw0, vtop, inj_en)
CASES = [
    (0, 0, 0.45, 1),
    (0, 1, 0.45, 1),
    (1, 0, 0.45, 1),
    (1, 1, 0.45, 1),
    (0, 1, 0.35, 1),
    (0, 1, 0.40, 1),
    (0, 1, 0.50, 1),
    (0, 1, 0.55, 1),
    (0, 1, 0.45, 0),
]
METERED = 1


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------
def instance(index, pw1, pw0, vtop, enable):
    """One refbuf and pulsegen with the realign switch and a tapstage as load."""
    i = index
    level = {0: "0", 1: "vdd"}
    supply = "vddmeter" if i == METERED else "vdd"
    return f"""
rref{i}  refsrc ref_in{i} 50
xrefbuf{i} ref_in{i} ref_buf{i} {supply} 0 refbuf
xpulse{i}  ref_buf{i} en{i} pw0_{i} pw1_{i} vtop{i} inj{i} rep{i} repb{i} {supply} 0 pulsegen
ren{i}   {level[enable]} en{i} 1k
rpw0_{i} {level[pw0]} pw0_{i} 1k
rpw1_{i} {level[pw1]} pw1_{i} 1k
vtop{i}  vtopsrc{i} 0 {vtop}
rtop{i}  vtopsrc{i} vtop{i} 50
ctop{i}  vtop{i} 0 1p
Nsw{i}   ph0_{i} inj{i} ph4_{i} 0 nmos_lvt l=21n nfin={SWITCH_FINS}
rph0_{i} ph0_{i} 0 10k
rph4_{i} ph4_{i} vtop{i} 10k
xtap{i}  rep{i} repb{i} tap{i} vdd 0 tapstage
ctap{i}  tap{i} 0 {{1.5f*cscale}}
"""


def measures(index, vdd, vtop, enable):
    i = index
    half = vdd / 2
    after = START + PERIOD - 0.1e-9
    if not enable:
        return [f".meas tran injmax{i} max v(inj{i}) from={after} to={STOP}"]
    return [
        f".meas tran up{i} when v(inj{i})={half} rise=1 td={after}",
        f".meas tran down{i} when v(inj{i})={half} fall=1 td={after}",
        f".meas tran cross{i} when v(rep{i})=v(repb{i}) rise=1 td={after}",
        f".meas tran slope{i} trig v(rep{i}) val={0.2 * vtop} rise=1 td={after}"
        f" targ v(rep{i}) val={0.8 * vtop} rise=1 td={after}",
    ]


def deck(vdd):
    lines = ["pulsegen bench", sim.header(), sim.netlist(["refbuf", "pulsegen", "tapstage"]),
             ".options method=trap",
             "vsup vdd 0 {vdd}",
             "vmeter vddmeter 0 {vdd}",
             f"vref refsrc 0 pulse(0 {vdd} {START} {EDGE} {EDGE} "
             f"{PERIOD / 2 - EDGE} {PERIOD})"]
    meas = []
    for index, (pw1, pw0, vtop, enable) in enumerate(CASES):
        lines.append(instance(index, pw1, pw0, vtop, enable))
        meas += measures(index, vdd, vtop, enable)
    after = START + PERIOD - 0.1e-9
    meas += [
        f".meas tran ref_rise trig v(ref_buf0) val={0.1 * vdd} rise=1 td={after}"
        f" targ v(ref_buf0) val={0.9 * vdd} rise=1 td={after}",
        f".meas tran ref_fall trig v(ref_buf0) val={0.9 * vdd} fall=1 td={START}"
        f" targ v(ref_buf0) val={0.1 * vdd} fall=1 td={START}",
        f".meas tran imeter avg i(vmeter) from={START - 0.1e-9} to={START + PERIOD - 0.1e-9}",
    ]
    lines += meas
    lines.append(".control\n"
                 f"tran 0.5p {STOP} 0 0.5p\n"
                 "echo jacamar_done\n.endc\n.end\n")
    return "\n".join(lines)


# -----------------------------------------------------------------------------
# Run and report
# -----------------------------------------------------------------------------
def main():
    vdd = sim.supply()
    name = sim.corner()["name"]
    temp = sim.corner()["temp"]
    log, cpu = sim.run(deck(vdd), WORKDIR, f"pulsegen_{name}_{temp:g}C_{vdd * 1e3:.0f}mV")
    names = []
    for index, (_, _, _, enable) in enumerate(CASES):
        names += ([f"up{index}", f"down{index}", f"cross{index}", f"slope{index}"]
                  if enable else [f"injmax{index}"])
    names += ["ref_rise", "ref_fall", "imeter"]
    value = sim.read_meas(log, names)

    print(f"corner {name}  {temp:g} C  vdd {vdd:.3f} V")
    print(f"{'pw':>4} {'vtop':>6} {'width ps':>9} {'offset ps':>10} {'rep mV/ps':>10}")
    for index, (pw1, pw0, vtop, enable) in enumerate(CASES):
        if not enable:
            print(f"{pw1}{pw0:>3} {vtop:6.2f}  inj_en low, inj peak "
                  f"{value[f'injmax{index}'] * 1e3:.1f} mV")
            continue
        up, down = value[f"up{index}"], value[f"down{index}"]
        offset = value[f"cross{index}"] - (up + down) / 2
        slope = 0.6 * vtop / value[f"slope{index}"] * 1e-12 * 1e3
        print(f"{pw1}{pw0:>3} {vtop:6.2f} {(down - up) * 1e12:9.1f} "
              f"{offset * 1e12:10.1f} {slope:10.2f}")
    print(f"refbuf edges  rise {value['ref_rise'] * 1e12:.1f} ps  "
          f"fall {value['ref_fall'] * 1e12:.1f} ps")
    current = -value["imeter"]
    print(f"refbuf and pulsegen at pw = 01, vdd only: {current * 1e6:.1f} uA "
          f"({current * vdd * 1e6:.1f} uW)")
    print(f"cpu {cpu:.1f} s")


if __name__ == "__main__":
    main()
