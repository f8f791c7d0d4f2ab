"""Results table of the README, from the values that a sign-off run leaves."""

import argparse
import csv
import json
import re
import sys
import tomllib
from datetime import date
from pathlib import Path

from biquad.corners import worst_corner

START = "<!-- results: written by make readme -->"
END = "<!-- end of results -->"


def read_values(path):
    """{row: {where: (value, unit, netlist)}} from signoff's values.csv."""
    rows = {}
    with open(path, newline="") as file:
        reader = csv.DictReader(file)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise ValueError(f"{path}: unexpected columns {reader.fieldnames}")
        for line in reader:
            try:
                value = float(line["value"]) if line["value"] else None
            except ValueError:
                raise ValueError(f"{path}: {line['row']} at {line['where']}: {line['value']!r} is no number") from None
            rows.setdefault(line["row"], {})[line["where"]] = (value, line["unit"], line["netlist"])
    return rows


def read_pending(path):
    rows = {}
    for line in Path(path).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.partition(" ")
            rows[key] = reason.strip()
    return rows


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    return ", ".join(parts)


def run_record(folder, name="biquad"):
    """Date and verdict of a whole sign-off run, from the report.json that it writes last."""
    path = Path(folder) / "report.json"
    try:
        report = json.loads(path.read_text())
        written = path.stat().st_mtime
    except FileNotFoundError:
        raise ValueError(f"{path} is missing: no finished sign-off run to read") from None
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: unreadable ({error})") from None
    if not isinstance(report, dict) or not isinstance(report.get("verdict"), str):
        raise ValueError(f"{path} holds no verdict")
    if report.get("name") != name:
        raise ValueError(f"{path} is a run of {report.get('name')!r}, not of {name!r}")
    if report.get("not_run"):
        raise ValueError(f"{path} is a partial run: {', '.join(map(str, report['not_run']))} not run")
    return date.fromtimestamp(written).isoformat(), report["verdict"]


def load_config(path, seen=()):
    """A configuration with the files it includes: their lists joined, their tables merged."""
    path = Path(path)
    if path in seen:
        raise ValueError(f"{path} includes itself")
    own = tomllib.loads(path.read_text())
    includes = own.pop("include", [])
    merged = {}
    for included in [includes] if isinstance(includes, str) else includes:
        for key, value in load_config(included, (*seen, path)).items():
            merge(merged, key, value)
    for key, value in own.items():
        merge(merged, key, value)
    return merged


def merge(into, key, value):
    if isinstance(value, list) and isinstance(into.get(key), list):
        into[key] = into[key] + value
    elif isinstance(value, dict) and isinstance(into.get(key), dict):
        into[key] = {**into[key], **value}
    else:
        into[key] = value


def library_cells(config):
    return list(load_config(config).get("library", {}).get("cells", []))


def words(names):
    names = list(names)
    if not names:
        raise ValueError("nothing to name")
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def netlist_text(cells, drawn):
    """Which cells a run simulates from their extracted layout, and which from their schematics."""
    schematic = [cell for cell in cells if cell not in drawn]
    parts = []
    if drawn:
        parts.append(f"{words(drawn)} from {'its' if len(drawn) == 1 else 'their'} extracted layout")
    if schematic:
        parts.append(f"{words(schematic)} on {'its schematic' if len(schematic) == 1 else 'their schematics'}")
    return " and ".join(parts)


def run_text(config, day, verdict, cells, drawn, corners):
    return (
        f"Figures from `signoff run {config}` of {day} (SIGNOFF {verdict}), with {netlist_text(cells, drawn)}, "
        f"at the worst of the corners {words(corners)}."
    )


def drawn_cells(config):
    """Cells that a configuration simulates from their extracted layout."""
    settings = load_config(config)
    library = settings.get("library", {})
    drawn = list(library.get("cells", [])) if library.get("layout") else []
    return drawn + [cell["name"] for cell in settings.get("cell", []) if cell.get("layout") and cell["name"] not in drawn]


