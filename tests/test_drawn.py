import klayout.db as db
import pytest

from spicetiles import tech
from spicetiles.cell import Cell
from spicetiles.devices import contacts
from spicetiles.devices.mos import Mos
from spicetiles.geometry import Rect


def merged(shapes, layer: str) -> db.Region:
    return db.Region([db.Box(s.x0, s.y0, s.x1, s.y1) for s in shapes if s.layer == layer]).merged()


def encloses(metal: db.Region, cut: Rect, dx: int, dy: int) -> bool:
    grown = db.Region(db.Box(cut.x0 - dx, cut.y0 - dy, cut.x1 + dx, cut.y1 + dy))
    return (grown - metal).is_empty()


def enclosure_errors(cell: Cell, cut_layer: str, metal_layer: str, all_round: int, two_sides: int) -> list:
    """Cuts that the merged metal does not enclose by all_round, and by two_sides on two opposite sides."""
    shapes = list(cell.flat_shapes())
    metal = merged(shapes, metal_layer)
    errors = []
    for cut in (s for s in shapes if s.layer == cut_layer):
        if not encloses(metal, cut, all_round, all_round):
            errors.append(f"{cut_layer} at {cut.box}: {metal_layer} short of {all_round} nm on some side")
        elif not (encloses(metal, cut, two_sides, all_round) or encloses(metal, cut, all_round, two_sides)):
            errors.append(f"{cut_layer} at {cut.box}: {metal_layer} short of {two_sides} nm on both pairs of sides")
    return errors


def via1_errors(cell: Cell) -> list:
    r = tech.rules()
    return (enclosure_errors(cell, "via", "met1", r["via.4a"], r["via.5a"])
            + enclosure_errors(cell, "via", "met2", r["m2.4"], r["m2.5"]))


def via_on(metal: Rect) -> Cell:
    cell = Cell("landing", ())
    cell.rect("via", 0, 0, 150, 150)
    cell.add(metal)
    return cell


def test_enclosure_one_step_short_is_reported():
    r = tech.rules()
    side, end = r["m2.4"], r["m2.5"]

    full = via_on(Rect("met2", -end, -side, 150 + end, 150 + side))
    short_end = via_on(Rect("met2", -end + 5, -side, 150 + end, 150 + side))
    short_side = via_on(Rect("met2", -end, -side + 5, 150 + end, 150 + side))

    assert enclosure_errors(full, "via", "met2", side, end) == []
    assert enclosure_errors(short_end, "via", "met2", side, end) == [
        f"via at (0, 0, 150, 150): met2 short of {end} nm on both pairs of sides"]
    assert enclosure_errors(short_side, "via", "met2", side, end) == [
        f"via at (0, 0, 150, 150): met2 short of {side} nm on some side"]


def test_via1_alone_is_enclosed_on_both_metals():
    # where a via1 lands away from a bus, its own pads are all the metal there is
    cell = Cell("via1", ())
    contacts.via1(cell, 1000, 500)

    assert len(cell.layer_shapes("via")) == 1
    assert via1_errors(cell) == []


def test_via2_alone_is_enclosed_on_both_metals():
    # every via2 of the cells lands on a wider met3 strap, so only a via2 alone shows its own met3 pad
    r = tech.rules()
    cell = Cell("via2", ())
    contacts.via2(cell, 1000, 500)

    assert len(cell.layer_shapes("via2")) == 1
    assert enclosure_errors(cell, "via2", "met2", r["via2.4"], r["via2.5"]) == []
    assert enclosure_errors(cell, "via2", "met3", r["m3.4"], r["m3.4"]) == []


@pytest.mark.parametrize("flavour", "np")
def test_via1_at_the_row_ends_is_enclosed(flavour):
    # with no dummies the end columns carry vias 70 nm from the bus ends, so the pads must give m2.5
    cell = Mos(flavour, 0.42, 0.5, 1, 0).cell("mos")

    assert len(cell.layer_shapes("via")) == 3
    assert via1_errors(cell) == []
