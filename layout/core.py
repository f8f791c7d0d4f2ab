#!/usr/bin/env python3
# build/layout/core.gds from circuit/core.sp and circuit/ddcc.sp, with the kit's magic generators

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "layout"
CELLS = BUILD / "cells"
NETLISTS = [ROOT / "circuit" / "core.sp", ROOT / "circuit" / "ddcc.sp"]
TOP = "core"

# all lengths in nm on the 5 nm grid
GRID = 5
TRACK_PITCH = 600
TRACK_WIDTH = 300
RISER_PITCH = 1400
RISER_WIDTH = 400
UNIT_GAP = 800
GROUP_GAP = 2500
RING_CLEARANCE = 1500
RING_TO_TRACK = 1000
BLOCK_GAP = 3000
ROW_MARGIN = {"mos": 700, "res": 700, "cap": 3500}
RESISTOR_SEGMENT_UM = 20.0

# the ca series resistor has an odd number of segments, so that rca meets the plate of xca in the
# channel above the q array and r3m meets the joint of r3a and r3b in the channel below
SEGMENTS = {"xrca": 3}

GENERATORS = {
    "sky130_fd_pr__nfet_01v8": ("sky130_fd_pr__nfet_01v8", "mos"),
    "sky130_fd_pr__nfet_01v8_lvt": ("sky130_fd_pr__nfet_01v8_lvt", "mos"),
    "sky130_fd_pr__pfet_01v8": ("sky130_fd_pr__pfet_01v8", "mos"),
    "sky130_fd_pr__pfet_01v8_lvt": ("sky130_fd_pr__pfet_01v8_lvt", "mos"),
    "sky130_fd_pr__res_high_po": ("sky130_fd_pr__res_high_po_1p41", "res"),
    "sky130_fd_pr__cap_mim_m3_1": ("sky130_fd_pr__cap_mim_m3_1", "cap"),
}

# transistors are split into an even number of fingers of at most this width, every finger a
# unit of its own (merged again by lvs), so that pairs interleave and no diffusion lies far from a tap
FINGER_WIDTH_UM = 10.0


def nm(value_um):
    return int(round(value_um * 1000 / GRID)) * GRID


def um(value_nm):
    return f"{value_nm / 1000:.3f}um"


# netlists

@dataclass
class Device:
    name: str
    model: str
    nets: list
    w: float = 0.0
    l: float = 0.0


def read_subcircuits(paths):
    subcircuits = {}
    for path in paths:
        lines = []
        for raw in Path(path).read_text().splitlines():
            line = raw.split("$")[0].strip()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        name = None
        for line in lines:
            words = line.lower().split()
            if words[0] == ".subckt":
                name = words[1]
                subcircuits[name] = {"ports": words[2:], "cards": []}
            elif words[0] == ".ends":
                name = None
            elif name:
                subcircuits[name]["cards"].append(words)
    return subcircuits


def flatten(subcircuits, name, mapping, prefix, devices):
    for words in subcircuits[name]["cards"]:
        params = dict(word.split("=", 1) for word in words if "=" in word)
        nodes = [word for word in words[1:] if "=" not in word]
        model = nodes.pop()
        nets = [mapping.get(node, prefix + node) for node in nodes]
        if model in subcircuits:
            inner = dict(zip(subcircuits[model]["ports"], nets))
            flatten(subcircuits, model, inner, prefix + words[0] + "/", devices)
        elif words[0][0] == "x" and model in GENERATORS:
            devices[prefix + words[0]] = Device(prefix + words[0], model, nets, float(params.get("w", 0)),
                                                float(params.get("l", 0)))
        else:
            sys.exit(f"layout: {words[0]} ({model}) has no generator")


def read_core():
    subcircuits = read_subcircuits(NETLISTS)
    ports = subcircuits[TOP]["ports"]
    devices = {}
    flatten(subcircuits, TOP, {port: port for port in ports}, "", devices)
    return ports, devices


# units: one generated cell each, a finger, a resistor segment or a capacitor

@dataclass
class Unit:
    name: str
    device: Device
    cell: str
    nets: dict
    kind: str
    generator: str
    w: float
    l: float


def cell_name(generator, w, l):
    return f"{generator.replace('sky130_fd_pr__', '')}_w{w:g}_l{l:g}".replace(".", "p")


