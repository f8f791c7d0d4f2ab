import os
from datetime import datetime
from pathlib import Path

import pytest

import biquad.datasheet as sheet
from biquad.report import read_values

WRITTEN = datetime(2026, 12, 24, 18, 0).timestamp()

SPECS = [
    {"name": "psrr_1k", "about": "PSRR at 1 kHz", "min": 40, "unit": "dB", "stretch": True},
    {"name": "psrr_100k", "about": "PSRR at 100 kHz", "min": 30, "unit": "dB"},
    {"name": "offset", "about": "Offset", "min": -10, "max": 10, "unit": "mV"},
    {"name": "offset_mean", "about": "Offset mean", "min": -10, "max": 10, "unit": "mV", "corners": ["slow"]},
    {"name": "offset_sigma", "about": "Offset sigma", "max": 25, "unit": "mV", "corners": ["slow"]},
]

VALUES = """\
row,where,value,unit,netlist
psrr_1k,tt,64.815,dB,schematic
psrr_1k,slow,54.683,dB,schematic
psrr_1k,fast,63.327,dB,schematic
psrr_100k,tt,36.061,dB,schematic
psrr_100k,slow,36.32,dB,schematic
psrr_100k,fast,37.652,dB,schematic
offset,tt,2.0773,mV,schematic
offset,slow,-0.4919,mV,schematic
offset,fast,3.6797,mV,schematic
offset_mean,"slow, mean of 40 samples",-7.808,mV,schematic
offset_sigma,"slow, sigma of 40 samples",21.555,mV,schematic
"""

# the tail of an ngspice log: measures with their window, a print, and lines that are no figures
POWER_LOG = """\
vcmpin#branch                                0

No. of Data Rows : 3012

  Measurements for Transient Analysis

supply_w            =  1.333511e-03 from=  4.000000e-05 to=  6.000000e-05
power_mw            =  1.35151e+00
idd_ua              =  7.408394e+02 from=  4.000000e-05 to=  6.000000e-05

Total analysis time (seconds) = 38.6132
"""

SWEEP = "code f0_hz q\n" + "".join(f"{code} {1.35e6 * 0.98 ** code:.6g} {0.745 - 0.0009 * code:.5g}\n" for code in range(32))

TRIM = {
    "tt": "code = 13\nf0_mhz = 0.99756\nerr_pct = -0.24443\ndefault_f0_mhz = 0.977127\nlp_q_code0 = 0.74508\n"
          "lp_q_code31 = 0.71846\nbp_q_code0 = 5.16\nbp_q_code16 = 4.9678\nbp_q_code31 = 4.4709\n",
}
TRIM["slow"] = TRIM["tt"].replace("code = 13", "code = 4").replace("default_f0_mhz = 0.977127", "default_f0_mhz = 0.765")
TRIM["fast"] = TRIM["tt"].replace("code = 13", "code = 25").replace("default_f0_mhz = 0.977127", "default_f0_mhz = 1.181")


def rows(text):
    table = text.split("\n\n")[0]
    cells = [[cell.strip() for cell in line.strip("|").split("|")] for line in table.splitlines()[2:]]
    return {row[0]: row for row in cells}


def values_file(path, text=VALUES):
    path.write_text(text)
    return read_values(path)


def write_log(run, bench, corner, name, text):
    folder = run / "spec" / bench / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)
    return folder


def finished_run(run):
    """A run folder with the power, pd, wake, trim and trim_sweep benches at their corners."""
    (run / "spec").mkdir(parents=True)
    (run / "spec" / "values.csv").write_text(VALUES)
    for corner, current, sleep, wake in (("tt", 740.8, 0.012, 9.1), ("slow", 759.5, 0.004, 14.2), ("fast", 738.4, 0.31, 6.5)):
        write_log(run, "power", corner, "run.log", POWER_LOG.replace("7.408394e+02", f"{current:e}"))
        write_log(run, "pd", corner, "run.log", f"pd_current_ua       =  {sleep:e} from=  1.8e-04 to=  2.0e-04\n")
        write_log(run, "wake", corner, "run.log", f"en_rise = 5.0e-06\nwake_us = {wake:e}\n")
        write_log(run, "trim", corner, "command.log", TRIM[corner])
    folder = write_log(run, "trim_sweep", "tt", "command.log",
                       f"step_max_pct = 2.04082\nmonotonic = 1\nf0_up_ratio = {1 / 0.98 ** 16:.6g}\n"
                       f"f0_down_ratio = {0.98 ** 15:.6g}\n")
    (folder / "sweep.txt").write_text(SWEEP)
    report = run / "report.json"
    report.write_text('{"name": "biquad", "verdict": "OPEN", "not_run": []}\n')
    os.utime(report, (WRITTEN, WRITTEN))
    return run


