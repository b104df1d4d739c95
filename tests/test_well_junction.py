# ------------------------------------------------------------------------------------------------
# tests/test_well_junction.py
# Isolated p-well junction: layout measure, deck, hand calculation
# ------------------------------------------------------------------------------------------------
import os
import re

import klayout.db as db
import pytest

from conftest import ROOT
from ngspice_run import run
from prism_tile.checks.layout_rules import InputError
from prism_tile.cli import write_part
from prism_tile.kits import KitError, kit
from prism_tile.primitives import xbody_pair
from prism_tile.views import datasheet

KIT    = kit("ihp-sg13g2")
DECK   = os.path.join(ROOT, "benches", "xbody_pair", "well_junction.sp")
DIODES = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2", "libs.tech", "ngspice", "models", "diodes.lib")
RING   = 1.05  # um, the isolbox's NWell ring
BODY_V = 0.06  # V, the LNA's body bias
VDD    = 1.2


def draw_islands(path: str, islands: list[tuple[float, float, float]], gap_um: float = 0.0) -> str:
    """Each (x, w, h): a w x h um p-well at x, in an NWell ring over nBuLay; gap_um cuts the first ring."""
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("top")
    nwell, nbulay = ly.layer(*KIT.layers["nwell"]), ly.layer(*KIT.layers["dnwell"])
    for number, (x, w, h) in enumerate(islands):
        inner = db.DBox(x, 0, x + w, h)
        outer = inner.enlarged(RING, RING)
        ring = db.Region(outer.to_itype(ly.dbu)) - db.Region(inner.to_itype(ly.dbu))
        if number == 0 and gap_um:
            ring -= db.Region(db.DBox(x + w / 2, -RING - 1, x + w / 2 + gap_um, 0.5).to_itype(ly.dbu))
        top.shapes(nwell).insert(ring)
        top.shapes(nbulay).insert(outer.enlarged(-0.4, -0.4))
    ly.write(path)
    return path


def card_by_hand(path: str) -> dict:
    """The dincaparea_mod card's own parameters, read here apart from the product's reader."""
    text = open(path).read()
    start = text.index(".model dincaparea_mod")
    lines = [text[start:].splitlines()[0]]
    for line in text[start:].splitlines()[1:]:
        if not line.startswith("+"):
            break
        lines.append(line)
    found = dict(re.findall(r"\+(\w+)=([-0-9.e]+)", "\n".join(lines)))
    card = {}
    for key in ("cj", "cjsw", "mj", "mjsw", "vj", "php"):
        assert key in found, f"{path}: dincaparea_mod has no {key}"
        card[key] = float(found[key])
    return card


def cap_by_hand(card: dict, area_um2: float, perimeter_um: float, vr: float) -> float:
    # the kit's instance line: pj = mf*pws - 3
    bottom = card["cj"] * area_um2 / (1 + vr / card["vj"]) ** card["mj"]
    side = card["cjsw"] * (perimeter_um - 3) / (1 + vr / card["php"]) ** card["mjsw"]
    return (bottom + side) * 1e15


def deck_cap(tmp_path, area_um2: float, perimeter_um: float) -> dict:
    work = tmp_path / "run"
    work.mkdir(exist_ok=True)
    (work / "well_junction.param").write_text(f".param well_area = {area_um2}\n.param well_perim = {perimeter_um}\n")
    return run(DECK, str(work), [], process="tt", vdd=VDD, temp=27)


# ------------------------------------------------------------------------------------------------
# layout measure

@pytest.mark.parametrize("w, h", [(7.0, 4.5), (2.0, 12.0)])
def test_rectangle_island_measured(tmp_path, w, h):
    gds = draw_islands(str(tmp_path / "one.gds"), [(0.0, w, h)])
    area, perimeter = datasheet.well_junction(gds)
    assert area == pytest.approx(w * h, abs=1e-6)
    assert perimeter == pytest.approx(2 * (w + h), abs=1e-6)


def test_two_equal_islands_give_one(tmp_path):
    gds = draw_islands(str(tmp_path / "two.gds"), [(0.0, 7.0, 4.5), (12.0, 7.0, 4.5)])
    assert datasheet.well_junction(gds) == pytest.approx((31.5, 23.0))


