#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# bomvar: writes the datasheet's results table from a signoff run's values.csv
# ------------------------------------------------------------------------------
"""python3 python/datasheet_table.py [--values CSV] [--datasheet MD ...] --run WORDS
python3 python/datasheet_table.py --word CORNER=DIR [CORNER=DIR ...] [--datasheet MD] --run WORDS

Reads signoff's values.csv (columns row, where, value, unit, netlist; one line a
row and corner, `where` starting with the corner's name) and the rows' limits
from the configuration (signoff/bomvar.toml and the locked limits file it
includes), and writes the results table between the marker lines of each page
given (the datasheet and the front page carry the same table):
one line a row (the five step sigmas as one), its limit, its figure at tt, its
worst figure over the corners and where it fell (a row bounded on both sides
shows its least and greatest), and whether it is met. A row with no figure in
the file reads "not yet run". WORDS name the run, and go in the line above the
table.

With --word, it writes instead the gain word's table between its own marker lines: one line a
setting (g = 6 code + fine), S21 and its phase relative to setting 0 at each corner given,
from the model bench's word files (word_cK_fJ.txt) in each run folder (python/bomvar_rf/figures.py, reduce_word).
"""

import argparse
import csv
import math
import os
import re
import sys
import tomllib

BEGIN = "<!-- results table: written by python/datasheet_table.py, not edited -->"
END = "<!-- end of the results table -->"
WORD_BEGIN = "<!-- word table: written by python/datasheet_table.py --word, not edited -->"
WORD_END = "<!-- end of the word table -->"
CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot")

# The table's lines: a label and the rows it shows (several rows: the worst of them).
LINES = (
    ("S21 at code 0", ("s21_max",)),
    ("smallest step", ("step_min",)),
    ("largest step", ("step_max",)),
    ("range, code 0 less code 5", ("range",)),
    ("S21 phase spread over the codes", ("phase_spread",)),
    ("S11, worst code", ("s11",)),
    ("S22 (the 100 ohm output), worst code", ("s22",)),
    ("NF at code 0", ("nf",)),
    ("step sigma, worst of the five steps (30 samples)",
     ("step1_sigma", "step2_sigma", "step3_sigma", "step4_sigma", "step5_sigma")),
    ("supply power", ("power",)),
    ("model S21 error, worst code", ("model_s21",)),
    ("input P1dB at code 0 (stretch)", ("p1db",)),
    ("K, 0.1 to 100 GHz", ("k_min",)),
    ("mu, 0.1 to 100 GHz", ("mu_min",)),
    ("sequencer bench failures", ("logic_failures",)),
    ("sequencer setup slack, worse of the slow and fast library", ("setup_slack_slow", "setup_slack_fast")),
    ("sequencer hold slack, worse of the slow and fast library", ("hold_slack_slow", "hold_slack_fast")),
    ("sequencer routing violations", ("route_violations",)),
    ("sequencer: routed netlist in its bench, failures", ("gate_failures",)),
    ("one slice's on minus off output capacitance", ("unit_dc",)),
    ("iref pin's headroom under vdd", ("iref_headroom",)),
    ("kick ring-down, late over early", ("ring",)),
    ("kick bench's reference tank", ("kick_integrator",)),
    ("switch cell: base nets off their rail", ("switch_faults",)),
    ("switch cell: static vdd current", ("switch_idd",)),
    ("power-up: input Vce", ("powerup_vce",)),
    ("power-up: segments off their dump path", ("powerup_steering",)),
    ("code change: gain settled to 0.1 dB", ("codechange_settle",)),
    ("code change: vb_on, vb_off excursion", ("codechange_rail",)),
    ("code change: input Vce", ("codechange_vce",)),
    ("code change: fine_en after code and fine together (7 is fine 3)", ("codechange_fine_together",)),
    ("code change: fine_en after fine alone during a walk (1 is fine 1)", ("codechange_fine_alone",)),
    ("bias loop: phase margin", ("loop_pm",)),
    ("bias cell alone, after a 1 ms vdd ramp: off its operating point", ("bias_startup",)),
    ("spirals 10 % low: S21 at code 0", ("s21_max_llo",)),
    ("spirals 10 % low: smallest step", ("step_min_llo",)),
    ("spirals 10 % low: largest step", ("step_max_llo",)),
    ("spirals 10 % low: range", ("range_llo",)),
    ("spirals 10 % low: phase spread", ("phase_spread_llo",)),
    ("spirals 10 % low: NF at code 0", ("nf_llo",)),
    ("spirals 10 % high: S21 at code 0", ("s21_max_lhi",)),
    ("spirals 10 % high: smallest step", ("step_min_lhi",)),
    ("spirals 10 % high: largest step", ("step_max_lhi",)),
    ("spirals 10 % high: range", ("range_lhi",)),
    ("spirals 10 % high: phase spread", ("phase_spread_lhi",)),
    ("spirals 10 % high: NF at code 0", ("nf_lhi",)),
    ("fine stage: its input reflection's change over the settings", ("fine_match",)),
    ("fine stage alone: smallest step", ("fine_stage_step_min",)),
    ("fine stage alone: largest step", ("fine_stage_step_max",)),
    ("model's input P1dB less the transistors' (tt)", ("p1db_model",)),
    ("word: smallest fine step", ("fine_step_min",)),
    ("word: largest fine step", ("fine_step_max",)),
    ("word: fine total F5, smallest over the codes", ("fine_total_min",)),
    ("word: fine total F5, largest over the codes", ("fine_total_max",)),
    ("word: smallest step g to g+1", ("word_step_min",)),
    ("word: largest step g to g+1", ("word_step_max",)),
    ("word: phase spread over the 36 settings", ("word_phase_spread",)),
    ("word: S11, worst setting", ("word_s11",)),
    ("word: S22, worst setting", ("word_s22",)),
)


