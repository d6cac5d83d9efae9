import argparse
import json
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from spicetiles import tech
from spicetiles.checks.configs import ConfigError, layouts

METALS = ("li1", "met1", "met2", "met3")
CUTS = (("li1", "mcon", "met1"), ("met1", "via", "met2"), ("met2", "via2", "met3"))
DRAWN = ("nwell", "diff", "tap", "poly", "polyres", "nsdm", "psdm", "licon1", "mcon", "via", "via2")
CONTACTS = {"licon": "licon1", "mcon": "mcon"}
RAILS = ("li1", "met1")
KEYS = {"cell", "rings"}
ENTRY_KEYS = {"name", "net"}


class RingError(RuntimeError):
    pass


@dataclass
class Ring:
    name: str
    net: str = ""
    kind: str = ""
    gaps: dict = field(default_factory=dict)
    problems: list = field(default_factory=list)


@dataclass
class Report:
    cell: str
    gates: int = 0
    rings: list = field(default_factory=list)
    problems: list = field(default_factory=list)

    @property
    def passed(self) -> bool:
        return not self.problems and not any(ring.problems for ring in self.rings)

    def worst(self, contact: str):
        gaps = [ring.gaps[contact] for ring in self.rings if contact in ring.gaps]
        return max(gaps, default=None)

    def lines(self) -> list:
        lines = [f"{self.cell:<12} FAIL  {problem}" for problem in self.problems]
        for ring in self.rings:
            if ring.problems:
                lines += [f"{self.cell:<12} {ring.name:<7} FAIL  {problem}" for problem in ring.problems]
                continue
            gaps = ", ".join(f"{contact} gap {nm(ring.gaps[contact])} nm" for contact in CONTACTS)
            lines.append(f"{self.cell:<12} {ring.name:<7} {ring.net:<4} {ring.kind}  {gaps}  ok")
        if not lines:
            lines.append(f"{self.cell:<12} no gates and no rings")
        return lines


@dataclass
class Loop:
    kind: str
    polygon: db.Polygon
    outer: db.Box
    hole: db.Box = None
    well: int = None
    net: int = None
    label: str = ""
    tied: bool = False


def nm(value: float) -> str:
    return f"{value:.1f}".rstrip("0").rstrip(".")


def um(point: db.Point, dbu: float) -> str:
    return f"({point.x * dbu:.3f}, {point.y * dbu:.3f}) um"


def longest_gap(intervals: list, perimeter: float) -> float:
    """Longest run of the closed walk [0, perimeter) that no interval covers, edge to edge."""
    spans = sorted((start, end) for start, end in intervals if end > start)
    if not spans:
        return perimeter
    longest = 0
    reach = spans[0][1]
    for start, end in spans[1:]:
        longest = max(longest, start - reach)
        reach = max(reach, end)
    return max(longest, perimeter - reach + spans[0][0])


def project(boxes: list, outer: db.Box, hole: db.Box) -> tuple:
    """Intervals that the boxes cover along the centreline of the annulus, and its length."""
    x0 = (outer.left + hole.left) / 2
    x1 = (outer.right + hole.right) / 2
    y0 = (outer.bottom + hole.bottom) / 2
    y1 = (outer.top + hole.top) / 2
    width = x1 - x0
    height = y1 - y0
    intervals = []
    for box in boxes:
        across = (max(box.left, x0), min(box.right, x1))
        along = (max(box.bottom, y0), min(box.top, y1))
        if box.bottom < hole.bottom:
            intervals.append((across[0] - x0, across[1] - x0))
        if box.right > hole.right:
            intervals.append((width + along[0] - y0, width + along[1] - y0))
        if box.top > hole.top:
            intervals.append((width + height + x1 - across[1], width + height + x1 - across[0]))
        if box.left < hole.left:
            intervals.append((2 * width + height + y1 - along[1], 2 * width + height + y1 - along[0]))
    return intervals, 2 * (width + height)


def pieces(region: db.Region, what: str) -> list:
    boxes = []
    for polygon in region.each():
        for piece in polygon.decompose_trapezoids():
            if not piece.is_box():
                raise RingError(f"{what} has a shape that is not Manhattan, which the check cannot measure")
            boxes.append(piece.bbox())
    return boxes


