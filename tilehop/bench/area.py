"""The area estimate (stretch row area, figure blocks.area_est_um2): device footprints from the netlists, the designed
capacitors and resistors at stated densities, and the routed logic's area from the flow.

No layout exists, so this is an estimate from the schematic, not a drawn area.
"""
import argparse
import json
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

# devices: footprint = fins x fin pitch x gate pitch x DEVICE_OVERHEAD
FIN_PITCH_UM = 0.027    # ASAP7 PDK design rule manual (release 1p7), section 3.3, FIN.S.1
GATE_PITCH_UM = 0.054   # same manual, section 3.4, GATE.S.1. A fin under one gate takes one fin pitch by one gate
                        # pitch, its source and drain shared with the next finger.
DEVICE_OVERHEAD = 3.0   # assumed for dummy gates, well spacing, taps and local routing, with no drawn block to
                        # compare
# capacitors: a capacitor with a plate on vss or vdd is a MOS capacitor, a floating one metal-oxide-metal
MOS_CAP_FF_PER_UM2 = 12.2   # nmos_lvt Cgg of 0.0535 fF a fin at Vgs = 0.35 V (CGG_DECK at typ, 2026-12-21) over
                            # one fin pitch by one gate pitch, divided by DEVICE_OVERHEAD
MOM_CAP_FF_PER_UM2 = 2.0    # assumed, about 0.4 fF/um2 a layer over M1 to M5 at minimum pitch. The kit gives no
                            # density, metal thickness or dielectric constant, only the pitches (design rule
                            # manual, sections 3.12 and 3.14).
CAP_OVERHEAD = 1.2          # assumed, for the plates' edges, spacing and terminals
# resistors: area = squares x width^2 x RES_OVERHEAD, squares = R / sheet
RES_SHEET_OHM = 500.0       # assumed high-resistance layer, because the kit has no resistor device or layer
                            # (design rule manual, section 2)
RES_WIDTH_UM = 0.10         # assumed, about twice the minimum gate-layer width for matching
RES_OVERHEAD = 2.5          # assumed, a pitch of twice the width and 25 % for heads and contacts

TOP = ROOT / "top" / "tilehop_analog.sp"
CELLS = ROOT / "cells"
TOP_NAME = "tilehop_analog"
LOGIC_KEY = "logic_area_um2"
_MODEL = re.compile(r"^[np]mos_(lvt|rvt|slvt|sram)$")
_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "": 1.0}
_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?$", re.I)
_DESIGNED = re.compile(r"^\{\s*(\S+?)\s*\*\s*(cscale|rscale)\s*\}$")

# MOS capacitor's Cgg deck
CGG_DECK = """* Cgg of a MOS capacitor: nmos_lvt, 100 fins, gate at vg against source, drain and body at 0
.include "header.spice"
.param vg = 0.35
Vg g 0 DC {vg} AC 1
N1 0 g 0 0 nmos_lvt nfin=100
.ac lin 1 1e6 1e6
.control
run
let cgg = abs(imag(i(vg))) / (2 * pi * 1e6) / 100 * 1e15
echo cgg_ff_per_fin = $&cgg
echo deck finished
.endc
.end
"""


class AreaError(ValueError):
    """A netlist line, a parameter or the logic's area cannot be read."""


def number(text, where=""):
    """A SPICE number with an optional suffix (f, p, n, u, m, k, meg, g)."""
    m = _NUMBER.match(text.strip())
    if not m:
        raise AreaError(f"{where}: {text!r} is not a number")
    value = float(m[1]) * _SUFFIX[(m[2] or "").lower()]
    if not math.isfinite(value):
        raise AreaError(f"{where}: {text!r} is not finite")
    return value


def _lines(text, source):
    """(line number, text) of the logical lines: comments dropped, '+' continuations joined."""
    out = []
    for k, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                raise AreaError(f"{source}:{k}: continuation without a line")
            out[-1] = (out[-1][0], out[-1][1] + " " + line[1:].strip())
        else:
            out.append((k, line))
    return out


def _params(tokens, where):
    """{name: text} of name=value tokens."""
    out = {}
    for tok in tokens:
        key, sep, value = tok.partition("=")
        if not sep or not key or not value:
            raise AreaError(f"{where}: {tok!r} is not name=value")
        out[key.lower()] = value
    return out


