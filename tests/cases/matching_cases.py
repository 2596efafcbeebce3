# ----------------------------------------------------------------------
#  matching_cases.py  clean and damaged GDS for the matching deck
# ----------------------------------------------------------------------
import argparse
import random
import sys
from pathlib import Path

import klayout.db as kdb

ROOT = Path(__file__).resolve().parents[2]
BLOCK = ROOT / "blocks" / "cdac6"
sys.path.insert(0, str(ROOT))

from blocks.cdac6 import switches  # noqa: E402
from miltile import array, capacitor, maps, matching, tech as kit_tech  # noqa: E402
from miltile.draw import Canvas  # noqa: E402

MAP     = BLOCK / "map.csv"
ARRAY   = "cdac6_array"
SLICE   = "cdac6_slice"

# ----------------------------------------------------------------------
#  Damage
# ----------------------------------------------------------------------
DUMMY_GONE   = (-1, -1)
ACTIVE_GONE  = 9
MOVED        = 0
SWAPPED      = (0, 15)
NUDGED       = 8
DROPPED      = 5
DOUBLED      = (20, 21)
ECHOED       = 30
GARBLE_SEED  = 130
GARBLE_BYTES = 4096
VIA_SINGLE   = 41
VIA_SHORT    = 12
VIA_DUMMY    = (-1, 4)
SHIFTED      = 1
SWAP_ACROSS  = (15, 31)
SWAP_UP      = (15, 35)
FINE_DBU     = 0.0005


def plan(tech):
    geometry = capacitor.unit_geometry(tech, matching.UNIT_W, matching.UNIT_L)
    return geometry, array.plan_array(tech, geometry)


def draw_array(tech, map_path=MAP):
    geometry, layout_plan = plan(tech)
    canvas = Canvas(tech)
    units = maps.read_csv(map_path)
    top = array.draw_array(canvas, ARRAY, geometry, layout_plan, units)
    array.draw_plate_routes(canvas, top, geometry, layout_plan, units)
    return canvas


def reopen(path):
    layout = kdb.Layout()
    layout.read(str(path))
    return layout, layout.cell(ARRAY)


def label(layout, cell, tech, index):
    layer = layout.find_layer(*tech.layer("met3", "pin"))
    for shape in cell.shapes(layer).each(kdb.Shapes.STexts):
        if shape.text.string == f"B[{index}]":
            return shape
    raise KeyError(f"B[{index}]")


def remove_capm(layout, cell, tech, layout_plan, row, column):
    cell.flatten(True)
    x, y = (int(round(value / layout.dbu)) for value in layout_plan.centre(row, column))
    shapes = cell.shapes(layout.find_layer(*tech.layer("capm")))
    (shape,) = [shape for shape in shapes.each() if shape.bbox().center() == kdb.Point(x, y)]
    shapes.erase(shape)


def move_label(layout, shape, dx, dy):
    shape.transform(kdb.Trans(int(round(dx / layout.dbu)), int(round(dy / layout.dbu))))


def unit_capm(layout, cell, tech, layout_plan, row, column):
    cell.flatten(True)
    x, y = (int(round(value / layout.dbu)) for value in layout_plan.centre(row, column))
    shapes = cell.shapes(layout.find_layer(*tech.layer("capm")))
    (shape,) = [shape for shape in shapes.each() if shape.bbox().center() == kdb.Point(x, y)]
    return shape


def keep_cuts(layout, cell, tech, layout_plan, row, column, keep):
    """Delete the via3 cuts on one unit's capm but the first keep of them."""
    outline = unit_capm(layout, cell, tech, layout_plan, row, column).bbox()
    shapes = cell.shapes(layout.find_layer(*tech.layer("via3")))
    cuts = [shape for shape in shapes.each() if outline.contains(shape.bbox().center())]
    for shape in cuts[keep:]:
        shapes.erase(shape)


def shift_capm(layout, cell, tech, layout_plan, row, column, dbu_steps):
    unit_capm(layout, cell, tech, layout_plan, row, column).transform(kdb.Trans(dbu_steps, 0))


def swapped_map(path, first, second):
    units = {unit.index: unit for unit in maps.read_csv(MAP)}
    one, other = units[first], units[second]
    units[first] = maps.Unit(first, other.row, other.column, one.group)
    units[second] = maps.Unit(second, one.row, one.column, other.group)
    maps.write_csv(path, [units[index] for index in sorted(units)],
                   f"tests/cases/matching_cases.py (blocks/cdac6/map.csv, units {first} and {second} swapped)")


