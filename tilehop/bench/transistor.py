"""The transistor run: every block on transistors (benches/loop_tr.sp on the analog top), started in lock with a
preset phase offset: count, correction, spur and power; and the whole transistor loop from the preset (outside CI)."""
import time

import numpy as np

from tilehop.measure import waveform
from tilehop.bench.common import (CODE_HOP, F_BASE, F_LOCK, FREF, N_LOCK, TRIM_MID, bits, dac_current, find_band,
                           ring_f, window)


# whole transistor loop (outside CI)
FULL_TREF0 = 5e-9
FULL_TPRE = 1.5e-9
FULL_STOP = 400e-9


def full(c, band, tstop=FULL_STOP):
    """The whole transistor loop at 6 GHz from the preset, vctrl and C1 held at vpre for FULL_TPRE. Returns the lock
    error over the last 20 reference cycles and the run's time, and the run's folder."""
    p = top_inputs(band)
    p.update(ring_state(c, band, c.vdd / 2))
    p.update(vcinit=c.vdd / 2, vc1init=c.vdd / 2, pre0=1, tpre=FULL_TPRE, tref0=FULL_TREF0, tstop=tstop)
    start = time.time()
    _, folder = c.run("loop_tr.sp", "full", **p)
    t, (ref, fb, out, idd, vctrl, ld) = waveform.read_wrdata(folder / "tr.txt", 6)
    edges = waveform.crossings(t, out, c.vdd / 2, "rise")
    last = edges[edges >= tstop - 20 / FREF]
    return {"full_lock_ppm": abs(waveform.frequency(last) / F_LOCK - 1) * 1e6,
            "full_run_s": time.time() - start}, folder


