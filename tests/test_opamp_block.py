import re
from dataclasses import replace
from pathlib import Path

import pytest

from spicetiles import build, tech
from spicetiles.blocks import BlockError, adopt
from spicetiles.blocks.opamp import Opamp, OpampError
from spicetiles.cell import Cell, Device
from spicetiles.devices.mos import MosError
from spicetiles.primitives.capacitor import CapacitorError
from spicetiles.primitives.diffpair import DiffPairError
from spicetiles.primitives.mirror import CascodeMirrorError
from spicetiles.sizing.opamp import INSTANCES, MILLER, OpampSizing, size_opamp
from spicetiles.tech import TechError
from spicetiles.writers import spice

ROOT = Path(__file__).resolve().parent.parent
MODELS = {"n": "sky130_fd_pr__nfet_g5v0d10v5", "p": "sky130_fd_pr__pfet_g5v0d10v5"}
MIM = "sky130_fd_pr__cap_mim_m3_1"
RAILS = {MODELS["n"]: "VSS", MODELS["p"]: "VDD"}
CAPACITORS = ("CM1", "CM2")
RESISTOR = "sky130_fd_pr__res_high_po"
DAMPING = ("RD", "CD")

# 8 pair dummies for each pair, 8 summing dummies and the summing mirror's isolation device
OFF_DEVICES = 25


@pytest.fixture(scope="module")
def sizing():
    return size_opamp()


@pytest.fixture(scope="module")
def cell(sizing):
    return Opamp(sizing).cell("opamp")


def resized(sizing, names, fields):
    if names is None:
        return replace(sizing, **fields)
    return replace(sizing, devices=tuple(replace(d, **fields) if d.name in names.split() else d for d in sizing.devices))


def model(line):
    """The model of an instance line is the word before its first parameter."""
    words = line.split()
    return words[next(k for k, word in enumerate(words) if "=" in word) - 1]


def test_every_sized_device_is_in_the_cell_once_with_its_model_nets_and_width(sizing, cell):
    found = {device.name: device for device in cell.devices}

    assert {name for _, name, *_ in INSTANCES} == {device.name for device in sizing.devices}
    for instance, name, drain, gate, source, body in INSTANCES:
        device, sized = found[instance], sizing[name]
        assert [d.name for d in cell.devices].count(instance) == 1
        assert device.model == MODELS[sized.flavour], instance
        assert device.l == round(sized.l * 1000), instance
        assert device.nets == (("d", drain), ("g", gate), ("s", source), ("b", body)), instance
        assert device.w * device.fingers / 1000 == pytest.approx(sized.w, abs=0.01), instance

    mim = tech.mim_model(sizing.kit)
    for name, (bottom, top) in zip(CAPACITORS, MILLER):
        capacitor = found[name]
        assert capacitor.model == MIM
        assert capacitor.nets == (("c0", top), ("c1", bottom))
        value = capacitor.fingers * mim.capacitance(capacitor.w / 1000, capacitor.l / 1000)

        # Compare in pF, since pytest.approx keeps its 1e-12 absolute tolerance beside a relative one.
        assert value * 1e12 == pytest.approx(sizing.miller * 1e12, rel=0.01)


def test_damping_network_spans_m12_with_its_sized_parts(sizing, cell):
    found = {device.name: device for device in cell.devices}
    resistor, capacitor = found["RD"], found["CD"]

    assert (resistor.model, resistor.kind) == (RESISTOR, "res")
    assert resistor.nets == (("r0", "GN"), ("r1", "DN"), ("b", "VSS"))
    assert (resistor.w, resistor.l) == (round(sizing.damping.w * 1000), round(sizing.damping.l * 1000))
    assert capacitor.nets == (("c0", "DN"), ("c1", "SBR"))
    value = capacitor.fingers * tech.mim_model(sizing.kit).capacitance(capacitor.w / 1000, capacitor.l / 1000)
    assert value * 1e15 == pytest.approx(sizing.damping.capacitance * 1e15, rel=0.02)


def test_every_other_device_is_off_with_gate_and_body_on_its_rail(cell):
    named = {instance for instance, *_ in INSTANCES} | set(CAPACITORS) | set(DAMPING)
    others = [device for device in cell.devices if device.name not in named]

    assert len(others) == OFF_DEVICES
    for device in others:
        rail = RAILS[device.model]
        assert (device.net("g"), device.net("b")) == (rail, rail), device.name


def test_written_netlist_is_the_committed_one_with_a_line_a_finger(cell):
    text = spice.text(cell, by=build.COMMAND)
    lines = text.splitlines()
    instances = [line for line in lines if line.startswith("X")]

    assert text == (ROOT / "cells" / "opamp.spice").read_text()
    assert lines[1] == ".subckt opamp VDD VSS INP INN OUT IBIAS"
    assert {model(line) for line in instances} == {*MODELS.values(), MIM, RESISTOR}
    assert "m=" not in text.lower()
    assert len(instances) == sum(device.fingers for device in cell.devices)