# ----------------------------------------------------------------------
#  Cases
# ----------------------------------------------------------------------
def build(folder, tech=None):
    """Write every case into folder; returns {case: path}, the missing case unwritten."""
    tech = tech or kit_tech.load(matching.KIT)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    geometry, layout_plan = plan(tech)
    units = {unit.index: unit for unit in maps.read_csv(MAP)}
    tolerance = matching.default_tolerance(tech)
    paths = {}

    clean = folder / "matching_array.gds"
    draw_array(tech).write(clean)
    paths["array"] = clean

    def damaged(case, damage):
        layout, cell = reopen(clean)
        damage(layout, cell)
        path = folder / f"matching_{case}.gds"
        layout.write(str(path))
        paths[case] = path

    # units without a neighbour
    damaged("dummy_gone", lambda layout, cell: remove_capm(layout, cell, tech, layout_plan, *DUMMY_GONE))
    gone = units[ACTIVE_GONE]
    damaged("active_gone", lambda layout, cell: remove_capm(layout, cell, tech, layout_plan, gone.row, gone.column))

    # labels off their tabs
    damaged("label_moved", lambda layout, cell: move_label(layout, label(layout, cell, tech, MOVED),
                                                           layout_plan.pitch, 0))
    step = 0.001
    damaged("label_past", lambda layout, cell: move_label(layout, label(layout, cell, tech, NUDGED),
                                                          tolerance + step, 0))
    damaged("label_within", lambda layout, cell: move_label(layout, label(layout, cell, tech, NUDGED),
                                                            tolerance - step, 0))

    def swap(layout, cell):
        first, second = (label(layout, cell, tech, index) for index in SWAPPED)
        first_text, second_text = first.text, second.text
        first.text = kdb.Text(first_text.string, second_text.trans)
        second.text = kdb.Text(second_text.string, first_text.trans)

    damaged("labels_swapped", swap)
    damaged("label_dropped", lambda layout, cell: label(layout, cell, tech, DROPPED).delete())

    # A second copy of one label on another unit's tab, on the label purpose.
    def double(layout, cell):
        copied, host = (label(layout, cell, tech, index) for index in DOUBLED)
        layer = layout.layer(*tech.layer("met3", "label"))
        cell.shapes(layer).insert(kdb.Text(copied.text.string, host.text.trans))

    damaged("label_doubled", double)

    # the same label as pin and as label at one point is one label
    def echo(layout, cell):
        shape = label(layout, cell, tech, ECHOED)
        cell.shapes(layout.layer(*tech.layer("met3", "label"))).insert(shape.text)

    damaged("label_echoed", echo)

    # via3 fields
    def flat(layout, cell):
        cell.flatten(True)

    damaged("via_flat", flat)
    single = units[VIA_SINGLE]
    damaged("via_single", lambda layout, cell: keep_cuts(layout, cell, tech, layout_plan,
                                                         single.row, single.column, 1))
    short = units[VIA_SHORT]
    drawn = geometry.via_count_x * geometry.via_count_y
    damaged("via_short", lambda layout, cell: keep_cuts(layout, cell, tech, layout_plan,
                                                        short.row, short.column, drawn - 1))
    damaged("via_dummy", lambda layout, cell: keep_cuts(layout, cell, tech, layout_plan, *VIA_DUMMY, 1))

    def no_cuts(layout, cell):
        cell.flatten(True)
        cell.shapes(layout.find_layer(*tech.layer("via3"))).clear()

    damaged("via_gone", no_cuts)

    # Moving one capm of a two-unit group by n database units moves the
    # group centroid by n / 2.
    shifted = units[SHIFTED]
    damaged("centroid_past", lambda layout, cell: shift_capm(layout, cell, tech, layout_plan,
                                                             shifted.row, shifted.column, 3))
    damaged("centroid_within", lambda layout, cell: shift_capm(layout, cell, tech, layout_plan,
                                                               shifted.row, shifted.column, 2))

    # The same 1.5 nm shift on a half-nanometre database unit.
    def fine(layout, cell):
        layout.dbu = FINE_DBU
        layout.transform(kdb.ICplxTrans(int(round(tech.dbu / FINE_DBU))))
        shift_capm(layout, cell, tech, layout_plan, shifted.row, shifted.column, 3)

    damaged("centroid_fine_dbu", fine)

    # bit-4 and bit-5 units exchanged on the map and in the layout
    for case, pair in (("swap_across", SWAP_ACROSS), ("swap_up", SWAP_UP)):
        paths[f"{case}_map"] = folder / f"matching_{case}.csv"
        swapped_map(paths[f"{case}_map"], *pair)
        paths[case] = folder / f"matching_{case}.gds"
        draw_array(tech, paths[f"{case}_map"]).write(paths[case])

    # slice rings
    canvas = Canvas(tech)
    switch = switches.draw_slice(canvas)
    paths["slice"] = folder / "matching_slice.gds"
    canvas.write(paths["slice"])

    # The notch crosses the bottom side of the p-tap ring only, so the ring
    # opens into one shape and the ring count stays at two.
    ring = switch.rings["n"]
    x1, y1, _, _ = ring.outer
    notch = kdb.Region(kdb.Box(canvas.to_dbu(x1 + 1.0), canvas.to_dbu(y1 - 0.1),
                               canvas.to_dbu(x1 + 1.5), canvas.to_dbu(ring.inner[1] + 0.1)))
    switch.cell.flatten(True)
    tap = canvas.index("tap")
    cut = kdb.Region(switch.cell.shapes(tap)) - notch
    switch.cell.shapes(tap).clear()
    switch.cell.shapes(tap).insert(cut)
    paths["slice_gap"] = folder / "matching_slice_gap.gds"
    canvas.write(paths["slice_gap"])

    # unreadable and absent files
    paths["garbled"] = folder / "matching_garbled.gds"
    paths["garbled"].write_bytes(random.Random(GARBLE_SEED).randbytes(GARBLE_BYTES))
    paths["missing"] = folder / "matching_missing.gds"
    paths["missing"].unlink(missing_ok=True)
    return paths


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the matching deck's GDS cases.")
    parser.add_argument("out", type=Path)
    args = parser.parse_args(argv)
    for case, path in build(args.out).items():
        print(f"{case:15} {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
