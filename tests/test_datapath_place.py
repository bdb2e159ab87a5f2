import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from efslice.datapath import block, pitch, slices
from efslice.datapath.macro_size import kit_lef, read_sizes

ROOT = Path(__file__).resolve().parents[1]
FLOOR = "initialize_floorplan -site $::env(PLACE_SITE)"
FLOORPLAN = ROOT / "flow" / "dp8" / "floorplan.tcl"
COMMITTED = ROOT / "tests" / "cases" / "pitch" / "dp8_placed.def"


def flow_environment(results, cells=Path("cells")):
    """The environment that make gives the flow, from its config, with the results in `results`."""
    found = subprocess.run(["make", "-s", "--no-print-directory", "-f", "flow/dp8/config.mk",
                            "--eval", "environment: ; @env -0", "environment"],
                           cwd=ROOT, capture_output=True, text=True, check=True,
                           env=dict(os.environ, FLOW_HOME=os.environ.get("FLOW_HOME", "/opt/orfs/flow")))
    environment = dict(line.split("=", 1) for line in found.stdout.split("\0") if "=" in line)
    lefs = sorted(str(path) for path in (ROOT / cells).glob("*/efslice__*.lef"))
    environment.update(RESULTS_DIR=str(results), VERILOG_FILES=str(results / "netlist.v"),
                       ADDITIONAL_LEFS=" ".join(["lef/efslice_site.lef", *lefs]))
    return environment


def openroad(script, environment):
    assert shutil.which("openroad"), "openroad is not on PATH"
    return subprocess.run(["openroad", "-exit", "-no_init", str(script)], cwd=ROOT, capture_output=True, text=True,
                          env=environment)


def run_script(tmp_path, edit=lambda text: text, cells=Path("cells")):
    """The floorplan, with `edit` made to its script, then the placement script, in tmp_path."""
    environment = flow_environment(tmp_path, cells)
    (tmp_path / "netlist.v").write_text(block.netlist())
    (tmp_path / "floorplan.tcl").write_text(edit(FLOORPLAN.read_text()))
    result = openroad(tmp_path / "floorplan.tcl", environment)
    if result.returncode:
        return result
    (tmp_path / "place.tcl").write_text(block.place_script(slices.sized(cells=ROOT / cells)))
    return openroad(tmp_path / "place.tcl", environment)


def test_placed_slices_pass_the_pitch_checker(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    faults, summary = pitch.check_def(tmp_path / "placed.def")
    assert faults == []
    assert summary.startswith("8 slices of 10 columns")


def placed_components(path):
    return [line for line in path.read_text().splitlines() if line.startswith("    - ") and "+ FIXED" in line]


def test_committed_placement_case_is_what_the_script_places(tmp_path):
    # tests/cases/pitch/dp8_placed.def stands for the committed placement in the pitch checker's cases
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert placed_components(tmp_path / "placed.def") == placed_components(COMMITTED)
    assert len(placed_components(COMMITTED)) == 10 * slices.BITS


def overlaps(path, lefs):
    """Pairs of slice cells in one kit row of a DEF whose LEF outlines overlap."""
    sizes = {}
    for lef in lefs:
        sizes.update(read_sizes(lef))
    boxes = []
    for line in placed_components(path):
        name, master, x, y = re.match(r"    - (\S+) (\S+) \+ FIXED \( (\d+) (\d+) \)", line).groups()
        size = sizes[master]
        boxes.append((name, int(x), int(y), int(x) + int(size.width * 1000), int(y) + int(size.height * 1000)))
    return [(a[0], b[0]) for index, a in enumerate(boxes) for b in boxes[index + 1:]
            if a[1] < b[3] and b[1] < a[3] and a[2] < b[4] and b[2] < a[4]]


def test_a_wider_inv_4_moves_the_later_columns_and_passes(tmp_path):
    cells = tmp_path / "cells"
    for lef in (ROOT / "cells").glob("*/efslice__*.lef"):
        (cells / lef.parent.name).mkdir(parents=True)
        (cells / lef.parent.name / lef.name).write_text(lef.read_text().replace("SIZE 2.300 BY", "SIZE 2.760 BY"))
    assert "SIZE 2.760 BY" in (cells / "inv_4" / "efslice__inv_4.lef").read_text()

    result = run_script(tmp_path, cells=cells)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    faults, summary = pitch.check_def(tmp_path / "placed.def")
    assert faults == []
    assert summary.startswith("8 slices of 10 columns")

    def xs(path):
        return {re.match(r"    - (\S+)", line).group(1): int(re.search(r"\( (\d+) ", line).group(1))
                for line in placed_components(path)}

    moved = {name: x - xs(COMMITTED)[name] for name, x in xs(tmp_path / "placed.def").items()}
    assert {name.split("_", 1)[1]: shift for name, shift in moved.items()} == {
        "left_tap_lower": 0, "left_tap_upper": 0, "select": 0, "tap_lower": 0, "tap_upper": 0, "invert": 0,
        "nand": 460, "xnor": 460, "right_tap_lower": 460, "right_tap_upper": 460}

    # the committed placement with this LEF is the overlap that the typed widths let through
    lefs = [*cells.glob("*/*.lef"), kit_lef()]
    assert overlaps(tmp_path / "placed.def", lefs) == []
    assert overlaps(COMMITTED, lefs) == [(f"slice{index}_invert", f"slice{index}_nand") for index in range(8)]


def test_first_kit_row_flipped_stops_the_script(tmp_path):
    result = run_script(tmp_path, lambda text: text.replace(FLOOR, f"{FLOOR} -flip_sites unithd"))
    assert result.returncode != 0
    assert "dp8: the first kit row is MX, not R0" in result.stdout + result.stderr
    assert not (tmp_path / "1_floorplan.odb").exists()


def test_double_row_on_an_odd_kit_row_stops_the_script(tmp_path):
    odd = ("set block [ord::get_db_block]\n"
           "foreach lib [[ord::get_db] getLibs] {\n"
           "    if {[$lib findSite efslice_dh] ne \"NULL\"} { set site [$lib findSite efslice_dh] }\n"
           "}\n"
           "odb::dbRow_create $block ROW_odd $site 4600 8160 R0 HORIZONTAL 10 460\n")
    result = run_script(tmp_path, lambda text: text.replace("set block [ord::get_db_block]\n", odd, 1))
    assert result.returncode != 0
    assert "dp8: double row ROW_odd is not on an even kit row" in result.stdout + result.stderr


def test_missing_netlist_stops_the_script(tmp_path):
    (tmp_path / "netlist.v").unlink(missing_ok=True)
    environment = dict(flow_environment(tmp_path), VERILOG_FILES=str(tmp_path / "absent.v"))
    result = openroad(FLOORPLAN, environment)
    assert result.returncode != 0
    assert not (tmp_path / "1_floorplan.odb").exists()


@pytest.mark.parametrize("name", ["netlist.v", "place.tcl"])
def test_committed_copies_say_they_are_generated(name):
    first = (ROOT / "flow" / "dp8" / name).read_text().splitlines()[0]
    assert "Generated by python -m efslice.datapath.block" in first
