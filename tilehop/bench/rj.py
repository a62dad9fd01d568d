"""Random jitter of tilehop at 6 GHz, 1 to 125 MHz: an estimate from the impulse sensitivity function and .noise.

ngspice has no periodic noise analysis and its devices are silent in transient, so every figure is an estimate
and says so.
"""
import argparse
import json
import math
import os
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

from tilehop.measure import waveform
from tilehop.model import pll
from tilehop.sim import spice
from tilehop.bench.common import (CODE_HOP, F_BASE, F_LOCK, FREF, N_LOCK, ROOT, TRIM_MID, Corner, bits, dac_at,
                           find_band, finish, kvco_at, ring_fit, vctrl_for, window)
from tilehop.model.filter import lf_values

F_LO, F_HI = 1e6, 125e6          # the row's integration band


class RjError(ValueError):
    """An input of the random-jitter estimate is missing, garbled or out of range."""


# ISF
def _array(x, name, min_len=1):
    """x as a finite 1-D float array of at least min_len values, else RjError."""
    try:
        return waveform._finite_1d(x, name, min_len)
    except waveform.MeasureError as error:
        raise RjError(str(error)) from None


def gamma_from_kicks(dphi_cycles, q, qmax):
    """Gamma = 2 pi dphi / (q / qmax): dphi the phase shift of each kick in cycles (positive: edges earlier), q the
    kick's charge and qmax the node's charge swing (C)."""
    d = _array(dphi_cycles, "dphi")
    if not (math.isfinite(q) and math.isfinite(qmax) and q > 0 and qmax > 0):
        raise RjError(f"kick charge {q!r} and qmax {qmax!r} must be positive")
    return 2 * math.pi * d / (q / qmax)


def periodic_mean(x, y):
    """Mean over one cycle of a periodic function known at phases x (rad, folded into [0, 2 pi)), by the trapezoid
    rule closed over the cycle's end. It is exact on equally spaced samples of fewer harmonics than half the
    samples."""
    x = np.mod(_array(x, "x", 2), 2 * math.pi)
    y = _array(y, "y", 2)
    if x.size != y.size:
        raise RjError(f"x and y lengths differ ({x.size} vs {y.size})")
    order = np.argsort(x)
    xs, ys = x[order], y[order]
    xc = np.concatenate([xs, [xs[0] + 2 * math.pi]])
    yc = np.concatenate([ys, [ys[0]]])
    return float(np.sum((yc[1:] + yc[:-1]) / 2 * np.diff(xc)) / (2 * math.pi))


def periodic_interp(x_at, x, y):
    """y(x) interpolated linearly at the phases x_at, periodic in 2 pi."""
    x = np.mod(_array(x, "x", 2), 2 * math.pi)
    y = _array(y, "y", 2)
    if x.size != y.size:
        raise RjError(f"x and y lengths differ ({x.size} vs {y.size})")
    return np.interp(np.mod(np.asarray(x_at, float), 2 * math.pi), x, y, period=2 * math.pi)


def isf_stats(x, gamma):
    """rms and dc (the mean, c0 / 2) of the ISF over a cycle, from samples at phases x (rad)."""
    g = _array(gamma, "gamma", 3)
    return math.sqrt(periodic_mean(x, g * g)), periodic_mean(x, g)


