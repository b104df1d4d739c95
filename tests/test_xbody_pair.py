# ------------------------------------------------------------------------------------------------
# tests/test_xbody_pair.py
# Cross-coupled bodies, gm boost hand check, symmetric wiring
# ------------------------------------------------------------------------------------------------
import os
import re
import subprocess

import pytest

from ngspice_run import RunError, op_and_bench, run
from prism_tile.kits import kit
from prism_tile.primitives import xbody_pair

from conftest import ROOT

K = kit("ihp-sg13g2")


def _devices(part):
    import io

    import hdl21 as h

    buf = io.StringIO()
    h.netlist(part.module, buf, fmt="spice")
    text = buf.getvalue().replace("\n+", " ")
    # xM1 D1 G1 S1 S2 sg13_lv_nmos ...  -> {"M1": ["D1", "G1", "S1", "S2"]}
    return {m.group(1): m.group(2).split() for m in re.finditer(r"^x(M\d)\s+((?:\S+\s+){4})sg13_lv_nmos", text, re.M)}


def test_cross_coupled_bodies():
    d = _devices(xbody_pair.build(xbody_pair.XbodyPairParams(), K))
    assert d["M1"] == ["D1", "G1", "S1", "S2"]  # body of M1 on S2
    assert d["M2"] == ["D2", "G2", "S2", "S1"]  # body of M2 on S1


def test_self_twin_has_no_cross_coupling():
    d = _devices(xbody_pair.build(xbody_pair.XbodyPairParams(body="self"), K))
    assert d["M1"] == ["D1", "G1", "S1", "S1"]
    assert d["M2"] == ["D2", "G2", "S2", "S2"]


def test_unknown_body_mode_is_an_error():
    with pytest.raises(ValueError, match="body = 'both'"):
        xbody_pair.build(xbody_pair.XbodyPairParams(body="both"), K)


OP_DECK = """xbody hand check: operating point of M1 at the bench's bias
Vdd vdd 0 {vdd}
Ib1 vdd d1 {ibranch}
Rfb d1 g1 1g
Vd2 d2 0 {vdd/2}
Vg2 g2 0 0.5
Vs1 s1 0 0
Vs2 s2 0 0
Xdut d1 d2 g1 g2 s1 s2 vdd 0 xbody_pair
.control
op
let gm_op = @n.xdut.xm1.nsg13_lv_nmos[gm]
let gmb_op = @n.xdut.xm1.nsg13_lv_nmos[gmb]
let ratio_pct = gmb_op / gm_op * 100
print gm_op
print gmb_op
print ratio_pct
.endc
.end
"""


def test_gm_boost_matches_gmb_over_gm_at_tt(tmp_path):
    op, bench = op_and_bench(tmp_path, OP_DECK, os.path.join(ROOT, "benches/xbody_pair/xbody.sp"), "xbody_pair", ROOT)
    # the bench's ratio of two small-signal currents against the device's own gmb/gm: within 10 %,
    # which a factor of 2 or a body driven in the wrong sense would break
    assert bench["gm_boost_pct"] == pytest.approx(op["ratio_pct"], rel=0.10)
    assert 5 < op["ratio_pct"] < 25
    # and the bench's gm against the device's gm
    assert bench["gm_ms"] == pytest.approx(op["gm_op"] * 1e3, rel=0.05)


SKY130_OP_DECK = (
    OP_DECK.replace("@n.xdut.xm1.nsg13_lv_nmos[gm]", "@m.xdut.xm1.msky130_fd_pr__nfet_01v8[gm]")
    .replace("@n.xdut.xm1.nsg13_lv_nmos[gmb]", "@m.xdut.xm1.msky130_fd_pr__nfet_01v8[gmbs]")
)


def test_gm_boost_matches_gmb_over_gm_at_tt_on_sky130(tmp_path):
    op, bench = op_and_bench(tmp_path, SKY130_OP_DECK, os.path.join(ROOT, "benches/xbody_pair/xbody.sp"), "xbody_pair", ROOT, kit="sky130")
    # the same hand check on the other kit, whose model names the body transconductance gmbs
    assert bench["gm_boost_pct"] == pytest.approx(op["ratio_pct"], rel=0.10)
    assert 5 < op["ratio_pct"] < 40
    assert bench["gm_ms"] == pytest.approx(op["gm_op"] * 1e3, rel=0.05)


