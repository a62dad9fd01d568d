"""Bench warmtile: band and trim chosen at start-up, held while the tile warms or cools (design review, second round,
case S2). A short command bench on transistors."""
import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from tilehop.bench import mismatch
from tilehop.measure import waveform
from tilehop.sim import spice
from tilehop.bench.common import Corner, command

COLD, HOT = -40.0, 125.0
DIRECTIONS = (("cold_hot", COLD, HOT), ("hot_cold", HOT, COLD))
WINDOW_EDGE = 0.20          # V: the control window is 0.20 V to vdd - 0.20 V
VSWEEP_POINTS = 12
VSWEEP_RAIL = 0.05          # V: the vctrl sweep runs from this above vss to this below vdd
VSWEEP_EDGE = 20e-12        # vctrl's step, which then settles behind the deck's 1 kohm and 50 fF


class WarmError(waveform.MeasureError):
    """A run's output or a table that the warm-tile bench cannot use."""


# arithmetic
def window(vdd):
    """The control window (lo, hi) at a supply."""
    if not (isinstance(vdd, (int, float)) and math.isfinite(vdd) and vdd > 2 * WINDOW_EDGE):
        raise WarmError(f"supply {vdd!r} leaves no control window")
    return WINDOW_EDGE, vdd - WINDOW_EDGE


def margin(v, lo, hi):
    """Least distance (V) of v from the window's ends: positive inside, negative outside."""
    for name, x in (("v", v), ("lo", lo), ("hi", hi)):
        if not isinstance(x, (int, float, np.floating)) or not math.isfinite(x):
            raise WarmError(f"margin: {name} is not a finite number: {x!r}")
    if not lo < hi:
        raise WarmError(f"margin: window {lo} .. {hi} is empty")
    return float(min(v - lo, hi - v))


def level_at(levels, freqs, target):
    """(level, where): the vctrl at which a ring runs at target, on a PCHIP curve through the measured points.

    where is "inside", or "below" or "above" with the end point on that side when target lies beyond the sweep.
    Only the points above the highest NaN (a ring too slow to measure) are used, because below a slow level a ring
    can still read a frequency left from its start-up."""
    from scipy.interpolate import PchipInterpolator
    from scipy.optimize import brentq
    try:
        x = np.asarray(levels, dtype=float)
        f = np.asarray(freqs, dtype=float)
        target = float(target)
    except (TypeError, ValueError):
        raise WarmError("level_at: levels, frequencies and target must be numbers") from None
    if x.ndim != 1 or x.shape != f.shape:
        raise WarmError(f"level_at: {x.shape} levels against {f.shape} frequencies")
    if not np.all(np.isfinite(x)) or np.any(np.diff(x) <= 0):
        raise WarmError("level_at: levels must be finite and rise")
    if not math.isfinite(target) or target <= 0:
        raise WarmError(f"level_at: target {target!r} is not a positive frequency")
    if np.any(np.isinf(f)):
        raise WarmError(f"level_at: an infinite frequency: {f}")
    slow = np.nonzero(np.isnan(f))[0]
    first = int(slow[-1]) + 1 if slow.size else 0
    x, f = x[first:], f[first:]
    if x.size < 3:
        raise WarmError(f"level_at: {x.size} running levels, need 3")
    if np.any(np.diff(f) <= 0):
        raise WarmError(f"level_at: frequency does not rise with the level: {np.round(f / 1e9, 4)} GHz")
    if target < f[0]:
        return float(x[0]), "below"
    if target > f[-1]:
        return float(x[-1]), "above"
    curve = PchipInterpolator(x, f)
    return float(brentq(lambda v: float(curve(v)) - target, x[0], x[-1], xtol=1e-7)), "inside"


def channel_margin(level, where, lo, hi):
    """The margin (V) of vctrl at a level from level_at. Beyond the sweep the end's margin is only an upper bound,
    so it is returned where it is negative and raises WarmError otherwise."""
    m = margin(level, lo, hi)
    if where == "inside":
        return m
    if where not in ("below", "above"):
        raise WarmError(f"channel_margin: unknown place {where!r}")
    if m >= 0:
        raise WarmError(f"channel_margin: the channel lies {where} a sweep whose end ({level:.3f} V) is inside the "
                        f"window {lo:.2f} .. {hi:.2f} V: vctrl not measured")
    return m


