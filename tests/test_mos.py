from collections import Counter

import klayout.db as db
import pytest

from spicetiles import tech
from spicetiles.cell import Cell
from spicetiles.checks import rings
from spicetiles.devices.mos import UP, Mos, MosError, Row, bus_width, grown_to_area
from spicetiles.geometry import Rect
from spicetiles.tech import TechError
from spicetiles.writers import gds

MODELS = {"n": "sky130_fd_pr__nfet_g5v0d10v5", "p": "sky130_fd_pr__pfet_g5v0d10v5"}


def limit_um(flavour: str, limit: str) -> float:
    return tech.rules()[f"{MODELS[flavour]}:{limit}"] / 1000


def test_length_at_the_minimum_is_accepted():
    for flavour in "np":
        assert Mos(flavour, 4, 0.5, 1).l_nm == 500


def test_length_under_the_minimum_is_refused():
    for flavour in "np":
        with pytest.raises(MosError, match=r"L = 0\.495 um is under the minimum of 0\.5 um"):
            Mos(flavour, 4, 0.495, 1)


@pytest.mark.parametrize("flavour", "np")
def test_length_over_the_maximum_is_refused(flavour):
    longest = limit_um(flavour, "lmax")

    assert Mos(flavour, 4, longest, 1).l_nm == round(longest * 1000)
    with pytest.raises(MosError, match="L = "):
        Mos(flavour, 4, round(longest + 0.005, 3), 1)


@pytest.mark.parametrize("flavour", "np")
def test_width_limits(flavour):
    narrowest = limit_um(flavour, "wmin")
    widest = limit_um(flavour, "wmax")

    # at the limits
    assert Mos(flavour, narrowest, 1, 1).w_nm == round(narrowest * 1000)
    with pytest.raises(MosError, match="licon.12"):
        Mos(flavour, widest, 1, 1)

    # one grid step past
    under = round(narrowest - 0.005, 3)
    with pytest.raises(MosError) as error:
        Mos(flavour, under, 1, 1)
    assert f"W = {under} um" in str(error.value)
    assert f"minimum of {narrowest} um" in str(error.value)
    over = round(widest + 0.005, 3)
    with pytest.raises(MosError) as error:
        Mos(flavour, over, 1, 1)
    assert f"W = {over} um" in str(error.value)
    assert f"maximum of {widest} um" in str(error.value)


@pytest.mark.parametrize("flavour", ["n", "p"])
def test_finger_width_stops_short_of_licon_12(flavour):
    assert Mos(flavour, 5.695, 0.5, 2).w_nm == 5695

    with pytest.raises(MosError) as error:
        Mos(flavour, 5.7, 0.5, 2)
    assert "W = 5.7 um per finger fails licon.12" in str(error.value)
    assert "more, narrower fingers" in str(error.value)


@pytest.mark.parametrize("fingers", [0, -1, 1.0, True])
def test_device_refuses_a_finger_count_under_one(fingers):
    mos = Mos("n", 1, 0.5, 4)

    with pytest.raises(MosError, match=f"fingers = {fingers!r}"):
        mos.device("M0", "D", "G", "S", "B", fingers)
    assert mos.device("M0", "D", "G", "S", "B").fingers == 4
    assert mos.device("M0", "D", "G", "S", "B", 1, mos.row().junctions("D", "G", "S")[:1]).fingers == 1


def test_off_grid_width_is_refused():
    with pytest.raises(MosError, match=r"W: 4\.002 um is off the 5 nm grid"):
        Mos("n", 4.002, 1, 1)


def test_off_grid_length_is_refused():
    with pytest.raises(MosError, match=r"L: 0\.502 um is off the 5 nm grid"):
        Mos("n", 4, 0.502, 1)


@pytest.mark.parametrize("fingers", [0, -1, 1.0, True])
def test_bad_finger_count_is_refused(fingers):
    with pytest.raises(MosError, match="fingers"):
        Mos("n", 4, 1, fingers)


@pytest.mark.parametrize("dummies", [-1, -2, 1.0])
def test_bad_dummy_count_is_refused(dummies):
    with pytest.raises(MosError, match="dummies"):
        Mos("n", 4, 1, 2, dummies)


@pytest.mark.parametrize("flavour", ["x", "N", ""])
def test_unknown_flavour_is_refused(flavour):
    with pytest.raises(TechError, match="neither 'n' nor 'p'"):
        Mos(flavour, 4, 1, 1)


def test_unknown_kit_is_refused():
    with pytest.raises(TechError, match="kit 'nokit' is not supported"):
        Mos("n", 4, 1, 1, kit="nokit")


def test_device_takes_the_model_and_sizes():
    mos = Mos("p", 2.5, 0.8, 3)
    device = mos.device("M0", "D", "G", "S", "B")

    assert device.model == MODELS["p"]
    assert (device.w, device.l, device.fingers) == (2500, 800, 3)
    assert device.nets == (("d", "D"), ("g", "G"), ("s", "S"), ("b", "B"))


def patch_rules(monkeypatch, values: dict):
    patched = tech.load_rules()
    patched.table.update(values)
    monkeypatch.setattr(tech, "rules", lambda: patched)


