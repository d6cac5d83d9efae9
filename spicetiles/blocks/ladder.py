from spicetiles.primitives.resistor import Join, ResistorArray


def joins(bits: int) -> tuple:
    """The ladder's resistors, units numbered leg by leg and then arm by arm.

    Leg Lk is 2R from node Nk to its driver Dk, LT the terminating 2R from N0 to DT, and arm Ak
    the R from Nk to Nk+1. The last node is OUT.
    """
    def node(k):
        return "OUT" if k == bits - 1 else f"N{k}"

    found = [Join(f"L{k}", (2 * k, 2 * k + 1), a=node(k), b=f"D{k}") for k in range(bits)]
    found.append(Join("LT", (2 * bits, 2 * bits + 1), a=node(0), b="DT"))
    found += [Join(f"A{k}", (2 * bits + 2 + k,), a=node(k), b=node(k + 1)) for k in range(bits - 1)]
    return tuple(found)


def order(bits: int) -> tuple:
    """Units from left to right: the arm next to OUT at the centre, the legs nested round it from the
    MSB outwards, each leg's two units mirrored about the centre, and the other arms at the ends."""
    legs = [2 * k for k in reversed(range(bits))] + [2 * bits]
    arms = [2 * bits + 2 + k for k in reversed(range(bits - 1))]
    left = legs[::-1]
    right = [leg + 1 for leg in legs]
    outer = arms[1:]
    ends_left = [unit for k, unit in enumerate(outer) if k % 2 == 0][::-1]
    ends_right = [unit for k, unit in enumerate(outer) if k % 2 == 1]
    return tuple(ends_left + left + [arms[0]] + right + ends_right)


def array(w: float, l: float, bits: int, dummy_net: str = "VSS") -> ResistorArray:
    return ResistorArray(w, l, 3 * bits + 1, joins(bits), order(bits), dummy_net=dummy_net)
