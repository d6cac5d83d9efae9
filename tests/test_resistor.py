import tempfile
from pathlib import Path

import klayout.db as db
import pytest

from spicetiles import tech
from spicetiles.blocks import ladder
from spicetiles.cell import Device
from spicetiles.checks import rings
from spicetiles.devices import resistor
from spicetiles.primitives.guardring import guard
from spicetiles.primitives.resistor import Join, ResistorArray, ResistorError
from spicetiles.writers import gds, spice

R_AND_2R = (Join("R", (1,)), Join("R2", (0, 2)))


def array(**changes):
    arguments = dict(w=1.41, l=42, count=3, joins=R_AND_2R)
    arguments.update(changes)
    return ResistorArray(**arguments)


@pytest.mark.parametrize("w", [0.35, 0.69, 1.41, 2.85, 5.73])
def test_each_kit_width_is_accepted(w):
    assert array(w=w).width == round(w * 1000)


@pytest.mark.parametrize("w", [1.405, 1.415, 0.345, 5.735])
def test_width_one_step_off_a_kit_width_is_refused(w):
    with pytest.raises(ResistorError, match="not one of the kit's res_high_po widths"):
        array(w=w)


def test_shortest_body_is_accepted_and_one_step_shorter_refused():
    assert array(l=0.51).length == 510
    with pytest.raises(ResistorError, match="under the 0.51 um minimum"):
        array(l=0.505)


def test_no_dummies_and_one_unit_are_accepted():
    assert len(array(dummies=0).heads()) == 3
    assert len(ResistorArray(1.41, 1, 1, (Join("R", (0,)),)).heads()) == 3


@pytest.mark.parametrize("l, fault", [(42.002, "off the 5 nm grid"), (42.0001, "not a whole number of nanometres"),
                                      ("42", "give a number of um"), (None, "give a number of um"),
                                      (float("nan"), "not a finite number")])
def test_off_grid_or_garbled_length_is_refused(l, fault):
    with pytest.raises(ResistorError, match=fault):
        array(l=l)


def test_unknown_kit_is_refused():
    with pytest.raises(tech.TechError, match="kit 'nokit' is not supported"):
        array(kit="nokit")


@pytest.mark.parametrize("joins, fault", [
    ((Join("R", (1,)), Join("R2", (0, 1))), "unit 1 is in both R and R2"),
    ((Join("R", (1,)), Join("R2", (0, 3))), "R2 names unit 3, and the array has units 0 to 2"),
    ((Join("R", (1,)), Join("R2", (0, -1))), "R2 names unit -1"),
    ((Join("R", (1,)), Join("R2", (0,))), "unit 2 is in no resistor"),
    ((Join("R", (1,)), Join("R", (0, 2))), "two resistors are named R"),
    ((), "joins its units into no resistor"),
    (((1,),), "is not a Join"),
    ((Join("R", (1,), a="B"), Join("R2", (0, 2))), "net B is the body"),
    ((Join("R", (1,), a="R2_1"), Join("R2", (0, 2))), "net R2_1 is the body or a net inside a series resistor"),
])
def test_bad_connection_list_is_refused(joins, fault):
    with pytest.raises(ResistorError, match=fault):
        array(joins=joins)


@pytest.mark.parametrize("arguments, fault", [
    (dict(name="R", units=()), "resistor R has no units"),
    (dict(name="R2", units=(0, 0)), "R2 names unit 0 twice"),
    (dict(name="R", units=(0, 1.0)), "unit 1.0 is not a unit number"),
    (dict(name="R", units=(0, True)), "unit True is not a unit number"),
    (dict(name="R", units=(0,), kind="ladder"), "neither series nor parallel"),
    (dict(name="2R", units=(0,)), "not a letter followed"),
    (dict(name="R", units=(0,), a="X", b="X"), "both ends on X"),
    (dict(name="R", units=(0,), a="X-1"), "net 'X-1' is not a letter"),
])
def test_bad_resistor_is_refused(arguments, fault):
    with pytest.raises(ResistorError, match=fault):
        Join(**arguments)


@pytest.mark.parametrize("changes, fault", [
    (dict(order=(0, 1)), "give each unit number 0 to 2 once"),
    (dict(order=(0, 1, 1)), "give each unit number 0 to 2 once"),
    (dict(count=0), "one unit or more"),
    (dict(dummies=-1), "zero or more"),
    (dict(dummy_net="B"), "other than the body"),
])
def test_bad_order_count_or_dummies_are_refused(changes, fault):
    with pytest.raises(ResistorError, match=fault):
        array(**changes)


def test_series_units_alternate_and_parallel_units_share_both_ends():
    assert Join("L", (4, 5, 6)).chain() == [("L_1", "L_A"), ("L_1", "L_2"), ("L_B", "L_2")]
    assert Join("P", (0, 1), kind="parallel").chain() == [("P_B", "P_A"), ("P_B", "P_A")]


def test_model_names_the_width():
    assert [resistor.model(w) for w in resistor.WIDTHS] == [
        f"sky130_fd_pr__res_high_po_{suffix}" for suffix in ("0p35", "0p69", "1p41", "2p85", "5p73")]


def guarded(primitive, name="r2r_units"):
    return guard(primitive.cell(name), "p", "VSS")


def instances(cell):
    lines = [line.split() for line in spice.text(cell).splitlines() if line.startswith("X")]
    return {words[0][1:]: (words[1:4], words[4], words[5]) for words in lines}


