# ----------------------------------------------------------------------
#  test_tech.py       kit layer and rule reading
# ----------------------------------------------------------------------
import pytest

from miltile import tech as kit_tech
from miltile.tech import MiltileError

DECK = '''
capm.width(1.0, euclidian).output("capm.1", "capm.1 : min. capm width : 1.0um")
m3.with_area(0..0.240).output("m3.6", "m3.6 : min. m3 area : 0.240um²")
via3.not(m4).output("m4.3_a", "m4.3_a : via3 must be enclosed by met4")
capm.ongrid(0.005).output("capm_OFFGRID", "x.1b : OFFGRID vertex on capm")
'''

MAGIC = '''
 spacing *metal3 *mimcap 1340 surround_ok \\
	"MiM cap spacing to unrelated metal3 < %d (capm.11)"
 width allm3,m3fill 300 "Metal3 width < %d (met3.1)"
 spacing *mimcap via3/m3 80 touching_illegal \\
	"MiM cap spacing to via3 < %d (capm.5 - via3.4)"
'''


def test_klayout_rules_parsed():
    rules = kit_tech.parse_klayout_rules(DECK)
    assert rules == {"capm.1": 1.0, "m3.6": 0.240}


def test_magic_rules_parsed_and_derived_names_skipped():
    rules = kit_tech.parse_magic_rules(MAGIC)
    assert rules == {"capm.11": 1.34, "met3.1": 0.3}


def test_grid_read_once():
    assert kit_tech.parse_grid(DECK) == 0.005
    with pytest.raises(MiltileError, match="one manufacturing grid"):
        kit_tech.parse_grid(DECK + 'x.ongrid(0.01).output("a", "b")')


@pytest.mark.parametrize("klayout_value, magic_value", [(0.5, 1.34), (1.34, 0.5)])
def test_rule_takes_the_stricter_deck_in_either_order(klayout_value, magic_value):
    tech = kit_tech.Tech("sky130A", {}, {"capm.11": klayout_value}, {"capm.11": magic_value}, 0.005)
    assert tech.rule("capm.11") == 1.34


def test_metal_rule_names_match_across_decks():
    tech = kit_tech.Tech("sky130A", {}, {"m3.1": 0.3}, {"met3.1": 0.35}, 0.005)
    assert tech.rule("m3.1") == 0.35
    assert tech.rule("met3.1") == 0.35


def test_kit_values_read(tech):
    assert tech.layer("capm") == (89, 44)
    assert tech.layer("met3", "pin") == (70, 16)
    assert tech.rule("capm.3") == 0.14
    assert tech.rule("capm.2b") == 1.2
    assert tech.rule("via4.1_a") == 0.8
    assert tech.grid == 0.005


def test_unknown_rule_and_layer_fail(tech):
    with pytest.raises(MiltileError, match="rule capm.99"):
        tech.rule("capm.99")
    with pytest.raises(MiltileError, match="layer nolayer.drawing"):
        tech.layer("nolayer")


def test_unknown_kit_fails():
    with pytest.raises(MiltileError, match="unknown kit 'nokit'"):
        kit_tech.load("nokit")


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(MiltileError, match="PDK_ROOT is not set"):
        kit_tech.load("sky130A")


def test_missing_kit_files_fail(tmp_path):
    (tmp_path / "sky130A" / "libs.tech").mkdir(parents=True)
    with pytest.raises(MiltileError, match="kit file missing"):
        kit_tech.load("sky130A", pdk_root=str(tmp_path))


def test_garbled_layer_table_fails():
    with pytest.raises(MiltileError, match="no layer names"):
        kit_tech.parse_layers("<layer-properties><name>garbled</name>")
