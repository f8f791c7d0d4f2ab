"""f0 trim on the transistor filter: the code search, the sweep of every code, and the drift of a held code."""

import argparse
import sys
from pathlib import Path

import numpy as np

from biquad import MeasureError, measure, prefixed
from biquad.model import CELLS, cell_names, compose, run, signoff_environment
from biquad.post import figure_lines
from biquad.wrdata import read_transfer

ROOT = Path(__file__).resolve().parent.parent
LOWPASS_DECK = ROOT / "bench" / "lp.sp"
BANDPASS_DECK = ROOT / "bench" / "bp.sp"

CODES = 32
DEFAULT_CODE = 16
TARGET_HZ = 1e6
TRIM_TEMP = 27
DRIFT_TEMPS = (-40, 85)
LOWPASS_Q, BANDPASS_Q = 0.7071, 5


def code_deck(deck, header, netlist, cells, codes, temp=None):
    """The deck's own analysis once for each code, the taps switched between runs by their gains."""
    lines = compose(deck, header, netlist, cells)
    start = next(index for index, line in enumerate(lines) if line.strip().lower() == ".control")
    end = next(index for index, line in enumerate(lines) if line.strip().lower() == ".endc")
    body = lines[start + 1:end]
    if not any(line.split()[:1] == ["wrdata"] for line in body):
        raise MeasureError(f"{deck.name} writes no data")

    control, previous = [], DEFAULT_CODE
    for code in codes:
        # code.sp ties the default; only the two taps that change are altered
        if code != previous:
            control += [f"alter @etap{previous}[gain]=0", f"alter @etap{code}[gain]=1"]
        for line in body:
            words = line.split()
            if words[:1] == ["wrdata"]:
                stem = Path(words[1]).stem
                line = " ".join(["wrdata", f"{stem}_{code}.txt", *words[2:]])
            control.append(line)
        previous = code

    # a temperature given here comes after the corner's, so it is the one that holds
    tail = [f".temp {temp}"] if temp is not None else []
    return [*lines[:start + 1], *control, *lines[end:-1], *tail, lines[-1]]


class Filter:
    """Runs of one deck at the corner that signoff gives, kept by code."""

    def __init__(self, folder, header, netlist, cells, temp=None):
        self.folder, self.header, self.netlist, self.cells, self.temp = folder, header, netlist, cells, temp
        self.lowpass_fits = {}

    def runs(self, deck, stem, codes, name):
        lines = code_deck(deck, self.header, self.netlist, self.cells, codes, self.temp)
        run(lines, self.folder, name)
        out = {}
        for code in codes:
            path = self.folder / f"{stem}_{code}.txt"
            with prefixed(path.name):
                out[code] = read_transfer(path)
        return out

    def lowpass(self, codes):
        missing = [code for code in codes if code not in self.lowpass_fits]
        if missing:
            name = "lp_" + "_".join(str(code) for code in missing)
            for code, transfer in self.runs(LOWPASS_DECK, "lp", missing, name).items():
                with prefixed(f"lowpass at code {code}"):
                    self.lowpass_fits[code] = measure.fit_lowpass(*transfer)
        return [self.lowpass_fits[code] for code in codes]

    def f0(self, code):
        return self.lowpass([code])[0].f0

    def bandpass_q(self, codes):
        name = "bp_" + "_".join(str(code) for code in codes)
        out = []
        for code, transfer in self.runs(BANDPASS_DECK, "bp", codes, name).items():
            with prefixed(f"bandpass at code {code}"):
                out.append(measure.bandpass(*transfer).q)
        return out


def search(circuit, target=TARGET_HZ):
    """Bisection for the code whose lowpass f0 lies nearest the target; f0 falls as the code rises."""
    low, high = 0, CODES - 1
    probe = DEFAULT_CODE
    while high - low > 1:
        if circuit.f0(probe) > target:
            low = probe
        else:
            high = probe
        probe = (low + high) // 2
    return min((low, high), key=lambda code: abs(np.log(circuit.f0(code) / target)))


def search_bench(circuit):
    code = search(circuit)
    f0 = circuit.f0(code)
    low_q, high_q = (fit.q for fit in circuit.lowpass([0, CODES - 1]))
    bandpass = circuit.bandpass_q([0, DEFAULT_CODE, CODES - 1])
    return {
        "code": code,
        "f0_mhz": f0 / 1e6,
        "err_pct": 100 * (f0 / TARGET_HZ - 1),
        "default_f0_mhz": circuit.f0(DEFAULT_CODE) / 1e6,
        "lp_q_code0": low_q,
        "lp_q_code31": high_q,
        "bp_q_code0": bandpass[0],
        "bp_q_code16": bandpass[1],
        "bp_q_code31": bandpass[2],
        "lp_q_dev_pct": 100 * max(abs(q / LOWPASS_Q - 1) for q in (low_q, high_q)),
        "bp_q_dev_pct": 100 * max(abs(q / BANDPASS_Q - 1) for q in bandpass),
    }


def sweep_bench(circuit, folder):
    codes = list(range(CODES))
    fits = circuit.lowpass(codes)
    f0 = np.array([fit.f0 for fit in fits])
    table = ["code f0_hz q", *(f"{code} {fit.f0:.6g} {fit.q:.5g}" for code, fit in zip(codes, fits))]
    (folder / "sweep.txt").write_text("\n".join(table) + "\n")

    ratios = f0[1:] / f0[:-1]
    return {
        "step_max_pct": 100 * float(np.max(np.abs(ratios - 1))),
        "monotonic": int(bool(np.all(ratios < 1))),
        "f0_up_ratio": f0[0] / f0[DEFAULT_CODE],
        "f0_down_ratio": f0[-1] / f0[DEFAULT_CODE],
        "f0_code0_mhz": f0[0] / 1e6,
        "f0_code31_mhz": f0[-1] / 1e6,
    }


def drift_bench(folder, header, netlist, cells):
    """Code found at 27 C, then held while the temperature goes to each end of the range."""
    trimmed = Filter(folder / "trim", header, netlist, cells, temp=TRIM_TEMP)
    code = search(trimmed)
    figures = {"code": code, "f0_trim_mhz": trimmed.f0(code) / 1e6}
    for temp in DRIFT_TEMPS:
        held = Filter(folder / f"held_{temp}", header, netlist, cells, temp=temp)
        f0 = held.f0(code)
        place = "cold" if temp < TRIM_TEMP else "hot"
        figures[f"f0_{place}_mhz"] = f0 / 1e6
        figures[f"err_{place}_pct"] = 100 * (f0 / TARGET_HZ - 1)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m biquad.trim",
        description="Trim search, code sweep or held-code drift of the lowpass f0, at the corner that signoff gives.",
    )
    parser.add_argument("bench", choices=("search", "sweep", "drift"))
    parser.add_argument("--cells", default=CELLS, help="cells that the netlist defines")
    args = parser.parse_args(argv)

    environment = signoff_environment(parser, ("DIR", "HEADER", "NETLIST"))
    folder = Path(environment["DIR"])
    cells = cell_names(args.cells)
    header, netlist = environment["HEADER"], environment["NETLIST"]

    try:
        with np.errstate(divide="raise", over="raise", invalid="raise"):
            if args.bench == "drift":
                figures = drift_bench(folder, header, netlist, cells)
            else:
                circuit = Filter(folder, header, netlist, cells)
                figures = search_bench(circuit) if args.bench == "search" else sweep_bench(circuit, folder)
        text = figure_lines(figures)
    except (MeasureError, FloatingPointError, OSError) as error:
        print(f"biquad.trim: {error}", file=sys.stderr)
        return 1

    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
