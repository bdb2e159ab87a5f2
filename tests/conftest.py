import tomllib
from pathlib import Path

import pytest

pytest_plugins = ["pytester"]
KNOWN_MISSES = Path(__file__).with_name("known_misses.toml")


def _misses():
    data = tomllib.loads(KNOWN_MISSES.read_text(encoding="utf-8"))
    return {entry["test"]: " ".join(entry["reason"].split()) for entry in data.get("miss", [])}


def pytest_collection_modifyitems(config, items):
    misses = _misses()
    config.known_misses = {}
    for item in items:
        reason = misses.get(item.nodeid)
        if reason:
            config.known_misses[item.nodeid] = reason
            # Only a failed assertion counts as the listed miss; any other exception, such as a
            # missing model library, fails the run as it would in any other test.
            item.add_marker(pytest.mark.xfail(raises=AssertionError, strict=True, reason=f"known miss: {reason}"))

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
    misses = getattr(config, "known_misses", {})
    if misses:
        terminalreporter.section("known misses")
        for test, reason in misses.items():
            terminalreporter.write_line(f"{test}: {reason}")
