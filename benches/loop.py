#!/usr/bin/env python3
# =============================================================================
# loop.py                  closed-loop bench of the whole multiplier
# =============================================================================
"""Loop bench: band search, locked control voltage, then the transistor loop.

Every figure is measured here on the netlists that signoff hands over, so
the bench shares no result with any other bench.
"""

import argparse
import json
import math
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(1, str(Path(__file__).resolve().parent.parent))
import late_aim  # noqa: E402
import measure  # noqa: E402
import sim      # noqa: E402
from model import loop as model_loop  # noqa: E402
from freering import (FREF, KV_STEP, RING_VECTORS, TAP_CELLS, Bench,  # noqa: E402,F401
                      band_bits, band_params, ring_deck, ring_params)

TREF        = 1 / FREF
CYCLES      = 40            # reference cycles of the loop run
# At ss the LOCKED loop is slowest (realignment factor 0.14, Kv 2.7 GHz/V).
# With the reference step on edge 20 of 40 the phase still moved 10.4 deg
# over the last 10 cycles, and 10 cycles more settle it.
CYCLES_AT   = {"ss": 50}
SETTLE      = 10            # last cycles judged
STEP_EDGES  = 20            # edges of each step compared with the model
START_DEG   = 60.0          # starting phase error, output leading
# After the start has settled the reference steps early, so the ring lags
# and the advance side of the realignment pulls it in. The step lands on
# LATE_EDGE, which leaves STEP_EDGES edges for each comparison.
LATE_DEG    = -45.0         # phase error after the reference step
LATE_EDGE   = 20            # first reference edge of the step
# The model bench prints the worst frequency error at the TRACK to LOCKED
# handover: 0.76 / 0.90, 0.81 / 0.93 and 0.69 / 0.80 MHz slow / fast at tt,
# ss and ff (clean-clone CI run of commit 3855971), so the start is about
# twice the largest of them. The LOCKED loop's time constant is about 16
# reference cycles, so a larger offset is still settling in the judged
# cycles: 6.5 MHz left 8.4 deg of drift over the last 10 at ss.
FREQ_STEP   = 2e6           # Hz, free ring off N x fref at the start
# The free ring starts slow at ss, where the realignment advances least, and
# fast at the other corners.
SLOW_START  = ("ss",)
PULSE_FIT   = 60e-12        # edges this close to a pulse centre are not fitted
# The pump's first edges carry its start-up charge (+43.7 aC at tt on the
# first), so the offset fit leaves them out.
PUMP_STARTUP_EDGES = 2
REF_EDGE    = 30e-12        # reference source rise and fall

# 4 ps is 52 steps an output cycle, over the 50 that frequency and phase
# need. Against 1 ps it moved the tt pilot's ring edges by 4.0 ps over
# 3.3 ns and 3 ps by 2.2 ps, a 0.12 % frequency offset that the loop takes
# up, as the free-ring deck runs at the same step.
STEP        = 4e-12
N_SELECT    = {8: (0, 0), 10: (1, 0), 12: (0, 1)}    # n_sel0, n_sel1
PULSE_WIDTH = {8: (0, 0), 10: (0, 0), 12: (0, 0)}    # pw0, pw1 for each N
# The monitor's readout, 177 of the chip's 781 devices, sits idle in LOCKED:
# its only tie to the loop is the monitor's average, which stays low with
# the monitor off. It is left out of the loop runs; the monitor bench runs
# the whole chip. The power figure then leaves out the DAC string's static
# 3.15 uA (2.2 uW at 0.7 V).
READOUT     = ("xdac", "xcmp")
READOUT_CELLS = ("dac", "comparator")
# The gated monitor is idle too: with mon_en low only its input gates
# switch, on the output clocks outside the loop. The loop runs load each
# clock with a capacitor that takes the same charge at the corner (deck
# monitor_load.sp), 44 devices fewer. The power figure then also leaves out
# the monitor's own supply, which that deck prints (0.05 uW at tt).
MONITOR        = "xmon"
MONITOR_PROBES = {"ck_i": "vpi", "ck_q": "vpq", "ck_ib": "vpib", "ck_qb": "vpqb"}
MONITOR_PINS   = tuple(MONITOR_PROBES)
# The divider must see the running ring's edges while in reset, else it
# leaves reset in an arbitrary state. After the supply ramp the ring's first
# edges come near 0.6 ns, so it is released at 1 ns.
PILOT_RELEASE = 1.0e-9      # divider release, the same in both runs
# The pump's bias starts with the supply and settles 8 to 17 ns later
# (chargepump bench, startup_ns), which in the chip is long before TRACK.
# Enabled at 3 ns, it dumped 8 mV onto vctrl in its first cycles and the tt
# and ss runs slipped, so it is enabled on the first reference edge after
# PUMP_ENABLE.
PUMP_ENABLE = 18e-9
SUPPLY_RAMP = 200e-12       # supply power-up ramp of the whole-chip decks
START_RELEASE = 300e-12     # ring start hold released after the ramp
VREP_DROP   = 2e-3          # vrep below vtop at the replica's mean current
EARLIEST_REF = 1.5e-9      # first reference edge, after the divider's release


