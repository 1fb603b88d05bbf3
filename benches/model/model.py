#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# bomvar: the model bench: block runs, fit, OpenVAF, the model against the transistors
# ------------------------------------------------------------------------------
"""The model bench (signoff/bomvar.toml, bench model; bomvar design (doc/design.md), 7).

Run by signoff once a corner, from the project's root, with SIGNOFF_HEADER (the corner's
models, options, temperature, vdd), SIGNOFF_NETLIST (the cells as signoff supplies them,
the core extracted) and SIGNOFF_DIR (the run folder). In the run folder, in this order:

  1. OpenVAF compiles model/bomvar.va into bomvar.osdi.
  2. Block run 2, the buffer (buffer.sp; with the step-up, the fine stage and the output
     coil, as at the top level), first pass: its input admittance, the front's load, and its
     draw on vbuf.
  3. Block run 1, the front per code (front.sp), loaded by the buffer's input; its operating
     point at code 0 (the collectors' and inputs' DC levels, the input pair's draw on vbias)
     then biases block run 2's second pass (a_p, a_n, and the load at the buffer cell's
     outputs with the current into it), the buffer's DC sweep (bufdc.sp, on the cell with
     its output DC blocks shorted, into that load's resistance) and the input stage's
     (stage.sp, code 0).
  4. The fit (bomvar_rf.model_fit) into model_card.inc.
  5. The compiled model's S21 at each of the 36 settings, code K and fine J (model_sp.sp), and
     its tones at code 0, fine 0 (model_tone.sp).
  6. The transistors' S-parameters at each of the 36 settings, the whole macro (macro.sp), at
     23, 24 and 25 GHz: the model's comparison and the gain word's rows from the one run.

Prints, once all is computed: s21_err_db (the worst setting's |S21 model - S21 transistors|,
dB), phase_err_deg (the same for the phase), p1db_in_dbm (input P1dB at code 0 from the
model), the fitted parameters, a table per setting on '#' lines, and the gain word's figures
(python/reduce.py word on the same files: fine_step_min_db .. word_s22_max_db; bomvar
design, 11).

model.py --p1db (the p1db bench) runs 1 to 5 and then, in place of 6, the whole macro's
transistors at code 0 in a 24 GHz transient at each of four input powers (macro_tone.sp): the
input P1dB from the transistors and from the model at the same powers, and their difference
(p1db_check). Exits 1, printing no figure, when a compile, a simulation or the fit fails.
"""

from __future__ import annotations

import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "python"))

import numpy as np  # noqa: E402

from bomvar_rf import read_wrdata, ReduceError  # noqa: E402
from bomvar_rf import model_fit as mf  # noqa: E402
from bomvar_rf import figures as rf_figures  # noqa: E402

BENCH = os.path.join(ROOT, "benches", "model")
VA = os.path.join(ROOT, "model", "bomvar.va")
TONE_DBM = list(range(-40, 6))          # model_tone.sp: -40 to +5 dBm, file index dBm + 40
# The p1db bench's input powers: the small-signal reference and three about the input P1dB
# at tt (about -26.5 dBm); a P1dB outside -28 to -24 dBm stops the bench (p1db_dbm).
XCHECK_DBM = [-40, -28, -26, -24]
N_FINE = 6                              # the fine settings 0 to 5 (bomvar design, 11)
SETTINGS = [(k, j) for k in range(6) for j in range(N_FINE)]   # setting g = 6 k + j

# ngspice log lines that void a run (as signoff reads a deck's log), and the fallback of a
# failed operating point, which leaves nodes unsettled.
BAD_LOG = re.compile(r"(?im)^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                     r"interrupted due to error|timestep too small|no such command|"
                     r"is not a valid .* line, ignored|^undefined parameter|"
                     r"unable to open input file|transient op finished|"
                     r"^too (few|many) parameters for subcircuit")


class BenchError(Exception):
    pass


def env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set: the model bench runs under signoff "
                         f"(signoff sim signoff/bomvar.toml model)")
    return value


def run(cmd, log, folder):
    """Run cmd in folder, its output into log and its error stream into log + '.stderr'; the
    text returned is the output, then the error stream. Kept apart, so that a line the deck
    prints (model_dc ...) can't be cut by a note that ngspice writes to its error stream at
    the same moment (design failures, 57)."""
    path = os.path.join(folder, log)
    with open(path, "w") as out, open(path + ".stderr", "w") as err:
        done = subprocess.run(cmd, cwd=folder, stdout=out, stderr=err)
    text = (open(path, errors="replace").read() + "\n"
            + open(path + ".stderr", errors="replace").read())
    return done.returncode, text


