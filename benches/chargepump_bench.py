#!/usr/bin/env python3
# =============================================================================
# chargepump_bench.py      charge pump and loop filter block measurements
# =============================================================================
"""Charge pump and loop filter figures at the corner in CORNER.

Run as `CORNER=ss python3 benches/chargepump_bench.py`. Every figure comes
from a transistor-level ngspice run of spice/chargepump.sp and spice/filter.sp.
"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sim  # noqa: E402

HERE = Path(__file__).resolve().parent
WORK = sim.ROOT / "build" / "chargepump"
CP_BODY = (HERE / "chargepump_tb.sp").read_text()
FILTER_BODY = (HERE / "filter_tb.sp").read_text()

# The ASAP7 devices can report a singular matrix in the first operating-point
# iteration. A 1 Tohm shunt on every node removes it and loads nothing.
OPTIONS = ".options method=trap rshunt=1e12\n"
NODESET = (".nodeset v(vbn)=0.29 v(vbp)=0.39 v(xcp.dum)=0.35 v(xcp.la)=0.4 "
           "v(xcp.lb)=0.3 v(xcp.tn)=0.1 v(xcp.tp)=0.6\n")
HI_UNITS = 9
LO_UNITS = 2
UNIT = 2.5e-6


def deck(title, body, params, cells, analysis):
    lines = [f"* {title}", sim.header(), sim.netlist(cells), OPTIONS]
    lines.append(body)
    lines += [f".param {k}={v}" for k, v in params.items()]
    lines.append(analysis)
    return "\n".join(lines) + "\n.end\n"


def control(commands):
    return ".control\nset wr_singlescale\nset wr_vecnames\n" + commands + "\necho jacamar_done\n.endc\n"


# -----------------------------------------------------------------------------
# Charge pump current against output voltage
# -----------------------------------------------------------------------------
def pump_current(direction, hi):
    params = {"up_on": int(direction == "up"), "dn_on": int(direction == "dn"),
              "hi_on": hi, "en_on": 1}
    name = f"cp_dc_{direction}_{hi}"
    analysis = NODESET + control(f"dc vout 0.1 {sim.supply() - 0.1:.3f} 0.005\n"
                                 f"wrdata {name}.txt i(vout)")
    sim.run(deck(name, CP_BODY, params, ["chargepump"], analysis), WORK, name)
    table = sim.read_table(WORK / f"{name}.txt")
    names = list(table)
    return table[names[0]], np.abs(table[names[1]])


def sweep():
    vdd = sim.supply()
    rows, worst = [], {}
    for hi in (0, 1):
        vout, i_up = pump_current("up", hi)
        _, i_dn = pump_current("dn", hi)
        mismatch = (i_up - i_dn) / (0.5 * (i_up + i_dn)) * 100
        inside = (vout >= 0.2 - 1e-9) & (vout <= vdd - 0.2 + 1e-9)
        if not inside.any():
            raise sim.SimError("no sweep points inside the control range")
        worst[hi] = mismatch[inside][np.argmax(np.abs(mismatch[inside]))]
        for target in (0.2, 0.275, 0.35, 0.425, vdd - 0.2):
            k = int(np.argmin(np.abs(vout - target)))
            rows.append((hi, vout[k], i_up[k] * 1e6, i_dn[k] * 1e6, mismatch[k]))
    return rows, worst


# -----------------------------------------------------------------------------
# Charge of one reset pulse
# -----------------------------------------------------------------------------
def reset_charge(vout):
    """Net charge into out for one 20 ps pulse on both up and dn."""
    params = {"up_pulse": 1, "dn_pulse": 1, "hi_on": 1, "en_on": 1, "vout": vout,
              "t_up": "1n", "t_dn": "1n", "width": "20p"}
    name = f"cp_reset_{int(vout * 1000)}"
    analysis = NODESET + control(
        "tran 0.2p 2n 0 0.2p\n"
        "meas tran q_pulse integ i(vout) from=0.9n to=1.6n\n"
        "meas tran q_base integ i(vout) from=0.2n to=0.9n\n"
        f"wrdata {name}.txt i(vout)")
    log, _ = sim.run(deck(name, CP_BODY, params, ["chargepump"], analysis), WORK, name)
    sim.read_table(WORK / f"{name}.txt", stop=2e-9)
    meas = sim.read_meas(log, ["q_pulse", "q_base"])
    # i(vout) is positive when the pump sinks, so negate for charge into out
    return -(meas["q_pulse"] - meas["q_base"])


# -----------------------------------------------------------------------------
# Filter switch, preset and leakage
# -----------------------------------------------------------------------------
def lock_switch(vbias):
    """Series resistance with locked high, from the impedance at 100 MHz."""
    freq = 100e6
    params = {"preset_on": 0, "locked_on": 1, "vbias": vbias}
    name = f"flt_lock_{int(vbias * 1000)}"
    analysis = control(f"ac lin 5 {freq} {2 * freq}\n"
                       f"wrdata {name}.txt real(v(vctrl)) imag(v(vctrl))")
    sim.run(deck(name, FILTER_BODY, params, ["filter"], analysis), WORK, name)
    table = sim.read_table(WORK / f"{name}.txt")
    names = list(table)
    z = table[names[1]][0] + 1j * table[names[2]][0]
    entry = sim.corner()
    cscale = entry["params"]["cscale"]
    rscale = entry["params"]["rscale"]
    omega = 2 * np.pi * freq
    c2 = 0.05e-12 * cscale
    c1 = 0.46e-12 * cscale
    series = 1 / (1 / z - 1j * omega * c2) - 1 / (1j * omega * c1)
    r_main = 115e3 * rscale
    r_lock = 16.43e3 * rscale
    branch = 1 / (1 / series.real - 1 / r_main)
    return series.real, branch - r_lock


def preset_hold(iload):
    params = {"preset_dc": 1, "preset_on": 1, "locked_on": 0, "iload": iload}
    name = f"flt_hold_{int(iload * 1e6)}"
    analysis = control(f"op\nprint v(vctrl) v(xflt.tap)\nwrdata {name}.txt v(vctrl)")
    log, _ = sim.run(deck(name, FILTER_BODY, params, ["filter"], analysis), WORK, name)
    values = {}
    for line in log.splitlines():
        for key in ("v(vctrl)", "v(xflt.tap)"):
            if line.strip().startswith(key + " ="):
                values[key] = float(line.split("=")[1])
    if len(values) != 2:
        raise sim.SimError(f"{name}: operating point not printed")
    return values["v(vctrl)"], values["v(xflt.tap)"]


def preset_settling(start):
    params = {"preset_on": 1, "locked_on": 0, "t_preset": "0.5n"}
    name = f"flt_settle_{int(start * 1000)}"
    analysis = (f".ic v(vctrl)={start} v(xflt.zero)={start}\n"
                + control("tran 1p 40n 0 5p uic\n"
                          f"wrdata {name}.txt v(vctrl) v(xflt.zero) v(xflt.tap)"))
    sim.run(deck(name, FILTER_BODY, params, ["filter"], analysis), WORK, name)
    table = sim.read_table(WORK / f"{name}.txt", stop=40e-9)
    names = list(table)
    time, vctrl, zero, tap = (table[n] for n in names[:4])
    final = tap[-1]
    settled = 0.0
    for node in (vctrl, zero):
        outside = np.nonzero(np.abs(node - final) > 2e-3)[0]
        if len(outside) == len(node):
            return None, final, vctrl[-1]
        settled = max(settled, time[outside[-1]] - 0.5e-9 if len(outside) else 0.0)
    return settled, final, vctrl[-1]


def leakage_drift(start):
    """vctrl drift over 100 ns with the pump disabled and the filter idle."""
    body = CP_BODY.replace("vout    out_s 0   {vout}\nRout    out_s out 1\n", "")
    body += "Xflt out pre locked vdd 0 filter\nvpre pre 0 0\nvlk locked 0 0\n"
    params = {"up_on": 0, "dn_on": 0, "en_on": 0, "hi_on": 1}
    name = f"leak_{int(start * 1000)}"
    analysis = (NODESET + f".ic v(out)={start} v(xflt.zero)={start}\n"
                + control("tran 5p 100n 0 50p\n"
                          f"wrdata {name}.txt v(out)"))
    sim.run(deck(name, body, params, ["chargepump", "filter"], analysis), WORK, name)
    table = sim.read_table(WORK / f"{name}.txt", stop=100e-9)
    names = list(table)
    out = table[names[1]]
    return out[-1] - out[0]


def main():
    entry = sim.corner()
    vdd = sim.supply()
    print(f"corner {entry['name']}  vdd {vdd} V  temp {entry['temp']} C")

    rows, worst = sweep()
    print("\ncharge pump current against out")
    print(f"{'cp_hi':>5} {'out V':>7} {'up uA':>8} {'dn uA':>8} {'mismatch %':>11}")
    for hi, v, i_up, i_dn, mm in rows:
        print(f"{hi:>5} {v:7.3f} {i_up:8.3f} {i_dn:8.3f} {mm:11.2f}")
    for hi in (0, 1):
        print(f"chargepump.mismatch_pct_{'hi' if hi else 'lo'} {worst[hi]:.2f}")

    i_hi = HI_UNITS * UNIT
    print("\nreset pulse, 20 ps with up and dn both high, cp_hi high")
    for v in (0.2, 0.35, vdd - 0.2):
        charge = reset_charge(v)
        print(f"out {v:.3f} V  charge {charge * 1e18:8.2f} aC  offset {charge / i_hi * 1e12:7.3f} ps")

    print("\nlock switch (filter series resistance with locked high)")
    for v in (0.2, 0.3, 0.4, 0.5):
        total, switch = lock_switch(v)
        print(f"vctrl {v:.2f} V  series {total / 1e3:7.2f} kohm  switch {switch:8.1f} ohm")

    print("\npreset")
    for iload in (0.0, 22e-6, -22e-6):
        v, tap = preset_hold(iload)
        print(f"load {iload * 1e6:6.1f} uA  vctrl {v:.4f} V  tap {tap:.4f} V  error {(v - tap) * 1e3:7.2f} mV")
    for start in (0.2, vdd - 0.2):
        settled, final, last = preset_settling(start)
        text = "not settled" if settled is None else f"{settled * 1e9:6.2f} ns to 2 mV"
        print(f"from {start:.3f} V  {text}  final {last:.4f} V")

    print("\nleakage, pump disabled, 100 ns")
    for start in (0.2, 0.35, vdd - 0.2):
        print(f"vctrl {start:.3f} V  drift {leakage_drift(start) * 1e3:8.3f} mV")


if __name__ == "__main__":
    main()
