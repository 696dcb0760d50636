# =============================================================================
# test_model.py          known-answer cases for the loop model
# =============================================================================
import numpy as np
import pytest

from model import loop, params


def first_cut(**changes):
    values = dict(beta=0.3, kv=1.3e9)
    values.update(changes)
    return params.typical().with_values(**values)


# -----------------------------------------------------------------------------
# Open loop
# -----------------------------------------------------------------------------
def after_pulse(p):
    """The same corner read on the phase after the pulse, as the plan first
    took it: near the zero-work point after = (1 - beta) before."""
    return p.with_values(pfd_slope=1 - p.beta)


def test_first_cut_filter_crosses_at_15_mhz_with_injection():
    # one filter for both modes: the zero at 3 MHz leaves a flat gain of 1.45
    p = first_cut(icp_locked=20e-6, r_locked=115e3)
    bandwidth, _ = loop.crossover(after_pulse(p), loop.LOCKED)
    assert bandwidth == pytest.approx(15.1e6, rel=0.01)
    # on the phase before the pulse the same filter crosses higher still
    before, _ = loop.crossover(p, loop.LOCKED)
    assert before > 1.3 * bandwidth


def test_phase_before_and_after_differ_by_one_less_beta():
    p = first_cut(beta=0.25)
    freq = np.array([0.3e6, 4e6, 30e6])
    before = loop.open_loop(p, loop.LOCKED, freq)
    after = loop.open_loop(after_pulse(p), loop.LOCKED, freq)
    assert np.allclose(before / after, 1 / 0.75, rtol=1e-12)
    low, _ = loop.crossover(after_pulse(p), loop.LOCKED)
    high, _ = loop.crossover(p, loop.LOCKED)
    assert 1.15 < high / low < 1 / 0.75 + 0.01


def test_locked_open_loop_known_answer():
    # Icp fref Z(s) Kv Tref / (beta fout) / (1 + s / pole), written out
    p = first_cut(pfd_slope=0.9, pump_charge=0.8)
    f = 4e6
    s = 2j * np.pi * f
    total = p.c1 + p.c2
    impedance = (1 + s * p.r_locked * p.c1) / (
        s * total * (1 + s * p.r_locked * p.c1 * p.c2 / total))
    pole = -np.log(1 - p.beta) * p.fref
    plant = 0.9 * p.tref / (p.beta * p.fout) / (1 + s / pole)
    expected = 0.8 * p.icp_locked * p.fref * impedance * p.kv * plant
    assert loop.open_loop(p, loop.LOCKED, f, delay=False) == pytest.approx(expected, rel=1e-12)
    # TRACK takes neither the PFD slope nor the pump charge
    assert loop.open_loop(p, loop.TRACK, f) == pytest.approx(
        loop.open_loop(first_cut(), loop.TRACK, f), rel=1e-12)


def test_locked_plan_values():
    # the plan's first-cut figures, read on the phase after the pulse
    p = after_pulse(first_cut())
    bandwidth, margin = loop.crossover(p, loop.LOCKED, delay=False)
    assert bandwidth == pytest.approx(4.3e6, rel=0.02)
    assert margin == pytest.approx(88.4, abs=0.5)
    _, delayed = loop.crossover(p, loop.LOCKED)
    # half a reference period at 4.33 MHz is 1.95 deg
    assert margin - delayed == pytest.approx(1.95, abs=0.05)


def test_track_plan_values_with_sampling_delay():
    p = first_cut()
    bandwidth, margin = loop.crossover(p, loop.TRACK)
    assert bandwidth == pytest.approx(9.0e6, rel=0.01)
    assert margin == pytest.approx(51.1, abs=0.3)
    _, undelayed = loop.crossover(p, loop.TRACK, delay=False)
    assert undelayed == pytest.approx(55.2, abs=0.3)


def test_bandwidth_scales_with_pump_current():
    p = first_cut()
    low, _ = loop.crossover(p, loop.LOCKED)
    high, _ = loop.crossover(p.with_values(icp_locked=2 * p.icp_locked), loop.LOCKED)
    assert 1.6 < high / low < 2.2


def test_injection_pole():
    assert loop.injection_pole(0.3, 400e6) == pytest.approx(22.7e6, rel=0.005)


def test_crossover_fails_without_unity_gain():
    p = first_cut(icp_locked=1e-12)
    with pytest.raises(ValueError):
        loop.crossover(p, loop.LOCKED)


# -----------------------------------------------------------------------------
# Ring law
# -----------------------------------------------------------------------------
def test_band_law_is_linear_in_period():
    p = params.typical()
    middle = loop.band_frequency(p, 31.5)
    ends = 1 / loop.band_frequency(p, np.array([0, 63]))
    assert 1 / middle == pytest.approx(ends.mean(), rel=1e-9)
    assert loop.band_frequency(p, 0) == pytest.approx(6.0e9)
    assert loop.band_frequency(p, 63) == pytest.approx(2.0e9)


