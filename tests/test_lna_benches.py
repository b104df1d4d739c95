# ------------------------------------------------------------------------------------------------
# tests/test_lna_benches.py
# Hand checks of the LNA's benches at tt
# ------------------------------------------------------------------------------------------------
import math
import os
import re
import tomllib
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from ngspice_run import run

from conftest import ROOT

BENCHES   = os.path.join(ROOT, "benches", "sfbcg_lna")
CASES     = os.path.join(ROOT, "tests", "cases", "sfbcg_lna")
NETLIST   = os.path.join(ROOT, "build", "netlist", "sfbcg_lna.spice")
NOBG      = os.path.join(ROOT, "build", "netlist", "sfbcg_lna_nobg.spice")
PARAMS    = os.path.join(ROOT, "build", "bench", "sfbcg_lna.param")
LNA       = [NETLIST, PARAMS]
BOTH      = [NETLIST, NOBG, PARAMS]

BOLTZMANN = 1.380649e-23  # J/K
T0        = 290.0         # K, the NF row's source temperature
PORT      = 100.0         # ohm, differential
GOAL_MV   = 1.0           # the config's goal on each well load
WORKERS   = 2             # ngspice runs at once

# two tones and their products, Hz; one common period of 200 ns after 40 ns to settle
TONES     = (395e6, 405e6)
PRODUCTS  = (385e6, 415e6)
LEVELS    = (-45.0, -40.0, -35.0)  # dBm a tone
SETTLE    = 40e-9
PERIOD    = 200e-9

# one tone at 400 MHz: eight periods after the same settling
TONE      = 400e6
COMPRESS  = (-45.0, -25.0, -20.0, -17.5, -15.0, -12.5, -10.0, -7.5, -5.0)  # dBm, the first is small-signal


# deck text

def _bench(name: str) -> str:
    with open(os.path.join(BENCHES, name + ".sp")) as f:
        return f.read()


def _case(name: str) -> str:
    with open(os.path.join(CASES, name + ".sp")) as f:
        return f.read()


def _line(text: str, pattern: str) -> str:
    """The one line of `text` that matches `pattern` from its start."""
    found = [ln for ln in text.splitlines() if re.match(pattern, ln)]
    if len(found) != 1:
        raise ValueError(f"{len(found)} lines match {pattern!r}")
    return found[0]


def _replace(text: str, pattern: str, new: str) -> str:
    """`text` with the one line that matches `pattern` replaced by `new`."""
    old = _line(text, pattern)
    lines = text.splitlines()
    return "\n".join(new if ln == old else ln for ln in lines) + "\n"


def _span(text: str, first: str, last: str) -> str:
    """The lines from the one that matches `first` through the next that matches `last`."""
    lines = text.splitlines()
    start = lines.index(_line(text, first))
    for end in range(start, len(lines)):
        if re.match(last, lines[end]):
            return "\n".join(lines[start:end + 1])
    raise ValueError(f"no line matches {last!r} after {first!r}")


def _circuit(text: str) -> str:
    """A deck's lines before its control block."""
    lines = text.splitlines()
    return "\n".join(lines[:lines.index(_line(text, r"\.control\s*$"))]) + "\n"


def _param(text: str, name: str) -> float:
    return float(_line(text, rf"\.param {name}\s*=").split("=", 1)[1])


# runs

def _run(text: str, folder: str, netlists=(), temp=27) -> dict:
    """One run of a deck's text on one ngspice thread (ngspice sets its own thread count, 2 unless
    told, whatever OMP_NUM_THREADS says)."""
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, "deck.sp")
    with open(deck, "w") as f:
        f.write(_replace(text, r"\.control\s*$", ".control\nset num_threads=1"))
    return run(deck, os.path.join(folder, "run"), list(netlists), temp=temp)


def _runs(jobs: list) -> list:
    """Several runs, each (text, folder, netlists, temp), two at a time."""
    with ThreadPoolExecutor(WORKERS) as pool:
        return list(pool.map(lambda job: _run(*job), jobs))


# measurements

