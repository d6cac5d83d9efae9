import re
from collections import Counter, defaultdict
from dataclasses import replace

import pytest

from spicetiles import tech
from spicetiles.blocks.dac import Dac, DacError
from spicetiles.blocks.ladder import Ladder, LadderError
from spicetiles.blocks.opamp import Opamp
from spicetiles.sizing.ladder import size_ladder
from spicetiles.sizing.opamp import size_opamp
from spicetiles.writers import spice
from test_opamp_block import MIM, MODELS, model

UNIT = "sky130_fd_pr__res_high_po_1p41"
LIBRARY = "libs.tech/combined"


@pytest.fixture(scope="module")
def sizing():
    return size_ladder(size_opamp())


@pytest.fixture(scope="module")
def ladder(sizing):
    return Ladder(sizing)


@pytest.fixture(scope="module")
def text(ladder):
    return spice.text(ladder.cell("ladder4"))


@pytest.fixture(scope="module")
def dac(ladder):
    return Dac(ladder, Opamp(size_opamp()))


def instances(text: str, cell: str) -> list:
    """The instance lines of one subcircuit as name, nets and model."""
    body = re.search(rf"(?ms)^\.subckt {cell} .*?$(.*?)^\.ends {cell}$", text)
    assert body, f"no subcircuit {cell}"
    found = []
    for line in body.group(1).strip().splitlines():
        words = line.split()
        name = model(line) if "=" in line else words[-1]
        found.append((words[0], words[1:words.index(name)], name))
    return found


def series(text: str, cell: str) -> dict:
    """The lengths of the chains of units between each pair of nets, a chain running through nets that join two
    units and nothing else."""
    lines = instances(text, cell)
    ports = re.search(rf"(?m)^\.subckt {cell} (.*)$", text).group(1).split()
    units = [tuple(nets[:2]) for _, nets, name in lines if name == UNIT]
    others = {net for _, nets, name in lines if name != UNIT for net in nets}
    touched = Counter(net for pair in units for net in pair)
    inner = {net for net, count in touched.items() if count == 2 and net not in others and net not in ports}

    # chains by union of the units on each inner net
    chain = list(range(len(units)))

    def root(k):
        while chain[k] != k:
            k = chain[k]
        return k

    for net in inner:
        first, second = (k for k, pair in enumerate(units) if net in pair)
        chain[root(first)] = root(second)
    members = defaultdict(list)
    for k in range(len(units)):
        members[root(k)].append(k)

    found = defaultdict(list)
    for group in members.values():
        ends = tuple(sorted(net for k in group for net in units[k] if net not in inner))
        found[ends].append(len(group))
    return {ends: sorted(lengths) for ends, lengths in found.items()}


def kit_subcircuits() -> set:
    names = set()
    for path in (tech.kit_root() / LIBRARY).rglob("*.spice"):
        names |= set(re.findall(r"(?im)^\.subckt\s+(\S+)", path.read_text(errors="replace")))
    return names


def test_every_2r_is_two_units_and_every_r_one(text):
    found = series(text, "ladder4")
    nodes = ["N0", "N1", "N2", "OUT"]
    legs = {tuple(sorted((node, f"D{k}"))): [2] for k, node in enumerate(nodes)} | {("DT", "N0"): [2]}
    arms = {tuple(sorted((nodes[k], nodes[k + 1]))): [1] for k in range(3)}
    dummies = {("VSS", "VSS"): [1, 1]}
    assert found == legs | arms | dummies


def test_every_device_is_a_kit_model(text, dac):
    models = {name for _, _, name in instances(text, "ladder4")}
    assert models == {UNIT, MODELS["n"], MODELS["p"], MIM}
    assert models <= kit_subcircuits()
    assert {name for _, _, name in instances(spice.text(dac.cell("dac4")), "dac4")} == {"ladder4", "opamp"}


def test_legs_are_driven_from_the_complement_of_their_bits(text, sizing):
    found = defaultdict(list)
    for name, nets, _ in instances(text, "ladder4"):
        found[re.sub(r"_\d+$", "", name)].append(nets)
    for k in range(4):
        assert set(map(tuple, found[f"XMCN{k}"])) == {(f"B{k}N", f"B{k}", "VSS", "VSS")}
        assert set(map(tuple, found[f"XMCP{k}"])) == {(f"B{k}N", f"B{k}", "VDD", "VDD")}
        assert set(map(tuple, found[f"XMLN{k}"])) == {(f"D{k}", f"B{k}N", "VSS", "VSS")}
        assert set(map(tuple, found[f"XMLP{k}"])) == {(f"D{k}", f"B{k}N", "VREF", "VDD")}
        assert len(found[f"XMLN{k}"]) == sizing.switch_n.fingers and len(found[f"XMLP{k}"]) == sizing.switch_p.fingers
    assert set(map(tuple, found["XMLT"])) == {("DT", "VDD", "VSS", "VSS")}
    assert len(found["XMLT"]) == sizing.switch_n.fingers


def test_switches_have_the_sizing_widths(ladder, sizing):
    devices = {device.name: device for device in ladder.cell().devices}
    for name, sized in (("MLN0", sizing.switch_n), ("MLP3", sizing.switch_p), ("MLT", sizing.switch_n),
                        ("MCN2", sizing.complement_n), ("MCP1", sizing.complement_p)):
        device = devices[name]
        assert (device.w * device.fingers / 1000, device.l / 1000) == pytest.approx((sized.w, sized.l)), name


def test_ports_follow_the_plan(ladder, dac):
    assert ladder.cell().ports == ("VDD", "VSS", "VREF", "B3", "B2", "B1", "B0", "OUT")
    assert dac.cell().ports == ("VDD", "VSS", "VREF", "B3", "B2", "B1", "B0", "IBIAS", "OUT")


def test_dac_wires_the_ladder_into_a_follower(dac):
    text = spice.text(dac.cell("dac4"))
    found = {name: (nets, cell) for name, nets, cell in instances(text, "dac4")}
    assert found == {
        "XLADDER": (["VDD", "VSS", "VREF", "B3", "B2", "B1", "B0", "INP"], "ladder4"),
        "XAMP": (["VDD", "VSS", "INP", "OUT", "OUT", "IBIAS"], "opamp"),
    }
    assert not re.search(r"(?im)\bm\s*=", text)
    assert text.count(".subckt ladder4 ") == 1 and text.count(".subckt opamp ") == 1


def test_six_bits_build_with_six_legs(sizing):
    cell = Ladder(sizing, 6).cell()
    assert cell.name == "ladder6" and cell.ports[3:9] == ("B5", "B4", "B3", "B2", "B1", "B0")
    found = series(spice.text(cell), "ladder6")
    assert [found[tuple(sorted((f"D{k}", f"N{k}")))] for k in range(5)] == [[2]] * 5
    assert found[("D5", "OUT")] == [2] and found[("DT", "N0")] == [2]


@pytest.mark.parametrize("bits", [3, 9, 4.0, True, "4"])
def test_bit_count_outside_4_to_8_is_refused(sizing, bits):
    with pytest.raises(LadderError, match=r"the ladder takes 4 to 8 bits"):
        Ladder(sizing, bits)


def test_other_objects_are_refused(sizing, ladder):
    with pytest.raises(LadderError, match="LadderSizing"):
        Ladder(replace(sizing.switch_n))
    with pytest.raises(DacError, match="give a Ladder"):
        Dac(sizing, Opamp(size_opamp()))
    with pytest.raises(DacError, match="give an Opamp"):
        Dac(ladder, size_opamp())
