# ============================================================================
# test_trim.py     Conditions and figure names of the trim bench
# ============================================================================

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import ngshared
import trim

HEADER = "* tt sample 1\n.option seed=1\n.temp 27\n.param vdd=1.8\n"

# ============================================================================
# Header conditions
# ============================================================================

def test_supply_and_temperature_are_replaced():
    header = trim.with_conditions(HEADER, vdd=1.62, temperature=-40)
    assert ".param vdd=1.62\n" in header and ".temp -40\n" in header
    assert ".param vdd=1.8" not in header and ".temp 27" not in header


def test_unchanged_conditions_leave_the_header_alone():
    assert trim.with_conditions(HEADER) == HEADER


def test_a_header_without_a_supply_line_fails():
    with pytest.raises(ngshared.SessionError):
        trim.with_conditions(HEADER.replace(".param vdd=1.8\n", ""), vdd=1.62)


def test_a_header_with_two_temperatures_fails():
    with pytest.raises(ngshared.SessionError):
        trim.with_conditions(HEADER + ".temp 85\n", temperature=-40)

# ============================================================================
# Figure names
# ============================================================================

@pytest.mark.parametrize("value, unit, name", [
    (1.62, "v", "1v62"), (1.98, "v", "1v98"), (-40, "c", "m40c"), (85, "c", "85c"), (27.5, "c", "27p5c")])
def test_labels(value, unit, name):
    assert trim.label(value, unit) == name


def test_labels_keep_the_sign_apart():
    assert trim.label(-40, "c") != trim.label(40, "c")

# ============================================================================
# Fixture
# ============================================================================

def test_filter_offset_is_split_with_opposite_signs():
    fixture = trim.blocks(filter_offset_mv=5.0)
    assert "vfilterp filter_p det_p    dc 0.0025" in fixture
    assert "vfiltern filter_n det_n    dc -0.0025" in fixture


def test_power_up_ramps_the_supply_and_delays_the_clock():
    fixture = trim.blocks(supply=trim.RAMP.format(vdd=1.62), clock_start=trim.RAMP_TIME)
    assert "vsupply  vdd      0        pwl(0 0 10u 1.62)" in fixture
    assert f"pulse(0 {{vdd}} {trim.RAMP_TIME}" in fixture

# ============================================================================
# Moves in the held session
# ============================================================================

class Recorder:
    def __init__(self):
        self.commands = []

    def command(self, text):
        self.commands.append(text)


def test_a_temperature_after_a_supply_step_returns_to_the_deck_supply():
    session = Recorder()
    searches = trim.Searches(session, 1.8)
    searches.move(supply=1.62)
    assert searches.vdd == 1.62
    searches.move(temperature=85)
    assert searches.vdd == 1.8 and searches.time is None
    assert session.commands[-2:] == ["reset", "option temp = 85"]


def test_a_supply_step_alters_supply_and_clock_alike():
    session = Recorder()
    trim.Searches(session, 1.8).move(supply=1.98)
    assert session.commands[0] == "alter vsupply dc = 1.98"
    assert session.commands[1].startswith("alter @vclock[pulse] = [ 0 1.98 0 ")
