import dataclasses
import random

import klayout.db as db
import pytest

from cases import kit, layouts
from cases.layouts import Sketch
from protrace import router, tech, wiring
from protrace.draw import Canvas
from protrace.inspect import inspect_gds

CELL = layouts.CELL


def pin(net, x, side, layer="Metal3", y=None):
    return router.Pin(net, x, side, (2.0 if side == "top" else -1.0) if y is None else y, layer)


def routed_sketch(pins, top=None, widths=None):
    """a channel from y = 0 routed on a sketch, each pin labelled on its own metal"""
    sketch = Sketch()
    plan = router.plan(pins, widths=widths, top=top)
    router.draw(Canvas(sketch.layout, sketch.top), plan, widths=widths)
    for item in pins:
        if item.layer != "Metal3":
            sketch.square(item.layer, item.x, item.y, 0.2)
        sketch.text(item.layer, "text", item.net, item.x, item.y)
    return sketch, plan


# constraints and doglegs

def test_cycle_is_broken_by_a_dogleg(tmp_path):
    # a over b at x = 1, b over a at x = 3
    pins = [pin("a", 1.0, "top"), pin("a", 3.0, "bottom"), pin("b", 1.0, "bottom"), pin("b", 3.0, "top")]
    sketch, plan = routed_sketch(pins)
    assert len(plan.doglegs) == 1
    net, x = plan.doglegs[0]
    assert 1.0 < x < 3.0
    assert plan.tracks == 3

    # each net is one connected net, apart from the other
    inspection = inspect_gds(sketch.save(tmp_path), CELL)
    assert len(inspection.nets_named("a")) == 1 and len(inspection.nets_named("b")) == 1
    assert inspection.nets_named("a") != inspection.nets_named("b")


# a's pins alternate top, bottom, top, bottom, and b and c each face two of them
TWICE_SPLIT = [
    pin("a", 0.0, "top"), pin("b", 0.0, "bottom"), pin("b", 2.0, "top"), pin("a", 2.0, "bottom"),
    pin("a", 4.0, "top"), pin("c", 4.0, "bottom"), pin("c", 6.0, "top"), pin("a", 6.0, "bottom"),
]


def test_twice_split_net_stays_joined(tmp_path):
    sketch, plan = routed_sketch(TWICE_SPLIT)
    assert plan.doglegs == [("a", 3.0), ("a", 1.0), ("a", 5.0)]
    assert plan.tracks == 3

    # every piece of a reaches the jogs it shares with its neighbours
    spans = sorted((piece.left, piece.right, piece.jogs) for piece in plan.pieces if piece.net == "a")
    assert spans == [(0.0, 1.0, (1.0,)), (1.0, 3.0, (1.0, 3.0)), (3.0, 5.0, (3.0, 5.0)), (5.0, 6.0, (5.0,))]

    inspection = inspect_gds(sketch.save(tmp_path), CELL)
    found = {net: inspection.nets_named(net) for net in "abc"}
    assert all(len(nets) == 1 for nets in found.values())
    assert len({nets[0].index for nets in found.values()}) == 3


def test_constraint_orders_tracks():
    # a's top pin sits over b's bottom pin, so a's trunk lies above b's
    plan = router.plan([pin("a", 1.0, "top"), pin("a", 4.0, "top"), pin("b", 1.0, "bottom"), pin("b", 3.0, "bottom")])
    assert plan.doglegs == []
    assert plan.track_y["a"] > plan.track_y["b"]


def test_cycle_without_a_free_column_fails():
    pins = [pin("a", 1.0, "top"), pin("a", 1.5, "bottom"), pin("b", 1.0, "bottom"), pin("b", 1.5, "top")]
    with pytest.raises(router.RouterError, match="no free column for a dogleg"):
        router.plan(pins)


@pytest.mark.parametrize("flip", [False, True])
def test_track_demand_in_either_order_gives_one_height(flip):
    pins = [pin("a", 0.0, "top"), pin("a", 6.0, "bottom"), pin("b", 1.0, "top"), pin("b", 7.0, "bottom")]
    widths = {"a": 0.2, "b": 0.8}
    ordered = pins[::-1] if flip else pins
    plan = router.plan(ordered, widths=dict(reversed(widths.items())) if flip else widths)
    assert router.demand(0.2) == 1 and router.demand(0.38) == 1 and router.demand(0.39) == 2
    assert plan.tracks == 1 + router.demand(0.8) == 3
    assert plan.height == pytest.approx(2.0)


# density

# a, b and c overlap from x = 2 to 4 and d starts well past a's end; no top pin faces a bottom one
DENSE = [
    pin("a", 0.0, "top"), pin("a", 4.0, "bottom"),
    pin("b", 1.0, "bottom"), pin("b", 5.0, "top"),
    pin("c", 2.0, "top"), pin("c", 6.0, "bottom"),
    pin("d", 7.5, "bottom"), pin("d", 9.0, "top"),
]


