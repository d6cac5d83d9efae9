from dataclasses import dataclass

from spicetiles import tech
from spicetiles.cell import Cell
from spicetiles.devices import contacts, tap
from spicetiles.devices.mos import DOWN, UP, Mos, MosError, Row, dummy_devices, mark_wells, single_sources, tie_body
from spicetiles.geometry import GRID, GeometryError, snap, um

RAILS = {"n": "VSS", "p": "VDD"}
WORDS = {2: "two", 4: "four"}


class CascodeMirrorError(ValueError):
    pass


@dataclass(frozen=True)
class CascodeMirror:
    """A cascoded current mirror. The first ratio is the input branch and the others are outputs.

    A unit mirror device is W wide and L long. It is drawn as two fingers of W/2 on either side of
    its own drain, and the units of all branches share their source columns in one common-centroid
    row. The cascodes sit in a second row above, grouped by branch.
    """
    flavour: str
    w: float
    l: float
    cascode_w: float
    cascode_l: float
    ratios: tuple
    dummies: int = 2
    kit: str = "sky130"

    def __post_init__(self):
        tech.check_kit(self.kit)
        tech.flavour(self.flavour)
        if not isinstance(self.ratios, (tuple, list)) or len(self.ratios) < 2:
            raise CascodeMirrorError(f"ratios = {self.ratios!r}; give the input's ratio and at least one output's")
        for ratio in self.ratios:
            if not isinstance(ratio, int) or isinstance(ratio, bool) or ratio < 1:
                raise CascodeMirrorError(f"ratio {ratio!r} in {list(self.ratios)} is not a positive whole number")
        try:
            w, cascode_w = um(self.w, "W"), um(self.cascode_w, "cascode W")
        except GeometryError as error:
            raise CascodeMirrorError(str(error)) from None
        parts = 2 * self.split
        if w % (parts * GRID):
            raise CascodeMirrorError(self._split_reason() + f"W = {self.w} um does not divide into {WORDS[parts]} fingers "
                                     f"on the {GRID} nm grid")
        if cascode_w % (2 * GRID):
            raise CascodeMirrorError(f"cascode W = {self.cascode_w} um does not divide into two fingers "
                                     f"on the {GRID} nm grid")
        try:
            Mos(self.flavour, w / parts / 1000, self.l, 1, self.dummies, self.kit)
        except MosError as error:
            raise CascodeMirrorError(self._split_reason() + f"each unit is drawn as {WORDS[parts]} fingers of "
                                     f"{w / parts / 1000:g} um: {error}") from None
        try:
            Mos(self.flavour, cascode_w / 2000, self.cascode_l, 1, self.dummies, self.kit)
        except MosError as error:
            raise CascodeMirrorError(f"each cascode unit is drawn as two fingers of {cascode_w / 2000:g} um: "
                                     f"{error}") from None

    @property
    def odd(self) -> list:
        return [k for k, ratio in enumerate(self.ratios) if ratio % 2]

    @property
    def split(self) -> int:
        """2 when every unit is split in two, because two branches with an odd count cannot both sit
        on the centre of one row."""
        return 2 if len(self.odd) > 1 else 1

    def _split_reason(self) -> str:
        if self.split == 1:
            return ""
        return (f"ratios {list(self.ratios)} give {len(self.odd)} branches an odd unit count, and two cannot "
                "both sit on the centre of one row, so every unit is split in two; ")

    @property
    def rail(self) -> str:
        return RAILS[self.flavour]

    @property
    def outputs(self) -> list:
        return [f"OUT{k}" for k in range(1, len(self.ratios))]

    @property
    def ports(self) -> tuple:
        return ("IN", *self.outputs, "VC", self.rail, "B")

    def drain(self, branch: int) -> str:
        return "IN" if branch == 0 else f"OUT{branch}"

    @staticmethod
    def middle(branch: int) -> str:
        return f"X{branch}"

    @property
    def mirror(self) -> Mos:
        return Mos(self.flavour, um(self.w, "W") / (2 * self.split) / 1000, self.l, 1, self.dummies, self.kit)

    @property
    def cascode(self) -> Mos:
        return Mos(self.flavour, um(self.cascode_w, "cascode W") / 2000, self.cascode_l, 1, self.dummies, self.kit)

    def pattern(self) -> list:
        """Branch of each two-finger slot of the mirror row, mirrored about the centre."""
        counts = [ratio * self.split for ratio in self.ratios]
        placed = []
        for branch, count in enumerate(counts):
            half = count // 2
            placed += [((2 * k + 1) / (2 * half), branch) for k in range(half)]
        half = [branch for _, branch in sorted(placed)]
        centre = [k for k, count in enumerate(counts) if count % 2]
        return half + centre + half[::-1]

    def mirror_nets(self):
        d = self.dummies
        rail = self.rail
        gates, columns = ["B"] * d, ["B"] * d + [rail]
        for branch in self.pattern():
            gates += ["IN", "IN"]
            columns += [self.middle(branch), rail]
        gates += ["B"] * d
        columns += ["B"] * d
        heads = [DOWN if gate == "IN" else UP for gate in gates]
        return gates, columns, heads

    def cascode_nets(self):
        d = self.dummies
        gates, columns = ["B"] * d, ["B"] * d
        for branch, ratio in enumerate(self.ratios):
            if branch:
                gates.append(self.rail)
            columns.append(self.middle(branch))
            for _ in range(ratio):
                gates += ["VC", "VC"]
                columns += [self.drain(branch), self.middle(branch)]
        gates += ["B"] * d
        columns += ["B"] * d
        heads = [DOWN if gate == self.rail else UP for gate in gates]
        return gates, columns, heads

    def centroid_errors(self) -> dict:
        """Distance in nm from each output's mirror gate centroid to the input's, from the drawn row."""
        row = self._rows(Cell("centroid", self.ports))[1]
        sums = {}
        branches = iter(branch for branch in self.pattern() for _ in range(2))
        for i, gate in enumerate(row.gates):
            if gate != "IN":
                continue
            total = sums.setdefault(next(branches), [0, 0])
            total[0] += 2 * row.gate_x(i) + row.mos.l_nm
            total[1] += 1
        centre = {branch: total / count / 2 for branch, (total, count) in sums.items()}
        return {self.drain(k): abs(centre[k] - centre[0]) for k in range(1, len(self.ratios))}

    def _rows(self, cell: Cell) -> list:
        """The cascode row above the mirror row, both centred on one axis, with the buses between them
        at the pitch of either row's buses."""
        r = tech.rules()
        gates, columns, heads = self.mirror_nets()
        mirror = Row(self.mirror, gates, columns, heads, single_sources(gates, columns, self.rail))
        cascode = Row(self.cascode, *self.cascode_nets())
        start = tap.width() + r["diff/tap.15b"]
        widest = max(mirror.width, cascode.width)
        mirror.draw(cell, start + snap((widest - mirror.width) // 2), 0)

        scratch = Row(self.cascode, *self.cascode_nets())
        scratch.draw(Cell("scratch", self.ports), 0, 0)
        below = -scratch.bus_y(DOWN, len(self.channel()) - 1)
        pitch = mirror.bus_y(UP, 1) - mirror.bus_y(UP, 0)
        y = mirror.bus_y(UP, len(self.ratios) - 1) + pitch + below
        cascode.draw(cell, start + snap((widest - cascode.width) // 2), y)
        return [cascode, mirror]

    def channel(self) -> list:
        return [self.middle(k) for k in range(len(self.ratios))] + [self.rail]

    def cell(self, name: str = "mirror") -> Cell:
        cell = Cell(name, self.ports)
        cascode, mirror = self._rows(cell)
        middles = [self.middle(k) for k in range(len(self.ratios))]

        # buses
        top = cascode.stack(cell, UP, self.outputs + ["IN", "VC"])
        under = cascode.stack(cell, DOWN, self.channel())
        over = mirror.stack(cell, UP, middles)
        bottom = mirror.stack(cell, DOWN, [self.rail, "IN"])

        # rows joined on met3 between the rows and the taps
        joins = [(net, "left" if k % 2 else "right", [under[net], over[net]]) for k, net in enumerate(middles)]
        joins += [(self.rail, "left", [under[self.rail], bottom[self.rail]]), ("IN", "right", [top["IN"], bottom["IN"]])]
        margins = join(cell, joins, [cascode, mirror])

        # body taps and dummy ties
        taps, strap = tie_body(cell, [cascode, mirror], self.flavour, len(self.outputs) + 2, margins=margins)

        # wells and markers
        mark_wells(cell, self.flavour)

        # pins
        for net in self.outputs + ["IN", "VC"]:
            cell.pin(net, top[net])
        cell.pin(self.rail, bottom[self.rail])
        cell.pin("B", strap)

        # circuit
        rail = self.rail
        for branch, ratio in enumerate(self.ratios):
            middle, drain = self.middle(branch), self.drain(branch)
            cell.device(self.mirror.device(f"MM{branch}", middle, "IN", rail, "B", 2 * ratio * self.split,
                                           mirror.junctions(middle, "IN", rail)))
            cell.device(self.cascode.device(f"MC{branch}", drain, "VC", middle, "B", 2 * ratio,
                                            cascode.junctions(drain, "VC", middle)))
            if branch:
                before = self.middle(branch - 1)
                cell.device(self.cascode.device(f"MI{branch}", before, rail, middle, "B", 1,
                                                cascode.junctions(before, rail, middle)))
        for row, k in ((cascode, 0), (mirror, 1)):
            for device in dummy_devices(row, f"MDL{k}", "left") + dummy_devices(row, f"MDR{k}", "right"):
                cell.device(device)
        return cell.to_origin()


def join(cell: Cell, joins: list, rows: list) -> tuple:
    """Met3 verticals beyond the ends of the rows, one a net, each with via2 to every bus of its net.
    A net's buses reach its vertical by met2, under the verticals nearer the rows. Returns the width
    taken on each side."""
    r = tech.rules()
    width = r["via2.1a_a"] + 2 * r["m3.4"]
    pitch = width + r["m3.2"]
    start = min(row.x for row in rows)
    end = max(row.x + row.width for row in rows)
    slots = {"left": 0, "right": 0}
    for net, side, buses in joins:
        slot = slots[side]
        slots[side] += 1
        if side == "left":
            x0 = start - (slot + 1) * pitch
        else:
            x0 = end + r["m3.2"] + slot * pitch
        cx = x0 + snap(width // 2)
        ys = [(bus.y0 + bus.y1) // 2 for bus in buses]
        cell.rect("met3", x0, min(ys) - width // 2, x0 + width, max(ys) + width // 2)
        reach = r["via2.1a_a"] // 2 + r["via2.5"]
        for bus, cy in zip(buses, ys):
            if side == "left":
                cell.rect("met2", cx - reach, bus.y0, bus.x0, bus.y1)
            else:
                cell.rect("met2", bus.x1, bus.y0, cx + reach, bus.y1)
            contacts.via2(cell, cx, cy)
    return slots["left"] * pitch, slots["right"] * pitch
