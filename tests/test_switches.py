# ----------------------------------------------------------------------
#  test_switches.py   slices and top switch: rings, ties and ports
# ----------------------------------------------------------------------
import re

import klayout.db as kdb
import pytest

from blocks.cdac6 import switches
from miltile import guard, mos
from miltile.draw import Canvas
from miltile.tech import MiltileError

from conftest import ROOT

# drawing function, ports and tap rings of each cell
CELLS = {
    "cdac6_slice":      (switches.draw_slice,      {"B", "VIN", "VREFP", "VREFN", "D", "SAMPLE"}, 2),
    "cdac6_slice_term": (switches.draw_slice_term, {"B", "VIN", "VSUB", "SAMPLE"},                2),
    "cdac6_topswitch":  (switches.draw_topswitch,  {"TOP", "VCM", "SAMPLE_TOP"},                  3),
}


@pytest.fixture(scope="module", params=sorted(CELLS))
def built(request, tech):
    draw, ports, rings = CELLS[request.param]
    canvas = Canvas(tech)
    return canvas, draw(canvas), ports, rings


def region(canvas, cell, name, purpose="drawing"):
    return kdb.Region(cell.begin_shapes_rec(canvas.index(name, purpose)))


def texts(canvas, cell, name):
    shapes = cell.shapes(canvas.index(name, "pin"))
    return {shape.text.string for shape in shapes.each(kdb.Shapes.STexts)}


def test_rings_are_the_only_ties(built):
    canvas, switch, _, rings = built
    taps = region(canvas, switch.cell, "tap").merged()
    assert taps.count() == rings
    for polygon in taps.each():
        assert guard.ring_closed(kdb.Region(polygon))


def test_rings_enclose_their_devices(built):
    canvas, switch, _, _ = built
    layer = canvas.tech.layer("tap")
    for ring in switch.rings.values():
        assert guard.check_ring(canvas.layout, switch.cell, layer, ring.inner) == []


def test_every_pdiff_sits_in_the_ringed_well(built):
    canvas, switch, _, rings = built
    pdiff = region(canvas, switch.cell, "diff") & region(canvas, switch.cell, "psdm")
    well = region(canvas, switch.cell, "nwell")
    assert (pdiff - well).is_empty()
    assert well.merged().count() == rings - 1


def test_ports_labelled(built):
    canvas, switch, ports, _ = built
    assert texts(canvas, switch.cell, "met3") == ports
    assert texts(canvas, switch.cell, "met1") == {"VDD", "VSS"}


def test_ring_with_a_gap_is_caught(built):
    canvas, switch, _, _ = built
    ring = switch.rings["n"]
    x1, y1, x2, y2 = ring.outer
    cut = kdb.Box(canvas.to_dbu(x1 + 1.0), canvas.to_dbu(y1 - 1.0), canvas.to_dbu(x1 + 1.5), canvas.to_dbu(y2 + 1.0))
    taps = region(canvas, switch.cell, "tap") & kdb.Region(kdb.Box(canvas.to_dbu(x1), canvas.to_dbu(y1),
                                                                   canvas.to_dbu(x2), canvas.to_dbu(y2)))
    assert guard.ring_closed(taps)
    assert not guard.ring_closed(taps - kdb.Region(cut))


# ----------------------------------------------------------------------
#  Top switch wells
# ----------------------------------------------------------------------
@pytest.fixture(scope="module")
def topswitch(tech):
    canvas = Canvas(tech)
    return canvas, switches.draw_topswitch(canvas)


def test_boosted_well_is_apart_from_the_vdd_well(tech, topswitch):
    _, switch = topswitch
    assert switch.nets == {"n": "VSS", "p": "VDD", "p2": "CP"}
    vdd, boosted = switch.rings["p"].nwell, switch.rings["p2"].nwell
    assert boosted[0] - vdd[2] >= tech.rule("nwell.2a") - 1e-9


def test_boosted_well_holds_only_the_boosted_devices(topswitch):
    canvas, switch = topswitch
    inner = switch.rings["p2"].inner
    box = kdb.Region(kdb.Box(*(canvas.to_dbu(value) for value in inner)))
    pdiff = region(canvas, switch.cell, "diff") & region(canvas, switch.cell, "psdm")
    assert (pdiff & box).count() == 2


def test_columns_of_two_bodies_are_spread(tech):
    strip = switches.switch(switches.TOP["MP1"], "G", "VDD", "CP")
    shared = [(strip, None), (strip, None)]
    apart = [(strip, None), (strip, None, "CP")]
    canvas = Canvas(tech)
    one = switches.switchcell.build(canvas, "one_well", shared + [(None, strip)], ["CP", "G"])
    two = switches.switchcell.build(canvas, "two_wells", apart + [(None, strip)], ["CP", "G"])
    assert len(one.rings) == 2 and len(two.rings) == 3
    assert two.rings["p2"].nwell[0] - two.rings["p"].nwell[2] >= tech.rule("nwell.2a") - 1e-9


