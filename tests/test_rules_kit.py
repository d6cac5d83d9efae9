import re
import shlex
import tomllib
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import pytest

from spicetiles import tech

CASES = Path(__file__).parent / "cases"
RULES = tech.HERE / "rules.toml"
DECKS = ("klayout", "magic", "both", "feol")

# The KLayout value is taken from the check call that feeds .output("NAME"), never from the
# message text. Where the output statement holds no check of its own (the corner checks of
# li.5, m1.5, via.5a, m2.5, via2.5, via3.5), the assignments it is built from are followed
# back to the check that carries the distance.
KLAYOUT_LIMIT = {"width": 0, "space": 0, "notch": 0, "isolated": 0,
                 "separation": 1, "enclosing": 1, "enclosed": 1, "overlap": 1}
MEASURES = {"width", "length", "space", "notch", "separation", "enclosing", "overlap"}

# position of the value among the arguments of a Magic statement
MAGIC_VALUE = {"width": 1, "maxwidth": 1, "cifwidth": 1, "cifmaxwidth": 1, "area": 1, "cifarea": 1,
               "spacing": 2, "cifspacing": 2, "surround": 2, "overhang": 2, "extend": 2,
               "edge4way": 2, "widespacing": 3}
# arguments of a Magic statement that name layers, the first two unless given here
LAYER_ARGUMENTS = {"width": (0,), "maxwidth": (0,), "cifwidth": (0,), "cifmaxwidth": (0,), "area": (0,),
                   "cifarea": (0,), "widespacing": (0, 2)}

# Magic names whose statements differ by layer, with the layer the tiles draw
LAYER_CHOICE = {
    "diff/tap.2": "allfetsstd",
    "poly.8": "allfetsstd",
    "licon.11": "mvndc",
}


@dataclass(frozen=True)
class Source:
    deck: str
    name: str
    expression: str


# Rules a deck does not check under the table's name and value. Each is held to the kit values
# that stand for it instead, and the plain comparison must keep failing.
ELSEWHERE = {
    ("diff/tap.22", "magic"): (
        "Magic has no statement of its own and checks the sum with hvi spacing to diffusion",
        [Source("magic", "diff/tap.23 + diff/tap.22", "hvdifftap.23 + diff/tap.22"),
         Source("feol", "hvdifftap.22", "diff/tap.22")]),
    ("hvntm.3", "magic"): (
        "Magic checks it only inside the spacing of two MV n-diodes",
        [Source("magic", "hvntm.2 + 2 * hvntm.3", "hvntm.2 + 2 * hvntm.3"),
         Source("feol", "hvntm.3", "hvntm.3")]),
    ("licon.15", "magic"): (
        "Magic draws npc around poly licons but checks no enclosure",
        [Source("feol", "licon.15", "licon.15")]),
    ("m3.4", "magic"): (
        "Magic measures met3 enclosure from its via2 contact, which already holds the met2 enclosure via2.4",
        [Source("magic", "met3.4", "m3.4 - via2.4")]),
    ("licon.1c", "magic"): (
        "Magic measures the head of a poly resistor from its own body edge, which lies li.5 inside poly.res",
        [Source("magic", "licon.1c + li.5", "licon.1c + 2 * li.5")]),
    ("capm.11", "magic"): (
        "Magic's capm.11 is the bottom plate to met3 spacing capm.2b_a measured from the capm, 1340 nm",
        [Source("magic", "capm.11", "capm.2b_a + capm.3")]),
}


class KitError(Exception):
    pass


class TableError(Exception):
    pass


class Mismatch(AssertionError):
    pass


@dataclass(frozen=True)
class Value:
    number: int
    unit: str
    line: int


@dataclass(frozen=True)
class Check:
    rule: str
    deck: str
    name: str
    expression: str

    @property
    def id(self) -> str:
        return f"{self.rule}:{self.deck}" if self.name == self.rule else f"{self.rule}:{self.deck}:{self.name}"


def read_deck(path: Path) -> list[str]:
    try:
        return path.read_text().splitlines()
    except FileNotFoundError:
        raise KitError(f"{path}: file not found") from None


def to_nm(text: str, scale: int, where: str) -> int:
    value = float(text) * scale
    number = round(value)
    if abs(value - number) > 1e-6:
        raise KitError(f"{where}: {text} is not a whole number of nm")
    return number


