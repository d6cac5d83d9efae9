import re
from pathlib import Path

import numpy as np
import pytest

from spicetiles.measure import linearity

VREF = 3.3
BITS = 4
CODES = 2 ** BITS
LSB = VREF / CODES
UNITS = 3 * BITS + 1


def ladder_levels(units=(1.0,) * UNITS, vref=VREF) -> np.ndarray:
    """OUT for every code from a nodal solve of the ladder with ideal drivers, given its 13 units: the two of
    each leg from the LSB to the MSB, the two of the terminating leg, then the arms from N0 up."""
    units = np.asarray(units, dtype=float)
    legs = units[:2 * BITS + 2:2] + units[1:2 * BITS + 2:2]
    arms = units[2 * BITS + 2:]
    conductance = np.diag(1 / legs[:BITS])
    conductance[0, 0] += 1 / legs[BITS]
    for node, arm in enumerate(arms):
        conductance[node:node + 2, node:node + 2] += np.array([[1, -1], [-1, 1]]) / arm
    bits = np.arange(CODES)[:, None] >> np.arange(BITS) & 1
    return np.linalg.solve(conductance, (vref * bits / legs[:BITS]).T)[-1]


def leg_levels(legs=(1.0,) * BITS) -> np.ndarray:
    """The levels with each leg's two units scaled by its entry in legs, leg 0 the LSB."""
    units = np.ones(UNITS)
    units[:2 * BITS] = np.repeat(legs, 2)
    return ladder_levels(units)


def plain_figures(levels, vref=VREF) -> tuple:
    lsb = vref / len(levels)
    inl = dnl = 0.0
    rising = True
    for code in range(len(levels)):
        inl = max(inl, abs(levels[code] - vref * code / len(levels)) / lsb)
        if code + 1 < len(levels):
            step = levels[code + 1] - levels[code]
            dnl = max(dnl, abs(step / lsb - 1))
            rising = rising and step > 0
    return inl, dnl, rising


def staircase(steps: dict = None, offsets: dict = None) -> np.ndarray:
    """Ideal levels with the given steps, code to LSB, and the given offsets of single codes in LSB."""
    widths = np.ones(CODES - 1)
    for step, width in (steps or {}).items():
        widths[step] = width
    levels = LSB * np.concatenate(([0.0], np.cumsum(widths)))
    for code, offset in (offsets or {}).items():
        levels[code] += offset * LSB
    return levels


def write_stair(folder, levels, vref=VREF, codes=None):
    """stair.txt as the bench's wrdata writes it."""
    codes = range(len(levels)) if codes is None else codes
    references = np.broadcast_to(vref, len(levels))
    (Path(folder) / linearity.FILE).write_text("".join(f" {code:.8e}  {level:.8e}  {code:.8e}  {reference:.8e} \n"
                                                       for code, level, reference in zip(codes, levels, references)))


def write(folder, levels, log=None) -> Path:
    """stair.txt and run.log with the bench's figures, by default the figures of levels."""
    write_stair(folder, levels)
    if log is None:
        log = bench_log(*plain_figures(levels))
    (Path(folder) / linearity.LOG).write_text(log)
    return Path(folder)


def bench_log(inl, dnl, rising) -> str:
    return f"Circuit: stair\ninl_lsb = {inl:e}\ndnl_lsb = {dnl:e}\nmonotonic = {float(rising):e}\n"


def printed(capsys, argv) -> tuple:
    status = linearity.main(argv)
    captured = capsys.readouterr()
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", captured.out)}
    return status, figures, captured.err


def test_ideal_ladder_reads_zero():
    levels = ladder_levels()
    np.testing.assert_allclose(levels, VREF * np.arange(CODES) / CODES, rtol=0, atol=1e-12)
    inl, dnl = linearity.largest(levels, VREF)
    assert inl == pytest.approx(0, abs=1e-9)
    assert dnl == pytest.approx(0, abs=1e-9)
    assert linearity.monotonic(levels)


@pytest.mark.parametrize("leg", range(BITS))
def test_one_leg_high_matches_plain_loop(leg):
    legs = [1.0] * BITS
    legs[leg] = 1.01
    levels = leg_levels(legs)
    inl, dnl, rising = plain_figures(levels)
    assert inl > 1e-3 and dnl > 1e-3
    assert linearity.largest(levels, VREF) == pytest.approx((inl, dnl), abs=1e-9)
    assert linearity.monotonic(levels) == rising


