# ----------------------------------------------------------------------
#  test_decks.py      cdac6 deck measurements run in ngspice
# ----------------------------------------------------------------------
import importlib.util
import math
import re
import subprocess
import tomllib

import pytest

from conftest import CASES, ROOT

BENCHES = ROOT / "benches" / "cdac6"
FIGURE  = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)

# RC of the settling cases: 1 kOhm and 10 pF, input ramp of 0.1 ns to 1.8 V at 10 ns
SUPPLY = 1.8
TAU    = 10e-9
RAMP   = 0.1e-9
STEP   = 10e-9


def load_decks():
    spec = importlib.util.spec_from_file_location("make_decks", BENCHES / "make_decks.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


decks = load_decks()


def simulate(path):
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                            cwd=path.parent)
    assert result.returncode == 0, result.stdout + result.stderr
    return result


def figures(text):
    return {name: float(value) for name, value in FIGURE.findall(text)}


def run_lines(tmp_path, circuit, measures, stop=200):
    """Runs MEASURES after a transient of CIRCUIT; figures and stderr."""
    lines = ["* helper test deck", ".option reltol=1e-6", f".csparam vdd_c={SUPPLY}"] + circuit
    lines += decks.start_control(stop, "0.01n", "0.05n") + measures + [".endc", ".end"]
    path = tmp_path / "helpers.sp"
    path.write_text("\n".join(lines) + "\n")
    result = simulate(path)
    return figures(result.stdout), result.stderr


def settled_after(tau, band=SUPPLY / 32768):
    """Time from the ramp start until an RC output stays within BAND of
    its final value."""
    left = SUPPLY * tau / RAMP * (1 - math.exp(-RAMP / tau))
    return RAMP + tau * math.log(left / band)


def rc(name, tau):
    """RC low pass from IN. Node names must differ from every result
    name, because a node voltage is a vector of the same name."""
    return [f"R{name} IN {name} 1k", f"C{name} {name} 0 {tau / 1e3:.6e}"]


SOURCE = [decks.pwl("VIN", "IN", [(0, 0), ("10n", 0), ("10.1n", SUPPLY)])]


# ----------------------------------------------------------------------
#  first_cross
# ----------------------------------------------------------------------
def test_first_cross(tmp_path):
    circuit = [decks.pwl("VA", "A", [(0, 0), ("10n", 0), ("20n", 1)]),
               decks.pwl("VB", "B", [(0, 1), ("10n", 1), ("20n", 0)]),
               decks.pwl("VC", "C", [(0, 1), ("10n", 1), ("12n", 0), ("14n", 0), ("16n", 1)]),
               "VF F 0 0"]
    cases = {"rise": ("v(a)", "0.25", "rise", "5n", "30n"),
             "fall": ("v(b)", "0.75", "fall", "5n", "30n"),
             "again": ("v(c)", "0.5", "rise", "5n", "30n"),
             "start_near": ("v(a)", "0.25", "rise", "12n", "30n"),
             "stop_near": ("v(a)", "0.25", "rise", "5n", "13n"),
             "none": ("v(f)", "0.5", "rise", "5n", "30n"),
             "after_stop": ("v(a)", "0.25", "rise", "5n", "12n"),
             "before_start": ("v(a)", "0.25", "rise", "13n", "30n"),
             "fall_after_stop": ("v(b)", "0.75", "fall", "5n", "12n")}
    measures = []
    for name, arguments in cases.items():
        measures += decks.first_cross(name, *arguments) + decks.report(f"{name}_ns", name, "1e9")
    found, _ = run_lines(tmp_path, circuit, measures, stop=40)
    assert found["rise_ns"] == pytest.approx(12.5, abs=1e-6)
    assert found["fall_ns"] == pytest.approx(12.5, abs=1e-6)
    assert found["again_ns"] == pytest.approx(15.0, abs=1e-6)
    assert found["start_near_ns"] == pytest.approx(12.5, abs=1e-6)
    assert found["stop_near_ns"] == pytest.approx(12.5, abs=1e-6)
    for name in ("none", "after_stop", "before_start", "fall_after_stop"):
        assert f"{name}_ns" not in found


