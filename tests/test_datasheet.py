# ----------------------------------------------------------------------
#  test_datasheet.py  CACE figures, limits and datasheet tables
# ----------------------------------------------------------------------
import importlib.util
import json
import math
import os
import re
import shutil
import tomllib
from pathlib import Path

import pytest

from conftest import CASES, ROOT

# The folder cace/ is no package, and its name is the CACE package's.
SPEC = importlib.util.spec_from_file_location("cdac6_datasheet", ROOT / "cace" / "datasheet.py")
datasheet = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(datasheet)

RANGE = ["top_excess_mv", "up_excess_mv", "down_excess_mv", "step_kick_mv"]


@pytest.fixture(scope="module")
def sheet():
    return datasheet.load_sheet()


@pytest.fixture(scope="module")
def limits():
    return tomllib.loads(datasheet.LIMITS.read_text())


def run_folder(tmp_path, stdout=None, stderr=None):
    folder = tmp_path / "run_0"
    folder.mkdir()
    if stdout:
        shutil.copy(CASES / stdout, folder / "ngspice_stdout.out")
    if stderr:
        shutil.copy(CASES / stderr, folder / "ngspice_stderr.out")
    return folder


def point(corner, vdd, temperature, **figures):
    return {"conditions": {"corner": corner, "vdd": vdd, "temperature": temperature}, "figures": figures}


# ----------------------------------------------------------------------
#  Figures of one run
# ----------------------------------------------------------------------
def test_figures_of_a_run(tmp_path):
    values = datasheet.read_run(run_folder(tmp_path, "datasheet_range.out"), RANGE)
    assert values == {"top_excess_mv": 453.04, "up_excess_mv": 453.04,
                      "down_excess_mv": 202.286, "step_kick_mv": -449.693}


def test_garbled_figure_voids_the_run(tmp_path):
    values = datasheet.read_run(run_folder(tmp_path, "datasheet_garbled.out"), RANGE)
    assert all(isinstance(value, str) for value in values.values())
    assert "garbled" in values["up_excess_mv"]


def test_missing_figure_is_a_reason(tmp_path):
    values = datasheet.read_run(run_folder(tmp_path, "datasheet_range.out"), RANGE + ["tau_top_ns"])
    assert values["tau_top_ns"] == "not printed"
    assert values["top_excess_mv"] == 453.04


def test_missing_output_is_a_reason(tmp_path):
    values = datasheet.read_run(run_folder(tmp_path), RANGE)
    assert set(values.values()) == {"no ngspice output"}


def test_ngspice_error_voids_the_run(tmp_path):
    values = datasheet.read_run(run_folder(tmp_path, "datasheet_range.out", "datasheet_error.out"), RANGE)
    assert all(value.startswith("ngspice: Error") for value in values.values())


@pytest.mark.parametrize("value", ["nan", "inf", "", "1.0.0", "12 ns"])
def test_figure_that_is_not_a_finite_number_fails(value):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.figures(f"time_ns = {value}\n")


def test_figure_printed_twice_with_two_values_fails():
    assert datasheet.figures("time_ns = 1.5\ntime_ns = 1.5\n") == {"time_ns": 1.5}
    with pytest.raises(datasheet.DatasheetError):
        datasheet.figures("time_ns = 1.5\ntime_ns = 1.6\n")


def test_hook_records_the_point_and_gives_cace_infinity(tmp_path, monkeypatch):
    folder = tmp_path / "parameters" / "range" / "run_0"
    folder.mkdir(parents=True)
    (folder / "ngspice_stdout.out").write_text((CASES / "datasheet_range.out").read_text()
                                               .replace("step_kick_mv = -449.693\n", ""))
    conditions = {"corner": "ss", "vdd": "1.62", "temperature": "-40", "simpath": str(folder), "N": 0}
    values = datasheet.postprocess({}, conditions)
    assert values["top_excess_mv"] == [453.04]
    assert values["step_kick_mv"] == [math.inf]
    record = json.loads((folder / datasheet.RECORD).read_text())
    assert record["conditions"] == {"corner": "ss", "vdd": "1.62", "temperature": "-40"}
    assert record["figures"]["step_kick_mv"] == "not printed"


