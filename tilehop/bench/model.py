"""Bench model: the model's parameters at one corner, in the design's view and in the doubled-wire view, and the rows
that the model makes from them."""
import sys
import time

import numpy as np

from tilehop.measure import waveform
from tilehop.model import pll
from tilehop.model.filter import lf_values
from tilehop.bench.common import (FREF, TRIM_MID, WIRE2, command, dac_current, dac_reference, find_band, fitted_ring,
                           per_reference_cycle, phase_error_trace, read_settle, ring_f, settle_params, vctrl_for, window)

F_LOW, F_HIGH = 4.5e9, 5.0e9          # the hop pair of the hop row
P_LOW, P_HIGH = 9, 10                  # N 18 <-> 20
CODE_HIGH = 2
HOP_PPM = 200.0
PAIRS_P_LOW = range(6, 12)             # every adjacent pair: lower channel P 6 .. 11 (3.0/3.5 to 5.5/6.0 GHz)
REACH_DOWN = 28                        # band search's REACH_DOWN and REACH_UP at their defaults, in counts of 64
REACH_UP = 8
NOT_SETTLED_NS = 1000.0                # hop_settle_all's figure for a pair with no hop: the model run's length
DAC_TRIMS = [0, 16, 32, 48, 63]        # trims measured before calibration; the trims it visits are added
FSTEP = 0.005                          # the reference frequency step of the freq-step run, share of fref
FSTEP_AFTER = 150e-9                   # the loop (fc 9 to 13 MHz) settles within about 100 ns, and a longer
                                       # settled tail only lowers the RMS difference the row reads


class ModelError(RuntimeError):
    """A parameter could not be measured or a model run did not give its figure."""


# measurement helpers
def step_delay(edges, t_step, before, after):
    """Equivalent delay of a frequency step after t_step, where lines of edge time against edge index fitted in the
    steady windows before and after cross. Returns (delay, f_before, f_after)."""
    e = np.asarray(edges, float)
    k = np.arange(e.size)
    fits, halves = [], []
    for lo, hi in (before, after):
        keep = np.nonzero((e >= lo) & (e <= hi))[0]
        if keep.size < 8:
            raise waveform.MeasureError(f"step_delay: {keep.size} edges in [{lo}, {hi}], need 8")
        fits.append(np.polyfit(k[keep], e[keep], 1))
        mid = keep.size // 2
        halves.append([np.polyfit(k[part], e[part], 1)[0] for part in (keep[:mid], keep[mid:])])
    (t0, a0), (t1, a1) = fits
    if abs(t0 - t1) < 1e-3 * t0:
        raise waveform.MeasureError("step_delay: the frequency did not step")
    for (first, second), (lo, hi) in zip(halves, (before, after)):
        # steady: halves' periods within 5 % of the step
        if abs(first - second) > 0.05 * abs(t0 - t1):
            raise waveform.MeasureError(f"step_delay: the frequency is not steady in [{lo}, {hi}]")
    k_cross = (a1 - a0) / (t0 - t1)
    return float(a0 + t0 * k_cross - t_step), 1 / t0, 1 / t1


def latch_offset(results):
    """The early latch's offset (s) from {fb delay: early}: the middle of the single 0 to 1 bracket and its half
    width."""
    dts = sorted(results)
    flips = [(a, b) for a, b in zip(dts, dts[1:]) if results[a] != results[b]]
    if len(flips) != 1 or results[flips[0][0]] != 0:
        raise waveform.MeasureError(f"latch_offset: no single 0 -> 1 switch in {results}")
    a, b = flips[0]
    return (a + b) / 2, (b - a) / 2


