# =============================================================================
# test_ring_decks.py       the ring and start-up benches' plain decks
# =============================================================================
import re

import pytest

import ring
import ring_startup
import sim
from deck_checks import analyses, defaults, without


# the values each script sets, with the title each deck starts with
DECKS = {
    "band": (ring.BAND_DECK, "ring bench:",
             ring.band_values(37, 0.35, 0.47, 3.1e-12, 6.2e-10)),
    "preset": (ring.PRESET_DECK, "ring bench:", ring.preset_values()),
    "startup": (ring_startup.DECK, "ring start-up bench:", ring_startup.deck_values()),
}


# -----------------------------------------------------------------------------
# Each deck alone
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("name", DECKS)
def test_deck_title_one_analysis_and_end(name):
    path, title, _ = DECKS[name]
    text = path.read_text()
    assert text.splitlines()[0].startswith(title)
    assert analyses(text) == ["tran"]
    assert ".control" not in text.lower()
    assert text.rstrip().splitlines()[-1].lower() == ".end"


@pytest.mark.parametrize("name", DECKS)
def test_every_value_the_script_sets_has_a_param(name):
    path, _, values = DECKS[name]
    assert set(values) <= sim.deck_params(path.read_text())


@pytest.mark.parametrize("name", DECKS)
def test_deck_without_one_of_its_params_fails(name, tmp_path):
    path, _, values = DECKS[name]
    cut = tmp_path / path.name
    for value in values:
        cut.write_text(without(path.read_text(), value))
        with pytest.raises(sim.SimError):
            sim.render(cut, values, "")


def test_script_values_known_answers():
    assert ring.preset_values() == {"step": "5e-11", "stop": "6e-08"}
    assert ring_startup.deck_values() == {"release": "3e-09", "step": "2e-12",
                                          "stop": "8e-09"}


@pytest.mark.parametrize("name", DECKS)
def test_deck_takes_the_corner_from_the_header(name):
    text = DECKS[name][0].read_text()
    declared = sim.deck_params(text)
    for header_param in ("vdd", "rscale", "cscale", "wire"):
        assert header_param not in declared
    assert not re.search(r"(?im)^\.(include|lib|temp)\b", text)


def test_band_deck_operating_point_options():
    # source stepping alone, unless a run's start point turns Newton back on
    options = [line.lower().split() for line in sim.statements(ring.BAND_DECK.read_text())
               if line.lower().startswith(".options")]
    assert len(options) == 1
    assert "noopiter" in options[0] and "gminsteps=0" in options[0]
    lines = ring.start_point_lines({"vtop": 0.42}).splitlines()
    assert lines == [".nodeset v(vtop)=0.42", ".options noopiter=0"]


def test_band_values_known_answer():
    values = ring.band_values(37, 0.35, 0.47, 3.1e-12, 6.2e-10)
    # 37 = 100101b
    assert [values[f"band{b}"] for b in range(6)] == [1, 0, 1, 0, 0, 1]
    assert values["vctrl"] == "0.35000"
    assert values["vtop0"] == "0.4700"
    assert values["step"] == "3.1e-12" and values["stop"] == "6.2e-10"


# -----------------------------------------------------------------------------
# Assembly
# -----------------------------------------------------------------------------
def test_render_orders_header_cells_body_values_and_control(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.param a=1 b = {2*a}\nr1 x 0 {a}\n.tran 1p 2p\n.end\n")
    text = sim.render(deck, {"b": "5"}, ".include cells.sp\n",
                      sim.control("run", ["v(x)"], "out.txt"))
    lines = text.splitlines()
    assert lines[0] == "title"
    assert lines.index(".include cells.sp") < lines.index("r1 x 0 {a}")
    # the run's value comes after the deck's default, so ngspice takes it
    assert lines.index(".param b = 5") > lines.index(".param a=1 b = {2*a}")
    assert lines.index(".param b = 5") < lines.index(".control")
    assert text.count(".end\n") == 1 and lines[-1] == ".end"
    assert "echo jacamar_done" in text


def test_render_rejects_a_value_the_deck_has_no_param_for(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.param a=1\nr1 x 0 {a}\n.tran 1p 2p\n.end\n")
    with pytest.raises(sim.SimError):
        sim.render(deck, {"a": "2", "missing": "3"}, "")
    # a name inside an expression is not a .param
    deck.write_text("title\n.param a={b*2}\n.end\n")
    with pytest.raises(sim.SimError):
        sim.render(deck, {"b": "1"}, "")


def test_deck_params_reads_several_on_a_line():
    text = ".param a=1 b = {2*a}\n.PARAM c= 3p\n* .param d=4\n"
    assert sim.deck_params(text) == {"a", "b", "c"}
    assert defaults(text) == {"a": "1", "b": "{2*a}", "c": "3p"}


def test_a_missing_deck_fails(tmp_path):
    with pytest.raises(sim.SimError):
        sim.deck_text(tmp_path / "ring_none.sp")
