# ----------------------------------------------------------------------
#  route.py           pin stubs on met2 and channel tracks on met3
# ----------------------------------------------------------------------
import math
from collections import defaultdict
from dataclasses import dataclass

from .tech import MiltileError
from .via import via_stack


@dataclass(frozen=True)
class Pin:
    net: str
    x: float
    y: float
    layer: str = "li1"


def track_width(tech):
    width = max(tech.rule("m3.1"), tech.rule("via2.1a_a") + 2 * tech.rule("m3.4"))
    return math.ceil(width / (2 * tech.grid) - 1e-9) * 2 * tech.grid


def track_pitch(tech):
    return round(track_width(tech) + tech.rule("m3.2"), 6)


def gap(first, second):
    """Euclidean distance between two boxes, 0 when they touch or overlap."""
    dx = max(0.0, second[0] - first[2], first[0] - second[2])
    dy = max(0.0, second[1] - first[3], first[1] - second[3])
    return math.hypot(dx, dy)


def check_spacing(shapes, space, layer):
    """Raise when boxes of different nets on one layer come closer than space."""
    items = [(net, box) for net, boxes in shapes.items() for box in boxes]
    for i, (net_a, box_a) in enumerate(items):
        for net_b, box_b in items[i + 1:]:
            if net_a != net_b and gap(box_a, box_b) < space - 1e-9:
                raise MiltileError(f"{layer} of {net_a} at {tuple(round(v, 3) for v in box_a)} is closer than "
                                   f"{space} um to {net_b} at {tuple(round(v, 3) for v in box_b)}")


def stub_clearance(tech):
    """Centre distance at which two met2 stubs with via pads never clash."""
    pad = tech.rule("via2.1a_a") + 2 * tech.rule("via2.5")
    return pad + tech.rule("m2.2")


def track_span(tech, xs):
    """Drawn extent of a track over XS, long enough for the met3 area rule."""
    width = track_width(tech)
    low, high = min(xs) - width / 2, max(xs) + width / 2
    shortfall = tech.snap_up(tech.rule("m3.6") / width) - (high - low)
    if shortfall > 0:
        grow = tech.snap_up(shortfall / 2)
        low, high = low - grow, high + grow
    return low, high


def plan_tracks(tech, pins, channel_bottom, preferred=(), ports=(), port_x=None):
    """Track index of every net, nets sharing a track where they do not overlap.

    A stub from a pin above the channel runs down to its track and one from
    below runs up, so where two such pins of different nets nearly share an
    x, the lower pin's net must take a lower track.
    """
    preferred = list(preferred)
    nets = list(dict.fromkeys(preferred + sorted({pin.net for pin in pins} - set(preferred))))
    below = defaultdict(set)
    clearance = stub_clearance(tech)
    upper = [pin for pin in pins if pin.y > channel_bottom]
    lower = [pin for pin in pins if pin.y <= channel_bottom]
    for top in upper:
        for bottom in lower:
            if top.net != bottom.net and abs(top.x - bottom.x) < clearance:
                below[top.net].add(bottom.net)

    # extents along the channel, ports reaching the port edge
    half = tech.rule("m3.2") / 2
    spans = {}
    for net in nets:
        xs = [pin.x for pin in pins if pin.net == net]
        if net in ports and port_x is not None:
            xs.append(port_x)
        low, high = track_span(tech, xs)
        spans[net] = (low - half, high + half)

    placed, tracks, used = set(), {}, defaultdict(list)
    while len(placed) < len(nets):
        ready = [net for net in nets if net not in placed and below[net] <= placed]
        if not ready:
            stuck = [net for net in nets if net not in placed]
            raise MiltileError(f"no track order keeps the stubs of {', '.join(stuck)} apart")
        net = ready[0]
        track = max((tracks[other] + 1 for other in below[net]), default=0)
        low, high = spans[net]
        while any(low < other_high and other_low < high for other_low, other_high in used[track]):
            track += 1
        tracks[net] = track
        used[track].append(spans[net])
        placed.add(net)
    return tracks


