"""The runs behind the bench's figures: block decks, the loop's settling, hop and transistor runs.

Each function takes a tilehop.blocks.Corner and returns {figure: value}. Figures that a row judges keep the row's
name; the others are printed for the datasheet and the review table.
"""
import math
import time

import numpy as np

from tilehop import measure
from tilehop.blocks import (CODE_HOP, FREF, N_BASE, N_LOCK, bits, choose_band, kvco_at, mean_frequency,
                            per_reference_cycle, range_figures, read_settle, ring_f, ring_fit, ring_range,
                            settle_params, vctrl_for, window)

TRIM_MID = 32
F_LOCK = N_LOCK * FREF
F_BASE = N_BASE * FREF


# ---------------------------------------------------------------- the band of the hop pair
def find_band(c, f_target):
    """The band whose window centre lies nearest f_target (in log frequency), by bisection on the band code as
    band search does it; frequency rises with the code."""
    lo, hi = window(c)
    centre = (lo + hi) / 2
    cache = {}

    def f(band):
        if band not in cache:
            cache[band] = ring_f(c, band, centre)
        return cache[band]

    low, high = 0, 15
    while high - low > 1:
        mid = (low + high) // 2
        low, high = (mid, high) if f(mid) <= f_target else (low, mid)
    return min((low, high), key=lambda band: abs(math.log(f(band) / f_target)))


# ---------------------------------------------------------------- settling form
def settle_run(c, label, fit, band, code_a, code_b, n0, n1, vcinit, tpre, tstop, khop=1e9, tcode=1.0,
               phd0=-0.6, tref0=2e-9):
    """One run of benches/loop_settle.sp; returns its waveforms."""
    params = settle_params(fit, band, code_a, code_b, TRIM_MID, n0, n1, vcinit=vcinit, tpre=tpre, tstop=tstop,
                           khop=float(khop), tcode=tcode, phd0=phd0, tref0=tref0, vsum=fit["vsum"])
    _, folder = c.run("loop_settle.sp", label, **params)
    return read_settle(folder)


def lock_ppm(w, n, tstop):
    """Mean output frequency over the last 20 reference cycles against n times the reference, in ppm."""
    f = mean_frequency(w["t"], w["f"], tstop - 20 / FREF, tstop)
    return abs(f / (n * FREF) - 1) * 1e6, f


def phase_error_trace(w, vdd):
    """Phase error (s) at each reference edge; positive = fb late."""
    ref = measure.crossings(w["t"], w["ref"], vdd / 2, "rise")
    fb = measure.crossings(w["t"], w["fb"], vdd / 2, "rise")
    return measure.phase_errors(ref, fb)


def fitted_ring(c, band):
    """The fit of one band with the summing node's voltage at the window centre."""
    fit = ring_fit(c, band)
    lo, hi = window(c)
    found, _ = c.run("ring.sp", f"ring_b{band}_vsum", vc=(lo + hi) / 2, bit0=bits(band, 4)[0],
                     bit1=bits(band, 4)[1], bit2=bits(band, 4)[2], bit3=bits(band, 4)[3], iadd=0.0)
    fit["vsum"] = found["vidac"]
    return fit


def bench(c):
    """Bench loop: ring fit at this corner; settling run at 6 GHz and hop run side by side; transistor run."""
    figures = {}
    band = find_band(c, F_BASE)
    fit = fitted_ring(c, band)
    v_base = vctrl_for(fit, F_BASE)
    figures.update({"band": band, "kvco_ghz_per_v": kvco_at(fit, v_base) / 1e9, "ki_ghz_per_ma": fit["ki"] / 1e12,
                    "vctrl_base_v": v_base})

    # (a) settling run: 6 GHz (N 24, code 2), from the preset (pre high: vctrl and C1 at vpre) with a phase error.
    # Hop run: locked at 5.5 GHz (N 22, code 0) from the fitted lock voltage, then at divider cycle k_hop the
    # counter's ratio and the DAC's code move together (code set on the falling reference edge before that ld).
    # The hop run's divider starts at phase 0.49 so that its edge m comes about 40 ps after reference edge m - 1
    # (at 2 ns + (m - 1) / fref): the ld of divider cycle k_hop falls on reference edge k_hop - 1.
    settle_stop, k_hop, hop_stop = 320e-9, 40, 330e-9
    t_hop = 2e-9 + (k_hop - 1) / FREF
    runs = [dict(label="settle", code_a=CODE_HOP, code_b=CODE_HOP, n0=N_LOCK, n1=N_LOCK, vcinit=c.vdd / 2,
                 tpre=1.5e-9, tstop=settle_stop),
            dict(label="hop", code_a=0, code_b=CODE_HOP, n0=N_BASE, n1=N_LOCK, vcinit=v_base, tpre=0.1e-9,
                 tstop=hop_stop, khop=k_hop, tcode=t_hop - 0.5 / FREF, phd0=0.49)]
    start = time.time()
    settle, hop = c.each(lambda r: settle_run(c, fit=fit, band=band, **r), runs)
    figures["settling_form_run_s"] = time.time() - start

    ppm, f_end = lock_ppm(settle, N_LOCK, settle_stop)
    figures.update({"lock_ppm": ppm, "settle_f_ghz": f_end / 1e9, "vctrl_lock_v": float(settle["vctrl"][-1])})

    ends, fs = per_reference_cycle(hop, c.vdd, 0.0)
    before = fs[(ends > t_hop - 6 / FREF) & (ends <= t_hop)]
    figures["hop_from_ppm"] = abs(before.mean() / F_BASE - 1) * 1e6
    try:  # a figure without a row: a hop that has not settled by the run's end is said so, not made a failure
        figures["hop_200ppm_ns"] = measure.settling_time(ends, fs, F_LOCK, 200, t_hop) * 1e9
        figures["hop_settled"] = 1
    except measure.MeasureError:
        figures["hop_settled"] = 0
    i_before = float(np.mean(hop["idac"][(hop["t"] > t_hop - 8e-9) & (hop["t"] < t_hop - 1e-9)]))
    i_after = float(np.mean(hop["idac"][(hop["t"] > t_hop + 1e-9) & (hop["t"] < t_hop + 8e-9)]))
    figures["hop_step_err_pct"] = (fit["ki"] * (i_after - i_before) / (F_LOCK - F_BASE) - 1) * 100

    figures.update(transistor_stage(c, band, float(settle["vctrl"][-1]), float(settle["n1"][-1])))
    return figures


