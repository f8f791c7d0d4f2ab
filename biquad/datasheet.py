"""Plots and key parameters table of the datasheet, from the files of a finished sign-off run."""

import argparse
import csv
import io
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np
from PIL import Image, PngImagePlugin

from biquad import MeasureError, measure, prefixed
from biquad.corners import worst_corner
from biquad.post import reading
from biquad.report import (
    drawn_cells, library_cells, limit_text, load_config, netlist_text, read_values, replace_marked, row_source, run_record,
    source_text, words,
)
from biquad.trim import CODES, DEFAULT_CODE, DRIFT_TEMPS, TARGET_HZ, TRIM_TEMP
from biquad.wrdata import NUMBER, read_table, read_text, read_transfer, read_transient
from biquad.yield_estimate import parse_figures, read_figures

START = "<!-- key parameters: written by make datasheet -->"
END = "<!-- end of key parameters -->"
MODEL_START = "<!-- conveyor model: written by make datasheet -->"
MODEL_END = "<!-- end of conveyor model -->"
INPUTS_START = "<!-- input capacitance: written by make datasheet -->"
INPUTS_END = "<!-- end of input capacitance -->"
RANGE_START = "<!-- input range: written by make datasheet -->"
RANGE_END = "<!-- end of input range -->"
RANGE_MODES = {"lp": "Lowpass", "bp": "Bandpass", "hp": "Highpass", "notch": "Notch", "ap": "Allpass",
               "bp_q5": "Bandpass, q5 high"}
RANGE_FIGURES = "Every figure of the run (its post script's output):"
PSRR_START = "<!-- supply rejection: written by make datasheet -->"
PSRR_END = "<!-- end of supply rejection -->"
OFFSET_START = "<!-- output offset: written by make datasheet -->"
OFFSET_END = "<!-- end of output offset -->"
SUPPLY_START = "<!-- supply current: written by make datasheet -->"
SUPPLY_END = "<!-- end of supply current -->"
TRIM_START = "<!-- trim: written by make datasheet -->"
TRIM_END = "<!-- end of trim -->"
CROSSINGS_START = "<!-- trim at the crossings: written by make datasheet -->"
CROSSINGS_END = "<!-- end of trim at the crossings -->"

CORNERS = ("tt", "slow", "fast")
PARTS = ("modes", "bp", "noise", "thd", "yield", "table", "model", "inputs", "range", "psrr", "offset", "supply", "trim",
         "crossings")
MISSING_SAMPLES = "run make yield first, or leave the yield plot out with --only"
MISSING_RECORD = "run make lp-schematic"
MISSING_CROSSINGS = "run make crossings with the trim and trim_drift benches"

SIZE = (6.4, 4.0)
DPI = 100
CORNER_COLORS = {"tt": "tab:blue", "slow": "tab:green", "fast": "tab:red"}
CORNER_STYLES = {"tt": "-", "slow": "--", "fast": ":"}
MODE_NAMES = {"lp": "lowpass", "bp": "bandpass", "hp": "highpass", "notch": "notch", "ap": "allpass"}
MODE_LIMITS = {"lp": (-60, 10), "bp": (-60, 10), "hp": (-90, 10), "notch": (-60, 10)}
BLOCK_NAMES = {"top": "filter top (R1, R2)", "bench": "testbench"}
CORNER_MARKERS = {"tt": "o", "slow": "s", "fast": "^"}

# one colour and dash for each noise group, so that no two traces look alike even after quantizing
TRACE_COLORS = ["#1f77b4", "#ff7f0e", "#2ca02c", "#d62728", "#17becf", "#8c564b", "#e377c2", "#bcbd22", "#9467bd", "#7f7f7f"]
TRACE_DASHES = ["-", "--", "-.", ":"]

# the conveyor input behind each signal pin, as the filter top wires them, and the model's name for it
PIN_INPUTS = [
    ("vin1", "CC1 y2", "cc1_cy2_ff"),
    ("vin2", "CC2 y1", "cc2_cy1_ff"),
    ("vin3", "CC3 y1, q5 low", "cc3_cy1_ff"),
    ("vin3", "CC3 y1, q5 high", "cc3hi_cy1_ff"),
]

NOISE_LOW = 1e3
NOISE_HIGH = 1e6

# the window of measure.thd: four periods of the 100 kHz tone, ten harmonics
FUNDAMENTAL = 100e3
PERIODS = 4
HARMONICS = 10
SPECTRUM_HIGH = 1.25e6

PSRR_ROWS = {"psrr_1k": "1 kHz", "psrr_100k": "100 kHz"}
OFFSET_ROW = "offset"
OFFSET_MEAN_ROW = "offset_mean"
OFFSET_SIGMA_ROW = "offset_sigma"
SAMPLED = re.compile(r"(mean|sigma) of (\d+) samples")

