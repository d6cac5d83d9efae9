import argparse
import math
import os
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from spicetiles.sizing import opamp, tables
from spicetiles.sizing.opamp import SizingError
from spicetiles.sizing.tables import TableError
from spicetiles.tech import TechError
from spicetiles.tech import spice as kit

NETLIST = kit.ROOT / "cells" / "opamp.spice"
RUNS = kit.ROOT / "build" / "saturation"
CORNERS = ("ss_cold", "ss_hot")
COMMON_MODES = opamp.REGIONS

# headroom keys of the sizing and the devices that hold each
HEADROOM = {
    "NMOS tail": ("MTN",),
    "PMOS tail": ("MTP",),
    "NMOS stack and MSNS": ("MSNS",),
    "PMOS stack and MSPS": ("MSPS",),
    "M5 and M6": ("M5", "M6"),
    "M7": ("M7",),
    "M8": ("M8",),
    "M9 and M10": ("M9", "M10"),
    "M11": ("M11",),
    "M12": ("M12",),
    "MABN and MABP": ("MABN", "MABP"),
    "MFN and MFP": ("MFN", "MFP"),
}

# devices without a hand figure, with the tail whose pair must conduct
UNSIZED = {"MINP": "NMOS tail", "MINN": "NMOS tail", "MIPP": "PMOS tail", "MIPN": "PMOS tail", "MON": None, "MOP": None}
TAILS = ("NMOS tail", "PMOS tail")

# The output devices are judged at mid-supply alone, because each leaves saturation as OUT nears its own
# rail, and the gain rows measure what that costs.
OUTPUTS = ("MON", "MOP")
MID_SUPPLY = 1.65
DEVICES = tuple(dict.fromkeys([*(name for names in HEADROOM.values() for name in names), *UNSIZED]))


class MeasureError(RuntimeError):
    pass


@dataclass
class Row:
    label: str
    hand: dict = field(default_factory=dict)
    simulated: dict = field(default_factory=dict)

    def least_hand(self):
        return least(self.hand) if self.hand else None

    def least_simulated(self):
        """The common mode, device and value of the least simulated margin."""
        if not self.simulated:
            return None
        vcm, (device, value) = least(self.simulated, key=lambda found: found[1])
        return vcm, device, value


@dataclass
class Report:
    corner: kit.Corner
    stand_in: str
    rows: list

    def lines(self) -> list:
        corner = self.corner
        lines = [f"{corner.name}: process {corner.process}, {corner.vdd:g} V, {corner.temp:g} C, "
                 f"res {corner.res}, cap {corner.cap}. Saturation margin |vds| - |vdsat| in mV.", ""]
        if self.stand_in != corner.name:
            lines += [f"The tables do not hold {corner.name}, so the hand columns are blank and the pairs that "
                      f"conduct are those of {self.stand_in}.", ""]
        header = ["Headroom"]
        for vcm in COMMON_MODES:
            header += [f"{vcm} V hand", f"{vcm} V sim"]
        header += ["Least hand", "Least sim", "Least sim at"]
        lines += ["| " + " | ".join(header) + " |", "|---|" + "---:|" * (len(header) - 2) + "---|"]
        for row in self.rows:
            cells = [row.label]
            for vcm in COMMON_MODES:
                cells += [millivolts(row.hand.get(vcm)), millivolts(row.simulated.get(vcm, (None, None))[1])]
            hand, simulated = row.least_hand(), row.least_simulated()
            cells.append(millivolts(hand[1]) if hand else "")
            cells += [millivolts(simulated[2]), f"{simulated[1]}, {simulated[0]} V"] if simulated else ["", ""]
            lines.append("| " + " | ".join(cells) + " |")
        return lines + [""]

    def failures(self) -> list:
        return failures(self.corner.name, self.rows)


def millivolts(value) -> str:
    return "" if value is None else f"{value * 1e3:.0f}"


def least(figures: dict, key=float) -> tuple:
    """The name and value of the least figure."""
    if not figures:
        raise MeasureError("no figures to take the least of")
    name = min(figures, key=lambda name: key(figures[name]))
    return name, figures[name]


def finger_counts(netlist: str) -> dict:
    """The kit model and finger count of every MOS device, by device name.

    A device's fingers must be numbered 0 to one less than their count, because the count multiplies
    finger 0's current.
    """
    models, fingers = {}, {}
    for device, finger, model in re.findall(r"(?im)^X(\S+)_(\d+)\s+(?:\S+\s+){4}(sky130_fd_pr__[np]fet_\w+)", netlist):
        models.setdefault(device.upper(), model.lower())
        fingers.setdefault(device.upper(), []).append(int(finger))
    if not models:
        raise MeasureError("the netlist has no MOS device")
    for device, numbers in fingers.items():
        if sorted(numbers) != list(range(len(numbers))):
            raise MeasureError(f"the fingers of {device} are numbered {', '.join(map(str, sorted(numbers)))}, "
                               f"not 0 to {len(numbers) - 1}")
    return {device: (model, len(fingers[device])) for device, model in models.items()}


