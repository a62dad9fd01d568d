"""Bench bias: the bias cell alone, its outputs' spread over the mismatch seeds and ib over temperature (design
review L8 and L11), a few CPU-minutes a corner.

Every run is a start-up transient, because a .op sweep over temperature failed at ss, -40 C.
"""
import math
import sys

import numpy as np

from tilehop.bench import mismatch
from tilehop.measure import waveform
from tilehop.sim import spice
from tilehop.bench.common import command

OUTPUTS = ("ibn", "ib")
DESIGN_UA = {"ibn": 10.0, "ib": 20.0}
TEMPS = (-40, -10, 25, 60, 90, 125)
T_END = 30e-9
T_AVG = 2e-9
DVDD = 0.01
SETTLE = 0.02    # settled: within 2 % of the final average (trap's current ripple at slow is under 1 %)


class BiasError(waveform.MeasureError):
    """Outputs or a temperature sweep that the bench cannot use."""


# statistics
def _finite(value, name):
    if value is None or isinstance(value, bool):
        raise BiasError(f"{name}: missing")
    try:
        x = float(value)
    except (TypeError, ValueError):
        raise BiasError(f"{name}: not a number: {value!r}") from None
    if not math.isfinite(x):
        raise BiasError(f"{name}: not finite: {value!r}")
    return x


def _table(nominal, seeds, names):
    """(nominal values, seeds x outputs array), checked: every value finite, every nominal positive, two seeds or
    more."""
    if len(seeds) < 2:
        raise BiasError(f"{len(seeds)} seed(s): a spread needs two or more")
    nom = np.array([_finite(nominal.get(n), f"nominal {n}") for n in names])
    if np.any(nom <= 0):
        raise BiasError(f"nominal outputs must be positive: {dict(zip(names, nom))}")
    table = np.array([[_finite(s.get(n), f"seed {k + 1} {n}") for n in names] for k, s in enumerate(seeds)])
    return nom, table


def spread_pct(nominal, seeds, names=OUTPUTS):
    """{output: sample sigma over the seeds in % of nominal}, and the worst of them."""
    nom, table = _table(nominal, seeds, names)
    each = dict(zip(names, table.std(axis=0, ddof=1) / nom * 100))
    return each, max(each.values())


def worst_pct(nominal, seeds, names=OUTPUTS):
    """{output: largest |value - nominal| over the seeds in % of nominal}, and the worst of them."""
    nom, table = _table(nominal, seeds, names)
    each = dict(zip(names, np.abs(table / nom - 1).max(axis=0) * 100))
    return each, max(each.values())


def temp_spread_pct(values):
    """(max - min) / mean of a current over a temperature sweep, %: two or more finite positive values."""
    x = np.array([_finite(v, f"temperature point {k}") for k, v in enumerate(values)])
    if len(x) < 2 or np.any(x <= 0):
        raise BiasError(f"a temperature spread needs two or more positive values, got {list(values)}")
    return float((x.max() - x.min()) / x.mean() * 100)


def supply_pct_v(high, low, dv=2 * DVDD):
    """Relative change per volt of supply, %/V, from the values at vdd + dv/2 and vdd - dv/2."""
    h, l = _finite(high, "value at the high supply"), _finite(low, "value at the low supply")
    if h <= 0 or l <= 0:
        raise BiasError(f"currents must be positive: {h}, {l}")
    return (h - l) / ((h + l) / 2) / dv * 100


# decks
LOADS = """\
* current probes
Vmn ibn_o ibn_l 0
Vmr ib_o ib_l 0
* CP input stand-in: NMOS diode, stack of two 4-fin lvt (as benches/bias.sp)
Nl1a ibn_l ibn_l l1 0 nmos_lvt nfin=4
Nl1b l1 ibn_l 0 0 nmos_lvt nfin=4
* ring V2I tail reference stand-in: NMOS diode, stack of two 8-fin lvt
Nl2a ib_l ib_l l2 0 nmos_lvt nfin=8
Nl2b l2 ib_l 0 0 nmos_lvt nfin=8
* vpre load: filter-sized capacitor
Cvp vpre 0 1p
"""


