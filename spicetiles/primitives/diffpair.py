import math
from dataclasses import dataclass

from spicetiles import tech
from spicetiles.cell import Cell
from spicetiles.devices import contacts, tap
from spicetiles.devices.mos import DOWN, UP, Mos, MosError, Row, dummy_devices, mark_wells, single_sources, tie_body
from spicetiles.geometry import GeometryError, snap

PORTS = ("D1", "D2", "G1", "G2", "S", "B")
SIDES = {"A": ("G1", "D1", UP), "B": ("G2", "D2", DOWN)}
TOP = ["D1", "S", "G1"]
BOTTOM = ["D2", "S", "G2"]


class DiffPairError(ValueError):
    pass


@dataclass(frozen=True)
class DiffPair:
    flavour: str
    w: float
    l: float
    fingers: int
    dummies: int = 2
    rows: int = 1
    kit: str = "sky130"

    def __post_init__(self):
        if not isinstance(self.fingers, int) or isinstance(self.fingers, bool) or self.fingers < 2:
            raise DiffPairError(f"fingers = {self.fingers!r}; a side needs at least two fingers")
        if self.fingers % 2:
            raise DiffPairError(f"fingers = {self.fingers} per side is odd; a common centroid needs an even count")
        if not isinstance(self.rows, int) or isinstance(self.rows, bool) or self.rows not in (1, 2):
            raise DiffPairError(f"rows = {self.rows!r}; the pattern is ABBA in one row or ABBA over BAAB in two")
        try:
            Mos(self.flavour, self.w, self.l, 1, self.dummies, self.kit)
        except MosError as error:
            raise DiffPairError(str(error)) from None

    @property
    def mos(self) -> Mos:
        return Mos(self.flavour, self.w, self.l, 1, self.dummies, self.kit)

    def patterns(self) -> list:
        """Gate sides of each row; one row pairs its fingers when it can, so that both ends are sources."""
        if self.rows == 1 and self.fingers % 4 == 0:
            units = "".join("ABBA"[i % 4] for i in range(self.fingers))
            return ["".join(side * 2 for side in units)]
        per_row = 2 * self.fingers // self.rows
        first = "".join("ABBA"[i % 4] for i in range(per_row))
        if self.rows == 1:
            return [first]
        return [first, first.translate(str.maketrans("AB", "BA"))]

    def row_nets(self, pattern: str):
        """Gate nets, column nets and head directions of one row, dummies included."""
        gates, columns, heads = [], [], []
        source_first = len(pattern) > 1 and pattern[0] == pattern[1]
        for j in range(len(pattern) + 1):
            if (j % 2 == 0) == source_first:
                columns.append("S")
                continue
            sides = {pattern[k] for k in (j - 1, j) if 0 <= k < len(pattern)}
            if len(sides) != 1:
                raise GeometryError(f"pattern {pattern}: a drain column lies between both sides")
            columns.append(SIDES[sides.pop()][1])
        for side in pattern:
            gate, _, head = SIDES[side]
            gates.append(gate)
            heads.append(head)
        d = self.dummies
        gates = ["B"] * d + gates + ["B"] * d
        heads = [UP] * d + heads + [UP] * d
        columns = ["B"] * d + columns + ["B"] * d
        return gates, columns, heads

    def centroid_error(self) -> float:
        """Distance in nm between the gate centroids of the two sides, from the drawn rows."""
        rows = self._rows(Cell("centroid", PORTS))
        sums = {"G1": [0, 0, 0], "G2": [0, 0, 0]}
        for row in rows:
            for i, net in enumerate(row.gates):
                if net in sums:
                    sums[net][0] += 2 * row.gate_x(i) + self.mos.l_nm
                    sums[net][1] += 2 * row.y + self.mos.w_nm
                    sums[net][2] += 1
        (ax, ay, an), (bx, by, bn) = sums["G1"], sums["G2"]
        return math.hypot(ax / an - bx / bn, ay / an - by / bn) / 2

    def _rows(self, cell: Cell) -> list:
        r = tech.rules()
        x = tap.width() + r["diff/tap.15b"]
        rows = []
        y = 0
        for pattern in self.patterns():
            gates, columns, heads = self.row_nets(pattern)
            row = Row(self.mos, gates, columns, heads, single_sources(gates, columns, "S"))
            row.draw(cell, x, y)
            rows.append(row)
            if len(rows) < self.rows:
                landing = r["via.1a_a"] // 2 + r["via.5a"]
                last = len(TOP) - 1
                y = row.bus_y(DOWN, last) - (row.bus_y(UP, last) - row.y) - 2 * landing - r["m2.2"]
        return rows

    def cell(self, name: str = "diffpair") -> Cell:
        mos = self.mos
        cell = Cell(name, PORTS)
        rows = self._rows(cell)

        # buses
        stacks = []
        for row in rows:
            top = row.stack(cell, UP, TOP)
            bottom = row.stack(cell, DOWN, BOTTOM)
            stacks.append((top, bottom))

        # body taps and dummy ties
        taps, strap = tie_body(cell, rows, self.flavour, len(TOP))

        # rows joined on met3
        if self.rows == 2:
            self._join(cell, stacks, taps)

        # wells and markers
        mark_wells(cell, self.flavour)

        # pins
        top, bottom = stacks[0]
        for net in ("D1", "S", "G1"):
            cell.pin(net, top[net])
        for net in ("D2", "G2"):
            cell.pin(net, bottom[net])
        cell.pin("B", strap)

        # circuit
        for k, (pattern, row) in enumerate(zip(self.patterns(), rows)):
            for side in "AB":
                gate, drain, _ = SIDES[side]
                junctions = row.junctions(drain, gate, "S")
                cell.device(mos.device(f"M{side}{k}", drain, gate, "S", "B", pattern.count(side), junctions))
            for device in dummy_devices(row, f"MDL{k}", "left") + dummy_devices(row, f"MDR{k}", "right"):
                cell.device(device)
        return cell.to_origin()

    def _join(self, cell, stacks, taps):
        """Met3 verticals beside the taps, one a net and side, with via2 to each of that net's buses."""
        r = tech.rules()
        width = r["via2.1a_a"] + 2 * r["m3.4"]
        pitch = width + r["m3.2"]
        left = {"G1": 0, "D1": 1, "S": 2}
        right = {"S": 0, "D2": 1, "G2": 2}
        for net in ("D1", "S", "G1", "D2", "G2"):
            for side, slots in (("left", left), ("right", right)):
                if net not in slots:
                    continue
                if side == "left":
                    x0 = taps[0].x0 - (len(left) - slots[net]) * pitch
                else:
                    x0 = taps[1].x1 + r["m3.2"] + slots[net] * pitch
                cx = x0 + snap(width // 2)
                buses = [b for top, bottom in stacks for n, b in list(top.items()) + list(bottom.items()) if n == net]
                ys = [(b.y0 + b.y1) // 2 for b in buses]
                cell.rect("met3", x0, min(ys) - width // 2, x0 + width, max(ys) + width // 2)
                for bus, cy in zip(buses, ys):
                    reach = r["via2.1a_a"] // 2 + r["via2.5"]
                    if side == "left":
                        cell.rect("met2", cx - reach, bus.y0, bus.x0, bus.y1)
                    else:
                        cell.rect("met2", bus.x1, bus.y0, cx + reach, bus.y1)
                    contacts.via2(cell, cx, cy)
