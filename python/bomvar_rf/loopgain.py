# ------------------------------------------------------------------------------
# bomvar: loop gain from a double-injection probe, and its margins
# ------------------------------------------------------------------------------
"""Loop gain T from Middlebrook's double injection, taken with Tian's probe, and its margins.

The probe sits at one point of the loop, between the side that the loop drives (a) and the
side that drives the loop's input (b): a voltage source v(a) - v(b) = vz in series, which
breaks no DC path, and a current source iz into b. Two AC runs:

    run V (vz = 1, iz = 0):   vb = v(b),  jv = i(probe) from a to b
    run I (vz = 0, iz = 1):   vb = v(b),  ji = i(probe) from a to b

    Tv = -v(a) / v(b) = -(vb_V + 1) / vb_V          voltage injection ratio
    Ti = -ji / (ji + 1)                              current injection ratio
    T  = (Tv Ti - 1) / (Tv + Ti + 2)                 Middlebrook, exact for any loading

T is positive at low frequency for negative feedback, and the closed loop's denominator is
1 + T. The phase margin is 180 deg plus the phase of T where |T| falls through 1.
"""

from __future__ import annotations

import math

import numpy as np


class LoopError(Exception):
    """The probe's data can't give a loop gain or a margin."""


def tian_loop_gain(vb_v, jv, vb_i, ji):
    """T per frequency from the two runs' probe readings (complex arrays of equal length).
    jv, the probe current in run V, is not needed by the formula and is checked only for
    shape; it is taken so that a caller passes all four readings of the probe."""
    arrays = [np.asarray(x, dtype=complex) for x in (vb_v, jv, vb_i, ji)]
    n = len(arrays[0])
    if n == 0 or any(len(a) != n for a in arrays):
        raise LoopError("the probe's four readings differ in length or are empty")
    if not all(np.all(np.isfinite(a)) for a in arrays):
        raise LoopError("a probe reading is not a finite number")
    vb_v, _, _, ji = arrays
    if np.any(vb_v == 0) or np.any(ji == -1):
        raise LoopError("a probe reading makes an injection ratio infinite")
    tv = -(vb_v + 1.0) / vb_v
    ti = -ji / (ji + 1.0)
    den = tv + ti + 2.0
    if np.any(den == 0):
        raise LoopError("the injection ratios give no loop gain (Tv + Ti + 2 = 0)")
    return (tv * ti - 1.0) / den


def margins(freq, t):
    """Margins of T over an increasing frequency grid:

        dc_db     |T| at the first point, dB
        fc_hz     where |T| first falls through 1 (log-interpolated)
        pm_deg    180 + phase of T there (phase unwrapped from the first point, which
                  must lie within 90 deg of 0: the loop's feedback is negative)
        gm_db     -|T| in dB where the phase first reaches -180 deg after fc; inf if never
    Raises LoopError when |T| starts at or below 1 or never falls through 1."""
    f = np.asarray(freq, dtype=float)
    t = np.asarray(t, dtype=complex)
    if len(f) < 2 or len(f) != len(t) or np.any(np.diff(f) <= 0):
        raise LoopError("the frequency grid is short, unequal to T, or not increasing")
    mag = np.abs(t)
    if not np.all(np.isfinite(mag)) or np.any(mag == 0):
        raise LoopError("T is not finite and non-zero at every point")
    mag_db = 20 * np.log10(mag)
    phase = np.degrees(np.unwrap(np.angle(t)))
    if abs(phase[0]) > 90:
        raise LoopError(f"T's phase at {f[0]:.3g} Hz is {phase[0]:.1f} deg: "
                        f"the feedback is not negative there")
    if mag_db[0] <= 0:
        raise LoopError(f"|T| is {mag_db[0]:.2f} dB at {f[0]:.3g} Hz: no loop gain to cross")
    below = np.nonzero(mag_db <= 0)[0]
    if len(below) == 0:
        raise LoopError(f"|T| never falls through 1 up to {f[-1]:.3g} Hz")
    k = below[0]
    lf = np.log10(f)
    x = mag_db[k - 1] / (mag_db[k - 1] - mag_db[k])
    fc = 10 ** (lf[k - 1] + x * (lf[k] - lf[k - 1]))
    pm = 180.0 + phase[k - 1] + x * (phase[k] - phase[k - 1])
    gm = math.inf
    after = np.nonzero(phase[k:] <= -180.0)[0]
    if len(after):
        j = k + after[0]
        if j > 0 and phase[j - 1] > -180.0:
            y = (phase[j - 1] + 180.0) / (phase[j - 1] - phase[j])
            gm = -(mag_db[j - 1] + y * (mag_db[j] - mag_db[j - 1]))
        else:
            gm = -mag_db[j]
    return {"dc_db": float(mag_db[0]), "fc_hz": float(fc), "pm_deg": float(pm),
            "gm_db": float(gm)}