def inside(polygon: db.Polygon) -> db.Point:
    return polygon.decompose_trapezoids()[0].bbox().center()


def read_manifest(path: Path, cell: str) -> list:
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise RingError(f"no manifest at {path}") from None
    try:
        table = json.loads(text)
    except json.JSONDecodeError as error:
        raise RingError(f"manifest {path} is not valid JSON ({error})") from None
    try:
        return manifest_entries(table, cell)
    except RingError as error:
        raise RingError(f"manifest {path} {error}") from None


def manifest_entries(table, cell: str) -> list:
    if not isinstance(table, dict) or not isinstance(table.get("rings"), list):
        raise RingError("is not an object with a list of rings")
    if set(table) != KEYS:
        raise RingError(f"has keys {sorted(table)}, not {sorted(KEYS)}")
    if table["cell"] != cell:
        raise RingError(f"is for cell {table['cell']!r}, not {cell}")
    entries = []
    for entry in table["rings"]:
        if not isinstance(entry, dict) or set(entry) - ENTRY_KEYS:
            raise RingError(f"has a ring entry {entry!r} with keys other than {sorted(ENTRY_KEYS)}")
        for key in ("name", "net"):
            if not isinstance(entry.get(key), str) or not entry[key].strip():
                raise RingError(f"has a ring entry {entry!r} with no {key}")
        if entry["name"] in (name for name, _ in entries):
            raise RingError(f"names two rings {entry['name']}")
        entries.append((entry["name"], entry["net"]))
    return entries


class Nets:
    """Conductors from the taps and diffusions up to met3, with the net names from the labels."""

    def __init__(self, layout: db.Layout, top: db.Cell, index: dict):
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        load = {name: self.l2n.make_polygon_layer(index[name], name) for name in DRAWN}
        nwell, tap = load["nwell"], load["tap"]
        # the body of a poly resistor, under poly.res, parts the nets of its two heads
        self.layers = {
            "nwell": nwell, "poly": load["poly"] - load["polyres"], "licon1": load["licon1"],
            "sd": load["diff"] - load["poly"],
            "ptap": (tap & load["psdm"]) - nwell, "ntap": tap & load["nsdm"] & nwell,
        }
        for metal in METALS:
            self.layers[metal] = (self.l2n.make_polygon_layer(index[metal], f"{metal}.drawn")
                                  + self.l2n.make_polygon_layer(index[f"{metal}.pin"], f"{metal}.pin"))
        for name in ("sd", "ptap", "ntap") + METALS:
            self.l2n.register(self.layers[name], name)

        # connect
        for layer in self.layers.values():
            self.l2n.connect(layer)
        for name in ("sd", "ptap", "ntap", "poly", "li1"):
            self.l2n.connect(self.layers["licon1"], self.layers[name])
        self.l2n.connect(self.layers["nwell"], self.layers["ntap"])
        for lower, cut, upper in CUTS:
            self.l2n.connect(load[cut])
            self.l2n.connect(self.layers[lower], load[cut])
            self.l2n.connect(load[cut], self.layers[upper])
        self.l2n.extract_netlist()

        self.names = {}
        for metal in METALS:
            for purpose in ("pin", "label"):
                for shape in top.shapes(index[f"{metal}.{purpose}"]).each():
                    if shape.is_text():
                        net = self.net(metal, db.Point(shape.text_pos.x, shape.text_pos.y))
                        if net is not None:
                            self.names.setdefault(net, set()).add(shape.text_string)

    def net(self, layer: str, point: db.Point):
        found = self.l2n.probe_net(self.layers[layer], point)
        return None if found is None else found.cluster_id

    def name(self, net) -> str:
        return " and ".join(sorted(self.names.get(net, ())))

    def shorts(self) -> list:
        return [f"labels {self.name(net)} on one net, a short" for net, names in self.names.items() if len(names) > 1]


def top_cell(layout: db.Layout, cell: str) -> db.Cell:
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RingError(f"GDS has {len(tops)} top cells, not one named {cell}")
    if tops[0].name != cell:
        raise RingError(f"GDS top cell is {tops[0].name}, not {cell}")
    return tops[0]


