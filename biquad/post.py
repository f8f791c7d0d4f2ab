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

# the lowpass limit at 0.3 Vpp, reused as the criterion of every mode's input range
RANGE_THD_DBC = -46
RANGE_PERIODS = 8


def reading(path):
    return prefixed(path.name)


def lowpass_file(path, **fit):
    with reading(path):
        frequency, h = read_transfer(path)
        return frequency, h, measure.fit_lowpass(frequency, h, **fit)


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


# the notch is read at the pole pair itself: at Q 5, an offset d between poles and zeros leaves about
# 2 Q d of the input at f0, so the fit follows the lowpass with its feedthrough and the conveyors' poles
NOTCH_FIT = {"zeros": 3, "poles": 4, "high": 5e6, "residual_limit": 0.005}

# the q-5 bandpass peaks at the pole pair within a few parts in 1e4
NOTCH_PEAK_AGREEMENT = 0.002


def notch(folder):
    depths, nulls, poles = {}, {}, {}
    for state in STATES:
        poles[state] = lowpass_file(folder / f"lp_{state}.txt", **NOTCH_FIT)[2]
        path = folder / f"notch_{state}.txt"
        with reading(path):
            frequency, h = read_transfer(path)
            depths[state] = measure.notch_depth(frequency, h, poles[state].f0)
            nulls[state] = measure.notch_null(frequency, h)

    path = folder / "bp_q5hi.txt"
    with reading(path):
        peak = measure.bandpass(*read_transfer(path)).f0
        if abs(poles["q5hi"].f0 / peak - 1) > NOTCH_PEAK_AGREEMENT:
            raise MeasureError(f"lowpass pole pair at {poles['q5hi'].f0 / 1e6:.5f} MHz is more than "
                               f"{100 * NOTCH_PEAK_AGREEMENT:g}% from the bandpass peak at {peak / 1e6:.5f} MHz")

    figures = {"depth_db": min(depths.values())}
    figures.update({f"depth_{state}_db": depths[state] for state in STATES})
    figures.update({f"null_{state}_mhz": nulls[state] / 1e6 for state in STATES})
    figures.update({f"f0_{state}_mhz": poles[state].f0 / 1e6 for state in STATES})
    figures.update({f"q_{state}": poles[state].q for state in STATES})
    figures["bp_peak_q5hi_mhz"] = peak / 1e6
    return figures


def thd(folder):
    path = folder / "thd.txt"
    with reading(path):
        time, vectors = read_transient(path)
        amplitudes = measure.harmonics(time, vectors[:, 0])
        return {"thd_dbc": measure.thd(amplitudes), "fundamental_v": amplitudes[0]}


SWING_SETTLE_PERIODS = 6
SWING_PERIODS = 4

# a mode whose fundamental falls under this share of the input carries no signal to judge
SWING_LEAST_GAIN = 0.5


def swing_setup(path):
    """The f0 line and one line a mode: name, frequency and level in mVpp at the source."""
    with reading(path):
        lines = [line.split() for line in read_text(path).splitlines()]
        if not lines or lines[0][:1] != ["f0"] or len(lines[0]) != 2 or len(lines) < 2:
            raise MeasureError("needs an f0 line and a line for each mode")
        cases = {}
        for words in lines[1:]:
            if len(words) != 3 or not all(NUMBER.fullmatch(word) for word in words[1:]):
                raise MeasureError(f"has a line that is not a mode, a frequency and a level: {' '.join(words)}")
            frequency, level = float(words[1]), float(words[2])
            if not frequency > 0 or not level > 0 or words[0] in cases:
                raise MeasureError(f"has a line with no positive frequency and level, or a mode twice: {' '.join(words)}")
            cases[words[0]] = (frequency, level)
        if not NUMBER.fullmatch(lines[0][1]) or not float(lines[0][1]) > 0:
            raise MeasureError("needs a positive f0")
    return float(lines[0][1]), cases


def distortion(path, frequency, level, periods, settle):
    """THD and fundamental of one record, which must span the settling and the measured periods."""
    with reading(path):
        time, vectors = read_transient(path)
        span = (settle + periods) / frequency
        if time[-1] - time[0] < span * (1 - measure.SPAN_TOLERANCE):
            raise MeasureError(f"record is {1e6 * (time[-1] - time[0]):g} us, needs {1e6 * span:g} us to settle")
        amplitudes = measure.harmonics(time, vectors[:, 0], fundamental=frequency, periods=periods)
        if amplitudes[0] < SWING_LEAST_GAIN * level / 2000:
            raise MeasureError(f"fundamental of {1e3 * amplitudes[0]:.3g} mV is under half of the "
                               f"{level / 2:g} mV input, so the mode passes no signal")
        return measure.thd(amplitudes), float(amplitudes[0])


