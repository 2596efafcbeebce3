# ----------------------------------------------------------------------
#  test_guard.py      guard ring closure, checks and kit DRC
# ----------------------------------------------------------------------
import os
import re
import subprocess

import klayout.db as kdb
import pytest

from miltile import guard, via
from miltile.draw import Canvas
from miltile.tech import MiltileError

INNER = (0.0, 0.0, 4.0, 3.0)


def region(canvas, cell, layer):
    return kdb.Region(cell.shapes(canvas.index(layer)))


@pytest.mark.parametrize("kind", ["ptap", "ntap"])
def test_ring_is_closed_and_encloses_inner(tech, kind):
    canvas = Canvas(tech)
    cell = canvas.cell(kind)
    ring = guard.guard_ring(canvas, cell, INNER, kind)
    for layer in ("tap", "li1", "met1"):
        assert guard.ring_closed(region(canvas, cell, layer))
        assert guard.check_ring(canvas.layout, cell, tech.layer(layer), INNER) == []
    assert ring.inner == pytest.approx(tuple(value + side * ring.spacing
                                             for value, side in zip(INNER, (-1, -1, 1, 1))))
    assert region(canvas, cell, "licon1").not_inside(region(canvas, cell, "tap")).is_empty()
    assert region(canvas, cell, "mcon").not_inside(region(canvas, cell, "met1")).is_empty()


def test_ntap_nwell_covers_ring_by_difftap10(tech):
    canvas = Canvas(tech)
    cell = canvas.cell("ntap")
    ring = guard.guard_ring(canvas, cell, INNER, "ntap")
    grown = region(canvas, cell, "tap").merged().sized(int(round(tech.rule("difftap.10") / tech.dbu)))
    assert grown.not_inside(region(canvas, cell, "nwell")).is_empty()
    assert ring.nwell == pytest.approx(tuple(value + side * tech.rule("difftap.10")
                                             for value, side in zip(ring.outer, (-1, -1, 1, 1))))


def test_ring_with_a_gap_fails(tech):
    canvas = Canvas(tech)
    cell = canvas.cell("gap")
    ring = guard.guard_ring(canvas, cell, INNER, "ptap")
    x1, y1, _, _ = ring.outer
    notch = kdb.Box(*(int(round(value / tech.dbu)) for value in (1.0, y1, 1.5, ring.inner[1])))
    cut = region(canvas, cell, "tap") - kdb.Region(notch)
    cell.shapes(canvas.index("tap")).clear()
    cell.shapes(canvas.index("tap")).insert(cut)
    assert not guard.ring_closed(cut)
    assert guard.check_ring(canvas.layout, cell, tech.layer("tap"), INNER) == [
        f"ring on layer 65/44 around {INNER} is not closed"]


def test_ring_inside_the_box_does_not_enclose_it(tech):
    canvas = Canvas(tech)
    cell = canvas.cell("small")
    guard.guard_ring(canvas, cell, INNER, "ptap")
    larger = (-0.5, -0.5, 4.5, 3.5)
    problems = guard.check_ring(canvas.layout, cell, tech.layer("tap"), larger)
    assert problems == [f"ring on layer 65/44 does not enclose the box {larger}"]


def test_empty_region_and_missing_layer_fail(tech):
    assert not guard.ring_closed(kdb.Region())
    canvas = Canvas(tech)
    cell = canvas.cell("bare")
    guard.guard_ring(canvas, cell, INNER, "ptap")
    assert guard.check_ring(canvas.layout, cell, tech.layer("nwell"), INNER) == [
        "layer 64/20 is missing from the layout"]
    canvas.index("nwell")
    assert guard.check_ring(canvas.layout, cell, tech.layer("nwell"), INNER) == [
        "cell bare has no shapes on layer 64/20"]


@pytest.mark.parametrize("kind, width, spacing, message", [
    ("ptab", None, None, "unknown guard ring kind 'ptab'"),
    ("ptap", 0.2, None, "width 0.2 um is under the"),
    ("ntap", None, 0.2, "spacing 0.2 um is under the"),
    ("ptap", 0.3025, None, "off the 0.005 um grid"),
])
def test_bad_parameters_fail(tech, kind, width, spacing, message):
    canvas = Canvas(tech)
    with pytest.raises(MiltileError, match=message):
        guard.guard_ring(canvas, canvas.cell("bad"), INNER, kind, width, spacing)


# ----------------------------------------------------------------------
#  Kit DRC
# ----------------------------------------------------------------------
def test_rings_and_stacks_pass_kit_drc(tech, tmp_path):
    canvas = Canvas(tech)
    top = canvas.cell("guard_via_drc")
    ntap = guard.guard_ring(canvas, top, INNER, "ntap")
    guard.guard_ring(canvas, top, ntap.nwell, "ptap")
    guard.guard_ring(canvas, top, (10.0, 0.0, 12.0, 2.5), "ptap", width=0.6)
    via.via_stack(canvas, top, 20.0, 2.0, "li1", "met5")
    via.via_stack(canvas, top, 26.0, 2.0, "li1", "met3", 2.0, 1.5)
    gds = tmp_path / "guard_via_drc.gds"
    canvas.write(gds)

    deck = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "drc", "sky130A_mr.drc")
    report = tmp_path / "report.xml"
    run = subprocess.run(["klayout", "-b", "-r", deck, "-rd", f"input={gds}", "-rd", "top_cell=guard_via_drc",
                          "-rd", f"report={report}", "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1",
                          "-rd", "thr=1"], capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    text = report.read_text()
    assert "<items" in text, text[-500:]
    items = text.split("<items", 1)[1]
    assert items.count("<item>") == 0, re.findall(r"<category>'?([^<']+)'?</category>", items)
