import math
import re
import statistics
from pathlib import Path

import pytest

from spicetiles import tiles
from test_pair_mismatch import extracted, require_kit, run_bench

ROOT = Path(__file__).resolve().parent.parent
CELL = ROOT / "cells" / "r2r_units.spice"
FIGURES = ("r_kohm", "r2_kohm", "ratio_error_pct", "error_pct")

# hand calculation from the kit's res_high_po model at tt, res_nom
SHEET_OHMS = 325.0
HEAD_OHM_UM = 345.8312
BODY_WIDTH_DELTA_UM = -0.001
HEAD_WIDTH_DELTA_UM = 0.1558
BODY_LENGTH_DELTA_UM = 0.247
BODY_TC1 = 0.514e-3
BODY_TNOM = 30.0
BODY_MISMATCH_UM = 0.0206
HEAD_MISMATCH_SQRT_UM = 0.063

# Over 160 samples the sample sigma spreads by about 6 percent, so a 30 percent window is clear of chance.
SAMPLES = 160


def unit():
    array = tiles.SAMPLES["r2r_units"].primitive
    return array.width / 1000, array.length / 1000


def body_ohms(w, l, temp=27.0):
    width = w + BODY_WIDTH_DELTA_UM
    return SHEET_OHMS * (l + BODY_LENGTH_DELTA_UM) / width * (1 + BODY_TC1 * (temp - BODY_TNOM))


def head_ohms(w):
    return HEAD_OHM_UM / (w + BODY_WIDTH_DELTA_UM + HEAD_WIDTH_DELTA_UM)


def unit_ohms(w, l):
    return body_ohms(w, l) + head_ohms(w)


def unit_sigma(w, l):
    """Relative sigma of one unit, body and head drawn apart."""
    total = unit_ohms(w, l)
    body = BODY_MISMATCH_UM / math.sqrt(w * l) * body_ohms(w, l) / total
    head = HEAD_MISMATCH_SQRT_UM / math.sqrt(w) * head_ohms(w) / total
    return math.hypot(body, head)


def ratio_sigma_pct(w, l):
    """2R over R is (a + b) / 2c - 1 for three units, so its sigma is sqrt(1/4 + 1/4 + 1) of one unit's."""
    return 100 * math.sqrt(1.5) * unit_sigma(w, l)


def test_hand_unit_is_the_sizing_table_value():
    w, l = unit()

    assert unit_ohms(w, l) == pytest.approx(9950.78, rel=1e-4)


def test_extracted_unit_matches_the_hand_value(tmp_path):
    require_kit()
    [run] = run_bench(tmp_path, "r2r_units", "tt", [None], extracted("r2r_units"), FIGURES)
    w, l = unit()
    hand = unit_ohms(w, l) / 1000

    assert abs(run["r_kohm"] / hand - 1) < 0.10, f"R = {run['r_kohm']:.4f} kOhm, hand {hand:.4f} kOhm"
    assert abs(run["r2_kohm"] / (2 * hand) - 1) < 0.10, f"2R = {run['r2_kohm']:.4f} kOhm, hand {2 * hand:.4f} kOhm"

    # the 10 percent window does not see a lost head, which is 2.2 percent of the unit
    head = head_ohms(w) / 1000
    assert abs(run["r_kohm"] - hand) < head / 2, f"R = {run['r_kohm']:.4f} kOhm, hand {hand:.4f} kOhm, head {head:.4f}"


def lengthened(folder, name, by_um):
    """The schematic with one named unit longer than the rest."""
    text = CELL.read_text()
    w, l = unit()
    text, count = re.subn(rf"(?m)^(X{name} .*) L={l:g}$", rf"\1 L={l + by_um:g}", text)
    assert count == 1
    path = Path(folder, f"r2r_units_{name}.spice")
    path.write_text(text)
    return path


@pytest.mark.parametrize("name, sign", [("R2_1", 1), ("R_0", -1)])
def test_bench_reads_a_longer_unit_with_its_sign(name, sign, tmp_path):
    require_kit()
    [run] = run_bench(tmp_path, "r2r_units", "tt", [None], lengthened(tmp_path, name, 0.42), FIGURES)
    w, l = unit()
    step = body_ohms(w, l + 0.42) - body_ohms(w, l)
    expected = 100 * (step / (2 * unit_ohms(w, l)) if sign > 0 else unit_ohms(w, l) / (unit_ohms(w, l) + step) - 1)

    assert run["ratio_error_pct"] == pytest.approx(expected, rel=0.02)
    assert run["error_pct"] == pytest.approx(abs(expected), rel=0.02)


def test_ratio_sigma_matches_hand_calculation(tmp_path):
    require_kit()
    runs = run_bench(tmp_path, "r2r_units", "tt", range(1, SAMPLES + 1), CELL, FIGURES)

    expected = ratio_sigma_pct(*unit())
    measured = statistics.stdev(run["ratio_error_pct"] for run in runs)
    assert 0.7 * expected <= measured <= 1.3 * expected, (
        f"sigma of the ratio error over {SAMPLES} samples is {measured:.4f} %, hand calculation {expected:.4f} %")
