#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# bomvar: the bias loop bench: Tian's probe in bomvar_bias's helper loop, gain and margins
# ------------------------------------------------------------------------------
"""The loop bench (signoff/bomvar.toml, bench loop; bomvar design (doc/design.md), 10).

Run by signoff once a corner, from the project's root, with SIGNOFF_HEADER, SIGNOFF_NETLIST
(the cells as signoff supplies them) and SIGNOFF_DIR (the run folder). bomvar_bias's helper
loop (QH senses the pin, MH1/MH2 drive vbias, QREF closes it, CC across QREF) has no port at
which it opens, so this copies the cells into the run folder with a probe in the loop: the
npn13G2 whose base is the pin (QH) gets its base through a 0 V source from the pin and a 0 A
current source into it, each with an AC magnitude of its own. benches/loop.sp runs the macro
around it twice (voltage, then current injection), and bomvar_rf.loopgain gives T and its
margins. Prints loop_dc_db, loop_fc_mhz, loop_pm_deg and loop_gm_db; exits 1, printing no
figure, when the probe can't be placed, a run fails or T has no crossover.
"""

from __future__ import annotations

import cmath
import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))

from bomvar_rf import read_wrdata, ReduceError  # noqa: E402
from bomvar_rf.loopgain import LoopError, margins, tian_loop_gain  # noqa: E402

DECK = os.path.join(ROOT, "benches", "loop.sp")
PIN = "iref"            # the bias cell's reference pin, which QH's base senses
PROBE = "loop_b"        # QH's base once the probe is in

# ngspice log lines that void a run, as in the model bench.
BAD_LOG = re.compile(r"(?im)^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                     r"interrupted due to error|timestep too small|no such command|"
                     r"is not a valid .* line, ignored|^undefined parameter|"
                     r"unable to open input file|^too (few|many) parameters for subcircuit|"
                     r"no such vector|unknown parameter")


class BenchError(Exception):
    pass


def probed_cells(text):
    """The cells' netlist with the probe in bomvar_bias's helper loop. Subcircuit lines may be
    continued with '+'; the helper sense is found by its connection (an npn13G2 whose base is
    the pin), not its name, so a renumbered netlist serves too."""
    m = re.search(r"(?ims)^\.subckt\s+bomvar_bias\s.*?^\.ends\b[^\n]*", text)
    if not m:
        raise BenchError("the cells' netlist holds no .subckt bomvar_bias")
    body = re.sub(r"\n\+", " ", m.group(0))
    lines, found = [], 0
    for line in body.split("\n"):
        w = line.split()
        if (len(w) >= 5 and w[0][0] in "xX" and any(t.lower() == "npn13g2" for t in w)
                and w[2] == PIN):
            w[2] = PROBE
            line = " ".join(w)
            found += 1
        if line.lower().startswith(".ends"):
            lines += [f"* the loop probe (benches/loop.py): {PIN} to {PROBE}, and into {PROBE}",
                      f"vloopt {PIN} {PROBE} dc 0 ac 1",
                      f"iloopt 0 {PROBE} dc 0 ac 0"]
        lines.append(line)
    if found != 1:
        raise BenchError(f"bomvar_bias: {found} npn13G2 with its base on {PIN} (the helper "
                         f"sense QH), expected 1")
    return text[:m.start()] + "\n".join(lines) + text[m.end():]


def env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set: the loop bench runs under signoff "
                         f"(signoff sim signoff/bomvar.toml loop)")
    return value


def main():
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    folder = os.path.abspath(env("SIGNOFF_DIR"))
    with open(netlist, errors="replace") as fh:
        cells = probed_cells(fh.read())
    with open(os.path.join(folder, "loop_cells.spice"), "w") as fh:
        fh.write(cells)
    with open(DECK) as fh:
        body = fh.read().replace("$ROOT", ROOT)
    with open(os.path.join(folder, "loop_run.sp"), "w") as fh:
        fh.write(f"* bomvar loop bench at {os.environ.get('SIGNOFF_CORNER', '?')}\n"
                 f'.include "{header}"\n.include "loop_cells.spice"\n' + body)
    outs = [os.path.join(folder, n) for n in ("loop_v.txt", "loop_i.txt")]
    for out in outs:
        if os.path.exists(out):
            os.remove(out)
    log = os.path.join(folder, "loop.log")
    with open(log, "w") as fh:
        done = subprocess.run(["ngspice", "-b", "loop_run.sp"], cwd=folder, stdout=fh,
                              stderr=subprocess.STDOUT)
    text = open(log, errors="replace").read()
    bad = BAD_LOG.search(text)
    if done.returncode != 0 or bad:
        why = bad.group(0).strip() if bad else f"exit status {done.returncode}"
        raise BenchError(f"ngspice loop_run.sp: {why}; see {log}")
    dv, di = (read_wrdata(p) for p in outs)
    f = dv.require_scale()
    if len(f) != len(di.require_scale()) or any(abs(a - b) > 1e-6 * a for a, b in
                                                 zip(f, di.scale)):
        raise BenchError("the two runs' frequency grids differ")
    node, probe = f"v(xdut.xbias.{PROBE})", "i(v.xdut.xbias.vloopt)"
    t = tian_loop_gain(dv.complex(node), dv.complex(probe), di.complex(node), di.complex(probe))
    with open(os.path.join(folder, "loop_t.txt"), "w") as fh:
        fh.write("freq_hz mag_db phase_deg\n")
        for fk, tk in zip(f, t):
            fh.write(f"{fk:.6e} {20 * math.log10(abs(tk)):.6f} "
                     f"{math.degrees(cmath.phase(tk)):.4f}\n")
    m = margins(f, t)
    print(f"loop_dc_db = {m['dc_db']:.4g}")
    print(f"loop_fc_mhz = {m['fc_hz'] / 1e6:.5g}")
    print(f"loop_pm_deg = {m['pm_deg']:.5g}")
    if math.isfinite(m["gm_db"]):
        print(f"loop_gm_db = {m['gm_db']:.5g}")
    else:
        print("# loop_gm_db: T's phase does not reach -180 deg after the crossover")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ReduceError, LoopError, OSError) as exc:
        print(f"loop bench: {exc}", file=sys.stderr)
        sys.exit(1)
