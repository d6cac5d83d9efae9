import dataclasses
import math
from dataclasses import dataclass, field
from functools import lru_cache

import numpy as np

from spicetiles import tech
from spicetiles.sizing import tables
from spicetiles.sizing.tables import CORNERS
from spicetiles.tech import spice as kit

# current budget
IBIAS = 5e-6
TAIL_N = 40e-6
TAIL_P = 30e-6
# The top sources carry 35 uA so that the cascodes carry 15 uA at mid-supply, which raises the damping
# of the compensation's inner loop (R33).
TOP = 35e-6
BIAS_BRANCH = 20e-6
OUTPUT_QUIESCENT = 90e-6

# loads and targets
LOAD_C = 2e-12
STEP = 3.3 * 15 / 16
HALF_LSB = 3.3 / 32
OFFSET_DIFFERENCE_TARGET = 1.5e-3
# The schematic's phase margin at ff_hot, a corner the tables do not cover, reads up to 7 deg under the
# hand figure, and the layout is to have about 5 deg of the 62 that the schematic keeps (R30). 12 MHz left
# the schematic 59.3 deg, so the target is 9 MHz and the model is held to 68 deg.
NMOS_UNITY_GAIN_TARGET = 9e6
PHASE_MARGIN_TARGET = 68.0
# The model reads the step bench's rising settling up to 3 % short at the corners with high R and C,
# so it is held to 145 ns for the 150 ns that leaves the layout 50 ns (R29).
SETTLING_TARGET = 145e-9
# M12's margin falls with temperature at 3.0 V common mode while M10's falls with cold. With the NMOS
# cascodes at gm/Id 16, 0.08 V at tt leaves M12 53 mV at ff_hot and M10 71 mV at ss_cold on the schematic.
CASCODE_MARGIN = 0.08
FINGER_MAX = 5.0

# The gates of the output devices stop this far short of the summing devices' edge of saturation,
# the drop across the class-AB device that passes the whole branch current.
CLASS_AB_DROP = 0.05

# The output devices are sized for this share of each end-code budget, because the triode table at 50 mV
# reads the on-resistance low at the larger drops of the high code.
END_CODE_SHARE = 0.8

# end codes at ss_hot
END_CODES = {
    "4-bit": {"sink": 165e-6, "vol": 0.050, "source": 144e-6, "voh": 3.3 * 15 / 16 + 0.050},
    "6-bit": {"sink": 165e-6, "vol": 0.015, "source": 160e-6, "voh": 3.235},
}

# The output devices are sized for the 4-bit budget alone. With 0.5 um outputs the 6-bit budget leaves
# M12 57 mV of headroom in this model against 179 mV, and with 30 uA top sources it put M12 74 mV short
# of saturation at ff_hot on the schematic. 1 um outputs cost phase margin, a binding row; the report
# shows both.
SIZED_END_CODES = ("4-bit",)

# lengths and gm/Id, design choices
LENGTH = {"input_n": 4.0, "input_p": 2.0, "sink": 4.0, "source": 4.0, "mirror": 4.0, "cascode": 1.0, "class_ab": 1.0,
          "output": 0.5, "bias": 4.0}
GM_ID = {"sink": 8.0, "source": 8.0, "mirror": 6.0, "cascode_n": 16.0, "cascode_p": 14.0, "class_ab": 14.0}

REGIONS = (0.3, 1.65, 3.0)

# The damping network across M12, a res_high_po unit from GN to DN and a MIM capacitor from DN to SBR,
# is the least capacitor on its step, with the resistor of the best damping, whose ring on the model
# holds RING_TARGET at every tabulated corner at mid-supply (R33).
DAMPING_W = 1.41
DAMPING_LENGTHS = (10.0, 15.0, 20.0, 25.0, 30.0, 40.0)
DAMPING_STEP = 25e-15
DAMPING_MAX = 300e-15
RING_TARGET = 0.3
RING_LOAD = 10e3
RING_LEAST = 50e6
TRIODE = 0.05
SATURATED = 1.65
LOW = 0.5


class SizingError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    flavour: str
    w: float
    l: float
    fingers: int
    role: str
    body: str = "rail"

    @property
    def finger_w(self) -> float:
        return round(self.w / self.fingers, 3)

    @property
    def area(self) -> float:
        return self.w * self.l


def fingered(name: str, flavour: str, w: float, l: float, role: str, body: str = "rail", pairs: bool = False) -> Device:
    """A device of at least w um, in equal fingers of at most FINGER_MAX um on a 10 nm step, an even count if pairs."""
    minimum = tech.flavour(flavour).w_min / 1000
    step = 2 if pairs else 1
    count = step * max(1, math.ceil(w / (step * FINGER_MAX) - 1e-9))
    finger = max(minimum, math.ceil(w / count * 100 - 1e-6) / 100)
    return Device(name, flavour, round(finger * count, 3), l, count, role, body)


def refingered(device: Device, count: int) -> Device:
    """The device in count equal fingers, each rounded up to the 10 nm step."""
    finger = max(tech.flavour(device.flavour).w_min / 1000, math.ceil(device.w / count * 100 - 1e-6) / 100)
    return dataclasses.replace(device, w=round(finger * count, 3), fingers=count)


def summing_units(mirror_w: float, cascode_w: float) -> int:
    """Units of the summing mirror a branch, the least that keeps every one of its two fingers within FINGER_MAX."""
    return max(1, math.ceil(max(mirror_w, cascode_w) / (2 * FINGER_MAX) - 1e-9))


def scaled(name: str, unit: Device, ratio: int, role: str) -> Device:
    return Device(name, unit.flavour, round(unit.w * ratio, 3), unit.l, unit.fingers * ratio, role, unit.body)


