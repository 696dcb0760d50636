# =============================================================================
# test_quadrature.py       known answers for the quadrature bench
# =============================================================================
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

import quadrature
import sim

CASES = Path(__file__).resolve().parent / "cases"
FOUT = 4.8e9
TOUT = 1 / FOUT
TREF = 1 / 400e6


def clock(lag_deg=0.0, cycles=40, start=0.3e-9):
    """Rising edges of a 4.8 GHz clock delayed by lag_deg of its period."""
    return start + (np.arange(cycles) + lag_deg / 360) * TOUT


# -----------------------------------------------------------------------------
# I to Q error
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("lag, expected", [(93.0, 3.0), (86.5, -3.5), (100.0, 10.0)])
def test_quadrature_error_known_answer(lag, expected):
    error = quadrature.quadrature_error_deg(clock(), clock(lag), 0.0, 1e-8)
    assert error == pytest.approx(expected, abs=1e-9)


def test_quadrature_error_of_swapped_outputs():
    # Q leads by 93 deg when I and Q are swapped, so I to Q reads 267 deg
    error = quadrature.quadrature_error_deg(clock(93.0), clock(), 0.0, 1e-8)
    assert error == pytest.approx(177.0, abs=1e-9)


def test_quadrature_error_uses_the_window_only():
    i_edges = clock(cycles=60)
    q_edges = np.concatenate([clock(95.0, 30), clock(92.0, 60)[30:]])
    middle = i_edges[30]
    assert quadrature.quadrature_error_deg(i_edges, q_edges, middle, 1) == pytest.approx(2.0)
    assert quadrature.quadrature_error_deg(i_edges, q_edges, 0, middle) == pytest.approx(5.0)


@pytest.mark.parametrize("fault", ["empty_q", "nan", "backwards", "no_window", "late_q"])
def test_quadrature_error_rejects_bad_input(fault):
    i_edges, q_edges, start, stop = clock(), clock(93.0), 0.0, 1e-8
    if fault == "empty_q":
        q_edges = np.array([])
    elif fault == "nan":
        q_edges = q_edges.copy()
        q_edges[3] = np.nan
    elif fault == "backwards":
        i_edges = i_edges[::-1]
    elif fault == "no_window":
        start, stop = 1e-6, 2e-6
    elif fault == "late_q":
        q_edges = q_edges[:5]
    with pytest.raises(ValueError):
        quadrature.quadrature_error_deg(i_edges, q_edges, start, stop)


# -----------------------------------------------------------------------------
# Duty cycle
# -----------------------------------------------------------------------------
def test_duty_known_answer():
    rises = clock()
    falls = clock(0.4 * 360)
    assert quadrature.duty_pct(rises, falls, 0.0, 1e-8) == pytest.approx(40.0)


def test_duty_with_edges_swapped():
    rises = clock()
    falls = clock(0.4 * 360)
    assert quadrature.duty_pct(falls, rises, 0.0, 1e-8) == pytest.approx(60.0)


def test_duty_uses_whole_periods_in_the_window():
    rises = clock(cycles=60)
    falls = np.concatenate([clock(0.45 * 360, 60)[:30], clock(0.55 * 360, 60)[30:]])
    assert quadrature.duty_pct(rises, falls, rises[30], rises[50]) == pytest.approx(55.0)
    assert quadrature.duty_pct(rises, falls, rises[5], rises[30]) == pytest.approx(45.0)


@pytest.mark.parametrize("fault", ["missing_fall", "extra_fall", "no_period", "nan"])
def test_duty_rejects_bad_input(fault):
    rises, falls, start, stop = clock(), clock(180.0), 0.0, 1e-8
    if fault == "missing_fall":
        falls = np.delete(falls, 7)
    elif fault == "extra_fall":
        falls = np.sort(np.append(falls, rises[7] + 0.1 * TOUT))
    elif fault == "no_period":
        start, stop = rises[3], rises[3] + 0.5 * TOUT
    elif fault == "nan":
        rises = rises.copy()
        rises[2] = np.nan
    with pytest.raises(ValueError):
        quadrature.duty_pct(rises, falls, start, stop)


# -----------------------------------------------------------------------------
# Park
# -----------------------------------------------------------------------------
def test_window_frequency_known_answer():
    edges = clock(cycles=40)
    assert quadrature.window_frequency(edges, 1.03e-9, TREF) == pytest.approx(FOUT, rel=1e-9)
    assert quadrature.window_frequency(edges[::2], 1.03e-9, TREF) == pytest.approx(FOUT / 2,
                                                                                   rel=1e-9)


@pytest.mark.parametrize("speed", [1.0, 1.01, 0.5])
def test_park_window_reads_the_ring_frequency(speed):
    # the park window alone: a ring 1 % fast or at half speed reads so
    edges = clock(cycles=40) / speed
    found = quadrature.window_frequency(edges, quadrature.PARK_REF, quadrature.PARK_SPAN)
    assert found == pytest.approx(FOUT * speed, rel=1e-9)


def test_park_run_ends_one_slow_edge_after_its_window():
    # a seed 20 % slow still has an edge between the window's end and the stop
    period = 1.2 * TOUT
    end = quadrature.PARK_REF + quadrature.PARK_SPAN
    stop = end + quadrature.PARK_TAIL / quadrature.TARGET
    assert stop - end > period and quadrature.PARK_SPAN >= 6 * TOUT


def test_window_frequency_outside_the_train_fails():
    with pytest.raises(ValueError):
        quadrature.window_frequency(clock(cycles=10), 1e-9, TREF)


@pytest.mark.parametrize("order", [0, 1])
def test_secant_known_answer_in_both_orders(order):
    points = [(0.35, 4.70e9), (0.40, 4.90e9)]
    (v_a, f_a), (v_b, f_b) = points[order], points[1 - order]
    assert quadrature.secant(v_a, f_a, v_b, f_b, 4.8e9) == pytest.approx(0.375)


@pytest.mark.parametrize("points", [(0.35, 4.7e9, 0.35, 4.9e9), (0.35, 4.7e9, 0.4, 4.7e9),
                                    (0.35, math.nan, 0.4, 4.9e9)])
