# ------------------------------------------------------------------------------------------------
# sizing/sfbcg.py
# Sizing of the SFBCG LNA on SG13G2
# ------------------------------------------------------------------------------------------------
import dataclasses
import math
from dataclasses import dataclass, field

from . import network
from .gmid import LIMITS, corners as locked_corners
from .network import RS, T0
from .tables import TableError, Tables

KIT     = "ihp-sg13g2"
C_UNIT  = 1.5e-15 * 30 * 30 + 40e-18 * 2 * (30 + 30)  # F, one 30 x 30 um cap_cmim at cap_typ
T_REF   = 300.15  # K, the reference law's 27 C
MARGIN  = 0.05    # V, each saturated device over its vdss: the project's row
HOLD    = 0.055   # V, what the sizing keeps: the row and 5 mV for the tables' error
# each isolated p-well's junction per um of MN, from `prism-tile lna-params` at MN 80 um (76.7 fF)
WELL_F_PER_UM = 76.7391e-15 / 80

# the LNA's rows, and what the sizing keeps from each
LIMIT = {"idd": 1.2e-3, "gain": 10.0, "band_lo": 150e6, "band_hi": 750e6, "nf": 6.0, "s11": -10.0}
NF_MARGIN   = 0.3    # dB under the NF limit
S11_MARGIN  = 1.0    # dB under the S11 limit
BAND_MARGIN = 1.1    # band_hi over its limit
LO_EDGE     = 100e6  # Hz, the low edge the couplers keep, two thirds of its limit
BRIDGE_LOSS = 0.3    # dB of gain at 400 MHz, a bridge against an ideal one
M1_MARGIN   = 0.10   # V, M1 over its vdss: M2 copies M1 without a cascode

# MREP at MP's length: VBG = VDD - VSG(MREP) then follows MP over the pfet corners, where at L 2 um
# the division of the stack between Mbp and MP moved by 60 mV from ss to sf
REP_L      = 0.13  # um
REP_FINGER = 1.0   # um
# MREP's length -> the table that models it: MP's per um at 0.13 um, the study's replica at 2 um
REP_TABLES = {0.13: "mp", 2.0: "mrep"}

# sizes the rules choose from; the kit's signed-off range for MN and MP
WN_MAX   = 80.0
WP_MAX   = 100.0
RF_STEPS = [4.0 + 0.5 * i for i in range(33)]       # um, Rf 1 um wide, 4 to 20 um
FEET     = [1.0 + 0.5 * i for i in range(15)]        # um, the foot in two fingers, 1 to 8 um
MBP_FINGERS = [8, 12, 16, 20, 24, 28, 32]           # 20 um fingers, up to the kit's bound
MDP_FINGERS = list(range(2, 17, 2))                 # even: the mirror straps MDP's sources in pairs
RVBG_STEPS  = [0.5 * i for i in range(1, 121)]      # um, RVBG 0.5 um wide, 0.5 to 60 um
REP_FINGERS = list(range(2, 13, 2))                 # MREP's fingers, even, in the kit's signed-off range
IREF_STEP   = 0.25e-6                                # A
UNITS       = sorted({r * c for r in range(1, 9) for c in range(r, 9)})  # an array of rows x cols
MAX_ROUNDS  = 6


def band_holds(band_hi: float) -> bool:
    return band_hi >= BAND_MARGIN * LIMIT["band_hi"]


def nf_holds(nf: float) -> bool:
    return nf <= LIMIT["nf"] - NF_MARGIN + 1e-9


def s11_holds(s11: float) -> bool:
    return s11 <= LIMIT["s11"] - S11_MARGIN


def low_edge_holds(band_lo: float) -> bool:
    return band_lo <= LO_EDGE


def saturation_holds(over: float) -> bool:
    return over >= HOLD - 1e-9


def m1_holds(over: float) -> bool:
    return over >= M1_MARGIN - 1e-9


def bridge_holds(loss: float) -> bool:
    return loss <= BRIDGE_LOSS


def idd_caught(idd: float) -> bool:
    return idd > LIMIT["idd"]


class SizingError(ValueError):
    """A size or bias that the tables or the rules can't give."""


class PastTables(SizingError):
    """A branch current that the stack would carry past the tables' reach."""

    def __init__(self, message: str, ib: float):
        super().__init__(message)
        self.ib = ib


@dataclass(frozen=True)
class Corner:
    name:     str
    process:  str
    vdd:      float
    temp:     float          # C
    exponent: float = 1.5    # the reference law, IREF27 (T / 300.15 K) ^ exponent
    table:    str   = ""     # the tables' corner, where it is not the name
    res:      float = 1.0    # rppd against res_typ; the reference follows 1 / R
    cap:      float = 1.0    # cap_cmim against cap_typ

    @property
    def kelvin(self) -> float:
        return self.temp + 273.15

    @property
    def key(self) -> str:
        return self.table or self.name


@dataclass(frozen=True)
class Sizes:
    """The LNA's sizes that the sizing decides or fixes, in the primitives' own names."""

    wn:            float = 80.0   # um, MN
    wp:            float = 100.0  # um, MP
    ng:            int   = 16     # fingers of MN and MP
    l:             float = 0.13
    wbp:           float = 640.0  # um, Mbp, 20 um fingers
    lbp:           float = 2.0
    ngbp:          int   = 32
    wbn:           float = 3.0    # um, the foot
    lbn:           float = 0.13
    ngbn:          int   = 2
    rf_w:          float = 1.0
    rf_l:          float = 6.0
    rb_w:          float = 0.5
    rb_l:          float = 19.0
    k:             int   = 5      # M2 over M1
    units:         int   = 2      # M1's fingers in each half
    wf_n:          float = 2.0
    l_n:           float = 4.0
    wf_p:          float = 20.0   # um, MDP's and Mbp's finger
    l_p:           float = 2.0
    ng_dp:         int   = 12
    ng_rep:        int   = 2
    wf_rep:        float = 2.0
    l_rep:         float = 0.0    # um, MREP's L; 0 takes l_p
    rvbg_l:        float = 60.0   # um, rppd 0.5 um wide
    iref27:        float = 12e-6  # A, the reference at 27 C
    coupler_units: int   = 15     # 30 x 30 um cap_cmim units of each input coupler
    bridge_units:  int   = 2      # units of each GN-GP bridge
    unit:          float = 30.0   # um, the MIM unit's side

    @property
    def n(self) -> float:
        """The mirror's ratio from IREF to each branch: k Mbp fingers over MDP fingers."""
        return self.k * self.ngbp / self.ng_dp

    @property
    def ib27(self) -> float:
        return self.n * self.iref27

    @property
    def w1(self) -> float:
        return self.wf_n * 2 * self.units

    @property
    def wdp(self) -> float:
        return self.wf_p * self.ng_dp

    @property
    def wrep(self) -> float:
        return self.wf_rep * self.ng_rep

    @property
    def rep_l(self) -> float:
        return self.l_rep or self.l_p

    def but(self, **changes) -> "Sizes":
        return dataclasses.replace(self, **changes)

    def with_mbp(self, fingers: float) -> "Sizes":
        """Mbp in `fingers` of MDP's finger, the branch current at 27 C kept."""
        if fingers == self.ngbp:
            return self
        s = self.but(ngbp=fingers, wbp=self.wf_p * fingers)
        return s.but(iref27=self.ib27 / s.n)


