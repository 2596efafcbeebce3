# ----------------------------------------------------------------------
#  maps.py            common-centroid unit maps for binary arrays
# ----------------------------------------------------------------------
import csv
import itertools
from dataclasses import dataclass

from .tech import MiltileError

TERMINATING = "T"


@dataclass(frozen=True)
class Unit:
    index: int
    row: int
    column: int
    group: str


def group_name(bit):
    return f"b{bit}"


def group_sizes(bits):
    sizes = {group_name(bit): 2 ** bit for bit in range(bits)}
    sizes[TERMINATING] = 1
    return sizes


def unit_order(bits):
    """Groups in bottom-plate index order: b0 first, the terminating unit last."""
    return [group_name(bit) for bit in range(bits)] + [TERMINATING]


# ----------------------------------------------------------------------
#  Conventional map
# ----------------------------------------------------------------------
def _moments(cells, rows, columns):
    centre_r = (rows - 1) / 2
    centre_c = (columns - 1) / 2
    count = len(cells)
    xx = sum((c - centre_c) ** 2 for _, c in cells) / count
    yy = sum((r - centre_r) ** 2 for r, _ in cells) / count
    xy = sum((r - centre_r) * (c - centre_c) for r, c in cells) / count
    return xx, yy, xy


def _spread_cost(cells, rows, columns):
    # Second moments equal to the whole core's, so that a quadratic
    # gradient gives every group the same mean error.
    target_x = (columns ** 2 - 1) / 12
    target_y = (rows ** 2 - 1) / 12
    xx, yy, xy = _moments(cells, rows, columns)
    return (xx - target_x) ** 2 + (yy - target_y) ** 2 + xy ** 2


def conventional_map(rows=8, columns=8, bits=6):
    """Map of bit groups on a rows x columns core; returns units in index order."""
    if rows != columns or rows % 2 or rows < 2:
        raise MiltileError(f"core must be square with an even side, got {rows} x {columns}")
    if rows * columns != 2 ** bits:
        raise MiltileError(f"a {rows} x {columns} core does not hold 2^{bits} units")
    if bits < 2:
        raise MiltileError("a common-centroid map needs at least 2 bits")

    half = rows // 2
    grid = {}

    # single units on the central 2 by 2
    grid[(half - 1, half - 1)] = group_name(0)
    grid[(half, half)] = TERMINATING
    grid[(half - 1, half)] = group_name(1)
    grid[(half, half - 1)] = group_name(1)

    # point-symmetric pairs split by checkerboard colour
    pairs = {0: [], 1: []}
    for r in range(rows):
        for c in range(columns):
            mirror = (rows - 1 - r, columns - 1 - c)
            if (r, c) in grid or (r, c) > mirror:
                continue
            pairs[(r + c) % 2].append(((r, c), mirror))

    # The MSB takes one colour whole; the rest share the other colour.
    msb = group_name(bits - 1)
    odd, even = pairs[1], pairs[0]
    if len(odd) < len(even):
        odd, even = even, odd
    assigned = {msb: [cell for pair in odd for cell in pair]}
    remaining = list(even)
    needs = [(group_name(bit), 2 ** (bit - 1)) for bit in range(2, bits - 1)]
    needs.append((msb, 2 ** (bits - 2) - len(odd)))
    for name, count in sorted(needs, key=lambda item: item[1]):
        if name == group_name(bits - 2) and count == len(remaining):
            chosen = tuple(remaining)
        else:
            best = None
            for candidate in itertools.combinations(remaining, count):
                cells = assigned.get(name, []) + [cell for pair in candidate for cell in pair]
                cost = _spread_cost(cells, rows, columns)
                if best is None or cost < best[0] - 1e-12:
                    best = (cost, candidate)
            chosen = best[1]
        assigned.setdefault(name, []).extend(cell for pair in chosen for cell in pair)
        remaining = [pair for pair in remaining if pair not in chosen]
    if remaining:
        raise MiltileError("map construction left pairs unassigned")
    for name, cells in assigned.items():
        for cell in cells:
            grid[cell] = name

    units = []
    for name in unit_order(bits):
        for r, c in sorted(cell for cell, group in grid.items() if group == name):
            units.append(Unit(len(units), r, c, name))
    return units


# ----------------------------------------------------------------------
#  Map rules
# ----------------------------------------------------------------------
def check_map(units, rows=8, columns=8, bits=6, tolerance=0.1):
    """Rule violations of a map, as readable strings; empty when clean."""
    problems = []
    sizes = group_sizes(bits)
    seen = {}
    for unit in units:
        if not (0 <= unit.row < rows and 0 <= unit.column < columns):
            problems.append(f"unit {unit.index} at ({unit.row}, {unit.column}) lies outside the core")
        if (unit.row, unit.column) in seen:
            problems.append(f"units {seen[(unit.row, unit.column)]} and {unit.index} share ({unit.row}, {unit.column})")
        seen[(unit.row, unit.column)] = unit.index
        if unit.group not in sizes:
            problems.append(f"unit {unit.index} has unknown group {unit.group}")
    if sorted(unit.index for unit in units) != list(range(rows * columns)):
        problems.append(f"unit indices are not 0 to {rows * columns - 1} once each")

    centre_r = (rows - 1) / 2
    centre_c = (columns - 1) / 2
    central = {(r, c) for r in (rows // 2 - 1, rows // 2) for c in (columns // 2 - 1, columns // 2)}
    for name, size in sizes.items():
        members = [unit for unit in units if unit.group == name]
        if len(members) != size:
            problems.append(f"group {name} has {len(members)} units, expected {size}")
            continue
        if size == 1:
            unit = members[0]
            if (unit.row, unit.column) not in central:
                problems.append(f"single unit {name} at ({unit.row}, {unit.column}) is outside the central 2 by 2")
            continue
        mean_r = sum(unit.row for unit in members) / size
        mean_c = sum(unit.column for unit in members) / size
        offset = max(abs(mean_r - centre_r), abs(mean_c - centre_c))
        if offset > tolerance + 1e-9:
            problems.append(f"group {name} centroid is {offset:.3f} pitch from the core centre")
    return problems


# ----------------------------------------------------------------------
#  CSV
# ----------------------------------------------------------------------
def write_csv(path, units, generator):
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by {generator}; do not edit\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["unit", "row", "column", "group"])
        for unit in units:
            writer.writerow([unit.index, unit.row, unit.column, unit.group])


def read_csv(path):
    try:
        with open(path, newline="") as handle:
            lines = [line for line in handle if not line.startswith("#")]
    except OSError as error:
        raise MiltileError(f"map file unreadable: {error}") from None
    reader = csv.DictReader(lines)
    if reader.fieldnames != ["unit", "row", "column", "group"]:
        raise MiltileError(f"map file {path} has header {reader.fieldnames}, expected unit,row,column,group")
    units = []
    for number, row in enumerate(reader, start=2):
        try:
            units.append(Unit(int(row["unit"]), int(row["row"]), int(row["column"]), row["group"].strip()))
        except (TypeError, ValueError):
            raise MiltileError(f"map file {path} line {number} is garbled: {row}") from None
    if not units:
        raise MiltileError(f"map file {path} holds no units")
    return units
