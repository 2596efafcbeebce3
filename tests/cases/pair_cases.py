# ----------------------------------------------------------------------
#  pair_cases.py      clean and damaged pair and mirror GDS
# ----------------------------------------------------------------------
import argparse
import random
import sys
from pathlib import Path

import klayout.db as kdb

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from miltile import guard, matching, pair, tech as kit_tech  # noqa: E402
from miltile.draw import Canvas  # noqa: E402

PAIR_NETS    = {"A": ("GA", "DA", "S"), "B": ("GB", "DB", "S")}
PAIR_BELOW   = ["GA", "DA", "S"]
PAIR_ABOVE   = ["GB", "DB"]
MIRROR       = [2, 4]
OFFSET       = [2, 8, 2]
PAST         = 0.11
WITHIN       = 0.09
SHORT_B      = list("AABBAAB")
LONGER       = 0.005
GARBLE_SEED  = 131
GARBLE_BYTES = 4096


# ----------------------------------------------------------------------
#  Drawing
# ----------------------------------------------------------------------
def written(folder, paths, case, canvas):
    paths[case] = folder / f"pair_{case}.gds"
    canvas.write(paths[case])


def poly_line(canvas, row, index):
    """The gate poly of finger index, the one poly shape that crosses the row."""
    x = canvas.to_dbu(row.gate_x[index])
    shapes = row.cell.shapes(canvas.index("poly"))
    diff = row.cell.bbox_per_layer(canvas.index("diff"))
    (line,) = [shape for shape in shapes.each() if shape.bbox().center().x == x
               and shape.bbox().bottom < diff.bottom and shape.bbox().top > diff.top]
    return line


def move_finger(canvas, row, index, dx):
    """Move the gate of one finger across the diffusion by dx um.

    The part of the poly off the diffusion stays on its gate contact and is
    joined to the moved part by a poly jog at each end.
    """
    line = poly_line(canvas, row, index)
    x1, x2 = line.bbox().left, line.bbox().right
    diff = row.cell.bbox_per_layer(canvas.index("diff"))
    endcap = canvas.to_dbu(canvas.tech.rule("poly.8"))
    jog = x2 - x1
    shift = canvas.to_dbu(dx)
    band = (diff.bottom - endcap, diff.top + endcap)

    poly = kdb.Region(line.bbox()) - kdb.Region(kdb.Box(x1, band[0], x2, band[1]))
    poly.insert(kdb.Box(x1 + shift, band[0] - jog, x2 + shift, band[1] + jog))
    low, high = min(x1, x1 + shift), max(x2, x2 + shift)
    poly.insert(kdb.Box(low, band[0] - jog, high, band[0]))
    poly.insert(kdb.Box(low, band[1], high, band[1] + jog))
    row.cell.shapes(canvas.index("poly")).erase(line)
    row.cell.shapes(canvas.index("poly")).insert(poly.merged())


def centroid_shift(row, device, offset):
    """Move of one finger of device that puts its centroid offset finger pitch off."""
    active = [name for name in row.devices if name is not None]
    count, total = active.count(device), len(active)
    return offset * row.pitch / (1 / count - 1 / total)


def open_ring(canvas, row):
    """Leave out the right side of the ring, from the tap up to met1."""
    ring = row.ring
    side = kdb.Region(kdb.Box(canvas.to_dbu(ring.inner[2]), canvas.to_dbu(ring.outer[1] - 1.0),
                              canvas.to_dbu(ring.outer[2] + 1.0), canvas.to_dbu(ring.outer[3] + 1.0)))
    implant = "psdm" if ring.kind == "ptap" else "nsdm"
    for layer in ("tap", "licon1", "li1", "mcon", "met1", implant):
        shapes = row.cell.shapes(canvas.index(layer))
        kept = kdb.Region(shapes) - side
        shapes.clear()
        shapes.insert(kept)


def ptap_ring(canvas, row):
    """Draw a p-tap ring where the generator drew the n-tap ring of a PMOS row."""
    ring = row.ring
    for layer in ("tap", "nsdm", "nwell"):
        row.cell.shapes(canvas.index(layer)).clear()
    spacing = ring.spacing
    inner = (ring.inner[0] + spacing, ring.inner[1] + spacing, ring.inner[2] - spacing, ring.inner[3] - spacing)
    guard.guard_ring(canvas, row.cell, inner, "ptap", spacing=spacing)


