import json

import klayout.db as db
import pytest

from spicetiles import tech
from spicetiles.checks import rings

OUTER = (0, 0, 10000, 8000)
HOLE = (500, 500, 9500, 7500)
PERIMETER = 34000
CONTACT = 170
CENTRES = list(range(0, PERIMETER, 500))
LIMIT = 1000


def new_layout(name="pair_n"):
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell(name)


def draw(cell, layer, *boxes, dx=0):
    entry = tech.layers()[layer]
    index = cell.layout().layer(entry.gds, entry.datatype)
    for x0, y0, x1, y1 in boxes:
        cell.shapes(index).insert(db.Box(x0 + dx, y0, x1 + dx, y1))


def label(cell, layer, net, x, y):
    entry = tech.layers()[layer]
    index = cell.layout().layer(entry.gds, entry.datatype)
    cell.shapes(index).insert(db.Text(net, db.Trans(db.Point(x, y))))


def band(outer=OUTER, hole=HOLE):
    (ox0, oy0, ox1, oy1), (hx0, hy0, hx1, hy1) = outer, hole
    return [(ox0, oy0, ox1, hy0), (ox0, hy1, ox1, oy1), (ox0, hy0, hx0, hy1), (hx1, hy0, ox1, hy1)]


def on_walk(s):
    width, height = 9500, 7500
    if s <= width:
        return 250 + s, 250
    if s <= width + height:
        return 9750, 250 + s - width
    if s <= 2 * width + height:
        return 9750 - (s - width - height), 7750
    return 250, 7750 - (s - 2 * width - height)


def squares(centres):
    half = CONTACT // 2
    return [(x - half, y - half, x + half, y + half) for x, y in map(on_walk, centres)]


def with_gap(centres, start, gap):
    placed = start + CONTACT + gap
    return sorted([c for c in centres if not start < c < placed + CONTACT] + [placed])


def ring(cell, net="VSS", dx=0, licon=CENTRES, mcon=CENTRES, tap=None, li1=None, met1=None, implant="psdm"):
    draw(cell, "tap", *(tap or band()), dx=dx)
    draw(cell, implant, *band(grown(OUTER, 125), grown(HOLE, -125)), dx=dx)
    draw(cell, "li1", *(li1 or band()), dx=dx)
    draw(cell, "met1", *(met1 or band()), dx=dx)
    draw(cell, "licon1", *squares(licon), dx=dx)
    draw(cell, "mcon", *squares(mcon), dx=dx)
    if net:
        label(cell, "met1.label", net, 250 + dx, 4000)


def grown(box, margin):
    x0, y0, x1, y1 = box
    return x0 - margin, y0 - margin, x1 + margin, y1 + margin


def mos(cell, dx=0):
    draw(cell, "diff", (3000, 3000, 7000, 5000), dx=dx)
    draw(cell, "poly", (4500, 2500, 5500, 5500), dx=dx)


def well(cell, dx=0):
    draw(cell, "nwell", (-1000, -1000, 11000, 9000), dx=dx)


def guarded_nmos(**ring_options):
    layout, cell = new_layout()
    mos(cell)
    ring(cell, **ring_options)
    return layout


def tied_pmos(net="SRC"):
    layout, cell = new_layout("pair_p")
    well(cell)
    mos(cell)
    ring(cell, net, implant="nsdm")
    draw(cell, "licon1", (3500, 3915, 3670, 4085))
    draw(cell, "li1", (400, 3900, 3800, 4100))
    return layout


def problems(report):
    return report.problems + [problem for entry in report.rings for problem in entry.problems]


def test_closed_tied_ring_passes():
    report = rings.analyse("pair_n", guarded_nmos(), [("guard", "VSS")], LIMIT)

    assert report.passed, report.lines()
    assert report.gates == 1
    assert report.lines() == ["pair_n       guard   VSS  p-tap  licon gap 330 nm, mcon gap 330 nm  ok"]


def test_one_grid_gap_in_the_tap_fails():
    bottom, *others = band()
    split = [(bottom[0], bottom[1], 5000, bottom[3]), (5005, bottom[1], bottom[2], bottom[3])]

    report = rings.analyse("pair_n", guarded_nmos(tap=split + others), [("guard", "VSS")], LIMIT)

    assert not report.passed
    assert report.problems == ["NMOS gate at (5.000, 4.000) um lies in no closed p-tap ring on VSS"]
    assert report.rings[0].problems == ["no closed ring on VSS in the layout"]


