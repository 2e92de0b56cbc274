"""Make targets refuse bad arguments."""

import pathlib
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent

CASES = [
    (["vco", "CORNER=nokit"], "CORNER=nokit is not a corner"),
    (["vco", "CORNER=typ", "MODE=7"], "MODE=7 is not a mode"),
    (["lock_tr", "CORNER=typ", "N=33"], "N=33 is not a loop modulus"),
    (["divider", "CORNER=nokit"], "CORNER=nokit is not a corner"),
    (["loop", "CORNER=fast", "N=31"], "N=31 is not a loop modulus"),
    (["model", "CORNER=nokit"], "CORNER=nokit is not a corner"),
    (["budget", "CORNER=nokit"], "CORNER=nokit is not a corner"),
    (["datasheet", "RUN=build/no_such_run", "OUT=build/no_such_run.md"], "table build/no_such_run/table.md is missing"),
]


@pytest.mark.parametrize("arguments, message", CASES)
def test_bad_argument_stops(arguments, message):
    print("make", " ".join(arguments))
    result = subprocess.run(["make", "--no-print-directory", *arguments], cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert message in result.stdout + result.stderr
