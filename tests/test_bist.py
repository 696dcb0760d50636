# =============================================================================
# test_bist.py             known answers for the self-test table
# =============================================================================
import json

import pytest

import bist


def count_file(tmp_path, **values):
    path = tmp_path / "count.json"
    path.write_text(json.dumps(values))
    return path


def test_read_count(tmp_path):
    path = count_file(tmp_path, locked=True, count=64, status=33)
    assert bist.read_count(path)["count"] == 64


def test_read_count_missing_or_garbled_fails(tmp_path):
    with pytest.raises(bist.BistError):
        bist.read_count(tmp_path / "missing.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"locked": true, "count": 6')
    with pytest.raises(bist.BistError):
        bist.read_count(garbled)
    with pytest.raises(bist.BistError):
        bist.read_count(count_file(tmp_path, locked=True, status=33))
    # an unknown register value reads as null
    with pytest.raises(bist.BistError):
        bist.read_count(count_file(tmp_path, locked=True, count=None, status=33))


def verdicts(count, locked, reading):
    return [row[3] for row in bist.judge({"count": count, "locked": locked}, reading)]


def test_judge_known_answers():
    assert verdicts(64, True, 0.5) == [True, True, True]
    assert verdicts(65, True, -3.9) == [True, True, True]
    # a count of 32 (a halved divider) or 128 fails, as does either sign of
    # a quadrature error beyond 4 deg
    assert verdicts(32, True, 0.0)[0] is False
    assert verdicts(128, True, 0.0)[0] is False
    assert verdicts(66, True, 0.0)[0] is False
    assert verdicts(64, True, 4.1)[2] is False
    assert verdicts(64, True, -4.1)[2] is False
    assert verdicts(64, False, 0.0)[1] is False
