# ----------------------------------------------------------------------
#  test_matching.py   matching deck on clean and damaged GDS cases
# ----------------------------------------------------------------------
import re
import subprocess
import sys

import pytest

from miltile import capacitor, maps, matching
from miltile.tech import MiltileError

from conftest import CASES, ROOT

sys.path.insert(0, str(CASES))
import matching_cases  # noqa: E402
import pair_cases  # noqa: E402

MAP = ROOT / "blocks" / "cdac6" / "map.csv"
OPPOSITE = {name: dict(matching.DIRECTIONS)[(-row, -column)] for (row, column), name in matching.DIRECTIONS}


@pytest.fixture(scope="module")
def cases(tech, tmp_path_factory):
    return matching_cases.build(tmp_path_factory.mktemp("matching"), tech)


@pytest.fixture(scope="module")
def units():
    return {unit.index: unit for unit in maps.read_csv(MAP)}


def at(units, row, column):
    return next(unit.index for unit in units.values() if (unit.row, unit.column) == (row, column))


def array_problems(cases, tech, case, **options):
    return matching.check_array(cases[case], "cdac6_array", MAP, tech, **options)


# ----------------------------------------------------------------------
#  Clean cells
# ----------------------------------------------------------------------
def test_clean_array_passes(cases, tech):
    report = matching.array_report(cases["array"], "cdac6_array", MAP, tech)
    assert report.problems == []
    assert report.summary.startswith("cdac6_array clean: 100 units, 64 labelled units")
    assert "144 via3 cuts on every unit" in report.summary


def test_clean_slice_passes(cases, tech):
    assert matching.check_rings(cases["slice"], "cdac6_slice", 2, tech) == []


def test_pin_and_label_at_one_point_count_once(cases, tech):
    assert array_problems(cases, tech, "label_echoed") == []


# ----------------------------------------------------------------------
#  Neighbours
# ----------------------------------------------------------------------
def test_missing_dummy_fails_its_neighbour(cases, tech, units):
    corner = at(units, 0, 0)
    assert array_problems(cases, tech, "dummy_gone") == [
        f"unit at row 0, column 0 (B[{corner}]) has no neighbour to the south-west"]


def test_missing_active_unit_fails_every_neighbour(cases, tech, units):
    gone = units[matching_cases.ACTIVE_GONE]
    problems = array_problems(cases, tech, "active_gone")
    assert any(re.fullmatch(rf"B\[{gone.index}\] at \(.*\) sits on no unit's bottom plate", problem)
               for problem in problems)
    for (row, column), direction in matching.DIRECTIONS:
        index = at(units, gone.row + row, gone.column + column)
        assert (f"unit at row {gone.row + row}, column {gone.column + column} (B[{index}]) "
                f"has no neighbour to the {OPPOSITE[direction]}") in problems
    assert any(problem.startswith(f"group {gone.group} centroid is ") for problem in problems)
    assert len(problems) == 10


# ----------------------------------------------------------------------
#  Via3 fields
# ----------------------------------------------------------------------
def drawn_cuts(tech):
    geometry = capacitor.unit_geometry(tech, matching.UNIT_W, matching.UNIT_L)
    return geometry.via_count_x * geometry.via_count_y


def test_flat_array_keeps_every_cut(cases, tech):
    assert array_problems(cases, tech, "via_flat") == []


def test_unit_with_one_cut_fails(cases, tech, units):
    single = units[matching_cases.VIA_SINGLE]
    assert array_problems(cases, tech, "via_single") == [
        f"unit at row {single.row}, column {single.column} (B[{single.index}]) has 1 of the "
        f"{drawn_cuts(tech)} via3 cuts the unit draws on capm"]


def test_unit_one_cut_short_fails(cases, tech, units):
    short = units[matching_cases.VIA_SHORT]
    drawn = drawn_cuts(tech)
    assert array_problems(cases, tech, "via_short") == [
        f"unit at row {short.row}, column {short.column} (B[{short.index}]) has {drawn - 1} of the "
        f"{drawn} via3 cuts the unit draws on capm"]


def test_dummy_with_one_cut_fails(cases, tech):
    row, column = matching_cases.VIA_DUMMY
    assert array_problems(cases, tech, "via_dummy") == [
        f"dummy unit at row {row}, column {column} has 1 of the {drawn_cuts(tech)} via3 cuts the unit draws on capm"]


