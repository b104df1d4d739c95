# ------------------------------------------------------------------------------------------------
# tests/test_lna_sheet.py
# LNA datasheet readers: printed figures, least, CI entry
# ------------------------------------------------------------------------------------------------
import pytest

from prism_tile.checks.layout_rules import InputError
from prism_tile.views import lna_sheet

BUDGET = """| Date       | Commit  | Cells, benches and faults judged | 2 cores | All 8 cores |
|------------|---------|----------------------------------|---------|-------------|
| 2026-12-24 | aaaaaaa | primitives only                  | 884 s   | not timed   |
| 2026-12-24 | bbbbbbb | adds lna_ihp, 34 corners          | 990 s   | not timed   |
| 2026-12-25 | ccccccc | as bbbbbbb with lna_ihp's views    | 995 s   | not timed   |
"""


def _write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


def test_printed_figures_read_back(tmp_path):
    log = _write(tmp_path, "run.log", "noise\nsat_mbp_mv = 1.5e+02\nsat_mp_mv = -2.5e+01\nother = 3\n")
    assert lna_sheet.read_printed(log, ("sat_mbp_mv", "sat_mp_mv")) == {"sat_mbp_mv": 150.0, "sat_mp_mv": -25.0}


@pytest.mark.parametrize("text, says", [
    ("sat_mbp_mv = 1\n", "no sat_mp_mv"),
    ("sat_mbp_mv = 1\nsat_mp_mv = 2\nsat_mp_mv = 3\n", "printed twice"),
    ("sat_mbp_mv = 1\nsat_mp_mv = nan\n", "no sat_mp_mv"),
    ("", "no sat_mbp_mv"),
])
def test_a_missing_or_garbled_figure_fails(tmp_path, text, says):
    log = _write(tmp_path, "run.log", text)
    with pytest.raises(InputError, match=says):
        lna_sheet.read_printed(log, ("sat_mbp_mv", "sat_mp_mv"))


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(OSError, match="run.log"):
        lna_sheet.read_printed(str(tmp_path / "run.log"), ("x",))


def test_least_in_both_orders():
    first = {"tt": {"mbp": 60.0, "mp": 70.0}, "ss": {"mbp": 55.0, "mp": 80.0}}
    second = {"ss": {"mp": 80.0, "mbp": 55.0}, "tt": {"mp": 70.0, "mbp": 60.0}}
    assert lna_sheet.least(first) == (55.0, "ss", "mbp") == lna_sheet.least(second)
    # a device just under another at the other corner
    assert lna_sheet.least({"tt": {"mp": 54.999}, "ss": {"mbp": 55.0}}) == (54.999, "tt", "mp")
    with pytest.raises(ValueError):
        lna_sheet.least({})


def test_ci_time_is_the_latest_entry_that_judged_the_lna(tmp_path):
    path = _write(tmp_path, "ci-budget.md", BUDGET)
    assert lna_sheet.ci_time(path) == ("2026-12-25", "ccccccc", "995 s")


def test_ci_time_without_an_lna_entry_fails(tmp_path):
    path = _write(tmp_path, "ci-budget.md", BUDGET.replace("lna_ihp", "the mirror"))
    with pytest.raises(InputError, match="no entry that judged lna_ihp"):
        lna_sheet.ci_time(path)


def test_a_report_without_its_run_line_fails(tmp_path):
    with pytest.raises(InputError, match="no first line"):
        lna_sheet.read_csv_report(_write(tmp_path, "r.csv", "row,corner,value\nidd,tt,0.4\n"))
    with pytest.raises(InputError, match="no rows"):
        lna_sheet.read_csv_report(_write(tmp_path, "r.csv", "# run\nrow,corner,value\n"))
    run, rows = lna_sheet.read_csv_report(_write(tmp_path, "r.csv", "# the run\nrow,corner,value\nidd,tt,0.4\n"))
    assert run == "the run" and rows == [{"row": "idd", "corner": "tt", "value": "0.4"}]


def _attempt(attempt, variant, row, worst, corner, state="met"):
    return {"attempt": attempt, "variant": variant, "row": row, "worst": worst, "corner": corner, "state": state}


def test_attempt_table_pivots_each_attempt():
    rows = [_attempt("default", "clean", "s11", "-11.25", "ff_hv_hot"), _attempt("default", "half", "s11", "-12.44", "tt"),
            _attempt("narrow", "clean", "s11", "-12.68", "tt"), _attempt("narrow", "half", "nf", "6.65", "ss", "missed"),
            _attempt("narrow", "half", "s11", "-11.7", "ss"), _attempt("default", "clean", "nf", "5.7", "ff"),
            _attempt("default", "half", "nf", "6.27", "fs", "missed"), _attempt("narrow", "clean", "nf", "5.99", "ff")]
    names, table = lna_sheet.attempt_table(rows)
    assert names == ["default", "narrow"]
    assert table[0] == ["s11", "-11.25 at ff_hv_hot", "-12.44 at tt", "-12.68 at tt", "-11.7 at ss"]
    assert table[1] == ["nf", "5.7 at ff", "6.27 at fs, missed", "5.99 at ff", "6.65 at ss, missed"]


def test_attempt_table_without_a_cell_fails():
    rows = [_attempt("default", "clean", "s11", "-11.25", "ff"), _attempt("default", "half", "nf", "6.2", "ff")]
    with pytest.raises(InputError, match="no s11 of default, half"):
        lna_sheet.attempt_table(rows)
    with pytest.raises(InputError, match="no column state"):
        lna_sheet.attempt_table([{"attempt": "a", "variant": "clean", "row": "s11", "worst": "1", "corner": "tt"}])
