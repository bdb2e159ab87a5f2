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

    # A listed case whose file was collected but whose function is gone is a stale entry. We look
    # the function up in the module, so that a run of other tests by -k or node id still passes.
    defined = {}
    for item in items:
        module = getattr(item, "module", None)
        if module is not None:
            file = item.nodeid.split("::")[0]
            defined.setdefault(file, {name for name in vars(module) if name.startswith("test")})
    stale = [test for test in misses
             if test.split("::")[0] in defined
             and test.split("::")[1].split("[")[0] not in defined[test.split("::")[0]]]
    if stale:
        raise pytest.UsageError(f"{KNOWN_MISSES.name} lists tests that do not exist: {stale}")


def pytest_terminal_summary(terminalreporter, config):
    misses = getattr(config, "known_misses", {})
    if misses:
        terminalreporter.section("known misses")
        for test, reason in misses.items():
            terminalreporter.write_line(f"{test}: {reason}")
