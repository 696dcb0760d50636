# =============================================================================
# test_sim_corner.py     corner selection and passive scale overrides
# =============================================================================
import pytest

import sim

OVERRIDES = ("JACAMAR_RSCALE", "JACAMAR_CSCALE", "SIGNOFF_HEADER", "SIGNOFF_CORNER",
             "SIGNOFF_TEMP", "SIGNOFF_VDD", "CORNER")


@pytest.fixture
def clean(monkeypatch):
    for name in OVERRIDES:
        monkeypatch.delenv(name, raising=False)
    return monkeypatch


def params_lines(text):
    return [line for line in text.splitlines() if line.startswith(".param ")]


# -----------------------------------------------------------------------------
# Unset
# -----------------------------------------------------------------------------
def test_corner_scales_unset(clean):
    clean.setenv("CORNER", "ss")
    entry = sim.corner()
    assert entry["params"] == {"rscale": 1.2, "cscale": 1.2}
    assert entry["vdd"] == pytest.approx(0.665)
    assert entry["temp"] == 125


# -----------------------------------------------------------------------------
# Set
# -----------------------------------------------------------------------------
def test_corner_scales_set(clean):
    clean.setenv("CORNER", "ss")
    clean.setenv("JACAMAR_RSCALE", "0.8")
    clean.setenv("JACAMAR_CSCALE", "0.9")
    entry = sim.corner()
    assert entry["params"] == {"rscale": 0.8, "cscale": 0.9}
    # process, supply and temperature stay those of ss
    assert entry["process"] == "ss"
    assert entry["vdd"] == pytest.approx(0.665)
    lines = params_lines(sim.header())
    assert ".param rscale=0.8" in lines
    assert ".param cscale=0.9" in lines
    assert ".param rscale=1.2" not in lines


def test_corner_one_scale_set(clean):
    clean.setenv("CORNER", "ff")
    clean.setenv("JACAMAR_CSCALE", "1.2")
    assert sim.corner()["params"] == {"rscale": 0.8, "cscale": 1.2}


def test_corner_scales_do_not_leak(clean):
    clean.setenv("CORNER", "tt")
    clean.setenv("JACAMAR_RSCALE", "1.2")
    assert sim.corner()["params"]["rscale"] == 1.2
    clean.delenv("JACAMAR_RSCALE")
    assert sim.corner()["params"]["rscale"] == 1.0


# -----------------------------------------------------------------------------
# Ignored under signoff
# -----------------------------------------------------------------------------
def test_corner_scales_ignored_under_signoff(clean, tmp_path):
    header = tmp_path / "header.sp"
    header.write_text(".param rscale=1.2 cscale=1.2\n")
    clean.setenv("SIGNOFF_HEADER", str(header))
    clean.setenv("SIGNOFF_CORNER", "ss")
    clean.setenv("JACAMAR_RSCALE", "0.8")
    clean.setenv("JACAMAR_CSCALE", "garbled")
    assert sim.corner()["params"] == {"rscale": 1.2, "cscale": 1.2}
    text = sim.header()
    assert f".include {header}" in text
    assert "rscale=0.8" not in text


# -----------------------------------------------------------------------------
# Garbled
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("value", ["", "0.8x", "nan", "inf", "0", "-1.2"])
def test_corner_scale_garbled_fails(clean, value):
    clean.setenv("CORNER", "tt")
    clean.setenv("JACAMAR_RSCALE", value)
    with pytest.raises(sim.SimError):
        sim.corner()
    with pytest.raises(sim.SimError):
        sim.header()
