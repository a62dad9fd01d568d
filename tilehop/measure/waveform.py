"""Measurements on ngspice waveforms and edge-time lists, in seconds and hertz.

Every bad input raises MeasureError, so that a caller can report the failure and carry on.
"""
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """A waveform or edge list cannot be measured."""


def _finite_1d(x, name, min_len=1):
    """x as a finite 1-D float array of at least min_len samples."""
    try:
        a = np.asarray(x, dtype=float)
    except (TypeError, ValueError) as exc:
        raise MeasureError(f"{name}: not numeric ({exc})") from None
    if a.ndim != 1:
        raise MeasureError(f"{name}: expected a 1-D array, got shape {a.shape}")
    if a.size < min_len:
        raise MeasureError(f"{name}: {a.size} values, need at least {min_len}")
    if not np.all(np.isfinite(a)):
        raise MeasureError(f"{name}: contains NaN or inf")
    return a


def _increasing(x, name, min_len=1):
    """x as a finite, strictly increasing 1-D float array."""
    a = _finite_1d(x, name, min_len)
    if np.any(np.diff(a) <= 0):
        raise MeasureError(f"{name}: not strictly increasing")
    return a


def read_wrdata(path, columns):
    """Read an ngspice `wrdata` file holding `columns` vectors (an int, or a sequence of names).

    ngspice writes a time column before every vector: t v1 t v2 ... (2*columns columns a row).
    The file must have no header (wr_vecnames unset). Blank lines are skipped. Returns
    (t, values) with values a tuple of `columns` arrays. The time columns must all agree and be
    strictly increasing; anything else raises MeasureError.
    """
    n = columns if isinstance(columns, int) else len(columns)
    if n < 1:
        raise MeasureError(f"columns: need at least one vector, got {columns!r}")
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as exc:
        raise MeasureError(f"{path}: cannot read ({exc.strerror})") from None
    rows = []
    for lineno, line in enumerate(lines, 1):
        tokens = line.split()
        if not tokens:
            continue
        if len(tokens) != 2 * n:
            raise MeasureError(f"{path}:{lineno}: {len(tokens)} columns, expected {2 * n}")
        try:
            rows.append([float(tok) for tok in tokens])
        except ValueError:
            raise MeasureError(f"{path}:{lineno}: non-numeric token in {line.strip()!r}") from None
    if not rows:
        raise MeasureError(f"{path}: no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: contains NaN or inf")
    t = data[:, 0]
    if not np.array_equal(data[:, 0::2], np.repeat(t[:, None], n, axis=1)):
        raise MeasureError(f"{path}: time columns disagree")
    t = _increasing(t, f"{path}: time", min_len=1)
    return t, tuple(data[:, 2 * k + 1] for k in range(n))


def crossings(t, v, level, edge="rise"):
    """Linearly interpolated times at which v crosses `level` on a rising or falling edge.

    A rising crossing is a step from v < level to v >= level, a falling one from v > level to
    v <= level. Returns an array (possibly empty).
    """
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', got {edge!r}")
    t = _increasing(t, "t", min_len=2)
    v = _finite_1d(v, "v", min_len=2)
    if v.size != t.size:
        raise MeasureError(f"t and v lengths differ ({t.size} vs {v.size})")
    if not np.isfinite(level):
        raise MeasureError("level is not finite")
    a, b = v[:-1], v[1:]
    hit = (a < level) & (b >= level) if edge == "rise" else (a > level) & (b <= level)
    i = np.nonzero(hit)[0]
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def frequency(edges):
    """Mean frequency (Hz) of successive same-direction edges: 1 / least-squares slope of time vs index."""
    e = _increasing(edges, "edges", min_len=3)
    period = np.polyfit(np.arange(e.size), e - e[0], 1)[0]
    return 1.0 / period


def count_cycles(edges, t0, t1):
    """Number of edges in the half-open window [t0, t1) (an int)."""
    e = _finite_1d(edges, "edges", min_len=0)
    return int(np.count_nonzero((e >= t0) & (e < t1)))


