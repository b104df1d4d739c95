# ------------------------------------------------------------------------------------------------
# tests/test_lna_runs.py
# LNA crossings and half-width attempts, without simulation
# ------------------------------------------------------------------------------------------------
import os
import subprocess
import tomllib

import pytest

from conftest import ROOT
from prism_tile import cli
from prism_tile.blocks import sfbcg_lna
from prism_tile.kits import SizeError, kit
from prism_tile.views import lna_runs

CASES = os.path.join(os.path.dirname(__file__), "cases", "lna_runs")
K     = kit(lna_runs.KIT)


def config():
    _, data, limits = lna_runs.read_config(ROOT)
    return data, limits


# ------------------------------------------------------------------------------------------------
# crossings

def test_crossings_are_twenty_and_two_under_the_t_law():
    _, limits = config()
    corners = lna_runs.crossings(limits)
    names = [c["name"] for c in corners]
    assert len(corners) == 22 == len(set(names))
    assert all(name for name in names)
    passive = [c for c in corners if "res" in c or "cap" in c]
    assert len(passive) == 20
    assert {(c.get("res", "typ"), c.get("cap", "typ")) for c in passive} == {("bcs", "typ"), ("wcs", "typ"), ("typ", "bcs"), ("typ", "wcs")}
    assert {n.rsplit("_", 2)[0] for n in names if not n.endswith("_tlaw")} == set(lna_runs.MOS)
    assert [n for n in names if n.endswith("_tlaw")] == ["ss_lv_cold_tlaw", "ff_lv_hot_tlaw"]


def test_crossings_take_their_mos_corners_conditions():
    _, limits = config()
    for c in lna_runs.crossings(limits):
        if c["name"].startswith("ss_lv_cold_"):
            assert (c["process"], c["vdd"], c["temp"]) == ("ss", 1.08, -40)
        if c["name"].startswith("ff_hv_hot_"):
            assert (c["process"], c["vdd"], c["temp"]) == ("ff", 1.32, 125)


def test_reference_scales_by_one_over_r_where_res_moves():
    _, limits = config()
    corners = {c["name"]: c for c in lna_runs.crossings(limits)}
    assert corners["sf_lv_hot_res_bcs"]["params"] == {"iref_scale": pytest.approx(260 / 234, rel=1e-6)}
    assert corners["sf_lv_hot_res_wcs"]["params"] == {"iref_scale": pytest.approx(260 / 286, rel=1e-6)}
    assert "params" not in corners["sf_lv_hot_cap_bcs"]
    assert corners["ss_lv_cold_tlaw"]["params"] == {"exponent": 1}


def test_crossings_the_config_holds_are_not_added():
    data, limits = config()
    known = lna_runs.corners_of(data, limits)
    new, held = lna_runs.split(lna_runs.crossings(limits), known)
    assert len(new) + len(held) == 22
    assert set(held) == {"ss_lv_cold_res_bcs", "ss_lv_cold_res_wcs", "ss_lv_cold_cap_bcs", "ss_lv_cold_cap_wcs",
                         "ff_hv_hot_res_bcs", "ff_hv_hot_res_wcs", "ff_hv_hot_cap_bcs", "ff_hv_hot_cap_wcs",
                         "sf_lv_hot_res_bcs", "ff_lv_hot_tlaw"}
    assert len(new) == 12
    assert "ss_lv_cold_tlaw" in {c["name"] for c in new}
    names = {c["name"] for c in known}
    for corner in new:
        assert corner["name"] not in names
        assert not any(lna_runs._same(lna_runs._setting(c), lna_runs._setting(corner)) for c in known)


def test_crossing_held_under_another_name_is_not_added():
    _, limits = config()
    wanted = [c for c in lna_runs.crossings(limits) if c["name"] == "ff_lv_hot_cap_wcs"]
    other = dict(wanted[0], name="fast_hot_mim_high")
    assert lna_runs.split(wanted, [other]) == ([], {"ff_lv_hot_cap_wcs": "fast_hot_mim_high"})