# ----------------------------------------------------------------------
#  Limits and worst points
# ----------------------------------------------------------------------
def test_value_just_past_the_limit_fails():
    assert datasheet.judge(100.1, 100) == "fails"
    assert datasheet.judge(100.0, 100) == "meets"
    assert datasheet.judge(99.9, 100) == "meets"


def test_negative_value_and_missing_value_fail():
    assert datasheet.judge(-0.1, 100) == "fails"
    assert datasheet.judge("not printed", 100) == "fails"


@pytest.mark.parametrize("order", [(1.0, 2.0), (2.0, 1.0)])
def test_worst_is_the_largest_in_either_order(order):
    points = [point("tt", "1.8", "27", time_ns=order[0]), point("ss", "1.62", "125", time_ns=order[1])]
    assert datasheet.worst(points, "time_ns")["figures"]["time_ns"] == 2.0


@pytest.mark.parametrize("first", [True, False])
def test_worst_is_a_point_without_figure(first):
    points = [point("tt", "1.8", "27", time_ns=200.0), point("ss", "1.62", "125", time_ns="not printed")]
    if not first:
        points.reverse()
    assert datasheet.worst(points, "time_ns")["figures"]["time_ns"] == "not printed"


def row(name, figure, maximum):
    bench, figure = figure.split(".")
    return {"name": name, "bench": bench, "figure": figure, "max": maximum, "unit": "ns"}


def test_summary_marks_a_value_past_the_limit():
    collected = {"settling": [point("tt", "1.8", "27", time_ns=5.0), point("ss", "1.62", "125", time_ns=100.5)]}
    body = datasheet.summary_rows([row("settling", "settling.time_ns", 100)], collected)
    assert body == [["settling", "settling.time_ns", "100 ns", "ss, 1.62 V, 125 °C", "100 ns", "missed at 1 of 2"]]


def test_summary_shows_a_missing_figure_as_failing():
    collected = {"settling": [point("tt", "1.8", "27", time_ns=5.0), point("ss", "1.62", "125", time_ns="not run")]}
    body = datasheet.summary_rows([row("settling", "settling.time_ns", 100)], collected)
    assert body[0][2] == "not run"
    assert body[0][5] == "missed at 1 of 2"


def test_summary_of_a_met_row():
    collected = {"settling": [point("tt", "1.8", "27", time_ns=5.0), point("ss", "1.62", "125", time_ns=7.25)]}
    body = datasheet.summary_rows([row("settling", "settling.time_ns", 100)], collected)
    assert body[0][2:] == ["7.25 ns", "ss, 1.62 V, 125 °C", "100 ns", "met"]


def test_point_table_marks_failing_cells():
    points = [point("ff", "1.98", "-40", time_ns=120.0, tau_top_ns=1.5),
              point("tt", "1.8", "27", time_ns="not printed", tau_top_ns=1.2)]
    body = datasheet.point_rows(points, ["time_ns", "tau_top_ns"], {"time_ns": 100})
    assert body == [["ff", "1.98", "-40", "120 (fails)", "1.50"],
                    ["tt", "1.8", "27", "none (fails)", "1.20"]]


def test_numbers_keep_three_digits():
    assert [datasheet.number(value) for value in (453.04, 15.94, 1.6475, 0.23361, -0.03969, 0.0)] == \
        ["453", "15.9", "1.65", "0.234", "-0.0397", "0"]


# ----------------------------------------------------------------------
#  Datasheet, grid and collected points
# ----------------------------------------------------------------------
def test_grid_covers_the_ranges(sheet):
    points = datasheet.grid(sheet, "range")
    assert len(points) == 27
    assert {p["vdd"] for p in points} == {"1.62", "1.8", "1.98"}
    assert {p["temperature"] for p in points} == {"-40", "27", "125"}
    assert {p["corner"] for p in points} == {"tt", "ss", "ff"}
    settling = datasheet.grid(sheet, "settling")
    assert len(settling) == 12
    assert {p["vdd"] for p in settling} == {"1.62", "1.98"}


def test_cace_limits_are_the_specification(sheet, limits):
    found = {row["name"]: row["max"] for row in datasheet.rows(sheet, limits)}
    assert found == {"settling": 100, "tracking": 100, "top_range": 100, "hold_droop": 49,
                     "hold_droop_hot": 49, "tracking_hot": 100}


