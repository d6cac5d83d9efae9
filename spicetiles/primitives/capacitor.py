import math
from dataclasses import dataclass, field

from spicetiles import tech
from spicetiles.cell import Cell, Device
from spicetiles.devices import contacts
from spicetiles.geometry import GRID, GeometryError, Rect, bounding, snap, um

MODEL = "sky130_fd_pr__cap_mim_m3_1"
PORTS = ("TOP", "BOTTOM")

# The met4 straps between neighbouring top plates are wider than 3 um, so that they count as
# wide metal with the plates. Magic's met4.5a sees the two ends of a narrower strap, each within
# 400 nm of a plate, as wide-metal features too close to each other.
STRAP = 4000

# height of the met3 strip that carries BOTTOM
STRIP = 1000


class CapacitorError(ValueError):
    pass


def limits() -> dict:
    r = tech.rules()
    return {"w": (r["capm.1"], r[f"{MODEL}:wmax"]), "l": (r["capm.1"], r[f"{MODEL}:lmax"])}


def number(value) -> bool:
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


@dataclass(frozen=True)
class MimCapacitor:
    """A MIM capacitor between a met3 bottom plate and capm, as one unit or an array of equal units.

    Give a target capacitance in pF with a unit count (default 1), from which each unit is a square;
    or the unit's w and l in um with a unit count (default 1); or a target with w and l, from which
    the count is the nearest whole number. value is what the kit's model gives at its nominal
    coefficients, in pF.
    """
    capacitance: float = None
    w: float = None
    l: float = None
    units: int = None
    kit: str = "sky130"
    unit_w: int = field(init=False, repr=False, compare=False)
    unit_l: int = field(init=False, repr=False, compare=False)
    count: int = field(init=False, repr=False, compare=False)

    def __post_init__(self):
        tech.check_kit(self.kit)
        if self.units is not None and (not isinstance(self.units, int) or isinstance(self.units, bool)
                                       or self.units < 1):
            raise CapacitorError(f"units = {self.units!r}; the unit count is a whole number, one or more")
        if self.capacitance is not None and (not number(self.capacitance) or self.capacitance <= 0):
            raise CapacitorError(f"capacitance = {self.capacitance!r}; give a positive number of pF")
        given = (self.capacitance is not None, self.w is not None, self.l is not None)
        if given == (True, False, False):
            count = self.units or 1
            w = l = self.square(count)
        elif given == (False, True, True):
            count = self.units or 1
            w, l = self.side("w", self.w), self.side("l", self.l)
        elif given == (True, True, True):
            if self.units is not None:
                raise CapacitorError("give a capacitance with w and l, or units with them, not all four")
            w, l = self.side("w", self.w), self.side("l", self.l)
            count = self.nearest(w, l)
        else:
            raise CapacitorError("give a capacitance, or w and l, or a capacitance with w and l")
        object.__setattr__(self, "unit_w", w)
        object.__setattr__(self, "unit_l", l)
        object.__setattr__(self, "count", count)

    def side(self, name: str, value) -> int:
        if not number(value):
            raise CapacitorError(f"{name} = {value!r}; give a number of um")
        try:
            nm = um(value, name)
        except GeometryError as error:
            raise CapacitorError(str(error)) from None
        least, greatest = limits()[name]
        if nm < least:
            raise CapacitorError(f"{name} = {value} um is under the {least / 1000} um of capm.1")
        if nm > greatest:
            raise CapacitorError(f"{name} = {value} um is over the {greatest / 1000} um "
                                 "that the kit's device generator draws")
        return nm

    def square(self, count: int) -> int:
        model = tech.mim_model(self.kit)
        side = math.sqrt(self.capacitance * 1e-12 / count / model.ca) - model.dw
        nm = round(side * 1000 / GRID) * GRID
        least, greatest = limits()["w"]
        if not least <= nm <= greatest:
            raise CapacitorError(f"capacitance = {self.capacitance} pF in {count} units needs a side of "
                                 f"{nm / 1000} um, outside {least / 1000} to {greatest / 1000} um")
        return nm

    def nearest(self, w: int, l: int) -> int:
        unit = tech.mim_model(self.kit).capacitance(w / 1000, l / 1000) * 1e12
        count = math.floor(self.capacitance / unit + 0.5)
        if count < 1:
            raise CapacitorError(f"capacitance = {self.capacitance} pF is under half of the "
                                 f"{unit:.4g} pF of one {w / 1000} x {l / 1000} um unit")
        return count

    @property
    def value(self) -> float:
        model = tech.mim_model(self.kit)
        return self.count * model.capacitance(self.unit_w / 1000, self.unit_l / 1000) * 1e12

    @property
    def grid(self) -> tuple:
        """Columns and rows of the units, as near a square as the count allows."""
        columns = math.ceil(math.sqrt(self.count))
        return columns, math.ceil(self.count / columns)

    def cell(self, name: str) -> Cell:
        r = tech.rules()
        cell = Cell(name, PORTS)
        columns, _ = self.grid
        pitch_x, pitch_y = self.unit_w + r["capm.2a"], self.unit_l + r["capm.2a"]

        # units
        plates = {}
        for index in range(self.count):
            row, column = divmod(index, columns)
            x, y = column * pitch_x, row * pitch_y
            capm = cell.rect("capm", x, y, x + self.unit_w, y + self.unit_l)
            plates[row, column] = cell.add(capm.grown(r["m4.3"] - r["capm.4"]).on("met4"))
            self.vias(cell, capm.grown(-r["capm.4"]))
            cell.device(Device(f"C{index}", MODEL, (("c0", "TOP"), ("c1", "BOTTOM")),
                               self.unit_w, self.unit_l, kind="mim"))

        # straps across the gaps
        for (row, column), plate in plates.items():
            right, above = plates.get((row, column + 1)), plates.get((row + 1, column))
            if right:
                width = min(STRAP, plate.height)
                y = plate.y0 + snap((plate.height - width) // 2)
                cell.rect("met4", plate.x1, y, right.x0, y + width)
            if above:
                width = min(STRAP, plate.width)
                x = plate.x0 + snap((plate.width - width) // 2)
                cell.rect("met4", x, plate.y1, x + width, above.y0)

        # bottom plate and its strip
        bottom = cell.add(bounding(cell.layer_shapes("capm"), "met3").grown(r["capm.3"]))
        strip = cell.rect("met3", bottom.x0, bottom.y0 - STRIP, bottom.x1, bottom.y0)

        # pins
        cell.pin("BOTTOM", strip)
        for plate in plates.values():
            cell.pin("TOP", plate)
        return cell.to_origin()

    @staticmethod
    def vias(cell: Cell, inside: Rect):
        """A via3 array centred in the box, which is where capm.4 lets cuts go."""
        r = tech.rules()
        size, space = r["via3.1_a"], r["via3.2"]
        n = contacts.count(inside.height, size, space, 0)
        for y in contacts.centred(inside.y0, inside.height, size, space, n):
            contacts.row(cell, "via3", y, inside.x0, inside.x1, size, space, 0)
