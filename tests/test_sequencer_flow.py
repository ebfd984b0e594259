# ============================================================================
# test_sequencer_flow.py     Figures read from the OpenROAD flow's reports
# ============================================================================

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "flow"))
import sequencer_flow
from sequencer_flow import FlowError


def route_log(counts, antenna=0):
    lines = ["[INFO DRT-0194] Start detail routing."]
    for index, count in enumerate(counts):
        lines += [f"[INFO DRT-0195] Start {index}th optimization iteration.",
                  f"[INFO DRT-0199]   Number of violations = {count}."]
    lines += [f"[INFO ANT-0002] Found {antenna} net violations.", "[INFO ANT-0001] Found 0 pin violations."]
    return "\n".join(lines) + "\n"


def endpoint(name, slack):
    verdict = "VIOLATED" if slack < 0 else "MET"
    return f"{name} (sky130_fd_sc_hd__dfrtp_1)    0.5000    {0.5 + slack:.4f}    {slack:.4f} ({verdict})"


def group(kind, clock, slack):
    return ["", f"{kind} group {clock}", "",
            "                                     Required  Actual",
            "Endpoint                               Delay   Delay   Slack",
            "------------------------------------------------------------",
            endpoint(f"count[{len(clock)}]$_DFFE_PN0P_/D", slack)]


def slack_report(corners):
    """corners: {name: (hold slacks, setup slacks)}, one path group a slack."""
    lines = []
    for name, (holds, setups) in corners.items():
        lines.append(f"Corner: {name}")
        for index, slack in enumerate(holds):
            lines += group("min_delay/hold", f"clock{index}", slack)
        for index, slack in enumerate(setups):
            lines += group("max_delay/setup", f"clock{index}", slack)
    return "\n".join(lines) + "\n"


def power_table(corner, total):
    return "\n".join([
        f"Corner: {corner}",
        "Group                  Internal  Switching    Leakage      Total",
        "                          Power      Power      Power      Power (Watts)",
        "----------------------------------------------------------------",
        "Sequential             1.00e-07   1.00e-09   1.00e-10   1.01e-07  10.0%",
        "----------------------------------------------------------------",
        f"Total                  5.00e-07   4.00e-07   1.00e-09   {total:.2e} 100.0%",
        "                          55.0%      45.0%       0.0%",
    ])


def finish_report(totals):
    lines = ["==========================================================================",
             "finish report_checks -path_delay max",
             "--------------------------------------------------------------------------",
             "Corner: typical",
             "  0.00    0.00   clock clk (rise edge)",
             "",
             "==========================================================================",
             "finish report_power",
             "--------------------------------------------------------------------------"]
    for corner, total in totals.items():
        lines.append(power_table(corner, total))
    return "\n".join(lines) + "\n"


# ============================================================================
# Violations
# ============================================================================

def test_violations_add_last_routing_count_antenna_and_drc():
    assert sequencer_flow.route_violations(route_log([240, 140, 7, 3], antenna=2), "5\n") == 10


def test_clean_route_counts_zero():
    assert sequencer_flow.route_violations(route_log([240, 113, 0]), "0\n") == 0


def test_route_log_without_count_fails():
    with pytest.raises(FlowError):
        sequencer_flow.route_violations("[INFO DRT-0194] Start detail routing.\n", "0\n")


def test_route_log_without_antenna_check_fails():
    text = route_log([0]).replace("[INFO ANT-0002] Found 0 net violations.", "")
    with pytest.raises(FlowError):
        sequencer_flow.route_violations(text, "0\n")


@pytest.mark.parametrize("count", ["", "none\n", "3 4\n", "-1\n"])
def test_garbled_drc_count_fails(count):
    with pytest.raises(FlowError):
        sequencer_flow.route_violations(route_log([0]), count)


# ============================================================================
# Slack
# ============================================================================

def test_worst_slack_of_each_corner():
    text = slack_report({"slow": ([0.94, 2.13], [120.06, 179.25]),
                         "fast": ([0.30, 0.70], [123.48, 185.31])})
    slacks = sequencer_flow.corner_slacks(text)
    assert slacks == {"slow": pytest.approx(0.94), "fast": pytest.approx(0.30)}


@pytest.mark.parametrize("holds, setups, worst", [
    ([0.5, 0.2], [3.0], 0.2),
    ([0.2, 0.5], [3.0], 0.2),
    ([4.0], [1.5, 0.8], 0.8),
    ([4.0], [0.8, 1.5], 0.8),
])
def test_worst_of_unequal_slacks_in_either_order(holds, setups, worst):
    slacks = sequencer_flow.corner_slacks(slack_report({"slow": (holds, setups)}))
    assert slacks["slow"] == pytest.approx(worst)


