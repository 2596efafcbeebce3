# ----------------------------------------------------------------------
#  matching.py        rule deck for matched arrays and tap rings
# ----------------------------------------------------------------------
import argparse
import math
import re
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path
from statistics import median_low

import klayout.db as kdb

from . import array, capacitor, guard, maps, tech as kit_tech
from .tech import MiltileError

KIT     = "sky130A"
UNIT_W  = 5.0
UNIT_L  = 5.0
LABEL   = re.compile(r"B\[(\d+)\]")

# (row step, column step) and name; row 0 is the bottom row of the core
DIRECTIONS = (
    ((1, 0),   "north"),
    ((1, 1),   "north-east"),
    ((0, 1),   "east"),
    ((-1, 1),  "south-east"),
    ((-1, 0),  "south"),
    ((-1, -1), "south-west"),
    ((0, -1),  "west"),
    ((1, -1),  "north-west"),
)


@dataclass
class Report:
    problems: list
    summary: str = ""


# ----------------------------------------------------------------------
#  Inputs
# ----------------------------------------------------------------------
def read_layout(gds, cell):
    """Layout and cell of a GDS file; raises MiltileError when either cannot be had."""
    path = Path(gds)
    if not path.is_file():
        raise MiltileError(f"GDS file {path} does not exist")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise MiltileError(f"GDS file {path} cannot be read by KLayout ({error})") from None
    found = layout.cell(cell)
    if found is None:
        raise MiltileError(f"cell {cell} is not in {path}")
    return layout, found


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index))


def labels(layout, cell, layers):
    """Unit index and position (dbu) of every B[i] text, flattened.

    A text repeated at the same point, as a pin and its label on two
    purposes, is one label.
    """
    found = set()
    for layer in layers:
        index = layout.find_layer(*layer)
        if index is None:
            continue
        for text in kdb.Texts(cell.begin_shapes_rec(index)).each():
            name = LABEL.fullmatch(text.string)
            if name:
                found.add((int(name.group(1)), text.x, text.y))
    return sorted(found)


def default_tolerance(tech):
    # Labels are drawn exactly on the tab centre, so one manufacturing grid
    # step covers snapping and nothing else.
    return tech.grid


def plan_for(tech, geometry, rows=None, columns=None, pitch=None, ring=None):
    given = {name: value for name, value in (("rows", rows), ("columns", columns), ("pitch", pitch), ("ring", ring))
             if value is not None}
    return array.plan_array(tech, geometry, **given)


def _layer_name(layer):
    return f"{layer[0]}/{layer[1]}"


def _grid_position(plan, x, y):
    # nearest core position; centres sit half a pitch into each pitch cell
    return math.floor(y / plan.pitch) - plan.ring, math.floor(x / plan.pitch) - plan.ring


