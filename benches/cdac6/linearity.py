#!/usr/bin/env python3
# ----------------------------------------------------------------------
#  linearity.py       cdac6 unit weights, DNL and INL
# ----------------------------------------------------------------------
import os
import re
import statistics
import subprocess
import sys
import time
from pathlib import Path

# The checkout's own library comes first, as in blocks/__init__.py.
ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from miltile import capacitor, linearity, maps  # noqa: E402
from miltile.tech import MiltileError  # noqa: E402

CELL        = "cdac6"
UNITS       = 64
TERMINATING = 63
BITS        = 6
UNIT_W      = 5.0
UNIT_L      = 5.0
FREQUENCY   = "1meg"
MAP         = ROOT / "blocks" / "cdac6" / "map.csv"

# Step timing: one slot a unit, its plate raised at RISE and lowered at FALL
SLOT_NS   = 10
RISE_NS   = 1
FALL_NS   = 6
SETTLE_NS = 4.5
EDGE_NS   = 0.1

NGSPICE_ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|Timestep too small|"
                           r"no such command|Unable to open|Too (few|many) parameters")


# ----------------------------------------------------------------------
#  Inputs
# ----------------------------------------------------------------------
def given(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if not value:
        raise MiltileError(f"SIGNOFF_{name} is not set; the bench runs under signoff")
    return value


def network(path):
    """Ports and capacitors of the extracted block, with its TOP net and plates."""
    ports, capacitors = linearity.read_capacitors(path, CELL)
    nets = {node for capacitor in capacitors for node in capacitor.nodes}
    top = next((port for port in ports if port.lower() == "top"), None)
    if top is None or top not in nets:
        raise MiltileError(f"{path}: {CELL} has no port TOP with capacitors on it")
    plates = {net: linearity.plate_index(net) for net in nets if linearity.plate_index(net) is not None}
    missing = sorted(set(range(UNITS)) - set(plates.values()))
    if missing:
        raise MiltileError(f"{path}: no capacitor on the bottom plates {missing}")
    return ports, capacitors, top, plates


def node_of(net, top, plates):
    if net == top:
        return "top"
    if net in plates:
        return f"b{plates[net]}"
    return "0"


# ----------------------------------------------------------------------
#  Capacitor deck
# ----------------------------------------------------------------------
def capacitor_lines(capacitors, top, plates):
    lines = []
    for capacitor in capacitors:
        first, second = (node_of(net, top, plates) for net in capacitor.nodes)
        if first == second:
            continue
        if capacitor.model:
            lines.append(f"{capacitor.name} {first} {second} {capacitor.model} {capacitor.parameters}")
        else:
            lines.append(f"{capacitor.name} {first} {second} {capacitor.value:.6e}")
    return lines


def weight_deck(header, capacitors, top, plates, weights_file):
    lines = ["* cdac6 unit weights: v(TOP) for 1 V AC on one bottom plate", f'.include "{header}"', ""]
    lines += ["* Capacitors of the extracted block, every other net on AC ground"]
    lines += capacitor_lines(capacitors, top, plates) + [""]
    lines += ["* DC path for the floating top plate",
              "Rbench_top top 0 1e15", ""]
    lines += ["* One source a plate, off until its turn"]
    lines += [f"Vb{unit} b{unit} 0 dc 0 ac 0" for unit in range(UNITS)] + [""]
    lines += [".control", "set num_threads=1", "set numdgt=12",
              f'echo "* cdac6 unit weights, v(TOP) for 1 V AC on one plate" > {weights_file}']
    for unit in range(UNITS):
        lines += [f"alter @vb{unit}[acmag] = 1",
                  f"ac lin 1 {FREQUENCY} {FREQUENCY}",
                  f"let weight_{unit} = real(v(top))",
                  f"print weight_{unit} >> {weights_file}",
                  f"alter @vb{unit}[acmag] = 0"]
    lines += [".endc", ".end"]
    return lines


def top_deck(header, capacitors, top):
    """Whole top-plate capacitance, every plate on AC ground."""
    lines = ["* cdac6 top-plate capacitance of the capacitor network", f'.include "{header}"', ""]
    lines += capacitor_lines(capacitors, top, {}) + [""]
    lines += ["Vtop top 0 dc 0 ac 1", "",
              ".control", "set num_threads=1", "set numdgt=12",
              f"ac lin 1 {FREQUENCY} {FREQUENCY}",
              f"let c_top = abs(imag(i(vtop))) / (2 * pi * {FREQUENCY})",
              "print c_top", ".endc", ".end"]
    return lines


# ----------------------------------------------------------------------
#  Full-block transient
# ----------------------------------------------------------------------
def pulse(name, node, rise, fall):
    points = [(0, "0"), (rise, "0"), (rise + EDGE_NS, "{vdd}"), (fall, "{vdd}"), (fall + EDGE_NS, "0")]
    return f"{name} {node} 0 PWL(" + " ".join(f"{time:g}n {level}" for time, level in points) + ")"


def step_deck(header, netlist, ports, weights_file):
    rename = {"top": "top", "vss": "0"}
    nodes = [rename.get(port.lower(), re.sub(r"\W", "", port.lower())) for port in ports]
    stop = UNITS * SLOT_NS
    lines = ["* cdac6 unit weights: TOP step of one unit at a time, whole block", f'.include "{header}"',
             f'.include "{netlist}"', "", ".option reltol=1e-6", ".csparam swing={vdd}", ""]
    lines += ["* Supplies and references. VSUB is the reference of the terminating unit.",
              "VDD   vdd   0  {vdd}",
              "VREFP vrefp 0  {vdd}",
              "VREFN vrefn 0  0",
              "VCM   vcm   0  {vdd/2}",
              "VIN   vin   0  {vdd/2}", ""]
    lines += ["* Hold with the top switch open, so TOP floats from VCM",
              "VSAMPLE     sample     0 0",
              "VSAMPLE_TOP sample_top 0 0",
              ".ic v(top)={vdd/2}", ""]
    lines += ["* Each unit alone, from VREFN to VREFP and back"]
    for unit in range(UNITS):
        start = unit * SLOT_NS
        source, node = ("VSUB", "vsub") if unit == TERMINATING else (f"VD{unit}", f"d{unit}")
        lines.append(pulse(source, node, start + RISE_NS, start + FALL_NS))
    lines += ["", "Xdut " + " ".join(nodes) + f" {CELL}", ""]
    lines += [".control", "set num_threads=1", "set numdgt=12", "save v(top)",
              f"tran 0.05n {stop}n 0 0.5n",
              "let signal = v(top)",
              "let index = vector(length(time))",
              f'echo "* cdac6 unit weights, TOP step over the plate step, whole block" > {weights_file}']

    # TOP is flat where it is read, so the first time point past each
    # instant serves, and keeps every digit that meas would round off.
    for unit in range(UNITS):
        rise = unit * SLOT_NS + RISE_NS
        lines += [f"let position = vecmin(index + length(time) * (time lt {rise - 0.1:g}n))",
                  "let before = signal[position]",
                  f"let position = vecmin(index + length(time) * (time lt {rise + SETTLE_NS:g}n))",
                  f"let weight_{unit} = (signal[position] - before) / swing",
                  f"print weight_{unit} >> {weights_file}"]
    lines += [".endc", ".end"]
    return lines


# ----------------------------------------------------------------------
#  ngspice
# ----------------------------------------------------------------------
def simulate(folder, name, lines):
    deck, log = folder / f"{name}.sp", folder / f"{name}.log"
    deck.write_text("\n".join(lines) + "\n")
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    errors = [line.strip() for line in text.splitlines() if NGSPICE_ERROR.search(line)]
    if done.returncode != 0 or errors:
        raise MiltileError(f"ngspice failed on {deck} (exit {done.returncode}): {'; '.join(errors[:2])}")
    return text


def ac_weights(folder, header, capacitors, top, plates):
    weights_file = folder / "weights.txt"
    weights_file.unlink(missing_ok=True)
    simulate(folder, "weights", weight_deck(header, capacitors, top, plates, weights_file.name))
    return linearity.read_weights(weights_file, UNITS)


# ----------------------------------------------------------------------
#  Modes
# ----------------------------------------------------------------------
def print_figures(found, prefix=""):
    for name, value in found.items():
        print(f"{prefix}{name} = {value:.6g}")


def weights_mode():
    folder, header, netlist = Path(given("DIR")), given("HEADER"), given("NETLIST")
    _, capacitors, top, plates = network(netlist)
    groups = linearity.bit_groups(maps.read_csv(MAP), BITS)
    weights = ac_weights(folder, header, capacitors, top, plates)
    print_figures(linearity.figures(weights, groups))
    data = [weights[unit] for unit in range(UNITS) if unit != TERMINATING]
    print(f"unit_spread_pct = {100 * statistics.stdev(data) / statistics.fmean(data):.6g}")


def steps_mode():
    folder, header, netlist = Path(given("DIR")), given("HEADER"), given("NETLIST")
    ports, capacitors, top, plates = network(netlist)
    groups = linearity.bit_groups(maps.read_csv(MAP), BITS)

    # Weights both ways
    started = time.monotonic()
    ac = ac_weights(folder, header, capacitors, top, plates)
    ac_seconds = time.monotonic() - started
    started = time.monotonic()
    weights_file = folder / "step_weights.txt"
    weights_file.unlink(missing_ok=True)
    simulate(folder, "steps", step_deck(header, netlist, ports, weights_file.name))
    steps = linearity.read_weights(weights_file, UNITS)
    step_seconds = time.monotonic() - started

    # Comparison, raw and with each set scaled to its own mean
    ac_mean, step_mean = statistics.fmean(ac), statistics.fmean(steps)
    raw = max(abs(step / weight - 1) for step, weight in zip(steps, ac))
    shape = max(abs((step / step_mean) / (weight / ac_mean) - 1) for step, weight in zip(steps, ac))
    print(f"step_scale_pct = {100 * (step_mean / ac_mean - 1):.6g}")
    print(f"step_raw_diff_pct = {100 * raw:.6g}")
    print(f"step_shape_diff_pct = {100 * shape:.6g}")
    print_figures(linearity.figures(ac, groups), "ac_")
    print_figures(linearity.figures(steps, groups), "step_")

    # Unit capacitance against the drawn hand value
    text = simulate(folder, "top", top_deck(header, capacitors, top))
    c_top = float(re.search(r"^c_top\s*=\s*(\S+)", text, re.MULTILINE).group(1))
    hand = capacitor.unit_capacitance(UNIT_W, UNIT_L, capacitor.model_values("sky130A"))
    fringe = linearity.coupling(capacitors, top)
    units = [weight * c_top for weight in ac]
    mim = [units[index] - fringe.get(net, 0.0) for net, index in plates.items()]
    print(f"c_top_ff = {c_top * 1e15:.6g}")
    print(f"c_unit_mean_ff = {statistics.fmean(units) * 1e15:.6g}")
    print(f"c_mim_mean_ff = {statistics.fmean(mim) * 1e15:.6g}")
    print(f"c_mim_worst_diff_pct = {100 * max(abs(value / hand - 1) for value in mim):.6g}")
    print(f"c_hand_ff = {hand * 1e15:.6g}")

    # Top-plate parasitic from the extracted capacitors
    plate_fringe = sum(value for net, value in fringe.items() if net in plates)
    others = sum(value for net, value in fringe.items() if net not in plates)
    print(f"top_plates_ff = {plate_fringe * 1e15:.6g}")
    print(f"top_others_ff = {others * 1e15:.6g}")
    print(f"hand_ratio_pct = {100 * others / (UNITS * hand + plate_fringe):.6g}")
    print(f"ac_seconds = {ac_seconds:.3g}")
    print(f"step_seconds = {step_seconds:.4g}")


def main(argv):
    try:
        {"weights": weights_mode, "steps": steps_mode}[argv[1] if len(argv) > 1 else "weights"]()
    except (MiltileError, KeyError) as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
