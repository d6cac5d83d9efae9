from dataclasses import dataclass

from spicetiles.blocks import BlockError, adopt
from spicetiles.cell import Cell, Device
from spicetiles.devices import resistor
from spicetiles.devices.mos import Mos
from spicetiles.primitives.capacitor import MimCapacitor
from spicetiles.primitives.diffpair import DiffPair
from spicetiles.primitives.mirror import CascodeMirror
from spicetiles.geometry import um
from spicetiles.sizing.opamp import INSTANCES, MILLER, OpampSizing, summing_units

PORTS = ("VDD", "VSS", "INP", "INN", "OUT", "IBIAS")

# input pairs: instance of side A, instance of side B, sizing device, nets of the pair's ports
PAIRS = (
    ("MINP", "MINN", "MIN", {"D1": "STR", "D2": "STL", "G1": "INP", "G2": "INN", "S": "TN", "B": "VSS"}),
    ("MIPP", "MIPN", "MIP", {"D1": "SBR", "D2": "SBL", "G1": "INP", "G2": "INN", "S": "TP", "B": "VDD"}),
)

# The bottom summing mirror and its cascodes are one CascodeMirror, with BL as its input.
SUMMING = {"MM0": "M9", "MM1": "M10", "MC0": "M11", "MC1": "M12"}
SUMMING_NETS = {"IN": "BL", "OUT1": "GN", "VC": "VCN", "VSS": "VSS", "B": "VSS", "X0": "SBL", "X1": "SBR"}
GROUPED = {device for *_, device, _ in PAIRS} | set(SUMMING.values())


class OpampError(BlockError):
    pass


@dataclass(frozen=True)
class Opamp:
    """The rail-to-rail amplifier as the primitives' devices, from the sizing object.

    Construction builds every primitive, so a size that a primitive cannot draw is refused here
    with that primitive's own error.
    """
    sizing: OpampSizing

    def __post_init__(self):
        if not isinstance(self.sizing, OpampSizing):
            raise OpampError(f"sizing = {self.sizing!r}; give the OpampSizing of the sizing script")
        self.primitives()

    def pair(self, name: str) -> DiffPair:
        """Two rows, so that each side's drain takes one end dummy in each row."""
        device = self.sizing[name]
        return DiffPair(device.flavour, device.finger_w, device.l, device.fingers, rows=2, kit=self.sizing.kit)

    def summing(self) -> CascodeMirror:
        """M9 to M12 as a mirror of k units a branch, k the least that keeps every finger within FINGER_MAX."""
        mirror, cascode = self.sizing["M9"], self.sizing["M11"]
        for left, right in (("M9", "M10"), ("M11", "M12")):
            if (self.sizing[left].w, self.sizing[left].l) != (self.sizing[right].w, self.sizing[right].l):
                raise OpampError(f"{left} and {right} differ in size; the summing mirror draws both branches alike")
        units = summing_units(mirror.w, cascode.w)
        return CascodeMirror(mirror.flavour, round(mirror.w / units, 3), mirror.l,
                             round(cascode.w / units, 3), cascode.l, (units, units), kit=self.sizing.kit)

    def capacitor(self) -> MimCapacitor:
        return MimCapacitor(capacitance=self.sizing.miller * 1e12, units=1, kit=self.sizing.kit)

    def damping_capacitor(self) -> MimCapacitor:
        return MimCapacitor(capacitance=self.sizing.damping.capacitance * 1e12, units=1, kit=self.sizing.kit)

    def damping_resistor(self) -> Device:
        """RD, one res_high_po unit from GN to DN, its body on VSS."""
        damping = self.sizing.damping
        return Device("RD", resistor.MODEL, (("r0", "GN"), ("r1", "DN"), ("b", "VSS")), um(damping.w, "w"),
                      um(damping.l, "l"), kind="res")

    def mos(self, name: str) -> Mos:
        device = self.sizing[name]
        return Mos(device.flavour, device.finger_w, device.l, device.fingers, kit=self.sizing.kit)

    def primitives(self) -> dict:
        found = {name: self.pair(name) for _, _, name, _ in PAIRS}
        found["summing"] = self.summing()
        found["miller"] = self.capacitor()
        if self.sizing.damping:
            found["damping"] = self.damping_capacitor()
        for _, name, *_ in INSTANCES:
            if name not in GROUPED:
                found[name] = self.mos(name)
        return found

    def cell(self, name: str = "opamp") -> Cell:
        primitives = self.primitives()
        cell = Cell(name, PORTS)
        for instance, device, drain, gate, source, body in INSTANCES:
            if device not in GROUPED:
                cell.device(primitives[device].device(instance, drain, gate, source, body))

        # pairs, summing mirror and Miller capacitors
        for side_a, side_b, device, nets in PAIRS:
            sides = {f"M{side}{row}": name for side, name in (("A", side_a), ("B", side_b)) for row in range(2)}
            adopt(cell, primitives[device].cell(device), sides, device + "_", nets)
        adopt(cell, primitives["summing"].cell("summing"), SUMMING, "MSUM_", SUMMING_NETS)
        unit = primitives["miller"].cell("miller")
        for k, (bottom, top) in enumerate(MILLER, start=1):
            adopt(cell, unit, {"C0": f"CM{k}"}, f"CM{k}_", {"TOP": top, "BOTTOM": bottom})

        # damping network across M12
        if self.sizing.damping:
            cell.device(self.damping_resistor())
            adopt(cell, primitives["damping"].cell("damping"), {"C0": "CD"}, "CD_", {"TOP": "DN", "BOTTOM": "SBR"})
        return cell