def land(canvas, cell, x, y):
    """via2 onto a track; the track itself is the met3 enclosure."""
    tech = canvas.tech
    cut = tech.rule("via2.1a_a")
    canvas.centred_box(cell, "via2", x, y, cut, cut)
    wide = cut + 2 * tech.rule("via2.5")
    narrow = cut + 2 * tech.rule("via2.4")
    return canvas.centred_box_um(cell, "met2", x, y, narrow, wide)


@dataclass
class Channel:
    tracks: dict
    ports: dict


def route(canvas, cell, pins, channel_bottom, ports=None, port_x=None, order=None, obstacles=None):
    """Connect pins of one net by met2 stubs to a met3 track each.

    Tracks are stacked upward from channel_bottom. Nets in ports get a
    track that reaches port_x and a met3 pin label there. obstacles maps
    a layer to {net: [boxes]} already drawn, for the spacing check.
    """
    tech = canvas.tech
    ports = set(ports or ())
    by_net = defaultdict(list)
    for pin in pins:
        by_net[pin.net].append(pin)
    for net, members in by_net.items():
        if len(members) < 2 and net not in ports:
            raise MiltileError(f"net {net} has a single pin and is not a port")
    missing = ports - set(by_net)
    if missing:
        raise MiltileError(f"ports without pins: {', '.join(sorted(missing))}")

    width = track_width(tech)
    pitch = track_pitch(tech)
    indices = plan_tracks(tech, pins, channel_bottom, order or (), ports, port_x)
    tracks = {net: tech.snap(channel_bottom + width / 2 + index * pitch) for net, index in indices.items()}

    shapes = {"met1": defaultdict(list), "met2": defaultdict(list), "met3": defaultdict(list)}
    for layer, by_layer in (obstacles or {}).items():
        for net, boxes in by_layer.items():
            shapes[layer][net].extend(boxes)

    stub = tech.rule("m2.1")
    landed = defaultdict(list)
    reach = tech.rule("via2.1a_a") + tech.rule("via2.2")
    pad_h = tech.rule("via2.1a_a") + 2 * tech.rule("via2.5")
    for pin in pins:
        if pin.layer != "met2":
            pads = via_stack(canvas, cell, pin.x, pin.y, pin.layer, "met2")
            for layer in ("met1", "met2"):
                if layer in pads:
                    shapes[layer][pin.net].append(pads[layer])
        track_y = tracks[pin.net]
        # A stub close to a landing of its own net is bridged to it, so that
        # no two via2 cuts merge.
        near = [x for x in landed[pin.net] if abs(x - pin.x) < reach]
        if near:
            bridge = (min(near[0], pin.x) - stub / 2, track_y - pad_h / 2,
                      max(near[0], pin.x) + stub / 2, track_y + pad_h / 2)
            canvas.box(cell, "met2", *bridge)
            shapes["met2"][pin.net].append(bridge)
        else:
            landed[pin.net].append(pin.x)
            shapes["met2"][pin.net].append(land(canvas, cell, pin.x, track_y))
        low, high = sorted((pin.y, track_y))
        box = (pin.x - stub / 2, low, pin.x + stub / 2, high)
        canvas.box(cell, "met2", *box)
        shapes["met2"][pin.net].append(box)

    for net, members in by_net.items():
        xs = [pin.x for pin in members]
        if net in ports:
            if port_x is None:
                raise MiltileError("ports need port_x")
            xs.append(port_x)
        y = tracks[net]
        low, high = track_span(tech, xs)
        box = (low, y - width / 2, high, y + width / 2)
        canvas.box(cell, "met3", *box)
        shapes["met3"][net].append(box)
        if net in ports:
            canvas.pin(cell, "met3", net, port_x, y, width)

    check_spacing(shapes["met1"], tech.rule("m1.2"), "met1")
    check_spacing(shapes["met2"], tech.rule("m2.2"), "met2")
    check_spacing(shapes["met3"], tech.rule("m3.2"), "met3")
    top = channel_bottom + (max(indices.values()) + 1) * pitch - tech.rule("m3.2")
    return Channel(tracks, {net: (port_x, tracks[net]) for net in ports}), top
