# ----------------------------------------------------------------------
#  pair.py            matched pairs and mirrors in common centroid
# ----------------------------------------------------------------------
import math
from dataclasses import dataclass, field

from . import guard, mos, route, via
from .draw import Canvas
from .tech import MiltileError

SOURCES = ("common", "split")


@dataclass
class Row:
    cell: object
    devices: list
    gates: list
    regions: list
    gate_x: list
    ring: object
    tracks: dict
    pitch: float
    nets: dict = field(default_factory=dict)


# ----------------------------------------------------------------------
#  Parameter checks
# ----------------------------------------------------------------------
def _check_kit(tech, kit):
    if kit is None:
        return
    mos.model_limits(kit)
    if kit != tech.kit:
        raise MiltileError(f"kit '{kit}' differs from the canvas kit '{tech.kit}'")


def _whole(name, value, least):
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise MiltileError(f"{name} must be a whole number of at least {least}, got {value!r}")
    return value


def _body(kind, body):
    if kind not in mos.KINDS:
        raise MiltileError(f"unknown device {kind}: miltile draws {', '.join(mos.KINDS)}")
    if body is not None:
        return body
    return "VSS" if mos.KINDS[kind]["polarity"] == "n" else "VDD"


# ----------------------------------------------------------------------
#  Finger patterns
# ----------------------------------------------------------------------
def centroid_sequence(counts):
    """Device index of every finger, mirror symmetric about the row centre.

    Each device gives half its fingers to each side. Within one half the
    fingers go in drain-sharing pairs, dealt in turn; a device with an odd
    half count gives its odd finger to the row end or to the centre, so at
    most two devices may have one.
    """
    for count in counts:
        if isinstance(count, bool) or not isinstance(count, int) or count < 2 or count % 2:
            raise MiltileError(f"finger count {count!r} cannot be split evenly about the centre "
                               f"(counts {list(counts)})")
    halves = [count // 2 for count in counts]
    odd = [index for index, half in enumerate(halves) if half % 2]
    if len(odd) > 2:
        raise MiltileError(f"finger counts {list(counts)} give {len(odd)} devices an odd half, "
                           f"and one row has room for two")
    end = odd[0] if len(odd) == 2 else None
    centre = odd[-1] if odd else None

    left = [] if end is None else [end]
    pairs = [half // 2 for half in halves]
    while any(pairs):
        for index, remaining in enumerate(pairs):
            if remaining:
                left += [index, index]
                pairs[index] -= 1
    if centre is not None:
        left.append(centre)
    return left + left[::-1]


def row_nets(sequence, nets, sources, dummies, body):
    """Gate and region nets of a finger sequence, with dummies.

    nets maps a device to its (gate, drain, source) nets. Where two devices
    meet, the region between them is a source; split sources put a dummy
    gate on the body between the two.
    """
    if sources not in SOURCES:
        raise MiltileError(f"sources must be {' or '.join(SOURCES)}, got {sources!r}")
    runs = []
    for device in sequence:
        if runs and runs[-1][0] == device:
            runs[-1][1] += 1
        else:
            runs.append([device, 1])
    if len(runs) < 2:
        raise MiltileError(f"a row needs at least two devices, got the sequence {list(sequence)}")

    devices, regions = [], []
    for index, (device, length) in enumerate(runs):
        gate, drain, source = nets[device]
        first, last = index == 0, index == len(runs) - 1
        if not (first or last) and length % 2:
            raise MiltileError(f"run of {length} fingers of device {device} inside the row leaves a finger "
                               f"without a drain (sequence {list(sequence)})")
        names = []
        for position in range(length + 1):
            from_source = length - position if first else position
            names.append(source if from_source % 2 == 0 else drain)
        if first:
            regions += names
        elif sources == "split":
            devices.append(None)
            regions += names
        else:
            regions += names[1:]
        devices += [device] * length

    # A drain shared by the two centre fingers is split by a dummy, so the
    # end and centre devices of an odd half each get the same drain count.
    middle = len(devices) // 2
    centre = devices[middle] if len(devices) % 2 == 0 else None
    if centre is not None and devices[middle - 1] == centre and regions[middle] == nets[centre][1]:
        devices.insert(middle, None)
        regions.insert(middle, regions[middle])

    gates = [None if device is None else nets[device][0] for device in devices]
    gates = [body if gate is None else gate for gate in gates]
    devices = [None] * dummies + devices + [None] * dummies
    gates = [body] * dummies + gates + [body] * dummies
    regions = [body] * dummies + regions + [body] * dummies
    return devices, gates, regions


# ----------------------------------------------------------------------
#  Row geometry
# ----------------------------------------------------------------------
def _even(tech, value):
    return math.ceil(value / (2 * tech.grid) - 1e-9) * 2 * tech.grid


def row_pitch(tech, l):
    """Region width that keeps every gate item clear of every region item.

    Gate pins, dummy straps and their stubs sit at the gate centres, region
    pins and straps at the region centres, so half a pitch must hold a
    pad's width and one spacing on every layer.
    """
    rule = mos.rules(tech)
    scratch = Canvas(tech)
    pads = via.via_stack(scratch, scratch.cell("probe"), 0.0, 0.0, "li1", "met2")
    landing = route.land(scratch, scratch.cell("probe"), 0.0, 0.0)
    contact_w, _ = mos.gate_contact_size(tech)
    widest = {layer: box[2] - box[0] for layer, box in pads.items()}
    widest["li1"] = max(widest["li1"], rule.licon)
    widest["met1"] = max(widest["met1"], rule.met1_pad)
    widest["met2"] = max(widest["met2"], landing[2] - landing[0])
    spaces = {"li1": tech.rule("li.3"), "met1": tech.rule("m1.2"), "met2": tech.rule("m2.2")}
    half_pitch = max(widest[layer] + spaces[layer] for layer in spaces)
    probe = mos.Strip("nfet_01v8", 1.0, l, ["G"] * 2, ["S", "D", "S"])
    contacted = max(mos.region_widths(tech, probe))
    return _even(tech, max(2 * half_pitch - l, rule.poly_space + contact_w - l, contacted))


def _margin(tech):
    return tech.snap_up(2 * tech.rule("m1.2") + tech.rule("difftap.3"))


def draw_row(canvas, name, kind, w, l, sequence, nets, below, above, sources="common", dummies=1, body=None):
    """One diffusion row of interdigitated fingers in a tap ring.

    Every gate ends in a contact on its own net's side, every region is
    contacted, and each net runs on a met2 stub per pin to a met3 track
    outside the ring. below and above list the track nets from the ring
    outward, so mirrored nets on the two sides get equal routes. Dummy
    gates and body regions are strapped on met1 to the ring.
    """
    tech = canvas.tech
    body = _body(kind, body)
    mos.check_size(tech, kind, w, l)
    _whole("dummies", dummies, 0)
    rule = mos.rules(tech)
    devices, gates, regions = row_nets(sequence, nets, sources, dummies, body)
    side = {net: "below" for net in below}
    for net in above:
        if net in side:
            raise MiltileError(f"net {net} has a track on both sides")
        side[net] = "above"
    for net in set(gates + regions) - {body}:
        if net not in side:
            raise MiltileError(f"net {net} has no track")

    cell = canvas.cell(name, (kind, w, l, tuple(sequence), tuple(sorted(nets.items())), tuple(below),
                              tuple(above), sources, dummies, body))
    region_width = row_pitch(tech, l)
    strip = mos.Strip(kind, w, l, gates, regions, region_width=region_width)
    _, contact_h = mos.gate_contact_size(tech)
    offset = mos.contact_offset(tech, kind)
    rows = {"below": -offset, "above": w + offset}
    place = mos.draw_strip(canvas, cell, strip, 0.0, 0.0,
                           poly=(rows["below"] - contact_h / 2, rows["above"] + contact_h / 2))

    # gate contacts and pins
    shapes = {layer: {} for layer in ("li1", "met1", "met2")}

    def keep(net, pads):
        for layer, box in pads.items():
            if layer in shapes:
                shapes[layer].setdefault(net, []).append(box)

    for net, li in zip(regions, place.region_li):
        keep(net, {"li1": li})
    pins, straps = [], []
    middle = w / 2
    for net, gate_x in zip(gates, place.gate_x):
        x = tech.snap(gate_x)
        for row_side, y in rows.items():
            if net == body or side[net] == row_side:
                keep(net, {"li1": mos.gate_contact(canvas, cell, x, y)})
        if net == body:
            for row_side, y in rows.items():
                keep(net, via.via_stack(canvas, cell, x, y, "li1", "met1"))
                straps.append((x, y, row_side))
        else:
            pins.append((net, x, rows[side[net]]))
    for net, region_x in zip(regions, place.region_x):
        x = tech.snap(region_x)
        if net == body:
            keep(net, via.via_stack(canvas, cell, x, middle, "li1", "met1"))
            straps += [(x, middle, "below"), (x, middle, "above")]
        else:
            pins.append((net, x, middle))

    # ring, centred on the strip so both sides route alike
    box = cell.bbox()
    reach = max(middle - box.bottom * tech.dbu, box.top * tech.dbu - middle)
    extent = (box.left * tech.dbu, middle - reach, box.right * tech.dbu, middle + reach)
    kind_of_ring = "ptap" if mos.KINDS[kind]["polarity"] == "n" else "ntap"
    ring = guard.guard_ring(canvas, cell, extent, kind_of_ring, spacing=_margin(tech))
    for side_box in _ring_sides(ring):
        shapes["met1"].setdefault(body, []).append(side_box)
    strap_width = max(rule.met1_pad, rule.met1_width)
    for x, y, row_side in straps:
        end = ring.outer[1] + ring.width / 2 if row_side == "below" else ring.outer[3] - ring.width / 2
        strap = (x - strap_width / 2, min(y, end), x + strap_width / 2, max(y, end))
        canvas.box(cell, "met1", *strap)
        shapes["met1"][body].append(strap)

    # tracks on both sides, all of one length
    width = route.track_width(tech)
    pitch = route.track_pitch(tech)
    space = tech.rule("m3.2")
    tracks = {}
    for index, net in enumerate(below):
        tracks[net] = tech.snap(ring.outer[1] - space - width / 2 - index * pitch)
    for index, net in enumerate(above):
        tracks[net] = tech.snap(ring.outer[3] + space + width / 2 + index * pitch)
    port_x = ring.outer[0]
    low, high = route.track_span(tech, [port_x, ring.outer[2]])

    # stubs
    stub = tech.rule("m2.1")
    for net, x, y in pins:
        keep(net, via.via_stack(canvas, cell, x, y, "li1", "met2"))
        keep(net, {"met2": route.land(canvas, cell, x, tracks[net])})
        stub_box = (x - stub / 2, min(y, tracks[net]), x + stub / 2, max(y, tracks[net]))
        canvas.box(cell, "met2", *stub_box)
        keep(net, {"met2": stub_box})
    for net, y in tracks.items():
        canvas.box(cell, "met3", low, y - width / 2, high, y + width / 2)
        canvas.pin(cell, "met3", net, port_x, y, width)
    canvas.pin(cell, "met1", body, tech.snap(ring.outer[0] + ring.width / 2),
               tech.snap((ring.outer[1] + ring.outer[3]) / 2), ring.width)

    route.check_spacing(shapes["li1"], tech.rule("li.3"), "li1")
    route.check_spacing(shapes["met1"], tech.rule("m1.2"), "met1")
    route.check_spacing(shapes["met2"], tech.rule("m2.2"), "met2")
    return Row(cell, devices, gates, regions, [tech.snap(x) for x in place.gate_x], ring, tracks,
               round(region_width + l, 6), dict(nets))


def _ring_sides(ring):
    x1, y1, x2, y2 = ring.outer
    i1, j1, i2, j2 = ring.inner
    return [(x1, y1, x2, j1), (x1, j2, x2, y2), (x1, y1, i1, y2), (i2, y1, x2, y2)]


# ----------------------------------------------------------------------
#  Pair
# ----------------------------------------------------------------------
def pair(canvas, name: str = "pair", *, kind: str = "nfet_01v8", w: float = 1.0, l: float = 0.15,
         fingers: int = 2, sources: str = "common", dummies: int = 1, body: str | None = None,
         kit: str | None = None) -> Row:
    """Two matched devices A and B, fingers per device, in one ABBA row.

    Gates GA and GB and drains DA and DB leave on mirrored tracks, A below
    and B above. Sources are one net S, or SA and SB apart.
    """
    _check_kit(canvas.tech, kit)
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 2 or fingers % 2:
        raise MiltileError(f"fingers per device = {fingers!r} cannot make the ABBA pattern, "
                           f"which needs an even count of at least 2")
    if sources not in SOURCES:
        raise MiltileError(f"sources must be {' or '.join(SOURCES)}, got {sources!r}")
    mos.check_size(canvas.tech, kind, w, l)
    if sources == "common":
        nets = {"A": ("GA", "DA", "S"), "B": ("GB", "DB", "S")}
        below, above = ["GA", "DA", "S"], ["GB", "DB"]
    else:
        nets = {"A": ("GA", "DA", "SA"), "B": ("GB", "DB", "SB")}
        below, above = ["GA", "DA", "SA"], ["GB", "DB", "SB"]
    sequence = ["AB"[index] for index in centroid_sequence([fingers, fingers])]
    return draw_row(canvas, name, kind, w, l, sequence, nets, below, above, sources, dummies, body)


# ----------------------------------------------------------------------
#  Mirror
# ----------------------------------------------------------------------
def mirror(canvas, name: str = "mirror", *, kind: str = "nfet_01v8", w: float = 1.0, l: float = 0.5,
           ratios: list = (2, 4), diode: bool = True, dummies: int = 1, body: str | None = None,
           kit: str | None = None) -> Row:
    """Devices on one gate G and source S, ratios in fingers, in common centroid.

    Device 0 is the reference; with diode its drain is G itself, and the
    other drains are D1, D2 and so on (D0 too without diode).
    """
    _check_kit(canvas.tech, kit)
    try:
        ratios = list(ratios)
    except TypeError:
        raise MiltileError(f"ratios must be a list of finger counts, got {ratios!r}") from None
    if len(ratios) < 2:
        raise MiltileError(f"a mirror needs at least two devices, got ratios {ratios!r}")
    mos.check_size(canvas.tech, kind, w, l)
    sequence = centroid_sequence(ratios)
    nets = {}
    for index in range(len(ratios)):
        drain = "G" if diode and index == 0 else f"D{index}"
        nets[index] = ("G", drain, "S")
    drains = [nets[index][1] for index in range(len(ratios)) if nets[index][1] != "G"]
    return draw_row(canvas, name, kind, w, l, sequence, nets, ["G", "S"], drains, "common", dummies, body)
