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
    (["build", "no_such_cell", "--kit", "ihp-sg13g2"], cli.USAGE, "no primitive makes a cell 'no_such_cell'"),
    (["build", "xbody_pair", "--kit", "ihp-sg13g2", "--param", "width=3"], cli.USAGE, "give name=value with a name of w, l, ng"),
    (["build", "xbody_pair", "--kit", "ihp-sg13g2", "--param", "w=wide"], cli.USAGE, "w takes a value of type float"),
    (["build", "xbody_pair_n", "--kit", "ihp-sg13g2"], cli.USAGE, "is not the name of a size"),
    (["build", "xbody_pair"], cli.USAGE, "--kit"),
    (["cells", "--var", "SKY 130", os.path.join(ROOT, "signoff/primitives_sky130.toml")], cli.USAGE, "is no make variable name"),
    (["check-layout", "xbody_pair", "--kit", "ihp-sg13g2", "--build", "no/such/folder"], cli.INPUT, "no netlist file"),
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
