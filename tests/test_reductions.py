# ------------------------------------------------------------------------------
# bomvar: tests: the codes, noise and steps reductions on known answers
# ------------------------------------------------------------------------------
"""The reductions: steps, range, unwrapped phase spread across the 180
degree boundary, NF from a known inoise; and the output format.

Cases set in closed form (the test-case list in tests/cases, written by make_cases.py):
  codes_phase180  S21 12.0 9.0 6.1 3.0 0.2 -2.9 dB, phase 175 178 -179 177 -178 176 deg,
                  S11 -12 -11 -10.5 -11.5 -13 -9.8 dB
                  -> steps 3.0 2.9 3.1 2.8 3.1, min 2.8, max 3.1, range 14.9,
                     relative phase 0 3 6 2 7 1, spread 7 (not 357), S11 max -9.8
  codes_walk      the same, phase 30 90 150 -160 -140 -130 deg
                  -> relative 0 60 120 170 190 200, spread 200 (not 340)
  steps_known     |vd| 8.0 5.08 1.98 -0.94 -4.04 -6.96 dBV -> 2.92 3.10 2.92 3.10 2.92
  noise_known     inoise^2 = (10^0.4 - 1) 4 k 290 K 50 ohm -> NF 4.000 dB
ngspice-made cases: amp_codes.cir, amp_steps.cir, noise_series_r.cir.
"""

import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from bomvar_rf import K_BOLTZMANN, nf_db, relative_phase_deg, step_db

from decks import run_deck, reduce_cli

TESTS = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(TESTS)
CASES = os.path.join(TESTS, "cases")
LINE = re.compile(r"^([a-z0-9_]+) = (-?\d+\.\d+)$")






def figures(res):
    """Parse stdout strictly: '#' lines or 'name = number', nothing else."""
    assert res.returncode == 0, res.stderr
    out = {}
    for ln in res.stdout.splitlines():
        if ln.startswith("#"):
            continue
        m = LINE.match(ln)
        assert m, f"unparsable output line: {ln!r}"
        assert m.group(1) not in out, f"figure {m.group(1)} printed twice"
        out[m.group(1)] = float(m.group(2))
    return out


# --- the functions ---------------------------------------------------------

def test_relative_phase_unwraps_across_180():
    s = np.exp(1j * np.radians([175, 178, -179, 177, -178, 176]))
    np.testing.assert_allclose(relative_phase_deg(s), [0, 3, 6, 2, 7, 1], atol=1e-9)


def test_relative_phase_walks_through_180():
    s = np.exp(1j * np.radians([30, 90, 150, -160, -140, -130]))
    np.testing.assert_allclose(relative_phase_deg(s), [0, 60, 120, 170, 190, 200], atol=1e-9)


def test_step_db():
    np.testing.assert_allclose(step_db([12.0, 9.0, 6.1, 3.0, 0.2, -2.9]),
                               [3.0, 2.9, 3.1, 2.8, 3.1], atol=1e-12)


def test_nf_db_from_known_inoise():
    # F = 1 + inoise^2/(4 k T0 Rs): inoise^2 = 4 k T0 Rs gives F = 2, 3.0103 dB.
    vn = math.sqrt(4 * K_BOLTZMANN * 290.0 * 50.0)
    assert nf_db(vn, 50.0) == pytest.approx(10 * math.log10(2), abs=1e-12)
    assert nf_db(vn, 100.0) == pytest.approx(10 * math.log10(1.5), abs=1e-12)


# --- codes -----------------------------------------------------------------