@pytest.mark.parametrize("w, l", [(1.41, 42), (0.35, 0.51), (5.73, 7.5)])
def test_spice_view_holds_the_drawn_units(w, l):
    cell = guarded(array(w=w, l=l, dummies=2))
    bodies = sorted(cell.layer_shapes("polyres"), key=lambda rect: rect.x0)
    written = instances(cell)

    assert len(written) == len(bodies) == 7
    assert {model for _, model, _ in written.values()} == {resistor.model(round(w * 1000))}
    assert {length for _, _, length in written.values()} == {f"L={l:g}"}
    assert {(rect.width, rect.height) for rect in bodies} == {(round(w * 1000), round(l * 1000))}


def test_spice_view_joins_the_units():
    written = instances(guarded(array()))

    assert written == {
        "DUMMY0": (["VSS", "VSS", "VSS"], "sky130_fd_pr__res_high_po_1p41", "L=42"),
        "R2_0": (["R2_A", "R2_1", "VSS"], "sky130_fd_pr__res_high_po_1p41", "L=42"),
        "R_0": (["R_A", "R_B", "VSS"], "sky130_fd_pr__res_high_po_1p41", "L=42"),
        "R2_1": (["R2_B", "R2_1", "VSS"], "sky130_fd_pr__res_high_po_1p41", "L=42"),
        "DUMMY1": (["VSS", "VSS", "VSS"], "sky130_fd_pr__res_high_po_1p41", "L=42"),
    }


def test_the_generic_resistor_keeps_its_width():
    line = spice.device_lines(Device("RD", resistor.MODEL, (("r0", "A"), ("r1", "B"), ("b", "VSS")), 1410, 30000,
                                     kind="res"))

    assert line == ["XRD A B VSS sky130_fd_pr__res_high_po W=1.41 L=30"]


def drawn_nets(cell):
    """The nets of the two heads of every unit, from the left, as the ring check's extraction of the GDS names them."""
    with tempfile.TemporaryDirectory() as folder:
        path = gds.write(cell, Path(folder) / f"{cell.name}.gds")
        layout = db.Layout()
        layout.read(str(path))
    top = layout.top_cell()
    nets = rings.Nets(layout, top, rings.layer_indices(layout))
    heads = []
    for body in sorted(cell.layer_shapes("polyres"), key=lambda rect: rect.x0):
        x = (body.x0 + body.x1) // 2
        ends = []
        for y in (body.y0 - 1000, body.y1 + 1000):
            net = nets.net("li1", db.Point(x, y))
            ends.append(nets.name(net) or f"#{net}")
        heads.append(((body.x0 + body.x1) / 2, tuple(ends)))
    return heads


def test_msb_leg_lands_at_the_centre_of_the_ladder_row():
    units = ladder.array(1.41, 42, 4)
    heads = drawn_nets(guarded(units, "ladder_units"))
    centre = (heads[0][0] + heads[-1][0]) / 2

    # the MSB leg runs from OUT to D3 through an unlabelled join of its two units
    top = [(x, ends) for x, ends in heads if "OUT" in ends and any(end.startswith("#") for end in ends)]
    assert len(top) == 1
    join = next(end for end in top[0][1] if end.startswith("#"))
    bottom = [(x, ends) for x, ends in heads if join in ends and "D3" in ends]
    assert len(bottom) == 1
    assert (top[0][0] + bottom[0][0]) / 2 == centre


@pytest.mark.parametrize("bits", [4, 6])
def test_every_leg_of_the_ladder_order_is_centred(bits):
    units = ladder.array(1.41, 42, bits)
    positions = {name: k for k, (name, _, _) in enumerate(units.heads())}
    middle = (len(positions) - 1) / 2

    for leg in [f"L{k}" for k in range(bits)] + ["LT"]:
        assert (positions[f"{leg}_0"] + positions[f"{leg}_1"]) / 2 == middle
    assert positions[f"A{bits - 2}_0"] == middle


def test_order_moves_the_units_and_not_the_nets():
    plain = instances(guarded(array()))
    moved = guarded(array(order=(2, 1, 0)))

    assert list(instances(moved)) == ["DUMMY0", "R2_1", "R_0", "R2_0", "DUMMY1"]
    assert instances(moved) == plain
    ends = [ends for _, ends in drawn_nets(moved)]
    assert ends[1][1] == "R2_B" and ends[3][1] == "R2_A"


def test_drawn_heads_carry_the_nets_of_the_spice_view():
    heads = drawn_nets(guarded(array()))
    ends = [ends for _, ends in heads]

    assert ends[0] == ends[4] == ("VSS", "VSS")
    assert ends[2] == ("R_B", "R_A")
    assert ends[1][1] == "R2_A" and ends[3][1] == "R2_B"
    assert ends[1][0] == ends[3][0] and ends[1][0].startswith("#")


def test_net_on_both_sides_of_the_row_is_one_drawn_net():
    units = ResistorArray(1.41, 10, 2, (Join("A", (0,), a="X", b="Y"), Join("C", (1,), a="Y", b="Z")))
    heads = drawn_nets(guarded(units, "both_sides"))

    assert [ends for _, ends in heads] == [("VSS", "VSS"), ("Y", "X"), ("Z", "Y"), ("VSS", "VSS")]