def swing(folder):
    f0, cases = swing_setup(folder / "swing.txt")
    figures = {"f0_mhz": f0 / 1e6}
    worst = None
    for mode, (frequency, level) in cases.items():
        thd_dbc, fundamental = distortion(folder / f"swing_{mode}.txt", frequency, level,
                                          SWING_PERIODS, SWING_SETTLE_PERIODS)
        figures[f"thd_{mode}_dbc"] = thd_dbc
        figures[f"fundamental_{mode}_v"] = fundamental
        worst = thd_dbc if worst is None else max(worst, thd_dbc)
    return {"thd_dbc": worst, **figures}


def range_setup(path):
    """The f0 line and one line a mode: name, frequency, settling and measured periods, rising levels in mVpp."""
    with reading(path):
        lines = [line.split() for line in read_text(path).splitlines()]
        if not lines or lines[0][:1] != ["f0"] or len(lines[0]) != 2 or len(lines) < 2:
            raise MeasureError("needs an f0 line and a line for each mode")
        if not NUMBER.fullmatch(lines[0][1]) or not float(lines[0][1]) > 0:
            raise MeasureError("needs a positive f0")
        cases = {}
        for words in lines[1:]:
            text = " ".join(words)
            if len(words) < 5 or not NUMBER.fullmatch(words[1]) or not all(word.isdigit() for word in words[2:]):
                raise MeasureError(f"has a line that is not a mode, a frequency, periods and levels: {text}")
            frequency, settle, periods = float(words[1]), int(words[2]), int(words[3])
            levels = [int(word) for word in words[4:]]
            if not frequency > 0 or not periods > 0 or not levels[0] > 0 or levels != sorted(set(levels)) \
                    or words[0] in cases:
                raise MeasureError(f"needs a positive frequency and periods, rising levels and each mode once: {text}")
            cases[words[0]] = (frequency, settle, periods, levels)
    return float(lines[0][1]), cases


def swing_range(folder):
    f0, cases = range_setup(folder / "swing_range.txt")
    figures = {"f0_mhz": f0 / 1e6}
    for mode, (frequency, settle, periods, levels) in cases.items():
        figures[f"f_{mode}_mhz"] = frequency / 1e6

        # the range ends below the first level that misses, so a level above a miss never counts;
        # a miss at the smallest level leaves a range under the sweep, printed as 0
        held, missed = 0, False
        for level in levels:
            thd_dbc, fundamental = distortion(folder / f"swing_range_{mode}_{level}.txt", frequency, level,
                                              periods, settle)
            figures[f"thd_{mode}_{level}mvpp_dbc"] = thd_dbc
            figures[f"fundamental_{mode}_{level}mvpp_v"] = fundamental
            missed = missed or thd_dbc > RANGE_THD_DBC
            if not missed:
                held = level
        figures[f"range_{mode}_mvpp"] = held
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


def loop_gain(folder, name, state):
    """Frequency and return ratio of one loop break, from its voltage run and its current run."""
    voltage, current = (folder / f"loop_{name}_{state}_{run}.txt" for run in ("v", "i"))
    with reading(voltage):
        frequency, h = read_transfer(voltage)
    with reading(current):
        frequency_i, ti = read_transfer(current)
        if frequency_i.shape != frequency.shape or not np.allclose(frequency_i, frequency, rtol=1e-9):
            raise MeasureError(f"frequencies differ from those of {voltage.name}")
    return frequency, measure.return_ratio(-h, ti)


def loops(folder):
    margins = {}
    for name in LOOPS:
        for state in STATES:
            frequency, loop = loop_gain(folder, name, state)
            with prefixed(f"loop_{name}_{state}"):
                margins[name, state] = measure.phase_margin(frequency, loop)

    figures = {"pm_min_deg": min(margin for _, margin in margins.values())}
    for (name, state), (crossover, margin) in margins.items():
        figures[f"pm_{name}_{state}_deg"] = margin
        figures[f"fc_{name}_{state}_mhz"] = crossover / 1e6
    return figures


# q5 step: band around the final value, and the stretch that must stay in it at the end of a window
STEP_BAND = 1e-3
STEP_HOLD = 2e-6
STEP_GUARD = 0.1e-6
STEP_LEAST_SWING = 1.0


