import pytest

from spicetiles.measure import coupling
from spicetiles.measure.coupling import CouplingError
from test_pair_mismatch import ROOT, require_kit

NETLIST = ROOT / "cells" / "opamp.spice"
OPEN_LOOP = ROOT / "tests" / "cases" / "open_loop.sp"
TIAN = ROOT / "benches" / "loop.sp"
AGREEMENT_DEG = 0.3
SMALL = """.subckt opamp VDD VSS INP INN OUT IBIAS
XM1 BL INP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1 nf=1
XC1 OUT GN sky130_fd_pr__cap_mim_m3_1 W=10 L=10
.ends
"""


def test_nets_of_the_subcircuit():
    assert coupling.nodes(SMALL) == {"VDD", "VSS", "INP", "INN", "OUT", "IBIAS", "BL", "GN"}


def test_capacitor_lands_before_the_end_of_the_subcircuit():
    text = coupling.loaded(SMALL, "BL", "GN")
    assert text.splitlines()[-2:] == ["Ccoupling BL GN 1e-14", ".ends"]
    assert text.count("Ccoupling") == 1


def test_unknown_net_fails():
    with pytest.raises(CouplingError, match="no net NOPE"):
        coupling.loaded(SMALL, "BL", "NOPE")
    with pytest.raises(CouplingError, match="no net NOPE"):
        coupling.loaded(SMALL, "NOPE", "BL")


def test_model_name_is_not_a_net():
    with pytest.raises(CouplingError, match="no net"):
        coupling.loaded(SMALL, "BL", "sky130_fd_pr__nfet_g5v0d10v5")


def test_capacitor_to_itself_fails():
    with pytest.raises(CouplingError, match="to itself"):
        coupling.loaded(SMALL, "BL", "bl")


def test_netlist_without_the_subcircuit_fails():
    with pytest.raises(CouplingError, match="no subcircuit opamp"):
        coupling.nodes(SMALL.replace("opamp", "other"))


@pytest.mark.parametrize("output, message", [
    ("gain_db = 70\n", "0 times"),
    ("pm_deg = 61.0\npm_deg = 62.0\n", "2 times"),
    ("pm_deg = sixty\n", "not a number"),
])
def test_missing_or_garbled_phase_margin_fails(output, message):
    with pytest.raises(CouplingError, match=message):
        coupling.phase_margin(output)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CouplingError, match="does not exist"):
        coupling.measure((("BL", "GN"),), netlist=tmp_path / "opamp.spice", runs=tmp_path)


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(CouplingError, match="no corner nokit"):
        coupling.measure((("BL", "GN"),), corner_name="nokit", runs=tmp_path)


# The costs of the couplings that matter most, by Tian's probe and by the loop broken with an inductor.
# DN carries most of GN's swing near the inner loop's ring, so it is held as GN is.
@pytest.mark.parametrize("net", ["GN", "DN"])
def test_cost_agrees_between_two_ways_of_opening_the_loop(net, tmp_path):
    require_kit()
    placements = (("BL", net), (net, coupling.GROUND))
    _, tian = coupling.measure(placements, bench=TIAN, runs=tmp_path / "tian")
    _, broken = coupling.measure(placements, bench=OPEN_LOOP, runs=tmp_path / "broken")
    for placement in placements:
        assert tian[placement] == pytest.approx(broken[placement], abs=AGREEMENT_DEG), (placement, tian, broken)
    assert tian[placements[0]] > 2 * AGREEMENT_DEG
    assert tian[placements[0]] > tian[placements[1]]
