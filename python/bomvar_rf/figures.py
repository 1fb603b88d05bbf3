# ------------------------------------------------------------------------------
# bomvar: the codes, noise and steps reductions
# ------------------------------------------------------------------------------
"""Reductions: the benches' files in a run folder -> the sign-off figures.

codes   codes_c0.txt .. codes_c5.txt, sp at 23, 24 and 25 GHz, two-port
        (rfin 50 ohm, floating differential output 100 ohm), code 0 = most gain
        s21_db_ck    = 20 log10 |S21_k|                         at 24 GHz
        phase_deg_ck = arg(S21_k / S21_0), unwrapped over k = 0..5
        s11_db_ck    = 20 log10 |S11_k|
        s21_max_db   = s21_db_c0
        step_k       = s21_db_c(k-1) - s21_db_ck,  k = 1..5  -> step_min_db, step_max_db
        range_db     = s21_db_c0 - s21_db_c5
        phase_spread_deg = max - min of phase_deg_ck (code 0, at 0, included)
        s11_max_db   = max of s11_db_ck
        s22_db_ck    = 20 log10 |S22_k| (the floating output at 100 ohm), at 24 GHz
        s22_max_db   = max of s22_db_ck
spirals codes_llo_cK.txt / codes_lhi_cK.txt (the spirals bench) and noise_llo.txt /
        noise_lhi.txt (noise --spirals), every spiral's L and own C 10 % low / high:
        s21_max_db, step_min_db, step_max_db, range_db, phase_spread_deg, and nf_db, with
        the suffix _llo / _lhi
noise   noise.txt, .noise at 24 GHz, source Rs and terminations noiseless
        F = 1 + inoise^2 / (4 k T0 Rs), T0 = 290 K  -> nf_db = 10 log10 F
steps   steps_c0.txt .. steps_c5.txt, .ac at 24 GHz, complex vd = v(outp) - v(outn)
        step_k_db = 20 log10 |vd_(k-1) / vd_k|,  k = 1..5
word    word_cK_fJ.txt (code K, fine J, 0..5 each), two-port as codes; setting g = 6 K + J
        s21_db_g, all at 24 GHz; fine steps within a code (J to J+1)
        -> fine_step_min_db, fine_step_max_db; the fine total F5 of each code (J 0 to 5)
        -> fine_total_min_db, fine_total_max_db; every word step g to g+1
        -> word_step_min_db, word_step_max_db; the phase relative to g = 0, unwrapped over
        g -> word_phase_spread_deg; word_s11_max_db, word_s22_max_db over the 36

The phase unwrap: each code's phase relative to code 0 is first taken in
(-180, 180], then walked from code 0 to code 5 so that no step between
neighbouring codes exceeds 180 degrees.  A phase that drifts across +-180
then reads, say, 181 and not -179, and the spread is not inflated by 360.
(Neighbouring codes more than 180 degrees apart cannot be told from this.)

Every function raises ReduceError naming the file on a fault; none returns a
default for a figure it could not compute.
"""

from __future__ import annotations

import os

import numpy as np

from .errors import ReduceError
from .sparams import check_not_swapped, network_from_wrdata, port_count, s_at
from .wrdata import read_wrdata

F0 = 24e9                     # the figures' frequency
F_TABLE = (23e9, 24e9, 25e9)  # rows every codes file must hold
SPIRAL_TOLERANCES = ("llo", "lhi")  # every spiral's L and own C 10 % low, 10 % high
SPIRAL_CODES_FIGURES = ("s21_max_db", "step_min_db", "step_max_db", "range_db",
                        "phase_spread_deg")
N_CODES = 6
K_BOLTZMANN = 1.380649e-23    # J/K, exact (SI 2019)
T0 = 290.0                    # K, the noise-figure reference temperature


def db20(x) -> float:
    return float(20.0 * np.log10(np.abs(x)))


