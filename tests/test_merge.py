import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))

import merge_fingers  # noqa: E402


def devices(lines):
    return [line for line in lines if " sg13_lv_" in line]


def test_like_fingers_become_one_instance(cases):
    lines = (cases / "merge" / "fingers.spice").read_text().splitlines()
    merged, count = merge_fingers.merge(lines)
    assert count == 3
    found = devices(merged)
    assert any(line.endswith("m=2") and "as=1.7p" in line and "ad=1.7p" in line and "l=0.5u" in line for line in found)
    # X2 and X3 are the same finger drawn the other way round
    assert any(line.endswith("m=2") and "ad=1.7p" in line and "as=2.9p" in line and "ps=15u" in line for line in found)
    assert any("l=1u" in line and " m=" not in line for line in found)


def test_other_lines_are_kept_in_place(cases):
    lines = (cases / "merge" / "fingers.spice").read_text().splitlines()
    merged, _ = merge_fingers.merge(lines)
    assert "X5 d g s vss rppd l=16.64u w=2u b=0" in merged
    assert "C0 d vss 1.5e-15" in merged
    assert merged[-1] == ".ends stage"


def test_a_multi_finger_instance_is_refused():
    with pytest.raises(ValueError):
        merge_fingers.merge(["X0 d g s vss sg13_lv_nmos w=10u l=0.5u ng=2", ".ends"])
