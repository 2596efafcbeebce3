# ----------------------------------------------------------------------
#  tech.py            kit layers and rule values read from the PDK
# ----------------------------------------------------------------------
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

KITS = ("sky130A",)


class MiltileError(ValueError):
    pass


# ----------------------------------------------------------------------
#  Kit files
# ----------------------------------------------------------------------
def kit_root(kit="sky130A", pdk_root=None):
    if kit not in KITS:
        raise MiltileError(f"unknown kit '{kit}': miltile draws for {', '.join(KITS)}")
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise MiltileError("PDK_ROOT is not set, so the kit's tech files cannot be read")
    path = Path(root) / kit
    if not path.is_dir():
        raise MiltileError(f"kit '{kit}' not found under PDK_ROOT ({root})")
    return path


def _read(path):
    if not path.is_file():
        raise MiltileError(f"kit file missing: {path}")
    return path.read_text(errors="replace")


# ----------------------------------------------------------------------
#  Layer table from the KLayout layer properties
# ----------------------------------------------------------------------
_LYP_NAME = re.compile(r"<name>\s*([\w]+)\.([\w]+)\s*-\s*(\d+)/(\d+)\s*</name>")


def parse_layers(text):
    layers = {}
    for name, purpose, layer, datatype in _LYP_NAME.findall(text):
        layers.setdefault((name, purpose), (int(layer), int(datatype)))
    if not layers:
        raise MiltileError("no layer names found in the layer properties file")
    return layers


# ----------------------------------------------------------------------
#  Rule values from the KLayout deck and the Magic tech file
# ----------------------------------------------------------------------
_KLAYOUT_RULE = re.compile(
    r'output\(\s*"([\w.]+)"\s*,\s*"[^"]*:\s*([0-9]*\.?[0-9]+)\s*um[²2]?\s*"\s*\)')
_KLAYOUT_GRID = re.compile(r"ongrid\(\s*([0-9.]+)\s*\)")
_MAGIC_RULE = re.compile(
    r'^\s*(width|spacing|surround|overhang|extend|edge4way)\s+(.*?)"[^"]*\(([a-z0-9/]+\.[\w.]+(?:\s*\+\s*[a-z0-9/]+\.[\w.]+)*)\)\s*"?\s*$')
_MAGIC_CIF_LAYER = re.compile(r"^\s*(?:layer|templayer)\s+(\w+)\s+(\S+)")
_MAGIC_GROW = re.compile(r"^\s*grow\s+(\d+)\s*$")


def parse_klayout_rules(text):
    rules = {}
    for name, value in _KLAYOUT_RULE.findall(text):
        rules.setdefault(name, float(value))
    return rules


def parse_magic_rules(text):
    rules = {}
    joined = re.sub(r"\\\s*\n", " ", text)
    for line in joined.splitlines():
        found = _MAGIC_RULE.match(line)
        if not found:
            continue
        numbers = [token for token in found.group(2).split() if token.isdigit()]
        if not numbers:
            continue
        value = int(numbers[0]) / 1000.0
        name = re.sub(r"\s+", "", found.group(3)).replace("diff/tap.", "difftap.")
        rules[name] = max(value, rules.get(name, 0.0))
    return rules


def parse_magic_grows(text):
    """First grow of each GDS output layer of Magic's first cifoutput style."""
    grows = {}
    section = text.split("\ncifoutput", 1)[-1].split("\nend", 1)[0] if "\ncifoutput" in text else ""
    layer = None
    for line in section.splitlines():
        found = _MAGIC_CIF_LAYER.match(line)
        if found:
            layer = (found.group(1), found.group(2))
            continue
        grown = _MAGIC_GROW.match(line)
        if layer and grown and layer not in grows:
            grows[layer] = int(grown.group(1)) / 1000.0
    return grows


def parse_grid(text):
    grids = {float(value) for value in _KLAYOUT_GRID.findall(text)}
    if len(grids) != 1:
        raise MiltileError(f"expected one manufacturing grid in the deck, found {sorted(grids)}")
    return grids.pop()


# ----------------------------------------------------------------------
#  Technology
# ----------------------------------------------------------------------
@dataclass
class Tech:
    kit: str
    layers: dict
    klayout_rules: dict
    magic_rules: dict
    grid: float
    magic_grows: dict = field(default_factory=dict)
    dbu: float = 0.001
    sources: dict = field(default_factory=dict)

    def layer(self, name, purpose="drawing"):
        try:
            return self.layers[(name, purpose)]
        except KeyError:
            raise MiltileError(f"layer {name}.{purpose} is not in the {self.kit} layer table") from None

    def rule(self, name):
        # Both decks must pass, so the larger value is drawn. The KLayout deck
        # spells metal rules m3.1 where Magic spells them met3.1.
        names = {name, re.sub(r"^m(\d)\.", r"met\1.", name), re.sub(r"^met(\d)\.", r"m\1.", name)}
        values = [rules[alias] for alias in names
                  for rules in (self.klayout_rules, self.magic_rules) if alias in rules]
        if not values:
            raise MiltileError(f"rule {name} is not in the {self.kit} decks")
        return max(values)

    def grow(self, layer, device_type):
        """Magic's own enclosure when it writes a GDS layer around a type."""
        for (name, types), value in self.magic_grows.items():
            if name == layer and device_type in types.split(","):
                return value
        raise MiltileError(f"Magic writes no {layer} around {device_type} in the {self.kit} tech file")

    def snap(self, value):
        steps = round(value / self.grid)
        return round(steps * self.grid, 6)

    def snap_up(self, value):
        steps = -(-round(value / self.grid * 1e6) // round(1e6))
        return round(steps * self.grid, 6)


def load(kit="sky130A", pdk_root=None):
    root = kit_root(kit, pdk_root)
    lyp = root / "libs.tech" / "klayout" / "tech" / f"{kit}.lyp"
    deck = root / "libs.tech" / "klayout" / "drc" / f"{kit}_mr.drc"
    magic = root / "libs.tech" / "magic" / f"{kit}.tech"
    deck_text = _read(deck)
    magic_text = _read(magic)
    tech = Tech(
        kit=kit,
        layers=parse_layers(_read(lyp)),
        klayout_rules=parse_klayout_rules(deck_text),
        magic_rules=parse_magic_rules(magic_text),
        grid=parse_grid(deck_text),
        magic_grows=parse_magic_grows(magic_text),
        sources={"layers": lyp, "klayout": deck, "magic": magic},
    )
    if not tech.klayout_rules:
        raise MiltileError(f"no rule values read from {deck}")
    return tech
