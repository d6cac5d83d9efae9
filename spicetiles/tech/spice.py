import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from spicetiles.tech import TechError, _read_toml, kit_root

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "dac.limits.toml"
PASSIVES = ("typ", "low", "high")

# as signoff starts ngspice
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"


@lru_cache(maxsize=None)
def read_corners(path: Path = LIMITS) -> dict:
    """The corners of a limits file, by name."""
    table = _read_toml(path)
    corners = {}
    for entry in table.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], entry["vdd"], entry["temp"],
                            entry.get("res", "typ"), entry.get("cap", "typ"))
        except KeyError as missing:
            raise TechError(f"{path}: a corner has no {missing.args[0]}") from None
        if corner.res not in PASSIVES or corner.cap not in PASSIVES:
            raise TechError(f"{path}: corner {corner.name} has res {corner.res!r} and cap {corner.cap!r}")
        corners[corner.name] = corner
    if not corners:
        raise TechError(f"{path}: no corners")
    return corners


def _section(path: Path, name: str):
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise TechError(f"{path}: file not found") from None
    found = re.search(rf"(?ms)^\.lib {name}[ \t]*$(.*?)^\.endl", text)
    if not found:
        raise TechError(f"{path}: no section {name}")
    for line in found[1].splitlines():
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from _section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def model_lines(corner: Corner, kit: str = "sky130", mismatch: bool = False) -> list:
    """The kit's models for a corner, written out as includes, with its passive corner swapped in as signoff does.

    Through a .lib card the same models take ngspice 45 about 4.5 s a run instead of 0.3 s.
    """
    library = kit_root(kit) / "libs.tech/combined/sky130.lib.spice"
    section = corner.process + ("_mm" if mismatch else "")
    text = "\n".join(_section(library, section))
    if corner.res != "typ":
        if "res_nom" not in text:
            raise TechError(f"{library}: section {section} names no passive corner to replace")
        text = text.replace("res_nom", f"res_{corner.res}").replace("cap_nom", f"cap_{corner.cap}")
        text = text.replace("res_typical__cap_typical", f"res_{corner.res}__cap_{corner.cap}")
    return text.splitlines()


@lru_cache(maxsize=None)
def threshold_mismatch(model: str, kit: str = "sky130") -> float:
    """The kit's sw_mm_vth0 of a device in V um, the threshold sigma of one device of 1 um2."""
    path = kit_root(kit) / "libs.tech/combined/continuous/models_global.spice"
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise TechError(f"{path}: file not found") from None
    found = re.findall(rf"(?m)^\+?\s*sw_mm_vth0_{re.escape(model)}\s*=\s*([-+\d.eE]+)", text)
    if len(found) != 1:
        raise TechError(f"{path}: {len(found)} lines set sw_mm_vth0_{model}, expected one")
    return float(found[0])
