from spicetiles.devices.beside import BesideWell
from spicetiles.devices.mos import Mos
from spicetiles.primitives.diffpair import DiffPair

SAMPLES = {
    "pair_n": DiffPair("n", w=4, l=1, fingers=4, dummies=2, rows=1),
    "pair_p": DiffPair("p", w=4, l=1, fingers=4, dummies=2, rows=2),
    "mos_n_min": Mos("n", w=0.42, l=0.5, fingers=2, dummies=1),
    "mos_p_min": Mos("p", w=0.42, l=0.5, fingers=2, dummies=1),
    "diff_by_well": BesideWell(Mos("n", w=0.42, l=0.5, fingers=2, taps="left"), Mos("p", w=0.42, l=0.5, fingers=2)),
    "tap_by_well": BesideWell(Mos("n", w=0.42, l=0.5, fingers=2), Mos("p", w=0.42, l=0.5, fingers=2)),
}


def cells() -> list:
    return [primitive.cell(name) for name, primitive in SAMPLES.items()]
