# ----------------------------------------------------------------------
#  via.py             via stacks with landing pads, li1 to met5
# ----------------------------------------------------------------------
import math
from dataclasses import dataclass

from .tech import MiltileError

METALS = ("li1", "met1", "met2", "met3", "met4", "met5")


# ----------------------------------------------------------------------
#  Rule names per layer
# ----------------------------------------------------------------------
@dataclass(frozen=True)
class Pad:
    width: str
    area: str


@dataclass(frozen=True)
class Cut:
    name: str
    size: str
    space: str
    below: tuple
    above: tuple


PADS = {
    "li1":  Pad("li.1", "li.6"),
    "met1": Pad("m1.1", "m1.6"),
    "met2": Pad("m2.1", "m2.6"),
    "met3": Pad("m3.1", "m3.6"),
    "met4": Pad("m4.1", "m4.4a"),
    "met5": Pad("m5.1", "m5.4"),
}

# Enclosures are (all round, on one of two adjacent sides) for the pad below
# and the pad above each cut. li1 has no enclosure rule over mcon, it only
# has to cover it (ct.4).
CUTS = (
    Cut("mcon", "ct.1_a",    "ct.2",   (None, None),         ("met1.4", "m1.5")),
    Cut("via",  "via.1a_a",  "via.2",  ("via.4a", "via.5a"), ("m2.4", "m2.5")),
    Cut("via2", "via2.1a_a", "via2.2", ("via2.4", "via2.5"), ("m3.4", None)),
    Cut("via3", "via3.1_a",  "via3.2", ("via3.4", "via3.5"), ("m4.3", None)),
    Cut("via4", "via4.1_a",  "via4.2", ("via4.4", None),     ("m5.3", None)),
)


# ----------------------------------------------------------------------
#  Grid arithmetic in database units
# ----------------------------------------------------------------------
def grid_step(tech):
    return int(round(tech.grid / tech.dbu))


