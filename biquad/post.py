import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from biquad import MeasureError, measure, prefixed
from biquad.wrdata import NUMBER, read_text, read_transfer, read_transient

STATES = ("q5lo", "q5hi")
LOOPS = ("cc1", "cc2", "cc3", "refbuf", "outbuf")

# the lowpass limit at 0.3 Vpp, reused as the bandpass criterion
RANGE_THD_DBC = -46
RANGE_SETTLE_PERIODS = 20
RANGE_PERIODS = 8


def reading(path):
    return prefixed(path.name)


def lowpass_file(path):
    with reading(path):
        frequency, h = read_transfer(path)
        return frequency, h, measure.fit_lowpass(frequency, h)


def lp(folder):
    path = folder / "lp.txt"
    frequency, h, fit = lowpass_file(path)
    with reading(path):
        gain = measure.gain_at(frequency, h, 1e3)
    held = abs(gain) <= 0.5 and abs(fit.q / 0.7071 - 1) <= 0.15
    return {"f0_mhz": fit.f0 / 1e6, "q": fit.q, "gain_db": gain, "held": int(held)}


def bp(folder):
    path = folder / "bp.txt"
    with reading(path):
        result = measure.bandpass(*read_transfer(path))
    return {"q": result.q, "f0_mhz": result.f0 / 1e6, "gain_db": result.gain_db}


def notch(folder):
    depths, nulls, poles = {}, {}, {}
    for state in STATES:
        fit = lowpass_file(folder / f"lp_{state}.txt")[2]
        path = folder / f"notch_{state}.txt"
        with reading(path):
            frequency, h = read_transfer(path)
            depths[state] = measure.notch_depth(frequency, h, fit.f0)
            nulls[state] = measure.notch_null(frequency, h)
        poles[state] = fit

    figures = {"depth_db": min(depths.values())}
    figures.update({f"depth_{state}_db": depths[state] for state in STATES})
    figures.update({f"null_{state}_mhz": nulls[state] / 1e6 for state in STATES})
    figures.update({f"f0_{state}_mhz": poles[state].f0 / 1e6 for state in STATES})
    figures.update({f"q_{state}": poles[state].q for state in STATES})
    return figures


def thd(folder):
    path = folder / "thd.txt"
    with reading(path):
        time, vectors = read_transient(path)
        amplitudes = measure.harmonics(time, vectors[:, 0])
        return {"thd_dbc": measure.thd(amplitudes), "fundamental_v": amplitudes[0]}


def range_setup(path):
    with reading(path):
        lines = [line.split() for line in read_text(path).splitlines()]
        if [words[:1] for words in lines] != [["f0"], ["levels"]] or len(lines[0]) != 2:
            raise MeasureError("needs an f0 line and a levels line")
        if not NUMBER.fullmatch(lines[0][1]) or not all(word.isdigit() for word in lines[1][1:]):
            raise MeasureError("holds a field that is not a number")
        f0, levels = float(lines[0][1]), [int(word) for word in lines[1][1:]]
        if not f0 > 0 or not levels or levels != sorted(set(levels)):
            raise MeasureError("needs a positive f0 and rising levels")
    return f0, levels


def bp_range(folder):
    f0, levels = range_setup(folder / "bp_range.txt")
    figures = {"f0_mhz": f0 / 1e6}
    distortion = {}
    for level in levels:
        path = folder / f"bp_range_{level}.txt"
        with reading(path):
            time, vectors = read_transient(path)
            span = (RANGE_SETTLE_PERIODS + RANGE_PERIODS) / f0
            if time[-1] - time[0] < span * (1 - measure.SPAN_TOLERANCE):
                raise MeasureError(f"record is {1e6 * (time[-1] - time[0]):g} us, needs {1e6 * span:g} us to settle")
            amplitudes = measure.harmonics(time, vectors[:, 0], fundamental=f0, periods=RANGE_PERIODS)
            distortion[level] = measure.thd(amplitudes)
        figures[f"thd_{level}mvpp_dbc"] = distortion[level]
        figures[f"fundamental_{level}mvpp_v"] = float(amplitudes[0])

    # the range ends below the first level that misses, so a level above a miss never counts
    if distortion[levels[0]] > RANGE_THD_DBC:
        listing = ", ".join(f"{level} mVpp {distortion[level]:.1f} dBc" for level in levels)
        raise MeasureError(f"THD exceeds {RANGE_THD_DBC} dBc at the smallest level ({listing})")
    held = levels[0]
    for level in levels:
        if distortion[level] > RANGE_THD_DBC:
            break
        held = level
    figures["range_mvpp"] = held
    return figures


