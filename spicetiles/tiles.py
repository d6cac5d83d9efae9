from spicetiles.devices.mos import Mos
from spicetiles.primitives.beside import BesideWell
from spicetiles.primitives.capacitor import MimCapacitor
from spicetiles.primitives.diffpair import DiffPair
from spicetiles.primitives.guardring import Guarded
from spicetiles.primitives.mirror import CascodeMirror
from spicetiles.primitives.resistor import Join, ResistorArray
from spicetiles.sizing.ladder import size_ladder
from spicetiles.sizing.opamp import size_opamp

SAMPLES = {
    "pair_n": Guarded(DiffPair("n", w=4, l=1, fingers=4, dummies=2, rows=1), "p", "VSS"),
    "pair_p": Guarded(DiffPair("p", w=4, l=1, fingers=4, dummies=2, rows=2), "n", "VDD"),
    "mos_n_min": Guarded(Mos("n", w=0.42, l=0.5, fingers=2, dummies=1), "p", "VSS"),
    "mos_p_min": Guarded(Mos("p", w=0.42, l=0.5, fingers=2, dummies=1), "n", "VDD"),
    "mos_p_own_well": Guarded(Mos("p", w=0.42, l=0.5, fingers=2, dummies=1), "n", "S"),
    "diff_by_well": BesideWell(Mos("n", w=0.42, l=0.5, fingers=2, taps="left"), Mos("p", w=0.42, l=0.5, fingers=2)),
    "tap_by_well": BesideWell(Mos("n", w=0.42, l=0.5, fingers=2), Mos("p", w=0.42, l=0.5, fingers=2)),
    "mirror_n": Guarded(CascodeMirror("n", w=4, l=2, cascode_w=4, cascode_l=1, ratios=(1, 1, 2)), "p", "VSS"),
    "mirror_p": Guarded(CascodeMirror("p", w=4, l=2, cascode_w=4, cascode_l=1, ratios=(1, 2, 2)), "n", "VDD"),
    "cap_1p": MimCapacitor(capacitance=1, units=4),
}


def r2r_units() -> Guarded:
    """One R and one 2R of the ladder's unit, the R between the two units of the 2R as at the ladder's centre."""
    ladder = size_ladder(size_opamp())
    array = ResistorArray(ladder.unit_w, ladder.unit_l, 3, (Join("R", (1,)), Join("R2", (0, 2))))
    return Guarded(array, "p", "VSS")


SAMPLES["r2r_units"] = r2r_units()


def cells() -> list:
    return [primitive.cell(name) for name, primitive in SAMPLES.items()]