def test_array_without_via3_fails(cases, tech):
    assert array_problems(cases, tech, "via_gone") == ["cell cdac6_array has no shapes on via3 (70/44)"]


# ----------------------------------------------------------------------
#  Group centroids
# ----------------------------------------------------------------------
CENTROID = "group {} centroid is {:g} um ({:g} database units) from the array centre (60.000, 60.000), " \
           "limit one database unit"


def test_centroid_just_past_one_dbu_fails(cases, tech, units):
    group = units[matching_cases.SHIFTED].group
    assert array_problems(cases, tech, "centroid_past") == [CENTROID.format(group, 0.0015, 1.5)]


def test_centroid_at_one_dbu_passes(cases, tech):
    assert array_problems(cases, tech, "centroid_within") == []


def test_centroid_limit_follows_the_layout_dbu(cases, tech, units):
    group = units[matching_cases.SHIFTED].group
    assert array_problems(cases, tech, "centroid_fine_dbu") == [CENTROID.format(group, 0.00075, 1.5)]


@pytest.mark.parametrize("case", ["swap_across", "swap_up"])
def test_bit4_and_bit5_units_swapped_fail(cases, tech, case):
    problems = matching.check_array(cases[case], "cdac6_array", cases[f"{case}_map"], tech)
    assert CENTROID.format("b4", 0.75, 750) in problems
    assert CENTROID.format("b5", 0.375, 375) in problems
    assert not any(problem.startswith("B[") for problem in problems)


# ----------------------------------------------------------------------
#  Labels and the map they spell
# ----------------------------------------------------------------------
def test_label_moved_one_pitch_fails(cases, tech, units):
    moved = units[matching_cases.MOVED]
    neighbour = at(units, moved.row, moved.column + 1)
    problems = array_problems(cases, tech, "label_moved")
    assert f"B[{moved.index}] sits 12.000 um from the tab of unit {moved.index} at row {moved.row}, " \
           f"column {moved.column} (limit 0.005 um)" in problems
    assert f"map read from the labels: units {moved.index} and {neighbour} share " \
           f"({moved.row}, {moved.column + 1})" in problems


def test_swapped_labels_break_the_map(cases, tech, units):
    problems = array_problems(cases, tech, "labels_swapped")
    for index in matching_cases.SWAPPED:
        assert any(problem.startswith(f"B[{index}] sits 36.000 um from the tab") for problem in problems)
    assert "map read from the labels: single unit b0 at (0, 0) is outside the central 2 by 2" in problems
    assert any(re.fullmatch(r"map read from the labels: group b4 centroid is .* from the core centre", problem)
               for problem in problems)


def test_dropped_label_fails(cases, tech):
    problems = array_problems(cases, tech, "label_dropped")
    assert f"B[{matching_cases.DROPPED}] is missing" in problems


def test_doubled_label_fails(cases, tech):
    problems = array_problems(cases, tech, "label_doubled")
    assert f"B[{matching_cases.DOUBLED[0]}] is placed 2 times" in problems


def test_label_just_past_the_tolerance_fails(cases, tech, units):
    nudged = units[matching_cases.NUDGED]
    assert array_problems(cases, tech, "label_past") == [
        f"B[{nudged.index}] sits 0.006 um from the tab of unit {nudged.index} at row {nudged.row}, "
        f"column {nudged.column} (limit 0.005 um)"]


def test_label_just_inside_the_tolerance_passes(cases, tech):
    assert array_problems(cases, tech, "label_within") == []


# ----------------------------------------------------------------------
#  Rings
# ----------------------------------------------------------------------
def test_ring_with_a_gap_fails(cases, tech):
    problems = matching.check_rings(cases["slice_gap"], "cdac6_slice", 2, tech)
    assert len(problems) == 1
    assert re.fullmatch(r"tap ring at \(.*\) um is not closed \(no hole\)", problems[0])


def test_wrong_ring_count_fails(cases, tech):
    assert matching.check_rings(cases["slice"], "cdac6_slice", 3, tech) == [
        "cell cdac6_slice has 2 tap rings, expected 3"]


def test_bad_ring_count_raises(cases, tech):
    with pytest.raises(MiltileError, match="ring count must be a positive whole number"):
        matching.check_rings(cases["slice"], "cdac6_slice", 0, tech)