def call_arguments(text: str, start: int, where: str) -> list[str]:
    depth = 0
    arguments = []
    begin = start
    for index in range(start, len(text)):
        char = text[index]
        if char in "([":
            depth += 1
        elif char in ")]":
            if depth == 0:
                arguments.append(text[begin:index].strip())
                return arguments
            depth -= 1
        elif char == "," and depth == 0:
            arguments.append(text[begin:index].strip())
            begin = index + 1
    raise KitError(f"{where}: unbalanced parentheses")


NUMBER = r"(\d+(?:\.\d+)?)"


class KLayoutDeck:
    def __init__(self, path: Path, section: str | None = None):
        self.path = path
        self.section = section
        lines = list(enumerate(read_deck(path), start=1))
        if section:
            lines = self._section(lines, section)
        self.lines = [(number, text) for number, text in lines if not text.strip().startswith("#")]
        self.outputs = {}
        for index, (number, text) in enumerate(self.lines):
            for match in re.finditer(r"\.output\(\s*([\"'])(.*?)\1", text):
                self.outputs.setdefault(match.group(2), []).append(index)

    def _section(self, lines, section):
        kept = []
        inside = False
        for number, text in lines:
            stripped = text.strip()
            if not inside and stripped == f"if {section}":
                inside = True
            elif inside and re.fullmatch(rf"end\s*#\s*{section}", stripped):
                inside = False
            elif inside:
                kept.append((number, text))
        if inside:
            raise KitError(f"{self.path}: {section} section does not end")
        if not kept:
            raise KitError(f"{self.path}: no {section} section")
        return kept

    def values(self, name: str) -> list[Value]:
        if name not in self.outputs:
            place = f" in its {self.section} section" if self.section else ""
            raise KitError(f"{self.path}: no output {name}{place}")
        values = []
        for index in self.outputs[name]:
            number, text = self.lines[index]
            where = f"{self.path}:{number}"
            expression = text[:text.index(".output(")]
            limits = self._limits(expression, where)
            receiver = re.fullmatch(r"\s*([A-Za-z_]\w*)", expression)
            if not limits and receiver:
                limits = self._trace(receiver.group(1), index, set())
            units = {unit for _, unit in limits}
            numbers = {value for value, _ in limits}
            if len(units) > 1 or len(numbers) > 1:
                raise KitError(f"{where}: {name} carries several values {sorted(limits)}")
            if limits:
                values.append(Value(numbers.pop(), units.pop(), number))
            else:
                values.append(Value(0, "nm", number))
        return values

    def _trace(self, identifier: str, before: int, seen: set) -> list:
        if identifier in seen:
            return []
        seen.add(identifier)
        for index in range(before - 1, -1, -1):
            number, text = self.lines[index]
            match = re.match(rf"\s*{identifier}\s*=(?!=)(.*)", text)
            if not match:
                continue
            expression = match.group(1)
            limits = self._limits(expression, f"{self.path}:{number}")
            if limits:
                return limits
            for name in re.findall(r"(?<![\w.])([A-Za-z_]\w*)\b(?!\s*\()", expression):
                limits += self._trace(name, index, seen)
            return limits
        return []

    def _limits(self, expression: str, where: str) -> list[tuple[int, str]]:
        limits = []
        for match in re.finditer(r"\.(\w+)\(", expression):
            method = match.group(1)
            if method not in KLAYOUT_LIMIT and method not in ("drc", "with_area", "without_length"):
                continue
            arguments = call_arguments(expression, match.end(), where)
            if method in KLAYOUT_LIMIT:
                position = KLAYOUT_LIMIT[method]
                if len(arguments) <= position:
                    raise KitError(f"{where}: cannot read the value of {method}({', '.join(arguments)})")
                limit = arguments[position]
                # corner checks measure their own corners with width(angle_limit(...), 1.dbu)
                if limit.startswith("angle_limit("):
                    continue
                found = re.fullmatch(rf"{NUMBER}(?:\.um)?", limit)
                if not found:
                    raise KitError(f"{where}: cannot read the value of {method}({limit}, ...)")
                limits.append((to_nm(found.group(1), 1000, where), "nm"))
            elif method == "drc":
                found = re.fullmatch(rf"(\w+)\s*(<=|>=|==|!=|<|>)\s*{NUMBER}", " ".join(arguments))
                if not found:
                    raise KitError(f"{where}: cannot read drc({', '.join(arguments)})")
                measure, operator, limit = found.groups()
                if measure in MEASURES and operator not in ("==", "!="):
                    limits.append((to_nm(limit, 1000, where), "nm"))
            elif method == "with_area":
                found = re.fullmatch(rf"(?:nil|0|{NUMBER})\s*(?:\.\.|,)\s*{NUMBER}", ", ".join(arguments))
                if not found:
                    raise KitError(f"{where}: cannot read with_area({', '.join(arguments)})")
                limits.append((to_nm(found.group(2), 1000000, where), "nm2"))
            else:
                found = re.fullmatch(rf"(?:nil,\s*)?{NUMBER}(?:\s*\+\s*1\.dbu)?", ", ".join(arguments))
                if not found:
                    raise KitError(f"{where}: cannot read without_length({', '.join(arguments)})")
                limits.append((to_nm(found.group(1), 1000, where), "nm"))
        return limits