def test_secant_rejects_points_without_gain(points):
    with pytest.raises(ValueError):
        quadrature.secant(*points, 4.8e9)


def test_predicted_edges_between_two_runs():
    slow, fast = clock(cycles=8), clock(cycles=8) * 0.98
    assert quadrature.predict_edges(slow, fast, 0.3, 0.4, 0.3) == pytest.approx(slow)
    assert quadrature.predict_edges(slow, fast, 0.3, 0.4, 0.35) == pytest.approx(0.99 * slow)
    # unequal lengths use the common edges
    assert len(quadrature.predict_edges(slow, fast[:6], 0.3, 0.4, 0.35)) == 6


@pytest.mark.parametrize("v, nearer", [(0.45, "fast"), (0.25, "slow")])
def test_predicted_edges_outside_the_runs_are_the_nearer_runs(v, nearer):
    slow, fast = clock(cycles=8), clock(cycles=8) * 0.98
    runs = {"slow": slow, "fast": fast}
    assert quadrature.predict_edges(slow, fast, 0.3, 0.4, v) == pytest.approx(runs[nearer])
    # the same with the runs given in the other order
    assert quadrature.predict_edges(fast, slow, 0.4, 0.3, v) == pytest.approx(runs[nearer])


def test_predicted_edges_need_edges():
    with pytest.raises(ValueError):
        quadrature.predict_edges(clock(cycles=3), clock(cycles=3), 0.3, 0.4, 0.35)


def test_first_reference_lands_the_pulse_on_a_ring_edge():
    edges = clock(cycles=5, start=0.2e-9)
    delay = 80e-12
    ref = quadrature.first_reference(edges, 1.2e-9, delay)
    centre = ref + delay
    phase = (centre - 0.2e-9) / TOUT
    assert phase == pytest.approx(round(phase), abs=1e-9)
    assert 1.2e-9 <= ref < 1.2e-9 + TOUT
    # an aim inside the train takes the next known edge
    assert quadrature.first_reference(edges, 0.5e-9, delay) == pytest.approx(
        0.2e-9 + 2 * TOUT - delay)


# -----------------------------------------------------------------------------
# Corrections and worst seed
# -----------------------------------------------------------------------------
def jumping_ring(jumps, first=1.3e-9):
    """Ring edges at 4.8 GHz that jump by jumps[k] cycles at each pulse."""
    pulses = first + np.arange(len(jumps)) * TREF
    t = np.arange(0.2e-9, pulses[-1] + 1.2e-9, TOUT / 64)
    count = FOUT * t + np.array([np.sum(jumps[pulses <= x]) for x in t])
    whole = np.floor(count)
    index = np.nonzero(np.diff(whole) > 0)[0]
    edges = t[index] + (whole[index + 1] - count[index]) / FOUT
    return pulses, edges


@pytest.mark.parametrize("jumps, expected", [
    ([0.05, 0.01, 0.0, 0.004, -0.008, 0.002], 0.008 * 360),
    ([0.05, 0.01, 0.0, 0.002, 0.004, -0.008], 0.008 * 360),
    ([0.0, 0.0, 0.0, 0.01, 0.0, 0.0], 0.01 * 360),
])
def test_residual_is_largest_of_the_last_corrections(jumps, expected):
    pulses, edges = jumping_ring(np.array(jumps))
    assert quadrature.residual_deg(pulses, edges, 3) == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("errors, seed", [
    ({"seed00": -3.0, "seed01": 2.0}, "seed00"),
    ({"seed00": 2.0, "seed01": -3.0}, "seed01"),
    ({"seed00": 1.0, "seed01": 3.5}, "seed01"),
    ({"seed00": 3.5, "seed01": 1.0}, "seed00"),
])
def test_worst_seed_by_magnitude_in_both_orders(errors, seed):
    assert quadrature.worst_seed(errors) == (seed, errors[seed])


@pytest.mark.parametrize("errors", [{}, {"seed00": math.nan, "seed01": 1.0}])
def test_worst_seed_rejects_bad_input(errors):
    with pytest.raises(ValueError):
        quadrature.worst_seed(errors)


# -----------------------------------------------------------------------------
# Injected run
# -----------------------------------------------------------------------------
def square(theta, duty, vdd=0.7):
    """Clock that is high where sin(theta) exceeds cos(pi duty)."""
    return vdd / 2 * (1 + np.tanh(20 * (np.sin(theta) - math.cos(math.pi * duty))))


def injected_table(duty_i=0.51, duty_q=0.49, skew_deg=1.0, jump=0.004, vdd=0.7):
    """Ring, replica and outputs of a locked run with known figures. Q lags
    I by 90 + skew_deg, and the ring jumps by `jump` cycles at each pulse."""
    # The pulses fall between the Q rise and the I fall, where a jump moves
    # neither lag.
    first = 1.328125e-9
    t = np.arange(0.0, first + 11 * TREF + 1.2e-9, 2e-12)
    pulses = first + np.arange(12) * TREF
    count = FOUT * t + jump * np.searchsorted(pulses, t, side="right")
    theta = 2 * np.pi * count
    ring = 0.125 * np.sin(theta)
    replica = 0.125 * np.sin(2 * np.pi * (t - first) / TREF)
    lag = math.radians(90 + skew_deg)
    return {"time": t,
            "v(ph0)": 0.25 + ring, "v(ph4)": 0.25 - ring,
            "v(rep)": 0.25 + replica, "v(repb)": 0.25 - replica,
            "v(vtop)": np.full_like(t, 0.5),
            "v(ck_i)": square(theta, duty_i, vdd),
            "v(ck_q)": square(theta - lag, duty_q, vdd),
            "v(ck_ib)": square(theta - np.pi, 0.50, vdd),
            "v(ck_qb)": square(theta - np.pi - lag, 0.52, vdd)}


