# ============================================================================
# sequencer_flow.py     Sequencer through the stock OpenROAD flow
# ============================================================================

import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT     = pathlib.Path(__file__).resolve().parents[1]
HERE     = ROOT / "flow"
DESIGN   = "lufbal_sequencer"
PLATFORM = "sky130hd"
SOURCES  = [HERE / "config.mk", HERE / "sequencer.sdc", HERE / "stopped_clocks.tcl",
            HERE / "corner_slack.tcl", ROOT / "rtl" / "lufbal_sequencer.sv"]
TOOLS    = ["make", "yosys", "openroad", "klayout"]

# The typical Liberty's supply, which turns the power report into a current
TYPICAL_CORNER = "typical"
TYPICAL_VOLTS  = 1.8
SLACK_CORNERS  = ["slow", "fast"]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    """The flow failed, or one of its reports is missing or unreadable."""


# ============================================================================
# Report parsing
# ============================================================================

ROUTE_VIOLATIONS = re.compile(r"(?m)^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$")
ANTENNA_NETS     = re.compile(r"(?m)^\[INFO ANT-0002\] Found (\d+) net violations\.?\s*$")
DRC_COUNT        = re.compile(r"\A\s*(\d+)\s*\Z")


def route_violations(route_log, drc_count):
    """Detailed routing's last count, its antenna nets and KLayout's DRC count, added."""
    routed = ROUTE_VIOLATIONS.findall(route_log)
    if not routed:
        raise FlowError("no count of violations in the detailed routing log")
    antenna = ANTENNA_NETS.findall(route_log)
    if not antenna:
        raise FlowError("no antenna check in the detailed routing log")
    drc = DRC_COUNT.match(drc_count)
    if not drc:
        raise FlowError(f"the DRC count reads {drc_count.strip()[:60]!r}, not a number")
    return int(routed[-1]) + int(antenna[-1]) + int(drc[1])


CORNER   = re.compile(r"^Corner: (\S+)\s*$")
GROUP    = re.compile(r"^(min_delay/hold|max_delay/setup) group ")
RULE     = re.compile(r"^-{20,}\s*$")
ENDPOINT = re.compile(rf"^\S.*?\s({NUMBER})\s+({NUMBER})\s+({NUMBER}) \((MET|VIOLATED)\)\s*$")


def corner_slacks(text):
    """The worst setup or hold slack of each corner, from report_checks -format end."""
    slacks = {}
    checks = {}
    corner = None
    expect_endpoint = False
    for line in text.splitlines():
        if expect_endpoint:
            if not line.strip():
                continue
            match = ENDPOINT.match(line)
            if not match:
                raise FlowError(f"unreadable endpoint line in corner {corner}: {line.strip()[:80]!r}")
            slack = float(match[3])
            if (match[4] == "MET" and slack < 0) or (match[4] == "VIOLATED" and slack > 0):
                raise FlowError(f"slack {slack} disagrees with its verdict {match[4]} in corner {corner}")
            slacks[corner] = min(slacks.get(corner, slack), slack)
            expect_endpoint = False
            continue
        if match := CORNER.match(line):
            corner = match[1]
            if corner in checks:
                raise FlowError(f"corner {corner} is reported twice")
            checks[corner] = set()
        elif match := GROUP.match(line):
            if corner is None:
                raise FlowError("a path group comes before any corner")
            checks[corner].add(match[1])
        elif RULE.match(line):
            if corner is None:
                raise FlowError("an endpoint table comes before any corner")
            expect_endpoint = True
    if expect_endpoint:
        raise FlowError(f"the report ends inside an endpoint table of corner {corner}")
    for name, kinds in checks.items():
        if kinds != {"min_delay/hold", "max_delay/setup"} or name not in slacks:
            raise FlowError(f"corner {name} lacks a setup or a hold path")
    return slacks


POWER_SECTION = re.compile(r"(?m)^\S+ report_power\s*$")
POWER_CORNER  = re.compile(r"(?m)^Corner: (\S+)\s*$")
POWER_TOTAL   = re.compile(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+[\d.]+%\s*$")


def corner_power(text, corner):
    """Total power in watts of one corner's table in the flow's report_power section."""
    start = POWER_SECTION.search(text)
    if not start:
        raise FlowError("the final report has no report_power section")
    section = text[start.end():]
    for match in POWER_CORNER.finditer(section):
        if match[1] != corner:
            continue
        for line in section[match.end():].splitlines():
            if POWER_CORNER.match(line) or line.startswith("====="):
                break
            if line.startswith("Total"):
                total = POWER_TOTAL.match(line)
                if not total:
                    raise FlowError(f"unreadable power total at corner {corner}: {line.strip()[:80]!r}")
                return float(total[4])
        raise FlowError(f"no power total at corner {corner}")
    raise FlowError(f"no power table at corner {corner}")


# ============================================================================
# Flow
# ============================================================================

def read(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


def prepare(run):
    for tool in TOOLS:
        if shutil.which(tool) is None:
            raise FlowError(f"missing tool: {tool}")
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name) or not pathlib.Path(os.environ[name]).is_dir():
            raise FlowError(f"{name} does not name a folder")
    if run.exists():
        shutil.rmtree(run)
    run.mkdir(parents=True)
    for source in SOURCES:
        shutil.copy(source, run / source.name)


def run_flow(run):
    # Yosys's ABC can hang under a long TMPDIR when TERM is unset, as in CI.
    environment = dict(os.environ, TMPDIR="/tmp")
    command = ["make", "-f", str(pathlib.Path(os.environ["FLOW_HOME"]) / "Makefile"),
               f"DESIGN_CONFIG={run / 'config.mk'}", f"WORK_HOME={run}", "finish", "drc"]
    with open(run / "make.log", "w") as log:
        result = subprocess.run(command, cwd=run, env=environment, stdout=log,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = (run / "make.log").read_text(errors="replace").splitlines()[-20:]
        raise FlowError("the flow failed:\n" + "\n".join(tail))


def figures(run):
    logs    = run / "logs" / PLATFORM / DESIGN / "base"
    reports = run / "reports" / PLATFORM / DESIGN / "base"

    violations = route_violations(read(logs / "5_2_route.log"), read(reports / "6_drc_count.rpt"))

    slacks = corner_slacks(read(reports / "6_corner_slack.rpt"))
    for corner in SLACK_CORNERS:
        if corner not in slacks:
            raise FlowError(f"no slack at corner {corner}")

    watts = corner_power(read(reports / "6_finish.rpt"), TYPICAL_CORNER)

    return {
        "route_violations": violations,
        "slack_slow_ns":    slacks["slow"],
        "slack_fast_ns":    slacks["fast"],
        "logic_current_ua": watts / TYPICAL_VOLTS * 1e6,
    }


def main():
    run = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build")) / "flow"
    try:
        prepare(run)
        run_flow(run)
        found = figures(run)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    # Logic current: an estimate at the clock's activity, with the trim's
    # gated clock stopped as it is while receiving
    print(f"route_violations = {found['route_violations']}")
    print(f"slack_slow_ns = {found['slack_slow_ns']:.4f}")
    print(f"slack_fast_ns = {found['slack_fast_ns']:.4f}")
    print(f"logic_current_ua = {found['logic_current_ua']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
