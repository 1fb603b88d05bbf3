# ------------------------------------------------------------------------------
# bomvar: tests of the worst-of picks in the codes reduction (S11, steps, phase spread)
# ------------------------------------------------------------------------------
"""Each worst-of figure of the codes reduction (python/bomvar_rf/figures.py) is
picked from unequal values set in rising order, in falling order and with the
worst inside, so that a pick taken from the first or the last code, or a min
taken for a max, gives a wrong figure here.  The networks are built in the
test: S at 23, 24 and 25 GHz the same, z0 (50, 100), S12 30 dB under S21.
"""

import numpy as np
import pytest
import skrf

from bomvar_rf import codes_figures

RISING = "rising"
FALLING = "falling"
INSIDE = "inside"


def network(s21_db, s21_deg=0.0, s11_db=-15.0, name="case"):
    f = skrf.Frequency.from_f([23e9, 24e9, 25e9], unit="Hz")
    s21 = 10 ** (s21_db / 20) * np.exp(1j * np.radians(s21_deg))
    s = np.array([[10 ** (s11_db / 20), s21 * 10 ** (-30 / 20)], [s21, 0.3]], dtype=complex)
    return skrf.Network(frequency=f, s=np.repeat(s[None], 3, axis=0), z0=[50.0, 100.0], name=name)


def arrange(values, order):
    """The same values rising, falling, or with the largest third of six."""
    v = sorted(values)
    if order == RISING:
        return v
    if order == FALLING:
        return v[::-1]
    return [v[1], v[3], v[-1], v[0], v[2], v[4]][:len(v)] if len(v) == 6 else \
        [v[1], v[3], v[-1], v[0], v[2]]


def gains_from_steps(steps, g0=12.0):
    return [g0 - sum(steps[:k]) for k in range(len(steps) + 1)]


@pytest.mark.parametrize("order", [RISING, FALLING, INSIDE])
def test_s11_max_is_the_worst_code(order):
    s11 = arrange([-20.0, -18.0, -16.0, -14.0, -12.0, -9.0], order)
    nets = [network(12.0 - 3 * k, s11_db=s11[k], name=f"c{k}") for k in range(6)]
    fig, _ = codes_figures(nets)
    assert fig["s11_max_db"] == pytest.approx(-9.0, abs=1e-9)
    assert [fig[f"s11_db_c{k}"] for k in range(6)] == pytest.approx(s11, abs=1e-9)


@pytest.mark.parametrize("order", [RISING, FALLING, INSIDE])
def test_smallest_and_largest_step(order):
    steps = arrange([2.6, 2.8, 3.0, 3.2, 3.4], order)
    g = gains_from_steps(steps)
    nets = [network(g[k], name=f"c{k}") for k in range(6)]
    fig, _ = codes_figures(nets)
    assert fig["step_min_db"] == pytest.approx(2.6, abs=1e-9)
    assert fig["step_max_db"] == pytest.approx(3.4, abs=1e-9)
    assert fig["range_db"] == pytest.approx(15.0, abs=1e-9)
    assert fig["s21_max_db"] == pytest.approx(12.0, abs=1e-9)


@pytest.mark.parametrize("order", [RISING, FALLING, INSIDE])
def test_phase_spread_is_max_less_min(order):
    # Relative phases with code 0 at 0 and the others on both sides of it:
    # spread = 4 - (-3) = 7 degrees, whatever the order.
    rel = [0.0] + arrange([-3.0, -1.0, 1.0, 2.0, 4.0], order)
    nets = [network(12.0 - 3 * k, s21_deg=100.0 + rel[k], name=f"c{k}") for k in range(6)]
    fig, _ = codes_figures(nets)
    assert fig["phase_spread_deg"] == pytest.approx(7.0, abs=1e-9)
    assert [fig[f"phase_deg_c{k}"] for k in range(6)] == pytest.approx(rel, abs=1e-9)


def test_orders_are_unequal():
    # The three orders really differ, so no pick by position passes all three.
    v = [1, 2, 3, 4, 5, 6]
    assert len({tuple(arrange(v, o)) for o in (RISING, FALLING, INSIDE)}) == 3
    assert arrange(v, INSIDE).index(6) not in (0, 5)