def make_units(devices):
    units = {}
    for device in devices.values():
        generator, kind = GENERATORS[device.model]
        if kind == "mos":
            fingers = 1 if device.w < 2 else 2 * math.ceil(device.w / (2 * FINGER_WIDTH_UM) - 1e-9)
            w = round(device.w / fingers, 2)
            drain, gate, source, _ = device.nets
            for finger in range(fingers):
                name = f"{device.name}.{finger}" if fingers > 1 else device.name
                units[name] = Unit(name, device, cell_name(generator, w, device.l),
                                   {"left": drain, "gate": gate, "right": source}, kind, generator, w, device.l)
        elif kind == "res":
            segments = SEGMENTS.get(device.name, max(1, math.ceil(device.l / RESISTOR_SEGMENT_UM - 1e-9)))
            l = round(device.l / segments, 2)
            ends = [device.nets[0]] + [f"{device.name}_s{k}" for k in range(1, segments)] + [device.nets[1]]
            for segment in range(segments):
                name = f"{device.name}.{segment}" if segments > 1 else device.name
                units[name] = Unit(name, device, cell_name(generator, device.w, l),
                                   {"a": ends[segment], "b": ends[segment + 1]}, kind, generator, device.w, l)
        else:
            units[device.name] = Unit(device.name, device, cell_name(generator, device.w, device.l),
                                      {"top": device.nets[0], "bottom": device.nets[1]}, kind, generator,
                                      device.w, device.l)
    return units


def fingers_of(units, device):
    return [name for name in units if name == device or name.startswith(device + ".")]


def interleave(units, first, second):
    # a b b a a b b a ..., common centroid for an even count of each
    a, b = fingers_of(units, first), fingers_of(units, second)
    order = []
    for k in range(max(len(a), len(b))):
        pair = [a[k], b[k]] if k < len(a) and k < len(b) else (a[k:k + 1] + b[k:k + 1])
        order += pair if k % 2 == 0 else pair[::-1]
    return order


def generate_cells(units):
    CELLS.mkdir(parents=True, exist_ok=True)
    for stale in CELLS.glob("*.mag"):
        stale.unlink()
    lines = ["drc off"]
    done = set()
    for unit in units.values():
        if unit.cell in done:
            continue
        done.add(unit.cell)
        if unit.kind == "mos":
            overrides = f"w {unit.w} l {unit.l} nf 1 m 1 guard 0 topc 1 botc 0"
        elif unit.kind == "res":
            overrides = f"w {unit.w} l {unit.l} nx 1 m 1 guard 0"
        else:
            overrides = f"w {unit.w} l {unit.l} nx 1 ny 1 ccov 20"
        lines += [f"load {unit.cell}", "box values 0 0 0 0",
                  f"sky130::{unit.generator}_draw [dict merge [sky130::{unit.generator}_defaults] {{{overrides}}}]",
                  f"save {unit.cell}"]
    magic(lines, "cells.tcl")


def magic(lines, script):
    environment = dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    rcfile = Path(environment["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    path = BUILD / script
    path.write_text("\n".join(lines + ['puts "LAYOUT DONE"', "quit -noprompt"]) + "\n")
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(path)],
                         cwd=CELLS, capture_output=True, text=True, env=environment)
    path.with_suffix(".log").write_text(run.stdout + run.stderr)
    if "LAYOUT DONE" not in run.stdout or re.search(r"^Error", run.stdout + run.stderr, re.M):
        sys.exit(f"layout: magic failed on {script}; see {path.with_suffix('.log')}")


# pins of a generated cell, read back from its .mag

@dataclass
class Cell:
    box: tuple
    pins: dict = field(default_factory=dict)


def read_mag(path):
    # a .mag counts in 10 nm units unless its magscale says otherwise
    layers, layer, scale = {}, None, 10.0
    for line in path.read_text().splitlines():
        if line.startswith("magscale "):
            numerator, denominator = line.split()[1:3]
            scale = 10.0 * int(numerator) / int(denominator)
        elif line.startswith("<< "):
            layer = line[3:-3]
        elif line.startswith("rect ") and layer:
            x1, y1, x2, y2 = (round(int(value) * scale) for value in line.split()[1:5])
            layers.setdefault(layer, []).append((x1, y1, x2, y2))
    return layers


def touching(a, b):
    return a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]


