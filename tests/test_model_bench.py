# =============================================================================
# test_model_bench.py    known-answer cases for the model bench measurements
# =============================================================================
from pathlib import Path

import numpy as np
import pytest

import model_bench
import sim
from model import loop, params

CASES = Path(__file__).resolve().parent / "cases"


# -----------------------------------------------------------------------------
# Filter kick
# -----------------------------------------------------------------------------
def kick_wave(resistor, c1, c2, charge, start=0.35, centre=1e-9):
    t = np.linspace(0, 45e-9, 9001)
    total = c1 + c2
    tau = resistor * c1 * c2 / total
    after = start + charge / total + charge * (1 / c2 - 1 / total) * np.exp(-(t - centre) / tau)
    return t, np.where(t < centre, start, after)


@pytest.mark.parametrize("resistor", [115e3, 115e3 / 8])
def test_kick_response_recovers_the_filter(resistor):
    t, v = kick_wave(resistor, 0.46e-12, 0.05e-12, 2e-15)
    found = model_bench.kick_response(t, v, 2e-15, 1e-9)
    assert found == pytest.approx((resistor, 0.46e-12, 0.05e-12), rel=2e-3)


def test_kick_response_of_the_wrong_sign_fails():
    t, v = kick_wave(115e3, 0.46e-12, 0.05e-12, 2e-15)
    with pytest.raises(ValueError):
        model_bench.kick_response(t, v, -2e-15, 1e-9)


def test_kick_response_without_a_kick_fails():
    t = np.linspace(0, 45e-9, 9001)
    with pytest.raises((ValueError, RuntimeError)):
        model_bench.kick_response(t, np.full_like(t, 0.35), 2e-15, 1e-9)


# -----------------------------------------------------------------------------
# Noise spectra
# -----------------------------------------------------------------------------
def test_read_spectrum_and_fit():
    freq, psd = model_bench.read_spectrum(CASES / "model_noise_spectrum.txt")
    white, flicker = model_bench.white_flicker(freq, psd)
    assert white == pytest.approx(1e-22, rel=1e-3)
    assert flicker == pytest.approx(1e-15, rel=1e-3)


@pytest.mark.parametrize("name", ["model_noise_spectrum_garbled.txt", "no_such_spectrum.txt"])
def test_bad_spectrum_fails(name):
    with pytest.raises(sim.SimError):
        model_bench.read_spectrum(CASES / name)


def test_filter_series_noise_from_short_circuit_current():
    freq = np.logspace(3, 10, 22)
    resistor, c1 = 14.4e3, 0.46e-12
    series = 4 * 1.380649e-23 * 300 * resistor
    branch = np.abs(resistor + 1 / (2j * np.pi * freq * c1)) ** 2
    found = model_bench.filter_series_noise(freq, series / branch, resistor, c1)
    assert found == pytest.approx(series, rel=1e-9)


# -----------------------------------------------------------------------------
# ISF from kicked edges
# -----------------------------------------------------------------------------
def kicked_ring(period, kicks, amplitude):
    """Crossings (two a cycle, rising at t = 0) of a ring whose phase jumps
    by amplitude cos(2 pi theta) cycles at each kick, theta being the ring's
    own phase there. Returns crossings, kick phases and jumps."""
    phases, jumps, gained = [], [], 0.0
    for at in kicks:
        theta = (at / period + gained) % 1.0
        phases.append(theta)
        jumps.append(amplitude * np.cos(2 * np.pi * theta))
        gained += jumps[-1]
    stop = kicks[-1] + (model_bench.ISF_GAP + 1) * period
    crossings = []
    for n in range(int(2 * stop / period) + 4):
        total = 0.0
        for at, jump in zip(kicks, jumps):
            if (n / 2 - total) * period > at:
                total += jump
        when = (n / 2 - total) * period
        if when < stop:
            crossings.append(when)
    return np.array(crossings), np.array(phases), np.array(jumps)


