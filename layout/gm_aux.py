import math
import os
import pathlib
import sys

import pya

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "tools"))
from netlist import read_subckt  # noqa: E402
from parts import Canvas, Row, centroid, snap, trunk  # noqa: E402

CELL = "gm_aux"
NETLIST = "cells/gm_aux.spice"
GDS = "build/gds/gm_aux.gds"


def fail(message):
    # klayout -zz ends with status 0 after sys.exit, so the script leaves with os._exit
    print(f"{CELL}: {message}", file=sys.stderr, flush=True)
    os._exit(1)


ports, devices, ideal = read_subckt(NETLIST, CELL)
if ideal:
    fail(f"ideal elements {' '.join(ideal)} cannot be drawn")
canvas = Canvas(CELL)


# UNITS
def units_of(name, count=1, side="top"):
    """A device as count equal units: fewer fingers each, or a single finger cut in width."""
    device = devices[name]
    drain, gate, source, _ = device.nodes
    ng, w = device.count("ng"), device.um("w")
    if ng % count == 0:
        ng_unit, wf = ng // count, w / ng
    elif ng == 1:
        ng_unit, wf = 1, w / count
    else:
        raise ValueError(f"{name} does not split into {count} units")
    return [dict(name=name, ng=ng_unit, wf=snap(wf), l=device.um("l"), gate=gate, drain=drain,
                 source=source, gate_side=side) for _ in range(count)]


def matched(*groups):
    """Units of several devices in one common-centroid order: (name, units, gate side)."""
    pools = {name: units_of(name, count, side) for name, count, side in groups}
    order = centroid({name: len(pool) for name, pool in pools.items()})
    return [pools[name].pop() for name in order]


def dummy(like):
    return dict(dummy=True, ng=2, wf=like["wf"], l=like["l"])


def flanked(units):
    return [dummy(units[0])] + units + [dummy(units[-1])]


# ROWS
# Input halves interleaved, mirror pairs matched, each group between dummies. XMPG sits at the
# centre of the PMOS input row, so that XMPR and its diode share a centroid. Rows run from the
# bottom up: NMOS rows in their substrate rings, then PMOS rows in their wells.
plan = [
    dict(kind="n", ring="vss", units=flanked(matched(("XMNI", 4, "top"), ("XMNR", 1, "bottom")))),
    dict(kind="n", ring="vss", band=True,
         units=flanked(matched(("XMAL1", 2, "top"), ("XMAL2", 2, "top"), ("XMAL3", 1, "top")))
         + flanked(units_of("XMSI") + units_of("XMSD1") + units_of("XMINS"))),
    dict(kind="p", ring="vdd", band=True,
         units=flanked(matched(("XMPI", 8, "top"), ("XMPR", 2, "top"), ("XMPG", 1, "top")))),
    dict(kind="p", ring="vdd", band=True,
         units=flanked(matched(("XMA1", 2, "top"), ("XMA2", 2, "top")))
         + flanked(units_of("XMAT"))
         + flanked(units_of("XMIPS"))),
    dict(kind="p", ring="gr", band=True, units=flanked(units_of("XMSI2") + units_of("XMSD2"))),
]

placed = {unit["name"] for row in plan for unit in row["units"] if not unit.get("dummy")}
missing = [name for name, device in devices.items() if device.model.startswith("sg13_") and name not in placed]
if missing:
    fail(f"no row holds {' '.join(missing)}")

# RESISTOR CHAINS
# the gate feed, gr to gpi, in series
CHAINS = [("XRBI1", "XRBI2")]
chains = [[devices[name] for name in chain] for chain in CHAINS]
resistors = {name for name, device in devices.items() if device.model in ("rhigh", "rppd")}
if resistors != {name for chain in CHAINS for name in chain}:
    fail(f"the resistor chains do not hold {' '.join(sorted(resistors))}")
for chain in chains:
    for first, second in zip(chain, chain[1:]):
        if first.nodes[1] != second.nodes[0]:
            fail(f"{first.name} and {second.name} are not in series")