def kick_shifts(classes, kick_times, period, settle_cycles=1.5, kicked_class=None):
    """Phase shift of every kick from crossing times.

    classes holds the crossing times of each node and edge direction, the first being the phase reference, and
    period is a first guess. The crossings between two kicks form a segment, less those within settle_cycles after a
    kick and 0.25 cycle before the next. One least-squares fit gives every class a shared offset and every segment
    its own phase and period. A kick's shift is the jump in cycle count across it (positive where the edges come
    earlier), and its phase x is that of class kicked_class[j] (default the first).

    Returns dict dphi (cycles), x (rad), resid_rms (s) and periods (s, one a segment)."""
    tk = _array(kick_times, "kick_times", 1)
    if np.any(np.diff(tk) <= 0):
        raise RjError("kick_times: not strictly increasing")
    if not (math.isfinite(period) and period > 0):
        raise RjError(f"period {period!r} must be positive")
    cls = [_array(c, f"class {k}", 3) for k, c in enumerate(classes)]
    if not cls:
        raise RjError("no crossing classes")
    for k, c in enumerate(cls):
        if np.any(np.diff(c) <= 0):
            raise RjError(f"class {k}: crossings not strictly increasing")
    nk, ncl = tk.size, len(cls)
    kicked = [0] * nk if kicked_class is None else list(kicked_class)
    if len(kicked) != nk or any(not 0 <= k < ncl for k in kicked):
        raise RjError("kicked_class: one class index a kick, within the classes")
    ref0 = cls[0][0]
    bounds = np.concatenate([[-np.inf], tk, [np.inf]])
    rows = []
    for k, c in enumerate(cls):
        m0 = round((c[0] - ref0) / period)
        m = m0 + np.round((c - c[0]) / period)
        for e, mm in zip(c, m):
            s = int(np.searchsorted(tk, e))
            if e - bounds[s] < settle_cycles * period or e > bounds[s + 1] - 0.25 * period:
                continue
            rows.append((k, s, mm, e))
    if not rows:
        raise RjError("no crossings left to fit")
    rows = np.array(rows)
    ccl, seg, m, e = rows[:, 0].astype(int), rows[:, 1].astype(int), rows[:, 2], rows[:, 3]
    nseg = nk + 1
    for s in range(nseg):
        if np.count_nonzero(seg == s) < 4:
            raise RjError(f"segment {s}: {np.count_nonzero(seg == s)} crossings, need 4 (kicks too close?)")
    m_ref = np.array([m[seg == s].min() for s in range(nseg)])
    a = np.zeros((rows.shape[0], (ncl - 1) + 2 * nseg))
    for i in range(rows.shape[0]):
        if ccl[i] > 0:
            a[i, ccl[i] - 1] = 1.0
        a[i, ncl - 1 + seg[i]] = 1.0
        a[i, ncl - 1 + nseg + seg[i]] = m[i] - m_ref[seg[i]]
    coef, *_ = np.linalg.lstsq(a, e, rcond=None)
    resid = e - a @ coef
    off = np.concatenate([[0.0], coef[:ncl - 1]])
    phi, per = coef[ncl - 1:ncl - 1 + nseg], coef[ncl - 1 + nseg:]

    def count(t, s, k):
        return (t - off[k] - phi[s]) / per[s] + m_ref[s]

    dphi = np.array([count(tk[j], j + 1, 0) - count(tk[j], j, 0) for j in range(nk)])
    x = np.array([2 * math.pi * (count(tk[j], j, kicked[j]) % 1.0) for j in range(nk)])
    return {"dphi": dphi, "x": x, "resid_rms": float(np.sqrt(np.mean(resid ** 2))), "periods": per}


def read_isf(path):
    """The ISF deck's wrdata file: (t, (n1, n2, n3, osc)). Raises RjError on a missing or garbled file."""
    try:
        return waveform.read_wrdata(path, 4)
    except waveform.MeasureError as error:
        raise RjError(str(error)) from None


def mid_level(t, v, t0, t1, min_swing):
    """The middle of v's swing over [t0, t1], (min + max) / 2. Raises RjError where the window holds fewer than
    three samples or v swings less than min_swing there."""
    t = _array(t, "t", 2)
    v = _array(v, "v", 2)
    if t.size != v.size:
        raise RjError(f"t and v lengths differ ({t.size} vs {v.size})")
    inside = v[(t >= t0) & (t <= t1)]
    if inside.size < 3:
        raise RjError(f"{inside.size} samples within {t0:.3g}..{t1:.3g} s")
    low, high = float(inside.min()), float(inside.max())
    if high - low < min_swing:
        raise RjError(f"swing {low:.3f}..{high:.3f} V within {t0:.3g}..{t1:.3g} s, less than {min_swing:.3f} V")
    return (low + high) / 2


def stage_crossings(t, waves, t0, t1, min_swing, after=0.0):
    """Each node's rising and falling crossings after `after`, each at the middle of the node's own swing over the
    settled cycles [t0, t1]. Returns (classes, levels): classes [rise, fall] a node in order, levels one a node."""
    classes, levels = [], []
    for node, v in enumerate(waves):
        try:
            level = mid_level(t, v, t0, t1, min_swing)
        except RjError as error:
            raise RjError(f"node {node + 1}: {error}") from None
        for edge in ("rise", "fall"):
            try:
                times = waveform.crossings(t, v, level, edge)
            except waveform.MeasureError as error:
                raise RjError(f"node {node + 1}: {error}") from None
            classes.append(times[times > after])
        levels.append(level)
    return classes, levels


# .noise output
_SUBGENERATOR = ("_1overf", "_corl", "_id", "_igb", "_igbd", "_igbs", "_igd", "_igs", "_rd", "_rg", "_rs",
                 "_thermal", "_shot", "_flicker")


