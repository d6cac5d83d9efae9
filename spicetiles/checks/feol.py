import argparse
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from spicetiles import tech
from spicetiles.checks.configs import ConfigError, layouts

DECK = Path("libs.tech/klayout/drc/sky130A.lydrc")

# The kit ships this deck with its front-end rules off and four threads. Each
# switch must be found exactly once, so that a changed deck fails here instead
# of running with the wrong rules.
#
# The deck's licon.7, the tap enclosure of a licon, flags every licon wider than
# 0.17 um wherever it lies, so every 0.19 um slot on a poly resistor head fails it,
# the kit's own res_high_po included. The last switch takes the slots on poly under
# rpm out of that one rule; licon.1b/c, licon.2b to 2d and licon.8 still judge them.
SWITCHES = (
    ("FEOL    = false", "FEOL    = true"),
    ("BEOL    = true", "BEOL    = false"),
    ("threads(4)", "threads(1)"),
    ("licon.not_interacting(opposite1)", "licon.not(poly.and(rpm)).not_interacting(opposite1)"),
)


class FeolError(RuntimeError):
    pass


@dataclass
class Result:
    cell: str
    violations: Counter = field(default_factory=Counter)
    error: str = ""

    @property
    def passed(self) -> bool:
        return not self.error and not self.violations

    def line(self) -> str:
        if self.error:
            return f"{self.cell:<12} FAIL  {self.error}"
        if not self.violations:
            return f"{self.cell:<12} clean"
        rules = ", ".join(f"{rule} x{count}" for rule, count in sorted(self.violations.items()))
        return f"{self.cell:<12} FAIL  {sum(self.violations.values())} violations: {rules}"


def kit_deck() -> Path:
    return tech.kit_root() / DECK


def write_deck(source: Path, folder: Path) -> Path:
    try:
        text = source.read_text()
    except FileNotFoundError:
        raise FeolError(f"deck {source} not found") from None
    lines = text.splitlines()
    for old, new in SWITCHES:
        found = [index for index, line in enumerate(lines) if line.startswith(old)]
        if len(found) != 1:
            raise FeolError(f"deck {source}: expected one line starting {old!r}, found {len(found)}")
        lines[found[0]] = new + lines[found[0]][len(old):]
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "sky130A_feol.lydrc"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def read_report(path: Path, cell: str) -> Counter:
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise FeolError(f"no report {path}") from None
    try:
        return read_report_text(text, cell)
    except FeolError as error:
        raise FeolError(f"report {path} {error}") from None


def read_report_text(text: str, cell: str) -> Counter:
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FeolError(f"cannot be parsed ({error})") from None
    if root.tag != "report-database":
        raise FeolError("is not a KLayout report database")
    top = root.findtext("top-cell")
    if top != cell:
        raise FeolError(f"is for top cell {top!r}, not {cell}")
    if root.find("categories") is None or root.find("items") is None:
        raise FeolError("has no categories or no items")
    violations = Counter()
    for item in root.find("items").findall("item"):
        category = (item.findtext("category") or "").strip().strip("'")
        if not category:
            raise FeolError("has an item with no rule")
        violations[category] += 1
    return violations


def check(cell: str, gds: Path, deck: Path, folder: Path, klayout: str = "klayout") -> Result:
    if not gds.is_file():
        return Result(cell, error=f"no GDS at {gds}")
    if not deck.is_file():
        return Result(cell, error=f"no deck at {deck}")
    if shutil.which(klayout) is None:
        return Result(cell, error=f"{klayout} is not on the PATH")
    report = folder / f"{cell}.lyrdb"
    log = folder / f"{cell}.log"
    report.unlink(missing_ok=True)
    command = [klayout, "-b", "-r", str(deck), "-rd", f"input={gds.resolve()}", "-rd", f"report={report.resolve()}"]
    try:
        run = subprocess.run(command, capture_output=True, text=True, timeout=600)
    except subprocess.TimeoutExpired:
        return Result(cell, error="klayout did not finish in 600 s")
    log.write_text(run.stdout + run.stderr)
    if run.returncode:
        return Result(cell, error=f"klayout exited {run.returncode}, see {log}")
    try:
        return Result(cell, read_report(report, cell))
    except FeolError as error:
        return Result(cell, error=str(error))


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m spicetiles.checks.feol")
    parser.add_argument("configs", nargs="*", type=Path)
    parser.add_argument("--run", type=Path, default=Path("build/feol"))
    args = parser.parse_args(argv)
    configs = args.configs or sorted(Path("signoff").glob("*.toml"))
    try:
        cells = layouts(configs)
        deck = write_deck(kit_deck(), args.run)
    except (ConfigError, FeolError, tech.TechError) as error:
        print(f"feol: {error}")
        return 1
    if not cells:
        print("feol: no configuration gives a cell a layout")
        return 1

    failed = 0
    for cell, gds in sorted(cells.items()):
        result = check(cell, gds, deck, args.run)
        print(result.line())
        failed += not result.passed
    print(f"feol: {len(cells) - failed} of {len(cells)} cells clean")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
