#!/usr/bin/env python3
# build/layout/ddcc.gds from circuit/ddcc.sp, with the kit's magic generators; layout/core.py
# draws with the same code

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "layout"
NETLIST = ROOT / "circuit" / "ddcc.sp"
TOP = "ddcc"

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
ROW_MARGIN = {"mos": 700, "res": 700, "cap": 3500, "cell": 1000}
PORT_DROP = 1500

# resistors are cut into series segments of at most this length, or into the count that SEGMENTS gives.
# the miller resistor stays one 22 um segment: cut in two, its second joint moved the resistor row's
# tracks, fb coupled 25 ff more to sb1 and 21 ff less to sb2, and the notch at fast fell from 37 to
# 28 db.
RESISTOR_SEGMENT_UM = 20.0
SEGMENTS = {"xrp": 40, "xrz": 1}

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

# floorplan, blocks from top to bottom, each one row of groups with a gap between them.
# a group lists devices side by side (names are regular expressions), "a:b" interleaves two
# devices in common centroid, and "~a" alternates the orientation of a's fingers.
# resistor segments always alternate, so that every joint lies in one channel. groups on x, z, a
# and fb come first in their rows, nearest the risers, and the rows holding x and the inputs are
# the last, nearest the ports at the foot of the cell.
BLOCKS = [
    ("push_resistor", "res", "xrp"),
    ("resistors", "res", r"xra\d* | xrb\d* | xsdx xsdz | xqr | xrn"),
    ("mirror", "pmos", "xca:xcb | xma:xmb | xqp xqs xpb"),
    ("tails", "nmos", "xta1:xta2 | xtb1:xtb2 | xsf xqn"),
    ("caps", "cap", "xcd | xcc | xcp | xgx | xgz | xfn"),
    ("drivers", "pmos", "xcx:xcz | xdx:xdz | xbx:xbz | xlx:xlz"),
    ("x_stage", "nmos", "xfx | xkx:xkz | xsx:xsz | xpx:xpz xpd | xnx:xnz | xox:xoz | xqd"),
    ("pairs", "nmos", "xa1:xa2 | xb1:xb2"),
]

# a device that no group names goes to the end of the block for its model
HOMES = {"sky130_fd_pr__nfet_01v8_lvt": "x_stage", "sky130_fd_pr__nfet_01v8": "tails",
         "sky130_fd_pr__pfet_01v8_lvt": "mirror", "sky130_fd_pr__pfet_01v8": "drivers",
         "sky130_fd_pr__res_high_po": "resistors", "sky130_fd_pr__cap_mim_m3_1": "caps"}

# groups in these blocks get a shorted dummy finger at both ends
DUMMY_ENDS = {"pairs"}

# high-impedance nets, which no other track or riser runs beside, the first nearest the blocks
QUIET = ["x", "z", "a"]


def nm(value_um):
    return int(round(value_um * 1000 / GRID)) * GRID


def um(value_nm):
    return f"{value_nm / 1000:.3f}um"


def snap(value):
    return int(round(value / GRID)) * GRID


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


def flatten(subcircuits, name, mapping, prefix, devices, drawn=()):
    # instances of a cell in drawn stay whole, as devices of that model
    for words in subcircuits[name]["cards"]:
        params = dict(word.split("=", 1) for word in words if "=" in word)
        nodes = [word for word in words[1:] if "=" not in word]
        model = nodes.pop()
        nets = [mapping.get(node, prefix + node) for node in nodes]
        if model in drawn:
            devices[prefix + words[0]] = Device(prefix + words[0], model, nets)
        elif model in subcircuits:
            inner = dict(zip(subcircuits[model]["ports"], nets))
            flatten(subcircuits, model, inner, prefix + words[0] + "/", devices, drawn)
        elif words[0][0] == "x" and model in GENERATORS:
            devices[prefix + words[0]] = Device(prefix + words[0], model, nets, float(params.get("w", 0)),
                                                float(params.get("l", 0)))
        else:
            sys.exit(f"layout: {words[0]} ({model}) has no generator")


def read_netlist(paths, top, drawn=()):
    subcircuits = read_subcircuits(paths)
    ports = subcircuits[top]["ports"]
    devices = {}
    flatten(subcircuits, top, {port: port for port in ports}, "", devices, drawn)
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


