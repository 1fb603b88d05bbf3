# ------------------------------------------------------------------------------
# bomvar: tests: the make targets' argument checks (CORNER, SEED) stop before anything runs
# ------------------------------------------------------------------------------
"""A bad CORNER or SEED stops make with exit 2 and one line on stderr, before any recipe runs:
the folder's build/ is left as it was (the last good run is not emptied) and nothing is printed
on stdout. make runs on a copy of the Makefile and the locked limits file in a temporary folder,
with a build/ holding one file whose content and time are compared afterwards. Good values are
checked with make -n in the project's root, which prints the recipes and runs none.
"""

import os
import shutil
import subprocess

import pytest

TESTS = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(TESTS)


@pytest.fixture()
def project(tmp_path):
    shutil.copy(os.path.join(ROOT, "Makefile"), tmp_path / "Makefile")
    (tmp_path / "signoff").mkdir()
    shutil.copy(os.path.join(ROOT, "signoff", "bomvar.limits.toml"),
                tmp_path / "signoff" / "bomvar.limits.toml")
    (tmp_path / "build").mkdir()
    kept = tmp_path / "build" / "last_good_run.txt"
    kept.write_text("the last good run\n")
    os.utime(kept, (1_000_000_000, 1_000_000_000))
    return tmp_path


def make(folder, *args):
    return subprocess.run(["make", "-C", str(folder), "--no-print-directory", *args],
                          capture_output=True, text=True, timeout=60)


def build_state(folder):
    return sorted((p.name, p.read_text(), p.stat().st_mtime) for p in (folder / "build").iterdir())


BAD = [
    (("sim", "CORNER=bogus"), "CORNER=bogus is not a corner"),
    (("sim", "CORNER=slow,fast"), "is not a corner"),
    (("word", "CORNER=nokit"), "CORNER=nokit is not a corner"),
    (("model", "CORNER=fast_hot_xyz"), "CORNER=fast_hot_xyz is not a corner"),
    (("kick", "CORNER=tt slow_hot"), "is not a corner"),
    (("unit", "CORNER="), "is not a corner"),
    (("mc", "SEED=-1"), "SEED='-1' is not a non-negative integer"),
    (("mc", "SEED=7.5"), "is not a non-negative integer"),
    (("mc", "SEED=seven"), "is not a non-negative integer"),
    (("mc", "SEED=1 2"), "is not a non-negative integer"),
]


@pytest.mark.parametrize("args,words", BAD)
def test_bad_argument_stops_make_first(project, args, words):
    before = build_state(project)
    res = make(project, *args)
    assert res.returncode == 2, res.stderr
    lines = res.stderr.strip().splitlines()
    assert len(lines) == 1, lines
    assert words in lines[0]
    assert res.stdout == ""
    assert build_state(project) == before


@pytest.mark.parametrize("args,words", [
    (("sim", "CORNER=slow"), "--corner slow_cold,slow_hot"),
    (("sim", "CORNER=fast_hot"), "--corner fast_hot"),
    (("word", "CORNER=tt"), "model --corner tt"),
    (("mc", "SEED=12"), "--seed 12"),
    (("mc", "SEED=0"), "--seed 0"),
])
def test_good_argument_reaches_signoff(args, words):
    res = make(ROOT, "-n", *args)
    assert res.returncode == 0, res.stderr
    assert words in res.stdout


def test_mc_without_seed_runs_the_signoff_draw():
    res = make(ROOT, "-n", "mc")
    assert res.returncode == 0, res.stderr
    sim = [line for line in res.stdout.splitlines() if line.startswith("signoff sim")]
    assert len(sim) == 1 and "--seed" not in sim[0]


def test_jobs_reaches_every_signoff_call():
    res = make(ROOT, "-n", "JOBS=3", "codes", "sim", "word", "mc", "lvs", "pex", "model",
               "unit", "stability", "kick", "signoff")
    assert res.returncode == 0, res.stderr
    calls = [line.strip() for line in res.stdout.splitlines()
             if line.strip().startswith("signoff ")]
    assert len(calls) >= 12
    assert all("-j 3" in c for c in calls), [c for c in calls if "-j 3" not in c]
