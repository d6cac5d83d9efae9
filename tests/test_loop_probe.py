import math
import os
import re
import subprocess

import pytest

from spicetiles.primitives.capacitor import MimCapacitor
from spicetiles.sizing.ladder import size_ladder
from spicetiles.sizing.opamp import size_opamp
from spicetiles.tech import spice as kit
from test_pair_mismatch import ROOT, deck, require_kit, run_bench

FIGURES = ("gain_db", "pm_deg", "ugf_mhz")
GAIN_WINDOW_DB = 1.0
MARGIN_WINDOW_DEG = 3.0
OPEN_LOOP = ROOT / "tests" / "cases" / "open_loop.sp"
SWAPS = {
    "reversed voltage injection": ("vprobe out inn", "vprobe inn out"),
    "current injected into INN": ("iprobe 0 out", "iprobe 0 inn"),
}


def disagreements(tian: dict, plain: dict) -> list:
    found = []
    if not abs(tian["gain_db"] - plain["gain_db"]) <= GAIN_WINDOW_DB:
        found.append(f"gain {tian['gain_db']:.2f} dB against {plain['gain_db']:.2f} dB")
    if not abs(tian["pm_deg"] - plain["pm_deg"]) <= MARGIN_WINDOW_DEG:
        found.append(f"phase margin {tian['pm_deg']:.2f} deg against {plain['pm_deg']:.2f} deg")
    return found


def loop_at_tt(folder, bench):
    require_kit()
    corner = kit.read_corners()["tt"]
    [found] = run_bench(folder, bench, corner, [None], ROOT / "cells" / "opamp.spice", FIGURES, {"vcm": 1.65})
    return found


@pytest.fixture(scope="module")
def plain(tmp_path_factory):
    return loop_at_tt(tmp_path_factory.mktemp("open_loop"), OPEN_LOOP)


def test_tian_probe_agrees_with_open_loop(plain, tmp_path):
    tian = loop_at_tt(tmp_path, "loop")
    assert not disagreements(tian, plain), disagreements(tian, plain)


@pytest.mark.parametrize("swap", SWAPS)
def test_swapped_probe_disagrees(plain, swap, tmp_path):
    old, new = SWAPS[swap]
    title, *body = (ROOT / "benches" / "loop.sp").read_text().splitlines()
    text = "\n".join(body)
    assert text.count(old) == 1, f"benches/loop.sp has {text.count(old)} lines with {old!r}"
    copy = tmp_path / "swapped.sp"
    copy.write_text("\n".join([title, f"* deliberate test bug: {swap}", text.replace(old, new)]) + "\n")

    assert disagreements(broken_loop_at_tt(tmp_path, copy), plain)


def broken_loop_at_tt(folder, bench):
    """Figures of a broken probe, each that it cannot print as not a number, which disagrees.

    A broken probe's loop gain need not cross unity, and then ngspice prints only the gain, from its measure
    line. The run must still reach that measure.
    """
    require_kit()
    corner = kit.read_corners()["tt"]
    (folder / ".spiceinit").write_text(kit.SPICEINIT)
    (folder / "broken.sp").write_text(deck(bench, corner, None, ROOT / "cells" / "opamp.spice", {"vcm": 1.65}))
    done = subprocess.run(["ngspice", "-b", "broken.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1"))
    printed = dict(re.findall(rf"(?m)^\s*({'|'.join(FIGURES)})\s+=\s+(\S+)\s*$", done.stdout))
    assert "gain_db" in printed, f"the broken probe printed no gain:\n{done.stdout[-2000:]}{done.stderr[-2000:]}"
    return {name: float(printed.get(name, math.nan)) for name in FIGURES}


@pytest.mark.parametrize("gain, margin, agree", [
    (GAIN_WINDOW_DB - 0.01, 0.0, True), (GAIN_WINDOW_DB + 0.01, 0.0, False), (-GAIN_WINDOW_DB - 0.01, 0.0, False),
    (0.0, MARGIN_WINDOW_DEG - 0.01, True), (0.0, MARGIN_WINDOW_DEG + 0.01, False), (0.0, -MARGIN_WINDOW_DEG - 0.01, False),
])
def test_windows(gain, margin, agree):
    plain = {"gain_db": 100.0, "pm_deg": 60.0}
    tian = {"gain_db": 100.0 + gain, "pm_deg": 60.0 + margin}
    assert (not disagreements(tian, plain)) == agree
    assert (not disagreements(plain, tian)) == agree


def test_unreadable_figure_disagrees():
    assert disagreements({"gain_db": float("nan"), "pm_deg": 60.0}, {"gain_db": 100.0, "pm_deg": 60.0})


def bench_parameters(text: str) -> dict:
    found = {}
    for name, value in re.findall(r"(?m)^\.param (\w+)=(\S+)$", text):
        try:
            found[name] = float(value)
        except ValueError:
            raise AssertionError(f".param {name}={value} is not a number") from None
    return found


# The ladder's output resistance is one unit, and the INP capacitor one MIM unit of the sizing's value.
def test_loop_ladder_takes_the_sizing_objects_unit_and_capacitor():
    ladder = size_ladder(size_opamp())
    found = bench_parameters((ROOT / "benches" / "loop_ladder.sp").read_text())
    side = MimCapacitor(capacitance=ladder.shunt * 1e12).unit_w / 1000

    assert (found["unit_w"], found["unit_l"], found["shunt_side"]) == (ladder.unit_w, ladder.unit_l, side)


def test_garbled_bench_parameter_fails():
    with pytest.raises(AssertionError, match="not a number"):
        bench_parameters(".param unit_l=4x2\n")
