# ------------------------------------------------------------------------------
# bomvar: tests: a file with the amplifier's ports swapped is refused
# ------------------------------------------------------------------------------
"""A file with an amplifier's ports swapped is refused: "ports swapped?".

tests/cases/amp_swapped.cir is amp_codes.cir's amplifier at code 0 with the
port numbers exchanged (portnum 1 on the 100 ohm output, 2 on the 50 ohm
input), so its file shows |S12| = 11.6 dB and |S21| = 0.
"""

import math
import os
import re
import shutil
import subprocess
import sys

import pytest

from bomvar_rf import ReduceError, check_not_swapped, network_from_wrdata, s_at

from decks import run_deck, reduce_cli

TESTS = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(TESTS)
CASES = os.path.join(TESTS, "cases")
FIGURE = re.compile(r"^\s*[A-Za-z0-9_]+\s*=")






@pytest.fixture
def good_codes(tmp_path):
    d = tmp_path / "good"
    d.mkdir()
    return run_deck("amp_codes.cir", d)


@pytest.fixture
def swapped_file(tmp_path):
    d = tmp_path / "swapped"
    d.mkdir()
    run_deck("amp_swapped.cir", d)
    return d / "codes_c0.txt"


def test_check_passes_amplifier(good_codes):
    # amp_codes.cir at code 0: |S21| 11.6272 dB, S12 = 0; the check lets it through.
    net = network_from_wrdata(good_codes / "codes_c0.txt")
    s = s_at(net, 24e9)
    assert 20 * math.log10(abs(s[1, 0])) == pytest.approx(11.6272, abs=1e-3)
    assert abs(s[0, 1]) < 1e-6
    assert check_not_swapped(net) is None


def test_check_passes_reciprocal_passive(tmp_path):
    # |S12| = |S21| to the file's printed digits: not a swap.
    run_deck("series_r_floating.cir", tmp_path)
    net = network_from_wrdata(tmp_path / "series_r_floating.txt")
    s = s_at(net, 24e9)
    assert abs(s[0, 1]) == pytest.approx(abs(s[1, 0]), rel=1e-8)
    assert check_not_swapped(net) is None


@pytest.mark.parametrize("ratio,refused", [(1.0 + 0.5e-6, False), (1.0 + 2e-6, True)])
def test_check_tolerance_edge(tmp_path, ratio, refused):
    # |S12| a hair over |S21|: within rtol = 1e-6 it passes, past it it is refused.
    run_deck("series_r_floating.cir", tmp_path)
    net = network_from_wrdata(tmp_path / "series_r_floating.txt")
    net.s[:, 0, 1] = net.s[:, 1, 0] * ratio
    if refused:
        with pytest.raises(ReduceError, match=r"ports swapped\?"):
            check_not_swapped(net, path="edge.txt")
    else:
        assert check_not_swapped(net, path="edge.txt") is None


def test_check_refuses_swapped(swapped_file):
    with pytest.raises(ReduceError, match=r"ports swapped\?") as exc:
        check_not_swapped(network_from_wrdata(swapped_file), path=str(swapped_file))
    assert "codes_c0.txt" in str(exc.value)


@pytest.mark.parametrize("code", [0, 3])
def test_cli_refuses_swapped(good_codes, swapped_file, code):
    # The swapped file at code 0 and at code 3 (every code
    # file is checked).
    shutil.copy(swapped_file, good_codes / f"codes_c{code}.txt")
    res = reduce_cli("codes", "--dir", str(good_codes))
    assert res.returncode != 0
    assert "ports swapped?" in res.stderr
    assert f"codes_c{code}.txt" in res.stderr
    assert not [ln for ln in res.stdout.splitlines() if FIGURE.match(ln)]