def test_body_without_a_p_strip_fails(tech):
    strip = switches.switch(switches.TOP["MN4"], "G", "VCM", "CN")
    with pytest.raises(MiltileError, match="no body"):
        switches.switchcell.build(Canvas(tech), "bodiless", [(None, strip, "CP")], ["VCM", "CN", "G"])


# ----------------------------------------------------------------------
#  Devices on TOP against the schematic
# ----------------------------------------------------------------------
SCHEMATIC = ROOT / "xschem" / "cdac6_topswitch.sch"


def instance_parameters(text, name):
    """Numeric parameters of one instance in an xschem schematic."""
    found = re.search(r"^C \{[^}]*\} [-\d. ]+\{name=" + re.escape(name) + r"\n(.*?)^\}", text, re.S | re.M)
    if not found:
        raise ValueError(f"no instance {name} in the schematic")
    values = {}
    for line in found.group(1).splitlines():
        key, _, value = line.partition("=")
        try:
            values[key.strip()] = float(value)
        except ValueError:
            continue
    return values


def junction(tech, strip, net):
    """Drawn area and perimeter of the regions of a strip on one net."""
    widths = mos.region_widths(tech, strip)
    regions = [width for width, region in zip(widths, strip.regions) if region == net]
    if not regions:
        raise ValueError(f"no region on {net}")
    return sum(width * strip.w for width in regions), sum(2 * (width + strip.w) for width in regions)


def top_strip(gate):
    strips = [pair[1] for pair in switches.topswitch_columns()
              if pair[1] is not None and "TOP" in pair[1].regions and set(pair[1].gates) == {gate}]
    assert len(strips) == 1
    return strips[0]


def msw_strip():
    return top_strip("G")


@pytest.mark.parametrize("name, gate, net, area, perimeter", [
    ("MSW", "G", "TOP", "ad", "pd"), ("MSW", "G", "VCM", "as", "ps"),
    ("MT", "VT", "TOP", "as", "ps"), ("MT", "VT", "CN", "ad", "pd"),
])
def test_top_junctions_match_the_schematic(tech, name, gate, net, area, perimeter):
    parameters = instance_parameters(SCHEMATIC.read_text(), name)
    drawn_area, drawn_perimeter = junction(tech, top_strip(gate), net)
    assert parameters[area] == pytest.approx(drawn_area, abs=1e-6)
    assert parameters[perimeter] == pytest.approx(drawn_perimeter, abs=1e-6)


def test_only_msw_and_mt_touch_top():
    gates = sorted(tuple(sorted(set(pair[1].gates))) for pair in switches.topswitch_columns()
                   if pair[1] is not None and "TOP" in pair[1].regions)
    assert gates == [("G",), ("VT",)]


def top_devices():
    """Gate and the two regions of every finger of the top switch."""
    found = []
    for pair in switches.topswitch_columns():
        for strip in pair[:2]:
            if strip is not None:
                found += [(gate, strip.regions[i], strip.regions[i + 1]) for i, gate in enumerate(strip.gates)]
    return found


def test_follower_gate_is_passed_only_while_g_is_up():
    # MT may pull the boot plate only after G has risen, so its gate VT is
    # reached from VX through a device gated by G, and held at CN until H
    # falls.
    touching = sorted((gate, a if b == "VT" else b) for gate, a, b in top_devices() if "VT" in (a, b))
    assert touching == [("G", "VX"), ("H", "CN")]
    assert sorted((a, b) for gate, a, b in top_devices() if gate == "VT") == [("CN", "TOP"), ("VSS", "VSS")]


def test_gate_pull_down_is_released_by_h():
    # G is held at CN until H has turned MP2 on, so it never floats at the
    # rising edge of SAMPLE_TOP.
    stack = [(gate, a, b) for gate, a, b in top_devices() if "G" in (a, b) and gate == "VDD"]
    assert stack == [("VDD", None, "G")]
    assert ("H", "CN", None) in top_devices()


def test_vx_drives_mn5_and_not_mt():
    gated = sorted((a, b) for gate, a, b in top_devices() if gate == "VX")
    assert ("CN", "H") in gated
    assert all("TOP" not in pair for pair in gated)


def test_top_sits_on_the_inner_region_only(tech):
    strip = msw_strip()
    assert strip.regions == ["VCM", "TOP", "VCM"]


def test_narrower_top_region_does_not_route(tech, monkeypatch):
    monkeypatch.setattr(switches, "TOP_REGION", 0.45)
    with pytest.raises(MiltileError, match="closer than"):
        switches.draw_topswitch(Canvas(tech))


def test_schematic_without_the_instance_or_value_fails(tech):
    text = SCHEMATIC.read_text()
    with pytest.raises(ValueError, match="no instance"):
        instance_parameters(text, "MSWX")
    garbled = instance_parameters(re.sub(r"^ad=.*$", "ad=one", text, count=1, flags=re.M), "MSW")
    assert "ad" not in garbled
    with pytest.raises(ValueError, match="no region"):
        junction(tech, msw_strip(), "CP")


