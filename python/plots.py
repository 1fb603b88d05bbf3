#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# bomvar: the datasheet's S21 plot, drawn from the plots bench's run (make plots)
# ------------------------------------------------------------------------------
"""python3 python/plots.py --dir RUN_FOLDER --out docs/s21.png [--run WORDS]

RUN_FOLDER is the plots bench's run at one corner (plot_s21_c0.txt .. c5.txt,
ngspice wrdata of an sp analysis, benches/plot_s21.sp). Draws |S21| in dB and
the phase of S21 in degrees against frequency, one curve a code, with the
24 GHz line marked; the phase is unwrapped over frequency, so the curves'
spacing at 24 GHz is the phase spread that the codes bench reduces.
"""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from bomvar_rf.errors import ReduceError  # noqa: E402
from bomvar_rf.sparams import network_from_wrdata  # noqa: E402

CODES = range(6)
UNITS = (28, 20, 14, 10, 7, 5)  # units on the signal path per code (bomvar design, 3)


def s21_curves(folder):
    """{code: (frequency in GHz, |S21| in dB, unwrapped phase of S21 in degrees)}."""
    curves = {}
    for k in CODES:
        path = os.path.join(folder, f"plot_s21_c{k}.txt")
        if not os.path.exists(path):
            raise ReduceError(path, "missing; run the plots bench first (make plots)")
        ntwk = network_from_wrdata(path)
        s21 = ntwk.s[:, 1, 0]
        f_ghz = ntwk.f / 1e9
        curves[k] = (f_ghz, 20 * np.log10(np.abs(s21)), np.degrees(np.unwrap(np.angle(s21))))
    return curves


def draw(curves, out, run):
    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 6.0), dpi=90)
    for k, (f, mag, phase) in curves.items():
        label = f"code {k} ({UNITS[k]} units)"
        top.plot(f, mag, lw=1.2, label=label)
        bottom.plot(f, phase, lw=1.2, label=label)
    for axis in (top, bottom):
        axis.axvline(24.0, color="0.5", lw=0.8, ls="--")
        axis.grid(True, lw=0.4, color="0.85")
    top.set_ylabel("|S21| (dB)")
    bottom.set_ylabel("phase of S21 (deg)")
    bottom.set_xlabel("frequency (GHz)")
    top.legend(fontsize=7, ncol=2, loc="lower center")
    top.set_title(f"bomvar S21 per gain code ({run})", fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=90)
    plt.close(fig)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--dir", required=True, help="the plots bench's run folder at one corner")
    parser.add_argument("--out", required=True, help="the PNG to write")
    parser.add_argument("--run", default="signoff sim, plots bench, tt",
                        help="words naming the run, printed in the title")
    args = parser.parse_args(argv)
    try:
        curves = s21_curves(args.dir)
    except ReduceError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    draw(curves, args.out, args.run)
    print(f"wrote {args.out} ({os.path.getsize(args.out)} bytes)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