@dataclass(frozen=True)
class Statement:
    value: Value
    layers: frozenset


class MagicDeck:
    def __init__(self, path: Path):
        self.path = path
        self.statements = {}
        logical = []
        pending = None
        inside = False
        for number, text in enumerate(read_deck(path), start=1):
            if not inside:
                inside = text.rstrip() == "drc"
                continue
            if text.rstrip() == "end":
                inside = None
                break
            if pending is None and text.strip().startswith("#"):
                continue
            if pending is None:
                pending = (number, text.rstrip())
            else:
                pending = (pending[0], pending[1] + " " + text.strip())
            if pending[1].endswith("\\"):
                pending = (pending[0], pending[1][:-1])
                continue
            logical.append(pending)
            pending = None
        if inside is False:
            raise KitError(f"{path}: no drc section")
        if inside is True:
            raise KitError(f"{path}: drc section does not end")
        if pending is not None:
            raise KitError(f"{path}:{pending[0]}: continued statement runs into the end of the drc section")
        if not any(text.split() == ["scalefactor", "10"] for _, text in logical):
            raise KitError(f"{path}: drc section does not set scalefactor 10, values would not be nm")
        for number, text in logical:
            found = re.search(r"\(([^()\"]+)\)\"?\s*$", text)
            if found:
                self.statements.setdefault(found.group(1).strip(), []).append((number, text))

    def read(self, name: str) -> list[Statement]:
        if name not in self.statements:
            raise KitError(f"{self.path}: no statement ends with ({name})")
        return [self._parse(name, number, text) for number, text in self.statements[name]]

    def values(self, name: str, layer: str | None = None) -> list[Value]:
        statements = self.read(name)
        if layer:
            statements = [statement for statement in statements if layer in statement.layers]
            if not statements:
                raise KitError(f"{self.path}: no statement ({name}) on layer {layer}")
        return [statement.value for statement in statements]

    def _parse(self, name: str, number: int, text: str) -> Statement:
        where = f"{self.path}:{number}"
        try:
            words = shlex.split(text)
        except ValueError as error:
            raise KitError(f"{where}: cannot split the ({name}) statement ({error})") from None
        keyword, arguments = words[0], words[1:-1]
        if keyword not in MAGIC_VALUE:
            raise KitError(f"{where}: ({name}) is a {keyword} statement, which holds no distance")
        position = MAGIC_VALUE[keyword]
        if len(arguments) <= position or not re.fullmatch(r"\d+", arguments[position]):
            raise KitError(f"{where}: cannot read the value of ({name})")
        value = int(arguments[position])
        # cifmaxwidth flags any leftover of a layer the cif style builds, the distance is in the message
        if keyword == "cifmaxwidth" and value == 0:
            bound = re.search(rf"<\s*{NUMBER}\s*um\b", words[-1])
            if bound:
                value = to_nm(bound.group(1), 1000, where)
        layers = set()
        for index in LAYER_ARGUMENTS.get(keyword, (0, 1)):
            layers.update(layer.lstrip("*") for layer in arguments[index].split(","))
        unit = "nm2" if keyword in ("area", "cifarea") else "nm"
        return Statement(Value(value, unit, number), frozenset(layers))


def load_table(path: Path = RULES) -> dict:
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def table_value(table: dict, rule: str) -> tuple[int, str]:
    entry = table.get(rule)
    if not isinstance(entry, dict):
        raise TableError(f"no rule {rule} in the table")
    for unit in ("nm", "nm2"):
        if unit in entry:
            return entry[unit], unit
    raise TableError(f"rule {rule} has no value")


