import json

import klayout.db as db
import pytest

from spicetiles import build, tech, tiles
from spicetiles.checks import rings
from spicetiles.writers import gds
from spicetiles.cell import Cell
from spicetiles.devices.mos import Mos
from spicetiles.geometry import Rect
from spicetiles.primitives.guardring import GuardRing, GuardRingError, Guarded, guard, least_side, least_width


def region(cell: Cell, layer: str) -> db.Region:
    merged = db.Region()
    for r in cell.layer_shapes(layer):
        merged.insert(db.Box(r.x0, r.y0, r.x1, r.y1))
    return merged.merged()


def drawn(ring: GuardRing) -> Cell:
    cell = Cell("ring", ())
    ring.draw(cell)
    return cell


def test_least_width_is_a_contacted_tap():
    r = tech.rules()

    assert least_width() == r["licon.3"] + 2 * r["licon.7"] == 410


@pytest.mark.parametrize("kind", "pn")
def test_width_at_the_tap_rule_is_accepted_and_one_step_under_refused(kind):
    assert GuardRing(kind, (0, 0, 2, 2), "VSS", 0.41).width_nm == 410
    with pytest.raises(GuardRingError, match=r"width = 0\.405 um is under the 0\.41 um"):
        GuardRing(kind, (0, 0, 2, 2), "VSS", 0.405)


@pytest.mark.parametrize("kind", "pn")
def test_box_at_the_least_side_is_accepted_and_one_step_under_refused(kind):
    side = least_side(kind) / 1000

    GuardRing(kind, (0, 0, side, side), "VSS")
    with pytest.raises(GuardRingError, match="too small to close a ring"):
        GuardRing(kind, (0, 0, round(side - 0.005, 3), 2), "VSS")
    with pytest.raises(GuardRingError, match="too small to close a ring"):
        GuardRing(kind, (0, 0, 2, round(side - 0.005, 3)), "VSS")


def test_least_side_keeps_the_implant_spacing_across_the_hole():
    r = tech.rules()

    assert least_side("p") == 2 * r["psd.5b"] + r["psdm.1"]
    assert least_side("n") == 2 * r["nsd.5b"] + r["nsdm.1"]


@pytest.mark.parametrize("box, width", [((0, 0, 2.001, 2), 0.41), ((0, 0.002, 2, 2), 0.41), ((0, 0, 2, 2), 0.412)])
def test_off_grid_values_are_refused(box, width):
    with pytest.raises(GuardRingError, match="grid|whole number"):
        GuardRing("p", box, "VSS", width)


@pytest.mark.parametrize("net", ["", "  ", None, 3])
def test_ring_without_a_net_is_refused(net):
    with pytest.raises(GuardRingError, match="needs the net"):
        GuardRing("p", (0, 0, 2, 2), net)


@pytest.mark.parametrize("box", [(0, 0, 2), (2, 0, 0, 2), "0 0 2 2"])
def test_garbled_box_is_refused(box):
    with pytest.raises(GuardRingError, match="box"):
        GuardRing("p", box, "VSS")


def test_unknown_kind_and_kit_are_refused():
    with pytest.raises(GuardRingError, match="kind"):
        GuardRing("x", (0, 0, 2, 2), "VSS")
    with pytest.raises(tech.TechError, match="nokit"):
        GuardRing("p", (0, 0, 2, 2), "VSS", kit="nokit")


@pytest.mark.parametrize("kind", "pn")
def test_every_layer_of_the_ring_closes_around_the_box(kind):
    cell = drawn(GuardRing(kind, (1, 1, 6, 4), "VSS"))
    hole = db.Region(db.Box(1000, 1000, 6000, 4000))

    for layer in ("tap", "li1", "met1", "psdm" if kind == "p" else "nsdm"):
        polygons = list(region(cell, layer).each())
        assert len(polygons) == 1, layer
        assert polygons[0].holes() == 1, layer
    for layer in ("tap", "li1", "met1"):
        assert (region(cell, layer) & hole).is_empty(), layer


def test_tap_ring_hole_is_the_box_and_its_width_the_given_width():
    cell = drawn(GuardRing("p", (1, 1, 6, 4), "VSS", 0.5))
    polygon = next(region(cell, "tap").each())

    assert polygon.bbox() == db.Box(500, 500, 6500, 4500)
    assert db.Polygon(list(polygon.each_point_hole(0))).bbox() == db.Box(1000, 1000, 6000, 4000)