def test_injected_figures_known_answer():
    found = quadrature.injected_figures(injected_table(), 0.7, 1.2e-9)
    # rising lag 90 + 180 (0.51 - 0.49) + 1, falling 90 - 3.6 + 1
    assert found["rise_deg"] == pytest.approx(4.6, abs=0.1)
    assert found["fall_deg"] == pytest.approx(-2.6, abs=0.1)
    assert found["error_deg"] == pytest.approx(1.0, abs=0.1)
    assert found["duty_ck_i"] == pytest.approx(51.0, abs=0.05)
    assert found["duty_ck_q"] == pytest.approx(49.0, abs=0.05)
    assert found["duty_ck_ib"] == pytest.approx(50.0, abs=0.05)
    assert found["duty_ck_qb"] == pytest.approx(52.0, abs=0.05)
    assert found["residual_deg"] == pytest.approx(0.004 * 360, abs=0.02)


@pytest.mark.parametrize("skew", [-2.5, 3.0])
def test_injected_error_is_the_skew_whatever_the_duty(skew):
    for duty_i, duty_q in ((0.49, 0.51), (0.51, 0.49), (0.5, 0.5)):
        found = quadrature.injected_figures(
            injected_table(duty_i=duty_i, duty_q=duty_q, skew_deg=skew), 0.7, 1.2e-9)
        assert found["error_deg"] == pytest.approx(skew, abs=0.1)
        assert found["rise_deg"] - found["fall_deg"] == pytest.approx(
            360 * (duty_i - duty_q), abs=0.1)


@pytest.mark.parametrize("fault", ["missing_vector", "short_run", "nan", "dead_q"])
def test_injected_figures_reject_bad_runs(fault):
    table = injected_table()
    if fault == "missing_vector":
        del table["v(ck_qb)"]
    elif fault == "short_run":
        keep = table["time"] < 1.33e-9 + (quadrature.EDGES - 1.5) * TREF
        table = {k: v[keep] for k, v in table.items()}
    elif fault == "nan":
        table["v(ck_i)"][5000] = np.nan
    elif fault == "dead_q":
        table["v(ck_q)"] = np.zeros_like(table["time"])
    with pytest.raises((ValueError, sim.SimError)):
        quadrature.injected_figures(table, 0.7, 1.2e-9)


# -----------------------------------------------------------------------------
# Mismatch netlists
# -----------------------------------------------------------------------------
def cells_case(name="quadrature_cells.sp"):
    return quadrature.subcircuits((CASES / name).read_text())


def test_subcircuits_and_devices_of_a_case():
    cells = cells_case()
    assert sorted(cells) == ["inverter", "pair"]
    assert quadrature.devices(cells["inverter"][1]) == [("Np1", 4), ("Nn1", 1)]


@pytest.mark.parametrize("name", ["quadrature_cells_unended.sp", "quadrature_cells_nofin.sp"])
def test_garbled_cells_fail(name):
    with pytest.raises(ValueError):
        quadrature.devices(cells_case(name)["inverter"][1])


def test_device_with_delvtrand_already_fails():
    body = ["Nn1 out in vss vss nmos_lvt l=21n nfin=2 delvtrand=0.01"]
    with pytest.raises(ValueError):
        quadrature.devices(body)


def test_shift_sigma_scales_with_fins():
    many = {"wide": (".subckt wide a", [f"Nw{k} a a 0 0 nmos_lvt nfin=4" for k in range(3000)]),
            "thin": (".subckt thin a", [f"Nt{k} a a 0 0 nmos_lvt nfin=1" for k in range(3000)])}
    shifts = quadrature.draw_shifts(many, 0, instances=[("xw", "wide"), ("xt", "thin")])
    wide = np.std(list(shifts["xw"].values()))
    thin = np.std(list(shifts["xt"].values()))
    assert wide == pytest.approx(0.006, rel=0.05)
    assert thin == pytest.approx(0.012, rel=0.05)


def test_shifts_are_fixed_per_seed_index():
    cells = cells_case()
    instances = [("xa", "inverter"), ("xb", "inverter"), ("xp", "pair")]
    first = quadrature.draw_shifts(cells, 3, instances=instances)
    assert first == quadrature.draw_shifts(cells, 3, instances=instances)
    assert first != quadrature.draw_shifts(cells, 4, instances=instances)
    # every instance draws its own shifts
    assert first["xa"] != first["xb"]


def test_shifts_of_a_missing_cell_fail():
    with pytest.raises(ValueError):
        quadrature.draw_shifts(cells_case(), 0, instances=[("xr", "ring")])


def test_one_side_keeps_its_shifts_and_zeroes_the_rest():
    cells = cells_case()
    instances = [("xa", "inverter"), ("xp", "pair")]
    shifts = quadrature.draw_shifts(cells, 1, instances=instances)
    side = quadrature.keep_side(shifts, ("pair",), instances=instances)
    assert side["xp"] == shifts["xp"]
    assert set(side["xa"].values()) == {0.0}


def test_mismatch_netlist_renames_and_shifts_every_device():
    cells = cells_case()
    instances = [("xa", "inverter"), ("xp", "pair")]
    shifts = quadrature.draw_shifts(cells, 2, instances=instances)
    text, names = quadrature.mismatch_netlist(cells, shifts, instances=instances)
    assert names == {"xa": "inverter_xa", "xp": "pair_xp"}
    copies = quadrature.subcircuits(text)
    assert sorted(copies) == ["inverter_xa", "pair_xp"]
    body = copies["inverter_xa"][1]
    assert f"delvtrand={shifts['xa']['Nn1']:.6f}" in body[1]
    assert "nfin=1" in body[1] and "pdej=0.054u" in body[1]
    assert copies["inverter_xa"][0].split()[2:] == ["in", "out", "vdd", "vss"]


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------
def test_deck_takes_corner_parameters_and_copies():
    template = quadrature.TEMPLATE.read_text()
    deck = quadrature.make_deck(template, "* corner here\n", {"vctrl": 0.3712, "inj_on": 0},
                                ["v(ck_i)"], {"xring": "ring_xring", "xoutQ": "outbuf_xoutq"})
    assert "* corner here" in deck and "pre_osdi" not in deck
    assert ".param vctrl = 0.3712" in deck and ".param inj_on = 0" in deck
    assert any(line.startswith("xring") and line.endswith("ring_xring")
               for line in deck.splitlines())
    assert any(line.startswith("xoutQ") and line.endswith("outbuf_xoutq")
               for line in deck.splitlines())
    assert "wrdata out.txt v(ck_i)" in deck and "plot" not in deck
    assert deck.count(".control") == 1 and ".tran" in deck
    # only the written vectors are kept, and the save comes before the run
    control = deck[deck.index(".control"):]
    assert control.index("save v(ck_i)\n") < control.index("\nrun\n")


