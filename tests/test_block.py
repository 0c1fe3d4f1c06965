import dataclasses
import random

import klayout.db as db
import pytest

from protrace import block, router

WIDTH = 10.0


def part(name, nets, height=6.0, width=WIDTH, ring_net="VSS", blockers=None):
    """a part with one Metal2 track per net across its middle, in the order given, 0.5 um apart"""
    landings = {}
    for index, net in enumerate(nets):
        y = 2.0 + 0.5 * index
        landings[net] = block.Landing(net, "Metal2", db.DPolygon(db.DBox(1.5, y - 0.1, width - 1.5, y + 0.1)))
    ring = db.DBox(0.5, 0.5, width - 0.5, height - 0.5)
    rings = (db.DBox(0.5, 0.5, width - 0.5, 1.5), db.DBox(0.5, 1.5, 1.5, height - 1.5), db.DBox(width - 1.5, 1.5, width - 0.5, height - 1.5), db.DBox(0.5, height - 1.5, width - 0.5, height - 0.5))
    found = {layer: () for layer in block.BLOCKING}
    found.update(blockers or {})
    return block.Part(name, width, height, ring_net, landings, found, (ring.left, ring.bottom, ring.right, ring.top), rings)


def floorplan(*rows, ports=(), twins=()):
    return block.Floorplan("blk", tuple(block.Row(tuple(row), faces) for row, faces in rows), ports, twins)


TWO_ROWS = floorplan((("a", "b"), "below"), (("c", "d"), "above"))


def parts_of_two_rows(order=lambda nets: nets):
    return {
        "a": part("a", order(["p", "q"])),
        "b": part("b", order(["q", "r"])),
        "c": part("c", order(["p", "r"])),
        "d": part("d", order(["q", "p"])),
    }


def test_two_rows_join_every_net():
    plan = block.place(TWO_ROWS, parts_of_two_rows())
    (channel,) = plan.channels
    assert {pin.net for pin in channel.pins} == {"p", "q", "r"}
    assert channel.plan.tracks >= channel.density == 3
    assert channel.top - channel.bottom == pytest.approx((channel.plan.tracks + 1) * block.PITCH)


def test_missing_part_is_refused():
    parts = parts_of_two_rows()
    parts["e"] = part("e", ["p"])
    with pytest.raises(block.BlockError, match="blk: parts missing from the placement: e"):
        block.place(TWO_ROWS, parts)


def test_unknown_part_is_refused():
    parts = parts_of_two_rows()
    del parts["d"]
    with pytest.raises(block.BlockError, match="blk: the placement names unknown parts: d"):
        block.place(TWO_ROWS, parts)


def test_overlapping_instances_are_refused():
    plan = block.place(TWO_ROWS, parts_of_two_rows())
    plan.placed["b"].x = plan.placed["a"].x + WIDTH / 2
    with pytest.raises(block.BlockError, match="blk: plan refused: .*instances a and b overlap"):
        block.prove(plan, TWO_ROWS)


def test_blocked_landing_is_refused():
    over = {"Metal3": (db.DBox(0.0, 0.0, WIDTH, 6.0),)}
    parts = parts_of_two_rows()
    parts["b"] = part("b", ["q", "r"], blockers=over)
    with pytest.raises(block.BlockError, match="blk: net [qr] of b has no free column from its bottom edge"):
        block.place(TWO_ROWS, parts)


def test_pin_in_no_channel_is_refused():
    plan = block.place(TWO_ROWS, parts_of_two_rows())
    channel = plan.channels[0]
    channel.pins = [pin for pin in channel.pins if not (pin.net == "r" and pin.side == "top")]
    with pytest.raises(block.BlockError, match="net r: the pin of b is in no channel"):
        block.prove(plan, TWO_ROWS)


@pytest.mark.parametrize("step, passed", [(0.0, True), (-0.005, False)])
def test_top_pin_below_the_channel_is_refused(step, passed):
    plan = block.place(TWO_ROWS, parts_of_two_rows())
    channel = plan.channels[0]
    index = next(index for index, pin in enumerate(channel.pins) if pin.side == "top")
    channel.pins[index] = dataclasses.replace(channel.pins[index], y=channel.top + step)
    if passed:
        assert channel.pins[index].y >= channel.top
        return
    with pytest.raises(block.BlockError, match=f"the top pin of {channel.pins[index].net} at x = .* below the channel's upper edge"):
        block.prove(plan, TWO_ROWS)


