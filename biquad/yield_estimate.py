"""Long yield estimate: the model filter under mismatch drawn from seeded block runs."""

import argparse
import sys
from dataclasses import fields
from pathlib import Path

import numpy as np

from biquad import MeasureError, measure, model, prefixed
from biquad.report import drawn_cells, library_cells, netlist_text
from biquad.wrdata import NUMBER

SEED = 7
SAMPLES = 10_000
CHUNK = 500

LP_FREQUENCY = 1e3 * 10 ** (np.arange(401) / 100)
BP_FREQUENCY = 1e4 * 10 ** (np.arange(1201) / 400)

FIELDS = [field.name for field in fields(model.Conveyor)]

# criteria of the lp_mismatch and bp_q rows
GAIN_LIMIT_DB = 0.5
Q_LOWPASS, Q_TOLERANCE = 0.7071, 0.15
BP_Q_LOW, BP_Q_HIGH = 4.4, 5.6


def parse_figures(text, source):
    """Every line of a bench's own output, as name = number."""
    figures = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        name, equals, value = (part.strip() for part in line.partition("="))
        if not equals or not NUMBER.fullmatch(value):
            raise MeasureError(f"{source}: line {number} is no figure: {line!r}")
        figures[name] = float(value)
    return figures


def read_figures(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"{path}: unreadable ({error})") from None
    return parse_figures(text, path)


def sample_runs(folder, bench, log, least=10):
    paths = sorted(Path(folder).glob(f"spec/{bench}/slow_sample_*/{log}"))
    if len(paths) < least:
        raise MeasureError(f"{folder}: {len(paths)} samples of {bench} at slow, at least {least} needed")
    return [read_figures(path) for path in paths]


# spreads

def conveyor_spread(runs, name):
    """Mean of one instance's parameters over the seeded runs, and the covariance of their relative deviations.

    The parameters span some 24 decades (a Y capacitance of 1e-16 F beside a pole of 3e7 Hz), so a
    covariance of the raw values loses its small directions to rounding when it is factored, and a
    draw from it spreads a1 - a2 and the like far wider than the runs do; relative deviations keep
    every direction at its own scale.
    """
    return relative_spread([[getattr(model.conveyor_from_figures(run, name), key) for key in FIELDS] for run in runs])


def passive_spread(runs):
    """Mean values and the covariance of the relative deviations of the passives and the lead device."""
    return relative_spread([[run[name] for name in model.PASSIVES] for run in runs])


def relative_spread(rows):
    """Mean of each column over the rows, and the covariance of each value's relative deviation from it."""
    values = np.array(rows)
    mean = values.mean(axis=0)
    return mean, np.cov(values / mean - 1, rowvar=False)


def draw_relative(rng, mean, covariance, count):
    """Draws around the mean, whose relative deviations have the given covariance."""
    return mean * (1 + draw(rng, np.zeros(len(mean)), covariance, count))


def draw(rng, mean, covariance, count):
    """Normal draws with the given covariance; rounding may leave it a hair short of semidefinite."""
    values, vectors = np.linalg.eigh((covariance + covariance.T) / 2)
    factor = vectors * np.sqrt(np.clip(values, 0, None))
    return mean + rng.standard_normal((count, len(mean))) @ factor.T


def si(passives):
    """Passive values by name, in ohm and farad, from the printed units."""
    scale = {"kohm": 1e3, "ohm": 1.0, "pf": 1e-12}
    return {
        name.rsplit("_", 1)[0]: passives[:, k, None] * scale[name.rsplit("_", 1)[1]]
        for k, name in enumerate(model.PASSIVES)
    }


# the model filter in closed form

def transadmittance(s, conveyor, load):
    """Z current per volt of y drive, into an x load of the given admittance: the model's own equations."""
    wall = load + s * conveyor["cx"]
    impedance = conveyor["rx"] + s * conveyor["lx"]
    return conveyor["beta"] * wall / (1 + impedance * wall) / (1 + s / (2 * np.pi * conveyor["fp"]))


