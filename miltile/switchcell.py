# ----------------------------------------------------------------------
#  switchcell.py      ringed P and N rows joined through a channel
# ----------------------------------------------------------------------
from dataclasses import dataclass

from . import guard, mos, route
from .tech import MiltileError


@dataclass
class SwitchCell:
    cell: object
    size: tuple
    rings: dict
    channel: object


def _margin(tech):
    # Pins, gate contacts and their pads keep this much from the ring's tap.
    return tech.snap_up(2 * tech.rule("m1.2") + tech.rule("difftap.3"))


def _columns(tech, pairs, gap):
    """Left edges of strip pairs, so that each P strip sits over its N strip."""
    lefts, x = [], 0.0
    for pair in pairs:
        lefts.append(x)
        x = tech.snap_up(x + max(mos.strip_width(tech, strip) for strip in pair if strip) + gap)
    return lefts


def _place_row(canvas, cell, strips, lefts, y, side):
    places, pins = [], []
    for strip, x in zip(strips, lefts):
        if strip is None:
            continue
        place, strip_pins = mos.contacted_strip(canvas, cell, strip, x, y, side)
        places.append(place)
        pins.extend(strip_pins)
    return places, pins


def _extent(places):
    return (min(p.extent[0] for p in places), min(p.extent[1] for p in places),
            max(p.extent[2] for p in places), max(p.extent[3] for p in places))


def _strap_supplies(canvas, cell, places, supply, ring, upward):
    rule = mos.rules(canvas.tech)
    for place in places:
        for net, li in zip(place.strip.regions, place.region_li):
            if net != supply or li is None:
                continue
            if upward:
                canvas.box(cell, "li1", li[0], li[1], li[2], ring.inner[3] + rule.li_width)
            else:
                canvas.box(cell, "li1", li[0], ring.inner[1] - rule.li_width, li[2], li[3])


def build(canvas, name, pairs, ports, vdd="VDD", vss="VSS", order=None):
    """Draw P strips in an n-tap ring over N strips in a p-tap ring.

    pairs holds (P strip, N strip) columns, either may be None. Every
    non-supply region and gate is a pin, joined by the router on met3
    tracks between the rings. Ports get a met3 label at the left edge.
    """
    tech = canvas.tech
    cell = canvas.cell(name)
    gap = tech.snap_up(max(tech.rule("difftap.3"), tech.rule("nsdm.1") + 2 * tech.rule("nsd.5a")))
    margin = _margin(tech)

    p_strips = [pair[0] for pair in pairs]
    n_strips = [pair[1] for pair in pairs]
    lefts = _columns(tech, pairs, gap)

    # N row at the bottom, gate contacts facing the channel
    n_places, n_pins = _place_row(canvas, cell, n_strips, lefts, 0.0, "above")
    n_extent = _extent(n_places)
    n_ring = guard.guard_ring(canvas, cell, n_extent, "ptap", spacing=margin)
    _strap_supplies(canvas, cell, n_places, vss, n_ring, upward=False)

    # channel between the rings
    pins = [route.Pin(net, x, y) for net, x, y in n_pins if net not in (vdd, vss)]
    channel_bottom = tech.snap_up(n_ring.outer[3] + tech.rule("m3.2"))

    # P row placed after the channel height is known: a first pass on a
    # scratch canvas gives the P pins' x, which is all the track plan needs.
    scratch = type(canvas)(tech)
    probe_places, probe = _place_row(scratch, scratch.cell("probe"), p_strips, lefts, 0.0, "below")
    planned = pins + [route.Pin(net, x, channel_bottom + 2.0) for net, x, _ in probe if net not in (vdd, vss)]
    probe_ring = guard.guard_ring(scratch, scratch.cell("probe"), _extent(probe_places), "ntap", spacing=margin)
    left = min(n_ring.outer[0], probe_ring.outer[0])
    count = max(route.plan_tracks(tech, planned, channel_bottom, order or (), ports, left).values()) + 1
    channel_top = channel_bottom + count * route.track_pitch(tech)
    ring_width = guard.minimum_width(tech) * tech.dbu
    lowest = min(_probe_low(tech, strip) for strip in p_strips if strip)
    p_y = tech.snap_up(channel_top + tech.rule("m3.2") + ring_width + margin - lowest)

    p_places, p_pins = _place_row(canvas, cell, p_strips, lefts, p_y, "below")
    p_extent = _extent(p_places)
    p_ring = guard.guard_ring(canvas, cell, p_extent, "ntap", spacing=margin)
    _strap_supplies(canvas, cell, p_places, vdd, p_ring, upward=True)
    pins += [route.Pin(net, x, y) for net, x, y in p_pins if net not in (vdd, vss)]

    # route and label
    if abs(left - min(n_ring.outer[0], p_ring.outer[0])) > 1e-6:
        raise MiltileError("port edge moved between the track plan and the rings")
    obstacles = {"met1": {vss: _ring_sides(n_ring), vdd: _ring_sides(p_ring)}}
    channel, _ = route.route(canvas, cell, pins, channel_bottom, ports=ports, port_x=left,
                             order=order, obstacles=obstacles)
    for net, ring in ((vss, n_ring), (vdd, p_ring)):
        canvas.pin(cell, "met1", net, tech.snap(ring.outer[0] + ring.width / 2),
                   tech.snap((ring.outer[1] + ring.outer[3]) / 2), ring.width)
    size = (max(n_ring.outer[2], p_ring.outer[2]) - left, p_ring.outer[3] - n_ring.outer[1])
    return SwitchCell(cell, size, {"n": n_ring, "p": p_ring}, channel)


def _probe_low(tech, strip):
    """Lowest point of a strip with contacts below, relative to its diffusion."""
    _, contact_h = mos.gate_contact_size(tech)
    rule = mos.rules(tech)
    return -(mos.contact_offset(tech, strip.kind) + max(contact_h / 2, rule.licon / 2 + rule.npc))


def _ring_sides(ring):
    x1, y1, x2, y2 = ring.outer
    i1, j1, i2, j2 = ring.inner
    return [(x1, y1, x2, j1), (x1, j2, x2, y2), (x1, y1, i1, y2), (i2, y1, x2, y2)]