@pytest.mark.parametrize("order", ["given", "reversed", "shuffled"])
def test_density_decides_the_height_in_any_order(order):
    pins = {"given": list(DENSE), "reversed": DENSE[::-1], "shuffled": list(DENSE)}[order]
    if order == "shuffled":
        random.Random(7).shuffle(pins)
        assert pins != DENSE
    plan = router.plan(pins)
    assert router.density(pins) == plan.tracks == 3
    assert plan.height == pytest.approx(2.0)
    assert plan.track_y == router.plan(DENSE).track_y
    assert plan.track_y["a"] == plan.track_y["d"]


def test_vertical_constraints_take_more_tracks_than_density():
    # a over b at x = 2 and b over c at x = 5: no column holds more than two spans, but the
    # chain takes three tracks where a and c could otherwise share one
    pins = [
        pin("a", 0.0, "top"), pin("a", 2.0, "top"), pin("b", 2.0, "bottom"),
        pin("b", 5.0, "top"), pin("c", 5.0, "bottom"), pin("c", 7.0, "bottom"),
    ]
    plan = router.plan(pins)
    assert router.density(pins) == 2
    assert plan.tracks == 3 and plan.height == pytest.approx(2.0)
    assert plan.track_y["a"] > plan.track_y["b"] > plan.track_y["c"]


# refused inputs

@pytest.mark.parametrize("pins, message", [
    ([pin("a", 1.0, "top"), pin("b", 1.0, "top"), pin("a", 3.0, "bottom"), pin("b", 4.0, "bottom")], "two nets on one pin column: a and b"),
    ([pin("a", 1.13, "top"), pin("a", 3.0, "bottom")], "off the 0.5 um routing grid"),
    ([pin("a", 1.0, "left"), pin("a", 3.0, "bottom")], "side 'left'"),
    ([pin("a", 1.0, "top", layer="Poly"), pin("a", 3.0, "bottom")], "not a metal of the stack"),
    ([pin("a", 1.0, "top"), pin("a", 1.0, "top", y=3.0)], "pins in one column and on one side only"),
])
def test_bad_pins_fail(pins, message):
    with pytest.raises(router.RouterError, match=message):
        router.plan(pins)


def test_net_crossing_in_one_column_is_joined(tmp_path):
    sketch, plan = routed_sketch([pin("a", 1.0, "top"), pin("a", 1.0, "bottom"), pin("b", 0.0, "top"), pin("b", 2.0, "bottom")])
    assert plan.tracks == 2
    found = wiring.net_wiring(inspect_gds(sketch.save(tmp_path), CELL))
    assert found["a"]["vias"] == {"Via2": 1}

    # the 0.38 um pad under the via is grown to the least Metal2 area, 0.144 um2 at 0.2 um
    assert found["a"]["length_um"]["Metal2"] == pytest.approx(0.72)


@pytest.mark.parametrize("top, passed", [(1.0, True), (0.995, False)])
def test_channel_just_too_short(top, passed):
    pins = [pin("a", 0.0, "top"), pin("a", 3.0, "bottom")]
    if passed:
        assert router.plan(pins, top=top).height == pytest.approx(top)
    else:
        with pytest.raises(router.RouterError, match="too short for 1 tracks"):
            router.plan(pins, top=top)


@pytest.mark.parametrize("top, edge", [(None, 1.5), (3.0, 3.0)])
@pytest.mark.parametrize("step, passed", [(-0.005, False), (0.0, True), (0.5, True)])
def test_top_pin_below_the_upper_edge_fails(top, edge, step, passed):
    # a over b at x = 1 takes two tracks, 1.5 um of channel above y = 0
    y = edge + step
    pins = [pin("a", 1.0, "top", y=4.0), pin("a", 4.0, "top", y=y), pin("b", 1.0, "bottom"), pin("b", 3.0, "bottom")]
    if passed:
        assert router.plan(pins, top=top).height == pytest.approx(edge)
        return
    with pytest.raises(router.RouterError) as caught:
        router.plan(pins, top=top)
    assert type(caught.value) is router.RouterError
    assert str(caught.value) == f"pin of a at x = 4 um is a top pin at y = {y:g} um, below the channel's upper edge at {edge:g} um"


@pytest.mark.parametrize("bottom", [0.0, -2.0])
@pytest.mark.parametrize("step, passed", [(0.005, False), (0.0, True), (-0.5, True)])
def test_bottom_pin_above_the_lower_edge_fails(bottom, step, passed):
    y = bottom + step
    pins = [pin("a", 1.0, "top", y=4.0), pin("a", 4.0, "top", y=4.0), pin("b", 1.0, "bottom", y=bottom - 1.0), pin("b", 3.0, "bottom", y=y)]
    if passed:
        assert router.plan(pins, bottom=bottom).track_y["b"] == pytest.approx(bottom + 0.5)
        return
    with pytest.raises(router.RouterError) as caught:
        router.plan(pins, bottom=bottom)
    assert type(caught.value) is router.RouterError
    assert str(caught.value) == f"pin of b at x = 3 um is a bottom pin at y = {y:g} um, above the channel's lower edge at {bottom:g} um"


