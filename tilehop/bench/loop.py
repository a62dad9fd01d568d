"""The runs behind the command bench's figures: the block decks and the loop's settling, frequency-step and transistor
runs. Each bench function takes a Corner and returns {figure: value}."""
import sys
import time

import numpy as np

from tilehop.bench import area, mismatch, model as modelbench, rj, supply, transistor
from tilehop.measure import waveform
from tilehop.bench.common import (CODE_HOP, phase_error_trace, SHORT_LOOP_NICE, Corner, bias_guess, F_BASE, F_LOCK, FREF, N_LOCK, TRIM_MID,
                           dac_at, find_band, fitted_ring, kvco_at, mean_frequency, range_figures, read_settle,
                           ring_range, settle_params, vctrl_for)

def part(c, name, run):
    """run as one part of a bench. A part that fails gives no figures and is logged as PART FAILED, so the other
    parts' figures are still printed and the bench exits non-zero at its end."""
    def guarded():
        try:
            return run()
        except (ValueError, RuntimeError) as error:  # MeasureError, ParamsError; SimulationFailed, ModelError
            c.log.append(f"PART FAILED: {name}: {error}")
            print(f"[{c.name}] part failed: {name}: {error}", file=sys.stderr, flush=True)
            return {}
    return guarded


# settling form
def settle_run(c, label, fit, band, code_a, code_b, n0, n1, vcinit, tpre, tstop, khop=1e9, tcode=1.0,
               phd0=-0.6, tref0=2e-9):
    """One run of loop_settle.sp; returns its waveforms."""
    params = settle_params(fit, band, code_a, code_b, TRIM_MID, n0, n1, vcinit=vcinit, tpre=tpre, tstop=tstop,
                           khop=float(khop), tcode=tcode, phd0=phd0, tref0=tref0)
    _, folder = c.run("loop_settle.sp", label, **params)
    return read_settle(folder)


def lock_ppm(w, n, tstop):
    """Lock error in ppm over the last 20 reference cycles, and the mean frequency there."""
    f = mean_frequency(w["t"], w["f"], tstop - 20 / FREF, tstop)
    return abs(f / (n * FREF) - 1) * 1e6, f


def chain_start(c):
    """Band of the 5.5/6.0 GHz pair, its ring fit and the guess of the transistor chain's start voltage.

    The guess is taken on the ring deck fed by the bias cell's own ib, because the fit alone was up to 29 mV off at
    slow (CI rehearsal, 2026-12-21) and cost the start solve two more open-loop runs of the whole top."""
    band = find_band(c, F_BASE)
    fit = fitted_ring(c, band)
    _, i_dac = dac_at(c, fit, F_LOCK, CODE_HOP, TRIM_MID)
    return band, fit, bias_guess(c, band, fit, i_dac)


def bench(c):
    """Bench loop: the ring fit, then the transistor chain, the settling run and the frequency-step run side by side,
    then the model against the last two."""
    figures = {}
    band, fit, guess = chain_start(c)
    v_base = vctrl_for(fit, F_BASE)
    figures.update({"band": band, "kvco_ghz_per_v": kvco_at(fit, v_base) / 1e9, "ki_ghz_per_ma": fit["ki"] / 1e12,
                    "vctrl_base_v": v_base})

    # (a) settling run at 6 GHz from the preset with a phase error
    # It lasts 480 ns because the loop rings from the preset where Kvco is lowest. At slow the lock error fell below
    # 20 ppm only after about 360 ns (run by hand, 4.3 ppm at 480 ns).
    settle_stop = 480e-9
    # (c) transistor chain first, the longest
    figures["tr_start_guess_v"] = guess
    n, vc, t_fstep, t_stop = modelbench.freq_step_setup(fit)
    start = time.time()

    jobs = [part(c, "transistor run", lambda: transistor.transistor_stage(c, band, guess)),
            lambda: settle_run(c, "settle", fit, band, CODE_HOP, CODE_HOP, N_LOCK, N_LOCK, c.vdd / 2, 1.5e-9,
                               settle_stop),
            lambda: modelbench.freq_step_run(c, fit, band, vc, n, t_fstep, t_stop)]
    # Give each run its own worker at the normal priority. The chain and the settling run are the sign-off's two
    # longest paths (about 30 and 25 CPU-minutes), and a run queued behind either sets the loop bench's end.
    tr, settle, fstep = c.each(lambda run: run(), jobs, jobs=len(jobs))
    figures["loop_runs_s"] = time.time() - start

    ppm, f_end = lock_ppm(settle, N_LOCK, settle_stop)
    figures.update({"lock_ppm": ppm, "settle_f_ghz": f_end / 1e9, "vctrl_lock_v": float(settle["vctrl"][-1])})
    figures.update(tr)
    # model against the runs
    figures.update(modelbench.loop_rows(c, figures, settle, fit, band, w=fstep))
    return figures


def full_bench(c, tstop=transistor.FULL_STOP):
    """The whole transistor loop once from the preset, outside CI: its lock, and its phase-step response against the
    model's and the settling form's from the same divider start phase, in the form of row model_phase_step."""
    band = find_band(c, F_BASE)
    fit = fitted_ring(c, band)
    figures, folder = transistor.full(c, band, tstop)
    figures.update(full_compare(c, band, fit, folder, tstop))
    return figures