def _amplitude(wave: np.ndarray, frequency: float, start: float, period: float) -> float:
    """Peak amplitude at `frequency` over one common period of uniform samples from `start`,
    the last sample (the period's end, equal to its start) left out."""
    t, x = wave[:, 0], wave[:, 1]
    step = t[1] - t[0]
    count = int(round(period / step))
    if abs(t[0] - start) > step / 100 or len(t) < count + 1 or np.ptp(np.diff(t[:count + 1])) > step / 100:
        raise ValueError("samples are not uniform over one period from the start")
    t, x = t[:count], x[:count]
    return float(2 * abs(np.mean(x * np.exp(-2j * np.pi * frequency * t))))


def _dbm(amplitude: float) -> float:
    """Power a tone of this source amplitude makes available into 100 ohm, dBm."""
    return 10 * math.log10(amplitude ** 2 / (8 * PORT) / 1e-3)


def _intercept(levels, fundamental_db, product_db) -> tuple[float, float, float]:
    """Slopes of the fundamental and of the third-order product against the input level, and the
    input level where their fitted lines cross."""
    if len(levels) < 3 or len(fundamental_db) != len(levels) or len(product_db) != len(levels):
        raise ValueError("three levels or more, each with both figures")
    slope_1, offset_1 = np.polyfit(levels, fundamental_db, 1)
    slope_3, offset_3 = np.polyfit(levels, product_db, 1)
    return float(slope_1), float(slope_3), float((offset_1 - offset_3) / (slope_3 - slope_1))


def _compression(levels, gains_db, drop=1.0) -> float:
    """The input level where the gain first falls `drop` dB under the first level's gain."""
    if len(levels) != len(gains_db) or len(levels) < 2 or list(levels) != sorted(levels):
        raise ValueError("rising levels, each with a gain")
    loss = [gains_db[0] - g for g in gains_db]
    for i in range(1, len(levels)):
        if loss[i] >= drop:
            return levels[i - 1] + (drop - loss[i - 1]) / (loss[i] - loss[i - 1]) * (levels[i] - levels[i - 1])
    raise ValueError(f"the gain never falls {drop} dB up to {levels[-1]} dBm")


# the benches at tt

@pytest.fixture(scope="module")
def benches(tmp_path_factory):
    tmp = tmp_path_factory.mktemp("benches")
    names = ("iip3", "ac", "drift", "bgc")
    figures = _runs([(_bench(n), str(tmp / n), BOTH, 27) for n in names])
    return dict(zip(names, figures))


# NF definition: the ac bench's NF lines on a matched attenuator

def _attenuator(loss: float, nf_lines: str) -> str:
    deck = _replace(_case("attenuator"), r"\.param loss\s*=", f".param loss = {loss}")
    return _replace(deck, r"\* the ac bench's NF lines", nf_lines)


def _nf_lines() -> str:
    return _span(_bench("ac"), r"noise ", r"print nf_db\s*$")


@pytest.mark.parametrize("temp", [-40, 27, 125])
@pytest.mark.parametrize("loss", [2.0, 10.0])
def test_nf_lines_read_a_matched_attenuator_as_its_loss_at_the_circuit_temperature(tmp_path, loss, temp):
    out = _run(_attenuator(loss, _nf_lines()), str(tmp_path), temp=temp)
    assert out["zin_ohm"] == pytest.approx(PORT, abs=0.1)
    assert out["loss_db"] == pytest.approx(10 * math.log10(loss), abs=0.01)
    hand = 10 * math.log10(1 + (loss - 1) * (temp + 273.15) / T0)
    assert out["nf_db"] == pytest.approx(hand, abs=0.05)


@pytest.mark.parametrize("temp", [-40, 125])
def test_nf_over_the_circuit_temperature_misses_the_attenuator(tmp_path, temp):
    # the form that divides by the source's noise at the circuit temperature reads L at any T
    lines = _nf_lines()
    assert lines.count(" 290 ") == 1
    planted = lines.replace(" 290 ", f" {temp + 273.15} ")
    out = _run(_attenuator(2.0, planted), str(tmp_path), temp=temp)
    hand = 10 * math.log10(1 + (temp + 273.15) / T0)
    assert out["nf_db"] == pytest.approx(10 * math.log10(2.0), abs=0.01)
    assert abs(out["nf_db"] - hand) > 0.4


