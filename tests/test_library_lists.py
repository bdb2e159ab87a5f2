import re
import subprocess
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


def checked_cells(dry_run):
    found = [line for line in dry_run.splitlines() if "-m efslice.poly7 " in line]
    if len(found) != 1:
        raise ValueError(f"make poly7 runs {len(found)} poly.7 commands, expected one")
    return re.findall(r"build/gds/(efslice__\w+)\.gds", found[0])


def test_poly7_checks_exactly_the_library():
    library = tomllib.loads((ROOT / "signoff" / "efslice.toml").read_text())["library"]["cells"]
    dry_run = subprocess.run(["make", "-n", "--no-print-directory", "poly7"], cwd=ROOT, capture_output=True,
                             text=True, check=True).stdout
    unchecked, extra = missing(checked_cells(dry_run), library)
    assert not unchecked, f"make poly7 does not check the library cells {unchecked}"
    assert not extra, f"make poly7 checks {extra}, which the library does not list"


def test_check_runs_poly7_after_build():
    stages = re.search(r"for stage in ([^;]*);", (ROOT / "Makefile").read_text()).group(1).split()
    assert "poly7" in stages and stages.index("poly7") > stages.index("build")


@pytest.mark.parametrize("text", ["", "make: *** No rule to make target 'poly7'.  Stop.\n"])
def test_dry_run_without_the_poly7_command_fails(text):
    with pytest.raises(ValueError, match="poly.7 commands"):
        checked_cells(text)
