# ------------------------------------------------------------------------------------------------
# tests/test_datasheet.py
# Datasheet generator on small sign-off runs
# ------------------------------------------------------------------------------------------------
import dataclasses
import json
import os
import re
import shutil
import subprocess

import klayout.db as db
import pytest

from conftest import ROOT
from prism_tile.checks.layout_rules import InputError
from prism_tile.kits import KitError, kit
from prism_tile.views import datasheet, passives
from test_well_junction import draw_islands

CASES  = os.path.join(os.path.dirname(__file__), "cases", "datasheet")
DECK   = os.path.join(CASES, "saturation", "reuse.sp")  # the stack biased from the mirror
CONFIG = "signoff/mini.toml"
KIT    = "ihp-sg13g2"
RUN    = "build/signoff/mini"
HEAD   = "abc1234"  # the checkout's commit, as the case's root is no checkout
STAMP  = "def5678"  # the case run's commit line
SOURCE = 1.0e9      # s, every source's mtime; the run's report and commit line come 10 s later


def settle(root, run: str):
    """Give every source one mtime and the run's report and commit line a later one, as after `make`."""
    (root / "src" / "prism_tile").mkdir(parents=True, exist_ok=True)
    (root / "src" / "prism_tile" / "__init__.py").write_text("")
    for folder in ("src", "benches", "signoff"):
        for d, _, names in os.walk(root / folder):
            for n in names:
                os.utime(os.path.join(d, n), (SOURCE, SOURCE))
    for n in ("report.json", "commit"):
        os.utime(root / run / n, (SOURCE + 10, SOURCE + 10))


def touch(path, seconds: float):
    os.utime(path, (seconds, seconds))


def add_saturation(root, run: str, config: str, case: str):
    """The case's saturation row and the corners it reads, the reuse deck with its bias, and the run's
    value and log of the bench at each corner."""
    path = root / config
    with open(os.path.join(case, "config.toml")) as f:
        path.write_text(path.read_text() + "\n" + f.read())
    values = root / run / "spec" / "values.csv"
    with open(os.path.join(case, "values.csv")) as f:
        values.write_text(values.read_text() + f.read())
    shutil.copy(DECK, root / "benches" / "reuse.sp")
    for name in os.listdir(os.path.join(case, "logs")):
        folder = root / run / "spec" / "reuse" / name.removesuffix(".txt")
        folder.mkdir(parents=True)
        shutil.copy(os.path.join(case, "logs", name), folder / "run.log")


def write_report(path, text: str):
    """Rewrite a run's report.json, keeping it before its commit line as `make` leaves it."""
    path.write_text(text)
    touch(path, SOURCE + 10)


@pytest.fixture
def case(tmp_path, monkeypatch):
    """A project root with the case's config, limits, decks, run and passive report."""
    root = tmp_path / "root"
    for folder in ("signoff", "benches/xbody_pair", f"{RUN}/spec", "build/gds", "doc"):
        (root / folder).mkdir(parents=True)
    shutil.copy(os.path.join(CASES, "mini.toml"), root / "signoff")
    shutil.copy(os.path.join(CASES, "mini.limits.toml"), root / "signoff")
    for deck in os.listdir(os.path.join(CASES, "decks")):
        shutil.copy(os.path.join(CASES, "decks", deck), root / "benches")
    shutil.copy(os.path.join(ROOT, "benches", "xbody_pair", "well_junction.sp"), root / "benches" / "xbody_pair")
    shutil.copy(os.path.join(CASES, "values.csv"), root / RUN / "spec")
    shutil.copy(os.path.join(CASES, "report.json"), root / RUN)
    shutil.copy(os.path.join(CASES, "commit"), root / RUN)
    shutil.copy(os.path.join(CASES, "passives.csv"), root / "doc" / "passives_sg13g2.csv")
    draw_islands(str(root / "build" / "gds" / "xbody_pair.gds"), [(0.0, 7.0, 4.5), (12.0, 7.0, 4.5)])
    add_saturation(root, RUN, CONFIG, os.path.join(CASES, "saturation"))
    settle(root, RUN)

    # the case is no checkout
    monkeypatch.setattr(datasheet, "commit", lambda root: HEAD)
    return root


def render(root) -> str:
    return datasheet.render(CONFIG, KIT, str(root))


def set_values(root, row: str, values: list[tuple[str, float]]):
    """Replace a row's lines of the run's values.csv."""
    path = root / RUN / "spec" / "values.csv"
    lines = path.read_text().splitlines()
    kept = [ln for ln in lines if not ln.startswith(row + ",")]
    unit = "%" if row != "reuse_boost" else ""
    kept += [f"{row},{where},{value},{unit},layout" for where, value in values]
    path.write_text("\n".join(kept) + "\n")


def table_row(text: str, row: str) -> list[str]:
    """The cells of the characteristics table's line of `row`."""
    for line in text.splitlines():
        cells = [c.strip() for c in line.strip("|").split("|")]
        if line.startswith("|") and cells[0] == row and len(cells) == 7:
            return cells
    raise AssertionError(f"no characteristics line for {row}")


# ------------------------------------------------------------------------------------------------
# worst corner, margin

@pytest.mark.parametrize("order", [(("tt", 6.0), ("ss_lv_cold", 5.5), ("ff_hv_hot", 7.0)),
                                   (("tt", 6.0), ("ff_hv_hot", 7.0), ("ss_lv_cold", 5.5))])
def test_min_only_row_takes_its_least_value(case, order):
    set_values(case, "xbody_boost", list(order))
    cells = table_row(render(case), "xbody_boost")
    assert cells[3] == "6 %"
    assert cells[4] == "5.5 % at ss_lv_cold"
    assert cells[5] == "0.5 % (met)"


@pytest.mark.parametrize("order", [(("tt", 0.64), ("ss_lv_cold", 0.9), ("ff_hv_hot", 0.5)),
                                   (("tt", 0.64), ("ff_hv_hot", 0.5), ("ss_lv_cold", 0.9))])
def test_max_only_row_takes_its_greatest_value(case, order):
    set_values(case, "mim_bottom", list(order))
    cells = table_row(render(case), "mim_bottom")
    assert cells[4] == "0.9 % at ss_lv_cold"
    assert cells[5] == "1.1 % (met)"


@pytest.mark.parametrize("order", [(("tt", 0.3), ("ss_lv_cold", -1.8), ("ff_hv_hot", 1.5)),
                                   (("tt", 0.3), ("ff_hv_hot", 1.5), ("ss_lv_cold", -1.8))])
def test_two_sided_row_takes_the_value_nearest_a_limit(case, order):
    set_values(case, "mirror_ratio", list(order))
    cells = table_row(render(case), "mirror_ratio")
    assert cells[4] == "-1.8 % at ss_lv_cold"
    assert cells[5] == "0.2 % (met)"


@pytest.mark.parametrize("order", [(("tt", 0.3), ("ss_lv_cold", -1.2), ("ff_hv_hot", 1.9)),
                                   (("tt", 0.3), ("ff_hv_hot", 1.9), ("ss_lv_cold", -1.2))])
def test_two_sided_row_larger_side_wins_when_nearer(case, order):
    set_values(case, "mirror_ratio", list(order))
    cells = table_row(render(case), "mirror_ratio")
    assert cells[4] == "1.9 % at ff_hv_hot"


def test_row_just_past_its_limit_is_unmet(case):
    set_values(case, "xbody_boost", [("tt", 5.2), ("ss_lv_cold", 4.99), ("ff_hv_hot", 6.0)])
    cells = table_row(render(case), "xbody_boost")
    assert cells[4] == "4.99 % at ss_lv_cold"
    assert cells[5] == "-0.01 % (unmet)"


def test_row_just_inside_its_limit_is_met(case):
    set_values(case, "xbody_boost", [("tt", 5.2), ("ss_lv_cold", 5.0), ("ff_hv_hot", 6.0)])
    assert table_row(render(case), "xbody_boost")[5] == "0 % (met)"


def test_margin_by_hand(case):
    # mirror_ratio: worst 1.745 % at ff_hv_hot, limit 2 %: margin 2 - 1.745 = 0.255 %
    cells = table_row(render(case), "mirror_ratio")
    assert cells[4] == "1.745 % at ff_hv_hot"
    assert cells[5] == "0.255 % (met)"


def test_samples_row_gives_both_values(case):
    cells = table_row(render(case), "mirror_mc")
    assert cells[3] == "-2.2 % and 2.5 % (mean - 3 sigma, mean + 3 sigma)"
    assert cells[4].startswith("2.5 % (mean + 3 sigma) at tt")
    assert cells[5] == "2.5 % (met)"


def test_row_past_at_passive_crossings_is_counted(case):
    text = render(case)
    assert "| mim_cap | from -5 to 5 % | -9.681 % at ss_lv_cold_cap_bcs | 10.31 % at ff_lv_hot_cap_wcs and 2 more with the same value | 8 of 16 |" in text
    assert "follows the kit's cap_cmim spread at the cap corners" in text


# ------------------------------------------------------------------------------------------------
# the whole sheet

def test_sheet_is_complete(case):
    text = render(case)
    first = text.splitlines()[0]
    assert "make datasheet" in first and "mini" in first and STAMP in first and "do not edit" in first
    for number, primitive in enumerate(datasheet.PRIMITIVES, start=2):
        assert f"## {number}. {primitive}" in text
        for sub, part in enumerate(("Description", "Ports", "Parameters", "Characteristics"), start=1):
            assert f"### {number}.{sub} {part}" in text
    assert "| w | um | 20 | 20 to 40 |" in text
    assert "| flavour | - | n | n, p |" in text
    assert "(only with flavour = n)" in text
    assert "| xbody_pair_p | 222.12 |" in text
    assert "| p-well area A | 31.5 um2 |" in text and "| p-well perimeter P | 23 um |" in text
    assert "## 7. Saturation of the current sources" in text and "## 8." not in text
    for sub, part in enumerate(("Requirement", "At the typical process", "Least VDS - VDSAT over the corners"), start=1):
        assert f"### 7.{sub} {part}" in text


# ------------------------------------------------------------------------------------------------
# inputs that must fail

def test_missing_values_fail(case):
    os.remove(case / RUN / "spec" / "values.csv")
    with pytest.raises(OSError, match="values.csv"):
        render(case)


