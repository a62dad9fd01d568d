"""The corner crossings: each leaf block's shortest bench at the crossings of process, supply, temperature and
passive spread that the specification's ranges allow and the three sign-off corners do not hold, outside CI.
"""
import argparse
import datetime
import hashlib
import json
import math
import os
import subprocess
import sys
import time
from pathlib import Path

from tilehop.bench import divider, model as modelbench, rj
from tilehop.measure import waveform
from tilehop.sim import spice
from tilehop.model.filter import crossover, lf_values
from tilehop.bench.common import (F_BASE, ROOT, TRIM_MID, Corner, bits, find_band, range_figures, ring_fit, ring_range,
                           vctrl_for, window)

# cases
# The process crossings take the process corner's own passive spread, because that is also the worse pairing for
# what they stress. At ss cold a larger C slows the ring further and a larger R lowers the bias current, and at ff
# hot the smaller ones push the fast end further.
CASES = {
    "typ": {"base": "typ", "where": {},
            "about": "the plain typical corner, for comparison"},
    "ss_cold": {"base": "slow", "where": {"process": "ss", "temp": -40, "vdd": 0.665, "rscale": 1.15, "cscale": 1.15},
                "about": "slow process and cold at the low supply; passives at the slow corner's own +15 %"},
    "ff_hot_low": {"base": "fast", "where": {"process": "ff", "temp": 125, "vdd": 0.665, "rscale": 0.85,
                                             "cscale": 0.85},
                   "about": "fast process and hot at the low supply; passives at the fast corner's own -15 %"},
    "tt_rhi_clo": {"base": "typ", "where": {"process": "tt", "temp": 25, "vdd": 0.70, "rscale": 1.15, "cscale": 0.85},
                   "about": "typ transistors; resistors +15 % against capacitors -15 %"},
    "tt_rlo_chi": {"base": "typ", "where": {"process": "tt", "temp": 25, "vdd": 0.70, "rscale": 0.85, "cscale": 1.15},
                   "about": "typ transistors; resistors -15 % against capacitors +15 %"},
}
CROSSINGS = [name for name in CASES if name != "typ"]
# ranges (the specification, What it is)
VDD_RANGE = (0.665, 0.735)
TEMP_RANGE = (-40, 125)
SCALE_RANGE = (0.85, 1.15)
PROCESSES = ("tt", "ss", "ff")


def conditions(name):
    """The full conditions of a case: the base corner's values with the case's replacements."""
    case = CASES[name]
    return {**spice.corners()[case["base"]], **case["where"]}