@pytest.mark.parametrize("contact", ["licon", "mcon"])
@pytest.mark.parametrize("gap, passed", [(LIMIT, True), (LIMIT + 5, False)])
def test_contact_gap_at_the_rule_passes_and_one_step_past_fails(contact, gap, passed):
    centres = {"licon": CENTRES, "mcon": CENTRES, contact: with_gap(CENTRES, 1500, gap)}

    report = rings.analyse("pair_n", guarded_nmos(**centres), [("guard", "VSS")], LIMIT)

    assert report.rings[0].gaps[contact] == gap
    assert report.passed == passed
    if not passed:
        assert report.lines() == [
            f"pair_n       guard   FAIL  {contact} gap of 1005 nm along the ring, over the 1000 nm rule"]


@pytest.mark.parametrize("rail", ["li1", "met1"])
def test_break_in_a_rail_fails(rail):
    bottom, *others = band()
    broken = [(bottom[0], bottom[1], 1000, bottom[3]), (1100, bottom[1], bottom[2], bottom[3])]

    report = rings.analyse("pair_n", guarded_nmos(**{rail: broken + others}), [("guard", "VSS")], LIMIT)

    assert problems(report) == [f"{rail} broken for 100 nm along the ring"]


def test_missing_contact_layer_is_a_gap_of_the_whole_ring():
    report = rings.analyse("pair_n", guarded_nmos(licon=[]), [("guard", "VSS")], LIMIT)

    assert report.rings[0].gaps["licon"] == PERIMETER
    assert not report.passed


def test_p_ring_on_vdd_fails():
    report = rings.analyse("pair_n", guarded_nmos(net="VDD"), [("guard", "VDD")], LIMIT)

    assert problems(report) == ["NMOS gate at (5.000, 4.000) um lies in no closed p-tap ring on VSS",
                                "p-tap ring on VDD, not VSS"]


def test_n_ring_on_an_unrelated_net_fails():
    layout, cell = new_layout("pair_p")
    well(cell)
    mos(cell)
    ring(cell, "BIAS", implant="nsdm")

    report = rings.analyse("pair_p", layout, [("guard", "BIAS")], LIMIT)

    assert not report.passed
    assert report.problems[0].startswith("PMOS gate at (5.000, 4.000) um lies in no closed n-tap ring")
    assert report.rings[0].problems == [
        "n-tap ring on BIAS, which is neither VDD nor a PMOS source or drain in its n-well"]


@pytest.mark.parametrize("net", ["VDD", "SRC"])
def test_n_ring_on_vdd_or_on_the_pmos_source_passes(net):
    report = rings.analyse("pair_p", tied_pmos(net), [("guard", net)], LIMIT)

    assert report.passed, report.lines()
    assert report.lines()[0].split()[:4] == ["pair_p", "guard", net, "n-tap"]


def test_nmos_outside_every_ring_fails():
    layout = guarded_nmos()
    mos(layout.top_cell(), dx=20000)

    report = rings.analyse("pair_n", layout, [("guard", "VSS")], LIMIT)

    assert report.lines() == [
        "pair_n       FAIL  NMOS gate at (25.000, 4.000) um lies in no closed p-tap ring on VSS",
        "pair_n       guard   VSS  p-tap  licon gap 330 nm, mcon gap 330 nm  ok"]


def test_pmos_without_an_n_ring_fails():
    layout, cell = new_layout("pair_p")
    well(cell)
    mos(cell)

    report = rings.analyse("pair_p", layout, [], LIMIT)

    assert len(report.problems) == 1
    assert report.problems[0].startswith("PMOS gate at (5.000, 4.000) um lies in no closed n-tap ring")


def test_n_ring_around_another_well_does_not_guard():
    layout, cell = new_layout("pair_p")
    draw(cell, "nwell", *band((-1000, -1000, 11000, 9000), (1000, 1000, 9000, 7000)), (2000, 2000, 8000, 6000))
    mos(cell)
    ring(cell, "VDD", implant="nsdm")

    report = rings.analyse("pair_p", layout, [("guard", "VDD")], LIMIT)

    assert len(report.problems) == 1
    assert report.problems[0].startswith("PMOS gate at (5.000, 4.000) um lies in no closed n-tap ring of its n-well")
    assert not report.rings[0].problems


