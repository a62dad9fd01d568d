"""tilehop's sampled loop model: the analog tile, one reference cycle a step, with parameters measured at a corner.

Phase is counted in ring cycles and time in seconds, and every piece between two events is one exact step (the loop
model, Equations). Tile is the contract with the logic's bench (the loop model, Tile API), and Loop is its core.
"""
import json
import math
from dataclasses import dataclass, field

import control
import numpy as np


class ParamsError(ValueError):
    """A parameter set is missing a value, holds a non-finite one or one of the wrong type."""


RING_KEYS = ("f0", "v0", "k1", "k2", "ki")
SCALARS = ("fref", "vdd", "vlo", "vhi", "vpre", "icp_up", "icp_dn", "t_reset", "latch_offset", "r1", "c1", "c2",
           "t_ld_freq", "tau_dac")
POSITIVE = ("fref", "vdd", "icp_up", "icp_dn", "r1", "c1", "c2", "tau_dac")


def expm(m):
    """Matrix exponential by scaling and squaring with a Taylor series of order 18.

    It is used in place of scipy.linalg.expm, which wakes its BLAS threads on every call and costs milliseconds a
    call on a busy machine."""
    m = np.asarray(m, float)
    norm = np.abs(m).sum(axis=0).max()
    squarings = max(0, int(math.ceil(math.log2(norm / 0.5)))) if norm > 0.5 else 0
    a = m / 2.0 ** squarings
    term = np.eye(m.shape[0])
    total = term.copy()
    for k in range(1, 19):
        term = term @ a / k
        total = total + term
    for _ in range(squarings):
        total = total @ total
    return total


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParamsError(f"{name}: expected a number, got {type(value).__name__} {value!r}")
    if not math.isfinite(value):
        raise ParamsError(f"{name}: not finite ({value!r})")
    return float(value)


def _integer(value, name, lo, hi):
    if isinstance(value, bool) or not isinstance(value, int):
        raise ParamsError(f"{name}: expected an integer, got {type(value).__name__} {value!r}")
    if not lo <= value <= hi:
        raise ParamsError(f"{name}: {value} outside {lo}..{hi}")
    return value