# the sizes that the DC solution depends on
DC_FIELDS = ("wn", "wp", "wbp", "ngbp", "wbn", "k", "units", "wf_n", "l_n", "wf_p", "l_p", "ng_dp", "ng_rep", "wf_rep",
             "l_rep", "rvbg_l", "iref27")

STUDY = Sizes()  # the circuit study's sizing, set beside the answer
# the probe's sizing, with the mirror of the headroom study and MREP of the circuit study at L 0.13 um
START = Sizes(wn=60.0, wp=60.0, ng=16, wbp=640.0, ngbp=32, wbn=3.0, rf_l=6.0, iref27=12e-6, coupler_units=15,
              bridge_units=2, l_rep=REP_L, wf_rep=REP_FINGER, ng_rep=2, rvbg_l=9.5)


def corners(limits: str = LIMITS) -> list:
    return [Corner(c["name"], c["process"], float(c["vdd"]), float(c["temp"])) for c in locked_corners(limits)]


def t_law(all_corners: list) -> list:
    """The hot low-supply corners under the T law of the reference, named as the project's
    config names them."""
    return [dataclasses.replace(c, name=c.name + "_tlaw", table=c.key, exponent=1.0)
            for c in all_corners if c.name.endswith("_lv_hot")]


# rppd at 234 and 286 ohm/sq against 260, cap_cmim at 0.9 and 1.1 times its typical
PASSIVES = {"res_bcs": (234 / 260, 1.0), "res_wcs": (286 / 260, 1.0), "cap_bcs": (1.0, 0.9), "cap_wcs": (1.0, 1.1)}
# each crossed corner and its passive corners; sf_lv_hot_res_bcs is where MP left its margin with
# MREP at L 2 um, in a run outside CI
CROSSED = {"ss_lv_cold": tuple(PASSIVES), "ff_hv_hot": tuple(PASSIVES), "sf_lv_hot": ("res_bcs",)}


def crossings(all_corners: list) -> list:
    """The passive crossings of the project's config, named as it names them."""
    by = {c.name: c for c in all_corners}
    missing = [base for base in CROSSED if base not in by]
    if missing:
        raise SizingError(f"no corner {', '.join(missing)} to cross")
    return [dataclasses.replace(by[base], name=f"{base}_{tag}", table=by[base].key, res=PASSIVES[tag][0], cap=PASSIVES[tag][1])
            for base, tags in CROSSED.items() for tag in tags]


def binding(all_corners: list) -> list:
    """The corners that bind the headroom first: ss_lv_cold and the hot low-supply corners under
    both bounds of the reference law."""
    by = {c.name: c for c in all_corners}
    missing = [n for n in ("ss_lv_cold", *(f"{p}_lv_hot" for p in ("ss", "sf", "fs", "tt", "ff"))) if n not in by]
    if missing:
        raise SizingError(f"no corner {', '.join(missing)}")
    hot = [by[f"{p}_lv_hot"] for p in ("ss", "sf", "fs", "tt", "ff")]
    return [by["ss_lv_cold"], *hot, *t_law(hot)]


def iref(s: Sizes, c: Corner) -> float:
    return s.iref27 * (c.kelvin / T_REF) ** c.exponent / c.res


# ------------------------------------------------------------------------------------------------
# the equations at mid-band: couplers and bridges short, no capacitance

def gm_ideal(r_in: float = RS) -> float:
    """Gm of each branch that the reference paper's eq. (6) gives for a differential input
    resistance r_in: Zin = 1 / (gm1 + gm2) = 1 / (2 Gm), so Gm = 1 / (2 r_in), 5 mS at 100 ohm.
    Each branch takes half the input current, so a branch sized for 1 / r_in (10 mS) halves Zin."""
    return 1.0 / (2.0 * r_in)


def y_in(gm: float, gds: float, gx: float, rf: float) -> float:
    """Differential input admittance (S) at mid-band, from KCL.

    Drive INP at v+ = vin / 2 and INN at v- = -vin / 2. Branch A's gates and bodies sit at v+
    (GN through its coupler, GP through the bridge, the bodies on branch B's sources), its sources
    at v-, so each device carries gm vgs + gmb vbs = Gm vin, Gm = gmn + gmbn + gmp + gmbp. KCL at
    OUT_A, with gds = gdsn + gdsp:

        Gm vin + gds (vo_A - v-) + (vo_A - v+) / Rf = 0,  vo_B = -vo_A,

    so vo_A = -Av vin / 2 with Av = (2 Gm + gds - 1/Rf) / (gds + 1/Rf). The current into INP
    feeds Rf_A, the sources of MN_B and MP_B (where gds sees v+ - vo_B) and the foot and Mbp of
    branch B (gx = gfoot + gbp, and 1/Rb at GP):

        I = (v+ - vo_A) / Rf + Gm vin + gds (v+ - vo_B) + gx v+

    and Yin = I / vin = 2 (Gm + gds) / (1 + gds Rf) + gx / 2. With gds = gx = 0 it is 2 Gm, the
    reference paper's eq. (6); the foot, Mbp and Rb (on GP, which the bridge ties to GN) load
    each input with half their conductance, gx = gfoot + gbp + 1/Rb."""
    return 2.0 * (gm + gds) / (1.0 + gds * rf) + gx / 2.0