@dataclass(frozen=True)
class Damping:
    """The series resistor and capacitor across M12, the resistor in um of res_high_po, the capacitor in F."""
    w: float
    l: float
    capacitance: float

    def ohms(self, corner: str) -> float:
        return tables.resistor(corner).ohms(self.w, self.l)


@dataclass(frozen=True)
class OpampSizing:
    devices: tuple
    miller: float
    kit: str = "sky130"
    damping: Damping = None

    def __post_init__(self):
        tech.check_kit(self.kit)

    def __getitem__(self, name: str) -> Device:
        for device in self.devices:
            if device.name == name:
                return device
        raise KeyError(name)


def tables_at(corner: str) -> tuple:
    return tables.table("n", corner), tables.table("p", corner)


def corner_vdd(corner: str) -> float:
    tables.check_corner(corner)
    known = kit.read_corners()
    if corner not in known:
        raise SizingError(f"corner {corner} is not in {kit.LIMITS}")
    return known[corner].vdd


def point(table, device: Device, current: float, vds: float = SATURATED, vsb: float = 0.0) -> tables.Point:
    return table.bias(device.l, vds, vsb, current / device.w)


def diode(table, device: Device, current: float) -> tables.Point:
    return table.diode(device.l, current / device.w)


def with_body(table, device: Device, current: float, source, vds: float = SATURATED) -> tables.Point:
    """The point of a device whose source-bulk voltage depends on its own gate-source voltage."""
    vsb = 0.0
    for _ in range(30):
        found = point(table, device, current, vds, vsb)
        following = source(found.vgs)
        if not 0 <= following <= tables.BIASES[-1][1]:
            raise SizingError(f"{device.name}: source-bulk voltage {following:.3f} V at {table.corner} "
                              "is outside the tables")
        if abs(following - vsb) < 1e-5:
            break
        vsb = following
    return found


@lru_cache(maxsize=None)
def pair_point(table, device: Device, current: float, vcm: float, vdd: float) -> tables.Point:
    """One side of an input pair at a common mode, the NMOS body on VSS and the PMOS body on VDD."""
    if device.flavour == "n":
        return with_body(table, device, current, lambda vgs: vcm - vgs)
    return with_body(table, device, current, lambda vgs: vdd - vcm - vgs)