@dataclass
class Params:
    """One corner's parameters in SI units (the loop model, Parameters)."""
    corner: str
    fref: float
    vdd: float
    vlo: float
    vhi: float
    vpre: float
    icp_up: float
    icp_dn: float
    t_reset: float
    latch_offset: float
    r1: float
    c1: float
    c2: float
    t_ld_freq: float
    tau_dac: float
    ring: dict
    dac_band: int
    dac_trims: list
    dac_i0: list
    dac_i2: list
    dac_vc: float
    ir_v: list
    ir_a: list
    source: dict = field(default_factory=dict)

    # reading and checking
    @classmethod
    def from_dict(cls, d, all_bands=True):
        """Checked parameters from a dict (as the JSON's "params" holds them). Raises ParamsError."""
        if not isinstance(d, dict):
            raise ParamsError(f"parameters: expected an object, got {type(d).__name__}")
        need = set(SCALARS) | {"corner", "ring", "dac_band", "dac_trims", "dac_i0", "dac_i2", "dac_vc", "ir_v", "ir_a"}
        missing = sorted(need - set(d))
        if missing:
            raise ParamsError(f"missing parameters: {', '.join(missing)}")
        values = {name: _number(d[name], name) for name in SCALARS}
        for name in POSITIVE:
            if values[name] <= 0:
                raise ParamsError(f"{name}: must be positive, got {values[name]}")
        if not isinstance(d["corner"], str):
            raise ParamsError("corner: expected a string")
        if not values["vlo"] < values["vpre"] < values["vhi"] < values["vdd"]:
            raise ParamsError("window: need vlo < vpre < vhi < vdd")
        ring = d["ring"]
        if not isinstance(ring, dict) or not ring:
            raise ParamsError("ring: expected an object of bands")
        bands = {}
        for key, fit in ring.items():
            try:
                band = int(key)
            except (TypeError, ValueError):
                raise ParamsError(f"ring: band {key!r} is not an integer") from None
            _integer(band, f"ring band {key}", 0, 15)
            if not isinstance(fit, dict):
                raise ParamsError(f"ring[{key}]: expected an object")
            lost = [k for k in RING_KEYS if k not in fit]
            if lost:
                raise ParamsError(f"ring[{key}]: missing {', '.join(lost)}")
            bands[band] = {k: _number(fit[k], f"ring[{key}].{k}") for k in RING_KEYS}
            if bands[band]["f0"] <= 0 or bands[band]["ki"] <= 0:
                raise ParamsError(f"ring[{key}]: f0 and ki must be positive")
        if all_bands and sorted(bands) != list(range(16)):
            raise ParamsError(f"ring: need all 16 bands, got {sorted(bands)}")
        dac_band = _integer(d["dac_band"], "dac_band", 0, 15)
        lists = {}
        for name in ("dac_trims", "dac_i0", "dac_i2"):
            if not isinstance(d[name], list) or len(d[name]) < 2:
                raise ParamsError(f"{name}: expected a list of at least two values")
            lists[name] = d[name]
        if not len(lists["dac_trims"]) == len(lists["dac_i0"]) == len(lists["dac_i2"]):
            raise ParamsError("dac_trims, dac_i0, dac_i2: lengths differ")
        trims = [_integer(t, "dac_trims", 0, 63) for t in lists["dac_trims"]]
        if any(b <= a for a, b in zip(trims, trims[1:])):
            raise ParamsError("dac_trims: not strictly increasing")
        i0 = [_number(v, "dac_i0") for v in lists["dac_i0"]]
        i2 = [_number(v, "dac_i2") for v in lists["dac_i2"]]
        if any(b <= a for a, b in zip(i0, i2)):
            raise ParamsError("dac_i2 must exceed dac_i0 at every trim")
        dac_vc = _number(d["dac_vc"], "dac_vc")
        if not 0 < dac_vc < values["vdd"]:
            raise ParamsError(f"dac_vc: {dac_vc} outside 0..vdd")
        for name in ("ir_v", "ir_a"):
            if not isinstance(d[name], list) or len(d[name]) < 2:
                raise ParamsError(f"{name}: expected a list of at least two values")
        if len(d["ir_v"]) != len(d["ir_a"]):
            raise ParamsError("ir_v, ir_a: lengths differ")
        ir_v = [_number(v, "ir_v") for v in d["ir_v"]]
        ir_a = [_number(v, "ir_a") for v in d["ir_a"]]
        if any(b <= a for a, b in zip(ir_v, ir_v[1:])):
            raise ParamsError("ir_v: not strictly increasing")
        if any(v <= 0 for v in ir_a):
            raise ParamsError("ir_a: every reference current must be positive")
        source = d.get("source", {})
        return cls(corner=d["corner"], ring=bands, dac_band=dac_band, dac_trims=trims, dac_i0=i0, dac_i2=i2,
                   dac_vc=dac_vc, ir_v=ir_v, ir_a=ir_a, source=source if isinstance(source, dict) else {}, **values)

    @classmethod
    def from_json(cls, path):
        """One corner's parameters from the JSON that tilehop.bench.params writes (its "params" object)."""
        try:
            with open(path) as handle:
                data = json.load(handle)
        except (OSError, json.JSONDecodeError) as error:
            raise ParamsError(f"{path}: cannot read parameters ({error})") from None
        if not isinstance(data, dict) or "params" not in data:
            raise ParamsError(f"{path}: no 'params' object")
        return cls.from_dict(data["params"])

    def to_dict(self):
        d = {name: getattr(self, name) for name in SCALARS}
        d.update(corner=self.corner, dac_band=self.dac_band, dac_trims=list(self.dac_trims),
                 dac_i0=list(self.dac_i0), dac_i2=list(self.dac_i2), dac_vc=self.dac_vc, ir_v=list(self.ir_v),
                 ir_a=list(self.ir_a),
                 ring={str(b): dict(fit) for b, fit in sorted(self.ring.items())})
        return d

    # blocks
    def fit(self, band):
        if band not in self.ring:
            raise ParamsError(f"no ring data for band {band}")
        return self.ring[band]

    def ring_f(self, band, v, i=0.0):
        """Ring frequency (Hz) at a band, a control voltage and a current into the summing node."""
        r = self.fit(band)
        dv = v - r["v0"]
        return r["f0"] + r["k1"] * dv + r["k2"] * dv * dv + r["ki"] * i

    def kvco(self, band, v):
        """dF/dv of the band's fit at v (Hz/V)."""
        r = self.fit(band)
        return r["k1"] + 2 * r["k2"] * (v - r["v0"])

    def _ir_poly(self):
        """I_r(v) (the DAC's reference current) as a polynomial: a quadratic through the measured points (a line
        through two); made once for the points it was made from."""
        key = (tuple(self.ir_v), tuple(self.ir_a))
        if getattr(self, "_poly_key", None) != key:
            self._poly = np.polynomial.Polynomial.fit(self.ir_v, self.ir_a, min(2, len(self.ir_v) - 1))
            self._poly_key = key
        return self._poly

    def g(self, v):
        """The DAC's current at control voltage v against its current at dac_vc: I_r(v) / I_r(dac_vc)."""
        poly = self._ir_poly()
        return float(poly(v) / poly(self.dac_vc))

    def dg(self, v):
        """dg/dv (1/V)."""
        poly = self._ir_poly()
        return float(poly.deriv()(v) / poly(self.dac_vc))

    def i_lsb(self, trim, v=None):
        """One DAC LSB (A) at a trim: half the measured code-2 minus code-0 current, interpolated over trim
        (linearly, beyond the measured trims along the end segments), at dac_vc, or with v at that control voltage
        (times g(v)). No band enters: the DAC multiplies the ring's current, which the band does not change."""
        trims = np.array(self.dac_trims, float)
        lsb = (np.array(self.dac_i2) - np.array(self.dac_i0)) / 2
        t = min(max(int(trim), 0), 63)
        if t < trims[0]:
            value = lsb[0] + (t - trims[0]) * (lsb[1] - lsb[0]) / (trims[1] - trims[0])
        elif t > trims[-1]:
            value = lsb[-1] + (t - trims[-1]) * (lsb[-1] - lsb[-2]) / (trims[-1] - trims[-2])
        else:
            value = float(np.interp(t, trims, lsb))
        return value if v is None else value * self.g(v)

    def i_zero(self, trim):
        """The DAC's current at code 0 (A), its switches' leakage, interpolated over trim (not scaled: a fraction
        of a microampere)."""
        return float(np.interp(trim, self.dac_trims, self.dac_i0))

    def v_lock(self, band, f, i=0.0):
        """The control voltage at which the ring runs at f with a current i into its summing node."""
        r = self.fit(band)
        a, b, c0 = r["k2"], r["k1"], r["f0"] + r["ki"] * i - f
        if abs(a) < 1e-6 * abs(b):
            return r["v0"] - c0 / b
        disc = b * b - 4 * a * c0
        if disc < 0:
            raise ParamsError(f"band {band} never reaches {f / 1e9:.3f} GHz")
        return r["v0"] + (-b + math.copysign(math.sqrt(disc), b)) / (2 * a)

    # filter and the continuous-time loop
    def filter_ss(self):
        """The loop filter as a state space: input the charge pump's current, states [v(vctrl), v(C1 node)],
        output v(vctrl) (control.StateSpace)."""
        r1, c1, c2 = self.r1, self.c1, self.c2
        a = [[-1 / (r1 * c2), 1 / (r1 * c2)], [1 / (r1 * c1), -1 / (r1 * c1)]]
        return control.ss(a, [[1 / c2], [0.0]], [[1.0, 0.0]], [[0.0]])

    def open_loop(self, band, v, n):
        """Continuous-time equivalent of the open loop (phase in cycles): the PFD and charge pump averaged to
        Icp = (Iup + Idn) / 2 per cycle of error, the filter's impedance, the ring Kvco(v) / s, the divider 1 / N.
        No sampling delay and no reset pulse."""
        icp = (self.icp_up + self.icp_dn) / 2
        z = control.ss2tf(self.filter_ss())
        s = control.tf("s")
        return icp * self.kvco(band, v) * z / (n * s)

    def margins(self, band, v, n):
        """(fc in Hz, phase margin in degrees) of the continuous-time equivalent, from control.margin."""
        _, pm, _, wcp = control.margin(self.open_loop(band, v, n))
        if not (np.isfinite(wcp) and wcp > 0):
            raise ParamsError("the open loop has no unity-gain crossover")
        return wcp / (2 * math.pi), pm