def make_units(devices, segments=None):
    units = {}
    for device in devices.values():
        if device.model not in GENERATORS:
            continue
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
            count = (segments or {}).get(device.name, max(1, math.ceil(device.l / RESISTOR_SEGMENT_UM - 1e-9)))
            l = round(device.l / count, 2)
            ends = [device.nets[0]] + [f"{device.name}_s{k}" for k in range(1, count)] + [device.nets[1]]
            for segment in range(count):
                name = f"{device.name}.{segment}" if count > 1 else device.name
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


def chain(units, devices, flipped=False):
    # series units alternate their ends, so every joint lies in one channel
    order = []
    for device in devices:
        order += fingers_of(units, device)
    return [("~" if (k % 2 == 1) != flipped else "") + name for k, name in enumerate(order)]


def dummy(units, template, name):
    # a finger of the same size with every terminal on vss, which lvs drops
    like = units[template]
    nets = {role: "vss" for role in like.nets}
    units[name] = Unit(name, like.device, like.cell, nets, like.kind, like.generator, like.w, like.l)
    return name


def generate_cells(units, folder):
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.mag"):
        stale.unlink()
    lines = ["drc off"]
    done = set()
    for unit in units.values():
        if unit.cell in done or unit.kind == "cell":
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
    magic(lines, folder / "cells.tcl")


def magic(lines, path):
    environment = dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    rcfile = Path(environment["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    path.write_text("\n".join(lines + ['puts "LAYOUT DONE"', "quit -noprompt"]) + "\n")
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(path)],
                         cwd=path.parent, capture_output=True, text=True, env=environment)
    log = path.with_suffix(".log")
    log.write_text(run.stdout + run.stderr)
    if "LAYOUT DONE" not in run.stdout or re.search(r"^Error", run.stdout + run.stderr, re.M):
        sys.exit(f"layout: magic failed on {path.name}; see {log}")


# pins of a generated cell, read back from its .mag

@dataclass
class Cell:
    box: tuple
    pins: dict = field(default_factory=dict)


def read_mag(path):
    # a .mag counts in 10 nm units unless its magscale says otherwise
    layers, labels, layer, scale = {}, {}, None, 10.0
    for line in path.read_text().splitlines():
        words = line.split()
        if line.startswith("magscale "):
            scale = 10.0 * int(words[1]) / int(words[2])
        elif line.startswith("<< "):
            layer = line[3:-3]
        elif line.startswith("rect ") and layer:
            x1, y1, x2, y2 = (round(int(value) * scale) for value in words[1:5])
            layers.setdefault(layer, []).append((x1, y1, x2, y2))
        elif line.startswith("rlabel "):
            x1, y1, x2, y2 = (round(int(value) * scale) for value in words[2:6])
            labels[words[-1]] = (words[1], (x1, y1, x2, y2))
    return layers, labels


def box_of(rects):
    return (min(r[0] for r in rects), min(r[1] for r in rects), max(r[2] for r in rects), max(r[3] for r in rects))


def touching(a, b):
    return a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]


def pieces(rects):
    groups = []
    for rect in rects:
        joined = [group for group in groups if any(touching(rect, other) for other in group)]
        merged = [rect] + [other for group in joined for other in group]
        groups = [group for group in groups if group not in joined] + [merged]
    return [box_of(group) for group in groups]


def over(piece, layers, names):
    return any(touching(piece, rect) for name in names for rect in layers.get(name, []))


def read_cell(unit, folder):
    layers, _ = read_mag(folder / f"{unit.cell}.mag")
    drawn = [rect for name, rects in layers.items() if name not in ("checkpaint", "nwell", "properties")
             for rect in rects]
    cell = Cell(box_of(drawn))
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


def read_drawn_cell(path, ports):
    # a drawn cell's ports are metal3 labels at the foot of its risers
    layers, labels = read_mag(path)
    missing = [port for port in ports if port not in labels or labels[port][0] != "metal3"]
    if missing:
        sys.exit(f"layout: {path} lacks metal3 labels for {' '.join(missing)}")
    drawn = [rect for name, rects in layers.items() if name not in ("checkpaint", "properties") for rect in rects]
    return Cell(box_of(drawn), {port: ("m3", labels[port][1]) for port in ports})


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


