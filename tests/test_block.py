# ----------------------------------------------------------------------
#  test_block.py      cdac6 floorplan: ports, texts and placement
# ----------------------------------------------------------------------
import subprocess
import sys

import klayout.db as kdb
import pytest

from conftest import ROOT

PORTS = {"TOP", "VIN", "VCM", "VREFP", "VREFN", "VSUB", "SAMPLE_TOP", "SAMPLE", "VDD", "VSS"} | \
        {f"D[{index}]" for index in range(63)}


@pytest.fixture(scope="module")
def block(tmp_path_factory):
    out = tmp_path_factory.mktemp("gds")
    subprocess.run([sys.executable, "-m", "blocks.cdac6.layout", "--out", str(out), "cdac6"],
                   check=True, cwd=ROOT)
    layout = kdb.Layout()
    layout.read(str(out / "cdac6.gds"))
    return layout


def texts(layout, cell, datatype=None):
    found = []
    for index in layout.layer_indexes():
        if datatype is not None and layout.get_info(index).datatype != datatype:
            continue
        found += [shape.text.string for shape in cell.shapes(index).each(kdb.Shapes.STexts)]
    return found


def test_every_port_is_labelled_once_in_the_top_cell(block):
    assert sorted(texts(block, block.cell("cdac6"), datatype=16)) == sorted(PORTS)


def test_plates_are_named_but_are_no_ports(block):
    names = texts(block, block.cell("cdac6"), datatype=5)
    assert sorted(names) == sorted(f"B[{index}]" for index in range(64))


def test_child_cells_carry_no_labels(block):
    for cell in block.each_cell():
        if cell.name != "cdac6":
            assert texts(block, cell) == [], cell.name


def test_cell_counts(block):
    top = block.cell("cdac6")
    counts = {}
    for instance in top.each_inst():
        name = instance.cell.name
        counts[name] = counts.get(name, 0) + 1
    assert counts == {"cdac6_array": 1, "cdac6_slice": 63, "cdac6_slice_term": 1, "cdac6_topswitch": 1}


def test_switch_cells_do_not_overlap(block):
    top = block.cell("cdac6")
    boxes = [instance.dbbox() for instance in top.each_inst() if instance.cell.name != "cdac6_array"]
    for i, first in enumerate(boxes):
        for second in boxes[i + 1:]:
            assert not first.overlaps(second)
