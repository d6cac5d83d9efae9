import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from spicetiles.measure import linearity
from spicetiles.tech import spice as kit
from test_pair_mismatch import ROOT, require_kit, run_bench
from test_linearity import ladder_levels
from test_resistor_values import unit_sigma
from test_sizing import lad, sizing  # noqa: F401, fixtures

NETLIST = ROOT / "cells" / "dac4.spice"
BENCH = ROOT / "benches" / "stair.sp"
FAULTS = ROOT / "tests" / "faults"
SUPPLY = 3.3
BITS = 4
CODES = 2 ** BITS
UNITS = 3 * BITS + 1
LEVELS = tuple(f"level{code}" for code in range(CODES))
AGREEMENT_LSB = 0.01
GMIN_STEPPING = "Starting dynamic gmin stepping"

# Over 40 samples the sample sigma spreads by about 11 percent, so a factor of 1.5 is clear of chance.
SAMPLES = 40
SIGMA_FACTOR = 1.5

# The bench's hold and step against a hold twice as long in steps a fifth as long. At the four extreme corners
# the levels agreed within 0.00015 LSB, and steps of 20 ns moved them by up to 0.0036 LSB.
HOLD = ".param hold=500n"
STEP = "tran 10n $&stop"
LONG = (".param hold=1u", "tran 2n $&stop")
HOLD_AGREEMENT_LSB = 0.001

# Four times the 0.5 LSB rows of INL and DNL, which a planted fault must clear by far.
FAULT_LSB = 2.0


def operating_point_deck(folder) -> Path:
    """The stair bench with its transient replaced by one operating point a code, the bits set by alter."""
    lines = [".control"]
    for code in range(CODES):
        lines += [f"alter vb{bit} dc = {SUPPLY if code >> bit & 1 else 0}" for bit in range(BITS)]
        lines += ["op", f"let level{code} = v(out)", f"print level{code}"]
    lines.append(".endc")
    text, count = re.subn(r"(?ms)^\.control$.*^\.endc$", "\n".join(lines), BENCH.read_text())
    assert count == 1, f"{BENCH} has {count} control blocks, expected one"
    path = Path(folder) / "stair_op.sp"
    path.write_text(text)
    return path


def gmin_steppings(text: str) -> int:
    return len(re.findall(rf"(?m)^Note: {GMIN_STEPPING}\s*$", text))


def patched_dac(folder, patch: str) -> Path:
    """dac4 built from a copy of the generators with a fault patch applied."""
    copy = Path(folder) / "copy"
    shutil.copytree(ROOT / "spicetiles", copy / "spicetiles", ignore=shutil.ignore_patterns("__pycache__"))

    # the sizing reads its limits from the signoff folder beside the package
    (copy / "signoff").mkdir()
    shutil.copy(ROOT / "signoff" / "dac.limits.toml", copy / "signoff")

    environment = dict(os.environ, PYTHONPATH=str(copy))
    for command in (["patch", "-p1", "-i", str(FAULTS / patch)], [sys.executable, "-m", "spicetiles.build", "out"]):
        done = subprocess.run(command, cwd=copy, env=environment, capture_output=True, text=True)
        assert done.returncode == 0, f"{' '.join(command)} failed:\n{done.stdout[-2000:]}{done.stderr[-2000:]}"
    return copy / "out" / "spice" / "dac4.spice"


def hand_sigmas(sigma: float) -> tuple:
    """Sigma of each code's INL and of each step's DNL in LSB, each unit drawn apart with the relative sigma given."""
    nominal = ladder_levels(np.ones(UNITS))
    change = 1e-6
    sensitivity = np.array([(ladder_levels(1 + change * unit) - nominal) / change for unit in np.eye(UNITS)])
    lsb = SUPPLY / CODES
    return (sigma * np.sqrt(np.sum(sensitivity ** 2, axis=0)) / lsb,
            sigma * np.sqrt(np.sum(np.diff(sensitivity, axis=1) ** 2, axis=0)) / lsb)


def sample_sigmas(levels, vref: float) -> tuple:
    """Sigma over the samples of each code's INL and of each step's DNL, in LSB.

    The bench's printed inl_lsb is set by code 0, where the output sits about 25 mV above 0 V sinking
    165 uA, so its sigma says nothing of the ladder. The sigma of each code does.
    """
    inl, dnl = zip(*(linearity.errors(row, vref) for row in levels))
    return np.std(inl, axis=0, ddof=1), np.std(dnl, axis=0, ddof=1)


