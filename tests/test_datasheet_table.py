# ------------------------------------------------------------------------------
# bomvar: tests of the datasheet's table generator (python/datasheet_table.py)
# ------------------------------------------------------------------------------
# Inputs in tests/cases/datasheet/: values.csv in signoff's layout with known worst figures
# (the worst first, last and inside a row's corners), a page with the marker lines, and garbled
# files. The limits are the project's own configuration (signoff/bomvar.toml and the locked file).

import os
import shutil

import pytest

import datasheet_table as dt

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "datasheet")
CONFIG = os.path.join(ROOT, "signoff", "bomvar.toml")


def table():
    """{label: [limit, tt, worst, status]} of the table rendered from the known values.csv."""
    text = dt.render(dt.read_rows(CONFIG), dt.read_values(os.path.join(CASES, "values.csv")), "a test run")
    lines = [line for line in text.split("\n") if line.startswith("| ") and not line.startswith("| row ")]
    cells = [[cell.strip() for cell in line.strip("|").split(" | ")] for line in lines]
    return {row[0]: row[1:] for row in cells}


def test_min_row_takes_the_least_corner():
    limit, tt, worst, status = table()["S21 at code 0"]
    assert limit == ">= 10 dB"
    assert tt == "17.29 dB"
    assert worst == "14.87 dB (slow_hot)"
    assert status == "met"


def test_max_row_takes_the_greatest_corner():
    limit, tt, worst, status = table()["NF at code 0"]
    assert limit == "<= 5.5 dB"
    assert (tt, worst) == ("3.530 dB", "5.010 dB (slow_hot)")
    assert status == "met, at tt, slow_hot, fast_cold"


def test_two_sided_row_shows_both_ends_and_misses():
    limit, tt, worst, status = table()["smallest step"]
    assert limit == "2.5 to 3.5 dB"
    assert tt == "2.920 dB"
    assert worst == "2.470 / 3.400 dB (slow_cold / slow_hot)"
    assert status.startswith("not met")


def test_five_sigma_rows_give_their_worst():
    _, tt, worst, status = table()["step sigma, worst of the five steps (30 samples)"]
    assert tt == "0.04100 dB"
    assert worst == "0.04400 dB (slow_hot)"
    assert status == "met, at tt, slow_hot"


def test_row_missed_at_one_corner_is_not_met():
    _, tt, worst, status = table()["code change: gain settled to 0.1 dB"]
    assert tt == "222.4 ns"
    assert worst == "312.5 ns (fast_cold)"
    assert status == "not met, at tt, slow_hot, fast_cold"


def test_row_with_no_figure_reads_not_yet_run():
    assert table()["supply power"] == ["<= 22 mW", "not yet run", "", "not yet run"]
    assert table()["model S21 error, worst code"][1] == "not yet run"


def test_row_at_one_corner_has_no_tt_figure():
    _, tt, worst, status = table()["power-up: input Vce"]
    assert (tt, worst, status) == ("", "0.5058 V (slow_cold)", "met, at slow_cold")


def test_every_configured_row_has_a_line():
    rows = dt.read_rows(CONFIG)
    text = dt.render(rows, {}, "no run")
    shown = {name for _, names in dt.LINES for name in names}
    for name in rows:
        assert name in shown or f"| {name} |" in text


def test_table_goes_between_the_markers(tmp_path):
    page = tmp_path / "datasheet.md"
    shutil.copy(os.path.join(CASES, "datasheet.md"), page)
    status = dt.main(["--values", os.path.join(CASES, "values.csv"), "--config", CONFIG,
                      "--datasheet", str(page), "--run", "a test run"])
    text = page.read_text()
    assert status == 0
    assert "an old table" not in text
    assert text.startswith("# a datasheet's page\n\nText above the table.\n\n" + dt.BEGIN)
    assert text.endswith(dt.END + "\n\nText below the table.\n")
    assert "from signoff's values.csv of a test run." in text
    # a second run gives the same page
    dt.main(["--values", os.path.join(CASES, "values.csv"), "--config", CONFIG,
             "--datasheet", str(page), "--run", "a test run"])
    assert page.read_text() == text


@pytest.mark.parametrize("name, words", [
    ("garbled.csv", "is not a number"),
    ("nocorner.csv", "names no corner"),
    ("wrongcolumns.csv", "not a signoff values.csv"),
    ("absent.csv", "No such file"),
])
def test_bad_values_are_refused_naming_the_file(name, words):
    with pytest.raises(dt.TableError) as error:
        dt.read_values(os.path.join(CASES, name))
    assert name in str(error.value) and words in str(error.value)


def test_page_without_markers_is_refused(tmp_path, capsys):
    page = tmp_path / "nomarkers.md"
    shutil.copy(os.path.join(CASES, "nomarkers.md"), page)
    status = dt.main(["--values", os.path.join(CASES, "values.csv"), "--config", CONFIG,
                      "--datasheet", str(page), "--run", "a test run"])
    assert status == 1
    assert "marker lines" in capsys.readouterr().err
    assert page.read_text() == "# a page with no markers\n"


def test_word_table_from_known_runs(tmp_path):
    """The word table: a line a setting, S21 and phase at each corner given, from the known
    word case (tests/cases/word_known) given as two corners."""
    page = tmp_path / "page.md"
    page.write_text(f"head\n{dt.WORD_BEGIN}\nold\n{dt.WORD_END}\ntail\n")
    folder = os.path.join(ROOT, "tests", "cases", "word_known")
    assert dt.main(["--word", f"tt={folder}", f"slow_hot={folder}", "--datasheet", str(page),
                    "--run", "a test run"]) == 0
    text = page.read_text()
    lines = [ln for ln in text.split("\n") if ln.startswith("| ") and not ln.startswith("| g ")]
    assert len(lines) == 36
    assert lines[0] == "| 0 | 0 | 0 | 12.00 dB | 0.00 deg | 12.00 dB | 0.00 deg |"
    assert lines[20].startswith("| 20 | 3 | 2 | ")
    assert "0.50 deg" in lines[20]
    assert text.startswith("head\n") and text.endswith("tail\n") and "old" not in text


def test_word_table_refuses_a_bad_argument(tmp_path, capsys):
    page = tmp_path / "page.md"
    page.write_text(f"{dt.WORD_BEGIN}\n{dt.WORD_END}\n")
    assert dt.main(["--word", "tt", "--datasheet", str(page), "--run", "x"]) == 1
    assert "CORNER=DIR" in capsys.readouterr().err
    assert page.read_text() == f"{dt.WORD_BEGIN}\n{dt.WORD_END}\n"