# checks
# (block, figure, rule, limit, basis), rule one of max, min, range, eq and absmax, basis the row that holds the
# figure or "working: why"
ICP = 60.0  # uA, the charge pump's design current (six units of ibn's 10 uA)
CHECKS = [
    ("bias", "started", "eq", 1,
     "working: every output above half its design value (the bias bench's own start test)"),
    ("bias", "ibn_ua", "range", (5.0, 15.0), "working: within +-50 % of the 10 uA design (the charge pump's unit)"),
    ("bias", "ib_ua", "range", (10.0, 30.0), "working: within +-50 % of the 20 uA design (the ring's V2I tail)"),
    ("bias", "vpre_off_mv", "absmax", 10.0,
     "working: vpre within 10 mV of vdd/2, the window centre (a twentieth of the 0.2 V margin each side)"),
    ("pfd", "reset_ps", "range", (5.0, 60.0),
     "working (architecture, block budget of pfd): at least the CP switches' 4-5 ps turn-on, below 60 ps"),
    ("pfd", "early_late_fb", "eq", 1, "working (review R2, latch offset <= 5 ps): fb 5 ps late reads early = 1"),
    ("pfd", "early_early_fb", "eq", 0, "working (review R2, latch offset <= 5 ps): fb 5 ps early reads early = 0"),
    ("cp", "i_up_ua", "range", (0.8 * ICP, 1.2 * ICP),
     "working: 60 uA +- 20 % at the lock voltage (the filter is sized at 60 uA; fc scales with Icp)"),
    ("cp", "i_dn_ua", "range", (0.8 * ICP, 1.2 * ICP), "working: as i_up_ua"),
    ("cp", "match_lock_pct", "absmax", 5.0,
     "working (architecture, block budget of cp): UP/DN mismatch <= 5 %, at the lock voltage"),
    ("cp", "mismatch_max_pct", "absmax", 5.0, "working (architecture, block budget of cp): the same over the window"),
    ("lf", "vctrl_err_mv", "absmax", 5.0,
     "working: the preset_hold row's 5 mV on the same |vctrl - vpre| with pre high (lf bench, 100 ns)"),
    ("lf", "leak_na", "max", 0.001 * ICP * 1e3,
     "working: off leakage onto vctrl <= 0.1 % of Icp (60 nA: a static phase offset <= 4 ps)"),
    ("lf", "release_step_mv", "absmax", 5.0, "working: the step on vctrl as pre falls, on the preset's 5 mV scale"),
    ("ring", "f_low_ghz", "max", 3.0, "row range_low"),
    ("ring", "f_high_ghz", "min", 6.0, "row range_high"),
    ("ring", "overlap_pct", "min", 12.0, "row band_overlap"),
    ("ring_ib", "f_low_ghz", "max", 3.0,
     "working: row range_low's limit with ib at the bias cell's current of the case (the ring bench's 20 uA stands "
     "for the bias cell)"),
    ("ring_ib", "f_high_ghz", "min", 6.0, "working: row range_high's limit, ib as above"),
    ("ring", "vctrl_5g5_margin_mv", "min", 0.0,
     "working: 5.5 GHz at code 0 inside the control window in the band that band search picks (the 6 GHz lock, "
     "code 2, sits there); margin to the nearer window end"),
    ("loop", "fc_mhz", "range", (7.0, 14.0),
     "working (architecture, loop budget): open-loop unity-gain frequency 7 to 14 MHz over corners and channels (model "
     "at the case's ring gain, charge-pump current and passives, N 22)"),
    ("loop", "pm_deg", "min", 55.0, "working (architecture, loop budget): phase margin at least 55 deg (model, as fc_mhz)"),
    ("dac", "monotonic", "eq", 1, "working: every code step positive, codes 0-15, mid trim, its reference at the window's bottom and top"),
    ("dac", "dnl_max_lsb", "absmax", 0.5, "working: each code step within half an LSB of the mean step"),
    ("dac", "dac_ld_step_ps", "max", 50.0, "row dac_ld_step (review R3)"),
    ("divider", "div_margin_pct", "min", 5.0, "row divider_margin (review R6)"),
    ("divider", "div_low_pct", "min", 5.0, "row divider_low_margin (review L35) at the case's own conditions"),
    ("obuf", "duty_pct", "range", (47.0, 53.0), "working (architecture, block budget of obuf): duty 50 +- 3 % at 6 GHz"),
    ("obuf", "tr_ps", "max", 1e12 / 6e9 / 4,
     "working: 20-80 % rise under a quarter of the 6 GHz period (41.7 ps) into 10 fF"),
    ("pre_hold", "pre_hold_mv", "max", 5.0, "row preset_hold (review R1)"),
    ("twopoint", "err_pct", "max", 3.0, "row two_point_nominal"),
    ("rj", "rj_ps", "max", 4.0, "row random_jitter (an estimate from the ISF and .noise)"),
    ("hops", "hop_settle_all_ns", "max", 200.0,
     "row hop_settle_all (model: bench model's parameter runs at the case, the ring on the ring bench's 20 uA; every "
     "pair after the logic's band search and calibration, a failed pair counted as 1000 ns)"),
]
# figures printed beside the checked ones (no limit)
REPORTED = {
    "bias": ["ton_ns", "vpre_v", "idd_ua"],
    "pfd": ["up_width_ps", "dn_width_ps"],
    "cp": ["v_lock_v", "i_up_min_ua", "i_dn_min_ua", "leak_max_window_na", "clamp_minus_vdd"],
    "lf": ["leak_lo_na", "leak_hi_na"],
    "ring": ["band_5g5", "vctrl_5g5_v", "kvco_5g5_ghz_v"],
    "loop": ["icp_ua", "kvco_ghz_v", "r1_kohm", "c1_pf", "c2_pf"],
    "ring_ib": ["ib_ua"],
    "dac": ["lsb_vlo_ua", "lsb_vhi_ua", "step2_vlo_ua", "step2_vhi_ua", "min_step_ua"],
    "divider": ["f_ring_max_ghz", "f_ring_min_ghz", "div_channels"],
    "obuf": ["delay_ps", "delay_f_ps", "p_uw"],
    "pre_hold": ["pulse_max_v"],
    "twopoint": ["raw_err_pct", "trim", "band", "up_err_pct", "down_err_pct"],
    "rj": ["rj_ring_ps", "rj_band", "rj_vctrl_v", "rj_isf_level_v", "rj_isf_fit_resid_fs", "rj_fc_mhz"],
    "hops": ["hop_settle_all_from_ghz", "hop_settle_all_failed_pairs", "pair_30_band", "pair_30_trim",
             "pair_30_settle_ns"],
}


