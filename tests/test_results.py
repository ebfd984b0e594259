# ============================================================================
# test_results.py     Netlist column of the README's results tables
# ============================================================================

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "doc"))
import results

TABLE = """| Row | Limit | Status |
|---|---|---|
| Burst rise | at least 8 | met |
| Patterns recovered | at least 99 | not measured |"""

CONFIG = """
[[spec]]
name   = "rise"
figure = "receive.rise_mv"
about  = "Burst rise"

[[cell]]
name   = "detector"
layout = "build/gds/detector.gds"
"""

LIMITS = """
[[spec]]
name   = "recovered"
figure = "model.recovered_pct"
about  = "Patterns recovered"
"""


@pytest.fixture
def config(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS)
    path = tmp_path / "config.toml"
    path.write_text(f'include = "{tmp_path / "limits.toml"}"\n' + CONFIG)
    return path


def test_each_row_says_what_it_simulates(config):
    lines = results.with_sources(TABLE, results.sources(config)).splitlines()
    assert lines[0].endswith("| Netlist |") and lines[1].endswith("|---|")
    assert lines[2].endswith("| extracted core |")
    assert lines[3].endswith("| model |")


def test_without_a_drawn_block_rows_are_schematic(tmp_path):
    path = tmp_path / "config.toml"
    path.write_text(CONFIG.split("[[cell]]")[0])
    assert results.sources(path) == {"Burst rise": "schematic"}


def test_a_row_the_configuration_lacks_fails(tmp_path):
    path = tmp_path / "config.toml"
    path.write_text(CONFIG)
    with pytest.raises(results.ResultsError):
        results.with_sources(TABLE, results.sources(path))


def test_a_table_without_header_fails(config):
    with pytest.raises(results.ResultsError):
        results.with_sources("| Burst rise | at least 8 | met |", results.sources(config))


def test_a_garbled_configuration_fails(tmp_path):
    path = tmp_path / "config.toml"
    path.write_text("[[spec]\nname =")
    with pytest.raises(results.ResultsError):
        results.sources(path)