def held_errors(up, down, trim):
    """(up, down, worst with its sign): the gain errors of both hops at a held trim, from the tables over trims."""
    up = mismatch._table(up, "up-hop errors")
    down = mismatch._table(down, "down-hop errors")
    if isinstance(trim, bool) or not isinstance(trim, (int, np.integer)) or not 0 <= trim < up.size:
        raise WarmError(f"held trim {trim!r} is not a code 0..{up.size - 1}")
    return float(up[trim]), float(down[trim]), mismatch.worst_abs([up[trim], down[trim]])


def _finite(values, what):
    """Refuse an empty table or a value that is not a finite number."""
    if not values:
        raise WarmError(f"{what}: no values")
    for label, x in values.items():
        if not isinstance(x, (int, float, np.floating)) or not math.isfinite(x):
            raise WarmError(f"{what}: {label} is not a finite number: {x!r}")


def worst_margin(margins):
    """(label, margin) of the least margin among {label: margin}; first on a tie."""
    _finite(margins, "worst_margin")
    label = min(margins, key=lambda k: margins[k])
    return label, float(margins[label])


def worst_error(errors):
    """(label, error) of the error of largest magnitude among {label: error}, sign kept; first on a tie."""
    _finite(errors, "worst_error")
    label = max(errors, key=lambda k: abs(errors[k]))
    return label, float(errors[label])


def combine(directions):
    """The bench's two summary figures from the directions' results, and which direction and channel set each."""
    if not directions:
        raise WarmError("combine: no direction")
    margins, errors = {}, {}
    for name, r in directions.items():
        try:
            for ch, m in r["margins"].items():
                margins[f"{name} {ch}"] = m
            errors[name] = r["held"]
        except (KeyError, TypeError, AttributeError):
            raise WarmError(f"combine: direction {name} lacks margins or a held error") from None
    where_m, m = worst_margin(margins)
    where_e, e = worst_error(errors)
    return {"warm_vctrl_margin_mv": m * 1e3, "warm_gain_err_pct": abs(e) * 100}, where_m, where_e


# decks
def vctrl_sweep_deck(band, vdd, i_code0, i_code2, points=VSWEEP_POINTS, rail=VSWEEP_RAIL):
    """The mismatch bench's ring deck with vctrl stepped up over points levels at i_code0, then down at i_code2.
    Returns (deck text, plateau starts, levels, currents)."""
    levels = list(np.linspace(rail, vdd - rail, points))
    vs = levels + levels[::-1]
    currents = [i_code0] * points + [i_code2] * points
    text, starts = mismatch.ring_sweep_deck(band, 0.0, currents)
    vpoints = [f"0 {vs[0]:.6g}"]
    for k in range(1, len(vs)):
        vpoints += [f"{starts[k] - VSWEEP_EDGE:.6g} {vs[k - 1]:.6g}", f"{starts[k]:.6g} {vs[k]:.6g}"]
    text, n = re.subn(r"(?m)^Vc vcs 0 \S+$", "Vc vcs 0 PWL(" + " ".join(vpoints) + ")", text)
    if n != 1:
        raise WarmError("the ring deck has no single 'Vc vcs 0 ...' line to step")
    lines = text.split("\n")
    lines[0] = (f"warm-tile vctrl sweep: band {band}, vctrl {rail:.3f} .. {vdd - rail:.3f} V over {points} levels, "
                f"up at {i_code0 * 1e6:.3f} uA then down at {i_code2 * 1e6:.3f} uA added")
    return "\n".join(lines), starts, vs, currents


# runs
def centre_frequency(c, tag, netlist, band):
    """The ring's frequency (Hz, 0 where too slow to measure) and v(idac) at the window centre of a band."""
    text, starts = mismatch.ring_sweep_deck(band, c.vdd / 2, [0.0], plateau=mismatch.SEARCH_PLATEAU,
                                            settle=mismatch.SEARCH_SETTLE)
    folder = mismatch._run(c, f"{tag}_band{band}", text, netlist)
    t, (v, vs) = waveform.read_wrdata(folder / "ring.txt", 2)
    edges = waveform.crossings(t, v, c.vdd / 2, "rise")
    e = edges[edges > starts[0] + 0.3 * mismatch.SEARCH_PLATEAU]
    fq = (len(e) - 1) / (e[-1] - e[0]) if len(e) >= 3 else 0.0
    return fq, float(mismatch.plateau_means(t, vs, starts, mismatch.SEARCH_PLATEAU, (0.3, 0.98))[0])


