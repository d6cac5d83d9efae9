from pathlib import Path

import numpy as np
import pytest

from spicetiles.measure import waveform
from spicetiles.measure.saturation import MeasureError
from spicetiles.primitives.capacitor import MimCapacitor
from spicetiles.sizing import opamp
from spicetiles.tech import spice as kit
from test_loop_probe import bench_parameters
from test_pair_mismatch import ROOT, require_kit, run_bench
from test_sizing import lad, sizing  # noqa: F401, fixtures

BENCH = ROOT / "benches" / "step_ladder.sp"
NETLIST = ROOT / "cells" / "opamp.spice"
FIGURES = ("settle_ns", "settle_fall_ns")
WAVEFORM = "step_ladder.txt"
HALF = 400e-9
AGREEMENT_NS = 2.0
MODEL_SHARE = 0.2
SLEW_SHARE = 0.3
SLEW_WINDOW = (2.3, 2.7)
DUT = "xdut vdd 0 inp out out ibias opamp"


def read_waveform(path) -> tuple:
    """Times and values of the one vector that the bench writes with wrdata."""
    return waveform.read(path, 1)


def entry(times, values, start: float, band: float, final: float = None) -> float:
    """Time from start to the first sample after the last one outside the band about the final value,
    or the whole half when the half ends outside the band. The half's last value stands in for a final
    value not given."""
    inside = (times >= start) & (times < start + HALF)
    times, values = times[inside], values[inside]
    assert len(times) > 1, f"no samples between {start * 1e9:g} and {(start + HALF) * 1e9:g} ns"
    outside = np.abs(values - (values[-1] if final is None else final)) > band
    if outside[-1]:
        return HALF
    if not outside.any():
        return times[0] - start
    return times[np.flatnonzero(outside)[-1] + 1] - start


def crossing(times, values, level: float) -> float:
    """First time the rising half crosses level, interpolated between samples."""
    index = int(np.argmax((values >= level) & (times < HALF)))
    assert index > 0 and values[index] >= level, f"the output never reaches {level} V"
    return float(np.interp(level, values[index - 1:index + 1], times[index - 1:index + 1]))


def step(folder, corner, bench=BENCH) -> tuple:
    require_kit()
    [found] = run_bench(folder, bench, corner, [None], NETLIST, FIGURES)
    return found, read_waveform(Path(folder) / WAVEFORM)


def synthetic(folder, ripple: str) -> Path:
    """The bench with the amplifier replaced by a source that copies INP and adds a ripple.

    The ripple source is zero at DC, so the bench's final values are those of the ladder's levels.
    """
    text = BENCH.read_text()
    assert text.count(DUT) == 1, f"{BENCH} no longer has the line {DUT!r}"
    text = text.replace(DUT, f"bout out 0 v = v(inp) + v(ripple)\nvripple ripple 0 dc 0 pwl({ripple})")
    path = Path(folder) / "step_ladder_synthetic.sp"
    path.write_text(text)
    return path


@pytest.fixture(scope="module")
def ss_cold(tmp_path_factory):
    return step(tmp_path_factory.mktemp("ss_cold"), kit.read_corners()["ss_cold"])


@pytest.fixture(scope="module")
def ss_hot(tmp_path_factory):
    return step(tmp_path_factory.mktemp("ss_hot"), kit.read_corners()["ss_hot"])


def test_step_ladder_takes_the_sizing_objects_unit_and_capacitor(lad):
    found = bench_parameters(BENCH.read_text())
    side = MimCapacitor(capacitance=lad.shunt * 1e12).unit_w / 1000
    assert (found["unit_w"], found["unit_l"], found["shunt_side"]) == (lad.unit_w, lad.unit_l, side)


# The bench's control script against the band crossing found here from the waveform it writes.
def test_settling_agrees_with_the_waveform(ss_cold):
    found, (times, values) = ss_cold
    band = 3.3 / 32
    assert entry(times, values, 0.0, band) * 1e9 == pytest.approx(found["settle_ns"], abs=AGREEMENT_NS)
    assert entry(times, values, HALF, band) * 1e9 == pytest.approx(found["settle_fall_ns"], abs=AGREEMENT_NS)
    assert found["settle_ns"] < HALF * 1e9 and found["settle_fall_ns"] < HALF * 1e9


