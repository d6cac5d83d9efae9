import shutil
from pathlib import Path

import pytest

from spicetiles import tech
from spicetiles.measure import classab, saturation
from spicetiles.measure.saturation import MeasureError
from spicetiles.tech import TechError
from spicetiles.tech import spice as kit

CASES = Path(__file__).parent / "cases"
CANNED = CASES / "classab_tt_1.65.txt"
TT_ALONE = CASES / "limits_tt.toml"
FOUND = classab.fingers(classab.NETLIST.read_text())
NAMES = classab.probes(FOUND)
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"


def without(prefix: str) -> str:
    return "\n".join(line for line in classab.NETLIST.read_text().splitlines() if not line.startswith(prefix))


@pytest.mark.parametrize("order", [(3, 7, 5), (5, 7, 3)])
def test_spread_picks_least_and_greatest(order):
    values = {3: 2.0, 7: 1.0, 5: 4.0}
    found = classab.spread({seed: values[seed] for seed in order})

    assert (found.least, found.least_seed) == (1.0, 7)
    assert (found.greatest, found.greatest_seed) == (4.0, 5)
    assert found.mean == pytest.approx(7 / 3)


def test_spread_of_nothing_fails():
    with pytest.raises(MeasureError, match="no samples"):
        classab.spread({})


def test_every_finger_summed():
    found = {"MON": (NFET, 3), "MOP": (PFET, 3), "MFN": (NFET, 2), "MFP": (PFET, 4)}
    currents = {"MON": [30e-6, 31e-6, 32e-6], "MOP": [-29e-6, -31e-6, -33e-6],
                "MFN": [0.05e-6, 0.07e-6], "MFP": [2e-6, 2.5e-6, 3e-6, 2.5e-6]}
    values = {saturation.probe(device, found[device][0], "id", finger): current
              for device, fingers in currents.items() for finger, current in enumerate(fingers)}

    assert classab.finger_currents(values, found) == currents
    figures = classab.figures(classab.finger_currents(values, found))
    assert figures["MON (uA)"] == pytest.approx(93)
    assert figures["MOP (uA)"] == pytest.approx(93)
    assert figures["MFN (uA)"] == pytest.approx(0.12)
    assert figures["MFP (uA)"] == pytest.approx(10)
    assert figures["MFN share (%)"] == pytest.approx(100 * 0.12 / 10.12)


def test_finger_counts_of_the_netlist():
    assert FOUND == {"MON": (NFET, 3), "MOP": (PFET, 3), "MFN": (NFET, 2), "MFP": (PFET, 5)}
    assert len(NAMES) == 13


@pytest.mark.parametrize("numbers, message", [((0, 2), "numbered 0, 2, not 0 to 1"),
                                              ((1, 2), "numbered 1, 2, not 0 to 1"),
                                              ((0, 1, 1), "numbered 0, 1, 1, not 0 to 2")])
def test_finger_gap_refused(numbers, message):
    text = "\n".join(f"XMON_{number} OUT GN VSS VSS {NFET} L=0.5 W=4.88 nf=1" for number in numbers)

    with pytest.raises(MeasureError, match=message):
        saturation.finger_counts(text)


def test_netlist_with_a_finger_gap_or_no_device_refused():
    with pytest.raises(MeasureError, match="MON are numbered 0, 2"):
        classab.fingers(without("XMON_1 "))
    with pytest.raises(MeasureError, match="has no MFP"):
        classab.fingers(without("XMFP_"))


def test_canned_output_parses():
    figures = classab.figures(classab.finger_currents(saturation.parse(CANNED.read_text(), NAMES), FOUND))

    assert figures["MON (uA)"] == pytest.approx(89.04, abs=0.01)
    assert figures["MFN (uA)"] == pytest.approx(0.15, abs=0.01)
    assert figures["MFP (uA)"] == pytest.approx(14.58, abs=0.01)