def read_raw(path):
    """(frequency, total, {device: density}) from the ASCII raw file of a .noise run with per-device contributions.

    A device's own generators (name_id, name_1overf and the like) are dropped because the device's line holds their
    sum. Raises RjError on a garbled file, or where the devices' squares miss the total by more than 1 %."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise RjError(f"{path}: cannot read ({error.strerror})") from None
    head, sep, body = text.partition("Values:")
    if not sep:
        raise RjError(f"{path}: no Values section")
    nvars = re.search(r"^No\. Variables:\s*(\d+)", head, re.M)
    npts = re.search(r"^No\. Points:\s*(\d+)", head, re.M)
    if not (nvars and npts) or "Variables:" not in head:
        raise RjError(f"{path}: no variable or point count")
    nv, npt = int(nvars[1]), int(npts[1])
    names = head.split("Variables:")[-1].split("\n")
    names = [line.split() for line in names if line.strip()]
    if len(names) != nv or any(len(n) < 2 for n in names):
        raise RjError(f"{path}: {len(names)} variable lines, header says {nv}")
    names = [n[1] for n in names]
    tokens = body.split()
    if len(tokens) != npt * (nv + 1):
        raise RjError(f"{path}: {len(tokens)} values, expected {npt} points of {nv} variables and an index")
    try:
        data = np.array(tokens, dtype=float).reshape(npt, nv + 1)[:, 1:]
    except ValueError:
        raise RjError(f"{path}: non-numeric value") from None
    if not np.all(np.isfinite(data)):
        raise RjError(f"{path}: contains NaN or inf")
    if names[0] != "frequency" or "onoise_spectrum" not in names:
        raise RjError(f"{path}: not a noise spectrum (first variable {names[0]!r}, no onoise_spectrum)")
    f = data[:, 0]
    if f.size < 2 or np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise RjError(f"{path}: frequencies not positive and increasing")
    if np.any(data[:, 1:] < 0):
        raise RjError(f"{path}: negative density")
    total = data[:, names.index("onoise_spectrum")]
    columns = {}
    for k, name in enumerate(names):
        if name.startswith("onoise_") and name != "onoise_spectrum" and name not in columns:
            columns[name] = data[:, k]
    devices = {}
    for name, column in columns.items():
        sub = any(name.endswith(suffix) and name[: -len(suffix)] in columns for suffix in _SUBGENERATOR)
        if not sub:
            devices[name[len("onoise_"):]] = column
    if not devices:
        raise RjError(f"{path}: no device contributions (run .noise with points per summary)")
    summed = np.sqrt(sum(d ** 2 for d in devices.values()))
    if np.any(np.abs(summed - total) > 0.01 * total + 1e-30):
        raise RjError(f"{path}: the devices' densities do not add up to the total")
    return f, total, devices


def group_psd(devices, pattern, name="group"):
    """Sum of the power densities of the devices whose names match pattern. Raises RjError when none does."""
    rx = re.compile(pattern)
    chosen = [d for n, d in devices.items() if rx.search(n)]
    if not chosen:
        raise RjError(f"{name}: no device matches {pattern!r}")
    return sum(d ** 2 for d in chosen)


def interp_loglog(f_at, f, psd):
    """A power density (positive) interpolated at f_at on log-log axes; f_at must lie within f."""
    f = _array(f, "f", 2)
    p = _array(psd, "psd", 2)
    if p.size != f.size:
        raise RjError(f"f and psd lengths differ ({f.size} vs {p.size})")
    f_at = np.asarray(f_at, float)
    if np.any(f_at < f[0] * (1 - 1e-9)) or np.any(f_at > f[-1] * (1 + 1e-9)):
        raise RjError(f"frequencies {f_at.min():.3g}..{f_at.max():.3g} Hz outside {f[0]:.3g}..{f[-1]:.3g} Hz")
    return np.exp(np.interp(np.log(f_at), np.log(f), np.log(np.maximum(p, 1e-300))))


# phase noise and jitter
def ring_phase_psd(f, x_isf, gamma, qmax, x_noise, s_white, s_flicker, nodes=3):
    """Phase noise of the free-running ring, one-sided S_phi(f) in rad^2/Hz, by Hajimiri and Lee's formula with
    cyclostationary sources, per node:

        S_phi(f) = [ <Gamma^2 S_w> + <Gamma sqrt(S_f(f))>^2 ] / (qmax^2 (2 pi f)^2)

    <> is the mean over the cycle, S_w the white density of the node's noise current at each phase x_noise and S_f
    its excess at f (samples x frequencies). The ISF is interpolated from x_isf to x_noise."""
    f = _array(f, "f", 1)
    if np.any(f <= 0):
        raise RjError("f: offsets must be positive")
    xn = _array(x_noise, "x_noise", 3)
    sw = _array(s_white, "s_white", 3)
    sf = np.asarray(s_flicker, float)
    if sw.size != xn.size or sf.shape != (xn.size, f.size):
        raise RjError(f"noise samples: {xn.size} phases, {sw.size} white densities, flicker shape {sf.shape}; "
                      f"expected ({xn.size}, {f.size})")
    if not np.all(np.isfinite(sf)) or np.any(sf < 0) or np.any(sw < 0):
        raise RjError("densities must be finite and not negative")
    if not (math.isfinite(qmax) and qmax > 0):
        raise RjError(f"qmax {qmax!r} must be positive")
    g = periodic_interp(xn, x_isf, gamma)
    white = periodic_mean(xn, g * g * sw)
    flicker = np.array([periodic_mean(xn, g * np.sqrt(sf[:, k])) ** 2 for k in range(f.size)])
    return nodes * (white + flicker) / (qmax ** 2 * (2 * math.pi * f) ** 2)


def integrate_psd(f, psd, f_lo=F_LO, f_hi=F_HI):
    """The integral of a one-sided density from f_lo to f_hi over power-law segments, exact for A f^n."""
    f = _array(f, "f", 2)
    p = _array(psd, "psd", 2)
    if p.size != f.size or np.any(np.diff(f) <= 0) or np.any(p <= 0):
        raise RjError("integrate_psd: need increasing f and a positive density of the same length")
    if f[0] > f_lo * (1 + 1e-9) or f[-1] < f_hi * (1 - 1e-9):
        raise RjError(f"integrate_psd: the density covers {f[0]:.3g}..{f[-1]:.3g} Hz, not {f_lo:.3g}..{f_hi:.3g}")
    grid = np.unique(np.concatenate([f[(f > f_lo) & (f < f_hi)], [f_lo, f_hi]]))
    pg = interp_loglog(grid, f, p)
    total = 0.0
    for a, b, pa, pb in zip(grid[:-1], grid[1:], pg[:-1], pg[1:]):
        n = math.log(pb / pa) / math.log(b / a)
        if abs(n + 1) < 1e-9:
            total += pa * a * math.log(b / a)
        else:
            total += pa * a / (n + 1) * ((b / a) ** (n + 1) - 1)
    return total


def jitter_ps(phase_variance, f0=F_LOCK):
    """rms jitter (ps) of a phase variance (rad^2) at the carrier f0."""
    if not (math.isfinite(phase_variance) and phase_variance >= 0):
        raise RjError(f"phase variance {phase_variance!r} must be finite and not negative")
    return math.sqrt(phase_variance) / (2 * math.pi * f0) * 1e12


def loop_gain(params, band, vctrl, n, f):
    """The open loop L(j 2 pi f) of tilehop.model.pll.Params.open_loop (phase in cycles; Icp Kvco Z / (N s))."""
    ol = params.open_loop(band, vctrl, n)
    return np.asarray(ol(1j * 2 * math.pi * np.asarray(f, float)), complex)


def transfers(params, band, vctrl, n, f, ki):
    """|transfer|^2 to the output's phase (rad) at offsets f from the ring's own phase (vco), a current at the
    summing node (sum) and a current into vctrl (vctrl):

        vco    |1 / (1 + L)|^2
        sum    (ki / f)^2 |1 / (1 + L)|^2
        vctrl  (2 pi N / Icp)^2 |L / (1 + L)|^2
    """
    loop = loop_gain(params, band, vctrl, n, f)
    icp = (params.icp_up + params.icp_dn) / 2
    f = np.asarray(f, float)
    hp = np.abs(1 / (1 + loop)) ** 2
    lp = np.abs(loop / (1 + loop)) ** 2
    return {"vco": hp, "sum": (ki / f) ** 2 * hp, "vctrl": (2 * math.pi * n / icp) ** 2 * lp}


def chopped_psd(f, psd, duty, f_white):
    """The density of a source that reaches its output for a share duty of every reference cycle. Its white part
    scales by duty and its excess over the floor at f_white by duty^2, because flicker is slow against the
    reference."""
    if not 0 < duty <= 1:
        raise RjError(f"duty {duty!r} must lie in (0, 1]")
    p = _array(psd, "psd", 2)
    white = float(interp_loglog([f_white], f, p)[0])
    excess = np.maximum(p - white, 0.0)
    return duty * np.minimum(p, white) + duty ** 2 * excess


# runs
KICK_Q = 2e-15         # kick charge (C): 0.3 to 0.6 % of qmax over the corners (checked against KICK_SHARE)
KICK_SHARE = (0.1e-2, 1.0e-2)
KICK_EDGE, KICK_FLAT = 1e-12, 2e-12
N_KICK = 36            # 12 a node
CYCLES_APART = 5       # whole cycles between kicks, plus 1 / N_KICK of a cycle
SETTLE_CYCLES = 1.5    # crossings left out after each kick (its settling)
T_START = 2e-9         # the ring's start-up before the first kick
T_SETTLED = 1e-9       # from here to T_START the start-up has settled: each node's swing is read there
MIN_SWING = 0.25       # least swing of a stage node (share of vdd)
ISF_TMAX = 2e-12       # largest step of the ISF run, about 80 steps a cycle at 6 GHz
N_INSTANTS = 8         # instants of the cycle at which the ring's noise is taken (three nodes each: 24 phases)
NOISE_PTS = 5          # .noise points a decade
F_WHITE_RING = F_LOCK  # the ring's white floor: its stage noise at the carrier
F_WHITE_CP = 1e9       # the charge pump's white floor
# The rail source counts with the stages, because its noise current enters the stage nodes through the conducting
# PMOS as the rail current does.
RING_OWN = r"^n\.xring\.((npi|nni|nsw|nr1p|nr1n)[123]|nrs[sd]$)"
# bias path at the summing node, loop's sources at vctrl
SUM_GROUPS = {
    "v2i": r"^[nr]\.xring\.(nv|rv)\d+$",
    # the fixed current: the ring's ib diode, its filter resistor and the copies into vbp
    "fixed": r"^[nr]\.xring\.(nib\d[sd]|rib\d|rf|nfx\d+[sd]|rfx\d+)$",
    "summing": r"^n\.xring\.(nsu\d[sd]|ndc\d[sd]|npbs|npbd)$",
    "dac_out": r"^[nr]\.xdac\.([nr]o\d|nf\d|nck|ndump)",
    # the DAC's reference and chain up to its output units: the ring's copy of I_r into ir, then the DAC's own
    "dac_bias": r"^([nr]\.xdac\.(?!([nr]o\d|nf\d|nck|ndump))|[nr]\.xring\.(nvc|rvc|nfc[sd]|rfc)$)",
    "bias": r"^[nr]\.xbias\.",
}
CP_GROUPS = {"cp": r"^[nr]\.xcp\.", "bias": r"^[nr]\.xbias\.", "filter": r"^[nr]\.xlf\."}
CHOPPED = ("cp", "bias")
SOURCES = ("ring", "v2i", "fixed", "summing", "dac_out", "dac_bias", "bias", "cp", "filter")


def _band_bits(band):
    return {f"bit{k}": v for k, v in enumerate(bits(band, 4))}


def isf_period(c, band, vc, i_dac, label="isf_period"):
    """The ISF deck's own period without kicks. The kicks are spaced from it, so each node's kicks spread evenly
    over the cycle."""
    tstop = T_START
    _, folder = c.run("ring_isf.sp", label, vc=vc, iadd=i_dac, ik=0.0, tstart=T_START, tstop=tstop,
                      tmax=ISF_TMAX, **_band_bits(band))
    t, waves = read_isf(folder / "isf.txt")
    classes, _ = stage_crossings(t, waves[:1], T_SETTLED, T_START, MIN_SWING * c.vdd)
    rise = classes[0][classes[0] > tstop - 1e-9]
    if rise.size < 4:
        raise RjError(f"ISF deck: {rise.size} rising crossings in the last ns before the kicks")
    return 1 / waveform.frequency(rise)


SOLVE_TOL = 2e-3       # the ISF deck's ring within 0.2 % of 6 GHz
SOLVE_TRIES = 4


def solve_vctrl(c, band, fit, i_dac):
    """(vc, period, runs): the control voltage at which the ISF deck's own ring runs within SOLVE_TOL of 6 GHz, by
    Newton steps on the fit's slope."""
    vc = vctrl_for(fit, F_LOCK - fit["ki"] * i_dac)
    lo, hi = window(c)
    for k in range(SOLVE_TRIES):
        if not lo <= vc <= hi:
            raise RjError(f"6 GHz needs vctrl {vc:.3f} V, outside the window")
        period = isf_period(c, band, vc, i_dac, f"isf_period{k}")
        if abs(1 / (period * F_LOCK) - 1) < SOLVE_TOL:
            return vc, period, k + 1
        vc += (F_LOCK - 1 / period) / kvco_at(fit, vc)
    raise RjError(f"the ISF deck's ring not within {SOLVE_TOL:.1%} of 6 GHz after {SOLVE_TRIES} runs")


