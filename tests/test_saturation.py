# ------------------------------------------------------------------------------------------------
# tests/test_saturation.py
# Saturation figures of the reuse bench against the devices
# ------------------------------------------------------------------------------------------------
import io
import os
import re

import hdl21 as h
import numpy as np
import pytest

import ngspice_run
from ngspice_run import RunError, run
from prism_tile import cli
from prism_tile.kits import SizeError, kit
from prism_tile.primitives import cascode_mirror, reuse_stack

from conftest import ROOT

BENCHES = {"ihp-sg13g2": "benches/reuse_stack/reuse.sp", "sky130": "benches/reuse_stack/reuse_sky130.sp"}
BUILD   = {"ihp-sg13g2": "build", "sky130": "build/sky130"}
DEVICES = ("m1", "m2", "mc1", "mc2", "mdp", "mbp", "mp", "mn")

# each device in the schematic: its instance path, flavour and its drain, gate, source and body
SCHEMATIC = {
    "m1":  ("xbias.xm1",    "n", ("xbias.a", "xbias.y", "0",       "0")),
    "m2":  ("xbias.xm2",    "n", ("xbias.b", "xbias.y", "0",       "0")),
    "mc1": ("xbias.xmc1",   "n", ("xbias.y", "iref",    "xbias.a", "0")),
    "mc2": ("xbias.xmc2",   "n", ("vbp",     "iref",    "xbias.b", "0")),
    "mdp": ("xbias.xmdp",   "p", ("vbp",     "vbp",     "vddb",    "vddb")),
    "mbp": ("xdut.xmbp_a",  "p", ("sp_a",    "vbp",     "vdd",     "vdd")),
    "mp":  ("xdut.xxp.xm1", "p", ("out_a",   "gp_a",    "sp_a",    "sp_b")),
    "mn":  ("xdut.xxn.xm1", "n", ("out_a",   "gn_a",    "sn_a",    "sn_b")),
}

# the model's own names: instance letter, model, VDSAT and VDS parameters
MODEL = {
    "ihp-sg13g2": ("n", {"n": "nsg13_lv_nmos", "p": "nsg13_lv_pmos"}, "vdss", "vds"),
    "sky130":     ("m", {"n": "msky130_fd_pr__nfet_01v8", "p": "msky130_fd_pr__pfet_01v8"}, "vdsat", "vds"),
}

NODESET = {"ihp-sg13g2": 0.55, "sky130": 0.9}


def _v(node: str) -> str:
    return "0" if node == "0" else f"v({node})"


def _op_deck(kit_name: str) -> str:
    letter, models, vdsat, vds = MODEL[kit_name]
    lines = [
        "saturation hand check: the devices' own VDS and VDSAT at the bench's bias",
        "Vdd vdd 0 {vdd}",
        "Vddb vddb 0 {vdd}",
        "Iref vddb iref {iref}",
        "Xbias iref vbp vbg vddb 0 cascode_mirror",
        f".nodeset v(iref)={NODESET[kit_name]}",
        "Xdut gn_a gn_b gp_a gp_b sn_a sn_b sp_a sp_b out_a out_b vbp vbg vdd 0 reuse_stack",
        ".control",
        "op",
    ]
    for dev, (path, flavour, (d, g, s, b)) in SCHEMATIC.items():
        at = f"@{letter}.{path}.{models[flavour]}"
        sign = "" if flavour == "n" else "-"
        lines += [f"let own_vdsat_{dev}_mv = abs({at}[{vdsat}]) * 1e3",
                  f"let model_vds_{dev}_mv = abs({at}[{vds}]) * 1e3",
                  f"let own_vds_{dev}_mv = {sign}({_v(d)} - {_v(s)}) * 1e3",
                  f"let own_vgs_{dev} = {_v(g)} - {_v(s)}",
                  f"let own_vbs_{dev} = {_v(b)} - {_v(s)}",
                  f"print own_vdsat_{dev}_mv model_vds_{dev}_mv own_vds_{dev}_mv own_vgs_{dev} own_vbs_{dev}"]
    return "\n".join(lines + [".endc", ".end", ""])


@pytest.fixture(scope="module", params=["ihp-sg13g2", "sky130"])
def runs(request, tmp_path_factory):
    """The reuse bench and the devices' own operating point, on the schematic at tt."""
    kit_name = request.param
    tmp = tmp_path_factory.mktemp(kit_name)
    netlists = [os.path.join(ROOT, BUILD[kit_name], "netlist", c + ".spice") for c in ("reuse_stack", "cascode_mirror")]
    op_sp = tmp / "op.sp"
    op_sp.write_text(_op_deck(kit_name))
    op = run(str(op_sp), str(tmp / "op"), netlists, kit=kit_name)
    bench = run(os.path.join(ROOT, BENCHES[kit_name]), str(tmp / "bench"), netlists, kit=kit_name)
    return kit_name, op, bench, tmp