def startup_deck():
    """One seed's start-up: supplies ramped 0 -> vdd from 1 to 2 ns, pd held low through 500 ohm."""
    t0 = T_END - T_AVG
    lines = ["bias bench: start-up from a 1 ns supply ramp, pd low, loads as benches/bias.sp",
             '.include "header.spice"', '.include "cells.spice"', ".option method=trap",
             "Vddb vddb 0 PWL(0 0 1n 0 2n {vdd})", "Vddl vddl 0 PWL(0 0 1n 0 2n {vdd})",
             "Vpd pds 0 0", "Rpd pds pd 500",
             "Xb pd ibn_o ib_o vpre vddb 0 bias", LOADS,
             f".tran 5p {T_END:g}", ".control", "run"]
    for name, probe in (("ibn", "Vmn"), ("ib", "Vmr")):
        lines += [f"meas tran {name}_a avg i({probe}) from={t0:g} to={T_END:g}", f"let {name}_ua = {name}_a*1e6",
                  f'echo "{name}_ua = $&{name}_ua"']
        # settling time, the last time off by more than SETTLE
        lines += [f"let off = abs(i({probe})/{name}_a - 1) gt {SETTLE:g}", "let tset = (vecmax(time*off) - 1e-9)*1e9",
                  f'echo "{name}_settle_ns = $&tset"']
    # ib's ripple, because an oscillating core would hide in the averages
    lines += [f"meas tran ibv_pp pp v(ib_o) from={t0:g} to={T_END:g}", "let ripple = ibv_pp*1e3",
              'echo "ib_ripple_mv = $&ripple"']
    lines += ["echo deck finished", ".endc", ".end", ""]
    return "\n".join(lines)


def _run(c, label, netlist=None, where=None):
    """One start-up run in c.folder/label of netlist (default the nominal cells), where replacing the corner's
    conditions."""
    folder = c.folder / label
    cond = {**(getattr(c, "where", None) or {}), **(where or {})}
    found, _ = spice.run(f"{label}.sp", folder, c.name, text=startup_deck(), where=cond or None,
                         nice=getattr(c, "nice", 0), cells=netlist)
    c.log.append(f"{label}: start-up deck, {'nominal' if netlist is None else 'seeded'} netlist"
                 f"{', ' + str(where) if where else ''}")
    return found


def figures(c):
    base = {**spice.corners()[c.name], **(getattr(c, "where", None) or {})}
    netlist = spice.netlist_text()
    jobs = [("seed0", None, None)]
    jobs += [(f"seed{s}", mismatch.seeded_netlist(netlist, s)[0], None) for s in mismatch.SEEDS]
    jobs += [(f"temp{t}".replace("-", "m"), None, {"temp": t}) for t in TEMPS if t != base["temp"]]
    jobs += [("vdd_hi", None, {"vdd": round(base["vdd"] + DVDD, 6)}), ("vdd_lo", None, {"vdd": round(base["vdd"] - DVDD, 6)})]
    found = dict(zip([j[0] for j in jobs], c.each(lambda job: _run(c, *job), jobs)))
    runs = {k: {n: v.get(f"{n}_ua") for n in OUTPUTS} for k, v in found.items()}
    dead = [k for k, r in runs.items() if not all(_finite(r[n], f"{k} {n}") > DESIGN_UA[n] / 2 for n in OUTPUTS)]
    if dead:
        raise BiasError(f"dead cell (an output under half its design value after start-up): {', '.join(dead)}: "
                        f"{ {k: runs[k] for k in dead} }")
    nominal, seeds = runs["seed0"], [runs[f"seed{s}"] for s in mismatch.SEEDS]
    sig, sig_worst = spread_pct(nominal, seeds)
    dev, dev_worst = worst_pct(nominal, seeds)
    ib_t = [runs["seed0" if t == base["temp"] else f"temp{t}".replace("-", "m")]["ib"] for t in TEMPS]
    out = {"bias_spread_pct": sig_worst, "bias_worst_pct": dev_worst, "ib_temp_pct": temp_spread_pct(ib_t)}
    out.update({f"{n}_ua": nominal[n] for n in OUTPUTS})
    out.update({f"{n}_sigma_pct": sig[n] for n in OUTPUTS})
    out.update({f"{n}_worst_pct": dev[n] for n in OUTPUTS})
    out.update({f"ib_{t}c_ua".replace("-", "m"): v for t, v in zip(TEMPS, ib_t)})
    out["ib_kvdd_pct_v"] = supply_pct_v(runs["vdd_hi"]["ib"], runs["vdd_lo"]["ib"])
    out["ripple_worst_mv"] = max(_finite(found[k].get("ib_ripple_mv"), f"{k} ripple") for k in runs)
    out["settle_worst_ns"] = max(_finite(found[k].get(f"{n}_settle_ns"), f"{k} settling time") for k in runs
                                 for n in OUTPUTS)
    return out


def main():
    return command(__doc__, "bias", figures)


if __name__ == "__main__":
    sys.exit(main())