def y_in_eq5(gm: float, gds: float, gx: float, rf: float) -> float:
    """The reference paper's eq. (5) with gm1 + gm2 = 2 Gm and RL = ro = 1 / gds, plus the
    foot's and Mbp's gx / 2: (1 + Gm ro) / (Rf + ro) + Gm ro / (ro + ro || Rf) + gx / 2.
    Its shunt-feedback term is half of `y_in`'s first term; its common-gate term
    Gm (1 + gds Rf) / (1 + 2 gds Rf) stands where `y_in` has (Gm + gds) / (1 + gds Rf). Both are
    Gm at gds = 0; at gds Rf near 0.5 eq. (5) reads Yin a few per cent high."""
    ro = 1.0 / gds
    par = ro * rf / (ro + rf)
    return (1.0 + gm * ro) / (rf + ro) + gm * ro / (ro + par) + gx / 2.0


def gm_for_match(r_in: float, gds: float, gx: float, rf: float) -> float:
    """Gm of each branch for Re Yin = 1 / r_in by `y_in`: Gm = (1/r_in - gx/2)(1 + gds Rf)/2 - gds."""
    return (1.0 / r_in - gx / 2.0) * (1.0 + gds * rf) / 2.0 - gds


def gain(gm: float, gds: float, rf: float) -> float:
    """|Av| at mid-band from KCL at a branch output (derived in `y_in`):

        |Av| = (2 Gm + gds - 1/Rf) / (1/Rf + gds),  = 2 Gm Rf - 1 = (gm1 + gm2) Rf - 1 at gds = 0.

    The reference paper's eq. (8) prints A_v = 1 + (gm1 + gm2) Rf: the current through Rf flows
    from the input to the output in phase with the input, against the inverted current Gm vin, so
    it subtracts. At Gm = 5 mS and Rf = 1 kohm the two forms give 9 and 11; Rf sized by eq. (8)
    for 11 dB would give 3.8 dB."""
    return (2.0 * gm + gds - 1.0 / rf) / (1.0 / rf + gds)


def gain_eq8(gm: float, rf: float) -> float:
    """The reference paper's eq. (8) as printed: 1 + (gm1 + gm2) Rf, gm1 + gm2 = 2 Gm."""
    return 1.0 + 2.0 * gm * rf


@dataclass(frozen=True)
class Midband:
    """One corner's mid-band values of one branch (S, ohm, K)."""

    gmn:    float  # MN's gm + gmb
    gmp:    float  # MP's gm + gmb
    gds:    float  # MN's and MP's gds
    n_mn:   float  # MN's drain noise as 4 k T times this
    n_mp:   float
    g_foot: float
    n_foot: float
    g_bp:   float
    n_bp:   float
    rf:     float
    rb:     float
    temp:   float

    @property
    def gm(self) -> float:
        return self.gmn + self.gmp

    @property
    def gx(self) -> float:
        """The conductance at each input's nodes: the foot and Mbp at the sources, Rb at GP."""
        return self.g_foot + self.g_bp + 1 / self.rb


def noise_terms(m: Midband, rs: float = RS) -> dict:
    """F - 1 at mid-band by source, both branches counted, against rs at 290 K.

    Solve the differential KCL of `y_in` with a noise current added: with a = gds + 1/Rf,
    b = 2 Gm + gds - 1/Rf and c = 2 Gm + gds + 1/Rf + gx + 2/rs, a current i into OUT_A and
    j into INP (each with its twin of opposite sign in branch B, DA = i, DP = j differential)
    gives vo = (c DA - b DP) / (a c - b (gds - 1/Rf)), and the source voltage that gives the same
    output is (rs / 2)(DP - (c / b) DA). A source of 4 k T g then adds (T / 290 K) g (rs / 2) H^2
    to F - 1, its twin in branch B as much again, where H is:

        MN, MP (output to the other input):  (c - b) / b = (2/Rf + gx + 2/rs) / (2 Gm + gds - 1/Rf)
        Rf (output to its own input):        (b + c) / b = (4 Gm + 2 gds + gx + 2/rs) / (2 Gm + gds - 1/Rf)
        foot, Mbp (at a source), Rb (at GP): 1

    With Rf, ro and the foot taken away (1/Rf = gds = gx = 0), MN and MP add
    (T / 290 K) gamma / (2 Gm rs): the reference paper's eq. (7), gm1 + gm2 = 2 Gm."""
    b = 2 * m.gm + m.gds - 1 / m.rf
    c = 2 * m.gm + m.gds + 1 / m.rf + m.gx + 2 / rs
    hot = m.temp / T0
    device = ((c - b) / b) ** 2
    return {
        "mp":   hot * m.n_mp * rs / 2 * device,
        "mn":   hot * m.n_mn * rs / 2 * device,
        "rf":   hot * (1 / m.rf) * rs / 2 * ((b + c) / b) ** 2,
        "foot": hot * m.n_foot * rs / 2,
        "mbp":  hot * m.n_bp * rs / 2,
        "rb":   hot * (1 / m.rb) * rs / 2,
    }


def nf_eq7(gamma: float, gm: float, rs: float = RS, temp: float = T0) -> float:
    """The reference paper's eq. (7), NF in dB, at the devices' temperature."""
    return 10 * math.log10(1 + temp / T0 * gamma / (2 * gm * rs))


# ------------------------------------------------------------------------------------------------
# the DC solution and the network of a corner

def _bisect(f, low: float, high: float, steps: int = 50, rel: float = 1e-7) -> float:
    """The root of f, rising or falling, between low and high, to `rel` of high."""
    f_low = f(low)
    for _ in range(steps):
        mid = 0.5 * (low + high)
        f_mid = f(mid)
        if (f_mid > 0) == (f_low > 0):
            low, f_low = mid, f_mid
        else:
            high = mid
        if high - low < rel * abs(high):
            break
    return 0.5 * (low + high)


@dataclass
class Bias:
    """One corner's DC solution: currents in A, voltages in V, operating points per um."""

    corner:  Corner
    iref:    float
    i2:      float  # M2 into MDP
    irep:    float  # MREP into RVBG
    ib:      float  # each branch
    vgs1:    float
    vbp:     float  # M2's drain, VDD - VSG(MDP)
    vbg:     float
    vsg_rep: float
    vgs_mn:  float
    vds_mbn: float
    vsg_mp:  float
    vsd_mp:  float
    vsd_mbp: float
    m1:  object
    m2:  object
    mdp: object
    mn:  object
    mp:  object
    mbp: object
    mbn: object
    mrep: object

    @property
    def idd(self) -> float:
        """Supply current with the reference fed into IREF."""
        return 2 * self.ib + self.iref + self.i2 + self.irep

    def legs(self) -> dict:
        """leg -> (hold, need) in V: each saturated device at MARGIN over its vdss."""
        return {"input":  (self.vgs1, self.m1.vdss + MARGIN),
                "output": (self.vbp, self.m2.vdss + MARGIN),
                "stack":  (self.corner.vdd - self.vgs_mn - self.vds_mbn, self.mbp.vdss + self.mp.vdss + 2 * MARGIN)}

    def over(self) -> dict:
        """device -> VDS - vdss in V, for each device of the saturation row (the diodes at VDS = VGS)."""
        return {"m1": self.vgs1 - self.m1.vdss, "m2": self.vbp - self.m2.vdss,
                "mbp": self.vsd_mbp - self.mbp.vdss, "mp": self.vsd_mp - self.mp.vdss,
                "mn": self.vgs_mn - self.mn.vdss, "mdp": self.mdp.vgs - self.mdp.vdss, "mrep": self.vsg_rep - self.mrep.vdss}


