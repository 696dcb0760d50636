#!/usr/bin/env python3
# =============================================================================
# late_aim.py              reference step aimed from the loop run itself
# =============================================================================
"""The loop run stops one reference period before its step, ngspice runs
this script on what it has simulated so far, and the step is set from the
answer before the run resumes.

The ring's settled phase is not reached by the step's edge at every corner,
so it is estimated from the run: the phases before the pulses since the
pump started are fitted as the settled phase plus a scaled copy of the
model's response to the same start. The step then moves the reference so
that the phase before the step's pulse lands the aimed distance from that
estimate.
"""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import sim      # noqa: E402

# edges after the pump starts that the fit leaves out: the injection's own
# fast settling, which the model's response holds less well than its tail
FIT_SKIP = 3
# A model response that moves less than this over the fitted edges has
# settled, and so has a run whose fitted scale lies outside SCALE_RANGE: the
# mean of the run's last LAST_EDGES phases then stands for its settled phase.
SETTLED_SPAN = 0.002
SCALE_RANGE  = (-3.0, 3.0)
LAST_EDGES   = 3


def settled_estimate(phases, shape, first):
    """Settled phase and the shape's scale from phases[k] = settled +
    scale x shape[k] over k >= first, by least squares. Where the shape has
    settled over those edges, or the scale falls outside SCALE_RANGE, the
    last phases' mean is the settled phase and the scale is 0."""
    phases = np.asarray(phases, dtype=float)
    shape = np.asarray(shape, dtype=float)
    if phases.ndim != 1 or shape.ndim != 1 or len(shape) < len(phases):
        raise ValueError("the model's response must cover every measured edge")
    if not np.all(np.isfinite(phases)) or not np.all(np.isfinite(shape)):
        raise ValueError("phases and response must be finite")
    used = np.arange(first, len(phases))
    if len(used) < 3:
        raise ValueError(f"{len(used)} edges to fit the settled phase, 3 or more needed")
    if np.ptp(shape[used]) >= SETTLED_SPAN:
        basis = np.column_stack([np.ones(len(used)), shape[used]])
        (settled, scale), *_ = np.linalg.lstsq(basis, phases[used], rcond=None)
        if SCALE_RANGE[0] <= scale <= SCALE_RANGE[1]:
            return float(settled), float(scale)
    return float(np.mean(phases[-LAST_EDGES:])), 0.0


def aim(pulses, ring, shape, late_edge, aim_cycles, period, pump_start, pulse_fit,
        largest):
    """Seconds by which the reference edges from late_edge on come early, so
    that the phase before pulse late_edge lies aim_cycles from the settled
    estimate. pulses holds the pulse centres up to the stop, ring the ring's
    crossings, shape the model's phase response for edges 0 to late_edge."""
    pulses = np.asarray(pulses, dtype=float)
    if len(pulses) != late_edge:
        raise ValueError(f"{len(pulses)} pulses before the step, {late_edge} expected")
    if not aim_cycles < 0:
        raise ValueError(f"the step must leave the ring late, not at {aim_cycles} cycle")
    if len(shape) != late_edge + 1:
        raise ValueError(f"model response of {len(shape)} edges, {late_edge + 1} expected")
    free = measure.phase_before(pulses, ring, pulse_fit)
    phases = np.unwrap(2 * np.pi * free) / (2 * np.pi)
    settled, scale = settled_estimate(phases, shape[:-1], pump_start + FIT_SKIP)
    predicted = settled + scale * float(shape[-1])
    early = (predicted - settled - aim_cycles) * period
    if not 0 < early < largest:
        raise ValueError(f"aimed step of {early * 1e12:.1f} ps outside 0 to "
                         f"{largest * 1e12:.1f} ps")
    return {"settled_cycles": settled, "scale": scale, "predicted_cycles": predicted,
            "early_s": early, "last_phase_cycles": float(phases[-1])}


def raw_text(name, value):
    """An ASCII rawfile with one real vector of one point, for ngspice's load."""
    return ("Title: late step aim\nDate: -\nPlotname: aim\nFlags: real\n"
            "No. Variables: 2\nNo. Points: 1\nVariables:\n"
            f"\t0\tindex\tnotype\n\t1\t{name}\tnotype\nValues:\n 0\t0.0\n\t{value:.12e}\n")


REFUSAL = "aim_refused.txt"


def refusal(folder):
    """The reason late_aim.py gave for an aim it could not place, from its
    file in folder, or None where it placed the aim or never ran."""
    path = Path(folder) / REFUSAL
    if not path.exists():
        return None
    text = path.read_text().strip()
    return text or "late step aim refused with no reason written"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("table", help="wrdata of the run so far")
    parser.add_argument("request", help="JSON written by the loop bench")
    parser.add_argument("raw", help="rawfile to write for ngspice")
    parser.add_argument("result", help="JSON of the aim for the loop bench")
    args = parser.parse_args(argv)
    request = json.loads(Path(args.request).read_text())
    table = sim.read_table(args.table)
    t = table["time"]
    pulses = measure.diff_crossings(t, table["v(xdut.rep)"], table["v(xdut.repb)"])
    pulses = pulses[pulses > request["first_pulse_after"]]
    ring = measure.diff_crossings(t, table["v(xdut.ph0)"], table["v(xdut.ph4)"])
    # A refused aim writes its reason beside the result and writes no
    # rawfile, so ngspice's load fails and the loop bench reports the reason.
    try:
        found = aim(pulses, ring, request["shape"], request["late_edge"],
                    request["aim_cycles"], request["period"], request["pump_start"],
                    request["pulse_fit"], request["largest"])
    except ValueError as exc:
        (Path(args.result).parent / REFUSAL).write_text(f"{exc}\n")
        print(f"late_aim.py: {exc}", file=sys.stderr)
        return 1
    found["ref_late"] = request["ref_step_edge"] - found["early_s"]
    Path(args.result).write_text(json.dumps(found, indent=1))
    Path(args.raw).write_text(raw_text("ref_late", found["ref_late"]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
