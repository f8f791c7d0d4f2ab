"""Trim decoder: its testbench under Icarus Verilog, its OpenROAD flow on sky130hd, and the lowpass
that it trims in a mixed-signal run."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import numpy as np

from biquad import MeasureError, measure, prefixed
from biquad import wrdata
from biquad.wrdata import read_transient

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "trim_ctrl.sv", ROOT / "rtl" / "trim_ctrl_tb.sv"]
FLOW_CONFIG = ROOT / "flow" / "config.mk"
HOLD_SUPPLY = ROOT / "flow" / "hold_supply.tcl"
DESIGN = "trim_ctrl"
PLATFORM = "sky130hd"

SUPPLY_TOP_V = 1.98

# tones of the mixed-signal deck: one period of the 50 kHz grid after 10 us of settling
TONE_GRID_HZ = 50e3
MIN_TONES = 12

NUMBER = wrdata.NUMBER.pattern


class ToolError(Exception):
    """A tool that is missing, or that failed."""


def require(*tools):
    missing = [tool for tool in tools if shutil.which(tool) is None]
    if missing:
        raise ToolError(f"missing tool: {', '.join(missing)}")


def run(command, log, cwd=None, env=None):
    with open(log, "w") as file:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=file, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = "\n".join(Path(log).read_text(errors="replace").splitlines()[-20:])
        raise ToolError(f"{command[0]} exited with {result.returncode} (log {log}):\n{tail}")


def one_match(pattern, text, label):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"{label}: {len(found)} matches of {pattern!r}, expected one")
    return found[0]


# testbench

def simulate(folder, sources=SOURCES):
    require("iverilog", "vvp")
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "trim_ctrl_tb.vvp"

    compile_log = folder / "iverilog.log"
    run(["iverilog", "-g2012", "-Wall", "-o", str(image), *map(str, sources)], compile_log)
    warnings = [line for line in compile_log.read_text().splitlines() if "warning" in line.lower()]
    if warnings:
        raise ToolError(f"iverilog warns (log {compile_log}): {warnings[0]}")

    log = folder / "vvp.log"
    run(["vvp", "-n", str(image)], log, cwd=folder)
    text = log.read_text()
    if "$finish called" not in text:
        raise MeasureError(f"{log}: the testbench did not reach $finish")
    checks = int(one_match(r"^checks = (\d+)$", text, str(log)))
    failures = int(one_match(r"^failures = (\d+)$", text, str(log)))
    if checks == 0:
        raise MeasureError(f"{log}: the testbench made no checks")
    for line in text.splitlines():
        if line.startswith("FAIL"):
            print(line)
    return {"failures": failures, "checks": checks}


# place and route

def flow(work):
    require("make", "yosys", "openroad", "klayout")
    for variable in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(variable):
            raise ToolError(f"{variable} is not set")

    # a fresh work folder, so that every figure comes from this run
    work = work.resolve()
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    make = [
        "make", "-C", os.environ["FLOW_HOME"],
        f"DESIGN_CONFIG={FLOW_CONFIG}", f"WORK_HOME={work}", "NUM_CORES=2",
    ]
    run([*make, "finish"], work / "finish.log")
    run([*make, "drc"], work / "drc.log")
    figures, libraries = flow_figures(work)
    figures.update(hold_at_supply_top(work))
    return figures, libraries


def hold_at_supply_top(work):
    """Hold slack on the fast Liberty at 1.76 and 1.95 V, carried on in a line to the supply's top."""
    log = work / "hold_supply.log"
    environment = dict(os.environ, RESULTS_DIR=str(work / "results" / PLATFORM / DESIGN / "base"))
    run(["openroad", "-exit", "-no_init", "-threads", "1", str(HOLD_SUPPLY)], log, env=environment)

    slacks = {}
    for chunk in log.read_text().split("\ncorner ")[1:]:
        corner, _, body = chunk.partition("\n")
        line = rf"^\S+ \((?:in|out)put\)\s+{NUMBER}\s+{NUMBER}\s+({NUMBER}) \((?:MET|VIOLATED)\)$"
        slacks[liberty_volts(corner)] = float(one_match(line, body, f"{log}, {corner}"))
    if sorted(slacks) != [1.76, 1.95]:
        raise MeasureError(f"{log}: hold slack at {sorted(slacks)} V, expected 1.76 and 1.95")
    slope = (slacks[1.95] - slacks[1.76]) / (1.95 - 1.76)
    return {
        "hold_slack_1v76_ns": slacks[1.76],
        "hold_slack_1v98_ns": slacks[1.95] + slope * (SUPPLY_TOP_V - 1.95),
    }


