# =============================================================================
# test_loop.py           known-answer cases for the loop bench's own steps
# =============================================================================
import numpy as np
import pytest

import late_aim
import loop
import measure
import sim


class FakeBench(loop.Bench):
    """Bench whose ring frequency falls linearly with the band code."""

    def __init__(self, top=6.0e9, step=0.04e9, n=12):
        self.n = n
        self.target = n * loop.FREF
        self.top, self.step = top, step
        self.cache = {}

    def frequency(self, band, vctrl):
        return self.top - self.step * band + 1e9 * (vctrl - 0.35)


def test_search_ends_on_band_nearest_target():
    bench = FakeBench()
    band = bench.search(0.35)
    # 6.0 - 0.04 b = 4.8 at b = 30
    assert band == 30


def test_search_neighbour_check_takes_the_band_above():
    # band c = 29 reads 4.8 x 66.6 / 64 fast, c + 1 reads exactly the target
    bench = FakeBench(top=4.8e9 * 66.6 / 64 + 29 * 0.1872e9 - 1e6, step=0.1872e9)
    band = bench.search(0.35)
    assert abs(bench.frequency(band, 0.35) - 4.8e9) < abs(bench.frequency(band - 1, 0.35) - 4.8e9)


def test_search_saturates_at_the_ends():
    assert FakeBench(top=9e9, step=0.01e9).search(0.35) == 63
    assert FakeBench(top=4.0e9).search(0.35) == 0


def test_locked_vctrl_by_secant():
    bench = FakeBench()
    bench.vdd = 0.7
    v, f, kv = bench.locked_vctrl(30, 0.35)
    assert f == pytest.approx(4.8e9, rel=2e-4)
    assert kv == pytest.approx(1e9, rel=1e-6)


class CurvedBench(FakeBench):
    """Tuning that bends, frequency rising with vctrl; records each run."""

    def frequency(self, band, vctrl):
        self.asked = getattr(self, "asked", []) + [vctrl]
        return 4.7e9 + 3.9e9 * (vctrl - 0.35) - 6e9 * (vctrl - 0.35) ** 2


@pytest.mark.parametrize("preset, direction", [(0.35, 1), (0.40, -1)])
def test_locked_vctrl_steps_from_the_preset_towards_the_target(preset, direction):
    bench = CurvedBench()
    bench.vdd = 0.7
    v, f, _ = bench.locked_vctrl(30, preset)
    assert f == pytest.approx(4.8e9, rel=2e-4)
    assert bench.asked[0] == preset
    assert bench.asked[1] == pytest.approx(preset + direction * 20e-3)
    # no run out at the rails
    assert max(abs(x - preset) for x in bench.asked) < 0.06


def test_captured_edge_is_last_clock_before_divided_edge():
    clocks = np.arange(0, 40) * 208e-12 + 5e-12
    divided = np.array([clocks[20] + 30e-12, clocks[32] + 30e-12])
    assert loop.captured_edge(clocks, divided, clocks[8] + 100e-12) == clocks[20]
    assert loop.captured_edge(clocks, divided, clocks[21]) == clocks[32]


def test_captured_edge_fails_without_divided_edge():
    clocks = np.arange(0, 10) * 208e-12
    with pytest.raises(sim.SimError):
        loop.captured_edge(clocks, np.array([]), 0.0)



# -----------------------------------------------------------------------------
# Start of the replica supply in ring runs
# -----------------------------------------------------------------------------
def vrep_bench(runs):
    bench = FakeBench()
    bench.vtop, bench.first_vtop = {}, None
    for key, value in runs:
        bench.vtop[key] = value
        if bench.first_vtop is None:
            bench.first_vtop = value
    return bench


def test_vrep_starts_at_the_nearest_run_of_the_band():
    runs = [((32, 0.35010), 0.5030), ((11, 0.20000), 0.4915), ((11, 0.35010), 0.5039),
            ((12, 0.33500), 0.4990)]
    for order in (runs, runs[:1] + runs[:0:-1]):
        bench = vrep_bench(order)
        assert bench.start_vrep(11, 0.3338) == 0.5039
        assert bench.start_vrep(11, 0.2500) == 0.4915
        # a band with no run of its own starts at the bench's first run
        assert bench.start_vrep(16, 0.3501) == 0.5030