def test_deck_by_hand_includes_every_cell_it_instantiates():
    template = quadrature.TEMPLATE.read_text()
    block = template[:template.index("* end of corner and cells")]
    included = {Path(line.split()[1]).stem for line in block.splitlines()
                if line.lower().startswith(".include ../spice/")}
    used = {words[-1] for words in map(str.split, quadrature.statements(template))
            if words and words[0].lower().startswith("x")}
    assert used and used <= included


def test_operating_point_deck_keeps_every_node():
    template = quadrature.TEMPLATE.read_text()
    deck = quadrature.make_deck(template, "", {}, ["all"], {}, analysis="op")
    control = deck[deck.index(".control"):]
    assert "\nop\n" in control and "wrdata out.txt all" in control
    assert "save" not in control


def test_replica_tap_drives_only_the_reference_buffer():
    # the outbuf that hung on ref_tap is gone from the chip, and with it ref_dum
    lines = [line.split() for line in sim.statements(quadrature.TEMPLATE.read_text())]
    on_ref = [words for words in lines if words and "ref_tap" in words[1:]]
    assert [(words[0], words[-1]) for words in on_ref] == [("xtapref", "tapstage"),
                                                           ("xdivbr", "divbuf")]
    assert not any("ref_dum" in words for words in lines)


def test_every_divider_buffer_output_carries_the_divider_load():
    # bare dummy outputs rang under trap at ff and nearly doubled the iterations
    lines = [line.split() for line in quadrature.TEMPLATE.read_text().splitlines()]
    outputs = [words[2] for words in lines if words and words[-1] == "divbuf"
               and words[1] != "ref_tap"]
    loads = {words[1]: words[3] for words in lines if len(words) == 4
             and words[0].lower().startswith("c") and words[2] == "0"}
    assert sorted(outputs) == ["div_ck", "div_d1", "div_d2", "div_d3", "div_d5", "div_d7"]
    assert [loads.get(node) for node in outputs] == ["1f"] * 6


def test_every_tap_drives_the_divider_clock_buffer():
    # the divider's clock input on tap0 alone left ck_i 12 deg early at ss
    lines = [line.split() for line in quadrature.TEMPLATE.read_text().splitlines()]
    buffered = sorted(words[1] for words in lines if words and words[-1] == "divbuf")
    assert buffered == ["ref_tap", "tap0", "tap1", "tap2", "tap3", "tap5", "tap7"]


def test_outputs_come_from_the_odd_taps():
    lines = [line.split() for line in sim.statements(quadrature.TEMPLATE.read_text())]
    buffers = {words[2]: words[1] for words in lines if words and words[-1] == "outbuf"}
    assert buffers == {"ck_i": "tap1", "ck_q": "tap3", "ck_ib": "tap5", "ck_qb": "tap7"}
    assert sorted(buffers) == sorted(quadrature.OUTPUTS)


@pytest.mark.parametrize("path", [quadrature.TEMPLATE, sim.CELL_DIR / "jacamar.sp"],
                         ids=lambda p: p.name)
def test_every_crossing_stage_and_buffer_draws_its_mismatch(path):
    # the whole-loop seed run puts these draws on the top level's instances
    lines = [line.split() for line in sim.statements(path.read_text())]
    present = sorted((words[0].lower(), words[-1]) for words in lines
                     if words[0][0].lower() == "x"
                     and words[-1] in ("ring", "bias", "tapstage", "outbuf"))
    drawn = sorted((instance.lower(), cell) for instance, cell in quadrature.MISMATCHED)
    assert present == drawn


@pytest.mark.parametrize("fault", ["param", "instance", "marker"])
def test_deck_rejects_what_the_template_lacks(fault):
    template = quadrature.TEMPLATE.read_text()
    params, copies = {"vctrl": 0.3}, {}
    if fault == "param":
        params = {"vtune": 0.3}
    elif fault == "instance":
        copies = {"xring9": "ring_x"}
    elif fault == "marker":
        template = template.replace("* end of corner and cells", "")
    with pytest.raises(ValueError):
        quadrature.make_deck(template, "", params, ["v(ck_i)"], copies)


# -----------------------------------------------------------------------------
# Seed selection
# -----------------------------------------------------------------------------
def test_only_takes_named_seeds_in_seed_order():
    assert quadrature.seed_list("seed11,seed05") == ["seed05", "seed11"]
    assert quadrature.seed_list(" seed05 , seed05,seed15") == ["seed05", "seed15"]


def test_first_seeds_without_only():
    assert quadrature.seed_list(None) == quadrature.SEEDS
    assert quadrature.seed_list(None, 3) == ["seed00", "seed01", "seed02"]


@pytest.mark.parametrize("only, count", [("seed16", 16), ("seed1", 16), ("", 16),
                                         (",", 16), ("seed05;seed11", 16),
                                         (None, 0), (None, 17)])
def test_bad_seed_selection_fails(only, count):
    with pytest.raises(ValueError):
        quadrature.seed_list(only, count)


# -----------------------------------------------------------------------------
# Operating point and park
# -----------------------------------------------------------------------------
def test_start_point_is_the_first_time_point_as_nodeset():
    table = sim.read_table(CASES / "quadrature_startpoint.txt", stop=18e-12)
    point = quadrature.first_point(table)
    assert point["vtop"] == pytest.approx(0.4496) and point["xring.ph0"] == pytest.approx(0.012)
    assert "time" not in point
    lines = quadrature.nodeset(point).splitlines()
    assert lines == [".nodeset v(vdd)=0.7", ".nodeset v(vtop)=0.4496",
                     ".nodeset v(xring.ph0)=0.012"]


