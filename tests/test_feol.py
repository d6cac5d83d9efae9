import klayout.db as db
import pytest

from spicetiles import tech, tiles
from spicetiles.cell import Cell
from spicetiles.checks import configs, feol
from spicetiles.checks.configs import ConfigError
from spicetiles.checks.feol import FeolError
from spicetiles.primitives.diffpair import DiffPair, DiffPairError
from spicetiles.primitives.guardring import Guarded
from spicetiles.writers import gds

RULES_TOML = """\
[library]
cells = ["pair_n", "pair_p"]
layout = "build/gds/{cell}.gds"

[[cell]]
name = "pair_p"
layout = ""

[[cell]]
name = "ladder"
layout = "other/ladder.gds"
"""


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("feol")
    return folder, feol.write_deck(feol.kit_deck(), folder)


@pytest.fixture(scope="module")
def pair_n(tmp_path_factory):
    return gds.write(tiles.SAMPLES["pair_n"].cell("pair_n"), tmp_path_factory.mktemp("gds") / "pair_n.gds")


def edited(source, target, layer: str, change):
    """The layout with the shapes of one layer replaced by change(shapes)."""
    entry = tech.layers()[layer]
    layout = db.Layout()
    layout.read(str(source))
    index = layout.layer(entry.gds, entry.datatype)
    for cell in layout.each_cell():
        region = db.Region(cell.shapes(index))
        cell.shapes(index).clear()
        cell.shapes(index).insert(change(region))
    layout.write(str(target))
    return target


def shrunk(source, target, layer: str, by: int):
    return edited(source, target, layer, lambda region: region.sized(-by))


def raised(source, target, layer: str, by: int):
    return edited(source, target, layer, lambda region: region | region.moved(0, by))


def test_clean_cell_passes(run, pair_n):
    folder, deck = run

    result = feol.check("pair_n", pair_n, deck, folder)

    assert result.passed, result.line()
    assert result.line().endswith("clean")


@pytest.mark.parametrize("layer, rule", [("hvi", "hvdifftap.22"), ("nsdm", "n/psdm.5a")])
def test_shrunk_enclosure_fails_and_names_the_rule(run, pair_n, tmp_path, layer, rule):
    folder, deck = run
    copy = shrunk(pair_n, tmp_path / "pair_n.gds", layer, 60)

    result = feol.check("pair_n", copy, deck, folder)

    assert not result.passed
    assert result.violations[rule] > 0
    assert rule in result.line()


def test_enclosure_one_grid_step_short_fails(run, pair_n, tmp_path):
    folder, deck = run
    copy = shrunk(pair_n, tmp_path / "pair_n.gds", "hvi", 5)

    result = feol.check("pair_n", copy, deck, folder)

    assert set(result.violations) == {"hvdifftap.22"}


def test_well_spacing_one_grid_step_short_fails(run, tmp_path, monkeypatch):
    folder, deck = run
    table = dict(tech.rules().table)
    for name in ("hvdifftap.18", "hvdifftap.24"):
        table[name] -= 5
    monkeypatch.setattr(tech.rules(), "table", table)
    close = gds.write(tiles.SAMPLES["diff_by_well"].cell("diff_by_well"), tmp_path / "diff_by_well.gds")

    result = feol.check("diff_by_well", close, deck, folder)

    assert set(result.violations) == {"hvdifftap.18", "hvdifftap.24"}


def test_widest_finger_the_device_accepts_passes_and_one_grid_step_more_fails(run, tmp_path):
    folder, deck = run
    pair = Guarded(DiffPair("p", w=5.695, l=3, fingers=10, dummies=2, rows=1), "n", "VDD")
    widest = gds.write(pair.cell("pair_p_wide"), tmp_path / "pair_p_wide.gds")
    wider = raised(widest, tmp_path / "pair_p_wider.gds", "diff", 5)

    assert feol.check("pair_p_wide", widest, deck, folder).passed
    # the taller diffusion also breaks the poly and implant enclosures at its top edge
    assert feol.check("pair_p_wide", wider, deck, folder).violations["licon.12"] > 0
    with pytest.raises(DiffPairError, match="W = 5.7 um per finger fails licon.12"):
        DiffPair("p", w=5.7, l=3, fingers=10, dummies=2, rows=1)


