# ============================================================================
# trimsearch.py     Swept best code and threshold of the trim
# ============================================================================
"""Searches that turn single comparator decisions into a code and a threshold.

A decision is the comparator's output with the tie on: 1 when the idle level,
plus any offset injected at the comparator input, lies above the threshold.
"""

import math

TARGET_MV = 4.0
CODES     = 256
FOLD      = 16


class SearchError(Exception):
    """A search whose decisions are out of range or not monotonic."""


# ============================================================================
# Code to string selects
# ============================================================================

def selects(code):
    """(row, column) of a code on the folded string."""
    if not 0 <= code < CODES or int(code) != code:
        raise SearchError(f"code {code} is outside 0 to {CODES - 1}")
    row, place = divmod(int(code), FOLD)
    return row, (FOLD - 1 - place if row % 2 else place)


def forcing(code, vdd, held=128):
    """Source levels that turn the lines of the held code into those of code.

    The select lines sit behind series sources, so each level adds to what
    the sequencer drives: -vdd takes a held line low, +vdd takes a line high.
    """
    levels = {f"row{index}": 0.0 for index in range(FOLD)} | {f"col{index}": 0.0 for index in range(FOLD)}
    (held_row, held_column), (row, column) = selects(held), selects(code)
    for name, old, new in (("row", held_row, row), ("col", held_column, column)):
        if old != new:
            levels[f"{name}{old}"] = -vdd
            levels[f"{name}{new}"] = vdd
    return levels


# ============================================================================
# Searches
# ============================================================================

def toggle_code(decide, start, steps=24):
    """Least code whose threshold lies above the idle level, swept from start.

    decide(code) gives 1 below the toggle and 0 from it up. The sweep moves
    one code a decision, up while the decision is 1 and down while it is 0.
    """
    code, first = start, decide(start)
    direction = 1 if first else -1
    for _ in range(steps):
        following = code + direction
        if not 0 <= following < CODES:
            raise SearchError(f"the idle level lies beyond code {code}")
        if decide(following) != first:
            return following if first else code
        code = following
    raise SearchError(f"no toggle within {steps} codes of {start}")


def threshold_offset(decide, low_mv=TARGET_MV - 8.0, high_mv=TARGET_MV + 8.0, widest_mv=32.0, resolution_mv=0.05):
    """Offset, in mV, that brings the idle level up to the threshold.

    decide(offset_mv) gives 0 below the threshold and 1 above it. The first
    bracket, low_mv to high_mv, holds the target with room for the trim's
    error, so a trimmed code takes two decisions fewer than a bracket of plus
    and minus widest_mv at the same resolution. A threshold beyond it moves
    the bracket out to widest_mv on that side.
    """
    if decide(low_mv) != 0:
        low_mv, high_mv = -widest_mv, low_mv
        if decide(low_mv) != 0:
            raise SearchError(f"the threshold lies below {low_mv:g} mV of the idle level, or the decisions fall with offset")
    elif decide(high_mv) != 1:
        low_mv, high_mv = high_mv, widest_mv
        if decide(high_mv) != 1:
            raise SearchError(f"the threshold lies above {high_mv:g} mV of the idle level")
    steps = math.ceil(math.log2((high_mv - low_mv) / resolution_mv))
    for _ in range(steps):
        middle = (low_mv + high_mv) / 2
        if decide(middle):
            high_mv = middle
        else:
            low_mv = middle
    return (low_mv + high_mv) / 2


def best_code(toggle, above_mv, step_mv, target_mv=TARGET_MV):
    """Code whose threshold lies nearest the idle level plus target_mv.

    above_mv is the threshold of the toggle code less the idle level, and
    step_mv the measured step of the string near it.
    """
    if step_mv <= 0:
        raise SearchError(f"a step of {step_mv:.3f} mV is not a rising threshold")
    return max(0, min(CODES - 1, toggle + round((target_mv - above_mv) / step_mv)))


def local_step(toggle, above_mv, trimmed, trimmed_mv, nominal_mv=1.0):
    """Mean step between the toggle code and the trimmed code, from their thresholds."""
    if trimmed == toggle:
        return nominal_mv
    return (trimmed_mv - above_mv) / (trimmed - toggle)


def errors(trimmed, best, trimmed_mv, target_mv=TARGET_MV):
    """(code error in steps, threshold error in mV), each a magnitude."""
    return abs(trimmed - best), abs(trimmed_mv - target_mv)
