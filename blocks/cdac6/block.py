# ----------------------------------------------------------------------
#  block.py           cdac6 floorplan: array between two slice banks
# ----------------------------------------------------------------------
from dataclasses import dataclass, field

import klayout.db as kdb

from miltile import array, guard, route
from miltile.tech import MiltileError
from miltile.via import via_stack

from blocks.cdac6 import switches

# ----------------------------------------------------------------------
#  Floorplan values
# ----------------------------------------------------------------------
COLUMNS      = 3
ROWS         = 11
MET2_PITCH   = 0.42
MET4_PITCH   = 0.64
EDGE         = 0.6
SPINE        = 1.0
BUSES        = ["VIN", "VREFP", "VREFN", "SAMPLE"]
TERMINATING  = 63


@dataclass
class Kind:
    """A switch cell as drawn once, with its rings and ports in its own frame."""

    cell: object
    left: float
    right: float
    n_ring: tuple
    p_ring: tuple
    ports: dict
    others: list = field(default_factory=list)

    def all_rings(self):
        return [self.n_ring, self.p_ring] + [ring for _, ring in self.others]


@dataclass
class Placed:
    kind: Kind
    trans: kdb.DTrans
    unit: int = None
    ports: dict = field(default_factory=dict)

    def box(self, box):
        moved = self.trans * kdb.DBox(*box)
        return (moved.left, moved.bottom, moved.right, moved.top)


def kind_of(switch):
    """Rings "n" (VSS) and "p" (VDD) join the neighbours; other wells stay inside."""
    n, p = switch.rings["n"].outer, switch.rings["p"].outer
    others = [(switch.nets.get(key), ring.outer) for key, ring in switch.rings.items() if key not in ("n", "p")]
    outers = [n, p] + [ring for _, ring in others]
    return Kind(switch.cell, min(ring[0] for ring in outers), max(ring[2] for ring in outers), n, p,
                dict(switch.channel.ports), others)


def strip_texts(layout):
    """Drop the pin texts of the child cells; the block labels its own ports."""
    for index in layout.layer_indexes():
        for cell in layout.each_cell():
            shapes = cell.shapes(index)
            for shape in list(shapes.each(kdb.Shapes.STexts)):
                shapes.erase(shape)


def row_origins(kind, rows, gap):
    """Bank-local y origin of each row, rings one gap apart."""
    height = kind.p_ring[3] - kind.n_ring[1]
    return [-kind.n_ring[1] + row * (height + gap) for row in range(rows)]


def cut(canvas, cell, layer, x, y):
    """A lone via cut; the wires it joins give the enclosures."""
    size = canvas.tech.rule(f"{layer}.1a_a" if layer != "via3" else "via3.1_a")
    canvas.centred_box(cell, layer, x, y, size, size)


