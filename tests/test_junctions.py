import os
import re
import shutil
import subprocess
from collections import defaultdict
from pathlib import Path

import pytest

from spicetiles import tech, tiles
from spicetiles.cell import Device, Junction
from spicetiles.devices.mos import Mos, dummy_devices
from spicetiles.geometry import GeometryError
from spicetiles.tech import spice as kit
from spicetiles.writers import spice
from spicetiles.writers.spice import SpiceError

from test_pair_mismatch import extracted

ROOT = Path(__file__).resolve().parent.parent
INSTANCE = re.compile(r"(?im)^X\S+\s+(\S+)\s+\S+\s+(\S+)\s+\S+\s+sky130_fd_pr__[np]fet_\S+\s+(.*)$")
PARAMETER = re.compile(r"(?i)\b(ad|as|pd|ps)=(\S+)")


def totals(text: str) -> dict:
    """Sums of junction area and perimeter on each drain and source net, in um2 and um.

    A device with drain and source on one net is left out, because Magic gives its second terminal no
    diffusion. Net names are taken up to Magic's "__" and upper-cased.
    """
    found = defaultdict(lambda: [0.0, 0.0])
    lines = INSTANCE.findall(text)
    if not lines:
        raise ValueError("no MOS instance in the netlist")
    for first, third, words in lines:
        drain, source = (name.split("__")[0].upper() for name in (first, third))
        if drain == source:
            continue
        values = {key.lower(): float(value) for key, value in PARAMETER.findall(words)}
        if set(values) != {"ad", "as", "pd", "ps"}:
            raise ValueError(f"an instance gives {sorted(values)} of ad, as, pd and ps")
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            found[net][0] += values[area]
            found[net][1] += values[perimeter]
    return dict(found)


def largest(text: str) -> float:
    return max(float(value) for key, value in PARAMETER.findall(text) if key.lower() in ("ad", "as"))


def test_inner_fingers_share_their_columns_and_end_fingers_take_theirs_whole():
    r = tech.rules()
    row = Mos("n", w=2, l=0.5, fingers=3).row()
    inner = 2 * r["licon.11"] + r["licon.3"]
    end = max(r["poly.7"], r["licon.11"] + r["licon.3"] + r["licon.5c"])
    w = 2000

    first, middle, last = row.junctions("D", "G", "S")
    assert first == Junction(inner * w / 2, inner + w, end * w, 2 * (end + w))
    assert middle == Junction(inner * w / 2, inner + w, inner * w / 2, inner + w)
    assert last == Junction(end * w, 2 * (end + w), inner * w / 2, inner + w)


@pytest.mark.parametrize("end, adjacent, inner, outer", [("left", "S", 1, 0), ("right", "D", 3, 4)])
def test_dummies_take_their_drain_on_the_side_of_the_active_fingers(end, adjacent, inner, outer):
    row = Mos("n", w=1, l=0.5, fingers=1, dummies=2).row()
    found = dummy_devices(row, "MD", end)

    assert [device.fingers for device in found] == [1, 1]
    assert found[0].net("d") == adjacent
    assert found[0].junctions == (row.junction(inner, end == "right"),)
    assert found[1].junctions == (row.junction(outer, end == "right"),)
    assert found[1].junctions[0].source_area == row.share(0 if end == "left" else 5)[0]


def test_fingers_without_their_row_and_a_bad_end_are_refused():
    mos = Mos("n", w=1, l=0.5, fingers=2)
    with pytest.raises(GeometryError, match="left or right"):
        dummy_devices(mos.row(), "MD", "top")
    with pytest.raises(GeometryError, match="no finger of the row has gate X"):
        mos.row().junctions("D", "X", "S")
    with pytest.raises(Exception, match="need that row's junctions"):
        mos.device("M0", "D", "G", "S", "B", 2)
    with pytest.raises(Exception, match="1 junctions for 2 fingers"):
        mos.device("M0", "D", "G", "S", "B", 2, mos.row().junctions("D", "G", "S")[:1])


def test_a_device_without_junctions_is_not_written():
    device = Device("M0", "sky130_fd_pr__nfet_g5v0d10v5", (("d", "D"), ("g", "G"), ("s", "S"), ("b", "B")), 1000, 500, 2)

    with pytest.raises(SpiceError, match="M0 has 0 junctions for 2 fingers"):
        spice.device_lines(device)
    with pytest.raises(GeometryError, match="1 junctions for 2 fingers"):
        Device("M0", device.model, device.nets, 1000, 500, 2, junctions=(Junction(1, 2, 3, 4),))


def test_areas_keep_half_a_grid_square():
    junction = Junction(12.5, 2005, 50_000_000, 500_000)

    assert spice.junction_words(junction) == "ad=0.0000125 as=50 pd=2.005 ps=500"


@pytest.mark.parametrize("text, message", [
    ("", "no MOS instance"),
    ("XM0 D G S B sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1 ad=1 as=1 pd=1\n", "gives"),
])
def test_totals_refuse_a_netlist_they_cannot_read(text, message):
    with pytest.raises(ValueError, match=message):
        totals(text)


@pytest.fixture(scope="module", params=["pair_n", "mirror_n"])
def netlists(request):
    name = request.param
    cell = tiles.SAMPLES[name].cell(name)
    return spice.text(cell), extracted(name).read_text()


def test_schematic_junctions_sum_to_the_extracted_ones_on_every_net(netlists):
    schematic, layout = netlists
    drawn, found = totals(schematic), totals(layout)

    assert set(drawn) == set(found)
    for net in drawn:
        assert drawn[net][0] == pytest.approx(found[net][0], rel=0.02), net
        assert drawn[net][1] == pytest.approx(found[net][1], rel=0.02), net


def test_the_end_strip_is_the_largest_junction_in_both(netlists):
    schematic, layout = netlists

    assert largest(schematic) == pytest.approx(largest(layout), rel=0.02)


def test_the_kit_takes_junction_geometry_in_um(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    corner = kit.read_corners()["tt"]
    deck = [
        "junction unit", *kit.model_lines(corner), ".include " + str(ROOT / "cells" / "mos_n_min.spice"),
        "vd d 0 1", "vg g 0 0", "x1 d g 0 0 mos_n_min", ".control", "op",
        "print @m.x1.xm0_0.msky130_fd_pr__nfet_g5v0d10v5[ad]", "print @m.x1.xm0_0.msky130_fd_pr__nfet_g5v0d10v5[capbd]",
        ".endc", ".end"]
    (tmp_path / ".spiceinit").write_text(kit.SPICEINIT)
    (tmp_path / "deck.sp").write_text("\n".join(deck) + "\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path), OMP_NUM_THREADS="1"))
    printed = dict(re.findall(r"(?m)^\S+\[(\w+)\] = (\S+)", done.stdout))

    # 0.0588 um2 of n+ diffusion at 0.83 fF/um2, plus its sidewall, at 1 V of reverse bias
    assert float(printed["ad"]) == pytest.approx(0.0588e-12, rel=1e-6)
    assert 0.02e-15 < float(printed["capbd"]) < 0.2e-15
