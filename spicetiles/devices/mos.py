from dataclasses import dataclass, field

from spicetiles import tech
from spicetiles.cell import Cell, Device, Junction
from spicetiles.devices import contacts, tap
from spicetiles.geometry import GRID, GeometryError, Rect, bounding, snap, snap_up, um

UP, DOWN = 1, -1
SIDES = ("both", "left", "right")


class MosError(ValueError):
    pass


@dataclass(frozen=True)
class Mos:
    flavour: str
    w: float
    l: float
    fingers: int
    dummies: int = 0
    kit: str = "sky130"
    taps: str = "both"

    def __post_init__(self):
        tech.check_kit(self.kit)
        kind = tech.flavour(self.flavour)
        try:
            w, l = um(self.w, "W"), um(self.l, "L")
        except GeometryError as error:
            raise MosError(str(error)) from None
        if l < kind.l_min:
            raise MosError(f"L = {self.l} um is under the minimum of {kind.l_min / 1000} um for {kind.model}")
        if l > kind.l_max:
            raise MosError(f"L = {self.l} um is over the maximum of {kind.l_max / 1000} um for {kind.model}")
        if w < kind.w_min:
            raise MosError(f"W = {self.w} um is under the minimum of {kind.w_min / 1000} um for {kind.model}")
        if w > kind.w_max:
            raise MosError(f"W = {self.w} um is over the maximum of {kind.w_max / 1000} um for {kind.model}")
        widest = tech.rules()["licon.12"]
        if w >= widest:
            raise MosError(f"W = {self.w} um per finger fails licon.12: the kit's sky130A.lydrc flags source and "
                           f"drain diffusion {widest / 1000} um wide or wider beside a gate; use more, narrower fingers")
        if not isinstance(self.fingers, int) or isinstance(self.fingers, bool) or self.fingers < 1:
            raise MosError(f"fingers = {self.fingers!r}; at least one finger is needed")
        if not isinstance(self.dummies, int) or isinstance(self.dummies, bool) or self.dummies < 0:
            raise MosError(f"dummies = {self.dummies!r}; dummies per end must be a whole number, zero or more")
        if self.taps not in SIDES:
            raise MosError(f"taps = {self.taps!r}; body taps go at {', '.join(SIDES)} ends")
        if self.taps != "both" and self.dummies:
            raise MosError(f"taps = {self.taps!r} with {self.dummies} dummies; the dummies at the open end "
                           "would have no tap to tie to")

    @property
    def kind(self) -> tech.Flavour:
        return tech.flavour(self.flavour)

    @property
    def w_nm(self) -> int:
        return um(self.w, "W")

    @property
    def l_nm(self) -> int:
        return um(self.l, "L")

    @property
    def tapped_sides(self) -> tuple:
        return ("left", "right") if self.taps == "both" else (self.taps,)

    def device(self, name: str, d: str, g: str, s: str, b: str, fingers: int = None, junctions: tuple = None) -> Device:
        """The device as Mos.cell draws it, or fingers of another row with that row's junctions."""
        count = self.fingers if fingers is None else fingers
        if not isinstance(count, int) or isinstance(count, bool) or count < 1:
            raise MosError(f"device {name}: fingers = {count!r}; a device needs at least one finger")
        if junctions is None:
            if fingers is not None:
                raise MosError(f"device {name}: {count} fingers of another row need that row's junctions")
            junctions = self.row().junctions("D", "G", "S")
        if len(junctions) != count:
            raise MosError(f"device {name}: {len(junctions)} junctions for {count} fingers")
        return Device(name, self.kind.model, (("d", d), ("g", g), ("s", s), ("b", b)),
                      self.w_nm, self.l_nm, count, junctions=tuple(junctions))

    def row(self) -> "Row":
        """The row that Mos.cell draws, not placed yet."""
        gates = ["B"] * self.dummies + ["G"] * self.fingers + ["B"] * self.dummies
        columns = ["B"] * self.dummies + [("S", "D")[i % 2] for i in range(self.fingers + 1)] + ["B"] * self.dummies
        return Row(self, gates, columns, [UP] * len(gates))

    def cell(self, name: str = "mos") -> Cell:
        """The device alone: alternating source and drain, every gate contacted above."""
        cell = Cell(name, ("D", "G", "S", "B"))
        row = self.row()
        row.draw(cell, tap.width() + tech.rules()["diff/tap.15b"], 0)
        nets = ["D", "S", "G"]
        top = row.stack(cell, UP, nets)
        _, strap = tie_body(cell, [row], self.flavour, len(nets), self.tapped_sides)
        mark_wells(cell, self.flavour)
        for net in nets:
            cell.pin(net, top[net])
        cell.pin("B", strap)
        cell.device(self.device("M0", "D", "G", "S", "B"))
        for device in dummy_devices(row, "MDL", "left") + dummy_devices(row, "MDR", "right"):
            cell.device(device)
        return cell.to_origin()


