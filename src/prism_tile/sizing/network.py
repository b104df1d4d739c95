# ------------------------------------------------------------------------------------------------
# sizing/network.py
# Small-signal nodal model of the two-branch LNA
# ------------------------------------------------------------------------------------------------
import math
from dataclasses import dataclass, field

BOLTZ = 1.380649e-23  # J/K
T0    = 290.0         # K, the source's noise temperature of the NF definition
RS    = 100.0         # ohm, the differential port

# nodes; ground is every DC node (VDD, VSS, VBP, VBG)
NODES = ("inp", "inn", "gn_a", "gn_b", "gp_a", "gp_b", "sn_a", "sn_b", "sp_a", "sp_b", "out_a", "out_b")
N     = {name: i for i, name in enumerate(NODES)}


@dataclass(frozen=True)
class Device:
    """A transistor's small-signal values at its bias, whole device (S, F)."""

    gm:    float
    gmb:   float
    gds:   float
    noise: float  # S, the drain noise current as 4 k T times this
    cgs:   float = 0.0
    cgd:   float = 0.0
    cgb:   float = 0.0
    cdb:   float = 0.0
    csb:   float = 0.0


@dataclass(frozen=True)
class Network:
    """One corner's element values. Branch B mirrors branch A."""

    mn:      Device
    mp:      Device
    g_bp:    float  # S, Mbp's output conductance at SP
    c_bp:    float  # F, Mbp's drain to ground
    n_bp:    float  # S, Mbp's drain noise as 4 k T times this
    g_foot:  float  # S, the foot's conductance at SN
    c_foot:  float  # F
    n_foot:  float  # S
    rf:      float  # ohm
    rb:      float  # ohm
    c_in:    float  # F, one coupler (input to GN, SN or SP)
    c_gate:  float  # F, one GN-GP bridge
    temp:    float  # K, the devices' and resistors' temperature
    c_well:  float = 45e-15   # F, each nfet's isolated p-well on its body net (estimate)
    c_load:  float = 100e-15  # F, each output
    r_sense: float = 1e6      # ohm, port 2 across the outputs
    r_dc:    float = 10e6     # ohm, each input's DC path


def _solve(a: list, b: list) -> list:
    """x of a x = b by Gaussian elimination with partial pivoting (a and b are overwritten)."""
    n = len(b)
    for k in range(n):
        p = max(range(k, n), key=lambda i: abs(a[i][k]))
        if abs(a[p][k]) == 0:
            raise ZeroDivisionError("singular nodal matrix")
        if p != k:
            a[k], a[p] = a[p], a[k]
            b[k], b[p] = b[p], b[k]
        pivot = a[k][k]
        for i in range(k + 1, n):
            f = a[i][k] / pivot
            if f:
                row_i, row_k = a[i], a[k]
                for j in range(k, n):
                    row_i[j] -= f * row_k[j]
                b[i] -= f * b[k]
    x = [0j] * n
    for i in range(n - 1, -1, -1):
        s = b[i] - sum(a[i][j] * x[j] for j in range(i + 1, n))
        x[i] = s / a[i][i]
    return x


class Matrix:
    def __init__(self):
        self.y = [[0j] * len(NODES) for _ in NODES]

    def shunt(self, a: str, value: complex) -> None:
        self.y[N[a]][N[a]] += value

    def branch(self, a: str, b: str, value: complex) -> None:
        i, j = N[a], N[b]
        self.y[i][i] += value
        self.y[j][j] += value
        self.y[i][j] -= value
        self.y[j][i] -= value

    def vccs(self, d: str, s: str, g: str, c: str, value: float) -> None:
        """A current value * (v(g) - v(c)) from d to s."""
        for row, sign in ((d, 1), (s, -1)):
            if row in N:
                if g in N:
                    self.y[N[row]][N[g]] += sign * value
                if c in N:
                    self.y[N[row]][N[c]] -= sign * value

    def device(self, dev: Device, d: str, g: str, s: str, b: str, w: float) -> None:
        self.vccs(d, s, g, s, dev.gm)
        self.vccs(d, s, b, s, dev.gmb)
        self.branch(d, s, dev.gds)
        for x, y, c in ((g, s, dev.cgs), (g, d, dev.cgd), (g, b, dev.cgb), (d, b, dev.cdb), (s, b, dev.csb)):
            self.branch(x, y, 1j * w * c)

    def copy(self) -> list:
        return [row[:] for row in self.y]