def parse(text, source="netlist"):
    """Subcircuits of a netlist: {name: {"ports", "defaults", "devices": [(name, model, nfin text)],
    "caps": [(name, value text, nodes)], "res": [(name, value text)], "inst": [(name, subckt, params)]}}.
    Raises AreaError on a line it cannot read."""
    subs, cur = {}, None
    for k, line in _lines(text, source):
        where = f"{source}:{k}"
        tokens = line.split()
        head = tokens[0].lower()
        if head == ".subckt":
            if cur is not None:
                raise AreaError(f"{where}: .subckt inside .subckt {cur}")
            if len(tokens) < 2:
                raise AreaError(f"{where}: .subckt without a name")
            rest = tokens[2:]
            if "params:" in [t.lower() for t in rest]:
                i = [t.lower() for t in rest].index("params:")
                ports, defaults = rest[:i], _params(rest[i + 1:], where)
            else:
                ports = [t for t in rest if "=" not in t]
                defaults = _params([t for t in rest if "=" in t], where)
            cur = tokens[1].lower()
            if cur in subs:
                raise AreaError(f"{where}: subcircuit {cur} defined twice")
            subs[cur] = {"ports": ports, "defaults": defaults, "devices": [], "caps": [], "res": [], "inst": []}
            continue
        if head == ".ends":
            if cur is None:
                raise AreaError(f"{where}: .ends without .subckt")
            cur = None
            continue
        if head.startswith("."):
            if head in (".param", ".include", ".lib"):
                continue
            raise AreaError(f"{where}: {tokens[0]} is not read by the area estimate")
        if cur is None:
            raise AreaError(f"{where}: element outside a subcircuit: {line!r}")
        s = subs[cur]
        kind = head[0]
        if kind == "n":
            pos = [t for t in tokens[1:] if "=" not in t]
            kw = _params([t for t in tokens[1:] if "=" in t], where)
            if len(pos) not in (5, 6) or not _MODEL.match(pos[-1].lower()):
                raise AreaError(f"{where}: device line not 'Nname d g s b [t] model nfin=N': {line!r}")
            if "nfin" not in kw:
                raise AreaError(f"{where}: device {tokens[0]} has no nfin")
            s["devices"].append((tokens[0], pos[-1].lower(), kw["nfin"]))
        elif kind == "c":
            if len(tokens) != 4:
                raise AreaError(f"{where}: capacitor line not 'Cname a b value': {line!r}")
            s["caps"].append((tokens[0], tokens[3], (tokens[1].lower(), tokens[2].lower())))
        elif kind == "r":
            if len(tokens) != 4:
                raise AreaError(f"{where}: resistor line not 'Rname a b value': {line!r}")
            s["res"].append((tokens[0], tokens[3]))
        elif kind == "x":
            pos = [t for t in tokens[1:] if "=" not in t]
            if len(pos) < 2:
                raise AreaError(f"{where}: instance without a subcircuit: {line!r}")
            s["inst"].append((tokens[0], pos[-1].lower(), _params([t for t in tokens[1:] if "=" in t], where)))
        else:
            raise AreaError(f"{where}: element {tokens[0]} is not a device, capacitor, resistor or instance")
    if cur is not None:
        raise AreaError(f"{source}: subcircuit {cur} has no .ends")
    return subs


def _resolve(text, params, where):
    """An integer nfin: a literal or {name} of the subcircuit's parameters."""
    t = text.strip()
    m = re.match(r"^\{\s*(\w+)\s*\}$", t)
    if m:
        if m[1].lower() not in params:
            raise AreaError(f"{where}: parameter {m[1]} not set")
        t = params[m[1].lower()].strip()
    try:
        value = int(t)
    except ValueError:
        raise AreaError(f"{where}: nfin {text!r} is not a whole number") from None
    if value < 1:
        raise AreaError(f"{where}: nfin {value} below 1")
    return value


def designed(text, kind, where):
    """(value, True) of a designed element such as {VALUE*cscale}, (None, False) of a wire estimate. Raises
    AreaError on anything else."""
    t = text.strip()
    m = _DESIGNED.match(t)
    if m:
        if m[2] != {"c": "cscale", "r": "rscale"}[kind]:
            raise AreaError(f"{where}: {t} scaled by {m[2]}")
        value = number(m[1], where)
        if value <= 0:
            raise AreaError(f"{where}: value {t} not positive")
        return value, True
    if kind == "c" and re.match(r"^\{[^}]*\bwire(_rp)?\b[^}]*\}$", t):
        return None, False
    raise AreaError(f"{where}: {kind.upper()} value {t!r} is neither designed ({{VALUE*{'cscale' if kind == 'c' else 'rscale'}}}) "
                    "nor a wire estimate")


def inventory(subs, top=TOP_NAME):
    """Flattened totals from the top subcircuit (fins, devices, MOS and MOM capacitance, resistance), also by
    top-level instance."""
    if top not in subs:
        raise AreaError(f"no subcircuit {top}")
    totals = {"fins": 0, "devices": 0, "c_mos": 0.0, "c_mom": 0.0, "r": 0.0, "resistors": 0, "capacitors": 0}
    per_block = {}   # top-level instance: {"fins", "c_mos", "c_mom", "r"}

    def add(block, key, value):
        entry = per_block.setdefault(block, {"fins": 0, "c_mos": 0.0, "c_mom": 0.0, "r": 0.0})
        entry[key] += value

    def walk(name, params, count, stack, block):
        if name not in subs:
            raise AreaError(f"subcircuit {name} is placed but not defined")
        if name in stack:
            raise AreaError(f"subcircuit {name} places itself ({' > '.join(stack + [name])})")
        s = subs[name]
        local = {**s["defaults"], **params}
        for dev, _, nfin in s["devices"]:
            fins = _resolve(nfin, local, f"{name}.{dev}")
            totals["fins"] += fins * count
            totals["devices"] += count
            add(block, "fins", fins * count)
        for cap, value, nodes in s["caps"]:
            c, real = designed(value, "c", f"{name}.{cap}")
            if real:
                kind = "c_mos" if ({"vss", "vdd", "0"} & set(nodes)) else "c_mom"
                totals[kind] += c * count
                add(block, kind, c * count)
                totals["capacitors"] += count
        for res, value in s["res"]:
            r, _ = designed(value, "r", f"{name}.{res}")
            totals["r"] += r * count
            add(block, "r", r * count)
            totals["resistors"] += count
        for inst, sub, p in s["inst"]:
            walk(sub, p, count, stack + [name], block or inst)

    walk(top, {}, 1, [], None)
    totals["per_block"] = per_block
    return totals