@lru_cache(maxsize=None)
def size_opamp(kit_name: str = "sky130", end_codes: tuple = SIZED_END_CODES, output_length: float = LENGTH["output"],
               unity_gain: float = NMOS_UNITY_GAIN_TARGET) -> OpampSizing:
    """Every device of the amplifier, sized at tt from the tables and the current budget.

    The output devices take the length given and the least widths that hold the named end-code budgets.
    The Miller capacitors give the NMOS pair alone the unity-gain frequency given, at ss_hot.
    """
    tech.check_kit(kit_name)
    n, p = tables_at("tt")
    devices = {}

    def add(device):
        devices[device.name] = device
        return device

    # bias units and the mirrors copied from them
    sink = add(fingered("MB1", "n", IBIAS / n.efficiency(LENGTH["sink"], LOW, 0, GM_ID["sink"]).id_w,
                        LENGTH["sink"], "IBIAS diode, unit of every NMOS sink"))
    source = add(fingered("MB3", "p", IBIAS / p.efficiency(LENGTH["source"], LOW, 0, GM_ID["source"]).id_w,
                          LENGTH["source"], "PMOS bias diode, unit of every PMOS source"))
    units = lambda current: round(current / IBIAS)
    add(scaled("MB2", sink, 1, "sink feeding MB3"))
    add(scaled("MTN", sink, units(TAIL_N), "NMOS pair tail"))
    add(scaled("MTP", source, units(TAIL_P), "PMOS pair tail"))
    add(scaled("M5", source, units(TOP), "top summing source, left"))
    add(scaled("M6", source, units(TOP), "top summing source, right"))
    add(scaled("MSNS", source, units(BIAS_BRANCH), "source feeding the NMOS class-AB stack"))
    add(scaled("MSPS", sink, units(BIAS_BRANCH), "sink feeding the PMOS class-AB stack"))
    add(scaled("MBCNS", source, units(BIAS_BRANCH), "source feeding the NMOS cascode bias"))
    add(scaled("MBCPS", sink, units(BIAS_BRANCH), "sink feeding the PMOS cascode bias"))

    # summing mirror and cascodes, at the mid-supply currents
    branch = TOP - TAIL_N / 2
    # The summing mirror is a CascodeMirror, which draws every unit as two fingers, and the kit's gds
    # depends on the finger width, so these are sized in the pairs of fingers that it draws.
    add(fingered("M9", "n", (branch + TAIL_P / 2) / n.efficiency(LENGTH["mirror"], LOW, 0, GM_ID["mirror"]).id_w,
                 LENGTH["mirror"], "bottom summing mirror, input", pairs=True))
    add(scaled("M10", devices["M9"], 1, "bottom summing mirror, output"))
    cascode_n = n.efficiency(LENGTH["cascode"], SATURATED, LOW, GM_ID["cascode_n"])
    cascode_p = p.efficiency(LENGTH["cascode"], SATURATED, LOW, GM_ID["cascode_p"])
    add(fingered("M7", "p", branch / cascode_p.id_w, LENGTH["cascode"], "top cascode, left"))
    add(fingered("M8", "p", branch / cascode_p.id_w, LENGTH["cascode"], "top cascode, right"))
    add(fingered("M11", "n", branch / cascode_n.id_w, LENGTH["cascode"], "bottom cascode, left", pairs=True))
    add(fingered("M12", "n", branch / cascode_n.id_w, LENGTH["cascode"], "bottom cascode, right", pairs=True))
    # CascodeMirror splits every mirror unit in two when both branches hold an odd count, so the sizing
    # records the fingers it draws.
    units = summing_units(devices["M9"].w, devices["M11"].w)
    split = 2 if units % 2 else 1
    for name, count in (("M9", 2 * split * units), ("M10", 2 * split * units), ("M11", 2 * units), ("M12", 2 * units)):
        add(refingered(devices[name], count))
    if summing_units(devices["M9"].w, devices["M11"].w) != units:
        raise SizingError(f"the summing mirror's widths grew past {units} units when split into them")

    # cascode bias diodes, which hold each mirror device CASCODE_MARGIN above its saturation voltage
    drain = point(n, devices["M9"], TOP + TAIL_P / 2, LOW).vdsat + CASCODE_MARGIN
    gate = point(n, devices["M11"], TOP, SATURATED, drain).vgs + drain
    add(fingered("MBCN", "n", BIAS_BRANCH / n.at(LENGTH["bias"], SATURATED, 0, gate).id_w, LENGTH["bias"],
                 "NMOS cascode bias diode"))
    drain = point(p, devices["M5"], TOP, LOW).vdsat + CASCODE_MARGIN
    gate = point(p, devices["M7"], TOP, SATURATED, drain).vgs + drain
    add(fingered("MBCP", "p", BIAS_BRANCH / p.at(LENGTH["bias"], SATURATED, 0, gate).id_w, LENGTH["bias"],
                 "PMOS cascode bias diode"))

    # class-AB pair and its replica, the floating source of the left branch
    ab_n = n.efficiency(LENGTH["class_ab"], SATURATED, 1.0, GM_ID["class_ab"])
    ab_p = p.efficiency(LENGTH["class_ab"], SATURATED, 0, GM_ID["class_ab"])
    add(fingered("MABN", "n", branch / 2 / ab_n.id_w, LENGTH["class_ab"], "class-AB control, NMOS"))
    add(fingered("MABP", "p", branch / 2 / ab_p.id_w, LENGTH["class_ab"], "class-AB control, PMOS", "source"))
    add(scaled("MFN", devices["MABN"], 1, "floating source, NMOS"))
    add(scaled("MFP", devices["MABP"], 1, "floating source, PMOS"))

    # output devices for the end-code budgets at ss_hot
    width_n, width_p = output_widths(devices, end_codes, output_length)
    add(fingered("MON", "n", width_n, output_length, "output, NMOS"))
    add(fingered("MOP", "p", width_p, output_length, "output, PMOS"))

    # Class-AB stacks at the densities of the devices they copy. The lower diodes sit at their own gate
    # voltage, well under the 1.65 V of the output devices, so at 0.5 um they are sized for the output's gate.
    gate_n = point(n, devices["MON"], OUTPUT_QUIESCENT).vgs
    gate_p = point(p, devices["MOP"], OUTPUT_QUIESCENT).vgs
    add(fingered("MSN1", "n", BIAS_BRANCH / n.drain_current(output_length, gate_n, gate_n), output_length,
                 "NMOS stack, lower"))
    add(fingered("MSN2", "n", devices["MABN"].w * BIAS_BRANCH / (branch / 2), LENGTH["class_ab"], "NMOS stack, upper"))
    add(fingered("MSP1", "p", BIAS_BRANCH / p.drain_current(output_length, gate_p, gate_p), output_length,
                 "PMOS stack, upper", "source"))
    add(fingered("MSP2", "p", devices["MABP"].w * BIAS_BRANCH / (branch / 2), LENGTH["class_ab"], "PMOS stack, lower",
                 "source"))

    # input pairs and compensation
    count_n, count_p = input_fingers(devices)
    add(Device("MIN", "n", count_n * FINGER_MAX, LENGTH["input_n"], count_n, "NMOS input pair, each side"))
    add(Device("MIP", "p", count_p * FINGER_MAX, LENGTH["input_p"], count_p, "PMOS input pair, each side"))
    hot, _ = tables_at("ss_hot")
    gm = TAIL_N / 2 * pair_point(hot, devices["MIN"], TAIL_N / 2, REGIONS[-1], corner_vdd("ss_hot")).gm_id
    miller = gm / (2 * math.pi * unity_gain) / 2
    bare = OpampSizing(tuple(devices.values()), float(f"{miller:.3g}"), kit_name)
    return check(dataclasses.replace(bare, damping=damping_for(bare)))


def drive_limits(devices, corner: str) -> tuple:
    """Highest NMOS and lowest PMOS output gate voltage, with the summing devices at the edge of saturation."""
    n, p = tables_at(corner)
    vdd = corner_vdd(corner)
    top = point(p, devices["M6"], TOP, LOW).vdsat + point(p, devices["M8"], TOP).vdsat
    bottom = point(n, devices["M10"], TOP + TAIL_P / 2, LOW).vdsat + point(n, devices["M12"], TOP).vdsat
    return vdd - top - CLASS_AB_DROP, bottom + CLASS_AB_DROP


def on_resistance(table, device_l: float, width: float, vgs: float) -> float:
    """Triode resistance from the table at 50 mV, which reads a little high at smaller drops."""
    return TRIODE / table.at(device_l, TRIODE, 0, vgs).id_w / width


def output_widths(devices, end_codes: tuple, length: float) -> tuple:
    """Output widths that hold every end-code budget at ss_hot."""
    n, p = tables_at("ss_hot")
    vdd = corner_vdd("ss_hot")
    gate_n, gate_p = drive_limits(devices, "ss_hot")
    budgets = [END_CODES[name] for name in end_codes]
    width_n = max(on_resistance(n, length, 1, gate_n) * budget["sink"] / (END_CODE_SHARE * budget["vol"])
                  for budget in budgets)
    width_p = max(on_resistance(p, length, 1, vdd - gate_p) * budget["source"]
                  / (END_CODE_SHARE * (vdd - budget["voh"])) for budget in budgets)
    return width_n, width_p