@pytest.mark.parametrize("corner", ["ss_cold", "ss_hot"])
def test_sizing_predicts_the_rising_settling(sizing, lad, corner, request):
    found, _ = request.getfixturevalue(corner)
    predicted = opamp.settling(sizing, corner, lad.unit(corner), lad.shunt).rise.settling * 1e9
    assert predicted == pytest.approx(found["settle_ns"], rel=MODEL_SHARE), (predicted, found)


@pytest.mark.parametrize("corner", ["ss_cold", "ss_hot"])
def test_sizing_predicts_the_nmos_pair_slewing_alone(sizing, corner, request):
    _, (times, values) = request.getfixturevalue(corner)
    rate = opamp.slew(sizing, corner)
    reach = opamp.TAIL_N / opamp.operating_point(sizing, corner, opamp.REGIONS[-1]).gm("MIN")
    assert rate.takeover < SLEW_WINDOW[0] and SLEW_WINDOW[1] < opamp.STEP - reach, (rate.takeover, reach)

    slope = (SLEW_WINDOW[1] - SLEW_WINDOW[0]) / (crossing(times, values, SLEW_WINDOW[1])
                                                 - crossing(times, values, SLEW_WINDOW[0]))
    assert rate.single == pytest.approx(slope, rel=SLEW_SHARE), (rate.single / 1e6, slope / 1e6)


def test_output_that_never_enters_reports_the_whole_half(tmp_path):
    found, (times, values) = step(tmp_path, "tt", synthetic(tmp_path, "0 0 1n 0.2 800n 0.2"))
    assert found == {"settle_ns": 400.0, "settle_fall_ns": 400.0}


def test_output_that_enters_leaves_and_enters_again_reports_the_last_entry(tmp_path):
    calm, _ = step(tmp_path, "tt", synthetic(tmp_path, "0 0 800n 0"))
    found, _ = step(tmp_path, "tt", synthetic(
        tmp_path, "0 0 100n 0 100.1n -0.2 110n -0.2 110.1n 0 500n 0 500.1n 0.2 520n 0.2 520.1n 0"))

    assert calm["settle_ns"] < 100 and calm["settle_fall_ns"] < 100, calm
    assert found["settle_ns"] == pytest.approx(110.1, abs=1.0), found
    assert found["settle_fall_ns"] == pytest.approx(120.1, abs=1.0), found


def test_entry_of_a_waveform_that_never_enters():
    times = np.linspace(0, HALF, 801)[:-1]
    values = np.where(np.arange(800) % 2, 0.0, 1.0)
    assert entry(times, values, 0.0, 0.1, 0.5) == HALF


def test_entry_takes_the_last_of_two():
    times = np.arange(0, HALF, 1e-9)
    values = np.zeros_like(times)
    values[(times > 50e-9) & (times < 60e-9)] = 1.0
    values[times < 10e-9] = 1.0
    assert entry(times, values, 0.0, 0.1) == pytest.approx(60e-9)


def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / WAVEFORM
    path.write_text(" 0.0e+00  1.0e+00\n 1.0e-09  nan-ish\n")
    with pytest.raises(MeasureError, match="not a number in"):
        read_waveform(path)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(MeasureError, match="does not exist"):
        read_waveform(tmp_path / WAVEFORM)


def test_short_waveform_fails(tmp_path):
    path = tmp_path / WAVEFORM
    path.write_text(" 0.0e+00  1.0e+00\n")
    with pytest.raises(MeasureError, match="holds 1 samples"):
        read_waveform(path)


@pytest.mark.parametrize("offset, expected", [(0.1001, 60e-9), (0.0999, 0.0)])
def test_entry_at_the_band_edge(offset, expected):
    times = np.arange(0, HALF, 1e-9)
    values = np.zeros_like(times)
    values[times < 60e-9] = offset
    assert entry(times, values, 0.0, 0.1, 0.0) == pytest.approx(expected)
