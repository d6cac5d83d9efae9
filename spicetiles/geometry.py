from dataclasses import dataclass
from decimal import Decimal, InvalidOperation

GRID = 5


class GeometryError(ValueError):
    pass


def um(value, name: str) -> int:
    try:
        nm = Decimal(str(value)) * 1000
    except InvalidOperation:
        raise GeometryError(f"{name}: {value!r} is not a number of micrometres") from None
    if not nm.is_finite():
        raise GeometryError(f"{name}: {value!r} is not a finite number of micrometres")
    if nm != nm.to_integral_value():
        raise GeometryError(f"{name}: {value} um is not a whole number of nanometres")
    nm = int(nm)
    if nm % GRID:
        raise GeometryError(f"{name}: {value} um is off the {GRID} nm grid")
    return nm


def snap(value: int) -> int:
    return value // GRID * GRID


def snap_up(value: int, step: int = GRID) -> int:
    return -(-value // step) * step


def on_grid(value: int, name: str) -> int:
    if not isinstance(value, int) or isinstance(value, bool):
        raise GeometryError(f"{name}: {value!r} is not an integer number of nanometres")
    if value % GRID:
        raise GeometryError(f"{name}: {value} nm is off the {GRID} nm grid")
    return value


@dataclass(frozen=True)
class Rect:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        for key in ("x0", "y0", "x1", "y1"):
            on_grid(getattr(self, key), f"{self.layer} {key}")
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise GeometryError(f"{self.layer}: empty rectangle {self.box}")

    @property
    def box(self):
        return (self.x0, self.y0, self.x1, self.y1)

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    @property
    def centre(self):
        return ((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)

    def moved(self, dx: int, dy: int) -> "Rect":
        return Rect(self.layer, self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def on(self, layer: str) -> "Rect":
        return Rect(layer, self.x0, self.y0, self.x1, self.y1)

    def grown(self, margin: int) -> "Rect":
        return Rect(self.layer, self.x0 - margin, self.y0 - margin, self.x1 + margin, self.y1 + margin)

    def overlaps(self, other: "Rect") -> bool:
        return self.x0 < other.x1 and other.x0 < self.x1 and self.y0 < other.y1 and other.y0 < self.y1


def bounding(rects, layer: str = "boundary") -> Rect:
    rects = list(rects)
    if not rects:
        raise GeometryError("no shapes to bound")
    return Rect(layer, min(r.x0 for r in rects), min(r.y0 for r in rects),
                max(r.x1 for r in rects), max(r.y1 for r in rects))
