import math
from dataclasses import dataclass
from functools import lru_cache

import numpy as np

from spicetiles import tech
from spicetiles.measure.linearity import errors, largest
from spicetiles.sizing import opamp, tables
from spicetiles.sizing.opamp import Device, SizingError

BITS = 4
UNIT_W = 1.41
UNIT_MAX = 10e3
LENGTH_STEP = 0.5
SWITCH_L = 0.5
SWITCH_SHARE = 0.01
SHUNT_STEP = 0.25e-12
SHUNT_MAX = 4e-12

# The inverter that makes each bit's complement drives only the leg driver's gates, about 0.1 pF, in about
# a nanosecond, small beside the 200 ns of settling, so it is near the kit's smallest.
COMPLEMENT_N = Device("MCN", "n", 1.0, SWITCH_L, 1, "bit complement, pull-down")
COMPLEMENT_P = Device("MCP", "p", 2.0, SWITCH_L, 1, "bit complement, pull-up")

# The hand model reads the margin behind the ladder up to 7 deg high against the schematic at ff_hot, a
# corner the tables do not cover, so the INP capacitor is chosen for 68 deg, 6 over the 62 that the
# schematic is to keep for the layout (R30).
LADDER_MARGIN_TARGET = 68.0


@dataclass(frozen=True)
class LadderSizing:
    unit_w: float
    unit_l: float
    shunt: float
    switch_n: Device
    switch_p: Device
    bits: int = BITS
    kit: str = "sky130"
    complement_n: Device = COMPLEMENT_N
    complement_p: Device = COMPLEMENT_P

    def __post_init__(self):
        tech.check_kit(self.kit)

    def unit(self, corner: str) -> float:
        return tables.resistor(corner, self.kit).ohms(self.unit_w, self.unit_l)


def unit_length(kit: str = "sky130") -> float:
    """The longest unit on the length step whose value at tt is at most UNIT_MAX."""
    table = tables.resistor("tt", kit)
    length = tables.RESISTOR_LENGTHS_UM[0]
    if table.ohms(UNIT_W, length) > UNIT_MAX:
        raise SizingError(f"the shortest tabulated unit is over {UNIT_MAX:g} ohm")
    while length + LENGTH_STEP <= tables.RESISTOR_LENGTHS_UM[-1] and table.ohms(UNIT_W, length + LENGTH_STEP) <= UNIT_MAX:
        length += LENGTH_STEP
    return length


def on_resistance(device: Device, corner: str) -> float:
    """On-resistance with the gate at the far rail."""
    table = tables.table(device.flavour, corner)
    return opamp.on_resistance(table, device.l, device.w, opamp.corner_vdd(corner))


def switches(unit: float) -> tuple:
    """Leg switches whose on-resistance at ss_hot is SWITCH_SHARE of 2R there."""
    limit = SWITCH_SHARE * 2 * unit
    found = []
    for flavour, name, role in (("n", "MLN", "leg switch to VSS"), ("p", "MLP", "leg switch to VREF")):
        probe = Device(name, flavour, 1.0, SWITCH_L, 1, role)
        found.append(opamp.fingered(name, flavour, on_resistance(probe, "ss_hot") / limit, SWITCH_L, role))
    return tuple(found)


def shunt_for(sizing: opamp.OpampSizing, unit_l: float, kit: str = "sky130") -> tuple:
    """The smallest INP capacitor, on SHUNT_STEP, that keeps the phase margin behind the ladder at its target."""
    steps = round(SHUNT_MAX / SHUNT_STEP)
    for step in range(steps + 1):
        shunt = step * SHUNT_STEP
        margins = {(corner, vcm): opamp.loop(sizing, corner, vcm, tables.resistor(corner, kit).ohms(UNIT_W, unit_l),
                                             shunt).phase_margin
                   for corner in tables.CORNERS for vcm in opamp.REGIONS}
        if opamp.worst(margins)[1] >= LADDER_MARGIN_TARGET:
            return shunt, margins
    raise SizingError(f"no INP capacitor up to {SHUNT_MAX * 1e12:g} pF keeps {LADDER_MARGIN_TARGET} deg "
                      "behind the ladder")


def bare_margin(sizing: opamp.OpampSizing, unit_l: float, kit: str = "sky130") -> float:
    """The least phase margin behind a unit of this length with no INP capacitor, over corners and common modes."""
    margins = {(corner, vcm): opamp.loop(sizing, corner, vcm, tables.resistor(corner, kit).ohms(UNIT_W, unit_l)).phase_margin
               for corner in tables.CORNERS for vcm in opamp.REGIONS}
    return opamp.worst(margins)[1]


@lru_cache(maxsize=None)
def size_ladder(sizing: opamp.OpampSizing, kit: str = "sky130") -> LadderSizing:
    tech.check_kit(kit)
    length = unit_length(kit)
    switch_n, switch_p = switches(tables.resistor("ss_hot", kit).ohms(UNIT_W, length))
    shunt, _ = shunt_for(sizing, length, kit)
    return LadderSizing(UNIT_W, length, shunt, switch_n, switch_p, BITS, kit)


def node_voltages(unit: float, on_n: float, on_p: float, vref: float, code: int, bits: int = BITS) -> np.ndarray:
    """Voltages at the tops of the legs from a nodal solve, leg 0 the LSB and the last the output.

    The terminating leg goes to VSS through an always-on NMOS.
    """
    g = np.zeros((bits, bits))
    drive = np.zeros(bits)
    g[0, 0] += 1 / (2 * unit + on_n)
    for k in range(bits):
        high = code >> k & 1
        leg = 1 / (2 * unit + (on_p if high else on_n))
        g[k, k] += leg
        drive[k] += leg * vref * high
        if k + 1 < bits:
            g[k, k] += 1 / unit
            g[k + 1, k + 1] += 1 / unit
            g[k, k + 1] -= 1 / unit
            g[k + 1, k] -= 1 / unit
    return np.linalg.solve(g, drive)


def outputs(unit: float, on_n: float, on_p: float, vref: float, bits: int = BITS) -> np.ndarray:
    return np.array([node_voltages(unit, on_n, on_p, vref, code, bits)[-1] for code in range(2 ** bits)])


def ladder_current(unit: float, on_n: float, on_p: float, vref: float, bits: int = BITS) -> float:
    """Largest current drawn from VREF over the codes."""
    largest = 0.0
    for code in range(2 ** bits):
        voltages = node_voltages(unit, on_n, on_p, vref, code, bits)
        largest = max(largest, sum((vref - voltages[k]) / (2 * unit + on_p) for k in range(bits) if code >> k & 1))
    return largest


def linearity(levels, vref: float) -> tuple:
    """Largest |INL| against vref code / 2^bits and largest |DNL|, both in LSB."""
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or len(levels) < 2 or not np.all(np.isfinite(levels)):
        raise SizingError(f"levels of shape {levels.shape}, expected a finite level for each of two or more codes")
    return largest(levels, vref)


def carry_dnl(levels, vref: float) -> float:
    """DNL at the MSB carry, from code 2^(bits-1) - 1 to 2^(bits-1), in LSB."""
    _, dnl = errors(levels, vref)
    return float(dnl[len(dnl) // 2])
