# ============================================================================
# test_case_tie.py     Tie case measure on known filter outputs
# ============================================================================

import pathlib
import re
import subprocess

import pytest

BENCH = pathlib.Path(__file__).resolve().parents[1] / "benches" / "case_tie.sp"

# The filter output idles at 1 mV, and the burst runs from 2.5 to 5.5 us.
DECK = """* tie case measure
.subckt outputs
vp out_p 0 pwl({points})
vn out_n 0 0
.ends
xdut outputs
.csparam burst_start = 2.5u
.csparam burst_len   = 3u
.control
let stop = burst_start + burst_len + 1u
tran 10n $&stop
{measure}
"""


def measure_lines():
    text = BENCH.read_text()
    start = text.index("* Largest move against the idle mean")
    return text[start:text.index(".endc", start)] + ".endc\n.end\n"


def change_mv(folder, points):
    deck = folder / "deck.sp"
    deck.write_text(DECK.format(points=points, measure=measure_lines()))
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder, timeout=60)
    found = re.search(r"^change_mv = (\S+)", done.stdout, re.M)
    return float(found.group(1)) if found else None


def excursions(high_mv, low_mv):
    """Idle at 1 mV, a rise by high_mv at 3 us and a fall by low_mv at 5 us."""
    return (f"0 1m 2.9u 1m 3u {1 + high_mv}m 3.1u 1m "
            f"4.9u 1m 5u {1 - low_mv}m 5.1u 1m 7u 1m")


def test_rise_alone(tmp_path):
    assert change_mv(tmp_path, excursions(0.3, 0)) == pytest.approx(0.3, abs=0.01)


def test_fall_alone(tmp_path):
    assert change_mv(tmp_path, excursions(0, 0.3)) == pytest.approx(0.3, abs=0.01)


def test_larger_of_both_orders(tmp_path):
    assert change_mv(tmp_path, excursions(0.2, 0.6)) == pytest.approx(0.6, abs=0.01)
    assert change_mv(tmp_path, excursions(0.6, 0.2)) == pytest.approx(0.6, abs=0.01)


def test_move_before_burst_counts_in_idle_only(tmp_path):
    # A 2 mV spike in the idle window raises its mean by 0.1 mV.
    points = "0 1m 1.4u 1m 1.5u 3m 1.6u 1m 7u 1m"
    assert change_mv(tmp_path, points) == pytest.approx(0.1, abs=0.01)


def test_missing_output_gives_no_figure(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text(DECK.format(points="0 1m 7u 1m", measure=measure_lines()).replace("xdut outputs", ""))
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=60)
    assert not re.search(r"^change_mv = \S", done.stdout, re.M)
