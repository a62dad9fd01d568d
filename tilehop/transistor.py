"""The transistor run: every block on transistors (benches/loop_tr.sp on the analog top), started in lock with a
preset phase offset: count, correction, spur and power; and the whole transistor loop from the preset (outside CI)."""
import time

import numpy as np

from tilehop import measure
from tilehop.bench import CODE_HOP, F_BASE, F_LOCK, FREF, N_LOCK, TRIM_MID, bits, find_band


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