def test_vrep_of_the_first_run_is_left_to_the_operating_point():
    assert vrep_bench([]).start_vrep(32, 0.35) is None


# -----------------------------------------------------------------------------
# Start placement and the reference step
# -----------------------------------------------------------------------------
PERIOD = 1 / (12 * loop.FREF)


@pytest.mark.parametrize("aim_deg, crossing", [(-60.0, 2.0e-9 - PERIOD / 6),
                                                (60.0, 2.0e-9 + PERIOD / 6)])
def test_first_reference_places_the_crossing_on_the_aim(aim_deg, crossing):
    # the replica crossing lands aim after the ring edge, 92 ps after the
    # reference's ramp starts
    ref = loop.first_reference(2.0e-9, PERIOD, aim_deg / 360, 92e-12)
    assert ref + 92e-12 == pytest.approx(crossing, abs=1e-16)


def test_late_step_of_45_deg():
    assert loop.late_step(-45.0, PERIOD) == pytest.approx(PERIOD / 8)
    with pytest.raises(ValueError):
        loop.late_step(45.0, PERIOD)


def stepped_run(late_edge=20, aim_deg=-45.0, count=41, lead_deg=10.0):
    """Ring locked at N x fref, leading each replica crossing by lead_deg,
    and replica crossings on a reference that steps early at late_edge."""
    early = loop.late_step(aim_deg, PERIOD)
    pulses = loop.reference_edges(3e-9, count, late_edge, early) + 77e-12
    ring = pulses[0] - lead_deg / 360 * PERIOD + PERIOD * np.arange(-20, 12 * count + 20)
    return pulses, ring, early


def test_late_start_lands_where_aimed():
    pulses, ring, early = stepped_run()
    free = measure.phase_before(pulses, ring, loop.PULSE_FIT)
    assert free[:20] * 360 == pytest.approx(np.full(20, 10.0), abs=1e-6)
    # the step takes 45 deg off the lead, so the ring lags by 35 deg
    assert free[20:] * 360 == pytest.approx(np.full(21, -35.0), abs=1e-6)
    assert loop.step_index(pulses, 20, early) == 20


def test_step_index_rejects_a_run_off_its_deck():
    pulses, _, early = stepped_run()
    with pytest.raises(sim.SimError):
        loop.step_index(pulses, 19, early)
    with pytest.raises(sim.SimError):
        loop.step_index(pulses, 20, early / 2)
    steady = loop.reference_edges(3e-9, 41)
    with pytest.raises(sim.SimError):
        loop.step_index(steady, 20, early)
    with pytest.raises(sim.SimError):
        loop.step_index(pulses[:15], 20, early)


def test_replica_offset_from_the_residual():
    # beta 0.25: a ring taking +0.01 cycle at each pulse sits 0.04 cycle
    # late before the pulse, where the PFD reads it
    assert loop.replica_offset(0.01, 0.25, PERIOD) == pytest.approx(0.04 * PERIOD)
    # parked early, the pulse retards the ring and the offset is negative
    assert loop.replica_offset(-0.004, 0.2, PERIOD) == pytest.approx(-0.02 * PERIOD)
    for beta in (0.0, 1.0, float("nan")):
        with pytest.raises(ValueError):
            loop.replica_offset(0.01, beta, PERIOD)


# -----------------------------------------------------------------------------
# Tracking gain fitted on the run
# -----------------------------------------------------------------------------
def pfd_pulses(pulses, excess, base=50e-12, delay=60e-12, vdd=0.7, step=0.25e-12):
    """Up and down pulses after each pulse centre, ending together, the up
    pulse wider by excess[k]."""
    t = np.arange(pulses[0] - 1e-9, pulses[-1] + 1e-9, step)
    up = np.zeros_like(t)
    down = np.zeros_like(t)
    for centre, extra in zip(pulses, excess):
        end = centre + delay + base + abs(extra)
        up[(t > end - base - max(extra, 0)) & (t < end)] = vdd
        down[(t > end - base - max(-extra, 0)) & (t < end)] = vdd
    return t, up, down


