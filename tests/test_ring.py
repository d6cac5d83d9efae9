import math
import os
import subprocess
from pathlib import Path

import numpy as np
import pytest

from spicetiles.measure import ring, waveform
from spicetiles.measure.saturation import MeasureError
from spicetiles.sizing import opamp
from spicetiles.tech import spice as kit
from test_pair_mismatch import ROOT, deck, require_kit, spec_rows

BENCH = ROOT / "benches" / "ring.sp"
NETLIST = ROOT / "cells" / "opamp.spice"
MODEL_SHARE = 0.3
DUT = "xdut vdd 0 inp out out ibias opamp"
FREQUENCY = 188e6
PULSE_END = 4.2e-9
STEP = 0.05e-9
STOP = 200e-9
LONG_RUN = "tran 0.05n 200n 0 0.05n"
SHORT_RUN = "tran 0.05n $&stop 0 0.05n"
LIMIT_CYCLE = ROOT / "tests" / "cases" / "opamp_limit_cycle.spice"
LOAD_FARADS = 2e-12
LOAD_OHMS = 10e3


def row_minimum() -> float:
    return spec_rows()["ring_damping"]["min"]


def canned(damping, recovery=0.5, phase=0.3, frequency=FREQUENCY, forced=None) -> tuple:
    """A free ring of 10 mV at the given damping ratio after a pulse of 20 uA, on a recovery of its own
    height times recovery that decays over 20 periods."""
    times = np.arange(0, STOP, STEP)
    omega = 2 * math.pi * frequency
    sigma = damping * omega / math.sqrt(1 - damping ** 2)
    free = np.clip(times - PULSE_END, 0, None)
    out = (1.65 + recovery * 10e-3 * np.exp(-free * frequency / 20)
           + 10e-3 * np.exp(-sigma * free) * np.cos(omega * free + phase))
    kick = np.where(times < PULSE_END, 20e-6, 0.0)
    if forced is not None:
        during = times < PULSE_END
        out[during] = forced(times[during])
    return times, out, kick


def write(folder, times, out, kick) -> Path:
    """The columns that the bench's wrdata writes."""
    path = Path(folder) / ring.FILE
    path.write_text("".join(f" {t:.10e}  {v:.10e}  {t:.10e}  {k:.10e} \n" for t, v, k in zip(times, out, kick)))
    return path


def printed(folder, capsys) -> tuple:
    status = ring.main([str(folder)])
    captured = capsys.readouterr()
    figures = dict(line.split(" = ") for line in captured.out.splitlines() if " = " in line)
    return status, figures, captured.err


@pytest.mark.parametrize("damping", [0.1, 0.3])
def test_damping_of_a_ring_on_a_slow_recovery(damping):
    found = ring.measure(*canned(damping))
    assert found.damping == pytest.approx(damping, rel=0.03)
    assert found.frequency == pytest.approx(FREQUENCY, rel=0.01)


@pytest.mark.parametrize("phase", [0.3, 2.0, 4.0])
def test_damping_does_not_depend_on_where_the_pulse_leaves_the_ring(phase):
    assert ring.measure(*canned(0.1, phase=phase)).damping == pytest.approx(0.1, rel=0.03)


@pytest.mark.parametrize("damping, meets", [(0.145, False), (0.155, True)])
def test_damping_just_under_and_just_over_the_row(damping, meets, tmp_path, capsys):
    write(tmp_path, *canned(damping))
    status, figures, _ = printed(tmp_path, capsys)
    assert status == 0
    assert (float(figures["damping"]) >= row_minimum()) == meets, figures


def test_ring_with_one_peak_above_the_floor_prints_the_bound(tmp_path, capsys):
    write(tmp_path, *canned(0.75, recovery=0.0, phase=-2.0))
    status, figures, _ = printed(tmp_path, capsys)
    assert status == 0
    assert float(figures["damping"]) == pytest.approx(ring.bound(), abs=1e-4)
    assert ring.bound() == pytest.approx(0.591, abs=1e-3)


