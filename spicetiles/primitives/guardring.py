from dataclasses import dataclass

from spicetiles import tech
from spicetiles.cell import Cell
from spicetiles.devices import contacts, tap
from spicetiles.geometry import GeometryError, Rect, snap, snap_up, um

KINDS = {"p": ("psdm", "psd.5b", "psdm.1"), "n": ("nsdm", "nsd.5b", "nsdm.1")}

# Spacings from the inner cell to the ring, by the layer of each. An empty
# tuple means the two layers may abut but not overlap.
CONTACT_SPACINGS = (
    ("npc", "licon1", ("licon.4",)),
    ("licon1", "licon1", ("licon.2",)),
    ("li1", "li1", ("li.3",)),
    ("mcon", "mcon", ("ct.2",)),
    ("met1", "met1", ("m1.2",)),
)
SPACINGS = {
    "p": (
        ("diff", "tap", ("diff/tap.15b",)),
        ("tap", "tap", ("difftap.3",)),
        ("poly", "tap", ("poly.5",)),
        ("nwell", "tap", ("diff/tap.11", "hvdifftap.20")),
        ("hvntm", "tap", ("hvntm.3",)),
        ("psdm", "psdm", ("psdm.1",)),
        ("nsdm", "psdm", ()),
    ) + CONTACT_SPACINGS,
    "n": (
        ("diff", "tap", ("difftap.3",)),
        ("tap", "tap", ("difftap.3",)),
        ("poly", "tap", ("poly.5",)),
        ("nsdm", "nsdm", ("nsdm.1",)),
        ("psdm", "nsdm", ()),
    ) + CONTACT_SPACINGS,
}


class GuardRingError(ValueError):
    pass


def least_width() -> int:
    return tap.width()


def least_side(kind: str) -> int:
    """Smallest inner box side that keeps the implant spacing across the hole of the ring."""
    r = tech.rules()
    _, enclosure, spacing = KINDS[kind]
    return 2 * r[enclosure] + r[spacing]


