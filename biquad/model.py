"""Conveyor model: parameter fits from block runs, and the filter built from the model."""

import argparse
import os
import re
import subprocess
import sys
from dataclasses import asdict, dataclass, fields
from pathlib import Path

import numpy as np

from biquad import MeasureError, measure, prefixed
from biquad.post import figure_lines
from biquad.wrdata import NUMBER, read_table, read_transfer

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "cc.osdi"
SOURCE = ROOT / "model" / "cc.va"
CONVEYORS_DECK = ROOT / "bench" / "model" / "conveyors.sp"
PASSIVES_DECK = ROOT / "bench" / "model" / "passives.sp"

# columns of each conveyor in the characterisation files, and its load
CONVEYORS = ("cc1", "cc2", "cc3", "cc3hi")
SWEEPS = ("y1", "y2", "y3", "ret", "z")

LOW_BAND = 10e3
POLE_BAND = (100e3, 3e6)
PASSIVES = (
    "r1_kohm", "r2_kohm", "r3a_kohm", "r3b_kohm", "r4_kohm", "c1_pf", "c2_pf", "c4_pf", "lead_ohm", "rca_kohm", "ca_pf",
)


@dataclass(frozen=True)
class Conveyor:
    a1: float
    a2: float
    a3: float
    beta: float
    rx: float
    lx: float
    cx: float
    go: float
    cz: float
    fp: float
    cy1: float
    cy2: float
    cy3: float


# parameter fits

def low_mean(frequency, values):
    inside = frequency <= LOW_BAND
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two points below {LOW_BAND:g} Hz")
    return complex(np.mean(values[inside]))


def band_slope(frequency, values):
    """Least-squares slope of values against angular frequency, through the origin, in the pole band."""
    low, high = POLE_BAND
    measure.check_span(frequency, low, high)
    inside = (frequency >= low) & (frequency <= high * (1 + measure.SPAN_TOLERANCE))
    if np.count_nonzero(inside) < 4:
        raise MeasureError(f"fewer than four points between {low:g} and {high:g} Hz")
    omega = 2 * np.pi * frequency[inside]
    return float(np.sum(omega * values[inside]) / np.sum(omega**2))


def current_gain(frequency, ix, iz):
    return low_mean(frequency, iz / ix).real


def x_capacitance(frequency, vx, ix, iz, beta):
    """Capacitance on x whose current z copies too: iz / beta = ix + s cx vx."""
    return band_slope(frequency, ((iz / beta - ix) / vx).imag)


def x_impedance(frequency, vx, ix, cx):
    """Rx and Lx, with the far end of the load driven and every y input still."""
    omega = 2 * np.pi * frequency
    impedance = -vx / (ix + 1j * omega * cx * vx)
    rx = low_mean(frequency, impedance).real
    if rx <= 0:
        raise MeasureError(f"x resistance {rx:g} ohm is not positive")
    return rx, band_slope(frequency, impedance.imag)


def tracking_gain(frequency, vx, ix, rx, drive=1.0):
    """Open-circuit voltage gain from one y input of unit drive, less the drop on rx."""
    return low_mean(frequency, (vx + rx * ix) / drive).real


def z_admittance(frequency, iz):
    """Go and Cz from the current into z, with z driven by a unit source (iz flows out of z)."""
    admittance = -iz
    return low_mean(frequency, admittance).real, band_slope(frequency, admittance.imag)


def input_capacitance(frequency, iy, drive=1.0):
    return band_slope(frequency, (iy / drive).imag)


def follower_pole(frequency, vx, ix, rx, lx, cx, alpha):
    """Pole of alpha / (1 + s tau), the open-circuit gain behind rx + s lx, from a loaded run."""
    omega = 2 * np.pi * frequency
    source = vx + (rx + 1j * omega * lx) * (ix + 1j * omega * cx * vx)
    tau = band_slope(frequency, (alpha / source).imag)
    if tau <= 0:
        raise MeasureError(f"follower leads (tau {tau:g} s)")
    return 1 / (2 * np.pi * tau)


def read_sweep(path):
    names = [f"{quantity}{index}" for index in range(1, len(CONVEYORS) + 1) for quantity in ("vx", "ix", "iz", "iy")]
    header, data = read_table(path, "frequency", 1 + 2 * len(names))
    frequency = data[:, 0]
    return frequency, {name: data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k, name in enumerate(names)}