def end_codes(sizing: OpampSizing, corner: str = "ss_hot") -> dict:
    """Output levels at the end codes, with each budget's load current."""
    n, p = tables_at(corner)
    vdd = corner_vdd(corner)
    gate_n, gate_p = drive_limits(sizing, corner)
    found = {}
    for name, budget in END_CODES.items():
        vol = budget["sink"] * on_resistance(n, sizing["MON"].l, sizing["MON"].w, gate_n)
        voh = vdd - budget["source"] * on_resistance(p, sizing["MOP"].l, sizing["MOP"].w, vdd - gate_p)
        found[name] = {"vol": vol, "voh": voh, "meets": vol <= budget["vol"] and voh >= budget["voh"]}
    return found


def device_sigma(device: Device) -> float:
    return kit.threshold_mismatch(tech.flavour(device.flavour).model) / math.sqrt(device.area)


def offset_terms(devices, pair_n: Device, pair_p: Device) -> dict:
    """Sigma of each group's part of the offset difference between the two pairs at tt, in V.

    A current error in the summing circuit is read through the NMOS pair's gm near the top rail and the
    PMOS pair's near the bottom, at the currents of each region, so only what differs between them counts.
    Cascode, class-AB and floating-source errors move no branch current to first order and are left out.
    """
    n, p = tables_at("tt")
    vdd = corner_vdd("tt")
    gm_n = TAIL_N / 2 * pair_point(n, pair_n, TAIL_N / 2, REGIONS[-1], vdd).gm_id
    gm_p = TAIL_P / 2 * pair_point(p, pair_p, TAIL_P / 2, REGIONS[0], vdd).gm_id
    top = TOP * point(p, devices["M5"], TOP, LOW).gm_id
    high, low = TOP - TAIL_N / 2, TOP + TAIL_P / 2
    bottom_high = high * point(n, devices["M9"], high, LOW).gm_id
    bottom_low = low * point(n, devices["M9"], low, LOW).gm_id
    return {
        "NMOS pair": math.sqrt(2) * device_sigma(pair_n),
        "PMOS pair": math.sqrt(2) * device_sigma(pair_p),
        "top sources M5 and M6": math.sqrt(2) * device_sigma(devices["M5"]) * top * abs(1 / gm_n - 1 / gm_p),
        "bottom mirror M9 and M10": math.sqrt(2) * device_sigma(devices["M9"]) * abs(bottom_high / gm_n - bottom_low / gm_p),
    }


def offset_difference(terms: dict) -> float:
    return math.sqrt(sum(value * value for value in terms.values()))


def input_capacitance(pair_n: Device, pair_p: Device, corner: str = "tt") -> tuple:
    """Cgs of one INP device of each pair, at half the tail current and mid-supply."""
    n, p = tables_at(corner)
    vdd = corner_vdd(corner)
    return (-pair_point(n, pair_n, TAIL_N / 2, REGIONS[1], vdd).cgs_w * pair_n.w,
            -pair_point(p, pair_p, TAIL_P / 2, REGIONS[1], vdd).cgs_w * pair_p.w)


def input_fingers(devices) -> tuple:
    """Even finger counts of the two pairs with the least input capacitance that meet the offset target."""
    best = None
    for count_n in range(2, 81, 2):
        for count_p in range(2, 81, 2):
            pair_n = Device("MIN", "n", count_n * FINGER_MAX, LENGTH["input_n"], count_n, "")
            pair_p = Device("MIP", "p", count_p * FINGER_MAX, LENGTH["input_p"], count_p, "")
            if offset_difference(offset_terms(devices, pair_n, pair_p)) > OFFSET_DIFFERENCE_TARGET:
                continue
            capacitance = sum(input_capacitance(pair_n, pair_p))
            if best is None or capacitance < best[0]:
                best = (capacitance, count_n, count_p)
    if best is None:
        raise SizingError("no pair of up to 80 fingers a side meets the offset target of "
                          f"{OFFSET_DIFFERENCE_TARGET * 1e3} mV")
    return best[1], best[2]


def common_mode_limits(sizing: OpampSizing, corner: str) -> tuple:
    """Lowest common mode of the NMOS pair and highest of the PMOS pair, each with its tail at saturation."""
    n, p = tables_at(corner)
    vdd = corner_vdd(corner)
    tail_n = point(n, sizing["MTN"], TAIL_N, LOW).vdsat
    tail_p = point(p, sizing["MTP"], TAIL_P, LOW).vdsat
    gate_n = point(n, sizing["MIN"], TAIL_N / 2, SATURATED, tail_n).vgs
    gate_p = point(p, sizing["MIP"], TAIL_P / 2, SATURATED, tail_p).vgs
    return gate_n + tail_n, vdd - gate_p - tail_p


def overlap(sizing: OpampSizing, corner: str = "ss_cold") -> float:
    low, high = common_mode_limits(sizing, corner)
    return check_overlap(high - low, corner)


def check_overlap(value: float, corner: str) -> float:
    if value < 0:
        raise SizingError(f"the pairs leave a common-mode gap of {-value * 1e3:.0f} mV at {corner}, "
                          "where neither conducts; raise the pairs' gm/Id or lower the tails' saturation voltage")
    return value


@dataclass
class Bias:
    corner: str
    vcm: float
    points: dict = field(default_factory=dict)
    currents: dict = field(default_factory=dict)
    nodes: dict = field(default_factory=dict)
    headroom: dict = field(default_factory=dict)
    supply: float = 0.0

    def gm(self, name: str) -> float:
        return self.points[name].gm_id * self.currents[name]


