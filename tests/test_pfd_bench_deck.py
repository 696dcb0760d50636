# =============================================================================
# test_pfd_bench_deck.py  plain decks of the PFD bench
# =============================================================================
import re

import pytest

import pfd_bench
import sim
from deck_checks import check_deck, node_loads, settings, statements, without_param


def test_skew_deck():
    text = check_deck("pfd_skew.sp", "pfd bench skew sweep behind the divider", ["tran"])
    deck, stop, launches = pfd_bench.deck()
    found = settings(deck)
    assert [found[f"skew{j}"] for j in range(len(pfd_bench.SKEWS_PS))] == [
        f"{s}p" for s in pfd_bench.SKEWS_PS]
    assert stop == pytest.approx(launches[-1] + pfd_bench.RATIO / pfd_bench.FREQ)
    # one reference pulse for each skew, on the launch edges of the bench
    source = [line for line in statements(text) if line.lower().startswith("vref")][0]
    starts = re.findall(r"\{delay\+(\d+)\*period\+skew(\d+)\} 0", source)
    assert [int(j) for _, j in starts] == list(range(len(pfd_bench.SKEWS_PS)))
    period = 1 / pfd_bench.FREQ
    assert [pfd_bench.DELAY + int(k) * period for k, _ in starts] == pytest.approx(launches)


def test_tap_deck():
    check_deck("pfd_tap.sp", "pfd bench load match of the two crossing-stage taps", ["tran"])
    deck, stop = pfd_bench.tap_deck()
    assert stop == pytest.approx(pfd_bench.TAP_CYCLES / pfd_bench.TAP_FREQ)
    assert "wrdata tap.txt v(tap0) v(tapr)" in deck


def test_tap_deck_loads_both_taps_with_one_buffer():
    # tap0 drives the divider's buffer alone and ref_tap the PFD's, as at the
    # top level, where neither carries an outbuf
    lines = statements(sim.deck_text("pfd_tap.sp"))
    assert node_loads(lines, "tap0", "xtap0") == [("divbuf",)]
    assert node_loads(lines, "tapr", "xtapr") == [("divbuf",)]


@pytest.mark.parametrize("name, param, build", [
    ("pfd_skew.sp", "skew28", pfd_bench.deck),
    ("pfd_tap.sp", "period", pfd_bench.tap_deck),
])
def test_missing_param_fails(tmp_path, monkeypatch, name, param, build):
    without_param(tmp_path, monkeypatch, name, param)
    with pytest.raises(sim.SimError, match=param):
        build()