def full_compare(c, band, fit, folder, tstop):
    """The comparisons of full_bench from the transistor run's folder."""
    t, (ref, fb, out, idd, vctrl, ld) = waveform.read_wrdata(folder / "tr.txt", 6)
    run = {"t": t, "ref": ref, "fb": fb}
    fb_e = waveform.crossings(t, fb, c.vdd / 2, "rise")
    fb_e = fb_e[fb_e > transistor.FULL_TPRE]
    if not len(fb_e):
        raise waveform.MeasureError("the transistor run gave no divider edge after the preset")
    n, vc, _, _ = modelbench.freq_step_setup(fit)
    p = modelbench.loop_params(c, fit, band, vc)
    phd0 = modelbench.start_phase(p, band, float(fb_e[0]), c.vdd, N_LOCK, CODE_HOP, transistor.FULL_TPRE)
    err_model, run_err, _ = modelbench.phase_step_compare(p, band, run, c.vdd, N_LOCK, CODE_HOP, phd0,
                                                          transistor.FULL_TPRE)
    settle = settle_run(c, "settle_full", fit, band, CODE_HOP, CODE_HOP, N_LOCK, N_LOCK, c.vdd / 2,
                        transistor.FULL_TPRE, tstop, phd0=phd0, tref0=transistor.FULL_TREF0)
    settle_err = phase_error_trace(settle, c.vdd)
    k = min(len(settle_err), len(run_err))
    if k < len(run_err) - 1:
        raise waveform.MeasureError(f"the settling run paired {len(settle_err)} reference edges against the "
                                   f"transistor run's {len(run_err)}")
    err_settle = float(np.sqrt(np.mean((settle_err[:k] - run_err[:k]) ** 2)) / abs(run_err[0]) * 100)
    ppm, _ = lock_ppm(settle, N_LOCK, tstop)
    return {"full_start_phd0": phd0, "full_e0_ps": float(run_err[0]) * 1e12,
            "full_vs_model_pct": err_model, "full_vs_settle_pct": err_settle,
            "settle_full_e0_ps": float(settle_err[0]) * 1e12, "settle_full_lock_ppm": ppm}


def band_count_bench(c):
    """The band count on the transistor top (the second design review, S1) at the band of the 5.5/6.0 GHz pair.

    It is no row's figure and runs outside the sign-off, because its run takes about 14 CPU-minutes a corner."""
    band = find_band(c, F_BASE)
    figures = transistor.band_count(c, band)
    figures["band"] = band
    return figures


def side_by_side(c, parts, jobs_each=1):
    """Run parts side by side, c.jobs at a time, each guarded by part() in its own folder c.folder/name; returns
    their figures merged in order. A part is (name, function of a Corner), optionally followed by its nice and its
    runs at a time (default c.nice and jobs_each)."""
    def one(named):
        name, run = named[:2]
        nice = named[2] if len(named) > 2 else c.nice
        jobs = named[3] if len(named) > 3 else jobs_each
        s = Corner(c.name, c.folder / name.replace(" ", "_"), jobs, where=c.where, view=c.view, nice=nice,
                   memo=c.memo)
        found = part(c, name, lambda: run(s))()
        c.log.extend(s.log)
        return found

    figures = {}
    for found in c.each(one, parts):
        figures.update(found)
    return figures


def pre_hold(c):
    found, _ = c.run("pre_hold.sp", "pre_hold")
    return {"pre_hold_mv": found["pre_hold_mv"]}


def dac_step(c):
    found, _ = c.run("dac_step.sp", "dac_step")
    return {"dac_ld_step_ps": found["ld_to_step_ps"]}


def area_rows(c):
    """The area estimate, with the routed logic's area as the flow recorded it."""
    from tilehop.bench.flow import RECORD
    return area.figures(c, logic_json=RECORD)


def ring_rows(c):
    return range_figures(ring_range(c))


# mismatch seeds at a time, eight seeds in two rounds
MISMATCH_JOBS = 4


def blocks(c):
    """Bench blocks: the range rows, preset hold, DAC step, supply ripple, mismatch loop, random jitter and area, side
    by side with the longest first. The model's hop row is bench model's."""
    # The supply ripple goes at the normal priority and the mismatch loop at SHORT_LOOP_NICE, because either one at
    # the lowest priority was still running at the end of a whole sign-off.
    return side_by_side(c, [("supply ripple", supply.supply_jitter, 0),
                            ("mismatch loop", mismatch.gain_error, SHORT_LOOP_NICE, min(MISMATCH_JOBS, c.jobs)),
                            ("random jitter", rj.figures), ("range", ring_rows),
                            ("pre hold", pre_hold), ("dac step", dac_step), ("area", area_rows)])


# doubled-wire view
# The view's transistor run is in the sign-off at typ only, because the chain takes 50 to 60 minutes a corner. Slow
# and fast are run outside CI (make wire2-transistor).
WIRE2_TRANSISTOR_IN_BENCH = ("typ",)


def wire2_transistor(c):
    """The transistor run of the view at c (c.view = WIRE2), started in lock."""
    band, _, guess = chain_start(c)
    figures = transistor.transistor_stage(c, band, guess)
    figures["tr_band"] = band
    return figures


def wire2(c, transistor_run=None):
    """Bench wire2: the doubled-wire view's range rows and supply ripple, and its transistor run where transistor_run
    says (default: at the corners of WIRE2_TRANSISTOR_IN_BENCH)."""
    if transistor_run is None:
        transistor_run = c.name in WIRE2_TRANSISTOR_IN_BENCH
    parts = [("supply ripple", supply.supply_jitter, 0), ("range", ring_rows)]
    if not transistor_run:
        return side_by_side(c, parts)
    # transistor chain beside the rest, at the loop bench's priority
    return side_by_side(c, [("transistor run", wire2_transistor, 0), ("rest", lambda s: side_by_side(s, parts))],
                        jobs_each=c.jobs)