def test_post_script_figures_are_left_to_signoff(sheet, limits):
    names = {row["name"] for row in datasheet.rows(sheet, limits)}
    assert not names & {"stress_range", "stress_settling"}
    assert {spec["name"] for spec in limits["spec"]
            if tuple(spec["figure"].split(".", 1)) in datasheet.POST_FIGURES} == {"stress_range", "stress_settling"}


def test_cace_limit_other_than_the_specification_fails(sheet, limits):
    changed = json.loads(json.dumps(sheet))
    changed["parameters"]["hold"]["spec"]["droop_uv"]["maximum"]["value"] = 55
    with pytest.raises(datasheet.DatasheetError, match="hold_droop"):
        datasheet.rows(changed, limits)


def test_cace_row_without_limit_fails(sheet, limits):
    changed = json.loads(json.dumps(sheet))
    del changed["parameters"]["settling"]["spec"]["track_ns"]
    with pytest.raises(datasheet.DatasheetError, match="tracking"):
        datasheet.rows(changed, limits)


def test_every_spec_figure_is_read(sheet):
    for name, parameter in sheet["parameters"].items():
        read = parameter["tool"]["ngspice"]["script_variables"]
        assert set(parameter["spec"]) <= set(read), name
        assert parameter["tool"]["ngspice"]["script"] == "datasheet.py"


def record(folder, name, index, conditions, figures):
    path = folder / "parameters" / name / f"run_{index}"
    path.mkdir(parents=True)
    (path / datasheet.RECORD).write_text(json.dumps({"conditions": conditions, "figures": figures}))


def small_sheet(sheet):
    small = json.loads(json.dumps(sheet))
    small["parameters"] = {"settling": small["parameters"]["settling"]}
    small["parameters"]["settling"]["conditions"] = {"corner": {"enumerate": ["tt", "ss"]},
                                                     "vdd": {"typical": 1.8},
                                                     "temperature": {"typical": 27}}
    return small


def test_point_that_did_not_run_is_listed(tmp_path, sheet):
    small = small_sheet(sheet)
    record(tmp_path, "settling", 0, {"corner": "tt", "vdd": "1.8", "temperature": "27"},
           {"time_ns": 1.6, "track_ns": 16.0, "tau_top_ns": 1.5})
    collected = datasheet.collect(small, tmp_path)
    assert collected["settling"][1]["figures"]["time_ns"] == "not run"
    assert datasheet.problems(collected) == [f"settling.{name} at ss, 1.8 V, 27 °C: not run"
                                             for name in ("time_ns", "track_ns", "tau_top_ns")]


def test_point_outside_the_grid_fails(tmp_path, sheet):
    small = small_sheet(sheet)
    record(tmp_path, "settling", 0, {"corner": "ff", "vdd": "1.8", "temperature": "27"}, {"time_ns": 1.6})
    with pytest.raises(datasheet.DatasheetError, match="outside the grid"):
        datasheet.collect(small, tmp_path)


def test_point_run_twice_fails(tmp_path, sheet):
    small = small_sheet(sheet)
    for index in (0, 1):
        record(tmp_path, "settling", index, {"corner": "tt", "vdd": "1.8", "temperature": "27"}, {"time_ns": 1.6})
    with pytest.raises(datasheet.DatasheetError, match="twice"):
        datasheet.collect(small, tmp_path)


def test_rendered_datasheet_names_its_generator(tmp_path, sheet, limits):
    small = small_sheet(sheet)
    record(tmp_path, "settling", 0, {"corner": "tt", "vdd": "1.8", "temperature": "27"},
           {"time_ns": 1.6, "track_ns": 160.0, "tau_top_ns": 1.5})
    run = {"command": "make datasheet", "commit": "abc1234", "dirty": True, "date": "2026-12-23", "jobs": 2,
           "cace": "2.13.0", "ngspice": "ngspice-45", "xschem": "XSCHEM V3.4.7", "minutes": 10.0}
    limits = {"corner": limits["corner"], "spec": [spec for spec in limits["spec"] if spec["name"] == "tracking"]}
    text = datasheet.render(small, limits, datasheet.collect(small, tmp_path), run)
    assert "Generated by `make datasheet`" in "\n".join(text.splitlines()[:6])
    assert "uncommitted work tree of 2026-12-23 on commit abc1234" in text
    assert "160 (fails)" in text
    assert "missed at 2 of 2" in text
    assert "settling.time_ns at ss, 1.8 V, 27 °C: not run" in text


