# ----------------------------------------------------------------------
#  test_pair.py       pairs and mirrors read back from their GDS
# ----------------------------------------------------------------------
from statistics import mean

import klayout.db as kdb
import pytest

from miltile import guard, pair
from miltile.draw import Canvas
from miltile.tech import MiltileError

CONDUCTORS = ("diff", "tap", "poly", "licon1", "li1", "mcon", "met1", "via", "met2", "via2", "met3")
JOINS = (("sd", "licon1"), ("tap", "licon1"), ("poly", "licon1"), ("licon1", "li1"), ("li1", "mcon"),
         ("mcon", "met1"), ("met1", "via"), ("via", "met2"), ("met2", "via2"), ("via2", "met3"))


class ReadBack:
    """Nets, gates and pins of one cell read again from a GDS file."""

    def __init__(self, tech, path, name):
        self.tech = tech
        self.layout = kdb.Layout()
        self.layout.read(str(path))
        self.cell = self.layout.cell(name)
        self.net = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(self.layout, self.cell, []))
        self.layers = {}
        for layer in CONDUCTORS:
            index = self.layout.layer(*tech.layer(layer))
            self.layers[layer] = self.net.make_layer(index, layer)
        self.layers["sd"] = self.layers["diff"] - self.layers["poly"]
        self.net.register(self.layers["sd"], "sd")
        for layer in CONDUCTORS[1:] + ("sd",):
            self.net.connect(self.layers[layer])
        for first, second in JOINS:
            self.net.connect(self.layers[first], self.layers[second])
        self.net.extract_netlist()

        diff = self.region("diff")
        self.gates = (self.region("poly") & diff).merged()
        self.sd = (diff - self.region("poly")).merged()

    def region(self, layer, purpose="drawing"):
        index = self.layout.find_layer(*self.tech.layer(layer, purpose))
        return kdb.Region() if index is None else kdb.Region(self.cell.begin_shapes_rec(index))

    def probe(self, layer, x, y):
        found = self.net.probe_net(self.layers[layer], kdb.DPoint(x, y))
        return None if found is None else found.cluster_id

    def pins(self, layer):
        index = self.layout.find_layer(*self.tech.layer(layer, "pin"))
        found = {}
        for shape in self.cell.shapes(index).each(kdb.Shapes.STexts):
            text = shape.text
            found[text.string] = self.probe(layer, text.x * self.layout.dbu, text.y * self.layout.dbu)
        return found

    def fingers(self):
        """(x, w, l, gate net, nets of the diffusion either side) of every gate."""
        dbu = self.layout.dbu
        found = []
        for gate in self.gates.each():
            box = gate.bbox()
            x, y = box.center().x * dbu, box.center().y * dbu
            sides = set()
            for other in self.sd.each():
                near = other.bbox()
                if near.top >= box.top and near.bottom <= box.bottom and (near.right == box.left
                                                                         or near.left == box.right):
                    centre = near.center()
                    sides.add(self.probe("sd", centre.x * dbu, centre.y * dbu))
            found.append((x, box.height() * dbu, box.width() * dbu, self.probe("poly", x, y), sides))
        return sorted(found, key=lambda finger: finger[0])

    def centre(self):
        box = self.region("tap").bbox()
        return (box.left + box.right) / 2 * self.layout.dbu

    def pitch(self):
        xs = [finger[0] for finger in self.fingers()]
        return min(b - a for a, b in zip(xs, xs[1:]))

    def met_area(self, layer, net_id):
        circuit = self.net.netlist().circuit_by_name(self.cell.name)
        net = next(net for net in circuit.each_net() if net.cluster_id == net_id)
        return self.net.shapes_of_net(net, self.layers[layer], True).area()


def written(tmp_path, tech, draw, name, **parameters):
    canvas = Canvas(tech)
    row = draw(canvas, name, **parameters)
    path = tmp_path / f"{name}.gds"
    canvas.write(path)
    return row, ReadBack(tech, path, name)


