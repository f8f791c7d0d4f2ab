import numpy as np
import pytest

from biquad import MeasureError, measure, model
from biquad import yield_estimate as estimate

IDEAL = {
    "a1": 1.0, "a2": 1.0, "a3": 1.0, "beta": 1.0, "rx": 1e-3, "lx": 0.0, "cx": 0.0,
    "go": 0.0, "cz": 0.0, "fp": 1e15, "cy1": 0.0, "cy2": 0.0, "cy3": 0.0,
}
VALUES = {
    "r1_kohm": 11.8, "r2_kohm": 5.9, "r3a_kohm": 10.0, "r3b_kohm": 60.7, "r4_kohm": 10.0,
    "c1_pf": 20.0, "c2_pf": 20.0, "c4_pf": 0.0, "lead_ohm": 0.0, "rca_kohm": 1e9, "ca_pf": 1e-18,
}


def conveyor(**changes):
    values = {**IDEAL, **changes}
    return {key: np.array([[values[key]]]) for key in estimate.FIELDS}


def passives(**changes):
    values = {**VALUES, **changes}
    return np.array([[values[name] for name in model.PASSIVES]])


def ideal_f0(values=VALUES):
    product = values["r1_kohm"] * values["r2_kohm"] * 1e6 * values["c1_pf"] * values["c2_pf"] * 1e-24
    return 1 / (2 * np.pi * np.sqrt(product))


def test_ideal_lowpass_has_the_paper_f0_q_and_gain():
    h = estimate.response(estimate.LP_FREQUENCY, conveyor(), conveyor(), conveyor(), passives(), "lp")[0]
    fit = measure.fit_lowpass(estimate.LP_FREQUENCY, h)
    assert fit.f0 == pytest.approx(ideal_f0(), rel=1e-4)
    assert fit.q == pytest.approx(np.sqrt(5.9 / 11.8), rel=1e-4)
    assert h[0].real == pytest.approx(-1.0, rel=1e-4)


def test_ideal_bandpass_q_follows_r3_over_r4():
    h = estimate.response(estimate.BP_FREQUENCY, conveyor(), conveyor(), conveyor(), passives(), "bp")[0]
    q = measure.bandpass(estimate.BP_FREQUENCY, h).q
    assert q == pytest.approx(70.7 / 10.0 * np.sqrt(5.9 / 11.8), rel=2e-3)


def test_copy_gain_moves_f0_as_its_square_root():
    h = estimate.response(
        estimate.LP_FREQUENCY, conveyor(beta=0.9), conveyor(beta=0.9), conveyor(), passives(), "lp"
    )[0]
    assert measure.fit_lowpass(estimate.LP_FREQUENCY, h).f0 == pytest.approx(0.9 * ideal_f0(), rel=1e-4)


def test_x_resistance_adds_to_the_resistors():
    h = estimate.response(
        estimate.LP_FREQUENCY, conveyor(rx=200.0), conveyor(rx=200.0), conveyor(), passives(), "lp"
    )[0]
    shifted = ideal_f0({**VALUES, "r1_kohm": 12.0, "r2_kohm": 6.1})
    assert measure.fit_lowpass(estimate.LP_FREQUENCY, h).f0 == pytest.approx(shifted, rel=1e-4)


def test_draw_keeps_mean_and_covariance():
    covariance = np.array([[4.0, 1.0], [1.0, 1.0]])
    values = estimate.draw(np.random.default_rng(1), np.array([1.0, -2.0]), covariance, 200_000)
    assert values.mean(axis=0) == pytest.approx([1.0, -2.0], abs=0.02)
    assert np.cov(values, rowvar=False) == pytest.approx(covariance, abs=0.05)


def test_held_uses_the_row_criteria():
    samples = {
        "lp_gain_db": np.array([0.0, 0.51, 0.0, 0.0]),
        "lp_q": np.array([0.7071, 0.7071, 0.59, 0.7071]),
        "bp_q": np.array([5.0, 5.0, 5.0, 5.61]),
    }
    lowpass, bandpass = estimate.held(samples)
    assert lowpass.tolist() == [True, False, False, True]
    assert bandpass.tolist() == [True, True, True, False]


