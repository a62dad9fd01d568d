"""The supply-noise budget: the output's time interval error with 5 mV peak of supply ripple at 10 MHz, 100 MHz and
1 GHz, open loop on transistors and closed loop through the model's error transfer, and the jitter budget table.
"""
import argparse
import json
import math
import resource
import sys
import time
from pathlib import Path

import numpy as np

from tilehop.bench import supply
from tilehop.measure import waveform
from tilehop.model import pll
from tilehop.bench.common import (CODE_HOP, F_BASE, F_LOCK, FREF, N_LOCK, ROOT, TRIM_MID, Corner, dac_at, find_band,
                           fitted_ring, kvco_at, vctrl_for)

RIPPLE = supply.RIPPLE            # 5 mV peak
T_START = supply.T_START          # 3 ns of start-up left out of every measurement
MIN_PERIODS = 2.0                 # ripple periods the supply-gain fit needs, less 0.1 for the cycles cut at the ends
# label: (ripple frequency, ripple periods measured, time steps a 6 GHz cycle)
RUNS = {
    "r1g": (1e9, 3, 200),
    "r100": (100e6, 3, 200),
    "r100s": (100e6, 2, 50),
    "r10": (10e6, 2, 50),
}
ORDER = ("r10", "r1g", "r100", "r100s")   # the long run first
BUDGET_F = {"r10": 10e6, "r100": 100e6, "r1g": 1e9}   # the run whose figure stands at each ripple frequency
SUPPLY_LIMIT_PS = 12.0            # row supply_jitter's limit at 100 MHz, held here at every ripple frequency
RJ_LIMIT_PS = 4.0                 # row random_jitter's limit, rms
SPUR_LIMIT_DBC = -32.0            # row reference_spur's limit (slow corner)
SWEEP_F = np.logspace(6, 8, 41)   # ripple frequencies of the model's sweep, 1 to 100 MHz
BER = 1e-12                       # bit error ratio of the total jitter's random part (dual-Dirac)


class BudgetError(ValueError):
    """An input of the budget is missing, not finite or out of its range."""


