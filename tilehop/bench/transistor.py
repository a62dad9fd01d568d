"""The transistor run: every block on transistors (benches/loop_tr.sp on the analog top), started in lock with a
preset phase offset: count, correction, spur and power; and the whole transistor loop from the preset (outside CI)."""
import time

import numpy as np

from tilehop.measure import waveform
from tilehop.bench.common import (CODE_HOP, F_BASE, F_LOCK, FREF, N_LOCK, TRIM_MID, bits, dac_current, find_band,
                           ring_f, window)


# The whole transistor loop's run (make loop-full): the reference's first edge, the preset's end and the run's length.
FULL_TREF0 = 5e-9
FULL_TPRE = 1.5e-9
FULL_STOP = 400e-9


def full(c, band, tstop=FULL_STOP):
    """The whole transistor loop at 6 GHz from the preset (pre high for FULL_TPRE: vctrl and C1 at vpre) with the
    divider's phase as the counter's preset gives it, for tstop (outside CI). Returns the lock figure over the last 20
    reference cycles, the run's time, and the run's folder (its waveforms, for tilehop.bench.loop.full_bench)."""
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
    """benches/loop_tr.sp's static inputs for the 6 GHz lock: band, DAC code 2, mid trim, P = 12, no pre pulse."""
    p = {f"bb{k}": v for k, v in enumerate(bits(band, 4))}
    p["pre0"] = 0
    p.update({f"cc{k}": v for k, v in enumerate(bits(CODE_HOP, 4))})
    p.update({f"tt{k}": v for k, v in enumerate(bits(TRIM_MID, 6))})
    p.update({f"pp{k}": v for k, v in enumerate(bits(N_LOCK // 2, 4))})
    return p


OFFSET = 60e-12
T_HOLD = 2.35e-9
# The open-loop window of a transistor run: from T_OPEN to the first reference edge, while the PFD has seen no edge
# yet and vctrl holds on the filter: the ring at the start voltage with the top's own loads. From the ring run's state
# (ring_state) the output's frequency stays within about 100 ppm of the window's mean from 1 ns on at typ and at ss,
# -40 C, 0.665 V, and within 300 ppm at fast around the counter's release (0.5 ns means, open-loop runs of
# 2026-12-23); the kicked start it replaced fell about 6 % within 1 ns and then crept by 150 to 200 ppm a nanosecond
# through the window. A run counts as started in lock only when that window's mean output frequency lies within
# WINDOW_PPM of N times the reference; the start voltage is solved to SOLVE_PPM on the same top before the run.
T_OPEN = 3.0e-9
WINDOW_PPM = 50.0
# The solve's target is the run's own gate: the transistor run at the solved voltage reproduces that open-loop run's
# figure exactly (the same deck up to the first reference edge: tr_open_ppm equals tr_start_ppm in every run so far),
# so a stricter target bought a start some 30 ppm nearer (about 1 ps of phase over the ten cycles, against the 50 ps
# offset) for one or two more open-loop runs of the whole top, up to 15 minutes each under the sign-off's load.
SOLVE_PPM = WINDOW_PPM
# An open-loop run ends OPEN_RUN after the counter's release: its first edge comes 3.74 to 3.80 ns after it (P = 12
# prescaler cycles at 6 GHz and the counter's delay; fb0 6.09 to 6.15 ns at the three corners and both crossings from
# the ring's state, 2026-12-23; 3.86 to 3.92 ns from the kicked start), and the window ends 20 ps before that edge.
OPEN_RUN = 4.4e-9
# The first step from the guess takes its slope from the ring deck (bias cell's ib, the DAC's code-2 current at each
# voltage) at SOLVE_STEP_V either side of the guess, on whole millivolts because tilehop.bench.common.dac_current rounds
# there. At typ that slope was 2,525 ppm/mV against the top's own 2,523 between its open-loop runs at 0.332 and
# 0.336 V (2026-12-23), so one top run less than a first pair of them.
SOLVE_STEP_V = 2e-3
SOLVE_RUNS = 5
SOLVE_RESOLUTION_V = 2e-6   # a secant step to within this of a voltage already run can tell nothing new


def open_loop_ppm(t, out, vdd, t0, t1, n):
    """Mean output frequency over [t0, t1] against n times the reference, in ppm (signed), and the edges used."""
    edges = waveform.crossings(t, out, vdd / 2, "rise")
    edges = edges[(edges >= t0) & (edges <= t1)]
    if len(edges) < 10:
        raise waveform.MeasureError(f"{len(edges)} output edges in the open-loop window [{t0}, {t1}], fewer than 10")
    return (waveform.frequency(edges) / (n * FREF) - 1) * 1e6, len(edges)


# The top's start: the ring's nodes (RING_NODES) at an instant of a ring run at the start voltage (ring_state), the
# latches at their held states, the filter at the start voltage, every other node from the operating point. The top's
# own operating point from a zero guess is not found at ss, -40 C, 0.665 V whichever kick holds the ring (Newton runs
# to NaN on every node), and elsewhere it was found or not by the kick alone (the design failures).
RING_NODES = ("osc", "n1", "n2", "n3", "r1", "r2", "r3", "vr", "cb10", "cb11", "cb12", "cb13", "cb20", "cb21", "cb22",
              "cb23", "cb30", "cb31", "cb32", "cb33")
RING_STATE_STOP = 2.5e-9


def ring_state(c, band, v, code=CODE_HOP):
    """The ring's node voltages for the top's .ic (deck parameters ring_NODE): benches/ring_state.sp at band and
    control voltage v with the bias cell's ib (bias deck) and the DAC's current at code and mid trim at v, started
    from its supply ramp; taken where osc is high (state_at_osc_high)."""
    found, _ = c.run("bias.sp", "bias")
    i_dac = dac_current(c, code, TRIM_MID, v)
    b = bits(band, 4)
    _, folder = c.run("ring_state.sp", f"ring_state_b{band}_c{code}_v{v:.4f}", vc=v, iadd=i_dac,
                      ibias=found["ib_ua"] * 1e-6, bit0=b[0], bit1=b[1], bit2=b[2], bit3=b[3], tstop=RING_STATE_STOP)
    t, values = waveform.read_wrdata(folder / "state.txt", len(RING_NODES))
    return state_at_osc_high(t, values, c.vdd)


def state_at_osc_high(t, values, vdd):
    """{ring_NODE: volts} at the middle of the last whole high half-cycle of osc (values[0]), each node interpolated
    there. The prescaler's .ic in benches/loop_tr.sp (q3 low, its clock low) assumes osc high. MeasureError unless
    osc swings rail to rail with three rising edges or more."""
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
    """The analog top with the loop open (no reference edge; the counter released at T_HOLD) from vctrl = v on both
    filter nodes and the ring at state (ring_state): the open-loop ppm against N_LOCK times the reference and the
    counter's first edge."""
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
    """The ring deck's frequency slope at v, in ppm of N_LOCK times the reference per volt: benches/ring.sp with the
    bias cell's ib and the DAC's code-2 current, SOLVE_STEP_V either side of v rounded to the millivolt."""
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
    """The control voltage at which the transistor top runs at N_LOCK times the reference: an open-loop run at
    v_guess, a Newton step with the ring deck's slope (deck_slope), then secant steps on the two runs nearest the
    target until one lies within SOLVE_PPM (the transistor run's own gate), at most SOLVE_RUNS steps; a step onto a
    voltage already run ends the search. Then the nearest run if it lies within WINDOW_PPM, else MeasureError.
    Returns that run's result with the ring's state (ring_state, at v_guess, for every run) and every run's result."""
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
            break   # the runs' time-step noise (tens of ppm) is as large as what is left: take the nearest below
        tried.append(start_run(c, band, v, f"start_{v:.6f}", state))
    # at fast the open-loop figure repeated only within about 100 ppm between runs some 10 to 40 uV apart (time-step
    # noise on the edges of a 3 ns window, with the kicked start), so the secant may end without reaching SOLVE_PPM,
    # or step back onto a voltage already run (typ, doubled-wire view, 2026-12-21): then the nearest run, if it lies
    # within WINDOW_PPM (the transistor run holds its own open-loop window to that bound again)
    best = min(tried, key=lambda r: abs(r["ppm"]))
    if abs(best["ppm"]) <= WINDOW_PPM:
        return {**best, "state": state}, tried
    raise waveform.MeasureError(f"no start voltage within {WINDOW_PPM} ppm after {len(tried)} open-loop runs: "
                               + ", ".join(f"{r['v']:.5f} V {r['ppm']:+.1f} ppm" for r in tried))


def transistor_stage(c, band, v_guess):
    """(c) every block on transistors, started in lock with a preset phase offset: the start voltage solved on the
    transistor top itself (solve_start, from v_guess), then the transistor run from it (transistor_run)."""
    start = time.time()
    solved = solve_start(c, band, v_guess)
    return transistor_run(c, band, solved, time.time() - start)


def transistor_run(c, band, solved, solve_s):
    """The transistor run from solve_start's result: both filter nodes at the solved voltage; the counter released at
    T_HOLD, its first edge P prescaler cycles later (as the open-loop run at that voltage found it; the runs are
    deterministic); the first reference edge OFFSET before that edge, so the divider starts OFFSET late; ten
    reference cycles and a little."""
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
    """Count, correction, spur and power of a transistor run, from its wrdata file (see run_figures)."""
    t, (ref, fb, out, idd, vctrl, ld) = waveform.read_wrdata(folder / "tr.txt", 6)
    return run_figures(t, ref, fb, out, idd, vdd, n, t_release, t_ref0)


def run_figures(t, ref, fb, out, idd, vdd, n, t_release, t_ref0):
    """Count, correction, spur and power of a transistor run, refused unless the run started in lock.

    In lock: the open-loop window (T_OPEN to 10 ps before the first reference edge at t_ref0) has its mean output
    frequency within WINDOW_PPM of n times the reference, and the ten-cycle window's mean lies within WINDOW_PPM plus
    what removing twice the preset offset can move it (a run that pulls in moves far more); either miss raises
    MeasureError with the figure, so that the bench fails rather than printing the figures.

    The first reference edge with a divider edge of its own after the counter's release opens the ten-cycle
    window: its phase error is the preset offset, and the error ten reference edges later is what is left of it.
    The output's cycles over the same window are its phase difference between the window's ends, interpolated
    between output edges and rounded to whole cycles (so that an output edge lying within a few ps of a reference
    edge does not make the count depend on the offset's correction); the spur is the 250 MHz phase modulation of the
    output's edges over the window (a quadratic settling trend removed); power is the mean over the window."""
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


# band count (second design review, case S1)
COUNT_P = 6
COUNT_CYCLES = 4


def band_count(c, band):
    """benches/band_count.sp at one band: pre high holds the PFD and the filter at vpre, hold releases the counter
    (P = COUNT_P, DAC code 0) and fb is counted over COUNT_CYCLES reference cycles. Prints the whole rising edges of
    fb in the window, the count the ring bench predicts at the run's vpre (ring_f at that voltage, ideal bias), the
    count the run's own output predicts (its cycles over N), and vctrl's largest distance from vpre in the window."""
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
    """fb's whole rising edges over the first COUNT_CYCLES reference cycles, the output's cycles over n in the same
    window, vctrl's largest distance from vpre there (mV) and the mean vpre."""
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