# ----------------------------------------------------------------------
#  Array rules
# ----------------------------------------------------------------------
def array_report(gds, cell, map_path, tech=None, rows=None, columns=None, pitch=None, ring=None, tolerance=None):
    technology = tech or kit_tech.load(KIT)
    geometry = capacitor.unit_geometry(technology, UNIT_W, UNIT_L)
    plan = plan_for(technology, geometry, rows, columns, pitch, ring)
    if tolerance is None:
        tolerance = default_tolerance(technology)
    if isinstance(tolerance, bool) or not isinstance(tolerance, (int, float)) or not 0 <= tolerance < plan.pitch / 2:
        raise MiltileError(f"label tolerance must be 0 or more and under half the pitch, got {tolerance!r}")

    try:
        layout, top = read_layout(gds, cell)
        mapped = {unit.index: unit for unit in maps.read_csv(map_path)}
    except MiltileError as error:
        return Report([str(error)])
    dbu = layout.dbu
    limit = int(round(tolerance / dbu))

    def to_dbu(x, y):
        return int(round(x / dbu)), int(round(y / dbu))

    def centre(row, column):
        return to_dbu(*plan.centre(row, column))

    def where(x, y):
        return f"({x * dbu:.3f}, {y * dbu:.3f})"

    # units from capm
    capm_layer = technology.layer("capm")
    capm = region(layout, top, capm_layer).merged()
    if capm.is_empty():
        return Report([f"cell {cell} has no shapes on capm ({_layer_name(capm_layer)})"])
    problems = []
    units = {}
    outlines = {}
    for polygon in capm.each():
        middle = polygon.bbox().center()
        row, column = _grid_position(plan, middle.x * dbu, middle.y * dbu)
        grid_x, grid_y = centre(row, column)
        if max(abs(middle.x - grid_x), abs(middle.y - grid_y)) > limit:
            problems.append(f"capm shape at {where(middle.x, middle.y)} is off the {plan.pitch:g} um pitch grid")
            continue
        if (row, column) in units:
            problems.append(f"more than one capm shape at row {row}, column {column}")
            continue
        units[(row, column)] = middle
        outlines[(row, column)] = polygon

    # via3 field of every unit
    via_layer = technology.layer("via3")
    cuts = region(layout, top, via_layer).merged()
    if cuts.is_empty():
        return Report(problems + [f"cell {cell} has no shapes on via3 ({_layer_name(via_layer)})"])
    drawn = geometry.via_count_x * geometry.via_count_y
    by_position = {(unit.row, unit.column): unit.index for unit in mapped.values()}
    for (row, column), outline in sorted(outlines.items()):
        found = cuts.inside(kdb.Region(outline)).count()
        if found < drawn:
            if (row, column) in by_position:
                name = f"unit at row {row}, column {column} (B[{by_position[(row, column)]}])"
            else:
                name = f"dummy unit at row {row}, column {column}"
            problems.append(f"{name} has {found} of the {drawn} via3 cuts the unit draws on capm")

    # B labels on met3
    label_layers = (technology.layer("met3", "pin"), technology.layer("met3", "label"))
    placed = labels(layout, top, label_layers)
    if not placed:
        names = " or ".join(_layer_name(layer) for layer in label_layers)
        return Report(problems + [f"cell {cell} has no B[i] labels on met3 ({names})"])

    # eight neighbours of every labelled unit
    plate = [to_dbu(*box[:2]) + to_dbu(*box[2:]) for box in (geometry.plate, geometry.tab_box)]
    active = {}
    carriers = {}
    for index, x, y in placed:
        carrier = None
        for position, middle in units.items():
            if any(x1 <= x - middle.x <= x2 and y1 <= y - middle.y <= y2 for x1, y1, x2, y2 in plate):
                carrier = position
                break
        if carrier is None:
            problems.append(f"B[{index}] at {where(x, y)} sits on no unit's bottom plate")
            continue
        carriers[(index, x, y)] = carrier
        active.setdefault(carrier, []).append(f"B[{index}]")
    for (row, column), names in sorted(active.items()):
        for (step_row, step_column), direction in DIRECTIONS:
            if (row + step_row, column + step_column) not in units:
                problems.append(f"unit at row {row}, column {column} ({', '.join(names)}) "
                                f"has no neighbour to the {direction}")

    # Groups of two or more units are centred exactly by the map, so a
    # centroid more than one database unit off means a unit has moved.
    bits = (plan.rows * plan.columns).bit_length() - 1
    sizes = maps.group_sizes(bits)
    members = {}
    for index, x, y in placed:
        if index in mapped and (index, x, y) in carriers:
            members.setdefault(mapped[index].group, set()).add(carriers[(index, x, y)])
    centre_x, centre_y = (value / dbu for value in plan.centre((plan.rows - 1) / 2, (plan.columns - 1) / 2))
    for name in maps.unit_order(bits):
        if sizes[name] < 2 or not members.get(name):
            continue
        positions = members[name]
        mean_x = sum(units[position].x for position in positions) / len(positions)
        mean_y = sum(units[position].y for position in positions) / len(positions)
        offset = max(abs(mean_x - centre_x), abs(mean_y - centre_y))
        if offset > 1 + 1e-6:
            problems.append(f"group {name} centroid is {offset * dbu:g} um ({offset:g} database units) "
                            f"from the array centre {where(centre_x, centre_y)}, limit one database unit")

    # labels on the tabs the map gives
    tab_x, tab_y = geometry.tab_centre
    counts = Counter(index for index, _, _ in placed)
    for index in range(plan.rows * plan.columns):
        if counts[index] == 0:
            problems.append(f"B[{index}] is missing")
        elif counts[index] > 1:
            problems.append(f"B[{index}] is placed {counts[index]} times")
    for index, x, y in placed:
        if index not in mapped:
            problems.append(f"B[{index}] at {where(x, y)} names no unit of the map")
            continue
        unit = mapped[index]
        unit_x, unit_y = plan.centre(unit.row, unit.column)
        expected_x, expected_y = to_dbu(unit_x + tab_x, unit_y + tab_y)
        offset = max(abs(x - expected_x), abs(y - expected_y))
        if offset > limit:
            problems.append(f"B[{index}] sits {offset * dbu:.3f} um from the tab of unit {index} at row {unit.row}, "
                            f"column {unit.column} (limit {tolerance:g} um)")

    # map rules on the map the labels spell
    read_back = []
    for index, x, y in placed:
        if index in mapped:
            row, column = _grid_position(plan, x * dbu - tab_x, y * dbu - tab_y)
            read_back.append(maps.Unit(index, row, column, mapped[index].group))
    problems += [f"map read from the labels: {problem}"
                 for problem in maps.check_map(read_back, plan.rows, plan.columns, bits)]

    groups = len({unit.group for unit in read_back})
    summary = (f"{cell} clean: {len(units)} units, {len(active)} labelled units with 8 neighbours each, "
               f"{drawn} via3 cuts on every unit, {len(placed)} labels on their map tabs within {tolerance:g} um, "
               f"{groups} groups on the map rules, centroids within one database unit")
    return Report(problems, summary)


