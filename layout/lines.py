# ------------------------------------------------------------------------------
# bomvar: a drawn line's series R and L, for the drawing scripts' wiring netlists
# ------------------------------------------------------------------------------
# Magic's capacitance-only extraction gives the lines no R and no L; the drawing scripts
# (bomvar_core.py, bomvar_buffer.py) write them from the drawn length and width. Per strip of
# length l, width w, thickness t, d from its return (the other side's line, which carries the
# opposite current), Grover's formulas:
#   L_self = 2e-7 l (ln(2 l / (w + t)) + 0.5),  M = 2e-7 l (ln(2 l / d) - 1 + d / l)  (H, m)
# and R = RSH l / w.
import math

RSH = {"M3": 0.088, "TM1": 0.018}   # ohm/sq, Magic's IHP extraction rules (typical)
THICK = {"M3": 0.49, "TM1": 2.0}      # um


def rl(lay, w, l, d):
    """Series R (ohm) and L (H) of a strip of width w and length l, d from its return (um)."""
    lm, wm, tm, dm = l * 1e-6, w * 1e-6, THICK[lay] * 1e-6, d * 1e-6
    lself = 2e-7 * lm * (math.log(2 * lm / (wm + tm)) + 0.5)
    mut = 2e-7 * lm * (math.log(2 * lm / dm) - 1 + dm / lm)
    return RSH[lay] * l / w, lself - mut