def layer_indices(layout: db.Layout) -> dict:
    table = tech.layers()
    names = DRAWN + METALS + tuple(f"{metal}.{purpose}" for metal in METALS for purpose in ("pin", "label"))
    index = {}
    for name in names:
        if name not in table:
            raise tech.TechError(f"layer map has no {name}")
        index[name] = layout.layer(table[name].gds, table[name].datatype)
    return index


def find_loops(tap: db.Region, kind: str) -> list:
    loops = []
    for polygon in tap.merged().each():
        if not polygon.holes():
            continue
        hull = db.Polygon(list(polygon.each_point_hull()))
        hole = db.Polygon(list(polygon.each_point_hole(0)))
        rectangular = polygon.holes() == 1 and hull.is_box() and hole.is_box()
        loops.append(Loop(kind, polygon, hull.bbox(), hole.bbox() if rectangular else None))
    return loops


def well_of(wells: list, point: db.Point):
    found = [number for number, well in enumerate(wells) if well.inside(point)]
    return found[0] if found else None


def contact_gaps(loop: Loop, regions: dict, scale: float) -> dict:
    band = db.Region(loop.polygon)
    gaps = {}
    for name, layer in list(CONTACTS.items()) + [(rail, rail) for rail in RAILS]:
        boxes = pieces(regions[layer] & band, f"{name} on the ring")
        intervals, perimeter = project(boxes, loop.outer, loop.hole)
        gaps[name] = longest_gap(intervals, perimeter) * scale
    return gaps


def ring_problems(loop: Loop, gaps: dict, limit: int) -> list:
    problems = []
    if not loop.label:
        problems.append(f"{loop.kind} ring on no labelled net")
    elif loop.kind == "p-tap" and loop.label != "VSS":
        problems.append(f"p-tap ring on {loop.label}, not VSS")
    elif not loop.tied:
        problems.append(f"n-tap ring on {loop.label}, which is neither VDD nor a PMOS source or drain in its n-well")
    if loop.hole is None:
        problems.append(f"{loop.kind} ring is not a rectangle with one rectangular hole, which the check cannot measure")
    for contact in CONTACTS:
        if contact in gaps and gaps[contact] > limit:
            problems.append(f"{contact} gap of {nm(gaps[contact])} nm along the ring, over the {limit} nm rule")
    for rail in RAILS:
        if gaps.get(rail):
            problems.append(f"{rail} broken for {nm(gaps[rail])} nm along the ring")
    return problems


def guarded(gate: db.Polygon, loops: list, kind: str, well=None) -> bool:
    box = gate.bbox()
    return any(loop.kind == kind and loop.hole is not None and loop.tied and loop.well == well
               and box.inside(loop.hole) for loop in loops)


def match(loops: list, entries: list) -> tuple:
    """Pairs of loop and manifest entry by net, loops in position order, entries in manifest order."""
    waiting = {}
    for name, net in entries:
        waiting.setdefault(net, []).append(name)
    pairs = []
    spare = []
    for loop in sorted(loops, key=lambda loop: (loop.outer.bottom, loop.outer.left, loop.outer.top, loop.outer.right)):
        if loop.label and waiting.get(loop.label):
            pairs.append((loop, waiting[loop.label].pop(0)))
        else:
            spare.append(loop)
    unmatched = [(name, net) for net, names in waiting.items() for name in names]
    return pairs, spare, unmatched


def analyse(cell: str, layout: db.Layout, entries: list, limit: int) -> Report:
    report = Report(cell)
    try:
        flat = layout.dup()
        top = top_cell(flat, cell)
        index = layer_indices(flat)
        top.flatten(True)
        nets = Nets(flat, top, index)
        regions = {name: db.Region(top.shapes(number)) for name, number in index.items()}
        loops = classify(regions, nets, report, flat.dbu)
        scale = round(flat.dbu * 1e6) / 1000
        pairs, spare, unmatched = match(loops, entries)
        for loop, name in pairs + [(loop, "") for loop in spare]:
            report.rings.append(judge(loop, name, regions, scale, limit, flat.dbu))
    except (RingError, tech.TechError) as error:
        report.problems.append(str(error))
        return report
    report.problems += nets.shorts()
    for name, net in unmatched:
        report.rings.append(Ring(name, net, problems=[f"no closed ring on {net} in the layout"]))
    return report


