import sys
from pathlib import Path

import numpy as np

from spicetiles.measure import waveform
from spicetiles.measure.saturation import MeasureError

EVENTS = ("step", "dip", "kick")

# Twice the latest onset of the limit cycle on the schematic of commit 6e7729c, 1.26 us after the
# supply step at ss_cold, so that a cycle that starts late still fills the window.
SETTLE = 2.5e-6
WINDOW = 1e-6


def path(folder, event: str) -> Path:
    return Path(folder) / f"startup_{event}.txt"


def window(times, out, inp, start: float = SETTLE, length: float = WINDOW) -> tuple:
    """OUT's peak to peak and the mean of |OUT - INP| over the window, both in mV, the mean weighted by time."""
    end = start + length
    slack = 1e-6 * length
    if times[0] > start + slack or times[-1] < end - slack:
        raise MeasureError(f"the run covers {times[0] * 1e6:.4g} to {times[-1] * 1e6:.4g} us, "
                           f"not the whole window from {start * 1e6:.4g} to {end * 1e6:.4g} us")

    # samples inside, with the edges interpolated
    inside = (times > start) & (times < end)
    samples = np.concatenate(([start], times[inside], [end]))
    output = np.interp(samples, times, out)
    error = np.abs(output - np.interp(samples, times, inp))

    ripple = output.max() - output.min()
    mean = np.sum((error[1:] + error[:-1]) / 2 * np.diff(samples)) / length
    return ripple * 1e3, mean * 1e3


def measure(folder) -> dict:
    """Ripple and error of each event, by event."""
    return {event: window(*waveform.read(path(folder, event), 2)) for event in EVENTS}


def worst(found: dict) -> tuple:
    """The largest ripple and the largest error over the events."""
    if not found:
        raise MeasureError("no events to take the largest of")
    return max(ripple for ripple, _ in found.values()), max(error for _, error in found.values())


def main(argv=None) -> int:
    folder = waveform.run_folder("startup", argv)
    if folder is None:
        return 1
    try:
        found = measure(folder)
        ripple, error = worst(found)
    except MeasureError as failure:
        print(f"startup: {failure}", file=sys.stderr)
        return 1

    for event, (each_ripple, each_error) in found.items():
        print(f"{event}: ripple {each_ripple:.6g} mV, error {each_error:.6g} mV")
    print(f"ripple_mv = {ripple:.6g}")
    print(f"error_mv = {error:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