def number(value, name="figure"):
    """A figure as a finite float, else MeasureError."""
    if value is None or isinstance(value, bool):
        raise waveform.MeasureError(f"{name}: missing")
    try:
        x = float(value)
    except (TypeError, ValueError):
        raise waveform.MeasureError(f"{name}: not a number: {value!r}") from None
    if not math.isfinite(x):
        raise waveform.MeasureError(f"{name}: not finite: {value!r}")
    return x


def judge(value, rule, limit):
    """True where value meets the rule's limit. Raises MeasureError on a garbled or missing value or an unknown rule."""
    x = number(value)
    if rule == "max":
        return x <= limit
    if rule == "min":
        return x >= limit
    if rule == "absmax":
        return abs(x) <= limit
    if rule == "eq":
        return x == limit
    if rule == "range":
        lo, hi = limit
        return lo <= x <= hi
    raise waveform.MeasureError(f"unknown rule {rule!r}")


def verdict(result, block, figure, rule, limit):
    """'pass', 'miss', or 'FAIL: why' where the figure is missing or garbled or its block's runs failed."""
    entry = (result or {}).get("blocks", {}).get(block)
    if entry is None:
        return "FAIL: block not run"
    if entry.get("error"):
        return f"FAIL: run failed ({entry['error']})"
    try:
        return "pass" if judge(entry.get("figures", {}).get(figure), rule, limit) else "miss"
    except waveform.MeasureError as error:
        return f"FAIL: {error}"


def limit_text(rule, limit):
    if rule == "max":
        return f"<= {limit:g}"
    if rule == "min":
        return f">= {limit:g}"
    if rule == "absmax":
        return f"|x| <= {limit:g}"
    if rule == "eq":
        return f"= {limit:g}"
    return f"{limit[0]:g} to {limit[1]:g}"


# blocks' shortest benches
def bias(c):
    found, _ = c.run("bias.sp", "bias")
    return found


def pfd(c):
    runs = c.each(lambda dt: c.run("pfd.sp", f"pfd_dt{dt:+.1f}", dt_ps=dt, tstop_ns=10)[0], [0.0, 5.0, -5.0])
    out = dict(runs[0])
    out["early_late_fb"] = runs[1]["early"]
    out["early_early_fb"] = runs[2]["early"]
    return out


def lock_voltage(c):
    """The band that band search picks for 5.5 GHz, the control voltage there at code 0 and the ring's gain there
    (Hz/V). The 6 GHz lock at code 2 sits at the same voltage."""
    band = find_band(c, F_BASE)
    fit = ring_fit(c, band)
    try:
        v = vctrl_for(fit, F_BASE)
    except ValueError:  # the fitted quadratic never reaches 5.5 GHz
        v = float("nan")
    return band, v, fit["k1"] + 2 * fit["k2"] * (v - fit["v0"])


def ring(c):
    out = range_figures(ring_range(c))
    band, v, kvco = lock_voltage(c)
    lo, hi = window(c)
    out.update({"band_5g5": band, "vctrl_5g5_v": v, "kvco_5g5_ghz_v": kvco / 1e9,
                "vctrl_5g5_margin_mv": min(v - lo, hi - v) * 1e3 if math.isfinite(v) else -1000.0})
    return out


N_LOOP = 22  # the loop's crossover and phase margin at 5.5 GHz (N 22), as bench loop prints them (model_fc_mhz_5g5)


def loop_model(name, ring_figures, cp_figures):
    """The loop's crossover and phase margin at a case from blocks ring and cp and the case's passives. The DAC's
    share of Kvco at code 2 is left out."""
    kvco = number(ring_figures.get("kvco_5g5_ghz_v"), "kvco_5g5_ghz_v") * 1e9
    icp = (number(cp_figures.get("i_up_ua"), "i_up_ua") + number(cp_figures.get("i_dn_ua"), "i_dn_ua")) / 2 * 1e-6
    cond = conditions(name)
    parts = lf_values(CASES[name]["base"], scale={"rscale": cond["rscale"], "cscale": cond["cscale"]})
    fc, pm = crossover(icp, kvco, N_LOOP, **parts)
    return {"fc_mhz": fc / 1e6, "pm_deg": pm, "icp_ua": icp * 1e6, "kvco_ghz_v": kvco / 1e9, "r1_kohm": parts["r1"] / 1e3,
            "c1_pf": parts["c1"] * 1e12, "c2_pf": parts["c2"] * 1e12}