def landed(name, columns):
    """a part whose nets can each be reached in one column only"""
    found = part(name, list(columns))
    landings = {
        net: block.Landing(net, "Metal2", db.DPolygon(db.DBox(x - 0.2, 2.4 + 0.5 * index, x + 0.2, 2.6 + 0.5 * index)))
        for index, (net, x) in enumerate(columns.items())
    }
    return dataclasses.replace(found, landings=landings)


def test_unroutable_channel_is_refused():
    # p over q and q over p in neighbouring columns leave no free column for a dogleg
    parts = {"a": landed("a", {"p": 4.0, "q": 4.5}), "b": landed("b", {"q": 4.0, "p": 4.5})}
    plan = floorplan((("a",), "below"), (("b",), "above"))
    with pytest.raises(block.BlockError, match="blk: channel 0 cannot be routed: vertical constraint cycle"):
        block.place(plan, parts)


def test_density_decides_height_in_either_order():
    heights = set()
    for seed in (1, 2, 3):
        shuffle = random.Random(seed)
        plan = block.place(TWO_ROWS, parts_of_two_rows(lambda nets: shuffle.sample(nets, len(nets))))
        (channel,) = plan.channels
        assert channel.plan.tracks == channel.density
        heights.add(channel.top - channel.bottom)
    assert len(heights) == 1


def test_wiring_of_one_net_by_hand():
    # a, above the channel, reaches p on a track at y = 2 um in its left part; b, below, in its right part
    def one(name, low, high):
        found = part(name, ["p"])
        landing = block.Landing("p", "Metal2", db.DPolygon(db.DBox(low, 1.9, high, 2.1)))
        return dataclasses.replace(found, landings={"p": landing})

    plan = block.place(floorplan((("a",), "below"), (("b",), "above")), {"a": one("a", 1.5, 4.0), "b": one("b", 6.0, 8.5)})
    (channel,) = plan.channels

    # both parts start at x = 5.5 um, after the ring (1.5), the clearance, the VDD strap (1.0) and
    # another clearance; b's row stands at y = 2.5 um, the one-track channel from 8.5 to 9.5 um
    # and a's row above it, so the pins are a's at (9.0, 11.5) and b's at (12.0, 4.5), each the
    # column of its part nearest the other part's centre (10.5)
    assert sorted((pin.x, pin.y, pin.side) for pin in channel.pins) == [(9.0, 11.5, "top"), (12.0, 4.5, "bottom")]
    assert channel.plan.track_y == {"p": 9.0}

    # the trunk runs 0.19 um past both columns; a's branch from 0.145 um below the track to 0.19 um
    # above its pin, b's from 0.145 um above the track to 0.19 um below its pin; one Via2 where
    # each branch meets the trunk and one on each part's track
    wiring = block.report(plan, floorplan((("a",), "below"), (("b",), "above")))["nets"]["p"]
    assert wiring["length_um"] == pytest.approx({"Metal2": 3.0 + 0.38, "Metal3": (2.5 + 0.145 + 0.19) + (4.5 + 0.145 + 0.19)})
    assert wiring["vias"] == {"Via2": 4}


# the amplifier's block

def test_amp_places_every_primitive_once():
    import cells
    from protrace import amplifier

    params = cells.params("amp")
    inside_comp = {"miller_caps", "nulling_resistors"}
    expected = {item.name for item in params.circuit.primitives} - inside_comp | {"comp"}
    placed = [name for row in params.floorplan.rows for name in row.parts]
    assert sorted(placed) == sorted(expected) == sorted(params.parts)
    assert params.spice() == amplifier.spice(params.circuit)
    for declared in params.matched:
        assert len({group.partition("@")[2] for group, _ in declared}) == 1


def test_refused_block_writes_no_views(tmp_path):
    from cases import kit

    out = tmp_path / "out"
    run = kit.run(f"""
import dataclasses
from pathlib import Path
import cells
from protrace import block, build
params = cells.params("amp")
rows = tuple(block.Row(tuple(name for name in row.parts if name != "comp"), row.faces) for row in params.floorplan.rows)
floorplan = dataclasses.replace(params.floorplan, rows=rows)
try:
    build.write(dataclasses.replace(params, floorplan=floorplan, made={{}}), Path({str(out)!r}))
except block.BlockError as error:
    print("refused:", error)
""", tmp_path / "scratch")
    assert run.returncode == 0, run.stderr
    assert "refused: amp: parts missing from the placement: comp" in run.stdout
    assert not out.exists() or not any(out.rglob("*.*"))
