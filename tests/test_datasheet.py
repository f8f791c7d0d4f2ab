from pathlib import Path

import numpy as np
import pytest

from biquad import MeasureError
from biquad.datasheet import END, START, key_parameters, main, read_density, read_samples, spectrum, write_table
from biquad.report import read_values
from tests.responses import table, write_transient

CASES = Path(__file__).parent / "cases"
SPECS = [
    {"name": "lp_f0", "about": "Lowpass f0", "unit": "MHz"},
    {"name": "bp_q", "about": "Bandpass Q"},
    {"name": "lp_mismatch", "about": "Lowpass yield"},
    {"name": "thd", "about": "THD", "unit": "dBc"},
    {"name": "noise", "about": "Output noise", "unit": "uVrms"},
    {"name": "model_f0", "about": "Model f0 error", "unit": "%"},
]


def rows(text):
    cells = [[cell.strip() for cell in line.strip("|").split("|")] for line in text.splitlines()[2:]]
    return {row[0]: row for row in cells}


def test_key_parameters_over_corners():
    found = rows(key_parameters(SPECS, read_values(CASES / "values_datasheet.csv"), drawn=["core"]))
    assert list(found) == ["lp_f0", "bp_q", "lp_mismatch", "thd", "noise"]
    assert found["lp_f0"][1:] == ["Lowpass f0", "0.78", "0.95", "1.2", "MHz", "tt, slow, fast", "schematic, core extracted"]
    assert found["bp_q"][2:6] == ["4.9", "5", "5.1", ""]
    assert found["thd"][2:5] == ["-55.5", "-51", "-48.9"]


def test_key_parameters_at_one_place():
    found = rows(key_parameters(SPECS, read_values(CASES / "values_datasheet.csv")))
    assert found["noise"][2:8] == ["", "131.5", "", "uVrms", "tt", "schematic"]
    assert found["lp_mismatch"][2:7] == ["", "0.975", "", "", "slow, mean of 40 samples"]


def test_key_parameters_refuse_gaps(tmp_path):
    text = (CASES / "values_datasheet.csv").read_text()
    (tmp_path / "values.csv").write_text(text.replace("thd,slow,-55.5", "thd,slow,"))
    with pytest.raises(ValueError, match="thd has no value at slow"):
        key_parameters(SPECS, read_values(tmp_path / "values.csv"))
    (tmp_path / "values.csv").write_text(text.replace("thd,fast,-48.9,dBc,schematic\n", ""))
    with pytest.raises(ValueError, match="thd is given at tt, slow"):
        key_parameters(SPECS, read_values(tmp_path / "values.csv"))
    with pytest.raises(ValueError, match=r"lp_f0 not among the \[\[spec\]\] rows"):
        key_parameters(SPECS[1:], read_values(CASES / "values_datasheet.csv"))


def test_table_between_markers(tmp_path):
    document = tmp_path / "datasheet.md"
    document.write_text(f"# Title\n\n{START}\nold table\n{END}\n\nText after.\n")
    write_table(document, SPECS, read_values(CASES / "values_datasheet.csv"), ["core"])
    text = document.read_text()
    assert "old table" not in text
    assert text.startswith(f"# Title\n\n{START}\n| Row | Parameter |")
    assert text.endswith(f"schematic, core extracted |\n{END}\n\nText after.\n")
    document.write_text("# Title\n")
    with pytest.raises(ValueError, match="markers"):
        write_table(document, SPECS, read_values(CASES / "values_datasheet.csv"), ["core"])


# two conveyor devices and a testbench resistor of 3, 4 and 12 nV/rtHz at every point, 13 in all
DEVICES = [
    ("onoise.m.xdut.xfilter.xcc1.xconveyor.xsz.msky130_fd_pr__nfet_01v8", 3e-9),
    ("onoise.m.xdut.xfilter.xcc1.xconveyor.xsz.msky130_fd_pr__nfet_01v8.id", 2e-9),
    ("onoise_r.xdut.xfilter.xcore.x100.rbody", 4e-9),
    ("onoise_r.xdut.xfilter.xcore.x100.rbody_thermal", 4e-9),
    ("onoise_r.rs1", 12e-9),
]


def density_file(path, total=13e-9):
    frequency = np.array([1e3, 1e4, 1e5, 1e6])
    header = ["frequency", "frequency", "inoise_spectrum"] + [name for name, _ in DEVICES] + ["onoise_spectrum"]
    columns = [frequency, frequency, np.full(4, 1e-8)] + [np.full(4, value) for _, value in DEVICES] + [np.full(4, total)]
    path.write_text(table(header, columns))
    return path


def test_density_by_block(tmp_path):
    frequency, total, blocks = read_density(density_file(tmp_path / "noise_density.txt"))
    assert frequency == pytest.approx([1e3, 1e4, 1e5, 1e6])
    assert total == pytest.approx(np.full(4, 13e-9))
    assert set(blocks) == {"cc1", "core", "bench"}
    assert blocks["core"] == pytest.approx(np.full(4, 4e-9))


def test_truncated_density_fails(tmp_path):
    path = density_file(tmp_path / "noise_density.txt")
    path.write_text(path.read_text()[:-20])
    with pytest.raises(MeasureError, match="noise_density.txt: ends mid-line"):
        read_density(path)


def test_density_that_does_not_add_up_fails(tmp_path):
    with pytest.raises(MeasureError, match="at 1000 Hz: .*add up"):
        read_density(density_file(tmp_path / "noise_density.txt", total=20e-9))
    with pytest.raises(MeasureError, match="missing"):
        read_density(tmp_path / "absent.txt")


def test_spectrum_marks_the_harmonics_of_measure_thd(tmp_path):
    time = np.arange(10001) * 10e-9
    phase = 2 * np.pi * 100e3 * time
    value = 0.9 + 0.15 * np.sin(phase) + 0.0015 * np.sin(3 * phase)
    frequency, levels, amplitudes = spectrum(write_transient(tmp_path / "thd.txt", time, value))
    assert frequency[:4] == pytest.approx([25e3, 50e3, 75e3, 100e3])
    assert amplitudes[[0, 2]] == pytest.approx([0.15, 0.0015], rel=1e-3)
    assert levels[[3, 11]] == pytest.approx(amplitudes[[0, 2]], rel=1e-12)
    assert np.max(np.delete(levels, np.arange(3, 40, 4))) < 1e-9


def test_samples(tmp_path):
    path = tmp_path / "samples.csv"
    path.write_text("sample,lp_gain_db,lp_q,bp_q\n1,0.1,0.70,5.0\n2,-0.2,0.72,4.8\n")
    assert read_samples(path)["bp_q"] == pytest.approx([5.0, 4.8])
    path.write_text("sample,lp_gain_db,lp_q,bp_q\n1,0.1,0.7O,5.0\n")
    with pytest.raises(ValueError, match="sample 1: lp_q"):
        read_samples(path)
    path.write_text("sample,lp_q,bp_q\n1,0.70,5.0\n")
    with pytest.raises(ValueError, match="columns"):
        read_samples(path)
    path.write_text("sample,lp_gain_db,lp_q,bp_q\n1,0.1,0.70\n")
    with pytest.raises(ValueError, match="no number"):
        read_samples(path)
    with pytest.raises(ValueError, match="make yield"):
        read_samples(tmp_path / "absent.csv")


def test_missing_run_stops_with_an_error(tmp_path, capsys):
    assert main(["--run", str(tmp_path), "--only", "bp", "--doc", str(tmp_path)]) == 1
    assert "values.csv" in capsys.readouterr().err
    assert not (tmp_path / "bp.png").exists()