# The sizing's device table must list the fingers that the primitives draw, summing mirror included.
def test_sizing_lists_the_drawn_fingers(sizing, cell):
    drawn = {}
    for line in spice.text(cell).splitlines():
        found = re.match(r"X(M\w+?)_\d+ ", line)
        if found:
            drawn[found[1]] = drawn.get(found[1], 0) + 1
    for name in ("M9", "M10", "M11", "M12", "M5", "MTN", "MTP"):
        assert drawn[name] == sizing[name].fingers, name


# The least plate, 1 um square, is 2.645 fF.
@pytest.mark.parametrize("name, past, inside, error, reason", [
    ("MON", {"l": 0.4}, {"l": 0.5}, MosError, r"L = 0\.4 um is under the minimum"),
    ("MIN", {"w": 0.41 * 6}, {"w": 0.42 * 6}, DiffPairError, r"W = 0\.41 um is under the minimum"),
    ("MIN", {"w": 65.0, "fingers": 13}, {"w": 60.0, "fingers": 12}, DiffPairError, r"fingers = 13 per side is odd"),
    (None, {"miller": 2.6e-15}, {"miller": 2.7e-15}, CapacitorError, r"needs a side of 0\.99 um"),
    ("M9 M10", {"w": 24.66}, {"w": 24.64}, CascodeMirrorError, r"W = 6\.165 um does not divide into two fingers"),
    ("M11 M12", {"w": 30.18}, {"w": 30.16}, CascodeMirrorError, r"cascode W = 7\.545 um does not divide"),
], ids=["MON L", "MIN finger W", "MIN fingers", "Miller", "M9 W", "M11 W"])
def test_device_past_the_kit_limits_is_refused_by_its_own_check(sizing, name, past, inside, error, reason):
    with pytest.raises(error, match=reason):
        Opamp(resized(sizing, name, past))
    Opamp(resized(sizing, name, inside))


@pytest.mark.parametrize("name", ["M9", "M10", "M11", "M12"])
def test_unlike_summing_branches_are_refused(sizing, name):
    with pytest.raises(OpampError, match="differ in size"):
        Opamp(resized(sizing, name, {"w": 20.0}))


def test_other_objects_unmapped_nets_and_unlike_devices_of_one_name_are_refused(sizing):
    nets = (("d", "D"), ("g", "G"), ("s", "S"), ("b", "S"))
    part = Cell("part", ("D", "G", "S"))
    part.device(Device("M0", MODELS["n"], nets, 1000, 500, 2))
    part.device(Device("M1", MODELS["n"], nets, 1000, 500, 3))
    unlike = Cell("unlike", ("D", "G", "S"))
    unlike.device(Device("M0", MODELS["n"], nets, 1000, 500, 2))
    unlike.device(Device("M1", MODELS["n"], nets, 1200, 500, 2))
    block = {"D": "OUT", "G": "GN", "S": "VSS"}
    joined = {"M0": "MX", "M1": "MX"}

    with pytest.raises(OpampError, match="OpampSizing"):
        Opamp(sizing.devices)
    with pytest.raises(BlockError, match="net G of device M0 is given no block net"):
        adopt(Cell("block", ()), part, {}, "P_", {"D": "OUT", "S": "VSS"})
    with pytest.raises(BlockError, match="devices named MX differ in more than their fingers"):
        adopt(Cell("block", ()), unlike, joined, "P_", block)

    merged = Cell("block", ())
    adopt(merged, part, joined, "P_", block)
    assert [(device.name, device.fingers) for device in merged.devices] == [("MX", 5)]


def test_one_side_of_a_pair_in_two_rows_keeps_each_finger_s_junctions(sizing, cell):
    pair = Opamp(sizing).pair("MIN").cell("MIN")
    rows = [device for device in pair.devices if device.name in ("MA0", "MA1")]
    [joined] = [device for device in cell.devices if device.name == "MINP"]

    assert joined.junctions == rows[0].junctions + rows[1].junctions
    assert len(joined.junctions) == joined.fingers


def test_sizing_for_an_unknown_kit_is_refused(sizing):
    with pytest.raises(TechError, match="nokit"):
        OpampSizing(sizing.devices, sizing.miller, kit="nokit")


# The count must not grow where the widest summing device is an exact multiple of two widest fingers.
@pytest.mark.parametrize("mirror_w, units", [(19.96, 2), (20.0, 2), (20.04, 3)])
def test_summing_units_grow_only_past_a_whole_multiple_of_two_fingers(sizing, mirror_w, units):
    block = Opamp(resized(resized(sizing, "M9 M10", {"w": mirror_w}), "M11 M12", {"w": 12.0}))

    assert block.summing().ratios == (units, units)