def test_top_pin_under_the_channel_is_named_before_the_proof():
    # a's branch down to y = -1 would overlap b's branch in the same column
    pins = [pin("a", 1.0, "top", y=-1.0), pin("a", 4.0, "top"), pin("b", 1.0, "bottom"), pin("b", 3.0, "bottom")]
    with pytest.raises(router.RouterError, match="^pin of a at x = 1 um is a top pin at y = -1 um, below the channel's upper edge at 1.5 um$"):
        router.plan(pins)


def test_missing_pin_fails():
    sketch = Sketch()
    sketch.pin("Metal2", "A", 0.0, 0.0)
    assert router.find_pin(sketch.layout, sketch.top, "A")[:2] == pytest.approx((0.0, 0.0))
    with pytest.raises(router.RouterError, match="has no pin B"):
        router.find_pin(sketch.layout, sketch.top, "B")


def test_branch_over_a_keepout_fails():
    sketch = Sketch()
    plan = router.plan([pin("a", 0.0, "top"), pin("a", 3.0, "bottom")])
    with pytest.raises(router.RouterError, match="crosses a keepout"):
        router.draw(Canvas(sketch.layout, sketch.top), plan, keepouts=[db.DBox(2.8, -0.8, 3.2, -0.6)])


def test_failing_comp_writes_no_views(tmp_path):
    # the comp build with a channel one pitch too short
    out = tmp_path / "out"
    run = kit.run(f"""
from pathlib import Path
import cells
from protrace import build, router
plan = router.plan
def short(pins, widths=None, top=None, bottom=0.0):
    found = plan(pins, widths, None, bottom)
    return plan(pins, widths, bottom + found.height - router.PITCH, bottom)
router.plan = short
try:
    build.write(cells.params("comp"), Path({str(out)!r}))
except router.RouterError as error:
    print("refused:", error)
""", tmp_path / "scratch")
    assert run.returncode == 0, run.stderr
    assert "refused:" in run.stdout and "too short" in run.stdout
    assert not out.exists() or not any(out.rglob("*.*"))


# the report read back from the drawn geometry

def test_wiring_of_two_nets_by_hand(tmp_path):
    pins = [
        pin("p", 0.0, "top"), pin("p", 3.0, "bottom"),
        pin("q", 5.0, "top", layer="Metal2"), pin("q", 9.0, "bottom"),
    ]
    sketch, plan = routed_sketch(pins)
    assert plan.tracks == 1 and plan.track_y == {"p": 0.5, "q": 0.5}
    found = wiring.net_wiring(inspect_gds(sketch.save(tmp_path), CELL))

    # trunks on Metal2 run 0.19 um past the end branches: p 3 + 0.38, q 4 + 0.38, and q's
    # pin is a lone 0.2 um square of Metal2. Branches on Metal3 run from the track at 0.5 to
    # the pins at 2.0 and -1.0, 0.19 um past the pin and 0.145 um past the Via2 on the trunk.
    # One Via2 where each branch meets its trunk, and one more on q's Metal2 pin.
    assert found["p"]["length_um"] == pytest.approx({"Metal2": 3.38, "Metal3": 2 * (1.5 + 0.19 + 0.145)}, abs=1e-3)
    assert found["p"]["vias"] == {"Via2": 2}
    assert found["q"]["length_um"] == pytest.approx({"Metal2": 4.58, "Metal3": 2 * (1.5 + 0.19 + 0.145)}, abs=1e-3)
    assert found["q"]["vias"] == {"Via2": 3}

    # the report has the same figures, less q's pin, which the sketch draws and draw() does not
    drawn = router.report(plan)
    assert drawn["p"]["length_um"] == pytest.approx(found["p"]["length_um"], abs=1e-6)
    assert drawn["q"]["length_um"] == pytest.approx({**found["q"]["length_um"], "Metal2": found["q"]["length_um"]["Metal2"] - 0.2}, abs=1e-6)
    for net in "pq":
        assert drawn[net]["vias"] == found[net]["vias"] and drawn[net]["pads"] == {}


