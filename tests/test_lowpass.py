import math

import pytest

from biquad import MeasureError
from biquad.measure import fit_lowpass
from biquad.post import measure_bench
from tests.responses import biquad, sweep, write_ac

FREQUENCY = sweep(1e3, 100e6)


def lowpass(f0=1e6, q=0.7071, gain=-1.0):
    return biquad(FREQUENCY, f0, q, "lp", gain=gain, pole=30e6)


def test_fit_returns_f0_and_q():
    fit = fit_lowpass(FREQUENCY, lowpass())
    assert fit.f0 == pytest.approx(1e6, rel=0.005)
    assert fit.q == pytest.approx(0.7071, rel=0.005)
    assert fit.pole == pytest.approx(30e6, rel=0.01)


def test_fit_at_q5():
    fit = fit_lowpass(FREQUENCY, lowpass(q=5))
    assert fit.q == pytest.approx(5, rel=0.005)


def test_doubled_f0_doubles_figure(tmp_path):
    write_ac(tmp_path / "lp.txt", FREQUENCY, lowpass(f0=1e6))
    single = measure_bench("lp", tmp_path)["f0_mhz"]
    write_ac(tmp_path / "lp.txt", FREQUENCY, lowpass(f0=2e6))
    double = measure_bench("lp", tmp_path)["f0_mhz"]
    assert single == pytest.approx(1.0, rel=0.005)
    assert double == pytest.approx(2.0, rel=0.005)


def test_right_half_plane_pair_fails(tmp_path):
    with pytest.raises(MeasureError, match="right half plane"):
        fit_lowpass(FREQUENCY, lowpass(q=-0.7071))
    write_ac(tmp_path / "lp.txt", FREQUENCY, lowpass(q=-0.7071))
    with pytest.raises(MeasureError):
        measure_bench("lp", tmp_path)


def test_phase_lead_keeps_the_pair():
    h = biquad(FREQUENCY, 1e6, 5, "lp", gain=-1.0) / (1 - 1j * FREQUENCY / 20e6)
    fit = fit_lowpass(FREQUENCY, h)
    assert fit.f0 == pytest.approx(1e6, rel=0.005)
    assert fit.q == pytest.approx(5, rel=0.005)
    assert fit.pole == pytest.approx(-20e6, rel=0.01)


def test_response_that_is_no_lowpass_fails():
    with pytest.raises(MeasureError, match="no lowpass"):
        fit_lowpass(FREQUENCY, biquad(FREQUENCY, 1e6, 0.7071, "bp"))
    with pytest.raises(MeasureError, match="no lowpass|residual"):
        fit_lowpass(FREQUENCY, biquad(FREQUENCY, 1e6, 0.7071, "hp"))


@pytest.mark.parametrize(
    "q, gain, held",
    [(0.7071, -1.0, 1), (0.7071, -0.9, 0), (0.7071, 1.06, 0), (0.85, -1.0, 0), (0.58, -1.0, 0)],
)
def test_held(tmp_path, q, gain, held):
    write_ac(tmp_path / "lp.txt", FREQUENCY, lowpass(q=q, gain=gain))
    figures = measure_bench("lp", tmp_path)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(abs(gain)), abs=0.01)
    assert figures["q"] == pytest.approx(q, rel=0.005)
    assert figures["held"] == held


def test_feedthrough_zero_keeps_the_pair():
    # a lowpass with a passband gain of 0.141 and a feedthrough path at -45 dB
    h = biquad(FREQUENCY, 1e6, 5, "lp", gain=-0.141, pole=30e6) + 0.0056
    fit = fit_lowpass(FREQUENCY, h)
    assert fit.f0 == pytest.approx(1e6, rel=0.01)
    assert fit.q == pytest.approx(5, rel=0.03)
