# ============================================================================
# test_loopgain.py     Loop-gain measurement against known loops
# ============================================================================

import cmath
import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import loopgain

FREQUENCIES = [10 * 10 ** (step / 20) for step in range(0, 181)]


def probes(gain, source_impedance, load_impedance):
    """Both runs of a loop whose driver is -gain(f) v(load) behind source_impedance(f)."""
    voltage_run, current_run = [], []
    for frequency in FREQUENCIES:
        a, zd, zl = gain(frequency), source_impedance(frequency), load_impedance(frequency)
        load = 1.0 / (1 - (-a - zd / zl))
        voltage_run.append((frequency, load, load - 1.0))
        junction = 1.0 / ((1 + a) / zd + 1 / zl)
        current_run.append((frequency, junction * (1 + a) / zd, 1.0))
    return voltage_run, current_run


def two_pole(dc, first, second):
    return lambda f: dc / ((1 + 1j * f / first) * (1 + 1j * f / second))


def expected(gain, source_impedance, load_impedance, frequency):
    zl, zd = load_impedance(frequency), source_impedance(frequency)
    return gain(frequency) * zl / (zl + zd)


# ============================================================================
# Known answers
# ============================================================================

def test_loop_gain_matches_loaded_gain():
    gain, source, load = two_pole(100, 1e3, 1e6), (lambda f: 1e3 + 0j), (lambda f: 1 / (2j * math.pi * f * 1e-12) + 5e3)
    for frequency, value in loopgain.loop_gain(*probes(gain, source, load)):
        assert cmath.isclose(value, expected(gain, source, load, frequency), rel_tol=1e-6)


def test_single_pole_margin_is_ninety():
    gains = [(f, 1000 / (1 + 1j * f / 100)) for f in FREQUENCIES]
    margin, crossing = loopgain.phase_margin(gains)
    assert margin == pytest.approx(90, abs=0.5)
    assert crossing == pytest.approx(1e5, rel=0.02)


def test_two_pole_margin():
    # 1000 / ((1 + s/100) (1 + s/1e5)) crosses near 7.86e4 Hz with 51.8 degrees.
    gains = [(f, two_pole(1000, 100, 1e5)(f)) for f in FREQUENCIES]
    margin, crossing = loopgain.phase_margin(gains)
    assert margin == pytest.approx(51.8, abs=0.5)
    assert crossing == pytest.approx(7.86e4, rel=0.03)


def test_margin_halves_with_a_third_pole():
    gains = [(f, 1000 / ((1 + 1j * f / 100) * (1 + 1j * f / 1e5) * (1 + 1j * f / 1e5))) for f in FREQUENCIES]
    margin, _ = loopgain.phase_margin(gains)
    assert 5 < margin < 30


def test_low_gain_loop_has_no_crossing():
    gains = [(f, 0.5 / (1 + 1j * f / 1e3)) for f in FREQUENCIES]
    assert loopgain.phase_margin(gains) == (180.0, None)


def test_least_margin_in_both_orders():
    assert loopgain.least_margin({"first": 40.0, "second": 70.0}) == ("first", 40.0)
    assert loopgain.least_margin({"first": 70.0, "second": 40.0}) == ("second", 40.0)


# ============================================================================
# Bad input
# ============================================================================

def test_positive_feedback_above_one_fails():
    gains = [(f, -10 / (1 + 1j * f / 1e3)) for f in FREQUENCIES]
    with pytest.raises(loopgain.LoopError):
        loopgain.phase_margin(gains)


def test_positive_feedback_below_one_has_no_crossing():
    gains = [(f, -0.34 / (1 + 1j * f / 2e5)) for f in FREQUENCIES]
    assert loopgain.phase_margin(gains) == (180.0, None)


def test_gain_that_never_falls_fails():
    gains = [(f, 1e6 + 0j) for f in FREQUENCIES]
    with pytest.raises(loopgain.LoopError):
        loopgain.phase_margin(gains)


def test_empty_or_unequal_runs_fail():
    with pytest.raises(loopgain.LoopError):
        loopgain.loop_gain([], [])
    voltage_run, current_run = probes(two_pole(10, 1e3, 1e5), lambda f: 1.0, lambda f: 1e3)
    with pytest.raises(loopgain.LoopError):
        loopgain.loop_gain(voltage_run, current_run[:-1])


def test_no_loops_fails():
    with pytest.raises(loopgain.LoopError):
        loopgain.least_margin({})


# ============================================================================
# Netlist surgery
# ============================================================================

NETLIST = """.subckt amp in out vdd vss
xm1 out gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
xm2 gate gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends amp"""


def test_break_moves_only_the_named_pin():
    broken = loopgain.break_loop(NETLIST, "amp", "gate", [("xm1", 1)])
    assert "xm1 out gate__load vss vss" in broken
    assert "xm2 gate gate vss vss" in broken
    assert "vloop gate__load gate dc 0 ac {loop_voltage}" in broken
    assert broken.index("vloop") < broken.index(".ends")


def test_break_at_a_wrong_node_fails():
    with pytest.raises(loopgain.LoopError):
        loopgain.break_loop(NETLIST, "amp", "out", [("xm2", 1)])


def test_break_in_missing_subcircuit_or_instance_fails():
    with pytest.raises(loopgain.LoopError):
        loopgain.break_loop(NETLIST, "nokit_amp", "gate", [("xm1", 1)])
    with pytest.raises(loopgain.LoopError):
        loopgain.break_loop(NETLIST, "amp", "gate", [("xm9", 1)])

# ============================================================================
# Gates found by their nets
# ============================================================================

EXTRACTED = """
.subckt filter a b vss
X7 bias bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4
X3 a bias vss vss sky130_fd_pr__nfet_01v8 w=6 l=4 nf=6
C1 bias vss 1e-15
X9 b bias vss vss sky130_fd_pr__nfet_01v8 w=6 l=4 nf=6
.ends filter
.subckt other bias vss
X1 out bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends other
"""


def test_gates_on_the_line_are_found_without_the_diode():
    assert loopgain.gate_pins(EXTRACTED, "filter", "bias") == [("X3", 1), ("X9", 1)]


def test_found_gates_break_the_loop():
    broken = loopgain.break_loop(EXTRACTED, "filter", "bias", loopgain.gate_pins(EXTRACTED, "filter", "bias"))
    assert "X3 a bias__load vss vss" in broken and "X7 bias bias vss vss" in broken


def test_a_line_with_no_gates_fails():
    with pytest.raises(loopgain.LoopError):
        loopgain.gate_pins(EXTRACTED, "filter", "nothing")


def test_a_missing_subcircuit_fails():
    with pytest.raises(loopgain.LoopError):
        loopgain.gate_pins(EXTRACTED, "comparator", "bias")