# -----------------------------------------------------------------------------
# Plain decks
# -----------------------------------------------------------------------------
OUTPUT_PINS = ("ck_i", "ck_q", "ck_ib", "ck_qb")
TOP_VECTORS = ["v(xdut.ph0)", "v(xdut.ph4)", "v(xdut.rep)", "v(xdut.repb)",
               "v(xdut.tap0)", "v(ck_i)", "v(ref_in)", "v(xdut.vctrl)",
               "v(xdut.inj)", "v(wide)", "v(xdut.up)", "v(xdut.dn)",
               "v(xdut.div_pfd)", "v(xdut.ref_tap)", "v(xdut.vtop)", "i(vsup)",
               "v(ck_q)", "v(ck_ib)", "v(ck_qb)"]
PILOT_VECTORS = TOP_VECTORS[:8] + ["v(xdut.div_pfd)"]


def top_params(n, band, vctrl_start, stop, ref_first, rst_release, cp_on, step=1e-12,
               vrep_start=0.0, late_edge=None, late_early=0.0):
    """loop_top.sp with the logic inputs of LOCKED at N. cp_on None keeps the
    pump disabled. The reference edges from late_edge on come late_early
    sooner; late_edge None keeps every edge on time."""
    n_sel0, n_sel1 = N_SELECT[n]
    pw0, pw1 = PULSE_WIDTH[n]
    if late_edge is None:
        # the step then lies past the stop time
        late_edge, late_early = math.ceil((stop - ref_first) / TREF) + 2, 0.0
    if late_edge < 1 or not 0 <= late_early < TREF / 2 - 2 * REF_EDGE:
        raise ValueError(f"reference step of {late_early:.3e} s at edge {late_edge}")
    return {"n_sel0": n_sel0, "n_sel1": n_sel1, "pw0": pw0, "pw1": pw1,
            **band_params(band), "vctrl0": f"{vctrl_start:.5f}",
            "vtop0": f"{vrep_start:.4f}", "vrep0": f"{vrep_start - VREP_DROP:.4f}",
            "ref_first": f"{ref_first:.5e}", "ref_steps": late_edge,
            "ref_late": f"{ref_first + late_edge * TREF - late_early:.7e}",
            "rst_release": f"{rst_release:.5e}",
            "cp_on": 0 if cp_on is None else f"{cp_on:.5e}",
            "ramp": f"{SUPPLY_RAMP:.3e}", "start_release": f"{START_RELEASE:.5e}",
            "tref": f"{TREF:.5e}", "step": f"{step:.3e}", "stop": f"{stop:.5e}"}


def top_deck(n, band, vctrl_start, stop, ref_first, rst_release, cp_on, probe_only=False,
             step=1e-12, vrep_start=0.0, late_edge=None, late_early=0.0, monitor_load=None,
             control=None):
    """The whole multiplier with its logic inputs as the LOCKED mode sets them.
    monitor_load, farads for each of MONITOR_PINS, puts capacitors in place
    of the idle monitor; None keeps the monitor. control replaces the plain
    run of every vector."""
    params = top_params(n, band, vctrl_start, stop, ref_first, rst_release, cp_on, step,
                        vrep_start, late_edge, late_early)
    vectors = PILOT_VECTORS if probe_only else TOP_VECTORS
    idle, dropped, stand_in = READOUT, READOUT_CELLS, None
    if monitor_load is not None:
        idle, dropped = READOUT + (MONITOR,), READOUT_CELLS + ("monitor",)
        stand_in = {MONITOR: monitor_stand_in(monitor_load)}
    cells = [cell for cell in sim.LEAF_CELLS if cell not in dropped]
    return sim.render("loop_top.sp", params,
                      sim.netlist(cells) + sim.top_level(idle, stand_in),
                      control or sim.control("run", vectors))


AIM_VECTORS = ["v(xdut.ph0)", "v(xdut.ph4)", "v(xdut.rep)", "v(xdut.repb)"]


def aimed_control(stop_at, vdd, request="aim_request.json"):
    """A control block that stops the run at stop_at, has late_aim.py set
    the stepped reference's first edge from the run so far, and resumes.
    A failed aim leaves ngspice without the vector, an error that voids
    the run."""
    script = Path(__file__).resolve().parent / "late_aim.py"
    pulse = f"0 {vdd:.6g} $late_at {REF_EDGE:.6g} {REF_EDGE:.6g} {TREF / 2 - REF_EDGE:.6g} {TREF:.6g}"
    return (".control\nset wr_singlescale\nset wr_vecnames\n"
            f"stop when time > {stop_at:.6e}\nrun\nset tranplot = $curplot\n"
            f"wrdata part.txt {' '.join(AIM_VECTORS)}\n"
            f"shell {sys.executable} {script} part.txt {request} aim.raw aim_result.json\n"
            "load aim.raw\nlet late_at = ref_late\nset late_at = \"$&late_at\"\n"
            "setplot $tranplot\ndelete all\n"
            f"alter @vref_late[pulse] = [ {pulse} ]\nresume\n"
            f"wrdata out.txt {' '.join(TOP_VECTORS)}\necho jacamar_done\n.endc\n")


