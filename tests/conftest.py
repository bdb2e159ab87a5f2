import tomllib
from pathlib import Path

import pytest

KNOWN_MISSES = Path(__file__).with_name("known_misses.toml")


def _misses():
    data = tomllib.loads(KNOWN_MISSES.read_text(encoding="utf-8"))
    return {entry["test"]: " ".join(entry["reason"].split()) for entry in data.get("miss", [])}


def pytest_collection_modifyitems(config, items):
    misses = _misses()
    collected = {item.nodeid for item in items}
    files = {nodeid.split("::")[0] for nodeid in collected}
    config.known_misses = {}
    for item in items:
        reason = misses.get(item.nodeid)
        if reason:
            config.known_misses[item.nodeid] = reason
            # Only a failed assertion counts as the listed miss; any other exception, such as a
            # missing model library, fails the run as it would in any other test.
            item.add_marker(pytest.mark.xfail(raises=AssertionError, strict=True, reason=f"known miss: {reason}"))

    # a listed case whose file ran but which no longer exists is a stale entry
    stale = [test for test in misses if test.split("::")[0] in files and test not in collected]
    if stale and not config.getoption("keyword"):
        raise pytest.UsageError(f"{KNOWN_MISSES.name} lists tests that do not exist: {stale}")


def pytest_terminal_summary(terminalreporter, config):
    misses = getattr(config, "known_misses", {})
    if misses:
        terminalreporter.section("known misses")
        for test, reason in misses.items():
            terminalreporter.write_line(f"{test}: {reason}")