def held_measure(c, netlist, band, trim, tag="held"):
    """The gain errors and both channels' vctrl at corner c with band and trim held."""
    F = mismatch
    f_c, _ = centre_frequency(c, tag, netlist, band)
    m = F.pair_curve(c, tag, netlist, band, f_c, fail=WarmError)
    up, down, steps, i0, pair, v_hop, runs = m["up"], m["down"], m["steps"], m["i0"], m["pair"], m["v_hop"], m["runs"]
    e_up, e_down, held = held_errors(up, down, trim)
    again = F.seed_figures(up, down)
    # vctrl of both channels
    text, starts, vs, _ = vctrl_sweep_deck(band, c.vdd, float(i0[trim]), float(i0[trim] + steps[trim]))
    folder = F._run(c, f"{tag}_vctrl_b{band}_t{trim}", text, netlist)
    t, (v, _) = waveform.read_wrdata(folder / "ring.txt", 2)
    fs = F.plateau_frequencies(t, v, c.vdd / 2, starts, F.RING_PLATEAU, slow=np.nan)
    n = len(vs) // 2
    lo, hi = window(c.vdd)
    levels, places, margins, sweeps = {}, {}, {}, {}
    for ch, target, xs, ys in (("4.5", F.F_UP_FROM, vs[:n], fs[:n]), ("5.0", F.F_DOWN_FROM, vs[n:][::-1],
                                                                        fs[n:][::-1])):
        level, place = level_at(xs, ys, target)
        levels[ch], places[ch], margins[ch] = level, place, channel_margin(level, place, lo, hi)
        sweeps[ch] = ys
    return {"band": band, "trim": trim, "f_centre": f_c, "up": e_up, "down": e_down, "held": held,
            "trim_other": again["trim"], "after_other": again["after"], "raw_other": again["raw"],
            "step_mid_ua": steps[F.TRIM_MID] * 1e6, "step_held_ua": steps[trim] * 1e6, "i0_held_ua": i0[trim] * 1e6,
            "ki_ghz_per_ma": F.F_STEP / (pair[1] - pair[0]) / 1e12, "vsum": v_hop, "ring_runs": runs,
            "levels": levels, "places": places, "margins": margins, "sweep_levels": vs[:n], "sweeps": sweeps,
            "window": (lo, hi)}


def direction(c, name, t_start, t_other, netlist, jobs):
    """One direction: start-up at t_start, band and trim held, read at t_other."""
    where = dict(getattr(c, "where", {}) or {})
    c0 = Corner(c.name, c.folder / name / "start", jobs, where={**where, "temp": t_start}, nice=c.nice)
    c1 = Corner(c.name, c.folder / name / "other", jobs, where={**where, "temp": t_other}, nice=c.nice)
    start = time.time()
    try:
        r0 = mismatch.measure_seed(c0, 0, netlist, sigma=0.0)
        r1 = held_measure(c1, netlist, r0["band"], int(r0["trim"]))
    finally:
        c.log.extend(f"{name}/start ({t_start:+.0f} C): {line}" for line in c0.log)
        c.log.extend(f"{name}/other ({t_other:+.0f} C): {line}" for line in c1.log)
    return {"name": name, "t_start": t_start, "t_other": t_other, "start": r0, "other": r1,
            "margins": r1["margins"], "held": r1["held"], "run_s": time.time() - start}


def centre_text(f):
    """The band's frequency at the window centre, or what a 0 from the reading means."""
    return f"{f / 1e9:.3f} GHz" if f > 0 else "too slow for the plateau reading (not measured)"