def test_ring_frequency_at_preset_and_gain():
    p = params.typical()
    assert loop.ring_frequency(p, p.band, p.preset) == pytest.approx(
        loop.band_frequency(p, p.band), rel=1e-12)
    assert loop.tuning_gain(p, p.vlock) == pytest.approx(p.kv, rel=1e-6)
    assert loop.ring_frequency(p, p.band, p.vlock) == pytest.approx(p.fout, rel=1e-9)
    # a slower band is slower at the same voltage
    assert loop.ring_frequency(p, p.band + 1, p.vlock) < p.fout


# -----------------------------------------------------------------------------
# One reference period
# -----------------------------------------------------------------------------
def test_injection_alone_removes_beta_each_edge():
    p = params.typical().with_values(icp_locked=1e-18, zero_work=0.0)
    offset = 0.004       # V above lock: a fixed frequency offset
    df = p.kv * offset
    state = loop.LoopState.start(p, phase=0.2, vctrl=p.vlock + offset)
    result = loop.run(p, state, loop.LOCKED, 200)
    after = result.phase_after
    # e[k+1] = (1 - beta) (e[k] + df Tref)
    expected = (1 - p.beta) * (after[:-1] + df * p.tref)
    assert np.allclose(after[1:], expected, rtol=1e-3, atol=1e-6)
    assert after[-1] == pytest.approx((1 - p.beta) / p.beta * df * p.tref, rel=2e-3)


def test_injection_pulls_toward_the_zero_work_point():
    p = params.typical().with_values(icp_locked=1e-18, zero_work=0.05)
    state = loop.LoopState.start(p, phase=0.0, vctrl=p.vlock)
    result = loop.run(p, state, loop.LOCKED, 60)
    assert result.phase_after[-1] == pytest.approx(0.05, abs=1e-4)
    assert result.correction[0] > 0


@pytest.mark.parametrize("pfd, slope", [(0.03, 1.0), (-0.02, 0.8)])
def test_pfd_pulse_is_zero_at_the_pfd_zero(pfd, slope):
    p = params.typical().with_values(zero_work=0.0, pfd_zero=pfd, pfd_slope=slope,
                                     pump_charge=0.5)
    # the PFD reads the ring before the pulse moves it
    state = loop.LoopState.start(p, vctrl=p.vlock)
    state.phase = np.asarray(pfd - loop.period_phase(p, state, loop.LOCKED))
    result = loop.step(p, state, loop.LOCKED)
    assert result.phase == pytest.approx(pfd, abs=1e-12)
    assert result.phase_after == pytest.approx(pfd * (1 - p.beta), abs=1e-12)
    assert result.pulse_width == pytest.approx(0.0, abs=1e-18)
    # a ring later than the zero gets a down pulse of slope times the time
    # it is late, and the pump moves pump_charge of that charge
    state = loop.LoopState.start(p, vctrl=p.vlock)
    vctrl = float(state.vctrl)
    state.phase = np.asarray(pfd + 0.01 - loop.period_phase(p, state, loop.LOCKED))
    result = loop.step(p, state, loop.LOCKED)
    width = -0.01 * slope / p.fout
    assert result.pulse_width == pytest.approx(width, rel=1e-9)
    assert result.vctrl == pytest.approx(vctrl + 0.5 * p.icp_locked * width / p.c2, abs=2e-5)


def wide_transfer(**changes):
    values = dict(beta=0.3, zero_work=0.02, transfer_phase=(-0.23, 0.22, 0.32),
                  transfer_jump=(0.05, -0.09, -0.02))
    values.update(changes)
    return params.typical().with_values(**values)


def test_realign_jump_is_linear_near_the_zero():
    p = wide_transfer()
    jumps = loop.realign_jump(p, np.array([0.02, 0.07, -0.01]))
    assert np.allclose(jumps, [0.0, -0.015, 0.009])


def test_realign_jump_follows_the_measured_transfer_away_from_the_zero():
    p = wide_transfer()
    # halfway from the linear span's end (+0.05, -0.015) to (+0.2, -0.09)
    assert loop.realign_jump(p, 0.145) == pytest.approx(-0.0525)
    # halfway from (+0.2, -0.09) to (+0.3, -0.02)
    assert loop.realign_jump(p, 0.27) == pytest.approx(-0.055)
    # a cycle repeats: halfway from (+0.3, -0.02) to (-0.25 + 1, +0.05),
    # reached from either side
    assert loop.realign_jump(p, 0.545) == pytest.approx(0.015)
    assert loop.realign_jump(p, -0.455) == pytest.approx(0.015)
    # below: halfway from (-0.25, +0.05) to the span's end (-0.05, +0.015)
    assert loop.realign_jump(p, -0.13) == pytest.approx(0.0325)


def test_realign_jump_without_transfer_is_the_linear_law():
    p = params.typical().with_values(beta=0.25, zero_work=0.0)
    assert loop.realign_jump(p, 0.3) == pytest.approx(-0.075)


