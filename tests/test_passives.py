"""spice/passives.spice at DC and at 24 GHz (review R3): the Q = 10 loss must vanish at DC,
leaving only a spiral's own DC resistance, and give Q of about 10 at 24 GHz."""

import pytest

from decks import deck_figures


def test_passives_dc_and_24ghz(tmp_path):
    got = deck_figures("passives_dc_rf.cir", tmp_path)
    # DC: 1 V across each model reads its spiral's own resistance (0.3 ohm Le, 0.5 ohm load),
    # within the little that its Q resistor across it takes off.
    assert got["r_le"] == pytest.approx(0.3, rel=1e-2)
    assert got["r_load"] == pytest.approx(0.5, rel=1e-2)
    # 24 GHz: the series rdc and the parallel Q resistor together give Q = 10.
    assert got["q_le"] == pytest.approx(10, rel=0.02)
    assert got["q_load"] == pytest.approx(10, rel=0.02)
