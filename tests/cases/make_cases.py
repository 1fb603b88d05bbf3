#!/usr/bin/env python3
"""Writes the hand-set wrdata cases in this folder, in ngspice's own layout.

The ngspice-made cases are the decks (*.cir) beside this script, run by the
tests.  The cases below have answers chosen by hand (see README.md) that no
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
# steps_known: the architecture's nominal steps.
STEPS_VD_DB = [8.0, 5.08, 1.98, -0.94, -4.04, -6.96]
STEPS_VD_DEG = [170.0, -175.0, 160.0, 179.0, -179.0, 0.0]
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


if __name__ == "__main__":
    good_cases()
    bad_cases()