def row(*groups):
    # groups of units, a group gap between them; empty groups are left out
    entries = []
    for members in groups:
        if members:
            entries += ([GAP] if entries else []) + members
    return entries


def group(units, devices, text):
    names = list(devices)
    entries = []
    for word in text.split():
        if ":" in word:
            first, second = word.split(":")
            if first in devices and second in devices:
                entries += interleave(units, first, second)
            else:
                entries += fingers_of(units, first) + fingers_of(units, second)
            continue
        alternate = word.startswith("~")
        for name in (name for name in names if re.fullmatch(word.lstrip("~"), name)):
            if GENERATORS.get(devices[name].model, ("", ""))[1] == "res" or alternate:
                entries += chain(units, [name])
            else:
                entries += fingers_of(units, name)
    return entries


def with_dummies(units, entries, tag):
    if not entries:
        return entries
    first, last = entries[0].lstrip("~"), entries[-1].lstrip("~")
    return [dummy(units, first, f"dummy.{tag}.0")] + entries + [dummy(units, last, f"dummy.{tag}.1")]


def place_homeless(units, blocks, homes):
    # a device that no list names goes to the end of a block of its kind
    placed = {entry.lstrip("~") for block in blocks for each in block.rows for entry in each.entries}
    homeless = {}
    for name, unit in units.items():
        if name not in placed and unit.kind != "cell":
            homeless.setdefault(unit.device.name, unit.device)
    for name, device in homeless.items():
        home = next(block for block in blocks if block.name == homes[device.model])
        last = home.rows[-1]
        last.entries = row(last.entries, chain(units, [name]) if GENERATORS[device.model][1] == "res"
                           else fingers_of(units, name))
        print(f"layout: {name} has no place of its own, drawn in block {home.name}")


def tidy(blocks):
    # empty rows and blocks are left out
    for block in blocks:
        block.rows = [each for each in block.rows if each.entries]
    return [block for block in blocks if block.rows]


def row_from(units, devices, text, tag=None):
    # one row from its groups; with a tag, every group gets a dummy finger at both ends
    entries = []
    for number, part in enumerate(text.split(" | ")):
        members = group(units, devices, part)
        if tag:
            members = with_dummies(units, members, f"{tag}.{number}")
        entries = row(entries, members)
    return Row(entries)


def floorplan(units, devices):
    blocks = [Block(name, kind, [row_from(units, devices, text, name if name in DUMMY_ENDS else None)])
              for name, kind, text in BLOCKS]
    place_homeless(units, blocks, HOMES)
    return tidy(blocks)


# placement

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


def pins_of(unit, cell, flip, x, y, plates):
    pins = []
    for role, (layer, rect) in cell.pins.items():
        if unit.kind == "mos":
            net = unit.nets[{"left": "right", "right": "left"}.get(role, role) if flip else role]
            side = "up" if role == "gate" else "down"
        elif unit.kind == "res":
            net = unit.nets["a" if (role == "top") != flip else "b"]
            side = "up" if role == "top" else "down"
        elif unit.kind == "cell":
            net, side = unit.nets[role], "down"
        else:
            net = unit.nets[role]
            up = (plates == "up") != flip
            side = "up" if (role == "top") == up else "down"
        edge = y + (rect[3] if side == "up" else rect[1])
        pins.append(Pin(net, layer, snap(x + (rect[0] + rect[2]) / 2), edge, side, unit.name))
    return pins


