"""The runs behind the bench's figures: block decks, the loop's settling, hop and transistor runs.

Each function takes a tilehop.bench.Corner and returns {figure: value}. Figures that a row judges keep the row's
name; the others are printed for the datasheet and the review table.
"""
import time

import numpy as np

from tilehop import measure, supply, transistor
from tilehop.bench import (CODE_HOP, F_BASE, F_LOCK, FREF, N_BASE, N_LOCK, TRIM_MID, dac_current, divides,
                           find_band, fitted_ring, kvco_at, mean_frequency, per_reference_cycle, range_figures,
                           read_settle, ring_f, ring_range, settle_params, vctrl_for)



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

    figures.update(transistor.transistor_stage(c, band, float(settle["vctrl"][-1]), float(settle["n1"][-1])))
    return figures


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
    figures.update(supply.supply_jitter(c))
    return figures
