"""What the bench's runs share: the corner's run folder, the ring deck and its fit, the settling form's parameters.

Used by tilehop.bench.blocks (the command bench) and by the modules of its runs (tilehop.bench.loop and the others); it imports
none of them.
"""
import argparse
import copy
import functools
import math
import re
import os
import sys
import time
import threading
from concurrent.futures import Future, ThreadPoolExecutor
from pathlib import Path

import numpy as np

from tilehop.measure import cpu, waveform
from tilehop.sim import spice

ROOT = spice.ROOT
BENCHES = ROOT / "benches"
FREF = 250e6
N_LOCK = 24
N_BASE = 22
CODE_HOP = N_LOCK - N_BASE
TRIM_MID = 32
F_LOCK = N_LOCK * FREF
F_BASE = N_BASE * FREF


def finish(c, compute):
    """Run compute() for its {figure: value} and print what a command bench prints: each run as a comment line,
    then every figure as `name = number`. Returns the exit code: 1 where compute failed (a simulation that failed, a
    measurement refused, a parameter missing) or where a part of it failed (see tilehop.bench.loop.part), else 0. The bench's
    CPU record (tilehop.measure.cpu) goes into its folder whichever way it ends."""
    start = time.time()
    try:
        figures = compute()
    except (ValueError, RuntimeError, KeyError) as error:  # MeasureError, SimulationFailed, a deck's missing .param
        print("\n".join(c.log), file=sys.stderr)
        print(f"bench failed: {error}", file=sys.stderr)
        return 1
    finally:
        cpu.write_bench(c.folder, time.time() - start)
    for line in c.log:
        print(f"# run {line}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    failed = [line for line in c.log if line.startswith("PART FAILED")]
    if failed:  # the figures of the other parts are printed for the record; the bench itself has failed
        print(f"bench failed: {len(failed)} part(s) failed", file=sys.stderr)
        return 1
    return 0


def command(doc, name, figures):
    """The main of a short command bench: --corner (default $SIGNOFF_CORNER, else typ) and --out (default
    $SIGNOFF_DIR, else build/NAME/CORNER); runs figures(corner), TILEHOP_JOBS runs at a time (default 3) at
    SHORT_BENCH_NICE, and prints as finish() does. Returns the exit code."""
    parser = argparse.ArgumentParser(description=doc.split("\n")[0])
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typ"), choices=sorted(spice.corners()))
    parser.add_argument("--out", help=f"run folder (default $SIGNOFF_DIR, else build/{name}/CORNER)")
    args = parser.parse_args()
    folder = Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / name / args.corner)
    folder.mkdir(parents=True, exist_ok=True)
    c = Corner(args.corner, folder, int(os.environ.get("TILEHOP_JOBS", "3")), nice=SHORT_BENCH_NICE)
    return finish(c, lambda: figures(c))


def _spice_values(params):
    return {k: f"{v:.9g}" if isinstance(v, float) else v for k, v in params.items()}


def bits(value, width):
    """Bits of an integer, LSB first."""
    return [(int(value) >> k) & 1 for k in range(width)]


# The doubled-wire view: the wire estimate of every local net of the ring and the prescaler, and of the nets between
# them and their neighbours in the analog top (osc, div2), is a deck parameter, wire_rp; every other net keeps 0.15 fF.
WIRE2 = {"wire_rp": 0.30e-15}

# The sign-off runs up to eight bench commands at once, each with runs side by side, so the machine holds about twice
# as many ngspice runs as cores. The loop bench's runs are one long chain a corner (the settling run, the transistor
# chain) and set the sign-off's length; the other benches are many short runs that can wait. Their runs go at this
# lower priority (nice(1)), so that the chains take the cores first and the short runs fill what the chains leave.
BACKGROUND_NICE = 10
# Between the two: bench blocks' mismatch loop (eight seeds, four at a time, each a short chain of runs). The loop
# bench's frequency-step run and the supply-ripple runs (15 to 17 CPU-minutes each under load) went here until
# 2026-12-22, when in a whole sign-off they were still running after 65 minutes on a fifth of a core each and set its
# end; they now go with the chains at the normal priority.
SHORT_LOOP_NICE = 5
# The short command benches (divider, bias, warmtile, twopoint: 4 to 23 CPU-minutes a corner) run at the normal
# priority: they start when a long bench's slot frees and are stopped by their own budgets, and at BACKGROUND_NICE
# bench divider at typ ran each of its runs on about a tenth of a core (46 CPU-seconds in 485 s of wall time) and went
# past its 30 minutes in the CI run of commit 0a6ced2 (the design failures).
SHORT_BENCH_NICE = 0