@pytest.mark.parametrize("larger", ["left", "right"])
def test_two_rings_report_each_gap_and_the_worst(larger):
    layout, cell = new_layout()
    for side, dx in (("left", 0), ("right", 20000)):
        mos(cell, dx)
        ring(cell, dx=dx, licon=with_gap(CENTRES, 1500, 900 if side == larger else 700))

    report = rings.analyse("pair_n", layout, [("left", "VSS"), ("right", "VSS")], LIMIT)

    assert report.passed, report.lines()
    assert {entry.name: entry.gaps["licon"] for entry in report.rings} == {
        "left": 900 if larger == "left" else 700, "right": 900 if larger == "right" else 700}
    assert report.worst("licon") == 900
    assert report.worst("mcon") == 330


@pytest.mark.parametrize("first, second", [(700, 900), (900, 700)])
def test_ring_with_two_gaps_reports_the_larger(first, second):
    licon = with_gap(with_gap(CENTRES, 1500, first), 20000, second)

    report = rings.analyse("pair_n", guarded_nmos(licon=licon), [("guard", "VSS")], LIMIT)

    assert report.rings[0].gaps["licon"] == 900


def test_gap_across_the_start_of_the_walk_is_measured_whole():
    licon = [c for c in CENTRES if c not in (0, 500, PERIMETER - 500)]

    report = rings.analyse("pair_n", guarded_nmos(licon=licon), [("guard", "VSS")], LIMIT)

    assert report.rings[0].gaps["licon"] == 1830


@pytest.mark.parametrize("intervals, gap", [
    ([(100, 900)], 200),
    ([(0, 100), (50, 300), (700, 900)], 400),
    ([(700, 900), (0, 100), (50, 300)], 400),
    ([(100, 200), (900, 950)], 700),
    ([(500, 600), (300, 400)], 700),
    ([(0, 1000)], 0),
    ([(400, 400)], 1000),
    ([], 1000),
])
def test_longest_gap_is_cyclic(intervals, gap):
    assert rings.longest_gap(intervals, 1000) == gap


def test_projection_follows_the_walk():
    box = db.Box(*OUTER), db.Box(*HOLE)
    corner = [db.Box(165, 165, 335, 335)]
    top = [db.Box(4000, 7600, 4200, 7900)]

    assert rings.project(corner, *box) == ([(0, 85), (PERIMETER - 85, PERIMETER)], PERIMETER)
    assert rings.project(top, *box)[0] == [(9500 + 7500 + 5550, 9500 + 7500 + 5750)]


# A contact at a corner of the band, ending on the hole's edge or one grid step past it, and the
# walk positions of the contacts it replaces there.
EDGE_CONTACTS = {
    "right": ((9330, 165, 9500, 335), (9335, 165, 9505, 335), (9000, 9500, 10000)),
    "top": ((9665, 7330, 9835, 7500), (9665, 7335, 9835, 7505), (16500, 17000, 17500)),
    "left": ((500, 7665, 670, 7835), (495, 7665, 665, 7835), (26000, 26500, 27000)),
    "bottom": ((165, 500, 335, 670), (165, 495, 335, 665), (33500, 0, 500)),
}


@pytest.mark.parametrize("placed, gap", [("on", 1165), ("past", 830)])
@pytest.mark.parametrize("edge", list(EDGE_CONTACTS))
def test_contact_ending_on_the_hole_edge_covers_only_its_own_side(edge, placed, gap):
    on, past, replaced = EDGE_CONTACTS[edge]
    layout = guarded_nmos(licon=[c for c in CENTRES if c not in replaced])
    draw(layout.top_cell(), "licon1", on if placed == "on" else past)

    report = rings.analyse("pair_n", layout, [("guard", "VSS")], LIMIT)

    # The next contact round the corner starts 915 nm along the other side. A contact on the
    # edge leaves the 250 nm to the corner open as well, and one step past the edge reaches
    # 85 nm round the corner.
    assert report.rings[0].gaps["licon"] == gap
    assert report.passed == (gap <= LIMIT)