def test_negative_slack_is_kept_with_its_sign():
    slacks = sequencer_flow.corner_slacks(slack_report({"fast": ([-0.25, 0.4], [100.0])}))
    assert slacks["fast"] == pytest.approx(-0.25)


def test_garbled_endpoint_line_fails():
    text = slack_report({"slow": ([0.9], [120.0])}).replace("0.9000 (MET)", "0.9000 MET")
    with pytest.raises(FlowError):
        sequencer_flow.corner_slacks(text)


def test_verdict_against_slack_sign_fails():
    text = slack_report({"slow": ([0.9], [120.0])}).replace("0.9000 (MET)", "0.9000 (VIOLATED)")
    with pytest.raises(FlowError):
        sequencer_flow.corner_slacks(text)


def test_corner_without_hold_paths_fails():
    with pytest.raises(FlowError):
        sequencer_flow.corner_slacks(slack_report({"slow": ([], [120.0])}))


def test_report_cut_inside_a_table_fails():
    text = slack_report({"slow": ([0.9], [120.0])})
    text = text[:text.rindex("count[")]
    with pytest.raises(FlowError):
        sequencer_flow.corner_slacks(text)


# ============================================================================
# Power
# ============================================================================

def test_power_of_the_named_corner():
    text = finish_report({"slow": 5.33e-6, "fast": 7.99e-6, "typical": 6.90e-6})
    assert sequencer_flow.corner_power(text, "typical") == pytest.approx(6.90e-6)
    assert sequencer_flow.corner_power(text, "slow") == pytest.approx(5.33e-6)


def test_power_of_a_missing_corner_fails():
    with pytest.raises(FlowError):
        sequencer_flow.corner_power(finish_report({"slow": 5.33e-6, "fast": 7.99e-6}), "typical")


def test_garbled_power_total_fails():
    text = finish_report({"typical": 6.90e-6}).replace("6.90e-06 100.0%", "n/a 100.0%")
    with pytest.raises(FlowError):
        sequencer_flow.corner_power(text, "typical")


def test_report_without_power_section_fails():
    text = finish_report({"typical": 6.90e-6}).replace("finish report_power", "finish report_area")
    with pytest.raises(FlowError):
        sequencer_flow.corner_power(text, "typical")


# ============================================================================
# Figures of a run folder
# ============================================================================

def write_run(run, skip=None):
    logs    = run / "logs" / "sky130hd" / "lufbal_sequencer" / "base"
    reports = run / "reports" / "sky130hd" / "lufbal_sequencer" / "base"
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    files = {
        logs / "5_2_route.log":            route_log([12, 0], antenna=1),
        reports / "6_drc_count.rpt":       "0\n",
        reports / "6_corner_slack.rpt":    slack_report({"slow": ([0.9], [120.0]), "typical": ([0.1], [90.0]),
                                                         "fast": ([0.3], [123.0])}),
        reports / "6_finish.rpt":          finish_report({"slow": 5.4e-6, "fast": 9.0e-6, "typical": 1.8e-6}),
    }
    for path, text in files.items():
        if path.name != skip:
            path.write_text(text)


def test_figures_of_a_run(tmp_path):
    write_run(tmp_path)
    found = sequencer_flow.figures(tmp_path)
    assert found["route_violations"] == 1
    assert found["slack_slow_ns"] == pytest.approx(0.9)
    assert found["slack_fast_ns"] == pytest.approx(0.3)
    assert found["logic_current_ua"] == pytest.approx(1.0, rel=1e-3)


@pytest.mark.parametrize("report", ["5_2_route.log", "6_drc_count.rpt", "6_corner_slack.rpt", "6_finish.rpt"])
def test_missing_report_fails(tmp_path, report):
    write_run(tmp_path, skip=report)
    with pytest.raises(FlowError):
        sequencer_flow.figures(tmp_path)


def test_run_without_a_slack_corner_fails(tmp_path):
    write_run(tmp_path)
    path = tmp_path / "reports" / "sky130hd" / "lufbal_sequencer" / "base" / "6_corner_slack.rpt"
    path.write_text(slack_report({"slow": ([0.9], [120.0])}))
    with pytest.raises(FlowError):
        sequencer_flow.figures(tmp_path)


def test_missing_flow_home_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nothing"))
    with pytest.raises(FlowError):
        sequencer_flow.prepare(tmp_path / "run")
