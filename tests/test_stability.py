"""K and mu (python/bomvar_rf/stability.py) on a two-port worked by hand."""

import numpy as np
import pytest

from bomvar_rf.stability import k_mu


def test_k_mu_known_two_port():
    # S11 = 0.5, S22 = 0.4, S21 = 3, S12 = 0.05, all real: D = 0.2 - 0.15 = 0.05,
    # K = (1 - 0.25 - 0.16 + 0.0025) / (2 * 0.15) = 1.975,
    # mu = (1 - 0.25) / (|0.4 - 0.05 * 0.5| + 0.15) = 0.75 / 0.525 = 1.428571.
    s = np.array([[[0.5, 0.05], [3.0, 0.4]]])
    k, mu = k_mu(s)
    assert k[0] == pytest.approx(1.975)
    assert mu[0] == pytest.approx(0.75 / 0.525)


def test_k_mu_unstable_two_port():
    # |S22| > 1 (a negative output resistance): mu < 1 whatever K says.
    s = np.array([[[0.2, 0.01], [2.0, 1.2]]])
    k, mu = k_mu(s)
    assert mu[0] < 1


def test_k_mu_refuses_zero_feedback():
    s = np.array([[[0.5, 0.0], [3.0, 0.4]]])
    with pytest.raises(ValueError, match="exactly zero"):
        k_mu(s)
