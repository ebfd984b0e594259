# ============================================================================
# measure.py     Figures read from simulator logs and model results
# ============================================================================

import math
import re


class MeasureError(Exception):
    """A figure that is missing, unreadable or meaningless."""


def figures(text, names):
    """The last value printed as 'name = number' for each name; a missing
    name or a value that is not a finite number raises."""
    found = {}
    for name in names:
        values = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S*)", text)
        if not values:
            raise MeasureError(f"no {name} in the log")
        try:
            value = float(values[-1])
        except ValueError:
            raise MeasureError(f"{name} reads '{values[-1]}', not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{name} reads {values[-1]}")
        found[name] = value
    return found


def error_pct(model, transistors):
    """Magnitude of the model's departure from the transistors, in percent."""
    if transistors == 0 or not math.isfinite(transistors) or not math.isfinite(model):
        raise MeasureError(f"cannot compare {model!r} with a transistor figure of {transistors!r}")
    return 100.0 * abs(model - transistors) / abs(transistors)


def least(results):
    """(where, value) of the least of a mapping of results."""
    if not results:
        raise MeasureError("no results to compare")
    where = min(results, key=lambda key: results[key])
    return where, results[where]


def largest_magnitude(results):
    """(where, magnitude) of the result farthest from zero."""
    if not results:
        raise MeasureError("no results to compare")
    where = max(results, key=lambda key: abs(results[key]))
    return where, abs(results[where])
