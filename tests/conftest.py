from __future__ import annotations

from pathlib import Path

import pytest

import listed_misses
from volga.errors import VolgaError
from volga.kit import kit_dir

REPO = Path(__file__).resolve().parents[1]
MISSES = REPO / "tests" / "misses.txt"

_outcomes: dict[str, set[str]] = {"failed": set(), "passed": set()}
_summary: list[str] = []


def pytest_sessionstart(session):
    try:
        kit_dir()
        session.config.stash[_misses_key] = listed_misses.read(MISSES)
    except (VolgaError, listed_misses.MissListError) as err:
        pytest.exit(f"the tests cannot start: {err}", returncode=1)


_misses_key = pytest.StashKey[dict]()


def pytest_runtest_logreport(report):
    if report.failed:
        _outcomes["failed"].add(report.nodeid)
    elif report.when == "call" and report.passed:
        _outcomes["passed"].add(report.nodeid)


# a listed miss fails as a test and is printed, but does not fail the run
def pytest_sessionfinish(session, exitstatus):
    if exitstatus not in (pytest.ExitCode.OK, pytest.ExitCode.TESTS_FAILED):
        return
    misses = session.config.stash.get(_misses_key, {})
    ok, lines = listed_misses.verdict(misses, _outcomes["failed"], _outcomes["passed"])
    _summary[:] = lines
    session.exitstatus = pytest.ExitCode.OK if ok else pytest.ExitCode.TESTS_FAILED


def pytest_terminal_summary(terminalreporter):
    if _summary:
        terminalreporter.section("listed misses")
        for line in _summary:
            terminalreporter.write_line(line)


@pytest.fixture(scope="session")
def cases() -> Path:
    """tests/cases: the project's own inputs."""
    return REPO / "tests" / "cases"
