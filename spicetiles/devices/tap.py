from spicetiles import tech
from spicetiles.cell import Cell
from spicetiles.devices import contacts
from spicetiles.geometry import Rect


def width() -> int:
    r = tech.rules()
    return r["licon.3"] + 2 * r["licon.7"]


def vertical(cell: Cell, kind: str, x: int, y0: int, y1: int) -> Rect:
    """A contacted tap strip from y0 to y1; kind is 'p' (p+ in substrate) or 'n' (n+ in n-well)."""
    r = tech.rules()
    contact = r["licon.3"]
    tap = cell.rect("tap", x, y0, x + width(), y1)
    implant = "psdm" if kind == "p" else "nsdm"
    cell.add(tap.grown(r["psd.5b" if kind == "p" else "nsd.5b"]).on(implant))
    cx = x + r["licon.7"]
    cuts = contacts.column(cell, "licon1", cx, y0, y1, contact, r["licon.2"], r["licon.7"])
    li = cell.rect("li1", cx, cuts[0].y0 - r["li.5"], cx + contact, cuts[-1].y1 + r["li.5"])
    mcons = contacts.column(cell, "mcon", cx, li.y0, li.y1, r["ct.1_a"], r["ct.2"], 0)
    return cell.rect("met1", cx - r["791_m1.4"], mcons[0].y0 - r["m1.5"], cx + contact + r["791_m1.4"], mcons[-1].y1 + r["m1.5"])
