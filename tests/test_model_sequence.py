# =============================================================================
# test_model_sequence.py known-answer cases for the start-up sequence
# =============================================================================
import numpy as np
import pytest

from model import loop, params, sequence


def on_band(p, band):
    """Ring speed that puts band `band` at the preset exactly on the target."""
    return p.fout / loop.band_frequency(p, band)


def test_search_counts_and_cycles():
    p = params.typical()
    found = sequence.search(p, on_band(p, 8))
    # band 8 on target reads 32 of 32, not fast, so the search ends on 7 and
    # the neighbour check of 8 takes it
    assert found.band == 8
    assert found.counts[8] == 64
    assert found.counts[7] > 64
    assert found.cycles == 3 * (4 + 32 + 4) + 3 * (4 + 64 + 4) + 72


def test_neighbour_check_keeps_the_nearer_count_both_ways():
    p = params.typical()
    step = loop.band_frequency(p, 7) / loop.band_frequency(p, 8)
    # target a quarter step above band 8: 8 is nearer; three quarters: 7 is
    near_8 = sequence.search(p, on_band(p, 8) * step ** -0.25)
    near_7 = sequence.search(p, on_band(p, 8) * step ** -0.75)
    assert near_8.band == 8
    assert near_7.band == 7


def test_known_lock_sequence():
    # on target with no phase error: 4 quiet and 4 hold cycles, wide stays
    # low, handover after 32 cycles, the first lock window passes, and the
    # flag comes 4 cycles after it
    p = params.typical().with_values(zero_work=0.0)
    cycles = sequence.lock_cycles(p, [on_band(p, 8)], phases=1)
    assert cycles.shape == (1, 1)
    assert cycles[0, 0] == 440 + 4 + 4 + 32 + 64 + 4


def test_first_run_of_low_flags_in_both_orders():
    flags = np.array([[1, 0], [0, 1], [0, 0], [0, 0], [1, 0], [0, 0]], dtype=bool)
    assert list(sequence.first_run(flags, 2)) == [3, 4]
    assert list(sequence.first_run(flags[:, ::-1], 2)) == [4, 3]
    assert list(sequence.first_run(flags, 5)) == [-1, -1]


def test_track_times_out_when_the_band_cannot_reach():
    p = params.typical()
    # the ring 20 % slow: no control voltage in range reaches the target
    handover, _, last = sequence.track(p, np.array([p.band]), np.array([0.0]), 0.8)
    assert handover[0] == -1
    assert last[0] == pytest.approx(p.vctrl_max)


def test_retry_steps_the_band_and_costs_the_timeout(monkeypatch):
    p = params.typical()
    # band 8 on target, but with a 6 % slow ring after the search: force it by
    # running lock_cycles with the search fooled by a lower preset law. A
    # 130-cycle timeout is shorter than this case's settling, so it retries.
    monkeypatch.setattr(sequence, "TRACK_TIMEOUT", 130)
    slow = p.with_values(tuning_f=tuple(f * 0.97 for f in p.tuning_f))
    cycles = sequence.lock_cycles(slow, [on_band(p, 8) * 0.985], phases=2)
    assert cycles.max() > 440 + sequence.TRACK_TIMEOUT


def test_lock_time_is_the_worst_case():
    p = params.typical()
    worst, cycles = sequence.lock_time(p, positions=5, phases=4)
    assert cycles.shape == (5, 4)
    assert worst == pytest.approx(cycles.max() * p.tref)
    assert cycles.min() < cycles.max()


def test_lock_fails_when_no_band_locks():
    p = params.typical().with_values(vctrl_min=0.349, vctrl_max=0.351)
    with pytest.raises(sequence.LockFailure):
        sequence.lock_cycles(p, [on_band(p, 8) * 0.99], phases=2)