# the reference: the ac bench's B source against the law by hand

# the bench's own exponent, then the T law; each figure for 20 uA at 27 C
@pytest.mark.parametrize("exponent, temp, figure", [
    (None, -40, 13.7),
    (None,  27, 20.0),
    (None, 125, 30.6),
    (1,    -40, 15.5),
    (1,     27, 20.0),
    (1,    125, 26.5),
], ids=["bench-40C", "bench27C", "bench125C", "tlaw-40C", "tlaw27C", "tlaw125C"])
def test_reference_follows_its_law_in_temperature(tmp_path, exponent, temp, figure):
    ac = _bench("ac")
    lines = "\n".join([_line(ac, r"\.param exponent\s*="), _line(ac, r"\.param iref_scale\s*="), _line(ac, r"Biref ")])
    if exponent is not None:
        lines = _replace(lines, r"\.param exponent\s*=", f".param exponent = {exponent}")
    law = _param(lines, "exponent")
    assert law == (1.5 if exponent is None else exponent)
    deck = _replace(_case("reference"), r"\* the ac bench's reference lines", lines)
    out = _run(deck, str(tmp_path), temp=temp)
    hand = 20.0 * ((temp + 273.15) / 300.15) ** law
    assert out["iref_ua"] == pytest.approx(hand, abs=0.01)
    assert out["iref_ua"] == pytest.approx(figure, abs=0.1)


# well loads: the goal's figure against planted nodes

WELLS = {"a": ("sn_b", "gn_a"), "b": ("sn_a", "gn_b")}  # each load: its body net and a net that is not


def test_well_loads_sit_on_their_body_nets(benches):
    for load in WELLS:
        assert benches["ac"][f"well_{load}_dv_mv"] < GOAL_MV


@pytest.mark.parametrize("load", sorted(WELLS))
@pytest.mark.parametrize("node", ["misnamed", "gate"])
def test_a_well_load_off_its_body_net_fails_the_goal(tmp_path, load, node):
    body, gate = WELLS[load]
    moved = {"misnamed": "sn_x", "gate": gate}[node]
    pattern = rf"Vwell_{load} xdut\.{body} well_{load} 0\s*$"
    deck = _replace(_bench("ac"), pattern, f"Vwell_{load} xdut.{moved} well_{load} 0")
    out = _run(deck, str(tmp_path), LNA)
    other = "b" if load == "a" else "a"
    assert out[f"well_{load}_dv_mv"] > GOAL_MV
    assert out[f"well_{other}_dv_mv"] < GOAL_MV


def _subckt(netlist: str, name: str) -> tuple[int, int]:
    """Where a subcircuit's definition starts and ends in a netlist's text."""
    start = netlist.index(f".SUBCKT {name}\n")
    return start, netlist.index(".ENDS", start)


@pytest.fixture(scope="module")
def lost_label(tmp_path_factory):
    """The ac bench on a netlist whose body net SN_B lost its name."""
    tmp = tmp_path_factory.mktemp("lost_label")
    with open(NETLIST) as f:
        netlist = f.read()
    start, end = _subckt(netlist, "sfbcg_lna")
    renamed = re.sub(r"\bSN_B\b", "SN_B_LOST", netlist[start:end])
    assert renamed != netlist[start:end]
    lost = tmp / "sfbcg_lna_lost.spice"
    lost.write_text(netlist[:start] + renamed + netlist[end:])
    return _run(_bench("ac"), str(tmp / "ac"), [str(lost), PARAMS])