# ----------------------------------------------------------------------
#  last_above
# ----------------------------------------------------------------------
def test_last_above(tmp_path):
    circuit = [decks.pwl("VA", "A", [(0, 0), ("10n", 0), ("11n", 1), ("20n", 1), ("30n", 0)]), "VF F 0 0"]
    cases = {"inside": ("v(a)", "0.5", "5n", "35n"),
             "near": ("v(a)", "0.5", "24n", "26n"),
             "still_above": ("v(a)", "0.5", "5n", "24n"),
             "before_start": ("v(a)", "0.5", "26n", "35n"),
             "never": ("v(f)", "0.5", "5n", "35n")}
    measures = []
    for name, arguments in cases.items():
        measures += decks.last_above(name, *arguments) + decks.report(f"{name}_ns", name, "1e9")
    found, _ = run_lines(tmp_path, circuit, measures, stop=40)
    assert found["inside_ns"] == pytest.approx(25.0, abs=1e-6)
    assert found["near_ns"] == pytest.approx(25.0, abs=1e-6)
    for name in ("still_above", "before_start", "never"):
        assert f"{name}_ns" not in found


def test_last_above_at_the_last_time_point(tmp_path):
    circuit = [decks.pwl("VA", "A", [(0, 0), ("10n", 1)])]
    measures = decks.last_above("late", "v(a)", "0.5", "5n", "100n") + decks.report("late_ns", "late", "1e9")
    found, _ = run_lines(tmp_path, circuit, measures, stop=20)
    assert "late_ns" not in found


# ----------------------------------------------------------------------
#  settle
# ----------------------------------------------------------------------
def test_settle(tmp_path):
    circuit = SOURCE + rc("OUT10", TAU) + rc("OUT5", TAU / 2) + [f"VHELD HELD 0 {SUPPLY}"]
    cases = {"slow": (["OUT10"], "10n", "190n"),
             "both": (["OUT5", "OUT10"], "10n", "190n"),
             "reversed": (["OUT10", "OUT5"], "10n", "190n"),
             "fast": (["OUT5"], "10n", "190n"),
             "close": (["OUT10"], "10n", "115n"),
             "short": (["OUT10"], "10n", "100n"),
             "short_fast": (["OUT5", "OUT10"], "10n", "100n"),
             "late": (["OUT10"], "120n", "190n"),
             "flat": (["HELD"], "10n", "190n"),
             "flat_too": (["OUT10", "HELD"], "10n", "190n")}
    measures = []
    for name, (nodes, start, stop) in cases.items():
        measures += decks.settle(name, nodes, "supply", start, stop) + decks.report(f"{name}_ns", name, "1e9")
    found, _ = run_lines(tmp_path, circuit, measures)
    slow = settled_after(TAU) * 1e9
    fast = settled_after(TAU / 2) * 1e9
    assert slow == pytest.approx(104.0, abs=0.1)
    for name in ("slow", "both", "reversed", "close"):
        assert found[f"{name}_ns"] == pytest.approx(slow, rel=1e-3), name
    assert found["fast_ns"] == pytest.approx(fast, rel=1e-3)
    for name in ("short", "short_fast", "late", "flat", "flat_too"):
        assert f"{name}_ns" not in found


# ----------------------------------------------------------------------
#  tail
# ----------------------------------------------------------------------
def test_tail(tmp_path):
    circuit = SOURCE + rc("OUT10", TAU) + rc("OUT5", TAU / 2)
    cases = {"slow": ("OUT10", "10n", "190n"),
             "fast": ("OUT5", "10n", "190n"),
             "low_after_stop": ("OUT10", "10n", "100n"),
             "high_after_stop": ("OUT10", "10n", "40n"),
             "high_before_start": ("OUT10", "90n", "190n"),
             "settled": ("OUT10", "150n", "190n")}
    measures = []
    for name, (node, start, stop) in cases.items():
        measures += decks.tail(name, node, "supply", start, stop) + decks.report(f"{name}_ns", name, "1e9")
    found, _ = run_lines(tmp_path, circuit, measures)
    assert found["slow_ns"] == pytest.approx(TAU * 1e9, rel=1e-3)
    assert found["fast_ns"] == pytest.approx(TAU / 2 * 1e9, rel=1e-3)
    for name in ("low_after_stop", "high_after_stop", "high_before_start", "settled"):
        assert f"{name}_ns" not in found


