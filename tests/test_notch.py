import numpy as np
import pytest

from biquad import MeasureError
from biquad.measure import fit_lowpass
from biquad.post import measure_bench
from tests.responses import biquad, sweep, write_ac

FREQUENCY = sweep(1e3, 100e6)

# the filter's q-5 lowpass at tt: feedthrough zeros and the conveyors' pole pair, in MHz
FEEDTHROUGH_ZEROS = (2.32 + 4.93j, 2.32 - 4.93j, -3.83)
CONVEYOR_POLES = (-9.95 + 8.63j, -9.95 - 8.63j)

# as fine as the notch testbench's sweep, and a null about 40 dB deep
BENCH_FREQUENCY = sweep(1e3, 10e6, per_decade=400)
ZERO_Q = 500


def write_state(folder, state, q, notch_f0=1e6, zero_q=50, pole_f0=1e6):
    notch = biquad(FREQUENCY, notch_f0, q, "notch", gain=-1.0, pole=30e6, zero_q=zero_q)
    notch *= biquad(FREQUENCY, notch_f0, q, "lp") / biquad(FREQUENCY, pole_f0, q, "lp")
    write_ac(folder / f"notch_{state}.txt", FREQUENCY, notch)
    write_ac(folder / f"lp_{state}.txt", FREQUENCY, biquad(FREQUENCY, pole_f0, q, "lp", gain=-1.0, pole=30e6))
    if state == "q5hi":
        write_ac(folder / "bp_q5hi.txt", FREQUENCY, biquad(FREQUENCY, pole_f0, q, "bp", gain=-1.0, pole=30e6))


def expected_depth(q, notch_f0, zero_q=50, pole_f0=1e6):
    frequency = np.array([1e3, pole_f0])
    gain = biquad(frequency, notch_f0, q, "notch", zero_q=zero_q)
    gain *= biquad(frequency, notch_f0, q, "lp") / biquad(frequency, pole_f0, q, "lp")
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


def filter_q5(kind, f0, zeros_f0=None, frequency=BENCH_FREQUENCY):
    """A q-5 response with the filter's feedthrough and conveyor poles; a notch has its zeros at zeros_f0."""
    s = 1j * frequency / 1e6
    feedthrough = np.prod([1 - s / zero for zero in FEEDTHROUGH_ZEROS], axis=0)
    conveyors = np.prod([1 - s / pole for pole in CONVEYOR_POLES], axis=0)
    h = biquad(frequency, f0, 5, kind, gain=-0.141) * feedthrough / conveyors
    if zeros_f0:
        h *= 1 - (frequency / zeros_f0) ** 2 + 1j * frequency / (zeros_f0 * ZERO_Q)
    return h


@pytest.mark.parametrize("offset", [1.005, 0.995])
def test_poles_off_the_zeros_at_q5(tmp_path, offset):
    # at Q 5 an offset d between the poles and the zeros leaves about 2 Q d at f0, 26 dB for 0.5%
    zeros_f0 = offset * 0.93e6
    write_state(tmp_path, "q5lo", 0.7071)
    write_ac(tmp_path / "lp_q5hi.txt", BENCH_FREQUENCY, filter_q5("lp", 0.93e6))
    write_ac(tmp_path / "bp_q5hi.txt", BENCH_FREQUENCY, filter_q5("bp", 0.93e6))
    write_ac(tmp_path / "notch_q5hi.txt", BENCH_FREQUENCY, filter_q5("lp", 0.93e6, zeros_f0))
    exact = filter_q5("lp", 0.93e6, zeros_f0, np.array([1e3, 0.93e6]))
    depth = 20 * np.log10(abs(exact[0] / exact[1]))
    assert depth == pytest.approx(26, abs=0.5)

    figures = measure_bench("notch", tmp_path)
    assert figures["f0_q5hi_mhz"] == pytest.approx(0.93, rel=2e-4)
    assert figures["bp_peak_q5hi_mhz"] == pytest.approx(0.93, rel=1e-3)
    assert figures["null_q5hi_mhz"] == pytest.approx(zeros_f0 / 1e6, rel=1e-3)
    assert figures["depth_q5hi_db"] == pytest.approx(depth, abs=0.05)
    assert figures["depth_db"] == figures["depth_q5hi_db"]


def test_feedthrough_misleads_the_three_pole_fit():
    # the lowpass fit of the other benches puts this pair next to the null; the notch's own fit does not
    h = filter_q5("lp", 0.93e6)
    three_pole = fit_lowpass(BENCH_FREQUENCY, h).f0
    assert three_pole == pytest.approx(0.93e6, rel=1e-2)
    assert abs(three_pole / 0.93e6 - 1) > 1e-3
    assert fit_lowpass(BENCH_FREQUENCY, h, zeros=3, poles=4, high=5e6).f0 == pytest.approx(0.93e6, rel=2e-4)


def test_pole_pair_away_from_the_bandpass_peak_fails(tmp_path):
    write_state(tmp_path, "q5lo", 0.7071)
    write_state(tmp_path, "q5hi", 5)
    write_ac(tmp_path / "bp_q5hi.txt", FREQUENCY, biquad(FREQUENCY, 1.01e6, 5, "bp", gain=-1.0, pole=30e6))
    with pytest.raises(MeasureError, match="bandpass peak"):
        measure_bench("notch", tmp_path)


def test_missing_bandpass_fails(tmp_path):
    write_state(tmp_path, "q5lo", 0.7071)
    write_state(tmp_path, "q5hi", 5)
    (tmp_path / "bp_q5hi.txt").unlink()
    with pytest.raises(MeasureError):
        measure_bench("notch", tmp_path)


def test_lowpass_the_fit_cannot_follow_fails(tmp_path):
    write_state(tmp_path, "q5lo", 0.7071)
    write_state(tmp_path, "q5hi", 5)
    ripple = 1 + 0.02 * np.sin(40 * np.log(FREQUENCY))
    write_ac(tmp_path / "lp_q5hi.txt", FREQUENCY, biquad(FREQUENCY, 1e6, 5, "lp", gain=-1.0) * ripple)
    with pytest.raises(MeasureError, match="residual"):
        measure_bench("notch", tmp_path)
