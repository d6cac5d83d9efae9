import statistics
import tempfile

import pytest

from spicetiles.sizing import opamp
from test_pair_mismatch import ROOT, require_kit, run_bench
from test_sizing import sizing  # noqa: F401, fixture

NETLIST = ROOT / "cells" / "opamp.spice"
SAMPLES = range(1, 41)
NMOS_ALONE = 3.0
PMOS_ALONE = 0.3
SHARE = 0.3


def offsets(folder, vcm: float) -> list:
    require_kit()
    runs = run_bench(folder, "offset", "tt", SAMPLES, NETLIST, ("vos_mv",), {"vcm": vcm})
    return [run["vos_mv"] for run in runs]


def differences(folder) -> list:
    return [n - p for n, p in zip(offsets(folder, NMOS_ALONE), offsets(folder, PMOS_ALONE))]


def predicted_mv(sizing) -> float:
    devices = {device.name: device for device in sizing.devices}
    return opamp.offset_difference(opamp.offset_terms(devices, sizing["MIN"], sizing["MIP"])) * 1e3


# The step between the two pairs' offsets is what sets THD (R1, R13).
def test_offset_difference_sigma_matches_the_sizing(sizing, tmp_path):
    measured = statistics.stdev(differences(tmp_path))
    expected = predicted_mv(sizing)
    assert (1 - SHARE) * expected <= measured <= (1 + SHARE) * expected, (measured, expected)


if __name__ == "__main__":
    folder = tempfile.mkdtemp(prefix="offset_difference_")
    found = differences(folder)
    largest = max(range(len(found)), key=lambda k: abs(found[k]))
    print(f"difference: mean {statistics.fmean(found):.3f} mV, sigma {statistics.stdev(found):.3f} mV,"
          f" largest {found[largest]:.3f} mV at sample {SAMPLES[largest]}, sizing {predicted_mv(opamp.size_opamp()):.3f} mV")