def check_array(gds, cell, map_path, tech=None, rows=None, columns=None, pitch=None, ring=None, tolerance=None):
    """Problems of a unit array in a GDS file, as readable strings; empty when clean."""
    return array_report(gds, cell, map_path, tech, rows, columns, pitch, ring, tolerance).problems


# ----------------------------------------------------------------------
#  Ring rules
# ----------------------------------------------------------------------
def _tap_rings(taps, dbu):
    """Closed tap rings as (polygon, where, inside), bottom first, and the open ones' problems."""
    rings, problems = [], []
    for polygon in sorted(taps.each(), key=lambda shape: (shape.bbox().bottom, shape.bbox().left)):
        box = polygon.bbox()
        where = f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}, {box.right * dbu:.3f}, {box.top * dbu:.3f})"
        if not guard.ring_closed(kdb.Region(polygon)):
            holes = "no hole" if polygon.holes() == 0 else f"{polygon.holes()} holes"
            problems.append(f"tap ring at {where} um is not closed ({holes})")
            continue
        rings.append((polygon, where, kdb.Region(kdb.Polygon(list(polygon.each_point_hole(0))))))
    return rings, problems


def rings_report(gds, cell, count, tech=None):
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise MiltileError(f"ring count must be a positive whole number, got {count!r}")
    technology = tech or kit_tech.load(KIT)
    try:
        layout, top = read_layout(gds, cell)
    except MiltileError as error:
        return Report([str(error)])
    dbu = layout.dbu

    tap_layer = technology.layer("tap")
    taps = region(layout, top, tap_layer).merged()
    if taps.is_empty():
        return Report([f"cell {cell} has no shapes on tap ({_layer_name(tap_layer)})"])
    diff = region(layout, top, technology.layer("diff"))

    problems = []
    if taps.count() != count:
        problems.append(f"cell {cell} has {taps.count()} tap rings, expected {count}")
    rings, open_rings = _tap_rings(taps, dbu)
    problems += open_rings
    closed = 0
    for _, where, inside in rings:
        if (diff & inside).is_empty():
            problems.append(f"tap ring at {where} um encloses no device")
            continue
        closed += 1

    summary = f"{cell} clean: {closed} closed tap rings of {count}, each around devices"
    return Report(problems, summary)


