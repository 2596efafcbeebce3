# ----------------------------------------------------------------------
#  layout.py          cdac6 layout generator
# ----------------------------------------------------------------------
# Run as: python -m blocks.cdac6.layout [--out DIR] [--map] [CELL ...]
import argparse
import sys
from pathlib import Path

from blocks.cdac6 import block, switches
from miltile import array, capacitor, maps, tech as kit_tech
from miltile.draw import Canvas

HERE = Path(__file__).resolve().parent
MAP = HERE / "map.csv"

# ----------------------------------------------------------------------
#  Block parameters
# ----------------------------------------------------------------------
KIT      = "sky130A"
UNIT_W   = 5.0
UNIT_L   = 5.0
ROWS     = 8
COLUMNS  = 8
BITS     = 6
PITCH    = 12.0
RING     = 1


def build_map(path=MAP):
    units = maps.conventional_map(ROWS, COLUMNS, BITS)
    maps.write_csv(path, units, "blocks/cdac6/layout.py --map (miltile.maps.conventional_map)")
    return units


def draw_array(technology):
    canvas = Canvas(technology)
    geometry = capacitor.unit_geometry(technology, UNIT_W, UNIT_L)
    plan = array.plan_array(technology, geometry, ROWS, COLUMNS, PITCH, RING)
    units = maps.read_csv(MAP)
    cell = array.draw_array(canvas, "cdac6_array", geometry, plan, units)
    return canvas, geometry, plan, units, cell


def build_array(technology):
    canvas, geometry, plan, units, cell = draw_array(technology)
    array.draw_plate_routes(canvas, cell, geometry, plan, units)
    return canvas


def build_block(technology):
    canvas, geometry, plan, units, cell = draw_array(technology)
    block.draw(canvas, geometry, plan, units, cell)
    return canvas


def build_switch(technology, draw):
    canvas = Canvas(technology)
    draw(canvas)
    return canvas


CELLS = {
    "cdac6_array":      build_array,
    "cdac6_slice":      lambda technology: build_switch(technology, switches.draw_slice),
    "cdac6_slice_term": lambda technology: build_switch(technology, switches.draw_slice_term),
    "cdac6_topswitch":  lambda technology: build_switch(technology, switches.draw_topswitch),
    "cdac6":            build_block,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the cdac6 layouts.")
    parser.add_argument("--out", type=Path, default=Path("build/gds"))
    parser.add_argument("--map", action="store_true", help="rewrite the committed map first")
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    args = parser.parse_args(argv)
    if args.map:
        build_map()
    technology = kit_tech.load(KIT)
    args.out.mkdir(parents=True, exist_ok=True)
    for name in args.cells:
        if name not in CELLS:
            parser.error(f"unknown cell {name}")
        CELLS[name](technology).write(args.out / f"{name}.gds")
    return 0


if __name__ == "__main__":
    sys.exit(main())