def rep_table(s: Sizes) -> str:
    """The table's device that models MREP at its length."""
    for length, device in REP_TABLES.items():
        if abs(s.rep_l - length) < 1e-9:
            return device
    raise SizingError(f"MREP at L = {s.rep_l:g} um: the tables hold it at {' or '.join(f'{l:g}' for l in REP_TABLES)} um only")


def rvbg_holds(length: float) -> bool:
    return min(RVBG_STEPS) - 1e-9 <= length <= max(RVBG_STEPS) + 1e-9


def divider(t: Tables, s: Sizes, c: Corner) -> tuple:
    """(VSG of MREP, its current) where the MREP diode from VDD meets RVBG to VSS."""
    if not rvbg_holds(s.rvbg_l):
        raise SizingError(f"RVBG {s.rvbg_l:g} um: outside {min(RVBG_STEPS):g} to {max(RVBG_STEPS):g} um")
    name, device = c.key, rep_table(s)
    rvbg = t.resistance(name, 0.5, s.rvbg_l) * c.res
    low, high = t.diode_span(name, device)
    high = min(high, c.vdd)

    def spare(vsg):
        return c.vdd - vsg - rvbg * s.wrep * t.diode_density(name, device, vsg)

    if spare(low) <= 0 or spare(high) >= 0:
        raise SizingError(f"{c.name}: MREP's VSG over RVBG {s.rvbg_l:g} um lies outside its table, {low:.3f} to {high:.3f} V")
    vsg = _bisect(spare, low, high, 60, 1e-9)
    return vsg, (c.vdd - vsg) / rvbg


def bias(t: Tables, s: Sizes, c: Corner) -> Bias:
    """The DC solution of the mirror without cascodes and both stacks, from the tables."""
    if abs(s.wbp / s.ngbp - s.wf_p) > 1e-9 or s.lbp != s.l_p:
        raise SizingError(f"Mbp {s.wbp:g}/{s.lbp:g} um in {s.ngbp} fingers: its fingers are MDP's ({s.wf_p:g}/{s.l_p:g} um)")
    name = c.key
    i_ref = iref(s, c)
    m1 = t.at(name, "m1", i_ref / s.w1)

    # M2 into the MDP diode: M2's VDS is VBP
    w2 = s.k * s.w1
    i2 = s.k * i_ref
    for _ in range(60):
        vbp = c.vdd - t.at(name, "mdp", i2 / s.wdp).vgs
        new = t.density(name, "m2", m1.vgs, vbp) * w2
        if abs(new - i2) < 1e-6 * i2:
            i2 = new
            break
        i2 = 0.5 * (i2 + new)
    mdp = t.at(name, "mdp", i2 / s.wdp)
    vbp = c.vdd - mdp.vgs
    m2 = t.at(name, "m2", i2 / w2, vbp)

    # VBG: the MREP diode from VDD over RVBG to VSS
    vsg_rep, irep = divider(t, s, c)
    vbg = c.vdd - vsg_rep
    grid_mp, grid_bp = t.grid[(name, "mp")], t.grid[(name, "mbp")]
    v_low, v_high = t.vgs_span(name, "mp")

    # each branch: Mbp at MDP's VSG carries what its VSD lets it
    def stack(ib: float) -> tuple:
        mn = t.at(name, "mn", ib / s.wn)
        mbn = t.at(name, "mbn", ib / s.wbn)
        x = vbg - mn.vgs - mbn.vds  # MP's VSD less its VSG
        low, high = max(v_low, grid_mp[0] - x), min(v_high, grid_mp[-1] - x)
        if low >= high:
            raise SizingError(f"{c.name}: MP leaves the table at {ib * 1e6:.1f} uA")

        def short(vsg):
            return t.density(name, "mp", vsg, x + vsg) - ib / s.wp

        if short(low) > 0:
            raise SizingError(f"{c.name}: MP in triode below the table at {ib * 1e6:.1f} uA")
        if short(high) < 0:
            raise SizingError(f"{c.name}: MP can't carry {ib * 1e6:.1f} uA within the table")
        vsg = _bisect(short, low, high, 24)
        return mn, mbn, vsg, x + vsg, c.vdd - vbg - vsg

    past = []

    def excess(ib: float) -> float:
        try:
            vsd_bp = stack(ib)[4]
        except (SizingError, TableError):
            past.append(ib)
            return -1.0
        if vsd_bp < grid_bp[0]:
            past.append(ib)
            return -1.0
        return t.density(name, "mbp", mdp.vgs, min(vsd_bp, grid_bp[-1])) * s.wbp - ib

    target = s.n * i_ref
    low = 0.1 * target
    if excess(low) <= 0:
        raise SizingError(f"{c.name}: the stack carries under a tenth of N x IREF")
    high = 1.5 * target
    while excess(high) > 0:
        high *= 1.5
        if high > 100 * target:
            raise SizingError(f"{c.name}: no branch current found")
    ib = _bisect(excess, low, high, 50)
    past.clear()
    excess(ib * (1 + 1e-5))
    if past:
        # the root is where the tables end, not where Mbp and the stack agree: the stack or
        # Mbp's VSD under the tables' least would carry more
        raise PastTables(f"{c.name}: each branch would carry over {ib * 1e6:.0f} uA, past the tables", ib)
    mn, mbn, vsg_mp, vsd_mp, vsd_bp = stack(ib)
    mp = t.at(name, "mp", ib / s.wp, vsd_mp)
    mbp = t.at(name, "mbp", ib / s.wbp, min(vsd_bp, grid_bp[-1]))
    mrep = t.diode_at(name, rep_table(s), irep / s.wrep, vsg_rep)
    return Bias(c, i_ref, i2, irep, ib, m1.vgs, vbp, vbg, vsg_rep, mn.vgs, mbn.vds, vsg_mp, vsd_mp, vsd_bp,
                m1, m2, mdp, mn, mp, mbp, mbn, mrep)


