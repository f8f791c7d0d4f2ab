"""Plots and key parameters table of the datasheet, from the files of a finished sign-off run."""

import argparse
import csv
import io
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np
from matplotlib.lines import Line2D
from PIL import Image, PngImagePlugin

from biquad import MeasureError, measure, prefixed
from biquad.post import reading
from biquad.report import drawn_cells, read_values, replace_marked, row_source, source_text
from biquad.wrdata import read_table, read_text, read_transfer, read_transient

START = "<!-- key parameters: written by make datasheet -->"
END = "<!-- end of key parameters -->"

CORNERS = ("tt", "slow", "fast")
PARTS = ("modes", "bp", "noise", "thd", "yield", "table")
MISSING_SAMPLES = "run make yield first, or leave the yield plot out with --only"

SIZE = (6.4, 4.0)
DPI = 100
CORNER_COLORS = {"tt": "tab:blue", "slow": "tab:green", "fast": "tab:red"}
CORNER_STYLES = {"tt": "-", "slow": "--", "fast": ":"}
MODE_NAMES = {"lp": "lowpass", "bp": "bandpass", "hp": "highpass", "notch": "notch", "ap": "allpass"}
MODE_COLORS = {"lp": "tab:blue", "bp": "tab:orange", "hp": "tab:green", "notch": "tab:red", "ap": "tab:purple"}
BLOCK_NAMES = {"top": "filter top (R1, R2)", "bench": "testbench"}

NOISE_LOW = 1e3
NOISE_HIGH = 1e6

# the window of measure.thd: four periods of the 100 kHz tone, ten harmonics
FUNDAMENTAL = 100e3
PERIODS = 4
HARMONICS = 10
SPECTRUM_HIGH = 1.25e6

LOWPASS_GAIN_DB = 0.5
LOWPASS_Q = 0.7071
LOWPASS_Q_SPREAD = 0.15
SAMPLE_COLUMNS = ["sample", "lp_gain_db", "lp_q", "bp_q"]


def corner_folder(run, bench, corner):
    return Path(run) / "spec" / bench / corner


def run_source(values, drawn):
    """The netlist of every row of a run, in the words of the README table."""
    netlists = {entry[2] for row in values.values() for entry in row.values()}
    if len(netlists) != 1:
        raise ValueError(f"the run mixes netlists {sorted(netlists)}")
    return source_text(netlists.pop(), drawn)


def figure(title):
    fig, axes = plt.subplots(figsize=SIZE, dpi=DPI, layout="constrained")
    axes.set_title(title, fontsize=9)
    return fig, axes


def finish(fig, axes, path, xlabel, ylabel):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, linewidth=0.3)
    save(fig, path)


def save(fig, path):
    # a palette of 64 colors keeps each plot well under 60 kB, where true color takes up to 80 kB
    buffer = io.BytesIO()
    fig.savefig(buffer, format="png", dpi=DPI)
    plt.close(fig)
    info = PngImagePlugin.PngInfo()
    info.add_text("Software", "make datasheet (biquad/datasheet.py)")
    Image.open(buffer).convert("RGB").quantize(colors=64).save(path, optimize=True, pnginfo=info)


def magnitude(path):
    with reading(path):
        frequency, h = read_transfer(path)
        return frequency, measure.db(h)


# modes and bandpass


def plot_modes(run, source, path):
    fig, axes = figure(f"Five modes at Q 0.707, tt, slow and fast ({source})")
    for corner in CORNERS:
        for mode, name in MODE_NAMES.items():
            with prefixed(corner):
                frequency, gain = magnitude(corner_folder(run, "modes", corner) / f"mode_{mode}.txt")
            axes.semilogx(frequency, gain, CORNER_STYLES[corner], color=MODE_COLORS[mode], linewidth=1)
    handles = [Line2D([], [], color=MODE_COLORS[mode], label=name) for mode, name in MODE_NAMES.items()]
    handles += [Line2D([], [], color="black", linestyle=CORNER_STYLES[corner], label=corner) for corner in CORNERS]
    axes.legend(handles=handles, fontsize=7, ncol=2, loc="lower right")
    axes.set_ylim(-80, 10)
    finish(fig, axes, path, "Frequency (Hz)", "Gain (dB)")


