import dataclasses
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from spicetiles.sizing import ladder, opamp, report, tables
from spicetiles.sizing.opamp import CORNERS, REGIONS, SizingError
from spicetiles.sizing.tables import TableError
from spicetiles import tech
from spicetiles.tech import TechError
from spicetiles.tech import spice as kit

ROOT = Path(__file__).resolve().parent.parent
MODELS = {"n": "sky130_fd_pr__nfet_g5v0d10v5", "p": "sky130_fd_pr__pfet_g5v0d10v5"}
VREF = 3.3
LSB = VREF / 16
CODES = np.arange(16)
UNIT = 10e3

REPORT_PHRASES = (
    "DC gain", "Unity gain, both pairs", "Unity gain, NMOS pair alone", "Non-dominant pole", "Phase margin",
    "Slew rate, both pairs", "Slew rate, NMOS pair alone", "settling", "Quiescent current", "Common-mode overlap",
    "Headroom", "Offset difference", "VOL", "VOH", "6-bit", "Ladder unit", "DNL at 7 to 8", "INP capacitor",
)


@pytest.fixture(scope="module")
def sizing():
    return opamp.size_opamp()


@pytest.fixture(scope="module")
def lad(sizing):
    return ladder.size_ladder(sizing)


def ideal_levels():
    return VREF * CODES / 16


def levels_with(errors):
    levels = ideal_levels()
    for code, error in errors:
        levels[code] += error * LSB
    return levels


def test_common_mode_gap_refused():
    with pytest.raises(SizingError) as refused:
        opamp.check_overlap(-0.005, "ss_cold")
    assert "gap" in str(refused.value)
    assert "5 mV" in str(refused.value)
    assert opamp.check_overlap(0.005, "ss_cold") == 0.005


def test_headroom_shortfall_refused():
    with pytest.raises(SizingError) as refused:
        opamp.check_headroom({"M9 and M10": -0.001}, "ss_cold", 0.3)
    message = str(refused.value)
    assert "M9 and M10" in message
    assert "ss_cold" in message
    assert "1 mV" in message

    room = {"M9 and M10": 0.001}
    assert opamp.check_headroom(room, "ss_cold", 0.3) == room


@pytest.mark.parametrize("corner", CORNERS)
def test_pairs_overlap(sizing, corner):
    assert opamp.overlap(sizing, corner) > 0


def test_unknown_kit_refused(sizing):
    with pytest.raises(TechError, match="nokit"):
        opamp.size_opamp("nokit")
    with pytest.raises(TechError, match="nokit"):
        ladder.size_ladder(sizing, "nokit")
    with pytest.raises(TechError, match="nokit"):
        opamp.OpampSizing(sizing.devices, sizing.miller, kit="nokit")


@pytest.mark.parametrize("corner", ["ff_hot", "nonsense"])
def test_untabulated_corner_refused(sizing, corner):
    with pytest.raises((TableError, SizingError), match=corner):
        opamp.operating_point(sizing, corner, 1.65)
    with pytest.raises((TableError, SizingError), match=corner):
        opamp.corner_vdd(corner)


@pytest.mark.parametrize("figures", [{"a": 1.0, "b": 2.0}, {"b": 2.0, "a": 1.0}], ids=["a first", "b first"])
def test_worst_picks_least_or_greatest(figures):
    assert opamp.worst(figures) == ("a", 1.0)
    assert opamp.worst(figures, lowest=False) == ("b", 2.0)


def test_worst_of_nothing_refused():
    with pytest.raises(SizingError):
        opamp.worst({})


def test_ideal_levels_are_linear():
    inl, dnl = ladder.linearity(ideal_levels(), VREF)
    assert inl == pytest.approx(0, abs=1e-12)
    assert dnl == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("errors", [
    ((3, 0.3),),
    ((2, 0.2), (12, 0.35)),
    ((2, 0.35), (12, 0.2)),
], ids=["one level", "larger last", "larger first"])
def test_linearity_reads_largest_error(errors):
    largest = max(error for _, error in errors)
    inl, dnl = ladder.linearity(levels_with(errors), VREF)
    assert inl == pytest.approx(largest, abs=1e-12)
    assert dnl == pytest.approx(largest, abs=1e-12)