# CAPACITOR GROUPS
# by top and bottom plate and unit size
groups = {}
for device in devices.values():
    if device.model == "cap_cmim":
        groups.setdefault((device.nodes[0], device.nodes[1], device.um("w"), device.um("l")), []).append(device)

# TRUNKS
# one vertical Metal3 line for every net that joins more than one Metal2 line, leaves the rows or is a port
lines = {}
for row in plan:
    active = [unit for unit in row["units"] if not unit.get("dummy")]
    nets = {row["ring"]} | {unit[key] for unit in active for key in ("source", "drain")}
    if row.get("band"):
        gate_lines = {unit["gate"]: unit["gate"] for unit in active}
    else:
        gate_lines = {unit.get("gate_side", "top"): unit["gate"] for unit in active}
    for net in list(nets) + list(gate_lines.values()):
        lines[net] = lines.get(net, 0) + 1
outside = {net for chain in chains for net in (chain[0].nodes[0], chain[-1].nodes[1])}
outside |= {net for key in groups for net in key[:2]}
# A port that no device uses, boost, gets a short labelled trunk of its own, so that the layout keeps
# every port of the netlist.
idle = [net for net in ports if net not in lines]
trunk_nets = [net for net in lines if lines[net] > 1 or net in outside or net in ports] + idle
trunk_nets.sort(key=lambda net: (net not in ports, net))
TRUNK, TRUNK_PITCH = 1.0, 2.0
trunk_x = {net: 2.2 + index * TRUNK_PITCH for index, net in enumerate(trunk_nets)}
span = len(trunk_nets) * TRUNK_PITCH

rows, y = [], 0.0
for index, entry in enumerate(plan):
    if index:
        previous = plan[index - 1]
        if previous["kind"] == entry["kind"] == "n":
            y += 1.0
        elif previous["kind"] != entry["kind"]:
            y += 2.6
        elif previous["ring"] == entry["ring"]:
            y += 0.6    # one well
        else:
            y += 4.8    # wells of two nets
    row = Row(canvas, entry["kind"], 0, y, entry["units"], entry["ring"], band=entry.get("band", False), span=span)
    rows.append(row)
    y = row.box.top
rows_top = column_top = y
column_right = max(row.box.right for row in rows)


def extent(net):
    boxes = [box for row in rows for box in row.nets.get(net, [])]
    return min(box.bottom for box in boxes), max(box.top for box in boxes)


reach = {net: (2.0, 6.0) if net in idle else extent(net) for net in trunk_nets}


def widen(net, low, high):
    reach[net] = (min(reach[net][0], low), max(reach[net][1], high))


# SINGLE CAPACITORS
# A capacitor of its own sits above the transistors, its plates dropped straight onto the trunks:
# the bottom plate down a Metal5 tab, the top plate down a TopMetal1 strip onto a Metal5 island.
singles = {key: units for key, units in groups.items() if len(units) == 1}
groups = {key: units for key, units in groups.items() if len(units) > 1}
single_x = 0.0
drop = column_top + 1.5
for (top_net, bottom_net, side, length), _ in singles.items():
    x0, y0 = single_x + 0.6, column_top + 4.1
    for net in (top_net, bottom_net):
        if not x0 + 1.0 < trunk_x[net] < x0 + side - 2.0:
            fail(f"the {net} trunk misses the {side:g} um capacitor")
    canvas.pcell("cmim", x0, y0, w=f"{side:g}u", l=f"{length:g}u")
    tab = trunk_x[bottom_net]
    canvas.box("Metal5", tab, drop - 0.6, tab + TRUNK, y0)
    canvas.via("Metal3", "Metal5", tab, drop - 0.6, tab + TRUNK, drop + 0.6)
    island = trunk_x[top_net]
    canvas.box("Metal5", island - 0.3, drop - 0.9, island + TRUNK + 0.3, drop + 0.9)
    canvas.via("Metal3", "Metal5", island, drop - 0.6, island + TRUNK, drop + 0.6)
    canvas.box("TopMetal1", island - 0.8, drop - 1.1, island + TRUNK + 0.8, y0 + 1.5)
    canvas.cuts("TopVia1", island - 0.2, drop - 0.7, island + TRUNK + 0.2, drop + 0.7)
    widen(bottom_net, drop - 0.7, drop + 0.7)
    widen(top_net, drop - 0.7, drop + 0.7)
    single_x += side + 1.2 + 2.0
    column_right = max(column_right, single_x)
