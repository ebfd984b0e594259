# ============================================================================
# test_trimsearch.py     Trim searches against known comparators
# ============================================================================

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import trimsearch


def comparator(idle_mv, step_mv=1.0, origin=128):
    """Decisions of an ideal comparator whose threshold at code c is (c - origin) step_mv."""
    return lambda code: int(idle_mv > (code - origin) * step_mv)


# ============================================================================
# Selects
# ============================================================================

def test_selects_fold_odd_rows():
    assert trimsearch.selects(0) == (0, 0)
    assert trimsearch.selects(15) == (0, 15)
    assert trimsearch.selects(16) == (1, 15)
    assert trimsearch.selects(31) == (1, 0)
    assert trimsearch.selects(128) == (8, 0)
    assert trimsearch.selects(255) == (15, 0)


def test_forcing_moves_held_lines():
    levels = trimsearch.forcing(137, 1.8)
    assert trimsearch.selects(137) == (8, 9)
    assert levels["col0"] == -1.8 and levels["col9"] == 1.8
    assert levels["row8"] == 0.0
    assert sum(1 for value in levels.values() if value) == 2


def test_forcing_the_held_code_changes_nothing():
    assert not any(trimsearch.forcing(128, 1.8).values())


def test_selects_refuse_out_of_range():
    for code in (-1, 256, 3.5):
        with pytest.raises(trimsearch.SearchError):
            trimsearch.selects(code)


# ============================================================================
# Searches
# ============================================================================

def test_toggle_code_known_answer_from_either_side():
    assert trimsearch.toggle_code(comparator(10.4), 135) == 139
    assert trimsearch.toggle_code(comparator(10.4), 145) == 139
    assert trimsearch.toggle_code(comparator(-20.6), 110) == 108


def test_toggle_code_counts_decisions():
    decisions = []
    decide = comparator(10.4)
    assert trimsearch.toggle_code(lambda code: decisions.append(code) or decide(code), 137) == 139
    assert decisions == [137, 138, 139]


def test_toggle_code_out_of_range_fails():
    with pytest.raises(trimsearch.SearchError):
        trimsearch.toggle_code(comparator(200), 250)
    with pytest.raises(trimsearch.SearchError):
        trimsearch.toggle_code(comparator(10.4), 100, steps=8)


def test_threshold_offset_known_answer_and_sign():
    assert trimsearch.threshold_offset(lambda offset: int(offset > 3.3)) == pytest.approx(3.3, abs=0.02)
    assert trimsearch.threshold_offset(lambda offset: int(offset > -2.7)) == pytest.approx(-2.7, abs=0.02)


def test_threshold_offset_swapped_sense_fails():
    with pytest.raises(trimsearch.SearchError):
        trimsearch.threshold_offset(lambda offset: int(offset < 3.3))


def counted(threshold_mv):
    """A comparator with a known threshold, and the list of offsets it was asked."""
    asked = []
    return asked, lambda offset: asked.append(offset) or int(offset > threshold_mv)


def test_threshold_offset_in_the_first_bracket_takes_eleven_decisions():
    asked, decide = counted(4.6)
    assert trimsearch.threshold_offset(decide) == pytest.approx(4.6, abs=0.02)
    assert asked[:2] == [-4.0, 12.0] and len(asked) == 11


@pytest.mark.parametrize("threshold_mv", [-20.3, -4.2, 12.4, 25.7])
def test_threshold_offset_beyond_the_first_bracket_widens_on_its_side(threshold_mv):
    asked, decide = counted(threshold_mv)
    assert trimsearch.threshold_offset(decide) == pytest.approx(threshold_mv, abs=0.03)
    assert asked[1:3] == ([-32.0, -18.0] if threshold_mv < 0 else [12.0, 32.0])


@pytest.mark.parametrize("threshold_mv", [-40.0, 40.0])
def test_threshold_offset_beyond_the_widest_bracket_fails(threshold_mv):
    with pytest.raises(trimsearch.SearchError):
        trimsearch.threshold_offset(counted(threshold_mv)[1])


def test_threshold_offset_without_any_one_fails():
    with pytest.raises(trimsearch.SearchError):
        trimsearch.threshold_offset(lambda offset: 0)


def test_best_code_rounds_to_nearest():
    assert trimsearch.best_code(139, 0.4, 1.0) == 143
    assert trimsearch.best_code(139, 0.7, 1.0) == 142


def test_best_code_uses_the_step():
    assert trimsearch.best_code(139, 0.0, 2.0) == 141
    assert trimsearch.best_code(139, 0.0, 0.5) == 147


def test_best_code_saturates():
    assert trimsearch.best_code(254, 0.5, 1.0) == 255
    assert trimsearch.best_code(0, 9.0, 1.0) == 0


def test_best_code_refuses_a_falling_step():
    with pytest.raises(trimsearch.SearchError):
        trimsearch.best_code(139, 0.4, -1.0)


def test_local_step_known_answer_in_both_orders():
    assert trimsearch.local_step(139, 0.4, 143, 4.8) == pytest.approx(1.1)
    assert trimsearch.local_step(143, 4.8, 139, 0.4) == pytest.approx(1.1)
    assert trimsearch.local_step(139, 0.4, 139, 0.4) == 1.0


def test_errors_are_magnitudes_in_both_orders():
    assert trimsearch.errors(143, 141, 5.0) == (2, 1.0)
    assert trimsearch.errors(141, 143, 3.0) == (2, 1.0)
