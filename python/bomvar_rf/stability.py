# ------------------------------------------------------------------------------
# bomvar: the stability (K, mu) and kick (ring-down) reductions
# ------------------------------------------------------------------------------
"""Stability reductions: the stability and kick benches' files -> figures.

stability   benches/stability.sp, sp from 0.1 to 100 GHz for codes 0..5:
            stab_cK_open.txt, stab_cK_cm25.txt, stab_cK_short.txt
                two-port (rfin 50 ohm, floating 100 ohm differential output), the
                output common mode open, at 25 ohm and shorted;
            stab_cK_se.txt
                ports 1, 3, 4 = rfin, outp, outn, 50 ohm each, converted to mixed mode.
                Its rfin-to-common-mode two-port (the differential mode in 100 ohm)
                is the fourth case; its rfin-to-differential two-port must equal the
                cm25 file's (the same circuit two ways), or the run is refused.
    K  = (1 - |S11|^2 - |S22|^2 + |D|^2) / (2 |S12 S21|),   D = S11 S22 - S12 S21
    mu = (1 - |S11|^2) / (|S22 - D conj(S11)| + |S12 S21|)
    k_min, mu_min = the minima over every frequency, code and case.
    A point with S12 S21 = 0 exactly has no K: the run is refused.

kick        benches/kick.sp, transients kick_cK_tT.txt (T = 0 open, 1 cm25, 2 short)
            of in_s, in_d, col_s, col_d, out_s, out_d (sum and difference of the input
            bases, collectors and outputs) and tank (the reference tank), all kicked
            at T_KICK.  Peak-to-peak after a least-squares line is taken off, in an
            early and a late window:
    ratio      = pp_late / max(pp_early, PP_FLOOR)     for each signal and case
    ring_ratio_max = the largest ratio;  tank_ratio = the tank's pp_late / pp_early
            (a lossless LC: about 1 if the integration keeps a sustained ringing).

Every function raises ReduceError naming the file on a fault; none returns a
default for a figure it could not compute.
"""

from __future__ import annotations

import os

import numpy as np
import skrf

from .errors import ReduceError
from .sparams import three_port_to_mixed
from .wrdata import read_wrdata

N_CODES = 6
STAB_TERMS = ("open", "cm25", "short")       # the floating-port files
STAB_F_MIN = 0.1e9                           # the sweep must reach both ends
STAB_F_MAX = 100e9
MM_TOL = 1e-3                                # |S| agreement, cm25 against mixed mode

KICK_TERMS = ("open", "cm25", "short")       # t0, t1, t2 in the file names
# (code, term index): codes 0 and 5 at every termination, codes 1 to 4 open and at 25 ohm
# (kick.sp)
KICK_CASES = tuple((c, t) for c in range(N_CODES)
                   for t in (range(len(KICK_TERMS)) if c in (0, N_CODES - 1) else (0, 1)))
KICK_SIGNALS = ("in_s", "in_d", "col_s", "col_d", "out_s", "out_d")
T_KICK = 0.2e-9                              # the kick's start (kick.sp, tk)
EARLY = (T_KICK + 30e-12, T_KICK + 0.33e-9)  # after the 7 ps pulse, 0.3 ns
LATE = (T_KICK + 0.9e-9, T_KICK + 1.2e-9)     # 0.87 ns after the early one, 0.3 ns
PP_FLOOR = 1e-6                              # V: below it the early swing is not trusted
GRID = 0.5e-12                               # resampling step for the windows


# ---------------------------------------------------------------------------
# K and mu


def k_mu(s):
    """K and mu of two-port S matrices, shape (n, 2, 2) -> two arrays of n.

    Raises ValueError where S12 S21 is exactly zero (K has no value there).
    """
    s = np.asarray(s, dtype=complex)
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    d = s11 * s22 - s12 * s21
    loop = np.abs(s12 * s21)
    if np.any(loop == 0):
        raise ValueError(f"S12 S21 is exactly zero at {int(np.sum(loop == 0))} "
                         f"point(s): K cannot be computed")
    k = (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(d) ** 2) / (2 * loop)
    mu = (1 - np.abs(s11) ** 2) / (np.abs(s22 - d * np.conj(s11)) + loop)
    return k, mu


def _sweep(data):
    f = data.require_scale("frequency")
    if len(f) < 2 or np.any(np.diff(f) <= 0):
        raise data.fail("frequency column is not increasing")
    if f[0] > STAB_F_MIN * 1.001 or f[-1] < STAB_F_MAX * 0.999:
        raise data.fail(f"sweep {f[0] / 1e9:g} to {f[-1] / 1e9:g} GHz does not "
                        f"cover 0.1 to 100 GHz")
    return f


def load_floating(path):
    """A floating-port file -> (f, S of shape (n, 2, 2)): rfin, differential."""
    data = read_wrdata(path)
    f = _sweep(data)
    s = np.empty((len(f), 2, 2), dtype=complex)
    for i in range(2):
        for j in range(2):
            s[:, i, j] = data.complex(f"s_{i + 1}_{j + 1}")
    return f, s


def load_se(path):
    """The single-ended file -> (f, mixed-mode S, 3 x 3): rfin, differential, common.

    Ports 1, 3 and 4 of the deck are rfin, outp and outn at 50 ohm;
    sparams.three_port_to_mixed pairs outp and outn (the design review, R4).
    """
    data = read_wrdata(path)
    f = _sweep(data)
    ports = (1, 3, 4)
    s = np.empty((len(f), 3, 3), dtype=complex)
    for i, p in enumerate(ports):
        for j, q in enumerate(ports):
            s[:, i, j] = data.complex(f"s_{p}_{q}")
    net = skrf.Network(frequency=skrf.Frequency.from_f(f, unit="Hz"), s=s, z0=50.0)
    mm = three_port_to_mixed(net, ("rfin", "outp", "outn"))
    z0 = mm.z0[0].real
    if not np.allclose(z0, (50.0, 100.0, 25.0)):
        raise data.fail(f"mixed-mode z0 {z0.tolist()}, expected 50, 100, 25")
    return f, mm.s


