import numpy as np
import pytest

from biquad import MeasureError
from biquad.measure import phase_margin
from biquad.post import LOOPS, STATES, measure_bench
from tests.responses import sweep, write_ac

FREQUENCY = sweep(1e3, 1e9)
REFERENCE = (0.4 - 0.2j) * np.ones_like(FREQUENCY)


def two_pole(dc_gain, first, second, frequency=FREQUENCY):
    return dc_gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def analytic(dc_gain, first, second):
    # |T| = 1 is a quadratic in f^2
    a = 1 / (first * second) ** 2
    b = 1 / first**2 + 1 / second**2
    c = 1 - dc_gain**2
    crossover = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    return crossover, 180 - np.degrees(np.arctan(crossover / first) + np.arctan(crossover / second))


def test_two_pole_margin():
    crossover, margin = phase_margin(FREQUENCY, two_pole(1000, 10e3, 8e6))
    expected_crossover, expected_margin = analytic(1000, 10e3, 8e6)
    assert crossover == pytest.approx(expected_crossover, rel=0.005)
    assert margin == pytest.approx(expected_margin, abs=0.3)


def test_bench(tmp_path):
    expected = {}
    for index, (name, state) in enumerate((name, state) for name in LOOPS for state in STATES):
        second = 4e6 + 2e6 * index
        loop_gain = two_pole(300, 30e3, second)
        write_ac(tmp_path / f"loop_{name}_{state}.txt", FREQUENCY, -loop_gain * REFERENCE, REFERENCE)
        expected[name, state] = analytic(300, 30e3, second)

    figures = measure_bench("loops", tmp_path)
    assert len(figures) == 21
    for (name, state), (crossover, margin) in expected.items():
        assert figures[f"pm_{name}_{state}_deg"] == pytest.approx(margin, abs=0.3)
        assert figures[f"fc_{name}_{state}_mhz"] == pytest.approx(crossover / 1e6, rel=0.005)
    assert figures["pm_min_deg"] == pytest.approx(min(margin for _, margin in expected.values()), abs=0.3)
    assert figures["pm_min_deg"] == figures["pm_cc1_q5lo_deg"]


def test_positive_feedback_fails(tmp_path):
    with pytest.raises(MeasureError, match="positive feedback"):
        phase_margin(FREQUENCY, -two_pole(1000, 10e3, 8e6))
    for name in LOOPS:
        for state in STATES:
            write_ac(tmp_path / f"loop_{name}_{state}.txt", FREQUENCY, -two_pole(1000, 10e3, 8e6))
    write_ac(tmp_path / "loop_outbuf_q5hi.txt", FREQUENCY, two_pole(1000, 10e3, 8e6))
    with pytest.raises(MeasureError, match="loop_outbuf_q5hi.txt: .*positive feedback"):
        measure_bench("loops", tmp_path)


def test_gain_below_one_fails():
    with pytest.raises(MeasureError, match="never exceeds"):
        phase_margin(FREQUENCY, two_pole(0.8, 10e3, 8e6))


def test_no_crossover_in_sweep_fails():
    frequency = sweep(1e3, 1e6)
    with pytest.raises(MeasureError, match="never falls"):
        phase_margin(frequency, two_pole(1000, 10e3, 8e6, frequency))


def test_filter_loop_below_crossover():
    # the filter's integrators null T at DC, so |T| rises through 1 before the follower's crossover
    rising = (1j * FREQUENCY / 300e3) / (1 + 1j * FREQUENCY / 300e3)
    loop_gain = rising * two_pole(300, 30e3, 8e6)
    crossover, margin = phase_margin(FREQUENCY, loop_gain)
    expected_crossover, expected_margin = analytic(300, 30e3, 8e6)
    assert crossover == pytest.approx(expected_crossover, rel=0.01)
    lead = np.degrees(np.arctan(300e3 / expected_crossover))
    assert margin == pytest.approx(expected_margin + lead, abs=0.3)