def check_rings(gds, cell, count, tech=None):
    """Problems of the tap rings of a switch cell, as readable strings; empty when clean."""
    return rings_report(gds, cell, count, tech).problems


# ----------------------------------------------------------------------
#  Pair and mirror rules
# ----------------------------------------------------------------------
CONDUCTORS     = ("tap", "poly", "licon1", "li1", "mcon", "met1", "via", "met2", "via2", "met3")
JOINS          = (("sd", "licon1"), ("tap", "licon1"), ("poly", "licon1"), ("licon1", "li1"),
                  ("li1", "mcon"), ("mcon", "met1"), ("met1", "via"), ("via", "met2"), ("met2", "via2"),
                  ("via2", "met3"))
TEXTS          = ("li1", "met1", "met2", "met3")
CENTROID_LIMIT = 0.1
MIRROR_DRAIN   = re.compile(r"D(\d+)")
POLARITY       = {"nsdm": ("NMOS", "p-tap"), "psdm": ("PMOS", "n-tap")}
TAP_TYPE       = {"psdm": "p-tap", "nsdm": "n-tap"}


@dataclass
class Finger:
    x: float
    y: float
    w: float
    l: float
    gate: str
    sides: tuple


def _inside_point(polygon):
    # Manhattan shapes decompose into rectangles, whose centres lie inside.
    piece = polygon.decompose_trapezoids()[0]
    return piece.bbox().center()


class Nets:
    """Connectivity of a cell from diffusion to met3, named by its texts."""

    def __init__(self, layout, top, technology):
        self.dbu = layout.dbu
        self.l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
        self.layers = {name: self.l2n.make_layer(layout.layer(*technology.layer(name)), name)
                       for name in CONDUCTORS + ("diff",)}
        self.layers["sd"] = self.layers["diff"] - self.layers["poly"]
        self.l2n.register(self.layers["sd"], "sd")
        for name in CONDUCTORS + ("sd",):
            self.l2n.connect(self.layers[name])
        for first, second in JOINS:
            self.l2n.connect(self.layers[first], self.layers[second])
        self.l2n.extract_netlist()

        # texts on pin and label purposes, one name per net
        self.problems = []
        self.names = {}
        places = {}
        for name in TEXTS:
            for purpose in ("pin", "label"):
                index = layout.find_layer(*technology.layer(name, purpose))
                if index is None:
                    continue
                for text in kdb.Texts(top.begin_shapes_rec(index)).each():
                    net = self.net(name, kdb.Point(text.x, text.y))
                    where = f"({text.x * self.dbu:.3f}, {text.y * self.dbu:.3f})"
                    if net is None:
                        self.problems.append(f"label {text.string} at {where} um is on no {name} shape")
                        continue
                    places.setdefault(text.string, set()).add(net)
                    self.names.setdefault(net, set()).add(text.string)
        for string, nets in sorted(places.items()):
            if len(nets) > 1:
                self.problems.append(f"label {string} is on {len(nets)} separate nets")
        for net, strings in sorted(self.names.items()):
            if len(strings) > 1:
                self.problems.append(f"labels {' and '.join(sorted(strings))} are on one net")
        self.labels = {string: next(iter(nets)) for string, nets in places.items() if len(nets) == 1}

    def net(self, layer, point):
        found = self.l2n.probe_net(self.layers[layer], point)
        return None if found is None else found.cluster_id

    def name(self, layer, point):
        """The one label of the net under point, or None."""
        strings = self.names.get(self.net(layer, point), ())
        return next(iter(strings)) if len(strings) == 1 else None


