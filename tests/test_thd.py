import math
from pathlib import Path

import pytest

from test_pair_mismatch import ROOT, require_kit, run_bench

BENCH = ROOT / "benches" / "thd.sp"
NETLIST = ROOT / "cells" / "opamp.spice"
DUT = "xdut vdd 0 inp out out ibias opamp"
STEP = "let step = 3.2u"
FINE_STEP = "let step = 1u"
AMPLITUDE = 1.4
AGREEMENT_DB = 0.5
STEP_AGREEMENT_DB = 0.05


def copy(folder, name: str, *replacements) -> Path:
    text = BENCH.read_text()
    for old, new in replacements:
        assert text.count(old) == 1, f"{BENCH} no longer has the line {old!r} once"
        text = text.replace(old, new)
    path = Path(folder) / f"thd_{name}.sp"
    path.write_text(text)
    return path


def synthetic(folder, name: str, output: str) -> Path:
    """The bench with the amplifier replaced by a behavioural source for OUT."""
    return copy(folder, name, (DUT, f"bout out 0 v = {output}"))


def harmonics(second: float, third: float) -> str:
    return (f"v(inp) + {second} * sin(2 * pi * 2k * time + 0.3)"
            f" + {third} * sin(2 * pi * 3k * time - 0.7)")


def thd_db(folder, bench, seeds=(None,), netlist=NETLIST) -> list:
    require_kit()
    return [run["thd_db"] for run in run_bench(folder, bench, "tt", list(seeds), netlist, ("thd_db",))]


def no_figure(folder, bench):
    with pytest.raises(AssertionError, match="ngspice failed"):
        thd_db(folder, bench)


# one case near -40 dB and one near -60 dB, with either harmonic the larger
@pytest.mark.parametrize("second, third", [(0.014, 0.0035), (0.0035, 0.014), (0.0014, 0.0004), (0.0004, 0.0014)])
def test_thd_of_known_harmonics(second, third, tmp_path):
    expected = 20 * math.log10(math.hypot(second, third) / AMPLITUDE)
    [found] = thd_db(tmp_path, synthetic(tmp_path, "known", harmonics(second, third)))
    assert found == pytest.approx(expected, abs=AGREEMENT_DB)


def test_harmonic_above_the_ninth_is_left_out(tmp_path):
    output = harmonics(0.0014, 0) + " + 0.014 * sin(2 * pi * 10k * time)"
    [found] = thd_db(tmp_path, synthetic(tmp_path, "tenth", output))
    assert found == pytest.approx(20 * math.log10(0.0014 / AMPLITUDE), abs=AGREEMENT_DB)


def test_missing_waveform_fails(tmp_path):
    no_figure(tmp_path, copy(tmp_path, "missing", (DUT, ""), ("fourier $&const.frequency v(out)",
                                                                 "fourier $&const.frequency v(absent)")))


def test_waveform_shorter_than_a_period_fails(tmp_path):
    no_figure(tmp_path, copy(tmp_path, "short", ("let stop = 0.1m + 1 / frequency", "let stop = 0.5 / frequency")))


def test_flat_output_fails(tmp_path):
    no_figure(tmp_path, synthetic(tmp_path, "flat", "1.65"))


# The fundamental at the output must be within 10 percent of the input's.
@pytest.mark.parametrize("gain, printed", [(0.89, False), (0.91, True), (1.09, True), (1.11, False)])
def test_fundamental_just_inside_and_just_past_its_band(gain, printed, tmp_path):
    bench = synthetic(tmp_path, "gain", f"1.65 + {gain} * (v(inp) - 1.65)")
    if printed:
        [found] = thd_db(tmp_path, bench)
        assert found < -100
    else:
        no_figure(tmp_path, bench)


# The bench's 3.2 us steps against the 1 us steps they replaced (R44), without mismatch and on sample 13,
# the worst of the 40 in the sign-off of the schematic that Amplifier records.
def test_the_bench_step_reads_the_figure_of_1_us_steps(tmp_path):
    seeds = (None, 13)
    coarse = thd_db(tmp_path, copy(tmp_path, "step", (STEP, STEP)), seeds)
    fine = thd_db(tmp_path, copy(tmp_path, "fine", (STEP, FINE_STEP)), seeds)
    for first, second in zip(coarse, fine):
        assert abs(first - second) < STEP_AGREEMENT_DB, (coarse, fine)
