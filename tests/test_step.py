from pathlib import Path

import pytest

from spicetiles.sizing import opamp
from spicetiles.tech import spice as kit
from test_pair_mismatch import ROOT, require_kit, run_bench
from test_sizing import sizing  # noqa: F401, fixture
from test_step_ladder import AGREEMENT_NS, HALF, SLEW_SHARE, entry, read_waveform

BENCH = ROOT / "benches" / "step.sp"
NETLIST = ROOT / "cells" / "dac4.spice"
FIGURES = ("settle_ns", "settle_fall_ns", "slew_vus")
WAVEFORM = "step.txt"
BAND = 3.3 / 32
STEP = "tran 1n 800n"
FINE = "tran 0.5n 800n"
FINE_AGREEMENT_NS = 1.5
DUT = "xdut vdd 0 vdd code code code code ibias out dac4"


@pytest.fixture(scope="module")
def tt(tmp_path_factory):
    require_kit()
    folder = tmp_path_factory.mktemp("step_tt")
    [found] = run_bench(folder, "step", "tt", [None], NETLIST, FIGURES)
    return found, read_waveform(folder / WAVEFORM)


# The bench's settling against the band crossing found here, with each half's last value as the final value.
@pytest.mark.parametrize("figure, start", [("settle_ns", 0.0), ("settle_fall_ns", HALF)])
def test_settling_agrees_with_the_waveform(tt, figure, start):
    found, (times, values) = tt
    assert entry(times, values, start, BAND) * 1e9 == pytest.approx(found[figure], abs=AGREEMENT_NS)
    assert found[figure] < HALF * 1e9, found


def test_slew_rate_is_the_sizings_nmos_pair_alone(sizing, tt):
    found, _ = tt
    assert found["slew_vus"] * 1e6 == pytest.approx(opamp.slew(sizing, "tt").single, rel=SLEW_SHARE), found


def test_bench_step_reads_the_settling_of_half_its_step(tmp_path):
    require_kit()
    text = BENCH.read_text()
    assert text.count(STEP) == 1, f"{BENCH} no longer has the line {STEP!r}"
    fine = tmp_path / "step_fine.sp"
    fine.write_text(text.replace(STEP, FINE))
    corner = kit.read_corners()["ss_cold"]
    found, finer = run_bench(tmp_path, BENCH, corner, [None], NETLIST, FIGURES) + run_bench(
        tmp_path, fine, corner, [None], NETLIST, FIGURES)
    for figure in ("settle_ns", "settle_fall_ns"):
        assert found[figure] == pytest.approx(finer[figure], abs=FINE_AGREEMENT_NS), (found, finer)
    assert found["slew_vus"] == pytest.approx(finer["slew_vus"], rel=0.02), (found, finer)


def synthetic(folder, ripple: str) -> Path:
    """The bench with dac4 replaced by a source that follows the code and adds a ripple, zero in the
    operating point at code 15. The band reaches 0.103 V, half an LSB, either side of the final value."""
    text = BENCH.read_text()
    assert text.count(DUT) == 1, f"{BENCH} no longer has the line {DUT!r}"
    path = Path(folder) / "step_synthetic.sp"
    path.write_text(text.replace(DUT, f"bout out 0 v = v(code) * 15 / 16 + v(ripple)\nvripple ripple 0 dc 0 pwl({ripple})"))
    return path


@pytest.mark.parametrize("ripple, expected", [
    ("0 0 1n 0.2 800n 0.2", {"settle_ns": 400.0, "settle_fall_ns": 400.0}),
    ("0 -1 800n -1", {"settle_ns": 400.0, "settle_fall_ns": 0.1, "slew_vus": 0.0}),
    ("0 0 50n 0 50.1n 0.104 60n 0.104 60.1n 0 800n 0", {"settle_ns": 60.0, "settle_fall_ns": 0.1}),
    ("0 0 50n 0 50.1n 0.102 60n 0.102 60.1n 0 800n 0", {"settle_ns": 0.1, "settle_fall_ns": 0.1}),
], ids=["never enters", "never reaches the slew window", "just outside the band", "just inside the band"])
def test_synthetic_output(ripple, expected, tmp_path):
    require_kit()
    [found] = run_bench(tmp_path, synthetic(tmp_path, ripple), "tt", [None], NETLIST, FIGURES)
    assert {name: found[name] for name in expected} == pytest.approx(expected, abs=0.6), found