def relative_phase_deg(s21) -> np.ndarray:
    """Phase of each S21 relative to the first, unwrapped over the sequence."""
    s21 = np.asarray(s21, dtype=complex)
    rel = np.angle(s21 / s21[0])          # (-pi, pi], code 0 exactly 0
    return np.degrees(np.unwrap(rel))


def step_db(gain_db) -> np.ndarray:
    """Steps between neighbouring codes: g[k-1] - g[k], k = 1..n-1."""
    g = np.asarray(gain_db, dtype=float)
    return g[:-1] - g[1:]


def nf_db(inoise, rs: float = 50.0, t0: float = T0) -> float:
    """Noise figure from the input-referred noise voltage density.

    inoise (V/sqrt(Hz)) is ngspice's inoise_spectrum with the source resistance
    rs itself noiseless, so inoise^2 is the added noise referred to the source
    and F = 1 + inoise^2 / (4 k T0 rs).
    """
    return float(10.0 * np.log10(1.0 + inoise ** 2 / (4.0 * K_BOLTZMANN * t0 * rs)))


# ---------------------------------------------------------------------------
# codes


def codes_path(folder, k, stem="codes"):
    return os.path.join(folder, f"{stem}_c{k}.txt")


def load_code_network(path):
    """One codes file -> its two-port Network, after the checks on its form."""
    data = read_wrdata(path)
    data.require_scale("frequency")
    n = port_count(data)
    if n != 2:
        raise data.fail(f"{n}-port file; codes expects the two-port (rfin, "
                        f"floating 100 ohm output). Convert a three-port with "
                        f"three_port_to_diff first")
    for f in F_TABLE:
        data.row_near(f)
    return network_from_wrdata(data)


def checked_s_at_f0(net, path):
    """The two-port's S matrix at 24 GHz, after the checks every codes-like file must pass:
    not swapped, S21 not zero (a deck not wired), S11 and S22 not exactly zero (their dB
    figures would be -inf)."""
    check_not_swapped(net, F0, path=path)
    s = s_at(net, F0, path=path)
    if s[1, 0] == 0:
        raise ReduceError(path, "S21 is exactly zero at 24 GHz: no signal "
                                "path (deck not wired?)")
    for name, value in (("S11", s[0, 0]), ("S22", s[1, 1])):
        if value == 0:
            raise ReduceError(path, f"{name} is exactly zero at 24 GHz: its dB "
                                    f"figure would be -inf (ideal match in the deck?)")
    return s


def codes_figures(nets, paths=None):
    """Six two-port Networks (codes 0..5) -> (figures, table rows).

    figures is an ordered dict name -> float; table rows are tuples
    (code, s21_db, phase_deg, s11_db, s22_db, s21_db_23g, s21_db_25g).
    """
    if len(nets) != N_CODES:
        raise ValueError(f"codes_figures: {len(nets)} networks, need {N_CODES}")
    paths = list(paths) if paths is not None else [n.name for n in nets]
    s21, s11, s22, s21_lo, s21_hi = [], [], [], [], []
    for net, path in zip(nets, paths):
        s = checked_s_at_f0(net, path)
        s21.append(s[1, 0])
        s11.append(s[0, 0])
        s22.append(s[1, 1])
        s21_lo.append(s_at(net, F_TABLE[0], path=path)[1, 0])
        s21_hi.append(s_at(net, F_TABLE[2], path=path)[1, 0])

    g = [db20(x) for x in s21]
    r = [db20(x) for x in s11]
    r2 = [db20(x) for x in s22]
    ph = relative_phase_deg(s21)
    st = step_db(g)

    fig = {
        "s21_max_db": g[0],
        "step_min_db": float(st.min()),
        "step_max_db": float(st.max()),
        "range_db": g[0] - g[-1],
        "phase_spread_deg": float(ph.max() - ph.min()),
        "s11_max_db": max(r),
        "s22_max_db": max(r2),
    }
    for k in range(N_CODES):
        fig[f"s21_db_c{k}"] = g[k]
    for k in range(N_CODES):
        fig[f"phase_deg_c{k}"] = float(ph[k])
    for k in range(N_CODES):
        fig[f"s11_db_c{k}"] = r[k]
    for k in range(N_CODES):
        fig[f"s22_db_c{k}"] = r2[k]
    table = [(k, g[k], float(ph[k]), r[k], r2[k], db20(s21_lo[k]), db20(s21_hi[k]))
             for k in range(N_CODES)]
    return fig, table


