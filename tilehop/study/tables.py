"""Sizing tables: gm/ID sweeps of the ASAP7 devices and gate delays, at each corner."""
import argparse
import csv
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from tilehop.sim import spice

ROOT = spice.ROOT
OUT = ROOT / "build" / "tables"
DOC = ROOT / "doc" / "tables.md"
COMMAND = "python3 -m tilehop.study.tables"

FLAVOURS = ("lvt", "rvt", "slvt")
POLARITIES = ("nmos", "pmos")
# (config, Vds as a fraction of vdd)
CONFIGS = (("single", 0.5), ("single", 1.0), ("stack", 0.5))
GMID_POINTS = (5.0, 10.0, 15.0, 20.0)
I_THRESHOLD = 1e-6  # A per fin, the current that defines Vt1u
VGS_STEP = 0.005

LOADS_FF = (0.15, 1.0, 4.0, 10.0)
FO4 = "fo4"  # a load of four inverters of the gate's own flavour and size
LOADS = LOADS_FF + (FO4,)
INVERTERS = [(flavour, nfin) for flavour in ("rvt", "lvt") for nfin in (1, 2, 4)]
NAND_INPUTS = ("a", "b")  # input device next to the output, next to vss
NAND_FLAVOUR, NAND_NFIN = "rvt", 2
T_EDGE, T_WIDTH, T_PERIOD, T_STOP, T_STEP = 20e-12, 1200e-12, 2500e-12, 2500e-12, 0.5e-12


class TableError(ValueError):
    """A sweep's output is missing, garbled or unusable."""


# pure-Python part

def parse_wrdata(path, names=None):
    """Read an ngspice wrdata file into {column name: numpy array}.

    Both the single-scale form with a header of names and the plain form of x y pairs are read. Plain columns are
    named by names, else y1, y2 and so on, and the scale is always "x".
    """
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such wrdata file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise TableError(f"{path}: empty wrdata file")
    header = None
    try:
        [float(v) for v in lines[0]]
    except ValueError:
        header, lines = lines[0], lines[1:]
    if not lines:
        raise TableError(f"{path}: no data rows")
    width = len(lines[0])
    rows = []
    for number, row in enumerate(lines, start=2 if header else 1):
        if len(row) != width:
            raise TableError(f"{path}:{number}: {len(row)} columns, expected {width}")
        try:
            rows.append([float(v) for v in row])
        except ValueError as error:
            raise TableError(f"{path}:{number}: {error}") from None
    data = np.array(rows, dtype=float)
    if not np.all(np.isfinite(data)):
        raise TableError(f"{path}: a value is not finite")
    if header is not None:
        if len(header) != width:
            raise TableError(f"{path}: {len(header)} names for {width} columns")
        labels = [name.lower() for name in header[1:]]
        if names is not None:
            if len(names) != width - 1:
                raise TableError(f"{path}: {width - 1} vectors, expected {len(names)}")
            labels = list(names)
        return {"x": data[:, 0], **{label: data[:, k + 1] for k, label in enumerate(labels)}}
    # plain form: x y pairs
    if width % 2:
        raise TableError(f"{path}: {width} columns is not a list of x y pairs")
    count = width // 2
    x = data[:, 0]
    for k in range(count):
        if not np.allclose(data[:, 2 * k], x, rtol=1e-9, atol=1e-15):
            raise TableError(f"{path}: column {2 * k + 1} has a different scale")
    if names is not None and len(names) != count:
        raise TableError(f"{path}: {count} vectors, expected {len(names)}")
    labels = list(names) if names is not None else [f"y{k + 1}" for k in range(count)]
    return {"x": x, **{label: data[:, 2 * k + 1] for k, label in enumerate(labels)}}


