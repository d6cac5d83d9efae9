from dataclasses import replace

from spicetiles.cell import Cell


class BlockError(ValueError):
    pass


def adopt(cell: Cell, part: Cell, names: dict, prefix: str, nets: dict):
    """Copy a primitive's devices into the block, renamed and on the block's nets.

    Devices given one name, such as one side of a pair in two rows, become one device of all their fingers
    and their junctions.
    """
    adopted = {}
    for device in part.devices:
        try:
            mapped = tuple((terminal, nets[net]) for terminal, net in device.nets)
        except KeyError as missing:
            raise BlockError(f"{part.name}: net {missing.args[0]} of device {device.name} is given no block net") from None
        name = names.get(device.name, prefix + device.name)
        found = replace(device, name=name, nets=mapped)
        if name in adopted:
            earlier = adopted[name]
            if replace(earlier, fingers=found.fingers, junctions=found.junctions) != found:
                raise BlockError(f"{part.name}: devices named {name} differ in more than their fingers")
            found = replace(earlier, fingers=earlier.fingers + found.fingers,
                            junctions=earlier.junctions + found.junctions)
        adopted[name] = found
    for device in adopted.values():
        cell.device(device)
