import re
from pathlib import Path

import gdstk
import pytest

from spicetiles.primitives.diffpair import DiffPair, DiffPairError

README = Path(__file__).resolve().parents[1] / "README.md"


def use_section(text: str) -> str:
    match = re.search(r"^## Use[ \t]*\n(.*?)(?=^## |\Z)", text, re.M | re.S)
    if not match:
        pytest.fail("README.md has no Use section")
    return match.group(1)


def blocks(section: str, language: str) -> list:
    return [m.group(1) for m in re.finditer(rf"^```{language}[ \t]*\n(.*?)^```[ \t]*$", section, re.M | re.S)]


def use_code(text: str) -> str:
    code = blocks(use_section(text), "python")
    if not code:
        pytest.fail("the Use section of README.md has no python code block")
    return "\n".join(code)


def test_use_example(tmp_path, monkeypatch, capsys):
    text = README.read_text()
    code = use_code(text)

    # run as pasted
    monkeypatch.chdir(tmp_path)
    exec(compile(code, str(README), "exec"), {"__name__": "__main__"})
    printed = capsys.readouterr().out.splitlines()

    # views written
    views = {}
    for suffix in (".gds", ".spice", ".lef"):
        paths = sorted(tmp_path.rglob(f"*{suffix}"))
        assert len(paths) == 1, f"the Use example wrote {len(paths)} {suffix} files, not one"
        assert paths[0].stat().st_size > 0, f"{paths[0].name} is empty"
        views[suffix] = paths[0]

    # names agree with the gds top cell
    tops = gdstk.read_gds(str(views[".gds"])).top_level()
    assert len(tops) == 1, f"{views['.gds'].name} has {len(tops)} top cells"
    name = re.escape(tops[0].name)
    netlist = views[".spice"].read_text()
    assert re.search(rf"^\.subckt {name}\b", netlist, re.M), f"{views['.spice'].name} has no .subckt {tops[0].name}"
    assert re.search(rf"^\.ends {name}\b", netlist, re.M), f"{views['.spice'].name} has no .ends {tops[0].name}"
    assert re.search(rf"^MACRO {name}$", views[".lef"].read_text(), re.M)

    # error text shown
    shown = blocks(use_section(text), "text")
    assert shown, "the Use section of README.md shows no error text"
    message = shown[-1].strip()
    assert message in printed, f"the Use example printed {printed}, not the README's {message!r}"
    count = re.search(r"fingers = (\d+) per side is odd", message)
    assert count, f"the README's error text {message!r} is not the odd finger count"
    with pytest.raises(DiffPairError) as caught:
        DiffPair("n", w=3, l=0.5, fingers=int(count.group(1)))
    assert str(caught.value) == message


def test_no_use_section():
    with pytest.raises(pytest.fail.Exception, match="has no Use section"):
        use_code("# spicetiles\n\n## Set-up\n\n```python\nprint(1)\n```\n\n## User notes\n")


def test_use_section_without_code():
    text = "## Use\n\nText only.\n\n## Layout of the repository\n\n```python\nprint(1)\n```\n"
    with pytest.raises(pytest.fail.Exception, match="has no python code block"):
        use_code(text)