@pytest.fixture(scope="module")
def stair(tmp_path_factory):
    """The folder of the stair bench at tt on the schematic, run by signoff with its post script."""
    require_kit()
    assert shutil.which("signoff"), "signoff is not on PATH"
    out = tmp_path_factory.mktemp("signoff")
    done = subprocess.run(["signoff", "sim", "signoff/dac.toml", "stair", "--schematic", "--corner", "tt",
                           "--samples", "0", "--out", str(out)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return out / "spec" / "stair" / "tt"


@pytest.fixture(scope="module")
def operating_points(tmp_path_factory):
    require_kit()
    folder = tmp_path_factory.mktemp("stair_op")
    [found] = run_bench(folder, operating_point_deck(folder), "tt", [None], NETLIST, LEVELS)
    log = next(folder.glob("stair_op_*.out")).read_text()
    return np.array([found[name] for name in LEVELS]), log


@pytest.fixture(scope="module")
def samples(tmp_path_factory):
    require_kit()
    folder = tmp_path_factory.mktemp("stair_mc")
    seeds = range(1, SAMPLES + 1)
    run_bench(folder, "stair", "tt", seeds, NETLIST, linearity.FIGURES, apart=True)
    levels, references = zip(*(linearity.read(folder / str(seed)) for seed in seeds))
    assert len(set(references)) == 1, f"the samples read VREF {sorted(set(references))}"
    return np.array(levels), references[0]


def test_levels_agree_with_operating_points(stair, operating_points):
    levels, vref = linearity.read(stair)
    points, _ = operating_points
    difference = np.abs(levels - points) / (vref / CODES)
    assert difference.max() < AGREEMENT_LSB, f"code {difference.argmax()} differs by {difference.max():.4f} LSB"


def test_stair_takes_one_gmin_stepping(stair, operating_points):
    _, log = operating_points
    assert gmin_steppings((stair / "run.log").read_text()) == 1
    assert gmin_steppings(log) == CODES


def test_unit_mismatch_matches_hand_calculation(samples, lad):
    inl, dnl = sample_sigmas(*samples)
    hand_inl, hand_dnl = hand_sigmas(unit_sigma(lad.unit_w, lad.unit_l))
    assert 1 / SIGMA_FACTOR < inl.max() / hand_inl.max() < SIGMA_FACTOR, (
        f"INL sigma {inl.max():.4f} LSB at code {inl.argmax()}, hand {hand_inl.max():.4f} LSB")
    assert 1 / SIGMA_FACTOR < dnl.max() / hand_dnl.max() < SIGMA_FACTOR, (
        f"DNL sigma {dnl.max():.4f} LSB at step {dnl.argmax()}, hand {hand_dnl.max():.4f} LSB")


def test_hold_reads_the_levels_of_a_longer_hold(tmp_path):
    require_kit()
    text = BENCH.read_text()
    for line in (HOLD, STEP):
        assert text.count(line) == 1, f"{BENCH} no longer has the line {line!r}"
    long = tmp_path / "stair_long.sp"
    long.write_text(text.replace(HOLD, LONG[0]).replace(STEP, LONG[1]))
    corner = kit.read_corners()["ff_cold"]
    run_bench(tmp_path, BENCH, corner, [None], NETLIST, linearity.FIGURES)
    levels, vref = linearity.read(tmp_path)
    run_bench(tmp_path, long, corner, [None], NETLIST, linearity.FIGURES)
    longer, _ = linearity.read(tmp_path)
    difference = np.abs(levels - longer) / (vref / CODES)
    assert difference.max() < HOLD_AGREEMENT_LSB, f"code {difference.argmax()} differs by {difference.max():.5f} LSB"


# R2
def test_code_one_is_above_code_zero(stair):
    levels, vref = linearity.read(stair)
    lsb = vref / CODES
    assert 0.5 * lsb < levels[1] - levels[0] < 1.5 * lsb, levels[:2]
    assert abs(levels[CODES // 2] - vref / 2) < 0.1 * lsb, levels[CODES // 2]


def test_ladder_fed_by_the_bits_counts_down(tmp_path):
    require_kit()
    [found] = run_bench(tmp_path, "stair", "tt", [None], patched_dac(tmp_path, "ladder_bit_driven.patch"),
                        linearity.FIGURES)
    assert found["monotonic"] == 0 and found["inl_lsb"] > FAULT_LSB, found


def test_msb_leg_of_one_unit_fails_dnl(tmp_path):
    require_kit()
    [found] = run_bench(tmp_path, "stair", "tt", [None], patched_dac(tmp_path, "ladder_msb_one_unit.patch"),
                        linearity.FIGURES)
    assert found["dnl_lsb"] > FAULT_LSB, found