def test_config_corner_of_a_crossings_name_with_other_conditions_fails():
    _, limits = config()
    wanted = [c for c in lna_runs.crossings(limits) if c["name"] == "ff_lv_hot_res_bcs"]
    other = dict(wanted[0], params={"iref_scale": 1.0})
    with pytest.raises(lna_runs.RunError, match="the config's corner ff_lv_hot_res_bcs is not that crossing"):
        lna_runs.split(wanted, [other])


def test_crossings_need_their_mos_corners():
    with pytest.raises(lna_runs.RunError, match="no corner ss_lv_cold"):
        lna_runs.crossings({"corner": [{"name": "tt", "process": "tt", "vdd": 1.2, "temp": 27}]})


def test_crossings_copy_adds_each_new_corner_once(tmp_path):
    copy = tmp_path / "lna_ihp_crossings.toml"
    new, held = lna_runs.write_crossings_copy(ROOT, copy=str(copy))
    text = copy.read_text()
    assert 'include = "signoff/lna_ihp.limits.toml"' in text
    assert 'schematic = "build/netlist/{cell}.spice"' in text
    for corner in new:
        assert text.count(f'name = "{corner["name"]}"') == 1
    for name in held:
        assert text.count(f'name = "{name}"') <= 1
    data = tomllib.loads(text)
    assert len(data["corner"]) == len(lna_runs.read_toml(os.path.join(ROOT, lna_runs.CONFIG))["corner"]) + len(new) == 26
    p = subprocess.run(["signoff", "validate", str(copy)], cwd=ROOT, capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr


def test_crossings_command_runs_the_new_corners_on_the_schematic():
    cmd = lna_runs.crossings_command([{"name": "a"}, {"name": "b"}])
    assert cmd[:4] == ["signoff", "sim", "build/lna_ihp_crossings.toml", "ac"]
    assert cmd[cmd.index("--corner") + 1] == "a,b"
    assert cmd[cmd.index("--samples") + 1] == "0" and cmd[cmd.index("-j") + 1] == "2"
    assert "--schematic" in cmd
    assert cmd[cmd.index("--out") + 1] == "build/signoff/lna_ihp_crossings"


# ------------------------------------------------------------------------------------------------
# attempts

def test_three_attempts_the_first_the_default():
    assert len(lna_runs.ATTEMPTS) == 3 == len({a.name for a in lna_runs.ATTEMPTS})
    assert lna_runs.sizing(lna_runs.ATTEMPTS[0], kit=K) == sfbcg_lna.default(K)
    assert lna_runs.changes(lna_runs.ATTEMPTS[0]) == "none"


@pytest.mark.parametrize("half", [False, True], ids=["clean", "half"])
@pytest.mark.parametrize("attempt", lna_runs.ATTEMPTS, ids=lambda a: a.name)
def test_each_attempt_is_inside_the_kits_bounds(attempt, half):
    sfbcg_lna.check(lna_runs.sizing(attempt, half, K), K)


@pytest.mark.parametrize("attempt", lna_runs.ATTEMPTS, ids=lambda a: a.name)
def test_half_width_halves_mn_and_mp_alone(attempt):
    clean, half = lna_runs.sizing(attempt, False, K), lna_runs.sizing(attempt, True, K)
    assert (half.stack.wn, half.stack.wp) == (clean.stack.wn / 2, clean.stack.wp / 2)
    assert half.stack.ng == clean.stack.ng and half.iref == clean.iref and half.mirror == clean.mirror
    assert dict(vars(half.stack), wn=0, wp=0) == dict(vars(clean.stack), wn=0, wp=0)


def test_attempt_past_the_bounds_is_refused():
    past = lna_runs.Attempt("past", "", stack=(("wn", 96.0),))
    with pytest.raises(SizeError, match="wn = 96"):
        sfbcg_lna.check(lna_runs.sizing(past, kit=K), K)


def test_unknown_attempt_fails():
    with pytest.raises(lna_runs.RunError, match="no attempt 'nosuch'"):
        lna_runs.of_attempt("nosuch")


def test_attempt_copy_points_at_its_folder(tmp_path):
    folder = str(tmp_path / "narrow_inputs" / "half")
    copy = lna_runs.write_attempt_copy(folder, ROOT)
    text = open(copy).read()
    data = tomllib.loads(text)
    assert data["library"]["schematic"] == f"{folder}/netlist/{{cell}}.spice"
    assert data["spice"]["include"] == [f"{folder}/bench/sfbcg_lna.param"]
    assert 'schematic = "build/netlist/{cell}.spice"' not in text and 'include = ["build/bench/sfbcg_lna.param"]' not in text
    assert data["library"]["cells"] == ["sfbcg_lna", "sfbcg_lna_nobg"]
    assert data["include"] == "signoff/lna_ihp.limits.toml"
    p = subprocess.run(["signoff", "validate", copy], cwd=ROOT, capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr


def test_attempt_copy_of_a_config_without_the_path_fails(tmp_path):
    (tmp_path / "signoff").mkdir()
    text = open(os.path.join(ROOT, lna_runs.CONFIG)).read().replace('schematic = "build/netlist/{cell}.spice"', 'schematic = "elsewhere/{cell}.spice"')
    (tmp_path / "signoff" / "lna_ihp.toml").write_text(text)
    (tmp_path / "signoff" / "lna_ihp.limits.toml").write_text(open(os.path.join(ROOT, "signoff", "lna_ihp.limits.toml")).read())
    with pytest.raises(lna_runs.RunError, match="appears 0 times, not once"):
        lna_runs.write_attempt_copy(str(tmp_path / "out"), str(tmp_path))


def test_attempt_commands_run_every_corner_and_the_samples_at_tt():
    corners = lna_runs.corners_command("COPY", "OUT")
    assert corners[:5] == ["signoff", "sim", "COPY", "ac", "iip3"] and "--corner" not in corners
    assert corners[corners.index("--samples") + 1] == "0" and "--schematic" in corners
    samples = lna_runs.samples_command("COPY", "OUT")
    assert samples[3:5] == ["ac", "--schematic"] and samples[samples.index("--corner") + 1] == "tt"
    assert samples[samples.index("--samples") + 1] == "40"
    assert lna_runs.samples()[0] == "tt sample 1" and len(lna_runs.samples()) == 40


def test_bench_parameters_of_the_default_are_lna_params(capsys):
    assert cli.main(["lna-params", "--kit", lna_runs.KIT]) == 0
    theirs = capsys.readouterr().out.splitlines()[1:]
    mine = lna_runs.bench_params(lna_runs.sizing(lna_runs.ATTEMPTS[0], kit=K), K, "the default").splitlines()[1:]
    assert mine == theirs


# ------------------------------------------------------------------------------------------------
# rows and their worst

def test_rows_take_their_sense_from_the_config():
    rows = lna_runs.rows_of(*config())
    assert rows["idd"][:2] == ("max", 1.2) and rows["s11"][:2] == ("max", -10.0) and rows["nf"][:2] == ("max", 6.0)
    assert rows["gain"][:2] == ("min", 10.0) and rows["iip3"][:2] == ("min", -15.0)
    assert rows["saturation_mv"][:2] == ("min", 50.0) and rows["band_hi"][:2] == ("min", 750.0)
    assert set(lna_runs.ROWS + lna_runs.MC_ROWS) <= set(rows)


@pytest.mark.parametrize("values", [[("a", -11.0), ("b", -10.5)], [("b", -10.5), ("a", -11.0)]])
def test_worst_of_a_max_row_is_its_greatest(values):
    assert lna_runs.worst(values, "max") == (-10.5, "b")


@pytest.mark.parametrize("values", [[("a", 12.0), ("b", 10.5)], [("b", 10.5), ("a", 12.0)]])
def test_worst_of_a_min_row_is_its_least(values):
    assert lna_runs.worst(values, "min") == (10.5, "b")


@pytest.mark.parametrize("values, sense, says", [([], "max", "no values"), ([("a", 1.0)], "most", "no sense")])
def test_worst_without_values_or_sense_fails(values, sense, says):
    with pytest.raises(lna_runs.RunError, match=says):
        lna_runs.worst(values, sense)


@pytest.mark.parametrize("value, sense, limit, met", [
    (-10.0, "max", -10.0, True), (-9.999, "max", -10.0, False),
    (10.0, "min", 10.0, True), (9.999, "min", 10.0, False),
])
def test_limit_just_past(value, sense, limit, met):
    assert lna_runs.meets(value, sense, limit) is met


# ------------------------------------------------------------------------------------------------
# the values reader

WANTED = [("s11", "sf_lv_hot_res_bcs"), ("s11", "ss_lv_cold_tlaw")]


def sim_values(tmp_path, lines: list[str]) -> str:
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(ln + "\n" for ln in lines))
    return str(path)


def test_values_of_a_schematic_run_read():
    table = lna_runs.read_values(os.path.join(CASES, "values.csv"), WANTED + [("saturation_mv", "sf_lv_hot_res_bcs")])
    assert table == [("s11", "sf_lv_hot_res_bcs", -11.51222906, "dB"), ("s11", "ss_lv_cold_tlaw", -12.83224982, "dB"),
                     ("saturation_mv", "sf_lv_hot_res_bcs", 41.360961686, "mV")]


def test_values_read_from_a_tiny_file(tmp_path):
    path = sim_values(tmp_path, ["s11,ss_lv_cold_tlaw,-12.8,dB,schematic", "s11,sf_lv_hot_res_bcs,-11.5,dB,schematic"])
    assert lna_runs.read_values(path, WANTED) == [("s11", "sf_lv_hot_res_bcs", -11.5, "dB"), ("s11", "ss_lv_cold_tlaw", -12.8, "dB")]


@pytest.mark.parametrize("lines, says", [
    (["s11,sf_lv_hot_res_bcs,-11.5,dB,schematic"], "no value for s11 at ss_lv_cold_tlaw"),
    (["s11,sf_lv_hot_res_bcs,-11.5,dB,schematic", "gain,ss_lv_cold_tlaw,21,dB,schematic"], "no value for s11 at ss_lv_cold_tlaw"),
    (["s11,sf_lv_hot_res_bcs,-11.5,dB,schematic", "s11,ss_lv_cold_tlaw,low,dB,schematic"], "is no number"),
    (["s11,sf_lv_hot_res_bcs,-11.5,dB,schematic", "s11,ss_lv_cold_tlaw,nan,dB,schematic"], "is not a number"),
    (["s11,sf_lv_hot_res_bcs,-11.5,dB,schematic", "s11,ss_lv_cold_tlaw,-12.8,dB,layout"], "on the layout, not the schematic"),
    (["s11,sf_lv_hot_res_bcs,-11.5,dB,schematic", "s11,ss_lv_cold_tlaw,-12.8,dB"], "4 fields, not 5"),
    (["s11,sf_lv_hot_res_bcs,-11.5,dB,schematic", "s11,sf_lv_hot_res_bcs,-11.4,dB,schematic"], "given twice"),
])
def test_values_that_fail(tmp_path, lines, says):
    with pytest.raises(lna_runs.RunError, match=says):
        lna_runs.read_values(sim_values(tmp_path, lines), WANTED)


def test_values_without_their_header_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("s11,sf_lv_hot_res_bcs,-11.5,dB,schematic\n")
    with pytest.raises(lna_runs.RunError, match="no header"):
        lna_runs.read_values(str(path), WANTED)


def test_values_missing_fail(tmp_path):
    with pytest.raises(OSError, match="values.csv"):
        lna_runs.read_values(str(tmp_path / "values.csv"), WANTED)


def test_run_without_a_choice_fails():
    with pytest.raises(SystemExit):
        lna_runs.main([])


# ------------------------------------------------------------------------------------------------
# the run itself, signoff stood in for

def stand_in(monkeypatch, code: int, writes: bool):
    def run(cmd, cwd, capture_output, text):
        if writes:
            folder = os.path.join(cwd, "out", "spec")
            os.makedirs(folder, exist_ok=True)
            with open(os.path.join(folder, "values.csv"), "w") as f:
                f.write("row,where,value,unit,netlist\ns11,tt,-12,dB,schematic\n")
        return subprocess.CompletedProcess(cmd, code, "printed\n", "")
    monkeypatch.setattr(lna_runs.subprocess, "run", run)


def test_run_that_missed_a_row_is_read(tmp_path, monkeypatch):
    stand_in(monkeypatch, 1, writes=True)
    lna_runs.simulate(["signoff", "sim"], "out", str(tmp_path))
    assert (tmp_path / "out" / "run.log").read_text() == "printed\n"
    assert lna_runs.read_values(str(tmp_path / "out" / "spec" / "values.csv"), [("s11", "tt")]) == [("s11", "tt", -12.0, "dB")]


def test_run_that_wrote_no_values_leaves_none_of_the_last_run(tmp_path, monkeypatch):
    stale = tmp_path / "out" / "spec" / "values.csv"
    stale.parent.mkdir(parents=True)
    stale.write_text("row,where,value,unit,netlist\ns11,tt,-15,dB,schematic\n")
    stand_in(monkeypatch, 1, writes=False)
    lna_runs.simulate(["signoff", "sim"], "out", str(tmp_path))
    with pytest.raises(OSError, match="values.csv"):
        lna_runs.read_values(str(stale), [("s11", "tt")])


def test_run_that_exits_otherwise_fails(tmp_path, monkeypatch):
    stand_in(monkeypatch, 2, writes=True)
    with pytest.raises(lna_runs.RunError, match="exited 2"):
        lna_runs.simulate(["signoff", "sim"], "out", str(tmp_path))


def test_run_without_signoff_fails(tmp_path, monkeypatch):
    def run(*args, **kwargs):
        raise FileNotFoundError("signoff")
    monkeypatch.setattr(lna_runs.subprocess, "run", run)
    with pytest.raises(lna_runs.RunError, match="signoff is not on PATH"):
        lna_runs.simulate(["signoff", "sim"], "out", str(tmp_path))


# ------------------------------------------------------------------------------------------------
# margins and the summary

@pytest.mark.parametrize("value, sense, limit, inside", [(-10.5, "max", -10.0, 0.5), (-9.5, "max", -10.0, -0.5),
                                                          (10.5, "min", 10.0, 0.5), (9.5, "min", 10.0, -0.5)])
def test_margin_is_negative_past_the_limit(value, sense, limit, inside):
    assert lna_runs.margin(value, sense, limit) == pytest.approx(inside)
    assert lna_runs.judged(value, sense, limit)[2] == ("met" if inside >= 0 else "missed")


ROWS = {"s11": ("max", -10.0, "dB"), "gain": ("min", 10.0, "dB"), "nf": ("max", 6.0, "dB")}


def test_summary_names_each_row_caught_or_not():
    result = {"clean": {"s11": (-11.0, "tt", "dB"), "gain": (18.0, "tt", "dB"), "nf": (5.9, "tt", "dB")},
              "half": {"s11": (-9.9, "a", "dB"), "gain": (10.0, "b", "dB"), "nf": (6.01, "c", "dB")}}
    line = lna_runs.summarise(lna_runs.ATTEMPTS[0], result, ROWS)
    assert "clean meets every row" in line
    assert "s11 caught (-9.9 dB at a)" in line and "gain not caught (10 dB at b)" in line and "nf caught (6.01 dB at c)" in line


def test_summary_names_a_clean_miss():
    result = {"clean": {"s11": (-11.0, "tt", "dB"), "gain": (9.99, "tt", "dB"), "nf": (6.0, "tt", "dB")},
              "half": {"s11": (-11.0, "a", "dB"), "gain": (9.0, "b", "dB"), "nf": (6.5, "c", "dB")}}
    assert "clean misses gain;" in lna_runs.summarise(lna_runs.ATTEMPTS[0], result, ROWS)