def pieces(rects):
    groups = []
    for rect in rects:
        joined = [group for group in groups if any(touching(rect, other) for other in group)]
        merged = [rect] + [other for group in joined for other in group]
        groups = [group for group in groups if group not in joined] + [merged]
    return [(min(r[0] for r in g), min(r[1] for r in g), max(r[2] for r in g), max(r[3] for r in g)) for g in groups]


def over(piece, layers, names):
    return any(touching(piece, rect) for name in names for rect in layers.get(name, []))


def read_cell(unit):
    layers = read_mag(CELLS / f"{unit.cell}.mag")
    drawn = [rect for name, rects in layers.items() if name not in ("checkpaint", "nwell", "properties")
             for rect in rects]
    box = (min(r[0] for r in drawn), min(r[1] for r in drawn), max(r[2] for r in drawn), max(r[3] for r in drawn))
    cell = Cell(box)
    if unit.kind == "mos":
        metal = pieces(layers["metal1"] + layers["viali"])
        sides = sorted((p for p in metal if over(p, layers, ["ndiffc", "pdiffc"])), key=lambda p: p[0])
        gate = [p for p in metal if over(p, layers, ["polycont"])]
        if len(sides) != 2 or len(gate) != 1:
            sys.exit(f"layout: unexpected pins in {unit.cell}")
        cell.pins = {"left": ("m1", sides[0]), "right": ("m1", sides[1]), "gate": ("m1", gate[0])}
    elif unit.kind == "res":
        metal = pieces(layers["metal1"] + layers.get("viali", []))
        ends = sorted((p for p in metal if over(p, layers, ["xpolycontact"])), key=lambda p: p[1])
        if len(ends) != 2:
            sys.exit(f"layout: unexpected pins in {unit.cell}")
        cell.pins = {"bottom": ("m1", ends[0]), "top": ("m1", ends[1])}
    else:
        metal = pieces(layers["metal4"])
        plate = [p for p in metal if over(p, layers, ["mimcapcontact"])]
        strip = [p for p in metal if p not in plate]
        if len(plate) != 1 or len(strip) != 1:
            sys.exit(f"layout: unexpected pins in {unit.cell}")
        cell.pins = {"top": ("m4", plate[0]), "bottom": ("m4", strip[0])}
    return cell


# floorplan: blocks from top to bottom, each a list of rows placed left to right

GAP = "|"


@dataclass
class Row:
    entries: list
    at: list = None
    plates: str = "up"


@dataclass
class Block:
    name: str
    kind: str
    rows: list


RINGS = {"nmos": ("vss", "psd", "psc", "psub"), "res": ("vss", "psd", "psc", "psub"),
         "pmos": ("vdd", "nsd", "nsc", "nwell")}


def chain(units, devices, flipped=False):
    # series units alternate their ends, so every joint lies in one channel
    order = []
    for device in devices:
        order += fingers_of(units, device)
    return [("~" if (k % 2 == 1) != flipped else "") + name for k, name in enumerate(order)]


