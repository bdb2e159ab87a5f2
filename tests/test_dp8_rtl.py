import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "dp8.v"
BENCH = ROOT / "tests" / "dp8_tb.v"
CASES = ROOT / "tests" / "cases" / "dp8"

# Every triple runs at both sel values: 6 fixed triples, 8 walking ones in a and in b, 4 values of y
# with c equal (2 triples) or one bit off (16), and 500 random triples, 1188 in all.
VECTORS = 2 * (6 + 8 * 2 + 4 * (2 + 16) + 500)


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH"
    return path


def simulate(folder, patch=None):
    """Copy the RTL and the testbench into folder, apply a patch if given, compile and run."""
    for source in (RTL, BENCH):
        copy = folder / source.relative_to(ROOT)
        copy.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(source, copy)

    if patch:
        applied = subprocess.run([tool("patch"), "-p1", "--batch", "--forward", "-i", str(patch)], cwd=folder,
                                 capture_output=True, text=True, check=False)
        assert applied.returncode == 0, applied.stdout + applied.stderr

    compiled = folder / "dp8_tb.vvp"
    build = subprocess.run([tool("iverilog"), "-g2005", "-Wall", "-o", str(compiled), "rtl/dp8.v", "tests/dp8_tb.v"],
                           cwd=folder, capture_output=True, text=True, check=False)
    assert build.returncode == 0, build.stderr
    assert build.stderr == "", build.stderr
    return subprocess.run([tool("vvp"), "-n", str(compiled)], cwd=folder, capture_output=True, text=True,
                          check=False)


def counts(stdout):
    found = re.findall(r"^(vectors|mismatches) = (\d+)$", stdout, re.MULTILINE)
    assert sorted(name for name, _ in found) == ["mismatches", "vectors"], stdout
    return {name: int(value) for name, value in found}


# the product

def test_rtl_passes(tmp_path):
    run = simulate(tmp_path)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "PASS" in run.stdout.splitlines() and "FAIL" not in run.stdout.splitlines(), run.stdout
    assert counts(run.stdout) == {"vectors": VECTORS, "mismatches": 0}


def test_yosys_reads_rtl(tmp_path):
    script = ("read_verilog rtl/dp8.v; hierarchy -check -top dp8; proc; "
              "select -assert-count 6 t:$dff; select -assert-none t:$dffe t:$adff t:$sdff t:$dlatch; "
              "select -assert-count 6 w:a_q w:b_q w:c_q w:sel_q w:eq w:zero")
    result = subprocess.run([tool("yosys"), "-q", "-p", script], cwd=ROOT, capture_output=True, text=True,
                            check=False)
    assert result.returncode == 0, result.stdout + result.stderr


# planted bugs that the testbench must report

@pytest.mark.parametrize("case, first", [
    ("eq_against_b", "MISMATCH sel=1 a=00 b=ff c=00: eq 0 want 1, zero 1 want 1"),
    ("zero_seven_bits", "MISMATCH sel=1 a=80 b=00 c=80: eq 1 want 1, zero 1 want 0"),
])
def test_testbench_catches_planted_rtl(tmp_path, case, first):
    run = simulate(tmp_path, CASES / f"{case}.patch")
    assert run.returncode != 0, run.stdout
    assert "FAIL" in run.stdout.splitlines(), run.stdout
    found = counts(run.stdout)
    assert found["vectors"] == VECTORS and found["mismatches"] > 0, run.stdout
    assert [line for line in run.stdout.splitlines() if line.startswith("MISMATCH")][0] == first


def test_no_vector_checked_fails(tmp_path):
    run = simulate(tmp_path, CASES / "no_vector_checked.patch")
    assert run.returncode != 0, run.stdout
    assert "FAIL" in run.stdout.splitlines(), run.stdout
    assert counts(run.stdout) == {"vectors": 0, "mismatches": 0}


def test_missing_iverilog_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(AssertionError, match="iverilog is not on PATH"):
        simulate(tmp_path)