def test_injection_with_a_weak_transfer_pulls_in_slower():
    linear = params.typical().with_values(icp_locked=1e-18, zero_work=0.0, beta=0.3)
    weak = linear.with_values(transfer_phase=(-0.3, 0.2, 0.3), transfer_jump=(0.03, -0.02, -0.01))
    strong = linear.with_values(transfer_phase=(-0.3, 0.2, 0.3), transfer_jump=(0.09, -0.12, -0.15))
    ends = []
    for p in (strong, linear, weak):
        state = loop.LoopState.start(p, phase=0.3, vctrl=p.vlock)
        ends.append(loop.run(p, state, loop.LOCKED, 3).phase_after[-1])
    assert ends[0] < ends[1] < ends[2]


def test_free_mode_drifts_at_the_preset_frequency():
    p = params.typical()
    state = loop.LoopState.start(p, phase=0.0, vctrl=0.5)
    result = loop.run(p, state, loop.FREE, 3)
    drift = (loop.ring_frequency(p, p.band, p.preset) - p.fout) * p.tref
    assert np.allclose(np.diff(result.phase), drift, rtol=1e-9)
    assert np.all(result.vctrl == p.preset)


def test_track_pulls_phase_and_frequency_in():
    p = params.typical()
    state = loop.LoopState.start(p, phase=-0.5, vctrl=p.preset)
    result = loop.run(p, state, loop.TRACK, 300)
    assert abs(result.phase[-1]) < 1e-4
    assert result.vctrl[-1] == pytest.approx(p.vlock, abs=1e-3)
    # a lagging ring gets an up pulse first, a leading one a down pulse
    assert result.pulse_width[0] > 0
    lead = loop.run(p, loop.LoopState.start(p, phase=0.3, vctrl=p.vlock), loop.TRACK, 1)
    assert lead.pulse_width[0] < 0


def test_wide_flag_threshold():
    p = params.typical()
    fout = p.fout
    # 8 ps and 12 ps of error either side of the 10 ps threshold
    state = loop.LoopState.start(p, phase=np.array([-8e-12, -12e-12]) * fout, vctrl=p.vlock)
    state.vctrl = np.array([p.vlock, p.vlock])
    result = loop.step(p, state, loop.TRACK)
    assert list(result.wide) == [False, True]


def test_sweep_columns_match_single_runs():
    p = params.typical()
    both = loop.run(p, loop.LoopState.start(p, phase=np.array([0.1, -0.2]), vctrl=p.vlock),
                    loop.LOCKED, 30)
    one = loop.run(p, loop.LoopState.start(p, phase=-0.2, vctrl=p.vlock), loop.LOCKED, 30)
    assert np.allclose(both.phase[:, 1], one.phase)


def test_unknown_mode_fails():
    p = params.typical()
    with pytest.raises(ValueError):
        loop.step(p, loop.LoopState.start(p), "search")


# -----------------------------------------------------------------------------
# Parameters
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("change", [dict(beta=1.2), dict(beta=float("nan")), dict(kv=-1.0),
                                   dict(n=11), dict(band_freqs=(2e9, 6e9)),
                                   dict(tuning_f=(5e9, 4e9)),
                                   dict(transfer_phase=(0.2, 0.3), transfer_jump=(-0.1,)),
                                   dict(transfer_phase=(0.3, 0.2), transfer_jump=(-0.1, -0.2)),
                                   dict(transfer_phase=(0.05, 0.3), transfer_jump=(-0.1, -0.2)),
                                   dict(transfer_phase=(0.2, 0.3),
                                        transfer_jump=(-0.1, float("nan")))])
def test_garbled_parameters_fail(change):
    with pytest.raises(ValueError):
        params.typical().with_values(**change)


# -----------------------------------------------------------------------------
# Pump and filter search
# -----------------------------------------------------------------------------
def test_design_passes_the_plan_and_fails_the_measured_gain():
    from model import design
    # the plan's first cut passes only when read on the phase after the pulse
    assert design.passes(design.evaluate({"tt": after_pulse(first_cut())}))
    assert not design.passes(design.evaluate({"tt": first_cut()}))
    measured = {"tt": params.typical()}
    assert not design.passes(design.evaluate(measured))
    # 0.35 of the locked current brings 11.8 MHz into the tt window, and
    # halving the tracking current lifts its 43 deg margin
    best = design.search(measured, {"icp_locked": [0.3, 0.35, 0.4, 0.5],
                                    "icp_track": [0.5, 1.0]})
    assert best[0][0]
    assert best[1] == {"icp_locked": 0.35, "icp_track": 0.5}


def test_bisect_finds_the_crossing_from_either_side():
    assert loop.bisect(lambda x: x > 0.3, 0.0, 1.0) == pytest.approx(0.3, abs=1e-12)
    # a falling function: beyond is where it has dropped below the level
    assert loop.bisect(lambda x: 2.0 - x < 1.25, 0.0, 2.0) == pytest.approx(0.75, abs=1e-12)
