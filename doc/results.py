# ============================================================================
# results.py     Writes the README's tables of results from sign-off runs
# ============================================================================
"""Copies the specification table, the project cases and the drawn blocks'
verdicts of the last sign-off runs into the README."""

import datetime
import json
import pathlib
import subprocess
import sys
import tomllib

ROOT   = pathlib.Path(__file__).resolve().parents[1]
RUNS   = ROOT / "build/signoff"
BEGIN  = "<!-- results: written by doc/results.py from the last signoff run -->"
END    = "<!-- end of results -->"
DRAWN  = ["balun", "dac", "detector", "filter", "comparator"]

# What each kind of bench simulates, for the rows that are not transistor runs
SOURCES = {"model": "model", "logic": "RTL", "flow": "flow"}


class ResultsError(Exception):
    """A run that the tables need is missing or unreadable."""


def run(name):
    """(verdict, finish time, specification table) of the last run of a configuration."""
    folder = RUNS / name
    report, table = folder / "report.json", folder / "spec/table.md"
    if not report.exists() or not table.exists():
        raise ResultsError(f"no sign-off run of signoff/{name}.toml in {folder}")
    verdict = json.loads(report.read_text()).get("verdict")
    if not verdict:
        raise ResultsError(f"{report} gives no verdict")
    when = datetime.datetime.fromtimestamp(report.stat().st_mtime, datetime.timezone.utc)
    return verdict, when, table.read_text().strip()


def sources(config):
    """What each row of a configuration simulates, by its about text."""
    path = ROOT / config
    try:
        settings = tomllib.loads(path.read_text())
        specs = list(settings.get("spec", []))
        if "include" in settings:
            specs += tomllib.loads((ROOT / settings["include"]).read_text()).get("spec", [])
        drawn = [cell["name"] for cell in settings.get("cell", []) if cell.get("layout")]
        result = {}
        for spec in specs:
            bench = spec["figure"].split(".")[0]
            result[spec.get("about", spec["name"])] = SOURCES.get(bench, "extracted core" if drawn else "schematic")
    except (OSError, tomllib.TOMLDecodeError, KeyError, AttributeError, TypeError) as error:
        raise ResultsError(f"cannot read the rows of {path}: {error}")
    return result


def with_sources(table, kinds):
    """The table with a column that says what each row's figure simulates."""
    lines = table.splitlines()
    if len(lines) < 2 or not lines[0].startswith("|") or not lines[1].startswith("|---"):
        raise ResultsError("the specification table has no header")
    out = [lines[0] + " Netlist |", lines[1] + "---|"]
    for line in lines[2:]:
        label = line.split("|")[1].strip()
        if label not in kinds:
            raise ResultsError(f"no row of the configuration reads '{label}'")
        out.append(f"{line} {kinds[label]} |")
    return "\n".join(out)


def section():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, cwd=ROOT).stdout.strip()
    verdict, when, table = run("lufbal")
    table = with_sources(table, sources("signoff/lufbal.toml"))
    lines = [BEGIN, "",
             f"From `signoff run signoff/lufbal.toml` on {when:%Y-%m-%d %H:%M} UTC, at commit {commit}, verdict {verdict}. "
             "The balun, DAC, detector, filter and comparator are simulated from their extracted layouts, the filter's "
             "with its fingers merged back into the schematic's devices by `layout/merge.py`. The bias block and the test "
             "multiplexer are simulated from their schematics, which signoff's status column reports as 'on the schematic' "
             "for every row, and the coils are a model off the core. The Netlist column says what each figure comes from. "
             "The noise figures are `.noise` estimates, and the comparator's offset comes from operating points.", "",
             table, ""]

    verdict, when, table = run("cases")
    table = with_sources(table, sources("signoff/cases.toml"))
    lines += [f"The project cases, from `signoff run signoff/cases.toml` on {when:%Y-%m-%d %H:%M} UTC, verdict {verdict}, "
              "use the same drawn blocks as the receiver. Their limits are the project's own.", "", table, ""]

    rows = []
    for cell in DRAWN:
        verdict, when, _ = run(cell)
        rows.append(f"| {cell} | `signoff/{cell}.toml` | {verdict} |")
    lines += ["Each drawn block has a sign-off of its own, with DRC, LVS, extraction and rows on the block alone. "
              "The verdicts of the same run are listed below.", "",
              "| Block | Configuration | Verdict |", "|---|---|---|", *rows, "", END]
    return "\n".join(lines)


def main():
    readme = ROOT / "README.md"
    text = readme.read_text()
    if BEGIN not in text or END not in text:
        raise ResultsError("README.md has no results markers")
    head, rest = text.split(BEGIN, 1)
    readme.write_text(head + section() + rest.split(END, 1)[1])


if __name__ == "__main__":
    try:
        main()
    except (ResultsError, OSError, json.JSONDecodeError) as error:
        sys.exit(f"results.py: {error}")
