# ------------------------------------------------------------------------------
# bomvar: a drawn line's series R and L, for the drawing scripts' wiring netlists
# ------------------------------------------------------------------------------
# Magic's capacitance-only extraction gives the lines no R and no L; the drawing scripts
# (bomvar_core.py, bomvar_buffer.py) write them from the drawn length and width. Per strip of
# length l, width w, thickness t, d from its return (the other side's line, which carries the
# opposite current), Grover's formulas for a straight bar and two parallel filaments, exact
# for any ratio of d to l (the long-line form ln(2 l / d) - 1 + d / l goes negative once d is
# about l, where the buffer's short lines are):
#   L_self = 2e-7 l (ln(2 l / (w + t)) + 0.5 + 0.2235 (w + t) / l)
#   M      = 2e-7 l (asinh(l / d) - sqrt(1 + (d / l)^2) + d / l)          (H, m)
# and R = RSH l / w. A loop's inductance L_self - M is positive for every strip drawn; a
# figure that is not stops the drawing.
import math

RSH = {"M3": 0.088, "TM1": 0.018}   # ohm/sq, Magic's IHP extraction rules (typical)
THICK = {"M3": 0.49, "TM1": 2.0}      # um


def rl(lay, w, l, d):
    """Series R (ohm) and L (H) of a strip of width w and length l, d from its return (um)."""
    if min(w, l, d) <= 0:
        raise ValueError(f"rl({lay!r}, {w}, {l}, {d}): width, length and distance must be positive")
    lm, wm, tm, dm = l * 1e-6, w * 1e-6, THICK[lay] * 1e-6, d * 1e-6
    lself = 2e-7 * lm * (math.log(2 * lm / (wm + tm)) + 0.5 + 0.2235 * (wm + tm) / lm)
    mut = 2e-7 * lm * (math.asinh(lm / dm) - math.sqrt(1 + (dm / lm) ** 2) + dm / lm)
    lh = lself - mut
    if not lh > 0:
        raise ValueError(f"rl({lay!r}, {w}, {l}, {d}): L = {lh:.3g} H is not positive")
    return RSH[lay] * l / w, lh
