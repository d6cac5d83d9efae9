from collections import Counter

import klayout.db as db
import pytest

from spicetiles import build, tech, tiles
from spicetiles.cell import Cell
from spicetiles.devices import resistor
from spicetiles.devices.mos import Mos
from spicetiles.geometry import Rect
from spicetiles.writers import gds, lef, spice

SAMPLES = sorted(tiles.SAMPLES)


def nm(text: str) -> int:
    return round(float(text) * 1000)


def built(name: str) -> Cell:
    return tiles.SAMPLES[name].cell(name)


def read_gds(path):
    """Boxes of the flattened top cell and the texts placed in the top cell itself."""
    layout = db.Layout()
    layout.read(str(path))
    assert layout.dbu == pytest.approx(0.001)
    top = layout.top_cell()
    boxes, texts = Counter(), []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        shapes = top.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_box() or (shape.is_polygon() and shape.polygon.is_box()):
                box = shape.bbox().transformed(shapes.trans())
                boxes[(info.layer, info.datatype, box.left, box.bottom, box.right, box.top)] += 1
            elif not shape.is_text():
                pytest.fail(f"{path}: shape on {info.layer}/{info.datatype} is not a rectangle")
            shapes.next()
        for shape in top.shapes(index).each():
            if shape.is_text():
                texts.append((info.layer, info.datatype, shape.text.string, shape.text.x, shape.text.y))
    return top.name, boxes, texts


def read_subcircuit(path):
    """Ports and device lines of the last subcircuit in a SPICE file."""
    ports, devices = None, []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            name, ports, devices = words[1], tuple(words[2:]), []
        elif words[0].startswith("X"):
            values = [w for w in words if "=" in w]
            plain = [w for w in words if "=" not in w]
            devices.append({
                "name": plain[0],
                "nets": tuple(plain[1:-1]),
                "model": plain[-1],
                **{key: value for key, value in (v.split("=", 1) for v in values)},
            })
    return name, ports, devices


def read_lef_pins(path):
    """Pins of the one macro in a LEF file, in written order, each a list of (layer, box in nm)."""
    pins, pin, layer = [], None, None
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "PIN":
            pin = (words[1], [])
            pins.append(pin)
        elif pin and words[0] == "LAYER":
            layer = words[1]
        elif pin and words[0] == "RECT":
            assert words[-1] == ";"
            pin[1].append((layer, tuple(nm(w) for w in words[1:5])))
        elif pin and words == ["END", pin[0]]:
            pin = None
    return pins


@pytest.mark.parametrize("name", SAMPLES)
def test_gds_holds_every_shape(name, tmp_path):
    cell = built(name)
    layers = tech.layers()
    path = gds.write(cell, tmp_path / f"{name}.gds")

    top, boxes, _ = read_gds(path)
    expected = Counter()
    for r in cell.flat_shapes():
        layer = layers[r.layer]
        expected[(layer.gds, layer.datatype, *r.box)] += 1
    for pin in cell.pins:
        layer = layers[f"{pin.rect.layer}.pin"]
        expected[(layer.gds, layer.datatype, *pin.rect.box)] += 1

    assert top == name
    assert expected - boxes == Counter()


@pytest.mark.parametrize("name", SAMPLES)
def test_gds_labels_every_port_on_its_pin_layer(name, tmp_path):
    cell = built(name)
    layers = tech.layers()
    path = gds.write(cell, tmp_path / f"{name}.gds")

    _, _, texts = read_gds(path)
    for port in cell.ports:
        pins = [p.rect for p in cell.pins if p.net == port]
        assert pins, f"{name}: port {port} has no pin"
        for r in pins:
            layer = layers[f"{r.layer}.pin"]
            assert any(
                (gds_layer, datatype, text) == (layer.gds, layer.datatype, port)
                and r.x0 <= x <= r.x1 and r.y0 <= y <= r.y1
                for gds_layer, datatype, text, x, y in texts
            ), f"{name}: no {port} label on {r.layer}.pin inside {r.box}"


@pytest.mark.parametrize("name", SAMPLES)
def test_spice_devices_equal_the_cell(name, tmp_path):
    cell = built(name)
    path = spice.write(cell, tmp_path / f"{name}.spice")

    subcircuit, ports, devices = read_subcircuit(path)
    assert subcircuit == name
    assert ports == cell.ports
    expected = [(device, f"X{device.name}_{finger}" if device.kind == "mos" else f"X{device.name}")
                for device in cell.devices for finger in range(device.fingers if device.kind == "mos" else 1)]
    assert [line["name"] for line in devices] == [name for _, name in expected]
    for line, (device, _) in zip(devices, expected):
        assert line["nets"] == tuple(net for _, net in device.nets)
        assert line["model"] == device.model
        assert nm(line["L"]) == device.l
        if device.model.startswith(resistor.MODEL + "_"):
            assert "W" not in line and device.model == resistor.model(device.w)
        else:
            assert nm(line["W"]) == device.w
        assert ("nf" in line) == (device.kind == "mos")
        assert int(line.get("nf", 1)) == 1