def response(frequency, cc1, cc2, cc3, passives, mode):
    """vz over the driven input, for arrays of samples (rows) and frequencies (columns)."""
    part = si(passives)
    s = 2j * np.pi * frequency[None, :]

    # r3a with its lead, and r3b with q5 high; c2 returns through its lead, c4 sits on vz with q5 high
    r3a = 1 / (1 / part["r3a"] + 1 / (part["rca"] + 1 / (s * part["ca"])))
    r3 = r3a + part["r3b"] if mode == "bp" else r3a
    c2 = 1 / (1 / (s * part["c2"]) + part["lead"])
    c4 = s * part["c4"] if mode == "bp" else 0

    g1 = transadmittance(s, cc1, 1 / part["r1"])
    g2 = transadmittance(s, cc2, 1 / part["r2"])
    g3 = transadmittance(s, cc3, 1 / r3)

    y1 = s * (part["c1"] + cc1["cz"] + cc2["cy2"]) + cc1["go"]
    y2 = c2 + s * (cc2["cz"] + cc1["cy1"] + cc3["cy2"]) + cc2["go"]
    y3 = 1 / part["r4"] + c4 + s * (cc3["cz"] + cc2["cy3"]) + cc3["go"]

    zero = np.zeros_like(y1)
    matrix = np.stack(
        [
            np.stack([y1, -g1 * cc1["a1"], zero], axis=-1),
            np.stack([g2 * cc2["a2"], y2, -g2 * cc2["a3"]], axis=-1),
            np.stack([zero, g3 * cc3["a2"], y3], axis=-1),
        ],
        axis=-2,
    )
    drive = np.zeros(matrix.shape[:-1], dtype=complex)
    if mode == "lp":
        drive[..., 0] = -g1 * cc1["a2"]
    else:
        drive[..., 1] = g2 * cc2["a1"]
    return np.linalg.solve(matrix, drive[..., None])[..., 2, 0]


def figures_of(frequency, h, mode):
    if mode == "lp":
        fit = measure.fit_lowpass(frequency, h)
        return {"gain_db": measure.gain_at(frequency, h, 1e3), "q": fit.q}
    return {"q": measure.bandpass(frequency, h).q}


def columns(matrix):
    return {key: matrix[:, k, None] for k, key in enumerate(FIELDS)}


def estimate(spreads, passives, nominal, count=SAMPLES, seed=SEED):
    """Samples of the lowpass gain and Q and the bandpass Q, moved from the nominal model filter."""
    rng = np.random.default_rng(seed)
    draws = {name: draw_relative(rng, *spreads[name], count) for name in model.CONVEYORS}
    passive_mean, passive_covariance = passives
    values = draw_relative(rng, passive_mean, passive_covariance, count)

    # the closed form at the mean gives the reference that each sample moves from
    means = {name: spreads[name][0][None, :] for name in model.CONVEYORS}
    mean_passives = passive_mean[None, :]
    reference = {}
    for mode, frequency, cc3 in (("lp", LP_FREQUENCY, "cc3"), ("bp", BP_FREQUENCY, "cc3hi")):
        h = response(frequency, columns(means["cc1"]), columns(means["cc2"]), columns(means[cc3]), mean_passives, mode)
        reference[mode] = figures_of(frequency, h[0], mode)

    samples = {"lp_gain_db": np.empty(count), "lp_q": np.empty(count), "bp_q": np.empty(count)}
    for start in range(0, count, CHUNK):
        part = slice(start, min(start + CHUNK, count))
        cc1, cc2 = columns(draws["cc1"][part]), columns(draws["cc2"][part])
        for mode, frequency, cc3 in (("lp", LP_FREQUENCY, "cc3"), ("bp", BP_FREQUENCY, "cc3hi")):
            h = response(frequency, cc1, cc2, columns(draws[cc3][part]), values[part], mode)
            for row, sample in enumerate(h, start=start):
                with prefixed(f"sample {row}, {mode}"):
                    found = figures_of(frequency, sample, mode)
                if mode == "lp":
                    samples["lp_gain_db"][row] = nominal["gain_db"] + found["gain_db"] - reference["lp"]["gain_db"]
                    samples["lp_q"][row] = nominal["q"] * found["q"] / reference["lp"]["q"]
                else:
                    samples["bp_q"][row] = nominal["bp_q"] * found["q"] / reference["bp"]["q"]
    return samples, reference


def held(samples):
    lowpass = (np.abs(samples["lp_gain_db"]) <= GAIN_LIMIT_DB) & (
        np.abs(samples["lp_q"] / Q_LOWPASS - 1) <= Q_TOLERANCE
    )
    bandpass = (samples["bp_q"] >= BP_Q_LOW) & (samples["bp_q"] <= BP_Q_HIGH)
    return lowpass, bandpass