def ld_freq_run(c, band, vc, trim, trim2):
    """(ld-to-frequency delay, bias-line time constant, f before, f after the code step) from ld_freq.sp."""
    # ld at 5 ns because the ring's mean frequency drifts for a few ns after its kick. The first 2 ns after each
    # step are left out of the fits, well past the step's lag of about 0.3 ns.
    tld, settle = 5e-9, 2e-9
    ttrim = tld + 6e-9
    tstop = ttrim + 6e-9
    _, folder = c.run("ld_freq.sp", f"ld_freq_b{band}", vc=vc, band=band, trim=trim, trim2=trim2, tld=tld,
                      ttrim=ttrim, tstop=tstop)
    t, (osc, ld, _) = waveform.read_wrdata(folder / "ld_freq.txt", 3)
    half = c.vdd / 2
    edges = waveform.crossings(t, osc, half, "rise")
    lds = waveform.crossings(t, ld, half, "rise")
    if lds.size != 2:
        raise waveform.MeasureError(f"ld_freq: {lds.size} ld edges, expected 2")
    t_ld, t_trim = lds[1], ttrim + 7.5e-12
    # fit windows
    delay, f0, f1 = step_delay(edges, t_ld, (t_ld - 2e-9, t_ld), (t_ld + settle, ttrim))
    tau, _, _ = step_delay(edges, t_trim, (t_ld + settle, ttrim), (ttrim + settle, t[-1]))
    return delay, tau, f0, f1


def pfd_run(c, dt_ps):
    found, _ = c.run("pfd.sp", f"pfd_dt{dt_ps:+.1f}", dt_ps=dt_ps, tstop_ns=10)
    return found


# parameter measurement
def measure_params(c, f_low=F_LOW, band=None, fit=None, all_bands=False, log=print):
    """The model's parameters at corner c for the band of the hop pair; returns (Params, extra figures). With
    all_bands, every other band's ring is measured too."""
    start = time.time()
    if band is None:
        band = find_band(c, f_low)
    if fit is None:
        fit = fitted_ring(c, band)
    lo, hi = window(c)
    v_low = vctrl_for(fit, f_low)
    # PFD latch bracketed in two rounds
    pfd = {}
    first = [-3.0, 3.0]
    # DAC at the lower channel's lock voltage, its reference over the window
    ir_v = sorted({round(v, 3) for v in (lo, (lo + hi) / 2, hi, v_low)})
    # ld-to-frequency run first, the longest
    jobs = [("ldf", v_low)] + [("pfd", dt) for dt in first]
    jobs += [("dac", code, trim) for trim in DAC_TRIMS for code in (0, 2)] + [("cp", v_low)] + [("ir", v) for v in ir_v]

    def work(job):
        if job[0] == "pfd":
            return pfd_run(c, job[1])
        if job[0] == "dac":
            return dac_current(c, job[1], job[2], v_low)
        if job[0] == "ir":
            return dac_reference(c, job[1])
        if job[0] == "cp":
            found, _ = c.run("cp.sp", f"cp_v{job[1]:.3f}", vc=job[1])
            return found
        return ld_freq_run(c, band, job[1], TRIM_MID, TRIM_MID + 8)

    results = dict(zip(jobs, c.each(work, jobs)))
    for dt in first:
        pfd[dt] = results[("pfd", dt)]
    early = {dt: int(f["early"]) for dt, f in pfd.items()}
    if early[-3.0] == early[3.0]:
        second = [-12.0, 12.0]
    else:
        second = [-1.0, 1.0]
    for dt, found in zip(second, c.each(lambda dt: pfd_run(c, dt), second)):
        pfd[dt] = found
        early[dt] = int(found["early"])
    offset_ps, resolution_ps = latch_offset(early)
    reset_ps = float(np.mean([f["reset_ps"] for f in pfd.values()]))
    cp = results[("cp", v_low)]
    t_ld, tau, f_a, f_b = results[("ldf", v_low)]
    dac = {(code, trim): results[("dac", code, trim)] for trim in DAC_TRIMS for code in (0, 2)}
    # Take ki from the DAC's own code-2 step rather than the fit, because the fit's ideal 40 uA at the window centre
    # does not hold for the DAC's current at the lock voltage. Both are printed.
    ring_fit = {k: fit[k] for k in pll.RING_KEYS}
    ring_fit["ki"] = (f_b - f_a) / (dac[(2, TRIM_MID)] - dac[(0, TRIM_MID)])
    ring = {band: ring_fit}
    if all_bands:
        ring.update(band_table(c, band, ring_fit))
    p = pll.Params(corner=c.name, fref=FREF, vdd=c.vdd, vlo=lo, vhi=hi, vpre=c.vdd / 2,
                     icp_up=cp["i_up_ua"] * 1e-6, icp_dn=cp["i_dn_ua"] * 1e-6, t_reset=reset_ps * 1e-12,
                     latch_offset=offset_ps * 1e-12, t_ld_freq=t_ld, tau_dac=max(tau, 1e-12), ring=ring,
                     dac_band=band, dac_trims=list(DAC_TRIMS), dac_i0=[dac[(0, t)] for t in DAC_TRIMS],
                     dac_i2=[dac[(2, t)] for t in DAC_TRIMS], dac_vc=round(v_low, 3), ir_v=ir_v,
                     ir_a=[results[("ir", v)] for v in ir_v], **lf_values(c.name))
    extra = {"band": band, "vctrl_4g5_v": v_low, "latch_offset_ps": offset_ps, "latch_resolution_ps": resolution_ps,
             "t_reset_ps": reset_ps, "ld_to_freq_ps": t_ld * 1e12, "tau_dac_ps": tau * 1e12,
             "ldf_step_mhz": (f_b - f_a) / 1e6, "ldf_f_ghz": f_a / 1e9, "ki_fit_ghz_per_ma": fit["ki"] / 1e12,
             "ki_dac_ghz_per_ma": ring_fit["ki"] / 1e12,
             "dac_code2_t32_ua": dac[(2, TRIM_MID)] * 1e6}
    # trim reach (the design review, L12)
    step = {t: dac[(2, t)] - dac[(0, t)] for t in DAC_TRIMS}
    extra["trim_reach_low"] = step[0] / step[TRIM_MID]
    extra["trim_reach_high"] = step[63] / step[TRIM_MID]
    # trims that calibration visits, measured once
    visited = sorted(set(calibrate(p, band)[1]) - set(p.dac_trims))
    if visited:
        pairs = [(code, trim) for trim in visited for code in (0, 2)]
        currents = dict(zip(pairs, c.each(lambda ct: dac_current(c, ct[0], ct[1], v_low), pairs)))
        trims = sorted(set(p.dac_trims) | set(visited))
        table = {**{(code, t): v for (code, t), v in dac.items()}, **currents}
        p.dac_trims = trims
        p.dac_i0 = [table[(0, t)] for t in trims]
        p.dac_i2 = [table[(2, t)] for t in trims]
    extra["dac_trims_measured"] = len(p.dac_trims)
    extra["param_run_s"] = time.time() - start
    p = pll.Params.from_dict(p.to_dict(), all_bands=all_bands)
    return p, extra


