import os
import subprocess
import sys
import tomllib

import pytest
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


# the mechanism itself, on a throw-away suite with its own list
CONFTEST = (ROOT / "tests" / "conftest.py").read_text(encoding="utf-8")
SUITE = '''
def test_assertion():
    assert 1 == 2, "one is not two"


def test_crash():
    raise FileNotFoundError("no model library")


def test_passes():
    assert True


@pytest.mark.parametrize("value", [1, 2])
def test_values(value):
    assert value == 1, f"value {value} is not one"
'''


def throwaway(pytester, listed):
    """Suite and list; listed maps each case to its expected text, None for no 'says' line."""
    pytester.makeconftest(CONFTEST)
    pytester.makepyfile(test_suite="import pytest\n" + SUITE)
    entries = ""
    for test, says in listed.items():
        says_line = "" if says is None else f'says = "{says}"\n'
        entries += f'[[miss]]\ntest = "{test}"\n{says_line}reason = "case"\n\n'
    pytester.path.joinpath("known_misses.toml").write_text(entries, encoding="utf-8")


# what counts as the miss

def test_listed_assertion_is_a_miss(pytester):
    throwaway(pytester, {"test_suite.py::test_assertion": "one is not two"})
    result = pytester.runpytest("test_suite.py::test_assertion")
    result.assert_outcomes(xfailed=1)
    result.stdout.fnmatch_lines(["*known misses*", "test_suite.py::test_assertion: case"])


def test_listed_assertion_with_another_message_fails(pytester):
    throwaway(pytester, {"test_suite.py::test_assertion": "one is not three"})
    result = pytester.runpytest("test_suite.py::test_assertion")
    result.assert_outcomes(failed=1)
    result.stdout.no_fnmatch_line("*known misses*")


def test_listed_crash_fails(pytester):
    throwaway(pytester, {"test_suite.py::test_crash": "no model library"})
    pytester.runpytest("test_suite.py::test_crash").assert_outcomes(failed=1)


def test_listed_case_that_passes_fails(pytester):
    throwaway(pytester, {"test_suite.py::test_passes": "one is not two"})
    pytester.runpytest("test_suite.py::test_passes").assert_outcomes(failed=1)


@pytest.mark.parametrize("says", [None, "", "  "])
def test_entry_without_expected_text_stops_the_run(pytester, says):
    throwaway(pytester, {"test_suite.py::test_assertion": says})
    result = pytester.runpytest("test_suite.py")
    assert result.ret == pytest.ExitCode.USAGE_ERROR
    result.stderr.fnmatch_lines(["*test_suite.py::test_assertion has no text in 'says'*"])


def test_listed_parameter_is_a_miss(pytester):
    throwaway(pytester, {"test_suite.py::test_values[2]": "value 2 is not one"})
    pytester.runpytest("test_suite.py").assert_outcomes(passed=2, failed=2, xfailed=1)


# stale entries, and runs of part of the suite

@pytest.mark.parametrize("listed, run, named", [
    ("test_suite.py::test_gone", "test_suite.py", "test_gone"),
    ("test_suite.py::test_values[3]", "test_suite.py", "test_values?3?"),
    ("test_suite.py::test_values[3]", "test_suite.py::test_values[1]", "test_values?3?"),
    ("test_gone.py::test_assertion", "test_suite.py::test_passes", "test_gone.py::test_assertion"),
])
def test_stale_entry_stops_the_run(pytester, listed, run, named):
    # a function or parameter gone from its module, or a whole module gone, whatever part of the suite runs
    throwaway(pytester, {listed: "one is not two"})
    result = pytester.runpytest(run)
    assert result.ret == pytest.ExitCode.USAGE_ERROR
    result.stderr.fnmatch_lines([f"*lists tests that do not exist*{named}*"])


def test_other_tests_run_by_node_id(pytester):
    throwaway(pytester, {"test_suite.py::test_assertion": "one is not two"})
    pytester.runpytest("test_suite.py::test_passes").assert_outcomes(passed=1)


def test_other_parameter_runs_by_node_id(pytester):
    throwaway(pytester, {"test_suite.py::test_values[2]": "value 2 is not one"})
    pytester.runpytest("test_suite.py::test_values[1]").assert_outcomes(passed=1)


def test_listed_parameter_run_by_node_id_is_a_miss(pytester):
    throwaway(pytester, {"test_suite.py::test_values[2]": "value 2 is not one"})
    result = pytester.runpytest("test_suite.py::test_values[2]")
    result.assert_outcomes(xfailed=1)
    result.stdout.fnmatch_lines(["*known misses*", "test_suite.py::test_values?2?: case"])


def test_other_tests_run_by_keyword(pytester):
    throwaway(pytester, {"test_suite.py::test_values[2]": "value 2 is not one"})
    pytester.runpytest("test_suite.py", "-k", "values and 1").assert_outcomes(passed=1)
