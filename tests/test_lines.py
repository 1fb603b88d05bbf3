# ------------------------------------------------------------------------------
# bomvar: tests of the drawn lines' series R and L (layout/lines.py)
# ------------------------------------------------------------------------------
"""rl() against two pairs worked out from Grover's formulas (layout/lines.py's header):

short, far: TM1, w 1.64 um, l 5 um, d 40 um (t 2 um, w + t = 3.64 um)
  L_self = 2e-7 * 5e-6 * (ln(10 / 3.64) + 0.5 + 0.2235 * 3.64 / 5)
         = 1e-12 * (1.01060 + 0.5 + 0.16271)                     = 1.6733 pH
  M      = 1e-12 * (asinh(0.125) - sqrt(1 + 64) + 8)
         = 1e-12 * (0.12468 - 8.06226 + 8)                        = 0.0624 pH
  L      = 1.611 pH (the long-line form gave -4.1 pH);  R = 0.018 * 5 / 1.64 = 0.05488 ohm
long, near: TM1, w 1.64 um, l 340 um, d 16 um
  L_self = 6.8e-11 * (ln(680 / 3.64) + 0.5 + 0.2235 * 3.64 / 340)
         = 6.8e-11 * (5.23010 + 0.5 + 0.00239)                   = 389.81 pH
  M      = 6.8e-11 * (asinh(21.25) - sqrt(1 + 0.0022145) + 0.0470588)
         = 6.8e-11 * (3.75005 - 1.00111 + 0.04706)               = 190.13 pH
  L      = 199.7 pH;  R = 0.018 * 340 / 1.64 = 3.732 ohm
"""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                "layout"))

from lines import rl  # noqa: E402


@pytest.mark.parametrize("w,l,d,r_ohm,l_ph", [
    (1.64, 5, 40, 0.05488, 1.611),
    (1.64, 340, 16, 3.732, 199.7),
])
def test_rl_worked_pairs(w, l, d, r_ohm, l_ph):
    r, lh = rl("TM1", w, l, d)
    assert r == pytest.approx(r_ohm, rel=1e-3)
    assert lh * 1e12 == pytest.approx(l_ph, rel=2e-3)


def test_rl_positive_where_the_long_line_form_was_not():
    # d much more than l: M tends to 2e-7 l^2 / (2 d), far below L_self
    for d in (5, 40, 400, 4000):
        assert rl("TM1", 1.64, 5, d)[1] > 0


@pytest.mark.parametrize("args", [("TM1", 0, 5, 40), ("TM1", 1.64, -5, 40), ("M3", 1, 5, 0)])
def test_rl_refuses_a_degenerate_strip(args):
    with pytest.raises(ValueError, match="must be positive"):
        rl(*args)
