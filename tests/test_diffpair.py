import itertools
from fractions import Fraction
from math import hypot

import pytest

from spicetiles.cell import Cell
from spicetiles.devices.mos import UP, Mos, Row
from spicetiles.primitives.diffpair import PORTS, DiffPair, DiffPairError
from spicetiles.writers import spice

ACCEPTED = list(itertools.product("np", (1, 2), (2, 4, 6, 8), (0, 1, 2)))
SIDES = {"G1": "D1", "G2": "D2"}


def centroid_offset(rows: list) -> tuple:
    """Offset of the G1 gate centroid from the G2 one, x in nm and y in row pitches."""
    sums = {net: [Fraction(0), Fraction(0), 0] for net in SIDES}
    for k, row in enumerate(rows):
        for i, net in enumerate(row.gates):
            if net in sums:
                sums[net][0] += row.gate_x(i) + Fraction(row.mos.l_nm, 2)
                sums[net][1] += k
                sums[net][2] += 1
    (ax, ay, an), (bx, by, bn) = sums["G1"], sums["G2"]
    return ax / an - bx / bn, ay / an - by / bn


def pair_rows(pair: DiffPair) -> list:
    return [Row(pair.mos, *pair.row_nets(pattern)) for pattern in pair.patterns()]


@pytest.mark.parametrize("flavour, rows, fingers, dummies", ACCEPTED)
def test_centroid_error_is_zero(flavour, rows, fingers, dummies):
    pair = DiffPair(flavour, 4, 1, fingers, dummies, rows)

    assert pair.centroid_error() == 0
    assert centroid_offset(pair_rows(pair)) == (0, 0)


def test_centroid_offset_sees_an_unbalanced_row():
    mos = Mos("n", 4, 1, 1)
    row = Row(mos, ["G1", "G1", "G2", "G2"], ["S"] * 5, [UP] * 4)
    pitch = row.gate_x(1) - row.gate_x(0)

    assert centroid_offset([row]) == (-2 * pitch, 0)


def test_centroid_error_sees_an_unbalanced_pattern():
    # ABBAAB keeps every drain column on one side but puts side A a third of a pitch left
    class Unbalanced(DiffPair):
        def patterns(self):
            return ["ABBAAB"]

    pair = Unbalanced("n", 4, 1, 4, 2, 1)
    rows = pair_rows(pair)
    pitch = rows[0].gate_x(1) - rows[0].gate_x(0)

    assert centroid_offset(rows) == (Fraction(-pitch, 3), 0)
    assert pair.centroid_error() == pytest.approx(pitch / 3)
    assert pair.centroid_error() == pytest.approx(hypot(*centroid_offset(rows)))


@pytest.mark.parametrize("flavour, rows, fingers, dummies", ACCEPTED)
def test_drain_columns_lie_between_gates_of_one_side(flavour, rows, fingers, dummies):
    pair = DiffPair(flavour, 4, 1, fingers, dummies, rows)

    for pattern in pair.patterns():
        gates, columns, heads = pair.row_nets(pattern)
        assert len(columns) == len(gates) + 1 == len(heads) + 1
        assert gates[:dummies] == gates[len(gates) - dummies:] == ["B"] * dummies
        for j, net in enumerate(columns):
            if net not in SIDES.values():
                continue
            beside = {gates[i] for i in (j - 1, j) if 0 <= i < len(gates)} - {"B"}
            assert [SIDES[gate] for gate in beside] == [net], f"{pattern}: column {j} is {net} beside {beside}"
        for i, gate in enumerate(gates):
            if gate in SIDES:
                assert sorted(columns[i:i + 2]) == sorted(["S", SIDES[gate]]), f"{pattern}: gate {i}"


def side_lines(path, gate: str) -> list:
    lines = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("X") and words[2] == gate:
            values = dict(w.split("=", 1) for w in words if "=" in w)
            lines.append((round(float(values["W"]) * 1000), int(values["nf"])))
    return lines