def band_table(c, band_fitted, fit_fitted):
    """Ring fits of every other band through the window's ends and centre. Each ki is scaled from the fitted band's
    by the ratio of centre frequencies, because both go as 1 / C(b)."""
    lo, hi = window(c)
    mid = (lo + hi) / 2
    points = [(band, v) for band in range(16) if band != band_fitted for v in (lo, mid, hi)]
    fs = dict(zip(points, c.each(lambda pt: ring_f(c, pt[0], pt[1]), points)))
    r = fit_fitted
    f_fitted_mid = r["f0"] + r["k1"] * (mid - r["v0"]) + r["k2"] * (mid - r["v0"]) ** 2
    table = {}
    for band in range(16):
        if band == band_fitted:
            continue
        k2, k1, f0 = np.polyfit([lo - mid, 0.0, hi - mid], [fs[(band, lo)], fs[(band, mid)], fs[(band, hi)]], 2)
        table[band] = {"f0": float(f0), "v0": mid, "k1": float(k1), "k2": float(k2),
                       "ki": fit_fitted["ki"] * float(f0) / f_fitted_mid}
    return table


# calibration and the hop on the Tile
def locked_tile(p, band, trim, p_ratio, code=0, seed=1, cycles=60):
    """A Tile locked at p_ratio (N = 2 p_ratio) and code, started at the fitted lock voltage and run for cycles."""
    tile = pll.Tile(p, seed=seed, band=band, trim=trim)
    lp = tile.loop
    n = 2 * p_ratio
    v = p.v_lock(band, n * p.fref, p.i_zero(trim))
    for _ in range(3):   # the DAC's current follows vctrl
        v = p.v_lock(band, n * p.fref, p.i_zero(trim) + code * p.i_lsb(trim, v))
    lp.set_pre(0)
    lp.hold = 0
    tile._held = False
    lp.n = lp.n_next = n
    lp.code_reg = lp.code_next = lp.code_eff = code
    lp.x[:] = [v, v, 0.0, p.i_lsb(trim)]
    lp.x[2] = n - 1e-6   # first fb edge just after the first reference edge
    for _ in range(cycles):
        tile.cycle(band=band, code=code, trim=trim, p=p_ratio)
    return tile


