# ------------------------------------------------------------------------------
# bomvar: the reduction command line: figures as name = number
# ------------------------------------------------------------------------------
"""Command line: python3 python/reduce.py codes|noise|steps|stability|kick|spirals|word [--dir DIR]
[--table] [--spirals]

Prints one figure a line, ``name = number``, on stdout, and nothing else there
but '#' comment lines (--table).  The run folder is --dir, else the
environment's SIGNOFF_DIR, else the current folder.

On any fault: a message naming the file on stderr, no figure lines at all,
exit status 1 (2 for a usage error).  Figures are printed only after every
one of them has been computed.
"""

from __future__ import annotations

import argparse
import math
import os
import sys

from .errors import ReduceError
from . import figures, stability


def format_figure(name: str, value: float) -> str:
    """``name = number`` with a plain fixed-point float (no exponent, no -0)."""
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"figure {name} is {value}")
    return f"{name} = {round(value, 6) + 0.0:.6f}"


def _positive_float(text):
    try:
        v = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a number") from None
    if not (math.isfinite(v) and v > 0):
        raise argparse.ArgumentTypeError(f"{text} must be above zero")
    return v


def build_parser():
    p = argparse.ArgumentParser(
        prog="reduce.py",
        description="Reduce bomvar bench output (ngspice wrdata) to figures.")
    p.add_argument("what", choices=["codes", "noise", "steps", "stability", "kick", "spirals", "word"],
                   help="codes: codes_c0..5.txt; noise: noise.txt; spirals: codes_llo_c0..5.txt "
                        "and codes_lhi_c0..5.txt; "
                        "steps: steps_c0..5.txt; stability: stab_c0..5_*.txt; "
                        "kick: kick_c0..5_t0..2.txt (stability.KICK_CASES); "
                        "word: word_c0..5_f0..5.txt")
    p.add_argument("--dir", default=None,
                   help="run folder (default $SIGNOFF_DIR, else the current folder)")
    p.add_argument("--table", action="store_true",
                   help="also print a human table as '#' lines")
    p.add_argument("--summary", action="store_true",
                   help="codes, word: the table, one line a code or setting, then only the "
                        "rows' figures (make codes, make word)")
    p.add_argument("--spirals", action="store_true",
                   help="noise: also the spirals' tolerance runs (noise_llo.txt, "
                        "noise_lhi.txt), figures nf_db_llo and nf_db_lhi")
    p.add_argument("--rs", type=_positive_float, default=50.0,
                   help="noise: source resistance in ohm (default 50)")
    return p


def run_folder(arg):
    if arg:
        return arg
    return os.environ.get("SIGNOFF_DIR") or os.getcwd()


def main(argv=None) -> int:
    args = build_parser().parse_args(argv)
    folder = run_folder(args.dir)
    prog = f"reduce.py {args.what}"
    try:
        if not os.path.isdir(folder):
            raise ReduceError(folder, "run folder does not exist")
        if args.what == "codes":
            fig, table = figures.reduce_codes(folder)
            lines = figures.codes_table_lines(table)
        elif args.what == "noise":
            fig, table = figures.reduce_noise(folder, args.rs)
            lines = figures.noise_table_lines(table)
        elif args.what == "stability":
            fig, table = stability.reduce_stability(folder)
            lines = stability.stability_table_lines(table)
        elif args.what == "kick":
            fig, table = stability.reduce_kick(folder)
            lines = stability.kick_table_lines(table)
        elif args.what == "word":
            fig, table = figures.reduce_word(folder)
            lines = figures.word_table_lines(table)
        elif args.what == "spirals":
            fig, lines = figures.reduce_spirals("codes", folder), []
        else:
            fig, table = figures.reduce_steps(folder)
            lines = figures.steps_table_lines(table)
        if args.spirals:
            if args.what != "noise":
                raise ValueError(f"--spirals applies to noise alone (the codes bench's "
                                 f"tolerance runs are the spirals bench), not {args.what}")
            fig |= figures.reduce_spirals("noise", folder, args.rs)
        out = [format_figure(k, v) for k, v in fig.items()]
    except (ReduceError, ValueError) as exc:
        print(f"{prog}: error: {exc}", file=sys.stderr)
        return 1
    if args.summary:
        rows = {"codes": figures.CODES_ROW_FIGURES, "word": figures.WORD_ROW_FIGURES}
        if args.what not in rows:
            print(f"{prog}: error: --summary applies to codes and word alone", file=sys.stderr)
            return 1
        out = [ln[2:] for ln in lines] + [format_figure(k, fig[k]) for k in rows[args.what]]
    elif args.table:
        out = lines + out
    sys.stdout.write("\n".join(out) + "\n")
    return 0
