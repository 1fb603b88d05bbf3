#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# bomvar: writes the test cases set in closed form (wrdata files)
# ------------------------------------------------------------------------------
"""Writes the wrdata cases set in closed form in this folder, in ngspice's own layout.

The ngspice-made cases are the decks (*.cir) beside this script, run by the
tests.  The cases below have answers chosen in closed form (the test-case list) that no
small deck gives as directly: phases across +-180 degrees, uneven steps, a
known inoise, and one bad file for each fault the reader must refuse.
Run it from anywhere: python3 tests/cases/make_cases.py
"""

import math
import os

HERE = os.path.dirname(os.path.abspath(__file__))
K_BOLTZMANN = 1.380649e-23
FREQS = (23e9, 24e9, 25e9)


def header(names):
    """ngspice: each name as ' %-15s'; a complex vector's name twice."""
    return "".join(f" {n:<15s}" for n in names) + "\n"


def row(values):
    """ngspice: each number as '% .8e ', so the line ends in a space."""
    return "".join(f"{v: .8e} " for v in values) + "\n"


def polar(db, deg):
    m = 10 ** (db / 20)
    return complex(m * math.cos(math.radians(deg)), m * math.sin(math.radians(deg)))


def sp_file(s21_db, s21_deg, s11_db, s12_db=-30.0, s22_db=-10.0):
    """One codes file: rows at 23, 24, 25 GHz, S21 0.5 dB and 5 deg higher at 23 GHz."""
    names = ["frequency"] + [n for v in ("s_1_1", "s_2_1", "s_1_2", "s_2_2") for n in (v, v)]
    text = header(names)
    for f, dg, dp in zip(FREQS, (0.5, 0.0, -0.5), (5.0, 0.0, -5.0)):
        vals = [f]
        for s in (polar(s11_db, 60.0), polar(s21_db + dg, s21_deg + dp),
                  polar(s12_db, 10.0), polar(s22_db, -40.0)):
            vals += [s.real, s.imag]
        text += row(vals)
    return text


def write(rel, text):
    path = os.path.join(HERE, rel)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w", encoding="ascii") as fh:
        fh.write(text)


# codes_phase180: uneven steps; absolute phases on both sides of +-180 deg.
PH180_S21_DB = [12.0, 9.0, 6.1, 3.0, 0.2, -2.9]
PH180_S21_DEG = [175.0, 178.0, -179.0, 177.0, -178.0, 176.0]
PH180_S11_DB = [-12.0, -11.0, -10.5, -11.5, -13.0, -9.8]
# codes_walk: the phase relative to code 0 itself walks through 180 deg.
WALK_S21_DEG = [30.0, 90.0, 150.0, -160.0, -140.0, -130.0]
# steps_known: the design's nominal steps (bomvar design, 1).
STEPS_VD_DB = [8.0, 5.08, 1.98, -0.94, -4.04, -6.96]
STEPS_VD_DEG = [170.0, -175.0, 160.0, 179.0, -179.0, 0.0]
# word_known: coarse codes 3.0 dB apart, fine steps 0.5 dB but 0.7 (code 2, fine 2 to 3) and
# 0.3 (code 4, fine 4 to 5), so F5 is 2.5 except 2.7 (code 2) and 2.3 (code 4); the phase walks
# 0.1 deg a setting but -1.5 deg at setting 20; S11 -20 dB but -8.5 at setting 7; S22 -15 dB but
# -11.0 at setting 33.
WORD_FINE = {2: [0.5, 0.5, 0.7, 0.5, 0.5], 4: [0.5, 0.5, 0.5, 0.5, 0.3]}
# noise_known: NF = 4.000 dB with Rs = 50 ohm.
NF_KNOWN_DB = 4.0


def good_cases():
    for k in range(6):
        write(f"codes_phase180/codes_c{k}.txt",
              sp_file(PH180_S21_DB[k], PH180_S21_DEG[k], PH180_S11_DB[k]))
        write(f"codes_walk/codes_c{k}.txt",
              sp_file(PH180_S21_DB[k], WALK_S21_DEG[k], PH180_S11_DB[k]))
        vd = polar(STEPS_VD_DB[k], STEPS_VD_DEG[k])
        write(f"steps_known/steps_c{k}.txt",
              header(["frequency", "vd", "vd"]) + row([24e9, vd.real, vd.imag]))
    for k in range(6):
        steps = WORD_FINE.get(k, [0.5] * 5)
        for j in range(6):
            g = 12.0 - 3.0 * k - sum(steps[:j])
            n = 6 * k + j
            write(f"word_known/word_c{k}_f{j}.txt",
                  sp_file(g, 100.0 + 0.1 * n - (1.5 if n == 20 else 0.0),
                          -8.5 if n == 7 else -20.0, s22_db=-11.0 if n == 33 else -15.0))
    inoise = math.sqrt((10 ** (NF_KNOWN_DB / 10) - 1) * 4 * K_BOLTZMANN * 290.0 * 50.0)
    write("noise_known/noise.txt",
          header(["frequency", "inoise_spectrum", "onoise_spectrum"])
          + row([24e9, inoise, 3.0 * inoise]))


