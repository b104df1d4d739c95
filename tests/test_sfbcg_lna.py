# ------------------------------------------------------------------------------------------------
# tests/test_sfbcg_lna.py
# LNA netlist: pins, couplers, bodies, kit devices only
# ------------------------------------------------------------------------------------------------
import dataclasses
import io
import re

import hdl21 as h
import pytest

from prism_tile.blocks import sfbcg_lna
from prism_tile.cli import UsageError, resolve
from prism_tile.kits import SizeError, kit

K = kit("ihp-sg13g2")

# the only devices a signed-off block may hold: the kit's
KIT_DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim"}


def _netlist(body: str = "cross") -> str:
    p = dataclasses.replace(sfbcg_lna.default(K), body=body)
    buf = io.StringIO()
    h.netlist(sfbcg_lna.build(p, K).module, buf, fmt="spice")
    return buf.getvalue()


def _subckts(text: str) -> dict:
    """subckt -> {instance: [nodes..., model or subckt]}"""
    out = {}
    for m in re.finditer(r"^\.SUBCKT (\w+)(.*?)^\.ENDS", text, re.M | re.S):
        body = m.group(2).replace("\n+", " ")
        out[m.group(1)] = {i.group(1): i.group(2).split() for i in re.finditer(r"^x(\w+)\s+(.*)$", body, re.M)}
    return out


def _top(text: str, name: str) -> dict:
    inst = _subckts(text)[name]
    # drop parameters: keep nodes and the subckt or model name
    return {k: [t for t in v if "=" not in t] for k, v in inst.items()}


def test_pins_in_order():
    text = _netlist()
    head = re.search(r"^\.SUBCKT sfbcg_lna\n\+ (.*)$", text, re.M).group(1).split()
    assert head == ["INP", "INN", "OUTP", "OUTN", "VDD", "VSS", "IREF"]


def test_outputs_are_non_inverting():
    core = _top(_netlist(), "sfbcg_lna")["CORE"]
    # core ports: GN_A GN_B GP_A GP_B SN_A SN_B SP_A SP_B OUT_A OUT_B VBP VBG VDD VSS
    assert core[8:10] == ["OUTN", "OUTP"]


def test_couplers_cross_the_branches():
    top = _top(_netlist(), "sfbcg_lna")
    # mim_array: TOP BOT VSS; top plate on the pin
    wanted = {"C_GNA": ("INP", "GN_A"), "C_SNB": ("INP", "SN_B"), "C_SPB": ("INP", "SP_B"),
              "C_GNB": ("INN", "GN_B"), "C_SNA": ("INN", "SN_A"), "C_SPA": ("INN", "SP_A"),
              "B_A": ("GN_A", "GP_A"), "B_B": ("GN_B", "GP_B")}
    for inst, (top_plate, bottom) in wanted.items():
        assert top[inst][:3] == [top_plate, bottom, "VSS"], inst


def test_bias_feeds_both_gates():
    top = _top(_netlist(), "sfbcg_lna")
    assert top["BIAS"][:5] == ["IREF", "VBP", "VBG", "VDD", "VSS"]
    assert top["CORE"][10:14] == ["VBP", "VBG", "VDD", "VSS"]


@pytest.mark.parametrize("body", ["cross", "self"])
def test_only_kit_devices(body):
    # no ideal element: every leaf is a kit device, every other instance one of the netlist's subckts
    text = _netlist(body)
    subckts = _subckts(text)
    for name, inst in subckts.items():
        for i, nodes in inst.items():
            leaf = [t for t in nodes if "=" not in t][-1]
            assert leaf in KIT_DEVICES or leaf in subckts, f"{name}.{i}: {leaf}"
    assert not re.search(r"^[rclvieghbf]\w*\s", text, re.M | re.I), "an element that is no subckt instance"


def test_bodies_cross_and_self():
    cross, self_ = (_subckts(_netlist(b)) for b in ("cross", "self"))
    npair_c = [v for k, v in cross.items() if k.startswith("xbody_pair") and "sg13_lv_nmos" in str(v)][0]
    npair_s = [v for k, v in self_.items() if k.startswith("xbody_pair") and "sg13_lv_nmos" in str(v)][0]
    # M1: d g s b; the pair's ports D1 D2 G1 G2 S1 S2
    assert npair_c["M1"][2:4] == ["S1", "S2"]
    assert npair_s["M1"][2:4] == ["S1", "S1"]


def test_body_nets_named_for_the_wells():
    assert sfbcg_lna.build(sfbcg_lna.default(K), K).body_nets == {"MN_A": "SN_B", "MN_B": "SN_A"}
    nobg = sfbcg_lna.build(dataclasses.replace(sfbcg_lna.default(K), body="self"), K)
    assert nobg.body_nets == {"MN_A": "SN_A", "MN_B": "SN_B"}


def test_names_and_refusals():
    assert sfbcg_lna.cell_name(sfbcg_lna.default(K)) == "sfbcg_lna"
    assert sfbcg_lna.from_name("sfbcg_lna_nobg").body == "self"
    with pytest.raises(ValueError):
        sfbcg_lna.from_name("sfbcg_lna_x")
    with pytest.raises(SizeError, match="body"):
        sfbcg_lna.check(dataclasses.replace(sfbcg_lna.default(K), body="half"), K)
    with pytest.raises(SizeError, match="iref"):
        sfbcg_lna.check(dataclasses.replace(sfbcg_lna.default(K), iref=0.0), K)
    with pytest.raises(SizeError, match="iref"):
        sfbcg_lna.check(dataclasses.replace(sfbcg_lna.default(K), iref=1e-3), K)
    sfbcg_lna.check(dataclasses.replace(sfbcg_lna.default(K), iref=0.99e-3), K)


def test_a_primitive_refusal_names_it():
    p = sfbcg_lna.default(K)
    wide = dataclasses.replace(p, stack=dataclasses.replace(p.stack, wn=200.0))
    with pytest.raises(SizeError, match="wn"):
        sfbcg_lna.check(wide, K)


def test_cli_resolves_the_blocks():
    module, p = resolve("sfbcg_lna_nobg", [], K)
    assert module is sfbcg_lna and p.body == "self"
    with pytest.raises(UsageError, match="sizes from its generator"):
        resolve("sfbcg_lna", ["iref=1e-5"], K)
    with pytest.raises(UsageError, match="no primitive or block"):
        resolve("sfbcg_lnax", [], K)