def stability_case(path, f, s2):
    """K and mu of one two-port; refuse non-finite values."""
    try:
        k, mu = k_mu(s2)
    except ValueError as exc:
        raise ReduceError(path, str(exc)) from None
    if not (np.all(np.isfinite(k)) and np.all(np.isfinite(mu))):
        raise ReduceError(path, "K or mu is not finite")
    ik, im = int(np.argmin(k)), int(np.argmin(mu))
    return {"k": float(k[ik]), "f_k": float(f[ik]),
            "mu": float(mu[im]), "f_mu": float(f[im]),
            "s11": float(np.max(np.abs(s2[:, 0, 0]))),
            "s22": float(np.max(np.abs(s2[:, 1, 1]))),
            "loop": float(np.max(np.abs(s2[:, 0, 1] * s2[:, 1, 0])))}


def reduce_stability(folder, codes=range(N_CODES)):
    """Run folder -> ({'k_min', 'mu_min'}, table rows)."""
    rows = []
    for c in codes:
        fs = {}
        for term in STAB_TERMS:
            path = os.path.join(folder, f"stab_c{c}_{term}.txt")
            f, s = load_floating(path)
            fs[term] = (f, s)
            rows.append((c, f"dd {term}", stability_case(path, f, s)))
        path = os.path.join(folder, f"stab_c{c}_se.txt")
        f, mm = load_se(path)
        f25, s25 = fs["cm25"]
        if len(f) != len(f25) or not np.allclose(f, f25, rtol=1e-9, atol=0):
            raise ReduceError(path, "frequencies differ from the cm25 file's")
        dd = mm[:, :2, :2]
        err = float(np.max(np.abs(dd - s25)))
        if err > MM_TOL:
            raise ReduceError(path, f"differential two-port differs from the cm25 "
                                    f"run by {err:.3g} (> {MM_TOL:g}): ports or "
                                    f"termination wired wrong")
        cm = mm[:, [0, 2]][:, :, [0, 2]]
        rows.append((c, "cc 25/100", stability_case(path, f, cm)))
    k_min = min(r[2]["k"] for r in rows)
    mu_min = min(r[2]["mu"] for r in rows)
    return {"k_min": k_min, "mu_min": mu_min}, rows


def stability_table_lines(rows):
    """One '#' line a case; max |S12 S21| shows how far from unilateral it is."""
    lines = ["# code  case        K min     at GHz    mu min    at GHz  "
             "max|S11|  max|S22|  max|S12 S21|"]
    for c, case, r in rows:
        lines.append(f"# {c:4d}  {case:10s} {r['k']:9.4g} {r['f_k'] / 1e9:9.3f} "
                     f"{r['mu']:9.5g} {r['f_mu'] / 1e9:9.3f}  {r['s11']:8.5f}  "
                     f"{r['s22']:8.5f}  {r['loop']:12.3e}")
    return lines


# ---------------------------------------------------------------------------
# kick


def pp_detrended(t, x, t0, t1, path=None, name=""):
    """Peak-to-peak of x over [t0, t1] after a least-squares line is taken off.

    The waveform is resampled on a GRID step first, so that the fit is not
    weighted by the simulator's own step density.
    """
    if t[0] > t0 or t[-1] < t1:
        raise ReduceError(path, f"{name}: data {t[0] * 1e9:g} to {t[-1] * 1e9:g} ns "
                                f"does not cover the window {t0 * 1e9:g} to "
                                f"{t1 * 1e9:g} ns")
    g = np.linspace(t0, t1, int(round((t1 - t0) / GRID)) + 1)   # both ends, symmetric
    y = np.interp(g, t, x)
    u = g - g.mean()
    y = y - np.polyval(np.polyfit(u, y, 1), u)
    return float(y.max() - y.min())


def kick_case(path):
    """One kick file -> (rows of (signal, pp_early, pp_late, ratio), tank ratio)."""
    data = read_wrdata(path)
    t = data.require_scale("time")
    if len(t) < 2 or np.any(np.diff(t) <= 0):
        raise data.fail("time column is not increasing")
    rows = []
    for name in KICK_SIGNALS + ("tank",):
        x = data.real(name)
        e = pp_detrended(t, x, *EARLY, path=path, name=name)
        late = pp_detrended(t, x, *LATE, path=path, name=name)
        if name == "tank":
            if e < PP_FLOOR:
                raise data.fail(f"reference tank swings {e:.3g} V early: not kicked")
            tank = late / e
        else:
            rows.append((name, e, late, late / max(e, PP_FLOOR)))
    return rows, tank


def reduce_kick(folder, cases=KICK_CASES):
    """Run folder -> ({'ring_ratio_max', 'tank_ratio'}, table rows)."""
    table = []
    tanks = []
    for c, i in cases:
        path = os.path.join(folder, f"kick_c{c}_t{i}.txt")
        rows, tank = kick_case(path)
        tanks.append(tank)
        for name, e, late, r in rows:
            table.append((c, KICK_TERMS[i], name, e, late, r))
    worst = max(r[5] for r in table)
    return {"ring_ratio_max": worst, "tank_ratio": min(tanks)}, table


def kick_table_lines(table):
    lines = ["# code  cm term  signal   pp early V   pp late V    late/early"]
    for c, term, name, e, late, r in table:
        lines.append(f"# {c:4d}  {term:7s}  {name:6s} {e:12.4e} {late:12.4e} {r:12.4e}")
    return lines