def test_isf_from_edges_reads_phase_and_sign():
    period = 1 / 4.8e9
    kicks = model_bench.ISF_FIRST + (model_bench.ISF_GAP + 1 / 24) * period * np.arange(24)
    crossings, phases, jumps = kicked_ring(period, kicks, 0.002)
    rows = model_bench.isf_from_edges(crossings, kicks, period)
    found_phase = np.array([r[0] for r in rows])
    found_shift = np.array([r[1] for r in rows])
    order = np.argsort(phases)
    assert np.allclose(found_phase, phases[order], atol=1e-6)
    # an advance (positive jump in cycles) reads as a positive phase in rad
    assert np.allclose(found_shift, 2 * np.pi * jumps[order], atol=1e-6)


def test_isf_from_edges_needs_edges_between_kicks():
    period = 1 / 4.8e9
    kicks = model_bench.ISF_FIRST + np.arange(3) * period * 0.5
    with pytest.raises(ValueError):
        model_bench.isf_from_edges(np.arange(0, 3e-9, period / 2), kicks, period)


def test_fourier_fit_round_trip():
    phase = np.linspace(0, 1, 32, endpoint=False)
    values = 0.3 + np.cos(2 * np.pi * phase) - 0.5 * np.sin(6 * np.pi * phase)
    coefficients = model_bench.fourier_fit(phase, values)
    assert coefficients[0] == pytest.approx(0.3)
    assert np.allclose(model_bench.fourier_value(coefficients, phase + 0.01),
                       0.3 + np.cos(2 * np.pi * (phase + 0.01))
                       - 0.5 * np.sin(6 * np.pi * (phase + 0.01)))


# -----------------------------------------------------------------------------
# Step comparison
# -----------------------------------------------------------------------------
def test_step_error_of_the_model_itself_is_zero():
    p = params.typical()
    own = model_bench.step_response(p, 0.167, 0.010, 20)
    assert own[0] == pytest.approx(0.167)
    assert model_bench.step_error_pct(p, own, 0.010) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("where", [1, 19])
def test_step_error_picks_the_largest_difference(where):
    p = params.typical()
    own = model_bench.step_response(p, 0.167, 0.010, 20)
    errors = own.copy()
    errors[where] += 0.0167
    errors[20 - where] -= 0.00835
    assert model_bench.step_error_pct(p, errors, 0.010) == pytest.approx(10.0, rel=1e-6)


def test_step_error_sees_a_wrong_offset_sign():
    p = params.typical()
    own = model_bench.step_response(p, 0.167, 0.010, 20)
    assert model_bench.step_error_pct(p, own, -0.010) > 20


def test_step_error_with_the_pump_enabled_late():
    p = params.typical()
    late = model_bench.step_response(p, 0.167, 0.010, 20, pump_start=5)
    early = model_bench.step_response(p, 0.167, 0.010, 20)
    assert model_bench.step_error_pct(p, late, 0.010, pump_start=5) == pytest.approx(0.0, abs=1e-9)
    assert model_bench.step_error_pct(p, late, 0.010) > 1
    assert model_bench.step_error_pct(p, early, 0.010, pump_start=5) > 1
    with pytest.raises(ValueError):
        model_bench.step_error_pct(p, late, 0.010, pump_start=20)


def test_pump_start_holds_vctrl_until_the_pump_runs():
    p = params.typical()
    state = loop.LoopState.start(p, phase=0.1, vctrl=p.vlock)
    result = loop.run(p, state, loop.LOCKED, 6, pump_start=3)
    assert np.all(result.vctrl[:3] == pytest.approx(p.vlock, abs=1e-12))
    assert abs(result.vctrl[3] - p.vlock) > 1e-5


@pytest.mark.parametrize("errors, offset", [([0.1, np.nan, 0.05], 0.01), ([0.1], 0.01),
                                            ([0.0, 0.1, 0.05], 0.01), ([0.1, 0.05], np.nan)])
def test_step_error_garbled_input_fails(errors, offset):
    with pytest.raises(ValueError):
        model_bench.step_error_pct(params.typical(), errors, offset)