def evaluate(expression: str, table: dict) -> int:
    if expression in table:
        return table_value(table, expression)[0]
    total = 0
    sign = 1
    for part in re.split(r"\s+([+-])\s+", expression):
        if part in ("+", "-"):
            sign = -1 if part == "-" else 1
            continue
        found = re.fullmatch(r"(?:(\d+)\s*\*\s*)?(\S+)", part)
        if not found:
            raise TableError(f"cannot read {part!r} in {expression!r}")
        total += sign * int(found.group(1) or 1) * table_value(table, found.group(2))[0]
    return total


def table_expression(rule: str, field: str, table: dict) -> str:
    terms = re.split(r"\s+([+-])\s+", field)
    if len(terms) == 1:
        return rule
    resolved = []
    for index, part in enumerate(terms):
        if part in ("+", "-"):
            resolved.append(part)
            continue
        found = re.fullmatch(r"(?:(\d+)\s*\*\s*)?(\S+)", part)
        if not found:
            raise TableError(f"rule {rule}: cannot read {part!r} in magic {field!r}")
        factor, term = found.groups()
        if index == 0:
            key = rule
        elif term in table:
            key = term
        elif term.startswith("met") and "m" + term[3:] in table:
            key = "m" + term[3:]
        else:
            keys = [other for other, entry in table.items() if isinstance(entry, dict) and entry.get("magic") == term]
            if len(keys) != 1:
                raise TableError(f"rule {rule}: term {term} of magic {field!r} names no single rule of the table")
            key = keys[0]
        resolved.append(f"{factor} * {key}" if factor else key)
    return " ".join(resolved)


def plan(table: dict, elsewhere: dict = ELSEWHERE) -> tuple[list[Check], list[str], list[str]]:
    checks = []
    left_out = []
    problems = []
    for rule, entry in table.items():
        deck = entry.get("deck") if isinstance(entry, dict) else None
        if deck in ("model", "own"):
            left_out.append(rule)
            continue
        if deck not in DECKS:
            problems.append(f"rule {rule} has deck {deck!r}, not one of {DECKS}")
            continue
        if deck == "both" and "magic" not in entry:
            problems.append(f"rule {rule} is checked by both decks but gives no magic name")
            continue
        targets = []
        if deck in ("klayout", "both"):
            targets.append(Check(rule, "klayout", rule, rule))
        if deck == "feol":
            targets.append(Check(rule, "feol", rule, rule))
        if deck in ("magic", "both"):
            name = entry.get("magic", rule)
            try:
                expression = table_expression(rule, entry["magic"], table) if "magic" in entry else rule
            except TableError as error:
                problems.append(str(error))
                continue
            targets.append(Check(rule, "magic", name, expression))
        for target in targets:
            if (rule, target.deck) in elsewhere:
                _, sources = elsewhere[rule, target.deck]
                checks += [Check(rule, source.deck, source.name, source.expression) for source in sources]
            else:
                checks.append(target)
    return checks, left_out, problems


def compare(check: Check, table: dict, decks: dict, choice: dict = LAYER_CHOICE) -> None:
    expected = evaluate(check.expression, table)
    unit = table_value(table, check.rule)[1]
    deck = decks[check.deck]
    if check.deck == "magic":
        values = deck.values(check.name, choice.get(check.name))
    else:
        values = deck.values(check.name)
    wrong = [value for value in values if (value.number, value.unit) != (expected, unit)]
    if wrong:
        found = ", ".join(f"{value.number} {value.unit} at line {value.line}" for value in wrong)
        formula = "" if check.expression == check.rule else f" ({check.expression})"
        raise Mismatch(f"rule {check.rule}: the table gives {expected} {unit}{formula}, "
                       f"{deck.path} gives {check.name} as {found}")


def exception_is_needed(rule: str, deck: str, table: dict, decks: dict, elsewhere: dict = ELSEWHERE) -> None:
    reason, _ = elsewhere[rule, deck]
    plain = [check for check in plan(table, elsewhere={})[0] if (check.rule, check.deck) == (rule, deck)]
    if len(plain) != 1:
        raise Mismatch(f"rule {rule} is no longer checked by {deck}, drop the exception")
    try:
        compare(plain[0], table, decks)
    except (KitError, Mismatch):
        return
    raise Mismatch(f"rule {rule} now matches {deck} under its own name, drop the exception ({reason})")


def kit_decks() -> dict:
    root = tech.kit_root()
    return {
        "klayout": KLayoutDeck(root / "libs.tech/klayout/drc/sky130A_mr.drc"),
        "feol": KLayoutDeck(root / "libs.tech/klayout/drc/sky130A.lydrc", section="FEOL"),
        "magic": MagicDeck(root / "libs.tech/magic/sky130A.tech"),
    }


