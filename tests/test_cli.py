# ------------------------------------------------------------------------------------------------
# tests/test_cli.py
# prism-tile build: both views or neither, fixed exit codes
# ------------------------------------------------------------------------------------------------
import os

import pytest

from prism_tile import cli
from prism_tile.kits import kit
from prism_tile.primitives import cascode_mirror, guard_ring, mim_array, reuse_stack, xbody_pair

from conftest import ROOT

K = kit("ihp-sg13g2")


def run(capsys, *args):
    code = cli.main(list(args))
    out, err = capsys.readouterr()
    return code, out, err


def views(folder) -> list[str]:
    return sorted(os.path.relpath(os.path.join(d, f), folder) for d, _, fs in os.walk(folder) for f in fs)


def test_build_writes_both_views_under_the_size_name(tmp_path, capsys):
    code, out, err = run(capsys, "build", "xbody_pair", "--kit", "ihp-sg13g2", "--param", "w=10", "--param", "ng=4", "--out", str(tmp_path))
    assert (code, err) == (0, "")
    assert views(tmp_path) == ["gds/xbody_pair_n_w10_ng4.gds", "netlist/xbody_pair_n_w10_ng4.spice"]


def test_build_on_sky130_names_sizes_against_its_defaults(tmp_path, capsys):
    # the SKY130 default L is 0.15 um: the default cell keeps its name, 0.13 um is refused by rule
    code, _, err = run(capsys, "build", "xbody_pair", "--kit", "sky130", "--param", "l=0.15", "--out", str(tmp_path))
    assert (code, err) == (0, "")
    assert views(tmp_path) == ["gds/xbody_pair.gds", "netlist/xbody_pair.spice"]
    code, _, err = run(capsys, "build", "xbody_pair_n_l0p13", "--kit", "sky130", "--out", str(tmp_path / "refused"))
    assert code == cli.REFUSED and "(poly.1a)" in err


def test_build_takes_a_size_name(tmp_path, capsys):
    code, _, _ = run(capsys, "build", "reuse_stack_rfl5", "--kit", "ihp-sg13g2", "--out", str(tmp_path))
    assert code == 0 and "gds/reuse_stack_rfl5.gds" in views(tmp_path)


@pytest.mark.parametrize("args, code, says", [
    (["build", "xbody_pair", "--kit", "nokit"], cli.REFUSED, "unknown kit 'nokit'"),
    (["check-layout", "xbody_pair", "--kit", "nokit"], cli.REFUSED, "unknown kit 'nokit'"),
    (["build", "xbody_pair", "--kit", "ihp-sg13g2", "--param", "ng=3"], cli.REFUSED, "ng = 3"),
    (["build", "no_such_cell", "--kit", "ihp-sg13g2"], cli.USAGE, "no primitive or block makes a cell 'no_such_cell'"),
    (["build", "xbody_pair", "--kit", "ihp-sg13g2", "--param", "width=3"], cli.USAGE, "give name=value with a name of w, l, ng"),
    (["build", "xbody_pair", "--kit", "ihp-sg13g2", "--param", "w=wide"], cli.USAGE, "w takes a value of type float"),
    (["build", "xbody_pair_n", "--kit", "ihp-sg13g2"], cli.USAGE, "is not the name of a size"),
    (["build", "xbody_pair"], cli.USAGE, "--kit"),
    (["cells", "--var", "SKY 130", os.path.join(ROOT, "signoff/primitives_sky130.toml")], cli.USAGE, "is no make variable name"),
    (["check-layout", "xbody_pair", "--kit", "ihp-sg13g2", "--build", "no/such/folder"], cli.INPUT, "no netlist file"),
    (["build", "xbody_pair", "--kit", "ihp-sg13g2", "--param", "w=10", "--param", "w=20"], cli.USAGE, "--param w given more than once"),
    (["build", "xbody_pair", "--kit", "ihp-sg13g2", "--param", "w=nan"], cli.REFUSED, "w = nan is no finite number: the size list signs off 0.6 to 100 um"),
    (["build", "xbody_pair", "--kit", "ihp-sg13g2", "--param", "w=inf"], cli.REFUSED, "w = inf is no finite number"),
    (["build", "xbody_pair", "--kit", "sky130", "--param", "w=1e6"], cli.REFUSED, "w = 1e+06 um is over 80 um"),
    (["build", "xbody_pair", "--kit", "ihp-sg13g2", "--param", "l=1e6"], cli.REFUSED, "l = 1e+06 um is over 2 um"),
    (["build", "guard_ring", "--kit", "sky130", "--param", "inner_w=1e6", "--param", "inner_h=1e6"], cli.REFUSED, "inner_w = 1e+06 um is over 100 um"),
    (["build", "guard_ring", "--kit", "ihp-sg13g2", "--param", "inner_w=1000.005"], cli.REFUSED, "inner_w = 1000.005 um is over 100 um"),
])
def test_each_cause_has_its_exit_code_and_one_line(tmp_path, capsys, args, code, says):
    got, out, err = run(capsys, *args, *(["--out", str(tmp_path)] if args[0] == "build" else []))
    assert got == code
    assert len(err.strip().splitlines()) == 1 and says in err
    assert views(tmp_path) == []