def bad_cases():
    good = sp_file(3.0, 177.0, -11.5)          # codes_phase180's code 3
    lines = good.splitlines(keepends=True)
    bad = {
        "codes_empty.txt": "",
        "codes_header_only.txt": lines[0],
        "codes_cut.txt": good[:-40],           # cut mid-row, no final newline
        "codes_short_row.txt": "".join(lines[:3]) + " ".join(lines[3].split()[:5]) + " \n",
        "codes_garbage.txt": lines[0] + lines[1] + lines[2].replace(lines[2].split()[3], "1.2.3e-01", 1) + lines[3],
        "codes_nan.txt": lines[0] + lines[1] + lines[2].replace(lines[2].split()[3], "nan", 1) + lines[3],
        "codes_inf.txt": lines[0] + lines[1] + lines[2].replace(lines[2].split()[4], "-inf", 1) + lines[3],
        "codes_no_vecnames.txt": "".join(lines[1:]),
        "codes_off_24g.txt": "".join(lines[:2]) + lines[2].replace(" 2.40000000e+10", " 2.39900000e+10", 1) + lines[3],
        "codes_two_rows.txt": "".join(lines[:3]),
        "codes_scale_time.txt": lines[0].replace("frequency", "time     ", 1) + "".join(lines[1:]),
    }
    # s_2_1 written as a real vector (one column): drop its imaginary column.
    names = ["frequency", "s_1_1", "s_1_1", "s_2_1", "s_1_2", "s_1_2", "s_2_2", "s_2_2"]
    text = header(names)
    for ln in lines[1:]:
        v = ln.split()
        text += " " + "  ".join(v[:4] + v[5:]) + " \n"
    bad["codes_real_s21.txt"] = text
    # s_1_2 missing.
    names = ["frequency", "s_1_1", "s_1_1", "s_2_1", "s_2_1", "s_2_2", "s_2_2"]
    text = header(names)
    for ln in lines[1:]:
        v = ln.split()
        text += " " + "  ".join(v[:5] + v[7:]) + " \n"
    bad["codes_no_s12.txt"] = text
    # Written without wr_singlescale: the scale before every vector.
    names = []
    for v in ("s_1_1", "s_2_1", "s_1_2", "s_2_2"):
        names += ["frequency", v, v]
    text = header(names)
    for ln in lines[1:]:
        v = ln.split()
        text += " " + "  ".join([v[0], v[1], v[2], v[0], v[3], v[4], v[0], v[5], v[6],
                                 v[0], v[7], v[8]]) + " \n"
    bad["codes_no_singlescale.txt"] = text
    # A three-port file where the two-port is expected.
    names = ["frequency"] + [n for i in (1, 2, 3) for j in (1, 2, 3)
                             for n in (f"s_{i}_{j}", f"s_{i}_{j}")]
    text = header(names)
    for f in FREQS:
        text += row([f] + [0.1 if (i == 2 and j == 1) else 0.01
                           for i in (1, 2, 3) for j in (1, 2, 3) for _ in (0, 1)])
    bad["codes_threeport.txt"] = text

    inoise = math.sqrt((10 ** 0.4 - 1) * 4 * K_BOLTZMANN * 290.0 * 50.0)
    nh = header(["frequency", "inoise_spectrum", "onoise_spectrum"])
    bad["noise_nan.txt"] = nh + " 2.40000000e+10  nan  3.00000000e-10 \n"
    bad["noise_no_onoise.txt"] = header(["frequency", "inoise_spectrum"]) + row([24e9, inoise])
    bad["noise_off_24g.txt"] = nh + row([23e9, inoise, 3 * inoise])
    bad["noise_zero.txt"] = nh + row([24e9, 0.0, 0.0])
    bad["noise_complex.txt"] = (header(["frequency", "inoise_spectrum", "inoise_spectrum",
                                        "onoise_spectrum", "onoise_spectrum"])
                                + row([24e9, inoise, 0.0, 3 * inoise, 0.0]))
    bad["noise_header_only.txt"] = nh
    bad["steps_real_vd.txt"] = header(["frequency", "vd"]) + row([24e9, 1.0])
    bad["steps_zero.txt"] = header(["frequency", "vd", "vd"]) + row([24e9, 0.0, 0.0])
    bad["steps_no_vd.txt"] = header(["frequency", "v(outp)", "v(outp)"]) + row([24e9, 1.0, 0.0])
    bad["steps_two_24g.txt"] = (header(["frequency", "vd", "vd"]) + row([24e9, 1.0, 0.0])
                                + row([24.0005e9, 1.0, 0.0]))
    for name, text in bad.items():
        write(f"bad/{name}", text)


