from dataclasses import dataclass

from spicetiles import tech
from spicetiles.cell import Cell
from spicetiles.devices.mos import Mos
from spicetiles.geometry import GeometryError, bounding, snap_up
from spicetiles.primitives.guardring import guard

PORTS = ("ND", "NG", "NS", "VSS", "PD", "PG", "PS", "VDD")

# Spacings from the NMOS cell on the left to the PMOS cell on the right; the
# largest rule of each row applies. The MV rules hvdifftap.18, .20 and .24 are
# stricter than what Magic checks for the same pairs.
SPACINGS = (
    ("diff", "nwell", ("diff/tap.9", "hvdifftap.18", "hvdifftap.24")),
    ("tap", "nwell", ("diff/tap.11", "hvdifftap.20")),
    ("tap", "tap", ("diff/tap.20 + diff/tap.17,19",)),
    ("tap", "diff", ("diff/tap.20 + diff/tap.17,19",)),
    ("diff", "diff", ("diff/tap.15a",)),
    ("diff", "tap", ("difftap.3",)),
    ("poly", "poly", ("poly.2",)),
    ("nsdm", "nsdm", ("nsdm.1",)),
    ("psdm", "psdm", ("psdm.1",)),
    ("li1", "li1", ("li.3",)),
    ("met1", "met1", ("m1.2",)),
    ("met2", "met2", ("m2.2",)),
    ("met3", "met3", ("m3.2",)),
)


class BesideWellError(ValueError):
    pass


def edges(cell: Cell, layer: str):
    shapes = cell.layer_shapes(layer)
    if not shapes:
        return None
    return min(s.x0 for s in shapes), max(s.x1 for s in shapes)


def well_offset(nmos: Cell, pmos: Cell) -> int:
    """Shift of the PMOS cell to the right of the NMOS cell that keeps every listed spacing.

    Each layer's extent is taken over the whole cell height, so the shift is exact where the
    binding shapes face each other and larger than needed elsewhere.
    """
    r = tech.rules()
    offset = None
    for left_layer, right_layer, names in SPACINGS:
        left, right = edges(nmos, left_layer), edges(pmos, right_layer)
        if left is None or right is None:
            continue
        needed = left[1] + max(r[name] for name in names) - right[0]
        if offset is None or needed > offset:
            offset = needed
    if offset is None:
        raise GeometryError("the two cells share no layer with a spacing rule")
    return snap_up(offset)


@dataclass(frozen=True)
class BesideWell:
    """An NMOS device to the left of a PMOS device's n-well, at the smallest spacing the rules allow.

    The PMOS sits in an n-tap ring on VDD inside its well, and both sit in a p-tap ring on VSS.
    """
    nmos: Mos
    pmos: Mos

    def __post_init__(self):
        if not isinstance(self.nmos, Mos) or self.nmos.flavour != "n":
            raise BesideWellError("nmos must be an n-flavour Mos")
        if not isinstance(self.pmos, Mos) or self.pmos.flavour != "p":
            raise BesideWellError("pmos must be a p-flavour Mos")

    def cell(self, name: str = "beside_well") -> Cell:
        left = self.nmos.cell(f"{name}_n")
        right = guard(self.pmos.cell(f"{name}_p"), "n", "VDD", ring="well")

        # diffusion rows level, well at its smallest spacing
        dy = lowest(left, "diff") - lowest(right, "diff")
        dx = well_offset(left, right)

        cell = Cell(name, tuple("NB" if p == "VSS" else p for p in PORTS))
        for prefix, part, x, y in (("N", left, 0, 0), ("P", right, dx, dy)):
            nets = {port: port if port == "VDD" else prefix + port for port in part.ports}
            moved = cell.merge(part, x, y, prefix=prefix, nets=nets)
            for pin in part.pins:
                cell.pin(nets[pin.net], moved[id(pin.rect)])

        # one thick-oxide marker over both, since the gap is under the hvi spacing
        cell.add(bounding(cell.layer_shapes("hvi"), "hvi"))
        return guard(cell, "p", "VSS", body="NB")


def lowest(cell: Cell, layer: str) -> int:
    return min(s.y0 for s in cell.layer_shapes(layer))