def test_cuts_keep_their_spacing_and_sit_on_the_li_and_met1_rings():
    r = tech.rules()
    cell = drawn(GuardRing("n", (0, 0, 5.005, 3.11), "VDD"))
    li, met1 = region(cell, "li1"), region(cell, "met1")

    for layer, space in (("licon1", r["licon.2"]), ("mcon", r["ct.2"])):
        cuts = region(cell, layer)
        assert cuts.count() > 20
        assert cuts.space_check(space).is_empty(), layer
        assert (cuts - li).is_empty(), layer
        assert (cuts - met1).is_empty(), layer


def test_n_ring_draws_its_well_and_thick_oxide_and_p_ring_only_thick_oxide():
    r = tech.rules()
    n_cell = drawn(GuardRing("n", (0, 0, 2, 2), "VDD"))
    p_cell = drawn(GuardRing("p", (0, 0, 2, 2), "VSS"))
    outer = 2000 + 410

    assert [w.box for w in n_cell.layer_shapes("nwell")] == [(-410 - 330, -410 - 330, outer + 330, outer + 330)]
    assert n_cell.layer_shapes("hvi")[0].box == n_cell.layer_shapes("nwell")[0].box
    assert p_cell.layer_shapes("nwell") == []
    grown = r["diff/tap.22"]
    assert p_cell.layer_shapes("hvi")[0].box == (-410 - grown, -410 - grown, outer + grown, outer + grown)


def test_drawing_records_the_ring_name_and_net():
    cell = drawn(GuardRing("n", (0, 0, 2, 2), "VDD", name="well"))

    assert [(ring.name, ring.net) for ring in cell.rings] == [("well", "VDD")]


def test_guarded_nmos_takes_the_ring_net_as_its_body():
    cell = Guarded(Mos("n", 0.42, 0.5, 2, 1), "p", "VSS").cell("n_min")

    assert cell.ports == ("D", "G", "S", "VSS")
    assert {device.net("b") for device in cell.devices} == {"VSS"}
    assert [(ring.name, ring.net) for ring in cell.rings] == [("guard", "VSS")]
    assert sorted(pin.net for pin in cell.pins) == ["D", "G", "S", "VSS"]


def test_ring_keeps_clear_of_the_inner_device_and_sits_at_the_binding_spacing():
    r = tech.rules()
    inner = Mos("n", 0.42, 0.5, 2, 1).cell("inner")
    cell = guard(inner, "p", "VSS")
    moved = inner_at(cell, inner)
    ring_tap = region(cell, "tap") - region(moved, "tap")
    ring_psdm = region(cell, "psdm") - region(moved, "psdm")

    assert region(cell, "diff").separation_check(ring_tap, r["diff/tap.15b"]).is_empty()
    assert region(moved, "tap").separation_check(ring_tap, r["difftap.3"]).is_empty()

    # the inner tap strips' implant binds
    assert region(moved, "psdm").separation_check(ring_psdm, r["psdm.1"]).is_empty()
    assert not region(moved, "psdm").separation_check(ring_psdm, r["psdm.1"] + 5).is_empty()


def inner_at(cell: Cell, inner: Cell) -> Cell:
    """The inner cell moved the way guard() moved it, found from its diffusion."""
    mine, theirs = cell.layer_shapes("diff")[0], inner.layer_shapes("diff")[0]
    moved = Cell("moved", ())
    moved.merge(inner, mine.x0 - theirs.x0, mine.y0 - theirs.y0)
    return moved


def test_pfet_in_its_own_well_ties_body_and_ring_to_its_source():
    cell = Guarded(Mos("p", 0.42, 0.5, 2, 1), "n", "S").cell("own")

    assert cell.ports == ("D", "G", "S")
    assert {device.net("b") for device in cell.devices} == {"S"}
    assert [(ring.name, ring.net) for ring in cell.rings] == [("guard", "S")]
    s_pins = [pin.rect for pin in cell.pins if pin.net == "S"]
    assert [pin.layer for pin in s_pins] == ["met2"]

    # the source bus reaches a via1 over the ring's met1
    vias = region(cell, "via")
    ring_metal = region(cell, "met1") & region(cell, "tap")
    assert not (vias & ring_metal).is_empty()
    assert not (region(cell, "met2").interacting(vias & ring_metal) & db.Region(box(s_pins[0]))).is_empty()