@dataclass
class Row:
    """One diffusion strip of gate fingers; gate i lies between columns i and i + 1."""
    mos: Mos
    gates: list
    columns: list
    heads: list
    thinned: frozenset = frozenset()
    x: int = 0
    y: int = 0
    column_strips: dict = field(default_factory=dict)
    column_li: dict = field(default_factory=dict)
    bars: list = field(default_factory=list)
    gate_pads: list = field(default_factory=list)
    extent: dict = field(default_factory=dict)

    def __post_init__(self):
        if len(self.columns) != len(self.gates) + 1 or len(self.heads) != len(self.gates):
            raise GeometryError("a row needs one more column than gates and one head per gate")

    def pitches(self):
        r = tech.rules()
        contact = r["licon.3"]
        inner = 2 * r["licon.11"] + contact
        end = max(r["poly.7"], r["licon.11"] + contact + r["licon.5c"])
        return contact, inner, end

    @property
    def width(self) -> int:
        _, inner, end = self.pitches()
        n = len(self.gates)
        return 2 * end + n * self.mos.l_nm + (n - 1) * inner

    def gate_x(self, i: int) -> int:
        _, inner, end = self.pitches()
        return self.x + end + i * (self.mos.l_nm + inner)

    def column_x(self, j: int) -> int:
        """Left edge of column j's contacts."""
        r = tech.rules()
        if j == 0:
            return self.gate_x(0) - r["licon.11"] - r["licon.3"]
        return self.gate_x(j - 1) + self.mos.l_nm + r["licon.11"]

    def column_width(self, j: int) -> int:
        _, inner, end = self.pitches()
        return end if j in (0, len(self.gates)) else inner

    def share(self, j: int) -> tuple:
        """Area and perimeter of column j's diffusion that each gate beside it takes.

        An inner column is split evenly between its two gates and an end column goes whole to its gate, as
        Magic's extraction splits them. The perimeter includes the gate edges, as the kit's models take it.
        """
        width, w = self.column_width(j), self.mos.w_nm
        gates = 1 if j in (0, len(self.gates)) else 2
        return width * w / gates, 2 * (width + w) / gates

    def junction(self, i: int, drain_left: bool) -> Junction:
        left, right = self.share(i), self.share(i + 1)
        drain, source = (left, right) if drain_left else (right, left)
        return Junction(*drain, *source)

    def junctions(self, drain: str, gate: str, source: str) -> tuple:
        """Junctions of every finger of the gate net between a drain and a source column, in row order."""
        found = []
        for i, net in enumerate(self.gates):
            sides = (self.columns[i], self.columns[i + 1])
            if net == gate and sides in ((drain, source), (source, drain)):
                found.append(self.junction(i, sides[0] == drain))
        if not found:
            raise GeometryError(f"no finger of the row has gate {gate} between columns {drain} and {source}")
        return tuple(found)

    def draw(self, cell: Cell, x: int, y: int):
        r = tech.rules()
        self.x, self.y = x, y
        mos = self.mos
        w, l = mos.w_nm, mos.l_nm
        contact = r["licon.3"]
        diff = cell.rect("diff", x, y, x + self.width, y + w)

        # implants
        cell.add(diff.grown(r["nsd.5a" if mos.flavour == "n" else "psd.5a"]).on(mos.kind.implant))
        if mos.flavour == "n":
            cell.add(diff.grown(r["hvntm.3"]).on("hvntm"))

        # source and drain columns
        for j, net in enumerate(self.columns):
            cx = self.column_x(j)

            # A thinned column takes its cuts at twice the pitch. A source column beside one active
            # finger carries half the current of a shared one, and half the cuts give its finger the
            # same contact drop.
            stride = 2 if j in self.thinned else 1
            space = stride * (contact + r["licon.2"]) - contact
            cuts = contacts.column(cell, "licon1", cx, y, y + w, contact, space, r["licon.5c"])
            if not cuts:
                raise GeometryError(f"W = {w} nm leaves no room for a diffusion contact")
            li = cell.rect("li1", cx, cuts[0].y0 - r["li.5"], cx + contact, cuts[-1].y1 + r["li.5"])
            self.column_li[j] = li
            space = stride * (r["ct.1_a"] + r["ct.2"]) - r["ct.1_a"]
            mcons = contacts.column(cell, "mcon", cx, li.y0, li.y1, r["ct.1_a"], space, 0)
            strip = Rect("met1", cx - r["791_m1.4"], mcons[0].y0 - r["m1.5"],
                         cx + contact + r["791_m1.4"], mcons[-1].y1 + r["m1.5"])
            self.column_strips[j] = cell.add(grown_to_area(strip, r["m1.6"]))

        # gates and their heads
        gap = r["licon.14"] if mos.flavour == "n" else r["licon.9 + psdm.5a"]
        top, bottom = y + w + r["poly.8"], y - r["poly.8"]
        groups = {}
        run = {UP: [None, 0], DOWN: [None, 0]}
        for i, (net, head) in enumerate(zip(self.gates, self.heads)):
            gx = self.gate_x(i)
            cx = gx + snap((l - contact) // 2)
            if head == UP:
                cy = y + w + gap
                poly = Rect("poly", gx, y - r["poly.8"], gx + l, cy + contact + r["licon.8a"])
            else:
                cy = y - gap - contact
                poly = Rect("poly", gx, cy - r["licon.8a"], gx + l, y + w + r["poly.8"])
            cell.add(poly)
            top, bottom = max(top, poly.y1), min(bottom, poly.y0)
            cell.rect("licon1", cx, cy, cx + contact, cy + contact)
            pad = Rect("met1", cx - r["791_m1.4"], cy - r["m1.5"], cx + contact + r["791_m1.4"], cy + contact + r["m1.5"])
            self.gate_pads.append((i, net, head, pad))
            if run[head][0] != net:
                run[head] = [net, run[head][1] + 1]
            groups.setdefault((net, head, run[head][1]), []).append((cx, cy))
        spans = []
        for (net, head, _), heads in groups.items():
            x0 = min(h[0] for h in heads) - r["li.5"]
            x1 = max(h[0] for h in heads) + contact + r["li.5"]
            cy = heads[0][1]
            for other, other_head, ox0, ox1 in spans:
                if other_head == head and x0 < ox1 + r["li.3"] and ox0 < x1 + r["li.3"]:
                    raise GeometryError(f"gate bars of {net} and {other} overlap on one side of the row")
            spans.append((net, head, x0, x1))
            self.bars.append((net, head, cell.rect("li1", x0, cy, x1, cy + contact)))
            npc = r["licon.15"]
            cell.rect("npc", x0 + r["li.5"] - npc, cy - npc, x1 - r["li.5"] + npc, cy + contact + npc)
        pads = [p for *_, p in self.gate_pads]
        self.extent = {
            UP: max([top] + [p.y1 for p in pads if p.y1 > y + w]),
            DOWN: min([bottom] + [p.y0 for p in pads if p.y0 < y]),
        }
        return self

    def bus_y(self, direction: int, k: int) -> int:
        """Centre of bus k above (UP) or below (DOWN) the row."""
        r = tech.rules()
        landing = r["via.1a_a"] // 2 + r["via.5a"]
        pitch = max(bus_width() + r["m2.2"], 2 * landing + r["m1.2"])
        first = landing + r["m1.2"]
        edge = self.extent[direction]
        offset = first + k * pitch
        return edge + offset if direction == UP else edge - offset

    def stack(self, cell: Cell, direction: int, nets: list) -> dict:
        """Met2 buses above or below the row, each reached from its columns and gates by met1 and via."""
        r = tech.rules()
        buses = {}
        half = bus_width() // 2
        for k, net in enumerate(nets):
            cy = self.bus_y(direction, k)
            buses[net] = cell.rect("met2", self.x, cy - half, self.x + self.width, cy + half)
            reached = False
            for j, column_net in enumerate(self.columns):
                if column_net != net:
                    continue
                strip = self.column_strips[j]
                cx = snap((strip.x0 + strip.x1) // 2)
                self._riser(cell, strip, cx, cy, direction)
                reached = True
            for i, gate_net, head, pad in self.gate_pads:
                if gate_net == net and head == direction:
                    cut = pad.x0 + r["791_m1.4"]
                    cell.rect("mcon", cut, pad.y0 + r["m1.5"], cut + r["ct.1_a"], pad.y1 - r["m1.5"])
                    cell.add(pad)
                    cx = snap((pad.x0 + pad.x1) // 2)
                    self._riser(cell, pad, cx, cy, direction)
                    reached = True
            if not reached:
                raise GeometryError(f"bus {net} reaches no column or gate of the row")
        return buses

    def _riser(self, cell, start: Rect, cx: int, cy: int, direction: int):
        if direction == UP:
            cell.rect("met1", start.x0, start.y0, start.x1, cy)
        else:
            cell.rect("met1", start.x0, cy, start.x1, start.y1)
        contacts.via1(cell, cx, cy)



def grown_to_area(rect: Rect, area: int) -> Rect:
    """The rectangle lengthened at both ends until it meets a minimum area."""
    if rect.width * rect.height >= area:
        return rect
    needed = -(-area // rect.width) - rect.height
    extra = snap_up(-(-needed // 2))
    return Rect(rect.layer, rect.x0, rect.y0 - extra, rect.x1, rect.y1 + extra)


def bus_width() -> int:
    """Met2 bus wide enough for a via1 and a via2 landing, rounded up to the grid."""
    r = tech.rules()
    width = max(r["via.1a_a"] + 2 * r["m2.4"], r["via2.1a_a"] + 2 * r["via2.4"])
    return snap_up(width, 2 * GRID)


def single_sources(gates: list, columns: list, source: str) -> frozenset:
    """Source columns beside one active finger, where a dummy or a row end is the other neighbour.
    The row thins their contacts."""
    active = [gate != "B" for gate in gates]
    return frozenset(j for j, net in enumerate(columns)
                     if net == source and sum(active[i] for i in (j - 1, j) if 0 <= i < len(gates)) == 1)


def dummy_devices(row: Row, prefix: str, end: str, body: str = "B") -> list:
    """Dummies at one end of a row: the one beside the active fingers shares their end column.

    Each dummy's drain is its column nearer the active fingers.
    """
    if end not in ("left", "right"):
        raise GeometryError(f"end = {end!r}; dummies sit at the left or right end of a row")
    count = row.mos.dummies
    if count == 0:
        return []
    last = len(row.gates) - 1
    order = range(count - 1, -1, -1) if end == "left" else range(last - count + 1, last + 1)
    junctions = [row.junction(i, end == "right") for i in order]
    adjacent = row.columns[count] if end == "left" else row.columns[-count - 1]
    devices = [row.mos.device(f"{prefix}0", adjacent, body, body, body, 1, junctions[:1])]
    if count > 1:
        devices.append(row.mos.device(f"{prefix}1", body, body, body, body, count - 1, junctions[1:]))
    return devices


def tie_body(cell: Cell, rows: list, flavour: str, slot: int, sides: tuple = ("left", "right"),
             margins: tuple = (0, 0)):
    """Tap strips beyond both ends of the widest row, tied to the dummies and joined by a met1 strap above
    bus slot of the first row. The margins widen the gap between the rows and each tap."""
    r = tech.rules()
    low = min(row.extent[DOWN] for row in rows)
    high = max(row.extent[UP] for row in rows)
    start = min(row.x for row in rows)
    end = max(row.x + row.width for row in rows)
    left_x = start - r["diff/tap.15b"] - tap.width() - margins[0]
    right_x = end + r["diff/tap.15b"] + margins[1]
    kind = "p" if flavour == "n" else "n"
    taps = [tap.vertical(cell, kind, x, low, high) for side, x in (("left", left_x), ("right", right_x))
            if side in sides]
    for row in rows:
        for j, net in enumerate(row.columns):
            if net != "B":
                continue
            li = row.column_li[j]
            bar = min((b for n, h, b in row.bars if n == "B" and h == UP),
                      key=lambda b: abs(b.x0 + b.x1 - li.x0 - li.x1))
            cell.rect("li1", li.x0, li.y1 - r["li.1"], li.x1, bar.y1)
        for net, head, bar in row.bars:
            if net != "B":
                continue

            # A bar that spans the centre, where the active gates all head the other way, goes to
            # both taps, since the outer dummy columns reach it only through these runs.
            centre = row.x + row.width // 2
            if bar.x0 < centre:
                cell.rect("li1", taps[0].x0 + r["791_m1.4"], bar.y0, bar.x1, bar.y1)
            if bar.x1 > centre:
                cell.rect("li1", bar.x0, bar.y0, taps[-1].x1 - r["791_m1.4"], bar.y1)
    strap_y = rows[0].bus_y(UP, slot)
    half = bus_width() // 2
    x0 = min([t.x0 for t in taps] + [start])
    x1 = max([t.x1 for t in taps] + [end])
    strap = Rect("met1", x0, strap_y - half, x1, strap_y + half)
    for t in taps:
        cell.rect("met1", t.x0, t.y0, t.x1, strap.y1)
    return taps, strap


def mark_wells(cell: Cell, flavour: str):
    """N-well around PMOS diffusion and taps, and the thick-oxide marker over all of it."""
    r = tech.rules()
    box = bounding(s for s in cell.shapes if s.layer in ("diff", "tap"))
    if flavour == "p":
        well = cell.add(box.grown(r["diff/tap.17"]).on("nwell"))
        cell.add(well.on("hvi"))
    else:
        cell.add(box.grown(r["diff/tap.22"]).on("hvi"))
