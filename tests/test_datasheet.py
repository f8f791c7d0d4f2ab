import os
from datetime import datetime
from pathlib import Path

import numpy as np
import pytest
from PIL import Image

from biquad import MeasureError
from biquad.datasheet import (
    END, INPUTS_END, INPUTS_START, MODEL_END, MODEL_START, START, TRACE_COLORS, TRACE_DASHES, inputs_section,
    key_parameters, main, model_section, read_density, read_samples, read_schematic_record, spectrum, trace_style,
    write_table,
)
import biquad.datasheet as sheet
from biquad.report import read_values
from tests.responses import biquad, sweep, table, write_ac, write_transient

CASES = Path(__file__).parent / "cases"
SPECS = [
    {"name": "lp_f0", "about": "Lowpass f0", "unit": "MHz"},
    {"name": "bp_q", "about": "Bandpass Q"},
    {"name": "lp_mismatch", "about": "Lowpass yield", "corners": ["slow"]},
    {"name": "thd", "about": "THD", "unit": "dBc"},
    {"name": "noise", "about": "Output noise", "unit": "uVrms", "corners": ["tt"]},
    {"name": "model_f0", "about": "Model f0 error", "unit": "%"},
]


def rows(text):
    cells = [[cell.strip() for cell in line.strip("|").split("|")] for line in text.splitlines()[2:]]
    return {row[0]: row for row in cells}


def test_key_parameters_over_corners():
    found = rows(key_parameters(SPECS, read_values(CASES / "values_datasheet.csv"), drawn=["core"]))
    assert list(found) == ["lp_f0", "bp_q", "lp_mismatch", "thd", "noise"]
    assert found["lp_f0"][1:] == ["Lowpass f0", "0.95", "0.78", "1.2", "MHz", "schematic, core extracted"]
    assert found["bp_q"][2:6] == ["5", "4.9", "5.1", ""]
    assert found["thd"][2:5] == ["-51", "-55.5", "-48.9"]


def test_key_parameters_at_one_corner_stand_under_it():
    found = rows(key_parameters(SPECS, read_values(CASES / "values_datasheet.csv")))
    assert found["noise"][2:7] == ["131.5", "", "", "uVrms", "schematic"]
    assert found["lp_mismatch"][2:5] == ["", "0.975 (mean of 40 samples)", ""]


def test_key_parameters_of_a_row_at_several_settings(tmp_path):
    (tmp_path / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        "run_offset,tt order=1,2.0,mV,schematic\nrun_offset,tt order=2,-3.5,mV,schematic\nrun_offset,tt order=3,2.5,mV,schematic\n"
    )
    spec = {"name": "run_offset", "about": "Offset", "min": -10, "max": 10, "corners": ["tt"], "at": {"order": [1, 2, 3]}}
    found = rows(key_parameters([spec], read_values(tmp_path / "values.csv")))
    assert found["run_offset"][2:6] == ["-3.5 (worst of 3, at order=2)", "", "", "mV"]


def test_key_parameters_refuse_gaps(tmp_path):
    text = (CASES / "values_datasheet.csv").read_text()
    (tmp_path / "values.csv").write_text(text.replace("thd,slow,-55.5", "thd,slow,"))
    with pytest.raises(ValueError, match="thd has no value at slow"):
        key_parameters(SPECS, read_values(tmp_path / "values.csv"))
    (tmp_path / "values.csv").write_text(text.replace("thd,fast,-48.9,dBc,schematic\n", ""))
    with pytest.raises(ValueError, match="thd is given at tt, slow, expected at tt, slow, fast"):
        key_parameters(SPECS, read_values(tmp_path / "values.csv"))
    (tmp_path / "values.csv").write_text(text.replace('"slow, mean of 40 samples"', '"tt, mean of 40 samples"'))
    with pytest.raises(ValueError, match="lp_mismatch is given at tt, expected at slow"):
        key_parameters(SPECS, read_values(tmp_path / "values.csv"))
    (tmp_path / "values.csv").write_text(text.replace("noise,tt,", "noise,typical,"))
    with pytest.raises(ValueError, match="noise is given at 'typical'"):
        key_parameters(SPECS, read_values(tmp_path / "values.csv"))
    with pytest.raises(ValueError, match=r"lp_f0 not among the \[\[spec\]\] rows"):
        key_parameters(SPECS[1:], read_values(CASES / "values_datasheet.csv"))


