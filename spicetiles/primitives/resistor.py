import re
from dataclasses import dataclass, field

from spicetiles import tech
from spicetiles.cell import Cell, Device
from spicetiles.devices import contacts, resistor
from spicetiles.geometry import GeometryError, Rect, bounding, snap, um

KINDS = ("series", "parallel")
BODY = "B"
NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")


class ResistorError(ValueError):
    pass


def shortest() -> int:
    """The shortest body, the kit generator's or Magic's P+ poly.1a on the body it measures, whichever is longer."""
    r = tech.rules()
    return max(r[f"{resistor.MODEL}:lmin"], r["P+ poly.1a"] + 2 * r["li.5"])


def once(cell: Cell, rect: Rect) -> Rect:
    """The shape, or the equal one the cell already holds, such as the landing of a track's only via."""
    return next((shape for shape in cell.shapes if shape == rect), None) or cell.add(rect)


def whole(value) -> bool:
    return isinstance(value, int) and not isinstance(value, bool)


@dataclass(frozen=True)
class Join:
    """A named resistor of units of the array, in series in the order given or in parallel, between nets a and b.

    The nets default to NAME_A and NAME_B.
    """
    name: str
    units: tuple
    kind: str = "series"
    a: str = None
    b: str = None

    def __post_init__(self):
        if not isinstance(self.name, str) or not NAME.fullmatch(self.name):
            raise ResistorError(f"resistor name {self.name!r} is not a letter followed by letters, digits or _")
        if self.kind not in KINDS:
            raise ResistorError(f"resistor {self.name}: kind {self.kind!r} is neither series nor parallel")
        if not isinstance(self.units, (tuple, list)) or not self.units:
            raise ResistorError(f"resistor {self.name} has no units")
        for unit in self.units:
            if not whole(unit):
                raise ResistorError(f"resistor {self.name}: unit {unit!r} is not a unit number")
        twice = sorted({unit for unit in self.units if list(self.units).count(unit) > 1})
        if twice:
            raise ResistorError(f"resistor {self.name} names unit {twice[0]} twice")
        for end in ("a", "b"):
            net = getattr(self, end)
            if net is None:
                object.__setattr__(self, end, f"{self.name}_{end.upper()}")
            elif not isinstance(net, str) or not NAME.fullmatch(net):
                raise ResistorError(f"resistor {self.name}: net {net!r} is not a letter followed by letters, digits or _")
        if self.a == self.b:
            raise ResistorError(f"resistor {self.name} has both ends on {self.a}")

    def inner(self) -> list:
        """The nets between units in series."""
        if self.kind == "parallel":
            return []
        return [f"{self.name}_{k}" for k in range(1, len(self.units))]

    def chain(self) -> list:
        """The nets at the bottom and top head of each unit, in the order of units.

        Units in series alternate, so that each join is a short run at one side of the row.
        """
        if self.kind == "parallel":
            return [(self.b, self.a)] * len(self.units)
        nodes = [self.a] + self.inner() + [self.b]
        return [(nodes[k + 1], nodes[k]) if k % 2 == 0 else (nodes[k], nodes[k + 1]) for k in range(len(self.units))]


