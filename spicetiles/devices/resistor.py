from spicetiles import tech
from spicetiles.cell import Cell
from spicetiles.devices import contacts
from spicetiles.geometry import Rect, bounding

MODEL = "sky130_fd_pr__res_high_po"
WIDTHS = (350, 690, 1410, 2850, 5730)


def model(width: int) -> str:
    """The kit's subcircuit of one res_high_po width, such as sky130_fd_pr__res_high_po_1p41."""
    return f"{MODEL}_{width // 1000}p{width % 1000 // 10:02d}"


def head() -> int:
    """Poly past each end of poly.res, which holds the licon slot and its poly enclosure."""
    r = tech.rules()
    return r["licon.1c"] + r["li.5"]


def height(length: int) -> int:
    return length + 2 * head()


def unit(cell: Cell, x: int, y: int, width: int, length: int) -> tuple:
    """One res_high_po unit with its lower left poly corner at (x, y); returns the bottom and top met1 pads."""
    r = tech.rules()
    cell.rect("poly", x, y, x + width, y + height(length))
    cell.rect("polyres", x, y + head(), x + width, y + head() + length)
    bottom = end(cell, x, y + head() - r["licon.1c"], width)
    top = end(cell, x, y + head() + length, width)
    return bottom, top


def end(cell: Cell, x: int, y: int, width: int) -> Rect:
    """Licon slots from y to y + licon.1c across the head, with li and met1 over them.

    The slots start at the edge of poly.res, where the kit's extraction ends the body.
    """
    r = tech.rules()
    size, space, margin = r["licon.1b"], r["licon.2c"], r["li.5"]
    n = contacts.count(width, size, space, margin)
    slots = [cell.rect("licon1", left, y, left + size, y + r["licon.1c"])
             for left in contacts.centred(x, width, size, space, n)]
    li = cell.add(bounding(slots, "li1").grown(r["li.5"]))

    # mcon grid and pad
    cut, gap = r["ct.1_a"], r["ct.2"]
    rows = contacts.count(li.height, cut, gap, 0)
    mcons = []
    for bottom in contacts.centred(li.y0, li.height, cut, gap, rows):
        mcons += contacts.row(cell, "mcon", bottom, li.x0, li.x1, cut, gap, 0)
    return cell.add(bounding(mcons, "met1").grown(r["m1.5"]))
