import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from spicetiles.sizing.tables import (BIASES, DRAIN_ROWS, FIGURES, TableError, along_drain, generate, read_resistor,
                                     read_table, resistor, table)
from spicetiles.tech import TechError
from spicetiles.tech import spice as kit

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
COMMITTED = ROOT / "spicetiles" / "sizing" / "tables"
MODELS = {"n": "sky130_fd_pr__nfet_g5v0d10v5", "p": "sky130_fd_pr__pfet_g5v0d10v5"}
DEEPEST_VSB = max(vsb for vds, vsb in BIASES if vds == 1.65)

POINT_DECK = """gm/Id of one finger of {model} at {corner}
{models}
.temp {temp}
vs s 0 {source}
vb b 0 {source}
vg g 0 {gate}
vd d 0 {drain}
xm1 d g s b {model} W=5 L=1 nf=1
.control
op
print @m.xm1.m{model}[gm] @m.xm1.m{model}[id]
.endc
.end
"""

GARBLES = {
    "non-numeric field": lambda words: words[:5] + ["n/a"] + words[6:],
    "missing column": lambda words: words[:-1],
}


def committed_row(flavour, corner, l_um, vds, vsb, vgs):
    for line in (COMMITTED / f"{flavour}fet_{corner}.csv").read_text().splitlines()[3:]:
        numbers = [float(word) for word in line.split(",")]
        if numbers[:4] == [l_um, vds, vsb, vgs]:
            return numbers
    raise AssertionError(f"no row at L = {l_um}, vds = {vds}, vsb = {vsb}, vgs = {vgs} in {flavour}fet_{corner}.csv")


def figures(point):
    return [getattr(point, name) for name in FIGURES]


def copy_table(tmp_path, name, target=None):
    path = tmp_path / (target or name)
    shutil.copy(COMMITTED / name, path)
    return path


def edit_line(path, number, change):
    lines = path.read_text().splitlines()
    edited = change(lines[number - 1])
    lines[number - 1:number] = [] if edited is None else [edited]
    path.write_text("\n".join(lines) + "\n")


def ngspice(folder, name, deck):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    (folder / ".spiceinit").write_text(kit.SPICEINIT)
    (folder / name).write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", name], cwd=folder, env=environment, capture_output=True, text=True)
    assert done.returncode == 0, f"ngspice failed on {folder / name}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}"
    return done.stdout


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    return root


def test_missing_table_is_refused(tmp_path):
    with pytest.raises(TableError) as error:
        read_table("n", "tt", tmp_path)
    assert str(tmp_path / "nfet_tt.csv") in str(error.value)

    with pytest.raises(TableError) as error:
        read_resistor("tt", tmp_path)
    assert str(tmp_path / "res_high_po.csv") in str(error.value)


@pytest.mark.parametrize("garble", GARBLES)
def test_garbled_row_is_refused(garble, tmp_path):
    path = copy_table(tmp_path, "nfet_tt.csv")
    edit_line(path, 10, lambda line: ",".join(GARBLES[garble](line.split(","))))

    with pytest.raises(TableError) as error:
        read_table("n", "tt", tmp_path)
    assert f"{path}:10:" in str(error.value)


def test_table_of_other_device_is_refused(tmp_path):
    path = copy_table(tmp_path, "pfet_tt.csv", "nfet_tt.csv")

    with pytest.raises(TableError) as error:
        read_table("n", "tt", tmp_path)
    assert f"{path}:2:" in str(error.value)
    assert MODELS["p"] in str(error.value)


def test_missing_grid_row_is_refused(tmp_path):
    path = copy_table(tmp_path, "nfet_tt.csv")
    edit_line(path, 200, lambda line: None)

    with pytest.raises(TableError) as error:
        read_table("n", "tt", tmp_path)
    assert str(path) in str(error.value)
    assert "missing" in str(error.value)


def test_repeated_grid_row_is_refused(tmp_path):
    path = copy_table(tmp_path, "nfet_tt.csv")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines + [lines[199]]) + "\n")

    with pytest.raises(TableError, match=f"{len(lines) + 1}: repeats"):
        read_table("n", "tt", tmp_path)


@pytest.mark.parametrize("corner", ["ff_hot", "nonsense"])
def test_corner_outside_tables_is_refused(corner):
    with pytest.raises(TableError, match=corner):
        table("n", corner)
    with pytest.raises(TableError, match=corner):
        resistor(corner)


def test_unknown_kit_is_refused():
    with pytest.raises(TechError, match="nokit"):
        table("n", "tt", kit_name="nokit")
    with pytest.raises(TechError, match="nokit"):
        resistor("tt", kit_name="nokit")


@pytest.mark.parametrize("flavour, corner, l_um, vds, vsb, vgs", [
    ("n", "tt", 2, 1.65, 0.5, 1.2),
    ("p", "ss_hot", 4, 0.05, 0, 3.3),
    ("n", "ff_cold", 0.5, 1.65, DEEPEST_VSB, 0),
])
def test_grid_point_returns_its_row(flavour, corner, l_um, vds, vsb, vgs):
    row = committed_row(flavour, corner, l_um, vds, vsb, vgs)
    point = table(flavour, corner).at(l_um, vds, vsb, vgs)

    # Current is interpolated through its logarithm, and exp(log(x)) can miss x in the last place.
    assert point.id_w == pytest.approx(row[4], rel=1e-12)
    assert figures(point)[1:] == row[5:]


