from dataclasses import dataclass, field, replace

from spicetiles.geometry import GeometryError, Rect, bounding


@dataclass(frozen=True)
class Pin:
    net: str
    rect: Rect


@dataclass(frozen=True)
class Junction:
    """Drain and source diffusion of one finger, in nm2 and nm, each perimeter with its gate edge."""
    drain_area: float
    drain_perimeter: float
    source_area: float
    source_perimeter: float


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    nets: tuple
    w: int
    l: int
    fingers: int = 1
    kind: str = "mos"
    junctions: tuple = ()

    def __post_init__(self):
        if self.junctions and len(self.junctions) != self.fingers:
            raise GeometryError(f"device {self.name}: {len(self.junctions)} junctions for {self.fingers} fingers")

    def net(self, terminal: str) -> str:
        return dict(self.nets)[terminal]


@dataclass(frozen=True)
class Ring:
    name: str
    net: str


@dataclass(frozen=True)
class Instance:
    name: str
    cell: "Cell"
    x: int
    y: int
    nets: tuple

    def net_map(self) -> dict:
        return dict(self.nets)


@dataclass
class Cell:
    name: str
    ports: tuple
    shapes: list = field(default_factory=list)
    pins: list = field(default_factory=list)
    devices: list = field(default_factory=list)
    instances: list = field(default_factory=list)
    rings: list = field(default_factory=list)

    def add(self, rect: Rect) -> Rect:
        self.shapes.append(rect)
        return rect

    def rect(self, layer, x0, y0, x1, y1) -> Rect:
        return self.add(Rect(layer, x0, y0, x1, y1))

    def pin(self, net: str, rect: Rect) -> Pin:
        if net not in self.ports:
            raise GeometryError(f"{self.name}: pin {net} is not a port")
        if not any(r is rect for r in self.shapes):
            self.add(rect)
        pin = Pin(net, rect)
        self.pins.append(pin)
        return pin

    def device(self, device: Device) -> Device:
        if any(d.name == device.name for d in self.devices):
            raise GeometryError(f"{self.name}: device {device.name} twice")
        self.devices.append(device)
        return device

    def ring(self, name: str, net: str) -> Ring:
        if any(r.name == name for r in self.rings):
            raise GeometryError(f"{self.name}: ring {name} twice")
        ring = Ring(name, net)
        self.rings.append(ring)
        return ring

    def place(self, name: str, cell: "Cell", x: int, y: int, nets: dict) -> Instance:
        missing = set(cell.ports) - set(nets)
        if missing:
            raise GeometryError(f"{self.name}: instance {name} leaves {sorted(missing)} unconnected")
        instance = Instance(name, cell, x, y, tuple(nets[p] for p in cell.ports))
        self.instances.append(instance)
        return instance

    def merge(self, other: "Cell", dx: int = 0, dy: int = 0, prefix: str = "", nets=None) -> dict:
        """Copy the shapes and devices of other; returns each copied shape under the id of its original."""
        nets = nets or {}
        moved = {}
        for r in other.shapes:
            moved[id(r)] = self.add(r.moved(dx, dy))
        for d in other.devices:
            mapped = tuple((t, nets.get(n, n)) for t, n in d.nets)
            self.device(replace(d, name=prefix + d.name, nets=mapped))
        for ring in other.rings:
            self.ring(ring.name, nets.get(ring.net, ring.net))
        return moved

    def to_origin(self) -> "Cell":
        """Move every shape so that the lower left corner of the cell is at (0, 0)."""
        box = self.bbox()
        dx, dy = -box.x0, -box.y0
        moved = {id(r): r.moved(dx, dy) for r in self.shapes}
        self.shapes = [moved[id(r)] for r in self.shapes]
        self.pins = [Pin(p.net, moved[id(p.rect)]) for p in self.pins]
        self.instances = [Instance(i.name, i.cell, i.x + dx, i.y + dy, i.nets) for i in self.instances]
        return self

    def flat_shapes(self):
        yield from self.shapes
        for inst in self.instances:
            for r in inst.cell.flat_shapes():
                yield r.moved(inst.x, inst.y)

    def bbox(self) -> Rect:
        return bounding(self.flat_shapes())

    def layer_shapes(self, layer: str):
        return [r for r in self.flat_shapes() if r.layer == layer]

    def check_ports(self):
        unpinned = [p for p in self.ports if not any(pin.net == p for pin in self.pins)]
        if unpinned:
            raise GeometryError(f"{self.name}: ports without a pin: {unpinned}")