# ---------------------------------------------------------------------------
# stability: K and mu worked out in closed form (the test-case list).  Every two-port of a folder is
#   S11 = 0.5, S22 = 0.4, S21 = 3, S12 = x (all real),  D = 0.2 - 3x,
#   K = (0.59 + (0.2 - 3x)^2) / (6x),  mu = 0.75 / (0.3 + 4.5x)   (x <= 0.0667),
# both falling as x rises.  One point of a folder has x = 0.05 (K = 1.975,
# mu = 0.75 / 0.525 = 1.428571); every other point has x at most 0.029
# (K >= 3.46, mu >= 1.742).
STAB_F = (0.1e9, 24e9, 100e9)
STAB_TERMS = ("open", "cm25", "short")
STAB_X_WORST = 0.05


def stab_x(code, case, row, worst):
    """The loop x at one point; worst = (code, case, row) holds STAB_X_WORST.
    case 0..2 are the floating files, 3 the single-ended file's common mode."""
    if (code, case, row) == worst:
        return STAB_X_WORST
    return 0.010 + 0.003 * code + 0.001 * case + 0.0005 * row


def two_port(x):
    return [[0.5, x], [3.0, 0.4]]


def mixed_to_single(mm):
    """Mixed-mode (rfin, d, c) -> single-ended (rfin, outp, outn), 50 ohm each:
    d = (p - n) / sqrt 2, c = (p + n) / sqrt 2, so S_se = T' S_mm T."""
    r = 1 / math.sqrt(2)
    t = [[1, 0, 0], [0, r, -r], [0, r, r]]
    return [[sum(t[a][i] * mm[a][b] * t[b][j] for a in range(3) for b in range(3))
             for j in range(3)] for i in range(3)]


def s_file(freqs, mats, ports):
    """A wrdata S file: mats[row][i][j] real, written as complex vectors s_p_q."""
    names = ["frequency"] + [n for p in ports for q in ports
                             for n in (f"s_{p}_{q}", f"s_{p}_{q}")]
    text = header(names)
    for f, m in zip(freqs, mats):
        vals = [f]
        for i in range(len(ports)):
            for j in range(len(ports)):
                vals += [m[i][j], 0.0]
        text += row(vals)
    return text


def stab_folder(folder, worst):
    for c in range(6):
        for i, term in enumerate(STAB_TERMS):
            mats = [two_port(stab_x(c, i, r, worst)) for r in range(3)]
            write(f"{folder}/stab_c{c}_{term}.txt", s_file(STAB_F, mats, (1, 2)))
        mats = []
        for r in range(3):
            dd, cc = two_port(stab_x(c, 1, r, worst)), two_port(stab_x(c, 3, r, worst))
            mats.append(mixed_to_single([[0.5, dd[0][1], cc[0][1]],
                                         [dd[1][0], dd[1][1], 0.0],
                                         [cc[1][0], 0.0, cc[1][1]]]))
        write(f"{folder}/stab_c{c}_se.txt", s_file(STAB_F, mats, (1, 3, 4)))


# ---------------------------------------------------------------------------
# kick: each signal is offset + slope t + w(t), w a pulse even about the centre
# of each window: +A/2 within 100 ps of the centre, -A/2 elsewhere, 2 ps edges.
# The line taken off is then offset + slope t + mean(w), and pp = A exactly
# (to the 0.25 ps by which the resampling grid's centre may miss the pulse's).
KICK_T = 0.2e-9
KICK_EARLY = (KICK_T + 30e-12, KICK_T + 0.33e-9)
KICK_LATE = (KICK_T + 0.9e-9, KICK_T + 1.2e-9)
KICK_SIGNALS = ("in_s", "in_d", "col_s", "col_d", "out_s", "out_d")
KICK_A_EARLY = 1e-3          # V
KICK_RATIO = 0.01            # late / early everywhere but the worst point
KICK_RATIO_WORST = 0.2
KICK_TANK = 0.95             # the tank's late / early, but one file's 0.9


def pulse_points(window, amp):
    t0, t1 = window
    c = (t0 + t1) / 2
    pts = [(t0 - 5e-12, -amp / 2), (c - 102e-12, -amp / 2), (c - 100e-12, amp / 2),
           (c + 100e-12, amp / 2), (c + 102e-12, -amp / 2), (t1 + 5e-12, -amp / 2)]
    return pts