# -----------------------------------------------------------------------------
# Flattened cells and figures
# -----------------------------------------------------------------------------
def test_flatten_renames_internal_nodes(monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "model_cells.sp"))
    lines, internal = model_bench.flatten("teststage", ["a", "b", "vdd", "0"], "ts")
    assert internal == ["ts_mid"]
    assert lines[0].split()[:5] == ["Np1_ts", "ts_mid", "a", "vdd", "vdd"]
    assert lines[1].split()[:5] == ["Nn1_ts", "ts_mid", "a", "0", "0"]
    assert "pdej=0.108u" in lines[1]
    assert lines[3].split()[:3] == ["Rout_ts", "ts_mid", "b"]


@pytest.mark.parametrize("cell", ["badcell", "nocell"])
def test_flatten_unknown_fails(monkeypatch, cell):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "model_cells.sp"))
    with pytest.raises(sim.SimError):
        model_bench.flatten(cell, ["a", "b"], "x")


def test_figures_of_the_first_cut():
    values = model_bench.figures(params.typical())
    assert set(values) == {"jitter_ps", "lock_time_us", "phase_margin_deg",
                           "track_phase_margin_deg", "bandwidth_mhz"}
    assert all(np.isfinite(v) for v in values.values())
    # 7.7 MHz on the phase after the pulse, 1 / (1 - beta) more gain before it
    assert values["bandwidth_mhz"] == pytest.approx(11.8, abs=0.1)


# -----------------------------------------------------------------------------
# Realignment transfer
# -----------------------------------------------------------------------------
def test_transfer_zero_of_a_line():
    phase = np.array([-0.1, 0.0, 0.1])
    assert model_bench.transfer_zero(phase, -0.3 * (phase + 0.02)) == pytest.approx((0.3, -0.02))


def test_transfer_zero_of_a_parabola_uses_the_slope_at_the_zero():
    phase = np.array([-0.1, 0.0, 0.1])
    jump = -0.3 * phase - 2.0 * phase ** 2 + 0.01
    beta, zero = model_bench.transfer_zero(phase, jump)
    expected = (-0.3 + np.sqrt(0.09 + 0.08)) / 4.0
    assert zero == pytest.approx(expected, rel=1e-9)
    assert beta == pytest.approx(0.3 + 4.0 * expected, rel=1e-9)


@pytest.mark.parametrize("flip", [False, True])
def test_transfer_zero_picks_the_crossing_nearest_the_replica(flip):
    # falling crossings near -0.31 and +0.05, in either order of strength
    phase = np.linspace(-0.4, 0.2, 25)
    jump = -0.1 * np.sin(2 * np.pi * (phase - 0.05) / 0.36)
    if flip:
        jump = jump * np.where(phase < -0.13, 2.0, 0.5)
    beta, zero = model_bench.transfer_zero(phase, jump)
    assert zero == pytest.approx(0.05, abs=0.002)


def test_transfer_zero_outside_the_points_is_none_and_the_chord_finds_it():
    phase = np.array([-0.1, 0.0, 0.1])
    jump = -0.3 * (phase + 0.2)
    assert model_bench.transfer_zero(phase, jump) is None
    assert model_bench.chord_zero(phase, jump) == pytest.approx(-0.2)


def test_rising_transfer_fails():
    with pytest.raises(sim.SimError):
        model_bench.chord_zero([-0.1, 0.0, 0.1], [-0.01, 0.0, 0.01])
    with pytest.raises(ValueError):
        model_bench.transfer_zero([0.1, 0.0, -0.1], [0.01, 0.0, -0.01])


def test_flatten_follows_includes(monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "model_top.sp"))
    lines, internal = model_bench.flatten("teststage", ["a", "b", "vdd", "0"], "ts")
    assert len(lines) == 4 and internal == ["ts_mid"]