class TableError(Exception):
    """An input that can't be read; str() names the file."""


def read_rows(config):
    """{row name: {min, max, unit, stretch}} from a configuration and the files it includes, in
    their order; paths in it are the project's, the parent of the configuration's folder."""
    root = os.path.dirname(os.path.dirname(os.path.abspath(config)))
    rows, todo, seen = {}, [os.path.abspath(config)], set()
    while todo:
        path = todo.pop(0)
        if path in seen:
            continue
        seen.add(path)
        try:
            with open(path, "rb") as stream:
                data = tomllib.load(stream)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise TableError(f"{path}: {error}") from None
        included = data.get("include", [])
        todo += [os.path.join(root, one) for one in ([included] if isinstance(included, str) else included)]
        for row in data.get("spec", []):
            rows[row["name"]] = {"min": row.get("min"), "max": row.get("max"),
                                 "unit": row.get("unit", ""), "stretch": bool(row.get("stretch"))}
    return rows


def read_values(path):
    """{row name: [(value, corner)]} from signoff's values.csv."""
    values = {}
    try:
        with open(path, newline="") as stream:
            reader = csv.DictReader(stream)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise TableError(f"{path}: not a signoff values.csv (wants the columns row, where, value)")
            for number, line in enumerate(reader, start=2):
                corner = re.split(r"[ ,]", line["where"].strip(), maxsplit=1)[0]
                try:
                    value = float(line["value"])
                except (TypeError, ValueError):
                    raise TableError(f"{path}, line {number}: value {line['value']!r} is not a number") from None
                if corner not in CORNERS:
                    raise TableError(f"{path}, line {number}: where {line['where']!r} names no corner")
                values.setdefault(line["row"], []).append((value, corner))
    except OSError as error:
        raise TableError(f"{path}: {error.strerror}") from None
    return values


def number(value):
    """A figure as the table prints it: four significant digits, no exponent where avoidable."""
    if value == 0:
        return "0"
    if abs(value) >= 1e-3 and abs(value) < 1e5:
        digits = max(0, 3 - int(math.floor(math.log10(abs(value)))))
        return f"{value:.{digits}f}"
    return f"{value:.3g}"


def limit_text(limit):
    unit = f" {limit['unit']}" if limit["unit"] else ""
    low, high = limit["min"], limit["max"]
    if low is not None and high is not None:
        return f"{low:g} to {high:g}{unit}"
    return (f">= {low:g}" if low is not None else f"<= {high:g}") + unit


def meets(value, limit):
    return (limit["min"] is None or value >= limit["min"]) and (limit["max"] is None or value <= limit["max"])