def section(text, title, label):
    """The body of one section of an ORFS metrics report."""
    parts = re.split(r"^=+\n(.*)\n-+\n", text, flags=re.MULTILINE)
    bodies = [body for heading, body in zip(parts[1::2], parts[2::2]) if heading.strip() == title]
    if len(bodies) != 1:
        raise MeasureError(f"{label}: {len(bodies)} sections {title!r}, expected one")
    return bodies[0]


def path_slack(body, label):
    if "No paths found" in body:
        raise MeasureError(f"{label}: no constrained path")
    return float(one_match(rf"^\s*({NUMBER})\s+slack \((?:MET|VIOLATED)\)", body, label))


def drc_items(path):
    try:
        database = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if database.tag != "report-database" or database.findtext("top-cell") != DESIGN:
        raise MeasureError(f"{path}: not a KLayout report on {DESIGN}")
    items = database.find("items")
    if items is None:
        raise MeasureError(f"{path}: no items list")
    return len(items.findall("item"))


def cell_counts(log):
    """Rows of report_cell_usage in the final report's log."""
    text = log.read_text()
    table = one_match(r"^Cell type report:.*\n((?:  .*\n)+)", text, str(log))
    counts = {}
    for line in table.splitlines():
        match = re.match(rf"^\s+(.+?)\s+(\d+)\s+{NUMBER}$", line)
        if match is None:
            raise MeasureError(f"{log}: unread cell usage line {line!r}")
        counts[match[1]] = int(match[2])
    if "Total" not in counts or sum(count for name, count in counts.items() if name != "Total") != counts["Total"]:
        raise MeasureError(f"{log}: cell usage rows do not add up to their total")
    return counts


def flow_figures(work):
    variant = f"{PLATFORM}/{DESIGN}/base"
    reports = work / "reports" / variant
    logs = work / "logs" / variant
    results = work / "results" / variant

    finish = reports / "6_finish.rpt"
    text = finish.read_text()
    worst = section(text, "finish report_worst_slack", str(finish))
    setup = float(one_match(rf"^worst slack max ({NUMBER})$", worst, str(finish)))
    if setup != path_slack(section(text, "finish report_checks -path_delay max", str(finish)), str(finish)):
        raise MeasureError(f"{finish}: worst setup slack and worst max path disagree")
    hold = path_slack(section(text, "finish report_checks -path_delay min", str(finish)), str(finish))

    drc_count = reports / "6_drc_count.rpt"
    drc = drc_items(reports / "6_drc.lyrdb")
    if int(drc_count.read_text().strip()) != drc:
        raise MeasureError(f"{drc_count}: count differs from the report database's {drc} items")
    route_log = logs / "5_2_route.log"
    route = re.findall(r"Number of violations = (\d+)\.", route_log.read_text())
    if not route:
        raise MeasureError(f"{route_log}: no violation count")

    report_log = logs / "6_report.log"
    libraries = dict(re.findall(r"^read_liberty -corner (\w+) (\S+)$", report_log.read_text(), re.MULTILINE))
    if set(libraries) != {"slow", "fast"}:
        raise MeasureError(f"{report_log}: corners {sorted(libraries)}, expected fast and slow")
    counts = cell_counts(report_log)
    cells = counts["Total"] - counts.get("Fill cell", 0) - counts.get("Tap cell", 0)

    for built in ("6_final.gds", "6_final.v", "6_final.odb"):
        if not (results / built).is_file():
            raise MeasureError(f"{results / built} is missing")

    return {
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "drc_violations": drc,
        "route_drc_violations": int(route[-1]),
        "cells": cells,
        "tap_cells": counts.get("Tap cell", 0),
    }, {corner: Path(library).stem for corner, library in libraries.items()}


