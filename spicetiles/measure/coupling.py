import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from spicetiles.sizing.tables import TableError, ngspice
from spicetiles.tech import TechError
from spicetiles.tech import spice as kit

NETLIST = kit.ROOT / "cells" / "opamp.spice"
BENCH = kit.ROOT / "benches" / "loop_ladder.sp"
RUNS = kit.ROOT / "build" / "coupling"
CORNER = "ff_hot"
COMMON_MODE = 1.65
CAPACITANCE = 10e-15
GROUND = "VSS"

# summing and damping nodes to ground, then the neighbours of the two branches
PLACEMENTS = (
    *((node, GROUND) for node in ("STL", "STR", "SBL", "SBR", "TL", "BL", "GP", "GN", "DN")),
    ("BL", "GN"), ("BL", "DN"), ("TL", "GP"), ("STL", "STR"),
)


class CouplingError(RuntimeError):
    pass


def nodes(netlist: str) -> set:
    """Ports and nets of the opamp subcircuit."""
    found = re.search(r"(?ims)^\.subckt opamp ([^\n]*)\n(.*?)^\.ends", netlist)
    if not found:
        raise CouplingError("no subcircuit opamp in the netlist")
    names = set(found[1].upper().split())
    for line in found[2].splitlines():
        words = line.split()
        if not words or words[0][0] not in "XxCcRr":
            continue

        # the words after the element name up to the first parameter, less the subcircuit name or value
        terminals = []
        for word in words[1:]:
            if "=" in word:
                break
            terminals.append(word.upper())
        names.update(terminals[:-1])
    return names


def loaded(netlist: str, first: str, second: str, farads: float = CAPACITANCE) -> str:
    """The netlist with one capacitor between two nets of the opamp subcircuit."""
    known = nodes(netlist)
    missing = [node for node in (first, second) if node.upper() not in known]
    if missing:
        raise CouplingError(f"no net {', '.join(missing)} in the opamp subcircuit")
    if first.upper() == second.upper():
        raise CouplingError(f"a capacitor from {first} to itself")
    line = f"Ccoupling {first} {second} {farads:.6g}"
    return re.sub(r"(?im)^(\.ends)", lambda ends: f"{line}\n{ends[1]}", netlist, count=1)


def deck(bench: Path, corner: kit.Corner, netlist: Path, common_mode: float) -> str:
    title, *body = bench.read_text().splitlines()
    body = [line for line in body if not line.lower().startswith(".lib")]
    settings = [index for index, line in enumerate(body) if re.fullmatch(r"\.param vcm=\S+", line)]
    if len(settings) != 1:
        raise CouplingError(f"{bench} sets .param vcm on {len(settings)} lines, expected one")
    body[settings[0]] = f".param vcm={common_mode}"
    header = [*kit.model_lines(corner), f".temp {corner.temp}", f".include {netlist}"]
    return "\n".join([title, *header, *body]) + "\n"


def phase_margin(output: str) -> float:
    found = re.findall(r"(?m)^pm_deg = (\S+)$", output)
    if len(found) != 1:
        raise CouplingError(f"the bench printed pm_deg {len(found)} times, expected once")
    try:
        return float(found[0])
    except ValueError:
        raise CouplingError(f"pm_deg = {found[0]} is not a number") from None


def simulate(folder: Path, bench: Path, corner: kit.Corner, netlist: str, common_mode: float) -> float:
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "opamp.spice"
    path.write_text(netlist)
    try:
        return phase_margin(ngspice(deck(bench, corner, path, common_mode), folder, "loop"))
    except TableError as error:
        raise CouplingError(str(error)) from None


def measure(placements=PLACEMENTS, corner_name: str = CORNER, common_mode: float = COMMON_MODE,
            bench: Path = BENCH, netlist: Path = NETLIST, runs: Path = RUNS) -> tuple:
    """The phase margin without coupling, and what each placement of the capacitor costs of it."""
    corners = kit.read_corners()
    if corner_name not in corners:
        raise CouplingError(f"no corner {corner_name} in {kit.LIMITS}")
    for path in (bench, netlist):
        if not path.is_file():
            raise CouplingError(f"{path} does not exist")
    corner = corners[corner_name]
    text = netlist.read_text()
    variants = {None: text}
    variants.update({placement: loaded(text, *placement) for placement in placements})

    with ThreadPoolExecutor(len(os.sched_getaffinity(0))) as pool:
        futures = {placement: pool.submit(simulate, runs / ("bare" if placement is None else "_".join(placement)),
                                          bench, corner, variant, common_mode)
                   for placement, variant in variants.items()}
        margins = {placement: future.result() for placement, future in futures.items()}
    bare = margins.pop(None)
    return bare, {placement: bare - margin for placement, margin in margins.items()}


def lines(bare: float, costs: dict, corner: str, common_mode: float, farads: float = CAPACITANCE) -> list:
    found = [f"Phase margin behind the ladder at {corner} and {common_mode:g} V: {bare:.2f} deg without coupling.", "",
             f"| Capacitor of {farads * 1e15:g} fF | Phase margin (deg) | Cost (deg) |", "|---|---|---|"]
    for (first, second), cost in costs.items():
        where = f"{first} to ground" if second == GROUND else f"{first} to {second}"
        found.append(f"| {where} | {bare - cost:.2f} | {cost:.2f} |")
    return found + [""]


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m spicetiles.measure.coupling")
    parser.add_argument("--corner", default=CORNER)
    parser.add_argument("--vcm", type=float, default=COMMON_MODE)
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--runs", type=Path, default=RUNS)
    args = parser.parse_args(argv)
    try:
        bare, costs = measure(PLACEMENTS, args.corner, args.vcm, BENCH, args.netlist, args.runs)
    except (CouplingError, TechError) as error:
        print(f"coupling: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines(bare, costs, args.corner, args.vcm)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