@pytest.mark.parametrize("order", [((0.0, 7.0, 4.5), (12.0, 6.0, 4.5)), ((0.0, 6.0, 4.5), (12.0, 7.0, 4.5))])
def test_unequal_islands_fail_in_either_order(tmp_path, order):
    gds = draw_islands(str(tmp_path / "two.gds"), list(order))
    with pytest.raises(InputError, match="isolated p-wells differ"):
        datasheet.well_junction(gds)


def test_ring_open_by_one_grid_step_is_no_island(tmp_path):
    gds = draw_islands(str(tmp_path / "open.gds"), [(0.0, 7.0, 4.5)], gap_um=KIT.rules.grid)
    with pytest.raises(InputError, match="no isolated p-well"):
        datasheet.well_junction(gds)


def test_missing_gds_fails(tmp_path):
    with pytest.raises(OSError, match="none.gds"):
        datasheet.well_junction(str(tmp_path / "none.gds"))


def test_garbled_gds_fails(tmp_path):
    bad = tmp_path / "bad.gds"
    bad.write_bytes(b"this is no layout\n" * 4)
    with pytest.raises(InputError, match="bad.gds"):
        datasheet.well_junction(str(bad))


def test_unknown_kit_fails(tmp_path):
    gds = draw_islands(str(tmp_path / "one.gds"), [(0.0, 7.0, 4.5)])
    with pytest.raises(KitError):
        datasheet.well_junction(gds, "nokit")


# ------------------------------------------------------------------------------------------------
# deck against the hand calculation

@pytest.mark.parametrize("area, perimeter", [(41.79, 26.34), (10.0, 60.0)])
def test_deck_matches_hand_calculation(tmp_path, area, perimeter):
    values = deck_cap(tmp_path, area, perimeter)
    assert values["well_body_v"] == pytest.approx(BODY_V, abs=1e-9)
    assert values["well_vr"] == pytest.approx(VDD - BODY_V, abs=1e-9)
    card = card_by_hand(DIODES)
    hand = cap_by_hand(card, area, perimeter, VDD - BODY_V)
    assert values["well_cap_ff"] == pytest.approx(hand, rel=0.10)

    # 10 % is tighter than a factor of 2 or a swap of area and perimeter
    swapped = cap_by_hand(card, perimeter, area, VDD - BODY_V)
    assert abs(swapped / hand - 1) > 0.10
    assert abs(values["well_cap_ff"] / swapped - 1) > 0.10


def test_product_hand_calculation_agrees(tmp_path):
    card = datasheet.junction_card(DIODES)
    assert card["perimeter_offset"] == 3
    mine = cap_by_hand(card_by_hand(DIODES), 41.79, 26.34, 1.14)
    assert datasheet.hand_cap_ff(card, 41.79, 26.34, 1.14) == pytest.approx(mine, rel=1e-9)


@pytest.mark.parametrize("key", ["cjsw", "mj", "php"])
def test_card_without_a_parameter_fails(tmp_path, key):
    text = open(DIODES).read()
    start = text.index(".model dincaparea_mod")
    end = text.index(".model", start + 1)
    block = re.sub(rf"(?m)^\+{key}=.*\n", "", text[start:end])
    lib = tmp_path / "diodes.lib"
    lib.write_text(text[:start] + block + text[end:])
    with pytest.raises(InputError, match=key):
        datasheet.junction_card(str(lib))


def test_default_pair(tmp_path):
    """The default xbody_pair's island, through the deck, against the hand calculation."""
    part = xbody_pair.build(xbody_pair.XbodyPairParams(), KIT)
    _, gds = write_part(part, str(tmp_path / "b"))
    area, perimeter = datasheet.well_junction(gds)
    values = deck_cap(tmp_path, area, perimeter)
    hand = cap_by_hand(card_by_hand(DIODES), area, perimeter, values["well_vr"])
    assert values["well_cap_ff"] == pytest.approx(hand, rel=0.10)
    print(f"xbody_pair island {area:.4g} um2, {perimeter:.4g} um: deck {values['well_cap_ff']:.4g} fF, hand {hand:.4g} fF")
