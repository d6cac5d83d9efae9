import math
import re
from pathlib import Path

import numpy as np
import pytest

from spicetiles.measure import startup
from spicetiles.measure.saturation import MeasureError
from test_pair_mismatch import ROOT, require_kit, spec_rows
from test_ring import LIMIT_CYCLE, run_stand_in

BENCH = ROOT / "benches" / "startup.sp"
DUT = "xdut vdd 0 inp out out ibias opamp"
VCM = 1.65
STEP = 0.25e-9
FREQUENCY = 100e6
END = startup.SETTLE + startup.WINDOW


def row_maximum(name: str) -> float:
    return spec_rows()[name]["max"]


def canned(ripple=0.0, error=0.0, stop=END, before=0.0) -> tuple:
    """OUT at INP plus an error and a sine of the given peak to peak in V, sampled at its peaks, with a
    sine of peak to peak before only ahead of the window."""
    times = np.arange(0, stop + STEP / 2, STEP)
    wave = np.sin(2 * math.pi * FREQUENCY * times) / 2
    out = VCM + error + np.where(times < startup.SETTLE, before, ripple) * wave
    return times, out, np.full_like(times, VCM)


def write(folder, **events) -> Path:
    """The files of the bench's wrdata, a quiet follower for each event not given."""
    for event in startup.EVENTS:
        times, out, inp = events.get(event, canned())
        startup.path(folder, event).write_text(
            "".join(f" {t:.10e}  {o:.10e}  {t:.10e}  {i:.10e} \n" for t, o, i in zip(times, out, inp)))
    return Path(folder)


def printed(folder, capsys) -> tuple:
    status = startup.main([str(folder)])
    captured = capsys.readouterr()
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", captured.out)}
    return status, figures, captured.err


def test_quiet_follower_reads_nothing(tmp_path, capsys):
    status, figures, _ = printed(write(tmp_path), capsys)
    assert status == 0
    assert figures == {"ripple_mv": 0.0, "error_mv": 0.0}


@pytest.mark.parametrize("ripple, meets", [(1.01e-3, False), (0.99e-3, True)])
def test_ripple_just_over_and_just_under_the_row(ripple, meets, tmp_path, capsys):
    status, figures, _ = printed(write(tmp_path, kick=canned(ripple=ripple)), capsys)
    assert status == 0
    assert figures["ripple_mv"] == pytest.approx(ripple * 1e3, rel=1e-6)
    assert (figures["ripple_mv"] <= row_maximum("startup_ripple")) == meets


@pytest.mark.parametrize("error, meets", [(10.1e-3, False), (9.9e-3, True), (-10.1e-3, False)])
def test_error_just_over_and_just_under_the_row(error, meets, tmp_path, capsys):
    status, figures, _ = printed(write(tmp_path, dip=canned(error=error)), capsys)
    assert status == 0
    assert figures["error_mv"] == pytest.approx(abs(error) * 1e3, rel=1e-6)
    assert (figures["error_mv"] <= row_maximum("startup_error")) == meets


@pytest.mark.parametrize("first, second", [(2e-3, 3e-3), (3e-3, 2e-3)])
def test_the_larger_ripple_of_two_events_is_reported(first, second, tmp_path, capsys):
    status, figures, _ = printed(write(tmp_path, step=canned(ripple=first), dip=canned(ripple=second)), capsys)
    assert status == 0
    assert figures["ripple_mv"] == pytest.approx(3.0, rel=1e-6)


@pytest.mark.parametrize("first, second", [(20e-3, 30e-3), (30e-3, 20e-3)])
def test_the_larger_error_of_two_events_is_reported(first, second, tmp_path, capsys):
    status, figures, _ = printed(write(tmp_path, dip=canned(error=first), kick=canned(error=second)), capsys)
    assert status == 0
    assert figures["error_mv"] == pytest.approx(30.0, rel=1e-6)


