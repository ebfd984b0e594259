# ============================================================================
# test_model.py     Equations and measurements of the receiver model
# ============================================================================

import dataclasses
import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import envelope
from model import measure, receiver

BLOCKS = receiver.Blocks(
    balun_gain         = 1.0,
    detector_gain      = 2.5,
    filter_gain        = 20.0,
    first_pole_hz      = 190e3,
    second_pole_hz     = 205e3,
    filter_noise_v     = 0.0,
    comparator_noise_v = 0.0,
    idle_v             = 10.2e-3,
    mid_threshold_v    = 0.0,
    step_v             = 1e-3,
    half_step_v        = 0.5e-3,
)


def random():
    return np.random.default_rng(7)


# ============================================================================
# Signal path
# ============================================================================

def test_source_emf_at_the_receive_level():
    # 0.631 uW into 50 ohm is 7.94 mV peak, and the open-circuit voltage twice that
    assert receiver.source_emf(-32) == pytest.approx(15.887e-3, rel=1e-3)


def test_detector_output_is_square_law_in_the_balun_gain():
    doubled = dataclasses.replace(BLOCKS, balun_gain=2.0)
    single = receiver.detector_output(BLOCKS, -32)
    assert single == pytest.approx(2.5 * 15.887e-3 ** 2, rel=1e-3)
    assert receiver.detector_output(doubled, -32) == pytest.approx(4 * single, rel=1e-9)


def test_detector_output_rises_6_3_times_over_8_db():
    assert receiver.detector_output(BLOCKS, -32) / receiver.detector_output(BLOCKS, -40) == pytest.approx(10 ** 0.8, rel=1e-9)


def test_conversion_gain_returns_the_detector_gain_with_its_sign():
    rise = receiver.detector_output(BLOCKS, -40)
    assert receiver.conversion_gain(rise, 1.0, -40) == pytest.approx(2.5, rel=1e-9)
    assert receiver.conversion_gain(-rise, 1.0, -40) == pytest.approx(-2.5, rel=1e-9)


def test_threshold_rises_a_step_a_code_and_falls_half_a_step_in_trim():
    assert receiver.threshold(BLOCKS, 132) == pytest.approx(4e-3)
    assert receiver.threshold(BLOCKS, 124) == pytest.approx(-4e-3)
    assert receiver.threshold(BLOCKS, 132, trim=True) == pytest.approx(3.5e-3)


# ============================================================================
# Filter
# ============================================================================

def test_step_response_of_the_two_poles():
    first, second = receiver.decays(BLOCKS)
    steps = 2000
    output = receiver.two_poles(np.ones((1, steps)), first, second)[0]
    tau_one = 1 / (2 * math.pi * 190e3)
    tau_two = 1 / (2 * math.pi * 205e3)
    for index in (5, 20, 40, 100):
        t = (index + 1) * receiver.STEP_S
        expected = 1 - (tau_one * math.exp(-t / tau_one) - tau_two * math.exp(-t / tau_two)) / (tau_one - tau_two)
        assert output[index] == pytest.approx(expected, rel=0.005)
    assert output[-1] == pytest.approx(1.0, rel=1e-6)


def test_filter_output_settles_at_idle_plus_gain_times_detector():
    detector = np.concatenate([np.zeros(100), np.full(2000, 0.5e-3)])
    output = receiver.filter_output(BLOCKS, detector, 1, random())[0]
    assert output[-1] == pytest.approx(10.2e-3 + 20 * 0.5e-3, rel=1e-6)
    assert output[99] == pytest.approx(10.2e-3, rel=1e-9)


def test_white_variance_matches_a_long_record():
    first, second = 0.9, 0.8
    drive = np.random.default_rng(3).standard_normal((1, 400_000))
    output = receiver.two_poles(drive, first, second)[0][1000:]
    assert np.var(output) == pytest.approx(receiver.white_variance(first, second), rel=0.03)


def test_filter_noise_has_the_noise_run_rms():
    noisy = dataclasses.replace(BLOCKS, filter_noise_v=0.4e-3)
    output = receiver.filter_output(noisy, np.zeros(20_000), 20, random())
    assert np.std(output - 10.2e-3) == pytest.approx(0.4e-3, rel=0.05)


# ============================================================================
# Comparator
# ============================================================================

def test_decision_is_one_above_the_threshold_only():
    decisions = receiver.decide([1.1e-3, 0.9e-3], 1e-3, BLOCKS, random())
    assert list(decisions) == [True, False]


def test_comparator_noise_is_drawn_at_each_decision():
    noisy = dataclasses.replace(BLOCKS, comparator_noise_v=1e-3)
    decisions = receiver.decide(np.full(20_000, 1e-3), 0.0, noisy, random())
    # one sigma above the threshold: 84% ones
    assert np.mean(decisions) == pytest.approx(0.841, abs=0.01)