def isf_shifts(t, waves, kicks, period, vdd):
    """(shifts, rises, levels) of the ISF deck's three stage nodes, kick j into node j mod 3, each node read at the
    middle of its own settled swing."""
    classes, levels = stage_crossings(t, waves, T_SETTLED, T_START, MIN_SWING * vdd, after=T_SETTLED)
    kicked = [2 * (j % 3) for j in range(len(kicks))]
    shifts = kick_shifts(classes, kicks, period, SETTLE_CYCLES, kicked_class=kicked)
    return shifts, classes[0::2], levels


def isf_run(c, band, vc, i_dac, period):
    """The ISF run at the operating point; returns the kicks' phase shifts, the ISF samples and the run's
    figures."""
    tsp = (CYCLES_APART + 1 / N_KICK) * period
    tstop = T_START + N_KICK * tsp - 0.3 * period
    ik = KICK_Q / (KICK_FLAT + KICK_EDGE)
    found, folder = c.run("ring_isf.sp", "isf", vc=vc, iadd=i_dac, ik=ik, tedge=KICK_EDGE, tflat=KICK_FLAT,
                          tstart=T_START, tsp=tsp, nkick=N_KICK, tstop=tstop, tmax=ISF_TMAX, **_band_bits(band))
    t, waves = read_isf(folder / "isf.txt")
    kicks = T_START + np.arange(N_KICK) * tsp + KICK_EDGE + KICK_FLAT / 2
    shifts, rises, levels = isf_shifts(t, waves[:3], kicks, period, c.vdd)
    f_run = 1 / float(np.median(shifts["periods"]))
    qmax = found["idd_ma"] * 1e-3 / (3 * f_run)
    share = KICK_Q / qmax
    if not KICK_SHARE[0] <= share <= KICK_SHARE[1]:
        raise RjError(f"kick charge {share:.2%} of qmax, outside {KICK_SHARE[0]:.1%}..{KICK_SHARE[1]:.1%}")
    gamma = gamma_from_kicks(shifts["dphi"], KICK_Q, qmax)
    return {"t": t, "waves": waves, "rises": rises, "x": shifts["x"], "gamma": gamma, "dphi": shifts["dphi"],
            "node": [j % 3 for j in range(N_KICK)], "qmax": qmax, "f": f_run, "resid_rms": shifts["resid_rms"],
            "share": share, "idd_ma": found["idd_ma"], "levels": levels}


