# ------------------------------------------------------------------------------
# bomvar: the model's fit: block runs to the parameters of model/bomvar.va, and its figures
# ------------------------------------------------------------------------------
"""The model bench's fit (benches/model/model.py runs it; bomvar design (doc/design.md), 7).

Block run 1, the front (front.sp), is driven by 1 V behind 50 ohm at rfin and loaded at cp,
cn by the buffer's input admittance; block run 2, the buffer (buffer.sp), is driven by 1 V at
cp alone, then at cn alone, into a floating 100 ohm. With a1 = 1 / (2 sqrt(50)) and
b2 = v(outp,outn) / sqrt(100):

    S21_k  = sqrt(2) (a_p v_cp,k + a_n v_cn,k)            cascade_s21
    a2     = |a_p - a_n| / 2                              the buffer's differential gain
    h_k    = |S21_k| / (sqrt(2) a2)                       the buffer's input per source volt
    load   = y_self = (y11 + y22) / 2, y_mut = (y12 + y21) / 2: per side y_self + y_mut to
             ground, -y_mut from cp to cn                 front_load

Each DC sweep (x, y) is fitted by the one curve the model uses,

    rapp3(x; v, p, e) = x (1 + e x^2) / (1 + (x / v)^(2 p))^(1 / (2 p))

after y is taken about its value at x = 0 and divided by its slope g0 there: v is the clip,
p the knee's sharpness, e a third-order term (an untailed pair expands before it clips).
The buffer's clip is an output current limit (a sink's whole current in the load). Its DC
sweep (bufdc.sp) loads the followers with R = Re(Z_L), the differential resistance that the
step-up, the fine stage, the coil and the 100 ohm port present at the cell's outputs at
24 GHz (emitter_load, from block run 2), so the sweep's clip |g0| v in volts is a current
|g0| v / R; referred to the buffer's input at 24 GHz through y_t, the differential current
into that load per volt of v(cp,cn), the clip is |g0| v / (R |y_t|) (clip_at_rf). The fine
stage's loss comes after it, in a2.
The compression figure is taken from the compiled model's tones: the fundamental of
v(outp,outn) over whole periods (fundamental), and the input power at which the gain has
fallen 1 dB below its small-signal value (p1db_dbm).

Every function raises ModelFitError (a ReduceError) on input it can't fit: too few points,
a sweep not increasing, a flat or non-finite curve, a gain that never falls by 1 dB.
"""

from __future__ import annotations

import math

import numpy as np

from .errors import ReduceError
from .wrdata import read_wrdata

F0 = 24e9
W0 = 2.0 * math.pi * F0
Z_IN = 50.0
Z_OUT = 100.0
N_CODES = 6


class ModelFitError(ReduceError):
    """A block run's output the fit can't use; str() names the file or input."""


# ---------------------------------------------------------------------------
# the linear part


def cascade_s21(v_cp, v_cn, a_p, a_n):
    """S21 of the front (v_cp, v_cn per volt behind 50 ohm) into the buffer (a_p, a_n)."""
    return math.sqrt(2.0) * (a_p * np.asarray(v_cp) + a_n * np.asarray(v_cn))


def buffer_gain(a_p, a_n) -> float:
    """The buffer's differential gain into 100 ohm, |a_p - a_n| / 2."""
    return float(abs(a_p - a_n) / 2.0)


def front_load(y11, y21, y12, y22, w0=W0) -> dict:
    """The buffer's input as the front's load: per side (ybg, cbg) to ground, (yxg, cxg)
    from cp to cn, each a conductance and a capacitance at w0 (either may be negative)."""
    vals = [complex(y) for y in (y11, y21, y12, y22)]
    if not all(math.isfinite(v.real) and math.isfinite(v.imag) for v in vals):
        raise ModelFitError("buffer admittance", "not finite")
    y11, y21, y12, y22 = vals
    y_self, y_mut = (y11 + y22) / 2.0, (y12 + y21) / 2.0
    g, x = y_self + y_mut, -y_mut
    return {"ybg": g.real, "cbg": g.imag / w0, "yxg": x.real, "cxg": x.imag / w0}