def plot_bandpass(run, source, path):
    fig, axes = figure(f"Bandpass at Q 5, tt, slow and fast ({source})")
    for corner in CORNERS:
        with prefixed(corner):
            frequency, gain = magnitude(corner_folder(run, "bp", corner) / "bp.txt")
        axes.semilogx(frequency, gain, CORNER_STYLES[corner], color=CORNER_COLORS[corner], label=corner)
    axes.legend(fontsize=8)
    axes.set_ylim(-50, 5)
    finish(fig, axes, path, "Frequency (Hz)", "Gain (dB)")


# noise


def summary_name(name):
    """The noise2 name of a noise1 vector, which noise_shares reads."""
    if name == "onoise_spectrum":
        return "onoise_total"
    return "onoise_total" + name.removeprefix("onoise")


def read_density(path):
    """Frequency, total density and density of each block, from the noise1 vectors of bench/noise.sp."""
    with reading(path):
        header = read_text(path).split("\n", 1)[0].split()
        header, data = read_table(path, "frequency", len(header))
        columns = [index for index, name in enumerate(header) if name.startswith("onoise")]
        if header.count("onoise_spectrum") != 1:
            raise MeasureError("no onoise_spectrum")
        names = [summary_name(header[index]) for index in columns]

        # each point goes through the grouping of the integrated shares, which also checks that they add up
        totals, blocks = [], {}
        for number, row in enumerate(data):
            with prefixed(f"at {row[0]:g} Hz"):
                total, shares = measure.noise_shares("\n".join(f"{name} = {row[index]:.17g}" for name, index in zip(names, columns)))
            if number and set(shares) != set(blocks):
                raise MeasureError(f"blocks change at {row[0]:g} Hz")
            totals.append(total)
            for block, share in shares.items():
                blocks.setdefault(block, []).append(share)
    return data[:, 0], np.array(totals), {block: np.array(share) for block, share in blocks.items()}


def plot_noise(run, source, path):
    frequency, total, blocks = read_density(corner_folder(run, "noise", "tt") / "noise_density.txt")
    measure.check_span(frequency, NOISE_LOW, NOISE_HIGH)
    inside = (frequency >= NOISE_LOW * (1 - measure.SPAN_TOLERANCE)) & (frequency <= NOISE_HIGH * (1 + measure.SPAN_TOLERANCE))

    fig, axes = figure(f"Output noise density, lowpass at Q 0.707, tt ({source})")
    axes.loglog(frequency[inside], 1e9 * total[inside], color="black", linewidth=2, label="total")
    for block in sorted(blocks, key=lambda name: -np.sum(blocks[name][inside] ** 2)):
        axes.loglog(frequency[inside], 1e9 * blocks[block][inside], linewidth=1, label=BLOCK_NAMES.get(block, block))
    axes.legend(fontsize=7, ncol=2)
    axes.set_xlim(NOISE_LOW, NOISE_HIGH)
    finish(fig, axes, path, "Frequency (Hz)", "Output noise (nV/\u221aHz)")


# distortion


def spectrum(path):
    """Bin frequencies, bin amplitudes and harmonic amplitudes of the THD record, in the window of measure.thd."""
    with reading(path):
        time, vectors = read_transient(path)
        value = vectors[:, 0]
        amplitudes = measure.harmonics(time, value, FUNDAMENTAL, PERIODS, HARMONICS)

        # every bin of the same window: its own length taken as the period of the fundamental
        bins = int(SPECTRUM_HIGH * PERIODS / FUNDAMENTAL)
        spacing = FUNDAMENTAL / PERIODS
        levels = measure.harmonics(time, value, spacing, 1, bins, 256 * PERIODS)
        if not np.allclose(levels[PERIODS - 1 : PERIODS * HARMONICS : PERIODS], amplitudes, rtol=1e-9, atol=0):
            raise MeasureError("spectrum bins differ from the harmonics")
    return spacing * np.arange(1, bins + 1), levels, amplitudes


