# ============================================================================
# test_crossings.py     Crossings table from small sign-off runs
# ============================================================================

import json
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "doc"))
import crossings

CONFIG = """
kind = "models"
kit  = "sky130"

[[corner]]
name = "cold"

[[corner]]
name = "hot"

[[spec]]
name   = "rise"
figure = "burst.rise_mv"
min    = 8
unit   = "mV"

[[spec]]
name   = "noise"
figure = "noise.rms_mv"
max    = 0.5
unit   = "mV"

[[spec]]
name    = "stretch"
figure  = "noise.rms_mv"
max     = 0.1
stretch = true
"""


def make_run(folder, values, items=None):
    (folder / "spec").mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"] + [f"{row},{corner},{value},mV,schematic" for (row, corner), value in values.items()]
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    items = items or [{"name": "rise", "status": "fail", "text": "4 mV (at least 8) at hot"}]
    report = {"name": "crossings", "verdict": "FAIL", "checks": {"spec": {"status": "fail", "items": items}}}
    (folder / "report.json").write_text(json.dumps(report))


@pytest.fixture
def config(tmp_path):
    path = tmp_path / "crossings.toml"
    path.write_text(CONFIG)
    return path


# ============================================================================
# Results
# ============================================================================

def test_lower_limit():
    row = {"min": 8, "max": None}
    assert crossings.result(row, 9.0) == "met"
    assert crossings.result(row, 8.0) == "met"
    assert crossings.result(row, 4.0) == "missed"
    assert crossings.result(row, -9.0) == "missed"


def test_upper_limit():
    row = {"min": None, "max": 0.5}
    assert crossings.result(row, 0.25) == "met"
    assert crossings.result(row, 1.0) == "missed"
    assert crossings.result(row, -0.25) == "met"


def test_missing_value_is_not_measured():
    assert crossings.result({"min": 8, "max": None}, None) == "not measured"


def test_limit_text():
    assert crossings.limit_text({"min": 8, "max": None, "unit": "mV"}) == "at least 8 mV"
    assert crossings.limit_text({"min": None, "max": -8, "unit": "dB"}) == "at most -8 dB"


def test_drawn_sentence_names_every_block():
    assert crossings.drawn_sentence([]) == "Every block is simulated from its schematic."
    assert crossings.drawn_sentence(["dac"]).startswith("The dac block is simulated")
    assert crossings.drawn_sentence(["balun", "dac"]).startswith("The balun and dac blocks are")
    assert crossings.drawn_sentence(["balun", "dac", "filter"]).startswith("The balun, dac and filter blocks are")


# ============================================================================
# Table
# ============================================================================

def test_every_row_and_corner_kept(config, tmp_path):
    run = tmp_path / "run"
    make_run(run, {("rise", "cold"): 9.5, ("rise", "hot"): 4.0, ("noise", "cold"): 0.3})
    lines = crossings.table_lines(crossings.read_rows(config), crossings.read_values(run))
    assert [line[:3] + line[5:] for line in lines] == [
        ["burst", "cold", "rise_mv", "met"],
        ["burst", "hot", "rise_mv", "missed"],
        ["noise", "cold", "rms_mv", "met"],
        ["noise", "hot", "rms_mv", "not measured"],
    ]
    assert lines[1][3] == "4 mV"


def test_document_names_run_and_misses(config, tmp_path):
    run = tmp_path / "run"
    output = tmp_path / "crossings.rst"
    make_run(run, {("rise", "cold"): 9.5, ("rise", "hot"): 4.0, ("noise", "cold"): 0.3, ("noise", "hot"): 0.7})
    crossings.main(["crossings.py", str(config), str(run), str(output)])
    text = output.read_text()
    assert "``crossings``" in text and "verdict FAIL" in text
    assert "2 of 4 figures" in text
    assert "0.7 mV" in text and "4 mV (at least 8) at hot" in text


# ============================================================================
# Bad inputs
# ============================================================================

def test_missing_report_fails(config, tmp_path):
    with pytest.raises(crossings.CrossingsError):
        crossings.main(["crossings.py", str(config), str(tmp_path / "none"), str(tmp_path / "out.rst")])


def test_garbled_values_fail(tmp_path):
    make_run(tmp_path, {("rise", "cold"): "nine"})
    with pytest.raises(crossings.CrossingsError):
        crossings.read_values(tmp_path)


def test_report_without_spec_fails(tmp_path):
    (tmp_path / "report.json").write_text(json.dumps({"name": "crossings", "verdict": "PASS", "checks": {}}))
    with pytest.raises(crossings.CrossingsError):
        crossings.read_report(tmp_path)


def test_config_without_rows_fails(tmp_path):
    path = tmp_path / "empty.toml"
    path.write_text('kind = "models"\n')
    with pytest.raises(crossings.CrossingsError):
        crossings.read_rows(path)