class Layout:
    def __init__(self, name, ports, units, cells, blocks, quiet, ports_below=False):
        self.name, self.ports, self.units, self.cells, self.blocks = name, ports, units, cells, blocks
        self.quiet, self.ports_below = quiet, ports_below
        self.tcl = []
        self.place()

    def apart(self, net, other):
        # a quiet net runs alone, and an x-side net keeps off every z-side net
        if net in self.quiet or other in self.quiet:
            return True
        return {net[-1], other[-1]} == {"x", "z"}

    def cell(self, name):
        return self.cells[self.units[name].cell]

    def place(self):
        # units left to right in each row
        for block in self.blocks:
            for row_ in block.rows:
                row_.units, cursor = [], 0
                placed = [entry for entry in row_.entries if entry != GAP]
                for entry in row_.entries:
                    if entry == GAP:
                        cursor += GROUP_GAP - UNIT_GAP
                        continue
                    name = entry.lstrip("~")
                    box = self.cell(name).box
                    left = row_.at[placed.index(entry)] if row_.at else cursor
                    row_.units.append((name, entry.startswith("~"), left - box[0]))
                    cursor = left + box[2] - box[0] + UNIT_GAP
                row_.width = max(x + self.cell(name).box[2] for name, _, x in row_.units)
                row_.height = max(self.cell(name).box[3] - self.cell(name).box[1] for name, _, _ in row_.units)
                kinds = {self.units[name].kind for name, _, _ in row_.units}
                row_.kind = "cap" if "cap" in kinds else kinds.pop()

        # every net found in two channels, every port and every ring gets a riser on the left
        places, kinds, ordinal = {}, {}, 0
        for block in self.blocks:
            block.channels = [Channel() for _ in range(len(block.rows) + 1)]
            for index, row_ in enumerate(block.rows):
                for pin in self.row_pins(row_, 0, 0):
                    places.setdefault(pin.net, set()).add(ordinal + index + (pin.side == "down"))
                    kinds.setdefault(pin.net, set()).add(self.units[pin.unit].kind)
            if block.kind in RINGS:
                places.setdefault(RINGS[block.kind][0], set()).add(ordinal + len(block.rows))
                kinds.setdefault(RINGS[block.kind][0], set()).add("ring")
            ordinal += len(block.rows) + 1
        if self.ports_below:
            # every port riser runs down to the foot of the cell, where the level above meets it
            for port in self.ports:
                places.setdefault(port, set()).add(ordinal)

        # a port that only a drawn cell uses is labelled on that cell's pin, with no track or riser
        self.in_place = {port for port in self.ports if kinds.get(port) == {"cell"}}
        shared = [net for net in places if len(places[net]) > 1 and net not in self.ports]
        self.spine = [port for port in self.ports if port not in self.in_place] + sorted(shared)

        # risers share a column where their channels do not overlap, quiet nets nearest the blocks
        spans = {net: (min(places[net]), max(places[net])) if net in places else (0, 0) for net in self.spine}
        columns = []

        def taken(net, column):
            inside = columns[column] if column < len(columns) else []
            beside = [other for side in (column - 1, column + 1) if 0 <= side < len(columns) for other in columns[side]]
            return any(overlap(spans[net], spans[other]) for other in inside) or \
                any(overlap(spans[net], spans[other]) and self.apart(net, other) for other in beside)

        rank = {net: self.quiet.index(net) if net in self.quiet else len(self.quiet) for net in self.spine}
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
            block.width = max(row_.width for row_ in block.rows) + 2 * RING_CLEARANCE
            for index, row_ in enumerate(block.rows):
                for pin in self.row_pins(row_, block.left + RING_CLEARANCE, 0):
                    block.channels[index + (pin.side == "down")].pins.append(pin)
            for index, channel in enumerate(block.channels):
                xs = {}
                for pin in channel.pins:
                    if pin.net not in self.in_place:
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
                    row_ = block.rows[index]
                    cursor -= ROW_MARGIN[row_.kind]
                    row_.top = cursor
                    cursor -= row_.height
            block.bottom = cursor - RING_TO_TRACK
            top = block.bottom - BLOCK_GAP

            # pins again, now at their height
            for channel in block.channels:
                channel.pins = []
            for index, row_ in enumerate(block.rows):
                for pin in self.row_pins(row_, block.left + RING_CLEARANCE, row_.top - row_.height):
                    block.channels[index + (pin.side == "down")].pins.append(pin)
        self.foot = self.blocks[-1].bottom - PORT_DROP

    def row_pins(self, row_, left, bottom):
        return [pin for name, flip, x in row_.units
                for pin in pins_of(self.units[name], self.cell(name), flip, left + x,
                                   bottom - self.cell(name).box[1], row_.plates)]

    def pack(self, channel, xs):
        # a net that stays in this channel shares a track with others that it does not overlap, and
        # quiet nets take the tracks nearest their pins, so that no other track crosses their straps
        placed = []
        spans = sorted((net not in self.quiet, self.riser.get(net, min(x)) - 300, max(x) + 300, net)
                       for net, x in xs.items())
        for _, start, end, net in spans:
            track = 0
            while any(overlap((start, end), (low, high), 400) and (other_track == track or
                      abs(other_track - track) == 1 and self.apart(net, other))
                      for other_track, low, high, other in placed):
                track += 1
            placed.append((track, start, end, net))
        channel.tracks = max((track + 1 for track, _, _, _ in placed), default=0)
        upward = [pin.side == "up" for pin in channel.pins if pin.net in self.quiet]
        for track, start, end, net in placed:
            channel.spans[net] = (channel.tracks - 1 - track if upward and all(upward) else track, start, end)

    def check(self, block, channel):
        # a strap from above and one from below on the same metal must not meet
        straps = []
        for pin in channel.pins:
            if pin.net in self.in_place:
                continue
            y = channel.y(pin.net)
            half, space = {"m1": (130, 140), "m3": (RISER_WIDTH // 2, 300)}.get(pin.layer, (300, 300))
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
        if pin.layer == "m3":
            # a drawn cell's port, reached on its riser's own metal
            half = RISER_WIDTH // 2
            self.paint("m3", pin.x - half, pin.edge - 500 * toward, pin.x + half, y + 250 * toward)
            self.via("via2", pin.x, y, 140)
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

    def origin(self, block, row_, name, x):
        return block.left + RING_CLEARANCE + x, row_.top - row_.height - self.cell(name).box[1]

    def draw(self, gds, paths=()):
        # drawn cells are placed after the flattening, so that they stay cells of their own
        self.tcl += ["drc off"] + [f"addpath {path}" for path in paths] + [f"load {self.name}_placed"]
        spans, kept = {}, []
        for block in self.blocks:
            for row_ in block.rows:
                for name, flip, x in row_.units:
                    x0, y0 = self.origin(block, row_, name, x)
                    place = f"getcell {self.units[name].cell} child 0 0 parent {um(x0)} {um(y0)}"
                    (kept if self.units[name].kind == "cell" else self.tcl).append(place)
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
                    if pin.net in self.in_place:
                        self.paint("m3", pin.x - RISER_WIDTH // 2, pin.edge, pin.x + RISER_WIDTH // 2, pin.edge + 1000)
                        self.tcl.append(f"label {pin.net} c metal3")
                    else:
                        self.strap(pin, channel.y(pin.net))
            if block.kind in RINGS:
                self.ring(block)

        # risers, at least 1.2 um long (m3.6), with the port labels on them
        for net in self.spine:
            low, high = spans.get(net, (self.blocks[0].top - 2000, self.blocks[0].top - 2000))
            x = self.riser[net]
            if self.ports_below and net in self.ports:
                # the label covers the foot of the riser, where the level above meets it
                low, label = self.foot + 600, (self.foot, self.foot + 1000)
            else:
                middle = snap((low + high) / 2)
                label = (middle - 140, middle + 140)
            self.paint("m3", x - RISER_WIDTH // 2, low - 600, x + RISER_WIDTH // 2, high + 600)
            if net in self.ports:
                self.tcl.append(f"box values {um(x - 140)} {um(label[0])} {um(x + 140)} {um(label[1])}")
                self.tcl.append(f"label {net} c metal3")
        self.tcl += [f"flatten {self.name}", f"load {self.name}"] + kept + \
            [f"save {self.name}", f"gds write {gds}"]

    def size(self):
        width = max(block.left + block.width for block in self.blocks)
        return width, self.blocks[0].top - (self.foot if self.ports_below else self.blocks[-1].bottom)


def build(name, ports, units, blocks, quiet, folder, gds, ports_below=False, drawn=None, paths=()):
    generate_cells(units, folder)
    cells = {unit.cell: read_cell(unit, folder) for unit in units.values() if unit.kind != "cell"}
    cells.update(drawn or {})
    layout = Layout(name, ports, units, cells, blocks, quiet, ports_below)
    layout.draw(gds, paths)
    magic(layout.tcl, folder / f"{name}.tcl")
    return layout


def main():
    ports, devices = read_netlist([NETLIST], TOP)
    units = make_units(devices, SEGMENTS)
    blocks = floorplan(units, devices)
    gds = BUILD / "ddcc.gds"
    layout = build(TOP, ports, units, blocks, QUIET, BUILD / "ddcc", gds, ports_below=True)
    width, height = layout.size()
    print(f"layout: {gds}, {len(units)} units, about {width / 1000:.0f} x {height / 1000:.0f} um")


if __name__ == "__main__":
    main()