def test_sky130_schematic_has_one_device_a_finger():
    part = xbody_pair.build(xbody_pair.XbodyPairParams(l=0.15), kit("sky130"))
    import io

    import hdl21 as h

    buf = io.StringIO()
    h.netlist(part.module, buf, fmt="spice")
    text = " ".join(buf.getvalue().replace("\n+", " ").split())
    assert "xM1 D1 G1 S1 S2 sky130_fd_pr__nfet_01v8 w='2.5' l='0.15' nf='1' ad=" in text
    # one mismatch draw a finger: the kit's models read mult, not m
    assert "sd='0' mult='8' m='8' xM2" in text


def test_run_fails_on_a_garbled_deck(tmp_path):
    bad = tmp_path / "bad.sp"
    bad.write_text("garbled\nXq 1 2 no_such_subckt\n.control\nop\n.endc\n.end\n")
    with pytest.raises(RunError):
        run(str(bad), str(tmp_path / "r"), [])


def test_run_fails_on_a_missing_netlist(tmp_path):
    with pytest.raises(RunError, match="no file"):
        run(os.path.join(ROOT, "benches/xbody_pair/xbody.sp"), str(tmp_path / "r"), [str(tmp_path / "none.spice")])


def test_run_fails_when_nothing_is_printed(tmp_path):
    quiet = tmp_path / "quiet.sp"
    quiet.write_text("quiet\nR1 a 0 1k\nV1 a 0 1\n.control\nop\n.endc\n.end\n")
    with pytest.raises(RunError, match="printed no"):
        run(str(quiet), str(tmp_path / "r"), [])


def test_run_reads_a_deck_whose_title_says_error(tmp_path):
    deck = tmp_path / "t.sp"
    deck.write_text("ratio error of a divider\nR1 a b 1k\nR2 b 0 1k\nV1 a 0 1\n.control\nop\nlet vb = v(b)\nprint vb\n.endc\n.end\n")
    assert run(str(deck), str(tmp_path / "r"), [])["vb"] == pytest.approx(0.5)


def test_bench_sees_no_boost_on_the_self_twin(tmp_path):
    """The same bench on the uncoupled twin: S2 is then no body of M1, so the boost must vanish.
    This holds the bench to the coupling it claims to measure."""
    twin = os.path.join(ROOT, "build/netlist/xbody_pair_self.spice")
    wrap = tmp_path / "wrap.spice"
    wrap.write_text(
        ".subckt xbody_pair D1 D2 G1 G2 S1 S2 VDD VSS\n"
        "X0 D1 D2 G1 G2 S1 S2 VDD VSS xbody_pair_self\n"
        ".ends\n"
    )
    v = run(os.path.join(ROOT, "benches/xbody_pair/xbody.sp"), str(tmp_path / "bench"), [twin, str(wrap)])
    assert abs(v["gm_boost_pct"]) < 0.5


def _caps(path: str) -> dict:
    """Wiring capacitors of an extracted netlist, {frozenset((a, b)): F}."""
    caps = {}
    for line in open(path):
        words = line.split()
        if words and words[0].upper().startswith("C") and len(words) >= 4:
            caps[frozenset((words[1], words[2]))] = caps.get(frozenset((words[1], words[2])), 0.0) + float(words[3])
    if not caps:
        raise AssertionError(f"{path} holds no capacitor")
    return caps


@pytest.mark.parametrize("cell", ["xbody_pair", "xbody_pair_p"])
def test_sources_see_the_same_supplies_after_extraction(cell):
    """S1 and S2 drive opposite inputs of the LNA: their wiring to each supply within 5 %."""
    p = subprocess.run(["signoff", "extract", "signoff/primitives_ihp.toml", cell], cwd=ROOT, capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    caps = _caps(os.path.join(ROOT, "build/extracted", cell + ".spice"))
    supplies = ["VDD", "VSS"] if cell == "xbody_pair" else ["VSS"]
    for supply in supplies:
        c1, c2 = caps[frozenset(("S1", supply))], caps[frozenset(("S2", supply))]
        assert abs(c1 - c2) <= 0.05 * max(c1, c2), f"{supply}: S1 {c1 * 1e15:.3f} fF, S2 {c2 * 1e15:.3f} fF"


def test_caps_reader_fails_on_a_netlist_without_capacitors(tmp_path):
    bare = tmp_path / "bare.spice"
    bare.write_text(".subckt x a b\nR1 a b 1k\n.ends\n")
    with pytest.raises(AssertionError, match="holds no capacitor"):
        _caps(str(bare))