def halved(s: Sizes) -> Sizes:
    """The fault half_width_input: MN and MP of both branches at half width, the mirror as drawn."""
    return s.but(wn=s.wn / 2, wp=s.wp / 2)


def _mbp_noise(t: Tables, s: Sizes, b: Bias) -> float:
    # Mbp's gate network makes its drain noise at 400 MHz several times its white noise
    name = b.corner.key
    rf = t.at(name, "mbp_rf", b.ib / s.wbp, min(max(b.vsd_mbp, t.grid[(name, "mbp_rf")][0]), t.grid[(name, "mbp_rf")][-1]))
    return rf.gamma * rf.gm * s.wbp


def midband(t: Tables, s: Sizes, b: Bias) -> Midband:
    name, r = b.corner.key, b.corner.res
    mn, wn, mp, wp = b.mn, s.wn, b.mp, s.wp
    return Midband(gmn=(mn.gm + mn.gmb) * wn, gmp=(mp.gm + mp.gmb) * wp, gds=mn.gds * wn + mp.gds * wp,
                   n_mn=mn.gamma * mn.gm * wn, n_mp=mp.gamma * mp.gm * wp,
                   g_foot=b.mbn.gds * s.wbn, n_foot=b.mbn.gamma * b.mbn.gm * s.wbn,
                   g_bp=b.mbp.gds * s.wbp, n_bp=_mbp_noise(t, s, b),
                   rf=t.resistance(name, s.rf_w, s.rf_l) * r, rb=t.resistance(name, s.rb_w, s.rb_l) * r, temp=b.corner.kelvin)


def net_of(t: Tables, s: Sizes, b: Bias, c_gate: float = None, c_well: float = None) -> network.Network:
    """The small-signal network at a bias; `c_gate` sets the bridges apart from their units,
    `c_well` each p-well's load apart from MN's width."""
    name, r, unit = b.corner.key, b.corner.res, C_UNIT * b.corner.cap
    mn, wn, mp, wp = b.mn, s.wn, b.mp, s.wp

    def device(p, w):
        return network.Device(gm=p.gm * w, gmb=p.gmb * w, gds=p.gds * w, noise=p.gamma * p.gm * w,
                              cgs=p.cgs * w, cgd=p.cgd * w, cgb=p.cgb * w, cdb=p.cdb * w, csb=p.csb * w)

    return network.Network(
        mn=device(mn, wn), mp=device(mp, wp),
        g_bp=b.mbp.gds * s.wbp, c_bp=(b.mbp.cgd + b.mbp.cdb) * s.wbp, n_bp=_mbp_noise(t, s, b),
        g_foot=b.mbn.gds * s.wbn, c_foot=(b.mbn.cgd + b.mbn.cdb) * s.wbn, n_foot=b.mbn.gamma * b.mbn.gm * s.wbn,
        rf=t.resistance(name, s.rf_w, s.rf_l) * r, rb=t.resistance(name, s.rb_w, s.rb_l) * r,
        c_in=s.coupler_units * unit, c_gate=s.bridge_units * unit if c_gate is None else c_gate,
        temp=b.corner.kelvin, c_well=WELL_F_PER_UM * s.wn if c_well is None else c_well)


@dataclass
class Prediction:
    corner:  Corner
    idd:     float  # A
    s11:     float  # dB, worst over 150 to 750 MHz
    s11_f:   float  # Hz, where
    gain:    float  # dB at 400 MHz
    band_lo: float  # Hz
    band_hi: float  # Hz
    nf:      float  # dB at 400 MHz
    terms:   dict   # F - 1 by source at 400 MHz
    bias:    Bias


# ------------------------------------------------------------------------------------------------
# the procedure

class Study:
    """The tables, the corners, and every corner's solution once computed."""

    def __init__(self, tables: Tables, all_corners: list):
        self.t = tables
        self.locked = list(all_corners)
        self.checked = self.locked + t_law(self.locked) + crossings(self.locked)
        self.binding = binding(self.locked)
        # the headroom is sized at the binding corners and where the reference runs 1/R high or low
        self.headroom = self.binding + [c for c in self.checked if c.res != 1.0]
        missing = [c.name for c in self.locked if c.name not in tables.corners]
        if missing:
            raise SizingError(f"the tables hold no corner {', '.join(missing)}: run the table generator")
        self._bias, self._net, self._edges, self._nf = {}, {}, {}, {}

    def bias(self, s: Sizes, c: Corner) -> Bias:
        key = (tuple(getattr(s, f) for f in DC_FIELDS), c)
        if key not in self._bias:
            try:
                self._bias[key] = bias(self.t, s, c)
            except (SizingError, TableError) as e:
                self._bias[key] = e
        found = self._bias[key]
        if isinstance(found, Exception):
            raise found
        return found

    def net(self, s: Sizes, c: Corner, half_width: bool = False) -> network.Network:
        """The network at a corner; `half_width` plants the fault, the wells' loads as drawn."""
        key = (s, c, half_width)
        if key not in self._net:
            x = halved(s) if half_width else s
            self._net[key] = net_of(self.t, x, self.bias(x, c), c_well=WELL_F_PER_UM * s.wn)
        return self._net[key]

    def nf(self, s: Sizes, c: Corner, half_width: bool = False) -> float:
        key = (s, c, half_width)
        if key not in self._nf:
            self._nf[key] = network.respond(self.net(s, c, half_width), 400e6, noise=True).nf_db
        return self._nf[key]

    def edges(self, s: Sizes, c: Corner) -> tuple:
        key = (s, c)
        if key not in self._edges:
            self._edges[key] = network.band_edges(self.net(s, c))
        return self._edges[key]

    def least_over(self, s: Sizes, devices: tuple = ("m2", "mbp", "mp"), cs: list = None) -> float:
        """The least VDS - vdss (V) of `devices` at the corners (default the headroom's)."""
        worst = math.inf
        for c in cs or self.headroom:
            over = self.bias(s, c).over()
            worst = min(worst, min(over[d] for d in devices))
        return worst

    def predict(self, s: Sizes, c: Corner, half_width: bool = False) -> Prediction:
        b = self.bias(halved(s) if half_width else s, c)
        net = self.net(s, c, half_width)
        s11, s11_f = network.worst_s11(net)
        lo, hi, _ = network.band_edges(net)
        r = network.respond(net, 400e6, noise=True)
        return Prediction(c, b.idd, s11, s11_f, r.gain_db, lo, hi, r.nf_db, r.terms, b)


