from dataclasses import dataclass

from spicetiles.blocks import BlockError
from spicetiles.blocks.ladder import Ladder
from spicetiles.blocks.opamp import Opamp
from spicetiles.cell import Cell


class DacError(BlockError):
    pass


@dataclass(frozen=True)
class Dac:
    """The ladder driving the amplifier as a unity-gain follower."""
    ladder: Ladder
    opamp: Opamp

    def __post_init__(self):
        if not isinstance(self.ladder, Ladder):
            raise DacError(f"ladder = {self.ladder!r}; give a Ladder")
        if not isinstance(self.opamp, Opamp):
            raise DacError(f"opamp = {self.opamp!r}; give an Opamp")

    @property
    def ports(self) -> tuple:
        return ("VDD", "VSS", "VREF", *self.ladder.code_ports, "IBIAS", "OUT")

    def cell(self, name: str = None) -> Cell:
        ladder = self.ladder.cell(f"ladder{self.ladder.bits}")
        amplifier = self.opamp.cell("opamp")
        cell = Cell(name or f"dac{self.ladder.bits}", self.ports)
        cell.place("LADDER", ladder, 0, 0, {port: "INP" if port == "OUT" else port for port in ladder.ports})
        cell.place("AMP", amplifier, 0, 0, {"VDD": "VDD", "VSS": "VSS", "INP": "INP", "INN": "OUT", "OUT": "OUT",
                                            "IBIAS": "IBIAS"})
        return cell