@lru_cache(maxsize=None)
def operating_point(sizing: OpampSizing, corner: str, vcm: float) -> Bias:
    """Currents, small-signal figures, node voltages and headroom at a corner and common mode. Callers must not change it."""
    n, p = tables_at(corner)
    vdd = corner_vdd(corner)
    bias = Bias(corner, vcm)
    low, high = common_mode_limits(sizing, corner)
    tail_n = TAIL_N if vcm >= low else 0.0
    tail_p = TAIL_P if vcm <= high else 0.0
    branch = TOP - tail_n / 2
    bottom = branch + tail_p / 2

    def put(name, table, current, found):
        bias.currents[name], bias.points[name] = current, found
        return found

    # stacks, cascode bias and the fixed sources
    lower = put("MSN1", n, BIAS_BRANCH, diode(n, sizing["MSN1"], BIAS_BRANCH))
    upper = put("MSN2", n, BIAS_BRANCH, point(n, sizing["MSN2"], BIAS_BRANCH, SATURATED, lower.vgs))
    nodes = bias.nodes
    nodes["VABN"] = lower.vgs + upper.vgs
    upper = put("MSP1", p, BIAS_BRANCH, diode(p, sizing["MSP1"], BIAS_BRANCH))
    lower = put("MSP2", p, BIAS_BRANCH, diode(p, sizing["MSP2"], BIAS_BRANCH))
    nodes["VABP"] = vdd - upper.vgs - lower.vgs
    nodes["VCN"] = put("MBCN", n, BIAS_BRANCH, diode(n, sizing["MBCN"], BIAS_BRANCH)).vgs
    nodes["VCP"] = vdd - put("MBCP", p, BIAS_BRANCH, diode(p, sizing["MBCP"], BIAS_BRANCH)).vgs
    for name in ("MSNS", "MBCNS"):
        put(name, p, BIAS_BRANCH, point(p, sizing[name], BIAS_BRANCH, LOW))
    for name in ("MSPS", "MBCPS"):
        put(name, n, BIAS_BRANCH, point(n, sizing[name], BIAS_BRANCH, LOW))
    for name in ("M5", "M6"):
        put(name, p, TOP, point(p, sizing[name], TOP, LOW))

    # input pairs and tails
    if tail_n:
        found = put("MIN", n, tail_n / 2, pair_point(n, sizing["MIN"], tail_n / 2, vcm, vdd))
        put("MTN", n, tail_n, point(n, sizing["MTN"], tail_n, LOW))
        bias.headroom["NMOS tail"] = vcm - found.vgs - bias.points["MTN"].vdsat
    if tail_p:
        found = put("MIP", p, tail_p / 2, pair_point(p, sizing["MIP"], tail_p / 2, vcm, vdd))
        put("MTP", p, tail_p, point(p, sizing["MTP"], tail_p, LOW))
        bias.headroom["PMOS tail"] = vdd - vcm - found.vgs - bias.points["MTP"].vdsat

    # summing cascodes
    top = nodes["VCP"] + put("M8", p, branch, with_body(p, sizing["M8"], branch, lambda vgs: vdd - nodes["VCP"] - vgs)).vgs
    put("M7", p, branch, bias.points["M8"])
    nodes["ST"] = top
    m9 = put("M9", n, bottom, point(n, sizing["M9"], bottom, LOW))
    put("M10", n, bottom, m9)
    found = put("M12", n, branch, with_body(n, sizing["M12"], branch, lambda vgs: nodes["VCN"] - vgs))
    put("M11", n, branch, found)
    nodes["SB"] = nodes["VCN"] - found.vgs
    nodes["BL"] = m9.vgs

    # output quiescent current from both translinear loops
    split = class_ab_split(sizing, bias, n, p, vdd, branch)
    nodes["GN"], nodes["GP"] = split["GN"], split["GP"]

    # floating source of the left branch
    current_n = sizing["MFN"].w * n.at(sizing["MFN"].l, SATURATED, nodes["BL"], max(nodes["VABN"] - nodes["BL"], 0)).id_w
    if current_n >= branch:
        raise SizingError(f"MFN alone would carry {current_n * 1e6:.1f} uA of the {branch * 1e6:.1f} uA left branch at "
                          f"{corner}, {vcm} V common mode, which leaves MFP off")
    put("MFN", n, current_n, point(n, sizing["MFN"], current_n, SATURATED, nodes["BL"]))
    found = put("MFP", p, branch - current_n, point(p, sizing["MFP"], branch - current_n))
    nodes["TL"] = nodes["VABP"] + found.vgs

    # the remaining nets
    put("MB1", n, IBIAS, diode(n, sizing["MB1"], IBIAS))
    put("MB2", n, IBIAS, point(n, sizing["MB2"], IBIAS, LOW))
    put("MB3", p, IBIAS, diode(p, sizing["MB3"], IBIAS))
    nodes.update(VDD=vdd, VSS=0.0, INP=vcm, INN=vcm, OUT=vcm, IBIAS=bias.points["MB1"].vgs,
                 PB=vdd - bias.points["MB3"].vgs, SN=bias.points["MSN1"].vgs, SP=vdd - bias.points["MSP1"].vgs,
                 STL=nodes["ST"], STR=nodes["ST"], SBL=nodes["SB"], SBR=nodes["SB"],
                 TN=vcm - bias.points["MIN"].vgs if tail_n else 0.0,
                 TP=vcm + bias.points["MIP"].vgs if tail_p else vdd)

    # headroom
    points = bias.points
    room = bias.headroom
    room["NMOS stack and MSNS"] = vdd - nodes["VABN"] - points["MSNS"].vdsat
    room["PMOS stack and MSPS"] = nodes["VABP"] - points["MSPS"].vdsat
    room["M5 and M6"] = vdd - nodes["ST"] - points["M6"].vdsat
    room["M7"] = nodes["ST"] - nodes["TL"] - points["M7"].vdsat
    room["M8"] = nodes["ST"] - nodes["GP"] - points["M8"].vdsat
    room["M9 and M10"] = nodes["SB"] - points["M9"].vdsat
    room["M11"] = nodes["BL"] - nodes["SB"] - points["M11"].vdsat
    room["M12"] = nodes["GN"] - nodes["SB"] - points["M12"].vdsat
    room["MABN and MABP"] = nodes["GP"] - nodes["GN"] - max(points["MABN"].vdsat, points["MABP"].vdsat)
    room["MFN and MFP"] = nodes["TL"] - nodes["BL"] - max(points["MFN"].vdsat, points["MFP"].vdsat)

    bias.supply = 2 * IBIAS + tail_p + 2 * TOP + 4 * BIAS_BRANCH + bias.currents["MOP"]
    return bias


