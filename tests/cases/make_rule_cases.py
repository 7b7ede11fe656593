# Writes the rules_*.gds cases of tests/test_layout_rules.py into the folder given, by default this one.
# The tests write them into a temporary folder, so the cases are not committed.
import pathlib
import sys

import klayout.db as db

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))
from tools.layout_rules import kit_layers  # noqa: E402

HERE = pathlib.Path(__file__).resolve().parent
TOP = "case"


class Case:
    def __init__(self, layers):
        self.layers = layers
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(TOP)

    def box(self, key, left, bottom, right, top):
        layer, datatype = self.layers[key]
        index = self.layout.layer(layer, datatype)
        self.cell.shapes(index).insert(db.DBox(left, bottom, right, top))

    def tie(self, left, bottom, right, top, metal=True):
        self.box("activ", left, bottom, right, top)
        self.box("psd", left - 0.1, bottom - 0.1, right + 0.1, top + 0.1)
        x = (left + right) / 2
        y = (bottom + top) / 2
        self.box("cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        if metal:
            self.box("metal1", left, bottom, right, top)

    def write(self, path):
        options = db.SaveLayoutOptions()
        options.gds2_write_timestamps = False
        self.layout.write(str(path), options)


def latchup(layers, far_edge, metal=True):
    # tie at x 0 to 1, N+ strip whose far edge lies far_edge um from the tie
    case = Case(layers)
    case.tie(0, 0, 1, 1, metal)
    case.box("activ", 1 + far_edge - 1, 0, 1 + far_edge, 1)
    return case


def spacing(layers, key, wide, run, gap, narrow=None):
    # a wide line and a neighbour above it, parallel over run um
    narrow = wide if narrow is None else narrow
    case = Case(layers)
    case.box(key, 0, 0, run, wide)
    case.box(key, 0, wide + gap, run, wide + gap + narrow)
    return case


def tied_well_corner(layers):
    # N+ inside an NWell needs no substrate tie
    case = Case(layers)
    case.box("nwell", 0, 0, 30, 30)
    case.box("activ", 25, 25, 26, 26)
    return case


def cases(layers):
    return {
        "rules_lu_inside.gds": latchup(layers, 19.5),
        "rules_lu_outside.gds": latchup(layers, 20.5),
        "rules_lu_untied.gds": latchup(layers, 10.0, metal=False),
        "rules_lu_nwell.gds": tied_well_corner(layers),
        "rules_m1_inside.gds": spacing(layers, "metal1", 0.35, 2.0, 0.23, narrow=0.16),
        "rules_m1_outside.gds": spacing(layers, "metal1", 0.35, 2.0, 0.21, narrow=0.16),
        "rules_m1_short_run.gds": spacing(layers, "metal1", 0.35, 0.9, 0.19, narrow=0.16),
        "rules_m1_wide_inside.gds": spacing(layers, "metal1", 10.5, 12.0, 0.61),
        "rules_m1_wide_outside.gds": spacing(layers, "metal1", 10.5, 12.0, 0.59),
        "rules_m3_inside.gds": spacing(layers, "metal3", 0.45, 2.0, 0.25, narrow=0.2),
        "rules_m3_outside.gds": spacing(layers, "metal3", 0.45, 2.0, 0.23, narrow=0.2),
        "rules_m5_wide_inside.gds": spacing(layers, "metal5", 10.5, 12.0, 0.61),
        "rules_m5_wide_outside.gds": spacing(layers, "metal5", 10.5, 12.0, 0.59),
        "rules_tm2_inside.gds": spacing(layers, "topmetal2", 5.5, 60.0, 5.1, narrow=2.0),
        "rules_tm2_outside.gds": spacing(layers, "topmetal2", 5.5, 60.0, 4.9, narrow=2.0),
        "rules_tm2_short_run.gds": spacing(layers, "topmetal2", 5.5, 49.0, 2.1, narrow=2.0),
    }


def write_all(folder):
    folder = pathlib.Path(folder)
    layers = kit_layers()
    for name, case in cases(layers).items():
        case.write(folder / name)

    # damaged inputs
    (folder / "rules_empty.gds").write_bytes(b"")
    (folder / "rules_garbled.gds").write_bytes(bytes(range(7, 250, 3)) * 8)
    whole = (folder / "rules_m1_inside.gds").read_bytes()
    (folder / "rules_truncated.gds").write_bytes(whole[: len(whole) // 2])
    other = Case(layers)
    other.cell.name = "other"
    other.box("metal1", 0, 0, 1, 1)
    other.write(folder / "rules_other_top.gds")
    blank = Case(layers)
    blank.write(folder / "rules_blank_cell.gds")


if __name__ == "__main__":
    write_all(sys.argv[1] if len(sys.argv) > 1 else HERE)
