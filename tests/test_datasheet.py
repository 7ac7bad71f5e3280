"""scripts/datasheet.py: the rows' min, typ and max, and its refusals"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import datasheet  # noqa: E402


def write_values(folder, lines):
    spec = folder / "haglo" / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")


def row_line(table, name):
    return next(line for line in table if line.startswith(f"| {name} |")).split(" | ")


@pytest.mark.parametrize("order", [("tt", "slow", "fast"), ("fast", "slow", "tt")])
def test_min_typ_max_over_corners(tmp_path, monkeypatch, order):
    values = {"tt": 57.66, "slow": 55.37, "fast": 58.01}
    write_values(tmp_path, [f"phase_margin,{c},{values[c]},deg,schematic" for c in order])
    monkeypatch.setattr(datasheet, "CONFIGS", ("haglo",))
    cells = row_line(datasheet.row_table(tmp_path), "phase_margin")
    assert cells[2:6] == [">= 50", "55.37", "57.66", "58.01"]
    assert cells[7] == "model"


def test_a_row_without_figures_reads_not_measured(tmp_path, monkeypatch):
    write_values(tmp_path, ["phase_margin,tt,57.66,deg,schematic"])
    monkeypatch.setattr(datasheet, "CONFIGS", ("haglo",))
    assert "not measured" in row_line(datasheet.row_table(tmp_path), "range_low")


def test_missing_or_garbled_values_stop_it(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "CONFIGS", ("haglo",))
    with pytest.raises(SystemExit):
        datasheet.row_table(tmp_path)
    write_values(tmp_path, ["phase_margin,tt,fifty,deg,schematic"])
    with pytest.raises(SystemExit):
        datasheet.row_table(tmp_path)


def test_a_listed_figure_missing_from_its_log_stops_it(tmp_path):
    log = tmp_path / "haglo" / "spec" / "loop" / "tt" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("band = 14\n")
    with pytest.raises(SystemExit):
        datasheet.other_table(tmp_path)
