# ----------------------------------------------------------------------
#  guard.py           contacted tap guard rings and ring checks
# ----------------------------------------------------------------------
import math
from dataclasses import dataclass

import klayout.db as kdb

from .tech import MiltileError
from .via import array_span, fit, floor_grid, grid_step, grow, length, to_um

KINDS = {
    "ptap": {"implant": "psdm", "enclosure": "psd.5b", "implant_width": "psdm.2", "implant_space": "psdm.1"},
    "ntap": {"implant": "nsdm", "enclosure": "nsd.5b", "implant_width": "nsdm.2", "implant_space": "nsdm.1"},
}


@dataclass(frozen=True)
class GuardRing:
    kind: str
    outer: tuple
    inner: tuple
    nwell: tuple
    width: float
    spacing: float


# ----------------------------------------------------------------------
#  Ring rules
# ----------------------------------------------------------------------
def minimum_width(tech):
    """Narrowest tap ring that holds one licon row and one mcon row."""
    return max(length(tech, "difftap.1"),
               length(tech, "licon.1") + 2 * length(tech, "licon.5a"),
               length(tech, "li.1"),
               length(tech, "ct.1_a") + 2 * length(tech, "met1.4"),
               length(tech, "m1.1"))


def minimum_spacing(tech, kind):
    # An n-tap ring's own nwell reaches past the ring, so difftap.8 around the
    # pdiff inside always holds and only the diff-to-tap spacing is left.
    spacing = length(tech, "difftap.3")
    if kind == "ptap":
        spacing = max(spacing, length(tech, "difftap.11"))
    return spacing


def _distance(tech, name, value, least):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MiltileError(f"guard ring {name} must be a number of micrometres, got {value!r}")
    units = int(round(value / tech.dbu))
    if units % grid_step(tech) or abs(units * tech.dbu - value) > 1e-9:
        raise MiltileError(f"guard ring {name} {value} um is off the {tech.grid} um grid")
    if units < least:
        raise MiltileError(f"guard ring {name} {value} um is under the {least * tech.dbu:g} um the rules need")
    return units


def _inner_box(tech, inner):
    try:
        x1, y1, x2, y2 = (float(value) for value in inner)
    except (TypeError, ValueError):
        raise MiltileError(f"inner box must be (x1, y1, x2, y2) in micrometres, got {inner!r}") from None
    if x2 < x1 or y2 < y1 or not all(math.isfinite(value) for value in (x1, y1, x2, y2)):
        raise MiltileError(f"inner box {inner!r} is not ordered as (x1, y1, x2, y2)")
    step = grid_step(tech)
    low = [floor_grid(int(round(value / tech.dbu)), step) for value in (x1, y1)]
    high = [-floor_grid(-int(round(value / tech.dbu)), step) for value in (x2, y2)]
    return (low[0], low[1], high[0], high[1])


# ----------------------------------------------------------------------
#  Drawing
# ----------------------------------------------------------------------
def _ring(canvas, cell, layer, outer, hole):
    x1, y1, x2, y2 = to_um(canvas.tech, outer)
    h1, k1, h2, k2 = to_um(canvas.tech, hole)
    canvas.box(cell, layer, x1, y1, x2, k1)
    canvas.box(cell, layer, x1, k2, x2, y2)
    canvas.box(cell, layer, x1, k1, h1, k2)
    canvas.box(cell, layer, h2, k1, x2, k2)


