import os
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CHAIN = "tests/test_pn_ratio.py::test_fo4_chain_agrees_with_isat"


def listed():
    data = tomllib.loads((ROOT / "tests" / "known_misses.toml").read_text(encoding="utf-8"))
    return [entry["test"] for entry in data["miss"]]


def run_pytest(test, **environment):
    done = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", test],
                          cwd=ROOT, env=dict(os.environ, **environment), capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


def test_listed_miss_with_a_broken_kit_fails(tmp_path):
    assert CHAIN in listed()
    code, output = run_pytest(CHAIN, PDK_ROOT=str(tmp_path / "nokit"))
    assert code == 1, output
    assert "1 failed" in output and "xfailed" not in output, output
    assert "model library not found" in output, output
