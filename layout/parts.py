import os
import pathlib
import xml.etree.ElementTree as ElementTree

import pya

GRID = 0.005

# VIA SIZES
# (cut, space, enclosure by the layer below, enclosure by the layer above), um
CUTS = {
    "Cont": (0.16, 0.18, 0.07, 0.05),
    "Via1": (0.19, 0.22, 0.05, 0.05),
    "Via2": (0.19, 0.22, 0.05, 0.05),
    "Via3": (0.19, 0.22, 0.05, 0.05),
    "Via4": (0.19, 0.22, 0.05, 0.05),
    "TopVia1": (0.42, 0.42, 0.1, 0.42),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUT_ABOVE = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4", "Metal5": "TopVia1"}


def snap(value):
    return round(value / GRID) * GRID


def kit_layer_table():
    path = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    table = {}
    for entry in ElementTree.parse(path).iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name and source:
            layer, datatype = source.split("@")[0].split("/")
            table[name.strip()] = (int(layer), int(datatype))
    return table


class Canvas:
    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.table = kit_layer_table()
        self.pcells = {}

    def layer(self, name):
        if "." not in name:
            name += ".drawing"
        return self.layout.layer(*self.table[name])

    def box(self, name, x1, y1, x2, y2):
        box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.top.shapes(self.layer(name)).insert(box)
        return box

    def pcell(self, name, x, y, rotation=0, mirror=False, **parameters):
        key = (name, tuple(sorted(parameters.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(name, "SG13_dev", parameters)
            if self.pcells[key] is None:
                raise RuntimeError(f"no PCell {name} in SG13_dev")
        cell = self.pcells[key]
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rotation, mirror, snap(x), snap(y))))
        return cell

    def cuts(self, cut, x1, y1, x2, y2):
        """Fill a box with as many cuts as fit, centred."""
        size, space, _, _ = CUTS[cut]
        pitch = size + space
        nx = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
        ny = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
        x0 = snap((x1 + x2) / 2 - ((nx - 1) * pitch + size) / 2)
        y0 = snap((y1 + y2) / 2 - ((ny - 1) * pitch + size) / 2)
        for i in range(nx):
            for j in range(ny):
                self.box(cut, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)

    def via(self, lower, upper, x1, y1, x2, y2):
        """Cuts and pads from metal lower up to metal upper over a box of at least one cut."""
        first, last = METALS.index(lower), METALS.index(upper)
        for index in range(first, last):
            metal = METALS[index]
            cut = CUT_ABOVE[metal]
            _, _, below, above = CUTS[cut]
            margin = max(below, above)
            self.box(metal, x1, y1, x2, y2)
            self.box(METALS[index + 1], x1, y1, x2, y2)
            self.cuts(cut, x1 + margin, y1 + margin, x2 - margin, y2 - margin)

    def label(self, net, metal, x, y):
        pin = self.table[f"{metal}.pin"]
        text = self.table[f"{metal}.text"]
        self.top.shapes(self.layout.layer(*pin)).insert(pya.DText(net, snap(x), snap(y)))
        self.top.shapes(self.layout.layer(*text)).insert(pya.DText(net, snap(x), snap(y)))

    def write(self, path):
        pathlib.Path(path).parent.mkdir(parents=True, exist_ok=True)
        options = pya.SaveLayoutOptions()
        options.gds2_write_timestamps = False
        self.layout.write(str(path), options)


class Row:
    """MOS units in one row inside a tie ring. Sources and drains reach Metal2 buses, across the
    active area or in a band above it. Gates reach Metal2 lines above and below the units, or in a
    band below them, one line a net."""

    GAP = 0.8       # activ to activ between units
    MARGIN = 1.4    # unit activ to the inner edge of the ring
    RING = 0.5
    LINE = 0.4      # height of a line in a band
    LINE_PITCH = 0.8

    def __init__(self, canvas, kind, x, y, units, ring_net, band=False, span=0):
        self.canvas, self.kind, self.units, self.band, self.ring_net = canvas, kind, units, band, ring_net
        self.wf = max(unit["wf"] for unit in units)
        self.nets = {}  # net: [Metal2 boxes]
        active = [unit for unit in units if not unit.get("dummy")]

        self.buses = []
        for net in [ring_net] + [unit[key] for unit in active for key in ("source", "drain")]:
            if net not in self.buses and (net != ring_net or any(net in (u["source"], u["drain"]) for u in active)):
                self.buses.append(net)
        if band:
            self.gate_nets = list(dict.fromkeys(unit["gate"] for unit in active))
        else:
            self.gate_nets = []
            for side in ("top", "bottom"):
                nets = {unit["gate"] for unit in active if unit.get("gate_side", "top") == side}
                if len(nets) > 1:
                    raise ValueError(f"gates {sorted(nets)} share the {side} line")
                self.gate_nets.append(nets.pop() if nets else None)
            if any(unit["wf"] != self.wf for unit in active):
                raise ValueError("units of unequal finger width need their buses in a band")

        widths = [self.unit_width(unit) for unit in units]
        below = self.LINE_PITCH * (len(self.gate_nets) - 1) if band else 0
        above = len(self.buses) * self.LINE_PITCH + 0.4 if band else 0
        self.activ_left = x + self.RING + self.MARGIN
        self.activ_bottom = y + self.RING + self.MARGIN + below
        self.activ_right = max(self.activ_left + sum(widths) + self.GAP * (len(units) - 1),
                               self.activ_left + span)
        self.box = pya.DBox(x, y, self.activ_right + self.MARGIN + self.RING,
                            self.activ_bottom + self.wf + above + self.MARGIN + self.RING)

        self.bus_boxes()
        self.gate_lines()
        unit_x = self.activ_left
        for unit, width in zip(units, widths):
            if unit.get("dummy"):
                self.draw_dummy(unit, unit_x)
            else:
                self.draw_unit(unit, unit_x)
            unit_x += width + self.GAP
        self.ring()

    @staticmethod
    def unit_width(unit):
        return unit["ng"] * (unit["l"] + 0.38) + 0.30

    def add(self, net, box):
        self.nets.setdefault(net, []).append(box)

    def bus_boxes(self):
        count = len(self.buses)
        if self.band:
            height, space = self.LINE, self.LINE_PITCH - self.LINE
            start = self.activ_bottom + self.wf + 0.6
        else:
            space = 0.5
            height = min(2.0, (self.wf - 0.4 - space * (count - 1)) / count)
            if height < 0.4:
                raise ValueError(f"finger width {self.wf} um too narrow for {count} buses")
            start = self.activ_bottom + (self.wf - count * height - (count - 1) * space) / 2
        self.bus_y = {}
        for index, net in enumerate(self.buses):
            y1 = snap(start + index * (height + space))
            y2 = snap(y1 + height)
            self.bus_y[net] = (y1, y2)
            if net == self.ring_net:
                # the ring's own bus reaches over both sides of the ring
                box = self.canvas.box("Metal2", self.box.left, y1, self.box.right, y2)
                for side in (self.box.left, self.box.right - self.RING):
                    self.canvas.cuts("Via1", side + 0.1, y1 + 0.05, side + self.RING - 0.1, y2 - 0.05)
            else:
                box = self.canvas.box("Metal2", self.activ_left - 0.3, y1, self.activ_right + 0.3, y2)
            self.add(net, box)

    def gate_lines(self):
        self.gate_y = {}
        bar = {side: sum(self.bar_levels(side)[1]) / 2 for side in ("top", "bottom")}
        for index, net in enumerate(self.gate_nets):
            if net is None:
                continue
            if self.band:
                middle = bar["bottom"] - index * self.LINE_PITCH
            else:
                middle = bar["top" if index == 0 else "bottom"]
            self.gate_y[net if self.band else ("top", "bottom")[index]] = middle
            self.add(net, self.canvas.box("Metal2", self.activ_left - 0.3, middle - self.LINE / 2,
                                          self.activ_right + 0.3, middle + self.LINE / 2))

    def strips(self, x, unit):
        return [x + 0.15 + k * (unit["l"] + 0.38) for k in range(unit["ng"] + 1)]

    def device(self, unit, x):
        ng = unit["ng"]
        self.canvas.pcell("nmos" if self.kind == "n" else "pmos", x, self.activ_bottom,
                          w=f"{snap(ng * unit['wf']):.3f}u", l=f"{unit['l']:g}u", ng=str(ng))

    def draw_unit(self, unit, x):
        canvas, wf = self.canvas, unit["wf"]
        y = self.activ_bottom
        self.device(unit, x)
        side = "bottom" if self.band else unit.get("gate_side", "top")

        # source and drain strips, widened to hold Via1
        for k, centre in enumerate(self.strips(x, unit)):
            net = unit["source"] if k % 2 == 0 else unit["drain"]
            y1, y2 = self.bus_y[net]
            canvas.box("Metal1", centre - 0.13, y, centre + 0.13, max(y + wf, y2 + 0.05))
            canvas.cuts("Via1", centre - 0.095, y1 + 0.05, centre + 0.095, y2 - 0.05)

        # gate bar on poly, with a contact at each finger
        first, last = self.bar_span(x, unit)
        poly, metal = self.bar_levels(side)
        canvas.box("GatPoly", first, poly[0], last, poly[1])
        canvas.box("Metal1", first, metal[0], last, metal[1])
        middle = (metal[0] + metal[1]) / 2
        centres = [x + 0.34 + k * (unit["l"] + 0.38) + unit["l"] / 2 for k in range(unit["ng"])]
        for centre in centres:
            canvas.box("Cont", centre - 0.08, middle - 0.08, centre + 0.08, middle + 0.08)

        # bar to its gate line, directly or down a Metal1 stub
        line = self.gate_y[unit["gate"] if self.band else side]
        if abs(line - middle) < 1e-6:
            for centre in centres:
                canvas.box("Via1", centre - 0.095, middle - 0.095, centre + 0.095, middle + 0.095)
        else:
            stub = (first + last) / 2
            canvas.box("Metal1", stub - 0.13, line - 0.15, stub + 0.13, metal[1])
            canvas.box("Via1", stub - 0.095, line - 0.095, stub + 0.095, line + 0.095)

    def draw_dummy(self, unit, x):
        """A unit with gate, source and drain on the ring's net, tied down to the ring on Metal1."""
        canvas = self.canvas
        self.device(unit, x)
        ring_top = self.box.bottom + self.RING
        for centre in self.strips(x, unit):
            canvas.box("Metal1", centre - 0.13, ring_top - 0.1, centre + 0.13, self.activ_bottom + unit["wf"])
        first, last = self.bar_span(x, unit)
        poly, metal = self.bar_levels("bottom")
        canvas.box("GatPoly", first, poly[0], last, poly[1])
        canvas.box("Metal1", x + 0.02, metal[0], x + self.unit_width(unit) - 0.02, metal[1])
        middle = (metal[0] + metal[1]) / 2
        for k in range(unit["ng"]):
            centre = x + 0.34 + k * (unit["l"] + 0.38) + unit["l"] / 2
            canvas.box("Cont", centre - 0.08, middle - 0.08, centre + 0.08, middle + 0.08)

    def bar_span(self, x, unit):
        """Gate bar ends, wide enough for a contact and a Via1 over each finger."""
        l, pitch = unit["l"], unit["l"] + 0.38
        first = x + 0.34 + l / 2 - max(l / 2, 0.2)
        last = x + 0.34 + (unit["ng"] - 1) * pitch + l / 2 + max(l / 2, 0.2)
        return snap(first), snap(last)

    def bar_levels(self, side):
        y, wf = self.activ_bottom, self.wf
        if side == "top":
            return (y + wf + 0.18, y + wf + 0.62), (y + wf + 0.27, y + wf + 0.53)
        return (y - 0.62, y - 0.18), (y - 0.53, y - 0.27)

    def ring(self):
        canvas, b, r = self.canvas, self.box, self.RING
        sides = [(b.left, b.bottom, b.right, b.bottom + r), (b.left, b.top - r, b.right, b.top),
                 (b.left, b.bottom, b.left + r, b.top), (b.right - r, b.bottom, b.right, b.top)]
        for x1, y1, x2, y2 in sides:
            canvas.box("Activ", x1, y1, x2, y2)
            canvas.box("Metal1", x1, y1, x2, y2)
        for x1, y1, x2, y2 in sides[:2]:
            canvas.cuts("Cont", x1 + 0.6, y1 + 0.07, x2 - 0.6, y2 - 0.07)
        for x1, y1, x2, y2 in sides[2:]:
            canvas.cuts("Cont", x1 + 0.07, y1 + 0.6, x2 - 0.07, y2 - 0.6)
        if self.kind == "n":
            outer = pya.Region(pya.DBox(b.left - 0.1, b.bottom - 0.1, b.right + 0.1, b.top + 0.1).to_itype(0.001))
            inner = pya.Region(pya.DBox(b.left + r + 0.1, b.bottom + r + 0.1, b.right - r - 0.1,
                                        b.top - r - 0.1).to_itype(0.001))
            canvas.top.shapes(canvas.layer("pSD")).insert(outer - inner)
        else:
            canvas.box("NWell", b.left - 0.4, b.bottom - 0.4, b.right + 0.4, b.top + 0.4)


def trunk(canvas, net, x, width, y1, y2, rows):
    """A vertical Metal3 line with Via2 down to every Metal2 box of its net that it crosses."""
    x1, x2 = snap(x), snap(x + width)
    canvas.box("Metal3", x1, y1, x2, y2)
    for row in rows:
        for box in row.nets.get(net, []):
            left, right = max(box.left, x1), min(box.right, x2)
            if right - left >= 0.29 and box.top - box.bottom >= 0.29 and box.bottom >= y1 and box.top <= y2:
                canvas.cuts("Via2", left + 0.05, box.bottom + 0.05, right - 0.05, box.top - 0.05)


def centroid(counts):
    """A mirror-symmetric order of unit labels, {label: count}, so that all share one centroid.
    At most one label may have an odd count; it takes the centre."""
    odd = [label for label, count in counts.items() if count % 2]
    if len(odd) > 1:
        raise ValueError(f"no common centroid for odd counts of {odd}")
    half = {label: count // 2 for label, count in counts.items()}
    total = sum(half.values())
    order, placed = [], {label: 0 for label in half}
    for position in range(total):
        # the label furthest behind its even share goes next
        label = max(half, key=lambda name: (half[name] * (position + 1) / total - placed[name], half[name]))
        order.append(label)
        placed[label] += 1
    return order + odd + order[::-1]