def direction_lines(d):
    """Comment lines of one direction."""
    r0, r1 = d["start"], d["other"]
    out = [f"# {d['name']}: start-up at {d['t_start']:+.0f} C: " + mismatch.seed_line(r0)[2:],
           f"# {d['name']}: at {d['t_other']:+.0f} C with band {r1['band']} and trim {r1['trim']} held: gain error up "
           f"{r1['up'] * 100:+.2f} %, down {r1['down'] * 100:+.2f} %; code-2 step at the held trim "
           f"{r1['step_held_ua']:.1f} uA, ring {r1['ki_ghz_per_ma']:.2f} GHz/mA between the pair (start "
           f"{r0['ki_ghz_per_ma']:.2f}), band at the window centre {centre_text(r1['f_centre'])} (start "
           f"{centre_text(r0['f_centre'])}); a new calibration there would reach trim {r1['trim_other']} "
           f"({r1['after_other'] * 100:+.2f} %); {r1['ring_runs']} ring run(s)"]
    lo, hi = r1["window"]
    for ch in ("4.5", "5.0"):
        note = {"inside": "", "below": " (the channel lies below the sweep: vctrl under this level, margin at most "
                                       "this)",
                "above": " (the channel lies above the sweep: vctrl over this level, margin at most this)"}
        out.append(f"# {d['name']}: {ch} GHz channel: vctrl {r1['levels'][ch]:.4f} V in the window {lo:.2f} .. "
                   f"{hi:.3f} V, margin {r1['margins'][ch] * 1e3:+.1f} mV{note[r1['places'][ch]]}")
        out.append(f"# {d['name']}: {ch} GHz sweep (V: GHz): " + ", ".join(
            f"{x:.3f}: {'slow' if np.isnan(y) else f'{y / 1e9:.3f}'}"
            for x, y in zip(r1["sweep_levels"], r1["sweeps"][ch])))
    return out


def direction_figures(d):
    """The figures of one direction, named D_..."""
    r0, r1, p = d["start"], d["other"], d["name"]
    return {f"{p}_band": r0["band"], f"{p}_trim": r0["trim"], f"{p}_err_start_pct": abs(r0["after"]) * 100,
            f"{p}_gain_err_pct": r1["held"] * 100, f"{p}_gain_up_pct": r1["up"] * 100,
            f"{p}_gain_down_pct": r1["down"] * 100, f"{p}_trim_other": r1["trim_other"],
            f"{p}_vctrl45_v": r1["levels"]["4.5"], f"{p}_vctrl50_v": r1["levels"]["5.0"],
            f"{p}_margin_mv": min(r1["margins"].values()) * 1e3,
            f"{p}_step_drift_pct": (r1["step_mid_ua"] / r0["step_mid_ua"] - 1) * 100,
            f"{p}_ki_drift_pct": (r1["ki_ghz_per_ma"] / r0["ki_ghz_per_ma"] - 1) * 100,
            **{f"{p}_fcentre_{end}_ghz": r["f_centre"] / 1e9 for end, r in (("start", r0), ("other", r1))
               if r["f_centre"] > 0}}   # 0 is a centre too slow to read, said on its comment line


def figures(c):
    """{figure: value} of both directions at this corner."""
    start = time.time()
    netlist = spice.netlist_text()
    jobs = max(1, c.jobs // len(DIRECTIONS))
    with ThreadPoolExecutor(min(c.jobs, len(DIRECTIONS))) as pool:
        done = list(pool.map(lambda d: direction(c, d[0], d[1], d[2], netlist, jobs), DIRECTIONS))
    conditions = {**spice.corners()[c.name], **(getattr(c, "where", {}) or {})}
    print(f"# warm tile at {c.name} (process {conditions['process']}, vdd {conditions['vdd']} V, rscale "
          f"{conditions['rscale']}, cscale {conditions['cscale']}; temperature replaced), started "
          f"{time.strftime('%Y-%m-%d %H:%M', time.localtime(start))}, schematic (transistors), no mismatch", flush=True)
    for d in done:
        for line in direction_lines(d):
            print(line, flush=True)
    summary, where_m, where_e = combine({d["name"]: d for d in done})
    print(f"# least vctrl margin: {where_m}; worst held gain error: {where_e}", flush=True)
    out = dict(summary)
    for d in done:
        out.update(direction_figures(d))
    out["warm_run_s"] = time.time() - start
    return out


def main():
    return command(__doc__, "warmtile", figures)


if __name__ == "__main__":
    sys.exit(main())