def test_codes_phase180():
    f = figures(reduce_cli("codes", "--dir", os.path.join(CASES, "codes_phase180")))
    assert f["s21_max_db"] == pytest.approx(12.0, abs=1e-6)
    assert f["step_min_db"] == pytest.approx(2.8, abs=1e-6)
    assert f["step_max_db"] == pytest.approx(3.1, abs=1e-6)
    assert f["range_db"] == pytest.approx(14.9, abs=1e-6)
    assert f["phase_spread_deg"] == pytest.approx(7.0, abs=1e-6)
    assert f["s11_max_db"] == pytest.approx(-9.8, abs=1e-6)
    for k, (g, ph, r) in enumerate(zip([12.0, 9.0, 6.1, 3.0, 0.2, -2.9], [0, 3, 6, 2, 7, 1],
                                       [-12, -11, -10.5, -11.5, -13, -9.8])):
        assert f[f"s21_db_c{k}"] == pytest.approx(g, abs=1e-6)
        assert f[f"phase_deg_c{k}"] == pytest.approx(ph, abs=1e-6)
        assert f[f"s11_db_c{k}"] == pytest.approx(r, abs=1e-6)
        assert f[f"s22_db_c{k}"] == pytest.approx(-10.0, abs=1e-6)   # make_cases' S22
    assert f["s22_max_db"] == pytest.approx(-10.0, abs=1e-6)
    expected = {"s21_max_db", "step_min_db", "step_max_db", "range_db", "phase_spread_deg",
                "s11_max_db", "s22_max_db"} | {f"{n}_c{k}" for n in ("s21_db", "phase_deg",
                                                                      "s11_db", "s22_db")
                                               for k in range(6)}
    assert set(f) == expected


def test_codes_phase_walk_through_180():
    f = figures(reduce_cli("codes", "--dir", os.path.join(CASES, "codes_walk")))
    assert [f[f"phase_deg_c{k}"] for k in range(6)] == pytest.approx([0, 60, 120, 170, 190, 200],
                                                                     abs=1e-6)
    assert f["phase_spread_deg"] == pytest.approx(200.0, abs=1e-6)   # wrapped would be 340


def test_codes_from_ngspice(tmp_path):
    # amp_codes.cir: gm_k = 0.1 S x 10^(-3k/20), rin 60, 50 ohm || 20 fF at the output.
    # |S21_0| = gm (60/110) 50 2 sqrt(50)/10 / sqrt(1 + (w 50 C)^2), S11 = 1/11.
    run_deck("amp_codes.cir", tmp_path)
    x = 2 * math.pi * 24e9 * 50 * 20e-15
    s21_0 = 0.1 * (60 / 110) * 50 * 2 * math.sqrt(50) / 10 / math.sqrt(1 + x * x)
    f = figures(reduce_cli("codes", "--dir", str(tmp_path)))
    assert f["s21_max_db"] == pytest.approx(20 * math.log10(s21_0), abs=1e-5)   # 11.6272
    assert f["step_min_db"] == pytest.approx(3.0, abs=1e-6)
    assert f["step_max_db"] == pytest.approx(3.0, abs=1e-6)
    assert f["range_db"] == pytest.approx(15.0, abs=1e-6)
    assert f["phase_spread_deg"] == pytest.approx(0.0, abs=1e-6)
    assert f["s11_max_db"] == pytest.approx(20 * math.log10(1 / 11), abs=1e-6)
    # the output: 100 ohm || 20 fF against the 100 ohm port, x = w 100 cout:
    # S22 = -jx / (2 + jx), |S22| = x / sqrt(4 + x^2) = 0.14911, -16.530 dB
    x2 = 2 * math.pi * 24e9 * 100 * 20e-15
    assert f["s22_max_db"] == pytest.approx(20 * math.log10(x2 / math.sqrt(4 + x2 * x2)), abs=1e-5)


def test_table_keeps_figures_parsable():
    d = os.path.join(CASES, "codes_phase180")
    plain = figures(reduce_cli("codes", "--dir", d))
    res = reduce_cli("codes", "--dir", d, "--table")
    tabled = figures(res)
    assert tabled == plain
    table = [ln for ln in res.stdout.splitlines() if ln.startswith("#")]
    assert len(table) == 7                       # heading and six codes
    assert table[1].split()[1:] == ["0", "12.000", "0.000", "-12.000", "-10.000", "3.000",
                                    "12.500", "11.500"]
    assert table[3].split()[6] == "3.100"        # code 2 to 3: 6.1 - 3.0
    assert table[6].split()[6] == "-"            # nothing after code 5


def test_summary_is_the_table_and_the_row_figures():
    # make codes: one line a code (no '#'), then the seven row figures, none per code
    res = reduce_cli("codes", "--dir", os.path.join(CASES, "codes_phase180"), "--summary")
    assert res.returncode == 0, res.stderr
    out = res.stdout.splitlines()
    assert out[0].split()[0] == "code" and len(out) == 14
    assert out[1].split()[:7] == ["0", "12.000", "0.000", "-12.000", "-10.000", "3.000", "12.500"]
    got = {k: float(v) for k, v in (ln.split(" = ") for ln in out[7:])}
    assert got == pytest.approx({"s21_max_db": 12.0, "step_min_db": 2.8,
                                 "step_max_db": 3.1, "range_db": 14.9,
                                 "phase_spread_deg": 7.0, "s11_max_db": -9.8,
                                 "s22_max_db": -10.0}, abs=1e-6)
    bad = reduce_cli("noise", "--dir", os.path.join(CASES, "noise_known"), "--summary")
    assert bad.returncode == 1 and "--summary" in bad.stderr


