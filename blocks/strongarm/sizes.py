# ----------------------------------------------------------------------
#  sizes.py           strongarm size table reader
# ----------------------------------------------------------------------
import tomllib
from dataclasses import dataclass
from pathlib import Path

from miltile.tech import MiltileError

TABLE = Path(__file__).resolve().with_name("sizes.toml")

NUMBER = (int, float)
KEYS = {
    "pair":   {"kind": str, "w": NUMBER, "l": NUMBER, "fingers": int, "sources": str},
    "mirror": {"kind": str, "w": NUMBER, "l": NUMBER, "ratios": list, "diode": bool},
}
OPTIONAL = {"dummies": int}
TYPE_NAMES = {str: "a string", NUMBER: "a number", int: "a whole number", list: "a list", bool: "true or false"}


@dataclass(frozen=True)
class Cell:
    name: str
    generator: str
    parameters: dict

    @property
    def kind(self):
        return self.parameters["kind"]

    @property
    def counts(self):
        """Fingers of each device, in device order."""
        if self.generator == "pair":
            return [self.parameters["fingers"]] * 2
        return list(self.parameters["ratios"])


def _typed(value, wanted):
    if isinstance(value, bool):
        return wanted is bool
    return isinstance(value, wanted)


def _cell(path, generator, name, entry):
    where = f"{path}: {generator} {name}"
    if not isinstance(entry, dict):
        raise MiltileError(f"{where} must be a table of sizes, got {entry!r}")
    keys = KEYS[generator]
    for key in entry:
        if key not in keys and key not in OPTIONAL:
            raise MiltileError(f"{where} has an unknown value {key} = {entry[key]!r}")
    for key, wanted in {**keys, **OPTIONAL}.items():
        if key not in entry:
            if key in keys:
                raise MiltileError(f"{where} has no value {key}")
            continue
        value = entry[key]
        if not _typed(value, wanted):
            raise MiltileError(f"{where}: {key} = {value!r} is not {TYPE_NAMES[wanted]}")
        if key == "ratios" and not all(_typed(count, int) for count in value):
            raise MiltileError(f"{where}: ratios = {value!r} is not a list of whole numbers")
    parameters = dict(entry)
    for key in ("w", "l"):
        parameters[key] = float(parameters[key])
    return Cell(name, generator, parameters)


def load(path=TABLE):
    """Cells of the size table by name."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError:
        raise MiltileError(f"size table missing: {path}") from None
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise MiltileError(f"{path}: {error}") from None

    cells = {}
    for generator, entries in table.items():
        if generator not in KEYS:
            raise MiltileError(f"{path}: unknown generator [{generator}], the table holds {' and '.join(KEYS)}")
        for name, entry in entries.items():
            if name in cells:
                raise MiltileError(f"{path}: cell {name} is listed twice")
            cells[name] = _cell(path, generator, name, entry)
    if not cells:
        raise MiltileError(f"{path}: no cells")
    return cells