def ngspice(deck, folder, header, netlist, outputs, transistors=True, tag="", edits=()):
    """Run one of the bench's decks in folder: the corner's header and the cells first (for
    the transistor decks), $ROOT replaced, then each (old, new) of edits (each must be
    found). Fails unless ngspice exits 0 with a clean log and writes every file of outputs
    afresh. tag tells apart the run files of one deck run several times."""
    body = open(os.path.join(BENCH, deck)).read().replace("$ROOT", ROOT)
    for old, new in edits:
        if old not in body:
            raise BenchError(f"{deck} holds no '{old}' to replace")
        body = body.replace(old, new)
    head = [f"* bomvar model bench: {deck} at {os.environ.get('SIGNOFF_CORNER', '?')}"]
    if transistors:
        head += [f'.include "{header}"', f'.include "{netlist}"']
    if transistors:
        # the corner's parameters (vdd, vddd) once more after the body, as signoff puts them
        # after a deck's own: else feed.inc's defaults, read later, would win at every corner
        params = [ln for ln in open(header, errors="replace").read().splitlines()
                  if ln.lower().startswith(".param")]
        end = re.search(r"(?im)^\.end\s*\Z", body)
        if not end:
            raise BenchError(f"{deck} does not end with .end")
        body = body[:end.start()] + "\n".join(params) + "\n.end\n"
    name = deck.replace(".sp", f"{tag}_run.sp")
    with open(os.path.join(folder, name), "w") as fh:
        fh.write("\n".join(head) + "\n" + body)
    for out in outputs:
        path = os.path.join(folder, out)
        if os.path.exists(path):
            os.remove(path)
    log = deck.replace(".sp", f"{tag}.log")
    code, text = run(["ngspice", "-b", name], log, folder)
    bad = BAD_LOG.search(text)
    if code != 0 or bad:
        why = (text[text.rfind("\n", 0, bad.start()) + 1:].split("\n")[0].strip()[:160]
               if bad else f"exit status {code}")
        raise BenchError(f"ngspice {deck}: {why}; see {os.path.join(folder, log)} and its "
                         f".stderr")
    missing = [o for o in outputs if not os.path.isfile(os.path.join(folder, o))]
    if missing:
        raise BenchError(f"ngspice {deck} wrote no {' '.join(missing)}; see "
                         f"{os.path.join(folder, log)}")
    return text


def buffer_dc_subckt(netlist):
    """bomvar_buffer as signoff supplies it, renamed bomvar_buffer_dc, with each MIM whose
    one end is op or on (the DC blocks' far plates) shorted by 1 mohm."""
    text = open(netlist, errors="replace").read()
    m = re.search(r"(?ims)^\.subckt\s+bomvar_buffer\s.*?^\.ends\b[^\n]*", text)
    if not m:
        raise BenchError(f"{netlist} holds no .subckt bomvar_buffer")
    out, shorted = [], 0
    for line in m.group(0).split("\n"):
        w = line.split()
        if line.lower().startswith(".subckt"):
            line = re.sub(r"(?i)bomvar_buffer", "bomvar_buffer_dc", line, count=1)
        elif line.lower().startswith(".ends"):
            line = ".ends bomvar_buffer_dc"
        elif (len(w) >= 4 and w[0][0] in "xX" and "cap_cmim" in (t.lower() for t in w)
              and {w[1].lower(), w[2].lower()} & {"op", "on"}):
            line = f"r{w[0]}_dc {w[1]} {w[2]} 1e-3"
            shorted += 1
        out.append(line)
    if shorted != 2:
        raise BenchError(f"bomvar_buffer in {netlist}: {shorted} output DC blocks found, "
                         f"expected 2")
    return "\n".join(out) + "\n"


def write_front_dc(folder, vcp, vcn, vinp, vinn, ivb):
    with open(os.path.join(folder, "front_dc.inc"), "w") as fh:
        fh.write("* the front's operating point at code 0 (front.sp), or vdd and no draw before it\n")
        fh.write(f".param vcp_dc={vcp} vcn_dc={vcn} vinp_dc={vinp} vinn_dc={vinn} ivb={ivb}\n")


