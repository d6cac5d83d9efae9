from dataclasses import dataclass

from spicetiles.blocks import BlockError, adopt
from spicetiles.cell import Cell
from spicetiles.devices.mos import Mos
from spicetiles.primitives.capacitor import MimCapacitor
from spicetiles.primitives.resistor import Join, ResistorArray
from spicetiles.sizing.ladder import BITS, LadderSizing

BITS_LEAST = 4
BITS_MOST = 8


def joins(bits: int) -> tuple:
    """The ladder's resistors, units numbered leg by leg and then arm by arm.

    Leg Lk is 2R from node Nk to its driver Dk, LT the terminating 2R from N0 to DT, and arm Ak
    the R from Nk to Nk+1. The last node is OUT.
    """
    def node(k):
        return "OUT" if k == bits - 1 else f"N{k}"

    found = [Join(f"L{k}", (2 * k, 2 * k + 1), a=node(k), b=f"D{k}") for k in range(bits)]
    found.append(Join("LT", (2 * bits, 2 * bits + 1), a=node(0), b="DT"))
    found += [Join(f"A{k}", (2 * bits + 2 + k,), a=node(k), b=node(k + 1)) for k in range(bits - 1)]
    return tuple(found)


def order(bits: int) -> tuple:
    """Units from left to right: the arm next to OUT at the centre, the legs nested round it from the
    MSB outwards, each leg's two units mirrored about the centre, and the other arms at the ends."""
    legs = [2 * k for k in reversed(range(bits))] + [2 * bits]
    arms = [2 * bits + 2 + k for k in reversed(range(bits - 1))]
    left = legs[::-1]
    right = [leg + 1 for leg in legs]
    outer = arms[1:]
    ends_left = [unit for k, unit in enumerate(outer) if k % 2 == 0][::-1]
    ends_right = [unit for k, unit in enumerate(outer) if k % 2 == 1]
    return tuple(ends_left + left + [arms[0]] + right + ends_right)


def array(w: float, l: float, bits: int, dummy_net: str = "VSS") -> ResistorArray:
    return ResistorArray(w, l, 3 * bits + 1, joins(bits), order(bits), dummy_net=dummy_net)


class LadderError(BlockError):
    pass


@dataclass(frozen=True)
class Ladder:
    """The R-2R ladder of the sizing object's unit, leg drivers and INP capacitor, for 4 to 8 bits.

    A high bit connects its leg to VREF, because each leg driver is fed from the bit's complement (R2).
    """
    sizing: LadderSizing
    bits: int = BITS

    def __post_init__(self):
        if not isinstance(self.sizing, LadderSizing):
            raise LadderError(f"sizing = {self.sizing!r}; give the LadderSizing of the sizing script")
        if isinstance(self.bits, bool) or not isinstance(self.bits, int) or not BITS_LEAST <= self.bits <= BITS_MOST:
            raise LadderError(f"bits = {self.bits!r}; the ladder takes {BITS_LEAST} to {BITS_MOST} bits")
        self.primitives()

    @property
    def code_ports(self) -> tuple:
        return tuple(f"B{k}" for k in reversed(range(self.bits)))

    @property
    def ports(self) -> tuple:
        return ("VDD", "VSS", "VREF", *self.code_ports, "OUT")

    def primitives(self) -> dict:
        device = {name: getattr(self.sizing, name) for name in ("switch_n", "switch_p", "complement_n", "complement_p")}
        found = {name: Mos(d.flavour, d.finger_w, d.l, d.fingers, kit=self.sizing.kit) for name, d in device.items()}
        found["array"] = array(self.sizing.unit_w, self.sizing.unit_l, self.bits)
        found["shunt"] = MimCapacitor(capacitance=self.sizing.shunt * 1e12, units=1, kit=self.sizing.kit)
        return found

    def cell(self, name: str = None) -> Cell:
        primitives = self.primitives()
        cell = Cell(name or f"ladder{self.bits}", self.ports)

        # units, dummies and body on VSS
        units = primitives["array"].cell("array")
        nets = {net: net for device in units.devices for _, net in device.nets}
        adopt(cell, units, {}, "R", nets | {"B": "VSS"})

        # leg drivers, each fed from its bit's complement
        for k in range(self.bits):
            bit, complement, leg = f"B{k}", f"B{k}N", f"D{k}"
            cell.device(primitives["complement_n"].device(f"MCN{k}", complement, bit, "VSS", "VSS"))
            cell.device(primitives["complement_p"].device(f"MCP{k}", complement, bit, "VDD", "VDD"))
            cell.device(primitives["switch_n"].device(f"MLN{k}", leg, complement, "VSS", "VSS"))
            cell.device(primitives["switch_p"].device(f"MLP{k}", leg, complement, "VREF", "VDD"))

        # terminating leg, always on
        cell.device(primitives["switch_n"].device("MLT", "DT", "VDD", "VSS", "VSS"))

        # INP capacitor of the amplifier behind the ladder
        adopt(cell, primitives["shunt"].cell("shunt"), {"C0": "CS"}, "CS_", {"TOP": "OUT", "BOTTOM": "VSS"})
        return cell