@pytest.mark.parametrize("flavour", ["n", "p"])
@pytest.mark.parametrize("middle, low, high", [
    ((2, 1.65, 0, 0.925), (2, 1.65, 0, 0.9), (2, 1.65, 0, 0.95)),
    ((2, 1.65, 0.75, 1.2), (2, 1.65, 0.5, 1.2), (2, 1.65, 1.0, 1.2)),
    ((3, 1.65, 0, 1.2), (2, 1.65, 0, 1.2), (4, 1.65, 0, 1.2)),
])
def test_interpolation_lies_between_neighbours(flavour, middle, low, high):
    point = figures(table(flavour, "tt").at(*middle))
    below = committed_row(flavour, "tt", *low)[4:]
    above = committed_row(flavour, "tt", *high)[4:]

    for name, value, first, second in zip(FIGURES, point, below, above):
        assert min(first, second) <= value <= max(first, second), f"{name} at {middle}: {value} outside {first} to {second}"


@pytest.mark.parametrize("flavour, corner, l_um, vsb, vgs", [
    ("n", "tt", 1, 0, 0.9),
    ("p", "ss_cold", 4, 1.0, 1.5),
])
def test_bias_at_grid_current_returns_grid_vgs(flavour, corner, l_um, vsb, vgs):
    row = committed_row(flavour, corner, l_um, 1.65, vsb, vgs)

    assert table(flavour, corner).bias(l_um, 1.65, vsb, row[4]).vgs == pytest.approx(vgs, abs=1e-12)


@pytest.mark.parametrize("l_um, vds, vsb, vgs", [
    (1, 1.65, 0, 3.35),
    (1, 1.65, 0, -0.05),
    (1, 1.65, DEEPEST_VSB + 0.5, 1.2),
    (1, 1.65, -0.1, 1.2),
    (1, 0.05, 0.5, 1.2),
    (0.4, 1.65, 0, 1.2),
    (20, 1.65, 0, 1.2),
])
def test_voltage_or_length_outside_table_is_refused(l_um, vds, vsb, vgs):
    nfet = table("n", "tt")
    with pytest.raises(TableError) as error:
        nfet.at(l_um, vds, vsb, vgs)
    assert str(nfet.path) in str(error.value)


@pytest.mark.parametrize("id_w", [1e-2, 1e-40, 0])
def test_current_density_outside_table_is_refused(id_w):
    nfet = table("n", "tt")
    with pytest.raises(TableError) as error:
        nfet.bias(1, 1.65, 0, id_w)
    assert str(nfet.path) in str(error.value)


LEAST_GM_ID = [
    ("n", "tt", 1, 0),
    ("p", "ss_hot", 4, 1.0),
]


@pytest.mark.parametrize("flavour, corner, l_um, vsb", LEAST_GM_ID)
def test_efficiency_at_the_least_tabulated_gm_id_is_the_last_row(flavour, corner, l_um, vsb):
    row = committed_row(flavour, corner, l_um, 1.65, vsb, 3.3)
    point = table(flavour, corner).efficiency(l_um, 1.65, vsb, row[5])

    assert point.vgs == 3.3
    assert point.id_w == pytest.approx(row[4], rel=1e-12)
    assert figures(point)[1:] == row[5:]


@pytest.mark.parametrize("flavour, corner, l_um, vsb", LEAST_GM_ID)
def test_efficiency_just_under_the_least_tabulated_gm_id_is_refused(flavour, corner, l_um, vsb):
    least = committed_row(flavour, corner, l_um, 1.65, vsb, 3.3)[5]
    device = table(flavour, corner)
    with pytest.raises(TableError, match="outside the tabulated") as error:
        device.efficiency(l_um, 1.65, vsb, math.nextafter(least, 0))
    assert str(device.path) in str(error.value)


def test_resistor_follows_its_table():
    lines = (COMMITTED / "res_high_po.csv").read_text().splitlines()[3:]
    tabulated = {(float(w), float(l)): float(ohms) for corner, w, l, ohms in (line.split(",") for line in lines)
                 if corner == "ss_hot"}
    unit = resistor("ss_hot")

    assert unit.ohms(1.41, 20) == tabulated[1.41, 20]
    assert unit.ohms(2.85, 80) == tabulated[2.85, 80]
    assert unit.ohms(1.41, 25) == pytest.approx(0.75 * tabulated[1.41, 20] + 0.25 * tabulated[1.41, 40], rel=1e-12)
    assert unit.ohms(2.85, 7.5) == pytest.approx(0.5 * tabulated[2.85, 5] + 0.5 * tabulated[2.85, 10], rel=1e-12)

    for w_um, l_um in [(2.0, 20), (1.41, 4), (1.41, 100)]:
        with pytest.raises(TableError):
            unit.ohms(w_um, l_um)