def class_ab_split(sizing, bias, n, p, vdd, branch) -> dict:
    """The split of the branch current between MABN and MABP at which both output devices carry one current."""
    vabn, vabp = bias.nodes["VABN"], bias.nodes["VABP"]

    def currents(part):
        ab_n = with_body(n, sizing["MABN"], part, lambda vgs: vabn - vgs)
        gate_n = vabn - ab_n.vgs
        ab_p = point(p, sizing["MABP"], branch - part)
        gate_p = vabp + ab_p.vgs
        output_n = sizing["MON"].w * n.drain_current(sizing["MON"].l, bias.vcm, max(gate_n, 0))
        output_p = sizing["MOP"].w * p.drain_current(sizing["MOP"].l, vdd - bias.vcm, max(vdd - gate_p, 0))
        return output_n, output_p, ab_n, ab_p, gate_n, gate_p

    low, high = branch * 1e-3, branch * (1 - 1e-3)
    for _ in range(60):
        middle = math.sqrt(low * high)
        output_n, output_p, *_ = currents(middle)
        if output_n > output_p:
            low = middle
        else:
            high = middle
    output_n, output_p, ab_n, ab_p, gate_n, gate_p = currents(middle)
    quiescent = math.sqrt(output_n * output_p)
    for name, current, found in (("MABN", middle, ab_n), ("MABP", branch - middle, ab_p)):
        bias.currents[name], bias.points[name] = current, found
    bias.currents["MON"] = bias.currents["MOP"] = quiescent
    bias.points["MON"] = point(n, sizing["MON"], quiescent)
    bias.points["MOP"] = point(p, sizing["MOP"], quiescent)
    return {"GN": gate_n, "GP": gate_p}


@dataclass(frozen=True)
class Loop:
    gain_db: float
    ugf: float
    phase_margin: float
    non_dominant: float


# instance, device, drain, gate, source, body
INSTANCES = (
    ("MB1", "MB1", "IBIAS", "IBIAS", "VSS", "VSS"), ("MB2", "MB2", "PB", "IBIAS", "VSS", "VSS"),
    ("MB3", "MB3", "PB", "PB", "VDD", "VDD"), ("MTN", "MTN", "TN", "IBIAS", "VSS", "VSS"),
    ("MTP", "MTP", "TP", "PB", "VDD", "VDD"), ("MINP", "MIN", "STR", "INP", "TN", "VSS"),
    ("MINN", "MIN", "STL", "INN", "TN", "VSS"), ("MIPP", "MIP", "SBR", "INP", "TP", "VDD"),
    ("MIPN", "MIP", "SBL", "INN", "TP", "VDD"), ("M5", "M5", "STL", "PB", "VDD", "VDD"),
    ("M6", "M6", "STR", "PB", "VDD", "VDD"), ("M7", "M7", "TL", "VCP", "STL", "VDD"),
    ("M8", "M8", "GP", "VCP", "STR", "VDD"), ("MFP", "MFP", "BL", "VABP", "TL", "TL"),
    ("MFN", "MFN", "TL", "VABN", "BL", "VSS"), ("M11", "M11", "BL", "VCN", "SBL", "VSS"),
    ("M12", "M12", "GN", "VCN", "SBR", "VSS"), ("M9", "M9", "SBL", "BL", "VSS", "VSS"),
    ("M10", "M10", "SBR", "BL", "VSS", "VSS"), ("MABP", "MABP", "GN", "VABP", "GP", "GP"),
    ("MABN", "MABN", "GP", "VABN", "GN", "VSS"), ("MOP", "MOP", "OUT", "GP", "VDD", "VDD"),
    ("MON", "MON", "OUT", "GN", "VSS", "VSS"), ("MSNS", "MSNS", "VABN", "PB", "VDD", "VDD"),
    ("MSN2", "MSN2", "VABN", "VABN", "SN", "VSS"), ("MSN1", "MSN1", "SN", "SN", "VSS", "VSS"),
    ("MSPS", "MSPS", "VABP", "IBIAS", "VSS", "VSS"), ("MSP1", "MSP1", "SP", "SP", "VDD", "VDD"),
    ("MSP2", "MSP2", "VABP", "VABP", "SP", "SP"), ("MBCNS", "MBCNS", "VCN", "PB", "VDD", "VDD"),
    ("MBCN", "MBCN", "VCN", "VCN", "VSS", "VSS"), ("MBCPS", "MBCPS", "VCP", "IBIAS", "VSS", "VSS"),
    ("MBCP", "MBCP", "VCP", "VCP", "VDD", "VDD"),
)
MILLER = (("OUT", "STR"), ("OUT", "SBR"))
FIXED = ("VDD", "VSS", "INN")


def small_signal(sizing: OpampSizing, bias: Bias) -> list:
    """Every conducting instance with its nets and its table point at its own source-bulk voltage.

    Only the saturated rows hold body effect, so the output conductance is moved to the device's own
    drain voltage along the rows without body effect.
    """
    found = []
    for _, name, drain, gate, source, body in INSTANCES:
        current = bias.currents.get(name, 0.0)
        if current <= 0:
            continue
        device = sizing[name]
        table = tables.table(device.flavour, bias.corner)
        vds = abs(bias.nodes[drain] - bias.nodes[source])
        vsb = abs(bias.nodes[source] - bias.nodes[body])
        scale = table.conductance_scale(device.l, vds, current / device.w)
        saturated = point(table, device, current, SATURATED, vsb)
        found.append((device, current, (drain, gate, source, body),
                      dataclasses.replace(saturated, gds_id=saturated.gds_id * scale)))
    return found