def test_linearity_at_half_lsb_limit():
    inl, dnl = ladder.linearity(levels_with(((3, 0.5),)), VREF)
    assert inl == pytest.approx(0.5, abs=1e-12)
    assert dnl == pytest.approx(0.5, abs=1e-12)

    inl, dnl = ladder.linearity(levels_with(((3, 0.51),)), VREF)
    assert inl > 0.5
    assert dnl > 0.5


@pytest.mark.parametrize("levels", [
    np.where(CODES == 5, np.nan, VREF * CODES / 16),
    [1.65],
    (VREF * CODES / 16).reshape(4, 4),
    1.65,
], ids=["nan level", "single level", "2-D array", "bare number"])
def test_garbled_levels_refused(levels):
    with pytest.raises(SizingError):
        ladder.linearity(levels, VREF)


def test_ideal_ladder_outputs():
    levels = ladder.outputs(UNIT, 0, 0, VREF)
    np.testing.assert_allclose(levels, VREF * CODES / 16, rtol=0, atol=1e-12)


# The design review's nodal solve gives a carry DNL of -4.33 Ron / 2R for equal switches on every leg.
@pytest.mark.parametrize("switch", [100.0, 250.0])
def test_carry_dnl_against_design_review(switch):
    levels = ladder.outputs(UNIT, switch, switch, VREF)
    assert ladder.carry_dnl(levels, VREF) == pytest.approx(-4.33 * switch / (2 * UNIT), rel=0.1)


def test_carry_dnl_falls_with_switch_resistance():
    small, large = (ladder.carry_dnl(ladder.outputs(UNIT, switch, switch, VREF), VREF) for switch in (100.0, 250.0))
    assert large < small < 0


@pytest.mark.parametrize("vcm, pair, idle", [(3.0, "MIN", "MIP"), (0.3, "MIP", "MIN")])
def test_unity_gain_near_one_pole_hand_value(sizing, vcm, pair, idle):
    bias = opamp.operating_point(sizing, "tt", vcm)
    assert idle not in bias.currents

    hand = bias.gm(pair) / (2 * math.pi * 2 * sizing.miller)
    assert opamp.loop(sizing, "tt", vcm).ugf == pytest.approx(hand, rel=0.3)


def test_slew_rates_and_settling(sizing, lad):
    rate = opamp.slew(sizing, "ss_hot")
    assert rate.single == opamp.TAIL_N / (2 * sizing.miller)
    assert rate.single_p == opamp.TAIL_P / (2 * sizing.miller)
    assert rate.both == (opamp.TAIL_N + opamp.TAIL_P) / (2 * sizing.miller)
    assert rate.takeover_fall < rate.takeover

    found = opamp.settling(sizing, "ss_hot", lad.unit("ss_hot"), lad.shunt)
    for edge in (found.rise, found.fall):
        assert edge.amplifier == edge.slewing + edge.linear
        assert edge.settling == max(edge.amplifier, edge.node)
    gates = sum(opamp.input_capacitance(sizing["MIN"], sizing["MIP"], "ss_hot"))
    assert found.node_tau == pytest.approx(lad.unit("ss_hot") * (lad.shunt + gates), rel=1e-12)
    assert found.rise.node == pytest.approx(found.node_tau * math.log(opamp.STEP / opamp.HALF_LSB), rel=1e-12)


def test_settling_takes_the_slower_of_the_amplifier_and_the_node():
    assert opamp.Edge(100e-9, 10e-9, 50e-9).settling == pytest.approx(110e-9, rel=1e-12)
    assert opamp.Edge(10e-9, 5e-9, 50e-9).settling == 50e-9


def test_settling_slower_with_a_larger_unit(sizing, lad):
    small = opamp.settling(sizing, "ss_hot", lad.unit("ss_hot"), lad.shunt)
    large = opamp.settling(sizing, "ss_hot", 40 * lad.unit("ss_hot"), lad.shunt)
    assert large.rise.node > small.rise.node
    assert large.rise.settling == large.rise.node > small.rise.settling


