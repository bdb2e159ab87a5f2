from decimal import Decimal
from pathlib import Path

import pytest

from efslice.datapath.macro_size import LefError, Size, kit_lef, read_sizes

ROOT = Path(__file__).resolve().parents[1]
INV_4 = ROOT / "cells" / "inv_4" / "efslice__inv_4.lef"
TEXT = INV_4.read_text()


def written(tmp_path, text):
    path = tmp_path / "cell.lef"
    path.write_text(text)
    return path


def replaced(text, old, new):
    assert text.count(old) == 1, old
    return text.replace(old, new)


def faults_of(path):
    with pytest.raises(LefError) as caught:
        read_sizes(path)
    return caught.value.faults


def line_of(text, start):
    return next(number for number, line in enumerate(text.splitlines(), 1) if line.strip().startswith(start))


def test_our_cell_lef():
    assert read_sizes(INV_4) == {"efslice__inv_4": Size(Decimal("2.300"), Decimal("5.440"))}


def test_kit_lef_holds_the_tap_but_not_its_site():
    sizes = read_sizes(kit_lef())
    assert sizes["sky130_fd_sc_hd__tapvpwrvgnd_1"] == Size(Decimal("0.46"), Decimal("2.72"))
    assert "unithd" not in sizes
    assert sizes["sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1"].height == Decimal("5.44")


def test_kit_lef_needs_flow_home(monkeypatch, tmp_path):
    assert kit_lef(tmp_path) == tmp_path / "platforms/sky130hd/lef/sky130_fd_sc_hd_merged.lef"
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(LefError, match="FLOW_HOME is not set"):
        kit_lef()


def test_missing_and_unreadable_lef(tmp_path):
    assert faults_of(tmp_path / "absent.lef") == [f"{tmp_path / 'absent.lef'}: cannot be read ([Errno 2] No such "
                                                  f"file or directory: '{tmp_path / 'absent.lef'}')"]
    path = tmp_path / "cell.lef"
    path.write_bytes(b"\xff\xfe" + TEXT.encode())
    assert faults_of(path)[0].startswith(f"{path}: cannot be read (")


def test_lef_with_no_macro(tmp_path):
    path = written(tmp_path, TEXT[:TEXT.index("MACRO")])
    assert faults_of(path) == [f"{path}: no MACRO"]


@pytest.mark.parametrize("size", [
    "SIZE 2.300 BY ;", "SIZE 2.300 5.440 ;", "SIZE 2.300 BY 5.440", "SIZE -2.300 BY 5.440 ;", "SIZE 2.3e0 BY 5.440 ;",
    "SIZE 2. BY 5.440 ;", "SIZE 2.300 BY 5.440 ; ;", "SIZE 2,300 BY 5.440 ;"])
def test_garbled_size(tmp_path, size):
    path = written(tmp_path, replaced(TEXT, "SIZE 2.300 BY 5.440 ;", size))
    assert faults_of(path) == [f"{path}: line {line_of(TEXT, 'SIZE')}: cannot read size: {size}"]


@pytest.mark.parametrize("size", ["SIZE 2.300 BY 5.440;", "SIZE   2.300000   BY   5.440000   ;", "SIZE 2 BY 5.44 ;"])
def test_size_spellings_that_are_read(tmp_path, size):
    sizes = read_sizes(written(tmp_path, replaced(TEXT, "SIZE 2.300 BY 5.440 ;", size)))
    assert sizes["efslice__inv_4"].height == Decimal("5.44")


def test_macro_with_no_size_or_two(tmp_path):
    start = line_of(TEXT, "MACRO")
    path = written(tmp_path, replaced(TEXT, "  SIZE 2.300 BY 5.440 ;\n", ""))
    assert faults_of(path) == [f"{path}: line {start}: MACRO efslice__inv_4 has 0 SIZE lines"]
    path = written(tmp_path, replaced(TEXT, "  SIZE 2.300 BY 5.440 ;\n", "  SIZE 2.300 BY 5.440 ;\n" * 2))
    assert faults_of(path) == [f"{path}: line {start}: MACRO efslice__inv_4 has 2 SIZE lines"]


def test_macro_with_no_end(tmp_path):
    start = line_of(TEXT, "MACRO")
    path = written(tmp_path, replaced(TEXT, "END efslice__inv_4\n", ""))
    assert faults_of(path) == [f"{path}: line {start}: MACRO efslice__inv_4 has no END efslice__inv_4"]


def test_macro_with_no_end_before_the_next(tmp_path):
    body = TEXT[TEXT.index("MACRO"):TEXT.index("END efslice__inv_4")]
    text = replaced(TEXT, "END efslice__inv_4\n", body.replace("efslice__inv_4", "efslice__inv_8") +
                    "END efslice__inv_8\n")
    path = written(tmp_path, text)
    assert faults_of(path) == [f"{path}: line {line_of(TEXT, 'MACRO')}: MACRO efslice__inv_4 has no END "
                               f"efslice__inv_4"]


def test_two_macros_and_a_second_one_of_a_name(tmp_path):
    macro = TEXT[TEXT.index("MACRO"):TEXT.index("END efslice__inv_4")] + "END efslice__inv_4\n"
    other = macro.replace("efslice__inv_4", "efslice__inv_8").replace("SIZE 2.300", "SIZE 4.140")
    path = written(tmp_path, replaced(TEXT, macro, macro + other))
    assert read_sizes(path) == {"efslice__inv_4": Size(Decimal("2.300"), Decimal("5.440")),
                                "efslice__inv_8": Size(Decimal("4.140"), Decimal("5.440"))}
    path = written(tmp_path, replaced(TEXT, macro, macro + macro))
    second = len(TEXT[:TEXT.index("END efslice__inv_4")].splitlines()) + 2
    assert faults_of(path) == [f"{path}: line {second}: a second MACRO efslice__inv_4"]


@pytest.mark.parametrize("line", ["MACRO", "MACRO efslice__inv_4 ;"])
def test_garbled_macro_line(tmp_path, line):
    path = written(tmp_path, replaced(TEXT, "MACRO efslice__inv_4", line))
    assert f"{path}: line {line_of(TEXT, 'MACRO')}: cannot read macro: {line}" in faults_of(path)