def reduce_codes(folder, stem="codes"):
    paths = [codes_path(folder, k, stem) for k in range(N_CODES)]
    nets = [load_code_network(p) for p in paths]
    return codes_figures(nets, paths)


def _t(x):
    """A table number: rounded for print, and never shown as -0."""
    return round(x, 3) + 0.0


CODES_ROW_FIGURES = ("s21_max_db", "step_min_db", "step_max_db", "range_db",
                     "phase_spread_deg", "s11_max_db", "s22_max_db")


def codes_table_lines(table):
    """One '#' line a code: S21, phase relative to code 0, S11, S22, the step to the next
    code (none after the last) and S21 at 23 and 25 GHz."""
    lines = ["# code   S21 dB   phase deg   S11 dB   S22 dB   step to next dB   S21 dB 23 GHz"
             "   S21 dB 25 GHz"]
    for i, (k, g, ph, r, r2, lo, hi) in enumerate(table):
        step = f"{_t(g - table[i + 1][1]):17.3f}" if i + 1 < len(table) else f"{'-':>17s}"
        lines.append(f"# {k:4d} {_t(g):8.3f} {_t(ph):11.3f} {_t(r):8.3f} {_t(r2):8.3f} {step} "
                     f"{_t(lo):15.3f} {_t(hi):15.3f}")
    return lines


# ---------------------------------------------------------------------------
# word

N_FINE = 6
WORD_ROW_FIGURES = ("fine_step_min_db", "fine_step_max_db", "fine_total_min_db",
                    "fine_total_max_db", "word_step_min_db", "word_step_max_db",
                    "word_phase_spread_deg", "word_s11_max_db", "word_s22_max_db")


def word_path(folder, k, j):
    return os.path.join(folder, f"word_c{k}_f{j}.txt")


def reduce_word(folder):
    """word_c0_f0.txt .. word_c5_f5.txt -> (figures, table rows).

    Table rows: (setting, code, fine, s21_db, phase_deg, s11_db, s22_db), in setting order."""
    s21, s11, s22, where = [], [], [], []
    for k in range(N_CODES):
        for j in range(N_FINE):
            path = word_path(folder, k, j)
            s = checked_s_at_f0(load_code_network(path), path)
            s21.append(s[1, 0])
            s11.append(s[0, 0])
            s22.append(s[1, 1])
            where.append((k, j))
    g = np.array([db20(x) for x in s21])
    ph = relative_phase_deg(s21)
    r = [db20(x) for x in s11]
    r2 = [db20(x) for x in s22]
    by_code = g.reshape(N_CODES, N_FINE)
    fine_steps = (by_code[:, :-1] - by_code[:, 1:]).ravel()
    totals = by_code[:, 0] - by_code[:, -1]
    word_steps = step_db(g)
    fig = {
        "fine_step_min_db": float(fine_steps.min()),
        "fine_step_max_db": float(fine_steps.max()),
        "fine_total_min_db": float(totals.min()),
        "fine_total_max_db": float(totals.max()),
        "word_step_min_db": float(word_steps.min()),
        "word_step_max_db": float(word_steps.max()),
        "word_phase_spread_deg": float(ph.max() - ph.min()),
        "word_s11_max_db": max(r),
        "word_s22_max_db": max(r2),
    }
    table = [(i, k, j, float(g[i]), float(ph[i]), r[i], r2[i]) for i, (k, j) in enumerate(where)]
    return fig, table


