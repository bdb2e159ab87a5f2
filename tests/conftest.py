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
    config.cases_collected = {}


# Every case of every collected module is noted, including those that a node id or -k leaves out
# of the run. pytest reports a module that collected without error only in a run of whole files,
# so we take its cases from the collection itself.
@pytest.hookimpl(wrapper=True)
def pytest_make_collect_report(collector):
    report = yield
    if report.passed:
        for node in report.result:
            if isinstance(node, pytest.Item):
                file = node.nodeid.partition("::")[0]
                collector.config.cases_collected.setdefault(file, set()).add(node.nodeid)
    return report


def pytest_collection_modifyitems(config, items):
    misses = config.known_misses
    for item in items:
        if item.nodeid in misses:
            says, reason = misses[item.nodeid]
            # Only a failed assertion whose message holds the listed text counts as the miss. Any
            # other message or exception, such as a missing model library, fails the run.
            expected = pytest.RaisesExc(AssertionError, match=re.escape(says))
            item.add_marker(pytest.mark.xfail(raises=expected, strict=True, reason=f"known miss: {reason}"))

    # A listed case is stale when its module file is gone, or when its module was collected and
    # holds no such case (a function that was removed or a parameter that changed).
    stale = []
    for test in misses:
        file = test.partition("::")[0]
        if not (config.rootpath / file).is_file():
            stale.append(test)
        elif file in config.cases_collected and test not in config.cases_collected[file]:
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
