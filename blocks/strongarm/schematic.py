# ----------------------------------------------------------------------
#  schematic.py       strongarm schematic devices from the size table
# ----------------------------------------------------------------------
import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from miltile import mos, tech as kit_tech  # noqa: E402
from miltile.tech import MiltileError  # noqa: E402

from blocks.strongarm import layout, sizes  # noqa: E402

INSTANCE = re.compile(r"^C \{sky130_fd_pr/(\w+)\.sym\} [-\d. ]+\{name=(\w+)\n(.*?)^\}$", re.S | re.M)
LABEL = re.compile(r"^(C \{devices/lab_pin\.sym\} [-\d. ]+\{name=l(\w+)_([dgsb]) lab=)([^ }]*)\}$", re.M)
TERMINALS = "dgsb"


@dataclass
class Device:
    kind: str
    w: float
    l: float
    fingers: int
    nets: dict

    def values(self):
        return {"W": f"{self.w * self.fingers:g}", "L": f"{self.l:g}", "nf": f"{self.fingers}",
                "model": self.kind}


# ----------------------------------------------------------------------
#  Devices of the drawn row
# ----------------------------------------------------------------------
def devices(technology, cell):
    """Schematic devices of a cell, with fingers and nets as the layout draws them.

    Fingers of one device are one instance (MA, MB; M0, M1 and so on in a
    mirror). Dummies become MDE where they touch the body at the row ends,
    MDS between split sources and MDC where one splits a shared drain.
    """
    _, row = layout.draw(technology, cell)
    body = "VSS" if mos.KINDS[cell.kind]["polarity"] == "n" else "VDD"
    found = {}
    for index, device in enumerate(row.devices):
        gate = row.gates[index]
        regions = row.regions[index:index + 2]
        if device is None:
            if set(regions) == {body}:
                continue
            if body in regions:
                name = "MDE"
            else:
                name = "MDC" if regions[0] == regions[1] else "MDS"
            drain, source = sorted(regions, key=lambda net: (net == body, net))
        else:
            name = f"M{device}"
            _, drain, source = row.nets[device]
        nets = {"d": drain, "g": gate, "s": source, "b": body}
        if name not in found:
            found[name] = Device(cell.kind, cell.parameters["w"], cell.parameters["l"], 0, nets)
        elif found[name].nets != nets:
            raise MiltileError(f"{cell.name}: fingers of {name} join {found[name].nets} and {nets}")
        found[name].fingers += 1
    return found


# ----------------------------------------------------------------------
#  Schematic text
# ----------------------------------------------------------------------
def _polarity(kind):
    return mos.KINDS[kind]["polarity"] if kind in mos.KINDS else None


def instance(name, device, x, y):
    """Text of a device instance with a label on each terminal."""
    top, bottom = ("d", "s") if _polarity(device.kind) == "n" else ("s", "d")
    lines = [f"C {{sky130_fd_pr/{device.kind}.sym}} {x:g} {y:g} 0 0 {{name={name}"]
    lines += [f"{key}={value}" for key, value in device.values().items() if key != "model"]
    lines += ["mult=1", f"model={device.kind}", "spiceprefix=X", "}"]
    for terminal, dx, dy, flip in (("g", -20, 0, 0), (top, 20, -30, 1), (bottom, 20, 30, 1), ("b", 20, 0, 1)):
        lines.append(f"C {{devices/lab_pin.sym}} {x + dx:g} {y + dy:g} 0 {flip} "
                     f"{{name=l{name}_{terminal} lab={device.nets[terminal]}}}")
    return "\n".join(lines) + "\n"


def dummies(text, table):
    """TEXT with dummy instances (MD...) added or removed as the layout has them.

    A resize can add or drop a row's centre dummy or move the nets of the
    end dummies, so dummies follow the table; devices do not.
    """
    present = {match.group(2): match for match in INSTANCE.finditer(text)}
    for name, match in present.items():
        if name.startswith("MD") and name not in table:
            text = text.replace(match.group(0) + "\n", "")
            text = re.sub(rf"^C \{{devices/lab_pin\.sym\}} [^\n]*\{{name=l{name}_[dgsb] [^\n]*\n", "", text,
                          flags=re.M)
    places = [tuple(float(value) for value in place.split()[:2])
              for place in re.findall(r"^C \{sky130_fd_pr/\w+\.sym\} ([-\d. ]+)\{", text, flags=re.M)]
    x = max((place[0] for place in places), default=-260.0)
    y = places[0][1] if places else 0.0
    for name, device in table.items():
        if name.startswith("MD") and name not in present:
            x += 260
            text = text.rstrip("\n") + "\n" + instance(name, device, x, y)
    return text