def test_error_is_the_mean_over_the_window():
    times, out, inp = canned(ripple=2e-3)
    assert startup.window(times, out, inp)[1] == pytest.approx(2 / math.pi, rel=5e-3)


def test_ripple_before_the_window_does_not_count(tmp_path, capsys):
    status, figures, _ = printed(write(tmp_path, step=canned(before=1.5)), capsys)
    assert status == 0
    assert figures["ripple_mv"] < 1e-6


def test_run_that_ends_before_the_window_fails(tmp_path, capsys):
    status, figures, error = printed(write(tmp_path, dip=canned(ripple=2e-3, stop=END - 0.1e-6)), capsys)
    assert status == 1 and not figures and "not the whole window" in error


def test_missing_event_fails(tmp_path, capsys):
    write(tmp_path)
    startup.path(tmp_path, "kick").unlink()
    status, figures, error = printed(tmp_path, capsys)
    assert status == 1 and not figures and "does not exist" in error


def test_empty_event_fails(tmp_path, capsys):
    write(tmp_path)
    startup.path(tmp_path, "step").write_text("")
    status, figures, error = printed(tmp_path, capsys)
    assert status == 1 and not figures and "holds 0 samples" in error


def test_garbled_event_fails(tmp_path, capsys):
    write(tmp_path)
    startup.path(tmp_path, "dip").write_text(" 0.0e+00  1.65e+00  0.0e+00  1.65e+00 \n 1.0e-09  1.6x5  1.0e-09  1.65 \n")
    status, figures, error = printed(tmp_path, capsys)
    assert status == 1 and not figures and "not a number" in error


def test_no_events_fail():
    with pytest.raises(MeasureError, match="no events"):
        startup.worst({})


def spice_seconds(word: str) -> float:
    scale = {"u": 1e-6, "n": 1e-9, "p": 1e-12}
    return float(word[:-1]) * scale[word[-1]] if word[-1] in scale else float(word)


def test_every_run_of_the_bench_ends_with_the_window():
    stops = re.findall(r"(?m)^tran \S+ (\S+)", BENCH.read_text())
    assert len(stops) == len(startup.EVENTS)
    assert all(spice_seconds(stop) == pytest.approx(END) for stop in stops), stops


def simulate(folder, stand_in: str, stop: str = None) -> Path:
    """The bench through ngspice at tt with the amplifier replaced, and each run ended at stop when given."""
    require_kit()
    text = BENCH.read_text()
    assert text.count(DUT) == 1, f"{BENCH} no longer has the line {DUT!r}"
    text = text.replace(DUT, stand_in)
    if stop:
        text = re.sub(r"(?m)^(tran \S+) \S+", rf"\1 {stop}", text)
    return run_stand_in(folder, "startup_stand_in.sp", text)


STAND_IN = "bout out 0 v = v(inp) + v(ripple)\nvripple ripple 0 dc 0 sin(0 1m 1meg)"


def test_bench_reads_a_known_ripple(tmp_path, capsys):
    status, figures, error = printed(simulate(tmp_path, STAND_IN), capsys)
    assert status == 0, error
    assert figures["ripple_mv"] == pytest.approx(2.0, rel=1e-3)
    assert figures["error_mv"] == pytest.approx(2 / math.pi, rel=1e-2)


def test_bench_cut_short_fails(tmp_path, capsys):
    status, figures, error = printed(simulate(tmp_path, STAND_IN, stop="3.4u"), capsys)
    assert status == 1 and not figures and "not the whole window" in error


# The amplifier of commit 6e7729c, before the damping network, locks into its limit cycle.
def test_limit_cycle_netlist_fails_the_row(tmp_path, capsys):
    require_kit()
    folder = run_stand_in(tmp_path, "startup_bench.sp", BENCH.read_text(), "tt", LIMIT_CYCLE, {"vcm": VCM})
    status, figures, error = printed(folder, capsys)
    assert status == 0, error
    assert figures["ripple_mv"] > row_maximum("startup_ripple"), figures
