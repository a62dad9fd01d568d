"""The runs behind the bench's figures: block decks; the loop's settling, frequency-step and transistor runs.

Each function takes a tilehop.bench.common.Corner and returns {figure: value}. Figures that a row judges keep the row's
name; the others are printed for the datasheet and the review table.
"""
import sys
import time

import numpy as np

from tilehop.bench import area, mismatch, model as modelbench, rj, supply, transistor
from tilehop.measure import waveform
from tilehop.bench.common import (CODE_HOP, phase_error_trace, SHORT_LOOP_NICE, Corner, bias_guess, F_BASE, F_LOCK, FREF, N_LOCK, TRIM_MID,
                           dac_at, find_band, fitted_ring, kvco_at, mean_frequency, range_figures, read_settle,
                           ring_range, settle_params, vctrl_for)

def part(c, name, run):
    """run as one part of a bench: where it fails (a refused or failed measurement, a failed simulation), the bench
    goes on without that part's figures, so that the other parts' figures are still printed for the record; the
    failure is said on stderr and as a comment line of the bench's output, and the bench exits non-zero at its end
    (tilehop.bench.blocks), so the sign-off takes the bench as failed."""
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
                           khop=float(khop), tcode=tcode, phd0=phd0, tref0=tref0)
    _, folder = c.run("loop_settle.sp", label, **params)
    return read_settle(folder)


def lock_ppm(w, n, tstop):
    """Mean output frequency over the last 20 reference cycles against n times the reference, in ppm."""
    f = mean_frequency(w["t"], w["f"], tstop - 20 / FREF, tstop)
    return abs(f / (n * FREF) - 1) * 1e6, f


def chain_start(c):
    """The transistor chain's band (that of the 5.5/6.0 GHz pair), the ring fit of that band, and the guess of its
    start voltage (tilehop.bench.common.bias_guess: 6 GHz with the DAC's code-2 current on the ring deck fed by the bias
    cell's own ib). The start voltage is solved on the transistor top itself, from this guess. The fit alone was
    0.8 mV off at typ, 29 mV at slow and 20 mV at fast (CI rehearsal, 2026-12-21: the bias cell's current at those
    corners), which cost the start solve two more open-loop runs of the whole top; the ring deck with the bias cell's
    ib leaves about 0.2 % (slow) and 0.1 % (fast) at the top's own solution (run by hand, 2026-12-21)."""
    band = find_band(c, F_BASE)
    fit = fitted_ring(c, band)
    _, i_dac = dac_at(c, fit, F_LOCK, CODE_HOP, TRIM_MID)
    return band, fit, bias_guess(c, band, fit, i_dac)