def test_replicas_read_each_devices_own_vds_and_vdsat(runs):
    _, op, bench, _ = runs
    for dev in DEVICES:
        # terminals against terminals, within reltol; the model's own VDS lies inside its series resistance
        assert bench[f"vds_{dev}_mv"] == pytest.approx(op[f"own_vds_{dev}_mv"], abs=0.5), dev
        assert bench[f"vds_{dev}_mv"] == pytest.approx(op[f"model_vds_{dev}_mv"], abs=2.0), dev
        assert bench[f"vdsat_{dev}_mv"] == pytest.approx(op[f"own_vdsat_{dev}_mv"], abs=0.5), dev
        assert bench[f"sat_{dev}_mv"] == pytest.approx(op[f"own_vds_{dev}_mv"] - op[f"own_vdsat_{dev}_mv"], abs=1.0), dev
    least = min(DEVICES, key=lambda d: bench[f"sat_{d}_mv"])
    assert bench["sat_least_mv"] == bench[f"sat_{least}_mv"]


# one finger of each hand-checked device, written here apart from the generator's
FINGER = {
    ("ihp-sg13g2", "m2"): "sg13_lv_nmos w=2u l=4u ng=1",
    ("ihp-sg13g2", "mn"): "sg13_lv_nmos w=2.5u l=0.13u ng=1",
    ("sky130", "m2"):     "sky130_fd_pr__nfet_01v8 w=6 l=4",
    ("sky130", "mn"):     "sky130_fd_pr__nfet_01v8 w=10 l=0.15",
}


def _edge(vds: np.ndarray, ids: np.ndarray, vdsat: float) -> float:
    """The VDS under VDSAT + 250 mV where ID falls 1 % under the tangent there, from a dense sweep."""
    vref = vdsat + 0.25
    slope = np.interp(vref, vds, np.gradient(ids, vds))
    line = np.interp(vref, vds, ids) + slope * (vds - vref)
    ratio = ids / line
    under = np.nonzero((ratio < 0.99) & (vds < vref))[0]
    i = under[-1]
    return float(vds[i] + (0.99 - ratio[i]) / (ratio[i + 1] - ratio[i]) * (vds[i + 1] - vds[i]))


@pytest.mark.parametrize("dev", ["m2", "mn"])
def test_one_percent_point_against_a_dense_sweep_of_the_device_alone(runs, dev):
    kit_name, op, bench, tmp = runs
    vgs, vbs = op[f"own_vgs_{dev}"], op[f"own_vbs_{dev}"]
    deck = tmp / f"sweep_{dev}.sp"
    deck.write_text("\n".join([
        f"one finger of {dev} alone, VDS swept by 1 mV",
        f"Vg g 0 {vgs}",
        f"Vb b 0 {vbs}",
        "Vd d 0 0",
        f"Xm d g 0 b {FINGER[(kit_name, dev)]}",
        ".control",
        f"dc vd 0 {bench[f'vdsat_{dev}_mv'] / 1e3 + 0.4:.4f} 0.001",
        "let id = -i(vd)",
        "wrdata curve.txt id",
        "let points = length(id)",
        "print points",
        ".endc", ".end", ""]))
    out = run(str(deck), str(tmp / f"sweep_{dev}"), [], kit=kit_name)
    curve = np.loadtxt(tmp / f"sweep_{dev}" / "curve.txt")
    assert len(curve) == out["points"] > 300
    edge = _edge(curve[:, 0], curve[:, 1], bench[f"vdsat_{dev}_mv"] / 1e3) * 1e3
    # 5 mV steps and a 20 mV secant in the bench against 1 mV here
    assert bench[f"edge_{dev}_mv"] == pytest.approx(edge, abs=3.0)


def test_hand_edge_takes_the_point_under_the_tangent():
    # a curve that bends over at 0.1 V: ID = 1 - exp(-VDS / 0.02) + 0.1 VDS
    vds = np.arange(0.0, 0.6, 0.001)
    ids = 1 - np.exp(-vds / 0.02) + 0.1 * vds
    # tangent at 0.35 V: 0.99 of it is crossed where exp(-x / 0.02) = 0.01 (1 + 0.1 x), near 0.0919 V
    assert _edge(vds, ids, 0.1) == pytest.approx(0.0919, abs=0.0005)


# the least-picking lines of the bench, with planted margins
def _least_block(deck: str) -> str:
    text = open(os.path.join(ROOT, deck)).read()
    start = text.index("* margin of each device, mV, and the least")
    end = text.index("print sat_least_mv", start) + len("print sat_least_mv")
    return text[start:end]


def test_both_benches_pick_the_least_with_the_same_lines():
    assert _least_block(BENCHES["ihp-sg13g2"]) == _least_block(BENCHES["sky130"])


