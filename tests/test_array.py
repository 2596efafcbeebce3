# ----------------------------------------------------------------------
#  test_array.py      unit array geometry, labels and bad parameters
# ----------------------------------------------------------------------
import subprocess
import sys

import klayout.db as kdb
import pytest

from miltile import array, capacitor, maps, tech as kit_tech
from miltile.draw import Canvas
from miltile.tech import MiltileError

from conftest import ROOT

MAP = ROOT / "blocks" / "cdac6" / "map.csv"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("gds")
    subprocess.run([sys.executable, "-m", "blocks.cdac6.layout", "--out", str(out)],
                   check=True, cwd=ROOT)
    layout = kdb.Layout()
    layout.read(str(out / "cdac6_array.gds"))
    return layout


def labels(layout, layer, datatype):
    top = layout.cell("cdac6_array")
    index = layout.find_layer(layer, datatype)
    found = {}
    for shape in top.shapes(index).each(kdb.Shapes.STexts):
        found[shape.text.string] = (shape.text.x * layout.dbu, shape.text.y * layout.dbu)
    return found


def test_array_counts(built, tech):
    top = built.cell("cdac6_array")
    capm = kdb.Region(top.begin_shapes_rec(built.find_layer(*tech.layer("capm"))))
    assert capm.merged().count() == 100
    assert capm.merged().area() * built.dbu ** 2 == pytest.approx(100 * 25.0)


def test_ports_labelled(built, tech):
    met3 = labels(built, *tech.layer("met3", "pin"))
    assert sorted(met3) == sorted(f"B[{index}]" for index in range(64))
    assert list(labels(built, *tech.layer("met4", "pin"))) == ["VSS"]
    assert list(labels(built, *tech.layer("met5", "pin"))) == ["TOP"]


def test_labels_follow_the_map(built, tech):
    geometry = capacitor.unit_geometry(tech, 5.0, 5.0)
    plan = array.plan_array(tech, geometry)
    placed = labels(built, *tech.layer("met3", "pin"))
    tab_x, tab_y = geometry.tab_centre
    for unit in maps.read_csv(MAP):
        x, y = plan.centre(unit.row, unit.column)
        assert placed[f"B[{unit.index}]"] == pytest.approx((x + tab_x, y + tab_y), abs=1e-3)


def test_top_grid_is_one_net_and_apart_from_dummies(built, tech):
    top = built.cell("cdac6_array")
    met4 = kdb.Region(top.begin_shapes_rec(built.find_layer(*tech.layer("met4")))).merged()
    # one TOP grid and one dummy ring
    assert met4.count() == 2


# ----------------------------------------------------------------------
#  Bad parameters
# ----------------------------------------------------------------------
@pytest.fixture
def geometry(tech):
    return capacitor.unit_geometry(tech, 5.0, 5.0)


def test_zero_size_unit_fails(tech):
    with pytest.raises(MiltileError, match="unit width must be a positive number"):
        capacitor.unit_geometry(tech, 0, 5.0)


@pytest.mark.parametrize("rows, columns", [(7, 8), (8, 7), (7, 7)])
def test_odd_core_fails(tech, geometry, rows, columns):
    with pytest.raises(MiltileError, match="odd side"):
        array.plan_array(tech, geometry, rows, columns)


def test_zero_core_fails(tech, geometry):
    with pytest.raises(MiltileError, match="positive whole number"):
        array.plan_array(tech, geometry, 0, 8)


def test_pitch_under_plate_spacing_fails(tech, geometry):
    # plate with tab is 6.28 um wide and capm.2b asks 1.2 um more
    array.plan_array(tech, geometry, pitch=7.48)
    with pytest.raises(MiltileError, match="capm.2b"):
        array.plan_array(tech, geometry, pitch=7.475)


def test_strap_too_narrow_for_via4_fails(tech, geometry):
    with pytest.raises(MiltileError, match="via4"):
        array.plan_array(tech, geometry, strap=1.0)


def test_nokit_fails():
    with pytest.raises(MiltileError, match="unknown kit 'nokit'"):
        kit_tech.load("nokit")


def test_map_that_breaks_rules_is_refused(tech, geometry):
    units = maps.conventional_map()
    units[0], units[63] = (units[0].__class__(0, 0, 0, "b0"), units[63])
    canvas = Canvas(tech)
    plan = array.plan_array(tech, geometry)
    with pytest.raises(MiltileError, match="map breaks its rules"):
        array.draw_array(canvas, "broken", geometry, plan, units)
