#!/usr/bin/env python3
# build/layout/core.gds from circuit/core.sp, with cc2 placed as the drawn cell ddcc

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from ddcc import (BUILD, ROOT, Block, Row, Unit, build, chain, dummy, make_units, nm, place_homeless,
                  read_drawn_cell, read_netlist, read_subcircuits, row, row_from, tidy)

NETLISTS = [ROOT / "circuit" / "core.sp", ROOT / "circuit" / "ddcc.sp"]
TOP = "core"
CONVEYOR = "ddcc"

# the ca series resistor has an odd number of segments, so that rca meets the plate of xca in the
# channel above the q array and r3m meets the joint of r3a and r3b in the channel below
SEGMENTS = {"xrca": 3}

# rows of groups as in layout/ddcc.py; the q5 switch fingers alternate, so that neighbours face drain
# to drain, and the closed copy in series with r4 follows each switch device
SWITCH_N = "~xtgn | ~xtg4n | xc4swn xc4park | xc4 | xinvn | xlead xleadd"
SWITCH = "~xtgp | ~xtg4p | xc4swp | xinvp | xleadp"

HOMES = {"sky130_fd_pr__nfet_01v8_lvt": "switch_n", "sky130_fd_pr__nfet_01v8": "switch_n",
         "sky130_fd_pr__pfet_01v8_lvt": "switch", "sky130_fd_pr__pfet_01v8": "switch",
         "sky130_fd_pr__res_high_po": "resistors", "sky130_fd_pr__cap_mim_m3_1": "caps"}

QUIET = ["r3m", "r3", "rz", "x", "z"]


def q_array(r3a, r3b, r4):
    # r3a takes the middle slots and r4 the next ones out, each split evenly about the centre, and
    # r3b fills the rest from the middle outwards, first to the left and then to the right
    slots = len(r3a) + len(r3b) + len(r4)
    centre = (slots - 1) / 2
    order = sorted(range(slots), key=lambda slot: (abs(slot - centre), slot))
    inner = sorted(order[:len(r3a)])
    outer = sorted(order[len(r3a):len(r3a) + len(r4)])
    rest = order[len(r3a) + len(r4):]
    left = sorted((slot for slot in rest if slot < centre), reverse=True)
    right = sorted(slot for slot in rest if slot >= centre)
    array = [None] * slots
    for strings, places in ((r3a, inner), (r4, outer), (r3b, left + right)):
        for entry, slot in zip(strings, places):
            array[slot] = entry

    # centroids from the array's centre, in unit pitches
    offsets = [f"{name} {sum(array.index(entry) for entry in entries) / len(entries) - centre:+.2f}"
               for name, entries in (("r3a", r3a), ("r4", r4), ("r3a+r3b", r3a + r3b)) if entries]
    print(f"layout: q array centroids from its centre in unit pitches: {', '.join(offsets)}")
    return array


def floorplan(units, devices):
    names = list(devices)

    def matching(pattern):
        return [name for name in names if re.fullmatch(pattern, name)]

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

    # r3 and r4 in one array with shorted dummies at the ends, the trim unit after it
    # r3 and r3m face the q5 switch below, rz faces the channel above
    r3 = chain(units, matching(r"xr3a\d+") + matching(r"xr3b\d+") + matching(r"xr3btrim"), flipped=True)
    trim = [r3.pop()] if r3 and r3[-1].lstrip("~") == "xr3btrim" else []
    r3a = [entry for entry in r3 if entry.lstrip("~").startswith("xr3a")]
    r3b = [entry for entry in r3 if entry not in r3a]
    array = q_array(r3a, r3b, chain(units, matching(r"xr4[a-z]")))
    template = array[0].lstrip("~")
    array = [dummy(units, template, "dummy.q.0")] + array + [dummy(units, template, "dummy.q.1")]

    # ca and its resistor before the q array
    lead = (["~xca"] if "xca" in devices else []) + chain(units, matching(r"xrca"))

    blocks = [
        Block("conveyor", "cell", [Row([name for name in names if devices[name].model == CONVEYOR])]),
        Block("c2", "cap", c2_rows),
        Block("q_resistors", "res", [Row(row(lead, array, trim))]),
        Block("switch_n", "nmos", [row_from(units, devices, SWITCH_N)]),
        Block("switch", "pmos", [row_from(units, devices, SWITCH)]),
        Block("resistors", "res", [Row([])]),
        Block("caps", "cap", [Row([])]),
    ]
    place_homeless(units, blocks, HOMES)
    return tidy(blocks)


def main():
    ports, devices = read_netlist(NETLISTS, TOP, drawn=[CONVEYOR])
    units = make_units(devices, SEGMENTS)
    conveyor_ports = read_subcircuits([ROOT / "circuit" / "ddcc.sp"])[CONVEYOR]["ports"]
    for device in devices.values():
        if device.model == CONVEYOR:
            units[device.name] = Unit(device.name, device, CONVEYOR, dict(zip(conveyor_ports, device.nets)),
                                      "cell", "", 0, 0)
    drawn = BUILD / CONVEYOR / f"{CONVEYOR}.mag"
    if not drawn.exists():
        sys.exit(f"layout: {drawn} is missing; run layout/ddcc.py first")
    blocks = floorplan(units, devices)
    gds = BUILD / "core.gds"
    layout = build(TOP, ports, units, blocks, QUIET, BUILD / "core", gds,
                   drawn={CONVEYOR: read_drawn_cell(drawn, conveyor_ports)}, paths=[drawn.parent])
    width, height = layout.size()
    print(f"layout: {gds}, {len(units)} units, about {width / 1000:.0f} x {height / 1000:.0f} um")


if __name__ == "__main__":
    main()