def test_ring_without_a_manifest_entry_fails():
    report = rings.analyse("pair_n", guarded_nmos(), [], LIMIT)

    assert report.lines() == [
        "pair_n       ring at (0.000, 0.000) um FAIL  p-tap ring on VSS has no entry in the manifest"]


def test_manifest_entry_without_a_ring_fails():
    report = rings.analyse("pair_n", guarded_nmos(), [("guard", "VSS"), ("outer", "VSS")], LIMIT)

    assert problems(report) == ["no closed ring on VSS in the layout"]
    assert report.rings[1].name == "outer"


def test_unlabelled_ring_fails():
    report = rings.analyse("pair_n", guarded_nmos(net=""), [("guard", "VSS")], LIMIT)

    assert "p-tap ring on no labelled net" in problems(report)
    assert "no closed ring on VSS in the layout" in problems(report)


def test_two_labels_on_one_net_are_a_short():
    layout = guarded_nmos()
    label(layout.top_cell(), "met1.pin", "GND", 9750, 4000)

    report = rings.analyse("pair_n", layout, [("guard", "VSS")], LIMIT)

    assert "labels GND and VSS on one net, a short" in report.problems


def guarded_resistor(body=True):
    """A poly strip from one labelled li pad to another, its middle under poly.res when body is set."""
    layout, cell = new_layout("r2r_units")
    ring(cell)
    draw(cell, "poly", (4500, 1500, 5500, 6500))
    if body:
        draw(cell, "polyres", (4500, 2500, 5500, 5500))
    for y in (1800, 6000):
        draw(cell, "licon1", (4915, y, 5085, y + 170))
        draw(cell, "li1", (4800, y - 100, 5200, y + 270))
    label(cell, "li1.pin", "A", 5000, 1885)
    label(cell, "li1.pin", "B", 5000, 6085)
    return layout


def test_resistor_body_parts_its_two_ends():
    report = rings.analyse("r2r_units", guarded_resistor(), [("guard", "VSS")], LIMIT)

    assert report.passed, report.lines()


def test_poly_strip_without_a_body_is_a_short():
    report = rings.analyse("r2r_units", guarded_resistor(body=False), [("guard", "VSS")], LIMIT)

    assert report.problems == ["labels A and B on one net, a short"]


def test_non_rectangular_ring_fails():
    report = rings.analyse("pair_n", guarded_nmos(tap=band() + [(10000, 0, 11000, 1000)]), [("guard", "VSS")],
                           LIMIT)

    assert report.rings[0].problems == [
        "p-tap ring is not a rectangle with one rectangular hole, which the check cannot measure"]


def test_top_cell_of_another_name_fails():
    report = rings.analyse("pair_p", guarded_nmos(), [], LIMIT)

    assert report.problems == ["GDS top cell is pair_n, not pair_p"]


def test_cell_with_no_gates_and_no_rings_says_so():
    layout, _ = new_layout("ladder")

    report = rings.analyse("ladder", layout, [], LIMIT)

    assert report.passed
    assert report.lines() == ["ladder       no gates and no rings"]


@pytest.fixture
def on_disk(tmp_path):
    gds = tmp_path / "pair_n.gds"
    guarded_nmos().write(str(gds))
    manifest = tmp_path / "pair_n.json"
    manifest.write_text(json.dumps({"cell": "pair_n", "rings": [{"name": "guard", "net": "VSS"}]}))
    return gds, manifest


def test_files_on_disk_pass(on_disk):
    assert rings.check("pair_n", *on_disk, LIMIT).passed


def test_missing_gds_fails(on_disk, tmp_path):
    report = rings.check("pair_n", tmp_path / "absent.gds", on_disk[1], LIMIT)

    assert report.problems == [f"no GDS at {tmp_path / 'absent.gds'}"]


