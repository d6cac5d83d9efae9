import tomllib
from pathlib import Path

import pytest

from test_pair_mismatch import ROOT, spec_rows

CROSSINGS = ROOT / "signoff" / "crossings.toml"
LIMITS = ROOT / "signoff" / "dac.limits.toml"
CONFIG = ROOT / "signoff" / "dac.toml"
KEYS = ("min", "max", "figure", "unit", "at")
LOCKED = ("dc_gain", "phase_margin", "quiescent_current", "inl", "dnl")


def differences(crossings, limits, config) -> list:
    """Each row of the crossings that is missing from the sign-off's files or differs from its row there."""
    found = []
    locked, own = spec_rows(limits), spec_rows(config)
    for name, row in spec_rows(crossings).items():
        source = locked.get(name) or own.get(name)
        if source is None:
            found.append(f"{name}: no row of that name in {Path(limits).name} or {Path(config).name}")
            continue
        for key in KEYS:
            if row.get(key) != source.get(key):
                found.append(f"{name}: {key} is {row.get(key)!r}, against {source.get(key)!r}")
    return found


def changed(tmp_path, old, new) -> Path:
    text = CROSSINGS.read_text()
    assert text.count(old) == 1, f"{CROSSINGS} no longer has {old!r} once"
    path = tmp_path / "crossings.toml"
    path.write_text(text.replace(old, new))
    return path


def test_crossings_repeat_their_rows_as_they_stand():
    assert differences(CROSSINGS, LIMITS, CONFIG) == []


def test_crossings_repeat_the_locked_spec_rows():
    repeated = spec_rows(CROSSINGS)
    assert set(LOCKED) <= set(repeated) and set(LOCKED) <= set(spec_rows(LIMITS))


@pytest.mark.parametrize("old, new, says", [
    ('figure = "loop.gain_db"\nmin = 60\n', 'figure = "loop.gain_db"\nmin = 59.9\n', "dc_gain: min"),
    ('max = 350\n', 'max = 351\n', "quiescent_current: max"),
    ('figure = "loop.pm_deg"', 'figure = "loop.ugf_mhz"', "phase_margin: figure"),
    ('unit = "deg"', 'unit = "rad"', "phase_margin: unit"),
    ('max = 350\nunit = "uA"\nabout = "all current from the 3.3 V supply, bias reference included, follower with no load"\ncell = "opamp"\nat = {vcm = [0.3, 1.65, 3.0]}',
     'max = 350\nunit = "uA"\nabout = "all current from the 3.3 V supply, bias reference included, follower with no load"\ncell = "opamp"\nat = {vcm = [0.3, 3.0]}',
     "quiescent_current: at"),
    ('min = 60\n', 'min = 60\nmax = 100\n', "dc_gain: max"),
    ('name = "ring_damping"\nfigure = "ring.damping"\nmin = 0.15', 'name = "ring_damping"\nfigure = "ring.damping"\nmin = 0.14',
     "ring_damping: min"),
    ('name = "phase_margin"', 'name = "phase_margin_crossed"', "phase_margin_crossed: no row"),
])
def test_a_changed_copy_fails(old, new, says, tmp_path):
    found = differences(changed(tmp_path, old, new), LIMITS, CONFIG)
    assert len(found) == 1 and found[0].startswith(says), found


def test_a_garbled_copy_fails(tmp_path):
    path = changed(tmp_path, 'name = "dc_gain"', 'name = "dc_gain')
    with pytest.raises(tomllib.TOMLDecodeError):
        differences(path, LIMITS, CONFIG)


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        differences(tmp_path / "crossings.toml", LIMITS, CONFIG)
    with pytest.raises(FileNotFoundError):
        differences(CROSSINGS, tmp_path / "dac.limits.toml", CONFIG)


def test_a_file_without_rows_fails(tmp_path):
    path = tmp_path / "crossings.toml"
    path.write_text('kind = "analog"\n')
    with pytest.raises(KeyError):
        differences(path, LIMITS, CONFIG)
