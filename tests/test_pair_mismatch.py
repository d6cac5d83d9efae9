import math
import os
import re
import shutil
import statistics
import subprocess
import sys
import tempfile
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from spicetiles import tech
from spicetiles.tech import spice as kit

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FLAVOURS = ("n", "p")
TEMPERATURES = {"tt": 27, "ss": 125, "ff": -40}

# hand calculation
THRESHOLD_MISMATCH_MV_UM = {"n": 8.2, "p": 12.0}
FINGERS_PER_SIDE = 4
FINGER_WIDTH_UM = 4.0
FINGER_LENGTH_UM = 1.0
SIDE_AREA_UM2 = FINGERS_PER_SIDE * FINGER_WIDTH_UM * FINGER_LENGTH_UM
HALF_NORMAL_SPREAD = math.sqrt(1 - 2 / math.pi)
IMBALANCE_LIMIT_PCT = 0.4
FAULT_OHMS = 50

# Sign-off seeds its samples 1, 2, 3 and so on, and so does this test. Over 40 samples the spread
# of the estimate is 13 percent, so the test takes 160 to keep the 30 percent window clear of chance.
SAMPLES = 160



def pair_offset_sigma_mv(flavour):
    return THRESHOLD_MISMATCH_MV_UM[flavour] * math.sqrt(2 / SIDE_AREA_UM2)


def printed_offset_sigma_mv(flavour):
    """The bench prints the offset's magnitude, and sign-off takes the sample deviation of those."""
    return pair_offset_sigma_mv(flavour) * HALF_NORMAL_SPREAD


def require_kit():
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    library = tech.kit_root() / "libs.tech/combined/sky130.lib.spice"
    assert library.is_file(), f"{library} does not exist"


def worker() -> str:
    """The name of this pytest-xdist worker, or main when the tests run in one process."""
    return os.environ.get("PYTEST_XDIST_WORKER", "main")


