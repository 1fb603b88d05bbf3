# ------------------------------------------------------------------------------
# bomvar: S-parameters from ngspice sp output, as scikit-rf Networks
# ------------------------------------------------------------------------------
"""S-parameters from ngspice ``sp`` output, as scikit-rf Networks.

Port convention of the macro (bomvar design, 2):

    port 1  rfin, single-ended, 50 ohm
    port 2  outp - outn, one floating port, 100 ohm differential

ngspice's ``sp`` normalises to each port's own z0 with power waves; for real
z0 every wave definition (power, pseudo, travelling) gives the same S, so the
Network is built with z0 = (50, 100) and scikit-rf's default definition.
"""

from __future__ import annotations

import re

import numpy as np
import skrf

from .errors import ReduceError
from .wrdata import WrData, read_wrdata

Z0_MACRO = (50.0, 100.0)      # rfin single-ended, output differential
THREE_PORT_ORDER = ("outp", "outn", "rfin")

_S_NAME = re.compile(r"^s_(\d+)_(\d+)$")


def _as_data(data_or_path) -> WrData:
    return data_or_path if isinstance(data_or_path, WrData) else read_wrdata(data_or_path)


def port_count(data: WrData) -> int:
    """Number of ports from the s_i_j vectors; refused unless the set is whole."""
    idx = {}
    for name in data.names():
        m = _S_NAME.match(name)
        if m:
            idx[name] = (int(m.group(1)), int(m.group(2)))
    if not idx:
        raise data.fail("header has no s_i_j vectors (not an sp analysis?)")
    n = max(max(ij) for ij in idx.values())
    missing = [f"s_{i}_{j}" for i in range(1, n + 1) for j in range(1, n + 1)
               if f"s_{i}_{j}" not in idx]
    if missing:
        raise data.fail(f"{n}-port file lacks {' '.join(missing)}")
    return n


def network_from_wrdata(data_or_path, z0=None, name=None) -> skrf.Network:
    """Build a skrf.Network from a wrdata file of an ngspice ``sp`` analysis.

    The file holds the scale ``frequency`` and the complex vectors s_i_j for
    every pair of ports.  z0 is one real impedance a port, in port order; by
    default (50, 100), the macro's two-port (rfin 50 ohm single-ended, output
    100 ohm differential), and it must be given for any other port count.
    """
    data = _as_data(data_or_path)
    f = data.require_scale("frequency")
    n = port_count(data)
    if z0 is None:
        if n != 2:
            raise data.fail(f"{n}-port file: give z0 for each port")
        z0 = Z0_MACRO
    z0 = np.asarray(z0, dtype=float)
    if z0.shape != (n,) or np.any(z0 <= 0):
        raise data.fail(f"z0 {z0.tolist()} does not fit a {n}-port")
    if len(f) > 1 and np.any(np.diff(f) <= 0):
        raise data.fail("frequency column is not increasing")
    s = np.empty((len(f), n, n), dtype=complex)
    for i in range(n):
        for j in range(n):
            s[:, i, j] = data.complex(f"s_{i + 1}_{j + 1}")
    ntwk = skrf.Network(frequency=skrf.Frequency.from_f(f, unit="Hz"), s=s,
                        z0=z0, name=name or data.path)
    return ntwk


def reorder(ntwk: skrf.Network, order) -> skrf.Network:
    """The same network with its ports taken in the given order."""
    order = list(order)
    s = ntwk.s[:, order, :][:, :, order]
    return skrf.Network(frequency=ntwk.frequency, s=s, z0=ntwk.z0[:, order],
                        name=ntwk.name)


def three_port_to_diff(ntwk: skrf.Network, port_names) -> skrf.Network:
    """Single-ended three-port (rfin, outp, outn) -> the macro's two-port: ports
    rfin and differential of three_port_to_mixed, the common mode dropped.
    Like it, it needs a deck with DC blocks between the outputs and the ports
    (the design review, R4: a grounded port's z0 is stamped at DC too)."""
    return reorder(three_port_to_mixed(ntwk, port_names), [0, 1])


def three_port_to_mixed(ntwk: skrf.Network, port_names) -> skrf.Network:
    """Single-ended three-port (rfin, outp, outn) -> mixed-mode three-port
    (rfin, differential, common).

    port_names names the ports of ntwk in its order, e.g. ('rfin', 'outp',
    'outn') for portnum 1, 2, 3.  They must be exactly rfin, outp and outn, in
    any order; anything else is refused.  The ports are first put in the order
    outp, outn, rfin, because scikit-rf's se2gmm pairs ports 0 and 1 as the
    differential pair: left with rfin first it would pair rfin with outp and
    return a plausible-looking but wrong answer (the design review, R4).

    Returns a three-port: port 1 rfin (its own z0, 50 ohm), port 2 the
    differential mode of outp/outn (z0 = 2 x their single-ended z0, 100 ohm
    for two 50 ohm ports), port 3 their common mode (z0 / 2, 25 ohm).

    The three-port form is not the same circuit as the benches' floating
    100 ohm port.  ngspice stamps each port's z0 at DC too: two grounded 50 ohm
    ports on the buffer's emitters (about 0.6 V) would each sink about 12 mA
    against the 1.5 mA sink and move bias, gain and power (the design review, R4).  A deck
    that uses this form must put DC blocks between the outputs and the ports
    (the buffer's MIM blocks, or ideal capacitors in the bench).
    """
    names = [str(p) for p in port_names]
    if ntwk.nports != 3:
        raise ValueError(f"three_port_to_mixed: network has {ntwk.nports} ports, "
                         f"expected 3")
    if len(names) != 3 or sorted(names) != sorted(THREE_PORT_ORDER):
        raise ValueError(f"three_port_to_mixed: port names {names} must be "
                         f"exactly outp, outn and rfin")
    net = reorder(ntwk, [names.index(p) for p in THREE_PORT_ORDER])
    if not np.allclose(net.z0[:, 0], net.z0[:, 1]):
        raise ValueError("three_port_to_mixed: outp and outn have different z0")
    mm = net.copy()
    mm.se2gmm(p=1)        # ports now: 0 differential, 1 common, 2 rfin
    return reorder(mm, [2, 0, 1])


def s_at(ntwk: skrf.Network, f0: float, tol: float = 1e6, path=None) -> np.ndarray:
    """The S matrix at the one frequency point within tol of f0."""
    f = ntwk.frequency.f
    hits = np.flatnonzero(np.abs(f - f0) <= tol)
    where = path or ntwk.name or "network"
    if len(hits) != 1:
        raise ReduceError(where, f"{len(hits)} points within {tol / 1e6:g} MHz "
                                 f"of {f0 / 1e9:g} GHz, need exactly one")
    return ntwk.s[hits[0]]


def check_not_swapped(ntwk: skrf.Network, f0: float = 24e9, path=None,
                      rtol: float = 1e-6) -> None:
    """Refuse a gain block whose |S12| exceeds |S21| at f0: ports swapped?

    rtol lets a reciprocal passive network (|S12| = |S21| up to the file's
    nine printed digits) through.
    """
    s = s_at(ntwk, f0, path=path)
    s21, s12 = abs(s[1, 0]), abs(s[0, 1])
    if s12 > s21 * (1.0 + rtol):
        raise ReduceError(path or ntwk.name,
                          f"|S12| ({_db(s12):.2f} dB) exceeds |S21| "
                          f"({_db(s21):.2f} dB) at {f0 / 1e9:g} GHz: ports swapped?")


def _db(x):
    return 20.0 * np.log10(x) if x > 0 else float("-inf")