@functools.lru_cache(maxsize=None)
def _deck_params(deck):
    """The parameters a deck in benches/ declares (.param lines), lower case."""
    return frozenset(m.lower() for m in re.findall(r"(?im)^\.param\s+(\w+)\s*=", (BENCHES / deck).read_text()))


def declared(deck, view):
    """The view's parameters that a deck declares: the only ones that reach it (tilehop.sim.spice sets a view's value
    only in a deck that declares it), so a deck without them runs alike in every view."""
    names = _deck_params(deck)
    return {k: v for k, v in view.items() if k.lower() in names}


class RunMemo:
    """The runs a bench has made, by what a run is (deck, parameters, corner, conditions, view), shared by the corners
    of one bench: the parts that go side by side each find the band and fit the ring (and ask the DAC's current)
    with the same runs, and the second asks for a run the first has made or is making. A run is deterministic (the
    same deck, header and cells give the same figures), so the second takes the first's figures and folder; a run
    that failed fails for every part that asks for it."""

    def __init__(self):
        self.lock = threading.Lock()
        self.runs = {}

    def claim(self, key):
        """(future, True) for the part that is to make the run, (future, False) for one that waits on it."""
        with self.lock:
            if key in self.runs:
                return self.runs[key], False
            self.runs[key] = Future()
            return self.runs[key], True


class Corner:
    """One corner's runs: where they live, and how many go at once. where: conditions (process, vdd, temp, rscale,
    cscale) that replace the corner's own, for a crossing; view: deck parameters set in every deck that declares them
    (WIRE2 for the doubled-wire view); nice: the runs' scheduling priority (BACKGROUND_NICE or 0); memo: the bench's
    RunMemo (a new one by default)."""

    def __init__(self, name, folder, jobs, where=None, view=None, nice=0, memo=None):
        self.name, self.folder, self.jobs = name, Path(folder), jobs
        self.where, self.view, self.nice = dict(where or {}), dict(view or {}), nice
        self.memo = memo if memo is not None else RunMemo()
        self.vdd = {**spice.corners()[name], **self.where}["vdd"]
        self.log = []

    def run(self, deck, label, **params):
        """Run benches/DECK in its own folder; return the printed values and the folder. Says on stderr when each
        run starts and ends, with its time, so that a long bench shows where it is. A run that the bench has made
        already (or is making) with the same deck, parameters, corner, conditions and view is not made again: its
        figures and folder are returned (RunMemo), and the log says whose run they are."""
        key = (deck, self.name, tuple(sorted(_spice_values(params).items())), tuple(sorted(self.where.items())),
               tuple(sorted(_spice_values(declared(deck, self.view)).items())))
        made, mine = self.memo.claim(key)
        if not mine:
            found, folder = made.result()   # raises where that run failed
            self.log.append(f"{label}: {deck} {params}: the run in {folder}")
            return dict(found), folder
        folder = self.folder / label
        start = time.time()
        print(f"[{self.name}] start {label} ({deck})", file=sys.stderr, flush=True)
        try:
            found, _ = spice.run(BENCHES / deck, folder, self.name, _spice_values(params), where=self.where,
                                 optional=_spice_values(self.view), nice=self.nice)
        except BaseException as error:
            made.set_exception(error)
            raise
        made.set_result((found, folder))
        took = time.time() - start
        print(f"[{self.name}] done  {label} in {took:.0f} s", file=sys.stderr, flush=True)
        self.log.append(f"{label}: {deck} {params} in {took:.0f} s")
        return dict(found), folder

    def at_priority(self, nice):
        """This corner with its runs at another priority: the same folder, conditions, view and log."""
        other = copy.copy(self)
        other.nice = nice
        return other

    def in_view(self, view, folder=None):
        """This corner in another view (deck parameters such as WIRE2), its runs in folder (default its own): the
        same conditions, priority, jobs and RunMemo, so that the runs a view does not change are made once for both;
        a log of its own, which the caller adds to this corner's."""
        return Corner(self.name, folder or self.folder, self.jobs, where=self.where, view=view, nice=self.nice,
                      memo=self.memo)

    def each(self, function, items, jobs=None):
        """function(item) for every item, side by side (self.jobs at a time, or jobs), in order."""
        with ThreadPoolExecutor(jobs or self.jobs) as pool:
            return list(pool.map(function, items))


