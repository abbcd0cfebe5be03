from __future__ import annotations

import subprocess
import sys

import pytest

import listed_misses
from listed_misses import MissListError, read, verdict

A = "tests/test_x.py::test_a"
B = "tests/test_x.py::test_b"


def test_listed_failure_passes_the_run():
    ok, lines = verdict({A: "why"}, failed={A}, passed={B})
    assert ok and lines == [f"listed miss: {A}: why"]


@pytest.mark.parametrize("listed, failing", [(A, B), (B, A)])
def test_unlisted_failure_fails_the_run(listed, failing):
    ok, lines = verdict({listed: "why"}, failed={failing}, passed={listed} - {failing})
    assert not ok and f"failed, not a listed miss: {failing}" in lines


def test_listed_test_that_passes_fails_the_run():
    ok, lines = verdict({A: "why"}, failed=set(), passed={A})
    assert not ok and lines == [f"listed miss now passes, remove it from the list: {A}"]


def test_read_and_garbled_lists(tmp_path):
    path = tmp_path / "misses.txt"
    path.write_text(f"# comment\n\n{A}  a reason\n")
    assert read(path) == {A: "a reason"}
    path.write_text(f"{A}\n")
    with pytest.raises(MissListError, match="not a test id and a reason"):
        read(path)
    path.write_text(f"{A} one\n{A} two\n")
    with pytest.raises(MissListError, match="listed twice"):
        read(path)
    with pytest.raises(MissListError, match="missing"):
        read(tmp_path / "none.txt")


def test_every_listed_miss_names_a_test():
    misses = read(listed_misses.Path(__file__).with_name("misses.txt"))
    run = subprocess.run([sys.executable, "-m", "pytest", "--collect-only", "-q", *misses],
                         capture_output=True, text=True, cwd=listed_misses.Path(__file__).parents[1])
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
