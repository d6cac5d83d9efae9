import json
import sys
from pathlib import Path

from spicetiles import tiles
from spicetiles.blocks.dac import Dac
from spicetiles.blocks.ladder import Ladder
from spicetiles.blocks.opamp import Opamp
from spicetiles.sizing.ladder import size_ladder
from spicetiles.sizing.opamp import size_opamp
from spicetiles.writers import gds, lef, spice

COMMAND = "make views (python -m spicetiles.build)"


def schematics() -> list:
    """Blocks that have a schematic and no layout yet."""
    opamp = Opamp(size_opamp())
    ladder = Ladder(size_ladder(size_opamp()))
    return [opamp.cell("opamp"), ladder.cell("ladder4"), Dac(ladder, opamp).cell("dac4")]


def build(out: Path) -> list:
    written = []
    for cell in tiles.cells():
        written.append(gds.write(cell, out / "gds" / f"{cell.name}.gds"))
        written.append(spice.write(cell, out / "spice" / f"{cell.name}.spice", by=COMMAND))
        written.append(lef.write(cell, out / "lef" / f"{cell.name}.lef", by=COMMAND))
        written.append(write_rings(cell, out / "rings" / f"{cell.name}.json"))
    for cell in schematics():
        written.append(spice.write(cell, out / "spice" / f"{cell.name}.spice", by=COMMAND))
    return written


def write_rings(cell, path: Path) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    rings = [{"name": ring.name, "net": ring.net} for ring in cell.rings]
    path.write_text(json.dumps({"cell": cell.name, "rings": rings}, indent=2) + "\n")
    return path


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    out = Path(argv[0] if argv else "build")
    for path in build(out):
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