def centroid_problems(read, groups):
    """Devices whose finger centroid is off the cell centre by a tenth of a pitch."""
    centre, pitch = read.centre(), read.pitch()
    problems = []
    for label, xs in groups.items():
        offset = mean(xs) - centre
        if not xs or abs(offset) > pitch / 10:
            problems.append(f"{label} centroid {offset:+.3f} um off centre")
    return problems


def ring_problems(tech, read, ring):
    """check_ring on tap and li1; met1 is checked inside the ring band, as
    the dummy and body straps join it from the inside."""
    problems = []
    for layer in ("tap", "li1"):
        problems += guard.check_ring(read.layout, read.cell, tech.layer(layer), ring.inner)
    band = kdb.Region(kdb.Box(*(int(round(value / tech.dbu)) for value in ring.outer)))
    band -= kdb.Region(kdb.Box(*(int(round(value / tech.dbu)) for value in ring.inner)))
    if not guard.ring_closed(read.region("met1") & band):
        problems.append("met1 ring is not closed")
    return problems


def pair_groups(read):
    pins = read.pins("met3")
    return {device: [x for x, _, _, gate, _ in read.fingers() if gate == pins[f"G{device}"]] for device in "AB"}


def drain_groups(read, drains):
    pins = read.pins("met3")
    ring = read.pins("met1")["VSS"]
    return {drain: [x for x, _, _, gate, sides in read.fingers() if pins[drain] in sides and gate != ring]
            for drain in drains}


# ----------------------------------------------------------------------
#  Pair
# ----------------------------------------------------------------------
PAIRS = [
    dict(kind="nfet_01v8", w=1.0, l=0.15, fingers=2, sources="common"),
    dict(kind="nfet_01v8", w=1.0, l=0.15, fingers=4, sources="split"),
    dict(kind="pfet_01v8", w=2.0, l=0.35, fingers=6, sources="common", dummies=2),
    dict(kind="nfet_01v8_lvt", w=0.42, l=0.15, fingers=2, sources="split"),
    dict(kind="pfet_01v8_lvt", w=0.84, l=0.35, fingers=8, sources="split", dummies=0),
]


@pytest.mark.parametrize("parameters", PAIRS, ids=lambda p: f"{p['kind']}-{p['fingers']}-{p['sources']}")
def test_pair_reads_back(tmp_path, tech, parameters):
    row, read = written(tmp_path, tech, pair.pair, "pair", **parameters)
    fingers = read.fingers()
    pins = read.pins("met3")
    ring_net = "VSS" if parameters["kind"].startswith("n") else "VDD"
    sources = ["S"] if parameters["sources"] == "common" else ["SA", "SB"]
    assert set(pins) == {"GA", "GB", "DA", "DB", *sources}
    assert set(read.pins("met1")) == {ring_net}

    # sizes
    for _, w, l, _, _ in fingers:
        assert (w, l) == pytest.approx((parameters["w"], parameters["l"]))
    groups = pair_groups(read)
    assert [len(groups["A"]), len(groups["B"])] == [parameters["fingers"]] * 2
    dummies = parameters.get("dummies", 1)
    sequence = pair.centroid_sequence([parameters["fingers"]] * 2)
    boundaries = sum(a != b for a, b in zip(sequence, sequence[1:]))
    inner_dummies = (boundaries if parameters["sources"] == "split" else 0) + parameters["fingers"] // 2 % 2
    ring = read.probe("tap", row.ring.outer[0] + row.ring.width / 2, row.ring.outer[1] + row.ring.width / 2)
    assert ring == read.pins("met1")[ring_net]
    assert sum(gate == ring for _, _, _, gate, _ in fingers) == 2 * dummies + inner_dummies

    # every finger has one drain of its own device and one source
    for device in "AB":
        for _, _, _, gate, sides in fingers:
            if gate == pins[f"G{device}"]:
                source = pins["S"] if "S" in pins else pins[f"S{device}"]
                assert sides == {pins[f"D{device}"], source}

    assert centroid_problems(read, groups) == []


