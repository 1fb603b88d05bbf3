# ------------------------------------------------------------------------------
# bomvar: tests of the model's fit (python/bomvar_rf/model_fit.py) and the model bench's helpers
# ------------------------------------------------------------------------------
"""Known curves, a factor of 2, a swapped sign and garbled inputs for the fit; the cases
are in tests/cases/model_* (tests/cases/model_README.md)."""

import math
import os
import re
import sys

import numpy as np
import pytest

from bomvar_rf import ReduceError
from bomvar_rf import model_fit as mf

TESTS = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(TESTS)
CASES = os.path.join(TESTS, "cases")
sys.path.insert(0, os.path.join(ROOT, "benches", "model"))

import model as bench  # noqa: E402

X = np.linspace(-0.6, 0.6, 121)


def case(name):
    return os.path.join(CASES, name)


# --- the compression fit ----------------------------------------------------

def test_fit_finds_a_known_curve():
    y = 0.3 + 2.0 * mf.rapp3(X, 0.25, 2.5, -0.1)
    fit = mf.fit_compression(X, y)
    assert fit["g0"] == pytest.approx(2.0, rel=0.02)
    assert fit["y0"] == pytest.approx(0.3, abs=1e-3)
    assert fit["vsat"] == pytest.approx(0.25, rel=0.03)
    assert fit["pw"] == pytest.approx(2.5, rel=0.08)
    assert fit["rms"] < 2e-3


def test_fit_of_an_expanding_curve_keeps_its_third_order_term():
    y = mf.rapp3(X, 0.3, 6.0, 1.5)
    fit = mf.fit_compression(X, y)
    assert fit["e"] == pytest.approx(1.5, rel=0.1)
    assert fit["rms"] < 3e-3


def test_a_factor_of_two_in_the_output_doubles_only_the_gain():
    y = mf.rapp3(X, 0.25, 2.5)
    one, two = mf.fit_compression(X, y), mf.fit_compression(X, 2.0 * y)
    assert two["g0"] == pytest.approx(2.0 * one["g0"], rel=1e-6)
    assert two["vsat"] == pytest.approx(one["vsat"], rel=1e-6)
    assert two["pw"] == pytest.approx(one["pw"], rel=1e-6)


def test_a_factor_of_two_in_the_drive_doubles_the_clip():
    y = mf.rapp3(X, 0.2, 2.5)
    one, two = mf.fit_compression(X, y), mf.fit_compression(2.0 * X, y)
    assert two["vsat"] == pytest.approx(2.0 * one["vsat"], rel=0.02)
    assert two["g0"] == pytest.approx(one["g0"] / 2.0, rel=0.02)


def test_a_swapped_sign_gives_a_negative_gain_and_the_same_clip():
    y = mf.rapp3(X, 0.25, 2.5)
    up, down = mf.fit_compression(X, y), mf.fit_compression(X, -y)
    assert down["g0"] == pytest.approx(-up["g0"], rel=1e-9)
    assert down["vsat"] == pytest.approx(up["vsat"], rel=1e-9)
    assert up["g0"] > 0 > down["g0"]


@pytest.mark.parametrize("x, y, words", [
    (X[:5], X[:5], "need at least 9"),
    (X[::-1], X, "not increasing"),
    (X, np.where(X > 0.3, np.nan, X), "not finite"),
    (X, np.zeros_like(X), "flat at 0"),
    (X + 1.0, X, "does not cross 0"),
    (X, X[:-1], "differ in length"),
])
def test_a_garbled_curve_is_refused(x, y, words):
    with pytest.raises(mf.ModelFitError, match=words):
        mf.fit_compression(x, y, "sweep.txt")


# --- the linear part ------------------------------------------------------------

def test_cascade_of_the_known_block_files():
    f = mf.front_block(case("model_front_c0.txt"))
    b = mf.buffer_block(case("model_buffer_p.txt"), case("model_buffer_n.txt"))
    s21 = complex(mf.cascade_s21(f["v(cp)"], f["v(cn)"], b["a_p"], b["a_n"]))
    # sqrt(2) (0.6 - 0.1j) ((3 + 4j) - (-3 - 4j)) = sqrt(2) (4.4 + 4.2j)
    assert s21 == pytest.approx(math.sqrt(2) * (4.4 + 4.2j), rel=1e-9)
    assert abs(f["vd_in"]) == pytest.approx(0.5)
    assert mf.buffer_gain(b["a_p"], b["a_n"]) == pytest.approx(abs(0.6 - 0.1j))


def test_swapped_buffer_outputs_turn_the_phase_by_180_degrees():
    b = mf.buffer_block(case("model_buffer_p.txt"), case("model_buffer_n.txt"))
    s = complex(mf.cascade_s21(3 + 4j, -3 - 4j, b["a_p"], b["a_n"]))
    t = complex(mf.cascade_s21(3 + 4j, -3 - 4j, b["a_n"], b["a_p"]))
    assert t == pytest.approx(-s, rel=1e-12)
    assert abs(t) == pytest.approx(abs(s), rel=1e-12)


def test_front_load_stamps_the_buffers_admittance_matrix():
    b = mf.buffer_block(case("model_buffer_p.txt"), case("model_buffer_n.txt"))
    ld = mf.front_load(b["y11"], b["y21"], b["y12"], b["y22"])
    ground = ld["ybg"] + 1j * mf.W0 * ld["cbg"]
    across = ld["yxg"] + 1j * mf.W0 * ld["cxg"]
    # the stamped network's own y11 and y12
    assert ground + across == pytest.approx(-2e-4 + 3e-3j, rel=1e-9)
    assert -across == pytest.approx(-1e-4 - 4e-4j, rel=1e-9)
    assert ld["ybg"] == pytest.approx(-3e-4)


