import math
import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np

from spicetiles import tech
from spicetiles.devices.resistor import MODEL as RESISTOR
from spicetiles.tech import TechError
from spicetiles.tech import spice as kit

FOLDER = Path(__file__).parent / "tables"
COMMAND = "python -m spicetiles.sizing.tables"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
FLAVOURS = ("n", "p")

WIDTH_UM = 5.0
LENGTHS_UM = (0.5, 1.0, 2.0, 4.0)
VGS_STEP = 0.05
VGS_POINTS = 67
BIASES = ((0.05, 0.0), (0.25, 0.0), (0.5, 0.0), (1.65, 0.0), (1.65, 0.5), (1.65, 1.0), (1.65, 2.0), (1.65, 2.5))
CAPACITANCES = ("cgg", "cgd", "cgs", "cdg", "cdd", "cds", "csg", "csd", "css")
COLUMNS = ("l_um", "vds", "vsb", "vgs", "id_w", "gm_id", "gds_id", "gmb_id", "vth", "vdsat",
           *(f"{name}_w" for name in CAPACITANCES))
FIGURES = COLUMNS[4:]
PARAMETERS = ("id", "gm", "gds", "gmbs", "vth", "vdsat")
TERMINALS = ("g", "d", "s")
CHARGE_FREQUENCY = 1e6
DRAIN_ROWS = (0.25, 0.5, 1.65)
SATURATED_ROW = 1.65

# Below this density the kit's current is leakage and its gm/Id means nothing, so no search starts there.
FLOOR = 1e-15

RESISTOR_WIDTHS_UM = (1.41, 2.85)
RESISTOR_LENGTHS_UM = (5.0, 10.0, 20.0, 40.0, 80.0)
RESISTOR_COLUMNS = ("corner", "w_um", "l_um", "ohms")


ERRORS = re.compile(r"(?m)^\s*(error|fatal)\b|Timestep too small|no such command|Unable to open", re.I)


class TableError(ValueError):
    pass


def model(flavour: str) -> str:
    try:
        return tech.flavour(flavour).model
    except TechError as error:
        raise TableError(str(error)) from None


def check_corner(corner: str) -> str:
    if corner not in CORNERS:
        raise TableError(f"corner {corner!r} is not in the tables, which hold {', '.join(CORNERS)}")
    return corner


def table_path(flavour: str, corner: str, folder: Path = FOLDER) -> Path:
    return Path(folder) / f"{flavour}fet_{check_corner(corner)}.csv"


def vgs_grid() -> np.ndarray:
    return np.round(np.arange(VGS_POINTS) * VGS_STEP, 6)


@dataclass(frozen=True)
class Point:
    """One device's small-signal figures at one bias, per um of width where they scale with it.

    Capacitances are the model's charge derivatives with their signs: cgd is dQg/dVd, so a
    capacitance between two terminals reads negative, and cdg differs from cgd in saturation.
    """
    vgs: float
    id_w: float
    gm_id: float
    gds_id: float
    gmb_id: float
    vth: float
    vdsat: float
    cgg_w: float
    cgd_w: float
    cgs_w: float
    cdg_w: float
    cdd_w: float
    cds_w: float
    csg_w: float
    csd_w: float
    css_w: float

    def charges(self) -> np.ndarray:
        """dQ/dV per um of width among gate, drain, source and body, completed by charge conservation."""
        matrix = np.zeros((4, 4))
        matrix[:3, :3] = np.reshape([getattr(self, f"{name}_w") for name in CAPACITANCES], (3, 3))
        matrix[:3, 3] = -matrix[:3, :3].sum(axis=1)
        matrix[3] = -matrix[:3].sum(axis=0)
        return matrix