def plot_thd(run, source, path):
    fig, axes = figure(f"Lowpass at 0.3 Vpp, 100 kHz, tt, slow and fast ({source})")
    for corner in CORNERS:
        with prefixed(corner):
            frequency, levels, amplitudes = spectrum(corner_folder(run, "thd", corner) / "thd.txt")
        color = CORNER_COLORS[corner]
        label = f"{corner}, THD {measure.thd(amplitudes):.1f} dBc"
        axes.plot(frequency / 1e6, measure.db(levels / amplitudes[0]), CORNER_STYLES[corner], color=color, linewidth=0.8, label=label)
        harmonic = FUNDAMENTAL * np.arange(1, HARMONICS + 1)
        axes.plot(harmonic / 1e6, measure.db(amplitudes / amplitudes[0]), "o", color=color, markersize=4, fillstyle="none")
    axes.plot([], [], "o", color="gray", fillstyle="none", label="harmonics 1 to 10")
    axes.legend(fontsize=7)
    axes.set_xlim(0, SPECTRUM_HIGH / 1e6)
    axes.set_ylim(-160, 5)
    finish(fig, axes, path, "Frequency (MHz)", "Level (dBc)")


# yield


def read_samples(path):
    """Columns of the yield run's samples file, each as an array."""
    try:
        file = open(path, newline="")
    except FileNotFoundError:
        raise ValueError(f"{path} is missing; {MISSING_SAMPLES}") from None
    with file:
        reader = csv.DictReader(file)
        if reader.fieldnames != SAMPLE_COLUMNS:
            raise ValueError(f"{path}: columns {reader.fieldnames}, expected {SAMPLE_COLUMNS}")
        columns = {name: [] for name in SAMPLE_COLUMNS[1:]}
        for line in reader:
            for name in columns:
                try:
                    columns[name].append(float(line[name]))
                except (TypeError, ValueError):
                    raise ValueError(f"{path}: sample {line['sample']}: {name} {line[name]!r} is no number") from None
    if not columns["lp_q"]:
        raise ValueError(f"{path} holds no sample")
    data = {name: np.array(values) for name, values in columns.items()}
    if not all(np.all(np.isfinite(values)) for values in data.values()):
        raise ValueError(f"{path} holds a value that is not finite")
    return data


def plot_yield(samples_path, limits, path):
    samples = read_samples(samples_path)
    bandpass = next(spec for spec in limits if spec["name"] == "bp_q")
    panels = [
        ("lp_gain_db", "Lowpass gain at 1 kHz (dB)", [-LOWPASS_GAIN_DB, LOWPASS_GAIN_DB]),
        ("lp_q", "Lowpass Q", [LOWPASS_Q * (1 - LOWPASS_Q_SPREAD), LOWPASS_Q * (1 + LOWPASS_Q_SPREAD)]),
        ("bp_q", "Bandpass Q", [bandpass["min"], bandpass["max"]]),
    ]
    count = len(samples["lp_q"])
    fig, all_axes = plt.subplots(1, 3, figsize=SIZE, dpi=DPI, layout="constrained")
    fig.suptitle(f"Mismatch yield, {count} samples of make yield", fontsize=9)
    for axes, (name, label, bounds) in zip(all_axes, panels):
        counts = axes.hist(samples[name], bins=20, color="tab:blue", label="samples")[0]
        for number, bound in enumerate(bounds):
            axes.axvline(bound, color="tab:red", linestyle="--", label="limits" if number == 0 else None)
        low = min(samples[name].min(), bounds[0])
        high = max(samples[name].max(), bounds[1])
        axes.set_xlim(low - 0.1 * (high - low), high + 0.1 * (high - low))
        axes.set_ylim(0, 1.3 * counts.max())
        axes.set_xlabel(label, fontsize=8)
        axes.tick_params(labelsize=7)
        axes.legend(fontsize=7, loc="upper center")
    all_axes[0].set_ylabel("Samples")
    save(fig, path)


