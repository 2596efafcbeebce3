# ----------------------------------------------------------------------
#  array.py           MIM unit array with dummy ring and TOP grid
# ----------------------------------------------------------------------
from dataclasses import dataclass

from . import capacitor, maps
from .tech import MiltileError


@dataclass(frozen=True)
class ArrayPlan:
    rows: int
    columns: int
    pitch: float
    ring: int
    strap: float
    exit_column: int

    @property
    def size(self):
        return ((self.columns + 2 * self.ring) * self.pitch, (self.rows + 2 * self.ring) * self.pitch)

    def centre(self, row, column):
        """Centre of a core position; dummies use rows and columns outside 0..n-1."""
        return ((column + self.ring + 0.5) * self.pitch, (row + self.ring + 0.5) * self.pitch)

    def positions(self):
        for row in range(-self.ring, self.rows + self.ring):
            for column in range(-self.ring, self.columns + self.ring):
                yield row, column, 0 <= row < self.rows and 0 <= column < self.columns


def plan_array(tech, geometry, rows=8, columns=8, pitch=12.0, ring=1, strap=1.2):
    for name, value in (("rows", rows), ("columns", columns), ("ring", ring)):
        if not isinstance(value, int) or value < 0 or (name != "ring" and value == 0):
            raise MiltileError(f"array {name} must be a positive whole number, got {value!r}")
    if rows % 2 or columns % 2:
        raise MiltileError(f"core of {rows} x {columns} has an odd side, so no common centroid exists")
    if not isinstance(pitch, (int, float)) or pitch <= 0:
        raise MiltileError(f"array pitch must be positive, got {pitch!r}")

    # plate clearances
    x1, y1, x2, y2 = geometry.plate
    plate_x = x2 - x1 + geometry.tab
    spacing = max(tech.rule("capm.2b"), tech.rule("m3.3cd"))
    if pitch - plate_x < spacing:
        raise MiltileError(f"pitch {pitch} um leaves {pitch - plate_x:.3f} um between bottom plates, "
                           f"under capm.2b ({spacing} um)")

    # TOP exit through via4 on a strap
    via4 = tech.rule("via4.1_a")
    minimum_strap = via4 + 2 * tech.rule("via4.4")
    if strap < minimum_strap:
        raise MiltileError(f"strap {strap} um cannot hold via4 ({minimum_strap} um needed)")
    if y1 + geometry.tab >= -strap / 2:
        raise MiltileError(f"strap {strap} um would cover the bottom-plate tab")
    return ArrayPlan(rows, columns, pitch, ring, strap, columns // 2 - 1)


def draw_array(canvas, name, geometry, plan, units):
    tech = canvas.tech
    problems = maps.check_map(units, plan.rows, plan.columns, bits=(plan.rows * plan.columns).bit_length() - 1)
    if problems:
        raise MiltileError("map breaks its rules: " + "; ".join(problems))

    top = canvas.cell(name)
    unit = capacitor.draw_unit(canvas, geometry)
    half = plan.pitch / 2
    half_strap = plan.strap / 2
    core = {(u.row, u.column): u for u in units}

    def is_dummy(row, column):
        inside = -plan.ring <= row < plan.rows + plan.ring and -plan.ring <= column < plan.columns + plan.ring
        return inside and (row, column) not in core

    for row, column, active in plan.positions():
        x, y = plan.centre(row, column)
        canvas.place(top, unit, x, y)

        # TOP grid: every active unit has four stubs to its cell edge
        if active:
            canvas.box(top, "met4", x - half, y - half_strap, x + half, y + half_strap)
            canvas.box(top, "met4", x - half_strap, y - half, x + half_strap, y + half)
            tab_x, tab_y = geometry.tab_centre
            index = core[(row, column)].index
            canvas.pin(top, "met3", f"B[{index}]", x + tab_x, y + tab_y, geometry.tab)
            continue

        # dummy ring: top and bottom plates joined to each neighbour dummy
        for d_row, d_column in ((0, 1), (1, 0)):
            if not is_dummy(row + d_row, column + d_column):
                continue
            x_next, y_next = plan.centre(row + d_row, column + d_column)
            for layer in ("met3", "met4"):
                canvas.box(top, layer, min(x, x_next) - half_strap, min(y, y_next) - half_strap,
                           max(x, x_next) + half_strap, max(y, y_next) + half_strap)
            _short_vias(canvas, top, (x + x_next) / 2, (y + y_next) / 2)

    # VSS on the dummy ring, TOP out on met5
    x, y = plan.centre(-plan.ring, -plan.ring)
    canvas.pin(top, "met4", "VSS", x, y, plan.strap)
    _top_exit(canvas, top, plan)
    return top


def _short_vias(canvas, cell, x, y):
    tech = canvas.tech
    size = tech.rule("via3.1_a")
    pitch = size + tech.rule("via3.2")
    for i in (-0.5, 0.5):
        for j in (-0.5, 0.5):
            canvas.centred_box(cell, "via3", x + i * pitch, y + j * pitch, size, size)


def _top_exit(canvas, cell, plan):
    tech = canvas.tech
    via = tech.rule("via4.1_a")
    met5 = max(tech.rule("m5.1"), via + 2 * tech.rule("m5.3"))
    x, y = plan.centre(plan.rows - 1, plan.exit_column)
    via_y = tech.snap(y + plan.pitch / 2 - tech.rule("via4.4") - via / 2)
    canvas.centred_box(cell, "via4", x, via_y, via, via)
    _, height = plan.size
    bottom = via_y - via / 2 - tech.rule("m5.3")
    canvas.box(cell, "met5", x - met5 / 2, bottom, x + met5 / 2, height)
    canvas.pin(cell, "met5", "TOP", x, height - met5 / 2, met5)