def instants(isf):
    """N_INSTANTS instants spread over the last cycle before the first kick: the stage voltages and each node's phase
    (rad, 0 at its own rising crossing)."""
    t, waves = isf["t"], isf["waves"]
    period = 1 / isf["f"]
    out = []
    for k in range(N_INSTANTS):
        ti = T_START - period * (1.1 - k / N_INSTANTS)
        volts = [float(np.interp(ti, t, w)) for w in waves[:3]]
        phases = []
        for r in isf["rises"]:
            before = r[r <= ti]
            if before.size == 0:
                raise RjError("no rising crossing before the noise instant")
            phases.append(2 * math.pi * (((ti - before[-1]) / period) % 1.0))
        out.append((volts, phases))
    return out


def ring_noise(c, band, vc, i_dac, isf):
    """The ring's own noise current into each node at every instant. Returns the frequencies, the phases (rad) and
    each phase's density over frequency (A^2/Hz)."""
    points = instants(isf)

    def one(k):
        (v1, v2, v3), _ = points[k]
        _, folder = c.run("noise_ring.sp", f"noise_ring_{k}", vc=vc, iadd=i_dac, v1=v1, v2=v2, v3=v3,
                          npd=NOISE_PTS, fstart=F_LO, fstop=1e10, **_band_bits(band))
        return [read_raw(folder / f"noise_n{node + 1}.raw") for node in range(3)]

    runs = c.each(one, list(range(N_INSTANTS)))
    freq, xs, psds = None, [], []
    for (_, phases), per_node in zip(points, runs):
        for node, (f, _, devices) in enumerate(per_node):
            own = {n: d for n, d in devices.items() if re.search(RING_OWN, n)}
            if not any(re.search(rf"^n\.xring\.(npi|nni){node + 1}", n) for n in own):
                raise RjError(f"node {node + 1}: its stage's devices are missing from the noise run")
            freq = f if freq is None else freq
            if f.size != freq.size or np.any(f != freq):
                raise RjError("noise runs on different frequency grids")
            xs.append(phases[node])
            psds.append(group_psd(own, RING_OWN, "ring"))
    return freq, np.array(xs), np.array(psds)


