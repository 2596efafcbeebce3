# ----------------------------------------------------------------------
#  layout.py          cdac6 layout generator
# ----------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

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


def build_array(out_dir):
    technology = kit_tech.load(KIT)
    canvas = Canvas(technology)
    geometry = capacitor.unit_geometry(technology, UNIT_W, UNIT_L)
    plan = array.plan_array(technology, geometry, ROWS, COLUMNS, PITCH, RING)
    array.draw_array(canvas, "cdac6_array", geometry, plan, maps.read_csv(MAP))
    out_dir.mkdir(parents=True, exist_ok=True)
    canvas.write(out_dir / "cdac6_array.gds")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the cdac6 layouts.")
    parser.add_argument("--out", type=Path, default=Path("build/gds"))
    parser.add_argument("--map", action="store_true", help="rewrite the committed map first")
    args = parser.parse_args(argv)
    if args.map:
        build_map()
    build_array(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