def test_row_end_takes_the_larger_of_poly_and_contact_space(monkeypatch):
    contact = {"licon.11": 55, "licon.3": 170, "licon.5c": 60}
    patch_rules(monkeypatch, {"poly.7": 400, **contact})
    row = Row(Mos("n", 4, 1, 1), ["G"], ["S", "D"], [UP])
    assert row.pitches()[2] == 400

    patch_rules(monkeypatch, {"poly.7": 200, **contact})
    row = Row(Mos("n", 4, 1, 1), ["G"], ["S", "D"], [UP])
    assert row.pitches()[2] == 285


def test_bus_width_takes_the_wider_landing(monkeypatch):
    # via.1a_a + 2 m2.4 against via2.1a_a + 2 via2.4, rounded up to 10 nm
    patch_rules(monkeypatch, {"via.1a_a": 150, "m2.4": 85, "via2.1a_a": 200, "via2.4": 40})
    assert bus_width() == 320

    patch_rules(monkeypatch, {"via.1a_a": 150, "m2.4": 55, "via2.1a_a": 200, "via2.4": 63})
    assert bus_width() == 330


@pytest.mark.parametrize("dummies", [0, 2])
def test_mos_cell_pins_every_port(dummies):
    cell = Mos("n", 2, 0.5, 2, dummies).cell("mos")

    cell.check_ports()
    assert {pin.net for pin in cell.pins} == set(cell.ports)


def test_short_strip_is_lengthened_to_the_minimum_area():
    area = tech.rules()["m1.6"]
    for height in (290, 295):
        strip = grown_to_area(Rect("met1", 0, 0, 230, height), area)
        assert strip.width * strip.height >= area
        assert strip.y0 < 0 and strip.y1 > height
        assert (strip.y0 + strip.y1) // 2 in (height // 2, (height + 1) // 2)


def test_strip_at_the_minimum_area_is_kept():
    area = tech.rules()["m1.6"]
    height = -(-area // 230)
    strip = Rect("met1", 0, 0, 230, height + (-height) % 5)
    assert grown_to_area(strip, area) is strip


@pytest.mark.parametrize("taps", ["top", "", None, "Left"])
def test_unknown_tap_side_is_refused(taps):
    with pytest.raises(MosError, match="taps = "):
        Mos("n", 4, 1, 2, taps=taps)


@pytest.mark.parametrize("taps", ["left", "right"])
def test_one_sided_taps_refuse_dummies(taps):
    assert Mos("n", 4, 1, 2, 0, taps=taps).taps == taps
    with pytest.raises(MosError, match="no tap to tie to"):
        Mos("n", 4, 1, 2, 1, taps=taps)


@pytest.mark.parametrize("taps, count", [("both", 2), ("left", 1), ("right", 1)])
def test_taps_are_drawn_only_at_the_named_ends(taps, count):
    cell = Mos("n", 4, 1, 2, 0, taps=taps).cell()
    diffusion = cell.layer_shapes("diff")[0]
    strips = cell.layer_shapes("tap")

    assert len(strips) == count
    if taps == "left":
        assert all(s.x1 < diffusion.x0 for s in strips)
    if taps == "right":
        assert all(s.x0 > diffusion.x1 for s in strips)


def drawn_gates(cell: Cell, tmp_path) -> list:
    """Net of each poly-over-diffusion gate from left to right, with the nets of the diffusion either side,
    from the net extraction of the ring check."""
    layout = db.Layout()
    layout.read(str(gds.write(cell, tmp_path / f"{cell.name}.gds")))
    top = layout.top_cell()
    index = rings.layer_indices(layout)
    nets = rings.Nets(layout, top, index)
    poly, diff = (db.Region(top.shapes(index[layer])) for layer in ("poly", "diff"))
    columns = list((diff - poly).merged().each())

    def name(layer, polygon):
        return nets.name(nets.net(layer, rings.inside(polygon)))

    gates = []
    for gate in sorted((poly & diff).merged().each(), key=lambda polygon: polygon.bbox().left):
        box = gate.bbox()
        beside = [name("sd", c) for c in columns if c.bbox().right == box.left or c.bbox().left == box.right]
        gates.append((name("poly", gate), tuple(sorted(beside))))
    return gates


@pytest.mark.parametrize("dummies", [1, 2, 3])
@pytest.mark.parametrize("fingers", [1, 2])
@pytest.mark.parametrize("flavour", "np")
def test_dummy_devices_match_the_drawn_dummy_gates(flavour, fingers, dummies, tmp_path):
    cell = Mos(flavour, 1, 0.5, fingers, dummies).cell("mos")
    gates = drawn_gates(cell, tmp_path)
    active = [i for i, (net, _) in enumerate(gates) if net == "G"]

    assert len(active) == fingers
    for prefix, drawn in (("MDL", gates[:active[0]]), ("MDR", gates[active[-1] + 1:])):
        devices = [device for device in cell.devices if device.name.startswith(prefix)]
        listed = Counter()
        for device in devices:
            listed[device.net("g"), tuple(sorted((device.net("d"), device.net("s"))))] += device.fingers

        assert len(drawn) == dummies, prefix
        assert listed == Counter(drawn), prefix
        assert {device.net("b") for device in devices} == {"B"}, prefix
