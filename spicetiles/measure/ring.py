import math
import sys
from dataclasses import dataclass

import numpy as np

from spicetiles.measure import waveform
from spicetiles.measure.saturation import MeasureError

FILE = "ring.txt"
FLOOR = 0.01

# An extreme counts once the output has left it by this share of its range after the pulse, so that
# the solver's small steps make no extremes of their own.
HYSTERESIS = 1e-3


@dataclass(frozen=True)
class Ring:
    damping: float
    peaks: int
    frequency: float | None = None

    @property
    def bounded(self) -> bool:
        return self.peaks < 2


def bound(floor: float = FLOOR) -> float:
    """The damping ratio of a ring that falls to floor of its height in one period."""
    ratio = math.log(1 / floor) / (2 * math.pi)
    return ratio / math.hypot(1, ratio)


def pulse_end(times, kick) -> int:
    """Index of the first sample after the pulse."""
    flowing = np.abs(kick) > 1e-6 * np.max(np.abs(kick))
    if not flowing.any():
        raise MeasureError("no pulse flows into OUT")
    last = np.flatnonzero(flowing)[-1]
    if last + 1 == len(times):
        raise MeasureError(f"the pulse still flows at the end of the run, {times[-1] * 1e9:.4g} ns")
    return last + 1


def extremes(values, hysteresis: float) -> list:
    """Indices of the alternating maxima and minima that the values leave by more than hysteresis.

    The first sample is never one, since it only starts the record."""
    found = []
    high = low = 0
    heading = None
    for index, value in enumerate(values):
        if value > values[high]:
            high = index
        if value < values[low]:
            low = index
        if heading != "down" and value < values[high] - hysteresis:
            found.append(high)
            heading, low = "down", index
        elif heading != "up" and value > values[low] + hysteresis:
            found.append(low)
            heading, high = "up", index
    return [index for index in found if index > 0]


def ring_peaks(times, out) -> list:
    """Time and height of each maximum of the ring, with the slow recovery under it removed.

    The recovery is OUT's mean over one period of the ring, taken from the spacing of OUT's extremes.
    A running mean is a linear filter, so the ring keeps its frequency and decay through it, while a
    recovery much slower than the ring is taken out whole. The mean reaches half a period less far
    than OUT at each end.
    """
    hysteresis = HYSTERESIS * np.ptp(out)
    if not hysteresis > 0:
        raise MeasureError("OUT does not move after the pulse")
    found = extremes(out, hysteresis)
    if len(found) < 2:
        raise MeasureError(f"OUT has {len(found)} extremes after the pulse, too few for a ring")
    period = 2 * float(np.median(np.diff(times[found])))

    # running mean over one period on an even grid
    step = period / 200
    grid = np.arange(times[0], times[-1], step)
    values = np.interp(grid, times, out)
    width = int(round(period / step))
    if width >= len(grid):
        raise MeasureError(f"the run after the pulse is shorter than one period of the ring, {period * 1e9:.4g} ns")
    sums = np.concatenate(([0.0], np.cumsum(values)))
    mean = (sums[width:] - sums[:-width]) / width
    half = width // 2
    grid, ring = grid[half:half + len(mean)], values[half:half + len(mean)] - mean

    found = extremes(ring, HYSTERESIS * np.ptp(ring))
    return [(grid[index], ring[index]) for index in maxima(ring, found)]


def maxima(values, found: list) -> list:
    """The maxima among alternating extremes."""
    if len(found) < 2:
        return [index for index in found if values[index] > 0]
    first = 0 if values[found[0]] > values[found[1]] else 1
    return found[first::2]


def fit(peaks: list, floor: float = FLOOR) -> Ring:
    """Damping ratio from the logarithm of the peaks against time, over the peaks down to floor of the
    first, and the ring's frequency from their spacing. A single peak gives the bound."""
    if not peaks:
        raise MeasureError("the ring has no maximum above the recovery")
    first = peaks[0][1]
    if not first > 0:
        raise MeasureError(f"the first peak of the ring is {first * 1e3:.4g} mV, not above the recovery")
    kept = []
    for time, height in peaks:
        if height < floor * first:
            break
        kept.append((time, height))
    if len(kept) < 2:
        return Ring(bound(floor), 1)

    times, heights = np.array(kept).T
    sigma = -np.polyfit(times, np.log(heights), 1)[0]
    omega = 2 * math.pi * (len(kept) - 1) / (times[-1] - times[0])
    return Ring(sigma / math.hypot(sigma, omega), len(kept), omega / (2 * math.pi))


def measure(times, out, kick) -> Ring:
    start = pulse_end(times, kick)
    return fit(ring_peaks(times[start:], out[start:]))


def main(argv=None) -> int:
    folder = waveform.run_folder("ring", argv)
    if folder is None:
        return 1
    try:
        ring = measure(*waveform.read(folder / FILE, 2))
    except MeasureError as failure:
        print(f"ring: {failure}", file=sys.stderr)
        return 1

    if ring.bounded:
        print(f"ring: no second peak above {FLOOR:.0%} of the first, so the damping ratio is at least the bound")
    else:
        print(f"ring: {ring.peaks} peaks above {FLOOR:.0%} of the first, {ring.frequency / 1e6:.4g} MHz")
    print(f"damping = {ring.damping:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