def modes(folder):
    responses = {}
    for mode in measure.MODES:
        path = folder / f"mode_{mode}.txt"
        with reading(path):
            responses[mode] = read_transfer(path)

    # a response with no lowpass shape has no f0 to judge the other modes by, so none of them holds
    try:
        f0 = measure.fit_lowpass(*responses["lp"]).f0
    except MeasureError as error:
        print(f"biquad.post modes: mode_lp.txt: {error}; no mode is counted", file=sys.stderr)
        return {"modes_ok": 0, **{f"{mode}_ok": 0 for mode in measure.MODES}}

    held = {}
    for mode, holds in measure.MODES.items():
        with reading(folder / f"mode_{mode}.txt"):
            held[mode] = int(holds(*responses[mode], f0))
    figures = {"modes_ok": sum(held.values())}
    figures.update({f"{mode}_ok": value for mode, value in held.items()})
    figures["f0_mhz"] = f0 / 1e6
    return figures


def loops(folder):
    margins = {}
    for name in LOOPS:
        for state in STATES:
            path = folder / f"loop_{name}_{state}.txt"
            with reading(path):
                frequency, h = read_transfer(path)
                margins[name, state] = measure.phase_margin(frequency, -h)

    figures = {"pm_min_deg": min(margin for _, margin in margins.values())}
    for (name, state), (crossover, margin) in margins.items():
        figures[f"pm_{name}_{state}_deg"] = margin
        figures[f"fc_{name}_{state}_mhz"] = crossover / 1e6
    return figures


def noise(folder):
    path = folder / "noise_parts.txt"
    with reading(path):
        text = read_text(path)
        total, blocks = measure.noise_shares(text)
        total, classes = measure.noise_shares(text, group=measure.class_of)
    figures = {f"share_{block}_uvrms": 1e6 * value for block, value in sorted(blocks.items())}
    figures.update({f"class_{name}_uvrms": 1e6 * value for name, value in sorted(classes.items())})
    return figures


BENCHES = {
    "lp": lp,
    "noise": noise,
    "bp": bp,
    "notch": notch,
    "thd": thd,
    "bp_range": bp_range,
    "modes": modes,
    "loops": loops,
}


def measure_bench(bench, folder):
    with np.errstate(divide="raise", over="raise", invalid="raise"):
        try:
            figures = BENCHES[bench](Path(folder))
        except (FloatingPointError, np.linalg.LinAlgError) as error:
            raise MeasureError(f"numerical failure ({error})") from None
    return figures


def show(value):
    if isinstance(value, int):
        return str(value)
    return f"{value:.6g}"


def figure_lines(figures):
    """The figures as a bench prints them; every one must be finite."""
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
    return "\n".join(f"{name} = {show(value)}" for name, value in figures.items())


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m biquad.post",
        description="Print the figures of one bench from the files that its deck wrote.",
    )
    parser.add_argument("bench", choices=BENCHES)
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        parser.error("no run folder: give --dir or set SIGNOFF_DIR")

    try:
        text = figure_lines(measure_bench(args.bench, folder))
    except MeasureError as error:
        print(f"biquad.post {args.bench}: {error}", file=sys.stderr)
        return 1

    # print nothing until every figure exists, to avoid a partial result
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
