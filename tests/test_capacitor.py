import math

import klayout.db as db
import pytest

from spicetiles import tech
from spicetiles.cell import Cell
from spicetiles.primitives.capacitor import MODEL, CapacitorError, MimCapacitor
from spicetiles.writers import spice

NOMINAL = tech.MimModel(ca=2e-15, dw=0.15)


def target(side_um: float, units: int = 1) -> float:
    """The capacitance in pF for which a square unit has the given side."""
    return units * NOMINAL.capacitance(side_um, side_um) * 1e12


def region(cell: Cell, layer: str) -> db.Region:
    return db.Region([db.Box(*r.box) for r in cell.layer_shapes(layer)]).merged()


def test_kit_gives_the_nominal_coefficients():
    assert tech.mim_model() == pytest.approx(NOMINAL)


@pytest.mark.parametrize("corner, ca, dw", [("high", 2.23e-15, 0.245), ("low", 1.78e-15, 0.055)])
def test_corner_coefficients_add_their_step(corner, ca, dw):
    model = tech.mim_model(corner=corner)

    assert (model.ca, model.dw) == pytest.approx((ca, dw))


@pytest.mark.parametrize("text, fault", [
    (".param sw_cap_mim_ca = {2e-15*corner_factor}\n.param sw_cap_mim_dw = {1.5e-07+corner_factor*0.0}\n",
     "cannot read sw_cap_mim_ca"),
    (".param sw_cap_mim_ca = {2e-15+corner_factor*0.0}\n", "0 lines set sw_cap_mim_dw"),
])
def test_garbled_parameter_file_is_refused(tmp_path, text, fault):
    path = tmp_path / "parameters_cap_nom.spice"
    path.write_text(text)

    with pytest.raises(tech.TechError, match=fault):
        tech.read_mim_model(path)


def test_missing_parameter_file_is_refused(tmp_path):
    with pytest.raises(tech.TechError, match="file not found"):
        tech.read_mim_model(tmp_path / "parameters_cap_nom.spice")


@pytest.mark.parametrize("name", ["w", "l"])
def test_sides_at_the_limits_are_accepted_and_one_step_past_refused(name):
    other = "l" if name == "w" else "w"

    assert getattr(MimCapacitor(**{name: 1, other: 5}), f"unit_{name}") == 1000
    assert getattr(MimCapacitor(**{name: 30, other: 5}), f"unit_{name}") == 30000
    with pytest.raises(CapacitorError, match=rf"{name} = 0.995 um is under the 1.0 um of capm.1"):
        MimCapacitor(**{name: 0.995, other: 5})
    with pytest.raises(CapacitorError, match=rf"{name} = 30.005 um is over the 30.0 um"):
        MimCapacitor(**{name: 30.005, other: 5})


@pytest.mark.parametrize("units", [1, 4])
def test_target_at_the_side_limits_is_accepted_and_one_step_past_refused(units):
    assert MimCapacitor(capacitance=target(1, units), units=units).unit_w == 1000
    assert MimCapacitor(capacitance=target(30, units), units=units).unit_w == 30000
    with pytest.raises(CapacitorError, match="needs a side of 0.995 um"):
        MimCapacitor(capacitance=target(0.995, units), units=units)
    with pytest.raises(CapacitorError, match="needs a side of 30.005 um"):
        MimCapacitor(capacitance=target(30.005, units), units=units)


def test_target_with_a_unit_size_takes_the_nearest_count():
    unit = target(10)

    assert MimCapacitor(capacitance=0.51 * unit, w=10, l=10).count == 1
    assert MimCapacitor(capacitance=1.49 * unit, w=10, l=10).count == 1
    assert MimCapacitor(capacitance=1.51 * unit, w=10, l=10).count == 2
    with pytest.raises(CapacitorError, match="under half of the"):
        MimCapacitor(capacitance=0.49 * unit, w=10, l=10)


@pytest.mark.parametrize("w", [1.002, 2.0001])
def test_off_grid_side_is_refused(w):
    with pytest.raises(CapacitorError, match="grid|whole number"):
        MimCapacitor(w=w, l=2)


@pytest.mark.parametrize("units", [0, -1, 1.5, True, "2"])
def test_unit_count_that_is_not_a_whole_positive_number_is_refused(units):
    with pytest.raises(CapacitorError, match="unit count"):
        MimCapacitor(capacitance=1, units=units)


@pytest.mark.parametrize("arguments, fault", [
    ({}, "give a capacitance, or w and l"),
    ({"w": 5}, "give a capacitance, or w and l"),
    ({"capacitance": 1, "l": 5}, "give a capacitance, or w and l"),
    ({"capacitance": 1, "w": 5, "l": 5, "units": 2}, "not all four"),
    ({"capacitance": "1p"}, "positive number of pF"),
    ({"capacitance": 0}, "positive number of pF"),
    ({"capacitance": -1}, "positive number of pF"),
    ({"capacitance": math.nan}, "positive number of pF"),
    ({"capacitance": math.inf}, "positive number of pF"),
    ({"w": "5", "l": 5}, "w = '5'; give a number of um"),
])
def test_garbled_or_missing_input_is_refused(arguments, fault):
    with pytest.raises(CapacitorError, match=fault):
        MimCapacitor(**arguments)


def test_unknown_kit_is_refused():
    with pytest.raises(tech.TechError, match="nokit"):
        MimCapacitor(capacitance=1, kit="nokit")


def test_drawn_value_is_the_model_at_nominal():
    capacitor = MimCapacitor(capacitance=1, units=4)

    assert (capacitor.unit_w, capacitor.unit_l, capacitor.count) == (11030, 11030, 4)
    assert capacitor.value == pytest.approx(4 * 2e-3 * (11.03 + 0.15) ** 2)
    assert capacitor.value == pytest.approx(1, abs=2e-3)
    assert MimCapacitor(w=5, l=12, units=3).value == pytest.approx(3 * 2e-3 * 5.15 * 12.15)


def test_netlist_has_one_line_per_unit_with_the_top_plate_first():
    cell = MimCapacitor(w=5, l=12, units=3).cell("cap")

    assert [line for device in cell.devices for line in spice.device_lines(device)] == [
        f"XC{index} TOP BOTTOM {MODEL} W=5 L=12" for index in range(3)]


def test_units_share_one_bottom_plate_and_one_top_net():
    r = tech.rules()
    cell = MimCapacitor(w=5, l=12, units=3).cell("cap")
    capm, met3, met4, via3 = (region(cell, layer) for layer in ("capm", "met3", "met4", "via3"))

    assert capm.count() == 3
    assert capm.space_check(r["capm.2a"]).is_empty()
    assert not capm.space_check(r["capm.2a"] + 5).is_empty()
    assert met3.count() == 1 and met4.count() == 1
    assert (capm.sized(r["capm.3"]) - met3).is_empty()
    assert (via3.sized(r["capm.4"]) - capm).is_empty()
    assert (via3.sized(r["m4.3"]) - met4).is_empty()
    plates = db.Region([db.Box(*pin.rect.box) for pin in cell.pins if pin.net == "TOP"])
    assert plates.count() == 3
    assert (plates - capm).is_empty()
    assert [pin.rect.layer for pin in cell.pins if pin.net == "BOTTOM"] == ["met3"]