def test_end_codes(sizing):
    found = opamp.end_codes(sizing)
    gate, _ = opamp.drive_limits(sizing, "ss_hot")
    output = sizing["MON"]
    resistance = opamp.on_resistance(tables.table("n", "ss_hot"), output.l, output.w, gate)
    assert found["4-bit"]["vol"] == pytest.approx(165e-6 * resistance, rel=1e-12)

    # the plan's budgets, met for the 4-bit ladder and printed for the 6-bit one
    assert found["4-bit"]["vol"] <= 0.050
    assert found["4-bit"]["voh"] >= 3.144
    assert found["4-bit"]["meets"]
    assert not found["6-bit"]["meets"]


# The 6-bit budget is met at the chosen length at the cost of M12's headroom, which is why it is not taken.
def test_six_bit_output_devices_at_the_chosen_length(sizing):
    six_bit = opamp.size_opamp("sky130", tuple(opamp.END_CODES), opamp.LENGTH["output"])

    def least(found):
        return min(opamp.operating_point(found, corner, vcm).headroom["M12"] for corner in CORNERS for vcm in REGIONS)

    assert opamp.end_codes(six_bit)["6-bit"]["meets"] and not opamp.end_codes(sizing)["6-bit"]["meets"]
    assert least(six_bit) < 0.06 < 0.15 < least(sizing)


def test_threshold_mismatch_of_kit():
    assert kit.threshold_mismatch(MODELS["n"]) == 8.2e-3
    assert kit.threshold_mismatch(MODELS["p"]) == 12e-3


def test_offset(sizing):
    devices = {device.name: device for device in sizing.devices}
    terms = opamp.offset_terms(devices, sizing["MIN"], sizing["MIP"])
    pair = sizing["MIN"]
    assert terms["NMOS pair"] == pytest.approx(math.sqrt(2) * 8.2e-3 / math.sqrt(pair.w * pair.l), rel=1e-9)
    assert opamp.offset_difference(terms) <= 1.5e-3


def test_sizing_not_refused():
    assert isinstance(opamp.size_opamp(), opamp.OpampSizing)


def test_phase_margin(sizing):
    margins = {(corner, vcm): opamp.loop(sizing, corner, vcm).phase_margin for corner in CORNERS for vcm in REGIONS}
    where, least = opamp.worst(margins)
    assert least >= opamp.PHASE_MARGIN_TARGET, where


def test_phase_margin_behind_ladder(sizing, lad):
    margins = {(corner, vcm): opamp.loop(sizing, corner, vcm, lad.unit(corner), lad.shunt).phase_margin
               for corner in CORNERS for vcm in REGIONS}
    where, least = opamp.worst(margins)
    assert least >= opamp.PHASE_MARGIN_TARGET, where


def test_settling(sizing, lad):
    corners = report.settling_corners()
    assert corners == ("ss_cold", "ss_hot")
    times = {(corner, edge): getattr(opamp.settling(sizing, corner, lad.unit(corner), lad.shunt), edge).settling
             for corner in corners for edge in ("rise", "fall")}
    where, slowest = opamp.worst({key: value for key, value in times.items() if key[1] == "rise"}, lowest=False)
    assert slowest <= opamp.SETTLING_TARGET, where
    assert report.worst_settling(sizing, lad) == (where[0], slowest)
    assert max(times.values()) <= 200e-9


def test_quiescent_current(sizing):
    supplies = {(corner, vcm): opamp.operating_point(sizing, corner, vcm).supply for corner in CORNERS for vcm in REGIONS}
    where, greatest = opamp.worst(supplies, lowest=False)
    assert greatest <= 300e-6, where


@pytest.mark.parametrize("corner", CORNERS)
def test_ladder_linearity(lad, corner):
    vdd = opamp.corner_vdd(corner)
    on_n = ladder.on_resistance(lad.switch_n, corner)
    on_p = ladder.on_resistance(lad.switch_p, corner)
    inl, dnl = ladder.linearity(ladder.outputs(lad.unit(corner), on_n, on_p, vdd), vdd)
    assert inl < 0.1
    assert dnl < 0.1


def test_switch_share_of_leg(lad):
    limit = 0.01 * 2 * lad.unit("ss_hot")
    assert ladder.on_resistance(lad.switch_n, "ss_hot") <= limit
    assert ladder.on_resistance(lad.switch_p, "ss_hot") <= limit


