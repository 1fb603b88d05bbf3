# ------------------------------------------------------------------------------
# bomvar: test helpers: running the case decks and the reduction command
# ------------------------------------------------------------------------------
"""Shared by the tests: running the decks of tests/cases/ and the reduction command."""

import os
import re
import shutil
import subprocess
import sys

import pytest

TESTS = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(TESTS, "cases")
ROOT = os.path.dirname(TESTS)


def _ngspice(deck, folder):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH: the deck tests need it")
    res = subprocess.run(["ngspice", "-b", os.path.join(CASES, deck)], cwd=folder,
                         capture_output=True, text=True, timeout=120)
    if res.returncode != 0:
        pytest.fail(f"ngspice {deck} failed:\n{res.stdout}\n{res.stderr}")
    return res.stdout


def run_deck(deck, folder):
    """Run tests/cases/<deck> in batch mode in folder; fail the test if ngspice can't or fails.
    Returns the folder, where the deck's wrdata files are."""
    _ngspice(deck, folder)
    return folder


def deck_figures(deck, folder):
    """Run tests/cases/<deck> and return what it printed as {name: number}."""
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)", _ngspice(deck, folder), re.M)}


def reduce_cli(*args, env=None, cwd=ROOT):
    """python/reduce.py with these arguments, as the benches run it."""
    return subprocess.run([sys.executable, os.path.join(ROOT, "python", "reduce.py"), *args],
                          cwd=cwd, capture_output=True, text=True, timeout=120, env=env)