def write_samples(path, samples):
    path.parent.mkdir(parents=True, exist_ok=True)
    rows = zip(range(1, len(samples["lp_q"]) + 1), samples["lp_gain_db"], samples["lp_q"], samples["bp_q"])
    lines = ["sample,lp_gain_db,lp_q,bp_q", *(f"{k},{g:.6f},{q:.6f},{b:.6f}" for k, g, q, b in rows)]
    path.write_text("\n".join(lines) + "\n")


def spread_line(label, values):
    return f"| {label} | {np.mean(values):.4g} | {np.std(values, ddof=1):.3g} | {np.min(values):.4g} | {np.max(values):.4g} |"


def ratio(model_values, transistor_values):
    return np.std(model_values, ddof=1) / np.std(transistor_values, ddof=1)


def sigma_error(count):
    """Relative standard error of a sigma taken from count normal samples."""
    return 1 / np.sqrt(2 * (count - 1))


def agreement(model, transistors):
    """How far the model's sigmas lie from the transistors', in standard errors of the latter.

    model and transistors map each figure's name to its samples. Within two standard errors the
    spreads are taken to agree.
    """
    count = min(len(values) for values in transistors.values())
    if count < 2:
        raise MeasureError(f"{count} transistor samples give no sigma")
    error = sigma_error(count)
    distances = {name: abs(ratio(model[name], transistors[name]) - 1) / error for name in transistors}
    apart = [name for name, distance in distances.items() if distance > 2]
    spans = " and ".join(f"{distance:.1f}" for distance in distances.values())
    text = (
        f"The standard error of a sigma taken from {count} samples is about {100 * error:.0f}%, and the model's "
        f"sigmas lie {spans} standard errors from the transistors', "
    )
    if apart:
        return text + f"so the spreads disagree on the {' and the '.join(apart)} (more than two standard errors)."
    return text + "so the spreads agree within two standard errors."


def margin(values, low, high):
    """Distance from the mean to the nearer limit, in sigmas."""
    mean, sigma = np.mean(values), np.std(values, ddof=1)
    return min(mean - low, high - mean) / sigma


def shown(held_count, count):
    """What a short run can show of the yield."""
    if held_count < count:
        return f"{held_count} of {count} transistor samples held."
    bound = 0.05 ** (1 / count)
    return f"All {count} transistor samples held, which shows a yield above {100 * bound:.0f}% at 95% confidence and no more."