def test_tuning_points_are_thinned_around_lock():
    points = [(0.2, 4.4e9), (0.36734, 4.79988e9), (0.36737, 4.80002e9), (0.3574, 4.77e9),
              (0.3774, 4.83e9), (0.535, 5.31e9)]
    kept = model_bench.tuning_points(points, 0.36737)
    assert [v for v, _ in kept] == [0.2, 0.3574, 0.36737, 0.3774, 0.535]
    # the order of the input does not matter
    assert model_bench.tuning_points(points[::-1], 0.36737) == kept


def test_transfer_tangent_at_the_replica_crossing():
    # a transfer that only retards: -0.01 cycle at the crossing, slope -0.05
    phase = np.array([-0.3, -0.1, 0.0, 0.1, 0.25])
    jump = -0.01 - 0.05 * phase - 0.2 * phase ** 2
    beta, zero = model_bench.transfer_tangent(phase, jump)
    assert beta == pytest.approx(0.05, rel=1e-9)
    assert zero == pytest.approx(-0.2, rel=1e-9)
    assert model_bench.transfer_zero(phase, jump) is None


def test_transfer_tangent_sign_of_a_rising_transfer():
    phase = np.array([-0.1, 0.0, 0.1])
    beta, _ = model_bench.transfer_tangent(phase, 0.05 * phase - 0.01)
    assert beta < 0


# -----------------------------------------------------------------------------
# Block measurements without the noise runs
# -----------------------------------------------------------------------------
class FakeRing:
    """A ring bench whose band 11 runs 4.8 GHz at 0.35 V with 2.5 GHz/V."""

    def __init__(self):
        self.cpu, self.cache, self.vtop = 0.0, {}, {}
        self.target, self.vdd = 4.8e9, 0.7

    def frequency(self, band, vctrl):
        key = (band, round(vctrl, 5))
        self.cache[key] = 4.8e9 * (1 + 0.03 * (11 - band)) + 2.5e9 * (vctrl - 0.35)
        self.vtop[key] = 0.45 + 0.1 * vctrl
        return self.cache[key]

    def preset_voltage(self):
        return 0.34

    def search(self, preset):
        for band in (10, 11, 12):
            self.frequency(band, preset)
        return 11

    def locked_vctrl(self, band, preset):
        self.frequency(band, preset)
        return 0.35, self.frequency(band, 0.35), 2.5e9


@pytest.fixture
def blocks(monkeypatch, tmp_path):
    """measure() with every simulation replaced; the realignment records the
    vtop it is given, and a noise run fails the test."""
    seen = {}

    def no_noise_run(*args, **kwargs):
        raise AssertionError("a noise run was started")

    def realignment(workdir, n, band, vctrl, vtop, vdd, cpu, away, away_deck):
        seen["vtop"], seen["away"], seen["deck"] = vtop, away, away_deck
        rows = [(-0.1, 0.03, 0, 0), (0.0, 0.0, 0, 0), (0.1, -0.03, 0, 0)]
        wide = [(-0.3, 0.05, 0, 0), (0.3, -0.06, 0, 0)]
        runs = [{"phase": 0.01, "excess": 1e-12, "period": 2e-10}]
        return (0.3, 0.0, rows, wide, wide, "slope at the zero of the transfer",
                (-0.02, 0.95, runs))

    monkeypatch.setenv("CORNER", "tt")
    monkeypatch.setattr(model_bench, "ring_noise", no_noise_run)
    monkeypatch.setattr(model_bench, "pump_noise", no_noise_run)
    monkeypatch.setattr(model_bench, "pump_currents",
                        lambda workdir, v: (5e-6, 22e-6, {}, 1.0))

    def pump_charge(workdir, vctrl, vdd, icp_locked):
        seen["icp_locked"] = icp_locked
        return 0.88, [(9e-12, 1.0e-16), (-11e-12, -1.2e-16)], 1.0

    monkeypatch.setattr(model_bench, "pump_charge", pump_charge)
    monkeypatch.setattr(model_bench, "filter_values",
                        lambda workdir, v: ({"track": (115e3, 0.46e-12, 0.05e-12),
                                             "locked": (14.4e3, 0.46e-12, 0.05e-12)}, 1.0))
    monkeypatch.setattr(model_bench, "realignment", realignment)
    return seen, tmp_path