def fit_conveyors(folder):
    sweeps = {}
    for sweep in SWEEPS:
        path = Path(folder) / f"conveyors_{sweep}.txt"
        with prefixed(path.name):
            sweeps[sweep] = read_sweep(path)

    conveyors = {}
    for index, name in enumerate(CONVEYORS, start=1):
        def column(sweep, quantity):
            frequency, vectors = sweeps[sweep]
            return frequency, vectors[f"{quantity}{index}"]

        with prefixed(name):
            frequency, vx = column("y1", "vx")
            ix, iz = column("y1", "ix")[1], column("y1", "iz")[1]
            beta = current_gain(frequency, ix, iz)
            cx = x_capacitance(frequency, vx, ix, iz, beta)

            frequency, vx = column("ret", "vx")
            rx, lx = x_impedance(frequency, vx, column("ret", "ix")[1], cx)

            gains, inputs = {}, {}
            for sweep in ("y1", "y2", "y3"):
                frequency, vx = column(sweep, "vx")
                gains[sweep] = tracking_gain(frequency, vx, column(sweep, "ix")[1], rx)
                inputs[sweep] = input_capacitance(frequency, column(sweep, "iy")[1])

            frequency, vx = column("y1", "vx")
            fp = follower_pole(frequency, vx, ix, rx, lx, cx, gains["y1"])

            frequency, iz = column("z", "iz")
            go, cz = z_admittance(frequency, iz)

        conveyors[name] = Conveyor(
            a1=gains["y1"], a2=-gains["y2"], a3=gains["y3"], beta=beta, rx=rx, lx=lx, cx=cx, go=go, cz=cz, fp=fp,
            cy1=inputs["y1"], cy2=inputs["y2"], cy3=inputs["y3"],
        )
    return conveyors


# decks

def inline(path, seen=()):
    """Deck text with its includes read in and its own model library calls left out."""
    if path in seen:
        raise MeasureError(f"{path.name} includes itself")
    out = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".lib":
            continue
        if words and words[0].lower() == ".include":
            out.extend(inline((path.parent / words[1].strip("'\"")).resolve(), (*seen, path)))
            continue
        out.append(line)
    return out


def drop_subckts(lines, names):
    out, skipping = [], None
    for line in lines:
        words = line.lower().split()
        if skipping is None and len(words) > 1 and words[0] == ".subckt" and words[1] in names:
            skipping = words[1]
        elif skipping is not None and words and words[0] == ".ends":
            skipping = None
        elif skipping is None:
            out.append(line)
    if skipping is not None:
        raise MeasureError(f"subcircuit {skipping} has no .ends")
    return out


def swap_cells(lines, swaps):
    """Give each named instance another subcircuit; each must occur exactly once."""
    out, found = [], dict.fromkeys(swaps, 0)
    for line in lines:
        words = line.split()
        if words and words[0].lower() in swaps:
            found[words[0].lower()] += 1
            line = " ".join([*words[:-1], swaps[words[0].lower()]])
        out.append(line)
    for instance, count in found.items():
        if count != 1:
            raise MeasureError(f"instance {instance} found {count} times")
    return out


def compose(deck, header, netlist, cells, osdi=None, extra=()):
    """A deck as signoff composes its own: header and cell netlist first, listed cells dropped."""
    body = inline(deck.resolve())
    title, body = body[0], drop_subckts(body[1:], cells)

    # the corner's parameters come again at the end, so that they win over the deck's defaults
    corner = [line for line in Path(header).read_text().splitlines() if line.lower().startswith(".param")]

    lines = [title, f".include {header}", f".include {netlist}", *extra]
    for line in body:
        if line.strip().lower() == ".end":
            break
        lines.append(line)
        if osdi and line.strip().lower() == ".control":
            lines.append(f"pre_osdi {osdi}")
    return [*lines, *corner, ".end"]


def model_card(name, conveyor, vcm):
    values = " ".join(f"{key}={value:.9g}" for key, value in asdict(conveyor).items())
    return [
        f".subckt {name}_model y1 y2 y3 x xs z vbn vbp vbpc vdd vss",
        f"ncc y1 y2 y3 x z {name}_card",
        f".ends {name}_model",
        f".model {name}_card cc {values} vcm={vcm:g}",
    ]


def model_filter(deck, header, netlist, cells, conveyors, cc3, vcm):
    """The filter with its three conveyors from the model, every other device as drawn."""
    core = inline(ROOT / "circuit" / "core.sp")
    core = [re.sub(r"^(\.subckt|\.ends)\s+core\b", r"\1 core_model", line) for line in core]
    core = swap_cells(core, {"xcc2": "cc2_model"})

    extra = []
    for name in ("cc1", "cc2"):
        extra += model_card(name, conveyors[name], vcm)
    extra += model_card("cc3", conveyors[cc3], vcm)
    lines = compose(deck, header, netlist, cells, osdi=OSDI, extra=extra + core)
    return swap_cells(lines, {"xcc1": "cc1_model", "xcc3": "cc3_model", "xcore": "core_model"})


# runs

def run(lines, folder, name):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise MeasureError(f"ngspice on {deck.name} exited with {result.returncode} (see {log})")
    for line in text.splitlines():
        if re.match(r"\s*(error|fatal)", line, re.IGNORECASE):
            raise MeasureError(f"{deck.name}: {line.strip()}")
    return text


def printed(text, names):
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{name}\s*=\s*(\S+)", text, re.MULTILINE)
        if len(found) != 1 or not NUMBER.fullmatch(found[0]):
            raise MeasureError(f"{name} printed {len(found)} times, or not as a number")
        values[name] = float(found[0])
    return values