def box(rect: Rect) -> db.Box:
    return db.Box(rect.x0, rect.y0, rect.x1, rect.y1)


def test_body_port_must_exist():
    with pytest.raises(GuardRingError, match="no body port X"):
        guard(Mos("n", 0.42, 0.5, 2, 1).cell("n_min"), "p", "VSS", body="X")


def test_body_pin_with_no_clear_path_is_refused():
    inner = Mos("n", 0.42, 0.5, 2, 1).cell("n_min")
    strap = next(pin.rect for pin in inner.pins if pin.net == "B")
    left = inner.bbox().x0 - 600
    right = inner.bbox().x1 + 600
    inner.rect("met1", left, strap.y0 - 300, left + 200, strap.y1 + 300)
    inner.rect("met1", right - 200, strap.y0 - 300, right, strap.y1 + 300)

    with pytest.raises(GuardRingError, match="pin B has no clear path to the ring"):
        guard(inner, "p", "VSS")


def test_build_writes_the_ring_manifest(tmp_path):
    cell = Guarded(Mos("p", 0.42, 0.5, 2, 1), "n", "VDD", ring="well").cell("p_min")

    path = build.write_rings(cell, tmp_path / "rings" / "p_min.json")

    assert json.loads(path.read_text()) == {"cell": "p_min", "rings": [{"name": "well", "net": "VDD"}]}


def test_cell_without_rings_writes_an_empty_list(tmp_path):
    path = build.write_rings(Cell("bare", ()), tmp_path / "bare.json")

    assert json.loads(path.read_text()) == {"cell": "bare", "rings": []}


def test_ring_check_measures_the_hand_gaps_of_a_drawn_ring(tmp_path):
    cell = Cell("hand", ("VSS",))
    metal = GuardRing("p", (0, 0, 5, 3), "VSS").draw(cell)
    cell.pin("VSS", metal["bottom"])
    layout = db.Layout()
    layout.read(str(gds.write(cell, tmp_path / "hand.gds")))

    report = rings.analyse("hand", layout, [("guard", "VSS")], tech.rules()["ring.gap"])

    # The li ring's outer edge is 290 nm outside the box. The left column of licons starts at
    # 55 nm and the bottom corner licon ends at -120 nm, 175 nm apart. The mcons are 155 nm and
    # -120 nm, 275 nm apart. The same holds at the other three corners.
    assert report.passed, report.lines()
    assert report.rings[0].gaps["licon"] == 175
    assert report.rings[0].gaps["mcon"] == 275


def test_a_cell_smaller_than_the_least_hole_gets_the_least_hole():
    tiny = Cell("tiny", ("B",))
    tiny.pin("B", tiny.rect("met1", 0, 0, 300, 300))

    cell = guard(tiny, "p", "VSS")
    hole = db.Polygon(list(next(region(cell, "tap").each()).each_point_hole(0))).bbox()

    assert hole.width() == hole.height() == least_side("p")


@pytest.mark.parametrize("name, sides", [("mos_p_own_well", ["left", "right"]), ("mirror_n", ["right"]),
                                         ("mirror_p", ["right"])])
def test_met2_tie_keeps_the_pin_width_to_m2_5_past_its_via(name, sides):
    end = tech.rules()["m2.5"]
    cell = tiles.SAMPLES[name].cell(name)
    net = cell.rings[0].net
    pin = next(pin.rect for pin in cell.pins if pin.net == net)
    met2 = region(cell, "met2")
    vias = sorted((via for via in cell.layer_shapes("via")
                   if pin.y0 < via.y0 and via.y1 < pin.y1 and (via.x1 < pin.x0 or pin.x1 < via.x0)),
                  key=lambda via: via.x0)

    assert pin.layer == "met2"
    assert ["left" if via.x1 < pin.x0 else "right" for via in vias] == sides
    for via in vias:
        if via.x1 < pin.x0:
            tie = db.Box(via.x0 - end, pin.y0, pin.x0, pin.y1)
        else:
            tie = db.Box(pin.x1, pin.y0, via.x1 + end, pin.y1)
        assert (db.Region(tie) - met2).is_empty(), f"{name}: met2 tie to the via at {via.box} is narrowed"