def ring_ib(c, ib_ua):
    """The range ends (band 0 at the window's bottom, band 15 at its top, code 0) with the ring's ib at ib_ua, the
    bias cell's current of this case, in place of the ring bench's 20 uA."""
    ib = number(ib_ua, "ib_ua") * 1e-6
    lo, hi = window(c)

    def f(job):
        band, v = job
        b = bits(band, 4)
        try:
            found, _ = c.run("ring.sp", f"ring_b{band}_v{v:.3f}_ib{ib * 1e6:.2f}", vc=v, iadd=0.0, ibias=ib,
                             bit0=b[0], bit1=b[1], bit2=b[2], bit3=b[3])
            return number(found.get("f_ghz"), "f_ghz")
        except (spice.SimulationFailed, waveform.MeasureError) as error:  # NaN, which fails its check
            print(f"[{c.name}] ring_ib: band {band} at {v:.3f} V gave no frequency: {error}", file=sys.stderr)
            return float("nan")
    f_low, f_high = c.each(f, [(0, lo), (15, hi)])
    return {"ib_ua": ib * 1e6, "f_low_ghz": f_low, "f_high_ghz": f_high}


def cp(c, v_lock):
    """The charge pump at the ring's lock voltage (clipped into the window where the ring does not reach it)."""
    lo, hi = window(c)
    v = min(max(v_lock, lo), hi) if math.isfinite(v_lock) else (lo + hi) / 2
    found, _ = c.run("cp.sp", f"cp_v{v:.3f}", vc=v)
    out = dict(found)
    up, dn = number(found.get("i_up_ua"), "i_up_ua"), number(found.get("i_dn_ua"), "i_dn_ua")
    out.update({"v_lock_v": v, "match_lock_pct": 200 * (up - dn) / (up + dn)})
    return out


def lf(c):
    found, _ = c.run("lf.sp", "lf")
    return found


def dac_codes(currents):
    """Monotonic flag, least step, mean step (LSB) and worst |DNL| in LSB of a current-against-code list."""
    xs = [number(i, "idac") for i in currents]
    if len(xs) < 3:
        raise waveform.MeasureError("dac_codes: fewer than three codes")
    steps = [b - a for a, b in zip(xs, xs[1:])]
    lsb = (xs[-1] - xs[0]) / (len(xs) - 1)
    if lsb <= 0:
        raise waveform.MeasureError(f"dac_codes: no rising current over the codes ({xs[0]:g} -> {xs[-1]:g})")
    return {"monotonic": int(all(s > 0 for s in steps)), "min_step": min(steps), "lsb": lsb,
            "dnl_max_lsb": max(abs(s / lsb - 1) for s in steps)}


def dac(c):
    """The DAC's codes 0-15 at mid trim with its reference at the window's bottom and top, the least and the most
    current. The top tests the output headroom under the ring's DAC diode."""
    ends = dict(zip(("vlo", "vhi"), window(c)))
    jobs = [(end, code) for end in ends for code in range(16)]
    got = c.each(lambda j: c.run("dac.sp", f"dac_c{j[1]}_t{TRIM_MID}_{j[0]}", code=j[1], trim=TRIM_MID,
                                 vc=round(ends[j[0]], 3))[0].get("idac_ua"), jobs)
    table = dict(zip(jobs, got))
    out = {}
    worst = {"monotonic": 1, "min_step": float("inf"), "dnl_max_lsb": 0.0}
    for end in ends:
        found = dac_codes([table[(end, code)] for code in range(16)])
        out[f"lsb_{end}_ua"] = found["lsb"]
        out[f"step2_{end}_ua"] = number(table[(end, 2)]) - number(table[(end, 0)])
        worst = {"monotonic": min(worst["monotonic"], found["monotonic"]),
                 "min_step": min(worst["min_step"], found["min_step"]),
                 "dnl_max_lsb": max(worst["dnl_max_lsb"], found["dnl_max_lsb"])}
    out.update({"monotonic": worst["monotonic"], "min_step_ua": worst["min_step"],
                "dnl_max_lsb": worst["dnl_max_lsb"]})
    found, _ = c.run("dac_step.sp", "dac_step")
    out["dac_ld_step_ps"] = found.get("ld_to_step_ps")
    return out


