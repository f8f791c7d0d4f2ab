"""Results table of the README, from the values that a sign-off run leaves."""

import argparse
import csv
import re
import sys
import tomllib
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


def drawn_cells(config):
    """Cells that a configuration simulates from their extracted layout."""
    return [cell["name"] for cell in tomllib.loads(Path(config).read_text()).get("cell", []) if cell.get("layout")]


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
    parser.add_argument("--limits", default="signoff/biquad.limits.toml")
    parser.add_argument("--config", default="signoff/biquad.toml")
    parser.add_argument("--values", default="build/signoff/biquad/spec/values.csv")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--readme", default="README.md")
    parser.add_argument("--run", required=True, help="words naming the run that made the values")
    args = parser.parse_args(argv)

    specs = tomllib.loads(Path(args.limits).read_text())["spec"]
    text = "\n\n".join([args.run, table(specs, read_values(args.values), read_pending(args.pending), drawn=drawn_cells(args.config))])
    if not replace_marked(args.readme, START, END, text):
        print(f"{args.readme} has no results markers", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