def least(values: list, holds, start=None) -> object:
    """The least of `values` that `holds`, for a test that holds from some value up; with
    `start`, the walk begins there. SizingError if none holds."""
    order = sorted(values)
    if not order:
        raise SizingError("no values to pick from")
    i = order.index(start) if start in order else 0
    if holds(order[i]):
        while i > 0 and holds(order[i - 1]):
            i -= 1
        return order[i]
    for v in order[i + 1:]:
        if holds(v):
            return v
    raise SizingError(f"none of {order[0]:g} to {order[-1]:g} holds")


def greatest(values: list, holds, start=None) -> object:
    """The greatest of `values` that `holds`, for a test that holds from some value down."""
    flipped = least([-v for v in values], lambda v: holds(-v), None if start is None else -start)
    return -flipped


def most(values: list, score) -> object:
    """The value of greatest score; of equal scores, the least value. SizingError if none is given."""
    if not values:
        raise SizingError("no values to pick from")
    return min(values, key=lambda v: (-score(v), v))


def peak(values: list, score, stride: int = 5) -> object:
    """`most` of a score that rises to one peak and falls, from every stride-th value and then
    every value next to the best of those."""
    order = sorted(values)
    if not order:
        raise SizingError("no values to pick from")
    coarse = most(order[::stride] + order[-1:], score)
    i = order.index(coarse)
    return most(order[max(0, i - stride + 1):i + stride], score)


def worst(values: dict, higher_is_worse: bool = True) -> tuple:
    """(key, value) of the worst entry: the highest, or the lowest."""
    if not values:
        raise SizingError("no values to pick the worst of")
    key = (max if higher_is_worse else min)(values, key=lambda k: values[k])
    return key, values[key]


def _safe(f, fallback):
    try:
        return f()
    except (SizingError, TableError):
        return fallback


@dataclass
class Decision:
    name:   str
    rule:   str
    value:  str
    why:    str


def rule_widths(st: Study, s: Sizes) -> tuple:
    """MN and MP at the bound where NF and the stack's spare both gain over 3/4 of the bound."""
    full = s.but(wn=WN_MAX, wp=WP_MAX)
    part = s.but(wn=0.75 * WN_MAX, wp=0.75 * WP_MAX)
    figures = {}
    for label, x in (("3/4", part), ("bound", full)):
        nf = max(_safe(lambda: st.nf(x, c), math.inf) for c in st.checked)
        over = _safe(lambda: st.least_over(x), -math.inf)
        figures[label] = (nf, over)
    gains = figures["bound"][0] < figures["3/4"][0] and figures["bound"][1] > figures["3/4"][1]
    if not gains:
        raise SizingError(f"MN and MP at their bounds do not gain both NF and headroom: {figures}")
    why = (f"worst NF {figures['3/4'][0]:.2f} to {figures['bound'][0]:.2f} dB, least saturation margin "
           f"{figures['3/4'][1] * 1e3:.0f} to {figures['bound'][1] * 1e3:.0f} mV from 3/4 of the bound to the bound")
    return full, Decision("MN, MP", "at the bound where NF and headroom both gain",
                          f"MN {WN_MAX:g} um, MP {WP_MAX:g} um (16 fingers each)", why)


def _band_hi(st: Study, s: Sizes) -> tuple:
    return worst({c: _safe(lambda: st.edges(s, c)[1], 0.0) for c in st.checked}, False)


def rule_rf(st: Study, s: Sizes) -> tuple:
    """The longest Rf whose band_hi keeps BAND_MARGIN over its limit at its worst corner."""
    need = BAND_MARGIN * LIMIT["band_hi"]
    rf_l = greatest(RF_STEPS, lambda l: band_holds(_band_hi(st, s.but(rf_l=l))[1]), s.rf_l)
    c, hi = _band_hi(st, s.but(rf_l=rf_l))
    nxt = [l for l in RF_STEPS if l > rf_l]
    past = f"; {nxt[0]:g} um gives {_band_hi(st, s.but(rf_l=nxt[0]))[1] / 1e6:.0f} MHz" if nxt else ""
    return s.but(rf_l=rf_l), Decision("Rf", f"the longest whose band_hi holds {need / 1e6:.0f} MHz at its worst corner",
                                      f"rppd 1 x {rf_l:g} um", f"band_hi {hi / 1e6:.0f} MHz at {c.name}{past}")


def _nf_worst(st: Study, s: Sizes) -> tuple:
    return worst({c: _safe(lambda: st.nf(s, c), math.inf) for c in st.checked})


def divider_least(st: Study, s: Sizes) -> tuple:
    """(corner, device, VSD - vdss) of the least of Mbp's and MP's margins at the headroom's
    corners; a bias that the tables can't give is -inf there."""
    found = (None, None, math.inf)
    for c in st.headroom:
        try:
            over = st.bias(s, c).over()
        except (SizingError, TableError):
            return c, None, -math.inf
        for device in ("mbp", "mp"):
            if over[device] < found[2]:
                found = (c, device, over[device])
    return found


def _divider_best(st: Study, s: Sizes) -> tuple:
    """(RVBG, least margin) of the RVBG that makes the least margin greatest, MREP as in s: Mbp's
    margin falls with RVBG's length and MP's rises, so their least has one peak."""
    length = peak(RVBG_STEPS, lambda l: divider_least(st, s.but(rvbg_l=l))[2])
    return length, divider_least(st, s.but(rvbg_l=length))[2]