def liberty_volts(name):
    match = re.search(r"_(\d)v(\d+)$", name)
    if match is None:
        raise MeasureError(f"{name}: no supply in the Liberty name")
    return float(f"{match[1]}.{match[2]}")


# mixed-signal lowpass

def tone_response(time, output, reference):
    """Response at every tone of the reference, over the last period of the tone grid."""
    steps = np.diff(time)
    step = float(np.median(steps))
    if np.max(np.abs(steps - step)) > 1e-6 * step:
        raise MeasureError("time steps are not uniform: linearize the run")
    count = int(round(1 / TONE_GRID_HZ / step))
    if len(time) <= count:
        raise MeasureError(f"{time[-1]:g} s of data, shorter than one period of the tone grid")

    frequency = np.fft.rfftfreq(count, step)
    drive = np.fft.rfft(reference[-count:])
    response = np.fft.rfft(output[-count:])
    levels = np.abs(drive[1:])
    tones = 1 + np.flatnonzero(levels > 0.25 * levels.max())
    if len(tones) < MIN_TONES:
        raise MeasureError(f"{len(tones)} tones in the reference, expected at least {MIN_TONES}")
    return frequency[tones], response[tones] / drive[tones]


def cosim_figures(folder):
    path = folder / "lp_code.txt"
    with prefixed(path.name):
        time, columns = read_transient(path, vectors=2)
        frequency, h = tone_response(time, columns[:, 0], columns[:, 1])
        fit = measure.fit_lowpass(frequency, h)
    return {"f0_mhz": fit.f0 / 1e6, "q": fit.q, "tones": len(frequency)}


def figure_file(path):
    figures = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(rf"(\w+) = ({NUMBER})", line.strip())
        if match:
            figures[match[1]] = float(match[2])
    return figures


def run_folders(root, bench):
    """{code: run folder} of one bench run with --at code=..."""
    folders = {}
    for folder in sorted((root / "spec" / bench).glob("*_code_*")):
        folders[int(float(folder.name.rpartition("_code_")[2]))] = folder
    if not folders:
        raise MeasureError(f"{root / 'spec' / bench}: no runs at a code")
    return folders


def tool_version(command):
    result = subprocess.run(command, capture_output=True, text=True)
    lines = [line.strip(" *") for line in (result.stdout + result.stderr).splitlines() if line.strip(" *")]
    if result.returncode != 0 or not lines:
        raise ToolError(f"{' '.join(command)} gave no version")
    return lines[0].partition(" : ")[0]