def _cut_rows(canvas, cell, layer, outer, width, size, space, across, along):
    tech = canvas.tech
    step = grid_step(tech)
    x1, y1, x2, y2 = outer
    rows = fit(width, size, space, across)
    band = array_span(rows, size, space)
    offset = floor_grid((width - band) // 2, step)

    def centred(start, stop, count):
        return start + floor_grid((stop - start - array_span(count, size, space)) // 2, step)

    cuts = []

    # bottom and top sides run through the corners
    columns = fit(x2 - x1, size, space, along)
    first_x = centred(x1, x2, columns)
    for band_y in (y1 + offset, y2 - width + offset):
        for column in range(columns):
            for row in range(rows):
                cuts.append((first_x + column * (size + space), band_y + row * (size + space)))

    # left and right sides between the corner rows
    low = y1 + offset + band + space
    high = y2 - width + offset - space
    count = fit(high - low, size, space, 0)
    first_y = centred(low, high, count)
    for band_x in (x1 + offset, x2 - width + offset):
        for index in range(count):
            for row in range(rows):
                cuts.append((band_x + row * (size + space), first_y + index * (size + space)))

    for cut_x, cut_y in cuts:
        canvas.box(cell, layer, *to_um(tech, (cut_x, cut_y, cut_x + size, cut_y + size)))


def guard_ring(canvas, cell, inner, kind, width=None, spacing=None):
    """Draw a contacted tap ring around inner; return its GuardRing geometry in um."""
    tech = canvas.tech
    if kind not in KINDS:
        raise MiltileError(f"unknown guard ring kind {kind!r}: use {' or '.join(KINDS)}")
    rules = KINDS[kind]
    box = _inner_box(tech, inner)
    least_width = minimum_width(tech)
    ring_width = least_width if width is None else _distance(tech, "width", width, least_width)
    least_spacing = minimum_spacing(tech, kind)
    gap = least_spacing if spacing is None else _distance(tech, "spacing", spacing, least_spacing)
    step = grid_step(tech)

    hole = grow(box, gap)
    outer = grow(hole, ring_width)

    # tap, li1 and met1 rings
    for layer in ("tap", "li1", "met1"):
        _ring(canvas, cell, layer, outer, hole)

    # Neither deck checks the implant enclosure of tap. The Magic file holds the
    # periphery value under psd.5b and nsd.5b, names it gives its butting rules.
    enclosure = max(length(tech, rules["enclosure"]),
                    -(-(length(tech, rules["implant_width"]) - ring_width) // (2 * step)) * step)
    implant_hole = grow(hole, -enclosure)
    least_hole = length(tech, rules["implant_space"])
    if min(implant_hole[2] - implant_hole[0], implant_hole[3] - implant_hole[1]) < least_hole:
        raise MiltileError(f"inner box {inner!r} leaves a {rules['implant']} hole under "
                           f"{rules['implant_space']} ({least_hole * tech.dbu:g} um): widen the box or the spacing")
    _ring(canvas, cell, rules["implant"], grow(outer, enclosure), implant_hole)

    # licon and mcon rows
    _cut_rows(canvas, cell, "licon1", outer, ring_width, length(tech, "licon.1"), length(tech, "licon.2"),
              length(tech, "licon.5a"), length(tech, "licon.7"))
    _cut_rows(canvas, cell, "mcon", outer, ring_width, length(tech, "ct.1_a"), length(tech, "ct.2"),
              length(tech, "met1.4"), length(tech, "m1.5"))

    # nwell over the ring and everything inside it
    nwell = None
    if kind == "ntap":
        nwell = grow(outer, length(tech, "difftap.10"))
        short = length(tech, "nwell.1") - min(nwell[2] - nwell[0], nwell[3] - nwell[1])
        if short > 0:
            nwell = grow(nwell, -(-short // (2 * step)) * step)
        canvas.box(cell, "nwell", *to_um(tech, nwell))
        nwell = to_um(tech, nwell)

    return GuardRing(kind, to_um(tech, outer), to_um(tech, hole), nwell,
                     round(ring_width * tech.dbu, 6), round(gap * tech.dbu, 6))


# ----------------------------------------------------------------------
#  Ring checks
# ----------------------------------------------------------------------
def ring_closed(region):
    """True when the shapes merge to one polygon with one hole."""
    merged = region.merged()
    if merged.count() != 1:
        return False
    polygon = next(iter(merged.each()))
    return polygon.holes() == 1


def check_ring(layout, cell, layer, inner):
    """Problems of the ring on layer (layer, datatype) around inner (um)."""
    name = f"{layer[0]}/{layer[1]}"
    if isinstance(cell, str):
        found = layout.cell(cell)
        if found is None:
            return [f"cell {cell} is missing from the layout"]
        cell = found
    index = layout.find_layer(*layer)
    if index is None:
        return [f"layer {name} is missing from the layout"]
    shapes = kdb.Region(cell.begin_shapes_rec(index)).merged()
    if shapes.is_empty():
        return [f"cell {cell.name} has no shapes on layer {name}"]

    x1, y1, x2, y2 = (int(round(value / layout.dbu)) for value in inner)
    target = kdb.Box(x1, y1, x2, y2)
    around = [polygon for polygon in shapes.each() if target.inside(polygon.bbox())]
    if not around:
        return [f"no ring on layer {name} runs around the box {tuple(inner)}"]

    for polygon in around:
        for hole_index in range(polygon.holes()):
            hole = kdb.Polygon(list(polygon.each_point_hole(hole_index)))
            if target.inside(hole.bbox()) and (kdb.Region(target) - kdb.Region(hole)).is_empty():
                if ring_closed(kdb.Region(polygon)):
                    return []
                return [f"ring on layer {name} around {tuple(inner)} has more than one hole"]
    if any(polygon.holes() for polygon in around):
        return [f"ring on layer {name} does not enclose the box {tuple(inner)}"]
    return [f"ring on layer {name} around {tuple(inner)} is not closed"]