def divider_block(c):
    return divider.margin(c)


def obuf(c):
    found, _ = c.run("obuf.sp", "obuf")
    return found


def pre_hold(c):
    found, _ = c.run("pre_hold.sp", "pre_hold")
    return found


def twopoint(c):
    from tilehop.bench import twopoint as tp
    return tp.figures(c)


BLOCKS = ["bias", "pfd", "ring", "ring_ib", "cp", "loop", "lf", "dac", "divider", "obuf", "pre_hold", "twopoint", "rj",
          "hops"]


def hops(c):
    """Every pair on the model, its parameters measured at the case."""
    p, _ = modelbench.measure_params(c, all_bands=True)
    return modelbench.all_pairs_figures(p, log=lambda text: print(text, file=sys.stderr, flush=True))


def run_case(name, out, jobs, blocks=None):
    """Run every block of a case; return and write DIR/NAME/figures.json."""
    case = CASES[name]
    folder = Path(out) / name
    folder.mkdir(parents=True, exist_ok=True)
    c = Corner(case["base"], folder, jobs, where=case["where"])
    result = {"case": name, "base": case["base"], "where": case["where"], "conditions": conditions(name),
              "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
              "commit": commit(), "cells_sha256": hashlib.sha256(spice.netlist_text().encode()).hexdigest()[:16],
              "folder": str(folder), "blocks": {}}
    if blocks and (folder / "figures.json").exists():  # a partial rerun keeps the other blocks' figures
        earlier = load_case(folder / "figures.json")
        result["blocks"] = earlier["blocks"]
        result["date"] = f"{earlier['date'].split(' to ')[0]} to {result['date']}"
    state = {"v_lock": result["blocks"].get("ring", {}).get("figures", {}).get("vctrl_5g5_v", float("nan"))}
    work = {"bias": bias, "pfd": pfd, "lf": lf, "dac": dac, "divider": divider_block, "obuf": obuf,
            "pre_hold": pre_hold, "twopoint": twopoint, "rj": rj.figures, "hops": hops,
            "ring": lambda c: ring(c), "cp": lambda c: cp(c, state["v_lock"]),
            "ring_ib": lambda c: ring_ib(c, result["blocks"].get("bias", {}).get("figures", {}).get("ib_ua")),
            "loop": lambda c: loop_model(name, result["blocks"].get("ring", {}).get("figures", {}),
                                         result["blocks"].get("cp", {}).get("figures", {}))}
    for block in blocks or BLOCKS:
        start = time.time()
        print(f"[{name}] block {block}", file=sys.stderr, flush=True)
        try:
            figures = work[block](c)
            entry = {"figures": {k: float(v) for k, v in figures.items()
                                 if isinstance(v, (int, float)) and not isinstance(v, bool)}, "error": None}
            if block == "ring":
                state["v_lock"] = entry["figures"]["vctrl_5g5_v"]
        except (ValueError, RuntimeError, KeyError) as error:  # SimulationFailed, MeasureError, a missing figure
            entry = {"figures": {}, "error": f"{type(error).__name__}: {error}"}
        entry["seconds"] = round(time.time() - start)
        result["blocks"][block] = entry
        print(f"[{name}] block {block} done in {entry['seconds']} s"
              + (f": {entry['error']}" if entry["error"] else ""), file=sys.stderr, flush=True)
        (folder / "figures.json").write_text(json.dumps(result, indent=1, allow_nan=True))
    return result


def load_case(path):
    """A case's figures.json; garbled or not a case's record raises MeasureError."""
    try:
        result = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise waveform.MeasureError(f"{path}: {error}") from None
    if not isinstance(result, dict) or result.get("case") not in CASES or not isinstance(result.get("blocks"), dict):
        raise waveform.MeasureError(f"{path}: not a crossing case's record")
    return result


def commit():
    """The checkout's short commit, and whether the working tree differs from it."""
    env = {**os.environ, "GIT_OPTIONAL_LOCKS": "0"}
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              env=env, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, env=env, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return head + (" with uncommitted changes in the working tree" if dirty else "")


