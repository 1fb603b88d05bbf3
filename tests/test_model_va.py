# ------------------------------------------------------------------------------
# bomvar: tests of the compiled model (model/bomvar.va) on the model bench's own decks
# ------------------------------------------------------------------------------
"""OpenVAF compiles model/bomvar.va; the bench's model_sp.sp and model_tone.sp run it with a
hand-set card (tests/cases/model_card_known.inc). S21 per code must be the card's gain and
phase; the P1dB from the tones must be the one worked out here from the model's equations
(the describing function of a2 rapp3 on a sine, by numpy), so that a slip in the equations,
the ports' scaling or the tone reduction shows."""

import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from bomvar_rf import model_fit as mf

TESTS = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(TESTS)
BENCH = os.path.join(ROOT, "benches", "model")
sys.path.insert(0, BENCH)

import model as bench  # noqa: E402

GAIN_DB = [20, 17, 14, 11, 8, 5]
PHASE_DEG = [30, -150, 90, 0, 179, -45]


@pytest.fixture(scope="module")
def run_folder(tmp_path_factory):
    for tool in ("openvaf", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH: the model tests need it")
    folder = tmp_path_factory.mktemp("model")
    res = subprocess.run(["openvaf", os.path.join(ROOT, "model", "bomvar.va"), "-o",
                          str(folder / "bomvar.osdi")], capture_output=True, text=True)
    assert res.returncode == 0, res.stdout + res.stderr
    shutil.copy(os.path.join(TESTS, "cases", "model_card_known.inc"), folder / "model_card.inc")
    for deck in ("model_sp.sp", "model_tone.sp"):
        res = subprocess.run(["ngspice", "-b", os.path.join(BENCH, deck)], cwd=folder,
                             capture_output=True, text=True, timeout=300)
        assert res.returncode == 0 and not bench.BAD_LOG.search(res.stdout + res.stderr), \
            res.stdout + res.stderr
    return folder


def test_model_s21_is_the_cards_gain_and_phase(run_folder):
    for k in range(6):
        s21 = mf.s21_of(os.path.join(run_folder, f"model_c{k}.txt"))
        assert 20 * math.log10(abs(s21)) == pytest.approx(GAIN_DB[k], abs=1e-3)   # the 1 Mohm refs: 0.0002 dB
        d = (math.degrees(math.atan2(s21.imag, s21.real)) - PHASE_DEG[k] + 180) % 360 - 180
        assert d == pytest.approx(0, abs=1e-3)


def test_model_s21_is_the_cards_word(run_folder):
    """Every setting: the code's gain and phase with the fine stage's (0.5 dB, 0.2 deg a step)."""
    for k in range(6):
        for j in range(6):
            s21 = mf.s21_of(os.path.join(run_folder, f"model_c{k}_f{j}.txt"))
            assert 20 * math.log10(abs(s21)) == pytest.approx(GAIN_DB[k] - 0.5 * j, abs=1e-3)
            d = (math.degrees(math.atan2(s21.imag, s21.real)) - PHASE_DEG[k] - 0.2 * j + 180) % 360 - 180
            assert d == pytest.approx(0, abs=1e-3)


def _p1db_by_hand():
    """The card's P1dB from its equations: the input pair is linear (vsat1 = 1 kV), so the
    buffer's input is c = h vs with h = |S21_0| / (sqrt(2) a2), and vod = a2 rapp3(c)."""
    h = 10 ** (20 / 20) / (math.sqrt(2) * 0.5)
    ph = np.linspace(0, 2 * math.pi, 4096, endpoint=False)
    pin, gain = [], []
    for p in np.arange(-40, 5.01, 0.25):
        amp = math.sqrt(8 * 50 * 1e-3 * 10 ** (p / 10))
        vod = 0.5 * mf.rapp3(h * amp * np.sin(ph), 0.1, 20)
        fund = 2 * abs(np.mean(vod * np.exp(-1j * ph)))
        pin.append(p)
        gain.append(20 * math.log10(fund / amp))
    return mf.p1db_dbm(pin, gain)


def test_model_p1db_is_the_one_its_equations_give(run_folder):
    gain = []
    for n, p in enumerate(bench.TONE_DBM):
        d = mf.read_wrdata(os.path.join(run_folder, f"tone_{n}.txt"))
        amp = math.sqrt(8 * 50 * 1e-3 * 10 ** (p / 10))
        gain.append(20 * math.log10(mf.fundamental(d.require_scale("time"), d.real("vod")) / amp))
    # small-signal: S21 = sqrt(2) vod / vs = 10 (20 dB), so vod / vs = 10 / sqrt(2)
    assert gain[0] == pytest.approx(20 * math.log10(10 / math.sqrt(2)), abs=0.01)
    assert mf.p1db_dbm(bench.TONE_DBM, gain) == pytest.approx(_p1db_by_hand(), abs=0.1)