def test_deck_copy_turns_front_end_on_and_back_end_off(run):
    _, deck = run
    lines = deck.read_text().splitlines()

    assert "FEOL    = true # front-end-of-line checks" in lines
    assert "BEOL    = false # back-end-of-line checks" in lines
    assert "threads(1)" in lines
    assert not any(line.startswith(("FEOL    = false", "BEOL    = true", "threads(4)")) for line in lines)


@pytest.fixture(scope="module")
def r2r_units(tmp_path_factory):
    return gds.write(tiles.SAMPLES["r2r_units"].cell("r2r_units"), tmp_path_factory.mktemp("gds") / "r2r_units.gds")


def tap_square(path, enclosure: int):
    """A lone p-tap square round one licon, enclosed by the same amount on every side."""
    cell = Cell("tap_square", ())
    size = tech.rules()["licon.3"]
    licon = cell.rect("licon1", 0, 0, size, size)
    cell.add(licon.grown(enclosure).on("tap"))
    cell.add(licon.grown(enclosure + 125).on("psdm"))
    cell.add(licon.grown(80).on("li1"))
    return gds.write(cell, path)


def test_resistor_slots_pass(run, r2r_units):
    folder, deck = run

    assert feol.check("r2r_units", r2r_units, deck, folder).passed


def test_tap_licon_one_step_short_still_fails_licon_7(run, tmp_path):
    folder, deck = run
    enclosure = tech.rules()["licon.7"]
    enough = tap_square(tmp_path / "enough.gds", enclosure)
    short = tap_square(tmp_path / "short.gds", enclosure - 5)

    assert "licon.7" not in feol.check("tap_square", enough, deck, folder).violations
    assert feol.check("tap_square", short, deck, folder).violations["licon.7"] > 0


def test_resistor_slot_one_step_larger_fails(run, r2r_units, tmp_path):
    folder, deck = run
    larger = edited(r2r_units, tmp_path / "r2r_units.gds", "licon1", lambda region: region.sized(5))

    assert feol.check("r2r_units", larger, deck, folder).violations["licon.1b/c"] > 0


def test_switch_text_inside_another_line_is_left_alone(tmp_path):
    source = tmp_path / "kit.lydrc"
    source.write_text("# default FEOL    = false\nFEOL    = false\nBEOL    = true\nthreads(4)\n"
                      "licon.not_interacting(opposite1).output(\"licon.7\")\n")

    deck = feol.write_deck(source, tmp_path / "run")

    assert deck.read_text().splitlines() == [
        "# default FEOL    = false", "FEOL    = true", "BEOL    = false", "threads(1)",
        "licon.not(poly.and(rpm)).not_interacting(opposite1).output(\"licon.7\")"]


def test_deck_without_a_switch_is_refused(tmp_path):
    source = tmp_path / "kit.lydrc"
    source.write_text("FEOL    = false\nthreads(4)\nlicon.not_interacting(opposite1)\n")

    with pytest.raises(FeolError, match="BEOL    = true.*found 0"):
        feol.write_deck(source, tmp_path / "run")


@pytest.mark.parametrize("licon_7, found", [("", 0), ("licon.not_interacting(opposite1)\n" * 2, 2)])
def test_deck_without_exactly_one_licon_7_line_is_refused(tmp_path, licon_7, found):
    source = tmp_path / "kit.lydrc"
    source.write_text("FEOL    = false\nBEOL    = true\nthreads(4)\n" + licon_7)

    with pytest.raises(FeolError, match=rf"licon.not_interacting\(opposite1\).*found {found}"):
        feol.write_deck(source, tmp_path / "run")


def test_missing_deck_is_refused(tmp_path):
    with pytest.raises(FeolError, match="not found"):
        feol.write_deck(tmp_path / "absent.lydrc", tmp_path / "run")


def test_missing_deck_at_run_time_fails(tmp_path, pair_n):
    result = feol.check("pair_n", pair_n, tmp_path / "absent.lydrc", tmp_path)

    assert not result.passed
    assert "no deck" in result.line()