# ----------------------------------------------------------------------
#  Checks that cannot run
# ----------------------------------------------------------------------
@pytest.mark.parametrize("case, message", [
    ("missing", "GDS file .* does not exist"),
    ("garbled", "GDS file .* cannot be read by KLayout"),
])
def test_unreadable_files_fail(cases, tech, case, message):
    for problems in (array_problems(cases, tech, case), matching.check_rings(cases[case], "cdac6_slice", 2, tech)):
        assert len(problems) == 1
        assert re.match(message, problems[0])


def test_missing_cell_fails(cases, tech):
    problems = matching.check_array(cases["array"], "cdac6_arrays", MAP, tech)
    assert problems == [f"cell cdac6_arrays is not in {cases['array']}"]


def test_layers_without_shapes_fail(cases, tech):
    assert matching.check_array(cases["slice"], "cdac6_slice", MAP, tech) == [
        "cell cdac6_slice has no shapes on capm (89/44)"]
    assert matching.check_rings(cases["array"], "cdac6_array", 2, tech) == [
        "cell cdac6_array has no shapes on tap (65/44)"]


def test_missing_map_fails(cases, tech, tmp_path):
    problems = matching.check_array(cases["array"], "cdac6_array", tmp_path / "map.csv", tech)
    assert len(problems) == 1 and problems[0].startswith("map file unreadable")


@pytest.mark.parametrize("name, message", [
    ("map_garbled.csv", "map file .* line 3 is garbled"),
    ("map_bad_header.csv", "map file .* has header"),
])
def test_garbled_map_fails(cases, tech, name, message):
    problems = matching.check_array(cases["array"], "cdac6_array", CASES / name, tech)
    assert len(problems) == 1
    assert re.match(message, problems[0])


# ----------------------------------------------------------------------
#  Command line
# ----------------------------------------------------------------------
@pytest.mark.parametrize("case, command, code, output", [
    ("array", "array", 0, "cdac6_array clean: "),
    ("label_moved", "array", 1, "cdac6_array: B[0] sits 12.000 um"),
    ("via_single", "array", 1, "cdac6_array: unit at row 2, column 3 (B[41]) has 1 of the "),
    ("missing", "array", 1, "cdac6_array: GDS file "),
    ("slice_gap", "rings", 1, "cdac6_slice: tap ring at "),
])
def test_command_line(cases, case, command, code, output):
    cell, last = ("cdac6_array", str(MAP)) if command == "array" else ("cdac6_slice", "2")
    run = subprocess.run([sys.executable, "-m", "miltile.matching", command, str(cases[case]), cell, last],
                         capture_output=True, text=True, cwd=ROOT)
    assert run.returncode == code, run.stdout + run.stderr
    assert run.stdout.startswith(output)


# ----------------------------------------------------------------------
#  Pairs and mirrors
# ----------------------------------------------------------------------
OFF = "device {} finger centroid is {} um off the common centroid in x ({} finger pitch), limit 0.092 um (0.1 pitch)"


@pytest.fixture(scope="module")
def devices(tech, tmp_path_factory):
    return pair_cases.build(tmp_path_factory.mktemp("pairs"), tech)


@pytest.mark.parametrize("case, ring", [("pair", "p-tap"), ("split", "p-tap"), ("pmos", "n-tap")])
def test_clean_pairs_pass(devices, tech, case, ring):
    report = matching.devices_report(devices[case], "pair", "pair", tech=tech)
    assert report.problems == []
    assert report.summary.endswith(f"farthest centroid 0.00 finger pitch (device A in x), closed {ring} ring")


def test_clean_mirror_passes(devices, tech):
    assert matching.check_mirror(devices["mirror"], "mirror", pair_cases.MIRROR, tech) == []


def test_mirror_without_diode_passes(devices, tech):
    # The gate is labelled G and device 0 drains into D0
    assert matching.check_mirror(devices["no_diode"], "mirror", pair_cases.MIRROR, tech) == []


def test_shifted_pattern_fails(devices, tech):
    assert matching.check_pair(devices["shifted"], "pair", tech) == [
        OFF.format("A", "-0.920", "1.00"), OFF.format("B", "+0.920", "1.00")]


def test_pair_with_a_finger_short_fails(devices, tech):
    problems = matching.check_pair(devices["short_b"], "pair", tech)
    assert problems[0] == "devices A and B have unequal finger counts (A 4, B 3)"


def test_swapped_ratios_fail(devices, tech):
    assert matching.check_mirror(devices["swapped"], "mirror", pair_cases.MIRROR, tech) == [
        "device 0 has 4 fingers, the ratios [2, 4] give 2", "device 1 has 2 fingers, the ratios [2, 4] give 4"]