def code_high(p_low):
    """The upper channel's DAC code for the pair with lower channel P = p_low, as tilehop_hop_seq sets it. The code
    goes as about 18 / p_low, which keeps each pair's calibrated trim inside its reach (0.52 to 1.44 of mid)."""
    return 3 if p_low < 8 else 2


def band_counts(p, band, p_low, trim=TRIM_MID):
    """Band search's unrounded counts of fb over 64 reference cycles at vpre, for the lower and the upper
    channel."""
    v = p.vpre
    lo = p.ring_f(band, v, p.i_zero(trim)) / (2 * p_low * p.fref)
    hi = p.ring_f(band, v, p.i_zero(trim) + code_high(p_low) * p.i_lsb(trim, v)) / (2 * (p_low + 1) * p.fref)
    return 64 * lo, 64 * hi


def band_pick(p, p_low, reach_down=REACH_DOWN, reach_up=REACH_UP, trim=TRIM_MID):
    """tilehop_band_search's choice on the model's ring; returns (band, failed, {band: (lower count, upper count)}).

    A binary search MSB first gives b, and b or b + 1 wins by the smaller worse |count - 64|. The search fails
    unless the winner's lower count lies within 64 - reach_up to 64 + reach_down. The logic compares the whole
    count it reads, the model the unrounded one."""
    b = 0
    for bit in (3, 2, 1, 0):
        if band_counts(p, b | (1 << bit), p_low, trim)[0] <= 64:
            b |= 1 << bit
    counts = {c: band_counts(p, c, p_low, trim) for c in ([b] if b == 15 else [b, b + 1])}
    score = {c: max(abs(lo - 64), abs(hi - 64)) for c, (lo, hi) in counts.items()}
    band = min(counts, key=lambda c: (score[c], c))
    lo = counts[band][0]
    return band, not 64 - reach_up <= lo <= 64 + reach_down, counts


def hop_score(tile, band, trim, k=8, wait=40, p_low=P_LOW):
    """Early counts over the k cycles after the up hop minus those after the down hop. Positive means the DAC's step
    is short of the channel."""
    counts = []
    for p_ratio, code in ((p_low + 1, code_high(p_low)), (p_low, 0)):
        n = 0
        for j in range(k + wait):
            r = tile.cycle(band=band, code=code, trim=trim, p=p_ratio)
            if 1 <= j <= k:
                n += r.early
        counts.append(n)
    return counts[0] - counts[1]


def calibrate(p, band, seed=1, p_low=P_LOW, with_fail=False):
    """A stand-in for tilehop_gain_cal on the Tile: successive approximation on trim by hop_score, then the trim of
    least |hop_score| within 2 codes. The logic keeps the approximation's result unless the check two codes away
    contradicts it, so it can end a code lower. Returns (trim, trims visited), and with with_fail also whether the
    trim ends at an end of its range with the step still off, which the logic flags as cal_fail."""
    trim = 0
    visited = []
    tile = locked_tile(p, band, TRIM_MID, p_low, seed=seed)
    for bit in range(5, -1, -1):
        trial = trim | (1 << bit)
        visited.append(trial)
        if hop_score(tile, band, trial, p_low=p_low) > 0:
            trim = trial
    checks = [t for t in range(trim - 2, trim + 3) if 0 <= t <= 63]
    scores = {t: hop_score(tile, band, t, p_low=p_low) for t in checks}
    visited += checks
    best = min(checks, key=lambda t: (abs(scores[t]), abs(t - trim)))
    if not with_fail:
        return best, visited
    failed = (best == 63 and scores[63] > 0) or (best == 0 and scores[0] < 0)
    return best, visited, failed