def test_wiring_of_pins_up_the_stack_by_hand(tmp_path):
    pins = [
        pin("m", 0.0, "top", layer="Metal5"), pin("m", 3.0, "bottom"),
        pin("t", 5.0, "top", layer="TopMetal1"), pin("t", 9.0, "bottom"),
    ]
    sketch, plan = routed_sketch(pins)
    assert plan.tracks == 1
    drawn = router.report(plan)
    found = wiring.net_wiring(inspect_gds(sketch.save(tmp_path), CELL))

    # trunks and branches as in the two nets above: m 3.38 and t 4.38 um of Metal2, each 3.67 um
    # of Metal3. m's top pin adds Via3, a 0.38 um Metal4 pad and Via4; t's adds those, TopVia1
    # and one Metal5 pad for both Via4 and TopVia1, 0.62 um for the 0.42 um cut with 0.1 um
    # around it. Read back, each pad is a square as long as its side, and the sketch's pins are
    # 0.2 um squares of Metal5 and TopMetal1.
    assert drawn["m"]["length_um"] == pytest.approx({"Metal2": 3.38, "Metal3": 3.67}, abs=1e-6)
    assert drawn["m"]["vias"] == {"Via2": 2, "Via3": 1, "Via4": 1}
    assert drawn["m"]["pads"] == {"Metal4": 1}
    assert drawn["t"]["length_um"] == pytest.approx({"Metal2": 4.38, "Metal3": 3.67}, abs=1e-6)
    assert drawn["t"]["vias"] == {"Via2": 2, "Via3": 1, "Via4": 1, "TopVia1": 1}
    assert drawn["t"]["pads"] == {"Metal4": 1, "Metal5": 1}

    assert found["m"]["length_um"] == pytest.approx({"Metal2": 3.38, "Metal3": 3.67, "Metal4": 0.38, "Metal5": 0.2}, abs=1e-3)
    assert found["t"]["length_um"] == pytest.approx({"Metal2": 4.38, "Metal3": 3.67, "Metal4": 0.38, "Metal5": 0.62, "TopMetal1": 0.2}, abs=1e-3)
    for net in "mt":
        assert found[net]["vias"] == drawn[net]["vias"]


def test_wiring_of_a_dogleg_by_hand(tmp_path):
    pins = [pin("a", 1.0, "top"), pin("a", 3.0, "bottom"), pin("b", 1.0, "bottom"), pin("b", 3.0, "top")]
    sketch, plan = routed_sketch(pins)
    assert plan.doglegs == [("a", 2.0)]
    assert plan.track_y == {"a#0": 1.5, "b": 1.0, "a#1": 0.5}
    drawn = router.report(plan)
    found = wiring.net_wiring(inspect_gds(sketch.save(tmp_path), CELL))

    # a's two trunks run from x = 1 to the jog at 2 and on to 3, 1 + 0.38 um each. Its branches
    # run from 0.145 um inside the track to 0.19 um past the pin: 1.355 to 2.19 and -1.19 to
    # 0.645 um. The jog at x = 2 runs between the tracks at 1.5 and 0.5 with 0.145 um past
    # each: 1.29 um. One Via2 per branch and two for the jog.
    # b's trunk is 2.38 um, its branches -1.19 to 1.145 and 0.855 to 2.19 um.
    hand = {
        "a": {"length_um": {"Metal2": 2.76, "Metal3": 0.835 + 1.835 + 1.29}, "vias": {"Via2": 4}},
        "b": {"length_um": {"Metal2": 2.38, "Metal3": 2.335 + 1.335}, "vias": {"Via2": 2}},
    }
    for net, figures in hand.items():
        assert drawn[net]["length_um"] == pytest.approx(figures["length_um"], abs=1e-6)
        assert found[net]["length_um"] == pytest.approx(figures["length_um"], abs=1e-3)
        assert drawn[net]["vias"] == found[net]["vias"] == figures["vias"]
        assert drawn[net]["pads"] == {}


# the plan's proof

def edited(plan, changes=None, **fields):
    """a copy of a plan with some pieces replaced, by name, and some fields set"""
    changes = changes or {}
    pieces = [dataclasses.replace(piece, **changes[piece.name]) if piece.name in changes else piece for piece in plan.pieces]
    copy = dataclasses.replace(plan, pieces=pieces, track_of=dict(plan.track_of), track_y=dict(plan.track_y), doglegs=list(plan.doglegs))
    for name, value in fields.items():
        setattr(copy, name, value)
    return copy


def refused(plan, pins, widths=None):
    with pytest.raises(router.ProofError) as caught:
        router.prove(plan, pins, widths)
    for net, rule, _ in caught.value.problems:
        assert f"net {net}, rule {rule}:" in str(caught.value)
    return {(net, rule) for net, rule, _ in caught.value.problems}


ORDERED = [pin("a", 1.0, "top"), pin("a", 4.0, "top"), pin("b", 1.0, "bottom"), pin("b", 3.0, "bottom")]
OVERLAPPING = [pin("a", 0.0, "top"), pin("a", 3.0, "top"), pin("b", 2.0, "top"), pin("b", 5.0, "top")]
# a's one dogleg can move onto the column of its own pin at x = 3 and stay on both trunks
OWN_COLUMN = [pin("a", 0.0, "top"), pin("b", 0.0, "bottom"), pin("b", 2.0, "top"), pin("a", 2.0, "bottom"), pin("a", 3.0, "top")]