def aimed_run(bench, deck, stop, folder):
    """The loop run. Where late_aim.py refused the step's aim, the run stops
    on ngspice's missing vector, and the error raised is the aim's own
    reason instead."""
    stale = Path(folder) / late_aim.REFUSAL
    if stale.exists():
        stale.unlink()
    try:
        return bench.simulate(deck, "loop", stop)
    except sim.SimError as exc:
        reason = late_aim.refusal(folder)
        if reason is None:
            raise
        raise sim.SimError(f"late step not placed: {reason}") from exc


def monitor_stand_in(load):
    """Capacitor lines for the idle monitor, one on each clock pin."""
    if set(load) != set(MONITOR_PINS):
        raise ValueError(f"monitor load needs the pins {MONITOR_PINS}, not {sorted(load)}")
    for pin, farads in load.items():
        if not 0 < farads < 10e-15:
            raise ValueError(f"monitor load of {farads:.3e} F on {pin}")
    return "* idle monitor: each pin's charge at the corner\n" + "".join(
        f"Cmon_{pin} {pin} vss {load[pin]:.4e}\n" for pin in MONITOR_PINS)


def monitor_load(bench):
    """Each clock pin's load of the idle monitor, as the capacitance that
    takes the same charge, and the monitor's own supply power in W."""
    vectors = ([f"v({pin})" for pin in MONITOR_PINS] + ["i(vmon)"]
               + [f"i({probe})" for probe in MONITOR_PROBES.values()])
    period = 1 / (bench.n * FREF)
    deck = sim.render("monitor_load.sp", {"fout": f"{1 / period:.6g}"},
                      sim.netlist(["outbuf", "monitor"]), sim.control("run", vectors))
    stop = 6.5 * period
    table = bench.simulate(deck, "monitor_load", stop)
    load = {pin: measure.pin_capacitance(table["time"], table[f"v({pin})"],
                                         table[f"i({probe})"], bench.vdd, period / 4)
            for pin, probe in MONITOR_PROBES.items()}
    power = measure.power_mw(table["time"], table["i(vmon)"], bench.vdd,
                             stop - 2 * period, stop) * 1e-3
    return load, power


def reference_edges(ref_first, count, late_edge=None, late_early=0.0):
    """Rising reference edges (start of each 30 ps ramp) of the loop deck."""
    edges = ref_first + TREF * np.arange(count)
    if late_edge is not None:
        edges[late_edge:] -= late_early
    return edges


# -----------------------------------------------------------------------------
# Start placement
# -----------------------------------------------------------------------------
def captured_edge(clock_edges, divided_edges, after):
    """The clock edge that the divider's retime flop turned into its first
    output edge after `after`: the last clock edge before that output edge."""
    first = divided_edges[divided_edges > after]
    if len(first) == 0:
        raise sim.SimError("pilot: no divided edge after the release")
    captured = clock_edges[clock_edges < first[0]]
    if len(captured) == 0:
        raise sim.SimError("pilot: no clock edge before the divided edge")
    return float(captured[-1])


def first_reference(ring_edge, period, aim_cycles, centre_delay):
    """Start of the reference ramp that puts the replica crossing aim_cycles
    of ring phase after ring_edge (positive: the ring leads). centre_delay
    runs from the start of the ramp to the replica crossing."""
    return ring_edge + aim_cycles * period - centre_delay


def late_step(aim_deg, period):
    """How much sooner the stepped reference edges come so that a settled
    ring lags them by -aim_deg."""
    if not aim_deg < 0:
        raise ValueError(f"a late start needs a negative phase, not {aim_deg} deg")
    return -aim_deg / 360 * period


def step_index(pulses, late_edge, late_early, tolerance=5e-12):
    """Index of the first pulse of the stepped reference. The gap before it
    must be a reference period less the step, else the run does not match
    its deck."""
    gaps = np.diff(pulses)
    if len(gaps) < late_edge or abs(gaps[late_edge - 1] - (TREF - late_early)) > tolerance:
        raise sim.SimError(f"pulse {late_edge} does not follow the reference step "
                           f"of {late_early * 1e12:.1f} ps")
    others = np.delete(gaps, late_edge - 1)
    if np.any(np.abs(others - TREF) > tolerance):
        raise sim.SimError("pulse spacing off the reference period away from the step")
    return late_edge


