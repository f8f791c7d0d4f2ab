import numpy as np
import pytest

from biquad import MeasureError
from biquad.post import main, measure_bench
from tests.responses import write_transient

F0 = 763170.0


def record(level, harmonic_dbc, order=2, periods=28):
    step = 1 / (260 * F0)
    time = np.arange(int(round(periods / (step * F0))) + 1) * step
    phase = 2 * np.pi * F0 * time
    amplitude = level / 2000
    ratio = 10 ** (harmonic_dbc / 20)
    value = 0.9 + amplitude * (np.sin(phase) + ratio * np.sin(order * phase + 0.7))
    return time, value


def run_folder(folder, distortion, order=2):
    levels = " ".join(str(level) for level in distortion)
    (folder / "bp_range.txt").write_text(f"f0 {F0:g}\nlevels {levels}\n")
    for level, harmonic_dbc in distortion.items():
        write_transient(folder / f"bp_range_{level}.txt", *record(level, harmonic_dbc, order))
    return folder


@pytest.mark.parametrize("order", [2, 3])
def test_known_harmonic(tmp_path, order):
    run_folder(tmp_path, {20: -60.0, 40: -50.0, 70: -40.0}, order)
    figures = measure_bench("bp_range", tmp_path)
    assert figures["f0_mhz"] == pytest.approx(0.76317)
    assert figures["thd_20mvpp_dbc"] == pytest.approx(-60, abs=0.05)
    assert figures["thd_40mvpp_dbc"] == pytest.approx(-50, abs=0.05)
    assert figures["thd_70mvpp_dbc"] == pytest.approx(-40, abs=0.05)
    assert figures["fundamental_40mvpp_v"] == pytest.approx(0.02, rel=0.001)
    assert figures["range_mvpp"] == 40


def test_every_level_held(tmp_path):
    run_folder(tmp_path, {20: -70.0, 40: -64.0, 70: -55.0})
    assert measure_bench("bp_range", tmp_path)["range_mvpp"] == 70


def test_level_above_a_miss_is_not_counted(tmp_path):
    run_folder(tmp_path, {20: -60.0, 40: -40.0, 70: -50.0})
    assert measure_bench("bp_range", tmp_path)["range_mvpp"] == 20


def test_smallest_level_missed(tmp_path, capsys):
    run_folder(tmp_path, {20: -40.0, 40: -30.0})
    assert main(["bp_range", "--dir", str(tmp_path)]) != 0
    output = capsys.readouterr()
    assert output.out == ""
    assert "smallest level" in output.err
    assert "20 mVpp -40.0 dBc" in output.err


def test_missing_level_fails(tmp_path, capsys):
    run_folder(tmp_path, {20: -60.0, 40: -50.0, 70: -40.0})
    (tmp_path / "bp_range_70.txt").unlink()
    assert main(["bp_range", "--dir", str(tmp_path)]) != 0
    output = capsys.readouterr()
    assert output.out == ""
    assert "bp_range_70.txt: missing" in output.err


def test_truncated_level_fails(tmp_path):
    run_folder(tmp_path, {20: -60.0, 40: -50.0})
    path = tmp_path / "bp_range_40.txt"
    text = path.read_text()
    path.write_text(text[: len(text) // 2 + 7])
    with pytest.raises(MeasureError, match="bp_range_40.txt: ends mid-line"):
        measure_bench("bp_range", tmp_path)


@pytest.mark.parametrize("periods", [6, 20])
def test_short_level_fails(tmp_path, periods):
    run_folder(tmp_path, {20: -60.0})
    write_transient(tmp_path / "bp_range_20.txt", *record(20, -60.0, periods=periods))
    with pytest.raises(MeasureError, match="bp_range_20.txt: record"):
        measure_bench("bp_range", tmp_path)


def test_empty_level_fails(tmp_path):
    run_folder(tmp_path, {20: -60.0, 40: -50.0})
    (tmp_path / "bp_range_20.txt").write_text("")
    with pytest.raises(MeasureError, match="bp_range_20.txt"):
        measure_bench("bp_range", tmp_path)


@pytest.mark.parametrize(
    "text",
    [
        "",
        "f0 763170\n",
        "levels 20 40\n",
        "f0 763170\nlevels\n",
        "f0 -763170\nlevels 20 40\n",
        "f0 763170\nlevels 40 20\n",
        "f0 763170\nlevels 20 2O\n",
        "f0 763170 1\nlevels 20 40\n",
        "f0 763170\nlevels 20 40\nlevels 70\n",
    ],
)
def test_damaged_setup_fails(tmp_path, text):
    run_folder(tmp_path, {20: -60.0, 40: -50.0})
    (tmp_path / "bp_range.txt").write_text(text)
    with pytest.raises(MeasureError, match="bp_range.txt"):
        measure_bench("bp_range", tmp_path)
