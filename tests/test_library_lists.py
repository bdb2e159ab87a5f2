import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def make_cells(text):
    found = re.findall(r"^CELLS\s*:=\s*(.*)$", text, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"the Makefile has {len(found)} CELLS lines, expected one")
    return [f"efslice__{short}" for short in found[0].split()]


def missing(built, library):
    return sorted(set(library) - set(built)), sorted(set(built) - set(library))


def test_make_builds_exactly_the_library():
    library = tomllib.loads((ROOT / "signoff" / "efslice.toml").read_text())["library"]["cells"]
    built = make_cells((ROOT / "Makefile").read_text())
    unbuilt, extra = missing(built, library)
    assert not unbuilt, f"make does not build the library cells {unbuilt}"
    assert not extra, f"make builds {extra}, which the library does not list"


@pytest.mark.parametrize("built, library, expected", [
    (["efslice__inv_4"], ["efslice__inv_4", "efslice__nand3_2"], (["efslice__nand3_2"], [])),
    (["efslice__inv_4", "efslice__nand3_2"], ["efslice__inv_4"], ([], ["efslice__nand3_2"])),
])
def test_a_list_short_of_the_other_is_named(built, library, expected):
    assert missing(built, library) == expected


@pytest.mark.parametrize("text", ["all: views\n", "CELLS := inv_4\nCELLS := nand3_2\n"])
def test_makefile_without_one_cell_list_fails(text):
    with pytest.raises(ValueError, match="CELLS lines"):
        make_cells(text)