def test_measure_without_noise_skips_the_noise_runs(blocks):
    seen, workdir = blocks
    ring = FakeRing()
    found = model_bench.measure(workdir, 12, bench=ring, noise=False)
    # realignment from the band's own ring run at the locked voltage
    assert seen["vtop"] == pytest.approx(0.45 + 0.1 * 0.35)
    assert found.beta == pytest.approx(0.3)
    assert found.kv == pytest.approx(2.5e9, rel=1e-6)
    assert not found.has_noise
    assert all(np.isnan(getattr(found, name)) for name in params.NOISE_FIELDS)
    assert model_bench.step_error_pct(found, [0.1, 0.07, 0.05], 0.0) >= 0


@pytest.mark.parametrize("whole", [True, False])
def test_measure_takes_the_pfd_zero_and_the_points_asked(blocks, whole):
    seen, workdir = blocks
    ring = FakeRing()
    found = model_bench.measure(workdir, 12, bench=ring, noise=False, whole=whole)
    assert found.pfd_zero == pytest.approx(-0.02)
    assert (found.pfd_slope, found.pump_charge) == pytest.approx((0.95, 0.88))
    assert seen["icp_locked"] == pytest.approx(22e-6)
    assert found.notes["pfd_runs"][0]["excess"] == pytest.approx(1e-12)
    assert len(found.notes["pump_charge_runs"]) == 2
    wanted = ((model_bench.REALIGN_WIDE, model_bench.WIDE_DECK) if whole
              else (model_bench.STEP_WIDE, model_bench.STEP_DECK))
    assert (seen["away"], seen["deck"]) == wanted
    # the far tuning point only for the model bench's own figures
    far = {v for (b, v) in ring.cache if b == 11 and abs(v - 0.35) > 0.1}
    assert far == ({round(0.7 - model_bench.TUNING_FAR, 5)} if whole else set())


def test_unmeasured_noise_is_no_jitter(blocks):
    _, workdir = blocks
    found = model_bench.measure(workdir, 12, bench=FakeRing(), noise=False)
    with pytest.raises(ValueError, match="noise not measured"):
        model_bench.figures(found)
    with pytest.raises(ValueError, match="noise not measured"):
        model_bench.noise.jitter(found)


def test_measure_without_noise_needs_the_locked_ring_run(blocks):
    _, workdir = blocks
    ring = FakeRing()
    ring.locked_vctrl = lambda band, preset: (0.35, 4.8e9, 2.5e9)
    with pytest.raises(sim.SimError, match="vtop"):
        model_bench.measure(workdir, 12, bench=ring, noise=False)


def test_noise_measured_in_part_fails():
    with pytest.raises(ValueError, match="in part"):
        params.typical().with_values(ring_white=np.nan)
    assert not params.typical().without_noise().check().has_noise
    assert params.typical().has_noise


# -----------------------------------------------------------------------------
# Settled state and the PFD zero
# -----------------------------------------------------------------------------
def linear(**values):
    """The first cut with a linear law and the pump's zero where asked."""
    return params.typical().with_values(beta=0.3, zero_work=-0.04, **values)


@pytest.mark.parametrize("pfd", [-0.04, -0.01, -0.07])
def test_settled_state_of_a_linear_law(pfd):
    p = linear(pfd_zero=pfd)
    phase, vctrl = model_bench.settled_state(p)
    # the PFD reads the phase before the pulse, so the loop parks it on the
    # PFD's zero, and the ring runs off N x fref by the jump it takes there
    assert phase == pytest.approx(pfd, abs=1e-12)
    jump = -0.3 * (pfd + 0.04)
    assert loop.ring_frequency(p, p.band, vctrl) == pytest.approx(p.fout - jump * p.fref,
                                                                  rel=1e-9)
    # the pump's zero on the zero-work phase: no jump, the ring at N x fref
    if pfd == -0.04:
        assert vctrl == pytest.approx(p.vlock, abs=1e-9)
    else:
        assert (vctrl - p.vlock) * (pfd + 0.04) > 0


