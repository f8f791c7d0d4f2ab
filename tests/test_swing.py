import numpy as np
import pytest

from biquad import MeasureError
from biquad.post import main, measure_bench
from tests.responses import write_transient

F0 = 940000.0
RATED = {"lp": (F0, 300), "bp": (F0, 300), "hp": (F0, 300), "notch": (2 * F0, 300), "ap": (F0, 180)}


def record(frequency, level, harmonic_dbc, order=2, gain=1.0, periods=10.01):
    step = 1 / (260 * frequency)
    time = np.arange(int(round(periods / (step * frequency))) + 1) * step
    phase = 2 * np.pi * frequency * time
    amplitude = gain * level / 2000
    value = 0.9 + amplitude * (np.sin(phase) + 10 ** (harmonic_dbc / 20) * np.sin(order * phase + 0.3))
    return time, value


def run_folder(folder, distortion, order=2, gains=None):
    lines = [f"f0 {F0:g}"]
    for mode, (frequency, level) in RATED.items():
        lines.append(f"{mode} {frequency:g} {level}")
        gain = (gains or {}).get(mode, 1.0)
        write_transient(folder / f"swing_{mode}.txt", *record(frequency, level, distortion[mode], order, gain))
    (folder / "swing.txt").write_text("\n".join(lines) + "\n")
    return folder


@pytest.mark.parametrize("order", [2, 3])
def test_known_harmonics_and_worst(tmp_path, order):
    distortion = {"lp": -60.0, "bp": -52.0, "hp": -47.0, "notch": -55.0, "ap": -50.0}
    figures = measure_bench("swing", run_folder(tmp_path, distortion, order))
    for mode, harmonic_dbc in distortion.items():
        assert figures[f"thd_{mode}_dbc"] == pytest.approx(harmonic_dbc, abs=0.05)
    assert figures["thd_dbc"] == pytest.approx(-47.0, abs=0.05)
    assert figures["f0_mhz"] == pytest.approx(0.94)
    assert figures["fundamental_ap_v"] == pytest.approx(0.09, rel=0.001)


@pytest.mark.parametrize("worst", list(RATED))
def test_worst_is_taken_from_any_mode(tmp_path, worst):
    distortion = {mode: -60.0 for mode in RATED}
    distortion[worst] = -40.0
    assert measure_bench("swing", run_folder(tmp_path, distortion))["thd_dbc"] == pytest.approx(-40.0, abs=0.05)


def test_notch_is_judged_at_its_own_frequency(tmp_path):
    distortion = {mode: -60.0 for mode in RATED}
    run_folder(tmp_path, distortion)
    # a notch record at f0 instead of 2 f0 carries its energy at half the frequency expected
    write_transient(tmp_path / "swing_notch.txt", *record(F0, 300, -60.0))
    with pytest.raises(MeasureError, match="swing_notch.txt"):
        measure_bench("swing", tmp_path)


def test_dead_mode_fails(tmp_path):
    distortion = {mode: -60.0 for mode in RATED}
    run_folder(tmp_path, distortion, gains={"hp": 0.1})
    with pytest.raises(MeasureError, match="swing_hp.txt: fundamental"):
        measure_bench("swing", tmp_path)


def test_short_record_fails(tmp_path):
    distortion = {mode: -60.0 for mode in RATED}
    run_folder(tmp_path, distortion)
    write_transient(tmp_path / "swing_bp.txt", *record(F0, 300, -60.0, periods=6))
    with pytest.raises(MeasureError, match="swing_bp.txt: record"):
        measure_bench("swing", tmp_path)


def test_missing_mode_fails(tmp_path, capsys):
    run_folder(tmp_path, {mode: -60.0 for mode in RATED})
    (tmp_path / "swing_ap.txt").unlink()
    assert main(["swing", "--dir", str(tmp_path)]) != 0
    output = capsys.readouterr()
    assert output.out == ""
    assert "swing_ap.txt: missing" in output.err


@pytest.mark.parametrize(
    "text",
    ["", "f0 940000\n", "lp 940000 300\n", "f0 940000\nlp 940000\n", "f0 940000\nlp 940000 -300\n",
     "f0 940000\nlp 940000 300\nlp 940000 300\n", "f0 940000\nlp 94OOOO 300\n"],
)
def test_damaged_setup_fails(tmp_path, text):
    run_folder(tmp_path, {mode: -60.0 for mode in RATED})
    (tmp_path / "swing.txt").write_text(text)
    with pytest.raises(MeasureError, match="swing.txt"):
        measure_bench("swing", tmp_path)
