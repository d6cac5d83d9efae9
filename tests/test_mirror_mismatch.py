import math
import re
import statistics
import sys
import tempfile
from pathlib import Path

import pytest

from spicetiles.tech import spice as kit
from test_pair_mismatch import extracted, require_kit, run_bench

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
FIGURES = ("gm_id", "error1_pct", "error2_pct", "error_pct")
CORNERS = ("tt", "ss", "ff")
RATIO_ERROR_LIMIT_PCT = {"mirror_n": 0.2, "mirror_p": 0.17}

# hand calculation
THRESHOLD_MISMATCH_MV_UM = {"mirror_n": 8.2, "mirror_p": 12.0}
UNIT_AREA_UM2 = 4.0 * 2.0
RATIOS = {"mirror_n": (1, 1, 2), "mirror_p": (1, 2, 2)}

# Over 160 samples the sample sigma spreads by about 6 percent, so a 30 percent window is clear of chance.
SAMPLES = 160


def error_sigma_pct(cell, output, gm_id):
    """Sigma of the signed ratio error of one output: the threshold difference of the input's and the
    output's mirror devices, times gm/Id."""
    ratios = RATIOS[cell]
    threshold_mv = THRESHOLD_MISMATCH_MV_UM[cell] * math.sqrt(1 / (ratios[0] * UNIT_AREA_UM2)
                                                             + 1 / (ratios[output] * UNIT_AREA_UM2))
    return gm_id * threshold_mv / 10


def simulate(folder, cell, seeds, corner="tt"):
    return run_bench(folder, cell, corner, seeds, CELLS / f"{cell}.spice", FIGURES)


@pytest.mark.parametrize("cell", sorted(RATIOS))
def test_error_sigma_matches_hand_calculation(cell, tmp_path):
    require_kit()
    runs = simulate(tmp_path, cell, range(1, SAMPLES + 1))
    gm_id = statistics.fmean(run["gm_id"] for run in runs)

    for output in (1, 2):
        expected = error_sigma_pct(cell, output, gm_id)
        measured = statistics.stdev(run[f"error{output}_pct"] for run in runs)
        assert 0.7 * expected <= measured <= 1.3 * expected, (
            f"{cell} OUT{output}: sigma over {SAMPLES} samples is {measured:.3f} %, hand calculation {expected:.3f} %")


def gate_offset(folder, offsets):
    """mirror_n with a source in series with the gate of each named output's mirror device."""
    text = (CELLS / "mirror_n.spice").read_text()
    for output, volts in offsets.items():
        text = re.sub(rf"(?m)^(XMM{output}_\d+ X{output}) IN ", rf"\1 IN{output} ", text)
        text = re.sub(r"(?m)^\.ends", f"VOFFSET{output} IN{output} IN {volts}\n.ends", text)
    path = Path(folder, "mirror_n_offset_" + "_".join(map(str, offsets)) + ".spice")
    path.write_text(text)
    return path


@pytest.mark.parametrize("offsets, worst", [({1: 1e-3, 2: -0.5e-3}, 1), ({1: 0.5e-3, 2: -2e-3}, 2)])
def test_bench_reads_a_gate_offset_as_gm_id_times_the_offset(offsets, worst, tmp_path):
    require_kit()
    [nominal] = simulate(tmp_path, "mirror_n", [None])
    [run] = run_bench(tmp_path, "mirror_n", "tt", [None], gate_offset(tmp_path, offsets), FIGURES)

    for output, volts in offsets.items():
        expected = 100 * nominal["gm_id"] * volts
        measured = run[f"error{output}_pct"] - nominal[f"error{output}_pct"]
        assert measured == pytest.approx(expected, rel=0.1), f"OUT{output}: {measured:.4f} %, hand {expected:.4f} %"
    assert run["error_pct"] == pytest.approx(abs(run[f"error{worst}_pct"]), rel=1e-8)
    assert run["error_pct"] > abs(run[f"error{3 - worst}_pct"])


@pytest.mark.parametrize("cell", sorted(RATIOS))
def test_schematic_ratio_error_at_the_corners_is_within_the_row(cell, tmp_path):
    require_kit()
    for corner in CORNERS:
        [run] = simulate(tmp_path, cell, [None], corner=corner)
        assert run["error_pct"] <= RATIO_ERROR_LIMIT_PCT[cell], f"{cell} at {corner}: {run}"


@pytest.fixture(scope="module")
def mirror_n_extracted():
    require_kit()
    return extracted("mirror_n")


# Before the SPICE writer wrote one instance a finger, the schematic of mirror_n read a ratio error
# of 0.50 % at ss_hot and -0.65 % at ff_cold on OUT2 against under 0.1 % extracted.
@pytest.mark.parametrize("corner", ["ss_hot", "ff_cold"])
def test_schematic_and_extracted_ratio_errors_agree(corner, mirror_n_extracted, tmp_path):
    corners = kit.read_corners(ROOT / "signoff" / "tiles.toml")
    (tmp_path / "schematic").mkdir()
    (tmp_path / "extracted").mkdir()

    [schematic] = run_bench(tmp_path / "schematic", "mirror_n", corners[corner], [None], CELLS / "mirror_n.spice", FIGURES)
    [extraction] = run_bench(tmp_path / "extracted", "mirror_n", corners[corner], [None], mirror_n_extracted, FIGURES)

    for figure in ("error1_pct", "error2_pct"):
        difference = schematic[figure] - extraction[figure]
        assert abs(difference) <= 0.1, (
            f"mirror_n at {corner}: {figure} is {schematic[figure]:.4f} % on the schematic and "
            f"{extraction[figure]:.4f} % extracted")


def test_hand_calculation_sees_the_ratio_and_the_flavour():
    assert error_sigma_pct("mirror_n", 1, 5.0) == pytest.approx(5.0 * 8.2 * 0.5 / 10)
    assert error_sigma_pct("mirror_n", 2, 5.0) < error_sigma_pct("mirror_n", 1, 5.0)
    assert error_sigma_pct("mirror_p", 1, 5.0) == error_sigma_pct("mirror_p", 2, 5.0)


if __name__ == "__main__":
    count = int(sys.argv[1]) if len(sys.argv) > 1 else 40
    require_kit()
    folder = tempfile.mkdtemp(prefix="mirror_mismatch_")
    for cell in sorted(RATIOS):
        [nominal] = simulate(folder, cell, [None])
        runs = simulate(folder, cell, range(1, count + 1))
        print(f"{cell} tt nominal {nominal}")
        for output in (1, 2):
            values = [run[f"error{output}_pct"] for run in runs]
            print(f"  OUT{output}: {count} samples, mean {statistics.fmean(values):.4g} %, sigma {statistics.stdev(values):.4g} %,"
                  f" hand {error_sigma_pct(cell, output, nominal['gm_id']):.4g} %")
