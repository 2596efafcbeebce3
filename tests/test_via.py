# ----------------------------------------------------------------------
#  test_via.py        via stack cuts, pad enclosures and bad parameters
# ----------------------------------------------------------------------
import klayout.db as kdb
import pytest

from miltile import tech as kit_tech, via
from miltile.draw import Canvas
from miltile.tech import MiltileError


def boxes(canvas, cell, layer):
    return [shape.box for shape in cell.shapes(canvas.index(layer)).each()]


def enclosure(pad, cut, dbu):
    """Left, bottom, right and top margin of a pad around a cut, in um."""
    return [round(value * dbu, 6) for value in
            (cut.left - pad.left, cut.bottom - pad.bottom, pad.right - cut.right, pad.top - cut.top)]


def test_full_stack_has_one_cut_per_level_and_enclosed_pads(tech):
    canvas = Canvas(tech)
    cell = canvas.cell("stack")
    pads = via.via_stack(canvas, cell, 1.0, 1.0, "li1", "met5")
    assert list(pads) == list(via.METALS)

    for index, cut in enumerate(via.CUTS):
        cuts = boxes(canvas, cell, cut.name)
        assert len(cuts) == 1
        assert cuts[0].width() * tech.dbu == pytest.approx(tech.rule(cut.size))
        for metal, (all_round, one_side) in ((via.METALS[index], cut.below), (via.METALS[index + 1], cut.above)):
            drawn = boxes(canvas, cell, metal)
            assert len(drawn) == 1
            assert tuple(value * tech.dbu for value in (drawn[0].left, drawn[0].bottom,
                                                        drawn[0].right, drawn[0].top)) == pytest.approx(pads[metal])
            margins = enclosure(drawn[0], cuts[0], tech.dbu)
            least = tech.rule(all_round) if all_round else 0.0
            assert min(margins) >= least - 1e-9
            if one_side:
                wide = tech.rule(one_side) - 1e-9
                assert min(margins[0], margins[2]) >= wide or min(margins[1], margins[3]) >= wide


def test_pads_meet_width_and_area(tech):
    canvas = Canvas(tech)
    pads = via.via_stack(canvas, canvas.cell("stack"), 0, 0, "li1", "met5")
    for metal, (x1, y1, x2, y2) in pads.items():
        rules = via.PADS[metal]
        assert min(x2 - x1, y2 - y1) >= tech.rule(rules.width) - 1e-9
        assert (x2 - x1) * (y2 - y1) >= tech.rule(rules.area) - 1e-9
        assert all(abs(tech.snap(value) - value) < 1e-9 for value in (x1, y1, x2, y2))


def test_footprint_fills_with_cuts(tech):
    canvas = Canvas(tech)
    cell = canvas.cell("field")
    pads = via.via_stack(canvas, cell, 0, 0, "met1", "met2", 2.0, 1.0)
    assert pads["met1"] == pytest.approx((-1.0, -0.5, 1.0, 0.5))
    cuts = kdb.Region(cell.shapes(canvas.index("via")))
    # (2.0 - 2 * 0.085 - 0.15) // 0.32 + 1 = 6 columns, (1.0 - 2 * 0.055 - 0.15) // 0.32 + 1 = 3 rows
    assert cuts.count() == 18
    assert cuts.space_check(int(round(tech.rule("via.2") / tech.dbu))).count() == 0


def test_footprint_just_large_enough_for_one_cut(tech):
    # mcon 0.17 with met1.4 on two sides and m1.5 on the other two
    canvas = Canvas(tech)
    size = tech.rule("ct.1_a")
    width = round(size + 2 * tech.rule("m1.5"), 6)
    height = round(size + 2 * tech.rule("met1.4"), 6)
    via.via_stack(canvas, canvas.cell("fits"), 0, 0, "li1", "met1", width, height)
    via.via_stack(canvas, canvas.cell("turned"), 0, 0, "li1", "met1", height, width)
    with pytest.raises(MiltileError, match="too small for one mcon cut"):
        via.via_stack(canvas, canvas.cell("short"), 0, 0, "li1", "met1", round(width - tech.grid, 6), height)
    with pytest.raises(MiltileError, match="too small for one mcon cut"):
        via.via_stack(canvas, canvas.cell("narrow"), 0, 0, "li1", "met1", width, round(height - tech.grid, 6))


@pytest.mark.parametrize("bottom, top, width, height, message", [
    ("poly", "met1", None, None, "unknown via stack layer 'poly'"),
    ("li1", "met6", None, None, "unknown via stack layer 'met6'"),
    ("met3", "met1", None, None, "top layer met1 is below bottom layer met3"),
    ("met2", "met2", None, None, "no cut to draw"),
    ("li1", "met1", 1.0, None, "both footprint width and height"),
    ("li1", "met1", -1.0, 1.0, "positive number"),
    ("li1", "met1", 1.0025, 1.0, "off the 0.005 um grid"),
])
def test_bad_parameters_fail(tech, bottom, top, width, height, message):
    canvas = Canvas(tech)
    with pytest.raises(MiltileError, match=message):
        via.via_stack(canvas, canvas.cell("bad"), 0, 0, bottom, top, width, height)


def test_unknown_kit_fails():
    with pytest.raises(MiltileError, match="unknown kit 'nokit'"):
        kit_tech.load("nokit")
