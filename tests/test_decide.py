# ============================================================================
# test_decide.py     Time-to-decide measure of the decision bench
# ============================================================================

import pathlib
import re
import subprocess

import pytest

BENCH = pathlib.Path(__file__).resolve().parents[1] / "benches" / "decide.sp"
FIRST, PERIOD, SCORED = 0.2e-6, 625e-9, (2, 3, 5, 6, 8, 9)

# set and clear stand inside xdecide.xcmp, as in the bench, at a 1.8 V supply.
DECK = """* time to decide
.subckt latch
vset   set   0 pwl({set_points})
vclear clear 0 pwl({clear_points})
.ends
.subckt decide
xcmp latch
.ends
xdecide decide
.control
tran 1n 6.45u 0 1n
set half = 0.9
{measure}
"""


def measure_lines():
    text = BENCH.read_text()
    start = text.index("* Time to decide:")
    return text[start:text.index("* End of the time to decide", start)] + "echo \"decide_ns = $&decide_ns\"\n.endc\n.end\n"


def pulses(delays_ns, falling=False):
    """A pulse through half the supply at each edge's delay; an edge left out
    stays low. A rising pulse lasts 100 ns. A falling one starts high, drops
    at the delay and rises again 400 ns after the edge, past the high phase."""
    low, high = (1.8, 0.0) if falling else (0.0, 1.8)
    points = [f"0 {low}"]
    for edge, delay in sorted(delays_ns.items()):
        start = FIRST + edge * PERIOD + delay * 1e-9
        end = FIRST + edge * PERIOD + 400e-9 if falling else start + 100e-9
        points += [f"{start - 1e-9:.6e} {low}", f"{start + 1e-9:.6e} {high}",
                   f"{end:.6e} {high}", f"{end + 2e-9:.6e} {low}"]
    return " ".join(points)


def run_deck(folder, text):
    """decide_ns printed by a deck, or None."""
    deck = folder / "deck.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder, timeout=60)
    found = re.search(r"^decide_ns = (\S+)", done.stdout, re.M)
    return float(found.group(1)) if found else None


def decide_ns(folder, set_delays, clear_delays, falling=False):
    return run_deck(folder, DECK.format(set_points=pulses(set_delays, falling), clear_points=pulses(clear_delays),
                                        measure=measure_lines()))


def split(delays):
    """Alternate edges between set and clear."""
    items = list(delays.items())
    return dict(items[0::2]), dict(items[1::2])


def test_one_delay_everywhere(tmp_path):
    set_delays, clear_delays = split({edge: 120 for edge in SCORED})
    assert decide_ns(tmp_path, set_delays, clear_delays) == pytest.approx(120, abs=2)


def test_latest_on_set_or_on_clear(tmp_path):
    delays = {edge: 100 for edge in SCORED}
    late_set = {**delays, 2: 210}
    late_clear = {**delays, 3: 210}
    for chosen in (late_set, late_clear):
        set_delays, clear_delays = split(chosen)
        assert decide_ns(tmp_path, set_delays, clear_delays) == pytest.approx(210, abs=2)


def test_first_of_set_and_clear_counts(tmp_path):
    # both rise at each edge; the earlier one is the decision
    early = {edge: 80 for edge in SCORED}
    late = {edge: 160 for edge in SCORED}
    assert decide_ns(tmp_path, early, late) == pytest.approx(80, abs=2)
    assert decide_ns(tmp_path, late, early) == pytest.approx(80, abs=2)


def test_no_decision_counts_as_the_whole_phase(tmp_path):
    set_delays, clear_delays = split({edge: 100 for edge in SCORED})
    set_delays.pop(2)
    assert decide_ns(tmp_path, set_delays, clear_delays) == pytest.approx(312.5, abs=0.5)


def test_a_falling_set_is_no_decision(tmp_path):
    set_delays = {edge: 100 for edge in SCORED}
    assert decide_ns(tmp_path, set_delays, {}, falling=True) == pytest.approx(312.5, abs=0.5)


def test_a_missing_node_gives_no_passing_figure(tmp_path):
    found = run_deck(tmp_path, DECK.replace("vclear clear 0 pwl({clear_points})\n", "").format(
        set_points=pulses({edge: 100 for edge in SCORED}), measure=measure_lines()))
    assert found is None or found > 250
