# ------------------------------------------------------------------------------
# bomvar: tests: known two-port answers through ngspice and the reader
# ------------------------------------------------------------------------------
"""Known two-port answers, through the whole chain: ngspice deck -> wrdata file
-> read_wrdata -> network_from_wrdata.  The decks are in tests/cases/; each
carries its answer, worked out in its comments, repeated here.
"""

import math
import os
import shutil
import subprocess

import numpy as np
import pytest

from bomvar_rf import network_from_wrdata, read_wrdata, s_at

from decks import run_deck

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")




def test_reader_on_ngspice_output(tmp_path):
    # The reader takes ngspice's own layout: scale once, complex vectors twice.
    run_deck("series_r_grounded.cir", tmp_path)
    d = read_wrdata(tmp_path / "series_r_grounded.txt")
    assert d.scale_name == "frequency"
    assert d.names() == ["s_1_1", "s_2_1", "s_1_2", "s_2_2"]
    assert all(d.is_complex.values())
    np.testing.assert_allclose(d.scale, [23e9, 24e9, 25e9])
    assert d.row_near(24e9) == 1
    assert d.row_near(24e9 + 0.9e6) == 1


def test_attenuator_pi_6db(tmp_path):
    # A 6.02 dB pi, 150 / 37.5 / 150 ohm, both ports 50 ohm grounded.
    # Port 2 terminated: 150 || 50 = 37.5, + 37.5 = 75, 75 || 150 = 50: S11 = 0.
    # V(p1) = Vs/2, V(p2) = V(p1) 37.5/75 = Vs/4; equal references: S21 = 2 V(p2)/Vs = 0.5.
    run_deck("attenuator_pi6.cir", tmp_path)
    net = network_from_wrdata(tmp_path / "attenuator_pi6.txt", z0=(50, 50))
    s = s_at(net, 24e9)
    np.testing.assert_allclose(s, [[0, 0.5], [0.5, 0]], atol=1e-8)
    assert 20 * math.log10(abs(s[1, 0])) == pytest.approx(-6.0206, abs=1e-4)


R = 30.0
# A series R between a 50 ohm and a 100 ohm port, power waves, real references:
#   Zin = R + 100, S11 = (Zin - 50)/(Zin + 50) = (R + 50)/(R + 150) = 80/180
#   a1 = Vs/(2 sqrt 50), V2 = Vs 100/(R + 150), b2 = V2/sqrt 100
#   S21 = b2/a1 = 2 sqrt(50 x 100)/(R + 150) = 0.785674 = S12
#   S22 = (R + 50 - 100)/(R + 150) = -20/180
SERIES_R = np.array([[(R + 50) / (R + 150), 2 * math.sqrt(5000) / (R + 150)],
                     [2 * math.sqrt(5000) / (R + 150), (R - 50) / (R + 150)]])


def test_series_r_grounded_port(tmp_path):
    run_deck("series_r_grounded.cir", tmp_path)
    net = network_from_wrdata(tmp_path / "series_r_grounded.txt")   # z0 (50, 100)
    np.testing.assert_allclose(net.z0[1], [50, 100])
    np.testing.assert_allclose(s_at(net, 24e9), SERIES_R, atol=1e-8)
    assert SERIES_R[0, 0] == pytest.approx(4 / 9)
    assert SERIES_R[1, 0] == pytest.approx(0.785674, abs=1e-6)


def test_series_r_floating_port(tmp_path):
    # The same answer with port 2 floating between op and on (behind an ideal
    # 1:1 transformer), as the codes bench places its differential port.
    run_deck("series_r_floating.cir", tmp_path)
    net = network_from_wrdata(tmp_path / "series_r_floating.txt")
    for f in (23e9, 24e9, 25e9):
        np.testing.assert_allclose(s_at(net, f), SERIES_R, atol=1e-8)


def test_balun_floating_port(tmp_path):
    # Ideal 1:1 balun into a floating 100 ohm port: Zin = 100,
    # S11 = 50/150 = 1/3, S21 = 2 sqrt(5000)/150 = 0.942809, S22 = -1/3.
    run_deck("balun_floating.cir", tmp_path)
    net = network_from_wrdata(tmp_path / "balun_floating.txt")
    s21 = 2 * math.sqrt(5000) / 150
    np.testing.assert_allclose(s_at(net, 24e9), [[1 / 3, s21], [s21, -1 / 3]], atol=1e-8)


def test_skrf_network_matches_z0_convention(tmp_path):
    # scikit-rf must hold the Network with the real z0 (50, 100) that ngspice
    # normalised to: then Y from S gives the series element back,
    # Y = [[1/R, -1/R], [-1/R, 1/R]] (its Z matrix does not exist).
    run_deck("series_r_grounded.cir", tmp_path)
    net = network_from_wrdata(tmp_path / "series_r_grounded.txt")
    np.testing.assert_allclose(net.y[1], [[1 / R, -1 / R], [-1 / R, 1 / R]], rtol=1e-6)
