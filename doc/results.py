# ============================================================================
# results.py     Writes the README's table of results from a sign-off run
# ============================================================================
"""Copies the specification table of the last sign-off run into the README."""

import datetime
import json
import pathlib
import subprocess
import sys

ROOT   = pathlib.Path(__file__).resolve().parents[1]
BEGIN  = "<!-- results: written by doc/results.py from the last signoff run -->"
END    = "<!-- end of results -->"


def main(run=ROOT / "build/signoff/lufbal"):
    table = run / "spec/table.md"
    report = run / "report.json"
    if not table.exists() or not report.exists():
        sys.exit(f"no sign-off run in {run}: run `signoff run signoff/lufbal.toml` first")
    verdict = json.loads(report.read_text()).get("verdict", "unknown")
    when = datetime.datetime.fromtimestamp(report.stat().st_mtime, datetime.timezone.utc)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, cwd=ROOT).stdout.strip()
    lines = [BEGIN, "",
             f"From `signoff run signoff/lufbal.toml` on {when:%Y-%m-%d %H:%M} UTC, at commit {commit}, "
             f"verdict {verdict}. Every figure comes from the schematic, since no block is drawn yet; "
             "the noise figure is a `.noise` estimate.", "",
             table.read_text().strip(), "", END]
    readme = ROOT / "README.md"
    text = readme.read_text()
    if BEGIN not in text or END not in text:
        sys.exit("README.md has no results markers")
    head, rest = text.split(BEGIN, 1)
    readme.write_text(head + "\n".join(lines) + rest.split(END, 1)[1])


if __name__ == "__main__":
    main()
