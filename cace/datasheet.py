#!/usr/bin/env python3
# ----------------------------------------------------------------------
#  datasheet.py       CACE runs and the cdac6 datasheet
# ----------------------------------------------------------------------
import argparse
import datetime
import itertools
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
import textwrap
import tomllib
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[1]
SHEET   = ROOT / "cace" / "cdac6.yaml"
LIMITS  = ROOT / "signoff" / "cdac6.limits.toml"
BUILD   = ROOT / "build" / "cace"
RECORD  = "figures.json"
OUTPUT  = "doc/cdac6_datasheet.rst"
NOT_PRINTED = "not printed"
JOBS    = 2

CONDITIONS = ("corner", "vdd", "temperature")

FIGURE = re.compile(r"^(\w+) = (.*?)\s*$")
NGSPICE_ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|"
                           r"Timestep too small|no such (command|vector)|Unable to open")


class DatasheetError(Exception):
    pass


# ----------------------------------------------------------------------
#  Corner library
# ----------------------------------------------------------------------
# The signoff corners pair each process with its own resistor and
# capacitor corner (ss with high, ff with low), and the kit's .lib
# sections keep both typical, so the datasheet's corners are written
# here from the limits file.
RES_FILE = {"typical": "nom", "high": "high", "low": "low"}
MODEL_FILES = ("models_global", "models_fet", "models_bjt", "models_diodes",
               "models_resistors", "models_capacitors")


def process_corners(limits):
    """Resistor and capacitor corner of each process in LIMITS."""
    pairs = {}
    for corner in limits["corner"]:
        pair = (corner.get("res", "typical"), corner.get("cap", "typical"))
        for side in pair:
            if side not in RES_FILE:
                raise DatasheetError(f"corner {corner['name']}: unknown R or C corner '{side}'")
        known = pairs.setdefault(corner["process"], pair)
        if known != pair:
            raise DatasheetError(f"process {corner['process']} has two R and C corners, {known} and {pair}")
    return pairs