# figures printed by a bench


def test_printed_figures_of_an_ngspice_log(tmp_path):
    run = tmp_path / "run"
    write_log(run, "power", "tt", "run.log", POWER_LOG)
    assert sheet.bench_figures(run, "power", "tt", ["idd_ua", "power_mw"]) == {"idd_ua": pytest.approx(740.8394),
                                                                              "power_mw": pytest.approx(1.35151)}


@pytest.mark.parametrize("damage, message", [
    ("missing", "printed idd_ua 0 times"),
    ("twice", "printed idd_ua 2 times"),
    ("failed", "idd_ua is no number: 'failed'"),
])
def test_printed_figure_that_is_not_there_once_fails(tmp_path, damage, message):
    run = tmp_path / "run"
    text = {
        "missing": POWER_LOG.replace("idd_ua", "idd"),
        "twice": POWER_LOG + "idd_ua = 741\n",
        "failed": POWER_LOG.replace("7.408394e+02 from=  4.000000e-05 to=  6.000000e-05", "failed"),
    }[damage]
    write_log(run, "power", "tt", "run.log", text)
    with pytest.raises(ValueError, match=message):
        sheet.bench_figures(run, "power", "tt", ["idd_ua"])


def test_bench_that_did_not_run_fails(tmp_path):
    with pytest.raises(ValueError, match="the run has no pd bench at slow"):
        sheet.bench_figures(tmp_path, "pd", "slow", ["pd_current_ua"])


# supply rejection and offset


def test_psrr_at_every_corner_with_its_limit(tmp_path):
    text = sheet.psrr_section(SPECS, values_file(tmp_path / "values.csv"), "From the run.")
    found = rows(text)
    assert found["1 kHz"][1:] == ["64.8", "54.7", "63.3", "at least 40 (target)", "dB"]
    assert found["100 kHz"][1:] == ["36.1", "36.3", "37.7", "at least 30", "dB"]
    assert text.endswith("\n\nFrom the run.")


def test_psrr_missing_a_corner_fails(tmp_path):
    values = values_file(tmp_path / "values.csv", VALUES.replace("psrr_100k,fast,37.652,dB,schematic\n", ""))
    with pytest.raises(ValueError, match="psrr_100k has no value at fast"):
        sheet.psrr_section(SPECS, values, "")
    with pytest.raises(ValueError, match="psrr_1k is not among"):
        sheet.psrr_section(SPECS[1:], values, "")


def test_offset_nominal_and_over_samples(tmp_path):
    text = sheet.offset_section(values_file(tmp_path / "values.csv"), "From the run.")
    found = rows(text)
    assert found["Nominal devices"][1:] == ["2.08", "-0.492", "3.68", "mV"]
    assert found["Mean of 40 mismatch samples"][1:] == ["", "-7.81", "", "mV"]
    assert found["Standard deviation of 40 mismatch samples"][1:] == ["", "21.6", "", "mV"]
    assert "samples at slow place the offset between -72.5 and 56.9 mV at 3 sigma" in text


@pytest.mark.parametrize("old, new, message", [
    ('"slow, sigma of 40 samples"', '"slow, mean of 40 samples"', "hold the mean and the mean"),
    ('"slow, sigma of 40 samples"', '"slow, sigma of 30 samples"', "not of the same samples"),
    ('"slow, mean of 40 samples"', "slow", "no statistic of samples"),
    ("offset,fast,3.6797,mV,schematic\n", "", "offset has no value at fast"),
])
def test_offset_rows_that_do_not_match_fail(tmp_path, old, new, message):
    values = values_file(tmp_path / "values.csv", VALUES.replace(old, new))
    with pytest.raises(ValueError, match=message):
        sheet.offset_section(values, "")


# supply current and power-down


def test_supply_current_and_wake_up(tmp_path):
    found = rows(sheet.supply_section(finished_run(tmp_path / "run"), "From the run."))
    assert found["Supply current, en high, at rest"][1:] == ["740.8", "759.5", "738.4", "uA"]
    assert found["Supply current, en low"][1:] == ["0.012", "0.004", "0.31", "uA"]
    assert found["Wake-up time, en rising to vout within 1 mV"][1:] == ["9.1", "14.2", "6.5", "us"]


def test_supply_current_without_the_pd_bench_at_a_corner_fails(tmp_path):
    run = finished_run(tmp_path / "run")
    (run / "spec" / "pd" / "fast" / "run.log").unlink()
    with pytest.raises(ValueError, match="no pd bench at fast"):
        sheet.supply_section(run, "")


# trim