def rule_divider(st: Study, s: Sizes) -> tuple:
    """The RVBG that makes the least of Mbp's and MP's margins greatest at the headroom's corners.
    Where that RVBG is an end of its range, MREP takes the next finger count down (at the short
    end, for a higher current density) or up (at the long end) while that raises the least margin."""
    fingers, short, long = s.ng_rep, min(RVBG_STEPS), max(RVBG_STEPS)
    length, best = _divider_best(st, s)
    while length in (short, long) and fingers in REP_FINGERS:
        i = REP_FINGERS.index(fingers) + (-1 if length == short else 1)
        if not 0 <= i < len(REP_FINGERS):
            break
        other, margin = _divider_best(st, s.but(ng_rep=REP_FINGERS[i]))
        if not margin > best:
            break
        fingers, length, best = REP_FINGERS[i], other, margin
    x = s.but(ng_rep=fingers, rvbg_l=length)
    c, device, over = divider_least(st, x)
    if c is None or math.isinf(over):
        raise SizingError(f"no RVBG from {short:g} to {long:g} um gives a bias at every headroom corner")
    each = {}
    for d in ("mbp", "mp"):
        each[d] = min(((st.bias(x, k).over()[d], k) for k in st.headroom), key=lambda v: v[0])
    order = sorted(RVBG_STEPS)
    i = order.index(length)
    past = []
    for other in order[max(0, i - 1):i] + order[i + 1:i + 2]:
        k, d, v = divider_least(st, x.but(rvbg_l=other))
        past.append(f"{other:g} um keeps {v * 1e3:.1f} mV ({NAMES[d]} at {k.name})" if d else f"{other:g} um gives no bias at {k.name}")
    why = (f"Mbp {each['mbp'][0] * 1e3:.1f} mV at {each['mbp'][1].name}, MP {each['mp'][0] * 1e3:.1f} mV at "
           f"{each['mp'][1].name}" + ("; " + ", ".join(past) if past else ""))
    return x, Decision("RVBG, MREP", "the RVBG that makes the least of Mbp's and MP's margins greatest at the headroom's corners",
                       f"rppd 0.5 x {length:g} um, MREP {fingers} fingers of {x.wf_rep:g}/{x.rep_l:g} um", why)


NAMES = {"mbp": "Mbp", "mp": "MP", "mn": "MN", "m1": "M1", "m2": "M2", "mdp": "MDP", "mrep": "MREP"}


def rule_stack(st: Study, s: Sizes) -> tuple:
    """The foot and Mbp with the least worst NF among those that keep M2, Mbp and MP HOLD over
    vdss at the headroom's corners: for each Mbp, the narrowest foot that holds."""
    found, none = {}, []
    for fingers in MBP_FINGERS:
        x = s.with_mbp(fingers)
        try:
            foot = least(FEET, lambda w: saturation_holds(_safe(lambda: st.least_over(x.but(wbn=w)), -1.0)), s.wbn)
        except SizingError:
            none.append(fingers)
            continue
        y = x.but(wbn=foot)
        found[fingers] = (y, _nf_worst(st, y)[1])
    if not found:
        raise SizingError("no foot and Mbp keep the saturation margin at the binding corners")
    fingers = min(found, key=lambda f: (round(found[f][1], 3), -f))
    y = found[fingers][0]
    why = ", ".join(f"Mbp {f} fingers: foot {found[f][0].wbn:g} um, NF {found[f][1]:.2f} dB" for f in found)
    if none:
        why += f"; with {', '.join(map(str, none))} fingers no foot to {FEET[-1]:g} um keeps the margin"
    return y, Decision("foot, Mbp", f"for each Mbp the narrowest foot that keeps {HOLD * 1e3:.0f} mV over vdss at the "
                       "headroom's corners, and of those the least worst NF",
                       f"foot {y.wbn:g}/0.13 um, Mbp {y.wbp:g}/2 um in {y.ngbp} fingers", why)


def rule_mirror(st: Study, s: Sizes) -> tuple:
    """The fewest MDP fingers whose IREF keeps M1 M1_MARGIN and M2 HOLD over vdss at the
    headroom's corners, the branch current at 27 C kept."""
    def of(ng):
        if ng == s.ng_dp:
            return s
        x = s.but(ng_dp=ng)
        return x.but(iref27=s.ib27 / x.n)

    def holds(ng):
        x = of(ng)
        def each(c):
            over = st.bias(x, c).over()
            return m1_holds(over["m1"]) and saturation_holds(over["m2"])

        return _safe(lambda: all(each(c) for c in st.headroom), False)

    ng = least(MDP_FINGERS, holds)
    x = of(ng)
    m1 = min(st.bias(x, c).over()["m1"] for c in st.headroom)
    before = ""
    if ng > MDP_FINGERS[0]:
        fewer_ng = MDP_FINGERS[MDP_FINGERS.index(ng) - 1]
        fewer = min(_safe(lambda: st.bias(of(fewer_ng), c).over()["m1"], -1.0) for c in st.headroom)
        before = f"; {fewer_ng} fingers keep {fewer * 1e3:.0f} mV"
    return x, Decision("MDP", f"the fewest fingers that keep M1 {M1_MARGIN * 1e3:.0f} mV and M2 {HOLD * 1e3:.0f} mV over "
                       "vdss at the headroom's corners, the branch current kept",
                       f"MDP {x.wdp:g}/2 um in {ng} fingers, N = {x.n:.4g}", f"M1 {m1 * 1e3:.0f} mV over vdss{before}")


def rule_current(st: Study, s: Sizes) -> tuple:
    """The least IREF27 (at N) whose NF keeps NF_MARGIN under its limit at every corner."""
    need = LIMIT["nf"] - NF_MARGIN
    grid = [IREF_STEP * i for i in range(int(4e-6 / IREF_STEP), int(40e-6 / IREF_STEP) + 1)]
    start = min(grid, key=lambda i: abs(i - s.iref27))
    i27 = least(grid, lambda i: nf_holds(_nf_worst(st, s.but(iref27=i))[1]), start)
    x = s.but(iref27=i27)
    c, nf = _nf_worst(st, x)
    below = _nf_worst(st, s.but(iref27=i27 - IREF_STEP))[1]
    return x, Decision("IREF27", f"the least that holds NF {need:g} dB at every corner",
                       f"{i27 * 1e6:g} uA, {x.ib27 * 1e6:.1f} uA a branch at 27 C",
                       f"NF {nf:.2f} dB at {c.name}; {(i27 - IREF_STEP) * 1e6:g} uA gives {below:.2f} dB")


def _edges(st: Study, s: Sizes) -> tuple:
    lo = worst({c: _safe(lambda: st.edges(s, c)[0], math.inf) for c in st.checked})
    s11 = worst({c: _safe(lambda: network.respond(st.net(s, c), 150e6).s11_db, 0.0) for c in st.checked})
    return lo, s11