# transistor run
def top_inputs(band):
    """Static inputs of loop_tr.sp for the 6 GHz lock: band, DAC code 2, mid trim, P = 12, no pre pulse."""
    p = {f"bb{k}": v for k, v in enumerate(bits(band, 4))}
    p["pre0"] = 0
    p.update({f"cc{k}": v for k, v in enumerate(bits(CODE_HOP, 4))})
    p.update({f"tt{k}": v for k, v in enumerate(bits(TRIM_MID, 6))})
    p.update({f"pp{k}": v for k, v in enumerate(bits(N_LOCK // 2, 4))})
    return p


OFFSET = 60e-12
T_HOLD = 2.35e-9
# open-loop window
# A run counts as started in lock only when the mean output frequency from T_OPEN to the first reference edge lies
# within WINDOW_PPM of N times the reference. The PFD has seen no edge there, so vctrl holds on the filter. From the
# ring's state the frequency is within about 100 ppm of the window's mean from 1 ns on (300 ppm at fast).
T_OPEN = 3.0e-9
WINDOW_PPM = 50.0
# The solve's target is the run's own gate. The transistor run is the same deck up to the first reference edge, so it
# reproduces the open-loop figure, and a stricter target costs one or two more open-loop runs of the whole top.
SOLVE_PPM = WINDOW_PPM
# An open-loop run ends OPEN_RUN after the counter's release. The counter's first edge comes 3.74 to 3.80 ns after
# the release at the three corners (open-loop runs of 2026-12-23).
OPEN_RUN = 4.4e-9
# The first step takes its slope from the ring deck, on whole millivolts because dac_current rounds there. At typ it
# was within 0.1 % of the top's own slope (2026-12-23), which saves a run of the whole top.
SOLVE_STEP_V = 2e-3
SOLVE_RUNS = 5
SOLVE_RESOLUTION_V = 2e-6   # a step closer than this to a voltage already run tells nothing new


def open_loop_ppm(t, out, vdd, t0, t1, n):
    """Signed ppm of the mean output frequency over [t0, t1] from n times the reference, and the edges used."""
    edges = waveform.crossings(t, out, vdd / 2, "rise")
    edges = edges[(edges >= t0) & (edges <= t1)]
    if len(edges) < 10:
        raise waveform.MeasureError(f"{len(edges)} output edges in the open-loop window [{t0}, {t1}], fewer than 10")
    return (waveform.frequency(edges) / (n * FREF) - 1) * 1e6, len(edges)


# top's start
# The ring's nodes are set from an instant of a ring run at the start voltage, because the top's own operating point
# from a zero guess is not found at ss, -40 C, 0.665 V (Newton runs to NaN on every node).
RING_NODES = ("osc", "n1", "n2", "n3", "r1", "r2", "r3", "vr", "cb10", "cb11", "cb12", "cb13", "cb20", "cb21", "cb22",
              "cb23", "cb30", "cb31", "cb32", "cb33")
RING_STATE_STOP = 2.5e-9


def ring_state(c, band, v, code=CODE_HOP):
    """The ring's node voltages {ring_NODE: volts} for the top's .ic, from a ring run at band and control voltage v
    with the bias cell's ib and the DAC's current at code."""
    found, _ = c.run("bias.sp", "bias")
    i_dac = dac_current(c, code, TRIM_MID, v)
    b = bits(band, 4)
    _, folder = c.run("ring_state.sp", f"ring_state_b{band}_c{code}_v{v:.4f}", vc=v, iadd=i_dac,
                      ibias=found["ib_ua"] * 1e-6, bit0=b[0], bit1=b[1], bit2=b[2], bit3=b[3], tstop=RING_STATE_STOP)
    t, values = waveform.read_wrdata(folder / "state.txt", len(RING_NODES))
    return state_at_osc_high(t, values, c.vdd)


def state_at_osc_high(t, values, vdd):
    """{ring_NODE: volts} at the middle of the last whole high half-cycle of osc (values[0]).

    osc must be high because the prescaler's .ic in loop_tr.sp assumes it. Raises MeasureError unless osc swings rail
    to rail with three rising edges or more."""
    osc = values[0]
    if np.ptp(osc) < 0.8 * vdd:
        raise waveform.MeasureError(f"the ring's state run swings osc by {np.ptp(osc):.3f} V, not rail to rail")
    rises = waveform.crossings(t, osc, vdd / 2, "rise")
    falls = waveform.crossings(t, osc, vdd / 2, "fall")
    if len(rises) < 3:
        raise waveform.MeasureError(f"{len(rises)} rising edges of osc in the ring's state run, fewer than 3")
    highs = [(r, falls[falls > r][0]) for r in rises if np.any(falls > r)]
    if not highs:
        raise waveform.MeasureError("no whole high half-cycle of osc in the ring's state run")
    at = sum(highs[-1]) / 2
    return {f"ring_{name}": float(np.interp(at, t, column)) for name, column in zip(RING_NODES, values)}


def start_run(c, band, v, label, state):
    """One open-loop run of the analog top from vctrl = v and the ring at state, the counter released at T_HOLD.
    Returns v, the open-loop ppm and the counter's first edge."""
    p = top_inputs(band)
    p.update(state)
    p.update(vcinit=v, vc1init=v, thold=T_HOLD)
    _, folder = c.run("loop_tr.sp", label, **p, tref0=1e-6, tstop=T_HOLD + OPEN_RUN)
    t, (ref, fb, out, idd, vctrl, ld) = waveform.read_wrdata(folder / "tr.txt", 6)
    fb_e = waveform.crossings(t, fb, c.vdd / 2, "rise")
    fb_e = fb_e[fb_e > T_HOLD]
    if not len(fb_e):
        raise waveform.MeasureError(f"the counter gave no edge within {OPEN_RUN * 1e9:.1f} ns of its release")
    # the window ends before the counter's first edge, whose DN pulse (no reference edge) pulls vctrl down
    ppm, _ = open_loop_ppm(t, out, c.vdd, T_OPEN, float(fb_e[0]) - 20e-12, N_LOCK)
    return {"v": float(v), "ppm": ppm, "fb0": float(fb_e[0])}


def deck_slope(c, band, v):
    """The ring deck's slope at v in ppm of N_LOCK times the reference per volt, over SOLVE_STEP_V either side."""
    found, _ = c.run("bias.sp", "bias")
    ib = found["ib_ua"] * 1e-6
    centre = round(v, 3)
    f = []
    for u in (centre - SOLVE_STEP_V, centre + SOLVE_STEP_V):
        u = round(u, 3)
        b = bits(band, 4)
        got, _ = c.run("ring.sp", f"slope_b{band}_v{u:.3f}", vc=u, iadd=dac_current(c, CODE_HOP, TRIM_MID, u),
                       ibias=ib, bit0=b[0], bit1=b[1], bit2=b[2], bit3=b[3])
        f.append(got["f_ghz"] * 1e9)
    if f[1] <= f[0]:
        raise waveform.MeasureError(f"the ring deck runs no faster at {centre + SOLVE_STEP_V:.3f} V than at "
                                   f"{centre - SOLVE_STEP_V:.3f} V")
    return (f[1] - f[0]) / (N_LOCK * FREF) * 1e6 / (2 * SOLVE_STEP_V)


def solve_start(c, band, v_guess):
    """The control voltage at which the transistor top runs at N_LOCK times the reference, by a Newton step from
    v_guess and then secant steps on open-loop runs. Returns the chosen run with the ring's state, and every run.
    Raises MeasureError where no run lies within WINDOW_PPM."""
    lo, hi = window(c)
    state = ring_state(c, band, v_guess)
    slope = deck_slope(c, band, v_guess)
    tried = [start_run(c, band, v_guess, f"start_{v_guess:.4f}", state)]
    for _ in range(SOLVE_RUNS):
        best = [r for r in tried if abs(r["ppm"]) <= SOLVE_PPM]
        if best:
            return {**best[0], "state": state}, tried
        if len(tried) == 1:
            v = tried[0]["v"] - tried[0]["ppm"] / slope
        else:
            a, b = sorted(tried, key=lambda r: abs(r["ppm"]))[:2]
            if a["ppm"] == b["ppm"]:
                raise waveform.MeasureError("the open-loop runs gave the same frequency at two control voltages")
            v = a["v"] - a["ppm"] * (b["v"] - a["v"]) / (b["ppm"] - a["ppm"])
        if not lo <= v <= hi:
            raise waveform.MeasureError(f"the start voltage {v:.4f} V lies outside the control window")
        if min(abs(v - r["v"]) for r in tried) < SOLVE_RESOLUTION_V:
            break   # what is left is within the time-step noise
        tried.append(start_run(c, band, v, f"start_{v:.6f}", state))
    # Time-step noise moves the open-loop figure by up to about 100 ppm at fast, so the secant can end short of
    # SOLVE_PPM. The nearest run is then taken if it lies within WINDOW_PPM, the transistor run's own bound.
    best = min(tried, key=lambda r: abs(r["ppm"]))
    if abs(best["ppm"]) <= WINDOW_PPM:
        return {**best, "state": state}, tried
    raise waveform.MeasureError(f"no start voltage within {WINDOW_PPM} ppm after {len(tried)} open-loop runs: "
                               + ", ".join(f"{r['v']:.5f} V {r['ppm']:+.1f} ppm" for r in tried))


def transistor_stage(c, band, v_guess):
    """The transistor run's figures, its start voltage first solved on the transistor top from v_guess."""
    start = time.time()
    solved = solve_start(c, band, v_guess)
    return transistor_run(c, band, solved, time.time() - start)


def transistor_run(c, band, solved, solve_s):
    """The transistor run from solve_start's result over ten reference cycles, the first reference edge placed
    OFFSET before the counter's first edge. The runs are deterministic, so that edge is where the open-loop run
    found it."""
    found, tried = solved
    figures = {"tr_start_v": found["v"], "tr_start_ppm": found["ppm"], "tr_start_runs": len(tried),
               "tr_start_run_s": solve_s}
    p = top_inputs(band)
    p.update(found["state"])
    p.update(vcinit=found["v"], vc1init=found["v"], thold=T_HOLD)
    tref0 = found["fb0"] - OFFSET
    start = time.time()
    _, folder = c.run("loop_tr.sp", "transistor", **p, tref0=tref0, tstop=tref0 + 10.2 / FREF)
    figures.update(transistor_figures(folder, c.vdd, N_LOCK, T_HOLD, tref0))
    figures["transistor_run_s"] = time.time() - start
    return figures


def transistor_figures(folder, vdd, n, t_release, t_ref0):
    """run_figures from a transistor run's folder."""
    t, (ref, fb, out, idd, vctrl, ld) = waveform.read_wrdata(folder / "tr.txt", 6)
    return run_figures(t, ref, fb, out, idd, vdd, n, t_release, t_ref0)


def run_figures(t, ref, fb, out, idd, vdd, n, t_release, t_ref0):
    """Count, correction, spur and power of a transistor run over ten reference cycles.

    Raises MeasureError unless the run started in lock: the open-loop window within WINDOW_PPM, and the ten-cycle
    mean within WINDOW_PPM plus what removing twice the preset offset can move it. The output's cycles are
    interpolated between edges and rounded, so an output edge a few ps from a reference edge does not make the count
    depend on the offset's correction."""
    open_ppm, _ = open_loop_ppm(t, out, vdd, T_OPEN, t_ref0 - 10e-12, n)
    if abs(open_ppm) > WINDOW_PPM:
        raise waveform.MeasureError(f"not started in lock: the open-loop window runs {open_ppm:+.1f} ppm from "
                                   f"{n} x fref (bound {WINDOW_PPM:.0f} ppm); count, correction, spur and power "
                                   "refused")
    ref_e = waveform.crossings(t, ref, vdd / 2, "rise")
    fb_e = waveform.crossings(t, fb, vdd / 2, "rise")
    fb_e = fb_e[fb_e > t_release]
    out_e = waveform.crossings(t, out, vdd / 2, "rise")
    if not len(fb_e):
        raise waveform.MeasureError("the counter gave no edge after its release")
    first = ref_e[np.argmin(abs(ref_e - fb_e[0]))]
    window = ref_e[ref_e >= first - 1e-12]
    if len(window) < 11:
        raise waveform.MeasureError(f"the run holds {len(window)} reference edges after the first divider edge, "
                                   "not the 11 that ten cycles need")
    t0, t10 = window[0], window[10]
    errors = waveform.phase_errors(window[:11], fb_e)
    if len(errors) < 11:
        raise waveform.MeasureError("a reference edge of the window has no divider edge of its own")
    cycles = waveform.cycles_between(out_e, t0, t10)
    window_ppm = (cycles / (10 * n) - 1) * 1e6
    allowance = WINDOW_PPM + 2 * abs(errors[0]) / (t10 - t0) * 1e6
    if abs(window_ppm) > allowance:
        raise waveform.MeasureError(f"not in lock over the ten cycles: their mean output frequency runs "
                                   f"{window_ppm:+.0f} ppm from {n} x fref, beyond the {allowance:.0f} ppm that the "
                                   "preset offset's removal explains; count, correction, spur and power refused")
    return {"tr_open_ppm": open_ppm,
            "tr_window_ppm": window_ppm,
            "tr_count_err": abs(round(cycles) - 10 * n),
            "tr_cycles": cycles,
            "tr_offset_start_ps": errors[0] * 1e12,
            "tr_offset_end_ps": errors[10] * 1e12,
            "tr_correction_pct": waveform.correction_pct(errors[0], errors[10]),
            "spur_dbc": waveform.spur_dbc(out_e[(out_e >= t0) & (out_e <= t10)], FREF),
            "power_mw": waveform.power_mw(t, -idd, vdd, t0, t10),
            "tr_f_ghz": waveform.frequency(out_e[(out_e >= t0) & (out_e <= t10)]) / 1e9}


# band count (the second design review, S1)
COUNT_P = 6
COUNT_CYCLES = 4


def band_count(c, band):
    """The divider's count over COUNT_CYCLES reference cycles with the filter held at vpre, against the counts the
    ring bench and the run's own output predict, and vctrl's largest distance from vpre."""
    p = {f"bb{k}": v for k, v in enumerate(bits(band, 4))}
    p.update({f"tt{k}": v for k, v in enumerate(bits(TRIM_MID, 6))})
    p.update({f"pp{k}": v for k, v in enumerate(bits(COUNT_P, 4))})
    p.update(ring_state(c, band, c.vdd / 2, code=0))
    tref0 = 4e-9
    start = time.time()
    _, folder = c.run("band_count.sp", f"band_count_b{band}", **p, thold=1e-9, tref0=tref0,
                      tstop=tref0 + (COUNT_CYCLES + 0.1) / FREF)
    took = time.time() - start
    t, (ref, fb, out, vctrl, vpre) = waveform.read_wrdata(folder / "count.txt", 5)
    figures = count_figures(t, ref, fb, out, vctrl, vpre, c.vdd, 2 * COUNT_P)
    figures["band_count_expected"] = (ring_f(c, band, round(figures["band_vpre_v"], 4)) * COUNT_CYCLES / FREF
                                      / (2 * COUNT_P))
    figures["band_count_run_s"] = took
    return figures


def count_figures(t, ref, fb, out, vctrl, vpre, vdd, n):
    """fb's whole rising edges over the first COUNT_CYCLES reference cycles, the output's cycles over n, vctrl's
    largest distance from vpre (mV) and the mean vpre."""
    ref_e = waveform.crossings(t, ref, vdd / 2, "rise")
    if len(ref_e) < COUNT_CYCLES + 1:
        raise waveform.MeasureError(f"{len(ref_e)} reference edges, not the {COUNT_CYCLES + 1} the window needs")
    t0, t1 = ref_e[0], ref_e[COUNT_CYCLES]
    fb_e = waveform.crossings(t, fb, vdd / 2, "rise")
    out_e = waveform.crossings(t, out, vdd / 2, "rise")
    keep = (t >= t0) & (t <= t1)
    return {"band_count": waveform.count_cycles(fb_e, t0, t1),
            "band_count_out": waveform.cycles_between(out_e, t0, t1) / n,
            "band_vctrl_dist_mv": float(np.max(np.abs(vctrl[keep] - vpre[keep]))) * 1e3,
            "band_vpre_v": float(np.mean(vpre[keep]))}
