# =============================================================================
# test_dac_deck.py         the DAC bench's decks
# =============================================================================
import re

import pytest

import dac_bench as db
import sim
from deck_checks import check_deck, numbers


def test_static_deck():
    text = check_deck(db.STATIC, "dac bench: string DAC output at every code on DC", ["op"])
    assert "while code < 64" in text and db.CODES == 64
    assert ".csparam supply = {vdd}" in text
    assert "print level{$&code}" in text and "echo jacamar_done" in text
    assert sim.deck_params(text) == set()
    deck = db.static_deck(None)
    assert deck.splitlines()[0] == text.splitlines()[0]
    assert deck.rstrip().endswith(".endc\n.end")


def test_settling_deck():
    text = check_deck(db.SETTLE, "dac bench: DAC settling after six code steps", ["tran"])
    assert "wrdata settle.txt v(out)" in text and "echo jacamar_done" in text
    params = db.settling_params()
    assert set(params) <= sim.deck_params(text)
    # one code pair a step in the deck, and none more
    codes = {n for n in sim.deck_params(text) if re.fullmatch(r"(from|to)\d+", n)}
    assert codes == {n for n in params if n not in ("slot", "stop")}
    assert len(codes) == 2 * len(db.STEPS)
    found = numbers(text)
    literal = {k: v for k, v in params.items() if k != "stop"}
    assert {k: found[k] for k in literal} == pytest.approx(literal, rel=1e-12)
    deck, stop = db.settling_deck(None)
    assert stop == pytest.approx(12 * db.SLOT)
    assert ".param to5 = 48\n.end" in deck


def test_missing_param_fails(tmp_path):
    with pytest.raises(sim.SimError):
        sim.render(db.STATIC, {"slot": 1e-9}, sim.netlist(db.CELLS))
    with pytest.raises(sim.SimError):
        sim.render(db.SETTLE, dict(db.settling_params(), from6=1), sim.netlist(db.CELLS))
    cut = tmp_path / "dac_settle.sp"
    cut.write_text(db.SETTLE.read_text().replace("to3 = 31", ""))
    with pytest.raises(sim.SimError):
        sim.render(cut, db.settling_params(), sim.netlist(db.CELLS))
