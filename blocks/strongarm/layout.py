# ----------------------------------------------------------------------
#  layout.py          strongarm cell layouts from the size table
# ----------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

# The checkout's own library comes first, so a copy of the project (as the
# sign-off's fault runs make) never draws with another tree's installed copy.
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from miltile import pair, tech as kit_tech  # noqa: E402
from miltile.draw import Canvas  # noqa: E402
from miltile.tech import MiltileError  # noqa: E402

from blocks.strongarm import sizes  # noqa: E402

KIT = "sky130A"


def draw(technology, cell):
    """Canvas and row of one cell of the table."""
    canvas = Canvas(technology)
    generator = getattr(pair, cell.generator)
    try:
        row = generator(canvas, cell.name, **cell.parameters)
    except MiltileError as error:
        raise MiltileError(f"{cell.name}: {error}") from None
    return canvas, row


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the strongarm cells.")
    parser.add_argument("--out", type=Path, default=Path("build/gds"))
    parser.add_argument("--sizes", type=Path, default=sizes.TABLE, help="size table")
    parser.add_argument("cells", nargs="*", help="cells to draw (default: every cell of the table)")
    args = parser.parse_args(argv)

    try:
        table = sizes.load(args.sizes)
        for name in args.cells:
            if name not in table:
                raise MiltileError(f"unknown cell {name}: {args.sizes} holds {', '.join(table)}")
        technology = kit_tech.load(KIT)
        canvases = {name: draw(technology, table[name])[0] for name in args.cells or list(table)}
    except MiltileError as error:
        sys.exit(f"error: {error}")
    args.out.mkdir(parents=True, exist_ok=True)
    for name, canvas in canvases.items():
        canvas.write(args.out / f"{name}.gds")
    return 0


if __name__ == "__main__":
    sys.exit(main())
