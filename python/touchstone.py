#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# bomvar: Touchstone 2.0 files of the macro, one a gain code, from the codes bench's run
# ------------------------------------------------------------------------------
"""python3 python/touchstone.py --dir RUN --corner NAME --out build/touchstone

Reads the codes bench's codes_c0.txt .. codes_c5.txt (ngspice sp, 18 to 30 GHz) in RUN and
writes OUT/bomvar_NAME_cK.s2p for K = 0..5 (fine 0): Touchstone 2.0, two ports, port 1 rfin
at 50 ohm, port 2 outp to outn at 100 ohm differential ([Reference] 50 100), S in real and
imaginary parts, frequency in GHz. Each file is written whole to a temporary name and
renamed, so a failed run leaves the last good files as they were.
"""

from __future__ import annotations

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from bomvar_rf.errors import ReduceError            # noqa: E402
from bomvar_rf.figures import N_CODES, codes_path, load_code_network   # noqa: E402
from bomvar_rf.sparams import Z0_MACRO               # noqa: E402

F_LO, F_HI = 18e9, 30e9


def touchstone_text(net, title):
    """A two-port Network -> Touchstone 2.0 text (Network Data in 21_12 order)."""
    lines = ["! bomvar: %s" % title,
             "! port 1 rfin (50 ohm, single-ended); port 2 outp to outn (100 ohm, differential)",
             "! written by python/touchstone.py from the codes bench (make touchstone)",
             "[Version] 2.0",
             "# GHz S RI R 50",
             "[Number of Ports] 2",
             "[Two-Port Data Order] 21_12",
             "[Number of Frequencies] %d" % len(net.f),
             "[Reference] %g %g" % Z0_MACRO,
             "[Network Data]"]
    for f, s in zip(net.f, net.s):
        vals = [s[0, 0], s[1, 0], s[0, 1], s[1, 1]]
        lines.append("%.6f " % (f / 1e9) + " ".join("%.9e %.9e" % (v.real, v.imag) for v in vals))
    lines.append("[End]")
    return "\n".join(lines) + "\n"


def write_corner(folder, corner, out):
    nets = []
    for k in range(N_CODES):
        path = codes_path(folder, k)
        net = load_code_network(path)
        if net.f[0] > F_LO + 1e6 or net.f[-1] < F_HI - 1e6:
            raise ReduceError(path, "covers %.1f to %.1f GHz, not 18 to 30 GHz"
                              % (net.f[0] / 1e9, net.f[-1] / 1e9))
        nets.append(net)
    os.makedirs(out, exist_ok=True)
    written = []
    for k, net in enumerate(nets):
        name = os.path.join(out, "bomvar_%s_c%d.s2p" % (corner, k))
        tmp = name + ".tmp"
        with open(tmp, "w") as fh:
            fh.write(touchstone_text(net, "code %d, fine 0, corner %s" % (k, corner)))
        os.replace(tmp, name)
        written.append(name)
    return written


def main(argv=None):
    p = argparse.ArgumentParser(prog="touchstone.py", description=__doc__.splitlines()[0])
    p.add_argument("--dir", required=True, help="the codes bench's run folder at the corner")
    p.add_argument("--corner", required=True, help="the corner's name, for the files' names")
    p.add_argument("--out", default="build/touchstone")
    args = p.parse_args(argv)
    try:
        for name in write_corner(args.dir, args.corner, args.out):
            print("wrote %s" % name)
    except (ReduceError, OSError) as e:
        print("touchstone.py: %s" % e, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
