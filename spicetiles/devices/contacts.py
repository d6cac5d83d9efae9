from spicetiles import tech
from spicetiles.cell import Cell
from spicetiles.geometry import snap


def count(length: int, size: int, space: int, margin: int) -> int:
    return max(0, (length - 2 * margin + space) // (size + space))


def centred(start: int, length: int, size: int, space: int, n: int):
    used = n * size + (n - 1) * space
    first = start + snap((length - used) // 2)
    return [first + i * (size + space) for i in range(n)]


def column(cell: Cell, layer: str, x0: int, y0: int, y1: int, size: int, space: int, margin: int):
    """Cuts of one size in a vertical line, centred in [y0, y1] and kept margin from each end."""
    n = count(y1 - y0, size, space, margin)
    ys = centred(y0, y1 - y0, size, space, n)
    return [cell.rect(layer, x0, y, x0 + size, y + size) for y in ys]


def row(cell: Cell, layer: str, y0: int, x0: int, x1: int, size: int, space: int, margin: int):
    n = count(x1 - x0, size, space, margin)
    xs = centred(x0, x1 - x0, size, space, n)
    return [cell.rect(layer, x, y0, x + size, y0 + size) for x in xs]


def via1(cell: Cell, cx: int, cy: int):
    """One via between met1 and met2 centred on (cx, cy), with its two landings."""
    r = tech.rules()
    size = r["via.1a_a"]
    half = size // 2
    side, end = r["via.4a"], r["via.5a"]
    cell.rect("via", cx - half, cy - half, cx + half, cy + half)
    cell.rect("met1", cx - half - side, cy - half - end, cx + half + side, cy + half + end)
    cell.rect("met2", cx - half - end, cy - half - r["m2.4"], cx + half + end, cy + half + r["m2.4"])


def via2(cell: Cell, cx: int, cy: int):
    r = tech.rules()
    size = r["via2.1a_a"]
    half = size // 2
    cell.rect("via2", cx - half, cy - half, cx + half, cy + half)
    side, end = r["via2.4"], r["via2.5"]
    m3 = r["m3.4"]
    cell.rect("met2", cx - half - end, cy - half - side, cx + half + end, cy + half + side)
    cell.rect("met3", cx - half - m3, cy - half - m3, cx + half + m3, cy + half + m3)