# summary and the document
def fmt(value):
    try:
        x = number(value)
    except waveform.MeasureError:
        return "-"
    return f"{x:.4g}"


def table_rows(results):
    """For each block: rows of (figure, limit, basis, typ value, {case: (value, verdict)})."""
    out = {}
    for block, figure, rule, limit, basis in CHECKS:
        row = {"figure": figure, "limit": limit_text(rule, limit), "basis": basis, "cases": {}}
        for name in CASES:
            r = results.get(name)
            value = ((r or {}).get("blocks", {}).get(block, {}) or {}).get("figures", {}).get(figure)
            row["cases"][name] = (value, verdict(r, block, figure, rule, limit))
        out.setdefault(block, []).append(row)
    for block, names in REPORTED.items():
        for figure in names:
            row = {"figure": figure, "limit": "reported", "basis": "", "cases": {}}
            for name in CASES:
                r = results.get(name)
                value = ((r or {}).get("blocks", {}).get(block, {}) or {}).get("figures", {}).get(figure)
                row["cases"][name] = (value, "")
            out.setdefault(block, []).append(row)
    return out


def failures(results):
    """[(case, block, figure, value, verdict)] of every check that is not a pass, crossings and typ alike."""
    bad = []
    for block, figure, rule, limit, basis in CHECKS:
        for name in CASES:
            r = results.get(name)
            v = verdict(r, block, figure, rule, limit)
            if v != "pass":
                value = ((r or {}).get("blocks", {}).get(block, {}) or {}).get("figures", {}).get(figure)
                bad.append((name, block, figure, value, v))
    return bad