def floorplan(units, devices):
    names = list(devices)
    conveyor = next(name.split("/")[0] for name in names if "/" in name)

    def cc(name):
        return f"{conveyor}/{name}"

    def matching(pattern):
        return [name for name in names if re.fullmatch(pattern, name)]

    def row(*groups):
        # groups of units, a group gap between them; devices that the netlist lacks are left out
        entries = []
        for group in groups:
            if group:
                entries += ([GAP] if entries else []) + group
        return entries

    def pair(first, second):
        return interleave(units, first, second) if first in devices and second in devices else \
            fingers_of(units, first) + fingers_of(units, second)

    def each(*devices_):
        return [unit for device in devices_ for unit in chain(units, [device])]

    # c2 in two rows, top plates facing the channel between them
    c2 = matching(r"xc2[a-z]")
    upper, lower = c2[:(len(c2) + 1) // 2], c2[(len(c2) + 1) // 2:]
    cap_pitch = nm(devices[c2[0]].w) + 3000
    c2_rows = [Row(upper, at=[k * cap_pitch for k in range(len(upper))], plates="down")]
    series = matching(r"xrc2[a-z]")
    if series:
        # a resistor in series with each unit, beside the pins of the units above and below it
        entries, positions = [], []
        for k, cap in enumerate(upper + lower):
            entries.append(("~" if k < len(upper) else "") + "xr" + cap[1:])
            positions.append((k % len(upper)) * cap_pitch + (4000 if k < len(upper) else 8000))
        c2_rows.append(Row(entries, at=positions))
    c2_rows.append(Row(lower, at=[k * cap_pitch for k in range(len(lower))], plates="up"))

    # r3 and r4 in one array, r4 spread symmetrically, shorted dummies at the ends
    # r3 and r3m face the q5 switch below, rz faces the channel above
    r4 = chain(units, matching(r"xr4[a-z]"))
    r3 = chain(units, matching(r"xr3a\d+") + matching(r"xr3b\d+") + matching(r"xr3btrim"), flipped=True)
    trim = [r3.pop()] if r3 and r3[-1].lstrip("~") == "xr3btrim" else []
    array = list(r3)
    count = len(r3) + len(r4)
    for k, unit in enumerate(r4):
        array.insert(round((2 * k + 1) * (count - 1) / (2 * len(r4))), unit)
    template = units[r3[0].lstrip("~")]
    for k in range(2):
        units[f"dummy.{k}"] = Unit(f"dummy.{k}", template.device, template.cell, {"a": "vss", "b": "vss"},
                                   "res", template.generator, template.w, template.l)
    array = ["dummy.0"] + array + ["dummy.1"]

    def own(*names_):
        return [unit for name in names_ for unit in fingers_of(units, name)]

    # ca and its resistor before the q array, c4 after it
    lead = (["~xca"] if "xca" in devices else []) + chain(units, matching(r"xrca"))
    c4 = ["xc4"] if "xc4" in devices else []

    small_caps = [[name] for name in names
                  if GENERATORS[devices[name].model][1] == "cap" and name not in c2 + ["xca", "xc4"]]
    blocks = [
        Block("c2", "cap", c2_rows),
        Block("q_resistors", "res", [Row(row(lead, array, trim, c4))]),
        Block("switch", "pmos", [Row(row(each("xtgp"), each("xtg4p"), own("xc4sw"), own("xinvp"), own("xleadp")))]),
        Block("switch_n", "nmos", [Row(row(each("xtgn"), each("xtg4n"), own("xinvn"), own("xlead", "xleadd")))]),
        Block("resistors", "res", [Row(row(
            each(*matching(cc(r"xra\d*"))), each(*matching(cc(r"xrb\d*"))), each(cc("xsdx"), cc("xsdz")),
            each(cc("xqr")), each(cc("xrn"))))]),
        Block("caps", "cap", [Row(row(*small_caps))]),
        Block("mirror", "pmos", [Row(row(
            pair(cc("xma"), cc("xmb")), pair(cc("xca"), cc("xcb")), own(cc("xqp"), cc("xqs"))))]),
        Block("drivers", "pmos", [Row(row(
            pair(cc("xdx"), cc("xdz")), pair(cc("xcx"), cc("xcz")), pair(cc("xbx"), cc("xbz")),
            pair(cc("xlx"), cc("xlz"))))]),
        Block("x_stage", "nmos", [Row(row(
            pair(cc("xsx"), cc("xsz")), pair(cc("xkx"), cc("xkz")), pair(cc("xnx"), cc("xnz")),
            pair(cc("xox"), cc("xoz")), own(cc("xqd")), own(cc("xfx"))))]),
        Block("pairs", "nmos", [Row(row(
            pair(cc("xa1"), cc("xa2")), pair(cc("xb1"), cc("xb2"))))]),
        Block("tails", "nmos", [Row(row(
            pair(cc("xta1"), cc("xta2")), pair(cc("xtb1"), cc("xtb2")), own(cc("xsf"), cc("xqn"))))]),
    ]

    # a device that no list names goes to the end of a block of its kind
    placed = {entry.lstrip("~") for block in blocks for line in block.rows for entry in line.entries}
    homes = {"sky130_fd_pr__nfet_01v8_lvt": "x_stage", "sky130_fd_pr__nfet_01v8": "tails",
             "sky130_fd_pr__pfet_01v8_lvt": "mirror", "sky130_fd_pr__pfet_01v8": "switch",
             "sky130_fd_pr__res_high_po": "resistors", "sky130_fd_pr__cap_mim_m3_1": "caps"}
    for name, unit in units.items():
        if name not in placed:
            home = next(block for block in blocks if block.name == homes[unit.device.model])
            home.rows[-1].entries += ([GAP] if name == unit.device.name or name.endswith(".0") else []) + [name]
            print(f"layout: {name} has no place of its own, drawn in block {home.name}")
    return [block for block in blocks if any(entry != GAP for line in block.rows for entry in line.entries)]


# placement

# high-impedance nets, which no other track or riser runs beside, the first nearest the blocks
QUIET = ["r3m", "r3", "rz", "x", "z", "xcc2/a"]


def apart(net, other):
    # a quiet net runs alone, and an x-side net keeps off its z copy
    if net in QUIET or other in QUIET:
        return True
    return net[:-1] == other[:-1] and {net[-1], other[-1]} == {"x", "z"}


def overlap(a, b, margin=0):
    return a[0] <= b[1] + margin and b[0] <= a[1] + margin


@dataclass
class Pin:
    net: str
    layer: str
    x: int
    edge: int
    side: str
    unit: str


@dataclass
class Channel:
    pins: list = field(default_factory=list)
    spans: dict = field(default_factory=dict)
    tracks: int = 0
    top: int = 0

    def y(self, net):
        return self.top - TRACK_PITCH // 2 - self.spans[net][0] * TRACK_PITCH


def snap(value):
    return int(round(value / GRID)) * GRID


def pins_of(unit, cell, flip, x, y, plates):
    pins = []
    for role, (layer, rect) in cell.pins.items():
        if unit.kind == "mos":
            net = unit.nets[{"left": "right", "right": "left"}.get(role, role) if flip else role]
            side = "up" if role == "gate" else "down"
        elif unit.kind == "res":
            net = unit.nets["a" if (role == "top") != flip else "b"]
            side = "up" if role == "top" else "down"
        else:
            net = unit.nets[role]
            up = (plates == "up") != flip
            side = "up" if (role == "top") == up else "down"
        edge = y + (rect[3] if side == "up" else rect[1])
        pins.append(Pin(net, layer, snap(x + (rect[0] + rect[2]) / 2), edge, side, unit.name))
    return pins


class Layout:
    def __init__(self, ports, units, cells, blocks):
        self.ports, self.units, self.cells, self.blocks = ports, units, cells, blocks
        self.tcl = []
        self.place()

    def cell(self, name):
        return self.cells[self.units[name].cell]

    def place(self):
        # units left to right in each row
        for block in self.blocks:
            for row in block.rows:
                row.units, cursor = [], 0
                placed = [entry for entry in row.entries if entry != GAP]
                for entry in row.entries:
                    if entry == GAP:
                        cursor += GROUP_GAP - UNIT_GAP
                        continue
                    name = entry.lstrip("~")
                    box = self.cell(name).box
                    left = row.at[placed.index(entry)] if row.at else cursor
                    row.units.append((name, entry.startswith("~"), left - box[0]))
                    cursor = left + box[2] - box[0] + UNIT_GAP
                row.width = max(x + self.cell(name).box[2] for name, _, x in row.units)
                row.height = max(self.cell(name).box[3] - self.cell(name).box[1] for name, _, _ in row.units)
                kinds = {self.units[name].kind for name, _, _ in row.units}
                row.kind = "cap" if "cap" in kinds else kinds.pop()

        # every net found in two channels, every port and every ring gets a riser on the left
        places, ordinal = {}, 0
        for block in self.blocks:
            block.channels = [Channel() for _ in range(len(block.rows) + 1)]
            for index, row in enumerate(block.rows):
                for pin in self.row_pins(row, 0, 0):
                    places.setdefault(pin.net, set()).add(ordinal + index + (pin.side == "down"))
            if block.kind in RINGS:
                places.setdefault(RINGS[block.kind][0], set()).add(ordinal + len(block.rows))
            ordinal += len(block.rows) + 1
        shared = [net for net in places if len(places[net]) > 1 and net not in self.ports]
        self.spine = list(self.ports) + sorted(shared)

        # risers share a column where their channels do not overlap, quiet nets nearest the blocks
        spans = {net: (min(places[net]), max(places[net])) for net in self.spine}
        columns = []

        def taken(net, column):
            inside = columns[column] if column < len(columns) else []
            beside = [other for side in (column - 1, column + 1) if 0 <= side < len(columns) for other in columns[side]]
            return any(overlap(spans[net], spans[other]) for other in inside) or \
                any(overlap(spans[net], spans[other]) and apart(net, other) for other in beside)

        rank = {net: QUIET.index(net) if net in QUIET else len(QUIET) for net in self.spine}
        for net in sorted(self.spine, key=lambda net: (rank[net], spans[net][0], -spans[net][1])):
            column = next(column for column in range(len(columns) + 2) if not taken(net, column))
            columns += [[] for _ in range(column + 1 - len(columns))]
            columns[column].append(net)
        self.riser = {net: RISER_WIDTH + (len(columns) - 1 - column) * RISER_PITCH
                      for column, nets in enumerate(columns) for net in nets}
        left = RISER_WIDTH + len(columns) * RISER_PITCH + 2000

        # tracks, then heights from the top block down
        top = 0
        for block in self.blocks:
            block.left = left
            block.width = max(row.width for row in block.rows) + 2 * RING_CLEARANCE
            for index, row in enumerate(block.rows):
                for pin in self.row_pins(row, block.left + RING_CLEARANCE, 0):
                    block.channels[index + (pin.side == "down")].pins.append(pin)
            for index, channel in enumerate(block.channels):
                xs = {}
                for pin in channel.pins:
                    xs.setdefault(pin.net, []).append(pin.x)
                if block.kind in RINGS and index == len(block.rows):
                    xs.setdefault(RINGS[block.kind][0], []).append(block.left)
                self.pack(channel, xs)
            block.top, cursor = top, top - RING_TO_TRACK
            for index, channel in enumerate(block.channels):
                if index > 0:
                    cursor -= ROW_MARGIN[block.rows[index - 1].kind]
                channel.top = cursor
                cursor -= channel.tracks * TRACK_PITCH
                if index < len(block.rows):
                    row = block.rows[index]
                    cursor -= ROW_MARGIN[row.kind]
                    row.top = cursor
                    cursor -= row.height
            block.bottom = cursor - RING_TO_TRACK
            top = block.bottom - BLOCK_GAP

            # pins again, now at their height
            for channel in block.channels:
                channel.pins = []
            for index, row in enumerate(block.rows):
                for pin in self.row_pins(row, block.left + RING_CLEARANCE, row.top - row.height):
                    block.channels[index + (pin.side == "down")].pins.append(pin)

    def row_pins(self, row, left, bottom):
        return [pin for name, flip, x in row.units
                for pin in pins_of(self.units[name], self.cell(name), flip, left + x,
                                   bottom - self.cell(name).box[1], row.plates)]

    def pack(self, channel, xs):
        # a net that stays in this channel shares a track with others that it does not overlap, and
        # quiet nets take the tracks nearest their pins, so that no other track crosses their straps
        placed = []
        spans = sorted((net not in QUIET, self.riser.get(net, min(x)) - 300, max(x) + 300, net)
                       for net, x in xs.items())
        for _, start, end, net in spans:
            track = 0
            while any(overlap((start, end), (low, high), 400) and (other_track == track or
                      abs(other_track - track) == 1 and apart(net, other)) for other_track, low, high, other in placed):
                track += 1
            placed.append((track, start, end, net))
        channel.tracks = max((track + 1 for track, _, _, _ in placed), default=0)
        upward = [pin.side == "up" for pin in channel.pins if pin.net in QUIET]
        for track, start, end, net in placed:
            channel.spans[net] = (channel.tracks - 1 - track if upward and all(upward) else track, start, end)

    def check(self, block, channel):
        # a strap from above and one from below on the same metal must not meet
        straps = []
        for pin in channel.pins:
            y = channel.y(pin.net)
            half, space = (130, 140) if pin.layer == "m1" else (300, 300)
            low, high = (y - 250, pin.edge) if pin.side == "down" else (pin.edge, y + 250)
            straps.append((pin, pin.x - half - space, pin.x + half, low - space, high))
        for k, (pin, x1, x2, y1, y2) in enumerate(straps):
            for other, u1, u2, v1, v2 in straps[k + 1:]:
                if pin.net != other.net and pin.layer == other.layer and x1 < u2 and u1 < x2 and y1 < v2 and v1 < y2:
                    sys.exit(f"layout: {pin.unit} ({pin.net}) meets {other.unit} ({other.net}) in block {block.name}")

    # drawing

    def paint(self, layer, x1, y1, x2, y2):
        self.tcl.append(f"box values {um(min(x1, x2))} {um(min(y1, y2))} {um(max(x1, x2))} {um(max(y1, y2))}")
        self.tcl.append(f"paint {layer}")

    def via(self, layer, x, y, half):
        self.paint(layer, x - half, y - half, x + half, y + half)

    def strap(self, pin, y):
        toward = 1 if pin.side == "up" else -1
        if pin.layer == "m1":
            self.paint("m1", pin.x - 130, pin.edge - 50 * toward, pin.x + 130, y + 180 * toward)
            self.via("via1", pin.x, y, 130)
            return
        # a capacitor's metal4 turns to metal3 clear of its bottom plate (capm.11)
        turn = pin.edge + 2200 * toward
        self.paint("m4", pin.x - 300, pin.edge - 50 * toward, pin.x + 300, turn + 250 * toward)
        self.via("via3", pin.x, turn, 160)
        self.paint("m3", pin.x - 300, turn - 250 * toward, pin.x + 300, y + 250 * toward)
        self.via("via2", pin.x, y, 140)

    def ring(self, block):
        net, diffusion, contact, substrate = RINGS[block.kind]
        width, height = block.width, block.top - block.bottom
        x, y = snap(block.left + width / 2), snap((block.top + block.bottom) / 2)
        self.tcl.append(f"box values {um(x)} {um(y)} {um(x)} {um(y)}")
        self.tcl.append(f"sky130::guard_ring {width / 1000:.3f} {height / 1000:.3f} [dict merge $sky130::ruleset "
                        f"{{plus_diff_type {diffusion} plus_contact_type {contact} sub_type {substrate} "
                        f"full_metal 1 viagl 100}}]")
        y = block.channels[-1].y(net)
        self.paint("m1", block.left - 160, y - 160, block.left + 160, y + 160)
        self.via("via1", block.left, y, 130)

    def draw(self):
        self.tcl += ["drc off", "load core_placed"]
        spans = {}
        for block in self.blocks:
            for row in block.rows:
                for name, flip, x in row.units:
                    origin = (block.left + RING_CLEARANCE + x, row.top - row.height - self.cell(name).box[1])
                    self.tcl.append(f"getcell {self.units[name].cell} child 0 0 parent {um(origin[0])} {um(origin[1])}")
            for channel in block.channels:
                self.check(block, channel)
                for net, (track, start, end) in channel.spans.items():
                    y = channel.y(net)
                    self.paint("m2", start, y - TRACK_WIDTH // 2, end, y + TRACK_WIDTH // 2)
                    if net in self.riser:
                        self.via("via2", self.riser[net], y, 140)
                        low, high = spans.get(net, (y, y))
                        spans[net] = (min(low, y), max(high, y))
                for pin in channel.pins:
                    self.strap(pin, channel.y(pin.net))
            if block.kind in RINGS:
                self.ring(block)

        # risers, at least 1.2 um long (m3.6), with the port labels on them
        for net in self.spine:
            low, high = spans.get(net, (self.blocks[0].top - 2000, self.blocks[0].top - 2000))
            x = self.riser[net]
            self.paint("m3", x - RISER_WIDTH // 2, low - 600, x + RISER_WIDTH // 2, high + 600)
            if net in self.ports:
                middle = snap((low + high) / 2)
                self.tcl.append(f"box values {um(x - 140)} {um(middle - 140)} {um(x + 140)} {um(middle + 140)}")
                self.tcl.append(f"label {net} c metal3")
        self.tcl += ["flatten core", "load core", f"gds write {BUILD / 'core.gds'}"]


def main():
    ports, devices = read_core()
    units = make_units(devices)
    BUILD.mkdir(parents=True, exist_ok=True)
    blocks = floorplan(units, devices)
    generate_cells(units)
    cells = {unit.cell: read_cell(unit) for unit in units.values()}
    layout = Layout(ports, units, cells, blocks)
    layout.draw()
    magic(layout.tcl, "core.tcl")
    width = max(block.left + block.width for block in blocks)
    height = blocks[0].top - blocks[-1].bottom
    print(f"layout: {BUILD / 'core.gds'}, {len(units)} units, about {width / 1000:.0f} x {height / 1000:.0f} um")


if __name__ == "__main__":
    main()
