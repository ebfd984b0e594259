# ============================================================================
# crossings.py     Writes the crossings table from a sign-off run
# ============================================================================

import csv
import datetime
import json
import math
import pathlib
import subprocess
import sys
import textwrap
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]


class CrossingsError(Exception):
    pass


# ============================================================================
# Inputs
# ============================================================================

def read_rows(config):
    """Each binding row with its bench, figure, limits and corners."""
    try:
        settings = tomllib.loads(pathlib.Path(config).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossingsError(f"cannot read {config}: {error}")
    corners = [corner["name"] for corner in settings.get("corner", [])]
    rows = []
    for entry in settings.get("spec", []):
        if entry.get("stretch"):
            continue
        try:
            bench, _, figure = entry["figure"].rpartition(".")
            rows.append({"name": entry["name"], "bench": bench, "figure": figure,
                         "min": entry.get("min"), "max": entry.get("max"), "unit": entry.get("unit", ""),
                         "corners": entry.get("corners", corners)})
        except (KeyError, AttributeError) as error:
            raise CrossingsError(f"{config} has a row without {error}")
    if not corners or not rows:
        raise CrossingsError(f"{config} has no corners or no binding rows")
    return rows


def read_layouts(config):
    """The blocks that the run simulates from their extracted layouts."""
    settings = tomllib.loads(pathlib.Path(config).read_text())
    return [cell["name"] for cell in settings.get("cell", []) if cell.get("layout")]


def read_report(folder):
    """The run's name, verdict, date, each row's status text and the figures."""
    path = pathlib.Path(folder) / "report.json"
    try:
        report = json.loads(path.read_text())
        items = report["checks"]["spec"]["items"]
        statuses = {item["name"]: item["text"] for item in items}
        figures = dict(report.get("figures", {}))
        name, verdict = str(report["name"]), str(report["verdict"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise CrossingsError(f"cannot read the spec check of {path}: {error}")
    for key, value in figures.items():
        if value is not None and (isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value)):
            raise CrossingsError(f"{path} gives {key} as {value!r}, not a number")
    when = datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc)
    return {"name": name, "verdict": verdict, "when": when, "statuses": statuses, "figures": figures}


def read_values(folder):
    """Every figure of the run by row and corner, from spec/values.csv."""
    path = pathlib.Path(folder) / "spec" / "values.csv"
    values = {}
    try:
        with open(path, newline="") as stream:
            for line in csv.DictReader(stream):
                values[(line["row"], line["where"])] = float(line["value"])
    except (OSError, KeyError, TypeError, ValueError) as error:
        raise CrossingsError(f"cannot read {path}: {error}")
    return values


# ============================================================================
# Table
# ============================================================================

def limit_text(row):
    words = []
    if row["min"] is not None:
        words.append(f"at least {row['min']:g}")
    if row["max"] is not None:
        words.append(f"at most {row['max']:g}")
    return ", ".join(words) + f" {row['unit']}".rstrip()


def result(row, value):
    if value is None:
        return "not measured"
    low, high = row["min"], row["max"]
    inside = (low is None or value >= low) and (high is None or value <= high)
    return "met" if inside else "missed"


def table_lines(rows, values):
    """One line for every row at every corner, missed and unmeasured ones too."""
    lines = []
    for row in rows:
        for corner in row["corners"]:
            value = values.get((row["name"], corner))
            shown = "none" if value is None else f"{value:.4g} {row['unit']}".rstrip()
            lines.append([row["bench"], corner, row["figure"], shown, limit_text(row), result(row, value)])
    return lines


def simple_table(header, lines):
    widths = [max(len(cell) for cell in column) for column in zip(header, *lines)]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    text += ["  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in lines]
    return text + [rule]


# ============================================================================
# Document
# ============================================================================

def drawn_sentence(layouts):
    """Which blocks the run takes from their extracted layouts."""
    if not layouts:
        return "Every block is simulated from its schematic."
    names = " and ".join(filter(None, [", ".join(layouts[:-1]), layouts[-1]]))
    subject = "blocks are" if len(layouts) > 1 else "block is"
    return f"The {names} {subject} simulated from the extracted layout, and the other blocks from their schematics."


def commit_text():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, cwd=ROOT)
    if head.returncode != 0:
        return "an unknown commit"
    changed = subprocess.run(["git", "status", "--porcelain"], capture_output=True, text=True, cwd=ROOT).stdout.strip()
    return f"commit {head.stdout.strip()}" + " with uncommitted changes" * bool(changed)


def document(config, run, lines, commit, layouts=()):
    missed = [line for line in lines if line[5] != "met"]
    header = ["Bench", "Corner", "Figure", "Value", "Limit", "Result"]
    statuses = [f"- ``{name}``: {text}" for name, text in sorted(run["statuses"].items()) if name != "corners"]
    return "\n".join([
        ".. " + "=" * 75,
        ".. crossings.rst     Benches at the crossings of the ranges",
        ".. " + "=" * 75,
        "",
        "Crossings",
        "=========",
        "",
        *textwrap.wrap(
            "The specification's ranges cross at corners that CI does not run: slow and cold at the high "
            "supply, fast and hot at the low supply, each process extreme with the opposite resistor and "
            "capacitor corner, and the typical process at -40 and 85 C. Each block's shortest bench and the "
            "project cases run once at each of them from ``make crossings``, against the limits of the "
            "specification. The noise row is taken at each corner's own temperature, while the "
            "specification sets it at 85 C. The whole-chain receive, supply current and trim benches are "
            "not part of this run. " + drawn_sentence(layouts), 76),
        "",
        "1. Run",
        "------",
        "",
        *textwrap.wrap(
            f"This file was written by doc/crossings.py at {commit}, from the run of configuration "
            f"``{run['name']}`` ({config}) that ended on {run['when']:%Y-%m-%d %H:%M} UTC. signoff gave the verdict "
            f"{run['verdict']}, and {len(missed)} of {len(lines)} figures below are missed or not measured.", 76),
        "",
        "2. Results",
        "----------",
        "",
        "The table below gives every row at every corner of the run.",
        "",
        *simple_table(header, lines),
        "",
        "3. Rows as judged by signoff",
        "----------------------------",
        "",
        "signoff judged each row by its worst corner as follows.",
        "",
        *statuses,
        "",
    ])


def main(argv):
    if len(argv) != 4:
        raise CrossingsError("usage: crossings.py CONFIG RUN_FOLDER OUTPUT")
    config, folder, output = argv[1:]
    rows = read_rows(config)
    run = read_report(folder)
    lines = table_lines(rows, read_values(folder))
    pathlib.Path(output).write_text(document(config, run, lines, commit_text(), read_layouts(config)))


if __name__ == "__main__":
    try:
        main(sys.argv)
    except CrossingsError as error:
        sys.exit(f"crossings: {error}")