def node_matrices(sizing: OpampSizing, bias: Bias, resistance: float = 0.0, shunt: float = 0.0) -> tuple:
    """Conductance and capacitance matrices of the whole amplifier, and its nets.

    The loop is broken at INN, which is driven, so the loop gain is minus v(OUT) per volt on INN. INP is
    at ground, or behind the ladder's output resistance with the INP capacitor. Each device brings gm,
    gmb, gds and the full charge matrix of its terminals, whose drain row differs from its gate column in
    saturation. The kit gives no junction area in a schematic, so there are no junction capacitances.
    """
    devices = small_signal(sizing, bias)
    fixed = set(FIXED) | ({"INP"} if not resistance else set())
    nets = sorted({net for *_, terminals, _ in devices for net in terminals} - fixed | {"OUT"}
                  | ({"DN"} if sizing.damping else set()))
    index = {net: k for k, net in enumerate(nets)}
    size = len(nets)
    g, c = np.zeros((size, size)), np.zeros((size, size))
    drive_g, drive_c = np.zeros(size), np.zeros(size)

    def add(matrix, drive, row, column, value):
        if row not in index:
            return
        if column == "INN":
            drive[index[row]] -= value
        elif column in index:
            matrix[index[row], index[column]] += value

    def two_terminal(matrix, drive, a, b, value):
        for row, column, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
            add(matrix, drive, row, column, sign * value)

    for device, current, (drain, gate, source, body), found in devices:
        gm, gds, gmb = found.gm_id * current, found.gds_id * current, found.gmb_id * current
        for row, sign in ((drain, 1), (source, -1)):
            add(g, drive_g, row, gate, sign * gm)
            add(g, drive_g, row, body, sign * gmb)
            add(g, drive_g, row, drain, sign * gds)
            add(g, drive_g, row, source, -sign * (gm + gmb + gds))
        terminals = (gate, drain, source, body)
        for (row, column), value in np.ndenumerate(found.charges() * device.w):
            add(c, drive_c, terminals[row], terminals[column], value)
    for a, b in MILLER:
        two_terminal(c, drive_c, a, b, sizing.miller)
    if sizing.damping:
        two_terminal(g, drive_g, "GN", "DN", 1 / sizing.damping.ohms(bias.corner))
        two_terminal(c, drive_c, "DN", "SBR", sizing.damping.capacitance)
    two_terminal(c, drive_c, "OUT", "VSS", LOAD_C)
    if resistance:
        two_terminal(g, drive_g, "INP", "VSS", 1 / resistance)
        two_terminal(c, drive_c, "INP", "VSS", shunt)
    return g, c, drive_g, drive_c, nets


def loop_gain(sizing: OpampSizing, bias: Bias, frequencies: np.ndarray, resistance: float = 0.0,
              shunt: float = 0.0) -> np.ndarray:
    g, c, drive_g, drive_c, nets = node_matrices(sizing, bias, resistance, shunt)
    s = 2j * math.pi * frequencies
    matrices = g[None, :, :] + s[:, None, None] * c[None, :, :]
    drives = drive_g[None, :] + s[:, None] * drive_c[None, :]
    return -np.linalg.solve(matrices, drives[..., None])[:, nets.index("OUT"), 0]


def loop_figures(frequencies: np.ndarray, gain: np.ndarray, bias: Bias) -> Loop:
    """Gain, unity-gain frequency and phase margin, and the one non-dominant pole that gives that margin."""
    magnitude = np.abs(gain)
    phase = np.unwrap(np.angle(gain))
    crossing = np.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))
    if not len(crossing):
        raise SizingError(f"the loop gain at {bias.corner}, {bias.vcm} V never falls through unity")
    k = crossing[0]
    fraction = math.log(magnitude[k]) / math.log(magnitude[k] / magnitude[k + 1])
    ugf = math.exp(math.log(frequencies[k]) + fraction * math.log(frequencies[k + 1] / frequencies[k]))
    margin = 180 + math.degrees(phase[k] + fraction * (phase[k + 1] - phase[k]))
    return Loop(20 * math.log10(magnitude[0]), ugf, margin, ugf * math.tan(math.radians(min(margin, 89.9))))


FREQUENCIES = np.logspace(0, 10, 2001)


@lru_cache(maxsize=None)
def loop(sizing: OpampSizing, corner: str, vcm: float, resistance: float = 0.0, shunt: float = 0.0) -> Loop:
    """Loop gain of the follower with 2 pF, alone or behind the ladder's output resistance."""
    bias = operating_point(sizing, corner, vcm)
    return loop_figures(FREQUENCIES, loop_gain(sizing, bias, FREQUENCIES, resistance, shunt), bias)


@dataclass(frozen=True)
class Ring:
    frequency: float
    damping: float


@lru_cache(maxsize=None)
def ring(sizing: OpampSizing, corner: str, vcm: float) -> Ring:
    """The least damped pole pair of the follower above RING_LEAST, with 2 pF and RING_LOAD on OUT.

    INN is tied to OUT, so the poles are those of (G + sC) with the drive folded into OUT's column.
    """
    # The network carries no DC current, so the bias of the bare sizing serves every network tried.
    bias = operating_point(dataclasses.replace(sizing, damping=None), corner, vcm)
    g, c, drive_g, drive_c, nets = node_matrices(sizing, bias)
    out = nets.index("OUT")
    g[out, out] += 1 / RING_LOAD
    g[:, out] -= drive_g
    c[:, out] -= drive_c
    inverse = np.linalg.eigvals(np.linalg.solve(g, c))
    poles = -1 / inverse[np.abs(inverse) > 0]
    found = [Ring(pole.imag / (2 * math.pi), -pole.real / abs(pole)) for pole in poles
             if pole.imag > 2 * math.pi * RING_LEAST]
    if not found:
        raise SizingError(f"the follower has no pole pair above {RING_LEAST / 1e6:g} MHz at {corner}, {vcm} V")
    return min(found, key=lambda found_ring: found_ring.damping)