@pytest.mark.parametrize("name, words", [
    ("model_front_garbled.txt", "cannot parse '4.00000.0000e+00'"),
    ("model_front_23ghz.txt", "no row within 1 MHz of 24 GHz"),
    ("model_buffer_p.txt", "header has no vector 'v(cp)'"),
    ("model_no_such_file.txt", "no such file"),
])
def test_a_garbled_block_file_is_refused_naming_it(name, words):
    with pytest.raises(ReduceError, match=re.escape(words)) as err:
        mf.front_block(case(name))
    assert name in str(err.value)


def test_a_buffer_without_differential_gain_is_refused():
    with pytest.raises(mf.ModelFitError, match="no differential gain"):
        mf.buffer_block(case("model_buffer_p.txt"), case("model_buffer_p.txt"))


# --- the compression figure -----------------------------------------------------

def test_fundamental_of_a_known_wave():
    t = np.linspace(0, 12 / mf.F0, 12 * 80 + 1)
    w = 2 * math.pi * mf.F0 * t
    v = 0.3 * np.sin(w + 0.4) + 0.1 * np.sin(3 * w) + 0.05
    assert mf.fundamental(t, v) == pytest.approx(0.3, rel=1e-3)
    assert mf.fundamental(t, 2 * v) == pytest.approx(0.6, rel=1e-3)


def test_fundamental_refuses_a_short_run():
    t = np.linspace(0, 4 / mf.F0, 200)
    with pytest.raises(mf.ModelFitError, match="shorter than 8 periods"):
        mf.fundamental(t, np.sin(2 * math.pi * mf.F0 * t))


def test_p1db_of_a_known_gain_curve():
    pin = np.arange(-40.0, 1.0)
    gain = 17.0 - np.clip(pin + 30.0, 0, None) * 0.25   # 1 dB down at -26 dBm
    assert mf.p1db_dbm(pin, gain) == pytest.approx(-26.0, abs=1e-9)
    # the same curve 6 dB later in drive
    assert mf.p1db_dbm(pin + 6.0, gain) == pytest.approx(-20.0, abs=1e-9)


@pytest.mark.parametrize("pin, gain, words", [
    ([-40, -30, -20], [10, 10, 9.5], "never falls by 1 dB"),
    ([-40, -30], [10, 8], "need at least three powers"),
    ([-40, -20, -30], [10, 9.5, 8], "not increasing"),
    ([-40, -30, -20], [10, float("nan"), 8], "not finite"),
])
def test_p1db_refuses_what_it_cannot_read(pin, gain, words):
    with pytest.raises(mf.ModelFitError, match=words):
        mf.p1db_dbm(pin, gain)


def test_available_power_of_a_known_amplitude():
    # 0.2 V peak behind 50 ohm: 0.04 / 400 W = 0.1 mW = -10 dBm
    assert mf.available_dbm(0.2) == pytest.approx(-10.0, abs=1e-9)


# --- the model bench's helpers -------------------------------------------------

def test_the_buffers_output_dc_blocks_are_shorted_and_no_other_mim():
    text = bench.buffer_dc_subckt(case("model_buffer_two_blocks.spice"))
    assert ".subckt bomvar_buffer_dc " in text
    assert "rXCBP_dc fp op 1e-3" in text and "rXCBN_dc fn on 1e-3" in text
    assert "XCW cp gnd cap_cmim" in text
    assert "XCSP outp gnd cap_cmim" in text and "XCSN outn gnd cap_cmim" in text
    assert text.rstrip().endswith(".ends bomvar_buffer_dc")


def test_a_buffer_with_one_dc_block_is_refused():
    with pytest.raises(bench.BenchError, match="1 output DC blocks found, expected 2"):
        bench.buffer_dc_subckt(case("model_buffer_one_block.spice"))


def test_the_bench_refuses_to_run_outside_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(bench.BenchError, match="SIGNOFF_HEADER is not set"):
        bench.main()


def test_the_buffers_clip_is_a_current_limit_referred_to_its_input():
    # 0.6 x 0.25 = 0.15 V into 50 ohm is 3 mA; at 24 GHz 3 mA takes 3e-3 / |y_t| of input
    fit = {"g0": 0.6, "vsat": 0.25}
    assert mf.clip_at_rf(fit, 50.0, 0.01) == pytest.approx(0.3)
    assert mf.clip_at_rf({"g0": -0.6, "vsat": 0.25}, 50.0, 0.006 + 0.008j) == pytest.approx(0.3)
    assert mf.clip_at_rf(fit, 100.0, 0.01) == pytest.approx(0.15)
    with pytest.raises(mf.ModelFitError, match="load resistance 0"):
        mf.clip_at_rf(fit, 0.0, 0.01)
    with pytest.raises(mf.ModelFitError, match="24 GHz transadmittance 0"):
        mf.clip_at_rf(fit, 50.0, 0)


def test_the_load_at_the_buffers_outputs():
    load = mf.emitter_load(case("model_load_p.txt"), case("model_load_n.txt"))
    assert load["r"] == pytest.approx(81.081, rel=1e-4)
    assert load["z"].imag == pytest.approx(-13.514, rel=1e-3)
    assert load["y_t"] == pytest.approx(6e-3 + 1e-3j)


def test_a_load_with_no_differential_current_is_refused():
    with pytest.raises(mf.ModelFitError, match="no differential current"):
        mf.emitter_load(case("model_load_p.txt"), case("model_load_reversed_n.txt"))