def gm_over_id(vgs, current):
    """gm and gm/Id of a drain current |Id|(Vgs), gm/Id NaN where |Id| is zero."""
    vgs = np.asarray(vgs, dtype=float)
    ident = np.abs(np.asarray(current, dtype=float))
    if vgs.shape != ident.shape or vgs.size < 3:
        raise TableError("gm_over_id needs two equal arrays of at least 3 points")
    if np.any(np.diff(vgs) == 0):
        raise TableError("gm_over_id: repeated Vgs values")
    gm = np.gradient(ident, vgs, edge_order=2)
    with np.errstate(divide="ignore", invalid="ignore"):
        ratio = np.where(ident > 0, gm / ident, np.nan)
    return gm, ratio


def crossing(x, y, target):
    """The largest x at which y(x) reaches target by linear interpolation, or None.

    The largest is taken because for gm/Id that is the crossing on the strong-inversion side of the peak.
    """
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape:
        raise TableError("crossing: x and y differ in length")
    order = np.argsort(x, kind="stable")
    x, y = x[order], y[order]
    best = None
    for k in range(len(x) - 1):
        y0, y1 = y[k], y[k + 1]
        if not (np.isfinite(y0) and np.isfinite(y1)):
            continue
        if y0 == target and y1 == target:
            best = x[k + 1]
        elif (y0 - target) * (y1 - target) <= 0:
            best = x[k] + (target - y0) * (x[k + 1] - x[k]) / (y1 - y0)
    return None if best is None else float(best)