def test_spice_writes_one_instance_a_finger():
    device = Mos("n", w=2, l=0.5, fingers=3).device("MA0", "D", "G", "S", "B")

    # end columns 0.285 um wide, inner ones 0.28 um shared by two fingers
    assert spice.device_lines(device) == [
        "XMA0_0 D G S B sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.28 as=0.57 pd=2.28 ps=4.57",
        "XMA0_1 D G S B sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.28 as=0.28 pd=2.28 ps=2.28",
        "XMA0_2 D G S B sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.57 as=0.28 pd=4.57 ps=2.28"]


@pytest.mark.parametrize("name", SAMPLES)
def test_lef_pins_equal_the_ports(name, tmp_path):
    cell = built(name)
    layers = tech.layers()
    path = lef.write(cell, tmp_path / f"{name}.lef")

    pins = read_lef_pins(path)
    assert [net for net, _ in pins] == list(cell.ports)
    origin = cell.bbox()
    for net, rects in pins:
        expected = [(layers[p.rect.layer].lef, p.rect.moved(-origin.x0, -origin.y0).box)
                    for p in cell.pins if p.net == net]
        assert rects == expected


@pytest.mark.parametrize("name", SAMPLES)
def test_gds_holds_each_shape_once(name, tmp_path):
    path = gds.write(built(name), tmp_path / f"{name}.gds")

    _, boxes, _ = read_gds(path)
    assert [box for box, count in boxes.items() if count > 1] == []


def probe(order: int) -> Cell:
    """A small cell away from the origin whose lowest x and lowest y come from different shapes."""
    cell = Cell("probe", ("A", "B"))
    shapes = [("A", cell.rect("met1", -100, 50, 200, 300)), ("B", cell.rect("met2", 50, -200, 400, 100))]
    for net, r in shapes[::order]:
        cell.pin(net, r)
    return cell


@pytest.mark.parametrize("order", [1, -1])
def test_lef_pins_are_offset_from_the_cell_corner(order, tmp_path):
    cell = probe(order)
    path = lef.write(cell, tmp_path / "probe.lef")

    pins = dict(read_lef_pins(path))
    assert pins == {"A": [("met1", (0, 250, 300, 500))], "B": [("met2", (150, 0, 500, 300))]}
    assert "SIZE 0.500 BY 0.500 ;" in path.read_text()


def test_gds_flattens_placed_cells(tmp_path):
    child = Cell("child", ("A",))
    child.pin("A", Rect("met1", 0, 0, 100, 50))
    parent = Cell("parent", ("X",))
    parent.pin("X", Rect("met2", 0, 0, 300, 50))
    parent.place("I0", child, 1000, 500, {"A": "X"})
    path = gds.write(parent, tmp_path / "parent.gds")

    top, boxes, texts = read_gds(path)
    assert top == "parent"
    met1 = tech.layers()["met1"]
    assert boxes[(met1.gds, met1.datatype, 1000, 500, 1100, 550)] == 1
    assert [t for t in texts if t[2] == "A"] == []


def test_a_view_written_from_python_names_its_writer(tmp_path):
    cell = built("pair_n")
    netlist = spice.write(cell, tmp_path / "pair_n.spice")
    abstract = lef.write(cell, tmp_path / "pair_n.lef")

    assert netlist.read_text().splitlines()[0] == "* generated by spicetiles.writers.spice; do not edit"
    assert abstract.read_text().splitlines()[0] == "# generated by spicetiles.writers.lef; do not edit"


def test_a_view_written_by_the_build_names_make_views(tmp_path, monkeypatch):
    monkeypatch.setattr(tiles, "cells", lambda: [built("mos_n_min")])
    monkeypatch.setattr(build, "schematics", lambda: [built("mos_p_min")])
    written = build.build(tmp_path)

    comments = {".spice": "*", ".lef": "#"}
    views = [path for path in written if path.suffix in comments]
    assert sorted(path.name for path in views) == ["mos_n_min.lef", "mos_n_min.spice", "mos_p_min.spice"]
    for path in views:
        assert path.read_text().splitlines()[0] == (
            f"{comments[path.suffix]} generated by make views (python -m spicetiles.build); do not edit")
