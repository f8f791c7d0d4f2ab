import os
from datetime import datetime
from pathlib import Path

import pytest

from biquad.report import END, START, drawn_cells, library_cells, main, netlist_text, read_values, row_source, run_record, table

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


def test_row_without_bound_is_recorded(tmp_path):
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\ncells,tt,82,,configured\n")
    found = rows(table([{"name": "cells", "stretch": True}], read_values(tmp_path / "values.csv"), {}))
    assert found["cells"][1:8] == ["none", "82", "", "", "tt", "configured", "recorded"]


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


WRITTEN = datetime(2026, 12, 24, 18, 0).timestamp()


def finished_run(folder, report='{"name": "biquad", "verdict": "OPEN", "not_run": []}'):
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text((CASES / "values_two_orders.csv").read_text())
    (folder / "report.json").write_text(report + "\n")
    os.utime(folder / "report.json", (WRITTEN, WRITTEN))
    return folder


def test_run_dated_by_its_report(tmp_path):
    assert run_record(finished_run(tmp_path)) == ("2026-12-24", "OPEN")


def test_missing_or_damaged_report_fails(tmp_path):
    with pytest.raises(ValueError, match="report.json is missing"):
        run_record(tmp_path)
    (tmp_path / "report.json").write_text('{"name": "biquad", "verdict": ')
    with pytest.raises(ValueError, match="unreadable"):
        run_record(tmp_path)
    (tmp_path / "report.json").write_text('{"name": "biquad"}')
    with pytest.raises(ValueError, match="no verdict"):
        run_record(tmp_path)
    (tmp_path / "report.json").write_text('{"name": "core", "verdict": "PASS"}')
    with pytest.raises(ValueError, match="run of 'core'"):
        run_record(tmp_path)
    (tmp_path / "report.json").write_text('{"name": "biquad", "verdict": "PARTIAL", "not_run": ["spec"]}')
    with pytest.raises(ValueError, match="partial run: spec not run"):
        run_record(tmp_path)


def test_netlists_from_the_configuration_and_its_includes(tmp_path):
    (tmp_path / "filter.toml").write_text(
        '[library]\ncells = ["bias", "ddcc", "core", "buffer"]\n\n[[cell]]\nname = "core"\nlayout = "core.gds"\n'
    )
    (tmp_path / "crossings.toml").write_text(f'include = "{tmp_path / "filter.toml"}"\n\n[[cell]]\nname = "ddcc"\nlayout = "ddcc.gds"\n')
    assert netlist_text(library_cells(tmp_path / "filter.toml"), drawn_cells(tmp_path / "filter.toml")) == (
        "core from its extracted layout and bias, ddcc and buffer on their schematics"
    )
    assert netlist_text(library_cells(tmp_path / "crossings.toml"), drawn_cells(tmp_path / "crossings.toml")) == (
        "core and ddcc from their extracted layout and bias and buffer on their schematics"
    )
    (tmp_path / "drawn.toml").write_text('[library]\ncells = ["core"]\nlayout = "{cell}.gds"\n')
    assert netlist_text(library_cells(tmp_path / "drawn.toml"), drawn_cells(tmp_path / "drawn.toml")) == "core from its extracted layout"
    (tmp_path / "loop.toml").write_text(f'include = "{tmp_path / "loop.toml"}"\n')
    with pytest.raises(ValueError, match="includes itself"):
        drawn_cells(tmp_path / "loop.toml")


def readme_and_config(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text(f"# Title\n\n{START}\nold table\n{END}\n")
    limits = tmp_path / "limits.toml"
    limits.write_text(
        '[[corner]]\nname = "tt"\n\n[[corner]]\nname = "slow"\n\n[[corner]]\nname = "fast"\n\n'
        '[[spec]]\nname = "thd"\nfigure = "thd.thd_dbc"\nmax = -46\nunit = "dBc"\n'
    )
    config = tmp_path / "biquad.toml"
    config.write_text(
        f'include = "{limits}"\n\n[library]\ncells = ["bias", "core"]\n\n[[cell]]\nname = "core"\nlayout = "core.gds"\n\n'
        '[[spec]]\nname = "stability"\nfigure = "loops.pm_min_deg"\nmin = 45\nunit = "deg"\n'
    )
    pending = tmp_path / "pending"
    pending.write_text("# none\n")
    options = ["--readme", str(readme), "--config", str(config), "--pending", str(pending)]
    return readme, options


def test_readme_names_the_run_and_its_date(tmp_path):
    readme, options = readme_and_config(tmp_path)
    assert main([*options, "--run", str(finished_run(tmp_path / "run"))]) == 0
    text = readme.read_text()
    assert "of 2026-12-24 (SIGNOFF OPEN), with core from its extracted layout and bias on its schematic, at the worst of the corners tt, slow and fast." in text
    assert "| thd | at most -46 | -47 | +1 | dBc | slow | schematic, core extracted | met |" in text
    assert "| stability | at least 45 | 44 | -1 | deg | fast | schematic, core extracted | missed |" in text
    assert "old table" not in text


def test_readme_without_a_run_is_left_alone(tmp_path, capsys):
    readme, options = readme_and_config(tmp_path)
    assert main([*options, "--run", str(tmp_path / "absent")]) == 1
    assert "report.json is missing" in capsys.readouterr().err
    run = finished_run(tmp_path / "run")
    (run / "spec" / "values.csv").unlink()
    assert main([*options, "--run", str(run)]) == 1
    assert "values.csv" in capsys.readouterr().err
    assert "old table" in readme.read_text()