# bench, figure, words and unit of each line of the supply current table
SUPPLY_FIGURES = [
    ("power", "idd_ua", "Supply current, en high, at rest", "uA"),
    ("pd", "pd_current_ua", "Supply current, en low", "uA"),
    ("wake", "wake_us", "Wake-up time, en rising to vout within 1 mV", "us"),
]

SWEEP_CORNER = "tt"
SWEEP_PLOT = "trim_f0.png"
SWEEP_COLUMNS = ["code", "f0_hz", "q"]
SWEEP_FIGURES = ["step_max_pct", "monotonic", "f0_up_ratio", "f0_down_ratio"]
TRIM_FIGURES = ["code", "f0_mhz", "err_pct", "default_f0_mhz", "lp_q_code0", "lp_q_code31", "bp_q_code0", "bp_q_code16",
                "bp_q_code31"]
DRIFT_FIGURES = ["code", "f0_trim_mhz", "f0_cold_mhz", "err_cold_pct", "f0_hot_mhz", "err_hot_pct"]

# the printed figures carry six digits, so two figures of one run agree to about 1e-5
SAME_RUN_TOLERANCE = 1e-4

LOWPASS_GAIN_DB = 0.5
LOWPASS_Q = 0.7071
LOWPASS_Q_SPREAD = 0.15
SAMPLE_COLUMNS = ["sample", "lp_gain_db", "lp_q", "bp_q"]


# the netlist that the sign-off names for a command bench's row
CONFIGURED = "configured"


def corner_folder(run, bench, corner):
    return Path(run) / "spec" / bench / corner


def run_source(values, drawn):
    """The netlist of every row of a run, in the words of the README table.

    The rows of command benches with no corners (the decoder's testbench and flow) simulate no
    netlist of the filter, and the sign-off names their source "configured"; they are left out.
    """
    netlists = {entry[2] for row in values.values() for entry in row.values()} - {CONFIGURED}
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
    # a palette of 128 colors keeps each plot under 60 kB, where true color takes up to 80 kB. with 64 the
    # median cut merged thin traces of neighbouring hues (orange and red) into one colour.
    buffer = io.BytesIO()
    fig.savefig(buffer, format="png", dpi=DPI)
    plt.close(fig)
    info = PngImagePlugin.PngInfo()
    info.add_text("Software", "make datasheet (biquad/datasheet.py)")
    Image.open(buffer).convert("RGB").quantize(colors=128).save(path, optimize=True, pnginfo=info)


def magnitude(path):
    with reading(path):
        frequency, h = read_transfer(path)
        return frequency, measure.db(h)


# modes and bandpass


def plot_modes(run, source, path):
    # one panel a mode: in a single panel the flat allpass hid under the passbands of the others
    fig, grid = plt.subplots(2, 3, figsize=(8.0, 5.6), dpi=DPI, layout="constrained", sharex=True)
    fig.suptitle(f"Five modes at Q 0.707, tt, slow and fast ({source})", fontsize=9)
    panels = grid.flat
    for mode, name in MODE_NAMES.items():
        axes = next(panels)
        for corner in CORNERS:
            with prefixed(corner):
                frequency, gain = magnitude(corner_folder(run, "modes", corner) / f"mode_{mode}.txt")
            axes.semilogx(frequency, gain, CORNER_STYLES[corner], color=CORNER_COLORS[corner], linewidth=1, label=corner)
        if mode in MODE_LIMITS:
            axes.set_ylim(*MODE_LIMITS[mode])
        else:
            low, high = axes.get_ylim()
            axes.set_ylim(min(low, -1), max(high, 1))
        axes.set_title(name, fontsize=8)
        axes.grid(True, linewidth=0.3)
        axes.tick_params(labelsize=7)
    for axes in grid[:, 0]:
        axes.set_ylabel("Gain (dB)", fontsize=8)
    for axes in grid[1]:
        axes.set_xlabel("Frequency (Hz)", fontsize=8)
    legend = next(panels)
    legend.axis("off")
    legend.legend(handles=grid[0, 0].get_legend_handles_labels()[0], fontsize=8, loc="center")
    save(fig, path)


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
        # a device's column may hold nan where ngspice found a negative noise power (measure.noise_shares)
        header, data = read_table(path, "frequency", len(header), rootless=lambda name: name.startswith("onoise.m."))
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


def trace_style(number):
    """Colour and dash of the numbered trace; colours repeat only with another dash."""
    if number >= len(TRACE_COLORS) * len(TRACE_DASHES):
        raise ValueError(f"more than {len(TRACE_COLORS) * len(TRACE_DASHES)} traces")
    turn, place = divmod(number, len(TRACE_COLORS))
    return TRACE_COLORS[place], TRACE_DASHES[(place + 3 * turn) % len(TRACE_DASHES)]