def test_bound_falls_by_the_floor_in_one_period():
    damping = ring.bound(0.01)
    sigma_period = 2 * math.pi * damping / math.sqrt(1 - damping ** 2)
    assert math.exp(-sigma_period) == pytest.approx(0.01)


def test_forced_part_during_the_pulse_is_left_out():
    # a swing of 30 mV during the pulse, at another frequency and growing
    forced = lambda times: 1.65 + 30e-3 * (times / PULSE_END) * np.sin(2 * math.pi * 700e6 * times)
    times, out, kick = canned(0.2, forced=forced)
    assert ring.measure(times, out, kick).damping == pytest.approx(0.2, rel=0.03)

    with_pulse = ring.fit(ring.ring_peaks(times, out)).damping
    assert abs(with_pulse - 0.2) > 0.02, with_pulse


def test_growing_ring_reads_negative():
    assert ring.measure(*canned(-0.02, recovery=0.0)).damping == pytest.approx(-0.02, rel=0.05)


def test_solver_noise_makes_no_peaks():
    times, out, kick = canned(0.1)
    noise = np.random.default_rng(1).uniform(-1e-6, 1e-6, len(times))
    assert ring.measure(times, out + noise, kick).damping == pytest.approx(0.1, rel=0.03)


def test_output_that_does_not_ring_fails():
    times, _, kick = canned(0.1)
    with pytest.raises(MeasureError, match="does not move"):
        ring.measure(times, np.full_like(times, 1.65), kick)


def test_fit_without_peaks_fails():
    with pytest.raises(MeasureError, match="no maximum"):
        ring.fit([])


# A response that recovers without overshoot has no second peak, so it should print the bound.
@pytest.mark.xfail(strict=True, reason="an overdamped response fails for want of two extremes; docs/misses.md")
def test_overdamped_response_prints_the_bound(tmp_path, capsys):
    times, _, kick = canned(0.1)
    free = np.clip(times - PULSE_END, 0, None)
    write(tmp_path, times, 1.65 + 10e-3 * np.exp(-free / 5e-9), kick)
    status, figures, _ = printed(tmp_path, capsys)
    assert status == 0
    assert float(figures["damping"]) == pytest.approx(ring.bound(), abs=1e-4)


def test_waveform_without_a_pulse_fails():
    times, out, kick = canned(0.1)
    with pytest.raises(MeasureError, match="no pulse"):
        ring.measure(times, out, np.zeros_like(kick))


def test_missing_waveform_fails(tmp_path, capsys):
    status, figures, error = printed(tmp_path, capsys)
    assert status == 1 and not figures and "does not exist" in error


def test_empty_waveform_fails(tmp_path, capsys):
    (tmp_path / ring.FILE).write_text("")
    status, figures, error = printed(tmp_path, capsys)
    assert status == 1 and not figures and "holds 0 samples" in error


@pytest.mark.parametrize("text, message", [
    (" 0.0e+00  1.65e+00  0.0e+00  0.0e+00 \n 1.0e-10  nan-ish  1.0e-10  0.0e+00 \n", "not a number"),
    (" 0.0e+00  1.65e+00 \n 1.0e-10  1.65e+00 \n 2.0e-10  1.65e+00 \n", "2 numbers"),
    (" 0.0e+00  1.65e+00  0.0e+00  0.0e+00 \n 1.0e-10  nan  1.0e-10  0.0e+00 \n 2.0e-10  1.65e+00  2.0e-10  0.0e+00 \n",
     "not finite"),
    (" 0.0e+00  1.65e+00  0.0e+00  0.0e+00 \n 2.0e-10  1.65e+00  2.0e-10  0.0e+00 \n 1.0e-10  1.65e+00  1.0e-10  0.0e+00 \n",
     "time does not increase"),
])
def test_garbled_waveform_fails(text, message, tmp_path, capsys):
    (tmp_path / ring.FILE).write_text(text)
    status, figures, error = printed(tmp_path, capsys)
    assert status == 1 and not figures and message in error


