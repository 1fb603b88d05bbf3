# ------------------------------------------------------------------------------
# bomvar: tests of the stability and kick reductions (K, mu, ring-down ratio)
# ------------------------------------------------------------------------------
"""K and mu (python/bomvar_rf/stability.py) on two-ports worked out in closed form; the
stability and kick reductions on run folders with known answers, the worst
point set first, last and inside; and each garbled input refused.

Cases (the test-case list in tests/cases, written by make_cases.py):
  stab_first, stab_last, stab_middle  every two-port S11 0.5, S22 0.4, S21 3,
      S12 x; one point x = 0.05 (K 1.975, mu 1.428571), all others x <= 0.029
      (K >= 3.46, mu >= 1.742): at code 0, open, 0.1 GHz / code 5, common mode,
      100 GHz / code 3, short, 24 GHz.
  kick_first, kick_last, kick_middle  every signal late / early 0.01 but one
      at 0.2; the tank 0.95 but one file at 0.9; each on a ramp that the
      reduction must take off.
  bad_stability/  one garbled file each, put in place of one good file.
"""

import os
import re
import shutil

import numpy as np
import pytest

from bomvar_rf import ReduceError
from bomvar_rf.stability import (EARLY, LATE, PP_FLOOR, k_mu, pp_detrended,
                                 reduce_kick, reduce_stability)

from decks import reduce_cli

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
BAD = os.path.join(CASES, "bad_stability")
FIGURE = re.compile(r"^\s*[A-Za-z0-9_]+\s*=")
K_WORST = 1.975
MU_WORST = 0.75 / 0.525


# --- K and mu ----------------------------------------------------------------

def test_k_mu_known_two_port():
    # S11 = 0.5, S22 = 0.4, S21 = 3, S12 = 0.05, all real: D = 0.2 - 0.15 = 0.05,
    # K = (1 - 0.25 - 0.16 + 0.0025) / (2 * 0.15) = 1.975,
    # mu = (1 - 0.25) / (|0.4 - 0.05 * 0.5| + 0.15) = 0.75 / 0.525 = 1.428571.
    s = np.array([[[0.5, 0.05], [3.0, 0.4]]])
    k, mu = k_mu(s)
    assert k[0] == pytest.approx(K_WORST)
    assert mu[0] == pytest.approx(MU_WORST)


def test_k_mu_complex_two_port():
    # S11 = 0.5j, S22 = -0.4j, S21 = 3, S12 = 0.05j: D = 0.2 - 0.15j, |D|^2 = 0.0625,
    # K = (1 - 0.25 - 0.16 + 0.0625) / 0.3 = 2.175,
    # S22 - D conj(S11) = -0.4j - (0.2 - 0.15j)(-0.5j) = -0.075 - 0.3j, |.| = 0.309233,
    # mu = 0.75 / (0.309233 + 0.15) = 1.633151.
    s = np.array([[[0.5j, 0.05j], [3.0, -0.4j]]])
    k, mu = k_mu(s)
    assert k[0] == pytest.approx(2.175)
    assert mu[0] == pytest.approx(0.75 / (np.hypot(0.075, 0.3) + 0.15))


def test_k_mu_unstable_two_port():
    # S11 = 0.2, S22 = 1.2 (a negative output resistance), S21 = 2, S12 = 0.01:
    # D = 0.24 - 0.02 = 0.22, K = (1 - 0.04 - 1.44 + 0.0484) / 0.04 = -10.79,
    # mu = 0.96 / (|1.2 - 0.044| + 0.02) = 0.96 / 1.176 = 0.816327.
    s = np.array([[[0.2, 0.01], [2.0, 1.2]]])
    k, mu = k_mu(s)
    assert k[0] == pytest.approx(-10.79)
    assert mu[0] == pytest.approx(0.96 / 1.176)
    assert mu[0] < 1


def test_k_mu_refuses_zero_feedback():
    s = np.array([[[0.5, 0.0], [3.0, 0.4]]])
    with pytest.raises(ValueError, match="exactly zero"):
        k_mu(s)


# --- the stability reduction: worst point first, last and inside ---------------

@pytest.mark.parametrize("folder,code,case,f_ghz", [
    ("stab_first", 0, "dd open", 0.1),
    ("stab_last", 5, "cc 25/100", 100.0),
    ("stab_middle", 3, "dd short", 24.0)])