def test_split_sources_are_two_nets(tmp_path, tech):
    _, read = written(tmp_path, tech, pair.pair, "split", sources="split", fingers=4)
    pins = read.pins("met3")
    assert pins["SA"] != pins["SB"]
    diffusion_nets = {read.probe("sd", box.center().x * tech.dbu, box.center().y * tech.dbu)
                      for box in (polygon.bbox() for polygon in read.sd.each())}
    assert diffusion_nets == {pins["SA"], pins["SB"], pins["DA"], pins["DB"], read.pins("met1")["VSS"]}


def test_common_source_is_one_net(tmp_path, tech):
    _, read = written(tmp_path, tech, pair.pair, "common", sources="common", fingers=4)
    pins = read.pins("met3")
    diffusion_nets = {read.probe("sd", box.center().x * tech.dbu, box.center().y * tech.dbu)
                      for box in (polygon.bbox() for polygon in read.sd.each())}
    assert diffusion_nets == {pins["S"], pins["DA"], pins["DB"], read.pins("met1")["VSS"]}


def test_bridged_sources_are_caught(tmp_path, tech):
    canvas = Canvas(tech)
    row = pair.pair(canvas, "bridged", sources="split", fingers=2)
    x = row.ring.outer[0]
    canvas.box(row.cell, "met3", x - 0.2, row.tracks["SA"], x + 0.2, row.tracks["SB"])
    canvas.write(tmp_path / "bridged.gds")
    pins = ReadBack(tech, tmp_path / "bridged.gds", "bridged").pins("met3")
    assert pins["SA"] == pins["SB"]


@pytest.mark.parametrize("fingers", [2, 4, 6])
@pytest.mark.parametrize("sources", ["common", "split"])
def test_a_and_b_routes_match(tmp_path, tech, fingers, sources):
    _, read = written(tmp_path, tech, pair.pair, "matched", sources=sources, fingers=fingers)
    pins = read.pins("met3")
    for layer in ("sd", "li1", "met1", "met2", "met3"):
        for first, second in (("GA", "GB"), ("DA", "DB")):
            assert read.met_area(layer, pins[first]) == read.met_area(layer, pins[second]), (layer, first)


def test_shifted_pattern_fails_the_centroid_check(tmp_path, tech):
    canvas = Canvas(tech)
    nets = {"A": ("GA", "DA", "S"), "B": ("GB", "DB", "S")}
    pair.draw_row(canvas, "shifted", "nfet_01v8", 1.0, 0.15, list("AABB"), nets,
                  ["GA", "DA", "S"], ["GB", "DB"])
    canvas.write(tmp_path / "shifted.gds")
    read = ReadBack(tech, tmp_path / "shifted.gds", "shifted")
    groups = pair_groups(read)
    assert [len(groups["A"]), len(groups["B"])] == [2, 2]
    assert len(centroid_problems(read, groups)) == 2


@pytest.mark.parametrize("kind, sources", [("nfet_01v8", "common"), ("pfet_01v8", "split")])
def test_pair_rings_are_closed(tmp_path, tech, kind, sources):
    row, read = written(tmp_path, tech, pair.pair, "ringed", kind=kind, sources=sources)
    assert ring_problems(tech, read, row.ring) == []
    assert read.region("tap").merged().count() == 1
    if kind.startswith("p"):
        pdiff = read.region("diff") & read.region("psdm")
        assert (pdiff.sized(int(round(tech.rule("difftap.8") / tech.dbu))) - read.region("nwell")).is_empty()


@pytest.mark.parametrize("parameters, message", [
    (dict(fingers=3), "fingers per device = 3 cannot make the ABBA pattern"),
    (dict(fingers=1), "fingers per device = 1 cannot make the ABBA pattern"),
    (dict(fingers=0), "fingers per device = 0 cannot make the ABBA pattern"),
    (dict(l=0.145), "L = 0.145 um is below the kit minimum of 0.15"),
    (dict(kind="pfet_01v8_lvt", l=0.3), "L = 0.3 um is below the kit minimum of 0.35"),
    (dict(w=0.41), "W = 0.41 um per finger is below the kit minimum of 0.42"),
    (dict(kit="nokit"), "unknown kit 'nokit'"),
    (dict(sources="shared"), "got 'shared'"),
    (dict(dummies=-1), "dummies must be a whole number of at least 0, got -1"),
    (dict(kind="nfet_5v0"), "unknown device nfet_5v0"),
])
def test_bad_pair_parameters_fail(tech, parameters, message):
    with pytest.raises(MiltileError, match=message):
        pair.pair(Canvas(tech), "bad", **parameters)