def test_a_failed_layout_leaves_neither_view(tmp_path, capsys, monkeypatch):
    def broken(self, *a, **k):
        raise RuntimeError("disk full")

    monkeypatch.setattr("klayout.db.Layout.write", broken)
    code, _, err = run(capsys, "build", "guard_ring", "--kit", "ihp-sg13g2", "--out", str(tmp_path))
    assert code == cli.CRASH and "disk full" in err
    assert views(tmp_path) == []


def test_help_names_the_options(capsys):
    with pytest.raises(SystemExit) as e:
        cli.main(["build", "--help"])
    assert e.value.code == 0
    assert "--param NAME=VALUE" in capsys.readouterr().out


@pytest.mark.parametrize("module, params", [
    (xbody_pair, xbody_pair.XbodyPairParams()), (reuse_stack, reuse_stack.ReuseStackParams()),
    (cascode_mirror, cascode_mirror.CascodeMirrorParams()), (mim_array, mim_array.MimArrayParams()),
    (guard_ring, guard_ring.GuardRingParams()),
])
def test_every_build_needs_its_kit(module, params):
    with pytest.raises(TypeError):
        module.build(params)
    with pytest.raises(TypeError, match="a Kit is required"):
        module.build(params, None)


@pytest.mark.parametrize("mask, mode", [(0o022, 0o644), (0o077, 0o600), (0o002, 0o664)])
def test_views_take_the_users_umask(tmp_path, capsys, mask, mode):
    saved = os.umask(mask)
    try:
        code, _, err = run(capsys, "build", "guard_ring", "--kit", "ihp-sg13g2", "--out", str(tmp_path))
    finally:
        os.umask(saved)
    assert (code, err) == (0, "")
    for view in views(tmp_path):
        assert os.stat(tmp_path / view).st_mode & 0o777 == mode, view


def test_stamp_needs_a_report(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "mine.toml").write_text('include = "x.limits.toml"\n')
    code, _, err = run(capsys, "stamp", "mine.toml")
    assert code == cli.INPUT and "build/signoff/mine holds no report.json" in err


def test_stamp_records_the_commit_beside_the_report(tmp_path, capsys, monkeypatch):
    import re
    import subprocess

    monkeypatch.chdir(tmp_path)
    (tmp_path / "mine.toml").write_text('include = "x.limits.toml"\n')
    git = ["git", "-c", "user.name=ci", "-c", "user.email=ci@localhost"]
    subprocess.run(["git", "init", "-q"], check=True)
    subprocess.run(["git", "add", "mine.toml"], check=True)
    subprocess.run(git + ["commit", "-q", "-m", "one"], check=True)
    (tmp_path / "build/signoff/mine").mkdir(parents=True)
    (tmp_path / "build/signoff/mine/report.json").write_text("{}")
    code, _, err = run(capsys, "stamp", "mine.toml")
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    assert (code, err) == (0, "")
    assert (tmp_path / "build/signoff/mine/commit").read_text() == head + "\n"
    (tmp_path / "mine.toml").write_text('include = "y.limits.toml"\n')
    run(capsys, "stamp", "mine.toml")
    assert re.fullmatch(rf"{head} plus uncommitted changes\n", (tmp_path / "build/signoff/mine/commit").read_text())