TABLE = load_table()
CHECKS, LEFT_OUT, PROBLEMS = plan(TABLE)


@pytest.fixture(scope="module")
def decks():
    return kit_decks()


def test_every_rule_names_a_known_deck():
    assert not PROBLEMS, "\n".join(PROBLEMS)


@pytest.mark.parametrize("check", CHECKS, ids=[check.id for check in CHECKS])
def test_rule_matches_kit(check, decks):
    compare(check, TABLE, decks)


@pytest.mark.parametrize("rule, deck", list(ELSEWHERE), ids=[f"{rule}:{deck}" for rule, deck in ELSEWHERE])
def test_exception_is_still_needed(rule, deck, decks):
    exception_is_needed(rule, deck, TABLE, decks)


@pytest.mark.parametrize("name", list(LAYER_CHOICE))
def test_layer_choice_is_still_needed(name, decks):
    values = {value.number for value in decks["magic"].values(name)}

    assert len(values) > 1, f"every ({name}) statement gives {values}, drop it from LAYER_CHOICE"


def test_kit_files_are_required(monkeypatch, tmp_path):
    (tmp_path / "sky130A").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))

    with pytest.raises(KitError, match="sky130A_mr.drc: file not found"):
        kit_decks()


# excerpts

EXCERPT_KLAYOUT = CASES / "kit_klayout_excerpt.drc"
EXCERPT_MAGIC = CASES / "kit_magic_excerpt.tech"
EXCERPT_TABLE = {
    "m1.1": {"nm": 140, "deck": "klayout"},
    "m3.1": {"nm": 300, "deck": "both", "magic": "met3.1"},
    "m3.6": {"nm2": 240000, "deck": "both", "magic": "met3.6"},
    "ct.1_b": {"nm": 170, "deck": "klayout"},
    "ct.4": {"nm": 0, "deck": "klayout"},
    "li.5": {"nm": 80, "deck": "klayout"},
    "npc.1": {"nm": 270, "deck": "feol"},
    "diff/tap.9": {"nm": 340, "deck": "magic"},
    "diff/tap.2": {"nm": 420, "deck": "magic"},
    "licon.7": {"nm": 120, "deck": "magic"},
    "LU.3": {"nm": 15000, "deck": "magic"},
    "via2.1a_a": {"nm": 200, "deck": "both", "magic": "via2.1a + 2 * via2.4"},
    "via2.4": {"nm": 40, "deck": "klayout"},
    "lmin": {"nm": 500, "deck": "model"},
    "ring.gap": {"nm": 1000, "deck": "own"},
}


@pytest.fixture
def excerpts():
    return {
        "klayout": KLayoutDeck(EXCERPT_KLAYOUT),
        "feol": KLayoutDeck(EXCERPT_KLAYOUT, section="FEOL"),
        "magic": MagicDeck(EXCERPT_MAGIC),
    }


EXCERPT_CHECKS = [
    Check("m1.1", "klayout", "m1.1", "m1.1"),
    Check("m3.1", "klayout", "m3.1", "m3.1"),
    Check("m3.6", "klayout", "m3.6", "m3.6"),
    Check("ct.1_b", "klayout", "ct.1_b", "ct.1_b"),
    Check("ct.4", "klayout", "ct.4", "ct.4"),
    Check("li.5", "klayout", "li.5", "li.5"),
    Check("npc.1", "feol", "npc.1", "npc.1"),
    Check("m3.1", "magic", "met3.1", "m3.1"),
    Check("m3.6", "magic", "met3.6", "m3.6"),
    Check("diff/tap.9", "magic", "diff/tap.9", "diff/tap.9"),
    Check("diff/tap.2", "magic", "diff/tap.2", "diff/tap.2"),
    Check("licon.7", "magic", "licon.7", "licon.7"),
    Check("LU.3", "magic", "LU.3", "LU.3"),
    Check("via2.1a_a", "magic", "via2.1a + 2 * via2.4", "via2.1a_a + 2 * via2.4"),
]


def test_excerpt_table_plans_its_checks():
    checks, left_out, problems = plan(EXCERPT_TABLE, elsewhere={})

    assert problems == []
    assert left_out == ["lmin", "ring.gap"]
    assert {check.id for check in checks} == {
        "m1.1:klayout", "m3.1:klayout", "m3.1:magic:met3.1", "m3.6:klayout", "m3.6:magic:met3.6",
        "ct.1_b:klayout", "ct.4:klayout", "li.5:klayout", "npc.1:feol", "diff/tap.9:magic",
        "diff/tap.2:magic", "licon.7:magic", "LU.3:magic", "via2.1a_a:klayout",
        "via2.1a_a:magic:via2.1a + 2 * via2.4", "via2.4:klayout"}


