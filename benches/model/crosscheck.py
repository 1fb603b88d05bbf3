#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# bomvar: the model's P1dB against a 24 GHz transient of the transistors (run outside CI)
# ------------------------------------------------------------------------------
"""python3 benches/model/crosscheck.py RUN_FOLDER [DBM ...]

RUN_FOLDER is a model bench's run folder (build/signoff/bomvar.sim.model/spec/model/CORNER
after `signoff sim signoff/bomvar.toml model --corner CORNER`): its header.spice and
cells.spice give the corner and the cells, and its model_tone results the model's curve.
For each input power (default -40 and -32 to -20 dBm in 2 dB steps) the whole macro at code 0
runs macro_tone.sp, two runs at a time, each in RUN_FOLDER/xcheck_NN; the gain of the
fundamental, less that at the lowest power, is printed beside the model's at the same
power, and each side's P1dB (bomvar_rf.model_fit.p1db_dbm). A run that fails stops it.
"""

from __future__ import annotations

import math
import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.join(ROOT, "python"))

from bomvar_rf import read_wrdata  # noqa: E402
from bomvar_rf import model_fit as mf  # noqa: E402

sys.path.insert(0, HERE)
from model import BAD_LOG, TONE_DBM  # noqa: E402


def start(folder, dbm):
    sub = os.path.join(folder, f"xcheck_{dbm + 40:02d}")
    os.makedirs(sub, exist_ok=True)
    amp = math.sqrt(8 * mf.Z_IN * 1e-3 * 10 ** (dbm / 10))
    body = open(os.path.join(HERE, "macro_tone.sp")).read().replace("$ROOT", ROOT)
    body = body.replace(".param amp = 0.01", f".param amp = {amp:.9g}")
    with open(os.path.join(sub, "run.sp"), "w") as fh:
        fh.write(f"* bomvar cross-check at {dbm} dBm\n"
                 f'.include "{os.path.join(folder, "header.spice")}"\n'
                 f'.include "{os.path.join(folder, "cells.spice")}"\n' + body)
    if os.path.exists(os.path.join(sub, "tone.txt")):
        os.remove(os.path.join(sub, "tone.txt"))
    log = open(os.path.join(sub, "run.log"), "w")
    return sub, amp, subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=sub, stdout=log,
                                      stderr=subprocess.STDOUT)


def finish(sub, amp, proc):
    code = proc.wait()
    text = open(os.path.join(sub, "run.log"), errors="replace").read()
    if code != 0 or BAD_LOG.search(text) or not os.path.isfile(os.path.join(sub, "tone.txt")):
        raise SystemExit(f"crosscheck: the run in {sub} failed; see its run.log")
    d = read_wrdata(os.path.join(sub, "tone.txt"))
    t, v = d.require_scale("time"), d.real("vod")
    g = 20 * math.log10(mf.fundamental(t, v) / amp)
    # settling: the same over the 8 periods before
    cut = t <= t[-1] - 8 / mf.F0
    g_before = 20 * math.log10(mf.fundamental(t[cut], v[cut]) / amp)
    return g, g - g_before


def main(argv):
    if not argv:
        raise SystemExit(__doc__)
    folder = os.path.abspath(argv[0])
    powers = [int(p) for p in argv[1:]] or [-40, -32, -30, -28, -26, -24, -22, -20]
    gains, drift = [], []
    for i in range(0, len(powers), 2):
        runs = [start(folder, p) for p in powers[i:i + 2]]
        for run in runs:
            g, dg = finish(*run)
            gains.append(g)
            drift.append(dg)
    model = []
    for p in powers:
        n = TONE_DBM.index(p)
        d = read_wrdata(os.path.join(folder, f"tone_{n}.txt"))
        amp = math.sqrt(8 * mf.Z_IN * 1e-3 * 10 ** (p / 10))
        model.append(20 * math.log10(mf.fundamental(d.require_scale("time"), d.real("vod")) / amp))
    print("# dBm  transistors dB (drift over the last 8 periods)  model dB   (each less its value at the lowest power)")
    for p, g, dg, m in zip(powers, gains, drift, model):
        print(f"# {p:4d}  {g - gains[0]:+8.3f} ({dg:+.3f})  {m - model[0]:+8.3f}")
    print(f"p1db_transistors_dbm = {mf.p1db_dbm(powers, gains):.3f}")
    print(f"p1db_model_dbm = {mf.p1db_dbm(powers, model):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