# key parameters


def key_parameters(specs, values, drawn=()):
    """Min, typ and max over the corners of every specification row that a run measured."""
    lines = [
        "| Row | Parameter | Min | Typ | Max | Unit | Corners | Source |",
        "|---|---|---|---|---|---|---|---|",
    ]
    names = {spec["name"] for spec in specs}
    unknown = [name for name in values if name not in names]
    if unknown:
        raise ValueError(f"{', '.join(unknown)} not among the [[spec]] rows")

    for spec in specs:
        name = spec["name"]
        if name not in values:
            continue
        found = values[name]
        empty = [where for where, entry in found.items() if entry[0] is None]
        if empty:
            raise ValueError(f"{name} has no value at {', '.join(empty)}")

        if sorted(found) == sorted(CORNERS):
            figures = [found[corner][0] for corner in CORNERS]
            low, typical, high = f"{min(figures):.4g}", f"{found['tt'][0]:.4g}", f"{max(figures):.4g}"
            where = ", ".join(CORNERS)
        elif len(found) == 1:
            where = next(iter(found))
            low, typical, high = "", f"{found[where][0]:.4g}", ""
        else:
            raise ValueError(f"{name} is given at {', '.join(found)}, expected tt, slow and fast or one place")

        units = {entry[1] for entry in found.values()}
        if len(units) != 1:
            raise ValueError(f"{name} changes its unit between corners")
        sources = " / ".join(sorted({row_source(spec, entry[2], drawn) for entry in found.values()}))
        lines.append(
            f"| {name} | {spec.get('about', '')} | {low} | {typical} | {high} | {units.pop()} | {where} | {sources} |"
        )
    return "\n".join(lines)


def write_table(document, specs, values, drawn):
    if not replace_marked(document, START, END, key_parameters(specs, values, drawn)):
        raise ValueError(f"{document} has no key parameters markers")


def part_list(text):
    parts = [part.strip() for part in text.split(",") if part.strip()]
    unknown = [part for part in parts if part not in PARTS]
    if unknown or not parts:
        raise argparse.ArgumentTypeError(f"choose from {', '.join(PARTS)}")
    return parts


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m biquad.datasheet", description=__doc__)
    parser.add_argument("--run", default="build/signoff/biquad", help="folder of a finished sign-off run")
    parser.add_argument("--samples", default="build/yield/samples.csv", help="samples of the yield run")
    parser.add_argument("--limits", default="signoff/biquad.limits.toml")
    parser.add_argument("--config", default="signoff/biquad.toml")
    parser.add_argument("--doc", default="doc", help="folder of the plots")
    parser.add_argument("--datasheet", default="doc/datasheet.md")
    parser.add_argument("--only", type=part_list, default=list(PARTS), help=f"some of {','.join(PARTS)}")
    args = parser.parse_args(argv)

    doc = Path(args.doc)
    for part in args.only:
        try:
            specs = tomllib.loads(Path(args.limits).read_text())["spec"]
            drawn = drawn_cells(args.config)
            if part == "yield":
                plot_yield(args.samples, specs, doc / "yield.png")
                continue
            values = read_values(Path(args.run) / "spec" / "values.csv")
            if part == "table":
                write_table(args.datasheet, specs, values, drawn)
                continue
            plots = {"modes": plot_modes, "bp": plot_bandpass, "noise": plot_noise, "thd": plot_thd}
            plots[part](args.run, run_source(values, drawn), doc / f"{part}.png")
        except (MeasureError, ValueError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
            print(f"biquad.datasheet {part}: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