# core
class Loop:
    """The loop in continuous time with exact steps between events. The caller gives reference edges (ref_edge)
    and advances time (advance); inputs are set as attributes (band, trim, n_next, code_next, pre, hold, pd)."""

    MAX_SEGMENT = 1e-9

    def __init__(self, p, band, trim, code, n, vctrl, phi=0.0, seed=1):
        self.p = p
        self.rng = np.random.default_rng(seed)
        self.band, self.trim = band, trim
        self.n, self.n_next = n, n
        self.code_reg = self.code_next = self.code_eff = code
        self.pending_code = None            # (time, code) of the DAC's frequency step after an ld
        self.pre = self.hold = self.pd = 0
        self.kick_hz, self.kdac = 0.0, 1.0
        self.fscale = 1.0                   # the ring's law at DAC code 0 scaled (Tile.warm); 1.0: as measured
        self.band_kdac = {}                 # band: a further scale of the code's step in that band (Tile.drift_band)
        fil = p.filter_ss()
        self.fil_a, self.fil_b = np.asarray(fil.A), np.asarray(fil.B)[:, 0]
        self.t = 0.0
        self.x = np.array([vctrl, vctrl, phi, p.i_lsb(trim)], float)
        self.up = self.dn = False
        self.t_up = self.t_dn = None
        self.t_reset_end = None
        self.early = 0
        self.latch_due = None               # negative offset: a reference edge before this time still sets early
        self.fb_times, self.ref_times, self.errors = [], [], []
        self.total = 0.0

    # pieces of the equations
    def kdac_now(self):
        """The code step's gain scale in the present band: drift times that band's own scale (1.0 when none)."""
        return self.kdac * self.band_kdac.get(self.band, 1.0)

    def i_dac(self, x=None):
        x = self.x if x is None else x
        if self.pd:
            return 0.0
        return self.p.i_zero(self.trim) + self.code_eff * x[3] * self.p.g(x[0]) * self.kdac_now()

    def frequency(self, x=None):
        """Ring frequency now (Hz)."""
        x = self.x if x is None else x
        if self.pd:
            return 0.0
        # (fscale - 1) is exactly 0.0 when Tile.warm is not used: the sum is then the unscaled law, bit for bit
        f_code0 = self.p.ring_f(self.band, x[0], self.p.i_zero(self.trim))
        return max(self.p.ring_f(self.band, x[0], self.i_dac(x)) + (self.fscale - 1.0) * f_code0 + self.kick_hz,
                   0.0)

    def i_cp(self):
        if self.pre or self.pd:
            return 0.0
        return (self.p.icp_up if self.up else 0.0) - (self.p.icp_dn if self.dn else 0.0)

    def rates(self):
        """dx/dt = A x + b for the present inputs, the ring linearised at the present control voltage."""
        p, x = self.p, self.x
        a, b = np.zeros((4, 4)), np.zeros(4)
        if not self.pre:
            a[:2, :2] = self.fil_a
            b[:2] = self.fil_b * self.i_cp()
        if not (self.hold or self.pd):
            k = p.kvco(self.band, x[0])
            r = p.fit(self.band)
            # the DAC's term ki code kdac s g(v), linearised at (v, s) as f is: d/ds = ki code kdac g(v),
            # d/dv = ki code kdac s g'(v)
            c = r["ki"] * self.code_eff * self.kdac_now()
            gv, dgv = p.g(x[0]), p.dg(x[0])
            a[2, 0] = k * self.fscale + c * x[3] * dgv
            a[2, 3] = c * gv
            b[2] = ((p.ring_f(self.band, x[0]) - k * x[0] + r["ki"] * p.i_zero(self.trim)) * self.fscale
                    + self.kick_hz - c * x[3] * dgv * x[0])
        target = 0.0 if self.pd else p.i_lsb(self.trim)
        a[3, 3] = -1 / p.tau_dac
        b[3] = target / p.tau_dac
        return a, b

    @staticmethod
    def propagate(x, h, a, b):
        """Exact step of dx/dt = A x + b over h (zero-order hold on the augmented system)."""
        m = np.zeros((5, 5))
        m[:4, :4], m[:4, 4] = a, b
        e = expm(m * h)
        return e[:4, :4] @ x + e[:4, 4]

    # events
    def ref_edge(self):
        """A reference rising edge now."""
        self.ref_times.append(self.t)
        if self.pre or self.pd or self.up or self.t_reset_end is not None:
            return
        self.up, self.t_up = True, self.t
        if self.latch_due is not None and self.t < self.latch_due:
            self.early = 1
        self.latch_due = None
        if self.dn:
            self._pair(self.t_dn - self.t_up)

    def _fb_edge(self):
        self.fb_times.append(self.t)
        self.total += self.n
        self.x[2] -= self.n
        # ld: the counter takes P and the DAC's register the code; the current follows t_ld_freq later
        self.n = self.n_next
        if self.code_next != self.code_reg:
            self.code_reg = self.code_next
            self.pending_code = (self.t + self.p.t_ld_freq, self.code_reg)
        if self.pre or self.pd or self.dn or self.t_reset_end is not None:
            return
        self.dn, self.t_dn = True, self.t
        if self.up:
            self.early = 1 if self.t - self.t_up > self.p.latch_offset else 0
            self._pair(self.t_dn - self.t_up)
        else:
            self.early = 0
            if self.p.latch_offset < 0:
                self.latch_due = self.t - self.p.latch_offset

    def _pair(self, error):
        self.errors.append((self.t_up, error))
        self.t_reset_end = self.t + self.p.t_reset

    def set_pre(self, pre):
        self.pre = int(pre)
        if self.pre:
            self.up = self.dn = False
            self.t_reset_end = self.latch_due = None
            self.x[0] = self.x[1] = self.p.vpre

    def release_hold(self, n):
        """The counter restarts at load with ratio n, at a random phase of the prescaler (0 to 2 ring cycles)."""
        self.hold = 0
        self.n = self.n_next = n
        self.x[2] = -self.rng.uniform(0.0, 2.0)

    def advance(self, t_end):
        """Run to t_end, handling fb edges, the end of the reset and the DAC's step on the way."""
        while self.t < t_end - 1e-18:
            if self.pre:
                self.x[0] = self.x[1] = self.p.vpre
            stops = [t_end, self.t + self.MAX_SEGMENT]
            if self.t_reset_end is not None:
                stops.append(self.t_reset_end)
            if self.pending_code is not None:
                stops.append(self.pending_code[0])
            t_next = max(min(stops), self.t)
            a, b = self.rates()
            h = t_next - self.t
            x_new = self.propagate(self.x, h, a, b)
            counting = not (self.hold or self.pd)
            if counting and x_new[2] >= self.n:
                tc = self._crossing(a, b, h)
                self.x = self.propagate(self.x, tc, a, b)
                self.x[2] = self.n
                self.t += tc
                self._fb_edge()
                continue
            self.x, self.t = x_new, t_next
            if self.t_reset_end is not None and self.t >= self.t_reset_end - 1e-18:
                self.up = self.dn = False
                self.t_reset_end = None
            if self.pending_code is not None and self.t >= self.pending_code[0] - 1e-18:
                self.code_eff = self.pending_code[1]
                self.pending_code = None
            self.x[0] = min(max(self.x[0], 0.0), self.p.vdd)

    def _crossing(self, a, b, h):
        """Time within (0, h] at which phi reaches n (Newton on the exact solution)."""
        x0 = self.x
        rate = (a @ x0 + b)[2]
        tc = min(max((self.n - x0[2]) / rate if rate > 0 else h / 2, 0.0), h)
        lo, hi = 0.0, h
        for _ in range(30):
            xc = self.propagate(x0, tc, a, b)
            g = xc[2] - self.n
            if abs(g) < 1e-10:
                break
            if g > 0:
                hi = tc
            else:
                lo = tc
            d = (a @ xc + b)[2]
            step = tc - g / d if d > 0 else (lo + hi) / 2
            tc = step if lo < step < hi else (lo + hi) / 2
        return tc

    def phase(self):
        """The ring's phase (cycles) counted since the loop began (fb edges times their ratio, plus phi)."""
        return self.total + self.x[2]


