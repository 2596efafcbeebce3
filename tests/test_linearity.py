# ----------------------------------------------------------------------
#  test_linearity.py  unit weights, DNL and INL of the 6-bit DAC
# ----------------------------------------------------------------------
import os
import subprocess
import sys

import pytest

from miltile import linearity, maps
from miltile.tech import MiltileError

from conftest import CASES, ROOT

BENCH = ROOT / "benches" / "cdac6" / "linearity.py"
GROUPS = linearity.bit_groups(maps.read_csv(ROOT / "blocks" / "cdac6" / "map.csv"), 6)


def levels_of(steps):
    levels = [0.0]
    for step in steps:
        levels.append(levels[-1] + step)
    return levels


def steps_with(errors):
    """63 code steps whose endpoint DNL is ERRORS ({code: dnl}) plus an
    even share of their negated sum on every other code."""
    rest = -sum(errors.values()) / (63 - len(errors))
    return [1 + errors.get(code, rest) for code in range(63)]


def msb_weights(target):
    """Unit weights with every bit-5 unit scaled so that DNL(31) = TARGET."""
    scale = 63 * target / (32 * target - 1984)
    weights = [1.0] * 64
    for unit in GROUPS[5]:
        weights[unit] = 1 - scale
    return weights


# ----------------------------------------------------------------------
#  Arithmetic
# ----------------------------------------------------------------------
def test_ideal_weights_give_no_error():
    found = linearity.figures([1.0] * 64, GROUPS)
    assert found["dnl_lsb"] == pytest.approx(0, abs=1e-12)
    assert found["inl_lsb"] == pytest.approx(0, abs=1e-12)


def test_terminating_unit_is_left_out():
    weights = [1.0] * 64
    weights[63] = 5.0
    assert linearity.figures(weights, GROUPS)["dnl_lsb"] == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("target, above", [(0.1001, True), (-0.1001, True), (0.0999, False), (-0.0999, False)])
def test_msb_step_just_past_a_tenth(target, above):
    found = linearity.figures(msb_weights(target), GROUPS)
    assert found["dnl_code"] == 31
    assert found["dnl_signed_lsb"] == pytest.approx(target, abs=1e-9)
    assert found["dnl_lsb"] == pytest.approx(abs(target), abs=1e-9)
    assert (found["dnl_lsb"] > 0.1) is above


@pytest.mark.parametrize("errors, code", [({10: 0.06, 20: -0.09}, 20), ({10: -0.09, 20: 0.06}, 10),
                                          ({5: -0.03, 50: 0.07}, 50), ({5: 0.07, 50: -0.03}, 5)])
def test_worst_dnl_is_picked_in_either_order(errors, code):
    values = linearity.dnl(levels_of(steps_with(errors)))
    for position, value in errors.items():
        assert values[position] == pytest.approx(value, abs=1e-12)
    assert linearity.worst(values) == (code, pytest.approx(errors[code], abs=1e-12))


def test_inl_against_the_endpoint_line():
    levels = [float(code) for code in range(64)]
    levels[1] += 0.12
    levels[40] -= 0.08
    values = linearity.inl(levels)
    assert values[0] == values[63] == 0
    assert values[1] == pytest.approx(0.12) and values[40] == pytest.approx(-0.08)
    assert linearity.worst(values) == (1, pytest.approx(0.12))
    levels[40] -= 0.1
    assert linearity.worst(linearity.inl(levels)) == (40, pytest.approx(-0.18))


def test_flat_levels_fail():
    with pytest.raises(MiltileError, match="no LSB"):
        linearity.dnl([0.0] * 64)


def test_groups_follow_the_map():
    assert GROUPS[0] == [0] and GROUPS[1] == [1, 2] and GROUPS[5] == list(range(31, 63))
    units = [unit for unit in maps.read_csv(ROOT / "blocks" / "cdac6" / "map.csv") if unit.index != 40]
    with pytest.raises(MiltileError, match="bit 5 has 31 units"):
        linearity.bit_groups(units, 6)


# ----------------------------------------------------------------------
#  Weight file
# ----------------------------------------------------------------------
def write_weights(path, lines):
    path.write_text("* weights\n" + "".join(f"{line}\n" for line in lines))
    return path


def test_weights_read_back(tmp_path):
    path = write_weights(tmp_path / "w.txt", [f"weight_{unit} = {0.015 + unit * 1e-6:.12e}" for unit in (2, 0, 1)])
    assert linearity.read_weights(path, 3) == pytest.approx([0.015, 0.015001, 0.015002])


@pytest.mark.parametrize("lines, message", [
    (["weight_0 = 1e-2", "weight_1 = 1e-2"], "missing \\[2\\]"),
    (["weight_0 = 1e-2", "weight_1 = 1e-2", "weight_1 = 1e-2", "weight_2 = 1e-2"], "given twice"),
    (["weight_0 = 1e-2", "weight_1 = nan", "weight_2 = 1e-2"], "garbled"),
    (["weight_0 = 1e-2", "weight_1 = 1e-2", "weight_2 = 1e999"], "not finite"),
    (["weight_0 = 1e-2", "weight_1 = 1e-2", "weight_2 = 1e-2", "weight_3 = 1e-2"], "unexpected \\[3\\]"),
])
def test_bad_weight_files_fail(tmp_path, lines, message):
    with pytest.raises(MiltileError, match=message):
        linearity.read_weights(write_weights(tmp_path / "w.txt", lines), 3)


def test_garbled_weight_file_fails():
    with pytest.raises(MiltileError, match="line 4 is garbled"):
        linearity.read_weights(CASES / "linearity_weights_garbled.txt", 4)