def loop_params(c, band, fit, vc):
    """pll.Params for the loop's transfer at 6 GHz. The DAC's table is left empty because the transfer does not
    use it."""
    # one after the other, because this already runs beside the ISF run
    cp = c.run("cp.sp", f"cp_v{vc:.3f}", vc=vc)[0]
    pfd = c.run("pfd.sp", "pfd_reset", dt_ps=0.0, tstop_ns=6)[0]
    lo, hi = window(c)
    p = pll.Params(corner=c.name, fref=FREF, vdd=c.vdd, vlo=lo, vhi=hi, vpre=c.vdd / 2,
                     icp_up=cp["i_up_ua"] * 1e-6, icp_dn=cp["i_dn_ua"] * 1e-6, t_reset=pfd["reset_ps"] * 1e-12,
                     latch_offset=0.0, t_ld_freq=0.0, tau_dac=1e-12,
                     ring={band: {k: fit[k] for k in pll.RING_KEYS}}, dac_band=band, dac_trims=[], dac_i0=[],
                     dac_i2=[], dac_vc=vc, ir_v=[], ir_a=[], **lf_values(c.name, scale=c.where))
    return p


def estimate(c):
    """Every run and the arithmetic; returns (figures, record for the plot and the doc)."""
    band = find_band(c, F_BASE)
    fit = ring_fit(c, band)
    _, i_dac = dac_at(c, fit, F_LOCK, CODE_HOP, TRIM_MID)
    vc_fit = vctrl_for(fit, F_LOCK - fit["ki"] * i_dac)
    vc, period, solve_runs = solve_vctrl(c, band, fit, i_dac)

    def first(job):
        if job == "isf":
            return isf_run(c, band, vc, i_dac, period)
        if job == "loop":
            return loop_params(c, band, fit, vc)
        if job == "sum":
            _, folder = c.run("noise_sum.sp", "noise_sum", vc=vc, band=band, code=CODE_HOP, trim=TRIM_MID,
                              npd=NOISE_PTS, fstart=F_LO, fstop=2e8)
            return read_raw(folder / "noise_sum.raw")
        _, folder = c.run("noise_cp.sp", "noise_cp", vc=vc, npd=NOISE_PTS, fstart=F_LO, fstop=1e10)
        return read_raw(folder / "noise_cp.raw")

    isf, p, sum_raw, cp_raw = c.each(first, ["isf", "loop", "sum", "cp"])
    f_ring, x_noise, s_ring = ring_noise(c, band, vc, i_dac, isf)

    f = np.logspace(math.log10(F_LO), math.log10(F_HI), 241)
    h = transfers(p, band, vc, N_LOCK, f, fit["ki"])
    # the ring's own stages
    s_white = np.array([interp_loglog([F_WHITE_RING], f_ring, s)[0] for s in s_ring])
    s_flick = np.array([np.maximum(interp_loglog(f, f_ring, s) - w, 0.0) for s, w in zip(s_ring, s_white)])
    free = ring_phase_psd(f, isf["x"], isf["gamma"], isf["qmax"], x_noise, s_white, s_flick)
    psd = {"ring": free * h["vco"]}
    # the bias path at the summing node
    f_sum, _, dev_sum = sum_raw
    for name, pattern in SUM_GROUPS.items():
        psd[name] = interp_loglog(f, f_sum, group_psd(dev_sum, pattern, name)) * h["sum"]
    # the loop's sources at vctrl; the charge pump's and the bias cell's reach vctrl during the reset overlap only
    f_cp, _, dev_cp = cp_raw
    duty = p.t_reset * FREF
    for name, pattern in CP_GROUPS.items():
        s = group_psd(dev_cp, pattern, name)
        if name in CHOPPED:
            s = chopped_psd(f_cp, s, duty, F_WHITE_CP)
        part = interp_loglog(f, f_cp, s) * h["vctrl"]
        if name == "bias":
            bias_cp = integrate_psd(f, part)
        psd[name] = psd.get(name, 0.0) + part
    var = {name: integrate_psd(f, psd[name]) for name in SOURCES}
    total = sum(var.values())
    fc, pm = p.margins(band, vc, N_LOCK)
    gamma_rms, gamma_dc = isf_stats(isf["x"], isf["gamma"])
    figures = {"rj_ps": jitter_ps(total), "rj_ring_ps": jitter_ps(var["ring"])}
    figures.update({f"rj_share_{name}_pct": var[name] / total * 100 for name in SOURCES})
    figures.update({f"rj_{name}_ps": jitter_ps(var[name]) for name in SOURCES if name != "ring"})
    figures["rj_bias_via_cp_ps"] = jitter_ps(bias_cp)
    l_free = 10 * math.log10(float(interp_loglog([1e6], f, free)[0]) / 2)
    # cross-check, the least phase noise of a CMOS ring at its power, 7.33 kT / P (Hajimiri, Limotyrakis and Lee,
    # Jitter and phase noise in ring oscillators, IEEE JSSC 1999)
    kelvin = {**spice.corners()[c.name], **c.where}["temp"] + 273.15
    power = isf["idd_ma"] * 1e-3 * c.vdd
    l_bound = 10 * math.log10(7.33 * 1.380649e-23 * kelvin / power * (F_LOCK / 1e6) ** 2)
    figures.update({"rj_ring_free_dbc_1mhz": l_free, "rj_ring_bound_dbc_1mhz": l_bound,
                    "rj_ring_idd_ma": isf["idd_ma"], "rj_isf_rms": gamma_rms, "rj_isf_dc": gamma_dc,
                    "rj_isf_max": float(np.max(np.abs(isf["gamma"]))), "rj_qmax_fc": isf["qmax"] * 1e15,
                    "rj_kick_share_pct": isf["share"] * 100, "rj_isf_fit_resid_fs": isf["resid_rms"] * 1e15,
                    "rj_isf_f_ghz": isf["f"] / 1e9, "rj_isf_level_v": float(np.mean(isf["levels"])),
                    "rj_band": band, "rj_vctrl_v": vc,
                    "rj_vctrl_fit_v": vc_fit, "rj_solve_runs": solve_runs, "rj_idac_ua": i_dac * 1e6,
                    "rj_ki_ghz_per_ma": fit["ki"] / 1e12, "rj_kvco_ghz_per_v": kvco_at(fit, vc) / 1e9,
                    "rj_icp_ua": (p.icp_up + p.icp_dn) / 2 * 1e6, "rj_cp_duty_pct": duty * 100,
                    "rj_fc_mhz": fc / 1e6, "rj_pm_deg": pm})
    record = {"corner": c.name, "f": f.tolist(), "psd": {k: np.asarray(v).tolist() for k, v in psd.items()},
              "free_ring": free.tolist(), "isf": {"x": isf["x"].tolist(), "gamma": isf["gamma"].tolist(),
                                                   "node": isf["node"], "levels": isf["levels"]},
              "figures": figures}
    return figures, record