@pytest.mark.parametrize("steps, largest", [
    ({0: 1.3, 6: 1.1}, 0.3),
    ({14: 1.3, 6: 1.1}, 0.3),
    ({0: 0.7, 6: 1.1}, 0.3),
    ({14: 0.7, 6: 1.1}, 0.3),
], ids=["wide first", "wide last", "narrow first", "narrow last"])
def test_largest_dnl_at_either_end(steps, largest):
    assert linearity.largest(staircase(steps=steps), VREF)[1] == pytest.approx(largest, abs=1e-9)


@pytest.mark.parametrize("offsets", [{0: 0.3, 9: 0.1}, {15: 0.3, 6: 0.1}, {0: -0.3, 9: 0.1}, {15: -0.3, 6: 0.1}],
                         ids=["high first", "high last", "low first", "low last"])
def test_largest_inl_at_either_end(offsets):
    assert linearity.largest(staircase(offsets=offsets), VREF)[0] == pytest.approx(0.3, abs=1e-9)


@pytest.mark.parametrize("width, above", [(1.5 + 1e-4, True), (1.5 - 1e-4, False), (0.5 - 1e-4, True),
                                          (0.5 + 1e-4, False)])
def test_dnl_just_over_and_just_under_half_lsb(width, above, tmp_path, capsys):
    status, figures, _ = printed(capsys, [str(write(tmp_path, staircase(steps={7: width})))])
    assert status == 0
    assert figures["linearity_dnl_lsb"] == pytest.approx(abs(width - 1), abs=1e-6)
    assert (figures["linearity_dnl_lsb"] > 0.5) == above


def test_end_to_end(tmp_path, capsys):
    legs = [1.0, 1.0, 1.0, 1.01]
    levels = leg_levels(legs)
    inl, dnl, _ = plain_figures(levels)
    status, figures, error = printed(capsys, [str(write(tmp_path, levels))])
    assert status == 0 and not error
    assert set(figures) == {"linearity_inl_lsb", "linearity_dnl_lsb", "linearity_monotonic"}
    assert figures["linearity_inl_lsb"] == pytest.approx(inl, rel=1e-5)
    assert figures["linearity_dnl_lsb"] == pytest.approx(dnl, rel=1e-5)
    assert figures["linearity_monotonic"] == 1


def test_folder_from_signoff_dir(tmp_path, capsys, monkeypatch):
    write(tmp_path, staircase(offsets={3: 0.2}))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    status, figures, _ = printed(capsys, [])
    assert status == 0
    assert figures["linearity_inl_lsb"] == pytest.approx(0.2, abs=1e-6)


