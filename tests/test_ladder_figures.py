from pathlib import Path

import numpy as np
import pytest

from spicetiles.measure import linearity
from spicetiles.sizing import ladder
from spicetiles.tech import spice as kit
from test_pair_mismatch import ROOT, require_kit, run_bench
from test_sizing import lad, sizing  # noqa: F401, fixtures

BENCH = ROOT / "benches" / "stair.sp"
NETLIST = ROOT / "cells" / "ladder4.spice"
DUT = "xdut vdd 0 vdd b3 b2 b1 b0 ibias out dac4"
FIGURES = ("inl_lsb", "dnl_lsb", "monotonic")
VREF = 3.3
LSB = VREF / 16

# The nodal solve and the bench agreed within 0.0003 LSB at every code at tt and ss_hot, so 0.002 LSB
# still catches a switch of half or twice the sized on-resistance, which moves the carry by 0.04 LSB.
AGREEMENT_LSB = 0.002


def alone(folder) -> Path:
    """The stair bench with ladder4 alone, behind an ideal buffer that lives in the bench only."""
    text = BENCH.read_text()
    assert text.count(DUT) == 1, f"{BENCH} no longer has the line {DUT!r}"
    path = Path(folder) / "stair_alone.sp"
    path.write_text(text.replace(DUT, "xdut vdd 0 vdd b3 b2 b1 b0 ladder ladder4\nebuffer out 0 ladder 0 1"))
    return path


@pytest.mark.parametrize("corner", ["tt", "ss_hot"])
def test_sizing_predicts_the_ladder_alone(lad, corner, tmp_path):
    require_kit()
    [found] = run_bench(tmp_path, alone(tmp_path), kit.read_corners()[corner], [None], NETLIST, FIGURES)
    levels, reference = linearity.read(tmp_path)

    on_n, on_p = ladder.on_resistance(lad.switch_n, corner), ladder.on_resistance(lad.switch_p, corner)
    predicted = ladder.outputs(lad.unit(corner), on_n, on_p, VREF)
    inl, dnl = ladder.linearity(predicted, VREF)

    assert reference == VREF and found["monotonic"] == 1
    assert np.max(np.abs(levels - predicted)) / LSB < AGREEMENT_LSB
    assert (found["inl_lsb"], found["dnl_lsb"]) == pytest.approx((inl, dnl), abs=AGREEMENT_LSB)
    assert ladder.carry_dnl(levels, VREF) == pytest.approx(ladder.carry_dnl(predicted, VREF), abs=AGREEMENT_LSB)
