# =============================================================================
# test_inject_deck.py    plain decks of the realignment transfer bench
# =============================================================================
import pytest

import inject
import sim
from deck_checks import check_deck, settings, without_param


def test_probe_deck():
    check_deck("inject_probe.sp", "realignment probe of one free copy", ["tran"])
    found = settings(inject.deck(inject.PROBE_DECK, 11, 0.35, (0, 1), 2e-9, [], 0.50118, 1.2e-9))
    assert (found["ref_free"], found["vtop_set"]) == ("1.200000e-09", "1")
    assert (found["vtop0"], found["vrep0"], found["pw0"], found["pw1"]) == ("0.5012", "0.4992",
                                                                            "1", "0")


def test_probe_deck_from_rest():
    # no reference edge and no start for vtop: the deck holds the reference
    # low and lets uic start vtop and vrep from 0 V
    found = settings(inject.deck(inject.PROBE_DECK, 11, 0.35, (0, 0), 2.5e-9, []))
    assert (found["ref_free"], found["vtop_set"]) == ("0", "0")
    assert "vtop0" not in found


def test_transfer_deck():
    check_deck("inject_transfer.sp", "realignment transfer of eight pulsed copies and a free one",
               ["tran"])
    times = [1.3e-9 + 20e-12 * j for j in range(inject.COPIES)]
    deck = inject.deck(inject.TRANSFER_DECK, 11, 0.35, (0, 0), 4e-9, times, 0.5, step=2e-12)
    found = settings(deck)
    assert found["ref7"] == "1.440000e-09" and found["step"] == "2.000e-12"
    assert f"v(tap0_{inject.COPIES})" in deck


def test_transfer_deck_needs_one_time_a_copy():
    with pytest.raises(sim.SimError, match="pulsed copies"):
        inject.deck(inject.TRANSFER_DECK, 11, 0.35, (0, 0), 4e-9, [1.3e-9] * 7, 0.5)
    # the free copy of a transfer deck takes no reference edge
    with pytest.raises(sim.SimError):
        inject.deck(inject.TRANSFER_DECK, 11, 0.35, (0, 0), 4e-9, [1.3e-9] * 8, 0.5, 1.2e-9)


@pytest.mark.parametrize("name, param, times", [
    ("inject_probe.sp", "ref_free", []),
    ("inject_transfer.sp", "vrep0", [1.3e-9] * 8),
])
def test_missing_param_fails(tmp_path, monkeypatch, name, param, times):
    without_param(tmp_path, monkeypatch, name, param)
    with pytest.raises(sim.SimError, match=param):
        inject.deck(name, 11, 0.35, (0, 0), 4e-9, times, 0.5, 1.2e-9 if not times else None)
