# ============================================================================
# test_merge.py     Extracted fingers merged into schematic devices
# ============================================================================

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "layout"))
import merge

PFET = "sky130_fd_pr__pfet_01v8_lvt"

SCHEMATIC = f"""
.subckt block a b c vdd
xpair    a      b      c      vdd  {PFET} w=30 l=1 nf=3 ad=4.35 as=4.35 pd=30 ps=30   $ three fingers
xunit1   c      b      vdd    vdd  {PFET} w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit2   c      b      vdd    vdd  {PFET} w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends block
"""

# Fingers alternate drain and source, as shared diffusion draws them.
EXTRACTED = f"""* block, extracted by Magic
.subckt block a b c vdd
X0 a b c vdd {PFET} ad=1 pd=10 as=2 ps=20 w=10 l=1
X1 c b a vdd {PFET} ad=3 pd=30 as=4 ps=40 w=10 l=1
X2 a b c vdd {PFET} ad=5 pd=50 as=6 ps=60 w=10 l=1
X3 c b vdd vdd {PFET} ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X4 c b vdd vdd {PFET} ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X5 vdd vdd vdd vdd {PFET} ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
C0 a c 1.5e-15
.ends block
"""


def devices(text):
    return [line for line in text.splitlines() if line.startswith("X")]

# ============================================================================
# Known answers
# ============================================================================

def test_fingers_become_one_device_with_their_sum():
    merged = devices(merge.merge(EXTRACTED, SCHEMATIC))
    pair = [line for line in merged if "nf=3" in line]
    assert len(pair) == 1
    size = merge.parameters(pair[0].split(PFET)[1])
    assert size["w"] == 30 and size["nf"] == 3 and size["l"] == 1


def test_diffusions_follow_each_finger_orientation():
    pair = [line for line in devices(merge.merge(EXTRACTED, SCHEMATIC)) if "nf=3" in line][0]
    assert pair.split()[1:4] == ["a", "b", "c"]
    size = merge.parameters(pair.split(PFET)[1])
    assert size["ad"] == pytest.approx(1 + 4 + 5)
    assert size["as"] == pytest.approx(2 + 3 + 6)
    assert size["pd"] == pytest.approx(10 + 40 + 50)
    assert size["ps"] == pytest.approx(20 + 30 + 60)


def test_repeated_units_stay_apart():
    merged = devices(merge.merge(EXTRACTED, SCHEMATIC))
    assert sum(1 for line in merged if line.split()[1:4] == ["c", "b", "vdd"]) == 2


def test_shorted_dummies_are_dropped_and_capacitors_kept():
    text = merge.merge(EXTRACTED, SCHEMATIC)
    assert not any(line.split()[1:5] == ["vdd"] * 4 for line in devices(text))
    assert "C0 a c 1.5e-15" in text

# ============================================================================
# Bad input
# ============================================================================

def test_a_missing_finger_fails():
    with pytest.raises(merge.MergeError):
        merge.merge(EXTRACTED.replace(f"X2 a b c vdd {PFET} ad=5 pd=50 as=6 ps=60 w=10 l=1\n", ""), SCHEMATIC)


def test_a_schematic_device_with_no_fingers_fails():
    with pytest.raises(merge.MergeError):
        merge.merge(EXTRACTED.replace(" b ", " other ", 3), SCHEMATIC)


def test_usage_without_paths_fails():
    with pytest.raises(merge.MergeError):
        merge.main([])