def hop_settle(p, band, trim, up=True, cycles_after=250, seed=1, p_low=P_LOW):
    """One hop on a locked Tile, up or down within the pair. Returns (settling time to 200 ppm from the ld that takes
    the new ratio, cycle ends, mean frequencies)."""
    hi = code_high(p_low)
    p_from, c_from, p_to, c_to = (p_low, 0, p_low + 1, hi) if up else (p_low + 1, hi, p_low, 0)
    tile = locked_tile(p, band, trim, p_from, code=c_from, seed=seed, cycles=80)
    lp = tile.loop
    ends, fs = [], []
    n_fb = len(lp.fb_times)
    last = (lp.t, lp.phase())
    for _ in range(cycles_after):
        tile.cycle(band=band, code=c_to, trim=trim, p=p_to)
        now = (lp.t, lp.phase())
        ends.append(now[0])
        fs.append((now[1] - last[1]) / (now[0] - last[0]))
        last = now
    t_hop = lp.fb_times[n_fb]
    ends, fs = np.array(ends), np.array(fs)
    return waveform.settling_time(ends, fs, 2 * p_to * p.fref, HOP_PPM, t_hop), ends, fs


# preset lock, as the loop bench's settling run
LOCK_STOP = 480e-9
LOCK_TPRE = 1.5e-9
LOCK_PHD0 = -0.6       # share of a reference cycle
LOCK_TREF0 = 2e-9


def preset_lock(p, band, trim, n=2 * P_HIGH, code=CODE_HIGH):
    """The model locking from the preset as the settling run does; returns (lock error in ppm over the last 20
    reference cycles, mean frequency in Hz)."""
    refs = LOCK_TREF0 + np.arange(int((LOCK_STOP - LOCK_TREF0) * FREF) + 1) / FREF
    _, ends, fs = pll.run_edges(p, band, trim, code, n, p.vpre, (1 + LOCK_PHD0) * n, refs, LOCK_STOP,
                                  pre_until=LOCK_TPRE + 10e-12)
    last = ends >= LOCK_STOP - 20 / FREF - 1e-12
    if last.sum() < 19:
        raise ModelError(f"the preset lock gave {int(last.sum())} reference cycles in its last 20")
    f = float(np.mean(fs[last]))
    return abs(f / (n * FREF) - 1) * 1e6, f


def hop_figures(p, band):
    """fc, phase margin, the calibrated trim, the hop both ways and the preset lock at the pair's upper channel."""
    v = p.v_lock(band, F_LOW, p.i_zero(TRIM_MID))
    fc, pm = p.margins(band, v, 2 * P_LOW)
    trim, visited = calibrate(p, band)
    up, _, _ = hop_settle(p, band, trim, up=True)
    down, _, _ = hop_settle(p, band, trim, up=False)
    step_err = (p.fit(band)["ki"] * CODE_HIGH * p.i_lsb(trim, v) / (F_HIGH - F_LOW) - 1) * 100
    lock, _ = preset_lock(p, band, trim)
    return {"fc_mhz": fc / 1e6, "pm_deg": pm, "hop_trim": trim, "hop_trims_visited": len(set(visited)),
            "hop_step_err_trimmed_pct": step_err, "hop_settle_up_ns": up * 1e9, "hop_settle_down_ns": down * 1e9,
            "hop_settle_ns": max(up, down) * 1e9, "model_lock_ppm": lock}


def pair_hops(p, p_low):
    """One adjacent pair as the logic runs it: band search, calibration, then the hop up and down. A pair that fails
    has no hop and its times are NOT_SETTLED_NS. vlock is nan where the band's fit never reaches the channel."""
    band, failed, counts = band_pick(p, p_low)
    try:
        vlock = p.v_lock(band, 2 * p_low * p.fref, p.i_zero(TRIM_MID))
    except pll.ParamsError:
        vlock = float("nan")
    out = {"band": band, "count_lo": counts[band][0], "failed": "band search" if failed else None, "trim": -1,
           "up_ns": NOT_SETTLED_NS, "down_ns": NOT_SETTLED_NS, "vlock": vlock}
    if failed:
        return out
    trim, _, cal_failed = calibrate(p, band, p_low=p_low, with_fail=True)
    out["trim"] = trim
    if cal_failed:
        out["failed"] = "calibration"
        return out
    for direction in ("up", "down"):
        t, _, _ = hop_settle(p, band, trim, up=direction == "up", p_low=p_low)
        out[f"{direction}_ns"] = t * 1e9
    return out