def word_table_lines(table):
    """One '#' line a setting: S21, phase relative to setting 0, S11, S22 and the step to
    the next setting."""
    lines = ["# setting code fine   S21 dB   phase deg   S11 dB   S22 dB   step to next dB"]
    for i, (n, k, j, g, ph, r, r2) in enumerate(table):
        step = f"{_t(g - table[i + 1][3]):17.3f}" if i + 1 < len(table) else f"{'-':>17s}"
        lines.append(f"# {n:7d} {k:4d} {j:4d} {_t(g):8.3f} {_t(ph):11.3f} {_t(r):8.3f} "
                     f"{_t(r2):8.3f} {step}")
    return lines


# ---------------------------------------------------------------------------
# noise


def reduce_noise(folder, rs: float = 50.0, name: str = "noise.txt"):
    """noise.txt (or name) -> ({'nf_db': ...}, table rows)."""
    if not (np.isfinite(rs) and rs > 0):
        raise ReduceError("--rs", f"source resistance {rs} must be a positive number")
    path = os.path.join(folder, name)
    data = read_wrdata(path)
    data.require_scale("frequency")
    inoise = data.real("inoise_spectrum")
    onoise = data.real("onoise_spectrum")
    i = data.row_near(F0)
    if inoise[i] <= 0 or onoise[i] <= 0:
        raise data.fail(f"inoise {inoise[i]:g}, onoise {onoise[i]:g} V/sqrt(Hz) "
                        f"at 24 GHz: a noise density must be above zero "
                        f"(deck all noiseless?)")
    nf = nf_db(inoise[i], rs)
    return {"nf_db": nf}, [(data.scale[i], inoise[i], onoise[i], rs, nf)]


def noise_table_lines(table):
    lines = ["# f GHz   inoise V/rtHz   onoise V/rtHz   Rs ohm   NF dB"]
    for f, vi, vo, rs, nf in table:
        lines.append(f"# {f / 1e9:6.3f} {vi:15.6e} {vo:15.6e} {rs:8.2f} {_t(nf):7.3f}")
    return lines


# ---------------------------------------------------------------------------
# steps


def reduce_steps(folder):
    """steps_c0..c5.txt -> ({'step1_db'..'step5_db'}, table rows)."""
    vd = []
    for k in range(N_CODES):
        path = os.path.join(folder, f"steps_c{k}.txt")
        data = read_wrdata(path)
        data.require_scale("frequency")
        v = data.complex("vd")[data.row_near(F0)]
        if v == 0:
            raise data.fail("vd is exactly zero at 24 GHz: no signal path")
        vd.append(v)
    g = [db20(v) for v in vd]
    st = step_db(g)
    fig = {f"step{k}_db": float(st[k - 1]) for k in range(1, N_CODES)}
    ph = relative_phase_deg(vd)
    return fig, [(k, g[k], float(ph[k])) for k in range(N_CODES)]


def steps_table_lines(table):
    lines = ["# code   |vd| dBV   phase deg"]
    for k, g, ph in table:
        lines.append(f"# {k:4d} {_t(g):10.3f} {_t(ph):11.3f}")
    return lines


def reduce_spirals(what, folder, rs: float = 50.0):
    """The spirals' tolerance runs of the codes or noise bench -> figures with the suffixes
    _llo and _lhi (SPIRAL_CODES_FIGURES for codes, nf_db for noise)."""
    fig = {}
    for tol in SPIRAL_TOLERANCES:
        if what == "codes":
            got, _ = reduce_codes(folder, stem=f"codes_{tol}")
            fig |= {f"{k}_{tol}": got[k] for k in SPIRAL_CODES_FIGURES}
        elif what == "noise":
            got, _ = reduce_noise(folder, rs, name=f"noise_{tol}.txt")
            fig[f"nf_db_{tol}"] = got["nf_db"]
        else:
            raise ValueError(f"--spirals applies to codes and noise, not {what}")
    return fig