def test_start_point_of_a_garbled_or_empty_run_fails():
    with pytest.raises(sim.SimError):
        sim.read_table(CASES / "quadrature_startpoint_garbled.txt")
    with pytest.raises(sim.SimError):
        quadrature.first_point({"time": np.array([0.0, 6e-12])})


def test_operating_point_gives_plain_nodes_as_nodeset():
    point = sim.read_operating_point(CASES / "quadrature_op.txt")
    assert point["vtop"] == pytest.approx(0.4496)
    lines = quadrature.nodeset(point).splitlines()
    assert lines == [".nodeset v(vdd)=0.7", ".nodeset v(vtop)=0.4496",
                     ".nodeset v(xring.ph0)=0.012"]


@pytest.mark.parametrize("name", ["quadrature_op_garbled.txt", "quadrature_op_truncated.txt",
                                  "quadrature_op_missing.txt"])
def test_bad_operating_point_fails(name):
    with pytest.raises(sim.SimError):
        sim.read_operating_point(CASES / name)


def free_point(vctrl, freq, vtop, band=11):
    return {"vctrl": vctrl, "freq": freq, "vtop": vtop, "centre_delay": 80e-12, "band": band,
            "edges": clock(cycles=6, start=0.2e-9) * 4.8e9 / freq}


@pytest.mark.parametrize("order", [0, 1])
def test_park_point_on_the_secant_in_both_orders(order):
    points = [free_point(0.35, 4.70e9, 0.49), free_point(0.40, 4.90e9, 0.51)]
    found = quadrature.park_point(points[order], points[1 - order], 0.7, "case")
    assert found["vctrl"] == pytest.approx(0.375)
    assert found["kv"] == pytest.approx(4e9)
    assert found["vtop"] == pytest.approx(0.50)
    assert found["vtop_slope"] == pytest.approx(0.4)
    assert found["edges"] == pytest.approx(0.5 * (points[0]["edges"] + points[1]["edges"]))


@pytest.mark.parametrize("points", [
    (free_point(0.35, 4.00e9, 0.49), free_point(0.40, 4.05e9, 0.51)),
    # the secant lands at 0.19 V, under the pump's range
    (free_point(0.25, 4.86e9, 0.49), free_point(0.30, 4.91e9, 0.51)),
])
def test_park_point_out_of_range_fails(points):
    with pytest.raises(sim.SimError):
        quadrature.park_point(points[0], points[1], 0.7, "case")


def test_park_points_in_two_bands_fail():
    with pytest.raises(ValueError):
        quadrature.park_point(free_point(0.35, 4.7e9, 0.49),
                              free_point(0.40, 4.9e9, 0.51, band=12), 0.7, "case")


@pytest.mark.parametrize("order", [0, 1])
@pytest.mark.parametrize("freqs, step", [((4.86e9, 4.91e9), 1), ((4.60e9, 4.62e9), -1)])
def test_park_point_out_of_range_says_which_band_to_try(order, freqs, step):
    # fast at the bottom of the range: more capacitance (+1); slow at the top: less
    points = [free_point(0.25, freqs[0], 0.49), free_point(0.30, freqs[1], 0.51)]
    with pytest.raises(quadrature.OutOfRange) as miss:
        quadrature.park_point(points[order], points[1 - order], 0.7, "case")
    assert miss.value.step == step


class FakeSearch:
    """Nominal ring at the preset: the target at band 30, 2 % slower a code."""

    def frequency(self, code, preset):
        return 4.8e9 * (1 - 0.02 * (code - 30))


def fake_bench(curve, runs):
    """A bench whose free runs follow curve(band, vctrl) without ngspice,
    logging every run's name into runs."""
    bench = object.__new__(quadrature.Quadrature)
    bench.vdd, bench.band, bench.preset, bench.search = 0.7, 30, 0.35, FakeSearch()
    bench.held_vtop = lambda name, vctrl, vrep, shifts, release=0.0: 0.49

    def free_run(name, band, vctrl, vtop, shifts):
        runs.append(name)
        point = free_point(vctrl, curve(band, vctrl), 0.49 + 0.4 * (vctrl - 0.35), band)
        point["held"] = 0.49
        return point
    bench.free_run = free_run
    return bench


NOMINAL = {"free": 4.8e9 * 1.15, "kv": 0.8 * 4.8e9, "vtop_slope": 0.4,
           "vrep_start": 0.5, "release": 0.0}


def test_park_moves_to_the_neighbour_band_when_the_secant_leaves_the_range():
    # band 30 is 3 % fast even at 0.2 V, band 31 is 5 % slower and parks at 0.2293 V
    def curve(band, vctrl):
        return 4.8e9 * (1.03 + 0.8 * (vctrl - 0.2)) * (0.95 if band == 31 else 1.0)
    runs = []
    parked = fake_bench(curve, runs).park("seed", None, 0.35, NOMINAL)
    assert parked["band"] == 31
    assert parked["vctrl"] == pytest.approx(0.2 + (1 / 0.95 - 1.03) / 0.8, abs=1e-6)
    assert runs == ["seed_park_a", "seed_band30_park_b", "seed_band31_park_a",
                    "seed_band31_park_b", "seed_band31_park_c"]


def test_park_gives_up_when_no_band_parks():
    def curve(band, vctrl):
        return 4.8e9 * (1.2 + 0.8 * (vctrl - 0.2))
    runs = []
    with pytest.raises(quadrature.OutOfRange):
        fake_bench(curve, runs).park("seed", None, 0.35, NOMINAL)
    # the corner band's first run, then three bands tried from the search's choice
    assert runs[:2] == ["seed_park_a", "seed_band36_park_a"]
    assert [name for name in runs if name.endswith("park_b")] == [
        "seed_band36_park_b", "seed_band37_park_b", "seed_band38_park_b"]


def test_park_reruns_a_bent_curve_at_most_twice():
    # gain falls to a tenth below 0.3 V, so every secant lands far from its last run
    def curve(band, vctrl):
        knee = min(vctrl, 0.3) - 0.3
        return 4.8e9 * (1.0 + 0.8 * (vctrl - 0.3) - 0.72 * knee + 0.1 * (0.35 - 0.3))
    runs = []
    fake_bench(curve, runs).park("seed", None, 0.35, {**NOMINAL, "free": 4.8e9 * 1.08})
    assert runs[-2:] == ["seed_band30_park_c", "seed_band30_park_d"]
    assert len(runs) == 4