def kick_file(ratios, tank_ratio, tank_early=1e-3, end=1.5e-9):
    """ratios: signal -> late / early; the tank's early swing is tank_early (V)."""
    amps = {s: (KICK_A_EARLY, KICK_A_EARLY * ratios[s]) for s in KICK_SIGNALS}
    amps["tank"] = (tank_early, tank_early * tank_ratio)
    times = [0.0] + [t for t, _ in pulse_points(KICK_EARLY, 1)] \
        + [t for t, _ in pulse_points(KICK_LATE, 1)] + [end]
    cols = {}
    for k, (name, (ae, al)) in enumerate(amps.items()):
        offset, slope = 0.5 + 0.1 * k, 2e7 * (k - 3)     # V, V/s
        pts = [(0.0, -ae / 2)] + pulse_points(KICK_EARLY, ae) + pulse_points(KICK_LATE, al) \
            + [(end, -al / 2)]
        cols[name] = [v + offset + slope * t for t, v in pts]
    text = header(["time"] + list(amps))
    for r, t in enumerate(times):
        text += row([t] + [cols[n][r] for n in amps])
    return text


def kick_folder(folder, worst, tank_worst):
    """worst = (code, term, signal) with KICK_RATIO_WORST; tank_worst = (code, term)."""
    # codes 0 and 5 at all three terminations, codes 1 to 4 open and at 25 ohm (benches/kick.sp)
    cases = [(c, i) for c in range(6) for i in (range(3) if c in (0, 5) else (0, 1))]
    for c, i in cases:
        ratios = {s: KICK_RATIO_WORST if (c, i, s) == worst else KICK_RATIO
                  for s in KICK_SIGNALS}
        tank = 0.9 if (c, i) == tank_worst else KICK_TANK
        write(f"{folder}/kick_c{c}_t{i}.txt", kick_file(ratios, tank))


def stability_kick_cases():
    stab_folder("stab_first", (0, 0, 0))       # code 0, open, 0.1 GHz
    stab_folder("stab_last", (5, 3, 2))        # code 5, common mode, 100 GHz
    stab_folder("stab_middle", (3, 2, 1))      # code 3, short, 24 GHz
    kick_folder("kick_first", (0, 0, "in_s"), (0, 0))
    kick_folder("kick_last", (5, 2, "out_d"), (5, 2))
    kick_folder("kick_middle", (3, 0, "col_d"), (0, 2))

    # Bad files for the stability and kick reductions: test_stability.py puts each in
    # place of one file of stab_first or kick_first.
    good = [two_port(0.02)] * 3
    bad = {
        "stab_short_sweep.txt": s_file((0.1e9, 24e9, 50e9), good, (1, 2)),
        "stab_low_start.txt": s_file((1e9, 24e9, 100e9), good, (1, 2)),
        "stab_not_increasing.txt": s_file((0.1e9, 100e9, 24e9), good, (1, 2)),
        "stab_zero_loop.txt": s_file(STAB_F, [two_port(0.02), two_port(0.0), two_port(0.02)], (1, 2)),
        "stab_no_s22.txt": s_file(STAB_F, good, (1, 2)).replace("s_2_2", "s_2_9"),
        "stab_nan.txt": s_file(STAB_F, [two_port(0.02), [[0.5, float("nan")], [3.0, 0.4]],
                                        two_port(0.02)], (1, 2)),
    }
    # The single-ended file with outp and outn swapped: its differential mode is the
    # negative of the cm25 file's, so the two runs of one circuit disagree.
    mm = [[0.5, -0.02, 0.02], [-3.0, 0.4, 0.0], [3.0, 0.0, 0.4]]
    bad["stab_se_swapped.txt"] = s_file(STAB_F, [mixed_to_single(mm)] * 3, (1, 3, 4))
    mm = [[0.5, 0.02, 0.02], [3.0, 0.4, 0.0], [3.0, 0.0, 0.4]]
    bad["stab_se_other_f.txt"] = s_file((0.1e9, 25e9, 100e9), [mixed_to_single(mm)] * 3, (1, 3, 4))
    flat = {s: KICK_RATIO for s in KICK_SIGNALS}
    text = kick_file(flat, KICK_TANK)
    lines = text.splitlines(keepends=True)
    bad["kick_cut_short.txt"] = lines[0] + "".join(ln for ln in lines[1:] if float(ln.split()[0]) < 1.3e-9)
    bad["kick_no_tank.txt"] = header(["time"] + list(KICK_SIGNALS)) + "".join(
        " " + "  ".join(ln.split()[:-1]) + " \n" for ln in lines[1:])
    bad["kick_tank_still.txt"] = kick_file(flat, 1.0, tank_early=0.5e-6)
    bad["kick_not_increasing.txt"] = lines[0] + lines[1] + lines[3] + lines[2] + "".join(lines[4:])
    bad["kick_frequency.txt"] = lines[0].replace("time     ", "frequency", 1) + "".join(lines[1:])
    for name, body in bad.items():
        write(f"bad_stability/{name}", body)


if __name__ == "__main__":
    good_cases()
    bad_cases()
    stability_kick_cases()
