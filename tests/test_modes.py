import pytest

from biquad import MeasureError
from biquad.post import measure_bench
from tests.responses import biquad, sweep, write_ac

FREQUENCY = sweep(1e3, 100e6)
F0 = 0.97e6


def write_modes(folder, frequency=FREQUENCY, **replace):
    for mode in ("lp", "bp", "hp", "notch", "ap"):
        h = replace.get(mode)
        if h is None:
            h = biquad(frequency, F0, 0.7071, mode, gain=-1.0)
        write_ac(folder / f"mode_{mode}.txt", frequency, h)


def test_ideal_modes(tmp_path):
    write_modes(tmp_path)
    figures = measure_bench("modes", tmp_path)
    assert figures == {
        "modes_ok": 5,
        "lp_ok": 1,
        "bp_ok": 1,
        "hp_ok": 1,
        "notch_ok": 1,
        "ap_ok": 1,
        "f0_mhz": pytest.approx(0.97, rel=0.005),
    }


def test_allpass_with_leading_phase(tmp_path):
    write_modes(tmp_path, ap=biquad(FREQUENCY, F0, -0.7071, "ap"))
    figures = measure_bench("modes", tmp_path)
    assert figures["ap_ok"] == 0
    assert figures["modes_ok"] == 4


def test_highpass_that_is_a_lowpass(tmp_path):
    write_modes(tmp_path, hp=biquad(FREQUENCY, F0, 0.7071, "lp"))
    figures = measure_bench("modes", tmp_path)
    assert figures["hp_ok"] == 0
    assert figures["modes_ok"] == 4


def test_bandpass_off_f0(tmp_path):
    write_modes(tmp_path, bp=biquad(FREQUENCY, 1.2 * F0, 0.7071, "bp"))
    figures = measure_bench("modes", tmp_path)
    assert figures["bp_ok"] == 0
    assert figures["modes_ok"] == 4


def test_sweep_short_of_5_f0_fails(tmp_path):
    write_modes(tmp_path, frequency=sweep(1e3, 4e6))
    with pytest.raises(MeasureError, match="mode_lp.txt: sweep covers"):
        measure_bench("modes", tmp_path)


def test_no_lowpass_counts_no_mode(tmp_path):
    # a filter whose lowpass routing gives a bandpass has no f0 to judge the others by
    write_modes(tmp_path, lp=biquad(FREQUENCY, F0, 0.7071, "bp"))
    figures = measure_bench("modes", tmp_path)
    assert figures["modes_ok"] == 0
    assert "f0_mhz" not in figures


def test_garbled_mode_file_fails(tmp_path):
    write_modes(tmp_path)
    path = tmp_path / "mode_notch.txt"
    path.write_text(path.read_text()[:-40])
    with pytest.raises(MeasureError, match="mode_notch.txt"):
        measure_bench("modes", tmp_path)
