import os
from pathlib import Path

import pytest

from efslice.datapath import stream

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "stream"
PLATFORM = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "sky130hd"
LEFS = [PLATFORM / "lef" / "sky130_fd_sc_hd.tlef", PLATFORM / "lef" / "sky130_fd_sc_hd_merged.lef",
        ROOT / "lef" / "efslice_site.lef", ROOT / "cells" / "inv_4" / "efslice__inv_4.lef"]
KIT_GDS = PLATFORM / "gds" / "sky130_fd_sc_hd.gds"
MAP = ROOT / "flow" / "dp8" / "layers.map"


def kit_only(tmp_path):
    """The case without our inverter, so that the kit's GDS holds every cell."""
    text = (CASES / "two_cells.def").read_text()
    text = text.replace("COMPONENTS 3 ;", "COMPONENTS 2 ;")
    text = text.replace("    - inverter efslice__inv_4 + PLACED ( 0 5440 ) N ;\n", "")
    path = tmp_path / "kit_only.def"
    path.write_text(text)
    return path


def test_every_cell_comes_from_its_gds(tmp_path):
    import klayout.db as db

    out = tmp_path / "kit_only.gds"
    assert stream.stream(kit_only(tmp_path), out, LEFS, [KIT_GDS], MAP) == 2
    layout = db.Layout()
    layout.read(str(out))
    assert [cell.name for cell in layout.top_cells()] == ["two_cells"]

    # diffusion (65/20) and poly (66/20) are in the GDS only, never in a LEF
    register = layout.cell("sky130_fd_sc_hd__dfxtp_1")
    drawn = {(layout.get_info(index).layer, layout.get_info(index).datatype)
             for index in layout.layer_indexes() if not register.shapes(index).is_empty()}
    assert {(65, 20), (66, 20)} <= drawn

    # the pin lands on met2's pin layer with its name on the label layer
    top = layout.top_cells()[0]
    pins = layout.find_layer(69, 16)
    labels = layout.find_layer(69, 5)
    assert pins is not None and not top.shapes(pins).is_empty()
    assert [shape.text_string for shape in top.shapes(labels).each() if shape.is_text()] == ["clk"]


def test_a_master_that_no_gds_holds_fails_naming_it(tmp_path):
    with pytest.raises(stream.StreamError, match=r"two_cells.def: no GDS holds efslice__inv_4$"):
        stream.stream(CASES / "two_cells.def", tmp_path / "out.gds", LEFS, [KIT_GDS], MAP)
    assert not (tmp_path / "out.gds").exists()


def test_an_unplaced_component_fails(tmp_path):
    path = kit_only(tmp_path)
    path.write_text(path.read_text().replace("+ PLACED ( 460 0 ) N ;", "+ UNPLACED ;"))
    with pytest.raises(stream.StreamError, match=r"not placed: reg_0$"):
        stream.stream(path, tmp_path / "out.gds", LEFS, [KIT_GDS], MAP)


@pytest.mark.parametrize("which", ["def", "lef", "gds", "map"])
def test_a_missing_input_fails_naming_it(tmp_path, which):
    absent = tmp_path / f"absent.{which}"
    arguments = {"def": kit_only(tmp_path), "lef": LEFS, "gds": [KIT_GDS], "map": MAP}
    arguments[which] = [absent] if which in ("lef", "gds") else absent
    with pytest.raises(stream.StreamError, match=rf"absent.{which}: no such file$"):
        stream.stream(arguments["def"], tmp_path / "out.gds", arguments["lef"], arguments["gds"], arguments["map"])


def test_a_garbled_def_or_gds_fails(tmp_path):
    path = kit_only(tmp_path)
    path.write_text(path.read_text().replace("- reg_0 sky130_fd_sc_hd__dfxtp_1 + PLACED", "- reg_0 + PLACED"))
    with pytest.raises(stream.StreamError, match=r"kit_only.def: line \d+: cannot read component"):
        stream.stream(path, tmp_path / "out.gds", LEFS, [KIT_GDS], MAP)

    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a stream file")
    with pytest.raises(stream.StreamError, match=r"garbled.gds: cannot be read"):
        stream.stream(kit_only(tmp_path), tmp_path / "out.gds", LEFS, [garbled], MAP)


def test_main_exits_1_and_names_the_fault(tmp_path, capsys):
    code = stream.main([str(CASES / "two_cells.def"), str(tmp_path / "out.gds"), "--lef", *map(str, LEFS),
                        "--gds", str(KIT_GDS), "--map", str(MAP)])
    assert code == 1
    assert capsys.readouterr().err.strip().endswith("no GDS holds efslice__inv_4")
    assert stream.main([str(kit_only(tmp_path)), str(tmp_path / "out.gds"), "--lef", *map(str, LEFS),
                        "--gds", str(KIT_GDS), "--map", str(MAP)]) == 0
