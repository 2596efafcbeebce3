# ----------------------------------------------------------------------
#  test_stress.py     held terminal difference of the block's transistors
# ----------------------------------------------------------------------
import importlib.util
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT, limit

# benches/cdac6/ is no package, and another block's benches may hold a stress.py.
SPEC = importlib.util.spec_from_file_location("cdac6_stress", ROOT / "benches" / "cdac6" / "stress.py")
stress = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(stress)

LIMIT = limit("stress_range", "range.stress_v")


def pulse(level, width_ps, base=1.0, at_ns=5.0):
    """PWL text of BASE with a flat top at LEVEL lasting WIDTH_PS, 1 ps edges."""
    start = at_ns * 1e-9
    top = width_ps * 1e-12
    return (f"PWL(0 {base} {start:.6e} {base} {start + 1e-12:.6e} {level} "
            f"{start + 1e-12 + top:.6e} {level} {start + 2e-12 + top:.6e} {base})")


def run(tmp_path, a, b, c, write="write stress.raw", netlist="stress_standin.spice", start_ns=1.0, keep=False):
    """stress.py on a stand-in run with sources A, B and C on its nodes."""
    shutil.copy(CASES / netlist, tmp_path / "cells.spice")
    (tmp_path / "run.sp").write_text("\n".join([
        "* stress stand-in",
        ".include cells.spice",
        f"VA na 0 {a}",
        f"VB nb 0 {b}",
        f"VC nc 0 {c}",
        "xdut na nb nc 0 standin",
        ".control",
        "tran 1p 12n 0 1p",
        write,
        ".endc",
        ".end", ""]))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return subprocess.run([sys.executable, str(ROOT / "benches" / "cdac6" / "stress.py"), str(tmp_path),
                           "--start-ns", str(start_ns), "--cell", "standin"] + ["--keep"] * keep,
                          capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stdout + result.stderr
    values = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    return {name: float(value) for name, value in values.items()}, result.stdout


# ----------------------------------------------------------------------
#  Stand-in runs
# ----------------------------------------------------------------------
def test_just_past_limit_for_100_ps(tmp_path):
    found, text = figures(run(tmp_path, pulse(LIMIT + 0.002, 101), 0, 0))
    assert LIMIT < found["stress_v"] < LIMIT + 0.003
    assert "XFIRST" in text and "drain" in text


def test_past_limit_for_90_ps_only(tmp_path):
    found, _ = figures(run(tmp_path, pulse(LIMIT + 0.2, 90, base=1.5), 0, 0))
    assert found["stress_v"] < LIMIT
    assert found["stress_v"] == pytest.approx(1.5, abs=1e-3)


@pytest.mark.parametrize("first, second, device", [(1.99, 1.985, "XFIRST"), (1.985, 1.99, "XSECOND")])
def test_worst_of_two_devices(tmp_path, first, second, device):
    found, text = figures(run(tmp_path, pulse(first, 200), 0, pulse(second, 200, at_ns=8.0)))
    assert found["stress_v"] == pytest.approx(max(first, second), abs=2e-4)
    assert f"worst device {device}," in text


def test_gate_to_source_of_negative_sense(tmp_path):
    found, text = figures(run(tmp_path, 0, pulse(-2.1, 300, base=0.0), 0))
    assert found["stress_v"] == pytest.approx(2.1, abs=2e-4)
    assert "worst device XFIRST, gate nb to" in text


def test_window_starts_on_the_pulse(tmp_path):
    found, _ = figures(run(tmp_path, pulse(2.0, 400, at_ns=6.0), 0, 0))
    assert 6.0 <= found["stress_t_ns"] <= 6.302


def test_startup_interval_left_out(tmp_path):
    found, _ = figures(run(tmp_path, pulse(2.5, 400, at_ns=2.0), 0, 0, start_ns=3.0))
    assert found["stress_v"] == pytest.approx(1.0, abs=1e-3)


# ----------------------------------------------------------------------
#  Inputs that must fail
# ----------------------------------------------------------------------
def test_missing_node_fails(tmp_path):
    result = run(tmp_path, pulse(2.5, 400), 0, 0, write="write stress.raw v(na) v(nb)")
    assert result.returncode != 0
    assert "no vector for node" in result.stderr
    assert "stress_v" not in result.stdout


def test_garbled_raw_fails(tmp_path):
    figures(run(tmp_path, pulse(2.5, 400), 0, 0, keep=True))
    raw = tmp_path / "stress.raw"
    data = raw.read_bytes()
    raw.write_bytes(data[: len(data) // 2])
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "cdac6" / "stress.py"), str(tmp_path),
                             "--start-ns", "1", "--cell", "standin", "--keep"], capture_output=True, text=True)
    assert result.returncode != 0 and "bytes of data" in result.stderr


def test_garbled_header_fails(tmp_path):
    run(tmp_path, 0, 0, 0, keep=True)
    (tmp_path / "stress.raw").write_bytes(b"Title: x\nNo. Points: 3\nBinary:\n" + bytes(64))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "cdac6" / "stress.py"), str(tmp_path),
                             "--start-ns", "1", "--cell", "standin"], capture_output=True, text=True)
    assert result.returncode != 0 and "stress_v" not in result.stdout


def test_missing_raw_fails(tmp_path):
    result = run(tmp_path, 0, 0, 0, write="")
    assert result.returncode != 0 and "stress_v" not in result.stdout


def test_netlist_without_cell_fails():
    with pytest.raises(stress.StressError):
        stress.pairs("xdut a b c 0 standin\n", "* nothing\n", "standin")


def test_two_instances_fail():
    deck = "xdut a b c 0 standin\nxtwo a b c 0 standin\n"
    with pytest.raises(stress.StressError):
        stress.pairs(deck, (CASES / "stress_standin.spice").read_text(), "standin")


# ----------------------------------------------------------------------
#  Held level of a piecewise-linear wave
# ----------------------------------------------------------------------
def test_held_triangle():
    # A triangle from 0 to 2 V and back over 400 ps holds 1.5 V for 100 ps.
    time = np.array([0.0, 200e-12, 400e-12])
    values = np.array([0.0, 2.0, 0.0])
    level, start = stress.held(time, values)
    assert level == pytest.approx(1.5, abs=1e-4)
    assert start == pytest.approx(150e-12, abs=1e-15)


def test_held_too_short_run():
    time = np.array([0.0, 50e-12])
    assert stress.held(time, np.array([1.0, 1.0])) is None
