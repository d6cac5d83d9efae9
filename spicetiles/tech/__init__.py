import os
import re
import tomllib
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

HERE = Path(__file__).parent
KITS = {"sky130": "sky130A"}
PURPOSES = {"drawing", "pin", "label", "cut", "marker", "implant"}


class TechError(ValueError):
    pass


@dataclass(frozen=True)
class Layer:
    name: str
    gds: int
    datatype: int
    purpose: str
    lef: str


@dataclass(frozen=True)
class Flavour:
    name: str
    model: str
    well: str
    implant: str
    tap_implant: str
    w_min: int
    w_max: int
    l_min: int
    l_max: int


def kit_root(kit: str = "sky130") -> Path:
    if kit not in KITS:
        raise TechError(f"kit {kit!r} is not supported; spicetiles draws on {sorted(KITS)}")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TechError("PDK_ROOT is not set")
    path = Path(root) / KITS[kit]
    if not path.is_dir():
        raise TechError(f"{path} does not exist")
    return path


def _read_toml(path: Path) -> dict:
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise TechError(f"{path}: file not found") from None
    except tomllib.TOMLDecodeError as error:
        raise TechError(f"{path}: not valid TOML ({error})") from None


def load_layers(path: Path = HERE / "layers.toml") -> dict:
    table = _read_toml(path)
    if not table:
        raise TechError(f"{path}: no layers")
    layers = {}
    seen = {}
    for name, entry in table.items():
        if not isinstance(entry, dict):
            raise TechError(f"{path}: layer {name} is not a table")
        try:
            layer = Layer(name, entry["gds"], entry["datatype"], entry["purpose"], entry.get("lef", ""))
        except KeyError as missing:
            raise TechError(f"{path}: layer {name} has no {missing.args[0]}") from None
        for key in ("gds", "datatype"):
            value = getattr(layer, key)
            if not isinstance(value, int) or isinstance(value, bool) or not 0 <= value < 65536:
                raise TechError(f"{path}: layer {name} has {key} {value!r}, not a GDS number")
        if not isinstance(layer.purpose, str) or layer.purpose not in PURPOSES:
            raise TechError(f"{path}: layer {name} has unknown purpose {layer.purpose!r}")
        if not isinstance(layer.lef, str):
            raise TechError(f"{path}: layer {name} has a lef name that is not a string")
        pair = (layer.gds, layer.datatype)
        if pair in seen:
            raise TechError(f"{path}: layers {seen[pair]} and {name} share {pair[0]}/{pair[1]}")
        seen[pair] = name
        layers[name] = layer
    return layers


class Rules:
    def __init__(self, table: dict, path: Path):
        self.path = path
        self.table = {}
        for name, entry in table.items():
            units = [key for key in ("nm", "nm2") if isinstance(entry, dict) and key in entry]
            if len(units) != 1:
                raise TechError(f"{path}: rule {name} needs one value, in nm or in nm2")
            value = entry[units[0]]
            if not isinstance(value, int) or isinstance(value, bool) or value < 0:
                raise TechError(f"{path}: rule {name} has {value!r}, not a whole number of {units[0]}")
            self.table[name] = value

    def __getitem__(self, name: str) -> int:
        try:
            return self.table[name]
        except KeyError:
            raise TechError(f"{self.path}: no rule {name}") from None

    def __contains__(self, name: str) -> bool:
        return name in self.table


def load_rules(path: Path = HERE / "rules.toml") -> Rules:
    table = _read_toml(path)
    if not table:
        raise TechError(f"{path}: no rules")
    return Rules(table, path)


@lru_cache(maxsize=None)
def layers() -> dict:
    return load_layers()


@lru_cache(maxsize=None)
def rules() -> Rules:
    return load_rules()


def flavour(name: str) -> Flavour:
    table = rules()
    if name == "n":
        return Flavour("n", "sky130_fd_pr__nfet_g5v0d10v5", "", "nsdm", "psdm",
                       table["sky130_fd_pr__nfet_g5v0d10v5:wmin"], table["sky130_fd_pr__nfet_g5v0d10v5:wmax"],
                       table["sky130_fd_pr__nfet_g5v0d10v5:lmin"], table["sky130_fd_pr__nfet_g5v0d10v5:lmax"])
    if name == "p":
        return Flavour("p", "sky130_fd_pr__pfet_g5v0d10v5", "nwell", "psdm", "nsdm",
                       table["sky130_fd_pr__pfet_g5v0d10v5:wmin"], table["sky130_fd_pr__pfet_g5v0d10v5:wmax"],
                       table["sky130_fd_pr__pfet_g5v0d10v5:lmin"], table["sky130_fd_pr__pfet_g5v0d10v5:lmax"])
    raise TechError(f"device flavour {name!r} is neither 'n' nor 'p'")


def check_kit(kit: str) -> str:
    if kit not in KITS:
        raise TechError(f"kit {kit!r} is not supported; spicetiles draws on {sorted(KITS)}")
    return kit


@dataclass(frozen=True)
class MimModel:
    """Coefficients of the kit's MIM capacitor model, C = ca (w + dw) (l + dw) for w and l in um."""
    ca: float
    dw: float

    def capacitance(self, w_um: float, l_um: float) -> float:
        """Capacitance of one unit in F."""
        return self.ca * (w_um + self.dw) * (l_um + self.dw)


MIM_CORNERS = ("nom", "high", "low")
MIM_LINE = re.compile(r"\.param\s+(\w+)\s*=\s*\{\s*([-+\d.eE]+)\s*\+\s*corner_factor\s*\*\s*([-+\d.eE]+)\s*\}")


@lru_cache(maxsize=None)
def mim_model(kit: str = "sky130", corner: str = "nom") -> MimModel:
    """The MIM coefficients of one of the kit's capacitance corners."""
    if corner not in MIM_CORNERS:
        raise TechError(f"capacitance corner {corner!r} is not one of {MIM_CORNERS}")
    return read_mim_model(kit_root(kit) / f"libs.tech/combined/continuous/parameters_cap_{corner}.spice")


def read_mim_model(path: Path) -> MimModel:
    """Every .lib section of the kit sets corner_factor to 1, so a value is its base plus its corner step."""
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise TechError(f"{path}: file not found") from None
    values = {}
    for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        found = [(number, line) for number, line in enumerate(lines, start=1)
                 if re.match(rf"\.param\s+{name}\s*=", line)]
        if len(found) != 1:
            raise TechError(f"{path}: {len(found)} lines set {name}, expected one")
        number, line = found[0]
        match = MIM_LINE.match(line)
        try:
            values[name] = float(match.group(2)) + float(match.group(3))
        except (AttributeError, ValueError):
            raise TechError(f"{path}:{number}: cannot read {name} from {line.strip()!r}") from None

    # the kit gives dw in metres and its model scales it to um
    return MimModel(values["sw_cap_mim_ca"], values["sw_cap_mim_dw"] * 1e6)