def test_report_command():
    done = subprocess.run([sys.executable, "-m", "spicetiles.sizing"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    missing = [phrase for phrase in REPORT_PHRASES if phrase not in done.stdout]
    assert not missing, missing


def test_missing_tables_refused(tmp_path):
    with pytest.raises(TableError, match="not found"):
        tables.read_table("n", "tt", tmp_path)


def test_floating_source_that_takes_the_whole_branch_is_refused(sizing):
    devices = tuple(dataclasses.replace(device, w=device.w * 100, fingers=device.fingers * 100)
                    if device.name == "MFN" else device for device in sizing.devices)
    wide = opamp.OpampSizing(devices, sizing.miller)
    with pytest.raises(SizingError, match="MFN alone"):
        opamp.operating_point(wide, "tt", 1.65)
    assert opamp.operating_point(sizing, "tt", 1.65).currents["MFN"] < opamp.TOP


def test_summing_units_keep_each_finger_within_the_limit():
    assert opamp.summing_units(2 * opamp.FINGER_MAX, 1.0) == 1
    assert opamp.summing_units(2 * opamp.FINGER_MAX + 0.01, 1.0) == 2
    assert opamp.summing_units(1.0, 2 * opamp.FINGER_MAX + 0.01) == 2
    assert opamp.summing_units(0.0, 0.0) == 1


def test_refingered_rounds_each_finger_up():
    device = opamp.Device("M9", "n", 20.5, 4.0, 4, "")
    found = opamp.refingered(device, 6)
    assert (found.fingers, found.finger_w, found.w) == (6, 3.42, 20.52)
    assert opamp.refingered(device, 100).finger_w == tech.flavour("n").w_min / 1000


def test_summing_mirror_in_whole_units(sizing):
    units = opamp.summing_units(sizing["M9"].w, sizing["M11"].w)
    for name in ("M9", "M10", "M11", "M12"):
        assert sizing[name].fingers % (2 * units) == 0
        assert sizing[name].finger_w <= opamp.FINGER_MAX


# The damping network is the least capacitor that holds the ring target, so one step less must miss it.
def test_damping_network_is_the_least_capacitor_that_holds_the_ring_target(sizing):
    chosen = sizing.damping
    assert opamp.least_ring(sizing)[1].damping >= opamp.RING_TARGET

    smaller = chosen.capacitance - opamp.DAMPING_STEP
    assert smaller > 0
    for length in opamp.DAMPING_LENGTHS:
        option = dataclasses.replace(sizing, damping=opamp.Damping(opamp.DAMPING_W, length, smaller))
        assert opamp.least_ring(option)[1].damping < opamp.RING_TARGET, length


def test_damping_network_raises_the_ring_damping(sizing):
    bare = dataclasses.replace(sizing, damping=None)
    for corner in CORNERS:
        assert opamp.ring(sizing, corner, REGIONS[1]).damping > 2 * opamp.ring(bare, corner, REGIONS[1]).damping, corner


def test_unreachable_ring_target_is_refused(sizing, monkeypatch):
    monkeypatch.setattr(opamp, "RING_TARGET", 0.95)
    bare = dataclasses.replace(sizing, damping=None)
    with pytest.raises(SizingError, match="no damping capacitor up to 300 fF holds a ring damping of 0.95"):
        opamp.damping_for(bare)


@pytest.mark.parametrize("order", [CORNERS, tuple(reversed(CORNERS))])
def test_least_ring_picks_the_least_damped_corner(sizing, monkeypatch, order):
    values = {corner: 0.5 - 0.1 * k for k, corner in enumerate(CORNERS)}
    monkeypatch.setattr(opamp, "CORNERS", order)
    monkeypatch.setattr(opamp, "ring", lambda found, corner, vcm: opamp.Ring(100e6, values[corner]))
    corner, found = opamp.least_ring(sizing)
    assert (corner, found.damping) == (CORNERS[-1], values[CORNERS[-1]])


def test_follower_without_a_ring_is_refused(sizing, monkeypatch):
    monkeypatch.setattr(opamp, "RING_LEAST", 1e12)
    opamp.ring.cache_clear()
    try:
        with pytest.raises(SizingError, match="no pole pair above 1e\\+06 MHz"):
            opamp.ring(sizing, "tt", REGIONS[1])
    finally:
        opamp.ring.cache_clear()