# ----------------------------------------------------------------------
#  Block
# ----------------------------------------------------------------------
class Block:
    def __init__(self, canvas, geometry, plan, units, array_cell):
        self.canvas = canvas
        self.tech = canvas.tech
        self.top = canvas.cell("cdac6")
        self.plan = plan

        self.slice = kind_of(switches.draw_slice(canvas))
        self.term = kind_of(switches.draw_slice_term(canvas))
        self.switch = kind_of(switches.draw_topswitch(canvas))
        self.exits = array.draw_plate_routes(canvas, array_cell, geometry, plan, units)
        strip_texts(canvas.layout)

        tech = self.tech
        met4_lines = len(BUSES) + ROWS + 3
        self.channel = tech.snap_up(2 * EDGE + max(met4_lines * MET4_PITCH, ROWS * MET2_PITCH))
        self.pitch = tech.snap_up(self.channel + self.slice.right - self.slice.left)
        self.width = COLUMNS * self.pitch

        # The array sits where its TOP exit meets the top switch's channel.
        self.slot_x = tech.snap(self.pitch + self.channel - EDGE)
        exit_x, _ = plan.centre(plan.rows - 1, plan.exit_column)
        self.array_x = tech.snap(self.slot_x - exit_x)
        self.array_w, self.array_h = plan.size
        if self.array_x < 0 or self.array_x + self.array_w > self.width:
            raise MiltileError("the array does not fit between the bank edges")
        self.top.insert(kdb.DCellInstArray(array_cell.cell_index(), kdb.DTrans(self.array_x, 0.0)))

        self.rings = []
        self.straps = {net: [] for net in BUSES}
        self.edges = {}
        self.bus_y = {}

    # ------------------------------------------------------------------
    #  Banks
    # ------------------------------------------------------------------
    def bank(self, direction):
        tech, canvas = self.tech, self.canvas
        side = "top" if direction > 0 else "bottom"
        edge = self.array_h if direction > 0 else 0.0
        units = sorted(index for index, (_, _, half) in self.exits.items() if half == side)

        special = {}
        if TERMINATING in units:
            special[(0, 0)] = self.term
            special[(1, 0)] = self.switch
        holds_plate = [(column, row) for row in range(ROWS) for column in range(COLUMNS)
                       if special.get((column, row)) is not self.switch]

        # B lines in each channel, one per position that holds a plate
        b_line = {}
        for column in range(COLUMNS):
            rows = [row for row in range(ROWS) if (column, row) in holds_plate]
            for index, row in enumerate(rows):
                b_line[(column, row)] = tech.snap(column * self.pitch + EDGE + index * MET2_PITCH)

        # plates to positions in x order, so the transition crosses little
        data = [unit for unit in units if unit != TERMINATING]
        free = [p for p in holds_plate if p not in special]
        if len(free) < len(data):
            raise MiltileError(f"{side} bank holds {len(free)} slices, {len(data)} needed")
        by_x = sorted(free, key=lambda p: b_line[p])[:len(data)]
        plates = dict(zip(by_x, sorted(data, key=lambda unit: self.exits[unit][0])))
        if TERMINATING in units:
            plates[(0, 0)] = TERMINATING

        # transition channel: its track count sets the bank's base
        margin = 2 * tech.rule("m3.2")
        far = edge + direction * 100.0
        probe = []
        for position, unit in plates.items():
            probe.append(route.Pin(f"B[{unit}]", b_line[position], far, "met2"))
            probe.append(route.Pin(f"B[{unit}]", self.array_x + self.exits[unit][0], edge, "met1"))
        split = edge + margin if direction > 0 else edge - margin
        tracks = max(route.plan_tracks(tech, probe, split).values()) + 1
        height = tech.snap_up(tracks * route.track_pitch(tech) + 2 * margin)
        base = edge + direction * height

        # rows of cells, far enough apart for the n-well and p-tap rules
        gap = tech.snap_up(tech.rule("difftap.10") + tech.rule("difftap.11") + 2 * tech.rule("nsd.5a"))
        origins = row_origins(self.slice, ROWS, gap)
        placed = {}
        for (column, row) in sorted(set(plates) | set(special)):
            kind = special.get((column, row), self.slice)
            y = origins[row]
            y += self.slice.n_ring[1] - kind.n_ring[1] if kind is not self.slice else 0.0
            x = column * self.pitch + self.channel - kind.left
            trans = kdb.DTrans(0, direction < 0, x, base + direction * y)
            self.top.insert(kdb.DCellInstArray(kind.cell.cell_index(), trans))
            item = Placed(kind, trans, plates.get((column, row)))
            item.ports = {net: (point.x, point.y) for net, point in
                          ((net, trans * kdb.DPoint(*point)) for net, point in kind.ports.items())}
            placed[(column, row)] = item

        # transition routes
        pins = []
        for position, unit in plates.items():
            pins.append(route.Pin(f"B[{unit}]", b_line[position], base, "met2"))
            pins.append(route.Pin(f"B[{unit}]", self.array_x + self.exits[unit][0], edge, "met1"))
        bottom = edge + margin if direction > 0 else base + margin
        route.route(canvas, self.top, pins, bottom)

        outer = self.lines(placed, b_line, base, direction)
        self.edges[direction] = outer
        self.ring_straps(placed)
        return placed

    # ------------------------------------------------------------------
    #  Channel lines
    # ------------------------------------------------------------------
    def lines(self, placed, b_line, base, direction):
        tech, canvas, top = self.tech, self.canvas, self.top
        width = route.track_width(tech)
        wire2 = tech.rule("m2.1")
        extents = []
        for item in placed.values():
            for ring in item.kind.all_rings():
                box = item.box(ring)
                extents += [box[1], box[3]]
        outer = max(extents) if direction > 0 else min(extents)
        strap_y = [tech.snap(outer + direction * (EDGE + width / 2 + k * MET4_PITCH)) for k in range(len(BUSES))]
        end = tech.snap(strap_y[-1] + direction * (width / 2 + EDGE + width))
        self.bus_y[direction] = strap_y

        for column in range(COLUMNS):
            left = column * self.pitch + EDGE
            bus_x = {net: tech.snap(left + k * MET4_PITCH) for k, net in enumerate(BUSES)}
            slot = len(BUSES)
            reach = {net: [] for net in BUSES}
            for (col, row) in sorted(p for p in placed if p[0] == column):
                item = placed[(col, row)]
                for net, (px, py) in sorted(item.ports.items()):
                    if net == "B":
                        x = b_line[(col, row)]
                        self.stub(px, py, x, "met2")
                        # Named in the top cell, so a bench still finds the
                        # plate when a planted fault breaks the LVS match.
                        canvas.label(top, "met3", f"B[{item.unit}]", tech.snap((px + x) / 2), py)
                        low, high = sorted((base, py))
                        canvas.box(top, "met2", x - wire2 / 2, low, x + wire2 / 2, high)
                    elif net == "TOP":
                        self.top_plate(px, py)
                    elif net in BUSES:
                        self.stub(px, py, bus_x[net], "met4")
                        reach[net].append(py)
                    else:
                        x = tech.snap(left + slot * MET4_PITCH)
                        slot += 1
                        self.stub(px, py, x, "met4")
                        low, high = sorted((py - direction * width / 2, end))
                        canvas.box(top, "met4", x - width / 2, low, x + width / 2, high)
                        name = f"D[{item.unit}]" if net == "D" else net
                        canvas.pin(top, "met4", name, x, end - direction * width / 2, width)
            for k, net in enumerate(BUSES):
                if not reach[net]:
                    continue
                x = bus_x[net]
                ys = reach[net] + [strap_y[k]]
                canvas.box(top, "met4", x - width / 2, min(ys) - width / 2, x + width / 2, max(ys) + width / 2)
                cut(canvas, top, "via3", x, strap_y[k])
                self.straps[net].append(x)
        return end

    def stub(self, px, py, x, layer):
        """met3 from a port to its line, with a via down or up onto the line."""
        canvas, tech = self.canvas, self.tech
        width = route.track_width(tech)
        beyond = tech.rule("via3.1_a") / 2 + tech.rule("via3.5")
        canvas.box(self.top, "met3", min(px, x - beyond), py - width / 2, max(px, x), py + width / 2)
        if layer == "met2":
            route.land(canvas, self.top, x, py)
        else:
            cut(canvas, self.top, "via3", x, py)

    def top_plate(self, px, py):
        """TOP from the array's met5 exit straight up to the top switch."""
        canvas, tech = self.canvas, self.tech
        width = route.track_width(tech)
        x = self.slot_x
        beyond = tech.rule("via3.1_a") / 2 + tech.rule("via3.5")
        canvas.box(self.top, "met3", x - beyond, py - width / 2, px, py + width / 2)

        # Cuts only, so the met3 pad stays as narrow as the stub beside the
        # top switch's other ports.
        cut(canvas, self.top, "via3", x, py)
        via4 = tech.rule("via4.1_a")
        pad = tech.snap_up(via4 + 2 * tech.rule("via4.4"))
        canvas.centred_box(self.top, "met4", x, py, pad, pad)
        canvas.centred_box(self.top, "via4", x, py, via4, via4)
        met5 = tech.rule("m5.1")
        top_end = tech.snap_up(py + via4 / 2 + tech.rule("m5.3"))
        canvas.box(self.top, "met5", x - met5 / 2, self.array_h - met5, x + met5 / 2, top_end)
        self.top_label = (x, tech.snap((self.array_h + py) / 2), met5)

    # ------------------------------------------------------------------
    #  Supplies
    # ------------------------------------------------------------------
    def ring_straps(self, placed):
        """Join each ring to the same ring of the column on its left."""
        tech, canvas = self.tech, self.canvas
        width = tech.rule("m1.1") * 2
        ring_w = guard.minimum_width(tech) * tech.dbu
        for (column, row), item in placed.items():
            for net, ring in (("VSS", item.kind.n_ring), ("VDD", item.kind.p_ring)):
                self.rings.append((net, column, item.box(ring)))
        for (column, row), item in placed.items():
            left = placed.get((column - 1, row))
            if left is None:
                continue
            for ring_name in ("n_ring", "p_ring"):
                a = left.box(getattr(left.kind, ring_name))
                b = item.box(getattr(item.kind, ring_name))
                low, high = max(a[1], b[1]), min(a[3], b[3])
                if high - low >= width:
                    y = tech.snap((low + high) / 2)
                    strap = (a[2] - ring_w, y - width / 2, b[0] + ring_w, y + width / 2)
                    if not self.crossed(strap, left, item, ring_name):
                        canvas.box(self.top, "met1", *strap)
                        continue
                    self.over_wells(placed, left, item, a, b)
                    continue

                # no common height: a jog in the channel between them
                y_a = tech.snap((a[1] + a[3]) / 2)
                y_b = tech.snap((b[1] + b[3]) / 2)
                x = tech.snap((a[2] + b[0]) / 2)
                canvas.box(self.top, "met1", a[2] - ring_w, y_a - width / 2, x + width / 2, y_a + width / 2)
                canvas.box(self.top, "met1", x - width / 2, min(y_a, y_b) - width / 2,
                           x + width / 2, max(y_a, y_b) + width / 2)
                canvas.box(self.top, "met1", x - width / 2, y_b - width / 2, b[0] + ring_w, y_b + width / 2)

    def crossed(self, strap, left, item, ring_name):
        """True when a strap would touch a well ring of another net in either cell."""
        space = self.tech.rule("m1.2")
        for placed in (left, item):
            for _, ring in placed.kind.others:
                if route.gap(strap, placed.box(ring)) < space - 1e-9:
                    return True
        return False

    def over_wells(self, placed, left, item, a, b):
        """VDD strap from a cell's leftmost well over its other wells to the next cell.

        The strap rises from the right side of the left cell's ring, runs
        just past the far edge of that cell and enters the next ring from
        the left, so it needs that ring to reach past the left cell.
        """
        tech, canvas = self.tech, self.canvas
        width = tech.rule("m1.1") * 2
        ring_w = guard.minimum_width(tech) * tech.dbu
        space = tech.rule("m1.2")
        rings = [left.box(ring) for ring in left.kind.all_rings()]
        if any(ring[0] > b[0] for ring in rings if ring is not a) or a[0] > b[0]:
            raise MiltileError("only the left cell's wells can be stepped over")
        outward = a[1] > left.box(left.kind.n_ring)[1]
        if outward:
            y = tech.snap_up(max(ring[3] for ring in rings) + space + width / 2)
            rise = (a[2] - width, tech.snap((a[1] + a[3]) / 2), a[2], y + width / 2)
        else:
            y = -tech.snap_up(-(min(ring[1] for ring in rings) - space - width / 2))
            rise = (a[2] - width, y - width / 2, a[2], tech.snap((a[1] + a[3]) / 2))
        if not b[1] <= y - width / 2 < y + width / 2 <= b[3]:
            raise MiltileError(f"the strap over the wells at y = {y} misses the next cell's ring")
        run = (a[2] - width, y - width / 2, b[0] + ring_w, y + width / 2)
        for other in placed.values():
            if other is left or other is item:
                continue
            for ring in other.kind.all_rings():
                if min(route.gap(run, other.box(ring)), route.gap(rise, other.box(ring))) < space - 1e-9:
                    raise MiltileError("the strap over the wells comes too close to another cell")
        canvas.box(self.top, "met1", *rise)
        canvas.box(self.top, "met1", *run)

    def supplies(self):
        """Spines on the left edge: VSS on met1, VDD on met2 inside it."""
        tech, canvas, top = self.tech, self.canvas, self.top
        width = tech.rule("m1.1") * 2
        low, high = self.edges[-1], self.edges[1]
        vss = (-2 * SPINE - 2 * EDGE, low, -SPINE - 2 * EDGE, high)
        vdd = (-SPINE - EDGE, low, -EDGE, high)
        canvas.box(top, "met1", *vss)
        canvas.box(top, "met2", *vdd)
        for net, column, ring in self.rings:
            if column != 0:
                continue
            y = tech.snap((ring[1] + ring[3]) / 2)
            if net == "VSS":
                canvas.box(top, "met1", vss[0], y - width / 2, ring[0] + width, y + width / 2)
            else:
                canvas.box(top, "met1", vdd[0], y - width / 2, ring[0] + width, y + width / 2)
                via_stack(canvas, top, tech.snap((vdd[0] + vdd[2]) / 2), y, "met1", "met2")

        # array dummy ring to VSS
        x, y = self.plan.centre(self.plan.rows // 2, -1)
        y = tech.snap(y + self.plan.pitch / 4)
        x = tech.snap(self.array_x + x)
        via_stack(canvas, top, x, y, "met1", "met3")
        canvas.box(top, "met1", vss[0], y - width / 2, x, y + width / 2)

        canvas.pin(top, "met1", "VSS", (vss[0] + vss[2]) / 2, low + SPINE, SPINE)
        canvas.pin(top, "met2", "VDD", (vdd[0] + vdd[2]) / 2, low + SPINE, SPINE)

    def side_buses(self):
        """Bus lines on the right edge join the straps of both banks."""
        tech, canvas, top = self.tech, self.canvas, self.top
        width = route.track_width(tech)
        for k, net in enumerate(BUSES):
            x = tech.snap(self.width + EDGE + k * MET4_PITCH)
            y_low, y_high = self.bus_y[-1][k], self.bus_y[1][k]
            beyond = tech.rule("via3.1_a") / 2 + tech.rule("via3.5")
            for y in (y_low, y_high):
                xs = self.straps_at(net) + [x]
                canvas.box(top, "met3", min(xs) - beyond, y - width / 2, x + beyond, y + width / 2)
                cut(canvas, top, "via3", x, y)
            canvas.box(top, "met4", x - width / 2, y_low - width / 2, x + width / 2, y_high + width / 2)
            canvas.pin(top, "met4", net, x, y_low, width)

    def straps_at(self, net):
        return sorted(set(self.straps[net]))

    def labels(self):
        x, y, width = self.top_label
        self.canvas.pin(self.top, "met5", "TOP", x, y, width)


def draw(canvas, geometry, plan, units, array_cell):
    block = Block(canvas, geometry, plan, units, array_cell)
    block.bank(+1)
    block.bank(-1)
    block.supplies()
    block.side_buses()
    block.labels()
    return block