def lengthen(canvas, row, device, l, step):
    """Widen the gate poly of every finger of device by step on each side."""
    tech = canvas.tech
    diff = row.cell.bbox_per_layer(canvas.index("diff"))
    endcap = tech.rule("poly.8")
    half = l / 2 + step
    for name, x in zip(row.devices, row.gate_x):
        if name == device:
            canvas.box(row.cell, "poly", x - half, diff.bottom * tech.dbu - endcap,
                       x + half, diff.top * tech.dbu + endcap)


def unlabel(canvas, row):
    shapes = row.cell.shapes(canvas.index("met3", "pin"))
    for text in list(shapes.each(kdb.Shapes.STexts)):
        shapes.erase(text)


# ----------------------------------------------------------------------
#  Cases
# ----------------------------------------------------------------------
def build(folder, tech=None):
    """Write every case into folder; returns {case: path}, the missing case unwritten."""
    tech = tech or kit_tech.load(matching.KIT)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = {}

    # clean cells
    canvas = Canvas(tech)
    pair.pair(canvas, "pair", fingers=2, sources="common")
    written(folder, paths, "pair", canvas)
    canvas = Canvas(tech)
    pair.pair(canvas, "pair", fingers=4, sources="split")
    written(folder, paths, "split", canvas)
    canvas = Canvas(tech)
    pair.mirror(canvas, "mirror", ratios=MIRROR)
    written(folder, paths, "mirror", canvas)
    canvas = Canvas(tech)
    pair.mirror(canvas, "mirror", ratios=MIRROR, diode=False)
    written(folder, paths, "no_diode", canvas)

    # patterns and counts drawn wrong
    canvas = Canvas(tech)
    pair.draw_row(canvas, "pair", "nfet_01v8", 1.0, 0.15, list("AABB"), PAIR_NETS, PAIR_BELOW, PAIR_ABOVE)
    written(folder, paths, "shifted", canvas)
    canvas = Canvas(tech)
    pair.draw_row(canvas, "pair", "nfet_01v8", 1.0, 0.15, SHORT_B, PAIR_NETS, PAIR_BELOW, PAIR_ABOVE)
    written(folder, paths, "short_b", canvas)
    canvas = Canvas(tech)
    pair.mirror(canvas, "mirror", ratios=MIRROR[::-1])
    written(folder, paths, "swapped", canvas)
    canvas = Canvas(tech)
    row = pair.pair(canvas, "pair", fingers=2, l=0.15)
    lengthen(canvas, row, "B", 0.15, LONGER)
    written(folder, paths, "long_b", canvas)

    # One finger of the end device 0, then of the centre device 2, moved
    # so that the device centroid is the given share of the pitch off.
    for case, device, offset in (("past", 0, PAST), ("within", 0, WITHIN), ("centre_past", 2, PAST)):
        canvas = Canvas(tech)
        row = pair.mirror(canvas, "mirror", ratios=OFFSET, l=0.15)
        shift = tech.snap(centroid_shift(row, device, offset))
        move_finger(canvas, row, row.devices.index(device), shift)
        written(folder, paths, case, canvas)

    # rings
    canvas = Canvas(tech)
    row = pair.pair(canvas, "pair", fingers=2)
    open_ring(canvas, row)
    written(folder, paths, "open", canvas)
    canvas = Canvas(tech)
    row = pair.pair(canvas, "pair", kind="pfet_01v8", fingers=2)
    ptap_ring(canvas, row)
    written(folder, paths, "pmos_ptap", canvas)
    canvas = Canvas(tech)
    pair.pair(canvas, "pair", kind="pfet_01v8", fingers=2)
    written(folder, paths, "pmos", canvas)

    # cells the deck cannot read
    canvas = Canvas(tech)
    guard.guard_ring(canvas, canvas.cell("pair"), (0.0, 0.0, 4.0, 2.0), "ptap")
    written(folder, paths, "no_gates", canvas)
    canvas = Canvas(tech)
    row = pair.pair(canvas, "pair", fingers=2)
    unlabel(canvas, row)
    written(folder, paths, "unlabelled", canvas)
    paths["garbled"] = folder / "pair_garbled.gds"
    paths["garbled"].write_bytes(random.Random(GARBLE_SEED).randbytes(GARBLE_BYTES))
    paths["missing"] = folder / "pair_missing.gds"
    paths["missing"].unlink(missing_ok=True)
    return paths


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the pair and mirror GDS cases of the matching deck.")
    parser.add_argument("out", type=Path)
    args = parser.parse_args(argv)
    for case, path in build(args.out).items():
        print(f"{case:12} {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