def rule_couplers(st: Study, s: Sizes) -> tuple:
    """The least units that keep band_lo at LO_EDGE and S11 at 150 MHz S11_MARGIN under its
    limit at every corner."""
    need = LIMIT["s11"] - S11_MARGIN

    def holds(u):
        (_, lo), (_, s11) = _edges(st, s.but(coupler_units=u))
        return low_edge_holds(lo) and s11_holds(s11)

    u = least(UNITS, holds, s.coupler_units)
    (c_lo, lo), (c_s, s11) = _edges(st, s.but(coupler_units=u))
    return s.but(coupler_units=u), Decision(
        "couplers", f"the least units that hold band_lo {LO_EDGE / 1e6:.0f} MHz and S11 {need:g} dB at 150 MHz",
        f"{u} units of 30 x 30 um ({u * C_UNIT * 1e12:.1f} pF) each",
        f"band_lo {lo / 1e6:.0f} MHz at {c_lo.name}, S11 at 150 MHz {s11:.2f} dB at {c_s.name}")


def _bridge_loss(st: Study, s: Sizes) -> tuple:
    loss = {}
    for c in st.checked:
        def one():
            real = network.respond(st.net(s, c), 400e6).gain_db
            ideal = network.respond(net_of(st.t, s, st.bias(s, c), c_gate=1e-6), 400e6).gain_db
            return ideal - real
        loss[c] = _safe(one, math.inf)
    return worst(loss)


def rule_bridges(st: Study, s: Sizes) -> tuple:
    """The least units whose gain at 400 MHz lies within BRIDGE_LOSS of an ideal bridge's at
    every corner."""
    u = least(UNITS, lambda u: bridge_holds(_bridge_loss(st, s.but(bridge_units=u))[1]), s.bridge_units)
    c, loss = _bridge_loss(st, s.but(bridge_units=u))
    return s.but(bridge_units=u), Decision("bridges", f"the least units within {BRIDGE_LOSS:g} dB of an ideal bridge's gain",
                                           f"{u} units ({u * C_UNIT * 1e12:.2f} pF) each", f"{loss:.2f} dB at {c.name}")


RULES = (rule_widths, rule_rf, rule_divider, rule_stack, rule_mirror, rule_current, rule_couplers, rule_bridges)


@dataclass
class Result:
    sizes:     Sizes
    decisions: list
    rounds:    int
    study:     Study = field(repr=False)
    swapped:   bool  = False  # the last rounds swapped between two answers


def size(st: Study, start: Sizes = START) -> Result:
    """Apply the rules in order, round after round, until a round changes no size."""
    s, rounds = start, []
    for n in range(1, MAX_ROUNDS + 1):
        before = s
        decisions = []
        for rule in RULES:
            s, d = rule(st, s)
            decisions.append(d)
        if s == before:
            return Result(s, decisions, n, st)

        # two rules that each move the other's margin can swap between two answers a step apart:
        # settle on the one with more reference current and more coupling, which holds both limits
        if len(rounds) >= 2 and s == rounds[-2][0]:
            best = max([(s, decisions), rounds[-1]], key=lambda r: (r[0].iref27, r[0].coupler_units, r[0].bridge_units))
            return Result(best[0], best[1], n, st, swapped=True)
        rounds.append((s, decisions))
    raise SizingError(f"the rules did not settle within {MAX_ROUNDS} rounds: last {s}")


# ------------------------------------------------------------------------------------------------
# faults and the answer

def raised_idd(st: Study, s: Sizes, c: Corner, factor: float) -> tuple:
    """(idd, whether it is a least bound) with N raised by `factor` (Mbp widened, the reference
    as drawn); past the tables, the two branches' current where the tables end."""
    try:
        return st.bias(s.but(ngbp=s.ngbp * factor, wbp=s.wbp * factor), c).idd, False
    except PastTables as e:
        return 2 * e.ib, True


def mirror_factor(st: Study, s: Sizes, c: Corner, limit: float = LIMIT["idd"], high: float = 8.0) -> float:
    """The least factor on N (Mbp widened, the reference as drawn) at which idd exceeds `limit`
    at corner c, to 0.01; math.inf where even `high` stays under it."""
    def caught(f):
        return raised_idd(st, s, c, f)[0] > limit

    if not caught(high):
        return math.inf
    low = 1.0
    if caught(low):
        return low
    while high - low > 0.005:
        mid = 0.5 * (low + high)
        if caught(mid):
            high = mid
        else:
            low = mid
    return math.ceil(high * 100 - 1e-9) / 100


STACK_FIELDS  = ("wn", "wp", "l", "ng", "wbp", "lbp", "ngbp", "wbn", "lbn", "ngbn", "rf_w", "rf_l", "rb_w", "rb_l")
MIRROR_FIELDS = ("k", "units", "wf_n", "l_n", "wf_p", "l_p", "ng_dp", "ng_rep", "wf_rep", "l_rep", "rvbg_l")


def params(s: Sizes) -> dict:
    """The sizes as the primitives name them: ReuseStackParams, CascodeMirrorParams (without
    cascodes, MREP a diode), the reference at 27 C and the MIM units."""
    out = {f: getattr(s, f) for f in STACK_FIELDS}
    out.update({f: getattr(s, f) for f in MIRROR_FIELDS})
    out.update(cascodes=False, rep_diode=True, iref27=s.iref27, coupler_units=s.coupler_units,
               bridge_units=s.bridge_units, unit=s.unit)
    return out


def array_shape(units: int) -> tuple:
    """rows x cols of a mim_array of `units`: the squarest within 8 x 8."""
    shapes = [(r, units // r) for r in range(1, 9) if units % r == 0 and units // r <= 8 and r <= units // r]
    if not shapes:
        raise SizingError(f"{units} units make no array of at most 8 x 8")
    return shapes[-1]


def lna_params(s: Sizes = None) -> dict:
    """The sizes (by default the sizing's answer) as the LNA generator's parameters: the stack's
    and the mirror's fields, each MIM array's rows, cols and unit, and the reference at 27 C."""
    if s is None:
        s = answer().sizes
    p = params(s)
    arrays = {}
    for part, units in (("coupler", s.coupler_units), ("bridge", s.bridge_units)):
        rows, cols = array_shape(units)
        arrays[part] = {"rows": rows, "cols": cols, "unit": s.unit}
    return {"stack":  {f: p[f] for f in STACK_FIELDS},
            "mirror": {**{f: p[f] for f in MIRROR_FIELDS}, "cascodes": p["cascodes"], "rep_diode": p["rep_diode"]},
            **arrays, "iref": s.iref27}


_ANSWER = {}


def answer(tables: Tables = None) -> Result:
    """The sizing on the committed tables at the locked corners, computed once."""
    if "result" not in _ANSWER:
        _ANSWER["result"] = size(Study(tables or Tables(), corners()))
    return _ANSWER["result"]


def defaults() -> dict:
    """The sizes that the sizing derives, to become the LNA's defaults."""
    return params(answer().sizes)