# --- steps -----------------------------------------------------------------

def test_steps_known():
    f = figures(reduce_cli("steps", "--dir", os.path.join(CASES, "steps_known")))
    assert f == pytest.approx({"step1_db": 2.92, "step2_db": 3.10, "step3_db": 2.92,
                               "step4_db": 3.10, "step5_db": 2.92}, abs=1e-6)


def test_steps_from_ngspice(tmp_path):
    run_deck("amp_steps.cir", tmp_path)
    f = figures(reduce_cli("steps", "--dir", str(tmp_path), "--table"))
    assert f == pytest.approx({f"step{k}_db": 3.0 for k in range(1, 6)}, abs=1e-6)


# --- noise -----------------------------------------------------------------

def test_noise_known():
    d = os.path.join(CASES, "noise_known")
    assert figures(reduce_cli("noise", "--dir", d)) == pytest.approx({"nf_db": 4.0}, abs=1e-6)
    # Same inoise referred to 100 ohm: F - 1 halves.
    f100 = 10 * math.log10(1 + (10 ** 0.4 - 1) / 2)
    assert figures(reduce_cli("noise", "--dir", d, "--rs", "100"))["nf_db"] == \
        pytest.approx(f100, abs=1e-6)


def test_noise_from_ngspice(tmp_path):
    # noise_series_r.cir: noisy 25 ohm after a noiseless 50 ohm source at 290 K:
    # F = 1 + 25/50 = 1.5 -> 1.760913 dB; referred to 25 ohm, F = 2 -> 3.010300 dB.
    run_deck("noise_series_r.cir", tmp_path)
    f = figures(reduce_cli("noise", "--dir", str(tmp_path)))
    assert f["nf_db"] == pytest.approx(10 * math.log10(1.5), abs=1e-5)
    f = figures(reduce_cli("noise", "--dir", str(tmp_path), "--rs", "25", "--table"))
    assert f["nf_db"] == pytest.approx(10 * math.log10(2.0), abs=1e-5)


# --- where the run folder comes from ----------------------------------------

def test_dir_from_signoff_dir_then_cwd(tmp_path):
    d = os.path.join(CASES, "steps_known")
    env = dict(os.environ, SIGNOFF_DIR=d)
    assert "step1_db" in figures(reduce_cli("steps", env=env, cwd=str(tmp_path)))
    env.pop("SIGNOFF_DIR")
    assert "step1_db" in figures(reduce_cli("steps", env=env, cwd=d))
    # --dir wins over SIGNOFF_DIR.
    env["SIGNOFF_DIR"] = str(tmp_path)          # empty folder: would fail
    assert "step1_db" in figures(reduce_cli("steps", "--dir", d, env=env))


def test_figure_format_is_plain():
    from bomvar_rf.cli import format_figure
    assert format_figure("s21_max_db", 12.345) == "s21_max_db = 12.345000"
    assert format_figure("x", -1e-9) == "x = 0.000000"         # no -0
    assert format_figure("x", 1e-12) == "x = 0.000000"         # no exponent
    with pytest.raises(ValueError):
        format_figure("x", float("nan"))


# --- the spirals' tolerance (--spirals) -------------------------------------

def _spirals_folder(tmp_path, llo="codes_walk", lhi="codes_phase180"):
    # the nominal files from codes_phase180, the tolerances' from two different folders,
    # so a mix-up of the suffixes shows in the phase spread (200 against 7 deg)
    for k in range(6):
        for stem, src in (("codes", "codes_phase180"), ("codes_llo", llo), ("codes_lhi", lhi)):
            shutil.copy(os.path.join(CASES, src, f"codes_c{k}.txt"),
                        tmp_path / f"{stem}_c{k}.txt")
    for name in ("noise.txt", "noise_llo.txt", "noise_lhi.txt"):
        shutil.copy(os.path.join(CASES, "noise_known", "noise.txt"), tmp_path / name)
    return tmp_path