@pytest.mark.parametrize("flavour, corner, source, vgs", [
    ("n", "ss_hot", 0, 0.9),
    ("p", "tt", 3.3, 1.2),
])
def test_gm_id_matches_operating_point(flavour, corner, source, vgs, tmp_path):
    pdk_root()
    sign = 1 if flavour == "n" else -1
    chosen = kit.read_corners()[corner]
    deck = POINT_DECK.format(model=MODELS[flavour], corner=corner, models="\n".join(kit.model_lines(chosen)),
                             temp=chosen.temp, source=source, gate=source + sign * vgs, drain=source + sign * 1.65)
    printed = dict(re.findall(r"(?m)^@\S+\[(gm|id)\] = (\S+)$", ngspice(tmp_path, "point.sp", deck)))

    simulated = abs(float(printed["gm"]) / float(printed["id"]))
    tabulated = table(flavour, corner).at(1, 1.65, 0, vgs).gm_id
    assert simulated == pytest.approx(tabulated, rel=0.05), f"{flavour}fet at {corner}: table {tabulated}, op {simulated}"


def test_input_capacitance_matches_case(tmp_path):
    deck = (CASES / "input_capacitance.sp").read_text().replace("$PDK_ROOT", pdk_root())
    deck = deck.replace(".endc", "print v(s) v(d) v(b) v(sp) v(dp) v(bp)\n.endc")
    stdout = ngspice(tmp_path, "input_capacitance.sp", deck)

    # show prints a block a device, headed by a truncated device name
    shown = {}
    for block in re.split(r"(?m)^\s*device\s+m\.", stdout)[1:]:
        shown[block.split(".")[0]] = {name: float(value) for name, value in
                                      re.findall(r"(?m)^\s+(cgs|id)\s+(\S+)$", block)}
    volts = {node: float(value) for node, value in re.findall(r"(?m)^v\((\w+)\) = (\S+)$", stdout)}

    # The table holds vds 1.65 V and one 5 um finger, and its Cgs, measured by AC, includes the overlap
    # capacitance that the operating point leaves out. The case has 10 um fingers at vds of about 1.4 V
    # (n) and 1.9 V (p), so the window is wide.
    for flavour, device, source, bulk in [("n", "xm1", "s", "b"), ("p", "xm2", "sp", "bp")]:
        sign = 1 if flavour == "n" else -1
        vsb = sign * (volts[source] - volts[bulk])
        simulated = abs(shown[device]["cgs"])
        predicted = -table(flavour, "tt").bias(3, 1.65, vsb, abs(shown[device]["id"]) / 100).cgs_w * 100
        assert simulated == pytest.approx(predicted, rel=0.2), (
            f"{flavour}fet at vsb {vsb:.3f} V: table {predicted:.4g} F, op {simulated:.4g} F")


def test_regeneration_matches_committed_tables(tmp_path):
    pdk_root()
    generate(tmp_path, corners=("tt",), flavours=("n",))

    assert (tmp_path / "nfet_tt.csv").read_text().splitlines() == (COMMITTED / "nfet_tt.csv").read_text().splitlines()
    committed = (COMMITTED / "res_high_po.csv").read_text().splitlines()
    expected = committed[:3] + [line for line in committed[3:] if line.startswith("tt,")]
    assert (tmp_path / "res_high_po.csv").read_text().splitlines() == expected


def test_charges_are_conserved():
    matrix = table("n", "tt").at(1, 1.65, 0.5, 1.2).charges()
    assert abs(matrix.sum(axis=0)).max() < 1e-27
    assert abs(matrix.sum(axis=1)).max() < 1e-27
    assert matrix[0, 0] > 0


# The kit's model card gives nfet_g5v0d10v5 an overlap capacitance cgdo of 2.754679e-10 F/m at nominal
# oxide. In saturation the intrinsic part of dQg/dVd is nearly nil, so the table's cgd is the overlap.
def test_gate_drain_charge_is_the_overlap():
    point = table("n", "tt").at(1, 1.65, 0, 1.2)
    assert point.cgd_w < 0
    assert -point.cgd_w == pytest.approx(2.754679e-10 * 1e-6, rel=0.2)


def test_drain_interpolation_meets_its_rows():
    values = [2.0, 3.0, 5.0]
    for vds, value in zip(DRAIN_ROWS, values):
        assert along_drain(values, vds) == pytest.approx(value)
    assert 2.0 < along_drain(values, 0.4) < 3.0
    assert along_drain(values, 0.1) == pytest.approx(2.0)
    assert along_drain(values, 2.8) > 5.0
    assert along_drain(values[::-1], 2.8) < 2.0


def test_diode_sits_at_its_own_drain_voltage():
    nfet = table("n", "tt")
    point = nfet.diode(1, 1e-6)
    assert nfet.drain_current(1, point.vgs, point.vgs) == pytest.approx(1e-6, rel=1e-6)
    with pytest.raises(TableError, match="cannot carry"):
        nfet.diode(1, 1.0)