# -----------------------------------------------------------------------------
# Loop run
# -----------------------------------------------------------------------------
def loop_run(args):
    n = int(os.environ.get("JACAMAR_N", "12"))
    workdir = Path(os.environ.get("SIGNOFF_DIR") or args.workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    sim.snapshot(workdir)
    bench = Bench(workdir, n)
    vdd = bench.vdd
    corner = sim.corner()["name"]
    wall = time.time()

    # band and locked control voltage on the free ring
    preset = bench.preset_voltage()
    band = bench.search(preset)
    vlock, flock, _ = bench.locked_vctrl(band, preset)
    # The secant's last points can sit microvolts apart, so the gain is a
    # central difference, the same runs that the model bench reuses.
    kv = (bench.frequency(band, vlock + KV_STEP)
          - bench.frequency(band, vlock - KV_STEP)) / (2 * KV_STEP)
    side = -1 if corner in SLOW_START else 1
    vstart = vlock + side * FREQ_STEP / kv
    vrep = bench.vtop[(band, round(vlock, 5))]
    print(f"band = {band}")
    print(f"preset_v = {preset:.4f}")
    print(f"vctrl_lock_v = {vlock:.4f}")
    print(f"kv_ghz_per_v = {kv / 1e9:.3f}")
    print(f"vtop_v = {vrep:.4f}")
    print(f"free_ring_start = {'slow' if side < 0 else 'fast'}")
    print(f"search_runs = {bench.runs}")

    load, idle_power = monitor_load(bench)
    for pin in MONITOR_PINS:
        print(f"monitor_load_{pin}_ff = {load[pin] * 1e15:.4f}")
    print(f"monitor_idle_uw = {idle_power * 1e6:.4f}")

    # The model's block measurements come first, because the start is aimed
    # from the model's settled phase. A failed measurement leaves the step
    # comparison out, so the agreement row fails rather than the lock rows.
    import model_bench
    settled = 0.0
    try:
        params = model_bench.measure(workdir / "model", n, bench=bench, noise=False,
                                     whole=False)
        settled = model_bench.settled_phase(params)
    except (sim.SimError, ValueError) as exc:
        params = None
        print(f"# step comparison not made: {exc}")
        print(f"loop.py: model measurement failed: {exc}", file=sys.stderr)
    if params is not None:
        model_bench.save(params, workdir / "model" / "params.json")
        print(f"model_zero_work_deg = {params.zero_work * 360:.2f}")
        print(f"model_pfd_zero_deg = {params.pfd_zero * 360:.2f}")
        print(f"model_settled_deg = {settled * 360:.2f}")
        print(f"model_beta = {params.beta:.4f}")
        print(f"model_kv_ghz_per_v = {params.kv / 1e9:.3f}")
        print(f"model_cpu_s = {sum(params.notes['cpu'].values()):.1f}")

    # The start from uic disturbs vctrl by some millivolts before the first
    # reference edge. A first pilot measures that, and its initial condition
    # is moved so that vctrl is at vstart there.
    probe_ref = 4.2e-9
    settle_at = 2.8e-9
    table = bench.simulate(
        top_deck(n, band, vstart, settle_at + 0.05e-9, probe_ref,
                 rst_release=PILOT_RELEASE, cp_on=None, probe_only=True,
                 step=args.step, vrep_start=vrep, monitor_load=load),
        "pilot_vctrl", settle_at + 0.05e-9)
    vinit = vstart + vstart - float(np.interp(settle_at, table["time"],
                                              table["v(xdut.vctrl)"]))
    print(f"vctrl_initial_v = {vinit:.4f}")

    # pilot: the ring's phase and the divider's output before the first
    # reference edge, and the delay from the reference to the pulse centre
    pilot_stop = probe_ref + 0.4e-9
    table = bench.simulate(
        top_deck(n, band, vinit, pilot_stop, probe_ref, rst_release=PILOT_RELEASE,
                 cp_on=None, probe_only=True, step=args.step, vrep_start=vrep,
                 monitor_load=load),
        "pilot", pilot_stop)
    t = table["time"]
    ring_edges = measure.diff_crossings(t, table["v(xdut.ph0)"], table["v(xdut.ph4)"])
    ring_edges = ring_edges[(ring_edges > 1.0e-9) & (ring_edges < probe_ref)]
    clock_edges = measure.crossings(t, table["v(xdut.tap0)"], vdd / 2)
    clock_edges = clock_edges[(clock_edges > 0.2e-9) & (clock_edges < probe_ref)]
    # The delay runs from the start of the source's ramp, so it holds the
    # ramp and the 50 ohm into the pad as well as the chip's own path.
    centre = measure.diff_crossings(t, table["v(xdut.rep)"], table["v(xdut.repb)"])
    centre = centre[centre > probe_ref]
    if len(centre) == 0:
        raise sim.SimError("pilot: no replica crossing after the reference edge")
    centre_delay = float(centre[0] - probe_ref)
    if len(ring_edges) < 4 or len(clock_edges) < 4:
        raise sim.SimError("pilot: ring not running before the reference")
    period = float(np.mean(np.diff(ring_edges[-6:])))
    following = [clock_edges[clock_edges > edge][0] for edge in ring_edges[-5:-1]]
    tap_delay = float(np.median(np.array(following) - ring_edges[-5:-1]))
    if not 0 < tap_delay < period / 2:
        raise sim.SimError(f"pilot: crossing-stage delay {tap_delay:.3e} s")
    divided = measure.crossings(t, table["v(xdut.div_pfd)"], vdd / 2)
    print(f"centre_delay_ps = {centre_delay * 1e12:.2f}")
    print(f"tap_delay_ps = {tap_delay * 1e12:.2f}")

    # First reference edge: its replica crossing falls START_DEG after the
    # model's settled phase of the ring edge that the divider captures, so
    # the ring leads its settled phase by START_DEG. At N = 8 and 10 on a
    # slow ring the divider's first edge after release comes too early for
    # a reference edge, so the next divided edge is taken.
    aim = START_DEG / 360 + settled
    for after in [PILOT_RELEASE] + list(divided[divided > PILOT_RELEASE]):
        captured = captured_edge(clock_edges, divided, after) - tap_delay
        ref_first = first_reference(captured, period, aim, centre_delay)
        if ref_first >= EARLIEST_REF:
            break
    if not EARLIEST_REF <= ref_first <= probe_ref - 0.1e-9:
        raise sim.SimError(f"pilot: first reference edge at {ref_first:.3e} s")
    pump_start = max(0, math.ceil((PUMP_ENABLE - ref_first) / TREF))
    cp_on = ref_first + pump_start * TREF - 0.3e-9
    print(f"pump_start_edge = {pump_start}")
    cycles = args.cycles or CYCLES_AT.get(corner, CYCLES)
    late_edge = args.late_edge
    if not pump_start < late_edge < cycles - SETTLE:
        raise sim.SimError(f"reference step at edge {late_edge} outside the run's "
                           f"{cycles} cycles")
    period_out = 1 / (n * FREF)
    early = late_step(args.late_deg, period_out)
    print(f"loop_cycles = {cycles}")
    print(f"late_edge = {late_edge}")
    # The last edge comes latest with no step at all, so the run stops after it.
    stop = ref_first + cycles * TREF + 0.4e-9 + 6 * period_out

    # The step is aimed from the run's own phase at the step's edge against
    # its settled phase, estimated from the run with the model's response.
    control = None
    if params is not None:
        shape = model_bench.step_response(params, START_DEG / 360, vstart - vlock,
                                          late_edge + 1, pump_start)
        request = {"late_edge": late_edge, "aim_cycles": args.late_deg / 360,
                   "period": period_out, "pump_start": pump_start, "pulse_fit": PULSE_FIT,
                   "largest": TREF / 2 - 2 * REF_EDGE, "first_pulse_after": 1e-9,
                   "ref_step_edge": ref_first + late_edge * TREF, "shape": shape.tolist()}
        (workdir / "loop").mkdir(parents=True, exist_ok=True)
        (workdir / "loop" / "aim_request.json").write_text(json.dumps(request))
        stop_at = ref_first + (late_edge - 1) * TREF + centre_delay + 0.3e-9
        control = aimed_control(stop_at, vdd)
    else:
        print("# late step not aimed: the model's response is missing, the step is "
              f"{-args.late_deg:.0f} deg of the nominal period")

    deck = top_deck(n, band, vinit, stop, ref_first, rst_release=PILOT_RELEASE,
                    cp_on=cp_on, step=args.step, vrep_start=vrep, monitor_load=load,
                    late_edge=late_edge, late_early=early, control=control)
    table = aimed_run(bench, deck, stop, workdir / "loop")
    if control is not None:
        aimed = json.loads((workdir / "loop" / "aim_result.json").read_text())
        early = aimed["early_s"]
        print(f"late_aim_settled_deg = {aimed['settled_cycles'] * 360:.2f}")
        print(f"late_aim_before_step_deg = {aimed['predicted_cycles'] * 360:.2f}")
    print(f"late_step_ps = {early * 1e12:.2f}")
    run = report(table, n, vdd, cycles, late_edge, early,
                 None if params is None else params.beta)
    print(f"initial_error_aimed_deg = {START_DEG:.2f}")
    print(f"late_error_aimed_deg = {args.late_deg:.2f}")

    # Both starts are the steps that the model is compared on: the run's own
    # start and the reference step. From the step on, the model's ring runs
    # on the chip's own law, the free-ring law scaled to the frequency at
    # which the settled loop's ring cancels its residual correction. The
    # lead start takes the free-ring law, because the chip's ring is still
    # speeding up with vtop there: the pilot reads it 14 MHz slow at ss in
    # its first 4 ns.
    if params is not None:
        chip = (n - run["residual"]) * FREF
        law = float(model_loop.ring_frequency(params, band, run["vctrl"][-1]))
        scale = chip / law
        print(f"chip_ring_offset_mhz = {(chip - law) / 1e6:.3f}")
        print(f"pilot_ring_offset_mhz = "
              f"{(1 / period - float(model_loop.ring_frequency(params, band, vstart))) / 1e6:.3f}")
        errors = run["errors"]
        lead = model_bench.step_error_pct(params, errors[:STEP_EDGES], vstart - vlock,
                                          pump_start)
        on_chip_law = model_bench.step_error_pct(params, errors[:STEP_EDGES], vstart - vlock,
                                                 pump_start, scale=scale)
        print(f"step_error_lead_chip_law_pct = {on_chip_law:.2f}")
        late = errors[late_edge:late_edge + STEP_EDGES]
        offset = run["vctrl"][late_edge] - run["vctrl"][-1]
        lag = model_bench.step_error_pct(params, late, offset, settled=True, scale=scale)
        print(f"step_error_lead_pct = {lead:.2f}")
        print(f"step_error_late_pct = {lag:.2f}")
        print(f"step_error_pct = {max(lead, lag):.2f}")
        print(f"replica_offset_ps = {run['offset'] * 1e12:.2f}")
        tracking_witness(params, table, run, vdd, period_out, pump_start)
    used = os.times()
    print(f"runs = {bench.runs}")
    print(f"cpu_s = {used.children_user + used.children_system + used.user + used.system:.1f}")
    print(f"wall_s = {time.time() - wall:.1f}")


def tracking_witness(params, table, run, vdd, period, first):
    """The LOCKED crossing with the PFD slope and pump charge fitted on the
    loop run's own edges, beside the model's from its block runs."""
    bandwidth, margin = model_loop.crossover(params, model_loop.LOCKED)
    print(f"model_bandwidth_mhz = {bandwidth / 1e6:.3f}")
    print(f"model_phase_margin_deg = {margin:.2f}")
    print(f"model_pfd_slope = {params.pfd_slope:.4f}")
    print(f"model_pump_charge = {params.pump_charge:.4f}")
    print(f"model_pump_offset_ac = {params.pump_offset * 1e18:.2f}")
    try:
        offset, per_second = loop_offset(table, run["pulses"], vdd, period,
                                         params.c1 + params.c2, first)
    except ValueError as exc:
        print(f"# offset charge not fitted on the run: {exc}")
        print(f"loop.py: offset charge fit failed: {exc}", file=sys.stderr)
    else:
        print(f"loop_offset_charge_ac = {offset * 1e18:.2f}")
        print(f"loop_offset_charge_ps = {offset / params.icp_locked * 1e12:.3f}")
        print(f"loop_offset_fit_share = {per_second / params.icp_locked:.4f}")
    try:
        fit = loop_gains(table, run["pulses"], run["ring"], vdd, period,
                         params.c1 + params.c2, params.icp_locked, first)
        fitted = params.with_values(pfd_slope=fit["slope"], pump_charge=fit["share"])
        witness, witness_margin = model_loop.crossover(fitted, model_loop.LOCKED)
    except ValueError as exc:
        print(f"# tracking gain not fitted on the run: {exc}")
        print(f"loop.py: tracking gain fit failed: {exc}", file=sys.stderr)
        return
    print(f"fit_pfd_slope = {fit['slope']:.4f}")
    print(f"fit_pfd_zero_deg = {fit['zero'] * 360:.2f}")
    print(f"fit_pump_charge = {fit['share']:.4f}")
    print(f"fit_edges = {fit['edges']}")
    print(f"fit_bandwidth_mhz = {witness / 1e6:.3f}")
    print(f"fit_phase_margin_deg = {witness_margin:.2f}")
    print(f"fit_bandwidth_vs_model_pct = {(witness / bandwidth - 1) * 100:+.2f}")


def replica_offset(residual, beta, period):
    """Time by which the PFD parks the ring after its zero-work phase. A
    settled ring takes the residual correction (cycles) at each pulse, which
    the transfer's slope beta puts residual / beta before the pulse from the
    zero-work phase, and the PFD reads that phase before the pulse."""
    if not 0 < beta < 1:
        raise ValueError(f"realignment slope {beta} outside 0 to 1")
    return residual / beta * period


def stage_skew(t, table, vdd, pulses, ring):
    """Crossing-stage delay of the replica (rep over repb to ref_tap) less
    that of the ring (ph0 over ph4 to tap0), both on rising outputs. Ring
    edges near a pulse are left out, because the pulse bends them."""
    taps = measure.crossings(t, table["v(xdut.tap0)"], vdd / 2)
    refs = measure.crossings(t, table["v(xdut.ref_tap)"], vdd / 2)
    replica = [refs[refs > p][0] - p for p in pulses if np.any(refs > p)]
    quiet = [e for e in ring if np.min(np.abs(pulses - e)) > 0.3e-9 and np.any(taps > e)]
    delays = [taps[taps > e][0] - e for e in quiet]
    if len(replica) < 3 or len(delays) < 3:
        raise sim.SimError("too few crossing-stage edges for the replica skew")
    return float(np.mean(replica)) - float(np.median(delays))


def pulse_widths(t, signal, vdd, after):
    """Width at vdd / 2 of the first pulse that rises within half a
    reference period after each time in after (s), NaN where none rises or
    it does not end."""
    rise = measure.crossings(t, signal, vdd / 2, True)
    fall = measure.crossings(t, signal, vdd / 2, False)
    found = np.full(len(after), np.nan)
    for k, centre in enumerate(after):
        start = rise[(rise > centre) & (rise < centre + TREF / 2)]
        if len(start) == 0:
            continue
        end = fall[fall > start[0]]
        if len(end):
            found[k] = end[0] - start[0]
    return found


def pfd_excess(t, up, down, vdd, pulses, period):
    """Excess of the up pulse's width over the down pulse's at each pulse
    centre (s). NaN where either is missing or where the two lie over half
    a ring period apart, as when the divider takes another ring edge."""
    excess = pulse_widths(t, up, vdd, pulses) - pulse_widths(t, down, vdd, pulses)
    excess[np.abs(excess) > period / 2] = np.nan
    return excess


def gain_fit(phases, excess, charges, period, icp):
    """PFD slope and zero and the pump's charge share from the edges of a
    loop run, as the model takes them: excess / period = -slope (phase -
    zero), and charge = share x icp x excess plus a fixed charge of the
    reset pulse. phases are the ring's phases before the pulses (cycles),
    excess the PFD's excess up widths (s, NaN for an edge left out),
    charges the filter's charge from each edge (C)."""
    phases = np.asarray(phases, dtype=float)
    excess = np.asarray(excess, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if not phases.shape == excess.shape == charges.shape or phases.ndim != 1:
        raise ValueError("phases, widths and charges must be one value an edge")
    keep = np.isfinite(excess) & np.isfinite(phases) & np.isfinite(charges)
    if keep.sum() < 4:
        raise ValueError(f"{int(keep.sum())} edges with both PFD pulses, 4 or more needed")
    if np.ptp(phases[keep]) < 0.02:
        raise ValueError("the run's phases span under 0.02 cycle, too little for a slope")
    fit = np.polyfit(phases[keep], excess[keep] / period, 1)
    slope = -float(fit[0])
    if not slope > 0:
        raise ValueError(f"PFD slope {slope:.3f}: a lagging ring must get the wider up pulse")
    share = float(np.polyfit(excess[keep], charges[keep], 1)[0]) / icp
    return {"slope": slope, "zero": float(fit[1]) / slope, "share": share,
            "edges": int(keep.sum())}


def offset_charge(excess, charges, settled):
    """Charge into the filter at zero PFD excess (C) and the charge per
    second of excess, from a line through the edges whose excess has the
    sign that the settled loop holds, the mean over the settled edges. Both
    arrays hold one value an edge (NaN for one left out)."""
    excess = np.asarray(excess, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if excess.shape != charges.shape or excess.ndim != 1:
        raise ValueError("excess and charge must be one value an edge")
    keep = np.isfinite(excess) & np.isfinite(charges)
    held = np.asarray(settled, dtype=float)
    held = held[np.isfinite(held)]
    if len(held) == 0:
        raise ValueError("no settled edge with both PFD pulses")
    sign = 1.0 if np.mean(held) >= 0 else -1.0
    keep &= excess * sign >= 0
    if keep.sum() < 4:
        raise ValueError(f"{int(keep.sum())} edges on the settled side of zero excess, "
                         "4 or more needed")
    if np.ptp(excess[keep]) < 2e-12:
        raise ValueError("the edges' excess spans under 2 ps, too little for a line")
    slope, intercept = np.polyfit(excess[keep], charges[keep], 1)
    return float(intercept), float(slope)


def edge_charges(table, pulses, vdd, period, c_total):
    """The PFD's excess at each pulse (s) and the charge into the filter
    from the settled control voltage just before that pulse to the next
    (C, NaN for the last pulse)."""
    t = table["time"]
    excess = pfd_excess(t, table["v(xdut.up)"], table["v(xdut.dn)"], vdd, pulses, period)
    vctrl = np.interp(pulses - 0.1e-9, t, table["v(xdut.vctrl)"])
    return excess, np.append(np.diff(vctrl) * c_total, np.nan)


def loop_offset(table, pulses, vdd, period, c_total, first):
    """offset_charge on the loop run's edges after the pump's start-up, with
    the last SETTLE edges as the settled ones."""
    excess, charges = edge_charges(table, pulses[first + PUMP_STARTUP_EDGES:], vdd, period,
                                   c_total)
    return offset_charge(excess, charges, excess[-SETTLE - 1:-1])


def loop_gains(table, pulses, ring, vdd, period, c_total, icp, first):
    """gain_fit on the loop run's own edges from `first` on: phases before
    the pulses and edge_charges."""
    pulses = pulses[first:]
    free = measure.phase_before(pulses, ring, PULSE_FIT)
    phases = np.unwrap(2 * np.pi * free) / (2 * np.pi)
    excess, charges = edge_charges(table, pulses, vdd, period, c_total)
    return gain_fit(phases, excess, charges, period, icp)


def report(table, n, vdd, cycles, late_edge, late_early, beta=None):
    t = table["time"]
    pulses = measure.diff_crossings(t, table["v(xdut.rep)"], table["v(xdut.repb)"])
    pulses = pulses[pulses > 1e-9]
    ring = measure.diff_crossings(t, table["v(xdut.ph0)"], table["v(xdut.ph4)"])
    pulses = pulses[pulses < ring[-4]]
    if len(pulses) < cycles + 1:
        raise sim.SimError(f"{len(pulses)} pulse centres, {cycles + 1} expected")
    pulses = pulses[:cycles + 1]
    step_index(pulses, late_edge, late_early)

    # lock: phase sampled midway between pulses
    middle = pulses[:-1] + TREF / 2
    drift = measure.phase_drift_deg(middle, ring, n, last=SETTLE)
    count = measure.cycles_per_ref(middle, ring, last=SETTLE)

    # injection at each edge
    free = measure.phase_before(pulses, ring, PULSE_FIT)
    jumps = measure.corrections(pulses, ring, PULSE_FIT)
    errors = np.unwrap(2 * np.pi * free) / (2 * np.pi)
    errors = errors - np.mean(errors[-SETTLE:])
    settled = float(np.mean(free[-SETTLE:]))
    start = float(errors[0])
    sign = measure.correction_sign(start, jumps)
    late = float(errors[late_edge])
    late_sign = measure.correction_sign(late, jumps[late_edge:])

    # spur over the last cycles, worst of both edges of the four outputs,
    # and where in the reference period ck_i's edges leave the ideal clock
    trains = {f"{pin}_{edge}": measure.crossings(t, table[f"v({pin})"], vdd / 2,
                                                 edge == "rise")
              for pin in OUTPUT_PINS for edge in ("rise", "fall")}
    spur, spur_train, spurs = measure.worst_spur_dbc(trains, FREF, n, SETTLE,
                                                     before=pulses[-1])
    pattern = measure.edge_pattern(pulses[-SETTLE - 1:], trains["ck_i_rise"], n)

    # supply power over the last cycles
    power = measure.power_mw(t, table["i(vsup)"], vdd, pulses[-SETTLE - 1], pulses[-1])

    # wide flag sampled before each pulse
    wide = np.interp(pulses - 0.2e-9, t, table["v(wide)"]) > vdd / 2
    vctrl = np.interp(pulses, t, table["v(xdut.vctrl)"])

    # The pump balances with the ring's phase before the pulse at the PFD's
    # zero, so the replica's offset is that phase's distance from the
    # zero-work phase (positive: the PFD parks the ring late and the pulse
    # keeps advancing it). The stage skew is the crossing stages' share.
    residual = float(np.mean(jumps[-SETTLE:]))
    offset = None if beta is None else replica_offset(residual, beta, 1 / (n * FREF))
    last = pulses[-SETTLE - 1:]
    skew = stage_skew(t, table, vdd, last, ring[(ring > last[0]) & (ring < last[-1])])

    # I to Q over the last two reference periods, rising edges, as the
    # quadrature bench reads it
    import quadrature
    i_to_q = quadrature.quadrature_error_deg(trains["ck_i_rise"], trains["ck_q_rise"],
                                             pulses[-3], pulses[-1])

    print(f"phase_drift_deg = {drift:.3f}")
    print(f"cycles_per_ref = {count:.3f}")
    print(f"correction_sign = {sign}")
    print(f"initial_error_deg = {start * 360:.2f}")
    print(f"late_error_deg = {late * 360:.2f}")
    print(f"late_correction_sign = {late_sign}")
    print(f"spur_dbc = {spur:.2f}")
    print(f"spur_worst_edges = {spur_train}")
    print("# spur by output edge (dBc): "
          + " ".join(f"{name} {value:.2f}" for name, value in spurs.items()))
    print(f"power_mw = {power:.3f}")
    print(f"wide_last = {int(wide[-SETTLE:].sum())}")
    print(f"correction_last_cycles = {np.max(np.abs(jumps[-SETTLE:])):.5f}")
    print(f"correction_mean_last = {residual:+.5f}")
    print(f"static_phase_deg = {settled * 360:.2f}")
    print(f"stage_skew_ps = {skew * 1e12:.2f}")
    print(f"vctrl_start_v = {vctrl[0]:.4f}")
    print(f"vctrl_end_v = {vctrl[-1]:.4f}")
    print(f"quadrature_rise_deg = {i_to_q:.3f}")
    worst = int(np.argmax(np.abs(pattern)))
    print(f"output_edge_worst_ps = {pattern[worst] * 1e12:+.2f}")
    print(f"output_edge_worst_index = {worst}")
    print("# ck_i edges after the pulse centre against the ideal clock (ps): "
          + " ".join(f"{x * 1e12:+.2f}" for x in pattern))
    for k, (jump, phase, flag, v) in enumerate(zip(jumps, free, wide, vctrl)):
        print(f"# edge {k:2d}  phase {phase * 360:8.2f} deg  correction {jump:+.5f} cycle"
              f"  wide {int(flag)}  vctrl {v:.4f} V")
    return {"errors": errors, "vctrl": vctrl, "offset": offset, "pulses": pulses,
            "ring": ring, "residual": residual}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--mode", choices=["loop", "model"], default="loop")
    parser.add_argument("--workdir", default="build/loop/run")
    parser.add_argument("--step", type=float, default=STEP,
                        help="largest time step of the pilot and loop runs")
    parser.add_argument("--cycles", type=int, default=None,
                        help=f"reference cycles of the loop run (default {CYCLES}, "
                             f"{CYCLES_AT['ss']} at ss)")
    parser.add_argument("--late-edge", type=int, default=LATE_EDGE,
                        help=f"first reference edge of the early step (default {LATE_EDGE})")
    parser.add_argument("--late-deg", type=float, default=LATE_DEG,
                        help="phase error the step aims at, behind the settled phase "
                             f"(default {LATE_DEG:.0f})")
    args = parser.parse_args()
    if not -180 < args.late_deg < 0:
        parser.error("--late-deg must lie between -180 and 0")
    if args.mode == "model":
        import model_bench
        workdir = os.environ.get("SIGNOFF_DIR") or args.workdir
        return model_bench.main(["--workdir", str(workdir)])
    loop_run(args)
    return 0


if __name__ == "__main__":
    sys.exit(main())