def interpolate(x, y, at):
    """y at x = at by linear interpolation (x in either order); None outside the swept range."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if at is None or at < x.min() or at > x.max():
        return None
    order = np.argsort(x)
    return float(np.interp(at, x[order], y[order]))


def device_summary(vgs, current, vdd):
    """The summary points of one |Id|(Vgs) curve at nfin = 1: vt, id_vdd, gmid_max and (Vgs, |Id|) at each point
    of GMID_POINTS.

    gmid_max leaves out the end points and currents below 1 nA, because the end derivatives and the fA-level
    currents of a cold device are the least accurate.
    """
    _, ratio = gm_over_id(vgs, current)
    ident = np.abs(np.asarray(current, dtype=float))
    summary = {"vt": crossing(vgs, ident, I_THRESHOLD), "id_vdd": interpolate(vgs, ident, vdd),
               "gmid_max": float(np.nanmax(np.where(ident[1:-1] >= 1e-9, ratio[1:-1], np.nan)))}
    for point in GMID_POINTS:
        v = crossing(vgs, ratio, point)
        summary[point] = None if v is None else (v, interpolate(vgs, ident, v))
    return summary


# decks

def device_name(polarity, flavour, config, fraction):
    return f"{polarity}_{flavour}_{config}_{'vdd' if fraction == 1.0 else 'half'}"


def devices():
    return [(p, f, c, fr) for p in POLARITIES for f in FLAVOURS for c, fr in CONFIGS]


def device_deck(vdd):
    """One .dc deck: every device on a common gate sweep vg = |Vgs|, each with its own drain source."""
    lines = ["tilehop sizing tables: device sweeps", '.include "header.spice"', ".option itl1=5000 itl2=5000",
             f"vdd vdd 0 {vdd}", "vg g 0 0",
             "* pmos gates sit at vdd - vg, so |Vgs| = vg for every device",
             "egp gp 0 vdd g 1"]
    names = []
    for index, (polarity, flavour, config, fraction) in enumerate(devices()):
        name = device_name(polarity, flavour, config, fraction)
        names.append(name)
        vds = vdd * fraction
        model = f"{polarity}_{flavour}"
        d, m = f"d{index}", f"m{index}"
        if polarity == "nmos":
            lines.append(f"vd{index} {d} 0 {vds}")
            if config == "single":
                lines.append(f"n{index} {d} g 0 0 {model} nfin=1")
            else:
                lines += [f"n{index}a {d} g {m} 0 {model} nfin=1", f"n{index}b {m} g 0 0 {model} nfin=1"]
        else:
            lines.append(f"vd{index} {d} 0 {vdd - vds}")
            if config == "single":
                lines.append(f"n{index} {d} gp vdd vdd {model} nfin=1")
            else:
                lines += [f"n{index}a {d} gp {m} vdd {model} nfin=1", f"n{index}b {m} gp vdd vdd {model} nfin=1"]
    vectors = " ".join(f"i(vd{k})" for k in range(len(names)))
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
              f"dc vg 0 {vdd + VGS_STEP / 2:.4f} {VGS_STEP}", f"wrdata devices.txt {vectors}",
              "echo deck finished", ".endc", ".end"]
    return "\n".join(lines) + "\n", names


def _inverter(lines, prefix, a, y, flavour, nfin):
    lines += [f"n{prefix}p {y} {a} vdd vdd pmos_{flavour} nfin={nfin}",
              f"n{prefix}n {y} {a} 0 0 nmos_{flavour} nfin={nfin}"]


def delay_cases():
    cases = []
    for flavour, nfin in INVERTERS:
        for k, load in enumerate(LOADS):
            cases.append((f"inv_{flavour}_{nfin}_{k}", f"inv_{flavour}", nfin, load, None))
    for inp in NAND_INPUTS:
        for k, load in enumerate(LOADS):
            cases.append((f"nand2{inp}_{NAND_FLAVOUR}_{NAND_NFIN}_{k}", f"nand2_{inp}_{NAND_FLAVOUR}",
                          NAND_NFIN, load, inp))
    return cases


def delay_deck(vdd):
    """One transient deck with every gate/load case side by side, each driven by its own inverter."""
    half, lo, hi = vdd / 2, 0.2 * vdd, 0.8 * vdd
    lines = ["tilehop sizing tables: gate delays", '.include "header.spice"', ".option method=trap",
             f"vdd vdd 0 {vdd}",
             f"vin in 0 PULSE(0 {vdd} 50p {T_EDGE:.3g} {T_EDGE:.3g} {T_WIDTH:.3g} {T_PERIOD:.3g})"]
    meas = []
    for name, cell, nfin, load, inp in delay_cases():
        flavour = cell.split("_")[-1]
        a, y = f"a_{name}", f"y_{name}"
        lines.append(f"* {name}: driver, gate, load {load}")
        _inverter(lines, f"drv_{name}", "in", a, flavour, nfin)
        if inp is None:
            _inverter(lines, f"dut_{name}", a, y, flavour, nfin)
        else:
            top, bottom = (a, "vdd") if inp == "a" else ("vdd", a)
            mid = f"m_{name}"
            lines += [f"ndut_{name}pa {y} {top} vdd vdd pmos_{flavour} nfin={nfin}",
                      f"ndut_{name}pb {y} {bottom} vdd vdd pmos_{flavour} nfin={nfin}",
                      f"ndut_{name}na {y} {top} {mid} 0 nmos_{flavour} nfin={nfin}",
                      f"ndut_{name}nb {mid} {bottom} 0 0 nmos_{flavour} nfin={nfin}"]
        if load == FO4:
            for k in range(4):
                _inverter(lines, f"fo{k}_{name}", y, f"f{k}_{name}", flavour, nfin)
        else:
            lines.append(f"cl_{name} {y} 0 {load}f")
        meas += [f"meas tran tphl_{name} trig v({a}) val={half:.4f} rise=1 targ v({y}) val={half:.4f} fall=1",
                 f"meas tran tplh_{name} trig v({a}) val={half:.4f} fall=1 targ v({y}) val={half:.4f} rise=1",
                 f"meas tran tr_{name} trig v({y}) val={lo:.4f} rise=1 targ v({y}) val={hi:.4f} rise=1",
                 f"meas tran tf_{name} trig v({y}) val={hi:.4f} fall=1 targ v({y}) val={lo:.4f} fall=1",
                 f"meas tran ti_{name} trig v({a}) val={lo:.4f} rise=1 targ v({a}) val={hi:.4f} rise=1"]
    lines += [".control", f"tran {T_STEP:.3g} {T_STOP:.3g}", *meas, "echo deck finished", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# runs

def run_devices(corner):
    vdd = spice.corners()[corner]["vdd"]
    text, names = device_deck(vdd)
    folder = OUT / "run" / f"{corner}_devices"
    spice.run("devices.sp", folder, corner, text=text)
    data = parse_wrdata(folder / "devices.txt", names)
    vgs = data["x"]
    if abs(vgs[0]) > 1e-9 or abs(vgs[-1] - vdd) > VGS_STEP:
        raise TableError(f"{folder}: sweep runs {vgs[0]}..{vgs[-1]} V, not 0..{vdd} V")
    rows, summary = [], {}
    for (polarity, flavour, config, fraction), name in zip(devices(), names):
        current = np.abs(data[name])
        gm, ratio = gm_over_id(vgs, current)
        for v, i, g, r in zip(vgs, current, gm, ratio):
            rows.append([corner, f"{polarity}_{flavour}", config, f"{vdd * fraction:.4f}", f"{v:.4f}",
                         f"{i:.6e}", f"{g:.6e}", f"{r:.4f}"])
        summary[name] = device_summary(vgs, current, vdd)
    with open(OUT / f"{corner}_devices.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "device", "config", "vds_v", "vgs_v", "id_a_per_fin", "gm_s_per_fin", "gm_id_per_v"])
        writer.writerows(rows)
    return summary


def run_delay(corner):
    vdd = spice.corners()[corner]["vdd"]
    folder = OUT / "run" / f"{corner}_delay"
    found, _ = spice.run("delay.sp", folder, corner, text=delay_deck(vdd))
    rows, summary = [], {}
    for name, cell, nfin, load, _ in delay_cases():
        keys = [f"{kind}_{name}" for kind in ("tphl", "tplh", "tr", "tf", "ti")]
        missing = [k for k in keys if k not in found]
        if missing:
            raise TableError(f"{folder}: measurement {missing[0]} missing; see ngspice.log")
        tphl, tplh, tr, tf, ti = (found[k] * 1e12 for k in keys)
        if min(tphl, tplh, tr, tf, ti) <= 0:
            raise TableError(f"{folder}: {name}: a delay or slew is not positive")
        tpd, slew = (tphl + tplh) / 2, (tr + tf) / 2
        rows.append([corner, cell, nfin, load, f"{tphl:.3f}", f"{tplh:.3f}", f"{tpd:.3f}",
                     f"{tr:.3f}", f"{tf:.3f}", f"{slew:.3f}", f"{ti:.3f}"])
        summary[(cell, nfin, load)] = (tpd, slew)
    with open(OUT / f"{corner}_delay.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "cell", "nfin", "load_ff", "tphl_ps", "tplh_ps", "tpd_ps",
                         "rise_20_80_ps", "fall_80_20_ps", "slew_ps", "input_rise_20_80_ps"])
        writer.writerows(rows)
    return summary


# summary

def _point(value):
    if value is None:
        return "-"
    v, i = value
    return f"{v:.3f} / {i * 1e6:.3g}"


def summary_text(device_results, delay_results):
    out = [f"<!-- Generated by `{COMMAND}`; do not edit by hand. -->", "# Sizing tables (ASAP7)", "",
           f"Generated by `{COMMAND}`. Full tables: `build/tables/<corner>_devices.csv` "
           "(|Id|, gm, gm/Id against |Vgs|, 5 mV steps, nfin = 1)",
           "and `build/tables/<corner>_delay.csv`. Figures are per fin: scale currents by nfin. pmos values are "
           "magnitudes.", ""]
    out += ["## Devices (|Vds| = vdd/2, nfin = 1)", "",
            "Vt1u: |Vgs| where |Id| = 1 uA/fin. Id@vdd: |Id| at |Vgs| = vdd (in brackets: at |Vds| = vdd too). "
            "gm/Id = g columns: |Vgs| (V) / |Id| (uA per fin) on the strong-inversion side of the gm/Id peak. "
            "stack: two in series, gates tied.", ""]
    for corner, summary in device_results.items():
        c = spice.corners()[corner]
        out += [f"### {corner} ({c['process']}, {c['vdd']} V, {c['temp']} C)", "",
                "| device | Vt1u V | Id@vdd uA | max gm/Id | gm/Id 5 | gm/Id 10 | gm/Id 15 | gm/Id 20 |",
                "|---|---|---|---|---|---|---|---|"]
        for polarity in POLARITIES:
            for flavour in FLAVOURS:
                for config in ("single", "stack"):
                    s = summary[device_name(polarity, flavour, config, 0.5)]
                    idv = f"{s['id_vdd'] * 1e6:.3g}"
                    if config == "single":
                        full = summary[device_name(polarity, flavour, config, 1.0)]
                        idv += f" ({full['id_vdd'] * 1e6:.3g})"
                    vt = "-" if s["vt"] is None else f"{s['vt']:.3f}"
                    label = f"{polarity}_{flavour}" + (" stack" if config == "stack" else "")
                    out.append(f"| {label} | {vt} | {idv} | {s['gmid_max']:.1f} | "
                               + " | ".join(_point(s[g]) for g in GMID_POINTS) + " |")
        out.append("")
    out += ["## Gate delays", "",
            "tpd / slew in ps: tpd is the mean of the 50 % rise and fall delays from the gate's input, slew the mean "
            "20-80 % output transition. Each gate is driven by an inverter of its own size (fed by a 20 ps PULSE). "
            "nand2 a: switching input next to the output; b: next to vss; the other input at vdd. FO4: loaded by "
            "four inverters of the gate's flavour and size. The models carry no fixed parasitics, so a gate's delay "
            "depends on load / nfin only (1 fin at 1 fF = 4 fins at 4 fF); wire is not included.", ""]
    header = "| cell | nfin | " + " | ".join(f"{load:g} fF" for load in LOADS_FF) + " | FO4 |"
    for corner, summary in delay_results.items():
        out += [f"### {corner}", "", header, "|---|---|" + "---|" * len(LOADS)]
        cells = [(f"inv_{f}", n) for f, n in INVERTERS] + [(f"nand2_{i}_{NAND_FLAVOUR}", NAND_NFIN)
                                                         for i in NAND_INPUTS]
        for cell, nfin in cells:
            out.append(f"| {cell} | {nfin} | " + " | ".join(
                "{:.2f} / {:.2f}".format(*summary[(cell, nfin, load)]) for load in LOADS) + " |")
        out.append("")
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Build the gm/ID and delay sizing tables.")
    parser.add_argument("--corners", default="typ,slow,fast")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--no-doc", action="store_true", help="do not rewrite doc/tables.md")
    args = parser.parse_args(argv)
    names = [c.strip() for c in args.corners.split(",") if c.strip()]
    unknown = set(names) - set(spice.corners())
    if unknown:
        parser.error(f"unknown corner(s): {', '.join(sorted(unknown))}")
    OUT.mkdir(parents=True, exist_ok=True)
    start = time.time()
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        dev = {c: pool.submit(run_devices, c) for c in names}
        dly = {c: pool.submit(run_delay, c) for c in names}
        device_results = {c: f.result() for c, f in dev.items()}
        delay_results = {c: f.result() for c, f in dly.items()}
    seconds = time.time() - start
    text = summary_text(device_results, delay_results)
    if not args.no_doc:
        DOC.write_text(text + "\n")
    print(text)
    print(f"\ntables: {len(names)} corner(s) in {seconds:.0f} s; CSV in {OUT}")


if __name__ == "__main__":
    main()
