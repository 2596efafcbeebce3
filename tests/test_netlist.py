# ----------------------------------------------------------------------
#  test_netlist.py    schematic netlisting through the Makefile
# ----------------------------------------------------------------------
import os
import re
import subprocess

from conftest import CASES, ROOT


def make_netlist(tmp_path, rcfile=None):
    home = tmp_path / "home"
    home.mkdir(exist_ok=True)
    command = ["make", "--no-print-directory", "-C", str(ROOT), f"NETDIR={tmp_path}"]
    if rcfile:
        command.append(f"XSCHEMRC={rcfile}")
    command.append(f"{tmp_path}/cdac6_array.spice")
    environment = dict(os.environ, HOME=str(home))
    return subprocess.run(command, capture_output=True, text=True, env=environment)


def test_array_netlist(tmp_path):
    result = make_netlist(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    text = (tmp_path / "cdac6_array.spice").read_text()
    header = re.search(r"^\.subckt cdac6_array ((?:.|\n\+)*?)\n(?!\+)", text, re.MULTILINE)
    ports = header.group(1).replace("\n+", " ").split()
    assert ports[:2] == ["TOP", "VSS"] and sorted(ports[2:]) == sorted(f"B[{i}]" for i in range(64))
    active = re.findall(r"^XC\[(\d+)\] TOP B\[(\d+)\] sky130_fd_pr__cap_mim_m3_1 W=5 L=5 ", text, re.MULTILINE)
    dummies = re.findall(r"^XD\[\d+\] VSS VSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5 ", text, re.MULTILINE)
    assert len(active) == 64 and all(a == b for a, b in active)
    assert len(dummies) == 36
    assert not re.search(r"^X\S* .* m *= *[02-9]", text, re.MULTILINE)


def test_missing_symbols_fail_the_build(tmp_path):
    result = make_netlist(tmp_path, rcfile=CASES / "xschemrc_nokit")
    assert result.returncode != 0
    assert "IS MISSING" in result.stdout + result.stderr
    assert not (tmp_path / "cdac6_array.spice").exists()
