# ------------------------------------------------------------------------------------------------
# sizing/replica.py
# MREP's 1 um fingers against the table, by ngspice
# ------------------------------------------------------------------------------------------------
import concurrent.futures
import os
from dataclasses import dataclass

from . import gmid
from .sfbcg import HOLD, MARGIN, Corner, SizingError, Sizes, Study, rep_table

DECK   = "benches/sizing/mrep.sp"
RUNS   = "build/sizing/mrep"
VALUES = ("vbg", "irep", "vsg_rep", "vdss_rep", "density", "vsg_wide", "vdss_wide")
# rppd's corner of the kit at each sheet resistance the sizing scales by
RES = {1.0: "typ", 234 / 260: "bcs", 286 / 260: "wcs"}
ALLOWANCE = HOLD - MARGIN  # V, what the saturation rules keep for the tables' error


class ReplicaError(SizingError):
    """A run of the replica bench that failed, or printed less than it should."""


def values(out: str, where: str) -> dict:
    """The bench's `name = value` lines; every one of VALUES, once."""
    found = {}
    for line in out.splitlines():
        m = gmid.VALUE.match(line)
        if m and m.group(1) in VALUES:
            if m.group(1) in found:
                raise ReplicaError(f"{where}: {m.group(1)} printed twice")
            found[m.group(1)] = float(m.group(2))
    missing = [n for n in VALUES if n not in found]
    if missing:
        raise ReplicaError(f"{where}: no {', '.join(missing)}")
    return found


@dataclass
class Check:
    """One corner's MREP: the bench against the sizing's tables, V and A."""

    corner:    Corner
    simulated: dict   # the bench's VALUES
    vsg:       float  # the sizing's VSG of MREP
    irep:      float  # the sizing's current into RVBG
    table_vsg: float  # the table's VSG at the bench's current density

    @property
    def narrow(self) -> float:
        """1 um fingers against MP's 6.25 um fingers, both simulated at one current density."""
        return self.simulated["vsg_rep"] - self.simulated["vsg_wide"]

    @property
    def table(self) -> float:
        """The table's reading against MP's fingers simulated at the same density."""
        return self.table_vsg - self.simulated["vsg_wide"]

    @property
    def total(self) -> float:
        """The sizing's VSG against the bench's."""
        return self.vsg - self.simulated["vsg_rep"]


def holds(k: Check) -> bool:
    """Whether the sizing's VSG of MREP lies within ALLOWANCE of the bench's."""
    return abs(k.total) <= ALLOWANCE + 1e-12


def check(st: Study, s: Sizes, c: Corner, runs: str = RUNS, deck: str = DECK) -> Check:
    """The bench at corner c with MREP and RVBG of s, against the sizing."""
    res = next((name for scale, name in RES.items() if abs(scale - c.res) < 1e-6), None)
    if res is None:
        raise ReplicaError(f"{c.name}: rppd at {c.res:g} of its typical is no corner of the kit")
    if rep_table(s) != "mp" or abs(s.wf_rep - 1.0) > 1e-9:
        raise ReplicaError(f"MREP {s.ng_rep} x {s.wf_rep:g}/{s.rep_l:g} um: the bench draws 1 um fingers at L 0.13 um")
    folder = os.path.join(runs, c.name)
    where = os.path.join(folder, "run.out")
    try:
        out = gmid.spice({"name": c.name, "process": c.process, "vdd": c.vdd, "temp": c.temp}, folder, deck,
                         {"rvbg_l": s.rvbg_l, "ng_rep": s.ng_rep}, res)
    except gmid.GmidError as e:
        raise ReplicaError(str(e)) from None
    sim = values(out, where)
    b = st.bias(s, c)
    return Check(c, sim, b.vsg_rep, b.irep, st.t.diode_vgs(c.key, "mp", sim["density"]))


def checks(st: Study, s: Sizes, runs: str = RUNS, deck: str = DECK) -> list:
    """The bench at each headroom corner whose divider differs (the T-law corners repeat theirs),
    gmid.CORES at a time."""
    seen, picked = set(), []
    for c in st.headroom:
        if (c.key, c.res) not in seen:
            seen.add((c.key, c.res))
            picked.append(c)
    with concurrent.futures.ThreadPoolExecutor(gmid.CORES) as pool:
        return list(pool.map(lambda c: check(st, s, c, runs, deck), picked))
