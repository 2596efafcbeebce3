# ----------------------------------------------------------------------
#  test_switches.py   slices and top switch: rings, ties and ports
# ----------------------------------------------------------------------
import sys

import klayout.db as kdb
import pytest

from miltile import guard
from miltile.draw import Canvas

from conftest import ROOT

sys.path.insert(0, str(ROOT / "blocks" / "cdac6"))
import switches  # noqa: E402

CELLS = {
    "cdac6_slice":      (switches.draw_slice, {"B", "VIN", "VREFP", "VREFN", "D", "SAMPLE"}),
    "cdac6_slice_term": (switches.draw_slice_term, {"B", "VIN", "VSUB", "SAMPLE"}),
    "cdac6_topswitch":  (switches.draw_topswitch, {"TOP", "VCM", "SAMPLE_TOP"}),
}


@pytest.fixture(scope="module", params=sorted(CELLS))
def built(request, tech):
    draw, ports = CELLS[request.param]
    canvas = Canvas(tech)
    return canvas, draw(canvas), ports


def region(canvas, cell, name, purpose="drawing"):
    return kdb.Region(cell.begin_shapes_rec(canvas.index(name, purpose)))


def texts(canvas, cell, name):
    shapes = cell.shapes(canvas.index(name, "pin"))
    return {shape.text.string for shape in shapes.each(kdb.Shapes.STexts)}


def test_rings_are_the_only_ties(built):
    canvas, switch, _ = built
    taps = region(canvas, switch.cell, "tap").merged()
    assert taps.count() == 2
    for polygon in taps.each():
        assert guard.ring_closed(kdb.Region(polygon))


def test_rings_enclose_their_devices(built):
    canvas, switch, _ = built
    layer = canvas.tech.layer("tap")
    for ring in switch.rings.values():
        assert guard.check_ring(canvas.layout, switch.cell, layer, ring.inner) == []


def test_every_pdiff_sits_in_the_ringed_well(built):
    canvas, switch, _ = built
    pdiff = region(canvas, switch.cell, "diff") & region(canvas, switch.cell, "psdm")
    well = region(canvas, switch.cell, "nwell")
    assert (pdiff - well).is_empty()
    assert well.merged().count() == 1


def test_ports_labelled(built):
    canvas, switch, ports = built
    assert texts(canvas, switch.cell, "met3") == ports
    assert texts(canvas, switch.cell, "met1") == {"VDD", "VSS"}


def test_ring_with_a_gap_is_caught(built):
    canvas, switch, _ = built
    ring = switch.rings["n"]
    x1, y1, x2, y2 = ring.outer
    cut = kdb.Box(canvas.to_dbu(x1 + 1.0), canvas.to_dbu(y1 - 1.0), canvas.to_dbu(x1 + 1.5), canvas.to_dbu(y2 + 1.0))
    taps = region(canvas, switch.cell, "tap") & kdb.Region(kdb.Box(canvas.to_dbu(x1), canvas.to_dbu(y1),
                                                                   canvas.to_dbu(x2), canvas.to_dbu(y2)))
    assert guard.ring_closed(taps)
    assert not guard.ring_closed(taps - kdb.Region(cut))