def test_missing_weight_file_fails(tmp_path):
    with pytest.raises(MiltileError, match="unreadable"):
        linearity.read_weights(tmp_path / "none.txt", 64)


# ----------------------------------------------------------------------
#  Extracted netlist
# ----------------------------------------------------------------------
def test_capacitors_of_the_block():
    ports, capacitors = linearity.read_capacitors(CASES / "linearity_block.spice", "cdac6")
    assert ports == ["TOP", "VIN", "VREFP", "VSS"]
    assert [capacitor.name for capacitor in capacitors] == ["X1", "X2", "X3", "Cw0", "Cw1", "Cw2", "Cw3"]
    assert capacitors[1].nodes == ("TOP", "b[1]") and capacitors[1].parameters == "l=5 w=5"
    assert capacitors[4].value == pytest.approx(1e-15)
    assert linearity.coupling(capacitors, "top") == pytest.approx({"b[0]": 2.8646e-15, "VSS": 1e-15})
    assert [linearity.plate_index(net) for net in ("b[0]", "B[63]", "b0", "xs[0]_tgn")] == [0, 63, None, None]


@pytest.mark.parametrize("word, value", [("2.7646e-15", 2.7646e-15), ("1.5f", 1.5e-15), ("3p", 3e-12),
                                         ("2meg", 2e6), ("1.2fF", 1.2e-15), (".5", 0.5)])
def test_spice_values(word, value):
    assert linearity.spice_value(word) == pytest.approx(value)


@pytest.mark.parametrize("cell, message", [("cdac6", "1.0.0e-15"), ("cdac6_array", "no subcircuit cdac6_array")])
def test_garbled_netlist_fails(cell, message):
    with pytest.raises(MiltileError, match=message):
        linearity.read_capacitors(CASES / "linearity_garbled.spice", cell)


def test_cut_netlist_fails(tmp_path):
    text = (CASES / "linearity_block.spice").read_text()
    (tmp_path / "cut.spice").write_text(text.replace(".ends cdac6\n", ""))
    with pytest.raises(MiltileError, match="no .ends"):
        linearity.read_capacitors(tmp_path / "cut.spice", "cdac6")
    (tmp_path / "none.spice").write_text(text.replace("sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__cap_vpp"))
    with pytest.raises(MiltileError, match="no MIM"):
        linearity.read_capacitors(tmp_path / "none.spice", "cdac6")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(MiltileError, match="unreadable"):
        linearity.read_capacitors(tmp_path / "none.spice", "cdac6")


# ----------------------------------------------------------------------
#  Bench command
# ----------------------------------------------------------------------
def synthetic_block(path, hollow=None):
    """64 MIM units on their own plates with a small fringe each. The unit
    HOLLOW keeps its fringe and loses its MIM."""
    lines = [".subckt cdac6 TOP VIN VSS"]
    for unit in range(64):
        if unit != hollow:
            lines.append(f"X{unit} TOP b[{unit}] sky130_fd_pr__cap_mim_m3_1 l=5 w=5")
        lines.append(f"Cw{unit} TOP b[{unit}] 2.7e-15")
        lines.append(f"Cs{unit} b[{unit}] VSS 3e-15")
        lines.append(f"Xs{unit} b[{unit}] D VIN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15")
    lines += ["Cw64 TOP VSS 100e-15", ".ends cdac6"]
    path.write_text("\n".join(lines) + "\n")
    return path


def run_bench(tmp_path, netlist):
    header = tmp_path / "header.spice"
    header.write_text(f'.lib "{os.environ["PDK_ROOT"]}/sky130A/libs.tech/combined/sky130.lib.spice" tt\n'
                      ".temp 27\n.param vdd=1.8\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(netlist))
    return subprocess.run([sys.executable, str(BENCH), "weights"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def figures_of(stdout):
    return {name: float(value) for name, value in (line.split(" = ") for line in stdout.splitlines())}


def test_bench_on_an_even_block(tmp_path):
    result = run_bench(tmp_path, synthetic_block(tmp_path / "block.spice"))
    assert result.returncode == 0, result.stderr
    found = figures_of(result.stdout)
    assert found["dnl_lsb"] < 1e-6 and found["inl_lsb"] < 1e-6
    unit = 53.045 + 2.7
    assert linearity.read_weights(tmp_path / "weights.txt", 64) == pytest.approx([unit / (64 * unit + 100)] * 64,
                                                                                  rel=1e-4)


def test_bench_sees_a_hollow_msb_unit(tmp_path):
    result = run_bench(tmp_path, synthetic_block(tmp_path / "block.spice", hollow=31))
    assert result.returncode == 0, result.stderr
    unit, fringe = 53.045 + 2.7, 2.7
    lsb = (63 * unit - unit + fringe) / 63
    found = figures_of(result.stdout)
    assert found["dnl_code"] == 31 and found["dnl_signed_lsb"] == pytest.approx(fringe / lsb - 1, abs=1e-4)


@pytest.mark.parametrize("case", ["linearity_garbled.spice", "linearity_missing.spice"])
def test_bench_fails_on_a_bad_netlist(tmp_path, case):
    result = run_bench(tmp_path, CASES / case)
    assert result.returncode != 0
    assert "linearity:" in result.stderr and result.stdout == ""


def test_bench_fails_without_every_plate(tmp_path):
    netlist = synthetic_block(tmp_path / "block.spice")
    netlist.write_text(netlist.read_text().replace("b[17]", "b_17"))
    result = run_bench(tmp_path, netlist)
    assert result.returncode != 0 and "bottom plates [17]" in result.stderr
