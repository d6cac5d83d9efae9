import klayout.db as db
import pytest

from spicetiles import tech, tiles
from spicetiles.primitives.beside import BesideWell, BesideWellError, well_offset
from spicetiles.devices.mos import Mos


def gap(cell, left_layer, right_layer):
    """Distance from the last left_layer shape outside the n-well to the first right_layer shape at or in it."""
    well = min(s.x0 for s in cell.layer_shapes("nwell"))
    left = max(s.x1 for s in cell.layer_shapes(left_layer) if s.x1 <= well)
    right = min(s.x0 for s in cell.layer_shapes(right_layer) if s.x0 >= well)
    return right - left


def test_diffusion_faces_the_well_at_the_mv_spacing():
    cell = tiles.SAMPLES["diff_by_well"].cell("diff_by_well")
    r = tech.rules()

    assert gap(cell, "diff", "nwell") == r["hvdifftap.24"] == 430
    assert gap(cell, "diff", "nwell") > r["diff/tap.9"]
    assert gap(cell, "tap", "nwell") > r["hvdifftap.20"]


def test_tap_faces_the_well_at_the_mv_spacing():
    cell = tiles.SAMPLES["tap_by_well"].cell("tap_by_well")
    r = tech.rules()

    assert gap(cell, "tap", "nwell") == r["hvdifftap.20"] == 430
    assert gap(cell, "tap", "tap") == r["diff/tap.20 + diff/tap.17,19"]
    assert gap(cell, "diff", "nwell") > r["hvdifftap.24"]


def test_offset_follows_the_largest_rule(monkeypatch):
    nmos = Mos("n", 0.42, 0.5, 2, taps="left").cell("n")
    pmos = Mos("p", 0.42, 0.5, 2).cell("p")
    base = well_offset(nmos, pmos)
    table = dict(tech.rules().table)

    # whichever of the thin-oxide and MV rules is larger moves the well
    for name, extra, moved in (("hvdifftap.24", 100, 100), ("diff/tap.9", 50, 0), ("diff/tap.9", 140, 50)):
        wider = dict(table, **{name: table[name] + extra})
        monkeypatch.setattr(tech.rules(), "table", wider)
        assert well_offset(nmos, pmos) == base + moved


def test_one_thick_oxide_marker_covers_both_devices():
    cell = tiles.SAMPLES["diff_by_well"].cell("diff_by_well")
    marker = db.Region([db.Box(s.x0, s.y0, s.x1, s.y1) for s in cell.layer_shapes("hvi")]).merged()
    devices = db.Region([db.Box(s.x0, s.y0, s.x1, s.y1) for s in cell.shapes if s.layer in ("diff", "tap")])

    assert marker.count() == 1
    assert (devices - marker).is_empty()


def test_both_devices_keep_their_own_nets_and_rings():
    cell = tiles.SAMPLES["tap_by_well"].cell("tap_by_well")

    assert [(d.name, dict(d.nets)["b"]) for d in cell.devices] == [("NM0", "VSS"), ("PM0", "VDD")]
    assert [(r.name, r.net) for r in cell.rings] == [("well", "VDD"), ("guard", "VSS")]
    assert sorted(p.net for p in cell.pins) == sorted(cell.ports)


@pytest.mark.parametrize("nmos, pmos", [
    (Mos("p", 0.42, 0.5, 2), Mos("p", 0.42, 0.5, 2)),
    (Mos("n", 0.42, 0.5, 2), Mos("n", 0.42, 0.5, 2)),
    ("n", Mos("p", 0.42, 0.5, 2)),
])
def test_wrong_flavours_are_refused(nmos, pmos):
    with pytest.raises(BesideWellError):
        BesideWell(nmos, pmos)
