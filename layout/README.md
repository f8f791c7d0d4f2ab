# Layout

Two cells are drawn. The conveyor `ddcc` (CC1, CC3, and CC2 inside the core) is drawn by
`layout/ddcc.py` from `circuit/ddcc.sp`. The core (CC2 with C2, R3, R4, the C2 lead and the q5
switch) is drawn by `layout/core.py` from `circuit/core.sp`, which places the conveyor's drawing as
the subcell `ddcc` and wires its own blocks to the conveyor's ports. Every device comes from Magic's
sky130 generators in the kit, and the scripts place and wire them from their own lists. `make layout`
runs the conveyor first and writes `build/layout/ddcc.gds` and `build/layout/core.gds`, which
`signoff/ddcc.toml` and `signoff/core.toml` check and `signoff/biquad.toml` simulates where it gives
them a layout key. Nothing under `build/` is committed.

The core script imports the drawing code from the conveyor's script and reads the conveyor's ports
from `build/layout/ddcc/ddcc.mag`, so it stops when that file is missing.

## Sizes

The scripts read every device by instance name, so a new size in the netlists is drawn on the next
`make layout`. Transistors are split into an even number of fingers of at most 10 um, and resistors
into series segments of at most 20 um. LVS merges both again. Ca's series resistor (`xrca`) is cut
into three segments, so that its ends reach opposite channels, and the push gate's resistor (`xrp`,
2 mm) into 40, so that its block stays narrow. The Miller resistor (`xrz`, 22 um) stays one segment,
so that the resistor row's tracks keep fb away from pair b's sources. The unit counts of C2 (`xc2a`, ...), R3b (`xr3b01`,
...) and R4 follow the netlist.

## Floorplan

Blocks are stacked from top to bottom. Each block is one or more rows of units with a channel of
metal2 tracks above and below every row. Pins reach their tracks on metal1 (transistors and
resistors) or on metal4 and metal3 (capacitors). A net that leaves its channel, every port and every
guard ring reach a metal3 riser on the left edge. Risers whose channels do not overlap share a
column.

Each script lists its blocks with their groups of devices, one row to a block in the conveyor. A
group names devices side by side (regular expressions on instance names), `a:b` interdigitates two
devices as a b b a, and `~a` alternates the orientation of a's fingers. Resistor segments always
alternate, so that every joint lies in one channel. A device that no list names is drawn at the end
of the block for its model, whole and in one group, and the script prints its name. A name that the
netlist lacks is skipped.

### Conveyor

| Block | Contents | Ring |
|---|---|---|
| push_resistor | the push gate's bias resistor | substrate ties (vss) |
| resistors | degeneration and bias resistors | substrate ties (vss) |
| mirror | mirror and cascodes interdigitated, local bias PMOS, push bias PMOS | n-well ties (vdd) |
| tails | tails, follower sink, bias NMOS | substrate ties (vss) |
| caps | direct and Miller capacitors, push coupling capacitor, booster and vbnl capacitors | none |
| drivers | X and Z drivers, cascodes and booster PMOS, each interdigitated with its Z copy | n-well ties (vdd) |
| x_stage | follower, cascodes, sinks, push devices and booster NMOS interdigitated with their Z copies, push replica, bias NMOS | substrate ties (vss) |
| pairs | input pairs, each with a dummy finger at both ends | substrate ties (vss) |

Every port riser runs down to the foot of the cell, 1.5 um under the last block, and the port is
labelled on metal3 over the last 1 um of its riser. The X stage and the pairs are the last blocks,
so that the risers of x and the inputs are short, and in each row the groups on x, z, a and the
follower output (fb) come first, nearest the risers, so that their tracks are short too.

| Port | Net in the core |
|---|---|
| y1 y2 y3 x xs vbn vbpc | core port of the same name, labelled in the core's top cell on the conveyor's pin |
| z | core port, also the top plates of C2 |
| vbp | core port, also the lead bias device |
| vdd vss | supplies, also the core's rings |

### Core

| Block | Contents | Ring |
|---|---|---|
| conveyor | the cell `ddcc` (CC2) | its own |
| c2 | C2 units in two rows, top plates toward the channel between them | none |
| q_resistors | Ca and its series resistor, the q array with shorted dummies at both ends, trim unit | substrate ties (vss) |
| switch_n | q5 transmission gate NMOS and its closed copy, C4 switch NMOS and parking switch, C4 (a gate capacitor), inverter NMOS, C2 lead devices | substrate ties (vss) |
| switch | q5 transmission gate PMOS and its closed copy, C4 switch PMOS, inverter PMOS, lead bias PMOS | n-well ties (vdd) |

The channel under the conveyor joins its pins for z, vbp, vdd and vss to the core's risers. A core
port that only the conveyor uses gets no track or riser.

## Matching

Each input pair is drawn in common centroid (A B B A A B B A ...), a group of its own, with a
shorted dummy finger of the same size at both ends (drain, gate and source on vss), so that the
outer fingers see the same surroundings as the inner ones. LVS drops the dummies. The X-side devices
of the output stage are interdigitated with their Z copies, the mirror devices with each other, and
so are the cascodes.

R3a, R4 and R3b are units of one size in one array. R3a takes the middle slots, R4 the slots on
either side of it, and R3b the rest, from the middle outwards. With q5 low the current flows in R3a
(and the switch) and R4, and with q5 high in R3a, R3b and R4, so both ratios must share one
centroid. The script prints the offsets on every run.

| String | Units | Centroid from the array's centre (unit pitches) |
|---|---|---|
| R3a | 2 | 0 |
| R4 | 2 | 0 |
| R3a + R3b | 14 | 0 |

An odd unit count leaves an offset of half a pitch, which the printed figures show.

The fingers of the q5 switch alternate their orientation, so that neighbouring fingers face drain to
drain. The closed copy in series with R4 (`xtg4n`, `xtg4p`) is drawn beside the switch in the same
blocks, with the same fingers in the same orientation.

## Quiet nets

Quiet nets get no neighbouring track or riser, and take the riser columns nearest the blocks (in the
order listed) and the tracks nearest their pins. An X-side net keeps off the column and the track
beside every Z-side net.

| Cell | Quiet nets |
|---|---|
| ddcc | x, z, a |
| core | r3m, r3, rz, x, z |

The X node of CC3 sees every femtofarad on r3 and on r3m behind R3a, so the q network is drawn
around them. r3 and r3m stay in the channel below the q array and in the drain channels of the two
switch blocks directly underneath. The top plate of Ca faces down to r3, and rz runs in the channel
above the array, away from r3.

## Substrate and capacitors

The substrate has one net (vss). Every MIM top plate is contacted over 20% of its area, because Magic
counts the overlap of the top-plate metal4 and the bottom plate as wiring capacitance.

## Pictures

`doc/ddcc_layout.png` and `doc/core_layout.png` are generated by `make layout-plot` (`layout/plot.py`,
KLayout with the kit's layer colours).