# tile as the logic sees it
@dataclass
class CycleResult:
    fb_times: list
    early: int
    f_out: float
    vctrl: float


class Tile:
    """The analog tile, one reference cycle (1 / fref) a step. See the loop model, Tile API."""

    def __init__(self, params, seed=1, band=8, trim=32):
        self.p = params
        self.period = 1 / params.fref
        self.loop = Loop(params, band, trim, 0, 24, params.vpre, phi=0.0, seed=seed)
        self.loop.hold = 1
        self.loop.set_pre(1)
        self._held = True
        self.cycles = 0

    def drift(self, kdac_scale):
        """Multiply the DAC path's gain from now on."""
        self.loop.kdac *= float(kdac_scale)

    def drift_band(self, band, kdac_scale):
        """Multiply the DAC path's gain in one band only, from now on, on top of drift() (a change of temperature
        need not move the code's step alike in every band). Repeated calls multiply."""
        b = _integer(band, "drift_band: band", 0, 15)
        scale = float(kdac_scale)
        if not (math.isfinite(scale) and scale > 0):
            raise ValueError(f"drift_band: scale must be a positive number, got {kdac_scale!r}")
        self.loop.band_kdac[b] = self.loop.band_kdac.get(b, 1.0) * scale

    def warm(self, f_scale):
        """Multiply the ring's frequency at DAC code 0 (its law f(v) + ki i0 at every vctrl, band and trim, so
        also its Kvco) from now on, as a change of temperature moves it with band and trim held; the code's step
        (ki code s kdac) is left to drift(). Repeated calls multiply."""
        scale = float(f_scale)
        if not (math.isfinite(scale) and scale > 0):
            raise ValueError(f"warm: frequency scale must be a positive number, got {f_scale!r}")
        self.loop.fscale *= scale

    def kick(self, df_hz):
        """Add df_hz to the ring's free-running frequency from now on."""
        self.loop.kick_hz += float(df_hz)

    def cycle(self, band, code, trim, p, pre=0, hold=0, pd=0):
        lp = self.loop
        pval = int(p) if 6 <= int(p) <= 12 else 12
        lp.band = int(band) & 15
        lp.trim = int(trim) & 63
        lp.code_next = int(code) & 15
        lp.n_next = 2 * pval
        lp.pd = int(bool(pd))
        lp.set_pre(int(bool(pre)))
        if hold or pd:
            lp.hold = 1
            self._held = True
        elif self._held:
            lp.release_hold(2 * pval)
            self._held = False
        start = lp.t
        first = len(lp.fb_times)
        lp.ref_edge()
        lp.advance(start + self.period)
        self.cycles += 1
        fb = [t - start for t in lp.fb_times[first:] if 0 <= t - start < self.period]
        return CycleResult(fb_times=fb, early=int(lp.early), f_out=lp.frequency(), vctrl=float(lp.x[0]))