def test_park_in_the_corner_band_needs_no_rerun_on_a_straight_curve():
    def curve(band, vctrl):
        return 4.8e9 * (1.0 + 0.8 * (vctrl - 0.34))
    runs = []
    parked = fake_bench(curve, runs).park("seed", None, 0.35, {**NOMINAL, "free": 4.8e9 * 1.008})
    assert parked["band"] == 30 and parked["vctrl"] == pytest.approx(0.34, abs=1e-6)
    assert runs == ["seed_park_a", "seed_band30_park_b"]


@pytest.mark.parametrize("gain", [0.4, 2.0])
@pytest.mark.parametrize("miss, runs_expected", [(0.0008, 2), (-0.0008, 2), (0.0012, 3),
                                                  (-0.0012, 3)])
def test_park_reruns_only_a_secant_from_a_run_off_by_over_the_check(gain, miss,
                                                                    runs_expected):
    # a straight curve, first run 1 % fast, and a nominal gain that lands the
    # second run `miss` off the target: the check is in frequency, whatever
    # the gain (0.08 % is 2 mV at the low gain, 0.12 % is 0.6 mV at the high)
    def curve(band, vctrl):
        return 4.8e9 * (1.01 + gain * (vctrl - 0.35))
    runs = []
    nominal = {**NOMINAL, "free": 4.8e9 * 1.01, "kv": 4.8e9 * gain / (1 - miss / 0.01)}
    parked = fake_bench(curve, runs).park("seed", None, 0.35, nominal)
    assert len(runs) == runs_expected
    assert parked["vctrl"] == pytest.approx(0.35 - 0.01 / gain, abs=1e-6)


def test_park_leaves_a_band_whose_curve_flattens_short_of_the_target():
    # as seed03 at ff: band 30 flattens 0.15 % fast below 0.27 V, so a park
    # there would correct about 6.5 deg an edge; the check sends the seed on
    # to a band that reaches the target
    def curve(band, vctrl):
        floor = 0.0015 + 0.009 * np.log1p(np.exp((vctrl - 0.27) / 0.01))
        return 4.8e9 * (1 + floor) * (1 - 0.05 * (band - 30))
    runs = []
    parked = fake_bench(curve, runs).park("seed", None, 0.35,
                                          {**NOMINAL, "free": 4.8e9, "kv": 0.9 * 4.8e9})
    assert parked["band"] != 30 and "seed_band30_park_e" in runs
    assert abs(curve(parked["band"], parked["vctrl"]) / 4.8e9 - 1) < 0.001


@pytest.mark.parametrize("offset", [0.15, -0.15])
def test_park_skips_the_corner_band_for_a_seed_far_off(offset):
    # the Newton step lands in range on a steep curve, but a seed 15 % off goes
    # straight to the band that the search chooses
    def curve(band, vctrl):
        return 4.8e9 * (1 + offset) * (1 - 0.02 * (band - 30)) * (1 + 2.0 * (vctrl - 0.35))
    runs = []
    bench = fake_bench(curve, runs)
    parked = bench.park("seed", None, 0.35, {**NOMINAL, "free": 4.8e9, "kv": 2.0 * 4.8e9})
    band = quadrature.band_for_seed(1 + offset, lambda code: FakeSearch().frequency(code, 0.35))
    assert band != 30 and parked["band"] == band
    assert runs == ["seed_park_a", f"seed_band{band:02d}_park_a", f"seed_band{band:02d}_park_b"]


@pytest.mark.parametrize("offset", [0.10, -0.10])
def test_park_tries_the_corner_band_for_a_seed_near(offset):
    # 10 % off with the Newton step in range: the corner's band first
    def curve(band, vctrl):
        return 4.8e9 * (1 + offset) * (1 - 0.02 * (band - 30)) * (1 + 2.0 * (vctrl - 0.35))
    runs = []
    parked = fake_bench(curve, runs).park("seed", None, 0.35,
                                          {**NOMINAL, "free": 4.8e9, "kv": 2.0 * 4.8e9})
    assert parked["band"] == 30
    assert runs[:2] == ["seed_park_a", "seed_band30_park_b"]
    assert parked["vctrl"] == pytest.approx(0.35 + (1 / (1 + offset) - 1) / 2.0, abs=1e-6)


@pytest.mark.parametrize("name, expected", [("quadrature_log_opfail.txt", True),
                                            ("quadrature_log_stepfail.txt", False),
                                            ("quadrature_log_tranop_stepfail.txt", True)])
def test_start_failed_tells_the_op_from_the_transient(name, expected):
    assert quadrature.start_failed((CASES / name).read_text()) is expected


def test_start_failed_on_an_empty_log_is_false():
    assert quadrature.start_failed("") is False


def test_with_supplies_holds_vtop_beside_vrep():
    deck = quadrature.make_deck(quadrature.TEMPLATE.read_text(), "", {}, ["v(ck_i)"], {})
    held = quadrature.with_supplies(deck)
    assert ".ic v(vrep)={vrep0} v(vtop)={vrep0+2m}" in held.splitlines()
    assert held.replace(" v(vtop)={vrep0+2m}", "") == deck


def test_with_supplies_needs_the_vrep_ic():
    with pytest.raises(ValueError):
        quadrature.with_supplies(".options method=trap\n.end\n")


def fake_run(outcomes, decks):
    """Stands in for sim.run: each call takes the next outcome, 'op' (a
    failed op), 'tran' (a failed transient) or 'ok' (a table to 1 ns)."""
    def run(deck, workdir, name, timeout=3600):
        decks.append(deck)
        outcome = outcomes.pop(0)
        log = {"op": (CASES / "quadrature_log_opfail.txt").read_text(),
               "tran": (CASES / "quadrature_log_stepfail.txt").read_text(),
               "ok": "jacamar_done\n"}[outcome]
        (Path(workdir) / f"{name}.log").write_text(log)
        if outcome != "ok":
            raise sim.SimError(f"{name}: {outcome}")
        (Path(workdir) / "out.txt").write_text("time v(vtop)\n0 0.5\n5e-10 0.5\n1e-9 0.5\n")
        return log, 1.0
    return run