@pytest.mark.parametrize("line", ["xbody_boost,tt,11.5", "xbody_boost,tt,eleven,%,layout", "xbody_boost,tt,nan,%,layout",
                                  "xbody_boost,tt,11.5,%,layout,extra"])
def test_garbled_values_line_fails(case, line):
    path = case / RUN / "spec" / "values.csv"
    path.write_text(path.read_text() + line + "\n")
    with pytest.raises(InputError, match="values.csv, |values.csv: line"):
        render(case)


def test_values_without_header_fail(case):
    path = case / RUN / "spec" / "values.csv"
    path.write_text("\n".join(path.read_text().splitlines()[1:]) + "\n")
    with pytest.raises(InputError, match="values.csv: the first line"):
        render(case)


def test_limits_row_with_no_value_fails(case):
    path = case / RUN / "spec" / "values.csv"
    path.write_text("".join(ln for ln in path.read_text().splitlines(True) if not ln.startswith("mim_bottom,")))
    with pytest.raises(InputError, match="values.csv: no value of row mim_bottom"):
        render(case)


def test_value_of_no_row_fails(case):
    set_values(case, "nf_db", [("tt", 3.0)])
    with pytest.raises(InputError, match="row nf_db is no row"):
        render(case)


def test_missing_report_fails(case):
    os.remove(case / RUN / "report.json")
    with pytest.raises(OSError, match="report.json"):
        render(case)


def test_garbled_report_fails(case):
    (case / RUN / "report.json").write_text('{"figures": {"xbody_pair.area_um2": 25')
    with pytest.raises(InputError, match="report.json: not JSON"):
        render(case)


def test_report_without_an_area_fails(case):
    path = case / RUN / "report.json"
    write_report(path, path.read_text().replace('"guard_ring.area_um2"', '"guard_ring.width_um"'))
    with pytest.raises(InputError, match="report.json: no figure guard_ring.area_um2"):
        render(case)


def test_missing_limits_fail(case):
    os.remove(case / "signoff" / "mini.limits.toml")
    with pytest.raises(OSError, match="mini.limits.toml"):
        render(case)


def test_garbled_limits_fail(case):
    path = case / "signoff" / "mini.limits.toml"
    path.write_text(path.read_text() + "\n[[spec]\nname = \n")
    with pytest.raises(InputError, match="mini.limits.toml: not TOML"):
        render(case)


def test_missing_passive_report_fails(case):
    os.remove(case / "doc" / "passives_sg13g2.csv")
    with pytest.raises(OSError, match="passives_sg13g2.csv"):
        render(case)


def test_passive_report_short_of_a_corner_fails(case):
    path = case / "doc" / "passives_sg13g2.csv"
    path.write_text("".join(ln for ln in path.read_text().splitlines(True) if not ln.startswith("mim_cap,ff_hv_hot_cap_wcs")))
    with pytest.raises(InputError, match="row mim_cap has 15 corners"):
        render(case)


def test_passive_report_without_its_run_fails(case):
    path = case / "doc" / "passives_sg13g2.csv"
    path.write_text("".join(path.read_text().splitlines(True)[1:]))
    with pytest.raises(InputError, match="passives_sg13g2.csv: the first line"):
        render(case)


def test_missing_layout_fails(case):
    os.remove(case / "build" / "gds" / "xbody_pair.gds")
    with pytest.raises(OSError, match="xbody_pair.gds"):
        render(case)


def test_unknown_kit_fails(case):
    with pytest.raises(KitError):
        datasheet.render(CONFIG, "nokit", str(case))


# ------------------------------------------------------------------------------------------------
# the run's name