def lowpass(folder):
    path = folder / "lp.txt"
    with prefixed(path):
        return measure.fit_lowpass(*read_transfer(path))


def bandpass_q(folder):
    path = folder / "bp.txt"
    with prefixed(path):
        return measure.bandpass(*read_transfer(path)).q


def check_osdi():
    if not OSDI.exists():
        raise MeasureError(f"{OSDI} is missing (make model)")
    if OSDI.stat().st_mtime < SOURCE.stat().st_mtime:
        raise MeasureError(f"{OSDI} is older than {SOURCE.name} (make model)")


# printed name and scale of each parameter
UNITS = {
    "rx": ("rx_ohm", 1.0),
    "lx": ("lx_uh", 1e6),
    "cx": ("cx_ff", 1e15),
    "go": ("go_ns", 1e9),
    "cz": ("cz_ff", 1e15),
    "fp": ("fp_mhz", 1e-6),
    "cy1": ("cy1_ff", 1e15),
    "cy2": ("cy2_ff", 1e15),
    "cy3": ("cy3_ff", 1e15),
}


def figure_name(field):
    return UNITS.get(field, (field, 1.0))


def conveyor_figures(conveyors):
    figures = {}
    for name, conveyor in conveyors.items():
        for field, value in asdict(conveyor).items():
            printed_name, scale = figure_name(field)
            figures[f"{name}_{printed_name}"] = scale * value
    return figures


def conveyor_from_figures(figures, name):
    values = {}
    for field in fields(Conveyor):
        printed_name, scale = figure_name(field.name)
        values[field.name] = figures[f"{name}_{printed_name}"] / scale
    return Conveyor(**values)


def characterise(folder, header, netlist, cells):
    run(compose(CONVEYORS_DECK, header, netlist, cells), folder, "conveyors")
    return fit_conveyors(folder)


def model_bench(folder, header, netlist, cells, vcm):
    check_osdi()
    conveyors = characterise(folder, header, netlist, cells)
    figures = conveyor_figures(conveyors)

    lp_deck, bp_deck = ROOT / "bench" / "lp.sp", ROOT / "bench" / "bp.sp"
    run(compose(lp_deck, header, netlist, cells), folder / "transistors", "lp")
    run(model_filter(lp_deck, header, netlist, cells, conveyors, "cc3", vcm), folder / "model", "lp")
    run(model_filter(bp_deck, header, netlist, cells, conveyors, "cc3hi", vcm), folder / "model", "bp")

    transistors, model = lowpass(folder / "transistors"), lowpass(folder / "model")
    frequency, h = read_transfer(folder / "model" / "lp.txt")
    figures.update(
        f0_err_pct=abs(100 * (model.f0 / transistors.f0 - 1)),
        f0_mhz=model.f0 / 1e6,
        q=model.q,
        gain_db=measure.gain_at(frequency, h, 1e3),
        bp_q=bandpass_q(folder / "model"),
        transistor_f0_mhz=transistors.f0 / 1e6,
        transistor_q=transistors.q,
    )
    return figures


def spread_bench(folder, header, netlist, cells):
    figures = conveyor_figures(characterise(folder, header, netlist, cells))
    text = run(compose(PASSIVES_DECK, header, netlist, cells), folder, "passives")
    figures.update(printed(text, PASSIVES))
    return figures


# the cells that the filter's sign-off netlist defines
CELLS = "bias,ddcc,core,buffer,passives"


def signoff_environment(parser, keys):
    """The SIGNOFF_ variables that a command bench runs under; a usage error if one is not set."""
    try:
        return {key: os.environ[f"SIGNOFF_{key}"] for key in keys}
    except KeyError as error:
        parser.error(f"{error.args[0]} is not set: run under signoff")


def cell_names(text):
    """The cells of a --cells option."""
    return {cell.strip().lower() for cell in text.split(",")}


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m biquad.model",
        description="Fit the conveyor model at the corner that signoff gives, and compare its filter with the transistors'.",
    )
    parser.add_argument("--spread", action="store_true", help="block and passive runs only, for the mismatch spreads")
    parser.add_argument("--cells", default=CELLS, help="cells that the netlist defines")
    args = parser.parse_args(argv)

    environment = signoff_environment(parser, ("DIR", "HEADER", "NETLIST", "VCM"))
    folder = Path(environment["DIR"])
    cells = cell_names(args.cells)

    try:
        with np.errstate(divide="raise", over="raise", invalid="raise"):
            if args.spread:
                figures = spread_bench(folder, environment["HEADER"], environment["NETLIST"], cells)
            else:
                figures = model_bench(
                    folder, environment["HEADER"], environment["NETLIST"], cells, float(environment["VCM"])
                )
        text = figure_lines(figures)
    except (MeasureError, FloatingPointError, OSError) as error:
        print(f"biquad.model: {error}", file=sys.stderr)
        return 1

    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