def q5_step(folder):
    path = folder / "q5_step.txt"
    with reading(path):
        time, vectors = read_transient(path, vectors=2)
        vout, q5 = vectors[:, 0], vectors[:, 1]

        # q5 edges at mid swing
        swing = q5.max() - q5.min()
        if swing < STEP_LEAST_SWING:
            raise MeasureError(f"q5 swings {swing:.3g} V, needs {STEP_LEAST_SWING:g} V")
        high = q5 > q5.min() + swing / 2
        edges = []
        for index in np.nonzero(high[1:] != high[:-1])[0]:
            share = (q5.min() + swing / 2 - q5[index]) / (q5[index + 1] - q5[index])
            edges.append((time[index] + share * (time[index + 1] - time[index]), bool(high[index + 1])))
        if sorted(rising for _, rising in edges) != [False, True]:
            raise MeasureError(f"needs one rising and one falling q5 edge, found {len(edges)} edges")

        def mean(start, stop):
            inside = (time >= start) & (time <= stop)
            if np.count_nonzero(inside) < 2:
                raise MeasureError(f"fewer than two samples from {1e6 * start:.4g} to {1e6 * stop:.4g} us")
            return float(np.mean(vout[inside])), inside

        # rest before the first edge
        first = edges[0][0]
        if time[0] > first - STEP_GUARD - STEP_HOLD:
            raise MeasureError(f"record starts {1e6 * (first - time[0]):.3g} us before the first edge, "
                               f"needs {1e6 * (STEP_GUARD + STEP_HOLD):g} us")
        rest, inside = mean(first - STEP_GUARD - STEP_HOLD, first - STEP_GUARD)
        if np.any(np.abs(vout[inside] - rest) > STEP_BAND):
            raise MeasureError("vout is not at rest before the first edge")

        figures = {}
        for number, (edge, rising) in enumerate(edges):
            state = "q5hi" if rising else "q5lo"
            end = edges[number + 1][0] - STEP_GUARD if number + 1 < len(edges) else time[-1]
            if end - edge < 2 * STEP_HOLD:
                raise MeasureError(f"{1e6 * (end - edge):.3g} us after the edge to {state}, "
                                   f"needs {1e6 * 2 * STEP_HOLD:g} us")

            # glitch from the rest before the edge, settling to the mean of the window's last stretch
            window = (time >= edge - STEP_GUARD) & (time <= end)
            glitch = float(np.max(np.abs(vout[window] - rest)))
            final, tail = mean(end - STEP_HOLD, end)
            outside = np.nonzero(window & (np.abs(vout - final) > STEP_BAND))[0]
            if outside.size and (tail[outside[-1]] or outside[-1] + 1 >= len(time)):
                raise MeasureError(f"vout leaves {1e3 * STEP_BAND:g} mV of its final value in the last "
                                   f"{1e6 * STEP_HOLD:g} us after the edge to {state}, so it never settles")
            settle = 0.0
            if outside.size:
                index = outside[-1]
                level = final + np.sign(vout[index] - final) * STEP_BAND
                share = (level - vout[index]) / (vout[index + 1] - vout[index])
                settle = max(time[index] + share * (time[index + 1] - time[index]) - edge, 0.0)

            figures[f"glitch_{state}_mv"] = 1e3 * glitch
            figures[f"settle_{state}_us"] = 1e6 * settle
            rest = final

    return {
        "glitch_mv": max(figures["glitch_q5hi_mv"], figures["glitch_q5lo_mv"]),
        "settle_us": max(figures["settle_q5hi_us"], figures["settle_q5lo_us"]),
        **figures,
    }


def noise(folder):
    path = folder / "noise_parts.txt"
    with reading(path):
        text = read_text(path)
        rootless = []
        total, blocks = measure.noise_shares(text, rootless=rootless)
        total, classes = measure.noise_shares(text, group=measure.class_of)
    figures = {f"share_{block}_uvrms": 1e6 * value for block, value in sorted(blocks.items())}
    figures.update({f"class_{name}_uvrms": 1e6 * value for name, value in sorted(classes.items())})
    # devices that ngspice printed as nan have no share; what the total holds beyond the others' is
    # theirs, in uV squared, and may be negative
    figures["rootless_devices"] = len(rootless)
    figures["rootless_power_uv2"] = 1e12 * (total**2 - sum(value**2 for value in blocks.values()))
    for name in rootless:
        print(f"note: no noise share for {name}: ngspice prints it as nan, a negative noise power", file=sys.stderr)
    return figures


BENCHES = {
    "lp": lp,
    "noise": noise,
    "bp": bp,
    "notch": notch,
    "thd": thd,
    "swing_range": swing_range,
    "modes": modes,
    "swing": swing,
    "loops": loops,
    "q5_step": q5_step,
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
