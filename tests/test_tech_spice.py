import pytest

from spicetiles.tech import TechError
from spicetiles.tech import spice as kit


def write(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    return path


def test_corners_of_the_specification():
    corners = kit.read_corners()
    assert len(corners) == 7
    assert corners["ss_hot"] == kit.Corner("ss_hot", "ss", 3.3, 125, "high", "high")
    assert corners["tt"].res == "typ"


@pytest.mark.parametrize("text, message", [
    ('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 3.3\n', "no temp"),
    ('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 3.3\ntemp = 27\nres = "middle"\ncap = "high"\n', "res 'middle'"),
    ('kind = "analog"\n', "no corners"),
    ('[[corner]\nname = "tt"\n', "not valid TOML"),
])
def test_garbled_corners_are_refused(tmp_path, text, message):
    with pytest.raises(TechError, match=message):
        kit.read_corners(write(tmp_path, text))


def test_missing_limits_are_refused(tmp_path):
    with pytest.raises(TechError, match="file not found"):
        kit.read_corners(tmp_path / "limits.toml")


def test_passive_corner_is_swapped_in():
    corners = kit.read_corners()
    hot = "\n".join(kit.model_lines(corners["ss_hot"]))
    assert "parameters_fet_ss.spice" in hot
    assert "parameters_res_high.spice" in hot and "parameters_cap_high.spice" in hot
    assert "res_nom" not in hot and "cap_nom" not in hot

    typical = "\n".join(kit.model_lines(corners["tt"]))
    assert "parameters_res_nom.spice" in typical
    assert "_mm" not in typical
    assert "MC_MM_SWITCH=1" in "\n".join(kit.model_lines(corners["tt"], mismatch=True))


def test_unknown_kit_and_section_are_refused():
    with pytest.raises(TechError, match="nokit"):
        kit.model_lines(kit.Corner("tt", "tt", 3.3, 27), kit="nokit")
    with pytest.raises(TechError, match="no section xx"):
        kit.model_lines(kit.Corner("tt", "xx", 3.3, 27))


def test_threshold_mismatch_of_an_unknown_model_is_refused():
    with pytest.raises(TechError, match="0 lines set sw_mm_vth0_nokit_fet"):
        kit.threshold_mismatch("nokit_fet")