def models(netlist: str) -> dict:
    """The kit model of each device that is judged, by device name."""
    found = {device: model for device, (model, _) in finger_counts(netlist).items()}
    missing = [device for device in DEVICES if device not in found]
    if missing:
        raise MeasureError(f"the netlist has no {', '.join(missing)}")
    return found


def probe(device: str, model: str, quantity: str, finger: int = 0) -> str:
    return f"@m.xdut.x{device.lower()}_{finger}.m{model}[{quantity}]"


def probes(found: dict) -> list:
    return [probe(device, found[device], quantity) for device in DEVICES for quantity in ("vds", "vdsat")]


def parse(text: str, names: list) -> dict:
    """The values ngspice printed for the names, in V."""
    if not text.strip():
        raise MeasureError("ngspice printed nothing")
    printed = {name.lower(): value for name, value in re.findall(r"(?m)^(\S+) = (\S+)\s*$", text)}
    missing = [name for name in names if name.lower() not in printed]
    if missing:
        raise MeasureError(f"ngspice printed no {', '.join(missing)}")
    values = {}
    for name in names:
        text_value = printed[name.lower()]
        try:
            value = float(text_value)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise MeasureError(f"ngspice printed {text_value!r} for {name}, which is not a number")
        values[name] = value
    return values


def margins(values: dict, found: dict) -> dict:
    """|vds| - |vdsat| of finger 0 of each device, in V.

    ngspice gives a pfet's vds and vdsat as positive numbers, as an nfet's. A device run with drain and
    source swapped reads a negative vds, which the magnitude hides.
    """
    return {device: abs(values[probe(device, found[device], "vds")]) - abs(values[probe(device, found[device], "vdsat")])
            for device in DEVICES}


# A pair is off where the hand operating point has no headroom for its tail, the NMOS pair at 0.3 V
# and the PMOS pair at 3.0 V. That tail then sits in triode and its pair carries no current, so neither is judged.
def conducting(headroom: dict) -> frozenset:
    return frozenset(tail for tail in TAILS if tail in headroom)


def applies(label: str, tails: frozenset) -> bool:
    tail = label if label in TAILS else UNSIZED.get(label)
    return tail is None or tail in tails


def rows(hand: dict, tails: dict, simulated: dict) -> list:
    """One row per headroom key and unsized device.

    hand holds the sizing's headroom at each common mode, empty where the tables lack the corner, tails
    the tails that conduct, and simulated the margin of each device.
    """
    for vcm, headroom in hand.items():
        unknown = set(headroom) - set(HEADROOM)
        if unknown:
            raise MeasureError(f"the sizing gives headroom for {', '.join(sorted(unknown))}, which no device here holds")
    found = []
    for label in [*HEADROOM, *UNSIZED]:
        row = Row(label)
        for vcm, margin in simulated.items():
            if not applies(label, tails[vcm]):
                continue
            if label in HEADROOM and hand[vcm]:
                if label not in hand[vcm]:
                    raise MeasureError(f"the sizing gives no headroom for {label} at {vcm} V common mode")
                row.hand[vcm] = hand[vcm][label]
            row.simulated[vcm] = least({device: margin[device] for device in HEADROOM.get(label, (label,))})
        found.append(row)
    return found


def failures(corner: str, found: list) -> list:
    messages = []
    for row in found:
        for vcm, (device, value) in row.simulated.items():
            if device in OUTPUTS and vcm != MID_SUPPLY:
                continue
            if value < 0:
                messages.append(f"{device} at {corner}, {vcm} V common mode is {-value * 1e3:.1f} mV short of saturation")
    return messages


def deck(corner: kit.Corner, vcm: float, netlist: Path, names: list, seed: int | None = None) -> str:
    """The follower with no load at a common mode, with the kit's mismatch drawn from the seed when one is given."""
    lines = ["opamp follower, saturation margins", *kit.model_lines(corner, mismatch=seed is not None)]
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines += [f".temp {corner.temp}", f".include {netlist}", f"vdd vdd 0 {corner.vdd}", f"ibias vdd ibias {opamp.IBIAS}",
              f"vinp inp 0 {vcm}", "xdut vdd 0 inp out out ibias opamp", ".control", "op"]

    # One print command a name, because ngspice prints nothing of a command that names one unknown vector.
    lines += [f"print {name}" for name in names]
    return "\n".join([*lines, ".endc", ".end"]) + "\n"