def plot_noise(run, source, path):
    frequency, total, blocks = read_density(corner_folder(run, "noise", "tt") / "noise_density.txt")
    measure.check_span(frequency, NOISE_LOW, NOISE_HIGH)
    inside = (frequency >= NOISE_LOW * (1 - measure.SPAN_TOLERANCE)) & (frequency <= NOISE_HIGH * (1 + measure.SPAN_TOLERANCE))

    fig, axes = figure(f"Output noise density, lowpass at Q 0.707, tt ({source})")
    axes.loglog(frequency[inside], 1e9 * total[inside], color="black", linewidth=2, label="total")
    for number, block in enumerate(sorted(blocks, key=lambda name: -np.sum(blocks[name][inside] ** 2))):
        color, dash = trace_style(number)
        # broken lines go over solid ones, so that two blocks of equal noise (the buffers) both show
        axes.loglog(
            frequency[inside], 1e9 * blocks[block][inside], dash, color=color, linewidth=2.2 if dash == "-" else 1.2,
            zorder=2 if dash == "-" else 3, label=BLOCK_NAMES.get(block, block),
        )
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
        color, marker = CORNER_COLORS[corner], CORNER_MARKERS[corner]
        label = f"{corner}, THD {measure.thd(amplitudes):.1f} dBc"
        axes.plot(frequency / 1e6, measure.db(levels / amplitudes[0]), CORNER_STYLES[corner], color=color, linewidth=0.8)
        harmonic = FUNDAMENTAL * np.arange(1, HARMONICS + 1)
        axes.plot(harmonic / 1e6, measure.db(amplitudes / amplitudes[0]), marker, color=color, markersize=5, fillstyle="none")
        axes.plot([], [], CORNER_STYLES[corner], marker=marker, color=color, fillstyle="none", linewidth=0.8, label=label)
    axes.plot([], [], " ", label="markers: harmonics 1 to 10")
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
    fig.suptitle(f"Mismatch yield of the conveyor model with the core's schematic, {count} samples of make yield", fontsize=9)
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


def split_place(name, where):
    """The corner of a values.csv place, and what follows it (a sample statistic)."""
    corner, _, rest = where.partition(",")
    if corner.strip() not in CORNERS:
        raise ValueError(f"{name} is given at {where!r}, not at one of {', '.join(CORNERS)}")
    return corner.strip(), rest.strip()


