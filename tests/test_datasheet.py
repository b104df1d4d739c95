# ------------------------------------------------------------------------------------------------
# tests/test_datasheet.py
# Datasheet generator on small sign-off runs
# ------------------------------------------------------------------------------------------------
import os
import shutil
import subprocess

import pytest

from conftest import ROOT
from prism_tile.checks.layout_rules import InputError
from prism_tile.kits import KitError
from prism_tile.views import datasheet, passives
from test_well_junction import draw_islands

CASES  = os.path.join(os.path.dirname(__file__), "cases", "datasheet")
CONFIG = "signoff/mini.toml"
KIT    = "ihp-sg13g2"
RUN    = "build/signoff/mini"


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
    shutil.copy(os.path.join(CASES, "passives.csv"), root / "doc" / "passives_sg13g2.csv")
    draw_islands(str(root / "build" / "gds" / "xbody_pair.gds"), [(0.0, 7.0, 4.5), (12.0, 7.0, 4.5)])

    # the case is no checkout
    monkeypatch.setattr(datasheet, "commit", lambda root: "abc1234")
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
        if line.startswith("|") and cells[0] == row and len(cells) == 6:
            return cells
    raise AssertionError(f"no characteristics line for {row}")


# ------------------------------------------------------------------------------------------------
# worst corner, margin

@pytest.mark.parametrize("order", [(("tt", 6.0), ("ss_lv_cold", 5.5), ("ff_hv_hot", 7.0)),
                                   (("tt", 6.0), ("ff_hv_hot", 7.0), ("ss_lv_cold", 5.5))])
def test_min_only_row_takes_its_least_value(case, order):
    set_values(case, "xbody_boost", list(order))
    cells = table_row(render(case), "xbody_boost")
    assert cells[2] == "6 %"
    assert cells[3] == "5.5 % at ss_lv_cold"
    assert cells[4] == "0.5 % (met)"


@pytest.mark.parametrize("order", [(("tt", 0.64), ("ss_lv_cold", 0.9), ("ff_hv_hot", 0.5)),
                                   (("tt", 0.64), ("ff_hv_hot", 0.5), ("ss_lv_cold", 0.9))])
def test_max_only_row_takes_its_greatest_value(case, order):
    set_values(case, "mim_bottom", list(order))
    cells = table_row(render(case), "mim_bottom")
    assert cells[3] == "0.9 % at ss_lv_cold"
    assert cells[4] == "1.1 % (met)"


@pytest.mark.parametrize("order", [(("tt", 0.3), ("ss_lv_cold", -1.8), ("ff_hv_hot", 1.5)),
                                   (("tt", 0.3), ("ff_hv_hot", 1.5), ("ss_lv_cold", -1.8))])
def test_two_sided_row_takes_the_value_nearest_a_limit(case, order):
    set_values(case, "mirror_ratio", list(order))
    cells = table_row(render(case), "mirror_ratio")
    assert cells[3] == "-1.8 % at ss_lv_cold"
    assert cells[4] == "0.2 % (met)"


@pytest.mark.parametrize("order", [(("tt", 0.3), ("ss_lv_cold", -1.2), ("ff_hv_hot", 1.9)),
                                   (("tt", 0.3), ("ff_hv_hot", 1.9), ("ss_lv_cold", -1.2))])
def test_two_sided_row_larger_side_wins_when_nearer(case, order):
    set_values(case, "mirror_ratio", list(order))
    cells = table_row(render(case), "mirror_ratio")
    assert cells[3] == "1.9 % at ff_hv_hot"


def test_row_just_past_its_limit_is_unmet(case):
    set_values(case, "xbody_boost", [("tt", 5.2), ("ss_lv_cold", 4.99), ("ff_hv_hot", 6.0)])
    cells = table_row(render(case), "xbody_boost")
    assert cells[3] == "4.99 % at ss_lv_cold"
    assert cells[4] == "-0.01 % (unmet)"


def test_row_just_inside_its_limit_is_met(case):
    set_values(case, "xbody_boost", [("tt", 5.2), ("ss_lv_cold", 5.0), ("ff_hv_hot", 6.0)])
    assert table_row(render(case), "xbody_boost")[4] == "0 % (met)"


def test_margin_by_hand(case):
    # mirror_ratio: worst 1.745 % at ff_hv_hot, limit 2 %: margin 2 - 1.745 = 0.255 %
    cells = table_row(render(case), "mirror_ratio")
    assert cells[3] == "1.745 % at ff_hv_hot"
    assert cells[4] == "0.255 % (met)"


def test_samples_row_gives_both_values(case):
    cells = table_row(render(case), "mirror_mc")
    assert cells[2] == "-2.2 % and 2.5 % (mean - 3 sigma, mean + 3 sigma)"
    assert cells[3].startswith("2.5 % (mean + 3 sigma) at tt")
    assert cells[4] == "2.5 % (met)"


def test_row_past_at_passive_crossings_is_counted(case):
    text = render(case)
    assert "| mim_cap | from -5 to 5 % | -9.681 % at ss_lv_cold_cap_bcs | 10.31 % at ff_lv_hot_cap_wcs and 2 more with the same value | 8 of 16 |" in text
    assert "follows the kit's cap_cmim spread at the cap corners" in text


# ------------------------------------------------------------------------------------------------
# the whole sheet

def test_sheet_is_complete(case):
    text = render(case)
    first = text.splitlines()[0]
    assert "make datasheet" in first and "mini" in first and "abc1234" in first and "do not edit" in first
    for number, primitive in enumerate(datasheet.PRIMITIVES, start=2):
        assert f"## {number}. {primitive}" in text
        for sub, part in enumerate(("Description", "Ports", "Parameters", "Characteristics"), start=1):
            assert f"### {number}.{sub} {part}" in text
    assert "| w | um | 20 | 20 to 40 |" in text
    assert "| flavour | - | n | n, p |" in text
    assert "(only with flavour = n)" in text
    assert "| xbody_pair_p | 222.12 |" in text
    assert "| p-well area A | 31.5 um2 |" in text and "| p-well perimeter P | 23 um |" in text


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
    path.write_text(path.read_text().replace('"guard_ring.area_um2"', '"guard_ring.width_um"'))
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


# ------------------------------------------------------------------------------------------------
# the passive crossings' run

def test_crossings_are_the_sixteen():
    limits = datasheet._toml(os.path.join(ROOT, "signoff", "primitives_ihp.limits.toml"))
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


def test_sim_figure_garbled_fails():
    with pytest.raises(passives.PassivesError, match="no number"):
        passives.read_figures("mirror a: vbg_v=nan0", [{"name": "a"}])


def test_vbg_least_and_greatest_in_the_other_order(case):
    path = case / "doc" / "passives_sg13g2.csv"
    lines = path.read_text().splitlines()
    vbg = [ln for ln in lines if ln.startswith("mirror.vbg_v,")]
    path.write_text("\n".join([ln for ln in lines if not ln.startswith("mirror.vbg_v,")] + vbg[::-1]) + "\n")
    assert "it spans 0.203 V at ss_lv_cold_res_bcs to 0.252 V at ff_lv_hot_res_wcs" in render(case)
