# ----------------------------------------------------------------------
#  test_route.py      channel router order and spacing check
# ----------------------------------------------------------------------
import pytest

from miltile import route
from miltile.draw import Canvas
from miltile.tech import MiltileError


def test_spacing_just_under_the_rule_fails():
    with pytest.raises(MiltileError, match="A .* is closer than 0.14 um to B"):
        route.check_spacing({"A": [(0, 0, 1, 1)], "B": [(1.139, 0, 2, 1)]}, 0.14, "met2")


def test_spacing_at_the_rule_passes():
    route.check_spacing({"A": [(0, 0, 1, 1)], "B": [(1.14, 0, 2, 1)]}, 0.14, "met2")


def test_spacing_is_euclidean_at_corners():
    route.check_spacing({"A": [(0, 0, 1, 1)], "B": [(1.1, 1.1, 2, 2)]}, 0.14, "met2")
    with pytest.raises(MiltileError):
        route.check_spacing({"A": [(0, 0, 1, 1)], "B": [(1.09, 1.09, 2, 2)]}, 0.14, "met2")


@pytest.mark.parametrize("first, second", [("A", "B"), ("B", "A")])
def test_same_net_may_touch_in_either_order(first, second):
    shapes = {first: [(0, 0, 1, 1), (1.05, 0, 2, 1)], second: [(5, 5, 6, 6)]}
    route.check_spacing(shapes, 0.14, "met2")


def test_lower_pin_takes_the_lower_track(tech):
    # P pin of net UP over N pin of net DOWN at nearly the same x
    pins = [route.Pin("UP", 1.0, 10.0), route.Pin("UP", 5.0, 10.0),
            route.Pin("DOWN", 1.1, 0.0), route.Pin("DOWN", 5.0 + 3, 0.0)]
    tracks = route.plan_tracks(tech, pins, 2.0, ["UP", "DOWN"])
    assert tracks["DOWN"] < tracks["UP"]


def test_crossed_pins_have_no_order(tech):
    pins = [route.Pin("A", 1.0, 10.0), route.Pin("B", 1.1, 0.0),
            route.Pin("B", 3.0, 10.0), route.Pin("A", 3.1, 0.0)]
    with pytest.raises(MiltileError, match="no track order"):
        route.plan_tracks(tech, pins, 2.0, [])


def test_apart_nets_share_a_track_and_overlapping_ones_do_not(tech):
    pins = [route.Pin("A", 0.0, 0.0), route.Pin("A", 2.0, 0.0),
            route.Pin("B", 4.0, 0.0), route.Pin("B", 6.0, 0.0),
            route.Pin("C", 1.0, 0.0), route.Pin("C", 5.0, 0.0)]
    tracks = route.plan_tracks(tech, pins, 2.0, ["A", "B", "C"])
    assert tracks["A"] == tracks["B"] != tracks["C"]


def test_port_reaches_the_edge_and_blocks_its_track(tech):
    pins = [route.Pin("P", 4.0, 0.0), route.Pin("Q", 1.0, 0.0), route.Pin("Q", 2.0, 0.0)]
    assert route.plan_tracks(tech, pins, 2.0, ["P", "Q"], ports=["P"], port_x=0.0) == {"P": 0, "Q": 1}
    assert route.plan_tracks(tech, pins, 2.0, ["P", "Q"]) == {"P": 0, "Q": 0}


def test_single_pin_net_fails(tech):
    canvas = Canvas(tech)
    with pytest.raises(MiltileError, match="single pin"):
        route.route(canvas, canvas.cell("c"), [route.Pin("A", 0.0, 0.0)], 1.0)


def test_port_without_pin_fails(tech):
    canvas = Canvas(tech)
    pins = [route.Pin("A", 0.0, 0.0), route.Pin("A", 2.0, 0.0)]
    with pytest.raises(MiltileError, match="ports without pins: B"):
        route.route(canvas, canvas.cell("c"), pins, 1.0, ports=["B"], port_x=-1.0)


# ----------------------------------------------------------------------
#  Short tracks and the met3 area rule
# ----------------------------------------------------------------------
def test_short_track_is_lengthened_to_the_area_rule(tech):
    width = route.track_width(tech)
    low, high = route.track_span(tech, [10.0, 10.3])
    assert (high - low) * width >= tech.rule("m3.6")
    assert (high - low) * width < tech.rule("m3.6") + 2 * tech.grid * width + 1e-9
    assert low < 10.0 - width / 2 and high > 10.3 + width / 2


def test_long_track_keeps_its_ends(tech):
    width = route.track_width(tech)
    assert route.track_span(tech, [10.0, 20.0]) == (10.0 - width / 2, 20.0 + width / 2)


def test_lengthened_tracks_do_not_share(tech):
    # the two nets share a track at their drawn extents but not once lengthened
    width = route.track_width(tech)
    gap = tech.rule("m3.2") + 0.02
    pins = [route.Pin("A", 10.0, 0.0), route.Pin("A", 10.1, 0.0),
            route.Pin("B", 10.1 + width + gap, 0.0), route.Pin("B", 10.2 + width + gap, 0.0)]
    tracks = route.plan_tracks(tech, pins, 2.0)
    assert tracks["A"] != tracks["B"]