def key_parameters(specs, values, drawn=()):
    """Every specification row that a run measured, at each corner where it was measured."""
    lines = [
        f"| Row | Parameter | {' | '.join(CORNERS)} | Unit | Source |",
        "|---|---|" + "---|" * len(CORNERS) + "---|---|",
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

        cells = dict.fromkeys(CORNERS, "")
        if "at" in spec:
            # a row run at several values of a bench parameter ('tt order=3'): the worst of them at each corner
            groups = {}
            for where, entry in found.items():
                corner, _, setting = where.partition(" ")
                if corner not in CORNERS or not setting:
                    raise ValueError(f"{name} is given at {where!r}, not at a setting of one of {', '.join(CORNERS)}")
                groups.setdefault(corner, {})[setting] = entry[0]
            for corner, settings in groups.items():
                worst = worst_corner(settings, spec.get("min"), spec.get("max"))
                cells[corner] = f"{settings[worst]:.4g} (worst of {len(settings)}, at {worst})"
        else:
            for where, entry in found.items():
                corner, rest = split_place(name, where)
                if cells[corner]:
                    raise ValueError(f"{name} is given twice at {corner}")
                cells[corner] = f"{entry[0]:.4g}" + (f" ({rest})" if rest else "")

        expected = [corner for corner in CORNERS if corner in spec.get("corners", CORNERS)]
        given = [corner for corner in CORNERS if cells[corner]]
        if given != expected:
            raise ValueError(f"{name} is given at {', '.join(given)}, expected at {', '.join(expected)}")

        units = {entry[1] for entry in found.values()}
        if len(units) != 1:
            raise ValueError(f"{name} changes its unit between corners")
        sources = " / ".join(sorted({row_source(spec, entry[2], drawn) for entry in found.values()}))
        lines.append(f"| {name} | {spec.get('about', '')} | {' | '.join(cells.values())} | {units.pop()} | {sources} |")
    return "\n".join(lines)


def run_words(config, day, verdict):
    return f"the sign-off run of {day} (`signoff run {config}`, SIGNOFF {verdict})"


def write_table(document, specs, values, drawn, heading=""):
    text = "\n\n".join(part for part in (heading, key_parameters(specs, values, drawn)) if part)
    if not replace_marked(document, START, END, text):
        raise ValueError(f"{document} has no key parameters markers")


# conveyor model against the schematic and extracted filters


def read_schematic_record(path, cells=()):
    """Date and lowpass f0 at each corner of the record that make lp-schematic leaves."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise ValueError(f"{path} is missing; {MISSING_RECORD}") from None
    heading = re.match(r"Generated by 'make lp-schematic' on (\d{4}-\d{2}-\d{2}) ", text)
    if not heading:
        raise ValueError(f"{path}: no dated heading of make lp-schematic")

    f0 = {}
    for netlist, value, corner in re.findall(r"^row lp_f0, \w+ on the (\S+): (\S+) MHz .* at (\S+)$", text, re.M):
        if netlist != "schematic" or corner not in CORNERS or corner in f0:
            raise ValueError(f"{path}: unexpected lp_f0 line at {corner} on the {netlist}")
        try:
            f0[corner] = float(value)
        except ValueError:
            raise ValueError(f"{path}: lp_f0 at {corner} is no number: {value!r}") from None
    missing = [corner for corner in CORNERS if corner not in f0]
    if missing:
        raise ValueError(f"{path}: no lp_f0 at {', '.join(missing)}; {MISSING_RECORD}")

    # every run must name each cell of the library as simulated from its schematic
    listed = re.findall(r"Schematic of ([^;]+);", text)
    if len(listed) != len(CORNERS):
        raise ValueError(f"{path}: {len(listed)} runs name their schematics, {len(CORNERS)} expected")
    for names in listed:
        absent = set(cells) - {name.strip() for name in names.split(",")}
        if absent:
            raise ValueError(f"{path}: a run took {', '.join(sorted(absent))} from layout")
    return heading.group(1), f0


def model_figures(run):
    figures = {}
    for corner in CORNERS:
        with prefixed(corner):
            figures[corner] = read_figures(corner_folder(run, "model", corner) / "command.log")
    return figures


def percent(value, reference):
    return 100 * (value / reference - 1)


def spread(values, unit="%"):
    low, high = min(values), max(values)
    if f"{low:+.2f}" == f"{high:+.2f}":
        return f"{low:+.2f}{unit}"
    return f"{low:+.2f} to {high:+.2f}{unit}"


def model_section(models, values, record, drawn, run):
    """Model, schematic and extracted lowpass f0 at each corner, with the shifts between them."""
    record_day, schematic = record
    extracted = f"{words(drawn)} extracted" if drawn else "as signed off"
    lines = [
        f"| Corner | Filter, {extracted} | Filter, schematics | Model's filter | Model against {extracted} "
        "| Model against schematics | Model bandpass Q |",
        "|---|---|---|---|---|---|---|",
    ]
    shifts, model_errors, schematic_errors = [], [], []
    for corner in CORNERS:
        figures = models[corner]
        try:
            transistors = values["lp_f0"][corner][0]
            model, bench_transistors, bandpass = figures["f0_mhz"], figures["transistor_f0_mhz"], figures["bp_q"]
        except KeyError as error:
            raise ValueError(f"{corner}: no {error.args[0]} in the run") from None
        if transistors is None or abs(bench_transistors / transistors - 1) > 1e-4:
            raise ValueError(f"{corner}: the model bench's transistor f0 {bench_transistors:g} MHz is not the lp_f0 row's {transistors}")
        shifts.append(percent(transistors, schematic[corner]))
        model_errors.append(percent(model, transistors))
        schematic_errors.append(percent(model, schematic[corner]))
        lines.append(
            f"| {corner} | {transistors:.5g} MHz | {schematic[corner]:.5g} MHz | {model:.5g} MHz | {model_errors[-1]:+.2f}% "
            f"| {schematic_errors[-1]:+.2f}% | {bandpass:.3g} |"
        )
    cells = words(drawn) if drawn else "no cell"
    lines += [
        "",
        f"The extracted and model columns are the lp_f0 row and the `model` bench of {run}. The schematic column is "
        f"`make lp-schematic` of {record_day} (`doc/lp_schematic.txt`), the lowpass with every cell on its schematic. "
        f"The extraction of {cells} moves f0 by {spread(shifts)} against the schematic filter. The model's filter carries "
        f"the core's schematic, and it lies {spread(schematic_errors)} from the schematic filter, against "
        f"{spread(model_errors)} from the filter that the model_f0 row compares it with.",
    ]
    return "\n".join(lines)


def inputs_section(models, drawn, run):
    """Fitted y input capacitance behind each signal pin, at each corner."""
    lines = [
        f"| Pin | Conveyor input | {' | '.join(CORNERS)} | Unit |",
        "|---|---|" + "---|" * len(CORNERS) + "---|",
    ]
    everything = []
    for pin, conveyor, name in PIN_INPUTS:
        try:
            found = [models[corner][name] for corner in CORNERS]
        except KeyError:
            raise ValueError(f"the model bench printed no {name}") from None
        everything += found
        lines.append(f"| {pin} | {conveyor} | {' | '.join(f'{value:.3g}' for value in found)} | fF |")
    netlist = "extracted layout" if "ddcc" in drawn else "schematic"
    lines += [
        "",
        f"Each figure is the y input capacitance that the `model` bench fits to the ddcc's {netlist} in {run}, "
        f"{min(everything):.3g} to {max(everything):.3g} fF in all.",
    ]
    return "\n".join(lines)


def read_range_record(path):
    """Date and figures of the record that make swing-range leaves."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise ValueError(f"{path} is missing; run make swing-range") from None
    heading = re.match(r"Generated by 'make swing-range' on (\d{4}-\d{2}-\d{2}) ", text)
    if not heading or RANGE_FIGURES not in text:
        raise ValueError(f"{path}: no dated heading of make swing-range, or no figures")
    try:
        figures = parse_figures(text.split(RANGE_FIGURES, 1)[1], f"{path}, its figures")
    except MeasureError as error:
        raise ValueError(str(error)) from None
    return heading.group(1), figures


def range_section(record_path):
    """Largest input level of each mode for THD at most -46 dBc at the slow corner, and THD at the levels swept."""
    day, figures = read_range_record(record_path)
    lines = ["| Mode | Frequency | Largest input for -46 dBc | THD at that level | THD at 0.3 Vpp |",
             "|---|---|---|---|---|"]
    for mode, name in RANGE_MODES.items():
        try:
            frequency = figures[f"f_{mode}_mhz"]
            held = int(figures[f"range_{mode}_mvpp"])
        except KeyError:
            raise ValueError(f"{record_path}: no range of {mode}") from None
        at_range = f"{figures[f'thd_{mode}_{held}mvpp_dbc']:.1f} dBc" if held else "under the sweep"
        at_rated = figures.get(f"thd_{mode}_300mvpp_dbc")
        rated = f"{at_rated:.1f} dBc" if at_rated is not None else "beyond the sweep"
        lines.append(f"| {name} | {frequency:.3f} MHz | {held} mVpp | {at_range} | {rated} |")
    lines += ["", f"From `make swing-range` of {day} (`doc/swing_range.txt`), slow corner, every conveyor and the "
              "core extracted, q5 low but in the last row, levels at the source."]
    return "\n".join(lines)


# figures that a bench printed at one corner


PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


def printed_figures(path):
    """Every name = value line of a bench's log (ngspice's measures and prints, or a script's figures), as text."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ValueError(f"{path}: unreadable ({error})") from None
    found = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match:
            found.setdefault(match.group(1), []).append(match.group(2))
    return found


def bench_figures(run, bench, corner, names):
    """Named figures of one bench at one corner of a run, each printed exactly once as a number."""
    folder = corner_folder(run, bench, corner)
    logs = [folder / log for log in ("command.log", "post.log", "run.log") if (folder / log).is_file()]
    if not logs:
        raise ValueError(f"{folder} holds no log: the run has no {bench} bench at {corner}")
    found = {}
    for log in logs:
        for name, values in printed_figures(log).items():
            found.setdefault(name, []).extend(values)

    figures = {}
    for name in names:
        values = found.get(name, [])
        if len(values) != 1:
            raise ValueError(f"{bench} at {corner} printed {name} {len(values)} times, expected once ({folder})")
        if not NUMBER.fullmatch(values[0]):
            raise ValueError(f"{bench} at {corner}: {name} is no number: {values[0]!r} ({folder})")
        figures[name] = float(values[0])
    return figures


def row_at_corners(values, name):
    """Value of a row at every corner, and its unit."""
    found = values.get(name)
    if not found:
        raise ValueError(f"the run has no {name} row")
    missing = [corner for corner in CORNERS if corner not in found or found[corner][0] is None]
    if missing:
        raise ValueError(f"{name} has no value at {', '.join(missing)}")
    units = {found[corner][1] for corner in CORNERS}
    if len(units) != 1:
        raise ValueError(f"{name} changes its unit between corners")
    return {corner: found[corner][0] for corner in CORNERS}, units.pop()


def sample_statistic(values, name):
    """Corner, statistic, sample count, value and unit of a row taken over mismatch samples."""
    found = values.get(name)
    if not found:
        raise ValueError(f"the run has no {name} row")
    if len(found) != 1:
        raise ValueError(f"{name} is given at {', '.join(found)}, expected at one corner")
    (where, (value, unit, _)), = found.items()
    corner, rest = split_place(name, where)
    match = SAMPLED.fullmatch(rest)
    if not match or value is None:
        raise ValueError(f"{name} at {where!r} is no statistic of samples with a value")
    return corner, match.group(1), int(match.group(2)), value, unit


def corner_header(first, last="Unit"):
    return [f"| {first} | {' | '.join(CORNERS)} | {last} |", "|---|" + "---|" * len(CORNERS) + "---|"]


def spec_named(specs, name):
    try:
        return next(spec for spec in specs if spec["name"] == name)
    except StopIteration:
        raise ValueError(f"{name} is not among the [[spec]] rows") from None


# supply rejection, offset, supply current


def psrr_section(specs, values, heading):
    """Supply rejection at each frequency and corner, with the row's limit."""
    lines = [f"| Frequency | {' | '.join(CORNERS)} | Limit | Unit |", "|---|" + "---|" * len(CORNERS) + "---|---|"]
    for name, frequency in PSRR_ROWS.items():
        spec = spec_named(specs, name)
        found, unit = row_at_corners(values, name)
        limit = limit_text(spec) + (" (target)" if spec.get("stretch") else "")
        lines.append(f"| {frequency} | {' | '.join(f'{found[corner]:.3g}' for corner in CORNERS)} | {limit} | {unit} |")
    return "\n".join([*lines, "", heading])


def offset_section(values, heading):
    """Nominal output offset at every corner, and its mean and standard deviation over mismatch samples."""
    nominal, unit = row_at_corners(values, OFFSET_ROW)
    mean_corner, mean_kind, count, mean, mean_unit = sample_statistic(values, OFFSET_MEAN_ROW)
    sigma_corner, sigma_kind, sigma_count, sigma, sigma_unit = sample_statistic(values, OFFSET_SIGMA_ROW)
    if (mean_kind, sigma_kind) != ("mean", "sigma"):
        raise ValueError(f"{OFFSET_MEAN_ROW} and {OFFSET_SIGMA_ROW} hold the {mean_kind} and the {sigma_kind}")
    if (mean_corner, count, mean_unit) != (sigma_corner, sigma_count, sigma_unit) or mean_unit != unit:
        raise ValueError(f"{OFFSET_MEAN_ROW} and {OFFSET_SIGMA_ROW} are not of the same samples and unit")

    def sampled(value):
        return " | ".join(f"{value:.3g}" if corner == mean_corner else "" for corner in CORNERS)

    lines = [
        *corner_header("Output offset"),
        f"| Nominal devices | {' | '.join(f'{nominal[corner]:.3g}' for corner in CORNERS)} | {unit} |",
        f"| Mean of {count} mismatch samples | {sampled(mean)} | {unit} |",
        f"| Standard deviation of {count} mismatch samples | {sampled(sigma)} | {unit} |",
        "",
        f"{heading} The mean and standard deviation of the {count} samples at {mean_corner} place the offset "
        f"between {mean - 3 * sigma:.3g} and {mean + 3 * sigma:.3g} {unit} at 3 sigma.",
    ]
    return "\n".join(lines)


def supply_section(run, heading):
    """Supply current with en high and low, and the wake-up time, at every corner."""
    lines = corner_header("Parameter")
    for bench, name, label, unit in SUPPLY_FIGURES:
        found = [bench_figures(run, bench, corner, [name])[name] for corner in CORNERS]
        lines.append(f"| {label} | {' | '.join(f'{value:.4g}' for value in found)} | {unit} |")
    return "\n".join([*lines, "", heading])


# trim


def read_sweep(path):
    """Code, f0 and Q of every code, from the sweep.txt that the trim_sweep bench writes."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise ValueError(f"{path} is missing: the run has no trim_sweep bench at {SWEEP_CORNER}") from None
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines or lines[0] != SWEEP_COLUMNS:
        raise ValueError(f"{path}: columns {lines[0] if lines else []}, expected {SWEEP_COLUMNS}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(SWEEP_COLUMNS) or not all(NUMBER.fullmatch(field) for field in fields):
            raise ValueError(f"{path}: line {number} is not a code, an f0 and a Q: {' '.join(fields)!r}")
        rows.append([float(field) for field in fields])
    if [row[0] for row in rows] != list(range(CODES)):
        raise ValueError(f"{path}: codes are not 0 to {CODES - 1} in order")
    data = np.array(rows)
    if np.any(data[:, 1] <= 0) or np.any(data[:, 2] <= 0):
        raise ValueError(f"{path}: an f0 or a Q is not positive")
    return data[:, 0].astype(int), data[:, 1], data[:, 2]


def agree(value, reference):
    return abs(value / reference - 1) <= SAME_RUN_TOLERANCE


def trim_section(run, heading):
    """Range and steps of the code sweep at tt, and the code that the search finds at every corner, with the sweep's plot."""
    codes, f0, q = read_sweep(corner_folder(run, "trim_sweep", SWEEP_CORNER) / "sweep.txt")
    sweep = bench_figures(run, "trim_sweep", SWEEP_CORNER, SWEEP_FIGURES)
    if not (agree(f0[0] / f0[DEFAULT_CODE], sweep["f0_up_ratio"]) and agree(f0[-1] / f0[DEFAULT_CODE], sweep["f0_down_ratio"])):
        raise ValueError("the trim_sweep bench's f0 ratios differ from its sweep.txt")
    searches = {corner: bench_figures(run, "trim", corner, TRIM_FIGURES) for corner in CORNERS}
    if not agree(searches[SWEEP_CORNER]["default_f0_mhz"] * 1e6, f0[DEFAULT_CODE]):
        raise ValueError(f"the trim bench's f0 at code {DEFAULT_CODE} differs from the trim_sweep bench's at {SWEEP_CORNER}")

    lines = [f"| Code | Lowpass f0 at {SWEEP_CORNER} | Against code {DEFAULT_CODE} | Lowpass Q |", "|---|---|---|---|"]
    for code in (0, DEFAULT_CODE, CODES - 1):
        shift = f"{percent(f0[code], f0[DEFAULT_CODE]):+.1f}%" if code != DEFAULT_CODE else "default"
        lines.append(f"| {code} | {f0[code] / 1e6:.4g} MHz | {shift} | {q[code]:.3g} |")
    falls = "falls at every step" if sweep["monotonic"] == 1 else "does not fall at every step"
    lines += [
        "",
        f"From code 0 to code {CODES - 1}, f0 {falls}, and the largest step between neighbouring codes is "
        f"{sweep['step_max_pct']:.2f}%.",
        "",
        f"| Corner | f0 at code {DEFAULT_CODE} | Code found | Trimmed f0 | Against {TARGET_HZ / 1e6:g} MHz "
        f"| Lowpass Q at codes 0 and {CODES - 1} | Bandpass Q at codes 0, {DEFAULT_CODE} and {CODES - 1} |",
        "|---|---|---|---|---|---|---|",
    ]
    for corner, found in searches.items():
        lines.append(
            f"| {corner} | {found['default_f0_mhz']:.4g} MHz | {int(found['code'])} | {found['f0_mhz']:.4g} MHz "
            f"| {found['err_pct']:+.2f}% | {found['lp_q_code0']:.3g}, {found['lp_q_code31']:.3g} "
            f"| {found['bp_q_code0']:.3g}, {found['bp_q_code16']:.3g}, {found['bp_q_code31']:.3g} |"
        )
    return "\n".join([*lines, "", heading, "", f"![lowpass f0 against the trim code]({SWEEP_PLOT})"])


def plot_trim(run, source, path):
    codes, f0, _ = read_sweep(corner_folder(run, "trim_sweep", SWEEP_CORNER) / "sweep.txt")
    fig, axes = figure(f"Lowpass f0 against the trim code, {SWEEP_CORNER} ({source})")
    axes.plot(codes, f0 / 1e6, "o-", color=CORNER_COLORS[SWEEP_CORNER], markersize=3, linewidth=1, label="f0")
    axes.axhline(TARGET_HZ / 1e6, color="tab:red", linestyle="--", linewidth=0.8, label=f"target {TARGET_HZ / 1e6:g} MHz")
    axes.axvline(DEFAULT_CODE, color="gray", linestyle=":", linewidth=0.8, label=f"default code {DEFAULT_CODE}")
    axes.set_xlim(-0.5, CODES - 0.5)
    axes.legend(fontsize=8)
    finish(fig, axes, path, "Code", "Lowpass f0 (MHz)")


# trim at the crossings, from the record of make crossings


CROSSINGS_HEADING = re.compile(
    r"Generated by 'make crossings'(?: on (\d{4}-\d{2}-\d{2}))? \(signoff sim bench/crossings\.toml, "
    r"with (.+?) where a testbench holds them"
)


def read_crossings(path, benches):
    """Date (if the heading has one), netlists and each bench's figures at each crossing, from signoff sim's lines."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise ValueError(f"{path} is missing; {MISSING_CROSSINGS}") from None
    heading = CROSSINGS_HEADING.match(text)
    if not heading:
        raise ValueError(f"{path}: no heading of make crossings")

    found = {bench: {} for bench in benches}
    for line in text.splitlines()[1:]:
        bench, _, rest = line.partition(" ")
        if bench not in found:
            continue
        corner, colon, listing = rest.partition(": ")
        if not colon or " " in corner:
            raise ValueError(f"{path}: {line!r} is no line of figures")
        if corner in found[bench]:
            raise ValueError(f"{path}: {bench} twice at {corner}")
        figures = {}
        for item in listing.split(", "):
            name, equals, value = item.partition("=")
            if not equals or not NUMBER.fullmatch(value):
                raise ValueError(f"{path}: {bench} at {corner}: {item!r} is no figure")
            figures[name] = float(value)
        found[bench][corner] = figures

    empty = [bench for bench, runs in found.items() if not runs]
    if empty:
        raise ValueError(f"{path} holds no run of {words(empty)}; {MISSING_CROSSINGS}")
    return heading.group(1), heading.group(2), found


def crossing_figures(runs, bench, corner, names):
    missing = [name for name in names if name not in runs[corner]]
    if missing:
        raise ValueError(f"{bench} at {corner} has no {', '.join(missing)}")
    return runs[corner]


def crossings_section(record_path):
    """Trim search at each crossing of the record, and the drift of a code held from 27 C wherever the record has it."""
    day, netlists, found = read_crossings(record_path, ["trim", "trim_drift"])
    lines = [
        f"| Crossing | f0 at code {DEFAULT_CODE} | Code found | Trimmed f0 | Against {TARGET_HZ / 1e6:g} MHz |",
        "|---|---|---|---|---|",
    ]
    for corner in found["trim"]:
        figures = crossing_figures(found["trim"], "trim", corner, TRIM_FIGURES)
        lines.append(
            f"| {corner} | {figures['default_f0_mhz']:.4g} MHz | {int(figures['code'])} | {figures['f0_mhz']:.4g} MHz "
            f"| {figures['err_pct']:+.2f}% |"
        )
    cold, hot = DRIFT_TEMPS
    lines += [
        "",
        f"| Corner | Code found at {TRIM_TEMP} C | f0 at {TRIM_TEMP} C | f0 at {cold} C | f0 at {hot} C |",
        "|---|---|---|---|---|",
    ]
    for corner in found["trim_drift"]:
        figures = crossing_figures(found["trim_drift"], "trim_drift", corner, DRIFT_FIGURES)
        lines.append(
            f"| {corner} | {int(figures['code'])} | {figures['f0_trim_mhz']:.4g} MHz "
            f"| {figures['f0_cold_mhz']:.4g} MHz ({figures['err_cold_pct']:+.2f}%) "
            f"| {figures['f0_hot_mhz']:.4g} MHz ({figures['err_hot_pct']:+.2f}%) |"
        )
    dated = f" of {day}" if day else ""
    lines += ["", f"From `make crossings`{dated} (`doc/crossings.txt`), with {netlists}, no mismatch samples."]
    return "\n".join(lines)


def write_section(document, start, end, text):
    if not replace_marked(document, start, end, text):
        raise ValueError(f"{document} has no markers {start}")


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
    parser.add_argument("--record", default="doc/lp_schematic.txt", help="record of make lp-schematic")
    parser.add_argument("--range", default="doc/swing_range.txt", help="record of make swing-range")
    parser.add_argument("--crossings", default="doc/crossings.txt", help="record of make crossings")
    parser.add_argument("--config", default="signoff/biquad.toml", help="configuration, with the limits it includes")
    parser.add_argument("--doc", default="doc", help="folder of the plots")
    parser.add_argument("--datasheet", default="doc/datasheet.md")
    parser.add_argument("--only", type=part_list, default=list(PARTS), help=f"some of {','.join(PARTS)}")
    args = parser.parse_args(argv)

    doc = Path(args.doc)
    for part in args.only:
        try:
            specs = load_config(args.config)["spec"]
            drawn = drawn_cells(args.config)
            if part == "yield":
                plot_yield(args.samples, specs, doc / "yield.png")
                continue
            if part == "range":
                write_section(args.datasheet, RANGE_START, RANGE_END, range_section(args.range))
                continue
            if part == "crossings":
                write_section(args.datasheet, CROSSINGS_START, CROSSINGS_END, crossings_section(args.crossings))
                continue
            day, verdict = run_record(args.run, Path(args.config).stem)
            run = run_words(args.config, day, verdict)
            values = read_values(Path(args.run) / "spec" / "values.csv")
            heading = f"From {run}, with {netlist_text(library_cells(args.config), drawn)}."
            if part == "table":
                write_table(args.datasheet, specs, values, drawn, heading)
            elif part == "model":
                record = read_schematic_record(args.record, library_cells(args.config))
                if record[0] < day:
                    raise ValueError(f"{args.record} is of {record[0]}, older than the run of {day}; {MISSING_RECORD}")
                write_section(args.datasheet, MODEL_START, MODEL_END, model_section(model_figures(args.run), values, record, drawn, run))
            elif part == "inputs":
                write_section(args.datasheet, INPUTS_START, INPUTS_END, inputs_section(model_figures(args.run), drawn, run))
            elif part == "psrr":
                write_section(args.datasheet, PSRR_START, PSRR_END, psrr_section(specs, values, heading))
            elif part == "offset":
                write_section(args.datasheet, OFFSET_START, OFFSET_END, offset_section(values, heading))
            elif part == "supply":
                write_section(args.datasheet, SUPPLY_START, SUPPLY_END, supply_section(args.run, heading))
            elif part == "trim":
                text = trim_section(args.run, heading)
                plot_trim(args.run, run_source(values, drawn), doc / SWEEP_PLOT)
                write_section(args.datasheet, TRIM_START, TRIM_END, text)
            else:
                plots = {"modes": plot_modes, "bp": plot_bandpass, "noise": plot_noise, "thd": plot_thd}
                plots[part](args.run, run_source(values, drawn), doc / f"{part}.png")
        except (MeasureError, ValueError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
            print(f"biquad.datasheet {part}: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