@pytest.mark.parametrize("scale", [0.998, 1.003])
def test_settled_state_of_a_slower_or_faster_chip_ring(scale):
    p = linear(pfd_zero=-0.04)
    _, vctrl = model_bench.settled_state(p, scale)
    assert scale * loop.ring_frequency(p, p.band, vctrl) == pytest.approx(p.fout, rel=1e-9)
    # a slow chip ring parks at a higher control voltage
    assert (vctrl - p.vlock) * (1 - scale) > 0


def test_settled_state_holds_in_the_loop():
    p = linear(pfd_zero=-0.07)
    own = model_bench.step_response(p, 1e-9, 0.0, 30, settled=True)
    assert np.max(np.abs(own)) < 1e-6
    # from the free ring's locked voltage the same start walks away
    assert np.max(np.abs(model_bench.step_response(p, 1e-9, 0.0, 30))) > 1e-3
    # and so does a chip ring 0.2 % slow started on the free ring's law
    assert np.max(np.abs(model_bench.step_response(p, 1e-9, 0.0, 30, settled=True,
                                                   scale=0.998) - own)) < 1e-6
    moved = model_bench.step_response(p, 1e-9, 0.0, 30, scale=0.998)
    assert np.max(np.abs(moved - model_bench.step_response(p, 1e-9, 0.0, 30))) > 1e-3


def test_step_error_reads_the_offset_from_the_settled_voltage():
    p = linear(pfd_zero=-0.07)
    own = model_bench.step_response(p, -0.125, 0.5e-3, 20, settled=True)
    assert model_bench.step_error_pct(p, own, 0.5e-3, settled=True) == pytest.approx(0, abs=1e-9)
    assert model_bench.step_error_pct(p, own, 0.5e-3) > 1


def test_settled_state_without_a_tuning_solution_fails():
    # a tuning law of 1 MHz/V cannot make up the 5 MHz that the jump asks
    p = linear(pfd_zero=-0.07)
    flat = (p.tuning_f[0], p.tuning_f[0] + 1e6 * (p.tuning_v[1] - p.tuning_v[0]))
    far = p.with_values(tuning_f=flat)
    with pytest.raises(ValueError, match="control voltage"):
        model_bench.settled_state(far)


def pfd_table(phase, up_width, down_width, period=1 / 4.8e9, cross=3.1e-9, vdd=0.7):
    """A free ring whose phase at the replica crossing is phase, then up and
    down pulses 85 ps after the crossing, ending together."""
    t = np.arange(0, 3.6e-9, 0.25e-12)
    ring = np.sin(2 * np.pi * ((t - cross) / period + phase))
    ramp = np.clip((t - cross) / 20e-12 + 0.5, 0, 1)
    end = cross + 85e-12 + max(up_width, down_width)
    table = {"time": t, "v(ph0)": ring, "v(ph4)": -ring, "v(rep)": ramp, "v(repb)": 1 - ramp}
    for name, width in (("v(up)", up_width), ("v(dn)", down_width)):
        table[name] = vdd * ((t > end - width) & (t < end)).astype(float)
    return table


@pytest.mark.parametrize("phase, up, down", [(-0.03, 60e-12, 52e-12), (-0.05, 52e-12, 60e-12),
                                             (-0.02, 55e-12, 55e-12)])
def test_pfd_edge_known_answer(phase, up, down):
    period = 1 / 4.8e9
    edge = model_bench.pfd_edge(pfd_table(phase, up, down, period), 3.0e-9, 0.7)
    assert edge["phase"] == pytest.approx(phase, abs=2e-4)
    assert edge["excess"] == pytest.approx(up - down, abs=0.5e-12)
    assert edge["period"] == pytest.approx(period, rel=1e-3)


@pytest.mark.parametrize("change, match", [
    ({"v(up)": 0.0}, "no whole up pulse"),
    ({"v(rep)": 0.0, "v(repb)": 1.0}, "no replica crossing"),
])
def test_pfd_edge_missing_signal_fails(change, match):
    table = pfd_table(-0.03, 60e-12, 52e-12)
    for name, value in change.items():
        table[name] = np.full_like(table["time"], value)
    with pytest.raises(sim.SimError, match=match):
        model_bench.pfd_edge(table, 3.0e-9, 0.7)