def cycles_between(edges, t0, t1):
    """Cycles elapsed between t0 and t1, with the phase interpolated linearly between successive edges.

    Both times must lie inside the span of the edges. Unlike count_cycles it does not depend on where an edge
    happens to fall against t0 and t1; rounded, it is the whole number of cycles in the window."""
    e = _increasing(edges, "edges", min_len=2)
    if not (e[0] <= t0 < t1 <= e[-1]):
        raise MeasureError(f"window [{t0}, {t1}] is not inside the edges' span [{e[0]}, {e[-1]}]")
    index = np.arange(e.size, dtype=float)
    return float(np.interp(t1, e, index) - np.interp(t0, e, index))


def _nearest(x, grid):
    """Index into the sorted array grid of the element nearest to each x (the earlier one on a tie)."""
    hi = np.clip(np.searchsorted(grid, x), 1, max(grid.size - 1, 1))
    lo = hi - 1
    return np.where((grid.size == 1) | (np.abs(x - grid[lo]) <= np.abs(x - grid[np.minimum(hi, grid.size - 1)])),
                    lo, hi)


def phase_errors(ref_edges, fb_edges):
    """Phase error (s) of feedback edges against reference edges: fb - ref, positive = fb late.

    Each reference edge is paired with its nearest feedback edge, and a pair is kept only when that
    reference edge is also the nearest one to the feedback edge (mutual nearest), so no feedback
    edge is ever paired with two reference edges. Returns the errors of the kept pairs in
    reference order; reference edges without their own feedback edge are left out.
    """
    ref = _increasing(ref_edges, "ref_edges")
    fb = _increasing(fb_edges, "fb_edges")

    j = _nearest(ref, fb)
    mutual = _nearest(fb[j], ref) == np.arange(ref.size)
    return fb[j[mutual]] - ref[mutual]


def correction_pct(e_start, e_end):
    """Share (%) of a phase offset removed: 100 * (e_start - e_end) / e_start.

    Positive = the offset shrank; an offset that grew gives a negative figure, one that changed
    sign past zero gives more than 100. e_start == 0 raises MeasureError.
    """
    if not (np.isfinite(e_start) and np.isfinite(e_end)):
        raise MeasureError("correction_pct: non-finite input")
    if e_start == 0:
        raise MeasureError("correction_pct: starting offset is zero")
    return 100.0 * (e_start - e_end) / e_start


def tie(edges, f=None):
    """Time interval error (s) of each edge against an ideal clock, best-fit phase removed.

    The ideal clock runs at the least-squares mean frequency of the edges, or at `f` when given;
    the returned errors have zero mean (positive = edge late).
    """
    e = _increasing(edges, "edges", min_len=3)
    k = np.arange(e.size)
    x = e - e[0]
    if f is None:
        return x - np.polyval(np.polyfit(k, x, 1), k)
    if not (np.isfinite(f) and f > 0):
        raise MeasureError(f"f must be a positive frequency, got {f!r}")
    r = x - k / f
    return r - r.mean()


def tie_pp(edges, f=None):
    """Peak-to-peak (s) of tie(edges, f)."""
    return float(np.ptp(tie(edges, f)))


def spur_dbc(edges, f_mod):
    """Reference spur (dBc) from the phase modulation of edge times at f_mod.

    Fits, by least squares, offset + linear (frequency and phase) + quadratic (slow settling
    trend) + sine and cosine at f_mod to the edge times against cycle index. The time amplitude A
    of the sinusoid gives the phase amplitude beta = 2*pi*f_out*A, and the narrow-band PM
    sideband is 20*log10(beta/2). The edges must span at least 3 periods of f_mod.
    """
    e = _increasing(edges, "edges", min_len=8)
    if not (np.isfinite(f_mod) and f_mod > 0):
        raise MeasureError(f"f_mod must be a positive frequency, got {f_mod!r}")
    span = e[-1] - e[0]
    if span * f_mod < 3:
        raise MeasureError(f"window {span:.3g} s spans {span * f_mod:.2f} periods of f_mod, need 3")
    k = np.arange(e.size)
    u = 2.0 * k / (e.size - 1) - 1.0
    w = 2 * np.pi * f_mod * (e - e[0])
    basis = np.column_stack([np.ones_like(u), u, u * u, np.sin(w), np.cos(w)])
    coef = np.linalg.lstsq(basis, e - e[0], rcond=None)[0]
    amplitude = np.hypot(coef[3], coef[4])
    beta = 2 * np.pi * frequency(e) * amplitude
    if beta == 0:
        return -np.inf
    return float(20 * np.log10(beta / 2))