def bench(c):
    """Bench loop: ring fit at this corner; then side by side, each on its own worker, the transistor chain (start
    voltage solved on the transistor top, then the transistor run), the settling run from the preset and the
    frequency-step run; last the model against the settling and frequency-step runs. The band count (second design
    review, case S1) is `make band-count` (band_count_bench), outside the sign-off."""
    figures = {}
    band, fit, guess = chain_start(c)
    v_base = vctrl_for(fit, F_BASE)
    figures.update({"band": band, "kvco_ghz_per_v": kvco_at(fit, v_base) / 1e9, "ki_ghz_per_ma": fit["ki"] / 1e12,
                    "vctrl_base_v": v_base})

    # (a) settling run: 6 GHz (N 24, code 2), from the preset (pre high: vctrl and C1 at vpre) with a phase error.
    # It lasts 480 ns: from the preset the slow loop rings (damping about 0.7, natural frequency about 2.8 MHz where
    # Kvco is lowest) and its mean over the last 20 reference cycles fell below 20 ppm only after about 360 ns
    # (slow, run by hand: 45.6 ppm at 320 ns, 19.0 at 400, 4.3 at 480, 0.5 at 640).
    settle_stop = 480e-9
    # (c) the transistor chain (see chain_start) goes first: it is the longest.
    figures["tr_start_guess_v"] = guess
    n, vc, t_fstep, t_stop = modelbench.freq_step_setup(fit)
    start = time.time()

    jobs = [part(c, "transistor run", lambda: transistor.transistor_stage(c, band, guess)),
            lambda: settle_run(c, "settle", fit, band, CODE_HOP, CODE_HOP, N_LOCK, N_LOCK, c.vdd / 2, 1.5e-9,
                               settle_stop),
            lambda: modelbench.freq_step_run(c, fit, band, vc, n, t_fstep, t_stop)]
    # each on its own worker: the chain and the settling run are the sign-off's two longest paths (about 30 and 25
    # minutes of one core each); the frequency-step run behind the settling run on a shared worker set the loop
    # bench's length in the CI run of commit f277226 (settling 2,900-3,080 s, then frequency step 730-784 s, under a
    # load of 15 to 21 on 8 cores). All three at the normal priority, the block benches' short runs lower
    # (tilehop.bench.common: at a lower priority the frequency-step run set the loop bench's end in a sign-off of 2026-12-22).
    tr, settle, fstep = c.each(lambda run: run(), jobs, jobs=len(jobs))
    figures["loop_runs_s"] = time.time() - start

    ppm, f_end = lock_ppm(settle, N_LOCK, settle_stop)
    figures.update({"lock_ppm": ppm, "settle_f_ghz": f_end / 1e9, "vctrl_lock_v": float(settle["vctrl"][-1])})
    figures.update(tr)
    # the model against the settling run (phase step) and the frequency-step run (rows model_phase_step and
    # model_freq_step)
    figures.update(modelbench.loop_rows(c, figures, settle, fit, band, w=fstep))
    return figures


def full_bench(c, tstop=transistor.FULL_STOP):
    """The whole transistor loop once (`make loop-full`, outside CI; the specification's closed loop with every block
    on transistors, from the preset with a phase error): its lock, and its phase-step response against the model's
    and the settling form's from the same start. The divider's start phase of the model and of the settling run is
    the one at which the model's first divider edge falls on the transistor run's (tilehop.bench.model.start_phase);
    each figure of agreement is the RMS difference of the phase errors at the reference edges, as a share of the
    transistor run's first error (the form of row model_phase_step)."""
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
    """The band count (second design review, case S1: fb counted with pre high and the counter released, on the
    transistor top) at the band of the 5.5/6.0 GHz pair: `make band-count`, outside the sign-off. It is no row's
    figure, and its run (the whole top for 4 reference cycles, about 14 minutes of one core a corner) left the loop
    bench to keep the sign-off within its time; each run is recorded with its date and commit in the band count's record."""
    band = find_band(c, F_BASE)
    figures = transistor.band_count(c, band)
    figures["band"] = band
    return figures


def side_by_side(c, parts, jobs_each=1):
    """Run named parts [(name, function of a Corner)] side by side, c.jobs at a time, each as a part (see part) in
    its own run folder c.folder/name with jobs_each runs at a time inside it (the parts find the band and fit the
    ring themselves, each in its own folder; a run that another part has made or is making is taken from it:
    tilehop.bench.common.RunMemo). A part given as (name, function,
    nice) runs at that priority, else at c's. Returns their figures, merged in the order of parts; the runs each part
    made are added to c.log. A part given as (name, function, nice, jobs) runs that many runs at a time inside it."""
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
    """The area estimate (row area): the netlists' devices, capacitors and resistors, and the routed logic's area as
    `make flow` recorded it (bench flow checks that record against its own run, row flow_area_record)."""
    from tilehop.bench.flow import RECORD
    return area.figures(c, logic_json=RECORD)


def ring_rows(c):
    return range_figures(ring_range(c))