def table_line(label, names, rows, values):
    """One line of the table: label, limit, tt, worst (corner), status."""
    known = [name for name in names if name in rows]
    if not known:
        raise TableError(f"the table's line {label!r} names rows that the configuration lacks: {', '.join(names)}")
    limit = rows[known[0]]
    found = [(value, corner) for name in known for value, corner in values.get(name, [])]
    unit = f" {limit['unit']}" if limit["unit"] else ""
    if not found:
        return [label, limit_text(limit), "not yet run", "", "not yet run"]
    at_tt = [value for value, corner in found if corner == "tt"]
    if limit["min"] is not None and limit["max"] is not None:
        worst_low, worst_high = min(found), max(found)
        tt = f"{number(min(at_tt))}{unit}" if at_tt else ""
        worst = f"{number(worst_low[0])} / {number(worst_high[0])}{unit} ({worst_low[1]} / {worst_high[1]})"
    else:
        pick = min if limit["min"] is not None else max
        tt = f"{number(pick(at_tt))}{unit}" if at_tt else ""
        value, corner = pick(found)
        worst = f"{number(value)}{unit} ({corner})"
    corners = sorted({corner for _, corner in found}, key=CORNERS.index)
    status = "met" if all(meets(value, limit) for value, _ in found) else "not met"
    if limit["stretch"]:
        status += " (stretch)"
    if len(corners) < len(CORNERS):
        status += f", at {', '.join(corners)}"
    return [label, limit_text(limit), tt, worst, status]


def render(rows, values, run):
    lines = [BEGIN, "",
             f"The table below is generated by python/datasheet_table.py from signoff's values.csv of {run}.",
             "",
             "| row | limit | tt | worst (corner) | status |",
             "|---|---|---|---|---|"]
    shown = {name for _, names in LINES for name in names}
    extra = tuple((name, (name,)) for name in rows if name not in shown)
    for label, names in LINES + extra:
        lines.append("| " + " | ".join(cell.replace("|", r"\|") for cell in table_line(label, names, rows, values)) + " |")
    lines += ["", END]
    return "\n".join(lines)


def replace_between(text, table, path, begin=BEGIN, end=END):
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise TableError(f"{path}: wants one pair of the table's marker lines, {begin} then {end}")
    head, rest = text.split(begin)
    return head + table + rest.split(end, 1)[1]


def render_word(runs, run):
    """The word's table from [(corner, folder)]: S21 and phase per setting at each corner."""
    sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
    from bomvar_rf.errors import ReduceError
    from bomvar_rf.figures import reduce_word
    tables = []
    for corner, folder in runs:
        try:
            tables.append(reduce_word(folder)[1])
        except ReduceError as error:
            raise TableError(str(error)) from None
    lines = [WORD_BEGIN, "",
             f"The table below is generated by python/datasheet_table.py --word from the model bench's "
             f"files of {run}.", "",
             "| g | code | fine | " + " | ".join(f"S21 {c} | phase {c}" for c, _ in runs) + " |",
             "|---|---|---|" + "---|---|" * len(runs)]
    for i in range(len(tables[0])):
        n, k, j = tables[0][i][:3]
        cells = [f"{t[i][3]:.2f} dB | {t[i][4] + 0.0:.2f} deg" for t in tables]
        lines.append(f"| {n} | {k} | {j} | " + " | ".join(cells) + " |")
    lines += ["", WORD_END]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--values", default="build/signoff/bomvar/spec/values.csv")
    parser.add_argument("--config", default="signoff/bomvar.toml")
    parser.add_argument("--datasheet", nargs="+", default=["doc/datasheet.md", "README.md"])
    parser.add_argument("--run", required=True, help="words that name the run, e.g. 'the CI run of 2026-12-22'")
    parser.add_argument("--word", nargs="+", metavar="CORNER=DIR",
                        help="write the gain word's table from these run folders instead")
    args = parser.parse_args(argv)
    pages = {}
    try:
        if args.word:
            runs = []
            for item in args.word:
                corner, sep, folder = item.partition("=")
                if not sep or not corner or not folder:
                    raise TableError(f"--word {item}: wants CORNER=DIR")
                runs.append((corner, folder))
            table, marks = render_word(runs, args.run), (WORD_BEGIN, WORD_END)
            targets = [p for p in args.datasheet if p.endswith("datasheet.md")] or args.datasheet
        else:
            table = render(read_rows(args.config), read_values(args.values), args.run)
            marks, targets = (BEGIN, END), args.datasheet
        for page in targets:
            with open(page) as stream:
                pages[page] = replace_between(stream.read(), table, page, *marks)
    except (TableError, OSError) as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1
    for page, text in pages.items():
        with open(page, "w") as stream:
            stream.write(text)
        print(f"wrote the results table of {page} from {args.values}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