def power_mw(t, i_supply, vdd, t0, t1):
    """Mean supply power (mW) over [t0, t1]: trapezoidal mean of vdd * i_supply.

    i_supply is the current the supply delivers into the circuit (positive when it powers it;
    note ngspice's i(vsource) is the opposite sign, so pass -i(vdd)). vdd is a scalar or an array
    on t. The window must lie within t and have t1 > t0, else MeasureError.
    """
    t = _increasing(t, "t", min_len=2)
    i = _finite_1d(i_supply, "i_supply", min_len=2)
    v = np.full(t.shape, vdd, dtype=float) if np.ndim(vdd) == 0 else np.asarray(vdd, dtype=float)
    v = _finite_1d(v, "vdd", min_len=2)
    if i.size != t.size or v.size != t.size:
        raise MeasureError("t, i_supply and vdd lengths differ")
    if not (np.isfinite(t0) and np.isfinite(t1)) or t1 <= t0 or t0 < t[0] or t1 > t[-1]:
        raise MeasureError(f"empty or out-of-range window [{t0!r}, {t1!r}] for data [{t[0]}, {t[-1]}]")
    inside = (t > t0) & (t < t1)
    tw = np.concatenate([[t0], t[inside], [t1]])
    p = np.interp(tw, t, v * i)
    return float(np.trapezoid(p, tw) / (t1 - t0) * 1e3)


def settling_time(t, f, f_final, tol_ppm, t_start):
    """Time (s) after t_start from which |f/f_final - 1| stays within tol_ppm.

    f is sampled at times t (e.g. per_cycle_frequency output). The settling instant is linearly
    interpolated between the last sample outside the band and the next one; 0.0 if every sample
    from t_start on is inside. Raises MeasureError("never settles") if the last sample is outside.
    """
    t = _increasing(t, "t", min_len=1)
    f = _finite_1d(f, "f", min_len=1)
    if f.size != t.size:
        raise MeasureError("t and f lengths differ")
    if not (np.isfinite(f_final) and f_final != 0 and np.isfinite(tol_ppm) and tol_ppm > 0):
        raise MeasureError("f_final must be nonzero and tol_ppm positive")
    keep = t >= t_start
    if not np.any(keep):
        raise MeasureError(f"no samples after t_start = {t_start!r}")
    t, err = t[keep], np.abs(f[keep] / f_final - 1.0) * 1e6
    out = np.nonzero(err > tol_ppm)[0]
    if out.size == 0:
        return 0.0
    j = out[-1]
    if j == t.size - 1:
        raise MeasureError("never settles")
    frac = (err[j] - tol_ppm) / (err[j] - err[j + 1])
    return float(t[j] + frac * (t[j + 1] - t[j]) - t_start)


def per_cycle_frequency(edges):
    """Frequency of each cycle, 1/diff(edges), with the cycle mid-times: returns (t_mid, f)."""
    e = _increasing(edges, "edges", min_len=2)
    return 0.5 * (e[:-1] + e[1:]), 1.0 / np.diff(e)


def worst(values, key=abs):
    """The value with the largest key(value) (largest magnitude by default); first one on a tie."""
    vals = list(values)
    if not vals:
        raise MeasureError("worst: no values")
    return max(vals, key=key)