def _body_goal() -> float:
    """The config's bound on the body nets' level: its row's figure and the goal on that row."""
    with open(os.path.join(ROOT, "signoff", "lna_ihp.toml"), "rb") as f:
        config = tomllib.load(f)
    rows = [r for r in config.get("spec", []) if r.get("figure") == "ac.well_body_mv"]
    assert len(rows) == 1, "signoff/lna_ihp.toml has one row of ac.well_body_mv"
    goals = [g for g in config.get("goal", []) if g.get("figure") == f"spec.{rows[0]['name']}.schematic"]
    assert len(goals) == 1 and "max" in goals[0], "signoff/lna_ihp.toml bounds that row's figure once"
    return goals[0]["max"]


def test_a_body_net_that_lost_its_name_fails_the_body_goal(benches, lost_label):
    # the load rides on VDD through its capacitor
    bound = _body_goal()
    assert benches["ac"]["well_body_mv"] < bound
    assert lost_label["well_body_mv"] > bound


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="listed miss: the goal's figure compares the load's node with the body net by "
                   "the name that the load's own source uses, so a body net that lost its name leaves "
                   "both on one new node and the figure reads 0 mV; the goal on well_a_body_mv catches "
                   "that case instead")
def test_a_body_net_that_lost_its_name_fails_the_goal(lost_label):
    assert lost_label["well_a_dv_mv"] > GOAL_MV


# IIP3: the bench's single level against a swept two-tone run

def _tone_control(stop: float) -> str:
    return "\n".join([
        ".control",
        "op",
        f"tran 20p {stop} {SETTLE} 20p",
        "linearize v(outp) v(outn) v(s1) v(inn)",
        "let out = v(outp) - v(outn)",
        "let src = v(s1) - v(inn)",
        "wrdata wave.txt out src",
        "let points = length(out)",
        "print points",
        ".endc",
        ".end",
        "",
    ])


def _waves(folder: str) -> tuple[np.ndarray, np.ndarray]:
    """The output and source waves that a tone run wrote, each as time and value."""
    data = np.loadtxt(os.path.join(folder, "run", "wave.txt"))
    return data[:, 0:2], data[:, 2:4]


def _at_level(level: float) -> str:
    return _replace(_circuit(_bench("iip3")), r"\.param pin\s*=", f".param pin   = {level}")


@pytest.fixture(scope="module")
def two_tone(tmp_path_factory):
    """Amplitudes at each level: the tones and products at the output, the first tone at the source."""
    tmp = tmp_path_factory.mktemp("two_tone")
    decks = [_at_level(level) + _tone_control(SETTLE + PERIOD) for level in LEVELS]
    folders = [str(tmp / f"pin{i}") for i in range(len(LEVELS))]
    _runs([(d, f, LNA, 27) for d, f in zip(decks, folders)])
    amplitudes = []
    for folder in folders:
        out, src = _waves(folder)
        row = {f: _amplitude(out, f, SETTLE, PERIOD) for f in TONES + PRODUCTS}
        row["source"] = _amplitude(src, TONES[0], SETTLE, PERIOD)
        amplitudes.append(row)
    return amplitudes


def _worse(a: float, b: float) -> float:
    return a if a >= b else b


def test_iip3_against_a_swept_two_tone_run(benches, two_tone):
    levels = [_dbm(row["source"]) for row in two_tone]
    fundamental = [20 * math.log10((row[TONES[0]] + row[TONES[1]]) / 2) for row in two_tone]
    product = [20 * math.log10(_worse(*(row[f] for f in PRODUCTS))) for row in two_tone]
    slope_1, slope_3, iip3 = _intercept(levels, fundamental, product)
    assert 0.9 <= slope_1 <= 1.1
    assert 2.7 <= slope_3 <= 3.3
    assert benches["iip3"]["iip3_dbm"] == pytest.approx(iip3, abs=1.0)


def _one_tone(level: float) -> str:
    """The iip3 bench's circuit with its first tone moved to 400 MHz and its second at 0 V."""
    text = _replace(_at_level(level), r"\.param f1\s*=", f".param f1    = {TONE}")
    second = _line(text, r"Vt2 ")
    if "{vpeak}" not in second:
        raise ValueError(f"no {{vpeak}} on {second!r}")
    return _replace(text, r"Vt2 ", second.replace("{vpeak}", "0"))