# ============================================================================
# Sequencer trim
# ============================================================================

def ideal(level_v, blocks=BLOCKS):
    return lambda code: level_v > receiver.threshold(blocks, code, trim=True)


def test_search_keeps_the_highest_code_under_the_idle_level():
    # 10.2 mV lies between the trim thresholds of codes 138 (9.5 mV) and 139
    assert receiver.search(ideal(10.2e-3)) == 138
    assert receiver.search(ideal(-10.2e-3)) == 118


def test_trim_adds_the_margin_and_lands_near_the_target():
    code = receiver.sequencer_trim(ideal(10.2e-3))
    assert code == 142
    assert receiver.threshold_error(BLOCKS, code) == pytest.approx(-0.2e-3, abs=1e-9)


def test_trim_saturates_at_the_top_code_and_reaches_the_bottom():
    assert receiver.sequencer_trim(ideal(1.0)) == 255
    assert receiver.sequencer_trim(ideal(-1.0)) == 4


def counted(compare):
    calls = []

    def wrapped(code):
        calls.append(code)
        return compare(code)
    return wrapped, calls


def test_a_search_far_from_the_median_is_repeated_once():
    searches = {"count": 0}
    clean = ideal(10.2e-3)
    shifted = ideal(30.2e-3)

    def compare(code):
        searches["count"] += 1
        return shifted(code) if searches["count"] <= 8 else clean(code)
    assert receiver.sequencer_trim(compare) == 142
    assert searches["count"] == 5 * 8


def test_a_search_near_the_median_is_kept():
    searches = {"count": 0}
    clean = ideal(10.2e-3)
    nearby = ideal(13.2e-3)

    def compare(code):
        searches["count"] += 1
        return nearby(code) if searches["count"] <= 8 else clean(code)
    # 141 + 3 * 138 = 555, rounded to 139, then 143
    assert receiver.sequencer_trim(compare) == 143
    assert searches["count"] == 4 * 8


def test_noisy_trims_spread_about_the_noiseless_code():
    noisy = dataclasses.replace(BLOCKS, idle_v=10.0e-3, filter_noise_v=0.4e-3, comparator_noise_v=0.3e-3)
    codes = receiver.trims(noisy, 100, random())
    assert min(codes) < 142 or max(codes) > 142
    assert all(139 <= code <= 146 for code in codes)


# ============================================================================
# Transmissions
# ============================================================================

def strong():
    # 20 mV at the filter output over a threshold 4 mV above idle
    gain = 20e-3 / 20 / receiver.source_emf(-32) ** 2
    return dataclasses.replace(BLOCKS, detector_gain=gain, idle_v=0.0)


def test_a_clean_strong_signal_recovers_every_pattern():
    blocks = strong()
    assert receiver.recovered_pct(blocks, -32, 4e-3, 200, random()) == 100.0


def test_a_detector_of_the_wrong_sign_recovers_nothing():
    blocks = dataclasses.replace(strong(), detector_gain=-strong().detector_gain)
    assert receiver.recovered_pct(blocks, -32, 4e-3, 200, random()) == 0.0


def test_a_threshold_above_the_signal_recovers_nothing():
    assert receiver.recovered_pct(strong(), -32, 25e-3, 200, random()) == 0.0


def test_noise_at_the_threshold_loses_patterns():
    blocks = dataclasses.replace(strong(), comparator_noise_v=4e-3)
    assert 0.0 < receiver.recovered_pct(blocks, -32, 4e-3, 500, random()) < 99.0


LEVELS = [(-32.0, 100.0), (-33.0, 100.0), (-34.0, 99.5), (-35.0, 97.0), (-36.0, 99.9), (-31.0, 100.0), (-20.0, 98.0)]


@pytest.mark.parametrize("levels", [LEVELS, LEVELS[::-1]])
def test_sensitivity_stops_at_the_first_miss_below_the_start(levels):
    assert receiver.sensitivity(levels, -32.0) == -34.0


@pytest.mark.parametrize("levels", [LEVELS, LEVELS[::-1]])
def test_overload_stops_at_the_first_miss_above_the_start(levels):
    assert receiver.overload(levels, -32.0) == -31.0


def test_no_sensitivity_when_the_start_misses():
    assert receiver.sensitivity([(-32.0, 98.9), (-33.0, 100.0)], -32.0) is None


# ============================================================================
# Block parameters
# ============================================================================

@pytest.mark.parametrize("name, value", [("step_v", -1e-3), ("filter_gain", 0.0), ("first_pole_hz", float("nan")),
                                         ("comparator_noise_v", -1e-4), ("idle_v", float("inf"))])