@pytest.mark.parametrize("margins", [
    [-20, 10, 30, 40, 50, 60, 70, 80],   # least first
    [80, 70, 60, 50, 40, 30, 10, -20],   # least last
    [35, 90, 12.5, 60, 61, 62, 63, 64],  # least between
    [51, 52, 53, 54, 55, 56, 57, 49.9],  # just under the row's 50 mV, last
])
def test_least_of_the_devices_in_any_order(tmp_path, margins):
    planted = [f"let vds_{d}_mv = {m + 100}\nlet vdsat_{d}_mv = 100" for d, m in zip(DEVICES, margins)]
    deck = tmp_path / "least.sp"
    deck.write_text("least of planted margins\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n" + "\n".join(planted) + "\n"
                    + _least_block(BENCHES["ihp-sg13g2"]) + "\n.endc\n.end\n")
    out = run(str(deck), str(tmp_path / "run"), [], kit="ihp-sg13g2")
    assert out["sat_least_mv"] == pytest.approx(min(margins), abs=1e-6)
    for d, m in zip(DEVICES, margins):
        assert out[f"sat_{d}_mv"] == pytest.approx(m, abs=1e-6)


def test_bench_fails_without_a_replica(tmp_path, monkeypatch):
    # the devices file without one_mn: the bench must fail, not print a margin without MN
    text = open(os.path.join(ROOT, "build/bench/devices.spice")).read()
    start = text.index(".SUBCKT one_mn")
    cut = text[:start] + text[text.index(".ENDS", start) + len(".ENDS"):]
    (tmp_path / "build/bench").mkdir(parents=True)
    (tmp_path / "build/bench/devices.spice").write_text(cut)
    kits = dict(ngspice_run.KITS)
    name, models, bias, _ = kits["ihp-sg13g2"]
    kits["ihp-sg13g2"] = (name, models, os.path.join(ROOT, bias), str(tmp_path / "build/bench/devices.spice"))
    monkeypatch.setattr(ngspice_run, "KITS", kits)
    netlists = [os.path.join(ROOT, "build/netlist", c + ".spice") for c in ("reuse_stack", "cascode_mirror")]
    with pytest.raises(RunError):
        run(os.path.join(ROOT, BENCHES["ihp-sg13g2"]), str(tmp_path / "run"), netlists)


def _subckts(text: str) -> dict:
    """name -> (model, w, l, ng or nf, m) of the one device in each subcircuit."""
    found = {}
    for m in re.finditer(r"\.SUBCKT (\w+)[^\n]*\n(.*?)\.ENDS", text.replace("\n+", " "), re.S):
        device = re.search(r"^xM\s+d g s b\s+(\S+)\s+(.*)$", m.group(2), re.M)
        params = dict(re.findall(r"(\w+)='([^']*)'", device.group(2)))
        found[m.group(1)] = (device.group(1), params)
    return found


def _um(value: str) -> float:
    return float(value[:-1]) if value.endswith("u") else float(value)


@pytest.mark.parametrize("kit_name", ["ihp-sg13g2", "sky130"])
def test_bench_devices_are_one_finger_of_each_schematic_device(capsys, kit_name):
    assert cli.main(["bench-devices", "--kit", kit_name]) == 0
    found = _subckts(capsys.readouterr().out)
    k = kit(kit_name)
    mirror, stack = cascode_mirror.default(k), reuse_stack.default(k)
    fingers = {"m1": (mirror.wf_n, mirror.l_n), "m2": (mirror.wf_n, mirror.l_n), "mc1": (mirror.wf_c, mirror.l_c),
               "mc2": (mirror.wf_c, mirror.l_c), "mdp": (mirror.wf_p, mirror.l_p),
               "mbp": (stack.wbp / stack.ngbp, stack.lbp), "mp": (stack.wp / stack.ng, stack.l),
               "mn": (stack.wn / stack.ng, stack.l)}
    assert set(found) == {"mbp"} | {"one_" + d for d in DEVICES}
    for dev, (w, l) in fingers.items():
        model, params = found["one_" + dev]
        assert model == (k.pfet if dev in ("mdp", "mbp", "mp") else k.nfet), dev
        assert _um(params["l"]) == pytest.approx(l), dev
        width = _um(params["w"]) / int(params.get("ng", 1))
        assert width == pytest.approx(w), dev
    # the test pfet is Mbp whole: every finger, as the stack's schematic writes it
    buf = io.StringIO()
    h.netlist(reuse_stack.build(stack, k).module, buf, fmt="spice")
    mbp = re.search(r"^xMBP_A\n\+ .*\n\+ (\S+)\n\+ (.*)$", buf.getvalue(), re.M)
    assert found["mbp"] == (mbp.group(1), dict(re.findall(r"(\w+)='([^']*)'", mbp.group(2))))


def test_bench_devices_refuse_an_mdp_unlike_mbp():
    k = kit("ihp-sg13g2")
    mirror, stack = cascode_mirror.default(k), reuse_stack.default(k)
    mirror.wf_p = stack.wbp / stack.ngbp + 1
    with pytest.raises(SizeError, match="MDP's fingers are Mbp's"):
        cascode_mirror.bench_devices(mirror, stack, k)


def test_bench_devices_of_an_unknown_kit_are_refused(capsys):
    assert cli.main(["bench-devices", "--kit", "nokit"]) == cli.REFUSED
    assert "nokit" in capsys.readouterr().err