def matrix(net: Network, f: float, port: bool) -> Matrix:
    w = 2 * math.pi * f
    m = Matrix()
    for s, o in (("a", "b"), ("b", "a")):
        gn, gp, sn, sp, out = (f"{x}_{s}" for x in ("gn", "gp", "sn", "sp", "out"))
        inp = "inp" if s == "a" else "inn"
        other = "inn" if s == "a" else "inp"
        # the bodies cross: each device's body on the other branch's source
        m.device(net.mn, out, gn, sn, f"sn_{o}", w)
        m.device(net.mp, out, gp, sp, f"sp_{o}", w)
        m.branch(out, gn, 1 / net.rf)
        m.shunt(gp, 1 / net.rb)
        m.branch(gn, gp, 1j * w * net.c_gate)
        m.branch(inp, gn, 1j * w * net.c_in)
        m.branch(other, sn, 1j * w * net.c_in)
        m.branch(other, sp, 1j * w * net.c_in)
        m.shunt(sp, net.g_bp + 1j * w * net.c_bp)
        m.shunt(sn, net.g_foot + 1j * w * (net.c_foot + net.c_well))
        m.shunt(out, 1j * w * net.c_load)
        m.shunt(inp, 1 / net.r_dc)
    m.branch("out_a", "out_b", 1 / net.r_sense)
    if port:
        m.branch("inp", "inn", 1 / RS)
    return m


@dataclass
class Response:
    """The LNA at one frequency."""

    f:     float
    zin:   complex  # ohm, differential
    gain:  complex  # v(out_a, out_b) / v(inp, inn)
    terms: dict = field(default_factory=dict)  # source -> its part of F - 1

    @property
    def s11(self) -> complex:
        return (self.zin - RS) / (self.zin + RS)

    @property
    def s11_db(self) -> float:
        return 20 * math.log10(max(abs(self.s11), 1e-12))

    @property
    def gain_db(self) -> float:
        return 20 * math.log10(abs(self.gain))

    @property
    def nf_db(self) -> float:
        return 10 * math.log10(1 + sum(self.terms.values()))


# noise sources: name -> (node the current leaves, node it enters), per branch
def _sources(net: Network) -> list:
    out = []
    for s in ("a", "b"):
        out += [("mn", f"out_{s}", f"sn_{s}", net.mn.noise),
                ("mp", f"sp_{s}", f"out_{s}", net.mp.noise),
                ("rf", f"out_{s}", f"gn_{s}", 1 / net.rf),
                ("foot", f"sn_{s}", None, net.n_foot),
                ("mbp", None, f"sp_{s}", net.n_bp),
                ("rb", None, f"gp_{s}", 1 / net.rb)]
    return out


def respond(net: Network, f: float, noise: bool = False) -> Response:
    """Zin and gain at f; with `noise`, each source's part of F - 1 too."""
    m = matrix(net, f, port=False)
    b = [0j] * len(NODES)
    b[N["inp"]], b[N["inn"]] = 1.0, -1.0
    v = _solve(m.copy(), b)
    vin = v[N["inp"]] - v[N["inn"]]
    r = Response(f, vin, (v[N["out_a"]] - v[N["out_b"]]) / vin)
    if noise:
        # the adjoint: z[n] is v(out_a, out_b) per unit current into node n, the port in place
        mp = matrix(net, f, port=True)
        yt = [list(col) for col in zip(*mp.y)]
        e = [0j] * len(NODES)
        e[N["out_a"]], e[N["out_b"]] = 1.0, -1.0
        z = _solve(yt, e)

        def at(node):
            return z[N[node]] if node else 0j

        signal = abs((at("inp") - at("inn")) / RS) ** 2  # |v(out)| ^ 2 per source volt squared
        for name, leave, enter, g in _sources(net):
            part = g * net.temp * abs(at(enter) - at(leave)) ** 2 / (signal * T0 * RS)
            r.terms[name] = r.terms.get(name, 0.0) + part
    return r


def logspace(low: float, high: float, per_decade: int) -> list:
    n = max(int(round(math.log10(high / low) * per_decade)), 1)
    return [low * (high / low) ** (i / n) for i in range(n + 1)]


def band_edges(net: Network, low: float = 10e6, high: float = 3e9, per_decade: int = 40) -> tuple:
    """(-3 dB low edge, high edge, peak gain in dB) of the gain over low..high; an edge that the
    sweep does not reach is returned as the sweep's end."""
    fs = logspace(low, high, per_decade)
    g = [respond(net, f).gain_db for f in fs]
    k = max(range(len(g)), key=lambda i: g[i])
    level = g[k] - 3.0

    def cross(i, j):
        t = (level - g[i]) / (g[j] - g[i])
        return math.exp(math.log(fs[i]) + t * (math.log(fs[j]) - math.log(fs[i])))

    lo = fs[0]
    for i in range(k, 0, -1):
        if g[i - 1] < level <= g[i]:
            lo = cross(i - 1, i)
            break
    hi = fs[-1]
    for i in range(k, len(fs) - 1):
        if g[i + 1] < level <= g[i]:
            hi = cross(i, i + 1)
            break
    return lo, hi, g[k]


def worst_s11(net: Network, low: float = 150e6, high: float = 750e6, per_decade: int = 60) -> tuple:
    """(worst S11 in dB, its frequency) over low..high."""
    worst = max((respond(net, f) for f in logspace(low, high, per_decade)), key=lambda r: r.s11_db)
    return worst.s11_db, worst.f