def report(samples, reference, nominal, transistors, spread_count, run, netlists):
    lowpass, bandpass = held(samples)
    count = len(lowpass)
    ci_gain = np.array([figures["gain_db"] for figures in transistors])
    ci_q = np.array([figures["q"] for figures in transistors])
    ci_held = int(sum(figures["held"] for figures in transistors))

    lines = [
        "# Mismatch yield at the slow corner",
        "",
        f"Generated by `make yield` ({run}). The conveyor model's parameters of CC1, CC2, CC3 (q5 low) and",
        "CC3 (q5 high) and the values of R1 to R4, C1 and C2 are each drawn from a multivariate normal",
        f"distribution fitted to {spread_count} seeded mismatch runs of the `model_spread` bench at the slow",
        f"corner (the block characterisation testbench of the conveyors, with {netlists}, and the kit's",
        "resistors and capacitors drawn as in the filter). Each of the",
        f"{count} samples (seed {SEED}) is solved in closed form with the model's equations and moves the",
        "nominal figures of the model filter, simulated in ngspice by the `model` bench at slow, by its own",
        "change. The lowpass is held when its gain at 1 kHz is within 0 +-0.5 dB and its Q within",
        "0.7071 +-15% (the lp_mismatch criteria), and the bandpass when its Q lies within 4.4 to 5.6 (bp_q).",
        "",
        "| Figure | Samples held | Yield |",
        "|---|---|---|",
        f"| Lowpass gain and Q (model) | {int(lowpass.sum())} of {count} | {100 * lowpass.mean():.2f}% |",
        f"| Bandpass Q at q5 high (model) | {int(bandpass.sum())} of {count} | {100 * bandpass.mean():.2f}% |",
        f"| Lowpass gain and Q (transistors, lp bench, {netlists}) | {ci_held} of {len(transistors)} | {100 * ci_held / len(transistors):.1f}% |",
        "",
        "| Spread | Mean | Sigma | Least | Most |",
        "|---|---|---|---|---|",
        spread_line(f"Lowpass gain, dB, model, {count} samples", samples["lp_gain_db"]),
        spread_line(f"Lowpass gain, dB, transistors, {len(transistors)} samples", ci_gain),
        spread_line(f"Lowpass Q, model, {count} samples", samples["lp_q"]),
        spread_line(f"Lowpass Q, transistors, {len(transistors)} samples", ci_q),
        spread_line(f"Bandpass Q, model, {count} samples", samples["bp_q"]),
        "",
        "## Against the transistor samples",
        "",
        f"The {len(transistors)} transistor samples are those of the lp_mismatch row, with the same seeds. The model's sigma is",
        f"{ratio(samples['lp_gain_db'], ci_gain):.2f} times the transistors' for the lowpass gain and",
        f"{ratio(samples['lp_q'], ci_q):.2f} times for its Q.",
        agreement({"lowpass gain": samples["lp_gain_db"], "lowpass Q": samples["lp_q"]}, {"lowpass gain": ci_gain, "lowpass Q": ci_q}),
        "The means differ by",
        f"{np.mean(samples['lp_gain_db']) - np.mean(ci_gain):+.3f} dB in gain and by",
        f"{100 * (np.mean(samples['lp_q']) / np.mean(ci_q) - 1):+.2f}% in Q. The nominal filters of the `model` bench differ by",
        f"{100 * (nominal['q'] / nominal['transistor_q'] - 1):+.2f}% in Q. The model's filter carries the core's schematic, the",
        "transistor filter the extracted layout of each drawn cell.",
        f"{shown(ci_held, len(transistors))} The model places the nearest limit",
        f"{margin(samples['lp_gain_db'], -GAIN_LIMIT_DB, GAIN_LIMIT_DB):.1f} sigma from the mean lowpass gain,",
        f"{margin(samples['lp_q'], Q_LOWPASS * (1 - Q_TOLERANCE), Q_LOWPASS * (1 + Q_TOLERANCE)):.1f} sigma from its Q and",
        f"{margin(samples['bp_q'], BP_Q_LOW, BP_Q_HIGH):.1f} sigma from the bandpass Q. The estimate draws the parameters",
        "from normal distributions, so it says nothing of tails beyond them. It leaves out the mismatch of",
        "the bias block and of both buffers, which the transistor samples carry, and it draws CC3 with q5",
        "low and with q5 high as two separate instances.",
        "",
        "## Model and closed form",
        "",
        f"Nominal model filter at slow: lowpass gain {nominal['gain_db']:.4g} dB, Q {nominal['q']:.4g}, bandpass Q",
        f"{nominal['bp_q']:.4g}. The closed form at the mean parameters gives lowpass gain",
        f"{reference['lp']['gain_db']:.4g} dB, Q {reference['lp']['q']:.4g} and bandpass Q {reference['bp']['q']:.4g}. It carries",
        "the leads on C2 and across R3a and C4, but leaves out the q5 switches, the reference buffer and",
        "the 1 kOhm sources, which only the ngspice filter has.",
        "",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m biquad.yield_estimate", description=__doc__)
    parser.add_argument("--spread", default="build/signoff/biquad.sim.model_spread", help="model_spread run folder")
    parser.add_argument("--nominal", default="build/signoff/biquad.sim.model", help="model run folder at slow")
    parser.add_argument("--transistors", default="build/signoff/biquad.sim.lp", help="lp run folder with samples at slow")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--csv", default="build/yield/samples.csv")
    parser.add_argument("--out", default="doc/yield.md")
    parser.add_argument("--run", required=True, help="words naming the runs, for the report")
    parser.add_argument("--config", default="signoff/biquad.toml", help="configuration the runs were made with")
    args = parser.parse_args(argv)

    try:
        runs = sample_runs(args.spread, "model_spread", "command.log")
        spreads = {name: conveyor_spread(runs, name) for name in model.CONVEYORS}
        nominal = read_figures(Path(args.nominal) / "spec" / "model" / "slow" / "command.log")
        transistors = sample_runs(args.transistors, "lp", "post.log")
        with np.errstate(divide="raise", over="raise", invalid="raise"):
            samples, reference = estimate(spreads, passive_spread(runs), nominal, count=args.samples)
    except (MeasureError, KeyError, FloatingPointError, np.linalg.LinAlgError) as error:
        print(f"biquad.yield_estimate: {error}", file=sys.stderr)
        return 1

    write_samples(Path(args.csv), samples)
    Path(args.out).write_text(report(samples, reference, nominal, transistors, len(runs), args.run,
                                       netlist_text(library_cells(args.config), drawn_cells(args.config))))
    lowpass, bandpass = held(samples)
    print(f"lowpass held {int(lowpass.sum())} of {len(lowpass)}, bandpass held {int(bandpass.sum())} of {len(bandpass)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