def worst_hop(pairs):
    """(time ns, p_low, direction) of the worst hop over every pair, the first met on a tie."""
    worst = None
    for p_low in sorted(pairs):
        for direction in ("up", "down"):
            t = pairs[p_low][f"{direction}_ns"]
            if worst is None or t > worst[0]:
                worst = (t, p_low, direction)
    if worst is None:
        raise ModelError("worst_hop: no pairs")
    return worst


def all_pairs_figures(p, log=print):
    """Row hop_settle_all: every adjacent pair both ways on the model with every band's ring, with each pair's band,
    trim, settling, count and lock voltage."""
    pairs = {p_low: pair_hops(p, p_low) for p_low in PAIRS_P_LOW}
    t, p_low, direction = worst_hop(pairs)
    out = {"hop_settle_all_ns": t, "hop_settle_all_from_ghz": 2 * p_low * p.fref / 1e9,
           "hop_settle_all_up": 1 if direction == "up" else -1,
           "hop_settle_all_failed_pairs": sum(1 for r in pairs.values() if r["failed"])}
    inside = [min(r["vlock"] - p.vlo, p.vhi - r["vlock"]) for r in pairs.values()
              if not r["failed"] and np.isfinite(r["vlock"])]
    out["hop_settle_all_window_mv"] = min(inside) * 1e3 if inside else -1000.0
    for p_low, r in pairs.items():
        tag = f"pair_{int(round(2 * p_low * p.fref / 1e8)):02d}"      # pair_30 .. pair_55
        out[f"{tag}_band"] = r["band"]
        out[f"{tag}_trim"] = r["trim"]
        out[f"{tag}_settle_ns"] = max(r["up_ns"], r["down_ns"])
        out[f"{tag}_count_lo"] = r["count_lo"]
        out[f"{tag}_vlock_mv"] = r["vlock"] * 1e3 if np.isfinite(r["vlock"]) else -1000.0
        if r["failed"]:
            log(f"hop_settle_all: the {2 * p_low * p.fref / 1e9:.1f}/{2 * (p_low + 1) * p.fref / 1e9:.1f} GHz pair "
                f"fails in {r['failed']} (band {r['band']}, lower count {r['count_lo']:.1f} of 64, trim {r['trim']}): "
                f"no hop, counted as {NOT_SETTLED_NS:.0f} ns")
    return out


def blocks_rows(c, all_pairs=False):
    """The model's parameters at this corner and its hop row, and with all_pairs also row hop_settle_all."""
    start = time.time()
    p, extra = measure_params(c, all_bands=all_pairs)
    out = {f"model_{k}": v for k, v in extra.items()}
    t0 = time.time()
    out.update(hop_figures(p, extra["band"]))
    out["model_run_s"] = time.time() - t0
    if all_pairs:
        t0 = time.time()
        out.update(all_pairs_figures(p, log=c.log.append))
        out["model_all_pairs_s"] = time.time() - t0
    out["model_bench_s"] = time.time() - start
    return out


def view_rows(c, name, view, all_pairs=False):
    """blocks_rows in a view, in c.folder/name. It shares c's RunMemo, so decks without the view's wire run once for
    both views."""
    s = c.in_view(view, c.folder / name)
    try:
        return blocks_rows(s, all_pairs=all_pairs)
    finally:
        c.log.extend(s.log)


def bench_rows(c):
    """Bench model: hop_settle_all in the design's view, then the hop and the preset lock in the doubled-wire view,
    prefixed wire2_. The views run one after the other so that the second reuses the first's runs."""
    out = view_rows(c, "design", None, all_pairs=True)
    out.update({f"wire2_{k}": v for k, v in view_rows(c, "wire2", WIRE2).items()})
    return out


