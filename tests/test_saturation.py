import shutil
from pathlib import Path

import pytest

from spicetiles import tech
from spicetiles.measure import saturation
from spicetiles.measure.saturation import MeasureError

CANNED = Path(__file__).parent / "cases" / "saturation_ss_cold_1.65.txt"
PFETS = {"MTP", "MSNS", "M5", "M6", "M7", "M8", "MABP", "MFP", "MIPP", "MIPN", "MOP"}
MODELS = {device: f"sky130_fd_pr__{'p' if device in PFETS else 'n'}fet_g5v0d10v5" for device in saturation.DEVICES}
NAMES = saturation.probes(MODELS)
BOTH = frozenset(saturation.TAILS)


def judged(margin, tails=BOTH, vcm=0.3):
    """Rows at one common mode with every device 0.5 V into saturation but those given."""
    margins = {device: 0.5 for device in saturation.DEVICES} | margin
    return saturation.rows({vcm: {}}, {vcm: tails}, {vcm: margins})


def test_canned_output_parses():
    values = saturation.parse(CANNED.read_text(), NAMES)
    margins = saturation.margins(values, MODELS)

    assert len(values) == 2 * len(saturation.DEVICES)
    assert margins["MTN"] == pytest.approx(0.5241 - 0.1603, abs=1e-4)
    assert margins["M5"] == pytest.approx(0.3527 - 0.1856, abs=1e-4)


@pytest.mark.parametrize("old, new, message", [
    ("= 1.6030692066e-01", "= 1.60306g2066e-01", "not a number"),
    ("= 1.6030692066e-01", "= nan", "not a number"),
    ("@m.xdut.xmtn_0.msky130_fd_pr__nfet_g5v0d10v5[vdsat]", "", "printed no @m.xdut.xmtn_0"),
])
def test_bad_output_raises(old, new, message):
    text = CANNED.read_text()
    assert old in text
    with pytest.raises(MeasureError, match=message):
        saturation.parse(text.replace(old, new, 1), NAMES)


def test_empty_output_raises():
    with pytest.raises(MeasureError, match="printed nothing"):
        saturation.parse("", NAMES)


@pytest.mark.parametrize("value, failing", [(-1e-4, True), (1e-4, False)])
def test_margin_sign_judged(value, failing):
    found = saturation.failures("ss_cold", judged({"M11": value}))

    assert bool(found) == failing
    assert all("M11 at ss_cold, 0.3 V" in message for message in found)


@pytest.mark.parametrize("device", saturation.OUTPUTS)
@pytest.mark.parametrize("vcm, failing", [(0.3, False), (1.65, True), (3.0, False)])
def test_output_judged_at_mid_supply_alone(device, vcm, failing):
    found = saturation.failures("ss_hot", judged({device: -1e-4}, vcm=vcm))

    assert bool(found) == failing


def test_off_pair_and_tail_not_judged():
    rows = judged({"MTN": -0.2, "MINP": -0.1}, frozenset({"PMOS tail"}))

    assert saturation.failures("ss_cold", rows) == []
    assert not next(row for row in rows if row.label == "NMOS tail").simulated


@pytest.mark.parametrize("low, high", [("M9", "M10"), ("M10", "M9")])
def test_least_over_devices(low, high):
    rows = judged({low: 0.1, high: 0.2})
    row = next(row for row in rows if row.label == "M9 and M10")

    assert row.simulated[0.3] == (low, 0.1)


@pytest.mark.parametrize("low, high", [(0.3, 3.0), (3.0, 0.3)])
def test_least_over_common_modes(low, high):
    row = saturation.Row("M5 and M6", {low: 0.12, high: 0.15}, {low: ("M6", 0.13), high: ("M5", 0.16)})

    assert row.least_hand() == (low, 0.12)
    assert row.least_simulated() == (low, "M6", 0.13)


def test_ss_cold_against_hand(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert tech.kit_root().is_dir()
    report, = saturation.measure(["ss_cold"], tmp_path)

    assert not report.failures(), report.lines()
    compared = [(row.label, vcm, row.simulated[vcm][1], hand) for row in report.rows for vcm, hand in row.hand.items()]
    assert len(compared) == 34
    off = [entry for entry in compared if abs(entry[2] - entry[3]) > 0.15]
    assert not off, off


# The tables hold no hot corner but ss_hot, and M12's margin is least at ff_hot and 3.0 V.
@pytest.mark.parametrize("corner", ["tt", "tt_cold", "tt_hot", "ss_hot", "ff_cold", "ff_hot"])
def test_every_corner(corner, tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    report, = saturation.measure([corner], tmp_path)

    assert not report.failures(), report.failures()


def test_finger_counts():
    text = "\n".join(["XMA_0 a b c d sky130_fd_pr__nfet_g5v0d10v5 L=1 W=2 nf=1",
                      "XMA_1 a b c d sky130_fd_pr__nfet_g5v0d10v5 L=1 W=2 nf=1",
                      "XCM1 a b sky130_fd_pr__cap_mim_m3_1 W=20 L=20",
                      "XMB_0 a b c d sky130_fd_pr__pfet_g5v0d10v5 L=1 W=2 nf=1"])

    assert saturation.finger_counts(text) == {"MA": ("sky130_fd_pr__nfet_g5v0d10v5", 2),
                                               "MB": ("sky130_fd_pr__pfet_g5v0d10v5", 1)}
    with pytest.raises(MeasureError, match="no MOS device"):
        saturation.finger_counts("XCM1 a b sky130_fd_pr__cap_mim_m3_1 W=20 L=20")


# Each tail carries both sides of its pair, M9 its cascode's current and one PMOS side's, and MB1 all of IBIAS.
def test_currents_at_tt_hold_the_branch_sums(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    found = saturation.currents("tt", tmp_path)[1.65]

    assert found["MTN"] == pytest.approx(found["MINP"] + found["MINN"], rel=1e-3)
    assert found["MTP"] == pytest.approx(found["MIPP"] + found["MIPN"], rel=1e-3)
    assert found["MB1"] == pytest.approx(5e-6, rel=1e-3)
    assert found["M9"] == pytest.approx(found["M11"] + found["MIPN"], rel=1e-3)


def test_missing_or_broken_netlist_fails(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    with pytest.raises(MeasureError, match="does not exist"):
        saturation.measure(["ss_cold"], tmp_path, tmp_path / "missing.spice")

    broken = tmp_path / "broken.spice"
    text = saturation.NETLIST.read_text()
    broken.write_text(text.replace("\n.ends opamp", "\nXMB1_0 IBIAS IBIAS VSS VSS nokit_device L=4 W=3.68\n.ends opamp"))
    with pytest.raises(MeasureError, match="ss_cold, 0.3 V common mode"):
        saturation.measure(["ss_cold"], tmp_path, broken)


def test_netlist_without_a_judged_device_fails():
    text = saturation.NETLIST.read_text()
    kept = "\n".join(line for line in text.splitlines() if not line.startswith("XMSNS_"))

    assert set(saturation.models(text)) >= set(saturation.DEVICES)
    with pytest.raises(MeasureError, match="has no MSNS"):
        saturation.models(kept)