def test_tones_sit_ten_db_under_one_tone_compression(tmp_path):
    decks = [_one_tone(level) + _tone_control(SETTLE + 8 / TONE) for level in COMPRESS]
    folders = [str(tmp_path / f"pin{i}") for i in range(len(COMPRESS))]
    _runs([(d, f, LNA, 27) for d, f in zip(decks, folders)])
    gains = []
    for folder in folders:
        out, src = _waves(folder)
        gains.append(20 * math.log10(_amplitude(out, TONE, SETTLE, 8 / TONE) / _amplitude(src, TONE, SETTLE, 8 / TONE)))
    p1db = _compression(COMPRESS, gains)
    assert _param(_bench("iip3"), "pin") <= p1db - 10


# available power: the iip3 bench's source against a hand calculation

def test_available_power_of_a_tone(benches):
    pin = _param(_bench("iip3"), "pin")
    vpeak = math.sqrt(8 * PORT * 1e-3 * 10 ** (pin / 10))  # V, one tone's source amplitude for pin
    hand = 10 * math.log10(vpeak ** 2 / (8 * PORT) / 1e-3)
    assert benches["iip3"]["pin_dbm"] == pytest.approx(hand, abs=0.05)


# the circuit's sign at 400 MHz

SIGN_CONTROL = "\n".join([
    ".control",
    "op",
    "ac lin 1 400e6 400e6",
    "let gain = v(outp, outn) / v(inp, inn)",
    "let gain_real = real(gain)",
    "let gain_mag  = mag(gain)",
    "print gain_real",
    "print gain_mag",
    ".endc",
    ".end",
    "",
])


def test_output_order_keeps_the_sign(tmp_path):
    with open(NETLIST) as f:
        netlist = f.read()
    pins = r"(\.SUBCKT sfbcg_lna\n\+ INP INN )OUTP OUTN( VDD VSS IREF)"
    assert len(re.findall(pins, netlist)) == 1
    swapped = tmp_path / "sfbcg_lna_swapped.spice"
    swapped.write_text(re.sub(pins, r"\1OUTN OUTP\2", netlist))
    deck = _circuit(_bench("ac")) + SIGN_CONTROL
    kept, crossed = _runs([(deck, str(tmp_path / "kept"), LNA, 27),
                           (deck, str(tmp_path / "crossed"), [str(swapped), PARAMS], 27)])
    # within 60 degrees of 0 and of 180
    assert kept["gain_real"] > 0.5 * kept["gain_mag"]
    assert crossed["gain_real"] < -0.5 * crossed["gain_mag"]


# drift: the bench's sweep against three operating points of the ac bench

def test_drift_against_three_operating_points(benches, tmp_path):
    ac = _bench("ac")
    lines = ac.splitlines()
    op = "\n".join(lines[:lines.index(_line(ac, r"print idd_ma\s*$")) + 1] + [".endc", ".end", ""])
    temps = (-40, 27, 125)
    idd = dict(zip(temps, (r["idd_ma"] for r in _runs([(op, str(tmp_path / f"t{i}"), LNA, t) for i, t in enumerate(temps)]))))
    drift = benches["drift"]
    assert idd[27] == pytest.approx(benches["ac"]["idd_ma"], rel=1e-4)
    assert drift["idd_27_ma"] == pytest.approx(benches["ac"]["idd_ma"], rel=0.005)
    hand = (max(idd.values()) - min(idd.values())) / idd[27] * 100
    assert drift["idd_drift_pct"] == pytest.approx(hand, abs=2.0)
    # the law's own drift over -40..125 C, 84 %, which the bench measures
    law = _param(_bench("drift"), "exponent")
    own = (((125 + 273.15) / 300.15) ** law - ((-40 + 273.15) / 300.15) ** law) * 100
    assert law == 1.5 and own == pytest.approx(84.3, abs=0.1)
    assert 60 <= drift["idd_drift_pct"] <= 95


# bgc: the same gain at the pins, from a plain source

def test_bgc_gain_equals_the_ac_gain(benches):
    assert benches["bgc"]["gain_db"] == pytest.approx(benches["ac"]["gain_db"], abs=0.1)


