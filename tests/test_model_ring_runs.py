# =============================================================================
# test_model_ring_runs.py  free-ring runs started from their own vtop
# =============================================================================
import pytest

import freering
import sim


class SettlingRing(freering.Bench):
    """A ring whose run reads vtop off by `pull` times its start error and runs
    0.011 % slow for each mV that vrep started low. The held ring's operating
    point leaves vrep 50 mV low."""

    def __init__(self, pull=0.04):
        self.cache, self.vtop, self.first_vtop = {}, {}, None
        self.target = 4.8e9
        self.pull, self.starts = pull, []

    @staticmethod
    def settled(band, vctrl):
        return 0.45 + 0.15 * vctrl - 0.001 * band

    @staticmethod
    def own(band, vctrl):
        return 4.8e9 * (1 - 0.01 * (band - 11)) + 0.5e9 * (vctrl - 0.35)

    def ring_run(self, band, vctrl, vrep, name):
        settled = self.settled(band, vctrl)
        start = settled - 0.05 if vrep is None else vrep
        self.starts.append((band, vctrl, start))
        error = start - settled
        return self.own(band, vctrl) * (1 + 0.11 * error), settled + self.pull * error


POINTS = [(32, 0.35), (16, 0.35), (11, 0.35), (11, 0.2), (11, 0.347), (12, 0.35)]
NEAR = POINTS[1:]


@pytest.mark.parametrize("order", [POINTS, POINTS[::-1]])
def test_each_point_reads_its_own_settled_ring(order):
    ring = SettlingRing()
    for band, vctrl in order:
        found = ring.frequency(band, vctrl)
        # within 0.3 mV of its own vtop near the target: under 0.004 %
        # of the frequency; band 32, 21 % off the target, within 3 mV
        error = 4e-5 if (band, vctrl) in NEAR else 4e-4
        assert found == pytest.approx(ring.own(band, vctrl), rel=error)


def test_order_leaves_the_figures_alone():
    first, second = SettlingRing(), SettlingRing()
    for band, vctrl in POINTS:
        first.frequency(band, vctrl)
    for band, vctrl in POINTS[::-1]:
        second.frequency(band, vctrl)
    for band, vctrl in NEAR:
        key = (band, round(vctrl, 5))
        # both within 0.3 mV of their own vtop at 0.011 % a mV
        assert second.cache[key] == pytest.approx(first.cache[key], rel=7e-5)


def test_a_far_band_settles_to_3_mv():
    ring = SettlingRing()
    ring.frequency(32, 0.35)
    # 50 mV, then 2 mV off: enough for a band 21 % from the target
    assert len(ring.starts) == 2
    ring.frequency(11, 0.35)
    # from band 32's vtop 21 mV off, then 0.84 mV, then within 0.3 mV
    assert len(ring.starts) == 5


def test_a_close_guess_takes_one_run_and_a_far_one_two():
    ring = SettlingRing(pull=0.01)
    ring.frequency(11, 0.35)
    assert len(ring.starts) == 3                  # 50 mV, then 0.5 mV off
    ring.frequency(11, 0.3501)                    # 15 uV of vtop away: one run
    assert len(ring.starts) == 4
    # on the line through the band's two runs, which this ring follows
    ring.frequency(11, 0.2)
    assert len(ring.starts) == 5
    assert ring.starts[-1][2] == pytest.approx(ring.settled(11, 0.2), abs=0.3e-3)
    # a band's first run starts at the bench's first vtop: 23.5, then 0.235 mV off
    ring.frequency(12, 0.2)
    assert len(ring.starts) == 7
    assert ring.starts[-2][2] == pytest.approx(ring.settled(11, 0.35), abs=1e-3)


def test_a_ring_that_never_settles_fails():
    ring = SettlingRing(pull=-1.0)
    with pytest.raises(sim.SimError, match="vtop"):
        ring.frequency(11, 0.35)