# ---------------------------------------------------------------- ring
def ring_f(c, band, vc, iadd=0.0, ibias=None):
    """Ring frequency (Hz) at a band, a control voltage and a current added at the summing node; ibias: the current
    into the ring's ib (default the deck's 20 uA)."""
    b = bits(band, 4)
    more = {} if ibias is None else {"ibias": ibias}
    label = f"ring_b{band}_v{vc:.3f}_i{iadd * 1e6:.0f}" + ("" if ibias is None else f"_ib{ibias * 1e6:.2f}")
    found, _ = c.run("ring.sp", label, vc=vc, iadd=iadd, bit0=b[0], bit1=b[1], bit2=b[2], bit3=b[3], **more)
    return found["f_ghz"] * 1e9


def window(c):
    """The control window: 0.20 V to vdd - 0.20 V."""
    return 0.20, c.vdd - 0.20


def ring_range(c):
    """f at both ends of the window for every band: {band: (f_bottom, f_top)}."""
    lo, hi = window(c)
    points = [(band, v) for band in range(16) for v in (lo, hi)]
    fs = c.each(lambda p: ring_f(c, *p), points)
    return {band: (fs[2 * band], fs[2 * band + 1]) for band in range(16)}


def range_figures(table):
    """range_low, range_high and the least overlap of adjacent bands."""
    overlaps = [(table[k][1] - table[k + 1][0]) / table[k + 1][0] * 100 for k in range(15)]
    return {"f_low_ghz": table[0][0] / 1e9, "f_high_ghz": table[15][1] / 1e9,
            "overlap_pct": min(overlaps)}


def choose_band(table, f_low_channel, f_high_channel):
    """The band that holds the pair with most margin, the lower channel at code 0 and the upper one reached by the
    DAC at the same control voltage: the band whose window centre (in log frequency) lies nearest the lower
    channel. Returns the band, or raises where no band holds the lower channel."""
    holding = [band for band, (f_bottom, f_top) in table.items() if f_bottom < f_low_channel < f_top]
    if not holding:
        raise RuntimeError(f"no band holds {f_low_channel / 1e9:.2f} GHz at code 0")
    return min(holding, key=lambda band: abs(math.log(f_low_channel / math.sqrt(table[band][0] * table[band][1]))))


def ring_fit(c, band, vdd_window=None):
    """f(vctrl, idac) of one band: a quadratic in vctrl over the window and a slope per ampere at the summing node.

    Returns dict f0, v0, k1, k2, ki, and the five points it was fitted on."""
    lo, hi = vdd_window or window(c)
    vs = list(np.linspace(lo, hi, 5))
    points = [(v, 0.0) for v in vs] + [(vs[2], 40e-6)]
    fs = c.each(lambda p: ring_f(c, band, p[0], p[1]), points)
    v0 = vs[2]
    k2, k1, f0 = np.polyfit(np.array(vs) - v0, fs[:5], 2)
    ki = (fs[5] - fs[2]) / 40e-6
    return {"f0": float(f0), "v0": float(v0), "k1": float(k1), "k2": float(k2), "ki": float(ki),
            "points": list(zip(vs, fs[:5]))}


def vctrl_for(fit, f):
    """The control voltage at which the fitted ring runs at f (code 0)."""
    a, b, c0 = fit["k2"], fit["k1"], fit["f0"] - f
    if abs(a) < 1e-3 * abs(b):
        return fit["v0"] - c0 / b
    root = (-b + math.sqrt(b * b - 4 * a * c0)) / (2 * a)
    return fit["v0"] + root


