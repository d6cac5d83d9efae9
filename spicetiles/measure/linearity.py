import math
import re
import sys
from pathlib import Path

import numpy as np

from spicetiles.measure import waveform
from spicetiles.measure.saturation import MeasureError

FILE = "stair.txt"
LOG = "run.log"
BITS = 4
WIDEST = 8
FIGURES = ("inl_lsb", "dnl_lsb", "monotonic")
TOLERANCE = 0.01


def errors(levels, vref: float) -> tuple:
    """INL of each code and DNL of each step, in LSB against the ideal levels vref code / 2^bits, given
    one level for each of the 2^bits codes."""
    levels = np.asarray(levels, dtype=float)
    lsb = vref / len(levels)
    inl = (levels - lsb * np.arange(len(levels))) / lsb
    dnl = np.diff(levels) / lsb - 1
    return inl, dnl


def largest(levels, vref: float) -> tuple:
    """Largest |INL| and largest |DNL|, both in LSB."""
    inl, dnl = errors(levels, vref)
    return float(np.max(np.abs(inl))), float(np.max(np.abs(dnl)))


def monotonic(levels) -> bool:
    return bool(np.all(np.diff(levels) > 0))


def read(folder, bits: int = BITS) -> tuple:
    """The level of each code and VREF from the bench's stair file."""
    path = Path(folder) / FILE
    codes, levels, reference = waveform.read(path, 2, scale="code")
    count = 2 ** bits
    if len(codes) != count:
        raise MeasureError(f"{path} holds {len(codes)} codes, expected the {count} codes of {bits} bits")
    if np.any(codes != np.arange(count)):
        raise MeasureError(f"{path}: the codes are not 0 to {count - 1}")

    vref = reference[0]
    changed = np.flatnonzero(reference != vref)
    if len(changed):
        raise MeasureError(f"{path}: the reference is {vref:.6g} V at code 0 and {reference[changed[0]]:.6g} V "
                           f"at code {changed[0]}")
    if not vref > 0:
        raise MeasureError(f"{path}: the reference is {vref:.6g} V, not positive")
    return levels, float(vref)


def bench(folder) -> dict:
    """The figures that the bench printed into run.log."""
    path = Path(folder) / LOG
    if not path.is_file():
        raise MeasureError(f"{path} does not exist")
    text = path.read_text(errors="replace")
    found = {}
    for name in FIGURES:
        printed = re.findall(rf"(?m)^[ \t]*{name}[ \t]*=(.*)$", text)
        if len(printed) != 1:
            raise MeasureError(f"{path} prints {name} {len(printed)} times, expected once")
        try:
            value = float(printed[0])
        except ValueError:
            raise MeasureError(f"{path}: {name} is {printed[0].strip()!r}, not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}: {name} is {value}")
        found[name] = value
    if found["monotonic"] not in (0, 1):
        raise MeasureError(f"{path}: monotonic is {found['monotonic']:.6g}, expected 0 or 1")
    return found


def figures(levels, vref: float) -> dict:
    """The figures under the bench's names."""
    inl, dnl = largest(levels, vref)
    return {"inl_lsb": inl, "dnl_lsb": dnl, "monotonic": int(monotonic(levels))}


def check(own: dict, printed: dict):
    """Raise when the bench's figures disagree with those from the stair file."""
    disagreements = [f"{name} {printed[name]:.6g} from the bench against {value:.6g} from {FILE}"
                     for name, value in own.items()
                     if abs(printed[name] - value) > (0 if name == "monotonic" else TOLERANCE)]
    if disagreements:
        raise MeasureError("the bench disagrees, " + ", ".join(disagreements))


def main(argv=None) -> int:
    parser = waveform.parser("linearity")
    parser.add_argument("--bits", type=int, choices=range(BITS, WIDEST + 1), default=BITS,
                        help=f"bits of the DAC, {BITS} unless given")
    found = waveform.arguments(parser, argv)
    if found is None:
        return 1
    try:
        levels, vref = read(found.folder, found.bits)
        own = figures(levels, vref)
        check(own, bench(found.folder))
    except MeasureError as failure:
        print(f"linearity: {failure}", file=sys.stderr)
        return 1

    print(f"linearity: {len(levels)} codes against VREF {vref:.6g} V, in agreement with the bench")
    for name, value in own.items():
        print(f"linearity_{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