def test_pfd_excess_known_answer_and_sign():
    pulses = 3e-9 + loop.TREF * np.arange(6)
    excess = np.array([12e-12, -8e-12, 0.0, 30e-12, -3e-12, 5e-12])
    t, up, down = pfd_pulses(pulses, excess)
    found = loop.pfd_excess(t, up, down, 0.7, pulses, PERIOD)
    assert found == pytest.approx(excess, abs=0.6e-12)
    # swapped pulses read the opposite sign
    assert loop.pfd_excess(t, down, up, 0.7, pulses, PERIOD) == pytest.approx(-excess,
                                                                              abs=0.6e-12)


def test_pfd_excess_leaves_out_missing_and_slipped_edges():
    pulses = 3e-9 + loop.TREF * np.arange(4)
    excess = np.array([10e-12, 150e-12, 5e-12, 0.0])
    t, up, down = pfd_pulses(pulses, excess)
    down[t > pulses[3] - 0.1e-9] = 0.0
    found = loop.pfd_excess(t, up, down, 0.7, pulses, PERIOD)
    assert found[0] == pytest.approx(10e-12, abs=0.6e-12)
    assert np.isnan(found[1]) and np.isnan(found[3])


@pytest.mark.parametrize("slope, share", [(1.0, 0.86), (0.92, 1.05)])
def test_gain_fit_known_answer(slope, share):
    icp = 4.9e-6
    phases = np.array([0.12, 0.05, -0.02, -0.06, -0.1, -0.04, -0.08])
    zero = -0.05
    excess = -slope * (phases - zero) * PERIOD
    charges = share * icp * excess - 2.1e-17
    found = loop.gain_fit(phases, excess, charges, PERIOD, icp)
    assert found["slope"] == pytest.approx(slope, rel=1e-9)
    assert found["zero"] == pytest.approx(zero, abs=1e-9)
    assert found["share"] == pytest.approx(share, rel=1e-9)
    assert found["edges"] == 7
    # a doubled pump reads twice the share
    double = loop.gain_fit(phases, excess, 2 * charges, PERIOD, icp)
    assert double["share"] == pytest.approx(2 * share, rel=1e-9)


def test_gain_fit_refuses_a_swapped_sense_and_too_few_edges():
    phases = np.array([0.1, 0.05, 0.0, -0.05])
    excess = (phases + 0.02) * PERIOD
    with pytest.raises(ValueError, match="wider up pulse"):
        loop.gain_fit(phases, excess, excess * 5e-6, PERIOD, 5e-6)
    excess = -excess
    with pytest.raises(ValueError, match="4 or more"):
        loop.gain_fit(phases[:3], excess[:3], excess[:3] * 5e-6, PERIOD, 5e-6)
    with pytest.raises(ValueError, match="0.02 cycle"):
        loop.gain_fit(phases * 0.1, excess, excess * 5e-6, PERIOD, 5e-6)
    with pytest.raises(ValueError, match="one value an edge"):
        loop.gain_fit(phases, excess[:3], excess * 5e-6, PERIOD, 5e-6)


class FailingBench:
    """Bench whose loop run fails as ngspice does when a vector is missing."""

    def simulate(self, deck, name, stop):
        raise sim.SimError('loop: Error: RHS "ref_late" invalid')


def test_aimed_run_reports_the_aims_own_reason(tmp_path):
    (tmp_path / late_aim.REFUSAL).write_text("aimed step of -4.3 ps outside 0 to 1190.0 ps\n")
    # a refusal left by an earlier run is cleared before the run
    with pytest.raises(sim.SimError, match='RHS "ref_late" invalid'):
        loop.aimed_run(FailingBench(), "deck", 1e-9, tmp_path)
    (tmp_path / late_aim.REFUSAL).write_text("aimed step of -4.3 ps outside 0 to 1190.0 ps\n")

    class RefusingBench(FailingBench):
        def simulate(self, deck, name, stop):
            (tmp_path / late_aim.REFUSAL).write_text(
                "aimed step of -4.3 ps outside 0 to 1190.0 ps\n")
            return super().simulate(deck, name, stop)

    with pytest.raises(sim.SimError, match=r"late step not placed: aimed step of -4.3 ps"):
        loop.aimed_run(RefusingBench(), "deck", 1e-9, tmp_path)