def read_fingers(layout, top, technology, nets):
    """Every gate of the cell, with its nets; problems where one cannot be named."""
    dbu = layout.dbu
    poly = region(layout, top, technology.layer("poly"))
    diff = region(layout, top, technology.layer("diff"))
    fingers, problems = [], []
    for gate in (poly & diff).merged().each():
        box = gate.bbox()
        middle = box.center()
        where = f"({middle.x * dbu:.3f}, {middle.y * dbu:.3f})"
        name = nets.name("poly", _inside_point(gate))
        sides = tuple(nets.name("sd", kdb.Point(x, middle.y)) for x in (box.left - 1, box.right + 1))
        if name is None:
            problems.append(f"gate at {where} um is on a net without one label")
            continue
        if None in sides:
            problems.append(f"gate at {where} um lacks a labelled source or drain on its left or right")
            continue
        fingers.append(Finger((box.left + box.right) / 2, (box.bottom + box.top) / 2,
                              box.height(), box.width(), name, sides))
    return sorted(fingers, key=lambda finger: (finger.x, finger.y)), problems


def _sizes(devices, dbu):
    problems = []
    for figure, attribute in (("widths", "w"), ("lengths", "l")):
        values = {}
        uneven = False
        for name, fingers in devices.items():
            found = sorted({getattr(finger, attribute) for finger in fingers})
            if len(found) > 1:
                uneven = True
                problems.append(f"device {name} fingers have unequal {figure} "
                                f"({found[0] * dbu:.3f} to {found[-1] * dbu:.3f} um)")
            values[name] = found[0]
        if len(set(values.values())) > 1 and not uneven:
            shown = ", ".join(f"{name} {value * dbu:.3f} um" for name, value in values.items())
            problems.append(f"finger {figure} differ between devices ({shown})")
    return problems


def _centroids(devices, pitch, dbu):
    """Problems and the farthest (offset, device) of the finger centroids."""
    every = [finger for fingers in devices.values() for finger in fingers]
    common = (sum(finger.x for finger in every) / len(every), sum(finger.y for finger in every) / len(every))
    limit = CENTROID_LIMIT * pitch
    offsets = []
    for name, fingers in devices.items():
        middle = (sum(finger.x for finger in fingers) / len(fingers),
                  sum(finger.y for finger in fingers) / len(fingers))
        for axis, mean, centre in zip("xy", middle, common):
            offsets.append((abs(mean - centre), mean - centre, name, axis))
    offsets.sort(key=lambda item: -item[0])
    problems = [f"device {name} finger centroid is {offset * dbu:+.3f} um off the common centroid in {axis} "
                f"({size / pitch:.2f} finger pitch), limit {limit * dbu:.3f} um ({CENTROID_LIMIT:g} pitch)"
                for size, offset, name, axis in offsets if size > limit + 1e-6]
    return problems, offsets[0]


def _ring(layout, top, technology, cell):
    """Problems of the guard ring around the device row, and its tap type."""
    dbu = layout.dbu
    diff = region(layout, top, technology.layer("diff")).merged()
    gates = region(layout, top, technology.layer("poly")) & diff
    implants = {name: region(layout, top, technology.layer(name)) for name in POLARITY}
    polarity = [name for name in POLARITY if (gates - implants[name]).is_empty()]
    if len(polarity) != 1:
        return [f"the gates of cell {cell} are not all under one of nsdm or psdm"], None
    device, wanted = POLARITY[polarity[0]]

    tap_layer = technology.layer("tap")
    taps = region(layout, top, tap_layer).merged()
    if taps.is_empty():
        return [f"cell {cell} has no tap ({_layer_name(tap_layer)}), so no guard ring encloses the {device} row"], None
    closed, problems = _tap_rings(taps, dbu)
    rings = []
    for polygon, where, hole in closed:
        if (diff - hole).is_empty():
            kinds = [name for name in TAP_TYPE if (kdb.Region(polygon) - implants[name]).is_empty()]
            rings.append((TAP_TYPE[kinds[0]] if len(kinds) == 1 else None, where))
    if not rings:
        return problems + [f"no closed tap ring encloses the {device} row"], None
    if any(kind == wanted for kind, _ in rings):
        return [], wanted
    kind, where = rings[0]
    if kind is None:
        return [f"tap ring at {where} um is not all under one of psdm or nsdm, "
                f"and the {device} row needs a {wanted} ring"], None
    article = "an" if wanted.startswith("n") else "a"
    return [f"the {device} row is enclosed by a {kind} ring at {where} um and needs {article} {wanted} ring"], None


