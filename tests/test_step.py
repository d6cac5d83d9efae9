import pytest

from spicetiles.sizing import opamp
from test_pair_mismatch import ROOT, require_kit, run_bench
from test_sizing import sizing  # noqa: F401, fixture
from test_step_ladder import AGREEMENT_NS, HALF, SLEW_SHARE, entry, read_waveform

NETLIST = ROOT / "cells" / "dac4.spice"
FIGURES = ("settle_ns", "settle_fall_ns", "slew_vus")
WAVEFORM = "step.txt"
BAND = 3.3 / 32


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
