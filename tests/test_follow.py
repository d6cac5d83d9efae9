from pathlib import Path

import pytest

from test_pair_mismatch import ROOT, require_kit, run_bench

BENCH = ROOT / "benches" / "follow.sp"
NETLIST = ROOT / "cells" / "opamp.spice"
DUT = "xdut vdd 0 inp out out ibias opamp"
SWEEP = "dc vinp 0 $&top 10m"
FIGURES = ("err_mv", "end_mv")
CODE_15 = 3.3 * 15 / 16


def error_at(*points) -> str:
    """A piecewise-linear error in volts over INP, zero except for a peak at each point, flat for the
    given width on either side and falling to zero 10 mV beyond."""
    pairs = ["-1", "0"]
    for where, volts, width in sorted(point + (0,) * (3 - len(point)) for point in points):
        pairs += [f"{where - width - 0.01}", "0", f"{where - width}", f"{volts}",
                  f"{where + width}", f"{volts}", f"{where + width + 0.01}", "0"]
    return ", ".join(pairs + ["5", "0"])


def synthetic(folder, *points, sweep=SWEEP) -> Path:
    """The bench with the amplifier replaced by a source that copies INP and adds the error."""
    text = BENCH.read_text()
    for old in (DUT, SWEEP):
        assert text.count(old) == 1, f"{BENCH} no longer has the line {old!r} once"
    text = text.replace(DUT, f"bout out 0 v = v(inp) + pwl(v(inp), {error_at(*points)})").replace(SWEEP, sweep)
    path = Path(folder) / "follow_synthetic.sp"
    path.write_text(text)
    return path


def follow(folder, *points, sweep=SWEEP) -> dict:
    require_kit()
    [found] = run_bench(folder, synthetic(folder, *points, sweep=sweep), "tt", [None], NETLIST, FIGURES)
    return found


def test_error_inside_the_range(tmp_path):
    found = follow(tmp_path, (0.2, 0.030))
    assert found["err_mv"] == pytest.approx(30, abs=0.01)
    assert found["end_mv"] == pytest.approx(0, abs=0.01)


@pytest.mark.parametrize("where, counted", [(0.14, False), (0.15, True), (3.15, True), (3.16, False)])
def test_error_just_inside_and_just_past_the_range(where, counted, tmp_path):
    found = follow(tmp_path, (where, 0.030))
    assert found["err_mv"] == pytest.approx(30 if counted else 0, abs=0.01)


@pytest.mark.parametrize("low, high", [(0.030, 0.020), (0.020, 0.030)])
def test_the_larger_error_inside_the_range_is_reported(low, high, tmp_path):
    found = follow(tmp_path, (0.5, low), (2.5, high))
    assert found["err_mv"] == pytest.approx(1e3 * max(low, high), abs=0.01)


@pytest.mark.parametrize("bottom, top", [(0.040, 0.020), (0.020, 0.040)])
def test_the_larger_end_is_reported(bottom, top, tmp_path):
    found = follow(tmp_path, (0.0, bottom), (CODE_15, top, 0.02))
    assert found["end_mv"] == pytest.approx(1e3 * max(bottom, top), abs=0.01)


def test_a_negative_error_counts_by_its_magnitude(tmp_path):
    found = follow(tmp_path, (1.5, -0.025), (0.0, -0.035))
    assert (found["err_mv"], found["end_mv"]) == (pytest.approx(25, abs=0.01), pytest.approx(35, abs=0.01))


def test_sweep_that_stops_short_of_code_15_fails(tmp_path):
    with pytest.raises(AssertionError, match="ngspice failed"):
        follow(tmp_path, (0.2, 0.030), sweep="dc vinp 0 3.0 10m")