def test_offset_charge_reads_the_intercept_on_the_settled_side():
    # down wider when settled (negative excess): 7.2 aC/ps with +26 aC at
    # zero; the up-wider edges follow another line that must be left out
    down = np.array([-9.0, -7.5, -6.0, -5.5, -5.3, -5.2, -5.3]) * 1e-12
    up = np.array([4.0, 6.0, 8.0, 9.5]) * 1e-12
    excess = np.concatenate([up, down])
    charges = np.concatenate([0.9e-6 * up + 3e-18, 7.2e-6 * down + 26e-18])
    for order in (slice(None), slice(None, None, -1)):
        offset, slope = loop.offset_charge(excess[order], charges[order], down[-3:])
        assert offset == pytest.approx(26e-18, abs=0.05e-18)
        assert slope == pytest.approx(7.2e-6, rel=1e-6)
    # held on the up side, the other line is read
    offset, _ = loop.offset_charge(excess, charges, up)
    assert offset == pytest.approx(3e-18, abs=0.05e-18)


def test_offset_charge_fails_on_too_few_or_too_close_edges():
    with pytest.raises(ValueError, match="4 or more"):
        loop.offset_charge([-5e-12, -6e-12, 3e-12], [0.0, 0.0, 0.0], [-5e-12])
    with pytest.raises(ValueError, match="under 2 ps"):
        loop.offset_charge([-5e-12, -5.5e-12, -6e-12, -6.5e-12], [0.0] * 4, [-5e-12])
    with pytest.raises(ValueError, match="no settled edge"):
        loop.offset_charge([-5e-12] * 4, [0.0] * 4, [np.nan])
    with pytest.raises(ValueError, match="one value an edge"):
        loop.offset_charge([-5e-12] * 4, [0.0] * 3, [-5e-12])


def pump_table(excess, charges, dump, vdd=0.7, c_total=0.5e-12):
    """Up and down pulses of the given excess after each pulse centre and a
    control voltage that steps by each charge, the pump's first edge
    carrying an extra start-up dump."""
    t = np.arange(0.0, (len(excess) + 1) * loop.TREF, 0.5e-12)
    pulses = 0.5e-9 + loop.TREF * np.arange(len(excess) + 1)
    up = np.zeros_like(t)
    down = np.zeros_like(t)
    vctrl = np.full_like(t, 0.35)
    steps = np.array(charges, dtype=float)
    steps[0] += dump
    ramp = 5e-12
    for k, (extra, charge) in enumerate(zip(excess, steps)):
        start = pulses[k] + 0.2e-9
        for wave, width in ((up, 30e-12 + max(extra, 0.0)), (down, 30e-12 - min(extra, 0.0))):
            # 5 ps linear edges, so the half-supply crossings read exactly
            corners = [start - ramp / 2, start + ramp / 2,
                       start + width - ramp / 2, start + width + ramp / 2]
            wave += np.interp(t, corners, [0.0, vdd, vdd, 0.0], left=0.0, right=0.0)
        vctrl[t > start + 0.5e-9] += charge / c_total
    table = {"time": t, "v(xdut.up)": up, "v(xdut.dn)": down, "v(xdut.vctrl)": vctrl}
    return table, pulses


def test_loop_offset_leaves_out_the_pumps_start_up_dump():
    excess = np.array([-12, -10, -9, -8, -7, -6.5, -6, -5.8, -5.6, -5.5, -5.4, -5.3,
                       -5.3, -5.3, -5.3, -5.3]) * 1e-12
    charges = 7.2e-6 * excess + 26e-18
    table, pulses = pump_table(excess, charges, dump=43.7e-18)
    offset, slope = loop.loop_offset(table, pulses, 0.7, 1 / 4.8e9, 0.5e-12, 0)
    assert offset == pytest.approx(26e-18, abs=0.5e-18)
    assert slope == pytest.approx(7.2e-6, rel=0.03)