def test_unknown_deck_is_a_problem():
    _, _, problems = plan({"m1.1": {"nm": 140, "deck": "nokit"}, "m1.2": {"nm": 140, "deck": "both"}})

    assert problems == ["rule m1.1 has deck 'nokit', not one of ('klayout', 'magic', 'both', 'feol')",
                        "rule m1.2 is checked by both decks but gives no magic name"]


@pytest.mark.parametrize("check", EXCERPT_CHECKS, ids=[check.id for check in EXCERPT_CHECKS])
def test_excerpt_agrees_with_its_table(check, excerpts):
    compare(check, EXCERPT_TABLE, excerpts, choice={"diff/tap.2": "allfetsstd"})


@pytest.mark.parametrize("step", [-5, 5])
@pytest.mark.parametrize("check", EXCERPT_CHECKS, ids=[check.id for check in EXCERPT_CHECKS])
def test_value_past_the_table_fails(check, step, excerpts):
    table = {rule: dict(entry) for rule, entry in EXCERPT_TABLE.items()}
    unit = table_value(table, check.rule)[1]
    table[check.rule][unit] += step

    with pytest.raises(Mismatch, match=f"rule {re.escape(check.rule)}: the table gives"):
        compare(check, table, excerpts, choice={"diff/tap.2": "allfetsstd"})


def test_exception_that_now_matches_fails(excerpts):
    table = dict(EXCERPT_TABLE, **{"hvntm.3": {"nm": 185, "deck": "magic"}})
    elsewhere = {("m3.1", "magic"): ("held elsewhere", []), ("hvntm.3", "magic"): ("held elsewhere", []),
                 ("m3.1", "feol"): ("held elsewhere", [])}

    exception_is_needed("hvntm.3", "magic", table, excerpts, elsewhere)
    with pytest.raises(Mismatch, match="rule m3.1 now matches magic under its own name"):
        exception_is_needed("m3.1", "magic", table, excerpts, elsewhere)
    with pytest.raises(Mismatch, match="rule m3.1 is no longer checked by feol"):
        exception_is_needed("m3.1", "feol", table, excerpts, elsewhere)


def test_message_text_is_not_the_value(excerpts):
    assert [value.number for value in excerpts["klayout"].values("m1.1")] == [140]


def test_layer_choice_picks_the_statement(excerpts):
    check = Check("diff/tap.2", "magic", "diff/tap.2", "diff/tap.2")

    with pytest.raises(Mismatch, match="140 nm at line"):
        compare(check, EXCERPT_TABLE, excerpts, choice={})
    with pytest.raises(KitError, match=r"no statement \(diff/tap.2\) on layer mvndc"):
        compare(check, EXCERPT_TABLE, excerpts, choice={"diff/tap.2": "mvndc"})


@pytest.mark.parametrize("deck, name, fault", [
    ("klayout", "m4.1", "no output m4.1"),
    ("feol", "m3.1", "no output m3.1 in its FEOL section"),
    ("magic", "met4.1", r"no statement ends with \(met4.1\)"),
])
def test_missing_rule_fails(deck, name, fault, excerpts):
    with pytest.raises(KitError, match=fault):
        excerpts[deck].values(name)


@pytest.mark.parametrize("deck, name, fault", [
    ("klayout", "m3.2", r"cannot read the value of space\(O.3, ...\)"),
    ("klayout", "m2.1", r"cannot read drc\(width ~ 0.14\)"),
    ("klayout", "m4.2", "m4.2 carries several values"),
    ("magic", "met3.2", r"cannot read the value of \(met3.2\)"),
    ("magic", "capm.7", r"cannot split the \(capm.7\) statement"),
    ("magic", "x.3a", r"\(x.3a\) is a angles statement"),
])
def test_garbled_statement_fails(deck, name, fault, excerpts):
    with pytest.raises(KitError, match=fault):
        excerpts[deck].values(name)


@pytest.mark.parametrize("make, fault", [
    (lambda: KLayoutDeck(CASES / "absent.drc"), "absent.drc: file not found"),
    (lambda: MagicDeck(CASES / "absent.tech"), "absent.tech: file not found"),
    (lambda: MagicDeck(EXCERPT_KLAYOUT), "no drc section"),
    (lambda: KLayoutDeck(EXCERPT_MAGIC, section="FEOL"), "no FEOL section"),
])
def test_unreadable_deck_fails(make, fault):
    with pytest.raises(KitError, match=fault):
        make()