# ----------------------------------------------------------------------
#  Schematic sizes from the table
# ----------------------------------------------------------------------
from blocks.cdac6 import schematic  # noqa: E402


@pytest.mark.parametrize("cell", sorted(schematic.NAMED))
def test_committed_schematics_carry_the_table(cell):
    text = (ROOT / "xschem" / f"{cell}.sch").read_text()
    assert schematic.sized(cell, text) == text


def test_stale_width_is_rewritten():
    text = (ROOT / "xschem" / "cdac6_slice.sch").read_text()
    stale = re.sub(r"(name=MREFP\nW=)\S+", r"\g<1>2", text)
    assert stale != text
    assert schematic.sized("cdac6_slice", stale) == text


def test_gate_device_takes_its_gate_size():
    assert schematic.size_of("cdac6_slice", "MNGB_N2") == ("nfet_01v8", 0.84, 0.15, 1)
    assert schematic.size_of("cdac6_slice", "MPG_N2") == ("nfet_01v8", 0.42, 0.15, 1)


def test_gate_device_takes_the_length_of_its_side():
    assert schematic.size_of("cdac6_slice", "MDBL_N1") == ("nfet_01v8", 0.42, 1.35, 1)
    assert schematic.size_of("cdac6_slice", "MDBL_N2") == ("nfet_01v8", 0.42, 1.35, 1)
    assert schematic.size_of("cdac6_slice", "MDBL_P") == ("pfet_01v8", 0.84, 0.15, 1)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("name=MREFP\n", "name=MREFX\n"), "no size in the table for MREFX"),
    (lambda text: text.replace("name=MREN_P1\n", "name=MQQ_P1\n"), "no size in the table for MQQ_P1"),
    (lambda text: text.replace("sky130_fd_pr/pfet_01v8.sym} 240 -300", "sky130_fd_pr/pfet_01v8_lvt.sym} 240 -300"),
     "drawn as pfet_01v8_lvt"),
    (lambda text: re.sub(r"(name=MREFN\n)W=\S+\n", r"\1", text), "0 lines of W"),
    (lambda text: re.sub(r"^C \{sky130_fd_pr.*?^\}$", "", text, flags=re.S | re.M), "no devices"),
])
def test_schematic_the_table_cannot_size_fails(edit, message):
    text = edit((ROOT / "xschem" / "cdac6_slice.sch").read_text())
    with pytest.raises(MiltileError, match=message):
        schematic.sized("cdac6_slice", text)


# ----------------------------------------------------------------------
#  Slice sequence, one gate delay a step
# ----------------------------------------------------------------------
FUNCTIONS = {
    "inv":  lambda values: not values[0],
    "nand": lambda values: not all(values),
    "nor":  lambda values: not any(values),
}


def slice_steps(nets, changes, steps=40):
    """Nets of the slice after each gate delay, from a settled state."""
    nets = dict(nets)
    nets.update(changes)
    trace = []
    for _ in range(steps):
        nets = {**nets, **{output: FUNCTIONS[function]([nets[name] for name in inputs])
                           for function, inputs, output, *_ in switches.SLICE_GATES}}
        trace.append(dict(nets))
    return trace


def settled(sample, d):
    nets = {output: False for _, _, output, *_ in switches.SLICE_GATES}
    nets.update(SAMPLE=sample, D=d)
    return slice_steps(nets, {})[-1]


def drives(nets):
    return {"VIN": nets["TGN"] or not nets["TGP"], "VREFP": not nets["PG"], "VREFN": nets["NG"]}


@pytest.mark.parametrize("d", [False, True])
def test_settled_slice_drives_one_source(d):
    assert [name for name, on in drives(settled(True, d)).items() if on] == ["VIN"]
    assert [name for name, on in drives(settled(False, d)).items() if on] == ["VREFP" if d else "VREFN"]


@pytest.mark.parametrize("d", [False, True])
@pytest.mark.parametrize("sample", [False, True])
def test_plate_is_driven_through_either_edge_of_sample(sample, d):
    trace = slice_steps(settled(not sample, d), {"SAMPLE": sample})
    for nets in trace:
        on = drives(nets)
        assert any(on.values())
        assert not (on["VREFP"] and on["VREFN"])
    assert drives(trace[-1]) == drives(settled(sample, d))


@pytest.mark.parametrize("d", [False, True])
def test_vin_gate_closes_before_the_reference_opens(d):
    reference = "VREFP" if d else "VREFN"
    trace = slice_steps(settled(False, d), {"SAMPLE": True})
    closed = next(step for step, nets in enumerate(trace) if drives(nets)["VIN"])
    opened = next(step for step, nets in enumerate(trace) if not drives(nets)[reference])
    assert opened - closed >= 2


@pytest.mark.parametrize("d", [False, True])
def test_conversion_step_never_shorts_the_references(d):
    for nets in slice_steps(settled(False, d), {"D": not d}):
        assert drives(nets)["VIN"] is False
        assert not (drives(nets)["VREFP"] and drives(nets)["VREFN"])