def test_stability_worst_point(folder, code, case, f_ghz):
    fig, rows = reduce_stability(os.path.join(CASES, folder))
    assert fig["k_min"] == pytest.approx(K_WORST, rel=1e-6)
    assert fig["mu_min"] == pytest.approx(MU_WORST, rel=1e-6)
    assert len(rows) == 24                      # six codes, four cases
    worst = [r for r in rows if r[2]["k"] < 2.0]
    assert [(r[0], r[1]) for r in worst] == [(code, case)]
    assert worst[0][2]["f_k"] == pytest.approx(f_ghz * 1e9)
    assert worst[0][2]["f_mu"] == pytest.approx(f_ghz * 1e9)
    # Every other case's minimum is the larger K of its own worst point.
    assert min(r[2]["k"] for r in rows if r is not worst[0]) > 3.4
    assert min(r[2]["mu"] for r in rows if r is not worst[0]) > 1.7


def test_stability_cli_prints_the_worst():
    res = reduce_cli("stability", "--dir", os.path.join(CASES, "stab_last"))
    assert res.returncode == 0, res.stderr
    assert res.stdout.split("\n")[:2] == ["k_min = 1.975000", "mu_min = 1.428571"]


# --- the kick reduction ---------------------------------------------------------

def test_pp_detrended_takes_the_line_off():
    # A ramp of 0.2 V/ns plus a pulse even about the window's centre (0.5 ns, the
    # grid 0.25 to 0.75 ns): the line fitted is the ramp (the pulse has no slope),
    # so pp is the pulse's 1 mV.
    t = np.array([0.0, 0.398e-9, 0.4e-9, 0.6e-9, 0.602e-9, 1.0e-9])
    w = np.array([0.0, 0.0, 1e-3, 1e-3, 0.0, 0.0])
    t0, t1 = 0.25e-9, 0.75e-9
    assert pp_detrended(t, w + 0.3 + 2e8 * t, t0, t1) == pytest.approx(1e-3, rel=1e-6)
    # Without the pulse nothing is left.
    assert pp_detrended(t, 0.3 + 2e8 * t, t0, t1) == pytest.approx(0.0, abs=1e-12)


def test_pp_detrended_refuses_an_uncovered_window():
    t = np.array([0.0, 1e-9])
    with pytest.raises(ReduceError, match="does not cover"):
        pp_detrended(t, t, 0.5e-9, 1.5e-9, path="x.txt", name="in_s")


@pytest.mark.parametrize("folder,code,term,signal,tank", [
    ("kick_first", 0, "open", "in_s", (0, "open")),
    ("kick_last", 5, "short", "out_d", (5, "short")),
    ("kick_middle", 3, "open", "col_d", (0, "short"))])
def test_kick_worst_ratio(folder, code, term, signal, tank):
    fig, table = reduce_kick(os.path.join(CASES, folder))
    assert fig["ring_ratio_max"] == pytest.approx(0.2, rel=5e-3)
    assert fig["tank_ratio"] == pytest.approx(0.9, rel=5e-3)
    assert len(table) == 84                     # fourteen cases (kick.sp), six signals
    worst = [r for r in table if r[5] > 0.1]
    assert [r[:3] for r in worst] == [(code, term, signal)]
    assert worst[0][3] == pytest.approx(1e-3, rel=5e-3)
    assert all(r[5] == pytest.approx(0.01, rel=5e-3) for r in table if r not in worst)


def test_kick_floor_on_a_quiet_early_window(tmp_path):
    # An early swing under PP_FLOOR is not trusted: the ratio is late / PP_FLOOR.
    d = tmp_path / "run"
    shutil.copytree(os.path.join(CASES, "kick_first"), d)
    path = d / "kick_c5_t1.txt"
    lines = path.read_text().splitlines(keepends=True)
    names = lines[0].split()
    col = names.index("col_s")
    t = np.array([float(ln.split()[0]) for ln in lines[1:]])
    x = np.array([float(ln.split()[col]) for ln in lines[1:]])
    quiet = (t > EARLY[0] - 10e-12) & (t < EARLY[1] + 10e-12)
    x[quiet] = 0.7                              # flat over the early window
    x[(t > LATE[0] - 10e-12)] = 0.7
    x[t == t[(t > LATE[0]) & (t < LATE[1])][1]] = 0.7 + 5e-6   # a 5 uV step in the late window
    rows = [ln.split() for ln in lines[1:]]
    for r, v in zip(rows, x):
        r[col] = f"{v: .8e}"
    path.write_text(lines[0] + "".join(" " + "  ".join(r) + " \n" for r in rows))
    _, table = reduce_kick(str(d))
    r = [row for row in table if row[:3] == (5, "cm25", "col_s")][0]
    assert r[3] < PP_FLOOR
    assert r[5] == pytest.approx(r[4] / PP_FLOOR)