def swapped_tracks():
    plan = router.plan(ORDERED)
    swap = {"a": "b", "b": "a"}
    return edited(plan, track_of={name: plan.track_of[swap[name]] for name in swap}, track_y={name: plan.track_y[swap[name]] for name in swap})


def overlapping_trunks():
    plan = router.plan(OVERLAPPING)
    assert plan.track_y["a"] != plan.track_y["b"]
    return edited(plan, track_of={**plan.track_of, "b": plan.track_of["a"]}, track_y={**plan.track_y, "b": plan.track_y["a"]})


def trunk_cut_short():
    # a#3 runs from its jog at x = 1 to its jog at x = 3, and now stops one grid step short
    return edited(router.plan(TWICE_SPLIT), {"a#3": {"right": 2.995}})


def stray_via():
    # a#2 runs from x = 0 to 1 and now also holds the jog at x = 3
    return edited(router.plan(TWICE_SPLIT), {"a#2": {"jogs": (1.0, 3.0)}})


def dogleg_on_a_pin_column():
    plan = router.plan(OWN_COLUMN)
    assert plan.doglegs == [("a", 1.5)]
    return edited(plan, {"a#0": {"right": 3.0, "jogs": (3.0,)}, "a#1": {"left": 2.0, "jogs": (3.0,)}}, doglegs=[("a", 3.0)])


@pytest.mark.parametrize("broken, pins, rules", [
    (swapped_tracks, ORDERED, {("a", "column")}),
    (overlapping_trunks, OVERLAPPING, {("a", "track")}),
    (trunk_cut_short, TWICE_SPLIT, {("a", "joined"), ("a", "via")}),
    (stray_via, TWICE_SPLIT, {("a", "via")}),
    (dogleg_on_a_pin_column, OWN_COLUMN, {("a", "dogleg")}),
])
def test_broken_plan_is_refused_before_any_shape(broken, pins, rules):
    plan = broken()
    assert refused(plan, pins) == rules
    sketch = Sketch()
    with pytest.raises(router.ProofError):
        router.draw(Canvas(sketch.layout, sketch.top), plan)
    assert sketch.top.bbox().empty()


@pytest.mark.parametrize("mirror", [False, True])
@pytest.mark.parametrize("step, passed", [(0.0, True), (0.005, False)])
def test_trunks_on_one_track_just_apart(mirror, step, passed):
    # ends two pitches apart leave 1.0 - 2 x 0.19 = 0.62 um of Metal2, the least the track rule takes
    x = (lambda value: 5.0 - value) if mirror else (lambda value: value)
    pins = [pin("a", x(0.0), "top"), pin("a", x(2.0), "top"), pin("b", x(3.0), "top"), pin("b", x(5.0), "top")]
    plan = router.plan(pins)
    assert plan.tracks == 1
    plan = edited(plan, {"b": {"right": 2.0 + step} if mirror else {"left": 3.0 - step}})
    if passed:
        router.prove(plan, pins)
    else:
        assert refused(plan, pins) == {("a", "track")}


@pytest.mark.parametrize("wide", ["a", "b"])
@pytest.mark.parametrize("left, passed", [(3.21, True), (3.205, False)])
def test_wide_trunk_on_one_track_just_apart(wide, left, passed):
    # a 0.8 um trunk runs 0.4 um past its end columns, a plain one 0.19 um
    pins = [pin("a", 0.0, "top"), pin("a", 2.0, "top"), pin("b", 3.5, "top"), pin("b", 5.0, "top")]
    widths = {wide: 0.8}
    plan = router.plan(pins, widths=widths)
    assert plan.track_of["a"][0] == plan.track_of["b"][0] == 0
    plan = edited(plan, {"b": {"left": left}})
    if passed:
        router.prove(plan, pins, widths)
    else:
        assert refused(plan, pins, widths) == {("a", "track")}


@pytest.mark.parametrize("wide, plain", [("a", "b"), ("b", "a")])
@pytest.mark.parametrize("step, passed", [(0.0, True), (0.005, False)])
def test_track_demand_just_apart(wide, plain, step, passed):
    # the wide trunk takes two tracks, so its centre lies 0.75 um from the plain trunk's track below
    pins = [pin(wide, 0.0, "top"), pin(wide, 6.0, "top"), pin(plain, 1.0, "top"), pin(plain, 5.0, "top")]
    widths = {wide: 0.8}
    plan = router.plan(pins, widths=widths)
    assert plan.track_y[wide] - plan.track_y[plain] == pytest.approx(0.75)
    plan = edited(plan, track_y={**plan.track_y, plain: plan.track_y[plain] + step})
    if passed:
        router.prove(plan, pins, widths)
    else:
        assert refused(plan, pins, widths) == {("a", "track")}