def devices_report(gds, cell, kind, ratios=None, tech=None):
    """Centroids, sizes, counts and guard ring of a pair or mirror cell."""
    if kind not in ("pair", "mirror"):
        raise MiltileError(f"device cell kind must be pair or mirror, got {kind!r}")
    if kind == "mirror":
        if (isinstance(ratios, (str, bytes)) or not hasattr(ratios, "__len__") or len(ratios) < 2
                or any(isinstance(ratio, bool) or not isinstance(ratio, int) or ratio < 1 for ratio in ratios)):
            raise MiltileError(f"mirror ratios must be two or more positive whole finger counts, got {ratios!r}")
        ratios = list(ratios)
    technology = tech or kit_tech.load(KIT)
    try:
        layout, top = read_layout(gds, cell)
    except MiltileError as error:
        return Report([str(error)])
    dbu = layout.dbu

    gates = region(layout, top, technology.layer("poly")) & region(layout, top, technology.layer("diff"))
    if gates.is_empty():
        return Report([f"cell {cell} has no gates (poly over diff)"])
    nets = Nets(layout, top, technology)
    if not nets.names:
        names = ", ".join(_layer_name(technology.layer(name, "pin")) for name in TEXTS)
        return Report([f"cell {cell} has no net labels ({names} and their label purposes)"])
    problems = list(nets.problems)

    # labels the generator places
    if kind == "pair":
        sources = ["S"] if "S" in nets.labels else ["SA", "SB"]
        needed = ["GA", "GB", "DA", "DB"] + sources
    else:
        needed = ["G", "S"]
    missing = [name for name in needed if name not in nets.labels]
    if kind == "pair" and "SA" in missing and "SB" in missing:
        missing = [name for name in missing if name not in ("SA", "SB")] + ["S (or SA and SB)"]
    if missing:
        return Report(problems + [f"cell {cell} lacks the {kind} labels {', '.join(missing)}"])

    # fingers grouped into devices
    fingers, unnamed = read_fingers(layout, top, technology, nets)
    problems += unnamed
    devices = {}
    active = []
    diode = False
    for finger in fingers:
        where = f"({finger.x * dbu:.3f}, {finger.y * dbu:.3f})"
        if kind == "pair":
            if finger.gate not in ("GA", "GB"):
                continue
            name = finger.gate[1]
            source = "S" if "S" in sources else f"S{name}"
            if sorted(finger.sides) != sorted((f"D{name}", source)):
                problems.append(f"finger of device {name} at {where} um sits between {' and '.join(finger.sides)}, "
                                f"not D{name} and {source}")
                continue
        else:
            if finger.gate != "G":
                continue
            drains = [side for side in finger.sides if side != "S"]
            if len(drains) != 1 or not (drains[0] == "G" or MIRROR_DRAIN.fullmatch(drains[0])):
                problems.append(f"finger at {where} um sits between {' and '.join(finger.sides)}, "
                                f"not S and a drain G or Dn")
                continue
            diode = diode or drains[0] == "G"
            name = "0" if drains[0] == "G" else MIRROR_DRAIN.fullmatch(drains[0]).group(1)
        devices.setdefault(name, []).append(finger)
        active.append(finger)
    if kind == "mirror" and diode and "D0" in nets.labels:
        problems.append("device 0 has both the diode drain G and the drain D0")
    devices = dict(sorted(devices.items(), key=lambda item: (len(item[0]), item[0])))
    if not active:
        return Report(problems + [f"cell {cell} has no {kind} fingers among its {len(fingers)} gates"])

    # finger counts
    counts = {name: len(group) for name, group in devices.items()}
    if kind == "pair":
        for name in "AB":
            if name not in counts:
                problems.append(f"device {name} has no fingers")
        if len(counts) == 2 and counts["A"] != counts["B"]:
            problems.append(f"devices A and B have unequal finger counts (A {counts['A']}, B {counts['B']})")
    else:
        for index, ratio in enumerate(ratios):
            found = counts.get(str(index), 0)
            if found != ratio:
                problems.append(f"device {index} has {found} fingers, the ratios {ratios} give {ratio}")
        for name, found in counts.items():
            if int(name) >= len(ratios):
                problems.append(f"device {name} has {found} fingers and is not in the ratios {ratios}")

    # finger sizes
    problems += _sizes(devices, dbu)

    # centroids at the finger pitch of the whole row, dummies included
    positions = sorted(finger.x for finger in fingers)
    steps = [second - first for first, second in zip(positions, positions[1:]) if second > first]
    if not steps:
        return Report(problems + [f"cell {cell} has one gate column, so it has no finger pitch"])
    pitch = median_low(steps)
    off_centre, farthest = _centroids(devices, pitch, dbu)
    problems += off_centre

    # guard ring
    ring_problems, tap_type = _ring(layout, top, technology, cell)
    problems += ring_problems

    sizes = next(iter(devices.values()))[0]
    listed = ", ".join(f"{name} {count}" for name, count in counts.items())
    summary = (f"{cell} clean: {kind} of {len(devices)} devices with fingers {listed}, W {sizes.w * dbu:.3f} um, "
               f"L {sizes.l * dbu:.3f} um, farthest centroid {farthest[0] / pitch:.2f} finger pitch "
               f"(device {farthest[2]} in {farthest[3]}), closed {tap_type} ring")
    return Report(problems, summary)


