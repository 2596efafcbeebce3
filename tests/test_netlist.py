# ----------------------------------------------------------------------
#  test_netlist.py    schematic netlisting through the Makefile
# ----------------------------------------------------------------------
import os
import re
import subprocess

import pytest

from conftest import CASES, ROOT

MULTIPLIER = re.compile(r"\bm\s*=\s*(\S+)", re.IGNORECASE)


def make_netlist(tmp_path, rcfile=None, target=None):
    home = tmp_path / "home"
    home.mkdir(exist_ok=True)
    command = ["make", "--no-print-directory", "-C", str(ROOT), f"NETDIR={tmp_path}"]
    if rcfile:
        command.append(f"XSCHEMRC={rcfile}")
    command.append(target or f"{tmp_path}/cdac6_array.spice")
    environment = dict(os.environ, HOME=str(home))
    return subprocess.run(command, capture_output=True, text=True, env=environment)


def make_variable(name):
    """The words of the Makefile's variable NAME, the blocks' fragments read."""
    result = subprocess.run(["make", "--no-print-directory", "-s", "-C", str(ROOT),
                             f"--eval=print-{name}: ; @echo $({name})", f"print-{name}"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout.split()


# ----------------------------------------------------------------------
#  Multipliers on own subcircuits
# ----------------------------------------------------------------------
def statements(text):
    """Netlist lines with their continuations joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line)
    return joined


def own_multipliers(text):
    """Instances of subcircuits defined in TEXT that carry m= other than 1."""
    lines = statements(text)
    own = {line.split()[1].lower() for line in lines if line.lower().startswith(".subckt")}
    if not own:
        raise ValueError("no subcircuit definition in the netlist")
    found = []
    for line in lines:
        if not line[:1] in "xX":
            continue
        words = [word for word in line.split() if "=" not in word]
        if not any(word.lower() in own for word in words[1:]):
            continue
        for value in MULTIPLIER.findall(line):
            number = float(value.strip("'\"{}"))
            if number != 1:
                found.append(line.split()[0])
    return found


@pytest.mark.parametrize("case, expected", [("netlist_m2.spice", ["X1"]), ("netlist_m12.spice", ["X1"]),
                                            ("netlist_m1.spice", [])])
def test_multiplier_cases(case, expected):
    assert own_multipliers((CASES / case).read_text()) == expected


def test_garbled_multiplier_fails():
    with pytest.raises(ValueError):
        own_multipliers((CASES / "netlist_m_garbled.spice").read_text())


def test_no_multiplier_on_own_subcircuits(tmp_path):
    result = make_netlist(tmp_path, target="netlist")
    assert result.returncode == 0, result.stdout + result.stderr
    built = sorted(tmp_path.glob("*.spice"))
    cells = make_variable("CELLS")
    assert sorted(path.stem for path in built) == sorted(cells)
    for path in built:
        assert own_multipliers(path.read_text()) == [], path.name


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


def test_missing_symbols_fail_the_build(tmp_path):
    result = make_netlist(tmp_path, rcfile=CASES / "xschemrc_nokit")
    assert result.returncode != 0
    assert "IS MISSING" in result.stdout + result.stderr
    assert not (tmp_path / "cdac6_array.spice").exists()