def test_table_between_markers(tmp_path):
    document = tmp_path / "datasheet.md"
    document.write_text(f"# Title\n\n{START}\nold table\n{END}\n\nText after.\n")
    write_table(document, SPECS, read_values(CASES / "values_datasheet.csv"), ["core"])
    text = document.read_text()
    assert "old table" not in text
    assert text.startswith(f"# Title\n\n{START}\n| Row | Parameter | tt | slow | fast |")
    assert text.endswith(f"schematic, core extracted |\n{END}\n\nText after.\n")
    document.write_text("# Title\n")
    with pytest.raises(ValueError, match="markers"):
        write_table(document, SPECS, read_values(CASES / "values_datasheet.csv"), ["core"])


# two conveyor devices and a testbench resistor of 3, 4 and 12 nV/rtHz at every point, 13 in all
DEVICES = [
    ("onoise.m.xdut.xfilter.xcc1.xsz.msky130_fd_pr__nfet_01v8", 3e-9),
    ("onoise.m.xdut.xfilter.xcc1.xsz.msky130_fd_pr__nfet_01v8.id", 2e-9),
    ("onoise_r.xdut.xfilter.xcore.x100.rbody", 4e-9),
    ("onoise_r.xdut.xfilter.xcore.x100.rbody_thermal", 4e-9),
    ("onoise_r.rs1", 12e-9),
]


def density_file(path, total=13e-9, frequency=np.array([1e3, 1e4, 1e5, 1e6]), slope=0.0):
    shape = (frequency / 1e3) ** -slope
    header = ["frequency", "frequency", "inoise_spectrum"] + [name for name, _ in DEVICES] + ["onoise_spectrum"]
    columns = [frequency, frequency, np.full(len(frequency), 1e-8)] + [value * shape for _, value in DEVICES] + [total * shape]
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


def test_density_with_a_rootless_switch(tmp_path):
    # a tap switch whose negative noise power ngspice writes as nan: it gets no share, and a nan in
    # the total or the frequency still fails
    path = density_file(tmp_path / "noise_density.txt")
    lines = path.read_text().splitlines()
    switch = "onoise.m.xdut.xfilter.xpass.xt16.xs2.msky130_fd_pr__nfet_03v3_nvt"
    path.write_text("\n".join([lines[0] + " " + switch] + [line + " -nan" for line in lines[1:]]) + "\n")
    frequency, total, blocks = read_density(path)
    assert set(blocks) == {"cc1", "core", "bench"}
    assert total == pytest.approx(np.full(4, 13e-9))
    fields = lines[1].split()
    fields[-1] = "nan"
    path.write_text("\n".join([lines[0], " ".join(fields)] + lines[2:]) + "\n")
    with pytest.raises(MeasureError, match="not a number"):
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
    assert "report.json is missing" in capsys.readouterr().err
    assert not (tmp_path / "bp.png").exists()
    finished_run(tmp_path)
    (tmp_path / "spec" / "values.csv").unlink()
    assert main(["--run", str(tmp_path), "--only", "bp", "--doc", str(tmp_path)]) == 1
    assert "values.csv" in capsys.readouterr().err


# a finished run of the filter: report.json, values.csv and the model bench's output at each corner

MODEL = {
    "tt": {"f0_mhz": 0.945647, "transistor_f0_mhz": 0.939786, "bp_q": 4.86685, "cc1_cy2_ff": 16.0861,
           "cc2_cy1_ff": 19.0852, "cc3_cy1_ff": 17.9687, "cc3hi_cy1_ff": 16.586},
    "slow": {"f0_mhz": 0.774125, "transistor_f0_mhz": 0.767897, "bp_q": 5.02, "cc1_cy2_ff": 15.7559,
             "cc2_cy1_ff": 18.5915, "cc3_cy1_ff": 17.6308, "cc3hi_cy1_ff": 16.441},
    "fast": {"f0_mhz": 1.187, "transistor_f0_mhz": 1.18281, "bp_q": 4.75485, "cc1_cy2_ff": 16.5599,
             "cc2_cy1_ff": 20.1518, "cc3_cy1_ff": 18.7778, "cc3hi_cy1_ff": 17.0572},
}
LOWPASS = {"tt": 0.939786, "slow": 0.767897, "fast": 1.18281}
SCHEMATIC = {"tt": 0.946714, "slow": 0.774791, "fast": 1.18895}
WRITTEN = datetime(2026, 12, 24, 18, 0).timestamp()