@pytest.mark.parametrize("flavour, rows, fingers", list(itertools.product("np", (1, 2), (2, 4, 6, 8))))
def test_spice_sides_carry_all_fingers(flavour, rows, fingers, tmp_path):
    pair = DiffPair(flavour, 2.5, 1, fingers, 2, rows)
    path = spice.write(pair.cell("pair"), tmp_path / "pair.spice")

    for gate in SIDES:
        lines = side_lines(path, gate)
        assert len(lines) == fingers
        assert set(lines) == {(2500, 1)}


@pytest.mark.parametrize("fingers", [3, 5])
def test_odd_fingers_are_refused(fingers):
    with pytest.raises(DiffPairError, match=f"fingers = {fingers} per side is odd"):
        DiffPair("n", 4, 1, fingers)


@pytest.mark.parametrize("fingers", [1, 0, -2, 4.0])
def test_too_few_fingers_are_refused(fingers):
    with pytest.raises(DiffPairError, match="at least two fingers"):
        DiffPair("n", 4, 1, fingers)


@pytest.mark.parametrize("rows", [3, 0])
def test_row_count_other_than_one_or_two_is_refused(rows):
    with pytest.raises(DiffPairError, match=f"rows = {rows}"):
        DiffPair("n", 4, 1, 4, rows=rows)


def test_fractional_row_count_is_refused():
    with pytest.raises(DiffPairError, match="rows"):
        DiffPair("n", 4, 1, 4, rows=2.0)


def test_device_limits_reach_the_pair():
    with pytest.raises(DiffPairError, match=r"W = 0\.415 um is under the minimum"):
        DiffPair("n", 0.415, 1, 2)
    with pytest.raises(DiffPairError, match="dummies"):
        DiffPair("p", 4, 1, 2, dummies=-1)


@pytest.mark.parametrize("fingers", [4, 8])
def test_one_row_in_fours_ends_on_sources(fingers):
    pair = DiffPair("n", 4, 1, fingers, 2, 1)
    gates, columns, heads = pair.row_nets(pair.patterns()[0])

    active = columns[2:-2]
    assert active[0] == active[-1] == "S"
    assert active.count("D1") == active.count("D2")


def licons_per_column(pair: DiffPair) -> dict:
    """Diffusion contacts of each source column of the first row, keyed by its active fingers."""
    cell = Cell("count", PORTS)
    row = pair._rows(cell)[0]
    cuts = [s for s in cell.shapes if s.layer == "licon1" and row.y <= s.y0 and s.y1 <= row.y + row.mos.w_nm]
    counts = {}
    for j, net in enumerate(row.columns):
        if net != "S":
            continue
        x = row.column_x(j)
        active = sum(row.gates[i] in ("G1", "G2") for i in (j - 1, j) if 0 <= i < len(row.gates))
        counts.setdefault(active, set()).add(sum(1 for c in cuts if c.x0 == x))
    return counts


@pytest.mark.parametrize("flavour", "np")
@pytest.mark.parametrize("fingers", [4, 8])
def test_source_column_beside_one_finger_has_about_half_the_contacts(flavour, fingers):
    counts = licons_per_column(DiffPair(flavour, 4, 1, fingers, 2, 1))

    (shared,), (single,) = counts[2], counts[1]
    assert shared == 11
    assert single == 6
    assert abs(single - shared / 2) <= 1


def test_two_row_pair_keeps_full_source_columns():
    counts = licons_per_column(DiffPair("p", 4, 1, 4, 2, 2))

    assert set(counts) == {2}


@pytest.mark.parametrize("flavour", "np")
@pytest.mark.parametrize("fingers", [2, 4])
def test_second_row_continues_the_bus_pitch_of_the_first(flavour, fingers):
    cell = DiffPair(flavour, 4, 1, fingers, 2, 2).cell("pair")
    met2 = cell.layer_shapes("met2")
    widest = max(shape.width for shape in met2)
    centres = sorted({(shape.y0 + shape.y1) // 2 for shape in met2 if shape.width == widest}, reverse=True)
    steps = [upper - lower for upper, lower in zip(centres, centres[1:])]

    # three buses over and three under each row, and the steps at 2 and 8 cross the rows
    assert len(centres) == 12
    assert steps[:2] + steps[3:8] + steps[9:] == [steps[0]] * 9