def length(tech, name):
    """A rule length in database units, rounded up to the grid."""
    if name is None:
        return 0
    step = grid_step(tech)
    return -(-int(round(tech.rule(name) / tech.dbu)) // step) * step


def area(tech, name):
    return int(math.ceil(tech.rule(name) / tech.dbu ** 2 - 1e-6))


def floor_grid(value, step):
    return (value // step) * step


def fit(span, size, space, enclosure):
    """How many cuts of one size fit in a span with an enclosure at both ends."""
    room = span - 2 * enclosure
    if room < size:
        return 0
    return (room - size) // (size + space) + 1


def array_span(count, size, space):
    return count * size + (count - 1) * space


def grow(box, dx, dy=None):
    dy = dx if dy is None else dy
    x1, y1, x2, y2 = box
    return (x1 - dx, y1 - dy, x2 + dx, y2 + dy)


def union(first, second):
    if first is None:
        return second
    return (min(first[0], second[0]), min(first[1], second[1]),
            max(first[2], second[2]), max(first[3], second[3]))


def to_um(tech, box):
    return tuple(round(value * tech.dbu, 6) for value in box)


# ----------------------------------------------------------------------
#  Stack plan
# ----------------------------------------------------------------------
@dataclass(frozen=True)
class Level:
    cut: Cut
    size: int
    space: int
    columns: int
    rows: int
    box: tuple
    below: tuple
    above: tuple


def _layers(bottom, top):
    for name in (bottom, top):
        if name not in METALS:
            raise MiltileError(f"unknown via stack layer {name!r}: use one of {', '.join(METALS)}")
    low, high = METALS.index(bottom), METALS.index(top)
    if high < low:
        raise MiltileError(f"top layer {top} is below bottom layer {bottom}")
    if high == low:
        raise MiltileError(f"bottom and top are both {bottom}, so there is no cut to draw")
    return low, high


def _enclosures(tech, cut, directional_x):
    """(x, y) enclosure of the pad below and of the pad above."""
    pairs = []
    for all_round, one_side in (cut.below, cut.above):
        plain = length(tech, all_round)
        wide = max(plain, length(tech, one_side))
        pairs.append((wide, plain) if directional_x else (plain, wide))
    return pairs


def _footprint(tech, x, y, width, height):
    step = grid_step(tech)
    sides = []
    for name, value in (("width", width), ("height", height)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                or value <= 0:
            raise MiltileError(f"via footprint {name} must be a positive number of micrometres, got {value!r}")
        units = int(round(value / tech.dbu))
        if units % step or abs(units * tech.dbu - value) > 1e-9:
            raise MiltileError(f"via footprint {name} {value} um is off the {tech.grid} um grid")
        sides.append(units)
    x1 = floor_grid(x - sides[0] // 2, step)
    y1 = floor_grid(y - sides[1] // 2, step)
    return (x1, y1, x1 + sides[0], y1 + sides[1])


def plan_stack(tech, x, y, bottom, top, width=None, height=None):
    low, high = _layers(bottom, top)
    if (width is None) != (height is None):
        raise MiltileError("give both footprint width and height, or neither")
    step = grid_step(tech)
    x = int(round(tech.snap(x) / tech.dbu))
    y = int(round(tech.snap(y) / tech.dbu))
    footprint = None if width is None else _footprint(tech, x, y, width, height)

    levels = []
    for cut in CUTS[low:high]:
        size = length(tech, cut.size)
        space = length(tech, cut.space)
        if footprint is None:
            region = (floor_grid(x - size // 2, step), floor_grid(y - size // 2, step))
            region = region + (region[0] + size, region[1] + size)
            below, above = _enclosures(tech, cut, True)
            columns = rows = 1
        else:
            region = footprint
            span_x, span_y = region[2] - region[0], region[3] - region[1]
            options = []
            for directional_x in (True, False):
                below, above = _enclosures(tech, cut, directional_x)
                need_x, need_y = max(below[0], above[0]), max(below[1], above[1])
                columns = fit(span_x, size, space, need_x)
                rows = fit(span_y, size, space, need_y)
                options.append((columns * rows, directional_x, columns, rows, below, above,
                                size + 2 * need_x, size + 2 * need_y))
            count, _, columns, rows, below, above, _, _ = max(options, key=lambda option: option[:2])
            if count == 0:
                need_x, need_y = options[0][6], options[0][7]
                raise MiltileError(
                    f"footprint {width:g} x {height:g} um is too small for one {cut.name} cut, which needs "
                    f"{need_x * tech.dbu:g} x {need_y * tech.dbu:g} um or {need_y * tech.dbu:g} x "
                    f"{need_x * tech.dbu:g} um")

        # cut array centred in its region
        span_x, span_y = array_span(columns, size, space), array_span(rows, size, space)
        x1 = region[0] + floor_grid((region[2] - region[0] - span_x) // 2, step)
        y1 = region[1] + floor_grid((region[3] - region[1] - span_y) // 2, step)
        levels.append(Level(cut, size, space, columns, rows, (x1, y1, x1 + span_x, y1 + span_y), below, above))

    pads = {}
    for index, metal in enumerate(METALS[low:high + 1]):
        box = footprint
        if index > 0:
            level = levels[index - 1]
            box = union(box, grow(level.box, *level.above))
        if index < len(levels):
            level = levels[index]
            box = union(box, grow(level.box, *level.below))
        pads[metal] = _meet_width_and_area(tech, box, PADS[metal])
    return levels, pads


def _meet_width_and_area(tech, box, pad):
    step = grid_step(tech)
    least = length(tech, pad.width)
    x1, y1, x2, y2 = box
    width, height = x2 - x1, y2 - y1
    grow_x = -(-max(0, least - width) // (2 * step)) * step
    grow_y = -(-max(0, least - height) // (2 * step)) * step
    width, height = width + 2 * grow_x, height + 2 * grow_y
    needed = area(tech, pad.area)
    while width * height < needed:
        if width <= height:
            width, grow_x = width + 2 * step, grow_x + step
        else:
            height, grow_y = height + 2 * step, grow_y + step
    return grow(box, grow_x, grow_y)


# ----------------------------------------------------------------------
#  Drawing
# ----------------------------------------------------------------------
def via_stack(canvas, cell, x, y, bottom, top, width=None, height=None):
    """Draw a stack centred at (x, y); return each pad's box in um by layer."""
    tech = canvas.tech
    levels, pads = plan_stack(tech, x, y, bottom, top, width, height)

    for metal, box in pads.items():
        canvas.box(cell, metal, *to_um(tech, box))

    for level in levels:
        pitch = level.size + level.space
        for column in range(level.columns):
            for row in range(level.rows):
                x1 = level.box[0] + column * pitch
                y1 = level.box[1] + row * pitch
                canvas.box(cell, level.cut.name, *to_um(tech, (x1, y1, x1 + level.size, y1 + level.size)))
    return {metal: to_um(tech, box) for metal, box in pads.items()}