@pytest.mark.parametrize("old, new, message", [
    ("= 2.9165431762e-06\n@m.xdut.xmfp_4", "= 2.91g5431762e-06\n@m.xdut.xmfp_4", "not a number"),
    ("= 2.9678952719e-05\n@m.xdut.xmop_2", "= \n@m.xdut.xmop_2", "printed no @m.xdut.xmop_1"),
    ("@m.xdut.xmfn_1.msky130_fd_pr__nfet_g5v0d10v5[id] = 7.3198381249e-08\n", "", "printed no @m.xdut.xmfn_1"),
])
def test_garbled_output_raises(old, new, message):
    text = CANNED.read_text()
    assert text.count(old) == 1
    with pytest.raises(MeasureError, match=message):
        saturation.parse(text.replace(old, new), NAMES)


def test_no_corners_fails(tmp_path):
    with pytest.raises(TechError, match="no corners"):
        classab.measure(tmp_path, limits=CASES / "limits_no_corners.toml")


def test_missing_ngspice_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))

    assert classab.main(["--runs", str(tmp_path)]) == 1
    assert "classab: ngspice is not on PATH" in capsys.readouterr().err


def test_missing_or_broken_netlist_fails(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    with pytest.raises(MeasureError, match="does not exist"):
        classab.measure(tmp_path, tmp_path / "missing.spice", TT_ALONE, (1,))

    broken = tmp_path / "broken.spice"
    text = classab.NETLIST.read_text()
    broken.write_text(text.replace("\n.ends opamp", "\nXMB1_0 IBIAS IBIAS VSS VSS nokit_device L=4 W=3.68\n.ends opamp"))
    with pytest.raises(MeasureError, match="(?s)ngspice failed .* at tt, 1.65 V common mode"):
        classab.measure(tmp_path, broken, TT_ALONE, (1,))


# With no load the output devices carry the same current, and M7 feeds the floating source alone.
def test_tt_and_one_sample(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    at_corners, at_seeds = classab.measure(tmp_path, limits=TT_ALONE, seeds=(1,))
    m7 = saturation.currents("tt", tmp_path)[saturation.MID_SUPPLY]["M7"] * 1e6

    for figures in (at_corners["tt"], at_seeds[1]):
        assert figures["MON (uA)"] == pytest.approx(figures["MOP (uA)"], rel=0.02)
    nominal = at_corners["tt"]
    assert nominal["MFN (uA)"] + nominal["MFP (uA)"] == pytest.approx(m7, rel=0.02)
    assert at_seeds[1]["MON (uA)"] != pytest.approx(nominal["MON (uA)"], rel=1e-3)

    text = "\n".join(classab.lines(at_corners, at_seeds))
    assert "| MFN share (%) | " in text
    assert "Over 1 mismatch samples at tt, seeds 1 to 1." in text


def test_fingers_agree_without_mismatch(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    tt = kit.read_corners()["tt"]
    nominal = classab.simulate(tmp_path / "tt", tt, classab.NETLIST, FOUND)
    sample = classab.simulate(tmp_path / "tt_seed1", tt, classab.NETLIST, FOUND, 1)

    for device, currents in nominal.items():
        assert currents == pytest.approx([currents[0]] * len(currents), rel=1e-6), device
    assert len(set(sample["MON"])) == len(sample["MON"])


def test_saturation_deck_without_seed_unchanged():
    corner = kit.read_corners()["ss_cold"]
    names = [saturation.probe("MTN", NFET, "vds"), saturation.probe("MOP", PFET, "id")]
    text = saturation.deck(corner, 1.65, Path("opamp.spice"), names)

    assert text.replace(str(tech.kit_root()), "KIT") == (CASES / "saturation_deck_ss_cold_1.65.sp").read_text()


def test_saturation_deck_with_seed():
    corner = kit.read_corners()["tt"]
    lines = saturation.deck(corner, 1.65, Path("opamp.spice"), NAMES, seed=7).splitlines()
    models = kit.model_lines(corner, mismatch=True)

    assert ".param MC_MM_SWITCH=1" in models
    assert lines[1:1 + len(models)] == models
    assert lines[1 + len(models):3 + len(models)] == [".option seed=7", f".temp {corner.temp}"]
    assert ".option seed" not in saturation.deck(corner, 1.65, Path("opamp.spice"), NAMES)