@pytest.mark.parametrize("upper, lower", [("a", "b"), ("b", "a")])
@pytest.mark.parametrize("y, passed", [(0.455, True), (0.46, False)])
def test_branches_in_one_column_just_apart(upper, lower, y, passed):
    # the tracks lie at 1.0 and 0.5 um. The upper branch starts 0.145 um below its track, at
    # 0.855 um, and the lower one ends 0.19 um above its pin or 0.145 um above its track,
    # whichever is higher, so its pin at 0.455 um leaves exactly the 0.21 um Metal3 space.
    # plan() refuses a bottom pin inside the channel, so the pin is moved up after planning.
    pins = [pin(upper, 1.0, "top"), pin(upper, 3.0, "top"), pin(lower, 1.0, "bottom", y=0.0), pin(lower, 3.0, "bottom")]
    plan = router.plan(pins)
    assert (plan.track_y[upper], plan.track_y[lower]) == (1.0, 0.5)
    pins[2] = pin(lower, 1.0, "bottom", y=y)
    plan = edited(plan, {lower: {"pins": tuple(pins[2:])}})
    if passed:
        router.prove(plan, pins)
    else:
        with pytest.raises(router.ProofError, match="net a, rule column: .* is 0.205 um from .* least space of 0.210 um"):
            router.prove(plan, pins)


@pytest.mark.parametrize("upper, lower", [("a", "b"), ("b", "a")])
@pytest.mark.parametrize("step, passed", [(0.0, True), (0.005, False)])
def test_opposite_branches_on_adjacent_tracks_just_apart(upper, lower, step, passed):
    # tracks 0.5 um apart less twice 0.145 um of endcap leave exactly the 0.21 um Metal3 space.
    # Tracks brought closer also break the track rule.
    pins = [pin(upper, 1.0, "top"), pin(upper, 4.0, "top"), pin(lower, 1.0, "bottom"), pin(lower, 3.0, "bottom")]
    plan = router.plan(pins)
    assert plan.track_y[upper] - plan.track_y[lower] == pytest.approx(0.5)
    plan = edited(plan, track_y={**plan.track_y, lower: plan.track_y[lower] + step})
    if passed:
        router.prove(plan, pins)
    else:
        assert refused(plan, pins) == {("a", "column"), ("a", "track")}
        with pytest.raises(router.ProofError, match="branch of a at x = 1 um .* is 0.205 um from the branch of b at x = 1 um"):
            router.prove(plan, pins)


@pytest.mark.parametrize("wide, plain", [("a", "b"), ("b", "a")])
@pytest.mark.parametrize("width, passed", [(0.38, True), (0.39, False)])
def test_wide_branch_beside_a_plain_one_just_apart(wide, plain, width, passed):
    # both branches run up to the top row, one column apart: 0.5 - 0.1 - width / 2
    pins = [pin(wide, 1.0, "top"), pin(wide, 4.0, "bottom"), pin(plain, 1.5, "top"), pin(plain, 5.0, "bottom")]
    widths = {wide: width}
    if passed:
        sketch, _ = routed_sketch(pins, widths=widths)
        metal3 = db.Region(sketch.top.begin_shapes_rec(sketch.index("Metal3")))
        assert metal3.merged().count() == 4
        assert metal3.space_check(tech.to_dbu(tech.rule("Mn_b"))).is_empty()
    else:
        with pytest.raises(router.ProofError) as caught:
            router.plan(pins, widths=widths)
        assert {(net, rule) for net, rule, _ in caught.value.problems} == {("a", "column")}
        assert "x = 1 um" in str(caught.value) and "x = 1.5 um" in str(caught.value)
        assert "is 0.205 um from" in str(caught.value)


@pytest.mark.parametrize("wide, plain", [("a", "b"), ("b", "a")])
@pytest.mark.parametrize("width, run, passed", [(0.39, None, True), (0.395, None, False), (0.8, 1.0, True), (0.8, 1.005, False)])
def test_wide_metal3_space_past_its_width_and_run(wide, plain, width, run, passed):
    # the plain branch is moved off the grid to stand 0.22 um from the wide one, enough for a
    # wire of at most 0.39 um or a parallel run of at most 1.0 um, short of the 0.24 um that a
    # wider wire over a longer run needs
    pins = [pin(wide, 0.0, "top", y=4.0), pin(wide, 3.0, "top", y=4.0), pin(plain, 1.0, "top", y=4.0), pin(plain, 5.0, "top", y=4.0)]
    widths = {wide: width}
    plan = router.plan(pins, widths=widths)
    assert plan.track_y[wide] > plan.track_y[plain]
    y = 4.0 if run is None else plan.track_y[wide] - 0.145 + run - 0.19
    moved = pin(plain, width / 2 + 0.1 + 0.22, "top", y=y)
    pins = [moved if item.net == plain and item.x == 1.0 else item for item in pins]
    plan = edited(plan, {plain: {"left": moved.x, "pins": tuple(item for item in pins if item.net == plain)}})
    if passed:
        router.prove(plan, pins, widths)
    else:
        assert refused(plan, pins, widths) == {("a", "column")}
        with pytest.raises(router.ProofError, match="is 0.220 um from .* least space of 0.240 um"):
            router.prove(plan, pins, widths)