def figures(c):
    """The random-jitter figures at corner c. The record for the plot is written to c.folder / rj.json."""
    found, record = estimate(c)
    c.folder.mkdir(parents=True, exist_ok=True)
    (c.folder / "rj.json").write_text(json.dumps(record))
    return found


# plot
LABELS = {"ring": "ring stages", "v2i": "V2I", "fixed": "fixed current (ib copy)", "summing": "summing mirror",
          "dac_out": "DAC output", "dac_bias": "DAC bias line", "bias": "bias cell", "cp": "charge pump",
          "filter": "filter resistor"}


def plot_phase_noise(record, path, run_note):
    """Draw the output's phase noise L(f) by source and its sum from a record of figures()."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    f = np.array(record["f"])
    fig, ax = plt.subplots(figsize=(6.4, 4.2), dpi=80)
    total = np.zeros_like(f)
    for name in SOURCES:
        s = np.array(record["psd"][name])
        total += s
        ax.semilogx(f, 10 * np.log10(s / 2), label=LABELS[name], lw=1)
    ax.semilogx(f, 10 * np.log10(total / 2), "k", lw=2, label="sum")
    ax.set_xlabel("offset from 6 GHz (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    ax.set_title(f"tilehop phase noise at 6 GHz by source, {record['corner']}: an estimate from the ISF and .noise"
                 f"\n{run_note}", fontsize=8)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7, ncol=2)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typ"), choices=sorted(spice.corners()))
    parser.add_argument("--out", help="run folder (default build/rj/CORNER)")
    parser.add_argument("--plot", help="also draw the phase noise by source to this PNG")
    parser.add_argument("--from-run", help="with --plot: draw from a finished run's folder (its rj.json, e.g. the "
                        "sign-off's blocks/typ/random_jitter) instead of running")
    parser.add_argument("--run", help="with --from-run: the run named in the plot's title (default the folder)")
    args = parser.parse_args()
    if args.from_run:
        if not args.plot:
            parser.error("--from-run needs --plot")
        record = json.loads((Path(args.from_run) / "rj.json").read_text())
        plot_phase_noise(record, args.plot, f"schematic benches, {args.run or 'the run in ' + args.from_run}")
        return 0
    folder = Path(args.out or ROOT / "build" / "rj" / args.corner)
    folder.mkdir(parents=True, exist_ok=True)
    c = Corner(args.corner, folder, int(os.environ.get("TILEHOP_JOBS", "2")))
    start, cpu0 = time.time(), resource.getrusage(resource.RUSAGE_CHILDREN)
    code = finish(c, lambda: figures(c))
    cpu1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (cpu1.ru_utime - cpu0.ru_utime) + (cpu1.ru_stime - cpu0.ru_stime)
    print(f"# cpu of the simulations {cpu:.0f} s, wall {time.time() - start:.0f} s ({c.jobs} at a time)")
    if code == 0 and args.plot:
        record = json.loads((folder / "rj.json").read_text())
        plot_phase_noise(record, args.plot, f"schematic benches, python3 -m tilehop.bench.rj --corner {args.corner}, "
                                            f"{time.strftime('%Y-%m-%d')}")
    return code


if __name__ == "__main__":
    sys.exit(main())
