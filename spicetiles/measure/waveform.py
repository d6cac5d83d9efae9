import argparse
import os
import sys
from pathlib import Path

import numpy as np

from spicetiles.measure.saturation import MeasureError


def read(path, count: int, scale: str = "time") -> tuple:
    """The scale and the values of count vectors from a file that ngspice's wrdata wrote, which gives each
    vector its own column of the scale. The scale is time unless the plot's scale is named."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} does not exist")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line!r}") from None
        if len(row) != 2 * count:
            raise MeasureError(f"{path}:{number}: {len(row)} numbers, expected a {scale} and a value for each of {count} vectors")
        rows.append(row)
    if len(rows) < 3:
        raise MeasureError(f"{path} holds {len(rows)} samples")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds a value that is not finite")
    times = table[:, 0]
    if np.any(table[:, 2::2] != times[:, None]):
        raise MeasureError(f"{path}: the vectors have different {scale}s")
    if not np.all(np.diff(times) > 0):
        raise MeasureError(f"{path}: {scale} does not increase")
    return times, *table[:, 1::2].T


def parser(name: str) -> argparse.ArgumentParser:
    """A post script's parser, which takes the folder of the run, $SIGNOFF_DIR unless given."""
    parser = argparse.ArgumentParser(prog=f"python -m spicetiles.measure.{name}")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="folder of the run, $SIGNOFF_DIR unless given")
    return parser


def arguments(parser: argparse.ArgumentParser, argv=None):
    """A post script's arguments with the folder as a Path, or None after saying that there is no folder."""
    found = parser.parse_args(argv)
    if not found.folder:
        name = parser.prog.rsplit(".", 1)[-1]
        print(f"{name}: no folder given and no SIGNOFF_DIR", file=sys.stderr)
        return None
    found.folder = Path(found.folder)
    return found


def run_folder(name: str, argv=None):
    """The folder of a post script's run, given or from $SIGNOFF_DIR, or None after saying that there is none."""
    found = arguments(parser(name), argv)
    return None if found is None else found.folder
