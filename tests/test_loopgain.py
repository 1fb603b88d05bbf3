# ------------------------------------------------------------------------------
# bomvar: tests of the loop-gain reduction (python/bomvar_rf/loopgain.py) and the loop bench's probe
# ------------------------------------------------------------------------------
"""A loop of known gain through ngspice and Tian's probe (tests/cases/loop_known.cir), known
margins of a two-pole T, garbled probe readings, and the probe's placement in the bias cell
(benches/loop.py)."""

import math
import os
import sys

import numpy as np
import pytest

from bomvar_rf import read_wrdata
from bomvar_rf.loopgain import LoopError, margins, tian_loop_gain
from decks import ROOT, run_deck

sys.path.insert(0, os.path.join(ROOT, "benches"))

import loop as bench  # noqa: E402

GM, R1, C1, RIN, CIN, RO = 10e-3, 10e3, 10e-12, 2e3, 1e-12, 500.0


def known_t(f):
    s = 2j * np.pi * np.asarray(f)
    z1 = R1 / (1 + s * R1 * C1)
    zin = RIN / (1 + s * RIN * CIN)
    return GM * z1 * zin / (RO + zin)


def test_tian_probe_gives_the_known_loop(tmp_path):
    run_deck("loop_known.cir", str(tmp_path))
    dv = read_wrdata(tmp_path / "loop_v.txt")
    di = read_wrdata(tmp_path / "loop_i.txt")
    f = dv.require_scale()
    t = tian_loop_gain(dv.complex("v(b)"), dv.complex("i(vprb)"),
                       di.complex("v(b)"), di.complex("i(vprb)"))
    np.testing.assert_allclose(t, known_t(f), rtol=1e-6)
    m = margins(f, t)
    assert m["dc_db"] == pytest.approx(20 * math.log10(80), abs=1e-3)


def test_voltage_injection_alone_is_not_the_loop_gain(tmp_path):
    # the loading at the break (ro against rin) makes Tv differ from T: the probe's
    # second run is needed
    run_deck("loop_known.cir", str(tmp_path))
    dv = read_wrdata(tmp_path / "loop_v.txt")
    vb = dv.complex("v(b)")
    tv = -(vb + 1) / vb
    assert abs(tv[0]) > 1.2 * abs(known_t(dv.scale[:1])[0])


def exact_margins(a, p1, p2):
    """Crossover and phase margin of a / ((1 + s/p1)(1 + s/p2)), by bisection."""
    def mag(w):
        return a / math.sqrt((1 + (w / p1) ** 2) * (1 + (w / p2) ** 2))
    lo, hi = p1, 1e3 * p2
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        lo, hi = (mid, hi) if mag(mid) > 1 else (lo, mid)
    w = lo
    return w / (2 * math.pi), 180 - math.degrees(math.atan(w / p1) + math.atan(w / p2))


@pytest.mark.parametrize("a,p1,p2", [(80, 1e7, 2.5e9), (12, 2e6, 1e8), (300, 1e5, 5e8)])
def test_margins_of_a_two_pole_loop(a, p1, p2):
    f = np.logspace(3, 10, 141)
    s = 2j * np.pi * f
    t = a / ((1 + s / p1) * (1 + s / p2))
    fc, pm = exact_margins(a, p1, p2)
    m = margins(f, t)
    assert m["fc_hz"] == pytest.approx(fc, rel=0.02)
    assert m["pm_deg"] == pytest.approx(pm, abs=0.5)
    assert m["gm_db"] == math.inf


def test_gain_margin_of_a_three_pole_loop():
    # a / (1 + s/p)^3: the phase reaches -180 deg where w = p sqrt(3), |T| = a / 8 there
    a, p = 4.0, 1e7
    f = np.logspace(4, 10, 601)
    t = a / (1 + 2j * np.pi * f / p) ** 3
    m = margins(f, t)
    assert m["gm_db"] == pytest.approx(-20 * math.log10(a / 8), abs=0.05)
    assert m["pm_deg"] > 0


@pytest.mark.parametrize("t,words", [
    (lambda f: 0.5 / (1 + 1j * f / 1e6), "no loop gain to cross"),
    (lambda f: 100 + 0 * f, "never falls through 1"),
    (lambda f: -100 / (1 + 1j * f / 1e6), "not negative"),
    (lambda f: np.where(f > 1e6, np.nan, 10.0), "not finite"),
])
def test_margins_refuse_what_has_no_margin(t, words):
    f = np.logspace(3, 9, 61)
    with pytest.raises(LoopError, match=words):
        margins(f, t(f))


def test_margins_refuse_a_grid_out_of_order():
    f = np.logspace(3, 9, 61)[::-1]
    with pytest.raises(LoopError, match="not increasing"):
        margins(f, 100 / (1 + 1j * f / 1e6))


def test_tian_refuses_unequal_or_garbled_readings():
    one = np.ones(4, dtype=complex)
    with pytest.raises(LoopError, match="length"):
        tian_loop_gain(one, one, one, one[:3])
    with pytest.raises(LoopError, match="finite"):
        tian_loop_gain(one * np.nan, one, one, one)
    with pytest.raises(LoopError, match="infinite"):
        tian_loop_gain(one * 0, one, one, one)


BIAS = """* cells
.subckt other a b
XQ1 c iref e gnd npn13G2 Nx=1
.ends
.subckt bomvar_bias iref vbias vb_on vb_off vbuf vdd gnd
XQREF iref vbias eref gnd npn13G2 Nx=1
XQH hd iref eh gnd npn13G2 Nx=1
XCC iref vbias cap_cmim w=40e-6 l=40e-6 m=1
.ends
"""


def test_probe_goes_in_series_with_the_helper_base_alone():
    out = bench.probed_cells(BIAS)
    sub = out[out.index(".subckt bomvar_bias"):]
    assert "XQH hd loop_b eh gnd npn13G2 Nx=1" in sub
    assert "XQREF iref vbias eref gnd npn13G2 Nx=1" in sub
    assert "vloopt iref loop_b dc 0 ac 1" in sub
    assert "iloopt 0 loop_b dc 0 ac 0" in sub
    assert sub.index("vloopt") < sub.index(".ends")
    # the other subcircuit, with an npn on a net of the same name, is left alone
    assert "XQ1 c iref e gnd npn13G2 Nx=1" in out[:out.index(".subckt bomvar_bias")]


def test_probe_reads_continued_lines():
    text = BIAS.replace("XQH hd iref eh gnd npn13G2 Nx=1", "XQH hd iref\n+ eh gnd npn13G2 Nx=1")
    assert "XQH hd loop_b eh gnd npn13G2 Nx=1" in bench.probed_cells(text)


@pytest.mark.parametrize("text,words", [
    (BIAS.replace("bomvar_bias", "bomvar_other"), "no .subckt bomvar_bias"),
    (BIAS.replace("XQH hd iref", "XQH hd vbias"), "0 npn13G2"),
    (BIAS.replace("XCC", "XQH2 hd2 iref eh2 gnd npn13G2 Nx=1\nXCC"), "2 npn13G2"),
])
def test_probe_refuses_a_cell_it_cannot_place(text, words):
    with pytest.raises(bench.BenchError, match=words):
        bench.probed_cells(text)