def sized(cell, text, table):
    """TEXT with every device's symbol, W, L, nf, model and terminal labels
    set from TABLE, the devices of the layout."""
    drawn = set()

    def one(match):
        symbol, name, body = match.groups()
        if name not in table:
            raise MiltileError(f"{cell}: the schematic has {name}, the layout draws no such device "
                               f"(it draws {', '.join(table)})")
        device = table[name]
        if _polarity(symbol) != _polarity(device.kind):
            raise MiltileError(f"{cell}: {name} is drawn as {symbol}, the table has {device.kind}; "
                               f"a change of polarity needs the schematic redrawn")
        drawn.add(name)
        for key, value in device.values().items():
            body, count = re.subn(rf"^{key}=.*$", f"{key}={value}", body, flags=re.M)
            if count != 1:
                raise MiltileError(f"{cell}: {name} has {count} lines of {key}")
        head = match.group(0)[:match.start(3) - match.start(0)]
        return head.replace(f"sky130_fd_pr/{symbol}.sym", f"sky130_fd_pr/{device.kind}.sym") + body + "}"

    text = dummies(text, table)
    result = INSTANCE.sub(one, text)
    missing = [name for name in table if name not in drawn]
    if missing:
        raise MiltileError(f"{cell}: the layout draws {', '.join(missing)}, the schematic has no such instance")

    labelled = {}

    def label(match):
        head, name, terminal, _ = match.groups()
        if name not in table:
            return match.group(0)
        labelled.setdefault(name, []).append(terminal)
        return f"{head}{table[name].nets[terminal]}}}"

    result = LABEL.sub(label, result)
    for name in table:
        if sorted(labelled.get(name, [])) != sorted(TERMINALS):
            raise MiltileError(f"{cell}: {name} needs one label each on d, g, s and b "
                               f"(l{name}_d and so on), found {sorted(labelled.get(name, []))}")
    return result


def differences(old, new):
    """Instances whose device or labels differ between two texts."""
    def parts(text):
        found = {}
        for match in INSTANCE.finditer(text):
            found.setdefault(match.group(2), []).append(match.group(0))
        for match in LABEL.finditer(text):
            found.setdefault(match.group(2), []).append(match.group(0))
        return found

    before, after = parts(old), parts(new)
    return sorted(name for name in set(before) | set(after) if before.get(name) != after.get(name))


def main(argv=None):
    parser = argparse.ArgumentParser(description="strongarm schematic sizes from sizes.toml")
    parser.add_argument("--check", action="store_true", help="fail where a schematic differs")
    parser.add_argument("--dir", type=Path, default=ROOT / "xschem")
    parser.add_argument("--sizes", type=Path, default=sizes.TABLE, help="size table")
    parser.add_argument("cells", nargs="*", help="cells to write (default: every cell of the table)")
    args = parser.parse_args(argv)

    stale, changed = [], {}
    try:
        table = sizes.load(args.sizes)
        technology = kit_tech.load(layout.KIT)
        for name in args.cells or list(table):
            if name not in table:
                raise MiltileError(f"unknown cell {name}: {args.sizes} holds {', '.join(table)}")
            path = args.dir / f"{name}.sch"
            try:
                text = path.read_text()
            except OSError:
                raise MiltileError(f"schematic missing: {path}") from None
            new = sized(name, text, devices(technology, table[name]))
            if new != text:
                changed[path] = new
                stale.append(f"{path.name} ({', '.join(differences(text, new))})")
    except MiltileError as error:
        sys.exit(f"error: {error}")
    if args.check and stale:
        sys.exit(f"sizes differ from {args.sizes.name} in {'; '.join(stale)}; "
                 f"run python -m blocks.strongarm.schematic")
    for path, text in changed.items():
        path.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