def corner_library(limits, kit):
    combined = Path(kit) / "libs.tech" / "combined"
    lines = ["* corners.lib: process corners of the cdac6 datasheet",
             "* Written by cace/datasheet.py from signoff/cdac6.limits.toml.", ""]
    for process, (res, cap) in process_corners(limits).items():
        files = [f"continuous/parameters_fet_{process}.spice",
                 f"continuous/parameters_res_{RES_FILE[res]}.spice",
                 f"continuous/parameters_cap_{RES_FILE[cap]}.spice"]
        files += [f"continuous/{name}.spice" for name in MODEL_FILES]
        files += [f"corners/{process}.spice",
                  f"corners/{process}/specialized_cells.spice",
                  f"rescap/res_{res}__cap_{cap}.spice",
                  f"rescap/res_{res}__cap_{cap}__lin.spice"]
        missing = [name for name in files if not (combined / name).is_file()]
        if missing:
            raise DatasheetError(f"{combined}: missing {', '.join(missing)}")
        lines += [f".lib {process}",
                  ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0",
                  ".param corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
        lines += [f".include {combined / name}" for name in files]
        lines += [f".endl {process}", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------
#  Templates
# ----------------------------------------------------------------------
# CACE substitutes CACE\{name\} in the schematic before netlisting it.
# The block is added after the bench's own, so its control lines run
# after the bench has printed its figures.
CONDITION_BLOCK = r"""C {devices/code_shown.sym} 300 -1400 0 0 {name=cace only_toplevel=false value="* CACE point: corner CACE\{corner\}, VDD CACE\{vdd\} V, CACE\{temperature\} C
* run folder CACE\{simpath\}
.lib CACE\{root\}/build/cace/corners.lib CACE\{corner\}
.temp CACE\{temperature\}
.param vdd=CACE\{vdd\}
.option seed=1
.include CACE\{DUT_path\}
.control
echo > CACE\{filename\}_CACE\{N\}.data
.endc
"}
"""


def template(bench):
    """The CACE template of a testbench schematic BENCH (its text)."""
    if "CACE\\{" in bench:
        raise DatasheetError("the testbench already holds CACE conditions")
    if "{name=xdut}" not in bench:
        raise DatasheetError("the testbench has no instance xdut")
    return bench.rstrip("\n") + "\n" + CONDITION_BLOCK


# ----------------------------------------------------------------------
#  Figures of one run
# ----------------------------------------------------------------------
def figures(text):
    """Every 'name = number' line of an ngspice output TEXT."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise DatasheetError(f"figure {name} is garbled: '{value}'") from None
        if not math.isfinite(number):
            raise DatasheetError(f"figure {name} is not finite: '{value}'")
        if name in found and found[name] != number:
            raise DatasheetError(f"figure {name} is printed twice, {found[name]} and {number}")
        found[name] = number
    return found


def read_run(folder, names):
    """Figures NAMES of the CACE run in FOLDER, each a number or the reason
    that it has none. An ngspice error voids every figure of the run."""
    output = folder / "ngspice_stdout.out"
    if not output.is_file():
        return {name: "no ngspice output" for name in names}
    text = output.read_text(errors="replace")
    errors = folder / "ngspice_stderr.out"
    if errors.is_file():
        text += "\n" + errors.read_text(errors="replace")
    failed = [line.strip() for line in text.splitlines() if NGSPICE_ERROR.search(line)]
    if failed:
        return {name: f"ngspice: {failed[0]}" for name in names}
    try:
        found = figures(text)
    except DatasheetError as error:
        return {name: str(error) for name in names}
    return {name: found.get(name, NOT_PRINTED) for name in names}


def postprocess(results, conditions):
    """CACE hook, called once for each point after its simulation."""
    folder = Path(conditions["simpath"])
    sheet = load_sheet()
    parameter = sheet["parameters"][folder.parent.name]
    names = parameter["tool"]["ngspice"]["script_variables"]
    values = read_run(folder, names)
    record = {"conditions": {name: conditions[name] for name in CONDITIONS}, "figures": values}
    (folder / RECORD).write_text(json.dumps(record, indent=1) + "\n")

    # A point without a figure reaches CACE as infinity, past every maximum.
    return {name: [value if isinstance(value, float) else math.inf] for name, value in values.items()}


# ----------------------------------------------------------------------
#  Datasheet and limits
# ----------------------------------------------------------------------
def load_sheet(path=SHEET):
    import yaml
    return yaml.safe_load(Path(path).read_text())


def own_values(condition):
    return {key: value for key, value in condition.items() if key not in ("description", "display", "unit")}


def grid(sheet, name):
    """Every point of parameter NAME, as condition dictionaries."""
    values = {}
    for condition in CONDITIONS:
        spec = own_values(sheet["default_conditions"][condition])
        spec = own_values(sheet["parameters"][name].get("conditions", {}).get(condition, {})) or spec
        if "enumerate" in spec:
            values[condition] = [str(value) for value in spec["enumerate"]]
        else:
            values[condition] = [str(spec[key]) for key in ("minimum", "typical", "maximum") if key in spec]
    return [dict(zip(CONDITIONS, point)) for point in itertools.product(*(values[c] for c in CONDITIONS))]


# Figures that a bench's post script prints from the run's waveforms.
# CACE runs the testbench alone, so they are the sign-off's.
POST_FIGURES = {("range", "stress_v"), ("settling", "stress_v")}


def rows(sheet, limits):
    """Specification rows whose bench is a parameter of SHEET, with the
    limit checked against the one that CACE judges."""
    found = []
    for spec in limits["spec"]:
        bench, figure = spec["figure"].split(".", 1)
        if spec.get("samples") or spec.get("stretch") or bench not in sheet["parameters"]:
            continue
        if (bench, figure) in POST_FIGURES:
            continue
        if "min" in spec or "max" not in spec:
            raise DatasheetError(f"row {spec['name']}: only a lone max is tabulated")
        cace = sheet["parameters"][bench].get("spec", {}).get(figure, {}).get("maximum", {}).get("value")
        if cace is None or float(cace) != float(spec["max"]):
            raise DatasheetError(f"row {spec['name']}: CACE judges {figure} against {cace}, "
                                 f"the specification against {spec['max']}")
        found.append({"name": spec["name"], "bench": bench, "figure": figure,
                      "max": spec["max"], "unit": spec.get("unit", "")})
    return found


# Rows that depend on the drawn capacitors and wiring
LAYOUT_BENCHES = ("linearity", "parasitic", "cdac6")


def pending_rows(sheet, limits):
    """Rows of a testbench that the datasheet does not run yet."""
    found = []
    for spec in limits["spec"]:
        bench = spec["figure"].split(".")[0]
        if spec.get("stretch") or bench in sheet["parameters"] or bench in LAYOUT_BENCHES:
            continue
        found.append({"name": spec["name"], "bench": bench, "max": spec["max"], "unit": spec.get("unit", "")})
    return found


def judge(value, maximum):
    """State of one figure against a lone maximum."""
    if isinstance(value, str):
        return "fails"
    if value > maximum:
        return "fails"
    if value < 0:
        # A negative figure meets a lone max only by its sign.
        return "fails"
    return "meets"


def worst(points, figure):
    """The point with the largest FIGURE, one without a figure first."""
    broken = [point for point in points if isinstance(point["figures"].get(figure), str)
              or figure not in point["figures"]]
    if broken:
        return broken[0]
    return max(points, key=lambda point: point["figures"][figure])


# ----------------------------------------------------------------------
#  Collected points
# ----------------------------------------------------------------------
def collect(sheet, run_folder):
    """Points of every parameter from one CACE run folder, in grid order,
    with a reason in place of each figure that no run gave."""
    collected = {}
    for name, parameter in sheet["parameters"].items():
        names = parameter["tool"]["ngspice"]["script_variables"]
        records = {}
        for path in sorted((run_folder / "parameters" / name).glob(f"run_*/{RECORD}")):
            record = json.loads(path.read_text())
            key = tuple(str(record["conditions"][c]) for c in CONDITIONS)
            if key in records:
                raise DatasheetError(f"{name}: point {key} was run twice")
            records[key] = record["figures"]
        points = []
        for point in grid(sheet, name):
            key = tuple(point[c] for c in CONDITIONS)
            values = records.pop(key, None)
            if values is None:
                values = {figure: "not run" for figure in names}
            points.append({"conditions": point, "figures": {figure: values.get(figure, "not recorded")
                                                            for figure in names}})
        if records:
            raise DatasheetError(f"{name}: points outside the grid: {sorted(records)}")
        collected[name] = points
    return collected


# ----------------------------------------------------------------------
#  reStructuredText
# ----------------------------------------------------------------------
def number(value):
    if isinstance(value, str):
        return "none"
    if value == 0:
        return "0"
    magnitude = abs(value)
    if magnitude >= 100:
        return f"{value:.0f}"
    digits = max(0, 2 - math.floor(math.log10(magnitude)))
    return f"{value:.{digits}f}"


CORNER_ORDER = ["tt", "ss", "ff", "sf", "fs"]
UNITS = {"um2": "µm²", "uV": "µV", "ns": "ns", "mV": "mV", "%": "%"}


def where(point):
    conditions = point["conditions"]
    return f"{conditions['corner']}, {conditions['vdd']} V, {conditions['temperature']} °C"


def table(header, body):
    """A simple reStructuredText table."""
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *body)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in body]
    lines.append(rule)
    return lines


def summary_rows(spec_rows, collected):
    body = []
    for row in spec_rows:
        points = collected[row["bench"]]
        unit = UNITS.get(row["unit"], row["unit"])
        point = worst(points, row["figure"])
        value = point["figures"][row["figure"]]
        misses = sum(judge(p["figures"][row["figure"]], row["max"]) == "fails" for p in points)
        state = "met" if misses == 0 else f"missed at {misses} of {len(points)}"
        shown = f"{number(value)} {unit}" if not isinstance(value, str) else value
        body.append([row["name"], f"{row['bench']}.{row['figure']}", shown, where(point),
                     limit(row["max"], row["unit"]), state])
    return body


def point_rows(points, names, maximum):
    body = []
    for point in points:
        conditions = point["conditions"]
        cells = [conditions["corner"], conditions["vdd"], conditions["temperature"]]
        for figure in names:
            value = point["figures"][figure]
            cell = number(value)
            if figure in maximum and judge(value, maximum[figure]) == "fails":
                cell += " (fails)"
            cells.append(cell)
        body.append(cells)
    return body


def problems(collected):
    """Figures that no run gave, each with its point and reason."""
    found = []
    for name, points in collected.items():
        for point in points:
            for figure, value in point["figures"].items():
                if isinstance(value, str):
                    found.append(f"{name}.{figure} at {where(point)}: {value}")
    return found


def broken(collected):
    """Figures that a run lost, other than those its testbench did not print."""
    return [item for item in problems(collected) if not item.endswith(f": {NOT_PRINTED}")]


def paragraph(*sentences):
    return textwrap.wrap(" ".join(" ".join(sentences).split()), 76, break_on_hyphens=False) + [""]


def heading(text):
    return [text, "=" * len(text), ""]


def limit(value, unit):
    return f"{value:g} {UNITS.get(unit, unit)}"


def render(sheet, limits, collected, run):
    spec_rows = rows(sheet, limits)
    title = "cdac6 datasheet over supply, temperature and process"
    tree = (f"commit {run['commit']}" if not run["dirty"]
            else f"the uncommitted work tree of {run['date']} on commit {run['commit']}")
    total = sum(len(points) for points in collected.values())
    lines = [".. " + "-" * 70,
             "..  cdac6_datasheet.rst  CACE datasheet of the 6-bit main CDAC",
             ".. " + "-" * 70,
             "..",
             f"..  Generated by `{run['command']}` (cace/datasheet.py, from cace/cdac6.yaml).",
             "..  Edit those files and run it again, never this one.",
             "", "=" * len(title), title, "=" * len(title), ""]

    lines += paragraph(
        "``cdac6`` is the 6-bit unit-element main DAC of a 14-bit capacitor-resistor SAR ADC",
        "with bottom-plate sampling. This datasheet gives its settling, top-plate range and",
        "hold figures over the whole supply, temperature and process range. CACE runs the",
        "project's own xschem testbenches (``benches/cdac6/tb_*.sch``) on the schematic netlist",
        "of the block, which is enough to show how the figures move with the conditions. The",
        "figures of the extracted block, with its wiring, are the sign-off's, and the block's",
        "own datasheet (cdac6 6-bit main CDAC) gives them.")
    lines += paragraph(
        f"Every figure below comes from one run of ``{run['command']}`` on {tree}. It ran",
        f"{total} points in {run['minutes']:.0f} minutes, {run['jobs']} simulations at a time.")

    lines += heading("1. Rows")
    lines += paragraph(
        "The rows of the specification that these testbenches measure are listed below, each",
        "with its largest value over the points of its testbench and the point where that",
        "value occurs. A row is met when every point meets its limit.")
    lines += table(["Row", "Figure", "Largest", "At", "Limit", "State"], summary_rows(spec_rows, collected))
    lines += [""]
    for row in pending_rows(sheet, limits):
        lines += paragraph(
            f"The row {row['name']} ({limit(row['max'], row['unit'])}) is not in this datasheet yet,",
            f"because ``cace/cdac6.yaml`` has no parameter for its testbench ({row['bench']}).")
    lines += paragraph(
        "The rows dnl, inl, their Monte Carlo forms, top_parasitic and area depend on the drawn",
        "capacitors and wiring, so they are judged on the extracted block by the sign-off alone.")
    post = [spec["name"] for spec in limits["spec"] if tuple(spec["figure"].split(".", 1)) in POST_FIGURES]
    if post:
        lines += paragraph(
            f"The rows {', '.join(post)} are read from the waveforms of every transistor by the",
            "script ``benches/cdac6/stress.py`` after each run, which CACE does not call, so they",
            "are judged by the sign-off alone.")

    lines += heading("2. Conditions and method")
    lines += paragraph(
        "Each testbench runs at every combination of the conditions listed below. A process",
        "corner pairs the transistor corner with the resistor and capacitor corner that the",
        "sign-off gives it (ss with high, ff with low), and the model lines of each are",
        "written for the run from the sign-off corners. The testbenches with fewer points take",
        "several minutes a point, so they run at the ends of the supply and temperature ranges",
        "only.")
    body = []
    for name in sheet["parameters"]:
        points = collected[name]
        corners = sorted({p["conditions"]["corner"] for p in points}, key=CORNER_ORDER.index)
        supplies = sorted({p["conditions"]["vdd"] for p in points}, key=float)
        temperatures = sorted({p["conditions"]["temperature"] for p in points}, key=float)
        body.append([f"tb_{name}", ", ".join(corners), ", ".join(supplies), ", ".join(temperatures),
                     str(len(points))])
    lines += table(["Testbench", "Corner", "VDD (V)", "Temperature (°C)", "Points"], body)
    lines += [""]
    lines += paragraph(
        "For each point CACE substitutes the conditions into a copy of the testbench, to which",
        "one code block is added: the corner's models, the temperature, the parameter vdd that",
        "the testbench reads, and the schematic netlist of the block. The testbench itself is",
        "unchanged, so it prints its figures as the sign-off reads them, as lines",
        "``name = value``. CACE's post-processing hook of the ngspice tool (``postprocess`` in",
        "``cace/datasheet.py``) reads those lines from the ngspice output of each point. A run",
        "with an ngspice error, a figure that is not a finite number and a figure that is not",
        "printed leave the point without that figure, and it counts as failing.")

    section = 3
    for name, parameter in sheet["parameters"].items():
        names = parameter["tool"]["ngspice"]["script_variables"]
        maximum = {figure: spec["maximum"]["value"] for figure, spec in parameter.get("spec", {}).items()
                   if "maximum" in spec}
        lines += heading(f"{section}. {parameter['display']}")
        lines += paragraph(parameter["description"])
        lines += paragraph("The figures of every point are listed below as the testbench prints them,",
                           "and a figure past its limit is marked.")
        lines += table(["Corner", "VDD", "°C"] + names, point_rows(collected[name], names, maximum))
        lines += [""]
        section += 1

    lines += heading(f"{section}. Run")
    lines += paragraph("The run that made every figure is listed below.")
    lines += table(["Item", "Value"], [
        ["Command", f"``{run['command']}``"],
        ["Source", tree],
        ["Netlist", "schematic, ``xschem/cdac6.sch``"],
        ["CACE", f"{run['cace']}, ``-s schematic -j {run['jobs']}``"],
        ["Simulator", run["ngspice"]],
        ["Schematic capture", run["xschem"]],
        ["Points", str(total)],
        ["Wall time", f"{run['minutes']:.1f} min"],
    ])
    lines += [""]
    found = problems(collected)
    if found:
        lines += paragraph(
            "The figures below were not given by their runs, and each counts as a failing point.",
            "A testbench prints no figure for an event that does not happen or does not settle",
            "inside its window, and any other reason means that the run itself failed.")
        lines += [f"- {item}" for item in found]
        lines += [""]
    return "\n".join(lines)


# ----------------------------------------------------------------------
#  Run
# ----------------------------------------------------------------------
def tool_version(command, pattern):
    try:
        output = subprocess.run(command, capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise DatasheetError(f"{command[0]}: {error}") from None
    match = re.search(pattern, output.stdout + output.stderr)
    if not match:
        raise DatasheetError(f"{command[0]} gives no version")
    return match.group(0)


def git(*arguments):
    result = subprocess.run(["git", "-C", str(ROOT), *arguments], capture_output=True, text=True)
    if result.returncode != 0:
        raise DatasheetError(f"git {' '.join(arguments)}: {result.stderr.strip()}")
    return result.stdout.strip()


def run_cace(jobs):
    """Run CACE on cace/cdac6.yaml and return the record of the run."""
    from importlib.metadata import version
    cace = Path(sys.executable).parent / "cace"
    if not cace.is_file():
        raise DatasheetError(f"{cace} not found; make datasheet installs it")
    runs = BUILD / "runs"
    shutil.rmtree(runs, ignore_errors=True)
    record = {
        "command": "make datasheet",
        "commit": git("rev-parse", "--short", "HEAD"),
        "dirty": bool(git("status", "--porcelain", "--", ".", f":!{OUTPUT}")),
        "date": datetime.date.today().isoformat(),
        "jobs": jobs,
        "cace": version("cace"),
        "ngspice": tool_version(["ngspice", "--version"], r"ngspice-\d+"),
        "xschem": tool_version(["xschem", "--version"], r"XSCHEM V[\d.]+"),
    }

    # One parameter at a time, so that no more than JOBS simulations run.
    command = [str(cace), str(SHEET), "--source", "schematic", "--jobs", str(jobs),
               "--parallel-parameters", "1", "--no-progress-bar", "--no-plot"]
    started = time.monotonic()
    result = subprocess.run(command, cwd=ROOT)
    record["minutes"] = (time.monotonic() - started) / 60
    record["status"] = result.returncode

    folders = sorted(runs.glob("RUN_*"))
    if len(folders) != 1:
        raise DatasheetError(f"{runs}: expected one CACE run, found {len(folders)}")
    record["folder"] = str(folders[0].relative_to(ROOT))
    (BUILD / "run.json").write_text(json.dumps(record, indent=1) + "\n")
    return record


def write(out):
    record = json.loads((BUILD / "run.json").read_text())
    sheet = load_sheet()
    limits = tomllib.loads(LIMITS.read_text())
    collected = collect(sheet, ROOT / record["folder"])
    Path(out).write_text(render(sheet, limits, collected, record))
    for item in problems(collected):
        print(f"datasheet: no figure: {item}", file=sys.stderr)

    # CACE ends with 2 when a limit is missed, which the datasheet shows.
    failed = broken(collected)
    if record["status"] not in (0, 2):
        print(f"datasheet: CACE ended with status {record['status']}", file=sys.stderr)
    return 1 if failed or record["status"] not in (0, 2) else 0


def main():
    parser = argparse.ArgumentParser(description="CACE runs and the cdac6 datasheet")
    commands = parser.add_subparsers(dest="command", required=True)
    corners = commands.add_parser("corners", help="write the corner library")
    corners.add_argument("out")
    templates = commands.add_parser("template", help="write the CACE template of a testbench")
    templates.add_argument("bench")
    templates.add_argument("out")
    commands.add_parser("run", help="run CACE on cace/cdac6.yaml")
    writer = commands.add_parser("write", help="write the datasheet from the last run")
    writer.add_argument("out")
    arguments = parser.parse_args()

    try:
        if arguments.command == "corners":
            if not os.environ.get("PDK_ROOT"):
                raise DatasheetError("PDK_ROOT is not set")
            kit = Path(os.environ["PDK_ROOT"]) / os.environ.get("PDK", "sky130A")
            text = corner_library(tomllib.loads(LIMITS.read_text()), kit)
            Path(arguments.out).write_text(text)
        elif arguments.command == "template":
            Path(arguments.out).write_text(template(Path(arguments.bench).read_text()))
        elif arguments.command == "run":
            run_cace(JOBS)
        else:
            return write(arguments.out)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