# runs on the core
def run_edges(p, band, trim, code, n, vctrl, phi, ref_times, t_stop, hop=None, pre_until=None):
    """Run the core from t = 0 against a list of reference edge times to t_stop. Returns (loop, ends, f_mean):
    f_mean is the ring's mean frequency over each reference interval, sampled at the interval's end.
    hop: (ref_index, n_new, code_new) presented from that reference edge on (taken at the next ld).
    pre_until: pre held high from t = 0 to that time (vctrl and the C1 node at vpre, PFD reset)."""
    lp = Loop(p, band, trim, code, n, vctrl, phi)
    ends, fs = [], []
    edges = [t for t in ref_times if t < t_stop]
    if pre_until is not None:
        lp.set_pre(1)
        lp.advance(pre_until)
    lp.set_pre(0)
    last = None
    for k, t_ref in enumerate(edges):
        lp.advance(t_ref)
        now = lp.phase()
        if last is not None:
            ends.append(t_ref)
            fs.append((now - last[1]) / (t_ref - last[0]))
        last = (t_ref, now)
        if hop is not None and k == hop[0]:
            lp.n_next, lp.code_next = hop[1], hop[2]
        lp.ref_edge()
    lp.advance(t_stop)
    return lp, np.array(ends), np.array(fs)