# loop rows
def ref_edges(t0, fref, t_stop, fstep=0.0, t_fstep=None):
    """Rising reference edges of loop_settle.sp's source: phase fref (t - t0) + fref fstep (t - t_fstep)+."""
    edges, k = [], 0
    while True:
        t = t0 + k / fref
        if t_fstep is not None and t > t_fstep:
            phase_at_step = fref * (t_fstep - t0)
            t = t_fstep + (k - phase_at_step) / (fref * (1 + fstep))
        if t >= t_stop:
            return np.array(edges)
        edges.append(t)
        k += 1


def loop_params(c, fit, band, vc):
    """Parameters for the loop rows' band from the settling runs' fit. No code or trim moves in these runs, so
    t_ld_freq is 0 and tau_dac 1 ps."""
    lo, hi = window(c)
    ir_v = sorted({round(v, 3) for v in (lo, (lo + hi) / 2, hi, vc)})
    jobs = [("cp",), ("pfd",)] + [("dac", code, trim) for trim in (0, 32, 63) for code in (0, 2)]
    jobs += [("ir", v) for v in ir_v]

    def work(job):
        if job[0] == "cp":
            return c.run("cp.sp", f"cp_v{vc:.3f}", vc=vc)[0]
        if job[0] == "pfd":
            return pfd_run(c, 5.0)
        if job[0] == "ir":
            return dac_reference(c, job[1])
        return dac_current(c, job[1], job[2], vc)

    res = dict(zip(jobs, [work(j) for j in jobs]))
    return pll.Params(corner=c.name, fref=FREF, vdd=c.vdd, vlo=lo, vhi=hi, vpre=c.vdd / 2,
                        icp_up=res[("cp",)]["i_up_ua"] * 1e-6, icp_dn=res[("cp",)]["i_dn_ua"] * 1e-6,
                        t_reset=res[("pfd",)]["reset_ps"] * 1e-12, latch_offset=0.0, t_ld_freq=0.0, tau_dac=1e-12,
                        ring={band: {k: fit[k] for k in pll.RING_KEYS}}, dac_band=band, dac_trims=[0, 32, 63],
                        dac_i0=[res[("dac", 0, t)] for t in (0, 32, 63)],
                        dac_i2=[res[("dac", 2, t)] for t in (0, 32, 63)], dac_vc=round(vc, 3), ir_v=ir_v,
                        ir_a=[res[("ir", v)] for v in ir_v], **lf_values(c.name))


def phase_step_compare(p, band, settle, vdd, n=24, code=2, phd0=-0.6, tpre=1.5e-9, tref0=2e-9):
    """The model from the settling run's start against the run's phase error at its reference edges. Returns (RMS
    error % of the first error, run errors, model errors)."""
    run_err = phase_error_trace(settle, vdd)
    refs = waveform.crossings(settle["t"], settle["ref"], vdd / 2, "rise")
    if run_err.size != refs.size:
        raise waveform.MeasureError(f"settling run: {refs.size - run_err.size} reference edges without their fb edge")
    t_stop = float(settle["t"][-1])
    lp, _, _ = pll.run_edges(p, band, TRIM_MID, code, n, vdd / 2, (1 + phd0) * n, refs, t_stop,
                               pre_until=tpre + 10e-12)
    model_err = dict(lp.errors)
    pairs = [(e, model_err[t]) for t, e in zip(refs, run_err) if t in model_err]
    if len(pairs) < refs.size - 1:
        raise ModelError(f"model paired {len(pairs)} of {refs.size} reference edges")
    run, mod = np.array(pairs).T
    return float(np.sqrt(np.mean((mod - run) ** 2)) / abs(run[0]) * 100), run, mod


