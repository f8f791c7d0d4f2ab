import numpy as np
import pytest

from biquad import MeasureError
from biquad.measure import harmonics, thd
from biquad.post import measure_bench
from tests.responses import write_transient


def record(stop=100e-6, step=10e-9, harmonic_dbc=-50.0):
    time = np.arange(int(round(stop / step)) + 1) * step
    phase = 2 * np.pi * 100e3 * time
    ratio = 10 ** (harmonic_dbc / 20)
    value = 0.9 + 0.15 * (np.sin(phase) + ratio * np.sin(2 * phase + 0.3) + ratio * np.sin(3 * phase + 1.1))
    return time, value


def test_known_harmonics(tmp_path):
    write_transient(tmp_path / "thd.txt", *record())
    figures = measure_bench("thd", tmp_path)
    assert figures["thd_dbc"] == pytest.approx(-50 + 10 * np.log10(2), abs=0.1)
    assert figures["fundamental_v"] == pytest.approx(0.15, rel=0.001)


def test_record_ending_off_period():
    time, value = record(stop=97.31e-6)
    assert thd(harmonics(time, value)) == pytest.approx(-50 + 10 * np.log10(2), abs=0.1)


def test_short_record_fails():
    with pytest.raises(MeasureError, match="record"):
        harmonics(*record(stop=35e-6))


def test_coarse_record_fails():
    with pytest.raises(MeasureError, match="a period"):
        harmonics(*record(step=50e-9))


def test_uneven_samples_fail():
    time, value = record()
    time[-200] += 4e-9
    with pytest.raises(MeasureError, match="uniform"):
        harmonics(time, value)