@pytest.mark.parametrize("wide, plain", [("a", "b"), ("b", "a")])
def test_wide_branch_orders_tracks_beside_a_plain_one(wide, plain, tmp_path):
    # a 0.8 um branch down from one column touches a plain branch up from the next unless the
    # plain net's trunk lies above
    pins = [pin(wide, 1.0, "bottom"), pin(wide, 4.0, "top"), pin(plain, 1.5, "top"), pin(plain, 5.0, "bottom")]
    widths = {wide: 0.8}
    sketch, plan = routed_sketch(pins, widths=widths)
    assert plan.track_y[plain] > plan.track_y[wide]
    metal3 = db.Region(sketch.top.begin_shapes_rec(sketch.index("Metal3")))
    assert metal3.space_check(tech.to_dbu(tech.rule("Mn_b"))).is_empty()
    inspection = inspect_gds(sketch.save(tmp_path), CELL)
    assert inspection.nets_named("a") != inspection.nets_named("b")

    swap = {wide: plain, plain: wide}
    swapped = edited(plan, track_of={name: plan.track_of[swap[name]] for name in swap}, track_y={name: plan.track_y[swap[name]] for name in swap})
    assert ("a", "column") in refused(swapped, pins, widths)


def test_constrained_channel_drawn_one_space_apart():
    sketch, plan = routed_sketch(ORDERED)
    assert plan.track_y == {"a": 1.0, "b": 0.5}
    metal3 = db.Region(sketch.top.begin_shapes_rec(sketch.index("Metal3"))).merged()
    column = metal3 & db.Region(db.Box(900, -2000, 1100, 3000))
    lower, upper = sorted((polygon.bbox() for polygon in column.each()), key=lambda box: box.bottom)
    assert (upper.bottom - lower.top) * sketch.layout.dbu == pytest.approx(tech.rule("Mn_b"))

    # the kit's space check finds the gap at 210 nm, and nothing below it
    space = tech.to_dbu(tech.rule("Mn_b"))
    assert metal3.space_check(space).is_empty()
    assert [pair.distance() for pair in metal3.space_check(space + 5).each()] == [210]

    # every Via2 on a trunk keeps the endcap enclosure above and below
    enclosure = tech.to_dbu(tech.rule("Mn_c1"))
    for via in db.Region(sketch.top.begin_shapes_rec(sketch.index("Via2"))).each():
        assert (db.Region(via.bbox().enlarged(0, enclosure)) - metal3).is_empty()


@pytest.mark.parametrize("y, top", [(0.885, 1.075), (0.88, 1.075)])
def test_short_branch_keeps_the_least_area(y, top):
    # from 0.145 um below the track at 0.5 to 0.19 um past the pin, a branch to a pin at
    # 0.885 um is 0.72 um long, the least length of a 0.2 um wire of 0.144 um2. A pin 5 nm lower
    # leaves the branch 5 nm short, so it runs on past the pin. plan() refuses a top pin inside
    # the channel, so the pin is moved down after planning.
    pins = [pin("a", 0.0, "top", y=1.0), pin("a", 3.0, "bottom")]
    plan = router.plan(pins)
    assert plan.track_y == {"a": 0.5}
    plan = edited(plan, {"a": {"pins": (pin("a", 0.0, "top", y=y), pins[1])}})
    sketch = Sketch()
    router.draw(Canvas(sketch.layout, sketch.top), plan)
    metal3 = db.Region(sketch.top.begin_shapes_rec(sketch.index("Metal3")))
    branch = next(polygon.bbox() for polygon in metal3.each() if polygon.bbox().center().x == 0)
    assert (branch.bottom * sketch.layout.dbu, branch.top * sketch.layout.dbu) == pytest.approx((0.355, top))
    assert min(polygon.area() for polygon in metal3.each()) * sketch.layout.dbu ** 2 >= tech.rule("Mn_d") - 1e-9