if singles:
    column_top = column_top + 4.1 + max(length for _, _, _, length in singles) + 0.6

# RESISTOR COLUMN
# Each chain is drawn as an even number of equal straight segments in series on Metal1, left of
# the transistors, so that both of its ends come out at the bottom.
RES_PITCH = 1.4
longest = max(sum(r.um("l") for r in chain) for chain in chains)
SEGMENTS = 2 * math.ceil(longest / (2 * column_top))
ends = []  # (net, pad x)
x = -2.0 - len(chains) * SEGMENTS * RES_PITCH
for chain in chains:
    width = chain[0].um("w")
    segment = snap(sum(r.um("l") for r in chain) / SEGMENTS)
    for k in range(SEGMENTS):
        canvas.pcell(chain[0].model, x + k * RES_PITCH, 0, w=f"{width:g}u", l=f"{segment:g}u", b="0")
    for k in range(SEGMENTS - 1):
        pad = segment + 0.15 if k % 2 == 0 else -0.41
        canvas.box("Metal1", x + k * RES_PITCH + 0.02, pad, x + (k + 1) * RES_PITCH + 0.48, pad + 0.26)
    ends += [(chain[0].nodes[0], x + 0.25), (chain[-1].nodes[1], x + (SEGMENTS - 1) * RES_PITCH + 0.25)]
    x += SEGMENTS * RES_PITCH

# Each end drops to a Metal2 line below the column that runs right to its trunk. The line of the
# leftmost pad is the lowest, so that no drop crosses the line of another net.
line_y = {}
for net, pad_x in sorted(ends, key=lambda end: -end[1]):
    if net not in line_y:
        line_y[net] = -1.2 - 0.8 * len(line_y)
for net, pad_x in ends:
    canvas.box("Via1", pad_x - 0.095, -0.375, pad_x + 0.095, -0.185)
    canvas.box("Metal2", pad_x - 0.2, line_y[net] - 0.2, pad_x + 0.2, -0.15)
for net, y_line in line_y.items():
    xs = [pad_x for end_net, pad_x in ends if end_net == net] + [trunk_x[net] + 0.2, trunk_x[net] + TRUNK - 0.2]
    canvas.box("Metal2", min(xs) - 0.2, y_line - 0.2, max(xs) + 0.2, y_line + 0.2)
    canvas.cuts("Via2", trunk_x[net] + 0.05, y_line - 0.15, trunk_x[net] + TRUNK - 0.05, y_line + 0.15)
    widen(net, y_line - 0.3, y_line + 0.3)

# CAPACITOR ARRAY
# Groups are stacked right of the transistors, with the plates joined within a group and the
# number of columns that gives the smallest bounding box.
CAP_GAP = 1.2