def test_no_folder_fails(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    status, figures, error = printed(capsys, [])
    assert status == 1 and not figures and "SIGNOFF_DIR" in error


def test_six_bits(tmp_path, capsys):
    codes = 2 ** 6
    levels = VREF * np.arange(codes) / codes
    levels[40] += 0.25 * VREF / codes
    status, figures, _ = printed(capsys, [str(write(tmp_path, levels)), "--bits", "6"])
    assert status == 0
    assert figures["linearity_inl_lsb"] == pytest.approx(0.25, abs=1e-6)

    status, figures, error = printed(capsys, [str(tmp_path)])
    assert status == 1 and not figures and "64 codes, expected the 16 codes" in error


@pytest.mark.parametrize("name", ["inl_lsb", "dnl_lsb"])
@pytest.mark.parametrize("offset, agrees", [(0.011, False), (0.009, True), (-0.011, False), (-0.009, True)])
def test_bench_figures_within_a_hundredth(name, offset, agrees, tmp_path, capsys):
    levels = leg_levels([1.0, 1.0, 1.01, 1.0])
    inl, dnl, rising = plain_figures(levels)
    log = bench_log(inl + offset * (name == "inl_lsb"), dnl + offset * (name == "dnl_lsb"), rising)
    status, figures, error = printed(capsys, [str(write(tmp_path, levels, log=log))])
    if agrees:
        assert status == 0 and not error
    else:
        assert status == 1 and not figures
        other = "dnl_lsb" if name == "inl_lsb" else "inl_lsb"
        assert name in error and other not in error
        own = inl if name == "inl_lsb" else dnl
        values = re.search(rf"{name} (\S+) from the bench against (\S+) from stair.txt", error)
        assert float(values[1]) == pytest.approx(own + offset, abs=1e-5)
        assert float(values[2]) == pytest.approx(own, abs=1e-5)


@pytest.mark.parametrize("levels, bench", [(staircase(steps={7: -0.2}), True), (staircase(), False)],
                         ids=["falling step, bench monotonic", "rising steps, bench not monotonic"])
def test_bench_monotonic_disagreement_fails(levels, bench, tmp_path, capsys):
    inl, dnl, rising = plain_figures(levels)
    assert rising != bench
    status, figures, error = printed(capsys, [str(write(tmp_path, levels, log=bench_log(inl, dnl, bench)))])
    assert status == 1 and not figures
    assert f"monotonic {bench:d} from the bench against {rising:d}" in error


def test_falling_step_agreed_by_bench(tmp_path, capsys):
    status, figures, _ = printed(capsys, [str(write(tmp_path, staircase(steps={7: -0.2})))])
    assert status == 0
    assert figures["linearity_monotonic"] == 0
    assert figures["linearity_dnl_lsb"] == pytest.approx(1.2, abs=1e-6)


def garble_stair(folder, old, new):
    path = Path(folder) / linearity.FILE
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def garble_log(folder, old, new):
    path = Path(folder) / linearity.LOG
    path.write_text(re.sub(old, new, path.read_text()))


@pytest.mark.parametrize("garble, message", [
    (lambda folder: (folder / linearity.FILE).unlink(), "stair.txt does not exist"),
    (lambda folder: (folder / linearity.LOG).unlink(), "run.log does not exist"),
    (lambda folder: write_stair(folder, staircase()[:15]), "holds 15 codes, expected the 16 codes"),
    (lambda folder: write_stair(folder, np.append(staircase(), VREF)), "holds 17 codes, expected the 16 codes"),
    (lambda folder: write_stair(folder, staircase(), codes=range(1, 17)), "the codes are not 0 to 15"),
    (lambda folder: garble_stair(folder, "1.23750000e+00", "1.237x0000e+00"), "not a number"),
    (lambda folder: garble_stair(folder, "1.23750000e+00", "nan"), "not finite"),
    (lambda folder: write_stair(folder, staircase(), codes=[0, 1, 3, 2, *range(4, 16)]), "code does not increase"),
    (lambda folder: write_stair(folder, staircase(), vref=np.where(np.arange(CODES) == 9, 3.2, VREF)),
     "reference is 3.3 V at code 0 and 3.2 V at code 9"),
    (lambda folder: write_stair(folder, staircase(), vref=0.0), "not positive"),
    (lambda folder: garble_log(folder, r"(?m)^dnl_lsb.*\n", ""), "prints dnl_lsb 0 times"),
    (lambda folder: garble_log(folder, r"(?m)^(inl_lsb.*\n)", r"\1\1"), "prints inl_lsb 2 times"),
    (lambda folder: garble_log(folder, r"(?m)^monotonic = .*$", "monotonic = yes"), "'yes', not a number"),
    (lambda folder: garble_log(folder, r"(?m)^monotonic = .*$", "monotonic = 5.000000e-01"), "expected 0 or 1"),
    (lambda folder: garble_log(folder, r"(?m)^inl_lsb = .*$", "inl_lsb = nan"), "inl_lsb is nan"),
], ids=["no stair.txt", "no run.log", "15 codes", "17 codes", "codes from 1", "not a number", "nan level",
        "codes out of order", "reference changes", "zero reference", "no dnl_lsb", "inl_lsb twice",
        "monotonic garbled", "monotonic half", "inl_lsb nan"])
def test_garbled_input_fails(garble, message, tmp_path, capsys):
    write(tmp_path, staircase(offsets={3: 0.1}))
    garble(tmp_path)
    status, figures, error = printed(capsys, [str(tmp_path)])
    assert status == 1 and not figures
    assert message in error
