# ------------------------------------------------------------------------------------------------
# tests/test_mirror_sigma_sky130.py
# Mirror mismatch sigma, schematic against extraction
# ------------------------------------------------------------------------------------------------
import io
import os
import re
import shutil
import statistics
import subprocess
from concurrent.futures import ThreadPoolExecutor

import hdl21 as h
import pytest

from prism_tile.kits import kit

from conftest import ROOT

K       = kit("sky130")
DECK    = os.path.join(ROOT, "tests/cases/mirror_sigma_sky130.sp")
BIAS    = os.path.join(ROOT, "build/sky130/bench/lna_bias.param")
NETLIST = os.path.join(ROOT, "build/sky130/netlist/cascode_mirror.spice")
CONFIG  = "signoff/primitives_sky130.toml"

SAMPLES = 300
SEED    = 1301
JOBS    = 2      # ngspice runs at a time, one thread each
TIMEOUT = 120    # s, one ngspice run
AGREE   = 0.20   # the schematic's sigma within 20 % of the extraction's

# copies a run: ngspice expands each kit MOS with all of its model's bins, in a time that grows
# with the square of the instances; the extraction writes every finger as an instance
SCHEMATIC_COPIES = 25
EXTRACTED_COPIES = 3

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
RATIO  = re.compile(rf"^ratio_err_pct_(\d+) = ({NUMBER})$")
PARAM  = re.compile(rf"^\.param\s+(\w+)\s*=\s*({NUMBER})\s*$", re.M)


class MeasureError(RuntimeError):
    pass


def bias(path: str = BIAS) -> dict:
    """The benches' bias: .param name = number lines of lna_bias.param."""
    if not os.path.isfile(path):
        raise MeasureError(f"no bias file {path}")
    values = {m.group(1): float(m.group(2)) for m in PARAM.finditer(open(path).read())}
    missing = [name for name in ("iref", "mirror_n", "mbp_w", "mbp_l", "mbp_ng") if name not in values]
    if missing:
        raise MeasureError(f"{path} holds no {', '.join(missing)}")
    return values


def mbp_spice(values: dict) -> str:
    """Subcircuit mbp d g s b: the reuse stack's Mbp as the kit writes it into the schematic."""
    ng = int(values["mbp_ng"])
    m = h.Module(name="mbp")
    m.d, m.g, m.s, m.b = h.Port(), h.Port(), h.Port(), h.Port()
    m.M = K.hdl21_mos("p", values["mbp_w"] * 1e6, values["mbp_l"] * 1e6, ng)(d=m.d, g=m.g, s=m.s, b=m.b)
    text = io.StringIO()
    h.netlist(m, text, fmt="spice")
    return text.getvalue()


def copies_spice(copies: int, seed: int) -> str:
    lines = [f".option seed={seed}", f".csparam copies = {copies}"]
    lines += [f"Xc{i} vdd copy" for i in range(copies)]
    # start each IREF near its working point, as the mirror bench does
    lines += [f".nodeset v(xc{i}.iref)=0.9" for i in range(copies)]
    return "\n".join(lines) + "\n"


def parse(out: str, copies: int) -> list[float]:
    """Each copy's ratio error from ngspice's output; any ratio line that does not read fails."""
    values = {}
    for line in out.splitlines():
        if line.startswith("ratio_err_pct"):
            m = RATIO.match(line.strip())
            if m is None:
                raise MeasureError(f"unparsed output line: {line!r}")
            values[int(m.group(1))] = float(m.group(2))
    if sorted(values) != list(range(copies)):
        raise MeasureError(f"{len(values)} of {copies} copies printed a ratio error")
    return [values[i] for i in range(copies)]


def run_copies(netlist: str, folder: str, copies: int, seed: int) -> list[float]:
    """One ngspice run of `copies` mirror benches on `netlist`."""
    root = os.environ.get("PDK_ROOT")
    if not root or not os.path.isdir(os.path.join(root, "sky130A/libs.tech/combined/continuous")):
        raise MeasureError("PDK_ROOT is unset or holds no sky130A continuous models")
    values = bias()
    os.makedirs(folder, exist_ok=True)
    shutil.copy(BIAS, os.path.join(folder, "lna_bias.param"))
    shutil.copy(netlist, os.path.join(folder, "cell.spice"))
    files = {
        "mbp.spice":    mbp_spice(values),
        "copies.spice": copies_spice(copies, seed),
        "run.sp":       open(DECK).read().replace("$PDK_ROOT", root),
    }
    for name, text in files.items():
        with open(os.path.join(folder, name), "w") as f:
            f.write(text)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        p = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env, capture_output=True, text=True,
                           timeout=TIMEOUT)
    except FileNotFoundError:
        raise MeasureError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise MeasureError(f"ngspice did not finish {folder} within {TIMEOUT} s") from None
    with open(os.path.join(folder, "run.out"), "w") as f:
        f.write(p.stdout + p.stderr)
    errors = [ln for ln in (p.stdout + p.stderr).splitlines() if re.match(r"\s*(error|fatal)\b", ln, re.I)]
    if p.returncode != 0 or errors:
        raise MeasureError(f"ngspice failed in {folder} (exit {p.returncode}): {'; '.join(errors[:3])}")
    return parse(p.stdout, copies)