def least_ring(sizing: OpampSizing, vcm: float = REGIONS[1]) -> tuple:
    """The corner and ring of the least damping over the tabulated corners at one common mode."""
    rings = {corner: ring(sizing, corner, vcm) for corner in CORNERS}
    corner = min(rings, key=lambda name: rings[name].damping)
    return corner, rings[corner]


def damping_for(sizing: OpampSizing) -> Damping:
    """The least capacitor on DAMPING_STEP, with the resistor length of the best damping, that holds RING_TARGET."""
    steps = round(DAMPING_MAX / DAMPING_STEP)
    for step in range(1, steps + 1):
        capacitance = step * DAMPING_STEP
        options = [dataclasses.replace(sizing, damping=Damping(DAMPING_W, length, capacitance))
                   for length in DAMPING_LENGTHS]
        best = max(options, key=lambda option: least_ring(option)[1].damping)
        if least_ring(best)[1].damping >= RING_TARGET:
            return best.damping
    raise SizingError(f"no damping capacitor up to {DAMPING_MAX * 1e15:g} fF holds a ring damping of {RING_TARGET}")


def input_gates(sizing: OpampSizing, bias: Bias) -> float:
    """Cgs of the INP devices of the pairs that conduct."""
    return sum(-bias.points[name].cgs_w * sizing[name].w for name in ("MIN", "MIP") if name in bias.currents)


@dataclass(frozen=True)
class Slew:
    both: float
    single: float
    single_p: float
    takeover: float
    takeover_fall: float


def slew(sizing: OpampSizing, corner: str = "ss_hot") -> Slew:
    """Slew rates of the follower, and the output levels where one pair's tail runs out of room.

    Both pairs slew together until the output passes the takeover of the rising edge, where the PMOS
    pair's tail runs out of room with the whole tail current in one device, and the NMOS pair slews both
    Miller capacitors alone above it. The falling edge ends the same way with the PMOS pair alone.
    """
    n, p = tables_at(corner)
    vdd = corner_vdd(corner)
    compensation = 2 * sizing.miller
    tail_p = point(p, sizing["MTP"], TAIL_P, LOW).vdsat
    tail_n = point(n, sizing["MTN"], TAIL_N, LOW).vdsat
    takeover = vdd - tail_p - with_body(p, sizing["MIP"], TAIL_P, lambda vgs: tail_p).vgs
    takeover_fall = tail_n + with_body(n, sizing["MIN"], TAIL_N, lambda vgs: tail_n).vgs
    return Slew((TAIL_N + TAIL_P) / compensation, TAIL_N / compensation, TAIL_P / compensation, takeover,
                takeover_fall)


@dataclass(frozen=True)
class Edge:
    slewing: float
    linear: float
    node: float

    @property
    def amplifier(self) -> float:
        return self.slewing + self.linear

    @property
    def settling(self) -> float:
        return max(self.amplifier, self.node)


@dataclass(frozen=True)
class Settling:
    corner: str
    rise: Edge
    fall: Edge
    node_tau: float


def settling(sizing: OpampSizing, corner: str, resistance: float, shunt: float) -> Settling:
    """Settling to 0.5 LSB after the 0 to 15 code step and back, behind the ladder's unit and INP capacitor.

    Each edge slews with both pairs up to its takeover and with one pair alone beyond it, until it is within
    x = Itail / gm of the final value, and then settles linearly, taking tau ln(x / eps) with
    tau = (CM1 + CM2) / gm of the pair that finishes. The INP node, the unit R times the INP capacitor and
    the input gates, moves far faster than the output slews, so it sets the time only when it is the slower.
    """
    rate = slew(sizing, corner)
    compensation = 2 * sizing.miller
    node_tau = resistance * (shunt + sum(input_capacitance(sizing["MIN"], sizing["MIP"], corner)))
    node = node_tau * math.log(STEP / HALF_LSB)
    edges = []
    for pair, tail, first_length, alone in (
            ("MIN", TAIL_N, rate.takeover, rate.single), ("MIP", TAIL_P, STEP - rate.takeover_fall, rate.single_p)):
        region = REGIONS[-1] if pair == "MIN" else REGIONS[0]
        gm = operating_point(sizing, corner, region).gm(pair)
        reach = tail / gm
        first = min(max(first_length, 0), STEP - reach)
        slewing = first / rate.both + max(STEP - reach - first, 0) / alone
        linear = compensation / gm * max(math.log(reach / HALF_LSB), 0)
        edges.append(Edge(slewing, linear, node))
    return Settling(corner, *edges, node_tau)


def worst(figures: dict, lowest: bool = True) -> tuple:
    """The key and value of the least figure, or of the greatest."""
    if not figures:
        raise SizingError("no figures to take the worst of")
    key = (min if lowest else max)(figures, key=figures.__getitem__)
    return key, figures[key]


def check_headroom(room: dict, corner: str, vcm: float) -> dict:
    for name, value in room.items():
        if value < 0:
            raise SizingError(f"{name} at {corner}, {vcm} V common mode is {-value * 1e3:.0f} mV short of saturation")
    return room


def check(sizing: OpampSizing) -> OpampSizing:
    """Refuses a sizing with a common-mode gap or a device out of saturation at any tabulated corner."""
    for corner in CORNERS:
        overlap(sizing, corner)
        for vcm in REGIONS:
            check_headroom(operating_point(sizing, corner, vcm).headroom, corner, vcm)
    return sizing