def test_longer_b_gates_fail(devices, tech):
    assert matching.check_pair(devices["long_b"], "pair", tech) == [
        "finger lengths differ between devices (A 0.150 um, B 0.160 um)"]


def test_open_ring_fails(devices, tech):
    problems = matching.check_pair(devices["open"], "pair", tech)
    assert len(problems) == 2
    assert re.fullmatch(r"tap ring at \(.*\) um is not closed \(no hole\)", problems[0])
    assert problems[1] == "no closed tap ring encloses the NMOS row"


def test_pmos_in_a_ptap_ring_fails(devices, tech):
    problems = matching.check_pair(devices["pmos_ptap"], "pair", tech)
    assert len(problems) == 1
    assert re.fullmatch(r"the PMOS row is enclosed by a p-tap ring at \(.*\) um and needs an n-tap ring", problems[0])


# One finger moved by a fraction of the 0.92 um pitch, in a 2, 8, 2 mirror.
def test_centroid_just_past_the_limit_fails(devices, tech):
    assert matching.check_mirror(devices["past"], "mirror", pair_cases.OFFSET, tech) == [
        OFF.format(0, "+0.102", "0.11")]


def test_centroid_just_inside_the_limit_passes(devices, tech):
    report = matching.devices_report(devices["within"], "mirror", "mirror", pair_cases.OFFSET, tech)
    assert report.problems == []
    assert "farthest centroid 0.09 finger pitch (device 0 in x)" in report.summary


@pytest.mark.parametrize("case, moved", [("past", 0), ("centre_past", 2)])
def test_the_device_off_centre_is_named(devices, tech, case, moved):
    assert matching.check_mirror(devices[case], "mirror", pair_cases.OFFSET, tech) == [
        OFF.format(moved, "+0.102", "0.11")]


@pytest.mark.parametrize("case, cell, message", [
    ("missing", "pair", "GDS file .* does not exist"),
    ("garbled", "pair", r"GDS file .* cannot be read by KLayout .*"),
    ("pair", "pairs", "cell pairs is not in .*"),
    ("no_gates", "pair", r"cell pair has no gates \(poly over diff\)"),
    ("unlabelled", "pair", r"cell pair lacks the pair labels GA, GB, DA, DB, S \(or SA and SB\)"),
])
def test_unreadable_pairs_fail(devices, tech, case, cell, message):
    problems = matching.check_pair(devices[case], cell, tech)
    assert len(problems) == 1 and re.fullmatch(message, problems[0])
    assert len(matching.check_mirror(devices[case], cell, pair_cases.MIRROR, tech)) == 1


@pytest.mark.parametrize("ratios", [[2], [2, 0], "2,4", [2, 2.5]])
def test_bad_ratios_raise(devices, tech, ratios):
    with pytest.raises(MiltileError, match="mirror ratios must be two or more positive whole finger counts"):
        matching.check_mirror(devices["mirror"], "mirror", ratios, tech)


@pytest.mark.parametrize("case, arguments, code, output", [
    ("pair", ["pair", "pair"], 0, "pair clean: pair of 2 devices with fingers A 2, B 2"),
    ("shifted", ["pair", "pair"], 1, "pair: device A finger centroid is -0.920 um"),
    ("mirror", ["mirror", "mirror", "--ratios", "2,4"], 0, "mirror clean: mirror of 2 devices"),
    ("swapped", ["mirror", "mirror", "--ratios", "2,4"], 1, "mirror: device 0 has 4 fingers"),
    ("garbled", ["pair", "pair"], 1, "pair: GDS file "),
    ("no_gates", ["pair", "pair"], 1, "pair: cell pair has no gates"),
])
def test_device_command_line(devices, case, arguments, code, output):
    command, cell, *options = arguments
    run = subprocess.run([sys.executable, "-m", "miltile.matching", command, str(devices[case]), cell, *options],
                         capture_output=True, text=True, cwd=ROOT)
    assert run.returncode == code, run.stdout + run.stderr
    assert run.stdout.startswith(output)


def test_mirror_without_ratios_fails(devices):
    run = subprocess.run([sys.executable, "-m", "miltile.matching", "mirror", str(devices["mirror"]), "mirror"],
                         capture_output=True, text=True, cwd=ROOT)
    assert run.returncode == 2
    assert "--ratios" in run.stderr
