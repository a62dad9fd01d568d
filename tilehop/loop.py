"""The runs behind the bench's figures: block decks; the loop's settling, frequency-step and transistor runs.

Each function takes a tilehop.bench.Corner and returns {figure: value}. Figures that a row judges keep the row's
name; the others are printed for the datasheet and the review table.
"""
import sys
import time

from tilehop import measure, mismatch, modelbench, supply, transistor
from tilehop.bench import (CODE_HOP, F_BASE, F_LOCK, FREF, N_LOCK, TRIM_MID, dac_current, divides, find_band,
                           fitted_ring, kvco_at, mean_frequency, range_figures, read_settle, ring_f, ring_range,
                           settle_params, vctrl_for)

def part(c, name, run):
    """run as one part of a bench: where it fails (a refused or failed measurement, a failed simulation), the bench
    goes on without that part's figures, so that the other parts' figures are still printed for the record; the
    failure is said on stderr and as a comment line of the bench's output, and the bench exits non-zero at its end
    (tilehop.blocks), so the sign-off takes the bench as failed."""
    def guarded():
        try:
            return run()
        except (ValueError, RuntimeError) as error:  # MeasureError, ParamsError; SimulationFailed, ModelError
            c.log.append(f"PART FAILED: {name}: {error}")
            print(f"[{c.name}] part failed: {name}: {error}", file=sys.stderr, flush=True)
            return {}
    return guarded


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
    """Bench loop: ring fit at this corner; then side by side the transistor chain (start voltage solved on the
    transistor top, then the transistor run), the settling run from the preset, the frequency-step run, and the band
    count; last the model against the settling and frequency-step runs."""
    figures = {}
    band = find_band(c, F_BASE)
    fit = fitted_ring(c, band)
    v_base = vctrl_for(fit, F_BASE)
    figures.update({"band": band, "kvco_ghz_per_v": kvco_at(fit, v_base) / 1e9, "ki_ghz_per_ma": fit["ki"] / 1e12,
                    "vctrl_base_v": v_base})

    # (a) settling run: 6 GHz (N 24, code 2), from the preset (pre high: vctrl and C1 at vpre) with a phase error.
    # It lasts 480 ns: from the preset the slow loop rings (damping about 0.7, natural frequency about 2.8 MHz where
    # Kvco is lowest) and its mean over the last 20 reference cycles fell below 20 ppm only after about 360 ns
    # (slow, run by hand: 45.6 ppm at 320 ns, 19.0 at 400, 4.3 at 480, 0.5 at 640).
    settle_stop = 480e-9
    # (c) the transistor run's start voltage is solved on the transistor top itself (the ring fit the settling run
    # locks with is taken with an ideal bias current: at slow the transistor ring ran 1.4 % above it), from the
    # fit's voltage for 6 GHz with the DAC's code-2 current. The chain goes first: it is the longest.
    guess = vctrl_for(fit, F_LOCK - fit["ki"] * dac_current(c, CODE_HOP, TRIM_MID, band))
    figures["tr_start_guess_v"] = guess
    n, vc, t_fstep, t_stop = modelbench.freq_step_setup(fit)
    start = time.time()

    jobs = [part(c, "transistor run", lambda: transistor.transistor_stage(c, band, guess)),
            lambda: settle_run(c, "settle", fit, band, CODE_HOP, CODE_HOP, N_LOCK, N_LOCK, c.vdd / 2, 1.5e-9,
                               settle_stop),
            lambda: modelbench.freq_step_run(c, fit, band, vc, n, t_fstep, t_stop),
            # second design review, case S1: fb counted with pre high and the counter released
            part(c, "band count", lambda: transistor.band_count(c, band))]
    tr, settle, fstep, counted = c.each(lambda run: run(), jobs)
    figures["loop_runs_s"] = time.time() - start

    ppm, f_end = lock_ppm(settle, N_LOCK, settle_stop)
    figures.update({"lock_ppm": ppm, "settle_f_ghz": f_end / 1e9, "vctrl_lock_v": float(settle["vctrl"][-1])})
    figures.update(tr)
    figures.update(counted)
    # the model against the settling run (phase step) and the frequency-step run (rows model_phase_step and
    # model_freq_step)
    figures.update(modelbench.loop_rows(c, figures, settle, fit, band, w=fstep))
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
    figures.update(part(c, "supply ripple", lambda: supply.supply_jitter(c))())
    # rows gain_error and gain_error_untrimmed (8 mismatch seeds)
    figures.update(part(c, "mismatch loop", lambda: mismatch.gain_error(c))())
    # row hop_settle (the model)
    figures.update(part(c, "model", lambda: modelbench.blocks_rows(c, figures))())
    return figures