def finished_run(folder, verdict="OPEN"):
    spec = folder / "spec"
    spec.mkdir(parents=True, exist_ok=True)
    lines = ["row,where,value,unit,netlist"] + [f"lp_f0,{corner},{value},MHz,schematic" for corner, value in LOWPASS.items()]
    (spec / "values.csv").write_text("\n".join(lines) + "\n")
    for corner, figures in MODEL.items():
        (spec / "model" / corner).mkdir(parents=True, exist_ok=True)
        (spec / "model" / corner / "command.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))
    report = folder / "report.json"
    report.write_text(f'{{"name": "biquad", "verdict": "{verdict}", "not_run": []}}\n')
    os.utime(report, (WRITTEN, WRITTEN))
    return folder


def record(path, day="2026-12-24", schematic=SCHEMATIC, listed="bias, buffer, core, ddcc"):
    lines = [f"Generated by 'make lp-schematic' on {day} (signoff sim signoff/biquad.toml lp --corner CORNER --schematic --samples 0)."]
    for corner, value in schematic.items():
        lines += [
            f"lp {corner}: f0_mhz={value:.5g}, q=0.72, gain_db=-0.14, held=1",
            f"row lp_f0, met on the schematic: {value} MHz (at least 0.75, at most 1.25) at {corner}",
            f"row lp_f0_15pct, met on the schematic: {value} MHz (at least 0.85, at most 1.15) at {corner}",
            f"Not a sign-off. Schematic of {listed}; runs in build/lp_schematic/{corner}/spec",
        ]
    path.write_text("\n".join(lines) + "\n")
    return path


CELLS = ["bias", "ddcc", "core", "buffer"]


def test_schematic_record(tmp_path):
    day, f0 = read_schematic_record(record(tmp_path / "lp_schematic.txt"), CELLS)
    assert day == "2026-12-24"
    assert f0 == SCHEMATIC


def test_damaged_schematic_record_fails(tmp_path):
    path = tmp_path / "lp_schematic.txt"
    with pytest.raises(ValueError, match="make lp-schematic"):
        read_schematic_record(path, CELLS)
    record(path, listed="bias, buffer, ddcc")
    with pytest.raises(ValueError, match="took core from layout"):
        read_schematic_record(path, CELLS)
    record(path, schematic={"tt": 0.946714, "slow": 0.774791})
    with pytest.raises(ValueError, match="no lp_f0 at fast"):
        read_schematic_record(path, CELLS)
    record(path)
    path.write_text(path.read_text().replace("0.774791 MHz", "0.77479l MHz"))
    with pytest.raises(ValueError, match="slow is no number"):
        read_schematic_record(path, CELLS)
    record(path)
    path.write_text(path.read_text().split("\n", 1)[1])
    with pytest.raises(ValueError, match="no dated heading"):
        read_schematic_record(path, CELLS)


def test_model_against_schematic_and_extracted(tmp_path):
    values = read_values(finished_run(tmp_path) / "spec" / "values.csv")
    text = model_section(MODEL, values, ("2026-12-24", SCHEMATIC), ["core"], "the run")
    found = rows(text.split("\n\n")[0])
    assert found["tt"][1:] == ["0.93979 MHz", "0.94671 MHz", "0.94565 MHz", "+0.62%", "-0.11%", "4.87"]
    assert found["slow"][4:6] == ["+0.81%", "-0.09%"]
    assert found["fast"][4:6] == ["+0.35%", "-0.16%"]
    assert "The extraction of core moves f0 by -0.89 to -0.52% against the schematic filter" in text
    assert "lies -0.16 to -0.09% from the schematic filter, against +0.35 to +0.81%" in text


def test_model_bench_that_differs_from_the_lowpass_row_fails(tmp_path):
    values = read_values(finished_run(tmp_path) / "spec" / "values.csv")
    changed = {**MODEL, "slow": {**MODEL["slow"], "transistor_f0_mhz": 0.770}}
    with pytest.raises(ValueError, match="slow: the model bench's transistor f0"):
        model_section(changed, values, ("2026-12-24", SCHEMATIC), ["core"], "the run")
    missing = {**MODEL, "fast": {key: value for key, value in MODEL["fast"].items() if key != "bp_q"}}
    with pytest.raises(ValueError, match="fast: no bp_q"):
        model_section(missing, values, ("2026-12-24", SCHEMATIC), ["core"], "the run")


def test_input_capacitance_of_each_pin():
    text = inputs_section(MODEL, ["core"], "the run")
    found = rows(text.split("\n\n")[0])
    assert found["vin1"][1:] == ["CC1 y2", "16.1", "15.8", "16.6", "fF"]
    assert "the ddcc's schematic in the run, 15.8 to 20.2 fF in all" in text
    assert "extracted layout" in inputs_section(MODEL, ["core", "ddcc"], "the run")
    with pytest.raises(ValueError, match="cc2_cy1_ff"):
        inputs_section({**MODEL, "tt": {"cc1_cy2_ff": 16.1}}, ["core"], "the run")


def datasheet(path):
    path.write_text(f"# Title\n\n{START}\nold\n{END}\n\n{MODEL_START}\nold\n{MODEL_END}\n\n{INPUTS_START}\nold\n{INPUTS_END}\n")
    return path


def test_tables_name_the_run_and_its_date(tmp_path):
    run = finished_run(tmp_path / "run")
    document = datasheet(tmp_path / "datasheet.md")
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "lp_f0"\nabout = "Lowpass f0"\nmin = 0.75\n')
    config = tmp_path / "biquad.toml"
    config.write_text(
        f'include = "{limits}"\n\n[library]\ncells = ["bias", "ddcc", "core", "buffer"]\n\n'
        '[[cell]]\nname = "core"\nlayout = "core.gds"\n'
    )
    options = ["--run", str(run), "--datasheet", str(document), "--config", str(config)]
    assert main([*options, "--record", str(record(tmp_path / "lp_schematic.txt")), "--only", "table,model,inputs"]) == 0
    text = document.read_text()
    assert "From the sign-off run of 2026-12-24 (`signoff run " in text
    assert "SIGNOFF OPEN), with core from its extracted layout and bias, ddcc and buffer on their schematics." in text
    assert "| lp_f0 | Lowpass f0 | 0.9398 | 0.7679 | 1.183 | MHz | schematic, core extracted |" in text
    assert "`make lp-schematic` of 2026-12-24" in text
    assert "old" not in text


def test_record_older_than_the_run_fails(tmp_path, capsys):
    run = finished_run(tmp_path / "run")
    document = datasheet(tmp_path / "datasheet.md")
    old = record(tmp_path / "lp_schematic.txt", day="2026-12-20")
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "lp_f0"\nabout = "Lowpass f0"\nmin = 0.75\n')
    config = tmp_path / "biquad.toml"
    config.write_text(f'include = "{limits}"\n\n[library]\ncells = ["bias", "ddcc", "core", "buffer"]\n')
    options = ["--run", str(run), "--datasheet", str(document), "--config", str(config)]
    assert main([*options, "--record", str(old), "--only", "model"]) == 1
    assert "older than the run of 2026-12-24" in capsys.readouterr().err
    assert "old" in document.read_text()


# plots: every trace must keep its own colour through the palette


def colours(path):
    image = Image.open(path).convert("RGB")
    return {colour for count, colour in image.getcolors(1 << 16)}


def near(found, hex_colour, tolerance=24):
    target = tuple(int(hex_colour[k : k + 2], 16) for k in (1, 3, 5))
    return any(max(abs(a - b) for a, b in zip(colour, target)) <= tolerance for colour in found)


def test_trace_styles_differ():
    styles = [trace_style(number) for number in range(len(TRACE_COLORS) * len(TRACE_DASHES))]
    assert len(set(styles)) == len(styles)
    assert len({style[0] for style in styles[: len(TRACE_COLORS)]}) == len(TRACE_COLORS)
    with pytest.raises(ValueError, match="traces"):
        trace_style(len(styles))


def test_noise_plot_keeps_every_block_colour(tmp_path):
    folder = tmp_path / "spec" / "noise" / "tt"
    folder.mkdir(parents=True)
    density_file(folder / "noise_density.txt", frequency=sweep(1e3, 1e6), slope=0.3)
    path = tmp_path / "noise.png"
    from biquad.datasheet import plot_noise

    plot_noise(tmp_path, "schematic", path)
    found = colours(path)
    assert all(near(found, colour) for colour in TRACE_COLORS[:3])


def test_modes_plot_has_a_panel_for_each_mode(tmp_path):
    frequency = sweep(1e3, 10e6)
    for corner, f0 in (("tt", 0.94e6), ("slow", 0.77e6), ("fast", 1.18e6)):
        folder = tmp_path / "spec" / "modes" / corner
        folder.mkdir(parents=True)
        for mode in ("lp", "bp", "hp", "notch", "ap"):
            write_ac(folder / f"mode_{mode}.txt", frequency, biquad(frequency, f0, 0.7071, mode, gain=-1.0))
    path = tmp_path / "modes.png"
    from biquad.datasheet import CORNER_COLORS, plot_modes

    plot_modes(tmp_path, "schematic", path)
    found = colours(path)
    assert Image.open(path).size == (800, 560)
    assert all(near(found, {"tab:blue": "#1f77b4", "tab:green": "#2ca02c", "tab:red": "#d62728"}[colour]) for colour in CORNER_COLORS.values())


RANGE_RECORD = """\
Generated by 'make swing-range' on 2026-12-24 (signoff sim signoff/biquad.toml swing_range --corner slow --samples 0).
swing_range slow: f0_mhz=0.76 and 90 more
Every figure of the run (its post script's output):
"""


def range_figures(ranges):
    lines = []
    for mode in sheet.RANGE_MODES:
        lines.append(f"f_{mode}_mhz = {1.52 if mode == 'notch' else 0.76}")
        for level in (150, 300):
            lines.append(f"thd_{mode}_{level}mvpp_dbc = {-50.0 if level <= ranges[mode] else -40.0}")
        lines.append(f"range_{mode}_mvpp = {ranges[mode]}")
    return "\n".join(lines) + "\n"


def test_range_section_states_each_mode(tmp_path):
    ranges = {"lp": 300, "bp": 300, "hp": 150, "notch": 300, "ap": 0, "bp_q5": 150}
    path = tmp_path / "swing_range.txt"
    path.write_text(RANGE_RECORD + range_figures(ranges))
    text = sheet.range_section(path)
    assert "| Highpass | 0.760 MHz | 150 mVpp | -50.0 dBc | -40.0 dBc |" in text
    assert "| Notch | 1.520 MHz | 300 mVpp | -50.0 dBc | -50.0 dBc |" in text
    assert "| Allpass | 0.760 MHz | 0 mVpp | under the sweep | -40.0 dBc |" in text
    assert "of 2026-12-24" in text


@pytest.mark.parametrize("damage", ["missing", "no heading", "garbled", "no mode"])
def test_range_section_rejects_a_bad_record(tmp_path, damage):
    ranges = {mode: 300 for mode in sheet.RANGE_MODES}
    path = tmp_path / "swing_range.txt"
    text = RANGE_RECORD + range_figures(ranges)
    if damage == "no heading":
        text = text.split("\n", 1)[1]
    elif damage == "garbled":
        text = text.replace("range_lp_mvpp = 300", "range_lp_mvpp = 3OO")
    elif damage == "no mode":
        text = text.replace("range_ap_mvpp = 300\n", "")
    if damage != "missing":
        path.write_text(text)
    with pytest.raises(ValueError):
        sheet.range_section(path)