@pytest.mark.parametrize("outcomes, restarts", [(["ok"], [1, 0, 0, 0]),
                                                (["op", "ok"], [0, 1, 0, 0]),
                                                (["op", "op", "ok"], [0, 0, 1, 0]),
                                                (["op", "op", "op", "ok"], [0, 0, 0, 1])])
def test_a_failed_op_starts_again(tmp_path, monkeypatch, outcomes, restarts):
    decks = []
    monkeypatch.setattr(sim, "run", fake_run(list(outcomes), decks))
    bench = quadrature.Quadrature(tmp_path, 6e-12)
    bench.guess = {0: ".nodeset v(vtop)=0.5\n"}
    bench.simulate("case", {"inj_on": 0}, 1e-9, ["v(vtop)"], None, "park")
    assert bench.restarts == restarts and bench.runs["park"] == 1
    assert ".nodeset" in decks[0] and all(".nodeset" not in deck for deck in decks[1:])
    assert all("v(vtop)={vrep0+2m}" in deck for deck in decks[2:])
    assert all("v(vtop)" not in deck.split(".ic", 1)[1].splitlines()[0] for deck in decks[:2])
    # only the last start shunts the nodes
    assert all("rshunt=1e12" in deck for deck in decks[:3])
    assert all("rshunt=1e10" in deck for deck in decks[3:])


def test_later_runs_of_a_seed_and_band_begin_where_the_last_succeeded(tmp_path, monkeypatch):
    decks = []
    monkeypatch.setattr(sim, "run", fake_run(["op", "op", "ok", "ok", "ok", "ok"], decks))
    bench = quadrature.Quadrature(tmp_path, 6e-12)
    bench.guess = {0: ".nodeset v(vtop)=0.5\n"}
    band30, band43 = quadrature.band_params(30), quadrature.band_params(43)
    for name, band in (("seed13_band43_park_a", band43), ("seed13_band43_park_b", band43),
                       ("seed13_park_a", band30), ("seed14_band43_park_a", band43)):
        bench.simulate(name, {"inj_on": 0, **band}, 1e-9, ["v(vtop)"], None, "park")
    assert bench.restarts == [2, 0, 2, 0]
    # the seed's second run in band 43 starts with vtop held, the others from the op
    assert "v(vtop)={vrep0+2m}" in decks[3] and ".nodeset" not in decks[3]
    assert ".nodeset" in decks[4] and ".nodeset" in decks[5]


def test_the_start_with_injection_begins_from_the_one_without(tmp_path, monkeypatch):
    decks = []

    def run(deck, workdir, name, timeout=3600):
        decks.append(deck)
        vtop = 0.5 + 0.01 * len(decks)
        rows = "".join(f"{k * 6e-12} {vtop + k * 0.1} 0.1\n" for k in range(4))
        (Path(workdir) / "out.txt").write_text("time vtop ph0\n" + rows)
        return "jacamar_done\n", 1.0
    monkeypatch.setattr(sim, "run", run)
    bench = quadrature.Quadrature(tmp_path, 6e-12)
    bench.band = 30
    bench.first_guess(0.35, 0.5)
    # short runs that keep every node, the second from the first's start
    assert all("\nrun\n" in deck and "wrdata out.txt all" in deck for deck in decks)
    assert ".nodeset" not in decks[0]
    assert ".nodeset v(vtop)=0.51\n" in decks[1]
    assert bench.guess == {0: ".nodeset v(vtop)=0.51\n.nodeset v(ph0)=0.1\n",
                           1: ".nodeset v(vtop)=0.52\n.nodeset v(ph0)=0.1\n"}


def test_a_failed_start_point_starts_again_with_vtop_held(tmp_path, monkeypatch):
    decks = []
    monkeypatch.setattr(sim, "run", fake_run(["op", "ok", "ok", "ok"], decks))
    bench = quadrature.Quadrature(tmp_path, 6e-12)
    bench.band = 30
    bench.first_guess(0.35, 0.5)
    # with no guess yet the default start is tried once, then vtop held, then
    # the point again from the held point's nodes with vtop free
    assert ".nodeset" not in decks[0] and "v(vtop)" not in decks[0].split(".ic", 1)[1][:40]
    assert "v(vtop)={vrep0+2m}" in decks[1] and ".nodeset" not in decks[1]
    assert ".nodeset" in decks[2] and "v(vtop)={vrep0+2m}" not in decks[2]
    assert ".nodeset" in decks[3]
    assert bench.restarts == [2, 0, 1, 0] and bench.runs["operating point"] == 3


@pytest.mark.parametrize("outcomes", [["tran"], ["op", "tran"], ["op", "op", "op", "op"]])
def test_a_failed_transient_or_a_fourth_failed_op_stops(tmp_path, monkeypatch, outcomes):
    monkeypatch.setattr(sim, "run", fake_run(list(outcomes), []))
    bench = quadrature.Quadrature(tmp_path, 6e-12)
    bench.guess = {0: ".nodeset v(vtop)=0.5\n"}
    with pytest.raises(sim.SimError):
        bench.simulate("case", {"inj_on": 0}, 1e-9, ["v(vtop)"], None, "park")


def nominal_band(code):
    """Nominal ring at the preset: 6.0 GHz at band 0, 40 MHz less a code."""
    return 6.0e9 - 0.04e9 * code


@pytest.mark.parametrize("ratio, expected", [
    (1.0, 30), (1.0001, 30), (1.13, 44), (0.9, 17), (1.5, 63), (0.5, 0)])
def test_band_for_seed_as_the_search_chooses(ratio, expected):
    # a fast seed (ratio above 1) needs more capacitance, a higher code
    assert quadrature.band_for_seed(ratio, nominal_band) == expected