class Table:
    """gm/Id table of one device flavour at one corner. Voltages are magnitudes, so a pfet reads like an nfet."""

    def __init__(self, flavour: str, corner: str, values: np.ndarray, path: Path):
        self.flavour = flavour
        self.corner = corner
        self.values = values
        self.path = path

    def _bias_rows(self, vds: float):
        rows = [index for index, (d, _) in enumerate(BIASES) if math.isclose(d, vds)]
        if not rows:
            raise TableError(f"{self.path}: vds = {vds} V is not tabulated; "
                             f"the tables hold {sorted({d for d, _ in BIASES})}")
        return rows

    def _lengths(self, l_um: float) -> list:
        """Neighbouring tabulated lengths and their weights, linear in log L."""
        for index, length in enumerate(LENGTHS_UM):
            if math.isclose(length, l_um):
                return [(index, 1.0)]
        if not LENGTHS_UM[0] < l_um < LENGTHS_UM[-1]:
            raise TableError(f"{self.path}: L = {l_um} um is outside the tabulated {LENGTHS_UM[0]} to {LENGTHS_UM[-1]} um")
        upper = next(k for k, length in enumerate(LENGTHS_UM) if length > l_um)
        fraction = math.log(l_um / LENGTHS_UM[upper - 1]) / math.log(LENGTHS_UM[upper] / LENGTHS_UM[upper - 1])
        return [(upper - 1, 1 - fraction), (upper, fraction)]

    def _curve(self, l_um: float, vds: float, vsb: float) -> np.ndarray:
        """Figures against vgs at one L and vds, with L and vsb interpolated between tabulated values."""
        return sum(weight * self._length_curve(length, vds, vsb) for length, weight in self._lengths(l_um))

    def _length_curve(self, length: int, vds: float, vsb: float) -> np.ndarray:
        rows = self._bias_rows(vds)
        levels = [BIASES[row][1] for row in rows]
        if not levels[0] - 1e-9 <= vsb <= levels[-1] + 1e-9:
            raise TableError(f"{self.path}: vsb = {vsb:.3f} V at vds = {vds} V is outside the tabulated "
                             f"{levels[0]} to {levels[-1]} V")
        upper = next((k for k, level in enumerate(levels) if level >= vsb - 1e-9), len(levels) - 1)
        if math.isclose(levels[upper], vsb, abs_tol=1e-9) or upper == 0:
            return self._logged(self.values[length, rows[upper]])
        fraction = (vsb - levels[upper - 1]) / (levels[upper] - levels[upper - 1])
        low, high = self._logged(self.values[length, rows[upper - 1]]), self._logged(self.values[length, rows[upper]])
        return low + fraction * (high - low)

    @staticmethod
    def _logged(curve: np.ndarray) -> np.ndarray:
        # current is interpolated on a log scale, because it is exponential in weak inversion
        curve = curve.copy()
        curve[:, 0] = np.log(curve[:, 0])
        return curve

    def at(self, l_um: float, vds: float, vsb: float, vgs: float) -> Point:
        """The figures at a gate-source voltage."""
        curve = self._curve(l_um, vds, vsb)
        grid = vgs_grid()
        if not grid[0] <= vgs <= grid[-1]:
            raise TableError(f"{self.path}: vgs = {vgs:.3f} V is outside the tabulated 0 to {grid[-1]} V")
        figures = [float(np.interp(vgs, grid, curve[:, k])) for k in range(len(FIGURES))]
        figures[0] = math.exp(figures[0])
        return Point(vgs, *figures)

    def bias(self, l_um: float, vds: float, vsb: float, id_w: float) -> Point:
        """The figures at a current density in A/um, found on the rising part of the curve."""
        curve = self._curve(l_um, vds, vsb)
        grid = vgs_grid()
        logged = curve[:, 0]
        target = math.log(id_w) if id_w > 0 else -math.inf
        start = int(np.argmax(logged >= math.log(FLOOR)))
        if np.any(np.diff(logged[start:]) <= 0):
            raise TableError(f"{self.path}: current at L = {l_um} um, vds = {vds} V, vsb = {vsb} V does not rise with vgs")
        if not logged[start] <= target <= logged[-1]:
            raise TableError(f"{self.path}: {id_w:.4g} A/um at L = {l_um} um is outside the tabulated "
                             f"{math.exp(logged[start]):.3g} to {math.exp(logged[-1]):.3g} A/um")
        vgs = float(np.interp(target, logged[start:], grid[start:]))
        return self.at(l_um, vds, vsb, vgs)


    def drain_current(self, l_um: float, vds: float, vgs: float) -> float:
        """Current density in A/um at any drain voltage in saturation, without body effect."""
        return along_drain([self.at(l_um, row, 0, vgs).id_w for row in DRAIN_ROWS], vds)

    def conductance_scale(self, l_um: float, vds: float, id_w: float) -> float:
        """gds/Id at a drain voltage over gds/Id at 1.65 V, at one current density and without body effect."""
        values = [self.bias(l_um, row, 0, id_w).gds_id for row in DRAIN_ROWS]
        return along_drain(values, vds) / values[-1]

    def diode(self, l_um: float, id_w: float) -> Point:
        """The point of a diode-connected device, whose drain voltage is its gate voltage."""
        grid = vgs_grid()
        low, high = grid[1], grid[-1]
        if not self.drain_current(l_um, low, low) <= id_w <= self.drain_current(l_um, high, high):
            raise TableError(f"{self.path}: a diode of L = {l_um} um cannot carry {id_w:.4g} A/um within the table")
        for _ in range(60):
            middle = (low + high) / 2
            if self.drain_current(l_um, middle, middle) < id_w:
                low = middle
            else:
                high = middle
        return self.bias(l_um, SATURATED_ROW, 0, self.drain_current(l_um, SATURATED_ROW, middle))

    def efficiency(self, l_um: float, vds: float, vsb: float, gm_id: float) -> Point:
        """The figures where gm/Id falls to a value, above the weak-inversion plateau."""
        curve = self._curve(l_um, vds, vsb)
        grid = vgs_grid()
        peak = int(np.argmax(np.where(curve[:, 0] >= math.log(FLOOR), curve[:, 1], -np.inf)))
        falling = curve[peak:, 1]
        if not falling[-1] <= gm_id <= falling[0]:
            raise TableError(f"{self.path}: gm/Id = {gm_id} at L = {l_um} um is outside the tabulated "
                             f"{falling[-1]:.3g} to {falling[0]:.3g} /V")
        vgs = float(np.interp(-gm_id, -falling, grid[peak:]))
        return self.at(l_um, vds, vsb, vgs)