def array_size(columns):
    width = height = 0.0
    for (_, _, side, length), units in groups.items():
        used = min(columns, len(units))
        width = max(width, used * (side + 1.2 + CAP_GAP))
        height += -(-len(units) // used) * (length + 1.2 + CAP_GAP)
    return width, height


def block_cost(columns):
    """Bounding box area, to the nearest 1000 um2, then the squarer shape."""
    width, height = array_size(columns)
    width, height = column_right + 8.0 * len(groups) + width, max(column_top, height)
    return round(width * height / 1000.0), abs(math.log(width / height))


COLUMNS = min(range(1, 1 + max(len(units) for units in groups.values())), key=block_cost)
cap_x = column_right + 4.0 + 4 * len(groups) * 2.0
group_y = 0.0
lanes = []  # (net, lane x, y range)
for index, ((top_net, bottom_net, side, length), units) in enumerate(groups.items()):
    pitch_x, pitch_y = side + 1.2 + CAP_GAP, length + 1.2 + CAP_GAP
    columns = min(COLUMNS, len(units))
    group_rows = -(-len(units) // columns)
    for k in range(len(units)):
        i, j = k % columns, k // columns
        x0, y0 = cap_x + i * pitch_x, group_y + j * pitch_y
        canvas.pcell("cmim", x0, y0, w=f"{side:g}u", l=f"{length:g}u")
        if i + 1 < columns and k + 1 < len(units):
            canvas.box("Metal5", x0 + side + 0.6, y0 + 0.25 * length, x0 + pitch_x - 0.6, y0 + 0.75 * length)
            canvas.box("TopMetal1", x0 + side - 1.0, y0 + 0.4 * length, x0 + pitch_x + 1.0, y0 + 0.6 * length)
        if k + columns < len(units):
            canvas.box("Metal5", x0 + 0.25 * side, y0 + length + 0.6, x0 + 0.75 * side, y0 + pitch_y - 0.6)
            canvas.box("TopMetal1", x0 + 0.4 * side, y0 + length - 1.0, x0 + 0.6 * side, y0 + pitch_y + 1.0)
    bottom_lane = cap_x - 2.4 - 4.0 * index
    top_lane = bottom_lane - 2.0
    for j in range(group_rows):
        y0 = group_y + j * pitch_y
        # bottom plate onto its lane, top plate down through TopVia1 onto its own
        canvas.box("Metal5", bottom_lane - 0.6, y0 + 0.3 * length, cap_x - 0.6, y0 + 0.7 * length)
        canvas.box("TopMetal1", top_lane - 1.0, y0 + 0.4 * length, cap_x + 2.0, y0 + 0.6 * length)
        canvas.cuts("TopVia1", top_lane - 0.5, y0 + 0.4 * length + 0.5, top_lane + 0.5, y0 + 0.6 * length - 0.5)
    group_top = group_y + group_rows * pitch_y - CAP_GAP
    lanes += [(bottom_net, bottom_lane, group_y, group_top), (top_net, top_lane, group_y, group_top)]
    group_y = group_top + CAP_GAP

# each lane down or up a Metal5 line to a Metal4 strap that meets the net's trunk
for index, (net, lane, y1, y2) in enumerate(lanes):
    low, high = reach[net]
    strap = snap(min(max((low + high) / 2, 3.0), rows_top - 3.0) + 2.0 * index)
    canvas.box("Metal5", lane - 0.6, min(y1, strap - 1.0), lane + 0.6, max(y2, strap + 1.0))
    canvas.box("Metal4", trunk_x[net], strap - 0.6, lane + 0.6, strap + 0.6)
    canvas.cuts("Via4", lane - 0.55, strap - 0.55, lane + 0.55, strap + 0.55)
    canvas.cuts("Via3", trunk_x[net] + 0.05, strap - 0.55, trunk_x[net] + TRUNK - 0.05, strap + 0.55)
    widen(net, strap - 0.8, strap + 0.8)

# TRUNKS AND PORTS
for net in trunk_nets:
    low, high = reach[net]
    trunk(canvas, net, trunk_x[net], TRUNK, low - 0.3, high + 0.3, rows)
    if net in ports:
        canvas.label(net, "Metal3", trunk_x[net] + TRUNK / 2, (low + high) / 2)

box = canvas.top.dbbox()
canvas.top.transform(pya.DTrans(-box.left, -box.bottom))
canvas.write(GDS)
mim = sum(d.um("w") * d.um("l") for d in devices.values() if d.model == "cap_cmim")
print(f"{CELL}: {box.width():.1f} x {box.height():.1f} um, {box.width() * box.height():.0f} um2, MIM {mim:.0f} um2")
