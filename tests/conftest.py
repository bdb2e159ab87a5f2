import re
import tomllib
from pathlib import Path

import pytest

pytest_plugins = ["pytester"]
KNOWN_MISSES = Path(__file__).with_name("known_misses.toml")


def _misses():
    data = tomllib.loads(KNOWN_MISSES.read_text(encoding="utf-8"))
    misses = {}
    for entry in data.get("miss", []):
        for key in ("test", "says", "reason"):
            if not isinstance(entry.get(key), str) or not entry[key].strip():
                raise pytest.UsageError(f"{KNOWN_MISSES.name}: {entry.get('test')} has no text in '{key}'")
        misses[entry["test"]] = (entry["says"], " ".join(entry["reason"].split()))
    return misses


def pytest_configure(config):
    config.known_misses = _misses()


def pytest_collection_modifyitems(config, items):
    misses = config.known_misses
    for item in items:
        if item.nodeid in misses:
            says, reason = misses[item.nodeid]
            # Only a failed assertion whose message holds the listed text counts as the miss. Any
            # other message or exception, such as a missing model library, fails the run.
            expected = pytest.RaisesExc(AssertionError, match=re.escape(says))
            item.add_marker(pytest.mark.xfail(raises=expected, strict=True, reason=f"known miss: {reason}"))

    # A listed case is stale when its function is gone from a collected module, or when other
    # cases of its function ran but it did not (a parameter that changed). We look functions up in
    # the module, so that a run of other test functions by node id still passes.
    defined, ran = {}, {}
    for item in items:
        module = getattr(item, "module", None)
        if module is not None:
            file, _, case = item.nodeid.partition("::")
            defined.setdefault(file, {name for name in vars(module) if name.startswith("test")})
            ran.setdefault(f"{file}::{case.split('[')[0]}", set()).add(item.nodeid)
    stale = []
    for test in misses:
        file, _, case = test.partition("::")
        function = case.split("[")[0]
        if file not in defined:
            continue
        if function not in defined[file]:
            stale.append(test)
        elif test not in ran.get(f"{file}::{function}", {test}) and not config.getoption("keyword"):
            stale.append(test)
    if stale:
        raise pytest.UsageError(f"{KNOWN_MISSES.name} lists tests that do not exist: {stale}")


def pytest_terminal_summary(terminalreporter, config):
    seen = [report.nodeid for report in terminalreporter.stats.get("xfailed", [])
            if report.nodeid in config.known_misses]
    if seen:
        terminalreporter.section("known misses")
        for test in seen:
            terminalreporter.write_line(f"{test}: {config.known_misses[test][1]}")