# model bins

# The kit's ngspice corners in libs.ref include these files, which hold the continuous bins. The
# unsuffixed .pm3.spice file holds the discrete bins of the _discrete corners and is not read. The
# combined library, which the benches and signoff load, has bins of its own under another name.
CORNERS = ("tt", "ff", "ss", "sf", "fs")
FETS = ("sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5")
BIN_LIMITS = {"lmin": min, "lmax": max, "wmin": min, "wmax": max}
NARROWEST = {"lmin": max, "lmax": min, "wmin": max, "wmax": min}
BIN_RULES = [f"{model}:{limit}" for model in FETS for limit in BIN_LIMITS]
BIN_VALUE = re.compile(r"(?<![\w.])(lmin|lmax|wmin|wmax)\b(?:\s*=\s*(\S+))?", re.IGNORECASE)


def read_bins(path: Path, model: str, prefix: str | None = None) -> list[dict]:
    """The lmin, lmax, wmin and wmax of each .model bin of a device, in nm, from the bins named prefix.N."""
    prefix = prefix or f"{model}__model"
    bins = []
    card = None
    for number, text in enumerate(read_deck(path), start=1):
        words = text.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".model":
            card = None
            if len(words) > 1 and re.fullmatch(rf"{re.escape(prefix)}\.\d+", words[1]):
                card = {}
                bins.append((number, card))
            continue
        if not words[0].startswith("+"):
            card = None
        if card is None:
            continue
        where = f"{path}:{number}"
        for found in BIN_VALUE.finditer(text):
            limit, value = found.group(1).lower(), found.group(2)
            if value is None:
                raise KitError(f"{where}: {limit} has no value")
            if limit in card:
                raise KitError(f"{where}: a bin of {model} gives {limit} twice")
            try:
                card[limit] = to_nm(value, 10 ** 9, where)
            except ValueError:
                raise KitError(f"{where}: cannot read {limit} = {value}") from None
    if not bins:
        raise KitError(f"{path}: no .model bins of {model}")
    for number, card in bins:
        missing = [limit for limit in BIN_LIMITS if limit not in card]
        if missing:
            raise KitError(f"{path}:{number}: a bin of {model} has no {', '.join(missing)}")
        if card["lmin"] >= card["lmax"] or card["wmin"] >= card["wmax"]:
            raise KitError(f"{path}:{number}: a bin of {model} covers no sizes ({card})")
    return [card for _, card in bins]


@lru_cache(maxsize=None)
def bin_range(path: Path, model: str, prefix: str | None = None) -> dict:
    """The least lmin and wmin and the greatest lmax and wmax over the bins of a device, in nm."""
    bins = read_bins(path, model, prefix)
    return {limit: pick(card[limit] for card in bins) for limit, pick in BIN_LIMITS.items()}


def subcircuit_model(path: Path, model: str) -> str:
    """The model name that the device's subcircuit gives its one MOS instance."""
    inside = False
    for number, text in enumerate(read_deck(path), start=1):
        words = text.split()
        if words[:2] == [".subckt", model]:
            inside = True
        elif inside and words and words[0].lower() == ".ends":
            break
        elif inside and words and words[0].upper().startswith("M"):
            if len(words) < 6:
                raise KitError(f"{path}:{number}: cannot read the model of {model}")
            return words[5]
    raise KitError(f"{path}: no subcircuit {model} with a MOS instance")


def compare_range(rule: str, table: dict, sources: list[tuple]) -> None:
    """The table holds the range that the bins of every source cover."""
    model, limit = rule.split(":")
    expected = table_value(table, rule)[0]
    found = [(path, bin_range(path, model, prefix)[limit]) for path, prefix in sources]
    narrowest = NARROWEST[limit](value for _, value in found)
    if narrowest != expected:
        binding = sorted({str(path) for path, value in found if value == narrowest})
        raise Mismatch(f"rule {rule}: the table gives {expected} nm, {', '.join(binding)} gives {narrowest} nm")


def model_sources(model: str) -> list[tuple]:
    folder = tech.kit_root() / "libs.ref/sky130_fd_pr/spice"
    combined = tech.kit_root() / "libs.tech/combined/continuous/models_fet.spice"
    sources = [(folder / f"{model}__{corner}.pm3.spice", None) for corner in CORNERS]
    return sources + [(combined, subcircuit_model(combined, model))]