def classify(regions: dict, nets: Nets, report: Report, dbu: float) -> list:
    """Tap loops with their wells and nets; unguarded gates go into the report."""
    nwell = regions["nwell"].merged()
    wells = list(nwell.each())
    gates = regions["poly"] & regions["diff"]
    ngates = list((gates - nwell).merged().each())
    pgates = (gates & nwell).merged()
    report.gates = len(ngates) + pgates.count()

    # pmos diffusion nets per well
    tied = {}
    for piece in ((regions["diff"] & nwell) - regions["poly"]).interacting(pgates).each():
        point = inside(piece)
        tied.setdefault(well_of(wells, point), set()).add(nets.net("sd", point))

    ptap = (regions["tap"] & regions["psdm"]) - nwell
    ntap = regions["tap"] & regions["nsdm"] & nwell
    loops = find_loops(ptap, "p-tap") + find_loops(ntap, "n-tap")
    for loop in loops:
        point = inside(loop.polygon)
        loop.net = nets.net("ptap" if loop.kind == "p-tap" else "ntap", point)
        loop.label = nets.name(loop.net)
        if loop.kind == "p-tap":
            loop.tied = loop.label == "VSS"
        else:
            loop.well = well_of(wells, point)
            loop.tied = bool(loop.label) and (loop.label == "VDD" or loop.net in tied.get(loop.well, ()))

    # gates
    for gate in ngates:
        if not guarded(gate, loops, "p-tap"):
            report.problems.append(f"NMOS gate at {um(gate.bbox().center(), dbu)} lies in no closed p-tap ring on VSS")
    for gate in pgates.each():
        if not guarded(gate, loops, "n-tap", well_of(wells, inside(gate))):
            report.problems.append(f"PMOS gate at {um(gate.bbox().center(), dbu)} lies in no closed n-tap ring of "
                                   f"its n-well on VDD or on a PMOS source or drain of that well")
    return loops


def judge(loop: Loop, name: str, regions: dict, scale: float, limit: int, dbu: float) -> Ring:
    ring = Ring(name or f"ring at {um(loop.outer.p1, dbu)}", loop.label, loop.kind)
    if loop.hole is not None:
        ring.gaps = contact_gaps(loop, regions, scale)
    ring.problems = ring_problems(loop, ring.gaps, limit)
    if loop.label and not name:
        ring.problems.append(f"{loop.kind} ring on {loop.label} has no entry in the manifest")
    return ring


def check(cell: str, gds: Path, manifest: Path, limit: int) -> Report:
    if not Path(gds).is_file():
        return Report(cell, problems=[f"no GDS at {gds}"])
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        return Report(cell, problems=[f"GDS {gds} cannot be read ({str(error).split(' in Layout.read')[0]})"])
    try:
        entries = read_manifest(manifest, cell)
    except RingError as error:
        return Report(cell, problems=[str(error)])
    return analyse(cell, layout, entries, limit)


def summary(reports: list) -> str:
    passed = sum(report.passed for report in reports)
    rings = sum(len(report.rings) for report in reports)
    line = f"rings: {passed} of {len(reports)} cells pass, {rings} rings"
    for contact in CONTACTS:
        worst = [gap for gap in (report.worst(contact) for report in reports) if gap is not None]
        if worst:
            line += f", worst {contact} gap {nm(max(worst))} nm"
    return line


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m spicetiles.checks.rings")
    parser.add_argument("configs", nargs="*", type=Path)
    parser.add_argument("--manifests", type=Path, default=Path("build/rings"))
    args = parser.parse_args(argv)
    configs = args.configs or sorted(Path("signoff").glob("*.toml"))
    try:
        cells = layouts(configs)
        limit = tech.rules()["ring.gap"]
    except (ConfigError, tech.TechError) as error:
        print(f"rings: {error}")
        return 1
    if not cells:
        print("rings: no configuration gives a cell a layout")
        return 1

    reports = [check(cell, gds, args.manifests / f"{cell}.json", limit) for cell, gds in sorted(cells.items())]
    for report in reports:
        print("\n".join(report.lines()))
    print(summary(reports))
    return 0 if all(report.passed for report in reports) else 1


if __name__ == "__main__":
    sys.exit(main())
