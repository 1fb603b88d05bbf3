# ------------------------------------------------------------------------------
# bomvar: tests: the Touchstone files (make touchstone, python/touchstone.py)
# ------------------------------------------------------------------------------
"""The Touchstone writer on a known two-port through ngspice (tests/cases/
series_r_touchstone.cir, its answer worked out in its comments), read back with
scikit-rf; and a run folder that does not cover 18 to 30 GHz refused, with the last
good files left as they were."""

import math
import os
import sys

import numpy as np
import pytest
import skrf

from decks import ROOT, run_deck

sys.path.insert(0, os.path.join(ROOT, "python"))
import touchstone  # noqa: E402

from bomvar_rf.errors import ReduceError  # noqa: E402


def test_known_two_port_read_back(tmp_path):
    run_deck("series_r_touchstone.cir", tmp_path)
    out = tmp_path / "ts"
    written = touchstone.write_corner(str(tmp_path), "tt", str(out))
    assert [os.path.basename(p) for p in written] == ["bomvar_tt_c%d.s2p" % k for k in range(6)]
    for path in written:
        net = skrf.Network(path)
        assert net.nports == 2
        assert len(net.f) == 25
        np.testing.assert_allclose(net.f[[0, -1]], [18e9, 30e9])
        np.testing.assert_allclose(net.z0[0].real, [50.0, 100.0])
        s = net.s
        np.testing.assert_allclose(s[:, 0, 0], 0.5, atol=1e-6)
        np.testing.assert_allclose(s[:, 1, 1], 0.0, atol=1e-6)
        np.testing.assert_allclose(s[:, 1, 0], math.sqrt(0.5), atol=1e-6)
        np.testing.assert_allclose(s[:, 0, 1], math.sqrt(0.5), atol=1e-6)


def test_narrow_run_refused_last_files_kept(tmp_path):
    # amp_codes.cir writes 23 to 25 GHz only: not a Touchstone band.
    run_deck("amp_codes.cir", tmp_path)
    out = tmp_path / "ts"
    out.mkdir()
    kept = out / "bomvar_tt_c0.s2p"
    kept.write_text("the last good file\n")
    with pytest.raises(ReduceError, match="not 18 to 30 GHz"):
        touchstone.write_corner(str(tmp_path), "tt", str(out))
    assert kept.read_text() == "the last good file\n"
    assert sorted(os.listdir(out)) == ["bomvar_tt_c0.s2p"]
