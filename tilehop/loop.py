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
    """Bench loop: ring fit at this corner, settling run at 6 GHz, hop run, transistor run."""
    figures = {}
    band = find_band(c, F_BASE)
    fit = fitted_ring(c, band)
    v_base = vctrl_for(fit, F_BASE)
    figures.update({"band": band, "kvco_ghz_per_v": kvco_at(fit, v_base) / 1e9, "ki_ghz_per_ma": fit["ki"] / 1e12,
                    "vctrl_base_v": v_base})

    # (a) settling run at 6 GHz from the preset (pre high: vctrl and the integrating node at vpre) with a phase error
    tstop = 800e-9
    start = time.time()
    w = settle_run(c, "settle", fit, band, CODE_HOP, CODE_HOP, N_LOCK, N_LOCK, vcinit=c.vdd / 2, tpre=1.5e-9,
                   tstop=tstop)
    ppm, f_end = lock_ppm(w, N_LOCK, tstop)
    figures.update({"lock_ppm": ppm, "settle_f_ghz": f_end / 1e9, "settle_run_s": time.time() - start,
                    "vctrl_lock_v": float(w["vctrl"][-1])})
    return figures


def blocks(c):
    """Bench blocks: the range rows from the ring deck at every band and both ends of the window."""
    table = ring_range(c)
    figures = range_figures(table)
    return figures


def full(c):
    """The whole transistor loop from a preset phase error (outside CI)."""
    raise RuntimeError("the whole transistor loop deck is not written yet")


# ---------------------------------------------------------------- transistor run
def transistor_figures(folder, vdd, n, t_release):
    """Count, correction, spur and power of a transistor run, from its wrdata file.

    The first reference edge with a divider edge of its own after the counter's release opens the ten-cycle
    window: its phase error is the preset offset, and the error ten reference edges later is what is left of it.
    The output's cycles are counted over the same window; the spur is the 250 MHz phase modulation of the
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
    cycles = measure.count_cycles(out_e, t0, t10)
    return {"tr_count_err": abs(cycles - 10 * n),
            "tr_cycles": cycles,
            "tr_offset_start_ps": errors[0] * 1e12,
            "tr_offset_end_ps": errors[10] * 1e12,
            "tr_correction_pct": measure.correction_pct(errors[0], errors[10]),
            "spur_dbc": measure.spur_dbc(out_e[(out_e >= t0) & (out_e <= t10)], FREF),
            "power_mw": measure.power_mw(t, -idd, vdd, t0, t10),
            "tr_f_ghz": measure.frequency(out_e[(out_e >= t0) & (out_e <= t10)]) / 1e9}