def test_smallest_legal_pair_passes(tech):
    pair.pair(Canvas(tech), "least", w=0.42, l=0.15, fingers=2, dummies=0)


# ----------------------------------------------------------------------
#  Mirror
# ----------------------------------------------------------------------
@pytest.mark.parametrize("ratios", [[2, 4], [4, 2], [2, 6], [6, 2], [4, 2, 4], [2, 8, 4]])
@pytest.mark.parametrize("diode", [True, False])
def test_mirror_ratios_read_back(tmp_path, tech, ratios, diode):
    row, read = written(tmp_path, tech, pair.mirror, "mirror", ratios=ratios, diode=diode, w=1.0, l=0.5)
    pins = read.pins("met3")
    drains = [("G" if diode and index == 0 else f"D{index}") for index in range(len(ratios))]
    assert set(pins) == {"G", "S", *drains}
    groups = drain_groups(read, drains)
    assert [len(groups[drain]) for drain in drains] == ratios
    for _, w, l, gate, sides in read.fingers():
        assert (w, l) == pytest.approx((1.0, 0.5))
        if gate != read.pins("met1")["VSS"]:
            assert gate == pins["G"] and pins["S"] in sides
    assert centroid_problems(read, groups) == []
    assert ring_problems(tech, read, row.ring) == []


@pytest.mark.parametrize("ratios, message", [
    ([2, 3], r"finger count 3 cannot be split evenly about the centre \(counts \[2, 3\]\)"),
    ([3, 2], r"finger count 3 cannot be split evenly about the centre \(counts \[3, 2\]\)"),
    ([2, 0], "finger count 0"),
    ([2], r"at least two devices, got ratios \[2\]"),
    ([2, 2, 2], r"finger counts \[2, 2, 2\] give 3 devices an odd half"),
    (4, "ratios must be a list of finger counts, got 4"),
])
def test_bad_mirror_ratios_fail(tech, ratios, message):
    with pytest.raises(MiltileError, match=message):
        pair.mirror(Canvas(tech), "bad", ratios=ratios)


@pytest.mark.parametrize("parameters, message", [
    (dict(l=0.145), "L = 0.145 um is below the kit minimum of 0.15"),
    (dict(w=0.41), "W = 0.41 um per finger is below the kit minimum of 0.42"),
    (dict(kit="nokit"), "unknown kit 'nokit'"),
])
def test_bad_mirror_sizes_fail(tech, parameters, message):
    with pytest.raises(MiltileError, match=message):
        pair.mirror(Canvas(tech), "bad", **parameters)


@pytest.mark.parametrize("sequence, message", [
    (list("ABBBA"), "run of 3 fingers of device B inside the row"),
    (list("AA"), "a row needs at least two devices"),
])
def test_rows_without_a_drain_per_finger_fail(sequence, message):
    nets = {"A": ("GA", "DA", "S"), "B": ("GB", "DB", "S")}
    with pytest.raises(MiltileError, match=message):
        pair.row_nets(sequence, nets, "common", 1, "VSS")


def test_centre_drain_is_split_by_a_dummy():
    nets = {"A": ("GA", "DA", "S"), "B": ("GB", "DB", "S")}
    devices, gates, regions = pair.row_nets(list("ABBA"), nets, "common", 0, "VSS")
    assert devices == ["A", "B", None, "B", "A"]
    assert gates == ["GA", "GB", "VSS", "GB", "GA"]
    assert regions == ["DA", "S", "DB", "DB", "S", "DA"]


def test_centroid_sequence_is_symmetric():
    for counts in ([2, 2], [4, 4], [6, 6], [2, 4], [4, 2], [4, 2, 4], [2, 8, 4]):
        sequence = pair.centroid_sequence(counts)
        assert sequence == sequence[::-1]
        assert [sequence.count(index) for index in range(len(counts))] == counts
