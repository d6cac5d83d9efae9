import datetime
from pathlib import Path

import gdstk

from spicetiles import tech
from spicetiles.cell import Cell
from spicetiles.tech import TechError

UNIT = 1e-6
PRECISION = 1e-9

# fixed timestamp so that a rebuild gives the same bytes
EPOCH = datetime.datetime(2000, 1, 1)


def _layer(name: str, layer_map: dict):
    try:
        layer = layer_map[name]
    except KeyError:
        raise TechError(f"layer {name} is not in the layer map") from None
    return layer.gds, layer.datatype


def _pin_layers(metal: str, layer_map: dict):
    for purpose in ("pin", "label"):
        if f"{metal}.{purpose}" not in layer_map:
            raise TechError(f"layer map has no {metal}.{purpose} for the pins on {metal}")
    return _layer(f"{metal}.pin", layer_map), _layer(f"{metal}.label", layer_map)


def _build(cell: Cell, library: gdstk.Library, done: dict, layer_map: dict, top: bool):
    if cell.name in done:
        return done[cell.name]
    for instance in cell.instances:
        _build(instance.cell, library, done, layer_map, False)
    out = gdstk.Cell(cell.name)
    for r in cell.shapes:
        gds, datatype = _layer(r.layer, layer_map)
        out.add(gdstk.rectangle((r.x0 / 1000, r.y0 / 1000), (r.x1 / 1000, r.y1 / 1000),
                                layer=gds, datatype=datatype))
    for instance in cell.instances:
        out.add(gdstk.Reference(done[instance.cell.name], (instance.x / 1000, instance.y / 1000)))
    if top:
        for pin in cell.pins:
            (gds, datatype), (label_gds, label_type) = _pin_layers(pin.rect.layer, layer_map)
            r = pin.rect
            out.add(gdstk.rectangle((r.x0 / 1000, r.y0 / 1000), (r.x1 / 1000, r.y1 / 1000),
                                    layer=gds, datatype=datatype))
            centre = ((r.x0 + r.x1) / 2000, (r.y0 + r.y1) / 2000)
            out.add(gdstk.Label(pin.net, centre, layer=gds, texttype=datatype))
            out.add(gdstk.Label(pin.net, centre, layer=label_gds, texttype=label_type))
    library.add(out)
    done[cell.name] = out
    return out


def write(cell: Cell, path: Path, layer_map: dict = None) -> Path:
    layer_map = layer_map or tech.layers()
    cell.check_ports()
    library = gdstk.Library(unit=UNIT, precision=PRECISION)
    _build(cell, library, {}, layer_map, True)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path), timestamp=EPOCH)
    return path