# ----------------------------------------------------------------------
#  Templates and corners
# ----------------------------------------------------------------------
def test_template_adds_the_conditions_once(sheet):
    bench = (ROOT / "benches" / "cdac6" / "tb_range.sch").read_text()
    text = datasheet.template(bench)
    assert text.startswith(bench.rstrip("\n"))
    assert text.count("{name=cace ") == 1
    used = set(re.findall(r"CACE\\\{(\w+)\\\}", text))
    assert used - {"simpath", "root", "DUT_path", "filename", "N"} == set(datasheet.CONDITIONS)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.template(text)


def test_template_of_a_bench_without_the_block_fails():
    with pytest.raises(datasheet.DatasheetError, match="xdut"):
        datasheet.template("v {xschem version=3.4.7 file_version=1.2}\n")


def test_corner_library_pairs_process_with_rc(limits):
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A"
    text = datasheet.corner_library(limits, kit)
    sections = {line.split()[1] for line in text.splitlines() if line.startswith(".lib ")}
    assert sections == {"tt", "ss", "ff"}
    ss = text[text.index(".lib ss"):text.index(".endl ss")]
    assert "parameters_fet_ss.spice" in ss and "res_high__cap_high.spice" in ss
    ff = text[text.index(".lib ff"):text.index(".endl ff")]
    assert "parameters_res_low.spice" in ff and "res_low__cap_low__lin.spice" in ff


def test_corner_library_of_a_missing_kit_fails(limits):
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.corner_library(limits, Path(os.environ["PDK_ROOT"]) / "nokit")


def test_process_with_two_rc_corners_fails(limits):
    changed = {"corner": limits["corner"] + [{"name": "ss_low", "process": "ss", "res": "low", "cap": "low"}]}
    with pytest.raises(datasheet.DatasheetError, match="two R and C corners"):
        datasheet.process_corners(changed)


# ----------------------------------------------------------------------
#  Exit status of the writer
# ----------------------------------------------------------------------
def whole_run(tmp_path, monkeypatch, sheet, status, lost=None):
    """A CACE run of every point of SHEET, one figure of which is LOST."""
    folder = tmp_path / "runs" / "RUN_1"
    for name, parameter in sheet["parameters"].items():
        names = parameter["tool"]["ngspice"]["script_variables"]
        for index, conditions in enumerate(datasheet.grid(sheet, name)):
            values = {figure: 1.0 for figure in names}
            if lost and index == 0 and lost[0] == name:
                values[lost[1]] = lost[2]
            record(folder, name, index, conditions, values)
    run = {"command": "make datasheet", "commit": "abc1234", "dirty": False, "date": "2026-12-23", "jobs": 2,
           "cace": "2.13.0", "ngspice": "ngspice-45", "xschem": "XSCHEM V3.4.7", "minutes": 1.0,
           "status": status, "folder": str(folder)}
    (tmp_path / "run.json").write_text(json.dumps(run))
    monkeypatch.setattr(datasheet, "BUILD", tmp_path)
    return tmp_path / "datasheet.rst"


def test_writer_passes_a_whole_run(tmp_path, monkeypatch, sheet):
    out = whole_run(tmp_path, monkeypatch, sheet, 0)
    assert datasheet.write(out) == 0
    assert "commit abc1234" in out.read_text()


def test_writer_passes_a_figure_that_the_bench_did_not_print(tmp_path, monkeypatch, sheet):
    out = whole_run(tmp_path, monkeypatch, sheet, 2, ("settling", "track_ns", "not printed"))
    assert datasheet.write(out) == 0
    assert "settling.track_ns at tt, 1.62 V, -40 °C: not printed" in out.read_text()


@pytest.mark.parametrize("reason", ["not run", "no ngspice output", "figure track_ns is garbled: '1.0.0'"])
def test_writer_fails_a_run_that_lost_a_figure(tmp_path, monkeypatch, sheet, reason):
    out = whole_run(tmp_path, monkeypatch, sheet, 2, ("settling", "track_ns", reason))
    assert datasheet.write(out) == 1
    assert f"settling.track_ns at tt, 1.62 V, -40 °C: {reason}" in out.read_text()


def test_writer_fails_when_cace_fails(tmp_path, monkeypatch, sheet):
    out = whole_run(tmp_path, monkeypatch, sheet, 1)
    assert datasheet.write(out) == 1