def solve_vctrl_for(f_of, v0, slope, target, tol, tries, lo, hi, what):
    """The control voltage at which a deck runs within tol of target: f_of(v, k) is the deck's frequency at v on
    try k; secant steps from v0 with the first slope given (Hz/V). Returns (v, f, tries); raises RuntimeError where
    the frequency does not rise with v, a step leaves the window lo..hi, or tries runs do not converge."""
    points = []
    vc = v0
    for k in range(tries):
        f = f_of(vc, k)
        points.append((vc, f))
        if abs(f / target - 1) < tol:
            return vc, f, k + 1
        if len(points) >= 2 and points[-1][1] != points[-2][1]:
            slope = (points[-1][1] - points[-2][1]) / (points[-1][0] - points[-2][0])
        if not slope > 0:
            raise RuntimeError(f"{what}: frequency does not rise with vctrl near {vc:.4f} V ({points})")
        vc = vc + (target - f) / slope
        if not lo <= vc <= hi:
            raise RuntimeError(f"{what}: {target / 1e9:g} GHz lies outside the control window ({vc:.3f} V, {points})")
    raise RuntimeError(f"{what}: no control voltage within {tol:.1%} of {target / 1e9:g} GHz in {tries} runs: "
                       f"{points}")


def kvco_at(fit, v):
    """dF/dvctrl of the fit at v."""
    return fit["k1"] + 2 * fit["k2"] * (v - fit["v0"])


# ---------------------------------------------------------------- loop
def settle_params(fit, band, code_a, code_b, trim, n0, n1, **more):
    """Parameters of benches/loop_settle.sp for a band, the codes before and after a hop, trim and ratios."""
    p = {"f0": fit["f0"], "v0": fit["v0"], "k1": fit["k1"], "k2": fit["k2"], "ki": fit["ki"],
         "n0": n0, "n1": n1}
    p.update({f"bb{k}": v for k, v in enumerate(bits(band, 4))})
    p.update({f"ca{k}": v for k, v in enumerate(bits(code_a, 4))})
    p.update({f"cb{k}": v for k, v in enumerate(bits(code_b, 4))})
    p.update({f"tt{k}": v for k, v in enumerate(bits(trim, 6))})
    p.update(more)
    return p


def read_settle(folder):
    """Waveforms of a settling run."""
    t, (fq, vctrl, phd, ref, fb, idac, idd, n1) = waveform.read_wrdata(folder / "settle.txt", 8)
    return {"t": t, "f": fq * 1e9, "vctrl": vctrl, "phd": phd, "ref": ref, "fb": fb, "idac": idac, "idd": -idd,
            "n1": n1}


def mean_frequency(t, f, t0, t1):
    """Time average of an instantaneous frequency over [t0, t1]."""
    keep = (t >= t0) & (t <= t1)
    if keep.sum() < 10:
        raise waveform.MeasureError("too few samples in the averaging window")
    return float(np.trapezoid(f[keep], t[keep]) / (t[keep][-1] - t[keep][0]))


def phase_error_trace(w, vdd):
    """Phase error (s) at each reference edge; positive = fb late."""
    ref = waveform.crossings(w["t"], w["ref"], vdd / 2, "rise")
    fb = waveform.crossings(w["t"], w["fb"], vdd / 2, "rise")
    return waveform.phase_errors(ref, fb)


def per_reference_cycle(w, vdd, start):
    """Mean frequency over each reference cycle after start, at the cycle's end time."""
    ref = waveform.crossings(w["t"], w["ref"], vdd / 2, "rise")
    ref = ref[ref >= start]
    ends, fs = [], []
    for a, b in zip(ref[:-1], ref[1:]):
        ends.append(b)
        fs.append(mean_frequency(w["t"], w["f"], a, b))
    return np.array(ends), np.array(fs)


# ---------------------------------------------------------------- the band of the hop pair
def nearest_band(f_at, f_target):
    """The band whose frequency f_at(band) lies nearest f_target in log, by bisection on the band code as band search
    does it (frequency rises with the code); each band's f_at is asked once."""
    cache = {}

    def f(band):
        if band not in cache:
            cache[band] = f_at(band)
        return cache[band]

    low, high = 0, 15
    while high - low > 1:
        mid = (low + high) // 2
        low, high = (mid, high) if f(mid) <= f_target else (low, mid)
    return min((low, high), key=lambda band: abs(math.log(f(band) / f_target)))


def find_band(c, f_target):
    """The band whose window centre lies nearest f_target (in log frequency) on the ring deck (nearest_band)."""
    lo, hi = window(c)
    return nearest_band(lambda band: ring_f(c, band, (lo + hi) / 2), f_target)