def relative(path):
    """path relative to the checkout where it lies inside it."""
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def write_doc(results, path, reading=""):
    """doc/crossings.md from the cases' records (every case of CASES must be there)."""
    missing = [name for name in CASES if name not in results]
    if missing:
        raise waveform.MeasureError(f"write_doc: no record of case(s) {missing}")
    first = results["typ"]
    lines = [
        "<!-- generated by `python3 -m tilehop.study.crossings` (tilehop/study/crossings.py); do not edit by hand -->",
        "# tilehop: the corner crossings",
        "",
        f"Generated by `python3 -m tilehop.study.crossings --out {relative(Path(first['folder']).parent)}` "
        f"on {datetime.datetime.now(datetime.timezone.utc).strftime('%Y-%m-%d %H:%M UTC')}, from runs on commit "
        f"{first['commit']} (cells hash {first['cells_sha256']}). Schematic level: every figure comes from a "
        "transistor deck of benches/ (the leaf blocks as BSIM-CMG transistors, 0.15 fF of wire a net), run once "
        "outside CI, each ngspice run on one thread.",
        "",
        "The specification (section \"What it is\") allows 0.7 V ± 5 %, -40 to 125 °C and ±15 % on designed R and C; "
        "the sign-off corners pair the slow process with 0.665 V and 125 °C and the fast one with 0.735 V and -40 °C, "
        "each with its own passive spread. The cases below are the crossings those three corners do not hold, and the "
        "plain typical corner for comparison:",
        "",
        "| case | process | vdd (V) | temp (°C) | rscale | cscale | run | what |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for name, case in CASES.items():
        k = results[name]["conditions"]
        lines.append(f"| {name} | {k['process']} | {k['vdd']} | {k['temp']} | {k['rscale']} | {k['cscale']} | "
                     f"{results[name]['date']} | {case['about']} |")
    lines += [
        "",
        "Passives of the two process crossings: the process corner's own spread (ss with R and C at +15 %, ff with "
        "-15 %). It is also the worse pairing there: ss cold is the slowest ring and the least device headroom, and "
        "larger C slows the ring further while larger R lowers the constant-gm bias current; ff hot stresses the fast "
        "end (range_low, the divider's margin over the ring's highest frequency), which smaller C and the larger bias "
        "current of smaller R push further.",
        "",
        "Each figure is judged by the row of the locked limits or of the sign-off configuration that holds it, where "
        "one does; otherwise by the working criterion stated beside it (the architecture's block budget where it "
        "gives one). A block whose runs failed fails every check (FAIL). Each case's runs live in "
        "build/crossings/CASE/ (the decks, their logs, figures.json).",
        "",
        "Benches: bias (bias.sp, pd released at 10 ns); pfd (pfd.sp, 10 ns, fb at 0 and ±5 ps); ring (ring.sp at every "
        "band and both window ends, then band search and a fit for 5.5 GHz, ib from an ideal 20 uA); ring_ib (ring.sp at "
        "band 0 at the window's bottom and band 15 at its top with ib at the bias bench's ib of the case; a run "
        "that gives no frequency keeps NaN and fails); cp (cp.sp at that control voltage, with "
        "its window sweep); lf (lf.sp); dac (dac.sp at codes 0-15, mid trim, its reference at the window's ends, with the bias cell; "
        "dac_step.sp); divider (tilehop.bench.divider's margin: ring at band 15, vctrl at vdd - 0.10 V, DAC at full code "
        "and trim, then presc.sp and counter.sp at 5 % above it, presc.sp at every channel, and presc.sp at 5 % below "
        "band 0 at the window's bottom on the bias cell's ib); obuf (obuf.sp, 6 GHz, 10 fF); pre_hold "
        "(pre_hold.sp); twopoint (tilehop.bench.twopoint: bias cell, DAC and ring, the 4.5/5.0 GHz pair, no mismatch); rj "
        "(tilehop.bench.rj: the random-jitter estimate from the ISF and .noise at 6 GHz, as in bench blocks).",
        "",
    ]
    rows = table_rows(results)
    head = "| figure | limit | " + " | ".join(CASES) + " | basis |"
    rule = "|---|---|" + "---|" * len(CASES) + "---|"
    for block in BLOCKS:
        lines += [f"## {block}", "", head, rule]
        for row in rows.get(block, []):
            cells = []
            for name in CASES:
                value, v = row["cases"][name]
                mark = "" if v in ("", "pass") else (" **miss**" if v == "miss" else " **FAIL**")
                cells.append(fmt(value) + mark)
            lines.append(f"| {row['figure']} | {row['limit']} | " + " | ".join(cells) + f" | {row['basis']} |")
        errors = [(name, results[name]["blocks"].get(block, {}).get("error")) for name in CASES]
        for name, error in errors:
            if error:
                lines.append(f"\n{name}: the runs failed: {error}")
        lines.append("")
    bad = failures(results)
    lines += ["## Misses and failures", ""]
    if bad:
        lines += ["| case | block | figure | value | verdict |", "|---|---|---|---|---|"]
        lines += [f"| {n} | {b} | {f} | {fmt(v)} | {w} |" for n, b, f, v, w in bad]
    else:
        lines.append("None: every check passes in every case.")
    lines += ["", "## Reading", "", reading.strip() or "(no reading written)", ""]
    Path(path).write_text("\n".join(lines))
    return bad


# the reading below the tables, written by hand from the runs
READING_FILE = ROOT / "doc" / "crossings-reading.md"


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--case", action="append", choices=sorted(CASES), help="run only this case (repeatable)")
    parser.add_argument("--block", action="append", choices=BLOCKS, help="run only this block (repeatable)")
    parser.add_argument("--out", default=str(ROOT / "build" / "crossings"), help="run folder of the cases")
    parser.add_argument("--doc", action="store_true", help="only write doc/crossings.md from the runs in --out")
    parser.add_argument("--docfile", default=str(ROOT / "doc" / "crossings.md"))
    args = parser.parse_args()
    out = Path(args.out)
    jobs = int(os.environ.get("TILEHOP_JOBS", "2"))
    if not args.doc:
        for name in args.case or list(CASES):
            result = run_case(name, out, jobs, args.block)
            for block, entry in result["blocks"].items():
                shown = ", ".join(f"{k} = {v:.4g}" for k, v in entry["figures"].items())
                print(f"{name} {block}: {entry['error'] or shown}")
    results = {}
    for name in CASES:
        path = out / name / "figures.json"
        if path.exists():
            results[name] = load_case(path)
    if set(results) != set(CASES):
        print(f"doc not written: no record of {sorted(set(CASES) - set(results))} in {out}", file=sys.stderr)
        return 1
    if not READING_FILE.exists():
        print(f"doc not written: no reading {READING_FILE}", file=sys.stderr)
        return 1
    reading = READING_FILE.read_text()
    bad = write_doc(results, args.docfile, reading)
    for n, b, f, v, w in bad:
        print(f"{w.split(':')[0]}: {n} {b} {f} = {fmt(v)} ({w})")
    print(f"wrote {args.docfile}: {len(bad)} check(s) not passed")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