def along_drain(values: list, vds: float) -> float:
    """A figure at the DRAIN_ROWS interpolated at a drain voltage, its logarithm linear in vds.

    It holds its value at the lowest row below them and follows the last slope above them.
    """
    logged = [math.log(value) for value in values]
    if vds > DRAIN_ROWS[-1]:
        slope = (logged[-1] - logged[-2]) / (DRAIN_ROWS[-1] - DRAIN_ROWS[-2])
        return math.exp(logged[-1] + slope * (vds - DRAIN_ROWS[-1]))
    return math.exp(float(np.interp(vds, DRAIN_ROWS, logged)))


def read_table(flavour: str, corner: str, folder: Path = FOLDER) -> Table:
    path = table_path(flavour, corner, folder)
    expected = f"# device = {model(flavour)}, corner = {corner}"
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise TableError(f"{path}: table not found; make it with {COMMAND}") from None
    if len(lines) < 3 or not lines[0].startswith("# generated by"):
        raise TableError(f"{path}:1: not a generated table")
    if not lines[1].startswith(expected + ","):
        raise TableError(f"{path}:2: {lines[1]!r} is not a table of {model(flavour)} at {corner}")
    if tuple(lines[2].split(",")) != COLUMNS:
        raise TableError(f"{path}:3: columns {lines[2]!r}, expected {','.join(COLUMNS)}")
    grid = vgs_grid()
    values = np.full((len(LENGTHS_UM), len(BIASES), len(grid), len(FIGURES)), np.nan)
    keys = {(length, bias, round(vgs, 6)): (i, j, k) for i, length in enumerate(LENGTHS_UM)
            for j, bias in enumerate(BIASES) for k, vgs in enumerate(grid)}
    for number, line in enumerate(lines[3:], start=4):
        try:
            numbers = [float(word) for word in line.split(",")]
            if len(numbers) != len(COLUMNS) or not all(map(math.isfinite, numbers)):
                raise ValueError
            where = keys[(numbers[0], (numbers[1], numbers[2]), round(numbers[3], 6))]
        except (ValueError, KeyError):
            raise TableError(f"{path}:{number}: cannot read {line!r}") from None
        if not np.isnan(values[where][0]):
            raise TableError(f"{path}:{number}: repeats the grid point of an earlier row")
        if numbers[4] <= 0:
            raise TableError(f"{path}:{number}: current density {numbers[4]} is not positive")
        values[where] = numbers[4:]
    if np.isnan(values).any():
        raise TableError(f"{path}: {int(np.isnan(values[..., 0]).sum())} grid points are missing")
    return Table(flavour, corner, values, path)