@pytest.mark.parametrize("garble", [lambda data: data[:len(data) // 2], lambda data: b"not a GDS file\n"])
def test_garbled_gds_fails(on_disk, garble):
    gds, manifest = on_disk
    gds.write_bytes(garble(gds.read_bytes()))

    report = rings.check("pair_n", gds, manifest, LIMIT)

    assert not report.passed
    assert report.problems[0].startswith(f"GDS {gds} cannot be read (")


def test_missing_manifest_fails(on_disk, tmp_path):
    report = rings.check("pair_n", on_disk[0], tmp_path / "absent.json", LIMIT)

    assert report.problems == [f"no manifest at {tmp_path / 'absent.json'}"]


@pytest.mark.parametrize("text, fault", [
    ('{"cell": "pair_n", "rings": [', "is not valid JSON"),
    ('[]', "is not an object with a list of rings"),
    ('{"cell": "pair_n", "rings": {}}', "is not an object with a list of rings"),
    ('{"cell": "pair_n", "rings": [], "nets": []}', "has keys"),
    ('{"cell": "pair_p", "rings": []}', "is for cell 'pair_p', not pair_n"),
    ('{"cell": "pair_n", "rings": [{"name": "guard"}]}', "with no net"),
    ('{"cell": "pair_n", "rings": [{"name": "guard", "net": ""}]}', "with no net"),
    ('{"cell": "pair_n", "rings": [{"net": "VSS"}]}', "with no name"),
    ('{"cell": "pair_n", "rings": [{"name": "guard", "net": "VSS", "kind": "p"}]}', "keys other than"),
    ('{"cell": "pair_n", "rings": [{"name": "a", "net": "VSS"}, {"name": "a", "net": "VSS"}]}', "names two rings a"),
])
def test_broken_manifest_fails(on_disk, text, fault):
    gds, manifest = on_disk
    manifest.write_text(text)

    report = rings.check("pair_n", gds, manifest, LIMIT)

    assert len(report.problems) == 1
    assert report.problems[0].startswith(f"manifest {manifest} ")
    assert fault in report.problems[0]


def config(tmp_path):
    path = tmp_path / "tiles.toml"
    path.write_text(f'[library]\ncells = ["pair_n"]\nlayout = "{tmp_path}/{{cell}}.gds"\n')
    return str(path)


def test_main_passes_a_guarded_cell(on_disk, tmp_path, capsys):
    assert rings.main([config(tmp_path), "--manifests", str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == (
        "rings: 1 of 1 cells pass, 1 rings, worst licon gap 330 nm, worst mcon gap 330 nm")


def test_main_fails_on_a_missing_manifest(on_disk, tmp_path, capsys):
    assert rings.main([config(tmp_path), "--manifests", str(tmp_path / "absent")]) == 1
    out = capsys.readouterr().out
    assert "no manifest at" in out and "0 of 1 cells pass" in out


def test_main_fails_without_the_gap_rule(on_disk, tmp_path, capsys, monkeypatch):
    table = {name: value for name, value in tech.rules().table.items() if name != "ring.gap"}
    monkeypatch.setattr(tech.rules(), "table", table)

    assert rings.main([config(tmp_path), "--manifests", str(tmp_path)]) == 1
    assert "no rule ring.gap" in capsys.readouterr().out


def test_tap_ring_with_the_other_implant_guards_nothing():
    layout, cell = new_layout()
    mos(cell)
    ring(cell, implant="nsdm")
    well_layout, well_cell = new_layout("pair_p")
    well(well_cell)
    mos(well_cell)
    ring(well_cell, "VDD", implant="psdm")

    n_report = rings.analyse("pair_n", layout, [("guard", "VSS")], LIMIT)
    p_report = rings.analyse("pair_p", well_layout, [("guard", "VDD")], LIMIT)

    assert n_report.problems == ["NMOS gate at (5.000, 4.000) um lies in no closed p-tap ring on VSS"]
    assert p_report.problems[0].startswith("PMOS gate at (5.000, 4.000) um lies in no closed n-tap ring")
    assert [ring.problems for ring in n_report.rings] == [["no closed ring on VSS in the layout"]]
    assert [ring.problems for ring in p_report.rings] == [["no closed ring on VDD in the layout"]]


@pytest.mark.parametrize("order", [(700, 900), (900, 700)])
def test_summary_gives_the_worst_gap_over_cells(order):
    reports = [rings.Report(f"cell{index}", rings=[rings.Ring("guard", "VSS", "p-tap", {"licon": gap, "mcon": 200})])
               for index, gap in enumerate(order)]

    assert rings.summary(reports) == "rings: 2 of 2 cells pass, 2 rings, worst licon gap 900 nm, worst mcon gap 200 nm"
