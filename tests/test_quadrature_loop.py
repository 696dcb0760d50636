# =============================================================================
# test_quadrature_loop.py  seed copy of the project for the whole-loop run
# =============================================================================
import pytest

import quadrature_loop as ql

TOP = """.subckt jacamar a b vdd vss
xtap0    ph0 ph4 tap0 vdd vss tapstage
xtap2    ph2 ph6
+        tap2 vdd vss tapstage
xoutI    tap1 ck_i  vdd vss outbuf
.ends jacamar
"""


def test_retarget_moves_each_instance_to_its_copy():
    text = ql.retarget(TOP, {"xtap2": "tapstage_xtap2", "xouti": "outbuf_xouti"})
    lines = text.splitlines()
    assert "xtap2 ph2 ph6 tap2 vdd vss tapstage_xtap2" in lines
    assert "xoutI tap1 ck_i vdd vss outbuf_xouti" in lines
    # an instance not asked for keeps its cell
    assert "xtap0    ph0 ph4 tap0 vdd vss tapstage" in lines


def test_retarget_fails_on_a_missing_instance():
    with pytest.raises(ValueError):
        ql.retarget(TOP, {"xtap4": "tapstage_xtap4"})


def test_figures_reads_bare_numbers_only():
    found = ql.figures("band = 11\nquadrature_rise_deg = -1.25\n# edge 3 phase 2\nx = nan?\n")
    assert found == {"band": 11.0, "quadrature_rise_deg": -1.25}


def test_mismatched_tree_gives_every_instance_its_own_seed(tmp_path):
    root = ql.sim.ROOT
    shifts = ql.mismatched_tree(root, tmp_path, 3)
    top = (tmp_path / "spice" / "jacamar.sp").read_text()
    assert ".subckt tapstage_xtap0" in top and ".subckt outbuf_xoutq" in top
    assert "delvtrand=" in (tmp_path / "spice" / "ring.sp").read_text()
    # two crossing stages draw different shifts
    assert shifts["xtap0"] != shifts["xtap2"]
    # the unshifted sources stay as they are
    assert "delvtrand" not in (root / "spice" / "ring.sp").read_text()
