# ----------------------------------------------------------------------
#  linearity.py       unit weights, DNL and INL of a binary CDAC
# ----------------------------------------------------------------------
import math
import re
from dataclasses import dataclass

from .maps import group_name
from .tech import MiltileError

MIM_MODELS = ("sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__cap_mim_m3_2")

_NUMBER = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"
_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
_VALUE = re.compile(rf"({_NUMBER})(meg|[tgkmunpf])?[a-z]*", re.IGNORECASE)
_PLATE = re.compile(r"b\[(\d+)\]", re.IGNORECASE)
_WEIGHT = re.compile(rf"weight_(\d+)\s*=\s*({_NUMBER})")


# ----------------------------------------------------------------------
#  Extracted netlist
# ----------------------------------------------------------------------
@dataclass(frozen=True)
class Capacitor:
    """A fixed capacitor (value in F), or a kit MIM instance (value None)."""

    name: str
    nodes: tuple
    value: float = None
    model: str = ""
    parameters: str = ""


def spice_value(word):
    found = _VALUE.fullmatch(word)
    if not found:
        raise MiltileError(f"'{word}' is not a SPICE number")
    return float(found.group(1)) * _SCALE.get((found.group(2) or "").lower(), 1.0)


def cards(text):
    """Numbered netlist cards, continuation lines joined and comments dropped."""
    cards = []
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if line.startswith("+") and cards:
            cards[-1] = (cards[-1][0], cards[-1][1] + " " + line[1:])
        elif line and not line.startswith("*"):
            cards.append((number, line))
    return cards


def read_capacitors(path, cell):
    """Ports of CELL and its capacitors and MIM instances. Transistors and
    every other element are dropped."""
    try:
        text = open(path, errors="replace").read()
    except OSError as error:
        raise MiltileError(f"netlist unreadable: {error}") from None

    ports, capacitors, inside = None, [], False
    for number, card in cards(text):
        words = card.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            ports, inside = words[2:], True
        elif keyword == ".ends" and inside:
            break
        elif inside and keyword.startswith("c"):
            if len(words) < 4:
                raise MiltileError(f"{path} line {number}: capacitor without two nodes and a value: {card}")
            try:
                value = spice_value(words[3])
            except MiltileError as error:
                raise MiltileError(f"{path} line {number}: {error}") from None
            capacitors.append(Capacitor(words[0], (words[1], words[2]), value))
        elif inside and keyword.startswith("x"):
            plain = [word for word in words if "=" not in word]
            if plain[-1].lower() in MIM_MODELS:
                if len(plain) != 4:
                    raise MiltileError(f"{path} line {number}: MIM instance without exactly two nodes: {card}")
                settings = " ".join(word for word in words if "=" in word)
                capacitors.append(Capacitor(words[0], (plain[1], plain[2]), None, plain[-1].lower(), settings))
    else:
        if ports is None:
            raise MiltileError(f"{path} holds no subcircuit {cell}")
        raise MiltileError(f"{path}: subcircuit {cell} has no .ends")

    if not any(capacitor.model for capacitor in capacitors):
        raise MiltileError(f"{path}: subcircuit {cell} holds no MIM capacitor")
    return ports, capacitors


def plate_index(net):
    found = _PLATE.fullmatch(net)
    return int(found.group(1)) if found else None


def coupling(capacitors, net):
    """Fixed capacitance (F) from NET to each other net."""
    totals = {}
    for capacitor in capacitors:
        first, second = capacitor.nodes
        if capacitor.value is None or first == second:
            continue
        if first.lower() == net.lower():
            totals[second] = totals.get(second, 0.0) + capacitor.value
        elif second.lower() == net.lower():
            totals[first] = totals.get(first, 0.0) + capacitor.value
    return totals


# ----------------------------------------------------------------------
#  Weight file
# ----------------------------------------------------------------------
def read_weights(path, count):
    """Unit weights from lines 'weight_N = value', N from 0 to COUNT - 1."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise MiltileError(f"weight file unreadable: {error}") from None

    weights = {}
    for number, line in enumerate(lines, start=1):
        line = line.strip()
        if not line or line[0] in "*#":
            continue
        found = _WEIGHT.fullmatch(line)
        if not found:
            raise MiltileError(f"{path} line {number} is garbled: {line}")
        unit, value = int(found.group(1)), float(found.group(2))
        if unit in weights:
            raise MiltileError(f"{path} line {number}: unit {unit} given twice")
        if not math.isfinite(value):
            raise MiltileError(f"{path} line {number}: weight of unit {unit} is not finite")
        weights[unit] = value
    if sorted(weights) != list(range(count)):
        missing = sorted(set(range(count)) - set(weights))
        extra = sorted(set(weights) - set(range(count)))
        raise MiltileError(f"{path} needs units 0 to {count - 1}: missing {missing}, unexpected {extra}")
    return [weights[unit] for unit in range(count)]


# ----------------------------------------------------------------------
#  DNL and INL
# ----------------------------------------------------------------------
def bit_groups(units, bits):
    """Unit indices of each bit, from the units of a map."""
    groups = {bit: sorted(unit.index for unit in units if unit.group == group_name(bit)) for bit in range(bits)}
    for bit, members in groups.items():
        if len(members) != 2 ** bit:
            raise MiltileError(f"bit {bit} has {len(members)} units, expected {2 ** bit}")
    return groups


def code_levels(weights, groups):
    """Output of every code: the weights of the groups whose bit is set."""
    bits = len(groups)
    group_weights = [sum(weights[unit] for unit in groups[bit]) for bit in range(bits)]
    return [sum(group_weights[bit] for bit in range(bits) if code >> bit & 1) for code in range(2 ** bits)]


def endpoint_lsb(levels):
    lsb = (levels[-1] - levels[0]) / (len(levels) - 1)
    if not lsb > 0:
        raise MiltileError(f"full scale of {levels[-1] - levels[0]:g} gives no LSB")
    return lsb


def dnl(levels):
    lsb = endpoint_lsb(levels)
    return [(levels[code + 1] - levels[code]) / lsb - 1 for code in range(len(levels) - 1)]


def inl(levels):
    lsb = endpoint_lsb(levels)
    return [(level - levels[0]) / lsb - code for code, level in enumerate(levels)]


def worst(values):
    """(index, value) of the value with the largest magnitude; the first one on a tie."""
    index = max(range(len(values)), key=lambda position: abs(values[position]))
    return index, values[index]


def figures(weights, groups):
    levels = code_levels(weights, groups)
    found = {}
    for name, errors in (("dnl", dnl(levels)), ("inl", inl(levels))):
        code, value = worst(errors)
        found[f"{name}_lsb"] = abs(value)
        found[f"{name}_signed_lsb"] = value
        found[f"{name}_code"] = code
    return found
