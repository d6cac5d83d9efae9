from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from spicetiles.tech import spice as kit
from test_pair_mismatch import CASES, ROOT, require_kit, run_bench, spec_rows

BENCH = ROOT / "benches" / "follow.sp"
NETLIST = ROOT / "cells" / "opamp.spice"
DUT = "xdut vdd 0 inp out out ibias opamp"
RAMP = "tran 10u $&stop"
FIGURES = ("err_mv", "end_mv")
CODE_15 = 3.3 * 15 / 16

# The ramp's time steps are 10 us or shorter, 2.5 mV of INP, so a peak flat over 4 mV holds at least one
# sample inside the range even when it straddles an edge.
PLATEAU = 0.002
FALL = 0.01


def error_at(*points) -> str:
    """A piecewise-linear error in volts over INP, zero except for a peak at each point, flat for the
    given width on either side and falling to zero over the given fall beyond."""
    pairs = ["-1", "0"]
    for where, volts, width, fall in sorted(point + (PLATEAU, FALL)[len(point) - 2:] for point in points):
        pairs += [f"{where - width - fall}", "0", f"{where - width}", f"{volts}",
                  f"{where + width}", f"{volts}", f"{where + width + fall}", "0"]
    return ", ".join(pairs + ["5", "0"])


def synthetic(folder, *points, ramp=RAMP) -> Path:
    """The bench with the amplifier replaced by a source that copies INP and adds the error."""
    text = BENCH.read_text()
    for old in (DUT, RAMP):
        assert text.count(old) == 1, f"{BENCH} no longer has the line {old!r} once"

    # Newton's default tolerance, 1e-3 of OUT, can stop a step up to a millivolt off a kink of the
    # source's piecewise-linear error, so the copy solves to 1e-7.
    source = f"bout out 0 v = v(inp) + pwl(v(inp), {error_at(*points)})\n.option reltol=1e-7"
    text = text.replace(DUT, source).replace(RAMP, ramp)
    path = Path(folder) / "follow_synthetic.sp"
    path.write_text(text)
    return path


def follow(folder, *points, ramp=RAMP) -> dict:
    require_kit()
    [found] = run_bench(folder, synthetic(folder, *points, ramp=ramp), "tt", [None], NETLIST, FIGURES)
    return found


def test_error_inside_the_range(tmp_path):
    found = follow(tmp_path, (0.2, 0.030))
    assert found["err_mv"] == pytest.approx(30, abs=0.01)
    assert found["end_mv"] == pytest.approx(0, abs=0.01)


@pytest.mark.parametrize("where, counted", [(0.14, False), (0.15, True), (3.15, True), (3.16, False)])
def test_error_just_inside_and_just_past_the_range(where, counted, tmp_path):
    found = follow(tmp_path, (where, 0.030, PLATEAU, 0.001))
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


@pytest.mark.parametrize("stop", ["12m", "12.3m"])
def test_ramp_that_stops_short_of_code_15_or_of_the_range_fails(stop, tmp_path):
    with pytest.raises(AssertionError, match="short of the range and of code 15"):
        follow(tmp_path, (0.2, 0.030), ramp=f"tran 10u {stop}")


@pytest.mark.parametrize("over, fails", [(-0.01, False), (0.01, True)])
def test_peak_just_past_the_limit_fails_the_row(over, fails, tmp_path):
    row = spec_rows()["follow_error"]
    found = follow(tmp_path, (1.0, (row["max"] + over) / 1e3))
    assert (found["err_mv"] > row["max"]) == fails, f"{found['err_mv']} mV against the row's {row['max']} mV"


# The ramp against the DC sweep it replaced, which is run as ngspice runs without signoff's setting (R34).
@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot"])
def test_ramp_agrees_with_the_dc_sweep(corner, tmp_path):
    require_kit()
    at = kit.read_corners()[corner]
    plain = "".join(line + "\n" for line in kit.SPICEINIT.splitlines() if "ngbehavior" not in line)
    assert plain != kit.SPICEINIT
    for form in ("ramp", "sweep"):
        (tmp_path / form).mkdir()

    with ThreadPoolExecutor(2) as pool:
        ramp = pool.submit(run_bench, tmp_path / "ramp", BENCH, at, [None], NETLIST, FIGURES)
        sweep = pool.submit(run_bench, tmp_path / "sweep", CASES / "follow_dc.sp", at, [None], NETLIST, FIGURES,
                            init=plain)
        [ramp], [sweep] = ramp.result(), sweep.result()
    assert abs(ramp["err_mv"] - sweep["err_mv"]) <= 0.02, f"{corner}: ramp {ramp}, sweep {sweep}"
    assert abs(ramp["end_mv"] - sweep["end_mv"]) <= 0.1, f"{corner}: ramp {ramp}, sweep {sweep}"

    [ramp_log], [sweep_log] = ((tmp_path / form).glob("*.out") for form in ("ramp", "sweep"))
    steppings = [log.read_text().count("Starting dynamic gmin stepping") for log in (ramp_log, sweep_log)]
    assert steppings[0] <= 1 <= steppings[1], f"{corner}: gmin steppings in the ramp and the sweep, {steppings}"