def test_pfd_edge_pulses_a_ring_edge_apart_fail():
    with pytest.raises(sim.SimError, match="another ring edge"):
        model_bench.pfd_edge(pfd_table(-0.03, 180e-12, 55e-12), 3.0e-9, 0.7)


def synthetic_edges(balance, slope, phases):
    """PFD runs of a PFD with the given zero and slope."""
    period = 1 / 4.8e9
    return [{"phase": phase, "excess": -slope * (phase - balance) * period, "period": period}
            for phase in phases]


@pytest.mark.parametrize("phases", [(-0.04, -0.08), (-0.08, -0.04)])
@pytest.mark.parametrize("slope", [1.0, 0.9])
def test_pfd_gain_known_answer(phases, slope):
    balance, found = model_bench.pfd_gain(synthetic_edges(-0.05, slope, phases), -0.06)
    assert balance == pytest.approx(-0.05, abs=1e-9)
    assert found == pytest.approx(slope, rel=1e-6)


def test_pfd_gain_of_a_swapped_sense_fails():
    # a PFD whose up pulse widens as the ring leads has a negative slope
    with pytest.raises(sim.SimError, match="slope"):
        model_bench.pfd_gain(synthetic_edges(-0.05, -1.0, (-0.04, -0.08)), -0.06)
    # and one of twice the width per phase lies outside the plausible range
    with pytest.raises(sim.SimError, match="slope"):
        model_bench.pfd_gain(synthetic_edges(-0.05, 2.5, (-0.04, -0.08)), -0.06)


def test_pfd_gain_needs_two_phases_near_the_zero():
    with pytest.raises(sim.SimError, match="two runs"):
        model_bench.pfd_gain(synthetic_edges(-0.05, 1.0, (-0.04,)), -0.06)
    with pytest.raises(sim.SimError, match="from the zero"):
        model_bench.pfd_gain(synthetic_edges(0.05, 1.0, (0.04, 0.0)), -0.06)


def pump_table(up_width, down_width, current=5e-6, start=1e-9, vdd=0.7, reset=-2e-17):
    """Up and down pulses ending together and the pump's output current,
    current on up alone and minus it on down alone, with a fixed charge of
    the reset."""
    t = np.arange(0.5e-9, 1.6e-9, 0.25e-12)
    end = start + 30e-12
    table = {"time": t}
    out = np.zeros_like(t)
    for name, width, sign in (("v(up)", up_width, 1), ("v(dn)", down_width, -1)):
        on = (t > end - width) & (t < end)
        table[name] = vdd * on.astype(float)
        out += sign * current * on
    spike = (t > end) & (t < end + 10e-12)
    table["i(vout)"] = out + reset / 10e-12 * spike
    return table


@pytest.mark.parametrize("up, down", [(40e-12, 30e-12), (30e-12, 41e-12)])
def test_pulse_charge_known_answer(up, down):
    excess, charge = model_bench.pulse_charge(pump_table(up, down), 0.7, 0.8e-9)
    assert excess == pytest.approx(up - down, abs=0.6e-12)
    assert charge == pytest.approx(5e-6 * (up - down) - 2e-17, abs=5e-6 * 0.6e-12)


def test_pulse_charge_needs_one_pulse_of_each():
    table = pump_table(40e-12, 30e-12)
    table["v(dn)"] = np.zeros_like(table["time"])
    with pytest.raises(sim.SimError, match="0 dn pulses"):
        model_bench.pulse_charge(table, 0.7, 0.8e-9)