def inset(width: int) -> int:
    """Distance from the outer edge of the tap to the li ring, which centres the cuts."""
    return snap((width - tech.rules()["licon.3"]) // 2)


def offsets(kind: str, width: int) -> dict:
    """How far each ring layer's inner edge lies outside the box; negative inside it."""
    r = tech.rules()
    implant, enclosure, _ = KINDS[kind]
    band = width - inset(width) - r["licon.3"]
    return {"tap": 0, implant: -r[enclosure], "licon1": band, "li1": band, "mcon": band,
            "met1": band - r["m1.5"]}


@dataclass(frozen=True)
class GuardRing:
    """A closed, contacted tap ring around an inner box, p-tap in the substrate or n-tap in an n-well.

    The box (x0, y0, x1, y1) and the width are in um. The box is the hole of the tap ring.
    """
    kind: str
    box: tuple
    net: str
    width: float = 0.41
    name: str = "guard"
    kit: str = "sky130"

    def __post_init__(self):
        tech.check_kit(self.kit)
        if self.kind not in KINDS:
            raise GuardRingError(f"kind = {self.kind!r}; a ring is a p-tap ring ('p') or an n-tap ring ('n')")
        if not isinstance(self.net, str) or not self.net.strip():
            raise GuardRingError(f"net = {self.net!r}; a ring needs the net it is tied to")
        if not isinstance(self.name, str) or not self.name.strip():
            raise GuardRingError(f"name = {self.name!r}; a ring needs a name")
        try:
            width = um(self.width, "width")
            box = self.inner
        except GeometryError as error:
            raise GuardRingError(str(error)) from None
        if width < least_width():
            raise GuardRingError(f"width = {self.width} um is under the {least_width() / 1000} um "
                                 "of a tap that holds a licon with its enclosure")
        side = least_side(self.kind)
        if box.width < side or box.height < side:
            raise GuardRingError(f"inner box of {box.width} x {box.height} nm is too small to close a ring around; "
                                 f"each side needs {side} nm for the implant spacing across the hole")

    @property
    def inner(self) -> Rect:
        if not isinstance(self.box, (tuple, list)) or len(self.box) != 4:
            raise GeometryError(f"box = {self.box!r}; give x0, y0, x1, y1 in um")
        x0, y0, x1, y1 = (um(value, f"box {key}") for value, key in zip(self.box, ("x0", "y0", "x1", "y1")))
        if x1 <= x0 or y1 <= y0:
            raise GeometryError(f"box = {self.box!r} is empty")
        return Rect("tap", x0, y0, x1, y1)

    @property
    def width_nm(self) -> int:
        return um(self.width, "width")

    def contact_band(self) -> Rect:
        """Outer edge of the li ring, which carries the licon and mcon cuts."""
        return self.inner.grown(self.width_nm - inset(self.width_nm)).on("li1")

    def metal(self) -> dict:
        """The four met1 sides of the ring."""
        r = tech.rules()
        outer = self.contact_band().grown(r["m1.5"]).on("met1")
        inner = outer.grown(-(r["licon.3"] + 2 * r["m1.5"]))
        return sides(outer, inner)

    def draw(self, cell: Cell) -> dict:
        r = tech.rules()
        hole = self.inner
        outer = hole.grown(self.width_nm)

        # tap and implant
        for rect in sides(outer, hole).values():
            cell.add(rect)
        implant, enclosure, _ = KINDS[self.kind]
        grown, shrunk = outer.grown(r[enclosure]), hole.grown(-r[enclosure])
        for rect in sides(grown.on(implant), shrunk.on(implant)).values():
            cell.add(rect)

        # li and met1
        band = self.contact_band()
        size = r["licon.3"]
        for rect in sides(band, band.grown(-size)).values():
            cell.add(rect)
        metal = self.metal()
        for rect in metal.values():
            cell.add(rect)

        # cuts
        self.cuts(cell, "licon1", size, r["licon.2"], r["li.5"])
        self.cuts(cell, "mcon", r["ct.1_a"], r["ct.2"], 0)

        # well and thick oxide
        if self.kind == "n":
            well = cell.add(outer.grown(r["diff/tap.19"]).on("nwell"))
            cell.add(well.on("hvi"))
        else:
            cell.add(outer.grown(r["diff/tap.22"]).on("hvi"))

        cell.ring(self.name, self.net)
        return metal

    def cuts(self, cell: Cell, layer: str, size: int, space: int, end: int):
        """Cuts along the centre of the li ring. The top and bottom sides take the corners; the
        ends keep the li enclosure, since the ring gives none on the outer two sides of a corner."""
        band = self.contact_band()
        for y in (band.y0, band.y1 - size):
            contacts.row(cell, layer, y, band.x0 + end, band.x1 - end, size, space, 0)
        for x in (band.x0, band.x1 - size):
            contacts.column(cell, layer, x, band.y0 + size + space, band.y1 - size - space, size, space, 0)


def sides(outer: Rect, inner: Rect) -> dict:
    layer = outer.layer
    return {
        "bottom": Rect(layer, outer.x0, outer.y0, outer.x1, inner.y0),
        "top": Rect(layer, outer.x0, inner.y1, outer.x1, outer.y1),
        "left": Rect(layer, outer.x0, inner.y0, inner.x0, inner.y1),
        "right": Rect(layer, inner.x1, inner.y0, outer.x1, inner.y1),
    }


def box_around(inner: Cell, kind: str, width: int) -> Rect:
    """The smallest hole that keeps every listed spacing from the inner cell to the ring."""
    r = tech.rules()
    reaches = offsets(kind, width)
    left, bottom, right, top = [], [], [], []
    for inner_layer, ring_layer, names in SPACINGS[kind]:
        shapes = inner.layer_shapes(inner_layer)
        if not shapes:
            continue
        space = max((r[name] for name in names), default=0)
        reach = space - reaches[ring_layer]
        left.append(min(s.x0 for s in shapes) - reach)
        bottom.append(min(s.y0 for s in shapes) - reach)
        right.append(max(s.x1 for s in shapes) + reach)
        top.append(max(s.y1 for s in shapes) + reach)
    if not left:
        raise GuardRingError(f"{inner.name} has no shapes for a ring to keep clear of")
    box = Rect("tap", snap(min(left)), snap(min(bottom)), snap_up(max(right)), snap_up(max(top)))

    # a tiny cell still needs a hole the ring can close around
    side = least_side(kind)
    grow_x, grow_y = max(0, side - box.width), max(0, side - box.height)
    left, bottom = snap_up(grow_x // 2), snap_up(grow_y // 2)
    return Rect("tap", box.x0 - left, box.y0 - bottom, box.x1 + grow_x - left, box.y1 + grow_y - bottom)


def tie(cell: Cell, inner: Cell, pin: Rect, metal: dict) -> int:
    """Join a met1 or met2 pin of the inner cell to the ring on every side with a clear path."""
    r = tech.rules()
    joined = 0
    for side in ("left", "right"):
        band = metal[side]
        if pin.layer == "met1":
            x0, x1 = (band.x1, pin.x0) if side == "left" else (pin.x1, band.x0)
            if x1 <= x0:
                continue
            path = Rect("met1", x0, pin.y0, x1, pin.y1)
            if blocked(inner, path, pin, r["m1.2"]):
                continue
            cell.add(path)
        elif pin.layer == "met2":
            cx = snap((band.x0 + band.x1) // 2)
            cy = snap((pin.y0 + pin.y1) // 2)
            reach = r["via.1a_a"] // 2 + r["via.5a"]
            x0, x1 = (cx - reach, pin.x0) if side == "left" else (pin.x1, cx + reach)
            path = Rect("met2", x0, pin.y0, x1, pin.y1)
            if blocked(inner, path, pin, r["m2.2"]):
                continue
            cell.add(path)
            contacts.via1(cell, cx, cy)
        else:
            raise GuardRingError(f"{inner.name}: a pin on {pin.layer} cannot be tied to the ring")
        joined += 1
    return joined


def blocked(inner: Cell, path: Rect, pin: Rect, space: int) -> bool:
    """Whether a shape of the inner cell other than the pin's own comes within space of the path."""
    keep_out = path.grown(space)
    for shape in inner.layer_shapes(path.layer):
        if touches(shape, pin):
            continue
        if shape.overlaps(keep_out):
            return True
    return False


def touches(a: Rect, b: Rect) -> bool:
    return a.x0 <= b.x1 and b.x0 <= a.x1 and a.y0 <= b.y1 and b.y0 <= a.y1


def guard(inner: Cell, kind: str, net: str, body: str = "B", ring: str = "guard", width: float = 0.41) -> Cell:
    """The inner cell inside a guard ring. Its body port joins the ring's net; where the net is
    another port of the inner cell, as for a PMOS in its own well tied to its source, that port's
    pin is tied to the ring as well."""
    if body not in inner.ports:
        raise GuardRingError(f"{inner.name} has no body port {body}")
    ports = []
    for port in inner.ports:
        port = net if port == body else port
        if port not in ports:
            ports.append(port)
    cell = Cell(inner.name, tuple(ports))
    moved = cell.merge(inner, nets={body: net})

    # ring
    box = box_around(inner, kind, um(width, "width"))
    shape = GuardRing(kind, tuple(v / 1000 for v in box.box), net, width, ring)
    metal = shape.draw(cell)

    # ties and pins
    pinned = False
    for pin in inner.pins:
        rect = moved[id(pin.rect)]
        if pin.net in (body, net):
            if not tie(cell, inner, pin.rect, metal):
                raise GuardRingError(f"{inner.name}: pin {pin.net} has no clear path to the ring")
        if pin.net != body:
            cell.pin(pin.net, rect)
            pinned = pinned or pin.net == net
    if not pinned:
        cell.pin(net, metal["bottom"])
    return cell.to_origin()


@dataclass(frozen=True)
class Guarded:
    """A sample primitive drawn inside a guard ring."""
    primitive: object
    kind: str
    net: str
    body: str = "B"
    ring: str = "guard"

    def cell(self, name: str) -> Cell:
        return guard(self.primitive.cell(name), self.kind, self.net, self.body, self.ring)