def buffer_run(folder, header, netlist):
    """Block run 2 with the front_dc.inc in place: (a_p, a_n, y.., ibuf)."""
    text = ngspice("buffer.sp", folder, header, netlist,
                   [f"buffer_{d}_f{j}.txt" for j in range(N_FINE) for d in "pn"])
    found = re.findall(r"(?m)^model_ibuf\s+(\S+)\s*$", text)
    if len(found) != 1:
        raise BenchError("buffer.sp printed no model_ibuf")
    ibuf = float(found[0])
    if not (math.isfinite(ibuf) and ibuf >= 0):
        raise BenchError(f"buffer.sp: the buffer's draw on vbuf is {ibuf}")
    return mf.buffer_block(os.path.join(folder, "buffer_p_f0.txt"),
                           os.path.join(folder, "buffer_n_f0.txt")), ibuf


def p1db_check(folder, header, netlist, model_gain):
    """The p1db bench (model.py --p1db): the whole macro's transistors at code 0, fine 0, driven
    at 24 GHz at each power of XCHECK_DBM (macro_tone.sp, one transient each); the gain of the
    fundamental and each side's P1dB from the same powers (the model's from its tones at those
    powers). Prints p1db_tr_dbm, p1db_model_dbm and p1db_err_db, |model - transistors|."""
    gains, lines = [], ["# dBm  transistors dB  model dB  (each less its value at the lowest power)"]
    for p in XCHECK_DBM:
        amp = math.sqrt(8 * mf.Z_IN * 1e-3 * 10 ** (p / 10))
        out = f"xtone_{p + 40:02d}.txt"
        ngspice("macro_tone.sp", folder, header, netlist, [out], tag=f"_{p + 40:02d}",
                edits=((".param amp = 0.01", f".param amp = {amp:.9g}"),
                       ("wrdata tone.txt", f"wrdata {out}")))
        d = read_wrdata(os.path.join(folder, out))
        gains.append(20 * math.log10(mf.fundamental(d.require_scale("time"), d.real("vod"))
                                     / amp))
    model = [model_gain[TONE_DBM.index(p)] for p in XCHECK_DBM]
    for p, g, m in zip(XCHECK_DBM, gains, model):
        lines.append(f"# {p:4d}  {g - gains[0]:+14.3f}  {m - model[0]:+8.3f}")
    p_tr, p_model = mf.p1db_dbm(XCHECK_DBM, gains), mf.p1db_dbm(XCHECK_DBM, model)
    figures = {"p1db_tr_dbm": p_tr, "p1db_model_dbm": p_model,
               "p1db_err_db": abs(p_model - p_tr)}
    for k, v in figures.items():
        if not math.isfinite(v):
            raise BenchError(f"figure {k} is {v}")
    with open(os.path.join(folder, "p1db_table.txt"), "w") as fh:
        fh.write("\n".join(lines) + "\n")
    sys.stdout.write("\n".join(lines + [f"{k} = {v:.6f}" for k, v in figures.items()]) + "\n")
    return 0