def start_phase(p, band, t_fb, vdd, n=24, code=2, tpre=1.5e-9, span=(-2.0, 0.0), tol=1e-13):
    """The divider's start phase phd0 at which the model's first divider edge falls at t_fb, by bisection over
    span."""
    def first(phd0):
        lp, _, _ = pll.run_edges(p, band, TRIM_MID, code, n, vdd / 2, (1 + phd0) * n, [], t_fb + 2 / FREF,
                                   pre_until=tpre + 10e-12)
        return lp.fb_times[0] if lp.fb_times else np.inf
    lo, hi = span
    if not first(hi) <= t_fb <= first(lo):
        raise waveform.MeasureError(f"the first divider edge {t_fb * 1e9:.3f} ns lies outside the model's "
                                   f"{first(hi) * 1e9:.3f} to {first(lo) * 1e9:.3f} ns over phd0 {lo} to {hi}")
    while True:
        mid = (lo + hi) / 2
        t = first(mid)
        if abs(t - t_fb) <= tol or hi - lo < 1e-12:
            return mid
        lo, hi = (mid, hi) if t > t_fb else (lo, mid)


def freq_step_run(c, fit, band, vc, n, t_fstep, t_stop):
    params = settle_params(fit, band, 0, 0, TRIM_MID, n, n, vcinit=vc, tpre=1e-12, tstop=t_stop, khop=1e9,
                           tcode=1.0, phd0=-(2e-9 + 10e-12) * FREF, tref0=2e-9, fstep=FSTEP,
                           tfstep=t_fstep)
    _, folder = c.run("loop_settle.sp", "freq_step", **params)
    return read_settle(folder)


def freq_step_compare(p, band, w, vdd, vc, n, t_fstep):
    """Output frequency a reference cycle of the run and of the model, as a share of the step. Returns (RMS
    difference % of the step, ends, run share, model share)."""
    ends_run, f_run = per_reference_cycle(w, vdd, 0.0)
    refs = waveform.crossings(w["t"], w["ref"], vdd / 2, "rise")
    phd0 = -(2e-9 + 10e-12) * FREF             # fb on the first reference edge
    _, ends_m, f_m = pll.run_edges(p, band, TRIM_MID, 0, n, vc, (1 + phd0) * n, refs, float(w["t"][-1]))
    target = n * FREF
    keep = ends_run > t_fstep + 1 / FREF
    share_run = (f_run[keep] / target - 1) / FSTEP
    model_at = dict(zip(np.round(ends_m * 1e15), f_m))
    share_m = np.array([(model_at[round(t * 1e15)] / target - 1) / FSTEP for t in ends_run[keep]])
    return float(np.sqrt(np.mean((share_m - share_run) ** 2)) * 100), ends_run[keep], share_run, share_m


def freq_step_setup(fit):
    """The frequency-step run's (n, vctrl, step time, stop time) at 5.5 GHz and code 0.

    The step falls 12.25 reference cycles after the first edge, away from both edges, because a step on a falling
    edge stopped the run at fast."""
    n = 22
    vc = vctrl_for(fit, n * FREF)
    t_fstep = 2e-9 + 12.25 / FREF
    return n, vc, t_fstep, t_fstep + FSTEP_AFTER


def loop_rows(c, figures, settle, fit, band, w=None):
    """Bench loop's model rows: the model against the settling run and the frequency-step run (made here unless w
    is given)."""
    start = time.time()
    n, vc, t_fstep, t_stop = freq_step_setup(fit)
    if w is None:
        w, p = c.each(lambda j: freq_step_run(c, fit, band, vc, n, t_fstep, t_stop) if j == "fstep"
                      else loop_params(c, fit, band, vc), ["fstep", "params"])
    else:
        p = loop_params(c, fit, band, vc)
    out = {}
    err, run, _ = phase_step_compare(p, band, settle, c.vdd)
    out["phase_step_err_pct"] = err
    out["phase_step_e0_ps"] = run[0] * 1e12
    ferr, _, share_run, share_m = freq_step_compare(p, band, w, c.vdd, vc, n, t_fstep)
    out["freq_step_err_pct"] = ferr
    out["freq_step_pct_of_fref"] = FSTEP * 100
    out["freq_step_peak_run"] = float(share_run.max())
    out["freq_step_peak_model"] = float(share_m.max())
    fc, pm = p.margins(band, vc, n)
    out.update({"model_fc_mhz_5g5": fc / 1e6, "model_pm_deg_5g5": pm, "model_loop_rows_s": time.time() - start})
    return out


def main():
    return command(__doc__, "model", bench_rows)


if __name__ == "__main__":
    sys.exit(main())
