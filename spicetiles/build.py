import sys
from pathlib import Path

from spicetiles import tiles
from spicetiles.writers import gds, lef, spice


def build(out: Path) -> list:
    written = []
    for cell in tiles.cells():
        written.append(gds.write(cell, out / "gds" / f"{cell.name}.gds"))
        written.append(spice.write(cell, out / "spice" / f"{cell.name}.spice"))
        written.append(lef.write(cell, out / "lef" / f"{cell.name}.lef"))
    return written


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    out = Path(argv[0] if argv else "build")
    for path in build(out):
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