@pytest.mark.parametrize("ratio, expected", [(1.13, 44), (0.9, 17)])
def test_band_for_seed_reuses_the_search_path(ratio, expected):
    # the corner's search tried 32, 16, 24, 28, 30 and 29; a seed walked
    # from band 30 would take 14 or 13 new codes
    asked = []

    def frequency(code):
        asked.append(code)
        return nominal_band(code)
    assert quadrature.band_for_seed(ratio, frequency) == expected
    new = set(asked) - {32, 16, 24, 28, 30, 29}
    assert len(new) <= 6 and len(set(asked)) <= 8


def test_band_for_seed_takes_the_nearer_neighbour():
    # 4.81 GHz to code 29, 4.77 GHz from 30: the nearer of the two is kept
    def frequency(code):
        return 4.81e9 if code <= 29 else 4.77e9
    assert quadrature.band_for_seed(1.0, frequency) == 29
    assert quadrature.band_for_seed(1.005, frequency) == 30


@pytest.mark.parametrize("ratio", [0.0, -1.0, math.nan])
def test_band_for_seed_rejects_bad_ratio(ratio):
    with pytest.raises(ValueError):
        quadrature.band_for_seed(ratio, nominal_band)


# -----------------------------------------------------------------------------
# Planted fault
# -----------------------------------------------------------------------------
LATCH_PATCH = Path(__file__).resolve().parent / "faults" / "ring_latch.patch"


def test_ring_latch_patch_says_what_it_is():
    assert "deliberate test bug" in LATCH_PATCH.read_text().splitlines()[0].lower()


def test_ring_latch_patch_makes_latches_as_strong_as_the_main_inverter(tmp_path):
    (tmp_path / "spice").mkdir()
    shutil.copy(sim.ROOT / "spice" / "ring.sp", tmp_path / "spice" / "ring.sp")
    proc = subprocess.run(["patch", "-p1", "-i", str(LATCH_PATCH)], cwd=tmp_path,
                          capture_output=True, text=True)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    assert "offset" not in proc.stdout and "fuzz" not in proc.stdout
    body = quadrature.subcircuits((tmp_path / "spice" / "ring.sp").read_text())["ring"][1]
    fins = dict(quadrature.devices(body))
    latches = [fins[f"Nl{kind}{k}"] for kind in "pn" for k in range(8)]
    mains = [fins[f"Nm{kind}{k}"] for kind in "pn" for k in range(8)]
    assert latches == mains


def test_design_latches_are_weaker_than_the_main_inverter():
    body = quadrature.subcircuits((sim.ROOT / "spice" / "ring.sp").read_text())["ring"][1]
    fins = dict(quadrature.devices(body))
    assert all(fins[f"Nl{kind}{k}"] < fins[f"Nm{kind}{k}"] for kind in "pn" for k in range(8))


def test_with_shunt_replaces_the_shunt_alone():
    deck = quadrature.make_deck(quadrature.TEMPLATE.read_text(), "", {}, ["v(ck_i)"], {})
    shunted = quadrature.with_shunt(deck)
    assert ".options method=trap rshunt=1e10" in shunted.splitlines()
    assert shunted.replace("rshunt=1e10", "rshunt=1e12") == deck


def test_with_shunt_needs_the_options_line():
    with pytest.raises(ValueError):
        quadrature.with_shunt(".tran 1p 1n\n.end\n")


def test_held_run_starts_again_from_the_held_level(tmp_path, monkeypatch):
    decks = []
    monkeypatch.setattr(sim, "run", fake_run(["op"] * 3 + ["ok"], decks))
    bench = quadrature.Quadrature(tmp_path, 6e-12)
    bench.band = 11
    vtop = bench.held_vtop("seed13_held", 0.367, 0.5046, None, release=0.023)
    assert vtop == pytest.approx(0.5)
    assert bench.low_starts == 1 and bench.runs["held"] == 1
    # without a guess, three starts at the running ring's vrep, then the
    # first again 23 mV lower
    assert len(decks) == 4
    assert all("0.50460" in deck for deck in decks[:3])
    assert "0.48160" in decks[3] and "0.50460" not in decks[3]


def test_held_run_without_a_release_fails_as_before(tmp_path, monkeypatch):
    monkeypatch.setattr(sim, "run", fake_run(["op"] * 3, []))
    bench = quadrature.Quadrature(tmp_path, 6e-12)
    bench.band = 11
    with pytest.raises(sim.SimError):
        bench.held_vtop("seed13_held", 0.367, 0.5046, None)
    assert bench.low_starts == 0


def _park_run(vctrl, freq, band=11):
    edges = 1e-9 + np.arange(8) / freq
    return {"vctrl": vctrl, "band": band, "freq": freq, "edges": edges, "vtop": 0.5,
            "centre_delay": 60e-12, "held": 0.48}


@pytest.mark.parametrize("sign", [1, -1])
def test_settle_leaves_a_band_whose_curve_bends_flat_at_the_range_end(tmp_path, sign):
    # seed09 at tt: 6.5 % fast at 0.367 V, 1.5 % at 0.283 V, and the curve
    # flattens, so the secants walk to the range's end while the ring stays fast
    bench = quadrature.Quadrature(tmp_path, 6e-12)
    target = quadrature.TARGET
    misses = iter([1.0079, 1.0040, 1.0030])
    bench.free_run = lambda name, band, vctrl, vtop, shifts: _park_run(
        vctrl, target * (1 + sign * (next(misses) - 1)))
    mid = bench.vdd / 2
    first = _park_run(mid, target * (1 + sign * 0.0645))
    second = _park_run(mid - sign * 0.084, target * (1 + sign * 0.0154))
    with pytest.raises(quadrature.OutOfRange) as miss:
        bench.settle("seed09", 11, first, second, None)
    assert miss.value.step == sign


def test_settle_keeps_a_park_that_reaches_the_target(tmp_path):
    bench = quadrature.Quadrature(tmp_path, 6e-12)
    target = quadrature.TARGET
    bench.free_run = lambda name, band, vctrl, vtop, shifts: _park_run(vctrl, target * 1.0004)
    first = _park_run(0.33, target * 1.02)
    second = _park_run(0.31, target * 1.005)
    point = bench.settle("seed01", 11, first, second, None)
    assert quadrature.VCTRL_MARGIN <= point["vctrl"] <= bench.vdd - quadrature.VCTRL_MARGIN
