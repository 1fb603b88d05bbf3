# ------------------------------------------------------------------------------
# bomvar: tests: every bad input of the codes, noise and steps reductions is refused
# ------------------------------------------------------------------------------
"""Every bad-input path: exit status non-zero, a message on stderr that
names the file, and no figure line on stdout.

Each bad file in tests/cases/bad/ (written by make_cases.py) is put in place
of one file of a good run folder (codes_phase180, noise_known, steps_known).
"""

import os
import re
import shutil
import subprocess
import sys

import pytest

from bomvar_rf import ReduceError, read_wrdata, reduce_noise

from decks import reduce_cli

TESTS = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(TESTS)
CASES = os.path.join(TESTS, "cases")
BAD = os.path.join(CASES, "bad")
FIGURE = re.compile(r"^\s*[A-Za-z0-9_]+\s*=")

GOOD = {"codes": ("codes_phase180", "codes_c3.txt"),
        "noise": ("noise_known", "noise.txt"),
        "steps": ("steps_known", "steps_c2.txt")}

# bad file -> the words its message must carry
EXPECT = {
    "codes_empty.txt": "empty file",
    "codes_header_only.txt": "no data rows",
    "codes_cut.txt": "no newline",
    "codes_short_row.txt": "5 columns, header has 9",
    "codes_garbage.txt": "cannot parse '1.2.3e-01'",
    "codes_nan.txt": "nan in column 's_2_1'",
    "codes_inf.txt": "-inf in column 's_2_1'",
    "codes_no_vecnames.txt": "wr_vecnames",
    "codes_no_singlescale.txt": "wr_singlescale",
    "codes_off_24g.txt": "no row within 1 MHz of 24 GHz",
    "codes_two_rows.txt": "no row within 1 MHz of 25 GHz",
    "codes_scale_time.txt": "first column is 'time'",
    "codes_real_s21.txt": "'s_2_1' has one column",
    "codes_no_s12.txt": "lacks s_1_2",
    "codes_threeport.txt": "3-port file",
    "noise_nan.txt": "nan in column 'inoise_spectrum'",
    "noise_no_onoise.txt": "no vector 'onoise_spectrum'",
    "noise_off_24g.txt": "no row within 1 MHz of 24 GHz",
    "noise_zero.txt": "must be above zero",
    "noise_complex.txt": "'inoise_spectrum' is complex",
    "noise_header_only.txt": "no data rows",
    "steps_real_vd.txt": "'vd' has one column",
    "steps_zero.txt": "vd is exactly zero",
    "steps_no_vd.txt": "no vector 'vd'",
    "steps_two_24g.txt": "2 rows within 1 MHz of 24 GHz",
}


def assert_refused(res, *words):
    assert res.returncode != 0, res.stdout
    assert res.stderr.strip(), "no message on stderr"
    for w in words:
        assert w in res.stderr, f"{w!r} not in: {res.stderr}"
    assert not [ln for ln in res.stdout.splitlines() if FIGURE.match(ln)], res.stdout


def run_folder(tmp_path, what):
    src, _ = GOOD[what]
    d = tmp_path / "run"
    shutil.copytree(os.path.join(CASES, src), d)
    return d


def test_every_bad_case_is_listed():
    assert sorted(os.listdir(BAD)) == sorted(EXPECT)


@pytest.mark.parametrize("bad", sorted(EXPECT))
def test_bad_file_refused(tmp_path, bad):
    what = bad.split("_")[0]
    d = run_folder(tmp_path, what)
    target = GOOD[what][1]
    shutil.copy(os.path.join(BAD, bad), d / target)
    res = reduce_cli(what, "--dir", str(d))
    assert_refused(res, target, EXPECT[bad])
    # The same with --table: still no figure and no table.
    res = reduce_cli(what, "--dir", str(d), "--table")
    assert_refused(res, target)
    assert res.stdout == ""


@pytest.mark.parametrize("what,missing", [("codes", "codes_c5.txt"), ("codes", "codes_c0.txt"),
                                          ("noise", "noise.txt"), ("steps", "steps_c4.txt")])
def test_missing_file_refused(tmp_path, what, missing):
    d = run_folder(tmp_path, what)
    os.remove(d / missing)
    assert_refused(reduce_cli(what, "--dir", str(d)), missing, "no such file")


@pytest.mark.parametrize("what", ["codes", "noise", "steps"])
def test_missing_folder_refused(tmp_path, what):
    gone = str(tmp_path / "nowhere")
    assert_refused(reduce_cli(what, "--dir", gone), gone, "does not exist")
    env = dict(os.environ, SIGNOFF_DIR=gone)
    assert_refused(reduce_cli(what, env=env), gone)


@pytest.mark.parametrize("what", ["codes", "noise", "steps"])
def test_empty_folder_refused(tmp_path, what):
    assert_refused(reduce_cli(what, "--dir", str(tmp_path)), "no such file")


@pytest.mark.parametrize("rs", ["0", "-50", "abc", "nan", "inf"])
def test_bad_rs_refused(rs):
    res = reduce_cli("noise", "--dir", os.path.join(CASES, "noise_known"), "--rs", rs)
    assert_refused(res, "--rs")


@pytest.mark.parametrize("args", [[], ["gain"], ["codes", "--bogus"]])
def test_usage_errors(args):
    assert_refused(reduce_cli(*args), "usage")


def test_library_raises_named_error(tmp_path):
    # The functions the benches call raise ReduceError naming the file.
    with pytest.raises(ReduceError, match="codes_empty.txt: empty file"):
        read_wrdata(os.path.join(BAD, "codes_empty.txt"))
    with pytest.raises(ReduceError, match="--rs"):
        reduce_noise(os.path.join(CASES, "noise_known"), rs=0.0)
    with pytest.raises(ReduceError, match="no such file"):
        read_wrdata(tmp_path / "absent.txt")