def threads() -> int:
    """ngspice runs at once in this worker, its share of the cores."""
    workers = int(os.environ.get("PYTEST_XDIST_WORKER_COUNT", "1"))
    return max(1, len(os.sched_getaffinity(0)) // workers)


def extracted(cell, config="signoff/tiles.toml"):
    """The netlist that `signoff extract` writes for a cell, made afresh in a folder of this worker's own."""
    assert shutil.which("signoff"), "signoff is not on PATH"

    # signoff empties its log folder first, so workers extracting at once each need their own
    folder = ROOT / "build" / "tests" / worker() / "extract" / cell
    netlist = folder / f"{cell}.spice"
    netlist.unlink(missing_ok=True)
    done = subprocess.run(["signoff", "extract", config, cell, "--out", str(folder / "logs"), "--to", str(folder)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert netlist.is_file(), f"signoff extract wrote no {netlist}"
    return netlist


def deck(bench, corner, seed, netlist, parameters=None):
    """A bench of benches/ by name, or a deck by path, at a corner given by its process name or as a kit.Corner,
    with its .param values replaced."""
    source = bench if isinstance(bench, Path) else ROOT / "benches" / f"{bench}.sp"
    title, *body = source.read_text().splitlines()
    if not isinstance(corner, kit.Corner):
        corner = kit.Corner(corner, corner, 3.3, TEMPERATURES[corner])
    header = kit.model_lines(corner, mismatch=bool(seed))
    header += [f".option seed={seed or 1}", f".temp {corner.temp}", f".include {netlist}"]
    body = [line for line in body if not line.lower().startswith(".lib")]
    for name, value in (parameters or {}).items():
        found = [k for k, line in enumerate(body) if re.fullmatch(rf"\.param {name}=\S+", line)]
        assert len(found) == 1, f"{source} sets .param {name} on {len(found)} lines, expected one"
        body[found[0]] = f".param {name}={value}"
    return "\n".join([title, *header, *body]) + "\n"


def spec_rows(path=ROOT / "signoff" / "dac.toml") -> dict:
    """The [[spec]] rows of a configuration or limits file, by name."""
    return {row["name"]: row for row in tomllib.loads(Path(path).read_text())["spec"]}


def run_bench(folder, bench, corner, seeds, netlist, figures, parameters=None, init=kit.SPICEINIT, apart=False):
    """Figures printed by one bench over the seeds, a run a thread, with None for no mismatch.
    Each run's output is kept beside its deck. With apart, each run has a folder of its own named by its
    seed, 0 for none, so that the files the bench writes are not overwritten by the next run."""
    folder = Path(folder)
    (folder / ".spiceinit").write_text(init)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")

    def run(seed):
        place = folder / str(seed or 0) if apart else folder
        place.mkdir(exist_ok=True)
        suffix = "".join(f"_{name}{value}" for name, value in (parameters or {}).items())
        path = place / f"{Path(bench).stem}_{getattr(corner, 'name', corner)}_{seed or 0}{suffix}.sp"
        path.write_text(deck(bench, corner, seed, netlist, parameters))
        done = subprocess.run(["ngspice", "-b", path.name], cwd=place, env=environment, capture_output=True, text=True)
        path.with_suffix(".out").write_text(done.stdout + done.stderr)
        found = {name: float(value) for name, value in re.findall(rf"(?m)^({'|'.join(figures)}) = (\S+)$", done.stdout)}
        assert done.returncode == 0 and len(found) == len(figures), (
            f"ngspice failed on {path}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
        return found

    with ThreadPoolExecutor(threads()) as pool:
        return list(pool.map(run, seeds))


def simulate(folder, flavour, corner, seeds, netlist=None):
    netlist = netlist or CASES / f"pair_{flavour}.spice"
    return run_bench(folder, f"pair_{flavour}", corner, seeds, netlist, ("gm_id", "imbalance_pct", "offset_mv"))


def source_fault(netlist, folder):
    """The cell with a resistor between the D1 side's sources and S."""
    text = Path(netlist).read_text()
    text = re.sub(r"(?m)^(X\S+ D1 G1) S ", r"\1 S1 ", text)
    text = re.sub(r"(?m)^\.ends", f"Rfault S1 S {FAULT_OHMS}\n.ends", text)
    path = Path(folder, f"fault_{Path(netlist).name}")
    path.write_text(text)
    return path


@pytest.mark.parametrize("flavour", FLAVOURS)
def test_offset_sigma_matches_hand_calculation(flavour, tmp_path):
    require_kit()
    offsets = [run["offset_mv"] for run in simulate(tmp_path, flavour, "tt", range(1, SAMPLES + 1))]

    expected = printed_offset_sigma_mv(flavour)
    measured = statistics.stdev(offsets)
    assert 0.7 * expected <= measured <= 1.3 * expected, (
        f"pair_{flavour}: sigma of offset_mv over {SAMPLES} samples is {measured:.3f} mV, hand calculation {expected:.3f} mV")


@pytest.mark.parametrize("flavour", FLAVOURS)
def test_nominal_imbalance_limit(flavour, tmp_path):
    require_kit()
    for corner in TEMPERATURES:
        [run] = simulate(tmp_path, flavour, corner, [None])
        assert run["imbalance_pct"] < IMBALANCE_LIMIT_PCT, f"pair_{flavour} at {corner}: {run}"

    fault = source_fault(CASES / f"pair_{flavour}.spice", tmp_path)
    [run] = simulate(tmp_path, flavour, "tt", [None], fault)
    assert run["imbalance_pct"] > IMBALANCE_LIMIT_PCT, f"pair_{flavour} with {FAULT_OHMS} ohm on one side's sources: {run}"


if __name__ == "__main__":
    count = int(sys.argv[1]) if len(sys.argv) > 1 else 40
    cells = Path(sys.argv[2]) if len(sys.argv) > 2 else CASES
    require_kit()
    folder = tempfile.mkdtemp(prefix="pair_mismatch_")
    for flavour in FLAVOURS:
        netlist = (cells / f"pair_{flavour}.spice").resolve()
        for corner in TEMPERATURES:
            print(f"pair_{flavour} {corner} nominal", simulate(folder, flavour, corner, [None], netlist)[0])
        runs = simulate(folder, flavour, "tt", range(1, count + 1), netlist)
        print(f"pair_{flavour} tt, {count} samples, hand sigma {pair_offset_sigma_mv(flavour):.3f} mV,"
              f" printed {printed_offset_sigma_mv(flavour):.3f} mV")
        for name in ("offset_mv", "imbalance_pct", "gm_id"):
            values = [run[name] for run in runs]
            root_mean_square = math.sqrt(statistics.fmean(value * value for value in values))
            print(f"  {name}: mean {statistics.fmean(values):.4g}, sigma {statistics.stdev(values):.4g}, rms {root_mean_square:.4g}")
        fault = source_fault(netlist, folder)
        print(f"pair_{flavour} tt with {FAULT_OHMS} ohm source fault", simulate(folder, flavour, "tt", [None], fault)[0])
    shutil.rmtree(folder)
