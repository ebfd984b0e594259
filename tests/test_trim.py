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

# ============================================================================
# Carrier
# ============================================================================

def test_carrier_emf_at_the_case_power():
    # -32 dBm into 50 ohm is 7.94 mV peak, from an open-circuit peak twice that
    assert trim.carrier_emf(-32) == pytest.approx(15.887e-3, rel=1e-3)
    assert trim.carrier_emf(-26) == pytest.approx(2 * trim.carrier_emf(-32), rel=3e-3)


def test_idle_fixture_keeps_the_plain_termination():
    fixture = trim.blocks()
    assert "rsource  rf_in    0        50" in fixture
    assert "vcarrier" not in fixture


def test_carrier_drives_rf_in_through_50_ohm():
    fixture = trim.blocks(source=trim.carrier_source())
    assert "rsource   source   rf_in   50" in fixture
    assert "rsource  rf_in    0        50" not in fixture
    assert "sin(0 1 2.45e+09)" in fixture
    assert "v = 0.0158866 * v(carrier) * v(envelope)" in fixture


def test_carrier_starts_with_test_after_the_idle_window(tmp_path):
    deck = trim.sequenced(tmp_path, 1.8, carrier=True)
    assert "pwl(0 0 2e-06 0 2.005e-06 1)" in deck
    assert "test     0        pwl(0 {vdd} 2u {vdd} 2.002u 0)" in deck
    assert "meas tran idle_tied avg difference from=1.2u to=1.9u" in deck


def test_a_carrier_trim_log_without_its_bits_fails(tmp_path, monkeypatch):
    class Finished:
        returncode = 0

    def garbled(command, stdout, **settings):
        stdout.write("idle_tied = 1.0e-03\ndone_level = 1.8\nbit0 = 1.8\n")
        return Finished()

    monkeypatch.setattr(trim.subprocess, "run", garbled)
    with pytest.raises(ngshared.SessionError, match="bit1"):
        trim.trim(tmp_path, HEADER, "", 1.8, carrier=True)
    assert (tmp_path / "carrier_trim_run.sp").exists()


def test_carrier_figures_are_magnitudes_in_both_directions():
    above = trim.values(trim.carrier_figures(131, 128, 6.25))
    below = trim.values(trim.carrier_figures(125, 128, 1.75))
    assert above["carrier_code_error_steps"] == below["carrier_code_error_steps"] == 3
    assert above["carrier_threshold_error_mv"] == below["carrier_threshold_error_mv"] == 2.25
    assert above["carrier_trim_code"] == 131 and below["carrier_trim_code"] == 125


def test_carrier_is_not_taken_with_a_power_up_trim():
    assert trim.options(["--carrier"]).carrier
    with pytest.raises(SystemExit):
        trim.options(["--carrier", "--power-up"])
