#!/usr/bin/env python3
# ----------------------------------------------------------------------
#  stress.py          largest held terminal difference of any MOSFET
# ----------------------------------------------------------------------
import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# The checkout's own library comes first, as in linearity.py.
ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from miltile.linearity import cards  # noqa: E402

HOLD_S = 100e-12
TOLERANCE_V = 1e-5
TERMINALS = (("gate", "source", 1, 2), ("gate", "drain", 1, 0), ("drain", "source", 0, 2))
FET_MODEL = re.compile(r"^(sky130_fd_pr__)?[np]fet_\w+$", re.IGNORECASE)
GROUND = {"0", "gnd"}


class StressError(Exception):
    pass


@dataclass
class Pair:
    device: str
    first: str
    second: str
    nodes: tuple


@dataclass
class Worst:
    volts: float
    start: float
    pair: Pair


# ----------------------------------------------------------------------
#  Netlists
# ----------------------------------------------------------------------
def subcircuit(text, cell):
    """Ports and transistors (name, drain, gate, source) of subcircuit CELL."""
    ports, devices, inside = None, [], False
    for _, line in cards(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            ports, inside = words[2:], True
        elif head == ".ends" and inside:
            break
        elif inside and head[0] in "xm":
            fields = [word for word in words[1:] if "=" not in word]
            if len(fields) < 5:
                continue
            if FET_MODEL.match(fields[4]):
                devices.append((words[0], fields[0], fields[1], fields[2]))
    if ports is None:
        raise StressError(f"no subcircuit {cell}")
    if not devices:
        raise StressError(f"subcircuit {cell} holds no transistor")
    return ports, devices


def instance(text, cell):
    """Instance name and the nets on the ports of the one instance of CELL."""
    found = []
    for _, line in cards(text):
        words = line.split()
        if words[0][0] in "xX" and len(words) > 2 and words[-1].lower() == cell.lower():
            found.append((words[0], words[1:-1]))
    if len(found) != 1:
        raise StressError(f"{len(found)} instances of {cell} in the deck, expected one")
    return found[0]


def pairs(deck_text, netlist_text, cell):
    """Every terminal pair of every transistor, named by the deck's node names."""
    ports, devices = subcircuit(netlist_text, cell)
    name, nets = instance(deck_text, cell)
    if len(nets) != len(ports):
        raise StressError(f"{name} connects {len(nets)} nets to the {len(ports)} ports of {cell}")
    outer = {port.lower(): net.lower() for port, net in zip(ports, nets)}

    def node(net):
        net = net.lower()
        return outer.get(net, f"{name.lower()}.{net}")

    result = []
    for device, *terminals in devices:
        nodes = [node(net) for net in terminals]
        for first, second, i, j in TERMINALS:
            result.append(Pair(device, first, second, (nodes[i], nodes[j])))
    return result


# ----------------------------------------------------------------------
#  ngspice raw files
# ----------------------------------------------------------------------
def read_raw(path):
    """Time and the vector names of a binary transient raw file, with its
    data as a memory map of points by vectors."""
    with open(path, "rb") as handle:
        header, names, points, count = [], [], None, None
        while True:
            line = handle.readline()
            if not line:
                raise StressError(f"{path}: no Binary: section")
            text = line.decode("ascii", "replace").rstrip("\n")
            if text.startswith("No. Variables:"):
                count = int(text.split(":", 1)[1])
            elif text.startswith("No. Points:"):
                points = int(text.split(":", 1)[1])
            elif text.startswith("Flags:") and "complex" in text:
                raise StressError(f"{path}: complex data, expected a transient")
            elif text.startswith("Variables:"):
                if count is None:
                    raise StressError(f"{path}: Variables before No. Variables")
                for _ in range(count):
                    fields = handle.readline().decode("ascii", "replace").split()
                    if len(fields) < 3:
                        raise StressError(f"{path}: garbled variable record {fields}")
                    names.append(fields[1].lower())
            elif text.startswith("Binary:"):
                offset = handle.tell()
                break
            header.append(text)
    if count is None or points is None or len(names) != count:
        raise StressError(f"{path}: header without variable or point count")
    if not names or names[0] != "time":
        raise StressError(f"{path}: first vector is {names[:1]}, expected time")
    size = os.path.getsize(path) - offset
    if size < points * count * 8:
        raise StressError(f"{path}: {size} bytes of data, {points} points of {count} vectors need "
                          f"{points * count * 8}")
    array = np.memmap(path, dtype="<f8", mode="r", offset=offset, shape=(points, count))
    return names, array


def node_name(vector):
    found = re.fullmatch(r"v\((.*)\)", vector)
    return found.group(1) if found else vector


# ----------------------------------------------------------------------
#  Held difference
# ----------------------------------------------------------------------
def longest_run(time, values, level):
    """Longest interval in which piecewise-linear VALUES stay at LEVEL or
    above, as (length, start, end)."""
    above = values >= level
    if not above.any():
        return 0.0, math.nan, math.nan
    edges = np.diff(above.astype(np.int8))
    starts = np.flatnonzero(edges == 1) + 1
    ends = np.flatnonzero(edges == -1)
    if above[0]:
        starts = np.concatenate(([0], starts))
    if above[-1]:
        ends = np.concatenate((ends, [len(values) - 1]))
    left = time[starts].astype(float)
    inner = starts > 0
    before = starts[inner] - 1
    left[inner] = time[before] + (time[starts[inner]] - time[before]) * (
        (level - values[before]) / (values[starts[inner]] - values[before]))
    right = time[ends].astype(float)
    inner = ends < len(values) - 1
    after = ends[inner] + 1
    right[inner] = time[ends[inner]] + (time[after] - time[ends[inner]]) * (
        (values[ends[inner]] - level) / (values[ends[inner]] - values[after]))
    lengths = right - left
    best = int(np.argmax(lengths))
    return float(lengths[best]), float(left[best]), float(right[best])


def held(time, values, hold=HOLD_S, floor=0.0):
    """Largest V that VALUES hold for HOLD or longer, with the start of that
    window, where VALUES cross V; None below FLOOR."""
    peak = float(values.max())
    if peak < floor or time[-1] - time[0] < hold:
        return None
    low, high = max(floor, float(values.min())), peak
    if longest_run(time, values, low)[0] < hold:
        return None
    while high - low > TOLERANCE_V:
        middle = 0.5 * (low + high)
        if longest_run(time, values, middle)[0] >= hold:
            low = middle
        else:
            high = middle
    _, start, _ = longest_run(time, values, low)
    return low, start


def worst(time, columns, candidates, hold=HOLD_S):
    """The pair of CANDIDATES (pair, column index of each node or None for
    ground) whose difference, in either sense, is held highest."""
    best = None
    peaks = []
    for pair, first, second in candidates:
        difference = column(columns, first) - column(columns, second)
        peaks.append((float(np.abs(difference).max()), pair, first, second))
    peaks.sort(key=lambda entry: -entry[0])
    for peak, pair, first, second in peaks:
        if best is not None and peak <= best.volts:
            break
        difference = column(columns, first) - column(columns, second)
        for values in (difference, -difference):
            found = held(time, values, hold, best.volts if best else 0.0)
            if found and (best is None or found[0] > best.volts):
                best = Worst(found[0], found[1], pair)
    return best


def column(columns, index):
    if index is None:
        return np.zeros(columns.shape[0])
    return np.asarray(columns[:, index], dtype=float)


# ----------------------------------------------------------------------
#  Bench run
# ----------------------------------------------------------------------
def measure(deck, netlist, raw, cell, start):
    pair_list = pairs(Path(deck).read_text(), Path(netlist).read_text(), cell)
    names, data = read_raw(raw)
    index = {node_name(name): i for i, name in enumerate(names)}
    time = np.asarray(data[:, 0], dtype=float)
    if time.size < 2 or np.any(np.diff(time) < 0):
        raise StressError(f"{raw}: time does not rise")
    if start >= time[-1] - HOLD_S:
        raise StressError(f"{raw}: the run ends at {time[-1]:.4g} s, before {start:.4g} s plus the hold")
    first_point = int(np.searchsorted(time, start))

    needed, candidates, seen = set(), [], set()
    for pair in pair_list:
        columns = []
        for node in pair.nodes:
            if node in GROUND:
                columns.append(None)
            elif node in index:
                columns.append(index[node])
                needed.add(index[node])
            else:
                raise StressError(f"{raw}: no vector for node {node} of {pair.device}")
        key = tuple(sorted(columns, key=lambda value: -1 if value is None else value))
        if columns[0] == columns[1] or key in seen:
            continue
        seen.add(key)
        candidates.append((pair, columns[0], columns[1]))

    # Columns gathered once from the row-major file, from the start on
    order = sorted(needed)
    local = {node: i for i, node in enumerate(order)}
    block = np.empty((time.size - first_point, len(order)), order="F")
    for begin in range(first_point, time.size, 4096):
        block[begin - first_point:begin - first_point + 4096] = data[begin:begin + 4096][:, order]
    if not np.all(np.isfinite(block)):
        raise StressError(f"{raw}: a node voltage is not a number")
    candidates = [(pair, None if a is None else local[a], None if b is None else local[b])
                  for pair, a, b in candidates]
    found = worst(time[first_point:], block, candidates)
    if found is None:
        raise StressError(f"{raw}: no terminal difference is held for {HOLD_S * 1e12:.0f} ps")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="largest terminal difference held 100 ps by any transistor")
    parser.add_argument("run", type=Path, nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--start-ns", type=float, required=True, help="end of the start-up interval")
    parser.add_argument("--cell", default="cdac6")
    parser.add_argument("--deck", default="run.sp")
    parser.add_argument("--netlist", default="cells.spice")
    parser.add_argument("--raw", default="stress.raw")
    parser.add_argument("--keep", action="store_true", help="keep the raw file")
    args = parser.parse_args(argv)
    if args.run is None:
        print("stress: no run folder (SIGNOFF_DIR is not set)", file=sys.stderr)
        return 2
    raw = args.run / args.raw
    try:
        found = measure(args.run / args.deck, args.run / args.netlist, raw, args.cell, args.start_ns * 1e-9)
    except (OSError, ValueError, StressError) as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    pair = found.pair
    print(f"stress_v = {found.volts:.5f}")
    print(f"stress_t_ns = {found.start * 1e9:.6f}")
    print(f"stress worst device {pair.device}, {pair.first} {pair.nodes[0]} to {pair.second} {pair.nodes[1]}, "
          f"held for {HOLD_S * 1e12:.0f} ps from {found.start * 1e9:.6f} ns")
    if not args.keep:
        raw.unlink()
    return 0


if __name__ == "__main__":
    sys.exit(main())
