"""tilehop's one command bench: the block decks and the loop runs at one corner.

    python3 -m tilehop.blocks            bench blocks: block decks, the range rows and the review figures
    python3 -m tilehop.blocks --loop     bench loop: ring fit, settling run, hop run, transistor run
    python3 -m tilehop.blocks --loop-full    the whole transistor loop from a preset phase error (outside CI)

Under signoff the corner, the header and the netlist come from SIGNOFF_* and the runs live in $SIGNOFF_DIR; by
hand, --corner names the corner and the runs live in build/blocks/CORNER. Every figure is printed as
`name = number`; a simulation that fails ends the bench with a non-zero exit. Runs that do not depend on each
other go side by side, each ngspice run on one thread, TILEHOP_JOBS at a time (default 2).

The loop is the specification's two-run form (its whole transistor form takes longer than the budget, see
docs/loop-full.md):
  (a) settling run: transistor bias, PFD, charge pump, filter and DAC, with the ring and dividers as a phase
      integrator fitted to this corner's ring bench, from vctrl preset to vpre with a phase error, at 6 GHz;
  hop run: the same form, locked at 5.5 GHz, hops to 6.0 GHz (N 22 -> 24, DAC code 0 -> 2 at mid trim);
  (c) transistor run: every block on transistors, started from (a)'s locked state with a small phase offset.
"""
import argparse
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from tilehop import measure, spice

ROOT = spice.ROOT
BENCHES = ROOT / "benches"
FREF = 250e6
N_LOCK = 24
N_BASE = 22
CODE_HOP = N_LOCK - N_BASE


def bits(value, width):
    """Bits of an integer, LSB first."""
    return [(int(value) >> k) & 1 for k in range(width)]


class Corner:
    """One corner's runs: where they live, and how many go at once."""

    def __init__(self, name, folder, jobs):
        self.name, self.folder, self.jobs = name, Path(folder), jobs
        self.vdd = spice.corners()[name]["vdd"]
        self.log = []

    def run(self, deck, label, **params):
        """Run benches/DECK in its own folder; return the printed values and the folder."""
        folder = self.folder / label
        start = time.time()
        found, _ = spice.run(BENCHES / deck, folder, self.name, {k: f"{v:.9g}" if isinstance(v, float) else v
                                                                 for k, v in params.items()})
        self.log.append(f"{label}: {deck} {params} in {time.time() - start:.0f} s")
        return found, folder

    def each(self, function, items):
        """function(item) for every item, side by side, in order."""
        with ThreadPoolExecutor(self.jobs) as pool:
            return list(pool.map(function, items))


# ---------------------------------------------------------------- ring
def ring_f(c, band, vc, iadd=0.0):
    """Ring frequency (Hz) at a band, a control voltage and a current added at the summing node."""
    b = bits(band, 4)
    found, _ = c.run("ring.sp", f"ring_b{band}_v{vc:.3f}_i{iadd * 1e6:.0f}", vc=vc, iadd=iadd,
                     bit0=b[0], bit1=b[1], bit2=b[2], bit3=b[3])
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
    t, (fq, vctrl, phd, ref, fb, idac, idd, n1) = measure.read_wrdata(folder / "settle.txt", 8)
    return {"t": t, "f": fq * 1e9, "vctrl": vctrl, "phd": phd, "ref": ref, "fb": fb, "idac": idac, "idd": -idd,
            "n1": n1}


def mean_frequency(t, f, t0, t1):
    """Time average of an instantaneous frequency over [t0, t1]."""
    keep = (t >= t0) & (t <= t1)
    if keep.sum() < 10:
        raise measure.MeasureError("too few samples in the averaging window")
    return float(np.trapezoid(f[keep], t[keep]) / (t[keep][-1] - t[keep][0]))


def per_reference_cycle(w, vdd, start):
    """Mean frequency over each reference cycle after start, at the cycle's end time."""
    ref = measure.crossings(w["t"], w["ref"], vdd / 2, "rise")
    ref = ref[ref >= start]
    ends, fs = [], []
    for a, b in zip(ref[:-1], ref[1:]):
        ends.append(b)
        fs.append(mean_frequency(w["t"], w["f"], a, b))
    return np.array(ends), np.array(fs)


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--loop", action="store_true", help="bench loop")
    parser.add_argument("--loop-full", action="store_true", help="the whole transistor loop (outside CI)")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typ"))
    args = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "blocks" / args.corner)
    folder.mkdir(parents=True, exist_ok=True)
    c = Corner(args.corner, folder, int(os.environ.get("TILEHOP_JOBS", "2")))
    from tilehop import loop as loop_runs
    try:
        if args.loop_full:
            figures = loop_runs.full(c)
        elif args.loop:
            figures = loop_runs.bench(c)
        else:
            figures = loop_runs.blocks(c)
    except (spice.SimulationFailed, measure.MeasureError, RuntimeError, KeyError) as error:
        print("\n".join(c.log), file=sys.stderr)
        print(f"bench failed: {error}", file=sys.stderr)
        return 1
    for line in c.log:
        print(f"# run {line}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