def main(mode="model"):
    header, netlist, folder = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST"), env("SIGNOFF_DIR")
    folder = os.path.abspath(folder)

    # 1. the model, compiled
    osdi = os.path.join(folder, "bomvar.osdi")
    if os.path.exists(osdi):
        os.remove(osdi)
    code, text = run(["openvaf", VA, "-o", osdi], "openvaf.log", folder)
    if code != 0 or not os.path.isfile(osdi):
        raise BenchError(f"openvaf failed on {VA}; see {os.path.join(folder, 'openvaf.log')}")

    # 2. block run 2, first pass: the buffer's input admittance (the front's load) and its
    # draw on vbuf, with vdd at its inputs and no input pair on vbias
    write_front_dc(folder, "{vdd}", "{vdd}", "0", "0", "0")
    buf0, ibuf = buffer_run(folder, header, netlist)
    load = mf.front_load(buf0["y11"], buf0["y21"], buf0["y12"], buf0["y22"])
    with open(os.path.join(folder, "front_load.inc"), "w") as fh:
        fh.write("* the buffer's input at 24 GHz and its DC draw on vbuf, from buffer.sp\n")
        fh.write(".param " + " ".join(f"{k}={v:.9e}" for k, v in load.items())
                 + f" ibuf={ibuf:.9e}\n")

    # 3. block run 1: the front per code; its operating point at code 0 biases the rest
    text = ngspice("front.sp", folder, header, netlist,
                   [f"front_c{k}.txt" for k in range(mf.N_CODES)])
    found = re.findall(r"(?m)^model_dc((?:\s+\S+){5})\s*$", text)
    if len(found) != 1:
        raise BenchError("front.sp printed no model_dc line")
    dc = [float(v) for v in found[0].split()]
    if not all(math.isfinite(v) for v in dc):
        raise BenchError(f"front.sp: operating point {dc}")
    write_front_dc(folder, *(f"{v:.9e}" for v in dc))

    # block run 2 again, biased as in the macro: the buffer's gains; then the DC sweeps
    buf, _ = buffer_run(folder, header, netlist)
    with open(os.path.join(folder, "buffer_dc.inc"), "w") as fh:
        fh.write(buffer_dc_subckt(netlist))
    load = mf.emitter_load(os.path.join(folder, "buffer_p_f0.txt"),
                           os.path.join(folder, "buffer_n_f0.txt"))
    with open(os.path.join(folder, "bufdc_load.inc"), "w") as fh:
        fh.write("* the load at the buffer cell's outputs at 24 GHz, Re(ve / ie), from buffer.sp\n")
        fh.write(f".param rload_dc={load['r']:.9e}\n")
    ngspice("bufdc.sp", folder, header, netlist, ["bufdc.txt"])
    ngspice("stage.sp", folder, header, netlist, ["stage.txt"])

    # 4. the fit
    fronts = [mf.front_block(os.path.join(folder, f"front_c{k}.txt")) for k in range(mf.N_CODES)]
    s21_fit = [complex(mf.cascade_s21(f["v(cp)"], f["v(cn)"], buf["a_p"], buf["a_n"]))
               for f in fronts]
    a2 = mf.buffer_gain(buf["a_p"], buf["a_n"])
    r1 = abs(fronts[0]["vd_in"])
    d = read_wrdata(os.path.join(folder, "stage.txt"))
    stage = mf.fit_compression(d.real("vd"), d.real("id"), d.path)
    d = read_wrdata(os.path.join(folder, "bufdc.txt"))
    bufc = mf.fit_compression(d.real("vd"), d.real("vod"), d.path)
    params = {f"s21_db_{k}": 20 * math.log10(abs(s)) for k, s in enumerate(s21_fit)}
    params |= {f"phase_deg_{k}": math.degrees(math.atan2(s.imag, s.real))
               for k, s in enumerate(s21_fit)}
    params |= {"r1": r1, "vsat1": stage["vsat"], "pw1": stage["pw"], "e1": stage["e"],
               "a2": a2, "vsat2": mf.clip_at_rf(bufc, load["r"], load["y_t"]), "pw2": bufc["pw"],
               "e2": bufc["e"]}
    # the fine stage: block run 2 at fine j, cascaded with the front at code 0, against fine 0
    for j in range(1, N_FINE):
        bj = mf.buffer_block(os.path.join(folder, f"buffer_p_f{j}.txt"),
                             os.path.join(folder, f"buffer_n_f{j}.txt"))
        r = complex(mf.cascade_s21(fronts[0]["v(cp)"], fronts[0]["v(cn)"], bj["a_p"], bj["a_n"])) \
            / s21_fit[0]
        params[f"fine_db_{j}"] = 20 * math.log10(abs(r))
        params[f"fine_deg_{j}"] = math.degrees(math.atan2(r.imag, r.real))
    with open(os.path.join(folder, "model_card.inc"), "w") as fh:
        fh.write(f"* the fit at {os.environ.get('SIGNOFF_CORNER', '?')} (benches/model/model.py)\n")
        fh.write(".model bomvar_fit bomvar\n")
        for k, v in params.items():
            fh.write(f"+ {k}={v:.9g}\n")

    # 5. the compiled model
    ngspice("model_sp.sp", folder, header, netlist,
            [f"model_c{k}_f{j}.txt" for k, j in SETTINGS], transistors=False)
    ngspice("model_tone.sp", folder, header, netlist,
            [f"tone_{n}.txt" for n in range(len(TONE_DBM))], transistors=False)
    s21_model = [mf.s21_of(os.path.join(folder, f"model_c{k}_f{j}.txt")) for k, j in SETTINGS]
    gain = []
    for n, p in enumerate(TONE_DBM):
        d = read_wrdata(os.path.join(folder, f"tone_{n}.txt"))
        amp_in = math.sqrt(8 * mf.Z_IN * 1e-3 * 10 ** (p / 10))
        gain.append(20 * math.log10(mf.fundamental(d.require_scale("time"), d.real("vod"))
                                    / amp_in))
    p1db = mf.p1db_dbm(TONE_DBM, gain)
    if mode == "p1db":
        return p1db_check(folder, header, netlist, gain)

    # 6. the transistors, the whole macro: the model's comparison and the word's rows
    ngspice("macro.sp", folder, header, netlist,
            [os.path.basename(rf_figures.word_path(folder, k, j)) for k, j in SETTINGS])
    s21_tr = [mf.s21_of(rf_figures.word_path(folder, k, j)) for k, j in SETTINGS]
    word_figures, _ = rf_figures.reduce_word(folder)

    # figures
    db = lambda s: 20 * math.log10(abs(s))            # noqa: E731
    deg = lambda s: math.degrees(math.atan2(s.imag, s.real))  # noqa: E731
    err_db = [db(m) - db(t) for m, t in zip(s21_model, s21_tr)]
    err_deg = [(deg(m / t) + 180.0) % 360.0 - 180.0 for m, t in zip(s21_model, s21_tr)]
    lines = [f"# model bench at {os.environ.get('SIGNOFF_CORNER', '?')}: S21 at 24 GHz, "
             f"the compiled model against the transistors (whole macro)",
             "# setting code fine  model dB  transistors dB  diff dB  model deg  transistors deg"
             "  diff deg"]
    for n, (k, j) in enumerate(SETTINGS):
        lines.append(f"# {n:7d} {k:4d} {j:4d}  {db(s21_model[n]):8.3f}  {db(s21_tr[n]):14.3f}  "
                     f"{err_db[n]:+7.3f}  {deg(s21_model[n]):9.2f}  {deg(s21_tr[n]):15.2f}  "
                     f"{err_deg[n]:+8.3f}")
    lines.append(f"# input stage fit: rms {stage['rms'] * 1e3:.2f} mV of drive; "
                 f"buffer fit: rms {bufc['rms'] * 1e3:.2f} mV of drive")
    figures = {"s21_err_db": max(abs(e) for e in err_db),
               "phase_err_deg": max(abs(e) for e in err_deg),
               "p1db_in_dbm": p1db}
    at_fine0 = [n for n, (k, j) in enumerate(SETTINGS) if j == 0]
    figures |= {f"s21_model_db_c{k}": db(s21_model[n]) for k, n in enumerate(at_fine0)}
    figures |= {f"s21_tr_db_c{k}": db(s21_tr[n]) for k, n in enumerate(at_fine0)}
    figures |= {f"phase_model_deg_c{k}": deg(s21_model[n]) for k, n in enumerate(at_fine0)}
    figures |= {f"phase_tr_deg_c{k}": deg(s21_tr[n]) for k, n in enumerate(at_fine0)}
    figures |= {f"fit_{k}": v for k, v in params.items() if not k.startswith(("s21", "phase"))}
    figures["buffer_ibuf_ua"] = ibuf * 1e6
    figures["buffer_rload_ohm"] = load["r"]
    figures |= word_figures
    for k, v in figures.items():
        if not math.isfinite(v):
            raise BenchError(f"figure {k} is {v}")
    with open(os.path.join(folder, "model_table.txt"), "w") as fh:
        fh.write("\n".join(lines) + "\n")
    out = lines + [f"{k} = {v:.6f}" for k, v in figures.items()]
    sys.stdout.write("\n".join(out) + "\n")
    return 0


if __name__ == "__main__":
    try:
        if sys.argv[1:] not in ([], ["--p1db"]):
            raise BenchError(f"usage: model.py [--p1db], not {' '.join(sys.argv[1:])}")
        sys.exit(main("p1db" if sys.argv[1:] == ["--p1db"] else "model"))
    except (BenchError, ReduceError, OSError, ValueError) as exc:
        print(f"model bench: {exc}", file=sys.stderr)
        sys.exit(1)