def test_sweep_file(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(SWEEP)
    codes, f0, q = sheet.read_sweep(path)
    assert list(codes) == list(range(32))
    assert f0[16] == pytest.approx(1.35e6 * 0.98**16, rel=1e-5)


@pytest.mark.parametrize("damage, message", [
    ("header", "columns"),
    ("short", "codes are not 0 to 31"),
    ("text", "line 3 is not a code"),
    ("negative", "not positive"),
])
def test_damaged_sweep_file_fails(tmp_path, damage, message):
    lines = SWEEP.splitlines()
    if damage == "header":
        lines[0] = "code f0 q"
    elif damage == "short":
        lines = lines[:-1]
    elif damage == "text":
        lines[2] = lines[2].replace("e+06", "e+O6")
    else:
        lines[5] = "4 -1e6 0.74"
    path = tmp_path / "sweep.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match=message):
        sheet.read_sweep(path)


def test_trim_range_and_search_at_every_corner(tmp_path):
    text = sheet.trim_section(finished_run(tmp_path / "run"), "From the run.")
    found = rows(text)
    assert found["0"][1:] == ["1.35 MHz", "+38.2%", "0.745"]
    assert found["16"][1:3] == ["0.9771 MHz", "default"]
    assert found["31"][2] == "-26.1%"
    assert "f0 falls at every step, and the largest step between neighbouring codes is 2.04%" in text
    search = rows(text.split("\n\n")[2])
    assert search["slow"][1:] == ["0.765 MHz", "4", "0.9976 MHz", "-0.24%", "0.745, 0.718", "5.16, 4.97, 4.47"]


def test_trim_benches_that_disagree_fail(tmp_path):
    run = finished_run(tmp_path / "run")
    log = run / "spec" / "trim_sweep" / "tt" / "command.log"
    log.write_text(log.read_text().replace("f0_down_ratio = ", "f0_down_ratio = 1"))
    with pytest.raises(ValueError, match="ratios differ from its sweep.txt"):
        sheet.trim_section(run, "")
    run = finished_run(tmp_path / "other")
    log = run / "spec" / "trim" / "tt" / "command.log"
    log.write_text(log.read_text().replace("default_f0_mhz = 0.977127", "default_f0_mhz = 0.98"))
    with pytest.raises(ValueError, match="f0 at code 16 differs"):
        sheet.trim_section(run, "")


def test_trim_plot(tmp_path):
    run = finished_run(tmp_path / "run")
    sheet.plot_trim(run, "schematic", tmp_path / "trim_f0.png")
    assert (tmp_path / "trim_f0.png").stat().st_size > 0


# trim at the crossings

CROSSINGS = """\
Generated by 'make crossings' (signoff sim bench/crossings.toml, with core and ddcc from their extracted layout and bias, buffer and passives on their schematics where a testbench holds them, no mismatch samples).
lp ss_hot: f0_mhz=0.72197, q=0.72566, gain_db=-0.13818, held=1
row lp_f0, missed on the schematic: 0.721969 MHz (at least 0.75, at most 1.25) at ss_hot
trim ss_hot: code=3, f0_mhz=0.98911, err_pct=-1.0891, default_f0_mhz=0.72197, lp_q_code0=0.74, lp_q_code31=0.72, bp_q_code0=5.2, bp_q_code16=5.1, bp_q_code31=4.6
row trimmed_f0, met on the schematic: 0.98911 MHz (at least 0.97, at most 1.03) at ss_hot
trim_drift ss_hot: code=5, f0_trim_mhz=1.0031, f0_cold_mhz=1.0412, err_cold_pct=4.12, f0_hot_mhz=0.96511, err_hot_pct=-3.489
trim ff_cold: code=27, f0_mhz=1.0112, err_pct=1.12, default_f0_mhz=1.249, lp_q_code0=0.73, lp_q_code31=0.72, bp_q_code0=5.3, bp_q_code16=4.9, bp_q_code31=4.5
trim_drift ff_cold: code=24, f0_trim_mhz=0.99811, f0_cold_mhz=1.0371, err_cold_pct=3.71, f0_hot_mhz=0.9612, err_hot_pct=-3.88
trim_drift tt: code=13, f0_trim_mhz=0.99756, f0_cold_mhz=1.0301, err_cold_pct=3.01, f0_hot_mhz=0.9701, err_hot_pct=-2.99
"""


def test_trim_at_the_crossings(tmp_path):
    path = tmp_path / "crossings.txt"
    path.write_text(CROSSINGS)
    text = sheet.crossings_section(path)
    tables = text.split("\n\n")
    assert rows(tables[0])["ss_hot"][1:] == ["0.722 MHz", "3", "0.9891 MHz", "-1.09%"]
    assert rows(tables[1])["ff_cold"][1:] == ["24", "0.9981 MHz", "1.037 MHz (+3.71%)", "0.9612 MHz (-3.88%)"]
    assert list(rows(tables[0])) == ["ss_hot", "ff_cold"]
    assert list(rows(tables[1])) == ["ss_hot", "ff_cold", "tt"]
    assert "| Corner | Code found at 27 C | f0 at 27 C | f0 at -40 C | f0 at 85 C |" in text
    assert tables[-1] == ("From `make crossings` (`doc/crossings.txt`), with core and ddcc from their extracted layout and "
                          "bias, buffer and passives on their schematics, no mismatch samples.")


@pytest.mark.parametrize("damage, message", [
    ("missing", "make crossings with the trim and trim_drift benches"),
    ("heading", "no heading of make crossings"),
    ("no drift", "holds no run of trim_drift"),
    ("shortened", "'err_pct=-1.0891 and 6 more' is no figure"),
    ("error", "is no figure"),
    ("twice", "trim twice at ss_hot"),
    ("figure", "trim_drift at ff_cold has no err_hot_pct"),
])
def test_damaged_crossings_record_fails(tmp_path, damage, message):
    text = CROSSINGS
    if damage == "heading":
        text = text.split("\n", 1)[1]
    elif damage == "no drift":
        text = "\n".join(line for line in text.splitlines() if not line.startswith("trim_drift")) + "\n"
    elif damage == "shortened":
        text = text.replace("err_pct=-1.0891, default_f0_mhz=0.72197, lp_q_code0=0.74, lp_q_code31=0.72, bp_q_code0=5.2, "
                            "bp_q_code16=5.1, bp_q_code31=4.6", "err_pct=-1.0891 and 6 more")
    elif damage == "error":
        text = text.replace("trim ff_cold: code=27,", "trim ff_cold: biquad.trim: lowpass at code 27: no -3 dB point; see run.log,")
    elif damage == "twice":
        text += text.splitlines()[3] + "\n"
    elif damage == "figure":
        text = text.replace(", err_hot_pct=-3.88", "")
    path = tmp_path / "crossings.txt"
    if damage != "missing":
        path.write_text(text)
    with pytest.raises(ValueError, match=message):
        sheet.crossings_section(path)


# the sections between their markers

MARKERS = [
    (sheet.PSRR_START, sheet.PSRR_END), (sheet.OFFSET_START, sheet.OFFSET_END), (sheet.SUPPLY_START, sheet.SUPPLY_END),
    (sheet.TRIM_START, sheet.TRIM_END), (sheet.CROSSINGS_START, sheet.CROSSINGS_END),
]


def test_sections_name_the_run(tmp_path):
    run = finished_run(tmp_path / "run")
    document = tmp_path / "datasheet.md"
    document.write_text("# Title\n\n" + "\n\n".join(f"{start}\nold\n{end}" for start, end in MARKERS) + "\n")
    limits = tmp_path / "limits.toml"
    limits.write_text("".join(f'[[spec]]\nname = "{spec["name"]}"\nmin = -100\n\n' for spec in SPECS))
    config = tmp_path / "biquad.toml"
    config.write_text(f'include = "{limits}"\n\n[library]\ncells = ["bias", "ddcc", "core", "buffer"]\n\n'
                      '[[cell]]\nname = "core"\nlayout = "core.gds"\n')
    crossings = tmp_path / "crossings.txt"
    crossings.write_text(CROSSINGS)
    options = ["--run", str(run), "--datasheet", str(document), "--config", str(config), "--doc", str(tmp_path)]
    assert sheet.main([*options, "--crossings", str(crossings), "--only", "psrr,offset,supply,trim,crossings"]) == 0
    text = document.read_text()
    assert "\nold\n" not in text
    heading = ("From the sign-off run of 2026-12-24 (`signoff run " + str(config) + "`, SIGNOFF OPEN), with core from its "
               "extracted layout and bias, ddcc and buffer on their schematics.")
    assert text.count(heading) == 4
    assert "![lowpass f0 against the trim code](trim_f0.png)\n<!-- end of trim -->" in text
    assert (tmp_path / "trim_f0.png").exists()


def test_section_without_its_markers_fails(tmp_path, capsys):
    crossings = tmp_path / "crossings.txt"
    crossings.write_text(CROSSINGS)
    document = tmp_path / "datasheet.md"
    document.write_text("# Title\n")
    assert sheet.main(["--datasheet", str(document), "--crossings", str(crossings), "--only", "crossings"]) == 1
    assert "has no markers <!-- trim at the crossings" in capsys.readouterr().err