def test_read_figures_rejects_other_lines(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("cc1_a1 = 1.0001\nf0_mhz = 0.95\n")
    assert estimate.read_figures(path) == {"cc1_a1": 1.0001, "f0_mhz": 0.95}
    path.write_text("cc1_a1 = 1.0001\nngspice crashed\n")
    with pytest.raises(MeasureError, match="line 2"):
        estimate.read_figures(path)


def test_conveyor_draws_keep_a_small_difference_beside_large_values():
    # a1 and a2 follow each other to 1e-4 while fp is 3e7 Hz and the capacitances 1e-16 F; a draw
    # must keep a1 - a2 at its own spread, which a covariance of the raw values loses to rounding
    rng = np.random.default_rng(3)
    runs = []
    for _ in range(200):
        common = 1 + 3e-3 * rng.standard_normal()
        values = {**IDEAL, "rx": 160.0, "lx": 6e-5, "cx": 1.9e-13, "go": 5e-8, "cz": 1e-13, "cy1": 5.8e-14,
                  "cy2": 5.6e-14, "cy3": 5.1e-14}
        values.update(a1=common, a2=common + 1e-4 * rng.standard_normal(), fp=3.16e7 * (1 + 5e-3 * rng.standard_normal()))
        runs.append({f"cc1_{model.figure_name(key)[0]}": model.figure_name(key)[1] * value for key, value in values.items()})
    mean, covariance = estimate.conveyor_spread(runs, "cc1")
    draws = estimate.draw_relative(np.random.default_rng(4), mean, covariance, 20_000)
    a1, a2 = estimate.FIELDS.index("a1"), estimate.FIELDS.index("a2")
    assert np.std(draws[:, a1] - draws[:, a2]) == pytest.approx(1e-4, rel=0.2)


def test_too_few_samples_fail(tmp_path):
    with pytest.raises(MeasureError, match="0 samples"):
        estimate.sample_runs(tmp_path, "model_spread", "command.log")


def normal(count, sigma, seed):
    values = np.random.default_rng(seed).standard_normal(count)
    return sigma * (values - values.mean()) / values.std(ddof=1)


def test_spreads_that_agree():
    text = estimate.agreement(
        {"lowpass gain": normal(1000, 0.09, 1), "lowpass Q": normal(1000, 0.0095, 2)},
        {"lowpass gain": normal(40, 0.084, 3), "lowpass Q": normal(40, 0.0094, 4)},
    )
    assert "sigma taken from 40 samples is about 11%" in text
    assert "lie 0.6 and 0.1 standard errors" in text
    assert text.endswith("so the spreads agree within two standard errors.")


def test_spreads_that_disagree_are_reported():
    text = estimate.agreement(
        {"lowpass gain": normal(1000, 0.09, 1), "lowpass Q": normal(1000, 0.02, 2)},
        {"lowpass gain": normal(12, 0.09, 3), "lowpass Q": normal(12, 0.0094, 4)},
    )
    assert "sigma taken from 12 samples is about 21%" in text
    assert "so the spreads disagree on the lowpass Q (more than two standard errors)." in text
    assert "agree" not in text.replace("disagree", "")
    with pytest.raises(MeasureError, match="1 transistor samples"):
        estimate.agreement({"lowpass Q": normal(10, 1, 1)}, {"lowpass Q": np.array([0.72])})


def test_report_counts_the_transistor_samples():
    samples = {"lp_gain_db": normal(200, 0.09, 1) - 0.13, "lp_q": normal(200, 0.009, 2) + 0.72, "bp_q": normal(200, 0.08, 3) + 5}
    gains, qs = normal(25, 0.3, 4) - 0.13, normal(25, 0.009, 5) + 0.73
    transistors = [{"gain_db": gain, "q": q, "held": 1.0} for gain, q in zip(gains, qs)]
    nominal = {"gain_db": -0.132, "q": 0.7225, "bp_q": 5.02, "transistor_q": 0.72801}
    reference = {"lp": {"gain_db": -0.14, "q": 0.7247}, "bp": {"q": 5.117}}
    text = estimate.report(samples, reference, nominal, transistors, 200, "a run", "core from its extracted layout")
    assert "The 25 transistor samples are those of the lp_mismatch row" in text
    assert "40" not in text
    assert "so the spreads disagree on the lowpass gain" in text
    assert "differ by\n-0.76% in Q" in text