# Seeds of the mismatch loop run at a time in bench blocks: eight seeds in two rounds (fewer where TILEHOP_JOBS
# asks for fewer runs at a time).
MISMATCH_JOBS = 4


def blocks(c):
    """Bench blocks: the range rows from the ring deck at every band and both ends of the window; the preset hold
    (R1); the DAC's ld-to-step delay (R3); the supply ripple; the mismatch loop (gain_error); the model's hop row
    (hop_settle: the hop pair's parameters alone); the random-jitter estimate (impulse sensitivity function and
    .noise, tilehop.bench.rj); the area estimate (tilehop.bench.area, with the routed logic's recorded area). The model's other
    rows (every pair, the doubled-wire view) are bench model's (tilehop.bench.model), short, so that a fault can aim
    at them. Side by side, the longest first; the supply ripple's part at the normal priority, with the loop bench's
    chains: its ripple run (15 CPU-minutes under load) left to the lowest priority was the sign-off's last run in a
    whole sign-off of 2026-12-21, and at nice 5 again in one of 2026-12-22. The divider's margin (R6)
    is bench divider (tilehop.bench.divider), short, so that a prescaler fault can aim at it. The mismatch loop, the bench's
    longest serial path (eight seeds of band search, ring, lock and DAC runs), goes at nice 5
    (tilehop.bench.common.SHORT_LOOP_NICE), MISMATCH_JOBS seeds at a time: one seed at a time at the lowest priority, it had
    not ended after the bench's 90 minutes in a whole sign-off of 2026-12-22. The loop bench's chains
    keep the cores first: theirs are the sign-off's longest serial paths."""
    return side_by_side(c, [("supply ripple", supply.supply_jitter, 0),
                            ("mismatch loop", mismatch.gain_error, SHORT_LOOP_NICE, min(MISMATCH_JOBS, c.jobs)),
                            ("model", modelbench.blocks_rows), ("random jitter", rj.figures), ("range", ring_rows),
                            ("pre hold", pre_hold), ("dac step", dac_step), ("area", area_rows)])


# ---------------------------------------------------------------- the doubled-wire view
# The transistor run of the doubled-wire view runs in bench wire2 at typ only: at every corner it would take the whole
# sign-off past its time budget (the chain takes 50 to 60 minutes a corner); at slow and fast it is
# `make wire2-transistor`, whose results are recorded with their date and commit (the doubled-wire view's transistor run).
WIRE2_TRANSISTOR_IN_BENCH = ("typ",)


def wire2_transistor(c):
    """The transistor run of the view at c (c.view = WIRE2): count and correction, started in lock."""
    band, _, guess = chain_start(c)
    figures = transistor.transistor_stage(c, band, guess)
    figures["tr_band"] = band
    return figures


def wire2(c, transistor_run=None):
    """Bench wire2: the doubled-wire view (c.view = tilehop.bench.common.WIRE2) inside the whole loop. The range rows from
    the ring deck; the supply ripple (ring, prescaler and buffer on the rippled supply); and, where transistor_run
    says (default: at the corners of WIRE2_TRANSISTOR_IN_BENCH), the transistor run started in lock. Side by side,
    the longest first. The divider's margin in the view is bench divider's; the model with the ring measured in the
    view is bench model's (tilehop.bench.model.bench_rows)."""
    if transistor_run is None:
        transistor_run = c.name in WIRE2_TRANSISTOR_IN_BENCH
    parts = [("supply ripple", supply.supply_jitter, 0), ("range", ring_rows)]
    if not transistor_run:
        return side_by_side(c, parts)
    # the transistor chain (two open-loop runs side by side, then one run at a time) beside the others; the chain is
    # one of the sign-off's longest paths, so it runs at the loop bench's priority (see tilehop.bench.common.BACKGROUND_NICE)
    return side_by_side(c, [("transistor run", wire2_transistor, 0), ("rest", lambda s: side_by_side(s, parts))],
                        jobs_each=c.jobs)