def dac_current(c, code, trim, band):
    """The DAC's output current (A) from benches/dac.sp, fed by the bias cell."""
    found, _ = c.run("dac.sp", f"dac_c{code}_t{trim}_b{band}", code=code, trim=trim, band=band)
    return found["idac_ua"] * 1e-6


def divides(c, f_ring):
    """Whether the prescaler divides f_ring by two and the counter divides f_ring / 2 by 6 and by 12."""
    presc, _ = c.run("presc.sp", f"presc_{f_ring / 1e9:.2f}", fin=f_ring / 1e9)
    ok = presc["div_ok"] == 1
    for p in (6, 12):
        count, _ = c.run("counter.sp", f"counter_p{p}_{f_ring / 2e9:.2f}", fin=f_ring / 2e9, pval=p)
        ok = ok and count["period_cycles"] == p
    return ok


def blocks(c):
    """Bench blocks: the range rows from the ring deck at every band and both ends of the window; the preset hold
    (R1); the DAC's ld-to-step delay (R3); the divider's margin over the ring's highest reachable frequency (R6)."""
    figures = range_figures(ring_range(c))
    found, _ = c.run("pre_hold.sp", "pre_hold")
    figures["pre_hold_mv"] = found["pre_hold_mv"]
    found, _ = c.run("dac_step.sp", "dac_step")
    figures["dac_ld_step_ps"] = found["ld_to_step_ps"]
    # R6: band 15, vctrl at the charge pump's clamp (taken as vdd - 0.10 V, above its measured level), full DAC code
    i_full = dac_current(c, 15, 63, 15)
    f_max = ring_f(c, 15, c.vdd - 0.10, i_full)
    figures["f_ring_max_ghz"] = f_max / 1e9
    tried = [5, 25]
    passed = [m for m, ok in zip(tried, c.each(lambda m: divides(c, f_max * (1 + m / 100)), tried)) if ok]
    # the margin is the largest tried margin at which both dividers still divide; none at all prints -100
    figures["div_margin_pct"] = max(passed) if passed and passed[0] == tried[0] else -100.0
    figures.update(supply_jitter(c))
    return figures


def supply_jitter(c):
    """Time interval error, peak to peak, of the output at 6 GHz with 5 mV peak of 100 MHz on the supply: the band of
    the 5.5/6.0 GHz pair, DAC code 2 at mid trim, vctrl held where the fitted ring with the DAC's measured current
    runs at 6 GHz. The edges after the first 2 ns (start-up) are used, three ripple periods and more."""
    band = find_band(c, F_BASE)
    fit = fitted_ring(c, band)
    i_code = dac_current(c, CODE_HOP, TRIM_MID, band)
    vc = vctrl_for(fit, F_LOCK - fit["ki"] * i_code)
    params = {f"bb{k}": v for k, v in enumerate(bits(band, 4))}
    _, folder = c.run("ring_supply.sp", "supply", vc=vc, **params)
    t, (out,) = measure.read_wrdata(folder / "supply.txt", 1)
    edges = measure.crossings(t, out, c.vdd / 2, "rise")
    edges = edges[edges > 2e-9]
    return {"supply_jitter_pp_ps": measure.tie_pp(edges) * 1e12, "supply_f_ghz": measure.frequency(edges) / 1e9,
            "supply_vctrl_v": vc}