def test_missing_gds_fails(run, tmp_path):
    folder, deck = run

    result = feol.check("pair_n", tmp_path / "absent.gds", deck, folder)

    assert not result.passed
    assert "no GDS" in result.line()


def test_missing_klayout_fails(run, pair_n):
    folder, deck = run

    result = feol.check("pair_n", pair_n, deck, folder, klayout="klayout-absent")

    assert not result.passed
    assert "not on the PATH" in result.line()


@pytest.mark.parametrize("text, fault", [
    ("<report-database><top-cell>pair_n</top-cell><categories/><items><item>", "cannot be parsed"),
    ("", "cannot be parsed"),
    ("<other/>", "not a KLayout report database"),
    ("<report-database><top-cell>pair_n</top-cell><categories/></report-database>", "no categories or no items"),
    ("<report-database><top-cell>pair_p</top-cell><categories/><items/></report-database>", "top cell 'pair_p'"),
    ("<report-database><top-cell>pair_n</top-cell><categories/><items><item><category/></item></items>"
     "</report-database>", "item with no rule"),
])
def test_garbled_report_fails(tmp_path, text, fault):
    report = tmp_path / "pair_n.lyrdb"
    report.write_text(text)

    with pytest.raises(FeolError, match=fault):
        feol.read_report(report, "pair_n")


def test_report_counts_each_rule():
    report = ("<report-database><top-cell>pair_n</top-cell><categories/><items>"
              "<item><category>'n/psdm.5a'</category></item>"
              "<item><category>'hvdifftap.22'</category></item>"
              "<item><category>'n/psdm.5a'</category></item>"
              "</items></report-database>")

    violations = feol.read_report_text(report, "pair_n")

    assert violations == {"n/psdm.5a": 2, "hvdifftap.22": 1}


def test_missing_report_fails(tmp_path):
    with pytest.raises(FeolError, match="no report"):
        feol.read_report(tmp_path / "absent.lyrdb", "pair_n")


def test_cells_with_a_layout_come_from_the_configurations(tmp_path):
    config = tmp_path / "tiles.toml"
    config.write_text(RULES_TOML)
    empty = tmp_path / "dac.toml"
    empty.write_text('[library]\ncells = ["opamp"]\nlayout = ""\n')

    found = configs.layouts([config, empty])

    assert {name: str(path) for name, path in found.items()} == {
        "pair_n": "build/gds/pair_n.gds", "ladder": "other/ladder.gds"}


@pytest.mark.parametrize("text, fault", [
    ("[library\ncells = 1", "not valid TOML"),
    ('[[cell]]\nlayout = "a.gds"\n', "has no name"),
    ('[library]\ncells = ["opamp"]\nlayout = "build/opamp.mag"\n', "not a GDS file"),
])
def test_broken_configuration_is_refused(tmp_path, text, fault):
    config = tmp_path / "broken.toml"
    config.write_text(text)

    with pytest.raises(ConfigError, match=fault):
        configs.layouts([config])


def test_missing_configuration_is_refused(tmp_path):
    with pytest.raises(ConfigError, match="file not found"):
        configs.layouts([tmp_path / "absent.toml"])
    with pytest.raises(ConfigError, match="no sign-off configuration"):
        configs.layouts([])


def test_main_fails_when_no_cell_has_a_layout(tmp_path, capsys):
    config = tmp_path / "dac.toml"
    config.write_text('[library]\ncells = ["opamp"]\nlayout = ""\n')

    assert feol.main([str(config), "--run", str(tmp_path / "run")]) == 1
    assert "no configuration gives a cell a layout" in capsys.readouterr().out


def test_main_fails_on_a_missing_gds(tmp_path, capsys):
    config = tmp_path / "tiles.toml"
    config.write_text(f'[library]\ncells = ["pair_n"]\nlayout = "{tmp_path}/{{cell}}.gds"\n')

    assert feol.main([str(config), "--run", str(tmp_path / "run")]) == 1
    out = capsys.readouterr().out
    assert "pair_n" in out and "no GDS" in out
    assert "0 of 1 cells clean" in out