@pytest.mark.parametrize("share", [1.0, 0.86])
def test_charge_share_known_answer_in_both_orders(share):
    runs = [(9e-12, share * 5e-6 * 9e-12 - 2e-17), (-11e-12, -share * 5e-6 * 11e-12 - 2e-17)]
    assert model_bench.charge_share(runs, 5e-6) == pytest.approx(share, rel=1e-9)
    assert model_bench.charge_share(runs[::-1], 5e-6) == pytest.approx(share, rel=1e-9)
    # read against half the current, the same pump is twice the share
    with pytest.raises(sim.SimError, match="of Icp"):
        model_bench.charge_share(runs, 2.5e-6 * share / 1.6)


def test_charge_share_needs_two_widths():
    with pytest.raises(sim.SimError, match="two runs"):
        model_bench.charge_share([(9e-12, 4e-17)], 5e-6)
    with pytest.raises(sim.SimError, match="two runs"):
        model_bench.charge_share([(9e-12, 4e-17), (8.5e-12, 3.9e-17)], 5e-6)


def test_pfd_placement_known_answer():
    period = 208e-12
    free = 0.63e-9 + period * np.arange(7)
    taps = free + 27e-12
    release, ref_at, captured, found = model_bench.pfd_placement(free, taps, 90e-12, 12, -0.05)
    assert found == pytest.approx(period)
    # midway between the tap edges of the first ring edge past 0.55 ns
    assert release == pytest.approx(0.63e-9 + 27e-12 + period / 2)
    # the twelfth ring edge after it, and the crossing 0.05 cycle after that edge
    assert captured == pytest.approx(0.63e-9 + 12 * period)
    assert ref_at + 90e-12 == pytest.approx(captured - 0.05 * period)


def test_pfd_placement_takes_the_probe_edge_where_it_has_one():
    # a ring that speeds up: the twelfth edge comes earlier than the first
    # period would put it
    gaps = np.linspace(212e-12, 206e-12, 16)
    free = 0.63e-9 + np.concatenate([[0.0], np.cumsum(gaps)])
    _, ref_at, captured, _ = model_bench.pfd_placement(free, free + 27e-12, 90e-12, 12, 0.0)
    assert captured == pytest.approx(free[12])
    assert captured < free[0] + 12 * gaps[0] - 20e-12
    assert ref_at == pytest.approx(free[12] - 90e-12)


def test_pfd_placement_without_edges_fails():
    with pytest.raises(sim.SimError):
        model_bench.pfd_placement([0.6e-9, 0.8e-9], [0.63e-9], 90e-12, 12, 0.0)
    with pytest.raises(sim.SimError, match="tap0"):
        model_bench.pfd_placement(0.63e-9 + 208e-12 * np.arange(7), [], 90e-12, 12, 0.0)


@pytest.mark.parametrize("offset", [2e-17, -3e-18])
def test_charge_offset_known_answer_in_both_orders(offset):
    runs = [(9e-12, 0.9 * 5e-6 * 9e-12 + offset), (-11e-12, -0.9 * 5e-6 * 11e-12 + offset)]
    assert model_bench.charge_offset(runs) == pytest.approx(offset, rel=1e-6)
    assert model_bench.charge_offset(runs[::-1]) == pytest.approx(offset, rel=1e-6)
    with pytest.raises(sim.SimError, match="two runs"):
        model_bench.charge_offset(runs[:1])


@pytest.mark.parametrize("offset", [28e-18, -10e-18])
def test_settled_state_moves_with_the_pump_offset(offset):
    p = linear(pfd_zero=-0.04, pfd_slope=0.8, pump_charge=0.9)
    phase, _ = model_bench.settled_state(p.with_values(pump_offset=offset))
    # the PFD's excess must take the offset back: width x share x icp = -offset
    width = -0.8 * (phase + 0.04) / p.fout
    assert 0.9 * p.icp_locked * width == pytest.approx(-offset, rel=1e-9)
    # a positive offset raises vctrl, so the ring parks ahead of the PFD's zero
    assert (phase + 0.04) * offset > 0
    # and the loop holds there
    moved = p.with_values(pump_offset=offset)
    own = model_bench.step_response(moved, 1e-9, 0.0, 40, settled=True)
    assert np.max(np.abs(own)) < 1e-6