def areas(fins, c_mos, c_mom, r):
    """(devices, capacitors, resistors) in um2 from fins, capacitance (F) and resistance (ohm)."""
    devices = fins * FIN_PITCH_UM * GATE_PITCH_UM * DEVICE_OVERHEAD
    caps = (c_mos * 1e15 / MOS_CAP_FF_PER_UM2 + c_mom * 1e15 / MOM_CAP_FF_PER_UM2) * CAP_OVERHEAD
    res = r / RES_SHEET_OHM * RES_WIDTH_UM ** 2 * RES_OVERHEAD
    return devices, caps, res


def read_logic_area(path):
    """The routed logic's area (um2) from the flow's JSON. Raises AreaError rather than return zero."""
    if path is None:
        raise AreaError("no logic area: give the JSON file that the flow writes (logic_area_um2)")
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise AreaError(f"{path}: cannot read the logic's area ({error})") from None
    if not isinstance(data, dict) or LOGIC_KEY not in data:
        raise AreaError(f"{path}: no {LOGIC_KEY}")
    value = data[LOGIC_KEY]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise AreaError(f"{path}: {LOGIC_KEY} = {value!r} is not a positive number")
    return float(value)


def netlist_text(cells=CELLS, top=TOP):
    """The cells and the analog top as one text."""
    files = sorted(Path(cells).glob("*.sp"))
    if not files:
        raise AreaError(f"{cells}: no cell netlists")
    return "\n".join(p.read_text() for p in files) + "\n" + Path(top).read_text()


def figures(c=None, logic_json=None, cells=CELLS, top=TOP, top_name=TOP_NAME):
    """The area estimate's figures (um2). c is unused because the area is the same at every corner."""
    logic = read_logic_area(logic_json)
    inv = inventory(parse(netlist_text(cells, top), "netlist"), top_name)
    devices, caps, res = areas(inv["fins"], inv["c_mos"], inv["c_mom"], inv["r"])
    return {"area_est_um2": devices + caps + res + logic, "area_devices_um2": devices, "area_caps_um2": caps,
            "area_res_um2": res, "area_logic_um2": logic, "area_fins": inv["fins"], "area_devices": inv["devices"],
            "area_c_mos_pf": inv["c_mos"] * 1e12, "area_c_mom_pf": inv["c_mom"] * 1e12,
            "area_r_kohm": inv["r"] / 1e3}


def cgg_per_fin(folder, corner="typ", vgs=(0.35, 0.7)):
    """{vg: Cgg in fF a fin} of the MOS capacitor, one run at a time."""
    from tilehop.sim import spice
    out = {}
    for vg in vgs:
        found, _ = spice.run("cgg.sp", Path(folder) / f"vg{vg:.2f}", corner, {"vg": vg}, text=CGG_DECK)
        if "cgg_ff_per_fin" not in found or not found["cgg_ff_per_fin"] > 0:
            raise AreaError(f"cgg run at vg {vg}: no positive cgg_ff_per_fin in the log")
        out[vg] = found["cgg_ff_per_fin"]
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--logic", help="the flow's JSON holding logic_area_um2")
    parser.add_argument("--cgg", help="instead: run the MOS capacitor's Cgg deck (typ) in this folder and print it")
    args = parser.parse_args(argv)
    if args.cgg:
        for vg, c in cgg_per_fin(args.cgg).items():
            a = FIN_PITCH_UM * GATE_PITCH_UM
            print(f"vg {vg:.2f} V: cgg {c:.4g} fF a fin, {c / a:.3g} fF/um2 of active area, "
                  f"{c / a / DEVICE_OVERHEAD:.3g} fF/um2 with the device overhead")
        return 0
    if not args.logic:
        parser.error("--logic is needed")
    try:
        figs = figures(logic_json=args.logic)
        blocks = inventory(parse(netlist_text(), "netlist"))["per_block"]
    except AreaError as error:
        print(f"area failed: {error}", file=sys.stderr)
        return 1
    for block, e in blocks.items():
        d, c, r = areas(e["fins"], e["c_mos"], e["c_mom"], e["r"])
        print(f"# {block}: {e['fins']} fins {d:.1f} um2; MOS {e['c_mos'] * 1e12:.3g} pF and MOM "
              f"{e['c_mom'] * 1e12:.3g} pF {c:.1f} um2; {e['r'] / 1e3:.4g} kohm {r:.1f} um2; {d + c + r:.1f} um2")
    for name, value in figs.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