def buffer_block(path_p, path_n) -> dict:
    """Block run 2's two files -> a_p, a_n and the admittances y11, y21, y12, y22."""
    dp, dn = read_wrdata(path_p), read_wrdata(path_n)
    out = {}
    for d, drive in ((dp, "p"), (dn, "n")):
        i = d.row_near(F0)
        out[f"a_{drive}"] = complex(d.complex("vod")[i])
        icp, icn = complex(d.complex("icp")[i]), complex(d.complex("icn")[i])
        if drive == "p":
            out["y11"], out["y21"] = icp, icn
        else:
            out["y12"], out["y22"] = icp, icn
    if abs(out["a_p"] - out["a_n"]) == 0.0:
        raise ModelFitError(path_p, "the buffer has no differential gain")
    return out


def front_block(path, vectors=("v(cp)", "v(cn)", "vd_in")) -> dict:
    """Block run 1's file of one code -> v_cp, v_cn and the pair's drive vd_in, at F0."""
    d = read_wrdata(path)
    i = d.row_near(F0)
    return {name: complex(d.complex(name)[i]) for name in vectors}


def s21_of(path) -> complex:
    """S21 at F0 of an sp file (the whole macro's, or the compiled model's)."""
    d = read_wrdata(path)
    return complex(d.complex("s_2_1")[d.row_near(F0)])


# ---------------------------------------------------------------------------
# the compression curve


def rapp3(x, v, p, e=0.0):
    """x (1 + e x^2) / (1 + (x / v)^(2 p))^(1 / (2 p)): unit slope at 0, clip near +-v."""
    x = np.asarray(x, dtype=float)
    return x * (1.0 + e * x * x) / (1.0 + (x * x / (v * v)) ** p) ** (0.5 / p)


def _curve(x, y, where):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape:
        raise ModelFitError(where, "sweep and curve differ in length")
    if len(x) < 9:
        raise ModelFitError(where, f"{len(x)} points, need at least 9")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ModelFitError(where, "a point is not finite")
    if np.any(np.diff(x) <= 0):
        raise ModelFitError(where, "the sweep is not increasing")
    if not (x[0] < 0 < x[-1]):
        raise ModelFitError(where, "the sweep does not cross 0")
    return x, y


def small_signal(x, y, where="curve"):
    """(y0, g0): the curve's value and slope at x = 0, from a line through the points within
    a tenth of the sweep's half-width (at least three)."""
    x, y = _curve(x, y, where)
    half = min(-x[0], x[-1])
    near = np.abs(x) <= 0.1 * half
    if near.sum() < 3:
        near = np.argsort(np.abs(x))[:3]
    g0, y0 = np.polyfit(x[near], y[near], 1)
    if not (abs(g0) > 0 and math.isfinite(g0)):
        raise ModelFitError(where, "the curve is flat at 0")
    return float(y0), float(g0)


def fit_compression(x, y, where="curve"):
    """Fit rapp3 to a DC sweep. Returns dict(g0, y0, vsat, pw, e, rms): y ~ y0 + g0
    rapp3(x; vsat, pw, e), rms the residual in units of x. A grid over (vsat, pw) with e from
    linear least squares at each node, then a finer grid about the best node."""
    x, y = _curve(x, y, where)
    y0, g0 = small_signal(x, y, where)
    z = (y - y0) / g0                       # unit slope at 0, in units of x
    span = float(np.max(np.abs(x)))
    best = None

    def score(v, p):
        base = rapp3(x, v, p)
        basis = base * x * x                # d rapp3 / d e
        den = float(basis @ basis)
        e = float(basis @ (z - base)) / den if den > 0 else 0.0
        r = z - base - e * basis
        return float(np.sqrt(np.mean(r * r))), e

    v_lo, v_hi, p_lo, p_hi = 0.01 * span, 30.0 * span, 0.5, 8.0
    vs = np.logspace(np.log10(v_lo), np.log10(v_hi), 71)
    ps = np.logspace(np.log10(p_lo), np.log10(p_hi), 25)
    for v in vs:
        for p in ps:
            rms, e = score(v, p)
            if best is None or rms < best[0]:
                best = (rms, v, p, e)
    for _ in range(3):                      # refine about the best node
        _, v_b, p_b, _ = best
        for v in np.clip(v_b * np.linspace(0.9, 1.1, 21), v_lo, v_hi):
            for p in np.clip(p_b * np.linspace(0.85, 1.15, 21), p_lo, p_hi):
                rms, e = score(v, p)
                if rms < best[0]:
                    best = (rms, v, p, e)
    rms, v, p, e = best
    return {"g0": g0, "y0": y0, "vsat": float(v), "pw": float(p), "e": float(e), "rms": rms}