# ----------------------------------------------------------------------
#  value_at, larger, smaller and echo
# ----------------------------------------------------------------------
def test_value_at(tmp_path):
    circuit = [decks.pwl("VA", "A", [(0, 0), ("10n", 0), ("20n", 1)])]
    measures = (decks.value_at("middle", "v(a)", "15n") + decks.report("middle_v", "middle")
                + decks.value_at("beyond", "v(a)", "50n") + decks.report("beyond_v", "beyond"))
    found, _ = run_lines(tmp_path, circuit, measures, stop=40)
    assert found["middle_v"] == pytest.approx(0.5, abs=6e-3)
    assert "beyond_v" not in found


def test_larger_and_smaller(tmp_path):
    measures = ["let low = 2", "let high = 3", "unlet missing"]
    for name, first, second in (("forward", "low", "high"), ("backward", "high", "low"),
                                ("equal", "low", "low"), ("missing_first", "missing", "high"),
                                ("missing_second", "low", "missing")):
        measures += decks.larger(f"large_{name}", first, second) + decks.report(f"large_{name}_v", f"large_{name}")
        measures += decks.smaller(f"small_{name}", first, second) + decks.report(f"small_{name}_v", f"small_{name}")
    measures += ["let least = 5"] + decks.smaller("least", "least", "missing") + decks.report("least_v", "least")
    found, _ = run_lines(tmp_path, ["VF F 0 0"], measures, stop=1)
    assert found["large_forward_v"] == found["large_backward_v"] == 3
    assert found["small_forward_v"] == found["small_backward_v"] == 2
    assert found["large_equal_v"] == found["small_equal_v"] == 2
    for name in ("large_missing_first_v", "large_missing_second_v", "small_missing_first_v",
                 "small_missing_second_v", "least_v"):
        assert name not in found


def test_larger_drive_of_a_transmission_gate(tmp_path):
    circuit = [decks.pwl("VP", "P", [(0, -1), ("10n", -1), ("20n", 1)]), "VN N 0 -1",
               decks.pwl("VQ", "Q", [(0, -1), ("12n", -1), ("14n", 1)])]
    measures = ["let drive_p = v(p)", "let drive_n = v(n)", "let drive_q = v(q)"]
    measures += decks.larger("drive_one", "drive_p", "drive_n") + decks.larger("drive_both", "drive_n", "drive_p")
    measures += decks.larger("drive_earlier", "drive_q", "drive_p")
    for name in ("one", "both", "earlier"):
        measures += decks.first_cross(name, f"drive_{name}", "0", "rise", "5n", "30n")
        measures += decks.report(f"{name}_ns", name, "1e9")
    found, _ = run_lines(tmp_path, circuit, measures, stop=40)
    assert found["one_ns"] == pytest.approx(15.0, abs=1e-6)
    assert found["both_ns"] == pytest.approx(15.0, abs=1e-6)
    assert found["earlier_ns"] == pytest.approx(13.0, abs=1e-6)


# ----------------------------------------------------------------------
#  held
# ----------------------------------------------------------------------
def pulse(name, node, start, width, level):
    """A pulse of LEVEL from START (ns) lasting WIDTH (ps), 1 ps edges."""
    rise, fall = start * 1e3, start * 1e3 + width
    return decks.pwl(name, node, [(0, 0), (f"{rise}p", 0), (f"{rise + 1}p", level),
                                  (f"{fall}p", level), (f"{fall + 1}p", 0)])


def held_level(tmp_path, circuit, signals, start="5n", stop="30n"):
    measures = [f"let {signal} = v({node})" for signal, node in signals]
    measures += decks.held("kept", [signal for signal, _ in signals], start, stop, "100p")
    measures += decks.report("kept_v", "kept") + ["print length(time)"]
    found, errors = run_lines(tmp_path, circuit, measures, stop=40)
    return found.get("kept_v"), errors


def test_held_counts_a_level_kept_just_past_the_time(tmp_path):
    kept, _ = held_level(tmp_path, [pulse("VA", "A", 10, 102, 2.1)], [("sa", "a")])
    assert kept == pytest.approx(2.1, abs=1e-3)


