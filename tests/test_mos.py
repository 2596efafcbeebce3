# ----------------------------------------------------------------------
#  test_mos.py        MOS devices, strips and gates read back
# ----------------------------------------------------------------------
import klayout.db as kdb
import pytest

from miltile import logic, mos
from miltile.draw import Canvas
from miltile.tech import MiltileError


def layer_region(canvas, cell, name):
    return kdb.Region(cell.begin_shapes_rec(canvas.index(name)))


def gates_of(canvas, cell):
    return (layer_region(canvas, cell, "poly") & layer_region(canvas, cell, "diff")).merged()


@pytest.mark.parametrize("kind, w, l, nf", [
    ("nfet_01v8", 1.0, 0.15, 4),
    ("pfet_01v8", 2.0, 0.15, 3),
    ("nfet_01v8_lvt", 2.0, 0.5, 8),
    ("pfet_01v8_lvt", 0.42, 0.35, 1),
])
def test_fingers_width_and_length_read_back(tech, kind, w, l, nf):
    canvas = Canvas(tech)
    device = mos.mos_device(canvas, "device", kind, w, l, nf)
    gates = gates_of(canvas, device.cell)
    assert gates.count() == nf
    for gate in gates.each():
        box = gate.bbox()
        assert (box.width() * tech.dbu, box.height() * tech.dbu) == pytest.approx((l, w))


def test_end_dummies_add_two_gates_tied_to_source(tech):
    canvas = Canvas(tech)
    device = mos.mos_device(canvas, "device", "nfet_01v8", 1.0, 0.15, 4, dummies=True)
    assert gates_of(canvas, device.cell).count() == 6
    with pytest.raises(MiltileError, match="even finger count"):
        mos.mos_device(canvas, "odd", "nfet_01v8", 1.0, 0.15, 3, dummies=True)


def test_lvt_and_well_markers(tech):
    canvas = Canvas(tech)
    device = mos.mos_device(canvas, "device", "pfet_01v8_lvt", 1.0, 0.35, 2)
    gates = gates_of(canvas, device.cell)
    assert (gates - layer_region(canvas, device.cell, "lvtn")).is_empty()
    diff = layer_region(canvas, device.cell, "diff")
    margin = int(round(tech.rule("difftap.8") / tech.dbu))
    assert (diff.sized(margin) - layer_region(canvas, device.cell, "nwell")).is_empty()


@pytest.mark.parametrize("kind, w, l, message", [
    ("nfet_01v8", 0.41, 0.15, "W = 0.41 um per finger is below the kit minimum of 0.42"),
    ("pfet_01v8", 0.84, 0.145, "L = 0.145 um is below the kit minimum of 0.15"),
    ("nfet_01v8_lvt", 0.41, 0.5, "W = 0.41 um per finger is below the kit minimum of 0.42"),
    ("pfet_01v8_lvt", 1.0, 0.3, "L = 0.3 um is below the kit minimum of 0.35"),
    ("nfet_01v8", 1.0, 0.1525, "off the 0.005 um grid"),
    ("nfet_5v0", 1.0, 0.5, "unknown device"),
])
def test_bad_device_parameters_fail(tech, kind, w, l, message):
    canvas = Canvas(tech)
    with pytest.raises(MiltileError, match=message):
        mos.mos_device(canvas, "device", kind, w, l, 1)


def test_minimum_sizes_pass(tech):
    canvas = Canvas(tech)
    mos.mos_device(canvas, "n", "nfet_01v8", 0.42, 0.15, 1)
    mos.mos_device(canvas, "p", "pfet_01v8_lvt", 0.42, 0.35, 1)


@pytest.mark.parametrize("nf", [0, -1, 1.5, True])
def test_bad_finger_count_fails(tech, nf):
    with pytest.raises(MiltileError, match="finger count"):
        mos.mos_device(Canvas(tech), "device", "nfet_01v8", 1.0, 0.15, nf)


def test_model_limits_need_the_kit():
    with pytest.raises(MiltileError, match="nokit"):
        mos.model_limits("nokit")


def test_limits_come_from_the_model_bins(tech):
    limits = mos.model_limits("sky130A")
    assert limits["nfet_01v8"] == (0.42, 0.15)
    assert limits["pfet_01v8_lvt"] == (0.42, 0.35)


# ----------------------------------------------------------------------
#  Strips and gates
# ----------------------------------------------------------------------
def test_nand_pins(tech):
    canvas = Canvas(tech)
    cell = canvas.cell("nand")
    p, n = logic.gate("nand", ["A", "B", "C"], "Y")
    assert p.regions == ["VDD", "Y", "VDD", "Y"]
    assert n.regions == ["VSS", None, None, "Y"]
    _, p_pins = mos.contacted_strip(canvas, cell, p, 0.0, 5.0, "below")
    _, n_pins = mos.contacted_strip(canvas, cell, n, 0.0, 0.0, "above")
    assert sorted(net for net, _, _ in p_pins) == ["A", "B", "C", "VDD", "VDD", "Y", "Y"]
    assert sorted(net for net, _, _ in n_pins) == ["A", "B", "C", "VSS", "Y"]
    assert gates_of(canvas, cell).count() == 6


def test_gate_lengths_per_side():
    p, n = logic.gate("inv", ["A"], "Y", logic.Sizes(n_l=3.0))
    assert (p.l, n.l) == (0.15, 3.0)
    p, n = logic.gate("nand", ["A", "B"], "Y", logic.Sizes(l=0.5, p_l=1.0))
    assert (p.l, n.l) == (1.0, 0.5)


def test_nand_cascode_tops_the_nmos_stack():
    p, n = logic.gate("nand", ["A", "B"], "Y", logic.Sizes(cascode=True))
    assert (p.gates, p.regions) == (["A", "B"], ["VDD", "Y", "VDD"])
    assert (n.gates, n.regions) == (["A", "B", "VDD"], ["VSS", None, None, "Y"])
    with pytest.raises(MiltileError, match="only a NAND takes a cascode"):
        logic.gate("nor", ["A", "B"], "Y", logic.Sizes(cascode=True))


def test_strip_needs_matching_nets():
    with pytest.raises(MiltileError, match="needs 3 source and drain nets"):
        mos.Strip("nfet_01v8", 1.0, 0.15, ["A", "B"], ["S", "D"])


def test_unknown_gate_fails():
    with pytest.raises(MiltileError, match="unknown gate function"):
        logic.gate("xor", ["A", "B"], "Y")