def test_dogleg_kept_clear_of_a_wide_branch():
    # the cycle of a and b would split a at x = 1.5 um, next to c's 0.8 um branch at 2.0 um
    pins = [pin("a", 0.0, "top", y=4.0), pin("b", 0.0, "bottom"), pin("b", 3.0, "top", y=4.0), pin("a", 3.0, "bottom")]
    assert router.plan(pins).doglegs == [("a", 1.5)]
    crowded = [*pins, pin("c", 2.0, "top", y=4.0), pin("c", 6.0, "top", y=4.0)]
    sketch, plan = routed_sketch(crowded, widths={"c": 0.8})
    assert plan.doglegs == [("a", 1.0)]
    metal3 = db.Region(sketch.top.begin_shapes_rec(sketch.index("Metal3")))
    assert metal3.space_check(tech.to_dbu(tech.rule("Mn_b"))).is_empty()


@pytest.mark.parametrize("end, passed", [(3.0, True), (2.995, False)])
def test_pin_at_the_end_of_its_trunk(end, passed):
    pins = [pin("a", 0.0, "top"), pin("a", 3.0, "bottom")]
    plan = edited(router.plan(pins), {"a": {"right": end}})
    if passed:
        router.prove(plan, pins)
    else:
        assert refused(plan, pins) == {("a", "joined"), ("a", "via")}


# garbled plans and missing inputs

def without_track():
    plan = router.plan(OVERLAPPING)
    del plan.track_y["b"]
    return plan, OVERLAPPING


def without_pins():
    return router.plan(OVERLAPPING), []


def with_a_pin_on_no_piece():
    return router.plan(OVERLAPPING), [*OVERLAPPING, pin("b", 6.0, "bottom")]


def with_a_dogleg_without_jog():
    plan = router.plan(OVERLAPPING)
    return edited(plan, doglegs=[("a", 1.0)]), OVERLAPPING


def with_a_jog_off_the_grid():
    plan = router.plan(OWN_COLUMN)
    return edited(plan, {"a#0": {"right": 1.25, "jogs": (1.25,)}, "a#1": {"left": 1.25, "jogs": (1.25,)}}, doglegs=[("a", 1.25)]), OWN_COLUMN


def with_a_lone_jog():
    plan = router.plan(OWN_COLUMN)
    return edited(plan, {"a#1": {"jogs": (1.5, 2.5)}}, doglegs=[("a", 1.5), ("a", 2.5)]), OWN_COLUMN


@pytest.mark.parametrize("garbled, rules", [
    (without_track, {("b", "track")}),
    (without_pins, {("a", "joined"), ("b", "joined")}),
    (with_a_pin_on_no_piece, {("b", "joined")}),
    (with_a_dogleg_without_jog, {("a", "dogleg")}),
    (with_a_jog_off_the_grid, {("a", "dogleg")}),
    (with_a_lone_jog, {("a", "via")}),
])
def test_garbled_plan_fails(garbled, rules):
    plan, pins = garbled()
    assert refused(plan, pins) == rules


@pytest.mark.parametrize("width", [0.195, 0.0, -0.8, None, "0.8", float("nan")])
def test_garbled_width_fails(width):
    widths = {"a": width}
    with pytest.raises(router.RouterError, match="width of net a"):
        router.plan(OVERLAPPING, widths=widths)
    plan = router.plan(OVERLAPPING)
    with pytest.raises(router.RouterError, match="width of net a"):
        router.prove(plan, OVERLAPPING, widths)


def test_least_width_passes():
    router.prove(router.plan(OVERLAPPING, widths={"a": 0.2}), OVERLAPPING, {"a": 0.2})


# twin nets

def far(net, x, side):
    return pin(net, x, side, y=20.0 if side == "top" else -1.0)


def test_twins_on_neighbouring_tracks_between_empty_ones():
    pins = [
        far("a", 0.0, "top"), far("a", 4.0, "bottom"), far("b", 0.5, "top"), far("b", 4.5, "bottom"),
        far("c", 1.5, "top"), far("c", 3.0, "bottom"), far("d", 5.5, "top"), far("d", 6.0, "bottom"),
    ]
    plain = router.plan(pins)
    paired = router.plan(pins, twins=[("a", "b")])
    assert paired.track_of["b"][0] == paired.track_of["a"][0] + 1
    taken = {paired.track_of[piece.name][0] for piece in paired.pieces if piece.net not in ("a", "b") and piece.right >= 0.0 and piece.left <= 4.5}
    assert not taken & {paired.track_of["a"][0] - 1, paired.track_of["b"][0] + 1}
    assert paired.tracks > plain.tracks


def test_twins_that_must_cross_are_routed_apart():
    # b must lie under a at x = 1 and over it at x = 2, so the pair is not bundled and a dogleg breaks the cycle
    pins = [far("a", 1.0, "top"), far("a", 2.0, "bottom"), far("b", 1.0, "bottom"), far("b", 2.0, "top"), far("a", 0.0, "top")]
    plan = router.plan(pins, twins=[("a", "b")])
    assert plan.doglegs