@lru_cache(maxsize=None)
def table(flavour: str, corner: str, kit_name: str = "sky130") -> Table:
    tech.check_kit(kit_name)
    return read_table(flavour, corner)


class Resistor:
    """Resistance of one res_high_po unit against drawn length, at one corner."""

    def __init__(self, corner: str, points: dict, path: Path):
        self.corner = corner
        self.points = points
        self.path = path

    def ohms(self, w_um: float, l_um: float) -> float:
        widths = [w for w in self.points if math.isclose(w, w_um)]
        if not widths:
            raise TableError(f"{self.path}: width {w_um} um is not tabulated; the table holds {sorted(self.points)}")
        lengths, values = zip(*sorted(self.points[widths[0]].items()))
        if not lengths[0] <= l_um <= lengths[-1]:
            raise TableError(f"{self.path}: L = {l_um} um is outside the tabulated {lengths[0]} to {lengths[-1]} um")
        return float(np.interp(l_um, lengths, values))


def read_resistor(corner: str, folder: Path = FOLDER) -> Resistor:
    check_corner(corner)
    path = Path(folder) / f"{RESISTOR.split('__')[1]}.csv"
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise TableError(f"{path}: table not found; make it with {COMMAND}") from None
    if len(lines) < 3 or not lines[0].startswith("# generated by") or not lines[1].startswith(f"# device = {RESISTOR}"):
        raise TableError(f"{path}: not a generated table of {RESISTOR}")
    if tuple(lines[2].split(",")) != RESISTOR_COLUMNS:
        raise TableError(f"{path}:3: columns {lines[2]!r}, expected {','.join(RESISTOR_COLUMNS)}")
    points = {}
    for number, line in enumerate(lines[3:], start=4):
        words = line.split(",")
        try:
            if len(words) != len(RESISTOR_COLUMNS):
                raise ValueError
            w_um, l_um, ohms = (float(word) for word in words[1:])
            if not ohms > 0:
                raise ValueError
        except ValueError:
            raise TableError(f"{path}:{number}: cannot read {line!r}") from None
        if words[0] == corner:
            points.setdefault(w_um, {})[l_um] = ohms
    expected = len(RESISTOR_WIDTHS_UM) * len(RESISTOR_LENGTHS_UM)
    if sum(map(len, points.values())) != expected:
        raise TableError(f"{path}: {sum(map(len, points.values()))} points at {corner}, expected {expected}")
    return Resistor(corner, points, path)


@lru_cache(maxsize=None)
def resistor(corner: str, kit_name: str = "sky130") -> Resistor:
    tech.check_kit(kit_name)
    return read_resistor(corner)