def source_text(netlist, drawn):
    """The netlist kind that signoff reports, naming the cells simulated from their layout."""
    if drawn and netlist == "schematic":
        return f"schematic, {' and '.join(drawn)} extracted"
    return netlist


def row_source(spec, netlist, drawn):
    """A row's source; a model bench's figure compares the model with that netlist."""
    text = source_text(netlist, drawn)
    return f"model against {text}" if spec.get("figure", "").startswith("model.") else text


def margin(spec, value):
    """Distance from the nearer limit in the row's unit, positive while the row is met."""
    distances = []
    if "min" in spec:
        distances.append(value - spec["min"])
    if "max" in spec:
        distances.append(spec["max"] - value)
    return min(distances)


def table(specs, values, pending, config="biquad", drawn=()):
    lines = [
        "| Row | Limit | Worst | Margin | Unit | Corner | Source | Status |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for spec in specs:
        name = spec["name"]
        found = {where: entry for where, entry in values.get(name, {}).items() if entry[0] is not None}
        open_reason = pending.get(f"{config}:spec:{name}")
        if not found:
            status = "not measured" + (f" (pending: {open_reason})" if open_reason else "")
            lines.append(f"| {name} | {limit_text(spec)} | | | {spec.get('unit', '')} | | | {status} |")
            continue
        if "min" not in spec and "max" not in spec:
            # a stretch row with no bound only records its figure, at each place it was taken
            for where, (value, unit, netlist) in found.items():
                lines.append(
                    f"| {name} | none | {value:.4g} | | {unit} | {where} | {row_source(spec, netlist, drawn)} | recorded |"
                )
            continue
        where = worst_corner({key: entry[0] for key, entry in found.items()}, spec.get("min"), spec.get("max"))
        value, unit, netlist = found[where]
        met = spec.get("min", -float("inf")) <= value <= spec.get("max", float("inf"))
        status = "met" if met else "missed"
        if spec.get("stretch"):
            status += " (stretch)"
        elif not met and open_reason:
            status += " (pending)"
        lines.append(
            f"| {name} | {limit_text(spec)} | {value:.4g} | {margin(spec, value):+.3g} | {unit} | {where} "
            f"| {row_source(spec, netlist, drawn)} | {status} |"
        )
    return "\n".join(lines)


def replace_marked(path, start, end, text):
    """Put text between the marker lines start and end of a document; False if a marker is missing."""
    document = Path(path).read_text()
    pattern = re.compile(re.escape(start) + ".*?" + re.escape(end), re.S)
    if not pattern.search(document):
        return False
    Path(path).write_text(pattern.sub(lambda match: f"{start}\n{text}\n{end}", document))
    return True


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m biquad.report", description=__doc__)
    parser.add_argument("--config", default="signoff/biquad.toml", help="configuration, with the limits it includes")
    parser.add_argument("--run", default="build/signoff/biquad", help="folder of a finished sign-off run")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--readme", default="README.md")
    parser.add_argument("--netlists", metavar="CONFIG", help="print which cells CONFIG simulates from layout, and stop")
    args = parser.parse_args(argv)

    if args.netlists:
        try:
            print(netlist_text(library_cells(args.netlists), drawn_cells(args.netlists)))
        except (ValueError, OSError) as error:
            print(f"biquad.report: {error}", file=sys.stderr)
            return 1
        return 0

    try:
        settings = load_config(args.config)
        day, verdict = run_record(args.run, Path(args.config).stem)
        values = read_values(Path(args.run) / "spec" / "values.csv")
        drawn = drawn_cells(args.config)
        corners = [corner["name"] for corner in settings.get("corner", [])]
        text = "\n\n".join([
            run_text(args.config, day, verdict, library_cells(args.config), drawn, corners),
            table(settings["spec"], values, read_pending(args.pending), drawn=drawn),
        ])
    except (ValueError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"biquad.report: {error}", file=sys.stderr)
        return 1
    if not replace_marked(args.readme, START, END, text):
        print(f"{args.readme} has no results markers", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
