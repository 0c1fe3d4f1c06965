import klayout.db as db
import pytest

from cases import kit, layouts
from cases.layouts import Sketch
from protrace import router, wiring
from protrace.draw import Canvas
from protrace.inspect import inspect_gds

CELL = layouts.CELL


def pin(net, x, side, layer="Metal3", y=None):
    return router.Pin(net, x, side, (2.0 if side == "top" else -1.0) if y is None else y, layer)


def routed_sketch(pins, top=None, **options):
    """a channel from y = 0 routed on a sketch, each pin labelled on its own metal"""
    sketch = Sketch()
    plan = router.plan(pins, top=top, **options)
    router.draw(Canvas(sketch.layout, sketch.top), plan)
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


# refused inputs

@pytest.mark.parametrize("pins, message", [
    ([pin("a", 1.0, "top"), pin("b", 1.0, "top"), pin("a", 3.0, "bottom"), pin("b", 4.0, "bottom")], "two nets on one pin column: a and b"),
    ([pin("a", 1.13, "top"), pin("a", 3.0, "bottom")], "off the 0.5 um routing grid"),
    ([pin("a", 1.0, "left"), pin("a", 3.0, "bottom")], "side 'left'"),
    ([pin("a", 1.0, "top", layer="Poly"), pin("a", 3.0, "bottom")], "not a metal of the stack"),
    ([pin("a", 1.0, "top"), pin("a", 1.0, "bottom")], "pins in one column only"),
])
def test_bad_pins_fail(pins, message):
    with pytest.raises(router.RouterError, match=message):
        router.plan(pins)


@pytest.mark.parametrize("top, passed", [(1.0, True), (0.995, False)])
def test_channel_just_too_short(top, passed):
    pins = [pin("a", 0.0, "top"), pin("a", 3.0, "bottom")]
    if passed:
        assert router.plan(pins, top=top).height == pytest.approx(top)
    else:
        with pytest.raises(router.RouterError, match="too short for 1 tracks"):
            router.plan(pins, top=top)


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
    # the pins at 2.0 and -1.0, 0.19 um past both ends: 1.5 + 0.38 each. One Via2 where each
    # branch meets its trunk, and one more on q's Metal2 pin.
    assert found["p"]["length_um"] == pytest.approx({"Metal2": 3.38, "Metal3": 3.76}, abs=1e-3)
    assert found["p"]["vias"] == {"Via2": 2}
    assert found["q"]["length_um"] == pytest.approx({"Metal2": 4.58, "Metal3": 3.76}, abs=1e-3)
    assert found["q"]["vias"] == {"Via2": 3}