def check_pair(gds, cell, tech=None):
    """Problems of a matched pair cell, as readable strings; empty when clean."""
    return devices_report(gds, cell, "pair", tech=tech).problems


def check_mirror(gds, cell, ratios, tech=None):
    """Problems of a mirror cell against its finger ratios; empty when clean."""
    return devices_report(gds, cell, "mirror", ratios, tech).problems


# ----------------------------------------------------------------------
#  Command line
# ----------------------------------------------------------------------
def finger_ratios(text):
    try:
        return [int(part) for part in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"ratios must be whole finger counts joined by commas, got {text!r}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m miltile.matching",
                                     description="Check a unit array, tap rings, a pair or a mirror in a GDS file.")
    commands = parser.add_subparsers(dest="command", required=True)
    deck = commands.add_parser("array", help="neighbours, labels and map of a unit array")
    deck.add_argument("gds")
    deck.add_argument("cell")
    deck.add_argument("map")
    deck.add_argument("--rows", type=int)
    deck.add_argument("--columns", type=int)
    deck.add_argument("--pitch", type=float)
    deck.add_argument("--ring", type=int)
    deck.add_argument("--tolerance", type=float, help="label offset limit in um (default: the kit grid)")
    rings = commands.add_parser("rings", help="closed tap rings of a switch cell")
    rings.add_argument("gds")
    rings.add_argument("cell")
    rings.add_argument("count", type=int)
    pair = commands.add_parser("pair", help="centroids, sizes and guard ring of a matched pair")
    pair.add_argument("gds")
    pair.add_argument("cell")
    mirror = commands.add_parser("mirror", help="centroids, finger ratios and guard ring of a mirror")
    mirror.add_argument("gds")
    mirror.add_argument("cell")
    mirror.add_argument("--ratios", required=True, type=finger_ratios,
                        help="finger count of every device from device 0, as 2,4")
    args = parser.parse_args(argv)

    try:
        if args.command == "array":
            report = array_report(args.gds, args.cell, args.map, rows=args.rows, columns=args.columns,
                                  pitch=args.pitch, ring=args.ring, tolerance=args.tolerance)
        elif args.command == "rings":
            report = rings_report(args.gds, args.cell, args.count)
        else:
            report = devices_report(args.gds, args.cell, args.command, getattr(args, "ratios", None))
    except MiltileError as error:
        print(f"matching: {error}", file=sys.stderr)
        return 2

    for problem in report.problems:
        print(f"{args.cell}: {problem}")
    if report.problems:
        return 1
    print(report.summary)
    return 0


if __name__ == "__main__":
    sys.exit(main())
