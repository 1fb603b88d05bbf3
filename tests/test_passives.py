# ------------------------------------------------------------------------------
# bomvar: tests of the spiral models of spice/passives.spice at DC and 24 GHz
# ------------------------------------------------------------------------------
"""The spiral models of spice/passives.spice at DC and at 24 GHz: the Q = 10 loss must vanish
at DC, leaving only a spiral's own DC resistance; at 24 GHz, with the spiral's own capacitance
taken off, the rest must have Q = 10; and that capacitance must be the model's stated one."""

import math
import re
import subprocess

import pytest

from decks import CASES, ROOT, deck_figures

W0 = 2 * math.pi * 24e9


def _params(subckt):
    """The .param values (in farads and henries) that spice/passives.spice states for subckt."""
    text = open(f"{ROOT}/spice/passives.spice").read()
    body = text[text.index(f".subckt {subckt} "):]
    body = body[:body.index(".ends")]
    scale = {"f": 1e-15, "p": 1e-12, "": 1.0}
    return {k: float(v) * scale[u] for k, v, u in re.findall(r"(\w+) = \{?([0-9.]+)([fp]?)\b", body)}


def _q_without_c(g, b, c):
    """Q of the admittance g + jb once the shunt capacitance c is taken off."""
    z = 1 / complex(g, b - W0 * c)
    return z.imag / z.real


def test_passives_dc(tmp_path):
    got = deck_figures("passives_dc_rf.cir", tmp_path)
    assert got["r_le"] == pytest.approx(0.3, rel=1e-2)
    assert got["r_load"] == pytest.approx(0.5, rel=1e-2)


def test_passives_24ghz_q_and_own_capacitance(tmp_path):
    got = deck_figures("passives_dc_rf.cir", tmp_path)
    le = _params("bomvar_le")
    load = _params("bomvar_load_spiral")
    # Each end of the Le pair is driven alone (the other end of each spiral is ground).
    assert _q_without_c(got["g_le"], got["b_le"], le["cle"]) == pytest.approx(10, rel=0.02)
    assert _q_without_c(got["g_load"], got["b_load"], load["csp"]) == pytest.approx(10, rel=0.02)
    # The spiral's own capacitance is really there: without it, Q would read off by over 2 %.
    assert abs(_q_without_c(got["g_load"], got["b_load"], 0) - 10) > 0.2


def test_spiral_scale_moves_l_and_own_c_together(tmp_path):
    # the spirals' tolerance (spiral_scale 1.1): L and the spiral's own C both 10 % up, Q kept
    text = open(f"{CASES}/passives_dc_rf.cir").read()
    text = text.replace(".include ../../spice/passives.spice",
                        f".include {ROOT}/spice/passives.spice\n.param spiral_scale = 1.1")
    (tmp_path / "scaled.cir").write_text(text)
    out = subprocess.run(["ngspice", "-b", str(tmp_path / "scaled.cir")], cwd=tmp_path,
                         capture_output=True, text=True, timeout=120).stdout
    got = {k: float(v) for k, v in re.findall(r"^(\w+) = (\S+)", out, re.M)}
    load = _params("bomvar_load_spiral")
    c = 1.1 * load["csp"]
    assert _q_without_c(got["g_load"], got["b_load"], c) == pytest.approx(10, rel=0.02)
    # the inductive part of the load's susceptance is -1 / (w0 L): L is 1.1 times the stated
    z = 1 / complex(got["g_load"], got["b_load"] - W0 * c)
    assert z.imag / W0 == pytest.approx(1.1 * load["lload"], rel=0.02)
    assert got["r_load"] == pytest.approx(0.5, rel=1e-2)