def emitter_load(path_p, path_n) -> dict:
    """Block run 2's two files at fine 0 -> the load at the buffer cell's outputs at F0.

    Each file holds ve, v(op,on) at the cell's outputs (the DC blocks' far plates), and ie,
    the differential current out of them, (i_out,p - i_out,n) / 2, per volt at cp (the p
    file) or cn (the n file). For a differential drive of 1 V, v(cp,cn) = 1: ve and ie are
    half the p file's less the n file's. Returns z (ve / ie, ohm), r = Re z and y_t = ie
    (A per volt of v(cp,cn))."""
    dp, dn = read_wrdata(path_p), read_wrdata(path_n)
    ip, i_n = dp.row_near(F0), dn.row_near(F0)
    ve = (complex(dp.complex("ve")[ip]) - complex(dn.complex("ve")[i_n])) / 2.0
    ie = (complex(dp.complex("ie")[ip]) - complex(dn.complex("ie")[i_n])) / 2.0
    for name, v in (("ve", ve), ("ie", ie)):
        if not (math.isfinite(v.real) and math.isfinite(v.imag)):
            raise ModelFitError(path_p, f"{name} is not finite")
    if ie == 0:
        raise ModelFitError(path_p, "no differential current into the buffer's load")
    z = ve / ie
    if not z.real > 0:
        raise ModelFitError(path_p, f"the buffer's load has no positive resistance ({z:.4g} ohm)")
    return {"z": z, "r": float(z.real), "y_t": ie}


def clip_at_rf(fit, r_load, y_t) -> float:
    """The buffer's clip referred to its input at 24 GHz: the DC sweep's clip in output volts,
    |g0| vsat, into r_load, is a current |g0| vsat / r_load (the follower clips where a sink's
    whole current is in the load); at 24 GHz that current takes 1 / |y_t| of input."""
    if not (r_load > 0 and math.isfinite(r_load)):
        raise ModelFitError("buffer", f"load resistance {r_load}")
    if not (abs(y_t) > 0 and math.isfinite(abs(y_t))):
        raise ModelFitError("buffer", f"24 GHz transadmittance {y_t}")
    return float(abs(fit["g0"]) * fit["vsat"] / r_load / abs(y_t))


# ---------------------------------------------------------------------------
# the compression figure, from the compiled model's tones


def fundamental(t, v, f0=F0, periods=8) -> float:
    """Amplitude of the f0 component of v(t) over the last whole `periods` periods."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or len(t) < 16:
        raise ModelFitError("tone", "too few points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ModelFitError("tone", "a point is not finite")
    t_end = t[-1]
    t_start = t_end - periods / f0
    if t_start < t[0] - 1e-15:
        raise ModelFitError("tone", f"the run is shorter than {periods} periods")
    # uniform resampling of the window, then a one-bin DFT
    n = 64 * periods
    tu = t_start + np.arange(n) * (t_end - t_start) / n
    vu = np.interp(tu, t, v)
    ph = 2.0 * math.pi * f0 * tu
    return float(2.0 * abs(np.mean(vu * np.exp(-1j * ph))))


def p1db_dbm(pin_dbm, gain_db):
    """The input power at which gain_db has fallen 1 dB below its value at the lowest power,
    by linear interpolation between the sweep's points."""
    pin = np.asarray(pin_dbm, dtype=float)
    g = np.asarray(gain_db, dtype=float)
    if pin.shape != g.shape or len(pin) < 3:
        raise ModelFitError("tones", "need at least three powers")
    if not (np.all(np.isfinite(pin)) and np.all(np.isfinite(g))):
        raise ModelFitError("tones", "a gain is not finite")
    if np.any(np.diff(pin) <= 0):
        raise ModelFitError("tones", "the powers are not increasing")
    drop = g[0] - g
    over = np.flatnonzero(drop >= 1.0)
    if len(over) == 0:
        raise ModelFitError("tones", f"the gain never falls by 1 dB up to {pin[-1]:g} dBm "
                                     f"(least {g.min() - g[0]:+.3f} dB)")
    i = int(over[0])                        # > 0, since drop[0] = 0
    f = (1.0 - drop[i - 1]) / (drop[i] - drop[i - 1])
    return float(pin[i - 1] + f * (pin[i] - pin[i - 1]))


def available_dbm(amplitude, z0=Z_IN) -> float:
    """Available power of a sine of this peak EMF behind z0, in dBm."""
    return float(10.0 * math.log10(amplitude ** 2 / (8.0 * z0) / 1e-3))