def test_spirals_give_each_tolerance_its_figures(tmp_path):
    f = figures(reduce_cli("spirals", "--dir", str(_spirals_folder(tmp_path))))
    assert set(f) == {f"{n}_{tol}" for n in ("s21_max_db", "step_min_db", "step_max_db",
                                             "range_db", "phase_spread_deg")
                      for tol in ("llo", "lhi")}
    assert f["phase_spread_deg_llo"] == pytest.approx(200.0, abs=1e-6)
    assert f["phase_spread_deg_lhi"] == pytest.approx(7.0, abs=1e-6)
    for tol in ("llo", "lhi"):
        assert f[f"s21_max_db_{tol}"] == pytest.approx(12.0, abs=1e-6)
        assert f[f"step_min_db_{tol}"] == pytest.approx(2.8, abs=1e-6)
        assert f[f"step_max_db_{tol}"] == pytest.approx(3.1, abs=1e-6)
        assert f[f"range_db_{tol}"] == pytest.approx(14.9, abs=1e-6)


def test_noise_spirals(tmp_path):
    f = figures(reduce_cli("noise", "--spirals", "--dir", str(_spirals_folder(tmp_path))))
    assert set(f) == {"nf_db", "nf_db_llo", "nf_db_lhi"}
    assert all(v == pytest.approx(4.0, abs=1e-3) for v in f.values())


@pytest.mark.parametrize("args,missing", [(("spirals",), "codes_lhi_c4.txt"),
                                          (("noise", "--spirals"), "noise_llo.txt")])
def test_spirals_refuse_a_missing_tolerance_file(tmp_path, args, missing):
    folder = _spirals_folder(tmp_path)
    os.remove(folder / missing)
    res = reduce_cli(*args, "--dir", str(folder))
    assert res.returncode == 1
    assert missing in res.stderr
    assert "=" not in res.stdout


@pytest.mark.parametrize("what,folder", [("steps", "steps_known"), ("codes", "codes_phase180")])
def test_spirals_flag_refused_but_for_noise(what, folder):
    res = reduce_cli(what, "--spirals", "--dir", os.path.join(CASES, folder))
    assert res.returncode == 1
    assert "--spirals" in res.stderr


def test_word_known():
    """The 36 settings' figures: F5 2.3 to 2.7, steps 0.3 to 0.7 within codes and at the
    joins, a phase spread of 3.5 deg (setting 20's dip stays inside), S11 and S22 maxima."""
    f = figures(reduce_cli("word", "--dir", os.path.join(CASES, "word_known")))
    expected = {"fine_step_min_db": 0.3, "fine_step_max_db": 0.7, "fine_total_min_db": 2.3,
                "fine_total_max_db": 2.7, "word_step_min_db": 0.3, "word_step_max_db": 0.7,
                "word_phase_spread_deg": 3.5, "word_s11_max_db": -8.5, "word_s22_max_db": -11.0}
    assert set(f) == set(expected)
    for name, value in expected.items():
        assert f[name] == pytest.approx(value, abs=1e-6), name


def test_word_summary_is_a_line_a_setting_and_the_rows_figures():
    res = reduce_cli("word", "--summary", "--dir", os.path.join(CASES, "word_known"))
    assert res.returncode == 0, res.stderr
    lines = res.stdout.splitlines()
    assert lines[0].split()[:3] == ["setting", "code", "fine"]
    table = lines[1:37]
    assert [int(ln.split()[0]) for ln in table] == list(range(36))
    assert float(table[20].split()[4]) == pytest.approx(0.5, abs=1e-3)    # the phase's dip
    assert float(table[17].split()[-1]) == pytest.approx(0.3, abs=1e-3)   # code 2's join
    assert table[35].split()[-1] == "-"
    assert len(lines) == 37 + 9


def test_word_refuses_a_missing_setting(tmp_path):
    src = os.path.join(CASES, "word_known")
    for name in os.listdir(src):
        if name != "word_c3_f4.txt":
            shutil.copy(os.path.join(src, name), tmp_path / name)
    res = reduce_cli("word", "--dir", str(tmp_path))
    assert res.returncode == 1
    assert "word_c3_f4.txt" in res.stderr
    assert res.stdout == ""