# The grid of the test transient is 10 ps, so a level kept for 85 ps is
# the longest that must never count.
def test_held_leaves_out_a_level_kept_short_of_the_time(tmp_path):
    kept, _ = held_level(tmp_path, [pulse("VA", "A", 10, 85, 2.1)], [("sa", "a")])
    assert kept == pytest.approx(0, abs=1e-3)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_held_takes_the_larger_kept_level_of_either_signal(tmp_path, order):
    circuit = [pulse("VA", "A", 10, 300, 1.5), pulse("VB", "B", 20, 150, 1.9), pulse("VC", "C", 12, 50, 3.0)]
    signals = [(f"s{node}", node) for node in order] + [("sc", "c")]
    kept, _ = held_level(tmp_path, circuit, signals)
    assert kept == pytest.approx(1.9, abs=1e-3)


def test_held_keeps_to_its_window(tmp_path):
    kept, _ = held_level(tmp_path, [pulse("VA", "A", 35, 300, 2.5)], [("sa", "a")])
    assert kept == pytest.approx(0, abs=1e-3)


def test_held_restores_the_transient_plot(tmp_path):
    measures = ["let sa = v(a)"] + decks.held("kept", ["sa"], "5n", "30n", "100p")
    measures += decks.first_cross("cross", "v(a)", "1", "rise", "5n", "30n") + decks.report("cross_ns", "cross", "1e9")
    found, _ = run_lines(tmp_path, [pulse("VA", "A", 10, 300, 2.0)], measures, stop=40)
    assert found["cross_ns"] == pytest.approx(10.0005, abs=1e-3)


def test_held_of_a_missing_signal_prints_no_figure(tmp_path):
    kept, _ = held_level(tmp_path, [pulse("VA", "A", 10, 300, 2.0)], [("sa", "a"), ("sq", "nothing")])
    assert kept is None


def test_undefined_figure_prints_no_line(tmp_path):
    measures = ["unlet nothing"] + decks.report("lost_ns", "nothing", "1e9") + decks.report("kept_ns", "2e-9", "1e9")
    path = tmp_path / "report.sp"
    lines = ["* report test", ".csparam vdd_c=1.8", "VF F 0 0"]
    lines += decks.start_control(1, "0.01n", "0.05n") + measures + [".endc", ".end"]
    path.write_text("\n".join(lines) + "\n")
    result = simulate(path)
    assert "lost_ns" not in result.stdout
    assert figures(result.stdout) == {"kept_ns": 2.0}


def test_measurements_with_their_events_print_no_error(tmp_path):
    circuit = SOURCE + rc("OUT10", TAU)
    measures = (decks.settle("settled", ["OUT10"], "supply", "10n", "190n")
                + decks.tail("tau", "OUT10", "supply", "10n", "190n")
                + decks.first_cross("cross", "v(out10)", "0.9", "rise", "10n", "190n")
                + decks.value_at("final", "v(out10)", "180n"))
    measures += decks.larger("worst", "settled", "tau") + decks.smaller("best", "settled", "tau")
    for name in ("settled", "tau", "cross", "final", "worst", "best"):
        measures += decks.report(f"{name}_figure", name)
    found, errors = run_lines(tmp_path, circuit, measures)
    assert len(found) == 6
    assert found["cross_figure"] == pytest.approx(STEP + settled_after(TAU, SUPPLY / 2), rel=1e-3)
    assert not re.search(r"error|warning", errors, re.IGNORECASE), errors


# ----------------------------------------------------------------------
#  parasitic bench
# ----------------------------------------------------------------------
# Port order of the cdac6 schematic, written out here so that the
# stand-in does not depend on the generator that it checks.
PORTS = (["TOP", "VIN", "VCM", "VREFP", "VREFN", "VSUB", "SAMPLE_TOP", "SAMPLE"]
         + [f"D[{bit}]" for bit in range(62, -1, -1)] + ["VDD", "VSS"])
UNIT_C = 20e-15


def parasitic_limit():
    specification = tomllib.loads((ROOT / "signoff" / "cdac6.limits.toml").read_text())
    row = next(spec for spec in specification["spec"] if spec["name"] == "top_parasitic")
    assert row["figure"] == "parasitic.top_ratio_pct"
    return row["max"]