def test_unusable_block_figures_are_refused(name, value):
    with pytest.raises(receiver.ModelError):
        dataclasses.replace(BLOCKS, **{name: value})


# ============================================================================
# Simulator output
# ============================================================================

BLOCKS_LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
idle_mv = -6.04041E-07
mid_threshold_mv = -6.60122E-05
half_step_mv = 0.499498
step_mv = 0.999369
balun_gain = 0.990923
pole_first          =  1.918588e+05
filter_gain = 20.5299
first_pole_khz = 191.859
second_pole_khz = 204.726
"""


def test_block_figures_are_read_from_the_log():
    found = measure.figures(BLOCKS_LOG, envelope.BLOCK_FIGURES)
    assert found["step_mv"] == pytest.approx(0.999369)
    assert found["idle_mv"] == pytest.approx(-6.04041e-7)
    assert found["balun_gain"] == pytest.approx(0.990923)


def test_a_missing_figure_fails():
    text = BLOCKS_LOG.replace("balun_gain = 0.990923\n", "")
    with pytest.raises(measure.MeasureError, match="balun_gain"):
        measure.figures(text, envelope.BLOCK_FIGURES)


@pytest.mark.parametrize("garbled", ["failed", "0.99x", "nan", "", "inf"])
def test_a_garbled_figure_fails(garbled):
    text = BLOCKS_LOG.replace("balun_gain = 0.990923", f"balun_gain = {garbled}")
    with pytest.raises(measure.MeasureError):
        measure.figures(text, envelope.BLOCK_FIGURES)


def test_a_measure_line_gives_its_value_not_its_window():
    text = "rise_mv             =  6.27052e-01\nburst  =  6.2e-04 from=  3.6e-07 to=  4.6e-07\n"
    assert measure.figures(text, ["rise_mv", "burst"]) == {"rise_mv": pytest.approx(0.627052), "burst": pytest.approx(6.2e-4)}


def test_an_empty_log_fails():
    with pytest.raises(measure.MeasureError):
        measure.figures("", ["rise_mv"])


# ============================================================================
# Agreement and worst cases
# ============================================================================

def test_error_is_a_magnitude_in_percent():
    assert measure.error_pct(0.55, 0.5) == pytest.approx(10.0)
    assert measure.error_pct(0.45, 0.5) == pytest.approx(10.0)
    assert measure.error_pct(1.0, 0.5) == pytest.approx(100.0)
    assert measure.error_pct(-0.5, 0.5) == pytest.approx(200.0)


@pytest.mark.parametrize("transistors", [0.0, float("nan")])
def test_error_against_no_transistor_figure_fails(transistors):
    with pytest.raises(measure.MeasureError):
        measure.error_pct(0.5, transistors)


@pytest.mark.parametrize("results", [{"m40c": 97.5, "85c": 100.0}, {"85c": 100.0, "m40c": 97.5}])
def test_least_picks_the_lower_result_in_either_order(results):
    assert measure.least(results) == ("m40c", 97.5)


@pytest.mark.parametrize("results", [{0: 0.4e-3, 1: -1.1e-3, 2: 0.9e-3}, {2: 0.9e-3, 1: -1.1e-3, 0: 0.4e-3}])
def test_largest_magnitude_takes_either_sign_in_either_order(results):
    where, value = measure.largest_magnitude(results)
    assert where == 1 and value == pytest.approx(1.1e-3)


def test_no_results_fail():
    with pytest.raises(measure.MeasureError):
        measure.least({})
    with pytest.raises(measure.MeasureError):
        measure.largest_magnitude({})


# ============================================================================
# Decks
# ============================================================================

def test_the_detect_deck_gets_the_header_and_level():
    text = envelope.existing_deck("detect.sp", "* header", "* cells",
                                  [(r"(?m)^\.param power_dbm\s*=.*$", ".param power_dbm   = -40")])
    assert text.splitlines()[1:3] == ["* header", "* cells"]
    assert ".param power_dbm   = -40\n" in text and "= -32" not in text
    assert f".include {ROOT / 'cells/lufbal.spice'}" in text


def test_a_deck_without_the_line_to_change_fails():
    with pytest.raises(envelope.SimulationError):
        envelope.existing_deck("detect.sp", "", "", [(r"(?m)^\.param carrier_dbm\s*=.*$", ".param carrier_dbm = -40")])


def test_the_fixture_selects_code_128():
    text = envelope.fixture()
    assert "vselectrow8 row8 0 dc {vdd}" in text and "vselectcol0 col0 0 dc {vdd}" in text
    assert text.count("dc {vdd}") == 2