def test_kick_cli_prints_the_worst():
    res = reduce_cli("kick", "--dir", os.path.join(CASES, "kick_last"), "--table")
    assert res.returncode == 0, res.stderr
    fig = dict(ln.split(" = ") for ln in res.stdout.splitlines() if not ln.startswith("#"))
    assert float(fig["ring_ratio_max"]) == pytest.approx(0.2, rel=5e-3)
    assert float(fig["tank_ratio"]) == pytest.approx(0.9, rel=5e-3)


# --- garbled inputs ---------------------------------------------------------------

# bad file -> (reduction, good folder, the file it replaces, words its message must carry)
BAD_CASES = {
    "stab_short_sweep.txt": ("stability", "stab_first", "stab_c2_short.txt", "does not cover 0.1 to 100 GHz"),
    "stab_low_start.txt": ("stability", "stab_first", "stab_c2_short.txt", "does not cover 0.1 to 100 GHz"),
    "stab_not_increasing.txt": ("stability", "stab_first", "stab_c2_short.txt", "not increasing"),
    "stab_zero_loop.txt": ("stability", "stab_first", "stab_c2_short.txt", "S12 S21 is exactly zero"),
    "stab_no_s22.txt": ("stability", "stab_first", "stab_c2_short.txt", "no vector 's_2_2'"),
    "stab_nan.txt": ("stability", "stab_first", "stab_c2_short.txt", "nan in column 's_1_2'"),
    "stab_se_swapped.txt": ("stability", "stab_first", "stab_c2_se.txt", "differs from the cm25 run"),
    "stab_se_other_f.txt": ("stability", "stab_first", "stab_c2_se.txt", "frequencies differ"),
    "kick_cut_short.txt": ("kick", "kick_first", "kick_c5_t1.txt", "does not cover the window"),
    "kick_no_tank.txt": ("kick", "kick_first", "kick_c5_t1.txt", "no vector 'tank'"),
    "kick_tank_still.txt": ("kick", "kick_first", "kick_c5_t1.txt", "not kicked"),
    "kick_not_increasing.txt": ("kick", "kick_first", "kick_c5_t1.txt", "not increasing"),
    "kick_frequency.txt": ("kick", "kick_first", "kick_c5_t1.txt", "first column is 'frequency'"),
}


def test_every_bad_stability_case_is_listed():
    assert sorted(os.listdir(BAD)) == sorted(BAD_CASES)


@pytest.mark.parametrize("bad", sorted(BAD_CASES))
def test_bad_stability_file_refused(tmp_path, bad):
    what, good, target, words = BAD_CASES[bad]
    d = tmp_path / "run"
    shutil.copytree(os.path.join(CASES, good), d)
    assert reduce_cli(what, "--dir", str(d)).returncode == 0     # the good folder passes
    shutil.copy(os.path.join(BAD, bad), d / target)
    res = reduce_cli(what, "--dir", str(d))
    assert res.returncode != 0, res.stdout
    assert target in res.stderr and words in res.stderr, res.stderr
    assert not [ln for ln in res.stdout.splitlines() if FIGURE.match(ln)], res.stdout


@pytest.mark.parametrize("what,missing", [("stability", "stab_c4_se.txt"),
                                          ("stability", "stab_c0_open.txt"),
                                          ("kick", "kick_c5_t2.txt")])
def test_missing_stability_file_refused(tmp_path, what, missing):
    d = tmp_path / "run"
    shutil.copytree(os.path.join(CASES, "stab_first" if what == "stability" else "kick_first"), d)
    os.remove(d / missing)
    res = reduce_cli(what, "--dir", str(d))
    assert res.returncode != 0
    assert missing in res.stderr and "no such file" in res.stderr, res.stderr
    assert res.stdout == ""
