# =============================================================================
# test_netlists.py         junction areas and wire loads in the blocks
# =============================================================================
import re
from pathlib import Path

import pytest

SPICE = Path(__file__).resolve().parent.parent / "spice"
AREA_PER_FIN = 0.000729     # um2
PERIMETER_PER_FIN = 0.054   # um
DEVICE = re.compile(r"^\s*(N\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+l=\S+\s+nfin=(\d+)(.*)$")
VALUE = re.compile(r"(asej|adej|psej|pdej)=([0-9.eE+-]+)([pu])")


def devices(text):
    found = []
    for line in text.splitlines():
        if re.match(r"^\s*N", line):
            match = DEVICE.match(line)
            if not match:
                raise ValueError(f"unparsed device line: {line!r}")
            found.append(match)
    return found


def junction_errors(text):
    """Device names whose junction values do not follow nfin, or are missing."""
    errors = []
    for match in devices(text):
        name, nfin, rest = match.group(1), int(match.group(6)), match.group(7)
        values = {key: float(number) for key, number, _ in VALUE.findall(rest)}
        if set(values) != {"asej", "adej", "psej", "pdej"}:
            errors.append(name)
            continue
        area, perimeter = nfin * AREA_PER_FIN, nfin * PERIMETER_PER_FIN
        ok = (all(abs(values[k] - area) <= 1e-3 * area for k in ("asej", "adej"))
              and all(abs(values[k] - perimeter) <= 1e-3 * perimeter for k in ("psej", "pdej")))
        if not ok:
            errors.append(name)
    return errors


def one_rail_dummies(text):
    """Devices whose drain, source and bulk sit on one net."""
    return [m.group(1) for m in devices(text)
            if m.group(2) == m.group(4) == m.group(5)]


def test_known_lines():
    good = "N1 d g s b nmos_lvt l=21n nfin=4 asej=0.002916p adej=0.002916p psej=0.216u pdej=0.216u\n"
    half = "N2 d g s b nmos_lvt l=21n nfin=4 asej=0.001458p adej=0.001458p psej=0.108u pdej=0.108u\n"
    bare = "N3 d g s b nmos_lvt l=21n nfin=4\n"
    assert junction_errors(good) == []
    assert junction_errors(half) == ["N2"]
    assert junction_errors(bare) == ["N3"]
    assert one_rail_dummies("N4 vss g vss vss nmos_lvt l=21n nfin=1\n" + good) == ["N4"]


def test_garbled_device_fails():
    with pytest.raises(ValueError):
        junction_errors("N5 d g s\n")


@pytest.mark.parametrize("path", sorted(SPICE.glob("*.sp")), ids=lambda p: p.name)
def test_block_junctions(path):
    assert junction_errors(path.read_text()) == []


@pytest.mark.parametrize("path", sorted(SPICE.glob("*.sp")), ids=lambda p: p.name)
def test_block_has_no_one_rail_dummy(path):
    assert one_rail_dummies(path.read_text()) == []
