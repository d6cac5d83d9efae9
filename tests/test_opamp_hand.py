import sys
import tempfile

import pytest

from spicetiles.sizing import opamp
from spicetiles.tech import spice as kit
from test_pair_mismatch import ROOT, require_kit, run_bench

GAIN_WINDOW_DB = 3.0
SHARE = 0.3
ONE_PAIR = (0.3, 3.0)
BOTH_PAIRS = 1.65
NETLIST = ROOT / "cells" / "opamp.spice"

# window edges of benches/slew.sp
BOTH_WINDOW = (0.6, 1.6)
NMOS_WINDOW = (2.4, 2.8)


def loops(folder) -> dict:
    require_kit()
    corner = kit.read_corners()["tt"]
    return {vcm: run_bench(folder, "loop", corner, [None], NETLIST, ("gain_db", "pm_deg", "ugf_mhz"), {"vcm": vcm})[0]
            for vcm in opamp.REGIONS}


def slews(folder) -> dict:
    require_kit()
    corner = kit.read_corners()["tt"]
    return run_bench(folder, "slew", corner, [None], NETLIST, ("slew_both_vus", "slew_nmos_vus"))[0]


@pytest.fixture(scope="module")
def sizing():
    return opamp.size_opamp()


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    return loops(tmp_path_factory.mktemp("loop"))


# With 35 uA top sources the hand model's least gain is its low 3.0 V point, while the schematic's least
# is at 0.3 V.
@pytest.mark.xfail(strict=True, reason="hand least gain at 3.0 V, 4.7 dB under the schematic's least; docs/misses.md")
def test_least_gain(sizing, simulated):
    hand = opamp.worst({vcm: opamp.loop(sizing, "tt", vcm).gain_db for vcm in opamp.REGIONS})[1]
    least = min(found["gain_db"] for found in simulated.values())
    assert least == pytest.approx(hand, abs=GAIN_WINDOW_DB), simulated


# The tables hold drain voltages of 0.25 and 0.5 V and none between, where M5 and M6 sit, and MOP leaves
# saturation with OUT at 3.0 V, so the hand model's gain there is low.
@pytest.mark.parametrize("vcm", [0.3, 1.65, pytest.param(3.0, marks=pytest.mark.xfail(
    strict=True, reason="hand gain 7.6 dB under the schematic at 3.0 V; docs/misses.md"))])
def test_gain_at_each_point(sizing, simulated, vcm):
    assert simulated[vcm]["gain_db"] == pytest.approx(opamp.loop(sizing, "tt", vcm).gain_db, abs=GAIN_WINDOW_DB)


@pytest.mark.parametrize("vcm", [*ONE_PAIR, BOTH_PAIRS])
def test_unity_gain(sizing, simulated, vcm):
    hand = opamp.loop(sizing, "tt", vcm).ugf / 1e6
    assert simulated[vcm]["ugf_mhz"] == pytest.approx(hand, rel=SHARE), simulated[vcm]


def test_slew_windows_lie_either_side_of_the_takeover(sizing):
    takeover = opamp.slew(sizing, "tt").takeover
    assert BOTH_WINDOW[1] < takeover < NMOS_WINDOW[0], takeover


def test_slew_rates(sizing, tmp_path):
    found = slews(tmp_path)
    hand = opamp.slew(sizing, "tt")
    assert found["slew_both_vus"] == pytest.approx(hand.both / 1e6, rel=SHARE), found
    assert found["slew_nmos_vus"] == pytest.approx(hand.single / 1e6, rel=SHARE), found


if __name__ == "__main__":
    sizing = opamp.size_opamp()
    folder = tempfile.mkdtemp(prefix="opamp_hand_")
    print("| Figure at tt | Sizing script | Schematic | Difference |")
    print("|---|---|---|---|")
    simulated = loops(folder)
    for vcm in opamp.REGIONS:
        hand = opamp.loop(sizing, "tt", vcm)
        found = simulated[vcm]
        print(f"| DC gain at {vcm} V (dB) | {hand.gain_db:.1f} | {found['gain_db']:.1f} | {found['gain_db'] - hand.gain_db:+.2f} dB |")
    hand = opamp.worst({vcm: opamp.loop(sizing, "tt", vcm).gain_db for vcm in opamp.REGIONS})[1]
    least = min(found["gain_db"] for found in simulated.values())
    print(f"| DC gain, least of the three points (dB) | {hand:.1f} | {least:.1f} | {least - hand:+.2f} dB |")
    for vcm in opamp.REGIONS:
        hand = opamp.loop(sizing, "tt", vcm).ugf / 1e6
        found = simulated[vcm]["ugf_mhz"]
        print(f"| Unity gain at {vcm} V (MHz) | {hand:.1f} | {found:.1f} | {100 * (found / hand - 1):+.0f} % |")
    rate = opamp.slew(sizing, "tt")
    found = slews(folder)
    for name, hand, key in (("both pairs, 0.6 to 1.6 V", rate.both, "slew_both_vus"),
                            ("NMOS pair alone, 2.4 to 2.8 V", rate.single, "slew_nmos_vus")):
        print(f"| Slew rate, {name} (V/us) | {hand / 1e6:.1f} | {found[key]:.1f} | {100 * (found[key] / (hand / 1e6) - 1):+.0f} % |")
    sys.exit(0)