def fitted_ring(c, band):
    """The fit of one band with the summing node's voltage at the window centre."""
    fit = ring_fit(c, band)
    lo, hi = window(c)
    found, _ = c.run("ring.sp", f"ring_b{band}_vsum", vc=(lo + hi) / 2, bit0=bits(band, 4)[0],
                     bit1=bits(band, 4)[1], bit2=bits(band, 4)[2], bit3=bits(band, 4)[3], iadd=0.0)
    fit["vsum"] = found["vidac"]
    return fit


def bias_guess(c, band, fit, i_dac, f=F_LOCK):
    """The control voltage for f at a band with the DAC's current i_dac at the summing node, on the ring deck fed by
    the bias cell's own ib (bias deck) in place of the fit's ideal 20 uA: the fit's voltage, then a Newton step (the
    fit's slope) and a secant step on that deck, within the control window. The guess from which the transistor
    chain and the supply deck solve their own control voltage."""
    v0 = vctrl_for(fit, f - fit["ki"] * i_dac)
    found, _ = c.run("bias.sp", "bias")
    ib = found["ib_ua"] * 1e-6
    lo, hi = window(c)
    f0 = ring_f(c, band, v0, i_dac, ibias=ib)
    v1 = min(max(v0 - (f0 - f) / kvco_at(fit, v0), lo), hi)
    f1 = ring_f(c, band, v1, i_dac, ibias=ib)
    guess = v1 - (f1 - f) * (v1 - v0) / (f1 - f0) if f1 != f0 else v1
    return min(max(guess, lo), hi)


def dac_current(c, code, trim, vc):
    """The DAC's output current (A) from benches/dac.sp: the bias cell's ib feeds the ring's copy of I_r, at control
    voltage vc (to the mV), into the DAC's reference; the DAC multiplies it."""
    vc = round(vc, 3)
    found, _ = c.run("dac.sp", f"dac_c{code}_t{trim}_v{vc:.3f}", code=code, trim=trim, vc=vc)
    return found["idac_ua"] * 1e-6


def dac_reference(c, vc):
    """The DAC's reference current (A), the ring's copy of I_r at control voltage vc (to the mV; benches/dac.sp at
    code 0, mid trim: the reference does not depend on code or trim)."""
    vc = round(vc, 3)
    found, _ = c.run("dac.sp", f"dac_c0_t{TRIM_MID}_v{vc:.3f}", code=0, trim=TRIM_MID, vc=vc)
    return found["ir_ua"] * 1e-6


def dac_at(c, fit, f, code, trim, rounds=2):
    """(vctrl, DAC current) at which the fitted band runs at f with the DAC at code and trim. The DAC multiplies the
    ring's own current, so its current follows the control voltage: rounds of (the DAC's current at the voltage, the
    fit's voltage with that current), then the current at the last voltage."""
    vc = vctrl_for(fit, f)
    for _ in range(rounds):
        vc = vctrl_for(fit, f - fit["ki"] * dac_current(c, code, trim, vc))
    return vc, dac_current(c, code, trim, vc)


PERIOD_TOL = 0.01   # input cycles: the counter deck's period is measured between interpolated crossings, so a
                    # right division reads 6.00001 (typ, 6.8 GHz); a wrong one is off by a whole cycle or more


def prescaler_divides(c, f_ring):
    """Whether the prescaler divides f_ring by two (benches/presc.sp)."""
    presc, _ = c.run("presc.sp", f"presc_{f_ring / 1e9:.2f}", fin=f_ring / 1e9)
    return presc["div_ok"] == 1


def divides(c, f_ring):
    """Whether the prescaler divides f_ring by two and the counter divides f_ring / 2 by 6 and by 12. The counter's
    runs (nine tenths of the divider bench's time) are made only where the prescaler divides: where it does not, the
    answer is no whatever the counter does."""
    if not prescaler_divides(c, f_ring):
        c.log.append(f"presc_{f_ring / 1e9:.2f}: the prescaler does not divide; the counter's runs not made")
        return False
    ok = True
    for p in (6, 12):
        count, _ = c.run("counter.sp", f"counter_p{p}_{f_ring / 2e9:.2f}", fin=f_ring / 2e9, pval=p)
        ok = ok and counts_right(count["period_cycles"], p)
    return ok


def counts_right(period_cycles, p):
    """Whether a measured output period of period_cycles input cycles is a division by p."""
    return abs(period_cycles - p) < PERIOD_TOL