def cosim_record(runs, run):
    cosim = run_folders(runs, "lp_code")
    reference = run_folders(runs, "lp_stand_in")
    if set(cosim) != set(reference):
        raise MeasureError(f"codes {sorted(cosim)} of lp_code, {sorted(reference)} of lp_stand_in")

    rows, tones = [], set()
    for code in sorted(cosim):
        taps = figure_file(cosim[code] / "run.log")
        mixed = figure_file(cosim[code] / "post.log")
        alone = figure_file(reference[code] / "post.log")
        for name, figures in (("taps_closed", taps), ("tap_closed", taps), ("f0_mhz", mixed), ("q", mixed),
                              ("tones", mixed), ("f0_mhz", alone), ("q", alone)):
            if name not in figures:
                raise MeasureError(f"code {code}: {name} missing from its run")
        if taps["taps_closed"] != 1 or taps["tap_closed"] != code:
            raise MeasureError(f"code {code}: {taps['taps_closed']:g} taps closed, the last tap{taps['tap_closed']:g}")
        tones.add(int(mixed["tones"]))
        difference = 100 * (mixed["f0_mhz"] / alone["f0_mhz"] - 1)
        rows.append(
            f"| {code} ({code:05b}) | tap{code} | {mixed['f0_mhz']:.4f} | {mixed['q']:.4f} | "
            f"{alone['f0_mhz']:.4f} | {alone['q']:.4f} | {difference:+.3f} |"
        )

    if len(tones) != 1:
        raise MeasureError(f"the runs have {sorted(tones)} tones")
    tools = ", ".join([tool_version(["ngspice", "--version"]), tool_version(["iverilog", "-V"])])
    return "\n".join([
        f"Generated by 'make cosim' {run}.",
        "",
        "The lowpass at tt with every cell on its schematic, its taps driven by trim_ctrl. The decoder is",
        "simulated by Icarus Verilog inside an ngspice d_cosim instance (bench/cosim/lp_code.sp). The",
        "reference is bench/lp.sp at the same code, whose taps come from the stand-in decoder bench/code.sp",
        "as in the trim search. The outputs of d_cosim stay at zero in the operating point that an ac",
        f"analysis starts from, so the mixed-signal f0 and Q are fitted to the response at {tones.pop()} tones from",
        "50 kHz to 3 MHz over the last 20 us of a 30 us transient. The reference comes from an ac analysis.",
        "",
        f"Tools: {tools}.",
        "",
        "| Code | Tap closed | f0 through trim_ctrl (MHz) | Q through trim_ctrl | f0 with the stand-in (MHz) "
        "| Q with the stand-in | Difference in f0 (%) |",
        "|---|---|---|---|---|---|---|",
        *rows,
        "",
    ])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m biquad.logic", description=__doc__)
    parser.add_argument("step", choices=("sim", "flow", "cosim", "record"))
    parser.add_argument("--out", type=Path, help="run folder (default: $SIGNOFF_DIR, else build/logic/STEP)")
    parser.add_argument("--runs", type=Path, help="record: signoff's --out folder of lp_code and lp_stand_in at codes")
    parser.add_argument("--run", help="record: the date and the runs, for its first line")
    args = parser.parse_args(argv)

    if args.step == "record":
        if not (args.runs and args.run):
            parser.error("record needs --runs and --run")
        try:
            print(cosim_record(args.runs, args.run))
        except (ToolError, MeasureError, OSError) as error:
            print(f"biquad.logic record: {error}", file=sys.stderr)
            return 1
        return 0

    folder = args.out or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic" / args.step)
    try:
        if args.step == "sim":
            figures, libraries = simulate(folder), {}
        elif args.step == "cosim":
            with np.errstate(divide="raise", over="raise", invalid="raise"):
                figures, libraries = cosim_figures(folder), {}
        else:
            figures, libraries = flow(folder / "orfs")
            fast_volts = liberty_volts(libraries["fast"])
    except (ToolError, MeasureError, OSError, ValueError, FloatingPointError) as error:
        print(f"biquad.logic {args.step}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    if libraries:
        print(f"note: slow corner {libraries['slow']}, fast corner {libraries['fast']}")
        if fast_volts < SUPPLY_TOP_V:
            print(
                f"note: hold is timed at {fast_volts:g} V, the top of the kit's hd Liberty, "
                f"while the supply reaches {SUPPLY_TOP_V:g} V, which no Liberty of the kit covers"
            )
            print("note: hold_slack_1v98_ns is carried on in a line from the ff_n40C Liberty at 1.76 and 1.95 V")
        print(f"note: GDS and netlist in {folder / 'orfs' / 'results' / PLATFORM / DESIGN / 'base'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
