from collections import Counter
from fractions import Fraction

import pytest

from spicetiles import tiles
from spicetiles.cell import Cell
from spicetiles.devices.mos import DOWN, UP
from spicetiles.primitives.mirror import CascodeMirror, CascodeMirrorError
from spicetiles.tech import TechError
from spicetiles.writers import spice

LISTS = [(1, 1), (1, 2), (2, 1), (1, 1, 2), (1, 2, 2), (1, 3, 3), (2, 2, 4), (1, 1, 1), (4, 1, 2, 3)]


def mirror(ratios=(1, 1, 2), w=4, l=2, cascode_w=4, cascode_l=1, **options) -> CascodeMirror:
    return CascodeMirror(options.pop("flavour", "n"), w, l, cascode_w, cascode_l, ratios, **options)


def gate_centroids(mirror: CascodeMirror) -> dict:
    """Mean gate position of each branch in units of half a gate pitch, from the pattern alone."""
    sums = {}
    for slot, branch in enumerate(mirror.pattern()):
        total = sums.setdefault(branch, [Fraction(0), 0])
        total[0] += 4 * slot + 1 + 4 * slot + 3
        total[1] += 2
    return {branch: total / count for branch, (total, count) in sums.items()}


@pytest.mark.parametrize("ratios", LISTS)
@pytest.mark.parametrize("flavour", "np")
def test_centroid_error_of_every_accepted_list_is_zero(flavour, ratios):
    device = mirror(ratios, flavour=flavour)

    assert set(device.centroid_errors().values()) == {0}
    assert len(set(gate_centroids(device).values())) == 1


def test_list_with_one_odd_count_puts_that_branch_on_the_centre():
    device = mirror((1, 2, 2))

    assert device.split == 1
    assert device.pattern() == [1, 2, 0, 2, 1]


def test_list_with_two_odd_counts_is_drawn_with_every_unit_split_in_two():
    device = mirror((1, 1, 2))

    assert device.split == 2
    assert Counter(device.pattern()) == {0: 2, 1: 2, 2: 4}
    assert device.mirror.w_nm == 1000


def test_list_with_two_odd_counts_is_refused_when_the_split_fingers_are_too_narrow():
    with pytest.raises(CascodeMirrorError, match=r"2 branches an odd unit count.*split in two.*0\.415 um"):
        mirror((1, 1, 2), w=1.66)
    assert mirror((1, 1, 2), w=1.68).mirror.w_nm == 420


def test_unit_of_a_list_without_a_split_is_two_fingers_of_half_its_width():
    with pytest.raises(CascodeMirrorError, match=r"two fingers of 0\.415 um.*under the minimum"):
        mirror((1, 2, 2), w=0.83)
    assert mirror((1, 2, 2), w=0.84).mirror.w_nm == 420


@pytest.mark.parametrize("ratios, w", [((1, 1, 2), 1.69), ((1, 2, 2), 0.845)])
def test_width_that_does_not_divide_into_fingers_on_the_grid_is_refused(ratios, w):
    with pytest.raises(CascodeMirrorError, match="does not divide into"):
        mirror(ratios, w=w)


def test_cascode_width_limits():
    assert mirror(cascode_w=0.84).cascode.w_nm == 420
    with pytest.raises(CascodeMirrorError, match="cascode unit is drawn as two fingers"):
        mirror(cascode_w=0.83)
    with pytest.raises(CascodeMirrorError, match="does not divide into two fingers"):
        mirror(cascode_w=0.845)


@pytest.mark.parametrize("key", ["l", "cascode_l"])
def test_length_under_the_device_minimum_is_refused(key):
    assert mirror(**{key: 0.5})
    with pytest.raises(CascodeMirrorError, match=r"L = 0\.495 um is under the minimum"):
        mirror(**{key: 0.495})


@pytest.mark.parametrize("ratios", [(1,), (), (1, 0), (1, -1), (1, 1.5), (1, True), "12", None, (1, "2")])
def test_garbled_ratio_lists_are_refused(ratios):
    with pytest.raises(CascodeMirrorError, match="ratio"):
        mirror(ratios)


def test_negative_dummies_unknown_flavour_and_unknown_kit_are_refused():
    with pytest.raises(CascodeMirrorError, match="dummies"):
        mirror(dummies=-1)
    with pytest.raises(TechError, match="flavour"):
        mirror(flavour="x")
    with pytest.raises(TechError, match="nokit"):
        mirror(kit="nokit")


def test_centroid_error_sees_an_unbalanced_pattern():
    class Unbalanced(CascodeMirror):
        def pattern(self):
            return [0, 1, 1, 0, 0, 1]

    # slots 0, 3 and 4 against 1, 2 and 5 put the input two thirds of a gate pitch left
    device = Unbalanced("n", 4, 2, 4, 1, (3, 3))
    rows = device._rows(Cell("probe", device.ports))
    pitch = rows[1].gate_x(1) - rows[1].gate_x(0)

    assert device.centroid_errors() == {"OUT1": pytest.approx(2 * pitch / 3)}


@pytest.mark.parametrize("ratios", [(1, 1, 2), (1, 2, 2), (3, 1)])
def test_netlist_keeps_the_ratios_in_total_width(ratios):
    device = mirror(ratios)
    cell = device.cell("probe")
    mirrors = {d.name: d for d in cell.devices if d.name.startswith("MM")}
    cascodes = {d.name: d for d in cell.devices if d.name.startswith("MC")}

    for branch, ratio in enumerate(ratios):
        assert mirrors[f"MM{branch}"].w * mirrors[f"MM{branch}"].fingers == ratio * 4000
        assert cascodes[f"MC{branch}"].w * cascodes[f"MC{branch}"].fingers == ratio * 4000
        assert mirrors[f"MM{branch}"].net("g") == "IN"
        assert cascodes[f"MC{branch}"].net("s") == mirrors[f"MM{branch}"].net("d")
    assert cascodes["MC0"].net("d") == "IN"


def test_rows_hold_each_branch_in_its_own_drain_columns():
    device = mirror((1, 1, 2))
    gates, columns, heads = device.mirror_nets()
    slots = device.pattern()

    drains = [net for net in columns if net.startswith("X")]
    assert drains == [f"X{branch}" for branch in slots]
    assert [h for g, h in zip(gates, heads) if g == "IN"] == [DOWN] * 2 * len(slots)
    assert {h for g, h in zip(gates, heads) if g == "B"} == {UP}


def test_cascode_groups_are_parted_by_a_gate_on_the_rail():
    gates, columns, _ = mirror((1, 1, 2)).cascode_nets()
    parts = [i for i, gate in enumerate(gates) if gate == "VSS"]

    assert len(parts) == 2
    for i in parts:
        assert columns[i] != columns[i + 1]


@pytest.mark.parametrize("name, ports", [("mirror_n", ("IN", "OUT1", "OUT2", "VC", "VSS")),
                                         ("mirror_p", ("IN", "OUT1", "OUT2", "VC", "VDD"))])
def test_sample_tiles_take_the_rail_as_ring_and_body(name, ports):
    cell = tiles.SAMPLES[name].cell(name)

    assert cell.ports == ports
    assert [ring.net for ring in cell.rings] == [ports[-1]]
    assert spice.text(cell).splitlines()[1] == f".subckt {name} {' '.join(ports)}"