def test_commit_names_the_checkout():
    head = subprocess.run(["git", "-C", ROOT, "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
    changed = subprocess.run(["git", "-C", ROOT, "status", "--porcelain", "--untracked-files=no"],
                             capture_output=True, text=True, check=True).stdout.strip()
    assert datasheet.commit(ROOT) == head.stdout.strip() + (" plus uncommitted changes" if changed else "")


def test_commit_outside_a_checkout_fails(tmp_path):
    with pytest.raises(OSError, match="git can't name the commit"):
        datasheet.commit(str(tmp_path))


def test_run_is_named_by_its_commit_line_and_the_junction_by_the_checkout(case):
    text = render(case)
    assert f"(signoff/mini.toml at commit {STAMP}); do not edit" in text.splitlines()[0]
    assert f"| signoff/mini.toml at commit {STAMP} |" in text
    assert f"| benches/xbody_pair/well_junction.sp at commit {HEAD} |" in text
    assert f"mini.toml at commit {HEAD}" not in text


def test_commit_line_with_uncommitted_changes_is_named(case):
    path = case / RUN / "commit"
    path.write_text(f"{STAMP} plus uncommitted changes\n")
    touch(path, SOURCE + 10)
    assert f"| signoff/mini.toml at commit {STAMP} plus uncommitted changes |" in render(case)


@pytest.mark.parametrize("text", ["abcdef0\n", "abcdef0", "ABCDEF0\n", "0123456789abcdef0123456789abcdef01234567\n",
                                  "abcdef0 plus uncommitted changes\n"])
def test_commit_line_read(tmp_path, text):
    path = tmp_path / "commit"
    path.write_text(text)
    assert datasheet.read_commit(str(path)) == text.rstrip("\n")


@pytest.mark.parametrize("text, says", [
    ("", "commit: empty"),
    ("\n", "commit: empty"),
    ("abcdef\n", "commit: not one line"),
    ("0123456789abcdef0123456789abcdef012345678\n", "commit: not one line"),
    ("abcdefg\n", "commit: not one line"),
    ("abcdef0 plus changes\n", "commit: not one line"),
    ("abcdef0\nabcdef0\n", "commit: not one line"),
    ("abcdef0\n\n", "commit: not one line"),
    (" abcdef0\n", "commit: not one line"),
    ("fatal: not a git repository\n", "commit: not one line"),
])
def test_commit_line_garbled_fails(tmp_path, text, says):
    path = tmp_path / "commit"
    path.write_text(text)
    with pytest.raises(InputError, match=says):
        datasheet.read_commit(str(path))


def test_run_without_its_commit_line_fails(case):
    os.remove(case / RUN / "commit")
    with pytest.raises(InputError, match="mini/commit: no such file, which `prism-tile stamp` writes"):
        render(case)


def test_run_with_a_garbled_commit_line_fails(case):
    path = case / RUN / "commit"
    path.write_text("HEAD\n")
    touch(path, SOURCE + 10)
    with pytest.raises(InputError, match="mini/commit: not one line"):
        render(case)


# ------------------------------------------------------------------------------------------------
# the report against its sources

@pytest.mark.parametrize("source", ["src/prism_tile/__init__.py", "benches/xbody.sp", "benches/xbody_pair/well_junction.sp",
                                    "signoff/mini.toml", "signoff/mini.limits.toml"])
def test_source_a_second_newer_than_the_report_fails(case, source):
    touch(case / source, SOURCE + 11)
    with pytest.raises(InputError, match=f"mini/report.json: older than \\S*{re.escape(source)}, so the run judged"):
        render(case)


@pytest.mark.parametrize("report", [SOURCE + 1, SOURCE])
def test_report_a_second_newer_than_every_source_or_as_old_passes(case, report):
    touch(case / RUN / "report.json", report)
    touch(case / RUN / "commit", report)
    render(case)


@pytest.mark.parametrize("deck, config, newest", [(SOURCE + 12, SOURCE + 11, "benches/mim.sp"),
                                                  (SOURCE + 11, SOURCE + 12, "signoff/mini.toml")])
def test_newest_source_is_named(case, deck, config, newest):
    touch(case / "benches" / "mim.sp", deck)
    touch(case / "signoff" / "mini.toml", config)
    with pytest.raises(InputError, match=f"older than \\S*{re.escape(newest)},"):
        render(case)


@pytest.mark.parametrize("commit, passes", [(SOURCE + 9, False), (SOURCE + 10, True), (SOURCE + 11, True)])
def test_commit_line_older_than_its_report_fails(case, commit, passes):
    touch(case / RUN / "commit", commit)
    if passes:
        render(case)
    else:
        with pytest.raises(InputError, match="mini/commit: older than \\S*report.json, so it names an earlier run"):
            render(case)


def test_no_python_source_fails(case):
    shutil.rmtree(case / "src")
    with pytest.raises(InputError, match="src/prism_tile: no Python source"):
        render(case)


def test_no_deck_fails(case):
    shutil.rmtree(case / "benches")
    with pytest.raises(InputError, match="benches: no deck"):
        render(case)


# ------------------------------------------------------------------------------------------------
# which cell a row measures, what the DRC leaves out

def characteristics(text: str, number: int) -> str:
    """The paragraph that opens section N.4."""
    return text.split(f"### {number}.4 Characteristics\n\n", 1)[1].split("\n\n", 1)[0]


@pytest.mark.parametrize("row, cell", [("xbody_boost", "xbody_pair"), ("reuse_boost", "reuse_stack"),
                                       ("mirror_ratio", "cascode_mirror"), ("mirror_mc", "cascode_mirror"),
                                       ("mim_cap", "mim_array"), ("mim_bottom", "mim_array")])
def test_row_names_the_cell_its_bench_measures(case, row, cell):
    assert table_row(render(case), row)[1] == cell


def test_row_names_the_cell_its_deck_instantiates(case):
    deck = case / "benches" / "xbody.sp"
    deck.write_text(deck.read_text().replace(" xbody_pair\n", " xbody_pair_p\n"))
    touch(deck, SOURCE)
    assert table_row(render(case), "xbody_boost")[1] == "xbody_pair_p"


def test_other_cells_are_held_to_layout_checks_without_a_row(case):
    text = render(case)
    assert ("Each of the specification's rows for xbody_pair is measured on the one cell that its bench instantiates, "
            "named in the table, on its extracted layout at every corner of run 1. The other cell of the range in "
            "section 2.3 is not simulated, and run 1 holds it to DRC, LVS and extraction without a row.") in text
    assert ("The config holds no other cell of reuse_stack, and run 1 also holds reuse_stack to DRC, LVS and "
            "extraction.") in text
    assert "the same rows of the same cells span these values" in text


def test_other_cells_counted_past_one(case):
    config = case / "signoff" / "mini.toml"
    config.write_text(config.read_text().replace('"xbody_pair_p", ', '"xbody_pair_p", "xbody_pair_n_w10_ng4", '))
    report = case / RUN / "report.json"
    data = json.loads(report.read_text())
    data["figures"]["xbody_pair_n_w10_ng4.area_um2"] = 234.0
    for check in datasheet.HELD:
        data["checks"][check]["items"].append({"name": "xbody_pair_n_w10_ng4", "status": "pass", "text": "held"})
    write_report(report, json.dumps(data))
    touch(config, SOURCE)
    text = render(case)
    assert ("The other 2 cells of the range in section 2.3 are not simulated, and run 1 holds them to DRC, LVS and "
            "extraction without a row.") in text
    assert "| w | um | 20 | 10 to 40 |" in text


DRC_NOTES = ("In run 1's DRC, as its report notes, density rules run only on cells with density = true and antenna "
             "rules are not run.")


def test_every_mention_of_drc_says_what_it_leaves_out(case):
    text = render(case)
    mentions = [p for p in text.split("\n\n") if "DRC" in p]
    assert len(mentions) == 5
    assert all(DRC_NOTES in p for p in mentions)
    assert "sign-off holds it to DRC" not in text
    assert (f"No row of the specification measures guard_ring, and run 1 holds each of its cells to DRC. {DRC_NOTES} "
            "The config marks no cell of guard_ring as a finished tile with density = true, so the density rules check "
            "none of them.") in text


def set_notes(root, notes):
    report = root / RUN / "report.json"
    data = json.loads(report.read_text())
    data["checks"]["drc"]["notes"] = notes
    write_report(report, json.dumps(data))


def test_drc_notes_are_the_reports(case):
    set_notes(case, ["antenna rules are not run"])
    text = render(case)
    assert "In run 1's DRC, as its report notes, antenna rules are not run. The table gives" in text
    assert "density" not in text


def test_drc_without_notes_says_so(case):
    set_notes(case, [])
    assert "Run 1's report notes no rule that its DRC leaves out." in characteristics(render(case), 6)


@pytest.mark.parametrize("notes", ["antenna rules are not run", [3], [""], None])
def test_drc_notes_garbled_fail(case, notes):
    set_notes(case, notes)
    with pytest.raises(InputError, match="report.json: the drc check's notes are not a list of sentences"):
        render(case)


@pytest.mark.parametrize("check", ["drc", "lvs", "pex"])
def test_report_without_a_layout_check_fails(case, check):
    report = case / RUN / "report.json"
    data = json.loads(report.read_text())
    del data["checks"][check]
    write_report(report, json.dumps(data))
    with pytest.raises(InputError, match=f"report.json: no {check} check"):
        render(case)


@pytest.mark.parametrize("check", ["drc", "lvs", "pex"])
def test_layout_check_without_an_item_for_a_cell_fails(case, check):
    report = case / RUN / "report.json"
    data = json.loads(report.read_text())
    data["checks"][check]["items"] = [i for i in data["checks"][check]["items"] if i["name"] != "xbody_pair_p"]
    write_report(report, json.dumps(data))
    with pytest.raises(InputError, match=f"report.json: the {check} check holds no item for xbody_pair_p"):
        render(case)


@pytest.mark.parametrize("items", [None, "xbody_pair", [{"status": "pass"}]])
def test_layout_check_items_garbled_fail(case, items):
    report = case / RUN / "report.json"
    data = json.loads(report.read_text())
    data["checks"]["pex"]["items"] = items
    write_report(report, json.dumps(data))
    with pytest.raises(InputError, match="report.json: the pex check's items are not a list of named items"):
        render(case)


def test_report_without_checks_fails(case):
    report = case / RUN / "report.json"
    data = json.loads(report.read_text())
    del data["checks"]
    write_report(report, json.dumps(data))
    with pytest.raises(InputError, match="report.json: no checks"):
        render(case)


@pytest.mark.parametrize("extra, number, says", [
    ('[[cell]]\nname = "guard_ring"\ndensity = true\n', 6,
     "The config marks every cell of guard_ring as a finished tile with density = true, so the density rules check them all."),
    ('[[cell]]\nname = "guard_ring"\ndensity = false\n', 6,
     "The config marks no cell of guard_ring as a finished tile with density = true, so the density rules check none of them."),
    ('[[cell]]\nname = "xbody_pair"\ndensity = true\n', 2,
     "The config marks xbody_pair as a finished tile with density = true, so the density rules check only this cell of xbody_pair."),
])
def test_finished_tiles_are_the_configs(case, extra, number, says):
    config = case / "signoff" / "mini.toml"
    config.write_text(config.read_text() + "\n" + extra)
    touch(config, SOURCE)
    assert says in characteristics(render(case), number)


def test_finished_tiles_by_default_and_one_taken_out(case):
    config = case / "signoff" / "mini.toml"
    text = config.read_text().replace('layout = "build/gds/{cell}.gds"', 'layout = "build/gds/{cell}.gds"\ndensity = true')
    config.write_text(text + '\n[[cell]]\nname = "xbody_pair_p"\ndensity = false\n')
    touch(config, SOURCE)
    text = render(case)
    assert "The config marks xbody_pair as a finished tile with density = true" in characteristics(text, 2)
    assert "The config marks every cell of guard_ring as a finished tile" in characteristics(text, 6)


@pytest.mark.parametrize("where", ["library", "cell"])
def test_finished_tile_garbled_fails(case, where):
    config = case / "signoff" / "mini.toml"
    text = config.read_text()
    if where == "library":
        text = text.replace('layout = "build/gds/{cell}.gds"', 'layout = "build/gds/{cell}.gds"\ndensity = "yes"')
    else:
        text += '\n[[cell]]\nname = "guard_ring"\ndensity = 1\n'
    config.write_text(text)
    touch(config, SOURCE)
    with pytest.raises(InputError, match="mini.toml: .*density = .* is not true or false"):
        render(case)


# ------------------------------------------------------------------------------------------------
# the passive crossings' run

def test_crossings_are_the_sixteen():
    limits = datasheet.read_toml(os.path.join(ROOT, "signoff", "primitives_ihp.limits.toml"))
    corners = passives.crossings(limits)
    assert len(corners) == 16 == len({c["name"] for c in corners})
    assert {(c.get("res", "typ"), c.get("cap", "typ")) for c in corners} == {("bcs", "typ"), ("wcs", "typ"), ("typ", "bcs"), ("typ", "wcs")}
    ss = [c for c in corners if c["name"].startswith("ss_lv_cold_")]
    assert all((c["process"], c["vdd"], c["temp"]) == ("ss", 1.08, -40) for c in ss)


def test_crossings_need_their_mos_corners():
    with pytest.raises(passives.PassivesError, match="no corner ss_lv_cold"):
        passives.crossings({"corner": [{"name": "tt", "process": "tt", "vdd": 1.2, "temp": 27}]})


def test_copy_is_a_config_signoff_reads(tmp_path):
    copy = tmp_path / "primitives_ihp_passives.toml"
    passives.write_copy(ROOT, copy=str(copy))
    p = subprocess.run(["signoff", "validate", str(copy)], cwd=ROOT, capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr


def test_sky130_crossings_are_res_and_cap_low_and_high_together():
    limits = datasheet.read_toml(os.path.join(ROOT, "signoff", "primitives_sky130.limits.toml"))
    corners = passives.crossings(limits, "sky130")
    assert len(corners) == 16 == len({c["name"] for c in corners}) == passives.count("sky130")
    assert {(c["res"], c["cap"]) for c in corners} == {("low", "low"), ("low", "high"), ("high", "low"), ("high", "high")}
    assert {c["name"].rsplit("_res_", 1)[0] for c in corners} == set(passives.MOS)
    assert {"ss_lv_cold_res_low_cap_high", "ff_hv_hot_res_high_cap_low"} <= {c["name"] for c in corners}
    ss = [c for c in corners if c["name"].startswith("ss_lv_cold_")]
    assert all((c["process"], c["vdd"], c["temp"]) == ("ss", 1.62, -40) for c in ss)


@pytest.mark.parametrize("level", ["bcs", "wcs", "typ"])
def test_sky130_crossings_take_no_sg13g2_level(level):
    assert all(level not in (c["res"], c["cap"]) for c in passives.crossings(
        datasheet.read_toml(os.path.join(ROOT, "signoff", "primitives_sky130.limits.toml")), "sky130"))


def test_crossings_of_nokit_fail():
    limits = datasheet.read_toml(os.path.join(ROOT, "signoff", "primitives_sky130.limits.toml"))
    with pytest.raises(passives.PassivesError, match="kit nokit: the passive crossings are set for ihp-sg13g2, sky130 only"):
        passives.crossings(limits, "nokit")


def test_crossings_of_the_other_kits_limits_fail():
    limits = datasheet.read_toml(os.path.join(ROOT, "signoff", "primitives_ihp.limits.toml"))
    with pytest.raises(passives.PassivesError, match="the limits are for kit ihp-sg13g2, not sky130"):
        passives.crossings(limits, "sky130")


def test_run_of_nokit_fails(capsys):
    assert passives.main(["--kit", "nokit"]) == 1
    assert "passives: kit nokit" in capsys.readouterr().err


def test_sky130_copy_is_a_config_signoff_reads(tmp_path):
    copy = tmp_path / "primitives_sky130_passives.toml"
    added = passives.write_copy(ROOT, copy=str(copy), kit="sky130")
    text = copy.read_text()
    assert 'include = "signoff/primitives_sky130.limits.toml"' in text
    assert all(f'name = "{c["name"]}"' in text for c in added)
    p = subprocess.run(["signoff", "validate", str(copy)], cwd=ROOT, capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr


def test_sky130_command_runs_its_copy_into_its_folder():
    cmd = passives.command([{"name": "a"}, {"name": "b"}], "sky130")
    assert cmd[:3] == ["signoff", "sim", "build/primitives_sky130_passives.toml"]
    assert cmd[cmd.index("--out") + 1] == "build/signoff/primitives_sky130_passives"
    assert cmd[cmd.index("--corner") + 1] == "a,b"
    assert passives.of_kit("sky130").report == "doc/passives_sky130.csv"


def sim_values(tmp_path, lines: list[str]) -> str:
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(ln + "\n" for ln in lines))
    return str(path)


CORNERS = [{"name": "ss_lv_cold_res_bcs"}, {"name": "ss_lv_cold_cap_wcs"}]


def test_sim_values_read(tmp_path, monkeypatch):
    monkeypatch.setattr(passives, "ROWS", ("mim_cap",))
    path = sim_values(tmp_path, ["mim_cap,ss_lv_cold_res_bcs,0.28,%,layout", "mim_cap,ss_lv_cold_cap_wcs,10.24,%,layout"])
    assert passives.read_values(path, CORNERS) == [("mim_cap", "ss_lv_cold_res_bcs", 0.28, "%"), ("mim_cap", "ss_lv_cold_cap_wcs", 10.24, "%")]


@pytest.mark.parametrize("lines, says", [
    (["mim_cap,ss_lv_cold_res_bcs,0.28,%,layout"], "no value for mim_cap at ss_lv_cold_cap_wcs"),
    (["mim_cap,ss_lv_cold_res_bcs,0.28,%,layout", "mim_cap,ss_lv_cold_cap_wcs,ten,%,layout"], "is no number"),
    (["mim_cap,ss_lv_cold_res_bcs,0.28,%", "mim_cap,ss_lv_cold_cap_wcs,10.24,%,layout"], "4 fields"),
    (["mim_cap,ss_lv_cold_res_bcs,0.28,%,layout", "mim_cap,ss_lv_cold_cap_wcs,10.24,%,schematic"], "not the layout"),
])
def test_sim_values_that_fail(tmp_path, monkeypatch, lines, says):
    monkeypatch.setattr(passives, "ROWS", ("mim_cap",))
    with pytest.raises(passives.PassivesError, match=says):
        passives.read_values(sim_values(tmp_path, lines), CORNERS)


def test_sim_values_missing_fail(tmp_path):
    with pytest.raises(OSError, match="values.csv"):
        passives.read_values(str(tmp_path / "values.csv"), CORNERS)


def test_vbg_at_the_crossings_names_its_least_and_greatest(case):
    text = render(case)
    assert "it spans 0.203 V at ss_lv_cold_res_bcs to 0.252 V at ff_lv_hot_res_wcs" in text


PRINTED = ["mirror a: ratio_err_pct=0.1, vbg_v=0.21, vbp_v=0.45", "mirror b: ratio_err_pct=0.2, vbg_v=0.24"]


def test_sim_figures_read():
    table = passives.read_figures("\n".join(PRINTED), [{"name": "a"}, {"name": "b"}])
    assert table == [("mirror.vbg_v", "a", 0.21, "V"), ("mirror.vbg_v", "b", 0.24, "V")]


def test_sim_figure_missing_at_a_crossing_fails():
    with pytest.raises(passives.PassivesError, match="printed no mirror.vbg_v at b"):
        passives.read_figures(PRINTED[0], [{"name": "a"}, {"name": "b"}])


def test_sim_figures_read_from_a_shortened_line():
    # signoff sim ends a long line with `and N more`; the other benches' lines are not read
    printed = ["reuse a: gm_ratio=1.9, sat_mn_mv=695.5 and 9 more",
               "mirror a: ratio_err_pct=0.1, vbg_v=0.21, vbp_v=0.45, viref_v=0.5 and 15 more"]
    assert passives.read_figures("\n".join(printed), [{"name": "a"}]) == [("mirror.vbg_v", "a", 0.21, "V")]


def test_sim_figure_left_in_the_rest_fails():
    with pytest.raises(passives.PassivesError, match="printed no mirror.vbg_v at a"):
        passives.read_figures("mirror a: ratio_err_pct=0.1 and 18 more", [{"name": "a"}])


def test_sim_figure_garbled_fails():
    with pytest.raises(passives.PassivesError, match="no number"):
        passives.read_figures("mirror a: vbg_v=nan0", [{"name": "a"}])


def test_vbg_least_and_greatest_in_the_other_order(case):
    path = case / "doc" / "passives_sg13g2.csv"
    lines = path.read_text().splitlines()
    vbg = [ln for ln in lines if ln.startswith("mirror.vbg_v,")]
    path.write_text("\n".join([ln for ln in lines if not ln.startswith("mirror.vbg_v,")] + vbg[::-1]) + "\n")
    assert "it spans 0.203 V at ss_lv_cold_res_bcs to 0.252 V at ff_lv_hot_res_wcs" in render(case)


# ------------------------------------------------------------------------------------------------
# SKY130

CASES_130  = os.path.join(CASES, "sky130")
CONFIG_130 = "signoff/mini130.toml"
RUN_130    = "build/signoff/mini130"
KIT_130    = "sky130"
DECK_130   = os.path.join(ROOT, "benches", "xbody_pair", "well_junction_sky130.sp")
PDK        = os.environ.get("PDK_ROOT", "/nonexistent")
PW2DN      = os.path.join(PDK, datasheet.PW2DN_MODEL)
PW2DN_TT   = os.path.join(PDK, datasheet.PW2DN_TT)
ISLAND     = (0.0, 7.0, 4.5)  # um: x, w, h of each island's p-well


def draw_islands_130(path: str, islands: list[tuple[float, float, float]]) -> str:
    """Each (x, w, h): a w x h um p-well at x, in a closed nwell ring over the dnwell's edge."""
    layers = kit(KIT_130).layers
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("top")
    nwell, dnwell = ly.layer(*layers["nwell"]), ly.layer(*layers["dnwell"])
    for x, w, h in islands:
        inner = db.DBox(x, 0, x + w, h)
        top.shapes(dnwell).insert(inner.enlarged(1.03, 1.03))
        top.shapes(nwell).insert(db.Region(inner.enlarged(1.43, 1.43).to_itype(ly.dbu)) - db.Region(inner.to_itype(ly.dbu)))
    ly.write(path)
    return path


def case_130(root):
    for folder in ("signoff", "benches/xbody_pair", f"{RUN_130}/spec", "build/sky130/gds", "doc"):
        (root / folder).mkdir(parents=True)
    shutil.copy(os.path.join(CASES_130, "mini130.toml"), root / "signoff")
    shutil.copy(os.path.join(CASES_130, "mini130.limits.toml"), root / "signoff")
    for deck in ("xbody.sp", "reuse.sp", "mim.sp"):
        shutil.copy(os.path.join(CASES, "decks", deck), root / "benches")
    shutil.copy(os.path.join(CASES_130, "decks", "mirror.sp"), root / "benches")
    shutil.copy(DECK_130, root / "benches" / "xbody_pair")
    shutil.copy(os.path.join(CASES_130, "values.csv"), root / RUN_130 / "spec")
    shutil.copy(os.path.join(CASES_130, "report.json"), root / RUN_130)
    shutil.copy(os.path.join(CASES_130, "commit"), root / RUN_130)
    shutil.copy(os.path.join(CASES_130, "passives.csv"), root / "doc" / "passives_sky130.csv")
    x, w, h = ISLAND
    draw_islands_130(str(root / "build" / "sky130" / "gds" / "xbody_pair.gds"), [ISLAND, (x + 12.0, w, h)])
    add_saturation(root, RUN_130, CONFIG_130, os.path.join(CASES_130, "saturation"))
    settle(root, RUN_130)
    return root


@pytest.fixture
def case130(tmp_path, monkeypatch):
    """A SKY130 project root with the case's config, limits, deck, run and layout."""
    monkeypatch.setattr(datasheet, "commit", lambda root: HEAD)
    return case_130(tmp_path / "root")


@pytest.fixture(scope="module")
def sheet130(tmp_path_factory):
    """The SKY130 case's sheet, rendered once: each render runs the kit's junction deck."""
    saved, datasheet.commit = datasheet.commit, lambda root: HEAD
    try:
        return datasheet.render(CONFIG_130, KIT_130, str(case_130(tmp_path_factory.mktemp("sky130") / "root")))
    finally:
        datasheet.commit = saved


def render_130(root) -> str:
    return datasheet.render(CONFIG_130, KIT_130, str(root))


def pw2dn_by_hand() -> dict:
    """The pw2dn card's capacitance terms at tt, read here apart from the product's reader."""
    text, corner = open(PW2DN).read(), open(PW2DN_TT).read()

    def number(key):
        return float(re.search(rf"(?m)^\+\s*{key}\s*=\s*'?([-+0-9.eE]+)", text).group(1))

    def mult(kind):
        return float(re.search(rf"diode_pw2dn__{kind}_mult\s*=\s*([-+0-9.eE]+)", corner).group(1))

    return {"cj": number("cj") * 1e-12 * mult("ajunction"), "cjsw": number("cjsw") * 1e-6 * mult("pjunction"),
            "mj": number("mj"), "mjsw": number("mjsw"), "vj": number("pb"), "php": number("php")}


def pw2dn_cap_ff(card: dict, area: float, perimeter: float, vr: float) -> float:
    bottom = card["cj"] * area / (1 + vr / card["vj"]) ** card["mj"]
    side = card["cjsw"] * perimeter / (1 + vr / card["php"]) ** card["mjsw"]
    return (bottom + side) * 1e15


def figure_row(text: str, figure: str) -> list[str]:
    for line in text.splitlines():
        cells = [c.strip() for c in line.strip("|").split("|")]
        if line.startswith("|") and cells[0] == figure:
            return cells
    raise AssertionError(f"no line for {figure}")


def test_sky130_sheet_renders(sheet130):
    text = sheet130
    first = text.splitlines()[0]
    assert "mini130" in first and STAMP in first and "do not edit" in first
    assert "# Layout primitives on SKY130" in text
    assert "describes the five layout primitives of prism-tile on SKY130 at 1.8 V" in text
    for number, primitive in enumerate(datasheet.PRIMITIVES, start=2):
        assert f"## {number}. {primitive}" in text
        for sub, part in enumerate(("Description", "Ports", "Parameters", "Characteristics"), start=1):
            assert f"### {number}.{sub} {part}" in text
    assert "not drawn" not in text
    assert "## 7. Saturation of the current sources" in text and "## 8." not in text
    assert "three runs" in text
    assert ("| run 2 | the passive crossings, res and cap each at low or high against ss_lv_cold, ff_lv_hot, ff_hv_hot, "
            "sf_lv_hot, read from doc/passives_sky130.csv | signoff sim build/primitives_sky130_passives.toml xbody "
            "reuse mirror mim --corner with the 16 crossings") in text
    assert "| run 3 | the junction deck at tt on build/sky130/gds/xbody_pair.gds |" in text
    # no item failed outside the pending list
    assert "failed these" not in text


def test_sky130_sheet_names_its_resistor_and_mim(sheet130):
    text = sheet130
    assert "rppd" not in text and "cap_cmim" not in text
    assert "The res_high_po resistor Rf ties each output" in text
    assert "into the res_high_po resistor RVBG" in text
    assert ("Unit MIM capacitors (the kit's cap_mim_m3_1 of `unit` by `unit` um, drawn by the library as capm on met3 "
            "with via3 cuts up to met4)") in text
    assert "| TOP | top plates (met4) |" in text
    assert "| BOT | bottom plates (met3), which carry" in text


@pytest.mark.parametrize("line", [
    "| wbp | um | 480 | 480 |", "| ngbp | - | 24 | 24 |", "| rf_l | um | 1.6 | 1.6 to 4.5 |", "| rb_w | um | 0.35 | 0.35 |",
    "| k | - | 5 | 2 to 5 |", "| ng_dp | - | 12 | 12 |", "| wf_rep | um | 20 | 20 |", "| rvbg_l | um | 22.3 | 22.3 |",
    "| rows | - | 3 | 2 to 3 |", "| cols | - | 4 | 2 to 4 |", "| unit | um | 29 | 1 to 29 |",
])
def test_sky130_parameters_are_the_kits_defaults_and_the_configs_range(sheet130, line):
    assert line in sheet130


def test_sky130_defaults_named_against_the_dataclass(sheet130):
    assert "On SKY130 the defaults take cols = 4 and unit = 29 um, where MimArrayParams itself has 5 and 30 um." in sheet130
    assert "ng_dp = 12, wf_rep = 20 um, rbias_l = 8 um and rvbg_l = 22.3 um, where CascodeMirrorParams itself has" in sheet130


@pytest.mark.parametrize("row, tt, worst, margin", [
    ("reuse_boost", "1.85", "1.62 at sf_lv_hot", "0.12 (met)"),
    ("mirror_ratio", "0.35 %", "1.68 % at ff_hv_hot", "0.32 % (met)"),
    ("mim_cap", "4.18 %", "4.18 % at tt and 4 more with the same value", "0.82 % (met)"),
    ("mim_bottom", "0.765 %", "0.765 % at tt and 4 more with the same value", "1.235 % (met)"),
])
def test_sky130_rows_at_tt_and_worst_corner_name_their_run(sheet130, row, tt, worst, margin):
    assert table_row(sheet130, row)[3:] == [tt, worst, margin, "run 1"]


@pytest.mark.parametrize("row, cell, number", [("xbody_boost", "xbody_pair", 2), ("reuse_boost", "reuse_stack", 3),
                                               ("mirror_ratio", "cascode_mirror", 4), ("mim_cap", "mim_array", 5)])
def test_sky130_rows_name_their_cell_beside_the_others(sheet130, row, cell, number):
    assert table_row(sheet130, row)[1] == cell
    assert (f"The other cell of the range in section {number}.3 is not simulated, and run 1 holds it to DRC, LVS and "
            "extraction without a row. In run 1's DRC, as its report notes, density rules run only on cells with "
            "density = true and antenna rules are not run.") in sheet130


def test_sky130_samples_row(sheet130):
    cells = table_row(sheet130, "mirror_mc")
    assert cells[3] == "-2.9 % and 3.4 % (mean - 3 sigma, mean + 3 sigma)"
    assert cells[5] == "1.6 % (met)"


def test_sky130_rows_at_the_passive_crossings(sheet130):
    text = sheet130
    assert "(res and cap each at low or high against ss_lv_cold, ff_lv_hot, ff_hv_hot, sf_lv_hot, 16 corners in all)" in text
    assert ("| mim_cap | from -5 to 5 % | -7.883 % at ss_lv_cold_res_low_cap_low and 7 more with the same value | "
            "16.92 % at ss_lv_cold_res_low_cap_high and 7 more with the same value | 16 of 16 |") in text
    assert "| mirror_ratio | from -2 to 2 % | -0.55 % at ss_lv_cold_res_low_cap_low and 1 more with the same value |" in text


def test_sky130_vbg_follows_the_kits_resistor(sheet130):
    assert ("so it follows the res_high_po corners: over the 16 crossings of run 2 it spans 0.371 V at "
            "sf_lv_hot_res_low_cap_high to 0.455 V at ss_lv_cold_res_high_cap_low.") in sheet130


def test_sky130_mim_spread_is_the_kits_model(sheet130):
    # by hand: 1.78 (29 + 0.055)^2 / (2 (29 + 0.15)^2) - 1 and 2.23 (29 + 0.245)^2 / (2 (29 + 0.15)^2) - 1
    low, high = 1.78 * 29.055 ** 2 / (2 * 29.15 ** 2) - 1, 2.23 * 29.245 ** 2 / (2 * 29.15 ** 2) - 1
    text = sheet130
    assert ("takes an area capacitance of 1.78, 2 and 2.23 fF/um2 at low, typical and high cap, widens each side of a "
            "unit by 0.055, 0.15 and 0.245 um and has no perimeter term, so that one unit of 29 um moves by "
            f"{low * 100:+.2f} % at low and {high * 100:+.2f} % at high.") in text
    # the case's crossings: 4.18 % at every MOS corner, -7.883 % at cap low and 16.92 % at cap high
    assert "In run 2 the array's capacitance moves by -11.58 % at low and +12.23 % at high against run 1's value" in text
    assert "The row mim_cap (from -5 to 5 %) is past its limit at 16 of the 16 crossings" in text
    assert "legacy camimc (1.778, 2 and 2.231 fF/um2" in text


def test_sky130_sheet_speaks_the_kit(sheet130):
    text = sheet130
    for word in ("nBuLay", "NWell", "isolbox", "Metal1", "TopMetal1"):
        assert word not in text
    assert "with dnwell under the p-well, a closed nwell ring over the dnwell's edge and an n-tap ring" in text
    assert "| VDD | the n-tap rings, and through them the nwell rings and dnwell, of the two isolated p-wells (only with flavour = n) |" in text
    assert "| RING | the ring's met1 |" in text
    assert "contacted through li1 to met1 all round" in text
    assert "| l | um | 0.15 | 0.15 |" in text
    assert "On SKY130 the defaults take l = 0.15 um, where XbodyPairParams itself has 0.13 um." in text


def test_sky130_characteristics(sheet130):
    cells = table_row(sheet130, "xbody_boost")
    assert cells[3] == "17.2 %"
    assert cells[4] == "14.1 % at ff_hv_hot"
    assert cells[5] == "9.1 % (met)"


def test_sky130_junction_against_hand_calculation(sheet130):
    _, w, h = ISLAND
    assert figure_row(sheet130, "p-well area A")[1] == f"{w * h:g} um2"
    assert figure_row(sheet130, "p-well perimeter P")[1] == f"{2 * (w + h):g} um"
    assert "body at 0 V, ring at 1.8 V, reverse bias 1.8 V, tt, 27 C" in sheet130
    mine = pw2dn_cap_ff(pw2dn_by_hand(), w * h, 2 * (w + h), 1.8)
    deck = float(figure_row(sheet130, "junction capacitance")[1].split()[0])
    hand = float(figure_row(sheet130, "junction capacitance, by hand")[1].split()[0])
    assert deck == pytest.approx(mine, rel=1e-3) and hand == pytest.approx(mine, rel=1e-3)
    # area and perimeter swapped fall outside the tolerance (on pw2dn, 0.38 fF/um2 and 0.36 fF/um are close)
    assert abs(pw2dn_cap_ff(pw2dn_by_hand(), 2 * (w + h), w * h, 1.8) / mine - 1) > 5e-3
    assert figure_row(sheet130, "junction capacitance in Magic's extraction")[1] == f"{0.12 * w * h:.4g} fF"


@pytest.mark.xfail(strict=True, reason="listed miss: on pw2dn CJ (0.38 fF/um2) and CJSW (0.36 fF/um) are so close "
                   "that area and perimeter swapped move the island's capacitance by 1.1 %, not the 5 % first asked")
def test_sky130_junction_swap_moves_five_percent(sheet130):
    _, w, h = ISLAND
    mine = pw2dn_cap_ff(pw2dn_by_hand(), w * h, 2 * (w + h), 1.8)
    assert abs(pw2dn_cap_ff(pw2dn_by_hand(), 2 * (w + h), w * h, 1.8) / mine - 1) > 5e-2


def test_sky130_deck_shifts_from_27_C_not_the_cards_tref(tmp_path):
    card = datasheet.pw2dn_card(PW2DN, PW2DN_TT)
    assert card["tref"] == 30
    values = datasheet.run_junction(DECK_130, 31.5, 23.0, 1.8, 125)
    assert values["well_cap_ff"] == pytest.approx(datasheet.hand_cap_ff(card, 31.5, 23.0, 1.8, 125), rel=1e-4)
    from_tref = datasheet.hand_cap_ff(card | {"tnom": 30}, 31.5, 23.0, 1.8, 125)
    assert abs(values["well_cap_ff"] / from_tref - 1) > 1e-3


def test_product_pw2dn_card_agrees():
    card, mine = datasheet.pw2dn_card(PW2DN, PW2DN_TT), pw2dn_by_hand()
    for key in mine:
        assert card[key] == pytest.approx(mine[key], rel=1e-9), key
    assert datasheet.hand_cap_ff(card, 38.3227, 25.04, 1.8) == pytest.approx(pw2dn_cap_ff(mine, 38.3227, 25.04, 1.8), rel=1e-9)


def test_hand_calculation_off_nominal_without_temperature_terms_fails():
    card = datasheet.junction_card(os.path.join(PDK, datasheet.DIODES))
    with pytest.raises(ValueError, match="no hand calculation at 125 C"):
        datasheet.hand_cap_ff(card, 41.79, 26.34, 1.14, 125)


# ------------------------------------------------------------------------------------------------
# SKY130 inputs that must fail

def test_sky130_missing_values_fail(case130):
    os.remove(case130 / RUN_130 / "spec" / "values.csv")
    with pytest.raises(OSError, match="values.csv"):
        render_130(case130)


def test_sky130_missing_report_fails(case130):
    os.remove(case130 / RUN_130 / "report.json")
    with pytest.raises(OSError, match="report.json"):
        render_130(case130)


def test_sky130_missing_run_fails(case130):
    shutil.rmtree(case130 / RUN_130)
    with pytest.raises(OSError, match="mini130"):
        render_130(case130)


def test_sky130_measured_row_without_values_fails(case130):
    path = case130 / RUN_130 / "spec" / "values.csv"
    path.write_text(path.read_text().splitlines()[0] + "\n")
    with pytest.raises(InputError, match="values.csv: no value of row xbody_boost"):
        render_130(case130)


def test_sky130_open_row_whose_bench_the_config_holds_fails(case130):
    path = case130 / RUN_130 / "spec" / "values.csv"
    path.write_text(path.read_text().splitlines()[0] + "\n")
    report = case130 / RUN_130 / "report.json"
    data = json.loads(report.read_text())
    data["checks"]["spec"]["items"][0]["pending"] = "not measured yet"
    write_report(report, json.dumps(data))
    with pytest.raises(InputError, match="no value of row xbody_boost, whose bench xbody the config holds"):
        render_130(case130)


def drop_values(root, row: str):
    path = root / RUN_130 / "spec" / "values.csv"
    path.write_text("".join(ln for ln in path.read_text().splitlines(True) if not ln.startswith(row + ",")))


def test_sky130_row_not_open_in_the_run_fails(case130):
    drop_values(case130, "reuse_boost")
    with pytest.raises(InputError, match="values.csv: no value of row reuse_boost"):
        render_130(case130)


def test_sky130_report_without_its_spec_section_fails(case130):
    drop_values(case130, "mirror_ratio")
    report = case130 / RUN_130 / "report.json"
    data = json.loads(report.read_text())
    del data["checks"]["spec"]
    write_report(report, json.dumps(data))
    with pytest.raises(InputError, match="no value of row mirror_ratio"):
        render_130(case130)


def test_sky130_stretch_row_not_noted_fails(case130):
    drop_values(case130, "mim_bottom")
    with pytest.raises(InputError, match="no value of row mim_bottom"):
        render_130(case130)


def test_sky130_stretch_row_noted_unmeasured_whose_bench_the_config_holds_fails(case130):
    drop_values(case130, "mim_bottom")
    report = case130 / RUN_130 / "report.json"
    data = json.loads(report.read_text())
    data["checks"]["spec"]["notes"] = ["stretch row mim_bottom, not measured: its bench printed no bottom_pct"]
    write_report(report, json.dumps(data))
    with pytest.raises(InputError, match="no value of row mim_bottom, whose bench mim the config holds"):
        render_130(case130)


@pytest.mark.parametrize("wrong", ["ihp-sg13g2", "nokit"])
def test_sky130_limits_of_another_kit_fail(case130, wrong):
    path = case130 / "signoff" / "mini130.limits.toml"
    path.write_text(path.read_text().replace('kit = "sky130"', f'kit = "{wrong}"'))
    with pytest.raises(InputError, match=f"mini130.limits.toml: kit '{wrong}', not sky130"):
        render_130(case130)


def test_sky130_config_rendered_as_another_kit_fails(case130):
    with pytest.raises(InputError, match="kit 'sky130', not ihp-sg13g2"):
        datasheet.render(CONFIG_130, "ihp-sg13g2", str(case130))


def test_sky130_cell_of_an_undrawn_primitive_fails(case130, monkeypatch):
    drawn = tuple(p for p in datasheet.PRIMITIVES if p != "cascode_mirror")
    monkeypatch.setitem(datasheet.SHEETS, KIT_130, dataclasses.replace(datasheet.SHEETS[KIT_130], primitives=drawn))
    with pytest.raises(InputError, match="cascode_mirror, which is not drawn on SKY130"):
        render_130(case130)


def test_sky130_missing_passive_report_fails(case130):
    os.remove(case130 / "doc" / "passives_sky130.csv")
    with pytest.raises(OSError, match="passives_sky130.csv"):
        render_130(case130)


def test_sky130_passive_report_short_of_a_corner_fails(case130):
    path = case130 / "doc" / "passives_sky130.csv"
    path.write_text("".join(ln for ln in path.read_text().splitlines(True) if not ln.startswith("mim_cap,sf_lv_hot_res_high_cap_high")))
    with pytest.raises(InputError, match="row mim_cap has 15 corners, not 16"):
        render_130(case130)


def test_sky130_passive_report_of_the_other_kit_fails(case130):
    shutil.copy(os.path.join(CASES, "passives.csv"), case130 / "doc" / "passives_sky130.csv")
    with pytest.raises(InputError, match="mim_cap: no crossing at cap low"):
        render_130(case130)


def test_sky130_mim_crossing_without_its_mos_corner_in_the_run_fails(case130):
    path = case130 / RUN_130 / "spec" / "values.csv"
    path.write_text("".join(ln for ln in path.read_text().splitlines(True) if not ln.startswith("mim_cap,sf_lv_hot,")))
    with pytest.raises(InputError, match="run 1 has no value at its MOS corner sf_lv_hot"):
        render_130(case130)


def test_sky130_mim_moves_give_their_span(case130):
    path = case130 / "doc" / "passives_sky130.csv"
    text = path.read_text()
    text = text.replace("mim_cap,ss_lv_cold_res_high_cap_low,-7.883,%", "mim_cap,ss_lv_cold_res_high_cap_low,-8.0,%")
    text = text.replace("mim_cap,ff_hv_hot_res_low_cap_high,16.92,%", "mim_cap,ff_hv_hot_res_low_cap_high,4.9,%")
    path.write_text(text)
    sheet = render_130(case130)
    # (1 - 0.08) / 1.0418 - 1 = -11.69 %, (1 + 0.049) / 1.0418 - 1 = +0.69 %
    assert "moves by -11.69 to -11.58 % at low and +0.69 to +12.23 % at high" in sheet
    assert "is past its limit at 15 of the 16 crossings" in sheet


def test_sky130_failed_item_outside_the_pending_list_is_named(case130):
    report = case130 / RUN_130 / "report.json"
    data = json.loads(report.read_text())
    data["verdict"] = "FAIL"
    data["checks"]["drc"]["status"] = "fail"
    data["checks"]["drc"]["items"][4] = {"name": "cascode_mirror/capm.11", "status": "fail", "text": "2 violations: capm.11"}
    write_report(report, json.dumps(data))
    sheet = render_130(case130)
    assert "(verdict FAIL)" in sheet
    assert "Run 1 failed 1 item that its pending list does not hold." in sheet
    assert "| drc | cascode_mirror/capm.11 | 2 violations: capm.11 |" in sheet
    # an item open in the pending list is no failure here
    assert "| lvs | guard_ring |" not in sheet


def test_sky130_missing_layout_fails(case130):
    os.remove(case130 / "build" / "sky130" / "gds" / "xbody_pair.gds")
    with pytest.raises(OSError, match="xbody_pair.gds"):
        render_130(case130)


def test_sky130_missing_junction_deck_fails(case130):
    os.remove(case130 / "benches" / "xbody_pair" / "well_junction_sky130.sp")
    with pytest.raises(OSError, match="well_junction_sky130.sp"):
        render_130(case130)


def test_sky130_unknown_kit_fails(case130):
    with pytest.raises(KitError):
        datasheet.render(CONFIG_130, "nokit", str(case130))


@pytest.mark.parametrize("key", ["cjsw", "mj", "pb", "tref"])
def test_pw2dn_card_without_a_parameter_fails(tmp_path, key):
    model = tmp_path / "pw2dn.model.spice"
    model.write_text(re.sub(rf"(?m)^\+ {key} = .*\n", "", open(PW2DN).read()))
    with pytest.raises(InputError, match=f"lacks {key}"):
        datasheet.pw2dn_card(str(model), PW2DN_TT)


def test_pw2dn_card_without_its_multiplier_fails(tmp_path):
    corner = tmp_path / "nonfet.spice"
    corner.write_text(re.sub(r"(?m)^.*diode_pw2dn__ajunction_mult.*\n", "", open(PW2DN_TT).read()))
    with pytest.raises(InputError, match="no parameter sky130_fd_pr__model__parasitic__diode_pw2dn__ajunction_mult"):
        datasheet.pw2dn_card(PW2DN, str(corner))


def test_pw2dn_card_missing_fails(tmp_path):
    with pytest.raises(OSError, match="none.spice"):
        datasheet.pw2dn_card(str(tmp_path / "none.spice"), PW2DN_TT)


TECH = """tech
 format 35
end

extract
 style ngspice variants (),(hrhc)
variants (hrhc)
defaultoverlap     pwell well dnwell dwell 150
variants {variants}
defaultoverlap     pwell well dnwell dwell {value}
end
"""


def test_magic_area_cap_of_the_default_extraction(tmp_path):
    tech = tmp_path / "kit.tech"
    tech.write_text(TECH.format(variants="(),(orig)", value="120"))
    assert datasheet.magic_area_cap(str(tech)) == pytest.approx(0.12)
    assert datasheet.magic_area_cap(os.path.join(PDK, datasheet.MAGIC_TECH)) == pytest.approx(0.12)


@pytest.mark.parametrize("variants, value, says", [("(orig)", "120", "no p-well to dnwell overlap"),
                                                   ("(),(orig)", "many", "no number")])
def test_magic_area_cap_missing_or_garbled_fails(tmp_path, variants, value, says):
    tech = tmp_path / "kit.tech"
    tech.write_text(TECH.format(variants=variants, value=value))
    with pytest.raises(InputError, match=says):
        datasheet.magic_area_cap(str(tech))


def test_mim_parameters_of_the_kit():
    found = datasheet.mim_parameters(PDK)
    assert found["low"]["ca"] == pytest.approx(1.78e-15) and found["high"]["ca"] == pytest.approx(2.23e-15)
    assert found["typical"]["ca"] == pytest.approx(2.00e-15)
    assert [found[level]["dw"] for level in ("low", "typical", "high")] == pytest.approx([0.055, 0.15, 0.245])
    assert [found[level]["camimc"] for level in ("low", "typical", "high")] == pytest.approx([1.778e-15, 2.00e-15, 2.231e-15])


def copy_mim_files(tmp_path) -> str:
    for level in list(datasheet.MIM_LEVELS.values()) + list(datasheet.MIM_LEVELS):
        for template in (datasheet.MIM_MODEL, datasheet.MIM_LEGACY):
            source = os.path.join(PDK, template.format(level=level))
            if os.path.isfile(source):
                target = tmp_path / template.format(level=level)
                target.parent.mkdir(parents=True, exist_ok=True)
                shutil.copy(source, target)
    return str(tmp_path)


def test_mim_parameters_missing_fail(tmp_path):
    pdk = copy_mim_files(tmp_path)
    os.remove(os.path.join(pdk, datasheet.MIM_MODEL.format(level="high")))
    with pytest.raises(OSError, match="parameters_cap_high.spice"):
        datasheet.mim_parameters(pdk)


@pytest.mark.parametrize("template, level, key, says", [
    (datasheet.MIM_MODEL, "low", "sw_cap_mim_ca", "no sw_cap_mim_ca"),
    (datasheet.MIM_MODEL, "nom", "sw_cap_mim_dw", "no sw_cap_mim_dw"),
    (datasheet.MIM_LEGACY, "high", "camimc", "no camimc"),
])
def test_mim_parameters_garbled_fail(tmp_path, template, level, key, says):
    pdk = copy_mim_files(tmp_path)
    path = os.path.join(pdk, template.format(level=level))
    text = open(path).read()
    open(path, "w").write(re.sub(rf"{key}\s*=\s*\{{?[-+0-9.e]+", f"{key} = many", text))
    with pytest.raises(InputError, match=says):
        datasheet.mim_parameters(pdk)


# ------------------------------------------------------------------------------------------------
# deck against hand calculation, either kit

@pytest.mark.parametrize("factor, agrees", [(1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False)])
def test_deck_and_hand_calculation_must_agree(case, monkeypatch, factor, agrees):
    hand = datasheet.hand_cap_ff
    monkeypatch.setattr(datasheet, "hand_cap_ff", lambda *a, **k: hand(*a, **k) / factor)
    if agrees:
        render(case)
    else:
        with pytest.raises(InputError, match="differ by more than 1%"):
            render(case)


# ------------------------------------------------------------------------------------------------
# the current sources' saturation

def log_path(root, corner: str, run: str = RUN):
    return root / run / "spec" / "reuse" / corner / "run.log"


def set_device(root, corner: str, dev: str, vds: float = None, vdsat: float = None, edge: float = None,
               run: str = RUN):
    """Rewrite a device's lines in a corner's log, with its sat, the log's least and the row's value to match."""
    path = log_path(root, corner, run)
    text = path.read_text()
    found = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}
    for kind, value in (("vds", vds), ("vdsat", vdsat), ("edge", edge)):
        if value is not None:
            found[f"{kind}_{dev}_mv"] = value
    found[f"sat_{dev}_mv"] = found[f"vds_{dev}_mv"] - found[f"vdsat_{dev}_mv"]
    found["sat_least_mv"] = least = min(found[f"sat_{d}_mv"] for d, _, _ in datasheet.SAT_DEVICES)
    path.write_text(re.sub(r"(?m)^(\w+) = (\S+)$", lambda m: f"{m[1]} = {found[m[1]]:.10e}", text))
    values = root / run / "spec" / "values.csv"
    values.write_text(re.sub(rf"(?m)^saturation_mv,{corner},[^,]*,", f"saturation_mv,{corner},{least:.11g},",
                             values.read_text()))


def edit_log(root, corner: str, edit, run: str = RUN):
    path = log_path(root, corner, run)
    path.write_text(edit(path.read_text()))


def part(text: str, heading: str) -> str:
    """The text under a heading, up to the next one."""
    return re.split(r"\n#{2,3} ", text.split(heading + "\n", 1)[1], maxsplit=1)[0]


def device_row(text: str, heading: str, device: str) -> list[str]:
    for line in part(text, heading).splitlines():
        cells = [c.strip() for c in line.strip("|").split("|")]
        if line.startswith("|") and cells[0] == device:
            return cells
    raise AssertionError(f"no line for {device} under {heading}")


def _num(value: float) -> str:
    return f"{value:.4g}"


def far_sentence(text: str) -> str:
    """The sentence after the table of section 7.3: the devices whose 1 % point lies far above VDSAT."""
    return part(text, "### 7.3 Least VDS - VDSAT over the corners").strip().splitlines()[-1]


def test_saturation_section_on_the_case(case):
    text = render(case)
    intro = part(text, "## 7. Saturation of the current sources")
    assert ("The bench reuse biases reuse_stack from cascode_mirror at the bench's IREF and reads, at each of the 5 "
            "corners of run 1, every device that must be saturated, which are M1, M2, MC1, MC2 and MDP of "
            "cascode_mirror and Mbp, MP and MN of branch A of reuse_stack.") in intro
    assert "the model's VDSAT (PSP's vdss) read from a one-finger replica at the device's own terminal voltages" in intro
    assert ("The 1 % point of a device is the VDS at which the replica's drain current has fallen 1 % under its "
            "saturated line, the tangent to ID(VDS) at VDSAT + 250 mV.") in intro
    assert part(text, "### 7.1 Requirement").strip() == (
        "The project's row saturation_mv requires the least VDS - VDSAT of the eight devices to be at least 50 mV at "
        "every corner. Run 1 does not meet it. Its least value over the 5 corners is that of MC1 at ff_hv_hot, given "
        "in section 7.3, which leaves a margin of -133 mV, and 4 of the 5 corners fall short of the limit.")
    typical = part(text, "### 7.2 At the typical process")
    assert ("at tt_lv_cold (-40 C, VDD = 1.08 V), tt (27 C, VDD = 1.2 V) and tt_lv_hot (125 C, VDD = 1.08 V), "
            "from run 1.") in typical
    assert ("| device | cell | VDSAT, -40 C | VDS - VDSAT, -40 C | 1 % point, -40 C | VDSAT, 27 C | VDS - VDSAT, 27 C | "
            "1 % point, 27 C | VDSAT, 125 C | VDS - VDSAT, 125 C | 1 % point, 125 C |") in typical
    # by hand from the case's logs: VDS 168.5, 176 and 145 mV over VDSAT 141.5, 165 and 200 mV
    assert device_row(text, "### 7.2 At the typical process", "MP") == [
        "MP", "reuse_stack, branch A", "141.5", "27", "224.5", "165", "11", "240.5", "200", "-55", "269.5"]
    assert device_row(text, "### 7.2 At the typical process", "M1") == [
        "M1", "cascode_mirror", "172.5", "54", "201", "211", "34", "234.5", "276.5", "-0.5", "295"]
    least = "### 7.3 Least VDS - VDSAT over the corners"
    assert device_row(text, least, "MC1") == ["MC1", "cascode_mirror", "-83", "ff_hv_hot", "196", "222.5"]
    assert device_row(text, least, "Mbp") == ["Mbp", "reuse_stack, branch A", "55", "ss_lv_cold", "180", "222"]
    assert device_row(text, least, "MP")[2:4] == ["-55", "tt_lv_hot and 1 more with the same value"]
    assert far_sentence(text) == (
        "The 1 % points of MP and MN lie more than 50 mV above their VDSAT at some corner of run 1, by up to 83 mV at "
        "tt_lv_cold for MP and 75.5 mV at tt_lv_hot for MN, so that for these devices 50 mV over VDSAT does not reach "
        "the 1 % point.")


def test_saturation_row_is_not_among_the_characteristics(case):
    text = render(case)
    assert "| saturation_mv |" not in text
    assert "The bench reuse biases reuse_stack from cascode_mirror. The config holds no other cell" in characteristics(text, 3)


@pytest.mark.parametrize("gap, named", [(49.9, False), (50.0, False), (50.1, True)])
def test_one_percent_point_just_past_50_mV_over_vdsat_is_named(case, gap, named):
    set_device(case, "tt", "m2", edge=211.0 + gap)
    sentence = far_sentence(render(case))
    if named:
        assert sentence.startswith("The 1 % points of M2, MP and MN lie more than 50 mV above their VDSAT")
        assert "by up to 50.1 mV at tt for M2, 83 mV at tt_lv_cold for MP and 75.5 mV at tt_lv_hot for MN," in sentence
    else:
        assert sentence.startswith("The 1 % points of MP and MN lie")


def test_one_device_far_over_vdsat_is_named_alone(case):
    for corner in ("tt", "tt_lv_cold", "tt_lv_hot", "ss_lv_cold", "ff_hv_hot"):
        set_device(case, corner, "mn", edge=170.0)
    assert far_sentence(render(case)) == (
        "The 1 % point of MP lies more than 50 mV above its VDSAT at some corner of run 1, by up to 83 mV at "
        "tt_lv_cold, so that 50 mV over VDSAT does not reach the 1 % point of MP.")


def test_no_device_far_over_vdsat_says_so(case):
    for corner in ("tt", "tt_lv_cold", "tt_lv_hot", "ss_lv_cold", "ff_hv_hot"):
        set_device(case, corner, "mn", edge=170.0)
        set_device(case, corner, "mp", edge=100.0)
    assert far_sentence(render(case)) == (
        "At no corner of run 1 does the 1 % point of a device lie more than 50 mV above its VDSAT, so 50 mV over "
        "VDSAT reaches the 1 % point of every device.")


@pytest.mark.parametrize("corner", ["tt", "ff_hv_hot"])
def test_largest_gap_at_the_first_or_last_corner(case, corner):
    # MN's gaps: 69.5, 72.5, 75.5, 69 and 70 mV; 90 mV at the run's first corner or its last
    set_device(case, corner, "mn", edge=(150.5 if corner == "tt" else 185.0) + 90.0)
    assert "and 90 mV at " + corner + " for MN," in far_sentence(render(case))


@pytest.mark.parametrize("dev, name", [("m1", "M1"), ("mn", "MN")])
def test_least_device_first_or_last_in_the_log(case, dev, name):
    # MC1 holds the least at ff_hv_hot, -83 mV; M1 (first) or MN (last) 7 mV under it
    vdsat = {"m1": 265.0, "mn": 185.0}[dev]
    set_device(case, "ff_hv_hot", dev, vds=vdsat - 90.0)
    text = render(case)
    assert f"Its least value over the 5 corners is that of {name} at ff_hv_hot," in text
    assert "which leaves a margin of -140 mV" in text
    assert device_row(text, "### 7.3 Least VDS - VDSAT over the corners", name)[2:4] == ["-90", "ff_hv_hot"]


def test_least_shared_by_two_devices_names_both(case):
    set_device(case, "ff_hv_hot", "mn", vds=185.0 - 83.0)
    assert "Its least value over the 5 corners is that of MC1 and MN at ff_hv_hot," in render(case)


@pytest.mark.parametrize("corner, vdsat", [("tt", 211.0), ("ff_hv_hot", 265.0)])
def test_least_corner_of_a_device_first_or_last(case, corner, vdsat):
    # M2's margins: 40, 56, 7, 59 and 13 mV; 2 mV at the run's first corner or its last
    set_device(case, corner, "m2", vds=vdsat + 2.0)
    row = device_row(render(case), "### 7.3 Least VDS - VDSAT over the corners", "M2")
    assert row[2:] == ["2", corner, _num(vdsat), _num({"tt": 234.5, "ff_hv_hot": 290.0}[corner])]


def test_saturation_row_just_met(case):
    # every corner's least at 50 mV, then one at 49.9
    for corner, vdsat in (("tt", 165.0), ("tt_lv_cold", 141.5), ("tt_lv_hot", 200.0), ("ss_lv_cold", 142.5),
                          ("ff_hv_hot", 205.0)):
        for dev in ("m1", "m2", "mc1", "mc2", "mbp"):
            set_device(case, corner, dev, vds=1000.0)
        set_device(case, corner, "mp", vds=vdsat + 50.0)
    text = part(render(case), "### 7.1 Requirement")
    assert "Run 1 meets it." in text and "which leaves a margin of 0 mV." in text
    set_device(case, "ss_lv_cold", "mp", vds=142.5 + 49.9)
    text = part(render(case), "### 7.1 Requirement")
    assert "Run 1 does not meet it." in text
    assert "at ss_lv_cold, given in section 7.3, which leaves a margin of -0.1 mV, and 1 of the 5 corners fall short" in text


def test_saturation_row_open_in_the_pending_list_is_said(case):
    report = case / RUN / "report.json"
    data = json.loads(report.read_text())
    data["checks"]["spec"] = {"status": "open", "items": [{"name": "saturation_mv", "status": "fail", "text": "missed",
                                                            "pending": "the stack's bias leaves MP under 50 mV"}]}
    write_report(report, json.dumps(data))
    assert part(render(case), "### 7.1 Requirement").strip().endswith(
        "fall short of the limit. The row stands in the pending list of run 1.")


# inputs that must fail

def test_saturation_missing_log_fails(case):
    os.remove(log_path(case, "tt_lv_hot"))
    with pytest.raises(InputError, match="spec/reuse/tt_lv_hot/run.log: no such file"):
        render(case)


def test_saturation_missing_corner_folder_fails(case):
    shutil.rmtree(log_path(case, "ss_lv_cold").parent)
    with pytest.raises(InputError, match="spec/reuse/ss_lv_cold: no such folder"):
        render(case)


@pytest.mark.parametrize("name", ["vds_m1_mv", "vdsat_mdp_mv", "sat_mbp_mv", "edge_mn_mv", "sat_least_mv"])
def test_saturation_missing_line_fails(case, name):
    edit_log(case, "tt", lambda text: re.sub(rf"(?m)^{name} = .*\n", "", text))
    with pytest.raises(InputError, match=f"reuse/tt/run.log: no line {name}"):
        render(case)


@pytest.mark.parametrize("line", ["vds_m1_mv = 2.45e+02 mV", "vds_m1_mv = abc", "vds_m1_mv = nan", "vds_m1_mv = inf",
                                  "vds_m1_mv 245", "vds_m1_mv =", "vds_m1_mv = 2.45e+02 = 1"])
def test_saturation_garbled_line_fails(case, line):
    edit_log(case, "tt", lambda text: re.sub(r"(?m)^vds_m1_mv = .*$", line, text))
    with pytest.raises(InputError, match=r"reuse/tt/run.log: line \d+ is not 'vds_m1_mv = NUMBER'"):
        render(case)


def test_saturation_line_twice_fails(case):
    edit_log(case, "tt_lv_cold", lambda text: text + "edge_mp_mv = 2.0e+02\n")
    with pytest.raises(InputError, match="reuse/tt_lv_cold/run.log: line \\d+: edge_mp_mv a second time"):
        render(case)


def test_saturation_margin_not_vds_less_vdsat_fails(case):
    edit_log(case, "tt", lambda text: text.replace("sat_mc2_mv = 2.3600000000e+02", "sat_mc2_mv = 2.3500000000e+02"))
    with pytest.raises(InputError, match="reuse/tt/run.log: sat_mc2_mv = 235 is not vds_mc2_mv - vdsat_mc2_mv = 236"):
        render(case)


def test_saturation_least_not_the_least_fails(case):
    edit_log(case, "tt", lambda text: text.replace("sat_least_mv = 1.1000000000e+01", "sat_least_mv = 3.4000000000e+01"))
    with pytest.raises(InputError, match="reuse/tt/run.log: sat_least_mv = 34 is not the least sat_DEVICE_mv, 11"):
        render(case)


def test_saturation_log_against_values_fails(case):
    path = case / RUN / "spec" / "values.csv"
    path.write_text(path.read_text().replace("saturation_mv,tt_lv_cold,27,", "saturation_mv,tt_lv_cold,27.5,"))
    with pytest.raises(InputError, match="reuse/tt_lv_cold/run.log: sat_least_mv = 27, where .*values.csv gives row "
                                         "saturation_mv 27.5 at tt_lv_cold"):
        render(case)


def test_saturation_row_short_of_a_corner_fails(case):
    path = case / RUN / "spec" / "values.csv"
    path.write_text("".join(ln for ln in path.read_text().splitlines(True) if not ln.startswith("saturation_mv,tt_lv_hot,")))
    with pytest.raises(InputError, match="values.csv: row saturation_mv has no value at tt_lv_hot"):
        render(case)


def test_saturation_row_twice_at_a_corner_fails(case):
    path = case / RUN / "spec" / "values.csv"
    path.write_text(path.read_text() + "saturation_mv,tt,11,mV,layout\n")
    with pytest.raises(InputError, match="values.csv: row saturation_mv has two values at tt"):
        render(case)


def test_saturation_row_without_values_fails(case):
    path = case / RUN / "spec" / "values.csv"
    path.write_text("".join(ln for ln in path.read_text().splitlines(True) if not ln.startswith("saturation_mv,")))
    with pytest.raises(InputError, match="values.csv: no value of row saturation_mv"):
        render(case)


def set_config(root, edit):
    config = root / "signoff" / "mini.toml"
    config.write_text(edit(config.read_text()))
    touch(config, SOURCE)


def test_config_without_the_saturation_row_fails(case):
    set_config(case, lambda text: text.replace('figure = "reuse.sat_least_mv"', 'figure = "reuse.sat_mv"'))
    with pytest.raises(InputError, match="mini.toml: 0 rows of figure reuse.sat_least_mv, not one"):
        render(case)


def test_config_row_of_the_limits_name_fails(case):
    set_config(case, lambda text: text.replace('name = "saturation_mv"', 'name = "reuse_boost"'))
    with pytest.raises(InputError, match="mini.toml: row reuse_boost is a row of .*mini.limits.toml too"):
        render(case)


def test_saturation_without_its_typical_corner_fails(case):
    set_config(case, lambda text: text.replace('name = "tt_lv_hot"\nprocess = "tt"', 'name = "tt_lv_hot"\nprocess = "ss"'))
    with pytest.raises(InputError, match="mini.toml: corner tt_lv_hot is not the typical process"):
        render(case)


def test_saturation_row_in_another_unit_fails(case):
    set_config(case, lambda text: text.replace('unit = "mV"', 'unit = "V"'))
    with pytest.raises(InputError, match="row saturation_mv is not 'min = N' in mV"):
        render(case)


def test_reuse_deck_without_its_bias_fails(case):
    deck = case / "benches" / "reuse.sp"
    deck.write_text("".join(ln for ln in deck.read_text().splitlines(True) if not ln.startswith("Xbias")))
    touch(deck, SOURCE)
    with pytest.raises(InputError, match="the bench reuse biases reuse_stack from 0 of the config's cells, not one mirror"):
        render(case)


def test_deck_of_two_cells_without_xdut_fails(case):
    deck = case / "benches" / "reuse.sp"
    deck.write_text(deck.read_text().replace("Xdut ", "Xstack "))
    touch(deck, SOURCE)
    with pytest.raises(InputError, match="reuse.sp: instantiates 2 of the config's cells, and not one of them alone as Xdut"):
        render(case)


def test_sky130_saturation_section(sheet130):
    text = sheet130
    assert "the model's VDSAT (BSIM4's vdsat) read from a one-finger replica" in text
    assert "PSP" not in text
    assert part(text, "### 7.1 Requirement").strip() == (
        "The project's row saturation_mv requires the least VDS - VDSAT of the eight devices to be at least 50 mV at "
        "every corner. Run 1 meets it. Its least value over the 7 corners is that of M1 at sf_lv_hot, given in "
        "section 7.3, which leaves a margin of 0.5 mV.")
    assert "at tt_lv_cold (-40 C, VDD = 1.62 V), tt (27 C, VDD = 1.8 V) and tt_lv_hot (125 C, VDD = 1.62 V)" in text
    # the case's MP: VDSAT 123.5 mV, VDS 469.5 mV and 1 % point 100 mV at tt, each shifted at the other corners
    assert device_row(text, "### 7.2 At the typical process", "MP") == [
        "MP", "reuse_stack, branch A", "93.5", "366", "70", "123.5", "346", "100", "168.5", "336.5", "145"]
    assert device_row(text, "### 7.3 Least VDS - VDSAT over the corners", "M1") == [
        "M1", "cascode_mirror", "50.5", "sf_lv_hot", "205", "240"]
    assert far_sentence(text) == (
        "At no corner of run 1 does the 1 % point of a device lie more than 50 mV above its VDSAT, so 50 mV over "
        "VDSAT reaches the 1 % point of every device.")


def test_sky130_saturation_missing_log_fails(case130):
    os.remove(log_path(case130, "sf_lv_hot", RUN_130))
    with pytest.raises(InputError, match="mini130/spec/reuse/sf_lv_hot/run.log: no such file"):
        render_130(case130)
