import numpy as np
import pytest

from biquad.post import measure_bench
from tests.responses import biquad, sweep, write_ac

FREQUENCY = sweep(1e3, 100e6)


def write_state(folder, state, q, notch_f0=1e6, zero_q=50):
    notch = biquad(FREQUENCY, notch_f0, q, "notch", gain=-1.0, pole=30e6, zero_q=zero_q)
    write_ac(folder / f"notch_{state}.txt", FREQUENCY, notch)
    write_ac(folder / f"lp_{state}.txt", FREQUENCY, biquad(FREQUENCY, 1e6, q, "lp", gain=-1.0, pole=30e6))


def expected_depth(q, notch_f0, zero_q=50):
    gain = biquad(np.array([1e3, 1e6]), notch_f0, q, "notch", pole=30e6, zero_q=zero_q)
    return 20 * np.log10(abs(gain[0]) / abs(gain[1]))


def test_depth_with_finite_zero_q(tmp_path):
    write_state(tmp_path, "q5lo", 0.7071)
    write_state(tmp_path, "q5hi", 5)
    figures = measure_bench("notch", tmp_path)
    assert figures["depth_q5lo_db"] == pytest.approx(20 * np.log10(50 / 0.7071), abs=0.1)
    assert figures["depth_q5hi_db"] == pytest.approx(20 * np.log10(50 / 5), abs=0.1)
    assert figures["depth_db"] == figures["depth_q5hi_db"]
    assert figures["null_q5lo_mhz"] == pytest.approx(1.0, rel=0.01)


def test_depth_taken_at_lowpass_f0(tmp_path):
    write_state(tmp_path, "q5lo", 0.7071, notch_f0=1.05e6)
    write_state(tmp_path, "q5hi", 5, notch_f0=0.97e6)
    figures = measure_bench("notch", tmp_path)
    assert figures["depth_q5lo_db"] == pytest.approx(expected_depth(0.7071, 1.05e6), abs=0.1)
    assert figures["depth_q5hi_db"] == pytest.approx(expected_depth(5, 0.97e6), abs=0.1)
    assert figures["depth_db"] == min(figures["depth_q5lo_db"], figures["depth_q5hi_db"])
    assert figures["null_q5lo_mhz"] == pytest.approx(1.05, rel=0.01)
    assert figures["null_q5hi_mhz"] == pytest.approx(0.97, rel=0.01)
