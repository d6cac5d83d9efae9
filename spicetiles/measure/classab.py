import argparse
import os
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from spicetiles.measure import saturation
from spicetiles.measure.saturation import MeasureError
from spicetiles.sizing.tables import TableError
from spicetiles.tech import TechError
from spicetiles.tech import spice as kit

NETLIST = saturation.NETLIST
RUNS = kit.ROOT / "build" / "classab"
DEVICES = ("MON", "MOP", "MFN", "MFP")
SHARE = "MFN share (%)"
FIGURES = (*(f"{device} (uA)" for device in DEVICES), SHARE)
SAMPLE_CORNER = "tt"
SEEDS = tuple(range(1, 41))


@dataclass(frozen=True)
class Spread:
    least: float
    least_seed: int
    mean: float
    greatest: float
    greatest_seed: int


def fingers(netlist: str) -> dict:
    """The kit model and finger count of each device reported, by device name."""
    found = saturation.finger_counts(netlist)
    missing = [device for device in DEVICES if device not in found]
    if missing:
        raise MeasureError(f"the netlist has no {', '.join(missing)}")
    return {device: found[device] for device in DEVICES}


def probes(found: dict) -> list:
    return [saturation.probe(device, model, "id", finger) for device, (model, count) in found.items()
            for finger in range(count)]


def finger_currents(values: dict, found: dict) -> dict:
    """The drain current of every finger of each device in A, as ngspice signs it."""
    return {device: [values[saturation.probe(device, model, "id", finger)] for finger in range(count)]
            for device, (model, count) in found.items()}


def simulate(folder: Path, corner: kit.Corner, netlist: Path, found: dict, seed: int | None = None) -> dict:
    """The finger currents of the follower at mid-supply, with mismatch when a seed is given."""
    values = saturation.simulate(folder, corner, saturation.MID_SUPPLY, netlist, probes(found), seed)
    return finger_currents(values, found)


def figures(currents: dict) -> dict:
    """The drain current of each device in uA, summed over its fingers, and MFN's share of the left branch.

    The fingers are summed with their signs, so that a finger that runs backwards lowers the total.
    """
    drains = {device: abs(sum(currents[device])) * 1e6 for device in DEVICES}
    branch = drains["MFN"] + drains["MFP"]
    if not branch > 0:
        raise MeasureError("MFN and MFP carry no current")
    return {f"{device} (uA)": drains[device] for device in DEVICES} | {SHARE: 100 * drains["MFN"] / branch}


def spread(values: dict) -> Spread:
    """The least, mean and greatest of a figure given by seed, with the seeds of the least and greatest."""
    if not values:
        raise MeasureError("no samples to take the spread of")
    least = min(values, key=values.get)
    greatest = max(values, key=values.get)
    return Spread(values[least], least, statistics.fmean(values.values()), values[greatest], greatest)


def measure(runs: Path = RUNS, netlist: Path = NETLIST, limits: Path = kit.LIMITS, seeds=SEEDS) -> tuple:
    """The figures at each corner by name, and at the sample corner with mismatch by seed."""
    corners = kit.read_corners(limits)
    if SAMPLE_CORNER not in corners:
        raise MeasureError(f"no corner {SAMPLE_CORNER} in {limits} to draw the samples at")
    found = fingers(saturation.netlist_text(netlist))

    # one ngspice run a thread
    with ThreadPoolExecutor(len(os.sched_getaffinity(0))) as pool:
        at_corners = {name: pool.submit(simulate, runs / name, corner, netlist, found)
                      for name, corner in corners.items()}
        at_seeds = {seed: pool.submit(simulate, runs / f"{SAMPLE_CORNER}_seed{seed}", corners[SAMPLE_CORNER], netlist,
                                      found, seed)
                    for seed in seeds}
        return ({name: figures(future.result()) for name, future in at_corners.items()},
                {seed: figures(future.result()) for seed, future in at_seeds.items()})


def lines(at_corners: dict, at_seeds: dict) -> list:
    spreads = {figure: spread({seed: values[figure] for seed, values in at_seeds.items()}) for figure in FIGURES}
    seeds = list(at_seeds)

    text = [f"Drain currents of all fingers and MFN's share of the left branch, MFN / (MFN + MFP), with the follower "
            f"at {saturation.MID_SUPPLY} V and no load.", "",
            "| Figure | " + " | ".join(at_corners) + " |", "|---|" + "---:|" * len(at_corners)]
    for figure in FIGURES:
        text.append(f"| {figure} | " + " | ".join(f"{values[figure]:.2f}" for values in at_corners.values()) + " |")

    text += ["", f"Over {len(seeds)} mismatch samples at {SAMPLE_CORNER}, seeds {seeds[0]} to {seeds[-1]}.", "",
             "| Figure | Least | Seed of least | Mean | Greatest | Seed of greatest |", "|---|---:|---:|---:|---:|---:|"]
    for figure, row in spreads.items():
        text.append(f"| {figure} | {row.least:.2f} | {row.least_seed} | {row.mean:.2f} | {row.greatest:.2f} | "
                    f"{row.greatest_seed} |")
    return text + [""]


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m spicetiles.measure.classab")
    parser.add_argument("--runs", type=Path, default=RUNS, help="folder of the ngspice runs, one folder a run")
    args = parser.parse_args(argv)
    try:
        at_corners, at_seeds = measure(args.runs)
    except (MeasureError, TableError, TechError) as error:
        print(f"classab: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines(at_corners, at_seeds)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
