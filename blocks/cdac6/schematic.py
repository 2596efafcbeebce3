# ----------------------------------------------------------------------
#  schematic.py       cdac6 schematic device sizes from the size table
# ----------------------------------------------------------------------
import argparse
import re
import sys
from pathlib import Path

from blocks.cdac6 import switches
from miltile import logic
from miltile.tech import MiltileError

ROOT = Path(__file__).resolve().parents[2]

# ----------------------------------------------------------------------
#  Instances sized by name; gate devices are named M<output>_<P|N>
# ----------------------------------------------------------------------
NAMED = {
    "cdac6_slice":      {"MVINP": switches.TG_P, "MVINN": switches.TG_N,
                         "MREFP": switches.REF_P, "MREFN": switches.REF_N},
    "cdac6_slice_term": {"MVINP": switches.TG_P, "MVINN": switches.TG_N,
                         "MSUBP": switches.SUB_P, "MSUBN": switches.SUB_N},
    "cdac6_topswitch":  switches.TOP,
}
GATES = {
    "cdac6_slice":      switches.SLICE_GATES,
    "cdac6_slice_term": switches.TERM_GATES,
    "cdac6_topswitch":  [],
}

INSTANCE = re.compile(r"^C \{sky130_fd_pr/(\w+)\.sym\} [-\d. ]+\{name=(\w+)\n(.*?)^\}$", re.S | re.M)
GATE_DEVICE = re.compile(r"M(\w+)_([PN])\d*")


def gate_sizes(gates):
    """Device size of each gate output and side."""
    sizes = {}
    for function, inputs, output, *rest in gates:
        size = rest[0] if rest else switches.LOGIC
        sizes[(output, "P")] = (logic.P_KIND, size.p_w, size.p_length, size.fingers)
        sizes[(output, "N")] = (logic.N_KIND, size.n_w, size.n_length, size.fingers)
    return sizes


def size_of(cell, name):
    if name in NAMED[cell]:
        return NAMED[cell][name]
    found = GATE_DEVICE.fullmatch(name)
    sizes = gate_sizes(GATES[cell])
    if found and (found.group(1), found.group(2)) in sizes:
        return sizes[(found.group(1), found.group(2))]
    raise MiltileError(f"{cell}: no size in the table for {name}")


def sized(cell, text):
    """TEXT with W, L and nf of every device set from the table."""
    def one(match):
        symbol, name, body = match.groups()
        kind, width, length, fingers = size_of(cell, name)
        if symbol != kind:
            raise MiltileError(f"{cell}: {name} is drawn as {symbol}, the table has {kind}")
        values = {"W": f"{width * fingers:g}", "L": f"{length:g}", "nf": f"{fingers}"}
        for key, value in values.items():
            body, count = re.subn(rf"^{key}=.*$", f"{key}={value}", body, flags=re.M)
            if count != 1:
                raise MiltileError(f"{cell}: {name} has {count} lines of {key}")
        return match.group(0)[:match.start(3) - match.start(0)] + body + "}"

    result, count = INSTANCE.subn(one, text)
    if count == 0:
        raise MiltileError(f"{cell}: no devices in the schematic")
    return result


def main():
    parser = argparse.ArgumentParser(description="cdac6 schematic sizes from switches.py")
    parser.add_argument("--check", action="store_true", help="fail where a schematic differs")
    parser.add_argument("--dir", type=Path, default=ROOT / "xschem")
    args = parser.parse_args()

    stale = []
    for cell in NAMED:
        path = args.dir / f"{cell}.sch"
        text = path.read_text()
        new = sized(cell, text)
        if new == text:
            continue
        if args.check:
            stale.append(path.name)
        else:
            path.write_text(new)
    if stale:
        sys.exit(f"sizes differ from blocks/cdac6/switches.py in {', '.join(stale)}; run make sizes")


if __name__ == "__main__":
    main()
