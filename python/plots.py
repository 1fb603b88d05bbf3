#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# bomvar: the datasheet's S21 plot, drawn from the plots bench's run (make plots)
# ------------------------------------------------------------------------------
"""python3 python/plots.py --dir RUN_FOLDER --out doc/s21.png [--run WORDS]
       [--codechange RUN_FOLDER --codechange-out doc/codechange.png]
       [--word RUN_FOLDER --word-out doc/word.png]

RUN_FOLDER is the plots bench's run at one corner (plot_s21_c0.txt .. c5.txt,
ngspice wrdata of an sp analysis, benches/plot_s21.sp). Draws |S21| in dB and
the phase of S21 in degrees against frequency, one curve a code, with the
24 GHz line marked; the phase is unwrapped over frequency. A third panel
shows each code's phase less code 0's: its spread at 24 GHz is the phase
spread that the codes bench reduces.

With --codechange, also draws the code-change bench's run (codechange.txt,
benches/switch_tran.sp): the gain proxy (the share of the input current that
reaches the signal cascodes, in dB), vb_on and vb_off less their values before
the first strobe, and the input devices' Vce, against time.

With --word, also draws the whole macro's run of the 36 settings (word_cK_fJ.txt, the model bench's benches/model/macro.sp): S21 in dB
and its phase relative to setting 0 at 24 GHz against the gain setting g = 6 code + fine.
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
from bomvar_rf.wrdata import read_wrdata  # noqa: E402
from bomvar_rf.figures import reduce_word  # noqa: E402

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
    fig, (top, middle, bottom) = plt.subplots(3, 1, sharex=True, figsize=(6.4, 7.6), dpi=80,
                                              gridspec_kw={"height_ratios": (3, 2, 2)})
    reference = curves[0][2]
    for k, (f, mag, phase) in curves.items():
        label = f"code {k} ({UNITS[k]} units)"
        top.plot(f, mag, lw=1.2, label=label)
        middle.plot(f, phase, lw=1.2, label=label)
        bottom.plot(f, phase - reference, lw=1.2, label=label)
    for axis in (top, middle, bottom):
        axis.axvline(24.0, color="0.5", lw=0.8, ls="--")
        axis.grid(True, lw=0.4, color="0.85")
    top.set_ylabel("|S21| (dB)")
    middle.set_ylabel("phase of S21 (deg)")
    bottom.set_ylabel("phase less code 0's (deg)")
    bottom.set_xlabel("frequency (GHz)")
    top.legend(fontsize=7, ncol=1, loc="upper left")
    top.set_title(f"bomvar S21 per gain code\n({run})", fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=80, pil_kwargs={"optimize": True})
    plt.close(fig)


def draw_codechange(folder, out, run):
    path = os.path.join(folder, "codechange.txt")
    if not os.path.exists(path):
        raise ReduceError(path, "missing; run the codechange bench first (make plots)")
    data = read_wrdata(path)
    t_ns = data.require_scale("time") * 1e9
    gain, von, voff, vce = (data.real(name) for name in ("g", "von", "voff", "vcep"))
    fig, (top, middle, bottom) = plt.subplots(3, 1, sharex=True, figsize=(6.4, 6.4), dpi=80,
                                              gridspec_kw={"height_ratios": (3, 2, 2)})
    top.plot(t_ns, gain, lw=1.2, color="C0")
    top.set_ylabel("gain proxy (dB)")
    middle.plot(t_ns, 1e3 * (von - von[0]), lw=1.0, label="vb_on")
    middle.plot(t_ns, 1e3 * (voff - voff[0]), lw=1.0, label="vb_off")
    middle.set_ylabel("rail less its start (mV)")
    middle.legend(fontsize=7, loc="upper right")
    bottom.plot(t_ns, vce, lw=1.0, color="C3")
    bottom.axhline(0.4, color="0.5", lw=0.8, ls="--")
    bottom.set_ylabel("input Vce (V)")
    bottom.set_xlabel("time (ns)")
    for axis in (top, middle, bottom):
        axis.grid(True, lw=0.4, color="0.85")
    top.set_title(f"bomvar code changes 5-0-1-0-5 through the sequencer's RTL\n({run})", fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=80, pil_kwargs={"optimize": True})
    plt.close(fig)


def draw_word(folder, out, run):
    table = reduce_word(folder)[1]
    g = [row[0] for row in table]
    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 5.2), dpi=80,
                                      gridspec_kw={"height_ratios": (3, 2)})
    top.plot(g, [row[3] for row in table], marker="o", ms=3, lw=1.0, color="C0")
    top.set_ylabel("|S21| at 24 GHz (dB)")
    bottom.plot(g, [row[4] for row in table], marker="o", ms=3, lw=1.0, color="C3")
    bottom.set_ylabel("phase less g = 0's (deg)")
    bottom.set_xlabel("gain setting g = 6 code + fine")
    for axis in (top, bottom):
        for k in range(1, 6):
            axis.axvline(6 * k - 0.5, color="0.7", lw=0.6, ls=":")
        axis.grid(True, lw=0.4, color="0.85")
    top.set_title(f"bomvar gain word: S21 and phase at each setting\n({run})", fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=80, pil_kwargs={"optimize": True})
    plt.close(fig)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--dir", required=True, help="the plots bench's run folder at one corner")
    parser.add_argument("--out", required=True, help="the PNG to write")
    parser.add_argument("--run", default="signoff sim, plots bench, tt",
                        help="words naming the run, printed in the title")
    parser.add_argument("--codechange", help="the codechange bench's run folder at one corner")
    parser.add_argument("--codechange-out", help="the PNG to write from it")
    parser.add_argument("--codechange-run", default="signoff sim, codechange bench, tt",
                        help="words naming that run, printed in its title")
    parser.add_argument("--word", help="the model bench's run folder at one corner (its word_cK_fJ.txt)")
    parser.add_argument("--word-out", help="the PNG to write from it")
    parser.add_argument("--word-run", default="signoff sim, model bench, tt",
                        help="words naming that run, printed in its title")
    args = parser.parse_args(argv)
    if bool(args.codechange) != bool(args.codechange_out):
        parser.error("--codechange and --codechange-out go together")
    if bool(args.word) != bool(args.word_out):
        parser.error("--word and --word-out go together")
    try:
        curves = s21_curves(args.dir)
        draw(curves, args.out, args.run)
        written = [args.out]
        if args.codechange:
            draw_codechange(args.codechange, args.codechange_out, args.codechange_run)
            written.append(args.codechange_out)
        if args.word:
            draw_word(args.word, args.word_out, args.word_run)
            written.append(args.word_out)
    except ReduceError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    for out in written:
        print(f"wrote {out} ({os.path.getsize(out)} bytes)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
