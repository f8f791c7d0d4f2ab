import numpy as np
import pytest

from biquad import MeasureError
from biquad.measure import bandpass
from biquad.post import measure_bench
from tests.responses import biquad, sweep, write_ac

FREQUENCY = sweep(1e3, 100e6)


def edges(f0, q):
    centre = np.sqrt(1 + 1 / (4 * q**2))
    return f0 * (centre - 1 / (2 * q)), f0 * (centre + 1 / (2 * q))


def test_q5():
    result = bandpass(FREQUENCY, biquad(FREQUENCY, 1.1e6, 5, "bp"))
    assert result.q == pytest.approx(5, rel=0.01)
    assert result.f0 == pytest.approx(1.1e6, rel=0.002)
    assert result.gain_db == pytest.approx(0, abs=0.01)


def test_edges_in_order():
    lower, upper = edges(1.1e6, 5)
    result = bandpass(FREQUENCY, biquad(FREQUENCY, 1.1e6, 5, "bp"))
    assert result.lower == pytest.approx(lower, rel=0.002)
    assert result.upper == pytest.approx(upper, rel=0.002)


def test_bench(tmp_path):
    write_ac(tmp_path / "bp.txt", FREQUENCY, biquad(FREQUENCY, 0.9e6, 4.5, "bp", gain=-2.0))
    figures = measure_bench("bp", tmp_path)
    assert list(figures) == ["q", "f0_mhz", "gain_db"]
    assert figures["q"] == pytest.approx(4.5, rel=0.01)
    assert figures["f0_mhz"] == pytest.approx(0.9, rel=0.002)
    assert figures["gain_db"] == pytest.approx(20 * np.log10(2), abs=0.02)


def test_edge_outside_sweep_fails():
    frequency = sweep(950e3, 100e6)
    with pytest.raises(MeasureError, match="edge"):
        bandpass(frequency, biquad(frequency, 1e6, 5, "bp"))
