from spicetiles.primitives.diffpair import DiffPair

SAMPLES = {
    "pair_n": DiffPair("n", w=4, l=1, fingers=4, dummies=2, rows=1),
    "pair_p": DiffPair("p", w=4, l=1, fingers=4, dummies=2, rows=2),
}


def cells() -> list:
    return [primitive.cell(name) for name, primitive in SAMPLES.items()]