def _finite(value, name, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)):
        raise BudgetError(f"{name}: expected a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value) or (positive and value <= 0):
        raise BudgetError(f"{name}: {'positive ' if positive else ''}finite number needed, got {value!r}")
    return value


# arithmetic
def supply_gain(edges, f_mod, amplitude, min_periods=MIN_PERIODS):
    """The supply gain of an edge train under a supply ripple, by supply.ripple_fm over at least min_periods of
    f_mod."""
    f_mod = _finite(f_mod, "f_mod", positive=True)
    amplitude = _finite(amplitude, "amplitude")
    if amplitude == 0:
        raise BudgetError("amplitude must be non-zero")
    return supply.ripple_fm(edges, f_mod, amplitude, min_periods=min_periods - 0.1)


def tie_from_gain(kvdd, kvdd_quad, amplitude, f_mod, f0):
    """Peak-to-peak TIE (s) of a clock at f0 whose frequency moves by (kvdd, kvdd_quad) Hz/V under a supply
    sinusoid of peak amplitude at f_mod, 2 |K| amplitude / (2 pi f_mod f0)."""
    k = math.hypot(_finite(kvdd, "kvdd"), _finite(kvdd_quad, "kvdd_quad"))
    return 2 * k * abs(_finite(amplitude, "amplitude")) / (2 * math.pi * _finite(f_mod, "f_mod", True)
                                                            * _finite(f0, "f0", True))


def error_transfer(open_loop, f, delay=0.0):
    """|1 / (1 + L(j 2 pi f) exp(-j 2 pi f delay))|, the share of a phase disturbance at the oscillator that reaches
    the output of the closed loop at f. open_loop is a callable of s."""
    f = _finite(f, "f", positive=True)
    delay = _finite(delay, "delay")
    s = 2j * math.pi * f
    loop = complex(np.squeeze(open_loop(s))) * np.exp(-s * delay)
    if not np.isfinite(loop):
        raise BudgetError(f"loop transfer not finite at {f} Hz")
    return float(abs(1 / (1 + loop)))


def closed_tie_sweep(kvdd, kvdd_quad, amplitude, f0, open_loop, freqs, delay=0.0):
    """[(f, TIE pp in s)] of the closed loop at each ripple frequency, the ring's supply gain held at one
    measurement."""
    return [(float(f), tie_from_gain(kvdd, kvdd_quad, amplitude, f, f0) * error_transfer(open_loop, f, delay))
            for f in freqs]


def spur_dj_pp(dbc, f0):
    """Peak-to-peak deterministic jitter (s) of a one-sideband reference spur of dbc on a carrier at f0. The phase
    deviation is beta = 2 * 10^(dbc / 20) rad peak, so the jitter is beta / (pi f0)."""
    dbc = _finite(dbc, "spur (dBc)")
    if dbc >= -10:
        raise BudgetError(f"spur {dbc} dBc: the narrow-band relation needs a spur well below the carrier")
    beta = 2 * 10 ** (dbc / 20)
    return beta / (math.pi * _finite(f0, "f0", positive=True))


def q_ber(ber=BER):
    """The dual-Dirac Q of a bit error ratio: Q = sqrt(2) erfcinv(2 ber) (7.034 at 1e-12, transition density 1)."""
    from scipy.special import erfcinv
    ber = _finite(ber, "ber", positive=True)
    if ber >= 0.5:
        raise BudgetError(f"ber {ber} must be below 0.5")
    return float(math.sqrt(2) * erfcinv(2 * ber))


def total_jitter_pp(rj_rms, dj_pp, ber=BER):
    """Total jitter peak to peak at a bit error ratio (dual-Dirac): sum of the deterministic parts plus 2 Q rj_rms."""
    rj = _finite(rj_rms, "rj_rms")
    if rj < 0:
        raise BudgetError(f"rj_rms {rj} is negative")
    dj = [_finite(d, "dj_pp") for d in dj_pp]
    if any(d < 0 for d in dj):
        raise BudgetError(f"a negative deterministic jitter in {dj}")
    return sum(dj) + 2 * q_ber(ber) * rj


def worst(values):
    """(name, value) of the largest value of a {name: value} dict, refusing an empty or non-finite one."""
    if not values:
        raise BudgetError("nothing to take the worst of")
    checked = {k: _finite(v, k) for k, v in values.items()}
    name = max(checked, key=checked.get)
    return name, checked[name]


def parse_corner_values(text, name):
    """'typ=-51.4,slow=-53.2' -> {'typ': -51.4, 'slow': -53.2}; raises on a garbled item."""
    out = {}
    for item in (text or "").split(","):
        if not item.strip():
            continue
        key, sep, value = item.partition("=")
        if not sep or key.strip() not in ("typ", "slow", "fast"):
            raise BudgetError(f"{name}: item {item!r} is not CORNER=NUMBER")
        try:
            out[key.strip()] = _finite(float(value), f"{name} {key}")
        except ValueError:
            raise BudgetError(f"{name}: item {item!r} is not CORNER=NUMBER") from None
    return out


# runs of one corner
def _cpu_children():
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def ripple_run(c, label, band, vc, f_ripple, periods, steps):
    """The figures of one supply-deck run with the ripple at f_ripple: the direct TIE and the supply-gain fit."""
    params = supply.deck_params(c, band, vc, RIPPLE, T_START + periods / f_ripple, steps)
    params["fripple"] = float(f_ripple)
    cpu0, wall0 = _cpu_children(), time.time()
    _, folder = c.run("ring_supply.sp", label, **params)
    cpu, wall = _cpu_children() - cpu0, time.time() - wall0
    edges = supply.out_edges(c, folder, T_START)
    f_run = waveform.frequency(edges)
    if abs(f_run / F_LOCK - 1) > supply.RUN_TOL:
        raise waveform.MeasureError(f"{label}: ran at {f_run / 1e9:.4f} GHz, more than {supply.RUN_TOL:.1%} from 6 GHz")
    # the edges span the run's periods less up to one output cycle at each end
    g = supply_gain(edges, f_ripple, RIPPLE, min_periods=periods - 2 * f_ripple / F_LOCK)
    return {"f_ripple_hz": f_ripple, "periods": periods, "steps": steps, "f_ghz": f_run / 1e9,
            "tie_direct_ps": waveform.tie_pp(edges) * 1e12, "tie_fit_ps": g["tie_pp"] * 1e12,
            "kvdd_ghz_per_v": g["kvdd"] / 1e9, "kvdd_quad_ghz_per_v": g["kvdd_quad"] / 1e9,
            "lag_deg": g["lag_deg"], "edges": int(len(edges)), "cpu_s": cpu, "wall_s": wall}


def model_loop(params_path, band, corner):
    """The model's open loop at 6 GHz in the run's band, and its figures."""
    p = pll.Params.from_json(params_path)
    if p.corner != corner:
        raise BudgetError(f"{params_path}: parameters of corner {p.corner}, not {corner}")
    v = p.v_lock(band, F_LOCK, p.i_zero(TRIM_MID))
    for _ in range(3):   # the DAC's current follows vctrl
        v = p.v_lock(band, F_LOCK, p.i_zero(TRIM_MID) + CODE_HOP * p.i_lsb(TRIM_MID, v))
    if not p.vlo <= v <= p.vhi:
        raise BudgetError(f"model: 6 GHz in band {band} needs vctrl {v:.3f} V, outside the window")
    fc, pm = p.margins(band, v, N_LOCK)
    return p.open_loop(band, v, N_LOCK), {"model_vctrl_v": v, "model_kvco_ghz_per_v": p.kvco(band, v) / 1e9,
                                          "model_fc_mhz": fc / 1e6, "model_pm_deg": pm}


def derive(r):
    """Add the open- and closed-loop TIE to one run's figures.

    The open-loop TIE is the larger of the direct and the fitted one, because over a few periods the direct figure
    loses the line fit's share of the sinusoid and the fit leaves out harmonics and drift."""
    r["tie_open_ps"] = max(r["tie_direct_ps"], r["tie_fit_ps"])
    r["tie_closed_ps"] = r["tie_open_ps"] * r["e_model"]
    r["tie_closed_delay_ps"] = r["tie_open_ps"] * r["e_model_delay"]
    return r


def corner_runs(c, params_path):
    """Every figure of one corner."""
    cpu0, wall0 = _cpu_children(), time.time()
    band = find_band(c, F_BASE)
    loop, figs = model_loop(params_path, band, c.name)   # first, so a band the model cannot lock fails early
    fit = fitted_ring(c, band)
    _, i_code = dac_at(c, fit, F_LOCK, CODE_HOP, TRIM_MID)
    vc_fit = vctrl_for(fit, F_LOCK - fit["ki"] * i_code)
    vc, f_solved, tries = supply.solve_vctrl(c, band, vc_fit, kvco_at(fit, vc_fit))
    out = {"corner": c.name, "band": band, "vctrl_v": vc, "solve_runs": tries, "f_solved_ghz": f_solved / 1e9,
           "prep_cpu_s": _cpu_children() - cpu0, "prep_wall_s": time.time() - wall0, "runs": {}}
    for label in ORDER:
        f_ripple, periods, steps = RUNS[label]
        out["runs"][label] = ripple_run(c, label, band, vc, f_ripple, periods, steps)
    out.update(figs)
    out["params_file"] = str(params_path)
    for label, f in BUDGET_F.items():
        r = out["runs"][label]
        r["e_model"] = error_transfer(loop, f)
        r["e_model_delay"] = error_transfer(loop, f, delay=0.5 / FREF)
        derive(r)
    a, b = out["runs"]["r100s"], out["runs"]["r100"]
    out["recipe_check_pct"] = (a["tie_fit_ps"] / b["tie_fit_ps"] - 1) * 100
    out["kvdd_check_pct"] = (a["kvdd_ghz_per_v"] / b["kvdd_ghz_per_v"] - 1) * 100
    out["cpu_s"] = _cpu_children() - cpu0
    out["wall_s"] = time.time() - wall0
    return out


def printed(out):
    """The `name = number` lines of one corner's result (what tilehop.sim.record keeps)."""
    lines = {"band": out["band"], "vctrl_v": out["vctrl_v"], "model_fc_mhz": out["model_fc_mhz"],
             "model_pm_deg": out["model_pm_deg"], "recipe_check_pct": out["recipe_check_pct"],
             "kvdd_check_pct": out["kvdd_check_pct"]}
    names = {"r10": "10mhz", "r100": "100mhz", "r1g": "1ghz"}
    for label, tag in names.items():
        r = out["runs"][label]
        lines[f"tie_open_{tag}_ps"] = r["tie_open_ps"]
        lines[f"e_{tag}"] = r["e_model"]
        lines[f"tie_closed_{tag}_ps"] = r["tie_closed_ps"]
        lines[f"kvdd_{tag}_ghz_per_v"] = r["kvdd_ghz_per_v"]
    lines["tie_fit_100mhz_short_ps"] = out["runs"]["r100s"]["tie_fit_ps"]
    for label in ORDER:
        lines[f"cpu_{label}_s"] = out["runs"][label]["cpu_s"]
    lines["prep_cpu_s"] = out["prep_cpu_s"]
    lines["budget_cpu_s"] = out["cpu_s"]
    lines["budget_run_s"] = out["wall_s"]
    return "\n".join(f"{k} = {v:.6g}" for k, v in lines.items())


KEEP = ("tie_closed_10mhz_ps,tie_closed_100mhz_ps,tie_closed_1ghz_ps,tie_open_10mhz_ps,e_10mhz,recipe_check_pct,"
        "budget_cpu_s,budget_run_s")


# document
def load_runs(folder):
    """{corner: result} from FOLDER/CORNER/budget.json for typ, slow and fast."""
    results = {}
    for corner in ("typ", "slow", "fast"):
        path = Path(folder) / corner / "budget.json"
        try:
            results[corner] = json.loads(path.read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise BudgetError(f"{path}: no result of corner {corner} ({error})") from None
        if results[corner].get("corner") != corner:
            raise BudgetError(f"{path}: holds corner {results[corner].get('corner')!r}")
    return results


def budget_rows(results, spur, rj=None):
    """The budget's rows per corner: supply-induced, reference spur, random where rj gives it, and the total."""
    rows = {}
    for corner, out in results.items():
        closed = {label: out["runs"][label]["tie_closed_ps"] for label in BUDGET_F}
        which, supply_ps = worst(closed)
        if corner not in spur:
            raise BudgetError(f"no reference spur figure for corner {corner}")
        spur_ps = spur_dj_pp(spur[corner], F_LOCK) * 1e12
        row = {"supply_ps": supply_ps, "supply_at": which, "supply_margin_ps": SUPPLY_LIMIT_PS - supply_ps,
               "spur_dbc": spur[corner], "spur_ps": spur_ps,
               "spur_margin_ps": spur_dj_pp(SPUR_LIMIT_DBC, F_LOCK) * 1e12 - spur_ps,
               "dj_ps": supply_ps + spur_ps}
        if rj is not None and corner in rj:
            row["rj_ps"] = rj[corner]
            row["rj_margin_ps"] = RJ_LIMIT_PS - rj[corner]
            row["tj_ps"] = total_jitter_pp(rj[corner] * 1e-12, [supply_ps * 1e-12, spur_ps * 1e-12]) * 1e12
        rows[corner] = row
    return rows


def _f(x, digits=3):
    return f"{x:.{digits}g}"


def write_doc(path, results, spur, spur_run, rj=None, rj_run=None, runs_folder="build/budget", runs_folder_path=None):
    corners = ("typ", "slow", "fast")
    runs_folder_path = runs_folder_path or ROOT / runs_folder
    rows = budget_rows(results, spur, rj)
    fname = {"r10": "10 MHz", "r100": "100 MHz", "r1g": "1 GHz", "r100s": "100 MHz (short recipe)"}
    lim_spur_ps = spur_dj_pp(SPUR_LIMIT_DBC, F_LOCK) * 1e12
    q = q_ber()
    L = []
    L.append("<!-- Generated by tilehop/study/supply_budget.py (python3 -m tilehop.study.supply_budget --doc); do not edit, rerun "
             "make supply-budget-doc. -->")
    L.append("# tilehop: the supply-noise and jitter budget\n")
    L.append("Generated by tilehop/study/supply_budget.py from the run folders in "
             f"{runs_folder}/CORNER/budget.json (runs of `make supply-budget`, recorded with date and commit in "
             "doc/supply-budget-runs.md). Schematic level: every open-loop figure is transistors, every closed-loop "
             "figure is that transistor figure through the model's error transfer.\n")
    L.append("## How each figure is made\n")
    L.append("- Open loop, transistors: benches/ring_supply.sp (bias, DAC, ring, prescaler and output buffer on a "
             "supply with 5 mV peak of ripple, 10 fF on the output, control held at the lock voltage by the loop "
             "filter; band of the 5.5/6.0 GHz pair, DAC code 2 at mid trim, vctrl solved on the deck's own ring for "
             "6 GHz without ripple), the ripple frequency set by the deck parameter fripple. Runs: 1 GHz and 100 MHz "
             "over three ripple periods at 200 steps a cycle, 10 MHz over two ripple periods at 50 steps a cycle. "
             "From the buffer's rising edges: the TIE peak to peak against an ideal clock at their mean frequency "
             "(as row supply_jitter), and the ring's supply gain in phase and in quadrature with the TIE of that "
             "sinusoid (least squares of the edge times on a line and the ripple's sine and cosine). The 3 ns "
             "start-up is left out of every run.")
    L.append("- The 10 MHz recipe's check: the same recipe (two periods, 50 steps a cycle, fitted sinusoid) at "
             "100 MHz (run r100s) against the same fit over three periods at 200 steps a cycle (run r100); the "
             "differences are the rows 'short recipe against run r100' below.")
    L.append("- Open-loop figure: the larger of the direct TIE (against the mean frequency, the row's measure) and "
             "the fitted sinusoid's. Over two or three ripple periods the direct figure also holds the share of the "
             "sinusoid that the mean-frequency line takes up (about 15 % on a synthetic sinusoid over three "
             "periods), any harmonics and any slow drift of the held control; the sinusoid is what the loop's error "
             "transfer acts on, so the closed-loop figure of the larger one is an upper estimate.")
    L.append("- Closed loop, model: the ring's supply-induced phase reaches the output through the loop's error "
             "transfer, the magnitude of 1 / (1 + L), L the continuous-time equivalent open loop of the z-domain model "
             "(tilehop/model/pll.py, Params.open_loop: charge pump averaged, filter, Kvco / s, 1 / N) at 6 GHz, N = 24, "
             "the run's band at the model's lock voltage with DAC code 2 at mid trim. Parameters: the committed "
             "files tests/cases/model_params_CORNER.json (written by tilehop/bench/params.py from the block "
             "benches; their headers name the run). The same transfer with half a reference period (2 ns) of "
             "sampling delay in L is given beside it; the model's open loop has none.")
    L.append("- Between 1 and 100 MHz (model): the closed-loop TIE of run r10's supply gain (in phase and quadrature) "
             "held at every ripple frequency, through the same error transfer, 41 frequencies; it stands for the "
             "ripple frequencies that no run has, on the assumption that the ring's supply gain is flat below "
             "10 MHz (compare the gains at 10 and 100 MHz in the table).")
    L.append(f"- Reference spur: {spur_run}. A spur S (dBc, one sideband, narrow-band phase modulation, as "
             "tilehop/measure/waveform.py's spur_dbc defines it) on a carrier f0 is a phase deviation beta = 2 * 10^(S/20) "
             "rad peak, a deterministic jitter of beta / (pi f0) peak to peak.")
    L.append("- Random jitter: the estimate of row random_jitter (figure blocks.rj_ps, rms, 1 to 125 MHz at "
             "6 GHz, model estimate from the impulse sensitivity function and .noise). "
             + (f"Figures: {rj_run}." if rj else "Not built at the time of this document: its row is left to be "
                "filled from the sign-off figure rj_ps."))
    L.append(f"- Total: dual-Dirac, TJ = DJ + 2 Q RJ with Q = {q:.3f} at a bit error ratio of {BER:g}; the "
             "deterministic parts add linearly (worst ripple frequency and the spur aligned).")
    L.append(f"- Limits: {SUPPLY_LIMIT_PS:g} ps peak to peak is row supply_jitter's (at 100 MHz, control held); "
             "the budget holds the closed loop at every ripple frequency to it. The spur's limit is row "
             f"reference_spur's {SPUR_LIMIT_DBC:g} dBc (binding at slow), {lim_spur_ps:.3g} ps as jitter; random: "
             f"{RJ_LIMIT_PS:g} ps rms. The total has no row and is reported.\n")
    L.append("## Supply ripple, 5 mV peak, per ripple frequency\n")
    L.append("| ripple | figure | typ | slow | fast |")
    L.append("|---|---|---|---|---|")
    for label in ("r10", "r100", "r1g"):
        for key, what in (("tie_direct_ps", "TIE pp, direct, against the mean frequency (ps, transistors)"),
                          ("tie_fit_ps", "TIE pp of the fitted sinusoid (ps, transistors)"),
                          ("tie_open_ps", "TIE pp, open loop: the larger of the two (ps)"),
                          ("kvdd_ghz_per_v", "supply gain in phase (GHz/V)"),
                          ("kvdd_quad_ghz_per_v", "supply gain in quadrature (GHz/V, + late)"),
                          ("e_model", "error transfer, magnitude of 1 / (1 + L) (model)"),
                          ("e_model_delay", "with 2 ns delay in L (model)"),
                          ("tie_closed_ps", "TIE pp, closed loop (ps)"),
                          ("tie_closed_delay_ps", "TIE pp, closed loop, 2 ns delay (ps)")):
            vals = " | ".join(_f(results[c]["runs"][label][key]) for c in corners)
            L.append(f"| {fname[label]} | {what} | {vals} |")
        margin = " | ".join(_f(SUPPLY_LIMIT_PS - results[c]["runs"][label]["tie_closed_ps"]) for c in corners)
        L.append(f"| {fname[label]} | margin to {SUPPLY_LIMIT_PS:g} ps (ps) | {margin} |")
    L.append("| 100 MHz | fitted sinusoid, short recipe: 2 periods, 50 steps (run r100s, ps) | "
             + " | ".join(_f(results[c]["runs"]["r100s"]["tie_fit_ps"]) for c in corners) + " |")
    L.append("| 100 MHz | short recipe against run r100's fit, 3 periods, 200 steps (%) | "
             + " | ".join(_f(results[c]["recipe_check_pct"]) for c in corners) + " |")
    L.append("| 100 MHz | in-phase supply gain, short recipe against run r100 (%) | "
             + " | ".join(_f(results[c]["kvdd_check_pct"]) for c in corners) + " |")
    sweep = {}
    for c in corners:
        out = results[c]
        loop, _ = model_loop(out["params_file"], out["band"], c)
        r = out["runs"]["r10"]
        sweep[c] = max(closed_tie_sweep(r["kvdd_ghz_per_v"] * 1e9, r["kvdd_quad_ghz_per_v"] * 1e9, RIPPLE,
                                        r["f_ghz"] * 1e9, loop, SWEEP_F), key=lambda x: x[1])
    L.append("| 1 to 100 MHz | worst closed-loop TIE pp, model with run r10's supply gain held (ps at MHz) | "
             + " | ".join(f"{sweep[c][1] * 1e12:.3g} at {sweep[c][0] / 1e6:.3g}" for c in corners) + " |")
    checks = []
    for c in corners:
        for check in sorted((Path(runs_folder_path) / c).glob("r10_s*.json")):
            r = json.loads(check.read_text())
            base = results[c]["runs"]["r10"]
            checks.append(f"{c}: {r['steps']} steps a cycle, fitted sinusoid {r['tie_fit_ps']:.4g} ps against "
                          f"{base['tie_fit_ps']:.4g} ps at {base['steps']} ({(base['tie_fit_ps'] / r['tie_fit_ps'] - 1) * 100:+.1f} %), "
                          f"direct {r['tie_direct_ps']:.4g} ps against {base['tie_direct_ps']:.4g} ps, CPU {r['cpu_s']:.0f} s "
                          f"(python3 -m tilehop.study.supply_budget --corner {c} --steps-check {r['steps']})")
    L.append("| 10 MHz | the 50-step run against a finer one | "
             + " | ".join(next((x.split(": ", 1)[1].split(" (python3")[0] for x in checks if x.startswith(c + ":")),
                               "not run") for c in corners) + " |")
    L.append("| | model crossover (MHz) / phase margin (deg) at 6 GHz | "
             + " | ".join(f"{results[c]['model_fc_mhz']:.3g} / {results[c]['model_pm_deg']:.3g}" for c in corners)
             + " |")
    L.append("")
    L.append("Reading (from the figures above): at 10 MHz the error transfer is "
             + ", ".join(f"{results[c]['runs']['r10']['e_model']:.2f} at {c} (crossover "
                         f"{results[c]['model_fc_mhz']:.3g} MHz)" for c in corners)
             + ". The loop takes back a phase disturbance only well below its crossover, where the error transfer "
             "falls as the square of f / fc; near the crossover it passes it, with peaking. The short recipe's "
             "check at 100 MHz bounds its own error: "
             + ", ".join(f"{c} {results[c]['recipe_check_pct']:+.1f} %" for c in corners) + ".\n")
    L.append("## Budget\n")
    L.append("| row | limit | typ | slow | fast | margin typ / slow / fast | source |")
    L.append("|---|---|---|---|---|---|---|")
    def m(key):
        return " / ".join(_f(rows[c][key]) for c in corners)
    L.append("| supply-induced, worst ripple frequency, closed loop (ps pp) | 12 | "
             + " | ".join(f"{_f(rows[c]['supply_ps'])} (at {fname[rows[c]['supply_at']]})" for c in corners)
             + f" | {m('supply_margin_ps')} | transistors (ring_supply.sp) through the model's error transfer |")
    L.append("| supply-induced, worst of 1 to 100 MHz, closed loop (ps pp) | 12 | "
             + " | ".join(f"{sweep[c][1] * 1e12:.3g} (at {sweep[c][0] / 1e6:.3g} MHz)" for c in corners) + " | "
             + " / ".join(_f(SUPPLY_LIMIT_PS - sweep[c][1] * 1e12) for c in corners)
             + " | model sweep with run r10's supply gain held (transistors) |")
    L.append(f"| reference spur (dBc) | {SPUR_LIMIT_DBC:g} at slow | "
             + " | ".join(_f(rows[c]["spur_dbc"]) for c in corners)
             + " | " + " / ".join(_f(SPUR_LIMIT_DBC - rows[c]["spur_dbc"]) + " dB" for c in corners)
             + f" | {spur_run} |")
    L.append(f"| reference spur as jitter (ps pp) | {lim_spur_ps:.3g} at slow | "
             + " | ".join(_f(rows[c]["spur_ps"]) for c in corners) + f" | {m('spur_margin_ps')} | the spur through "
             "beta / (pi f0) |")
    L.append("| deterministic, sum (ps pp) | none | " + " | ".join(_f(rows[c]["dj_ps"]) for c in corners)
             + " | | supply + spur |")
    if rj:
        L.append(f"| random (ps rms) | {RJ_LIMIT_PS:g} | " + " | ".join(_f(rows[c]["rj_ps"]) for c in corners)
                 + f" | {m('rj_margin_ps')} | {rj_run} |")
        L.append(f"| total at BER {BER:g} (ps pp) | none | " + " | ".join(_f(rows[c]["tj_ps"]) for c in corners)
                 + " | | DJ + 2 Q RJ |")
    else:
        L.append(f"| random (ps rms) | {RJ_LIMIT_PS:g} | to be filled | to be filled | to be filled | | the sign-off "
                 "figure blocks.rj_ps (row random_jitter, model estimate), not built |")
        L.append(f"| total at BER {BER:g} (ps pp) | none | DJ + {2 * q:.2f} RJ | | | | open until rj_ps exists |")
    L.append("")
    L.append("## Runs\n")
    L.append("| corner | run | ripple | periods | steps a cycle | edges | f (GHz) | CPU (s) | wall (s) |")
    L.append("|---|---|---|---|---|---|---|---|---|")
    for c in corners:
        out = results[c]
        L.append(f"| {c} | band search, ring fit, DAC, vctrl solve ({out['solve_runs']} runs) | none | | | | "
                 f"{out['f_solved_ghz']:.4f} | {out['prep_cpu_s']:.0f} | {out['prep_wall_s']:.0f} |")
        for label in ORDER:
            r = out["runs"][label]
            L.append(f"| {c} | {label} | {fname[label]} | {r['periods']} | {r['steps']} | {r['edges']} | "
                     f"{r['f_ghz']:.4f} | {r['cpu_s']:.0f} | {r['wall_s']:.0f} |")
        L.append(f"| {c} | all (band {out['band']}, vctrl {out['vctrl_v']:.4f} V) | | | | | | {out['cpu_s']:.0f} | "
                 f"{out['wall_s']:.0f} |")
    L.append("")
    L.append("Run dates and commits: doc/supply-budget-runs.md (tilehop/sim/record.py).")
    Path(path).write_text("\n".join(L) + "\n")
    return rows


def steps_check(corner, folder, steps):
    """Rerun r10 of the corner's finished result at `steps` steps a cycle and print it against the 50-step run."""
    try:
        done = json.loads((folder / "budget.json").read_text())
    except (OSError, json.JSONDecodeError) as error:
        print(f"steps check failed: no finished result in {folder} ({error})", file=sys.stderr)
        return 1
    c = Corner(corner, folder, 1)
    f_ripple, periods, _ = RUNS["r10"]
    try:
        r = ripple_run(c, f"r10_s{steps}", done["band"], done["vctrl_v"], f_ripple, periods, steps)
    except (ValueError, RuntimeError, KeyError) as error:
        print(f"steps check failed: {error}", file=sys.stderr)
        return 1
    base = done["runs"]["r10"]
    (folder / f"r10_s{steps}.json").write_text(json.dumps(r, indent=1))
    print(f"steps = {steps}\ntie_fit_ps = {r['tie_fit_ps']:.6g}\ntie_direct_ps = {r['tie_direct_ps']:.6g}\n"
          f"kvdd_ghz_per_v = {r['kvdd_ghz_per_v']:.6g}\n"
          f"tie_fit_vs_50_pct = {(base['tie_fit_ps'] / r['tie_fit_ps'] - 1) * 100:.6g}\n"
          f"cpu_s = {r['cpu_s']:.6g}")
    return 0


# entry
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", choices=("typ", "slow", "fast"))
    parser.add_argument("--out", help="run folder (default build/budget/CORNER)")
    parser.add_argument("--params", help="the model's parameters (default tests/cases/model_params_CORNER.json)")
    parser.add_argument("--steps-check", type=int, help="instead: rerun r10 of the corner's finished result in --out "
                        "at this many steps a cycle and compare")
    parser.add_argument("--doc", help="write the budget document from --runs instead of running")
    parser.add_argument("--runs", default="build/budget", help="folder of the corners' results (with --doc)")
    parser.add_argument("--spur", help="reference spur per corner, dBc: typ=..,slow=..,fast=.. (with --doc)")
    parser.add_argument("--spur-run", help="the run that measured the spur figures (with --doc)")
    parser.add_argument("--rj", help="random jitter per corner, ps rms, typ=..,slow=..,fast=.. (with --doc)")
    parser.add_argument("--rj-run", help="the run that made the random-jitter figures (with --doc)")
    args = parser.parse_args(argv)
    if args.doc:
        spur = parse_corner_values(args.spur, "--spur")
        if sorted(spur) != ["fast", "slow", "typ"] or not args.spur_run:
            parser.error("--doc needs --spur for typ, slow and fast and --spur-run")
        rj = parse_corner_values(args.rj, "--rj") if args.rj else None
        if rj is not None and (sorted(rj) != ["fast", "slow", "typ"] or not args.rj_run):
            parser.error("--rj needs typ, slow and fast and --rj-run")
        rows = write_doc(args.doc, load_runs(ROOT / args.runs), spur, args.spur_run, rj, args.rj_run, args.runs,
                         ROOT / args.runs)
        for corner, row in rows.items():
            print(f"{corner}: " + ", ".join(f"{k} {v:.4g}" if isinstance(v, float) else f"{k} {v}"
                                            for k, v in row.items()))
        return 0
    if not args.corner:
        parser.error("--corner is needed to run")
    if args.steps_check:
        return steps_check(args.corner, Path(args.out or ROOT / "build" / "budget" / args.corner), args.steps_check)
    folder = Path(args.out or ROOT / "build" / "budget" / args.corner)
    folder.mkdir(parents=True, exist_ok=True)
    params_path = Path(args.params or ROOT / "tests" / "cases" / f"model_params_{args.corner}.json")
    c = Corner(args.corner, folder, 1)
    try:
        out = corner_runs(c, params_path)
    except (ValueError, RuntimeError, KeyError) as error:
        print("\n".join(c.log), file=sys.stderr)
        print(f"budget failed: {error}", file=sys.stderr)
        return 1
    (folder / "budget.json").write_text(json.dumps(out, indent=1))
    for line in c.log:
        print(f"# run {line}")
    print(printed(out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
