"""What the bench's runs share: the corner's run folder, the ring deck and its fit, the settling form's parameters."""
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
    """Run compute() and print the run log as comment lines, then every figure as `name = number`. Returns the exit
    code, 1 where compute or one of its parts failed. The CPU record is written whichever way it ends."""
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
    if failed:  # the other parts' figures are printed, but the bench fails
        print(f"bench failed: {len(failed)} part(s) failed", file=sys.stderr)
        return 1
    return 0


def command(doc, name, figures):
    """The main of a short command bench: runs figures(corner) at SHORT_BENCH_NICE and returns finish()'s exit
    code."""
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


# The doubled-wire view sets wire_rp, the wire on the local nets of the ring and the prescaler and on their nets to
# osc and div2. Every other net keeps 0.15 fF.
WIRE2 = {"wire_rp": 0.30e-15}

# run priorities
# The sign-off holds about twice as many ngspice runs as cores. The benches of many short runs go at BACKGROUND_NICE
# so that the loop bench's long chains, which set the sign-off's length, take the cores first.
BACKGROUND_NICE = 10
# bench blocks' mismatch loop, between the two
SHORT_LOOP_NICE = 5
# The short command benches run at the normal priority, because they are stopped by their own budgets. At
# BACKGROUND_NICE bench divider got about a tenth of a core and ran past its 30 minutes (CI run of commit 0a6ced2).
SHORT_BENCH_NICE = 0


@functools.lru_cache(maxsize=None)
def _deck_params(deck):
    """The parameters a deck in benches/ declares (.param lines), lower case."""
    return frozenset(m.lower() for m in re.findall(r"(?im)^\.param\s+(\w+)\s*=", (BENCHES / deck).read_text()))


def declared(deck, view):
    """The view's parameters that a deck declares, the only ones that reach it."""
    names = _deck_params(deck)
    return {k: v for k, v in view.items() if k.lower() in names}


class RunMemo:
    """The runs of one bench by deck, parameters, corner, conditions and view, shared by its corners and parts.

    A run is deterministic, so a part that asks for a run another part has made or is making takes its figures and
    folder. A failed run fails for every part that asks for it."""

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
    """One corner's runs: their folder, how many go at once and at what priority. where replaces the corner's own
    conditions (for a crossing), and view sets deck parameters in every deck that declares them."""

    def __init__(self, name, folder, jobs, where=None, view=None, nice=0, memo=None):
        self.name, self.folder, self.jobs = name, Path(folder), jobs
        self.where, self.view, self.nice = dict(where or {}), dict(view or {}), nice
        self.memo = memo if memo is not None else RunMemo()
        self.vdd = {**spice.corners()[name], **self.where}["vdd"]
        self.log = []

    def run(self, deck, label, **params):
        """Run benches/DECK in its own folder; returns the printed values and the folder. A run the bench has made
        or is making is taken from the RunMemo."""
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
        """This corner in another view, its runs in folder (default its own). It shares the RunMemo, so runs the
        view does not change are made once, and keeps a log of its own for the caller to add."""
        return Corner(self.name, folder or self.folder, self.jobs, where=self.where, view=view, nice=self.nice,
                      memo=self.memo)

    def each(self, function, items, jobs=None):
        """function(item) for every item, side by side (self.jobs at a time, or jobs), in order."""
        with ThreadPoolExecutor(jobs or self.jobs) as pool:
            return list(pool.map(function, items))


# ring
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
    """The band whose window centre lies nearest the lower channel in log frequency, which leaves the DAC the most
    margin to reach the upper one. Raises RuntimeError where no band holds the lower channel."""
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
    """Secant search from v0 (first slope in Hz/V) for the voltage at which f_of(v, k) lies within tol of target.
    Returns (v, f, tries). Raises RuntimeError where f does not rise with v, a step leaves lo..hi or the tries run
    out."""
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


# loop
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


# band of the hop pair
def nearest_band(f_at, f_target):
    """The band whose f_at(band) lies nearest f_target in log frequency, by bisection as the band search does it."""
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
    """The control voltage for f at a band with i_dac at the summing node, on the ring deck fed by the bias cell's
    own ib in place of the ideal 20 uA. The fit's voltage is refined by a Newton and a secant step, within the
    window."""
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
    """The DAC's output current (A) at control voltage vc, rounded to the mV."""
    vc = round(vc, 3)
    found, _ = c.run("dac.sp", f"dac_c{code}_t{trim}_v{vc:.3f}", code=code, trim=trim, vc=vc)
    return found["idac_ua"] * 1e-6


def dac_reference(c, vc):
    """The DAC's reference current (A), the ring's copy of I_r at control voltage vc, rounded to the mV."""
    vc = round(vc, 3)
    found, _ = c.run("dac.sp", f"dac_c0_t{TRIM_MID}_v{vc:.3f}", code=0, trim=TRIM_MID, vc=vc)
    return found["ir_ua"] * 1e-6


def dac_at(c, fit, f, code, trim, rounds=2):
    """(vctrl, DAC current) at which the fitted band runs at f with the DAC at code and trim. The DAC's current
    follows the control voltage because it multiplies the ring's own current, so the two are iterated."""
    vc = vctrl_for(fit, f)
    for _ in range(rounds):
        vc = vctrl_for(fit, f - fit["ki"] * dac_current(c, code, trim, vc))
    return vc, dac_current(c, code, trim, vc)


PERIOD_TOL = 0.01   # input cycles: a right division reads 6.00001 between interpolated crossings (typ,
                    # 6.8 GHz), a wrong one is off by a whole cycle


def prescaler_divides(c, f_ring):
    """Whether the prescaler divides f_ring by two."""
    presc, _ = c.run("presc.sp", f"presc_{f_ring / 1e9:.2f}", fin=f_ring / 1e9)
    return presc["div_ok"] == 1


def divides(c, f_ring):
    """Whether the prescaler divides f_ring by two and the counter divides f_ring / 2 by 6 and by 12. The counter's
    runs, nine tenths of the divider bench's time, are made only where the prescaler divides."""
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
