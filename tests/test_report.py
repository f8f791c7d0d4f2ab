from pathlib import Path

import pytest

from biquad.report import drawn_cells, read_values, row_source, table

CASES = Path(__file__).parent / "cases"
SPECS = [
    {"name": "bp_q", "min": 4.4, "max": 5.6},
    {"name": "thd", "max": -46, "unit": "dBc"},
    {"name": "stability", "min": 45, "unit": "deg"},
    {"name": "model_f0", "max": 3, "unit": "%"},
]


def rows(text):
    cells = [[cell.strip() for cell in line.strip("|").split("|")] for line in text.splitlines()[2:]]
    return {row[0]: row for row in cells}


def test_worst_corner_each_row():
    found = rows(table(SPECS, read_values(CASES / "values_two_orders.csv"), {"biquad:spec:stability": "margin short"}))
    assert found["bp_q"][2:6] == ["4.5", "+0.1", "", "slow"]
    assert found["thd"][2:6] == ["-47", "+1", "dBc", "slow"]
    assert found["stability"][5] == "fast"
    assert found["stability"][7].startswith("missed (pending)")
    assert found["model_f0"][7].startswith("not measured")


def test_worst_corner_in_the_other_order(tmp_path):
    text = (CASES / "values_two_orders.csv").read_text()
    swapped = text.replace("thd,slow,-47.0", "thd,slow,-52.0").replace("thd,fast,-52.0", "thd,fast,-47.0")
    (tmp_path / "values.csv").write_text(swapped)
    found = rows(table(SPECS, read_values(tmp_path / "values.csv"), {}))
    assert found["thd"][5] == "fast"


def test_garbled_values_fail(tmp_path):
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\nthd,tt,-4x7,dBc,schematic\n")
    with pytest.raises(ValueError, match="no number"):
        read_values(tmp_path / "values.csv")
    (tmp_path / "values.csv").write_text("row,where,value\nthd,tt,-47\n")
    with pytest.raises(ValueError, match="columns"):
        read_values(tmp_path / "values.csv")


def test_drawn_cells_named_as_extracted(tmp_path):
    config = tmp_path / "filter.toml"
    config.write_text('[[cell]]\nname = "core"\nlayout = "build/layout/core.gds"\n\n[[cell]]\nname = "ddcc"\n')
    assert drawn_cells(config) == ["core"]
    found = rows(table(SPECS, read_values(CASES / "values_two_orders.csv"), {}, drawn=drawn_cells(config)))
    assert found["bp_q"][6] == "schematic, core extracted"
    assert rows(table(SPECS, read_values(CASES / "values_two_orders.csv"), {}))["bp_q"][6] == "schematic"


def test_model_rows_name_the_model():
    spec = {"name": "model_f0", "figure": "model.f0_err_pct", "max": 3}
    assert row_source(spec, "schematic", ["core"]) == "model against schematic, core extracted"
    assert row_source({"name": "bp_q", "figure": "bp.q"}, "schematic", ["core"]) == "schematic, core extracted"
