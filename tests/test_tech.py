from pathlib import Path

import pytest

from spicetiles import tech
from spicetiles.tech import TechError

CASES = Path(__file__).parent / "cases"


def test_small_layer_map_loads():
    layers = tech.load_layers(CASES / "layers_good.toml")

    assert sorted(layers) == ["met1", "met1.pin"]
    assert (layers["met1.pin"].gds, layers["met1.pin"].datatype) == (68, 16)
    assert layers["met1.pin"].purpose == "pin"


@pytest.mark.parametrize("case, fault", [
    ("absent.toml", "file not found"),
    ("layers_garbled.toml", "not valid TOML"),
    ("layers_no_gds.toml", "layer met1.pin has no gds"),
    ("layers_float_datatype.toml", "layer met1.pin has datatype 16.5, not a GDS number"),
    ("layers_duplicate_pair.toml", "layers met1 and met1.pin share 68/20"),
    ("layers_unknown_purpose.toml", "layer met1.pin has unknown purpose 'wiring'"),
])
def test_broken_layer_map_is_refused(case, fault):
    path = CASES / case
    with pytest.raises(TechError) as error:
        tech.load_layers(path)

    assert str(path) in str(error.value)
    assert fault in str(error.value)


def test_small_rules_table_loads():
    rules = tech.load_rules(CASES / "rules_good.toml")

    assert rules["m1.1"] == 140
    assert rules["m1.6"] == 83000
    assert "m1.2" not in rules


@pytest.mark.parametrize("case, fault", [
    ("absent.toml", "file not found"),
    ("rules_garbled.toml", "not valid TOML"),
    ("rules_no_value.toml", "rule m1.6 needs one value"),
    ("rules_negative.toml", "rule m1.1 has -140, not a whole number of nm"),
    ("rules_float.toml", "rule m1.1 has 140.5, not a whole number of nm"),
])
def test_broken_rules_table_is_refused(case, fault):
    path = CASES / case
    with pytest.raises(TechError) as error:
        tech.load_rules(path)

    assert str(path) in str(error.value)
    assert fault in str(error.value)


def test_missing_rule_names_the_rule():
    rules = tech.load_rules(CASES / "rules_good.toml")

    with pytest.raises(TechError, match="no rule m1.2"):
        rules["m1.2"]


def test_shipped_tables_load():
    layers = tech.load_layers()
    rules = tech.load_rules()

    for metal in ("li1", "met1", "met2", "met3"):
        assert layers[f"{metal}.pin"].purpose == "pin"
        assert layers[f"{metal}.label"].purpose == "label"
    for model in ("sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5"):
        for limit in ("lmin", "lmax", "wmin", "wmax"):
            assert f"{model}:{limit}" in rules


def test_flavours_take_their_limits_from_the_rules():
    rules = tech.rules()

    for name, model in (("n", "sky130_fd_pr__nfet_g5v0d10v5"), ("p", "sky130_fd_pr__pfet_g5v0d10v5")):
        kind = tech.flavour(name)
        assert kind.model == model
        assert kind.w_min == rules[f"{model}:wmin"]
        assert kind.w_max == rules[f"{model}:wmax"]
        assert kind.l_min == rules[f"{model}:lmin"]


def test_unknown_kit_is_refused():
    with pytest.raises(TechError, match="kit 'nokit' is not supported"):
        tech.check_kit("nokit")
    with pytest.raises(TechError, match="kit 'nokit' is not supported"):
        tech.kit_root("nokit")


def test_list_purpose_is_refused():
    path = CASES / "layers_list_purpose.toml"
    with pytest.raises(TechError) as error:
        tech.load_layers(path)

    assert str(path) in str(error.value)
    assert "met1.pin" in str(error.value)