def simulate(folder: Path, corner: kit.Corner, vcm: float, netlist: Path, names: list, seed: int | None = None) -> dict:
    where = f"{corner.name}, {vcm} V common mode" + ("" if seed is None else f", seed {seed}")
    try:
        return parse(tables.ngspice(deck(corner, vcm, netlist, names, seed), folder, "saturation"), names)
    except (MeasureError, TableError) as error:
        raise MeasureError(f"{error} at {where}") from None


def hand_figures(corner: kit.Corner, known: dict) -> tuple:
    """The sizing's headroom at each common mode, the tails that conduct, and the tables' corner they come from.

    For a corner the tables lack, the headroom is empty and the tails are those of the tables' corner of
    the same process.
    """
    if corner.name in tables.CORNERS:
        stand_in = corner.name
    else:
        same = [name for name in tables.CORNERS if name in known and known[name].process == corner.process]
        if not same:
            raise MeasureError(f"the tables hold no corner of process {corner.process} to stand in for {corner.name}")
        stand_in = same[0]
    sizing = opamp.size_opamp()
    points = {vcm: opamp.operating_point(sizing, stand_in, vcm).headroom for vcm in COMMON_MODES}
    hand = {vcm: dict(points[vcm]) if stand_in == corner.name else {} for vcm in COMMON_MODES}
    return hand, {vcm: conducting(points[vcm]) for vcm in COMMON_MODES}, stand_in


def netlist_text(netlist: Path) -> str:
    if not shutil.which("ngspice"):
        raise MeasureError("ngspice is not on PATH")
    if not netlist.is_file():
        raise MeasureError(f"{netlist} does not exist")
    return netlist.read_text()


def measure(names, runs: Path = RUNS, netlist: Path = NETLIST) -> list:
    """One report per corner, from an operating point at each common mode."""
    known = kit.read_corners()
    unknown = [name for name in names if name not in known]
    if unknown:
        raise MeasureError(f"no corner {', '.join(unknown)} in {kit.LIMITS}, which holds {', '.join(known)}")
    found = models(netlist_text(netlist))
    names_printed = probes(found)

    # simulate in threads while the hand figures are worked out
    points = [(known[name], vcm) for name in names for vcm in COMMON_MODES]
    with ThreadPoolExecutor(len(os.sched_getaffinity(0))) as pool:
        futures = {(corner.name, vcm): pool.submit(simulate, runs / f"{corner.name}_{vcm}", corner, vcm, netlist,
                                                    names_printed)
                   for corner, vcm in points}
        hands = {name: hand_figures(known[name], known) for name in names}
        values = {point: future.result() for point, future in futures.items()}

    reports = []
    for name in names:
        hand, tails, stand_in = hands[name]
        simulated = {vcm: margins(values[name, vcm], found) for vcm in COMMON_MODES}
        reports.append(Report(known[name], stand_in, rows(hand, tails, simulated)))
    return reports


def currents(name: str, runs: Path = RUNS, netlist: Path = NETLIST) -> dict:
    """The drain current of every MOS device, finger 0 times its finger count, at each common mode, in A."""
    known = kit.read_corners()
    if name not in known:
        raise MeasureError(f"no corner {name} in {kit.LIMITS}, which holds {', '.join(known)}")
    devices = finger_counts(netlist_text(netlist))
    names = [probe(device, model, "id") for device, (model, _) in devices.items()]
    found = {}
    for vcm in COMMON_MODES:
        values = simulate(runs / f"{name}_{vcm}_currents", known[name], vcm, netlist, names)
        found[vcm] = {device: abs(values[probe(device, model, "id")]) * count for device, (model, count) in devices.items()}
    return found


def current_lines(name: str, found: dict) -> list:
    lines = [f"{name}: drain current of each device in uA, all fingers.", "",
             "| Device | " + " | ".join(f"{vcm} V" for vcm in COMMON_MODES) + " |",
             "|---|" + "---:|" * len(COMMON_MODES)]
    for device in found[COMMON_MODES[0]]:
        lines.append(f"| {device} | " + " | ".join(f"{found[vcm][device] * 1e6:.2f}" for vcm in COMMON_MODES) + " |")
    return lines + [""]


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m spicetiles.measure.saturation")
    parser.add_argument("corners", nargs="*", default=list(CORNERS))
    parser.add_argument("--runs", type=Path, default=RUNS)
    parser.add_argument("--currents", action="store_true", help="print every device's drain current as well")
    args = parser.parse_args(argv)
    corners = list(dict.fromkeys(args.corners))
    try:
        reports = measure(corners, args.runs)
        drains = {name: currents(name, args.runs) for name in corners} if args.currents else {}
    except (MeasureError, SizingError, TableError, TechError) as error:
        print(f"saturation: {error}", file=sys.stderr)
        return 1

    for report in reports:
        print("\n".join(report.lines()))
    for name, found in drains.items():
        print("\n".join(current_lines(name, found)))
    problems = [message for report in reports for message in report.failures()]
    for message in problems:
        print(f"saturation: {message}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