def ratio_errors(netlist: str, workdir: str, samples: int, per_run: int, seed: int) -> list[float]:
    """`samples` ratio errors in %, `per_run` copies to a run, run i seeded seed + i."""
    if not os.path.isfile(netlist):
        raise MeasureError(f"no netlist {netlist}")
    sizes = [min(per_run, samples - start) for start in range(0, samples, per_run)]
    with ThreadPoolExecutor(JOBS) as pool:
        runs = pool.map(lambda i: run_copies(netlist, os.path.join(workdir, f"run{i}"), sizes[i], seed + i),
                        range(len(sizes)))
        return [value for run in runs for value in run]


def agrees(schematic: float, extracted: float, rel: float = AGREE) -> bool:
    """The schematic's sigma lies within `rel` of the extraction's."""
    if not extracted > 0:
        raise MeasureError(f"extracted sigma {extracted} is no positive number")
    return abs(schematic / extracted - 1) <= rel


def extract(out: str) -> str:
    p = subprocess.run(["signoff", "extract", CONFIG, "cascode_mirror", "--to", out], cwd=ROOT,
                       capture_output=True, text=True, timeout=300)
    assert p.returncode == 0, p.stdout + p.stderr
    return os.path.join(out, "cascode_mirror.spice")


# --- the measurement ---------------------------------------------------------------------------


def test_schematic_sigma_within_20pct_of_extracted(tmp_path):
    schematic = ratio_errors(NETLIST, str(tmp_path / "schematic"), SAMPLES, SCHEMATIC_COPIES, SEED)
    extracted = ratio_errors(extract(str(tmp_path / "extracted")), str(tmp_path / "extraction"), SAMPLES,
                             EXTRACTED_COPIES, SEED)
    assert len(schematic) == len(extracted) == SAMPLES
    s, e = statistics.stdev(schematic), statistics.stdev(extracted)
    print(f"mirror ratio error sigma over {SAMPLES} samples: schematic {s:.3f} %, extracted {e:.3f} %")
    assert agrees(s, e), f"schematic sigma {s:.3f} % against extracted {e:.3f} %"


def test_mbp_is_written_as_the_schematic_writes_it():
    text = " ".join(mbp_spice(bias()).replace("\n+", " ").split())
    assert "sky130_fd_pr__pfet_01v8 w='20' l='1' nf='1' ad=" in text
    assert "mult='24' m='24'" in text


# --- the agreement: just inside and past the limit, both orders --------------------------------


@pytest.mark.parametrize(
    "schematic, extracted, ok",
    [
        (1.199, 1.0,   True),
        (1.201, 1.0,   False),
        (0.801, 1.0,   True),
        (0.799, 1.0,   False),
        (1.0,   1.201, True),   # 16.7 % under the extraction's
        (1.0,   0.834, True),   # 19.9 % over
        (1.0,   0.833, False),  # 20.05 % over
    ],
)
def test_agreement_at_the_limit(schematic, extracted, ok):
    assert agrees(schematic, extracted) is ok


def test_zero_extracted_sigma_fails():
    with pytest.raises(MeasureError, match="no positive number"):
        agrees(1.0, 0.0)


# --- inputs the measurement cannot use ---------------------------------------------------------


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(MeasureError, match="no netlist"):
        ratio_errors(str(tmp_path / "none.spice"), str(tmp_path), 2, 2, SEED)


def test_garbled_netlist_fails(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(".subckt cascode_mirror IREF VBP VBG VDD VSS\nXq IREF VSS no_such_subckt\n.ends\n")
    with pytest.raises(MeasureError, match="ngspice failed"):
        ratio_errors(str(bad), str(tmp_path / "run"), 1, 1, SEED)


@pytest.mark.parametrize("line", ["ratio_err_pct_0 = ", "ratio_err_pct_0 = 1.2.3", "ratio_err_pct_0 = nan",
                                  "ratio_err_pct_x = 0.5"])
def test_unparsed_output_line_fails(line):
    with pytest.raises(MeasureError, match="unparsed output line"):
        parse(f"Circuit: mirror sigma\n{line}\n", 1)


def test_missing_copy_fails():
    with pytest.raises(MeasureError, match="1 of 2 copies"):
        parse("ratio_err_pct_0 = 0.25\n", 2)


def test_parse_reads_every_copy():
    assert parse("ratio_err_pct_1 = -1.5E-01\nNote: done\nratio_err_pct_0 = 0.25\n", 2) == [0.25, -0.15]


def test_bias_without_mbp_fails(tmp_path):
    path = tmp_path / "lna_bias.param"
    path.write_text(".param iref = 2e-05\n.param mirror_n = 10\n")
    with pytest.raises(MeasureError, match="holds no mbp_w, mbp_l, mbp_ng"):
        bias(str(path))
