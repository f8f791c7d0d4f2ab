import numpy as np
import pytest

from biquad import MeasureError
from biquad.post import main, measure_bench
from tests.responses import write_transient

F0 = 763170.0


def record(frequency, level, harmonic_dbc, order=2, periods=28):
    step = 1 / (260 * frequency)
    time = np.arange(int(round(periods / (step * frequency))) + 1) * step
    phase = 2 * np.pi * frequency * time
    amplitude = level / 2000
    ratio = 10 ** (harmonic_dbc / 20)
    value = 0.9 + amplitude * (np.sin(phase) + ratio * np.sin(order * phase + 0.7))
    return time, value


def run_folder(folder, modes, order=2):
    """modes maps a mode to (frequency, settle, periods, {level: harmonic dBc})."""
    lines = [f"f0 {F0:g}"]
    for mode, (frequency, settle, periods, distortion) in modes.items():
        lines.append(f"{mode} {frequency:g} {settle} {periods} " + " ".join(str(level) for level in distortion))
        for level, harmonic_dbc in distortion.items():
            write_transient(folder / f"swing_range_{mode}_{level}.txt",
                            *record(frequency, level, harmonic_dbc, order, periods=settle + periods + 1))
    (folder / "swing_range.txt").write_text("\n".join(lines) + "\n")
    return folder


def bandpass_q5(distortion):
    return {"bp_q5": (F0, 21, 8, distortion)}


@pytest.mark.parametrize("order", [2, 3])
def test_known_harmonic(tmp_path, order):
    run_folder(tmp_path, bandpass_q5({20: -60.0, 40: -50.0, 70: -40.0}), order)
    figures = measure_bench("swing_range", tmp_path)
    assert figures["f0_mhz"] == pytest.approx(0.76317)
    assert figures["thd_bp_q5_20mvpp_dbc"] == pytest.approx(-60, abs=0.05)
    assert figures["thd_bp_q5_40mvpp_dbc"] == pytest.approx(-50, abs=0.05)
    assert figures["thd_bp_q5_70mvpp_dbc"] == pytest.approx(-40, abs=0.05)
    assert figures["fundamental_bp_q5_40mvpp_v"] == pytest.approx(0.02, rel=0.001)
    assert figures["range_bp_q5_mvpp"] == 40


def test_modes_at_their_own_frequency(tmp_path):
    run_folder(tmp_path, {"lp": (F0, 6, 4, {150: -60.0, 300: -50.0}),
                          "notch": (2 * F0, 6, 4, {150: -50.0, 300: -40.0})})
    figures = measure_bench("swing_range", tmp_path)
    assert figures["f_notch_mhz"] == pytest.approx(2 * 0.76317)
    assert figures["thd_notch_300mvpp_dbc"] == pytest.approx(-40, abs=0.05)
    assert figures["range_lp_mvpp"] == 300
    assert figures["range_notch_mvpp"] == 150


def test_every_level_held(tmp_path):
    run_folder(tmp_path, bandpass_q5({20: -70.0, 40: -64.0, 70: -55.0}))
    assert measure_bench("swing_range", tmp_path)["range_bp_q5_mvpp"] == 70


def test_level_above_a_miss_is_not_counted(tmp_path):
    run_folder(tmp_path, bandpass_q5({20: -60.0, 40: -40.0, 70: -50.0}))
    assert measure_bench("swing_range", tmp_path)["range_bp_q5_mvpp"] == 20


def test_smallest_level_missed(tmp_path):
    run_folder(tmp_path, bandpass_q5({20: -40.0, 40: -30.0}))
    figures = measure_bench("swing_range", tmp_path)
    assert figures["range_bp_q5_mvpp"] == 0
    assert figures["thd_bp_q5_20mvpp_dbc"] == pytest.approx(-40, abs=0.05)


def test_missing_level_fails(tmp_path, capsys):
    run_folder(tmp_path, bandpass_q5({20: -60.0, 40: -50.0, 70: -40.0}))
    (tmp_path / "swing_range_bp_q5_70.txt").unlink()
    assert main(["swing_range", "--dir", str(tmp_path)]) != 0
    output = capsys.readouterr()
    assert output.out == ""
    assert "swing_range_bp_q5_70.txt: missing" in output.err


def test_truncated_level_fails(tmp_path):
    run_folder(tmp_path, bandpass_q5({20: -60.0, 40: -50.0}))
    path = tmp_path / "swing_range_bp_q5_40.txt"
    text = path.read_text()
    path.write_text(text[: len(text) // 2 + 7])
    with pytest.raises(MeasureError, match="swing_range_bp_q5_40.txt: ends mid-line"):
        measure_bench("swing_range", tmp_path)


@pytest.mark.parametrize("periods", [6, 20])
def test_short_level_fails(tmp_path, periods):
    run_folder(tmp_path, bandpass_q5({20: -60.0}))
    write_transient(tmp_path / "swing_range_bp_q5_20.txt", *record(F0, 20, -60.0, periods=periods))
    with pytest.raises(MeasureError, match="swing_range_bp_q5_20.txt: record"):
        measure_bench("swing_range", tmp_path)


def test_empty_level_fails(tmp_path):
    run_folder(tmp_path, bandpass_q5({20: -60.0, 40: -50.0}))
    (tmp_path / "swing_range_bp_q5_20.txt").write_text("")
    with pytest.raises(MeasureError, match="swing_range_bp_q5_20.txt"):
        measure_bench("swing_range", tmp_path)


@pytest.mark.parametrize(
    "text",
    [
        "",
        "f0 763170\n",
        "bp_q5 763170 21 8 20 40\n",
        "f0 763170\nbp_q5 763170 21 8\n",
        "f0 -763170\nbp_q5 763170 21 8 20 40\n",
        "f0 763170\nbp_q5 763170 21 8 40 20\n",
        "f0 763170\nbp_q5 763170 21 8 20 2O\n",
        "f0 763170\nbp_q5 763170 21 0 20 40\n",
        "f0 763170 1\nbp_q5 763170 21 8 20 40\n",
        "f0 763170\nbp_q5 763170 21 8 20 40\nbp_q5 763170 21 8 70\n",
    ],
)
def test_damaged_setup_fails(tmp_path, text):
    run_folder(tmp_path, bandpass_q5({20: -60.0, 40: -50.0}))
    (tmp_path / "swing_range.txt").write_text(text)
    with pytest.raises(MeasureError, match="swing_range.txt"):
        measure_bench("swing_range", tmp_path)