@dataclass(frozen=True)
class ResistorArray:
    """A row of equal res_high_po units of width w and body length l in um, joined into named resistors.

    order gives the unit numbers from left to right, and dummies is the number of dummy units at
    each end of the row, tied to dummy_net. The substrate of every unit is the port B.
    """
    w: float
    l: float
    count: int
    joins: tuple
    order: tuple = None
    dummies: int = 1
    dummy_net: str = "VSS"
    kit: str = "sky130"
    width: int = field(init=False, repr=False, compare=False)
    length: int = field(init=False, repr=False, compare=False)

    def __post_init__(self):
        tech.check_kit(self.kit)
        for name, value in (("w", self.w), ("l", self.l)):
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise ResistorError(f"{name} = {value!r}; give a number of um")
        try:
            width, length = um(self.w, "w"), um(self.l, "l")
        except GeometryError as error:
            raise ResistorError(str(error)) from None
        if width not in resistor.WIDTHS:
            raise ResistorError(f"w = {self.w} um is not one of the kit's res_high_po widths, "
                                f"{', '.join(str(w / 1000) for w in resistor.WIDTHS)} um")
        if length < shortest():
            raise ResistorError(f"l = {self.l} um is under the {shortest() / 1000} um minimum of {resistor.MODEL}")
        object.__setattr__(self, "width", width)
        object.__setattr__(self, "length", length)
        if not whole(self.count) or self.count < 1:
            raise ResistorError(f"count = {self.count!r}; the array needs one unit or more")
        if not whole(self.dummies) or self.dummies < 0:
            raise ResistorError(f"dummies = {self.dummies!r}; dummies per end must be a whole number, zero or more")
        if not isinstance(self.dummy_net, str) or not NAME.fullmatch(self.dummy_net) or self.dummy_net == BODY:
            raise ResistorError(f"dummy_net = {self.dummy_net!r}; name a net other than the body {BODY}")
        self.check_joins()
        self.check_order()

    def check_joins(self):
        if not isinstance(self.joins, (tuple, list)) or not self.joins:
            raise ResistorError("the array joins its units into no resistor")
        for join in self.joins:
            if not isinstance(join, Join):
                raise ResistorError(f"{join!r} is not a Join")
        names = [join.name for join in self.joins]
        twice = sorted({name for name in names if names.count(name) > 1})
        if twice:
            raise ResistorError(f"two resistors are named {twice[0]}")
        owner = {}
        for join in self.joins:
            for unit in join.units:
                if not 0 <= unit < self.count:
                    raise ResistorError(f"resistor {join.name} names unit {unit}, and the array has units 0 to {self.count - 1}")
                if unit in owner:
                    raise ResistorError(f"unit {unit} is in both {owner[unit]} and {join.name}")
                owner[unit] = join.name
        spare = sorted(set(range(self.count)) - set(owner))
        if spare:
            raise ResistorError(f"unit {spare[0]} is in no resistor")
        inner = {net for join in self.joins for net in join.inner()}
        clash = sorted((self.ends() | {self.dummy_net}) & inner | {BODY} & (inner | self.ends()))
        if clash:
            raise ResistorError(f"net {clash[0]} is the body or a net inside a series resistor")

    def check_order(self):
        if self.order is None:
            object.__setattr__(self, "order", tuple(range(self.count)))
        if not isinstance(self.order, (tuple, list)) or sorted(self.order) != list(range(self.count)):
            raise ResistorError(f"order = {self.order!r}; give each unit number 0 to {self.count - 1} once")
        object.__setattr__(self, "order", tuple(self.order))

    def ends(self) -> set:
        return {net for join in self.joins for net in (join.a, join.b)}

    @property
    def ports(self) -> tuple:
        ports = []
        for net in [net for join in self.joins for net in (join.a, join.b)] + [self.dummy_net, BODY]:
            if net not in ports:
                ports.append(net)
        return tuple(ports)

    def heads(self) -> list:
        """Name, bottom net and top net of each position of the row, dummies included."""
        found = {}
        for join in self.joins:
            for k, (unit, nets) in enumerate(zip(join.units, join.chain())):
                found[unit] = (f"{join.name}_{k}", *nets)
        left = [(f"DUMMY{k}", self.dummy_net, self.dummy_net) for k in range(self.dummies)]
        right = [(f"DUMMY{self.dummies + k}", self.dummy_net, self.dummy_net) for k in range(self.dummies)]
        return left + [found[unit] for unit in self.order] + right

    @property
    def pitch(self) -> int:
        return self.width + tech.rules()["poly.9"]

    def cell(self, name: str) -> Cell:
        r = tech.rules()
        cell = Cell(name, self.ports)
        heads = self.heads()
        model = resistor.model(self.width)

        # units
        pads = []
        for position, (unit, bottom, top) in enumerate(heads):
            pads.append(resistor.unit(cell, position * self.pitch, 0, self.width, self.length))
            cell.device(Device(unit, model, (("r0", top), ("r1", bottom), ("b", BODY)),
                               self.width, self.length, kind="res"))

        # implants over the row
        row = bounding(cell.layer_shapes("poly"), "rpm")
        cell.add(row.grown(r["rpm.3"]))
        cell.add(row.grown(r["rpm.4"]).on("psdm"))
        cell.add(row.grown(r["rpm.5"]).on("npc"))

        # dummies strapped end to end over their own bodies, so that only their bottom heads are routed
        dummy = set(range(self.dummies)) | set(range(len(heads) - self.dummies, len(heads)))
        for position in dummy:
            bottom, top = pads[position]
            cell.rect("met1", bottom.x0, bottom.y0, bottom.x1, top.y1)

        # tracks, with a net on both sides joined by a strap beyond the right-hand end of the row
        sides = {"bottom": [], "top": []}
        for position, (_, bottom, top) in enumerate(heads):
            sides["bottom"].append((bottom, pads[position][0]))
            if position not in dummy:
                sides["top"].append((top, pads[position][1]))
        both = [net for net, _ in sides["top"] if net in dict(sides["bottom"])]
        right = max(pad.x1 for pair in pads for pad in pair)
        half = r["via.1a_a"] // 2 + r["via.4a"]
        straps = {net: right + r["m1.2"] + half + k * (2 * half + r["m1.2"])
                  for k, net in enumerate(dict.fromkeys(both))}
        tracks = {side: self.route(cell, side, stubs, straps) for side, stubs in sides.items()}
        for net, x in straps.items():
            low, high = tracks["bottom"][net], tracks["top"][net]
            contacts.via1(cell, x, low.y0 + low.height // 2)
            contacts.via1(cell, x, high.y0 + high.height // 2)
            cell.rect("met1", x - half, low.y0 + low.height // 2, x + half, high.y0 + high.height // 2)

        # pins
        for net in self.ports:
            if net == BODY:
                continue
            track = tracks["top"].get(net) or tracks["bottom"].get(net)
            cell.pin(net, track)
        return cell

    def route(self, cell: Cell, side: str, stubs: list, straps: dict) -> dict:
        """A met2 track a net above or below the row, reached from each pad by a met1 stub and a via,
        and stretched to the net's strap where it has one."""
        r = tech.rules()
        size = r["via.1a_a"]
        height = size + 2 * r["m2.4"]
        pitch = height + r["m2.2"]
        tracks = {}
        for k, net in enumerate(dict.fromkeys(net for net, _ in stubs)):
            if side == "top":
                y = max(pad.y1 for _, pad in stubs) + r["m2.2"] + k * pitch
            else:
                y = min(pad.y0 for _, pad in stubs) - r["m2.2"] - height - k * pitch
            centre = y + height // 2
            xs = [straps[net]] if net in straps else []
            for pad in (pad for other, pad in stubs if other == net):
                x = snap(pad.x0 + pad.width // 2)
                contacts.via1(cell, x, centre)
                half = size // 2 + r["via.4a"]
                cell.rect("met1", x - half, min(pad.y0, centre), x + half, max(pad.y1, centre))
                xs.append(x)
            reach = size // 2 + r["via.5a"]
            tracks[net] = once(cell, Rect("met2", min(xs) - reach, y, max(xs) + reach, y + height))
        return tracks
