# ----------------------------------------------------------------------
#  test_capacitor.py  MIM unit value and drawn geometry
# ----------------------------------------------------------------------
import os
import re
import subprocess

import klayout.db as kdb
import pytest

from miltile import capacitor
from miltile.draw import Canvas
from miltile.tech import MiltileError

from conftest import CASES


def test_unit_capacitance_against_hand_value():
    # 2 fF/um2 on the drawn size plus 0.15 um: 2e-15 * 5.15 * 5.15 = 53.045 fF
    values = capacitor.model_values("sky130A")
    assert capacitor.unit_capacitance(5.0, 5.0, values) == pytest.approx(53.0e-15, abs=0.1e-15)
    assert capacitor.unit_capacitance(10.0, 10.0, values) == pytest.approx(2e-15 * 10.15 ** 2, rel=1e-6)


def test_unit_mismatch_against_hand_value():
    # 0.47 % over the root of the area: 0.0047 / 5.15 = 0.091 %
    values = capacitor.model_values("sky130A")
    assert capacitor.unit_sigma(5.0, 5.0, values) == pytest.approx(0.00091, abs=0.00001)


def test_drawn_unit_reads_back(tech):
    canvas = Canvas(tech)
    geometry = capacitor.unit_geometry(tech, 5.0, 4.0)
    cell = capacitor.draw_unit(canvas, geometry)
    capm = [shape.box for shape in cell.shapes(canvas.index("capm")).each()]
    assert len(capm) == 1
    assert (capm[0].width() * tech.dbu, capm[0].height() * tech.dbu) == pytest.approx((5.0, 4.0))

    met3 = kdb.Region(cell.shapes(canvas.index("met3")))
    enclosure = tech.rule("capm.3")
    assert kdb.Region(capm[0]).sized(int(round(enclosure / tech.dbu))).inside(met3).count() == 1

    vias = kdb.Region(cell.shapes(canvas.index("via3")))
    assert vias.count() == geometry.via_count_x * geometry.via_count_y
    inner = kdb.Region(capm[0]).sized(-int(round(tech.rule("capm.4") / tech.dbu)))
    assert vias.not_inside(inner).is_empty()


@pytest.mark.parametrize("width, length, message", [
    (0, 5.0, "positive"),
    (-5.0, 5.0, "positive"),
    (0.5, 5.0, "capm.1"),
    (5.0025, 5.0, "grid"),
    ("5", 5.0, "positive"),
])
def test_bad_unit_parameters_fail(tech, width, length, message):
    with pytest.raises(MiltileError, match=message):
        capacitor.unit_geometry(tech, width, length)


def test_model_values_need_the_kit(tmp_path):
    (tmp_path / "sky130A").mkdir()
    with pytest.raises(MiltileError, match="model file missing"):
        capacitor.model_values("sky130A", pdk_root=str(tmp_path))
    with pytest.raises(MiltileError, match="nokit"):
        capacitor.model_values("nokit")


def test_unit_capacitance_against_ngspice(tmp_path):
    # second method: the kit model in ngspice at 1 MHz
    deck = (CASES / "mim_unit_ac.sp").read_text().format(
        pdk_root=os.environ["PDK_ROOT"], width=5, length=5)
    (tmp_path / "unit.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "unit.sp"], cwd=tmp_path, capture_output=True, text=True)
    found = re.search(r"^cunit = ([0-9.eE+-]+)", result.stdout, re.MULTILINE)
    assert found, result.stdout + result.stderr
    values = capacitor.model_values("sky130A")
    assert float(found.group(1)) == pytest.approx(capacitor.unit_capacitance(5.0, 5.0, values), rel=1e-3)