@pytest.mark.parametrize("rule", BIN_RULES)
def test_device_range_matches_the_model_bins(rule):
    compare_range(rule, TABLE, model_sources(rule.split(":")[0]))


def test_model_files_are_required(monkeypatch, tmp_path):
    (tmp_path / "sky130A").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))

    with pytest.raises(KitError, match="models_fet.spice: file not found"):
        model_sources(FETS[0])
    with pytest.raises(KitError, match="sky130_fd_pr__nfet_g5v0d10v5__tt.pm3.spice: file not found"):
        compare_range(BIN_RULES[0], TABLE, [(CASES / "model_bins.spice", "rising__model")] + [
            (tmp_path / "sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__nfet_g5v0d10v5__tt.pm3.spice", None)])


MODEL_BINS = CASES / "model_bins.spice"
MODEL_BINS_GARBLED = CASES / "model_bins_garbled.spice"
CASE_RANGE = {"lmin": 500, "lmax": 20000, "wmin": 420, "wmax": 50000}


@pytest.mark.parametrize("model", ["rising", "falling"])
def test_range_takes_the_least_and_greatest_bins_in_either_order(model):
    assert len(read_bins(MODEL_BINS, model)) == 3
    assert bin_range(MODEL_BINS, model) == CASE_RANGE


def test_bins_of_another_device_are_not_counted():
    assert bin_range(MODEL_BINS, "esd_rising") == {"lmin": 150, "lmax": 100000, "wmin": 360, "wmax": 1000000}


@pytest.mark.parametrize("step", [-5, 0, 5])
@pytest.mark.parametrize("limit", list(BIN_LIMITS))
def test_table_at_the_bins_passes_and_one_step_off_fails(limit, step):
    table = {f"rising:{limit}": {"nm": CASE_RANGE[limit] + step, "deck": "model"}}

    if step == 0:
        compare_range(f"rising:{limit}", table, [(MODEL_BINS, None)])
    else:
        with pytest.raises(Mismatch, match=f"rule rising:{limit}: the table gives {CASE_RANGE[limit] + step} nm, "
                                            f".*model_bins.spice gives {CASE_RANGE[limit]} nm"):
            compare_range(f"rising:{limit}", table, [(MODEL_BINS, None)])


NARROW_RANGE = {"lmin": 1000, "lmax": 4000, "wmin": 1000, "wmax": 7000}


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("limit", list(BIN_LIMITS))
def test_table_holds_the_range_that_every_source_covers(limit, order):
    sources = [(MODEL_BINS, None), (MODEL_BINS, "narrow")][::order]
    narrow = {f"rising:{limit}": {"nm": NARROW_RANGE[limit], "deck": "model"}}
    wide = {f"rising:{limit}": {"nm": CASE_RANGE[limit], "deck": "model"}}

    compare_range(f"rising:{limit}", narrow, sources)
    with pytest.raises(Mismatch, match=f"the table gives {CASE_RANGE[limit]} nm, .*model_bins.spice gives "
                                        f"{NARROW_RANGE[limit]} nm"):
        compare_range(f"rising:{limit}", wide, sources)


def test_subcircuit_names_its_bins():
    assert subcircuit_model(MODEL_BINS, "rising") == "rising__model"
    with pytest.raises(KitError, match="no subcircuit absent with a MOS instance"):
        subcircuit_model(MODEL_BINS, "absent")
    with pytest.raises(KitError, match="cannot read the model of short_instance"):
        subcircuit_model(MODEL_BINS_GARBLED, "short_instance")


@pytest.mark.parametrize("model, fault", [
    ("no_value", "cannot read lmax = wmin"),
    ("not_a_number", "cannot read wmin = 4.2x-07"),
    ("no_sign", "lmin has no value"),
    ("short", "a bin of short has no wmax"),
    ("twice", "a bin of twice gives lmin twice"),
    ("fraction", "5.0002e-07 is not a whole number of nm"),
    ("inverted", "a bin of inverted covers no sizes"),
])
def test_garbled_bin_fails(model, fault):
    with pytest.raises(KitError, match=fault):
        bin_range(MODEL_BINS_GARBLED, model)


def test_missing_model_file_and_device_without_bins_fail():
    with pytest.raises(KitError, match="absent.spice: file not found"):
        bin_range(CASES / "absent.spice", "rising")
    with pytest.raises(KitError, match="model_bins.spice: no .model bins of absent"):
        bin_range(MODEL_BINS, "absent")
