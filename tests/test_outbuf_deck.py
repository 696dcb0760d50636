# =============================================================================
# test_outbuf_deck.py      the output buffer bench's deck
# =============================================================================
import pytest

import outbuf_bench as ob
import sim
from deck_checks import check_deck, numbers


def test_deck_title_analysis_and_end():
    text = check_deck(ob.DECK, "outbuf bench: output buffer at 4.8 GHz into 25 fF", ["tran"])
    assert "\nrun\n" in text and "echo jacamar_done" in text


def test_script_params_are_in_the_deck():
    params = {"fout": ob.FOUT, "load": ob.LOAD, "settle": ob.SETTLE, "cycles": ob.CYCLES}
    assert set(params) <= sim.deck_params(ob.DECK.read_text())
    # a run by hand gives the bench's circuit
    found = numbers(ob.DECK.read_text())
    assert {k: found[k] for k in params} == pytest.approx(params, rel=1e-12)
    deck = ob.deck()
    # header and cells after the title, the script's values after the body
    lines = deck.splitlines()
    assert lines[0] == ob.DECK.read_text().splitlines()[0]
    last = max(i for i, line in enumerate(lines) if line == ".param cycles = 4")
    assert last > lines.index(".tran 0.5p {(settle+cycles+1)*period} 0 0.5p")
    assert lines[-1] == ".end" and deck.count("\n.end\n") == 1
    assert any(line.startswith(".include") and "outbuf" in line for line in lines)


def test_missing_param_fails(tmp_path):
    with pytest.raises(sim.SimError):
        sim.render(ob.DECK, {"fout": ob.FOUT, "width": 1e-12}, sim.netlist(ob.CELLS))
    cut = tmp_path / "outbuf_tran.sp"
    cut.write_text(ob.DECK.read_text().replace(".param cycles = 4\n", ""))
    with pytest.raises(sim.SimError):
        sim.render(cut, {"cycles": ob.CYCLES}, sim.netlist(ob.CELLS))
