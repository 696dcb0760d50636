# =============================================================================
# test_loop.py           known-answer cases for the loop bench's own steps
# =============================================================================
import numpy as np
import pytest

import loop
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