def device_deck(flavour: str, corner: kit.Corner) -> tuple:
    """A deck that sweeps vgs at every length and bias, and the names of the files it writes.

    The operating-point capacitances of the kit's BSIM4 model leave out the overlap capacitances, so
    the charge matrix is measured instead, by an AC run at every gate voltage on three copies of each
    device, each copy driven on its gate, drain or source.
    """
    name = model(flavour)
    sign = 1 if flavour == "n" else -1
    lines = [f"gm/Id table of {name} at {corner.name}", *kit.model_lines(corner), f".temp {corner.temp}",
             "vd d 0 0", "vg g 0 0", "vb b 0 0", "vgdc gdc 0 0", "vddc ddc 0 0", "vbdc bdc 0 0"]
    vectors, probes = [], []
    for index, length in enumerate(LENGTHS_UM):
        lines.append(f"xl{index} d g 0 b {name} W={WIDTH_UM:g} L={length:g} nf=1")
        vectors += [f"@m.xl{index}.m{name}[{parameter}]" for parameter in PARAMETERS]
        for driven in TERMINALS:
            for terminal, bias in zip(TERMINALS, ("gdc", "ddc", "0")):
                probes.append(f"v{terminal}{index}{driven}")
                lines.append(f"{probes[-1]} {terminal}{index}{driven} {bias} dc 0" + (" ac 1" if terminal == driven else ""))
            lines.append(f"xc{index}{driven} d{index}{driven} g{index}{driven} s{index}{driven} bdc {name} "
                         f"W={WIDTH_UM:g} L={length:g} nf=1")
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(vectors) + " " + " ".join(f"{probe}#branch" for probe in probes)]
    files = []
    for index, (vds, vsb) in enumerate(BIASES):
        files.append((f"bias{index}.txt", f"charge{index}.txt"))
        lines += [f"alter vd dc = {sign * vds:g}", f"alter vb dc = {-sign * vsb:g}",
                  f"dc vg 0 {sign * (VGS_POINTS - 1) * VGS_STEP:.2f} {sign * VGS_STEP:g}",
                  f"wrdata {files[-1][0]} " + " ".join(vectors),
                  f"alter vddc dc = {sign * vds:g}", f"alter vbdc dc = {-sign * vsb:g}",
                  "set appendwrite", "unset wr_vecnames",
                  "foreach gate " + " ".join(f"{sign * vgs:g}" for vgs in vgs_grid()), "alter vgdc dc = $gate",
                  f"ac lin 1 {CHARGE_FREQUENCY:g} {CHARGE_FREQUENCY:g}",
                  f"wrdata {files[-1][1]} " + " ".join(f"i({probe})" for probe in probes),
                  "end", "unset appendwrite", "set wr_vecnames"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", files


def charges(path: Path, points: int) -> np.ndarray:
    """dQ/dV among gate, drain and source of every length at every gate voltage, from the AC currents.

    Each probe's current flows out of its device terminal, so the terminal current is its negative.
    """
    data = np.array([[float(word) for word in line.split()] for line in path.read_text().split("\n") if line.strip()])
    count = len(LENGTHS_UM) * len(TERMINALS) ** 2
    if data.shape != (points, 1 + 2 * count):
        raise TableError(f"{path}: {data.shape} values, expected {points} rows of {1 + 2 * count}")
    imaginary = -data[:, 2::2].reshape(points, len(LENGTHS_UM), len(TERMINALS), len(TERMINALS))
    # the probe order is driven terminal, then measured terminal, so swap to measured by driven
    return np.swapaxes(imaginary, 2, 3) / (2 * math.pi * CHARGE_FREQUENCY)


def resistor_deck(corner: kit.Corner) -> str:
    lines = [f"resistance table of {RESISTOR} at {corner.name}", *kit.model_lines(corner), f".temp {corner.temp}"]
    probes = []
    for w in RESISTOR_WIDTHS_UM:
        for l in RESISTOR_LENGTHS_UM:
            name = f"w{w:g}l{l:g}".replace(".", "p")
            lines += [f"v{name} t{name} 0 0.1", f"x{name} t{name} 0 0 {RESISTOR} w={w:g} l={l:g}"]
            probes.append((w, l, name))
    lines += [".control", "op"]
    lines += [f"let ohms_{name} = -0.1 / i(v{name})" for _, _, name in probes]
    lines += ["print " + " ".join(f"ohms_{name}" for _, _, name in probes), ".endc", ".end"]
    return "\n".join(lines) + "\n", probes


def ngspice(deck: str, folder: Path, name: str) -> str:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(kit.SPICEINIT)
    (folder / f"{name}.sp").write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    if done.returncode != 0 or ERRORS.search(done.stdout) or ERRORS.search(done.stderr):
        raise TableError(f"ngspice failed on {folder / name}.sp:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return done.stdout


def sweep_device(flavour: str, corner: kit.Corner, folder: Path) -> list:
    """Rows of the table, one per length, bias and gate voltage."""
    deck, files = device_deck(flavour, corner)
    ngspice(deck, folder, "sweep")
    grid = vgs_grid()
    rows = []
    for (vds, vsb), (name, charge_name) in zip(BIASES, files):
        matrices = charges(folder / charge_name, len(grid))
        lines = (folder / name).read_text().split("\n")
        header = lines[0].split()
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
        if data.shape != (len(grid), len(header)):
            raise TableError(f"{folder / name}: {data.shape[0]} points of {len(header)} columns, expected {len(grid)}")
        for index, length in enumerate(LENGTHS_UM):
            column = {parameter: np.abs(data[:, header.index(f"@m.xl{index}.m{model(flavour)}[{parameter}]")])
                      for parameter in PARAMETERS}
            current = np.maximum(column["id"], 1e-30)
            for k, vgs in enumerate(grid):
                rows.append([length, vds, vsb, vgs, current[k] / WIDTH_UM,
                             *(column[name][k] / current[k] for name in ("gm", "gds", "gmbs")),
                             column["vth"][k], column["vdsat"][k],
                             *(matrices[k, index].ravel() / WIDTH_UM)])
    return rows


def sweep_resistor(corner: kit.Corner, folder: Path) -> list:
    deck, probes = resistor_deck(corner)
    printed = dict(re.findall(r"(?m)^ohms_(\S+) = (\S+)$", ngspice(deck, folder, "resistor")))
    try:
        return [[corner.name, w, l, float(printed[name])] for w, l, name in probes]
    except (KeyError, ValueError):
        raise TableError(f"{folder}: {len(printed)} of {len(probes)} resistances printed at {corner.name}") from None


def number(value, digits: int = 4) -> str:
    return value if isinstance(value, str) else f"{value:.{digits}g}"


def write_csv(path: Path, description: str, columns: tuple, rows: list, digits: int = 4) -> Path:
    lines = [f"# generated by {COMMAND}; do not edit", f"# {description}", ",".join(columns)]
    lines += [",".join(number(value, digits) for value in row) for row in rows]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def describe(flavour: str, corner: kit.Corner) -> str:
    return (f"device = {model(flavour)}, corner = {corner.name}, process = {corner.process}, temp = {corner.temp:g} C, "
            f"W = {WIDTH_UM:g} um, one finger, magnitudes of id/W in A/um, charge derivatives dQ/dV per W in F/um")


def generate(folder: Path = FOLDER, corners: tuple = CORNERS, flavours: tuple = FLAVOURS) -> list:
    """Sweeps every table, a run a thread, and writes them into the folder."""
    known = kit.read_corners()
    for name in corners:
        check_corner(name)
        if name not in known:
            raise TableError(f"corner {name} is not in {kit.LIMITS}")
    jobs = [(flavour, known[name]) for flavour in flavours for name in corners]
    with tempfile.TemporaryDirectory(prefix="sizing_tables_") as scratch:
        scratch = Path(scratch)
        with ThreadPoolExecutor(len(os.sched_getaffinity(0))) as pool:
            sweeps = list(pool.map(lambda job: sweep_device(*job, scratch / f"{job[0]}_{job[1].name}"), jobs))
            resistances = list(pool.map(lambda name: sweep_resistor(known[name], scratch / f"r_{name}"), corners))
    written = [write_csv(table_path(flavour, corner.name, folder), describe(flavour, corner), COLUMNS, rows)
               for (flavour, corner), rows in zip(jobs, sweeps)]
    rows = [row for found in resistances for row in found]
    widths = ", ".join(f"{w:g}" for w in RESISTOR_WIDTHS_UM)
    written.append(write_csv(Path(folder) / f"{RESISTOR.split('__')[1]}.csv",
                             f"device = {RESISTOR}, widths {widths} um, 0.1 V across one unit", RESISTOR_COLUMNS, rows, 6))
    return written


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0]) if argv else FOLDER
    for path in generate(folder):
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