def simulate(folder, stand_in: str) -> Path:
    """The bench through ngspice at tt with the amplifier replaced."""
    require_kit()
    text = BENCH.read_text()
    assert text.count(DUT) == 1, f"{BENCH} no longer has the line {DUT!r}"
    return run_stand_in(folder, "ring_stand_in.sp", text.replace(DUT, stand_in))


def run_stand_in(folder, name: str, text: str, corner="tt", netlist=NETLIST, parameters=None) -> Path:
    """A bench deck of text, written to name in folder, run through ngspice at tt or the corner given."""
    source = Path(folder) / name
    source.write_text(text)
    (Path(folder) / ".spiceinit").write_text(kit.SPICEINIT)
    (Path(folder) / "run.sp").write_text(deck(source, corner, None, netlist, parameters))
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return Path(folder)


# The load with an inductor and a resistor beside it rings at a known damping ratio, at the fastest
# ring the step must resolve and at the lightest damping the run must hold.
@pytest.mark.parametrize("frequency, damping", [(188e6, 0.2), (250e6, 0.03)])
def test_bench_reads_a_known_ring(frequency, damping, tmp_path, capsys):
    inductance = 1 / ((2 * math.pi * frequency) ** 2 * LOAD_FARADS)
    total = math.sqrt(inductance / LOAD_FARADS) / (2 * damping)
    shunt = 1 / (1 / total - 1 / LOAD_OHMS)
    folder = simulate(tmp_path, f"lring out middle {inductance:.6g}\nrring out middle {shunt:.6g}")

    status, figures, error = printed(folder, capsys)
    assert status == 0, error
    assert float(figures["damping"]) == pytest.approx(damping, rel=0.03), figures


# The sizing's model of the ring, a pole of the follower's nodal matrices, against the bench at one point.
def test_model_ring_agrees_with_the_bench(tmp_path):
    require_kit()
    folder = run_stand_in(tmp_path, "ring_bench.sp", BENCH.read_text())
    found = ring.measure(*waveform.read(folder / ring.FILE, 2))
    model = opamp.ring(opamp.size_opamp(), "tt", 1.65)

    assert model.damping == pytest.approx(found.damping, rel=MODEL_SHARE)
    assert model.frequency == pytest.approx(found.frequency, rel=MODEL_SHARE)


def bench_damping(folder, text: str, corner: str, vcm: float, netlist=NETLIST) -> tuple:
    """Damping ratio read by the bench of text at a corner and common mode, and the run's last time."""
    require_kit()
    Path(folder).mkdir(parents=True, exist_ok=True)
    at = kit.read_corners()[corner]
    run_stand_in(folder, "ring_bench.sp", text, at, netlist, {"vcm": vcm})
    times, out, kick = waveform.read(Path(folder) / ring.FILE, 2)
    return ring.measure(times, out, kick).damping, times[-1]


# The run ends 60 ns after the pulse, and the 200 ns run it replaced must read the same ring (R44).
@pytest.mark.parametrize("vcm", [1.65, 2.5])
@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot"])
def test_short_run_reads_the_damping_of_the_long_run(corner, vcm, tmp_path):
    text = BENCH.read_text()
    assert text.count(SHORT_RUN) == 1, f"{BENCH} no longer has the line {SHORT_RUN!r}"
    short, short_end = bench_damping(tmp_path / "short", text, corner, vcm)
    long, long_end = bench_damping(tmp_path / "long", text.replace(SHORT_RUN, LONG_RUN), corner, vcm)
    assert short_end == pytest.approx(PULSE_END + 60e-9, abs=STEP)
    assert long_end == pytest.approx(STOP, abs=STEP)
    assert short == pytest.approx(long, rel=0.03), (short, long)


# The amplifier of commit 6e7729c, before the damping network, must still read as almost undamped.
def test_limit_cycle_netlist_reads_its_ring(tmp_path):
    found, _ = bench_damping(tmp_path, BENCH.read_text(), "tt", 1.65, LIMIT_CYCLE)
    assert 0.030 <= found <= 0.040, found