def full(c, tstop=400e-9):
    """The whole transistor loop at 6 GHz from the preset (pre high for 1.5 ns: vctrl and C1 at vpre) with a phase
    error, for tstop; prints the lock figure over the last 20 reference cycles and the run time (outside CI)."""
    band = find_band(c, F_BASE)
    p = top_inputs(band)
    p.update(vcinit=c.vdd / 2, vc1init=c.vdd / 2, tpre=1.5e-9, tstop=tstop)
    start = time.time()
    _, folder = c.run("loop_tr.sp", "full", **p)
    t, (ref, fb, out, idd, vctrl, ld) = measure.read_wrdata(folder / "tr.txt", 6)
    edges = measure.crossings(t, out, c.vdd / 2, "rise")
    last = edges[edges >= tstop - 20 / FREF]
    return {"full_lock_ppm": abs(measure.frequency(last) / F_LOCK - 1) * 1e6, "full_run_s": time.time() - start}


# ---------------------------------------------------------------- transistor run
def top_inputs(band):
    """benches/loop_tr.sp's static inputs for the 6 GHz lock: band, DAC code 2, mid trim, P = 12."""
    p = {f"bb{k}": v for k, v in enumerate(bits(band, 4))}
    p.update({f"cc{k}": v for k, v in enumerate(bits(CODE_HOP, 4))})
    p.update({f"tt{k}": v for k, v in enumerate(bits(TRIM_MID, 6))})
    p.update({f"pp{k}": v for k, v in enumerate(bits(N_LOCK // 2, 4))})
    return p


OFFSET = 60e-12
T_HOLD = 0.85e-9


def transistor_stage(c, band, vcinit, vc1init):
    """(c) every block on transistors from the settling run's locked filter voltages, with a preset phase offset.

    The counter is released at T_HOLD; its first edge comes P prescaler cycles later. A first run without any
    reference edge finds that edge's time (the runs are deterministic); the second run puts its first reference
    edge OFFSET before it, so the divider starts OFFSET late, and goes on for ten reference cycles and a little."""
    p = top_inputs(band)
    p.update(vcinit=vcinit, vc1init=vc1init, thold=T_HOLD)
    start = time.time()
    _, folder = c.run("loop_tr.sp", "transistor_start", **p, tref0=1e-6, tstop=T_HOLD + 5.5e-9)
    t, (ref, fb, out, idd, vctrl, ld) = measure.read_wrdata(folder / "tr.txt", 6)
    fb_e = measure.crossings(t, fb, c.vdd / 2, "rise")
    fb_e = fb_e[fb_e > T_HOLD]
    if not len(fb_e):
        raise measure.MeasureError("the counter gave no edge within 5.5 ns of its release")
    tref0 = float(fb_e[0]) - OFFSET
    _, folder = c.run("loop_tr.sp", "transistor", **p, tref0=tref0, tstop=tref0 + 10.2 / FREF)
    figures = transistor_figures(folder, c.vdd, N_LOCK, T_HOLD)
    figures["transistor_run_s"] = time.time() - start
    return figures


def transistor_figures(folder, vdd, n, t_release):
    """Count, correction, spur and power of a transistor run, from its wrdata file.

    The first reference edge with a divider edge of its own after the counter's release opens the ten-cycle
    window: its phase error is the preset offset, and the error ten reference edges later is what is left of it.
    The output's cycles over the same window are its phase difference between the window's ends, interpolated
    between output edges and rounded to whole cycles (so that an output edge lying within a few ps of a reference
    edge does not make the count depend on the offset's correction); the spur is the 250 MHz phase modulation of the
    output's edges over the window (a quadratic settling trend removed); power is the mean over the window."""
    t, (ref, fb, out, idd, vctrl, ld) = measure.read_wrdata(folder / "tr.txt", 6)
    ref_e = measure.crossings(t, ref, vdd / 2, "rise")
    fb_e = measure.crossings(t, fb, vdd / 2, "rise")
    fb_e = fb_e[fb_e > t_release]
    out_e = measure.crossings(t, out, vdd / 2, "rise")
    first = ref_e[np.argmin(abs(ref_e - fb_e[0]))]
    window = ref_e[ref_e >= first - 1e-12]
    if len(window) < 11:
        raise measure.MeasureError(f"the run holds {len(window)} reference edges after the first divider edge, "
                                   "not the 11 that ten cycles need")
    t0, t10 = window[0], window[10]
    errors = measure.phase_errors(window[:11], fb_e)
    if len(errors) < 11:
        raise measure.MeasureError("a reference edge of the window has no divider edge of its own")
    cycles = measure.cycles_between(out_e, t0, t10)
    return {"tr_count_err": abs(round(cycles) - 10 * n),
            "tr_cycles": cycles,
            "tr_offset_start_ps": errors[0] * 1e12,
            "tr_offset_end_ps": errors[10] * 1e12,
            "tr_correction_pct": measure.correction_pct(errors[0], errors[10]),
            "spur_dbc": measure.spur_dbc(out_e[(out_e >= t0) & (out_e <= t10)], FREF),
            "power_mw": measure.power_mw(t, -idd, vdd, t0, t10),
            "tr_f_ghz": measure.frequency(out_e[(out_e >= t0) & (out_e <= t10)]) / 1e9}