# the helpers

def test_span_and_replace_need_their_lines():
    text = "title\n.param pin = -35\nnoise v(a) v1\nlet x = 1\nprint nf_db\n"
    assert _span(text, r"noise ", r"print nf_db") == "noise v(a) v1\nlet x = 1\nprint nf_db"
    assert _param(text, "pin") == -35
    with pytest.raises(ValueError):
        _span(text, r"noise ", r"print gain_db")
    with pytest.raises(ValueError):
        _span(text, r"sp ", r"print nf_db")
    with pytest.raises(ValueError):
        _replace(text + ".param pin = -30\n", r"\.param pin\s*=", ".param pin = -40")
    with pytest.raises(ValueError):
        _replace(text, r"\.param rs\s*=", ".param rs = 50")


def test_amplitude_of_two_tones_over_their_common_period():
    t = SETTLE + np.arange(10001) * 20e-12
    x = 0.3 * np.sin(2 * np.pi * TONES[0] * t) + 1e-4 * np.cos(2 * np.pi * PRODUCTS[1] * t + 0.4)
    wave = np.column_stack([t, x])
    assert _amplitude(wave, TONES[0], SETTLE, PERIOD) == pytest.approx(0.3, rel=1e-9)
    assert _amplitude(wave, PRODUCTS[1], SETTLE, PERIOD) == pytest.approx(1e-4, rel=1e-6)
    assert _amplitude(wave, PRODUCTS[0], SETTLE, PERIOD) < 1e-12
    with pytest.raises(ValueError):
        _amplitude(wave[:5000], TONES[0], SETTLE, PERIOD)
    with pytest.raises(ValueError):
        _amplitude(wave[1:], TONES[0], SETTLE, PERIOD)


def test_dbm_of_a_source_amplitude():
    # 1 mW available from 100 ohm: vpeak^2 / 800 = 1e-3, vpeak = 0.894 V
    assert _dbm(math.sqrt(0.8)) == pytest.approx(0.0, abs=1e-12)
    assert _dbm(math.sqrt(0.8) / 10) == pytest.approx(-20.0, abs=1e-12)


def test_intercept_of_exact_lines():
    levels = [-45.0, -40.0, -35.0]
    slope_1, slope_3, iip3 = _intercept(levels, [x + 20 for x in levels], [3 * x + 26 for x in levels])
    assert (slope_1, slope_3) == (pytest.approx(1.0), pytest.approx(3.0))
    assert iip3 == pytest.approx(-3.0)
    with pytest.raises(ValueError):
        _intercept(levels[:2], [0, 5], [0, 15])


def test_worse_product_in_either_order():
    assert _worse(2e-6, 3e-6) == 3e-6
    assert _worse(3e-6, 2e-6) == 3e-6


def test_compression_of_a_cubic():
    # y = x - c x^3: one tone's fundamental is A (1 - 3 c A^2 / 4), 1 dB down at A^2 = 4 (1 - 10^-0.05) / 3c
    c = 10.0
    amplitude = np.sqrt(4 * (1 - 10 ** -0.05) / (3 * c))
    exact = _dbm(amplitude)
    levels = list(np.arange(-45.0, -10.0, 0.25))
    gains = [20 * math.log10(1 - 0.75 * c * 0.8 * 10 ** (p / 10)) for p in levels]
    assert _compression(levels, gains) == pytest.approx(exact, abs=0.02)


def test_compression_after_expansion_and_its_refusals():
    assert _compression([-40, -30, -20, -10], [20.0, 20.5, 19.5, 17.0]) == pytest.approx(-18.0)
    assert _compression([-40, -30, -20], [20.0, 19.5, 18.5]) == pytest.approx(-25.0)
    with pytest.raises(ValueError):
        _compression([-40, -30, -20], [20.0, 19.8, 19.5])
    with pytest.raises(ValueError):
        _compression([-30, -40, -20], [20.0, 19.5, 18.0])
    with pytest.raises(ValueError):
        _compression([-40], [20.0])
