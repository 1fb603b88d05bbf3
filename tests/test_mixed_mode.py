# ------------------------------------------------------------------------------
# bomvar: tests: a known single-ended to differential three-port, and the port order
# ------------------------------------------------------------------------------
"""A known single-ended to differential three-port: an ideal centre-tapped
1:1 balun, tests/cases/balun_3port.cir, ports rfin, outp, outn, all 50 ohm.

Single-ended S, worked out in the deck (port order rfin, outp, outn):

            rfin   outp   outn
    rfin [  1/3    2/3   -2/3 ]
    outp [  2/3   -2/3   -1/3 ]
    outn [ -2/3   -1/3   -2/3 ]

Right pairing (outp, outn), d = (p - n)/sqrt 2 at 100 ohm:
    Sds = (2/3 - (-2/3))/sqrt 2 = 0.942809,  Sss = 1/3,  Sdd = -1/3,
    Scs = (2/3 + (-2/3))/sqrt 2 = 0,  Scc = (-2/3 - 1/3 - 1/3 - 2/3)/2 = -1.
Wrong pairing (scikit-rf's se2gmm on rfin, outp, outn pairs rfin with outp):
    "Sds" = (S(rfin,outn) - S(outp,outn))/sqrt 2 = (-2/3 + 1/3)/sqrt 2 = -0.235702,
    its single-ended port is outn: "Sss" = -2/3.
"""

import math
import os
import shutil
import subprocess

import numpy as np
import pytest

from bomvar_rf import network_from_wrdata, reorder, s_at, three_port_to_diff

from decks import run_deck

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
SE_HAND = np.array([[1 / 3, 2 / 3, -2 / 3],
                    [2 / 3, -2 / 3, -1 / 3],
                    [-2 / 3, -1 / 3, -2 / 3]])
SDS = 4 / 3 / math.sqrt(2)             # 0.942809
WRONG_SDS = -1 / 3 / math.sqrt(2)      # -0.235702




@pytest.fixture
def balun3(tmp_path):
    run_deck("balun_3port.cir", tmp_path)
    return network_from_wrdata(tmp_path / "balun_3port.txt", z0=(50, 50, 50))


def test_single_ended_three_port_matches_hand(balun3):
    np.testing.assert_allclose(s_at(balun3, 24e9), SE_HAND, atol=1e-6)


def test_right_order_gives_differential_s21(balun3):
    two = three_port_to_diff(balun3, ["rfin", "outp", "outn"])
    assert two.nports == 2
    np.testing.assert_allclose(two.z0[1], [50, 100])
    s = s_at(two, 24e9)
    assert s[1, 0] == pytest.approx(SDS, abs=1e-6)
    assert s[0, 1] == pytest.approx(SDS, abs=1e-6)
    assert s[0, 0] == pytest.approx(1 / 3, abs=1e-6)
    assert s[1, 1] == pytest.approx(-1 / 3, abs=1e-6)


def test_common_mode_of_right_order(balun3):
    # The full mixed-mode set in the right order: no conversion to common mode,
    # and the grounded centre tap is a common-mode short.
    net = reorder(balun3, [1, 2, 0])          # outp, outn, rfin
    net.se2gmm(p=1)                            # d, c, rfin
    s = s_at(net, 24e9)
    assert s[1, 2] == pytest.approx(0, abs=1e-6)      # Scs
    assert s[1, 1] == pytest.approx(-1, abs=1e-6)     # Scc
    assert s[0, 0] == pytest.approx(-1 / 3, abs=1e-6)  # Sdd


def test_equals_floating_port_two_port(balun3, tmp_path):
    # The three-port route and the floating 100 ohm port give the same two-port.
    run_deck("balun_floating.cir", tmp_path)
    flo = network_from_wrdata(tmp_path / "balun_floating.txt")
    two = three_port_to_diff(balun3, ["rfin", "outp", "outn"])
    np.testing.assert_allclose(s_at(two, 24e9), s_at(flo, 24e9), atol=1e-6)


def test_wrong_order_gives_wrong_answer(balun3):
    # What the design review, R4, warns of: se2gmm straight on ngspice's order (rfin first)
    # pairs rfin with outp.  The result looks like a two-port but is wrong.
    wrong = balun3.copy()
    wrong.se2gmm(p=1)                          # pairs ports 0 (rfin) and 1 (outp)
    w = s_at(reorder(wrong, [2, 0]), 24e9)
    assert w[1, 0] == pytest.approx(WRONG_SDS, abs=1e-6)
    assert w[0, 0] == pytest.approx(-2 / 3, abs=1e-6)
    right = s_at(three_port_to_diff(balun3, ["rfin", "outp", "outn"]), 24e9)
    assert abs(w[1, 0] - right[1, 0]) > 1.0
    assert 20 * math.log10(abs(right[1, 0])) - 20 * math.log10(abs(w[1, 0])) \
        == pytest.approx(12.04, abs=0.01)     # a factor 4: 12 dB of gain lost


@pytest.mark.parametrize("perm", [(0, 1, 2), (1, 2, 0), (2, 0, 1), (2, 1, 0), (1, 0, 2), (0, 2, 1)])
def test_any_port_order_named_gives_same_answer(balun3, perm):
    names = ["rfin", "outp", "outn"]
    net = reorder(balun3, perm)
    two = three_port_to_diff(net, [names[i] for i in perm])
    assert s_at(two, 24e9)[1, 0] == pytest.approx(SDS, abs=1e-6)


@pytest.mark.parametrize("names", [
    ["in", "outp", "outn"],
    ["rfin", "outp", "outp"],
    ["rfin", "outp"],
    ["rfin", "outp", "outn", "gnd"],
    ["RFIN", "OUTP", "OUTN"],
])
def test_refuses_other_port_names(balun3, names):
    with pytest.raises(ValueError, match="outp, outn and rfin"):
        three_port_to_diff(balun3, names)


def test_refuses_two_port(tmp_path):
    run_deck("balun_floating.cir", tmp_path)
    two = network_from_wrdata(tmp_path / "balun_floating.txt")
    with pytest.raises(ValueError, match="2 ports"):
        three_port_to_diff(two, ["rfin", "outp", "outn"])


def test_docstring_names_dc_blocks():
    # The design review, R4: the three-port form needs DC blocks; the function says so.
    assert "DC blocks" in three_port_to_diff.__doc__