def standin(share, top=True):
    """cdac6 of ideal switches and capacitors, parasitic SHARE of the array on TOP."""
    plate_side = "TOP" if top else "VSS"
    lines = [".subckt cdac6 " + " ".join(PORTS),
             ".model standin_switch sw vt=0.9 vh=0 ron=1 roff=1e12",
             "Stop TOP VCM SAMPLE_TOP VSS standin_switch"]
    for unit in range(63):
        lines += [f"Sp{unit} B{unit} VREFP D[{unit}] VSS standin_switch",
                  f"Sn{unit} B{unit} VREFN VDD D[{unit}] standin_switch",
                  f"C{unit} {plate_side} B{unit} {UNIT_C:.6e}"]
    lines.append(f"Cterm {plate_side} VSUB {UNIT_C:.6e}")
    if share:
        lines.append(f"Cparasitic TOP VSS {64 * UNIT_C * share:.6e}")
    return lines + [".ends cdac6"]


def run_parasitic(tmp_path, share, top=True):
    title, body = (BENCHES / "parasitic.sp").read_text().split("\n", 1)
    block = tmp_path / "cdac6_standin.spice"
    block.write_text("\n".join(standin(share, top)) + "\n")
    path = tmp_path / "parasitic.sp"
    path.write_text("\n".join([title, ".param vdd=1.8", f".include {block}", body]))
    return figures(simulate(path).stdout)


def test_parasitic_share_just_inside_the_limit(tmp_path):
    found = run_parasitic(tmp_path, 0.149)
    assert found["top_ratio_pct"] == pytest.approx(14.9, abs=0.05)
    assert found["top_ratio_pct"] < parasitic_limit()
    assert found["top_step_mv"] == pytest.approx(10 / 1.149, rel=1e-3)


def test_parasitic_share_just_past_the_limit(tmp_path):
    found = run_parasitic(tmp_path, 0.151)
    assert found["top_ratio_pct"] == pytest.approx(15.1, abs=0.05)
    assert found["top_ratio_pct"] > parasitic_limit()


def test_parasitic_without_a_top_plate_prints_no_figure(tmp_path):
    found = run_parasitic(tmp_path, 0, top=False)
    assert "top_ratio_pct" not in found
    assert "top_step_mv" not in found


# ----------------------------------------------------------------------
#  Port binding of the parasitic bench
# ----------------------------------------------------------------------
def expected_node(port):
    if re.fullmatch(r"D\[\d+\]", port):
        return "VDD"
    return {"VSUB": "VREFP", "VSS": "0"}.get(port, port)


def subckt_ports(text, cell):
    """Ports on the .subckt line of CELL, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    line = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", joined, re.MULTILINE | re.IGNORECASE)
    assert line, f"no .subckt {cell}"
    return line[1].split()


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    folder = tmp_path_factory.mktemp("netlist")
    result = subprocess.run(["make", "--no-print-directory", "-C", str(ROOT), f"NETDIR={folder}",
                             str(folder / "cdac6.spice")], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return subckt_ports((folder / "cdac6.spice").read_text(), "cdac6")


def test_parasitic_binds_the_ports_of_the_netlist_by_name(netlist):
    line = next(line for line in (BENCHES / "parasitic.sp").read_text().splitlines() if line.startswith("Xdut "))
    nodes = line.split()[1:-1]
    assert line.split()[-1] == "cdac6"
    assert nodes == [expected_node(port) for port in netlist]


def test_symbol_ports_follow_the_netlist(netlist):
    assert decks.symbol_ports(ROOT / "xschem" / "cdac6.sym") == netlist
    assert netlist == PORTS


def test_symbol_ports_expand_buses_in_both_directions():
    assert decks.symbol_ports(CASES / "decks_bus.sym") == ["OUT", "A[2]", "A[1]", "A[0]", "B[0]", "B[1]", "VSS"]


def test_symbol_without_pins_fails():
    with pytest.raises(SystemExit, match="no pins"):
        decks.symbol_ports(CASES / "decks_no_pins.sym")


def test_unbound_port_fails():
    with pytest.raises(SystemExit, match="port VSS"):
        decks.instance("Xdut", "cdac6", ["TOP", "VSS"], {"TOP": "TOP"}.get)
