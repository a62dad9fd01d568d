"""Mismatch loop of the two-point path's gain: rows gain_error, gain_error_untrimmed and gain_error_pairs.

Each seed writes one copy of the netlist in which every device carries its own threshold offset (DELVTRAND), and the
DAC, the ring and the bias cell of that seed share the draw. Every figure is at schematic level.
"""
import hashlib
import math
import os
import re
import sys
import time
import zlib
from pathlib import Path
from typing import NamedTuple

import numpy as np

from tilehop.measure import waveform
from tilehop.sim import fold as folding, spice
from tilehop.bench.common import FREF, finish, window
from tilehop.bench.model import code_high

SIGMA_V = 0.015
SEEDS = tuple(range(1, 9))
TRIMS = 64
TRIM_MID = 32
F_UP_FROM = 4.5e9
F_DOWN_FROM = 5.0e9
F_STEP = F_DOWN_FROM - F_UP_FROM
HOP_CODE = 2
PARAM = "delvtrand"
COUNT_WINDOW = 64


class Pair(NamedTuple):
    """A hop pair of the channel plan: the lower channel's P (N = 2 P) and the upper channel's DAC code."""
    p_low: int
    code: int

    @property
    def f_low(self):
        return 2 * self.p_low * FREF

    @property
    def f_high(self):
        return 2 * (self.p_low + 1) * FREF

    @property
    def f_step(self):
        return 2 * FREF

    @property
    def name(self):
        return f"{self.f_low / 1e9:.1f}/{self.f_high / 1e9:.1f} GHz"

    @property
    def tag(self):
        return f"{self.f_low / 1e9:.1f}".replace(".", "p")


def pair_at(f_low):
    """The pair whose lower channel is f_low (Hz), with the upper code that the hop sequencer sets."""
    p_low = int(round(f_low / (2 * FREF)))
    if abs(p_low * 2 * FREF - f_low) > 1e6 or not 6 <= p_low <= 11:
        raise MismatchError(f"{f_low / 1e9:g} GHz is not a lower channel of the plan (3.0 to 5.5 GHz)")
    return Pair(p_low, code_high(p_low))


HOP_PAIR = Pair(9, HOP_CODE)


class MismatchError(waveform.MeasureError):
    """A netlist, a run's output or a gain table that the mismatch loop cannot use."""


# row gain_error_pairs: both ends of the plan and the hop pair
PAIRS = tuple(pair_at(f) for f in (3.0e9, 4.5e9, 5.5e9))


# seeded copy
def _logical_lines(text, where="netlist", base=None, seen=None):
    """Lines of a SPICE text with continuations joined; .include files read in place (relative to base)."""
    out = []
    seen = set() if seen is None else seen
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not out:
                raise MismatchError(f"{where}: continuation line before any line")
            out[-1] = out[-1] + " " + raw[1:].strip()
            continue
        m = re.match(r"(?i)^\s*\.include\s+\"?([^\"\s]+)\"?", raw)
        if m:
            path = Path(m[1]) if base is None or Path(m[1]).is_absolute() else Path(base) / m[1]
            if path.suffix in (".pm", ".lib") or "models" in path.parts:
                out.append(raw)  # a model file: no device instances in it
                continue
            if path in seen:
                continue
            seen.add(path)
            try:
                inner = path.read_text()
            except OSError as error:
                raise MismatchError(f"{where}: cannot read included {path}: {error}") from None
            out.extend(_logical_lines(inner, str(path), path.parent, seen))
            continue
        out.append(raw)
    return out


def _tokens(line):
    """Tokens of an element line, keeping {...} expressions (which may hold spaces) whole."""
    return re.findall(r"\S*\{[^}]*\}\S*|\S+", line.split(";")[0].split("$ ")[0])


def _is_instance(line):
    s = line.lstrip()
    return bool(s) and s[0] in "Xx"


def _is_device(line):
    s = line.lstrip()
    return bool(s) and s[0] in "Nn" and not s.startswith("*")


def _subckt_of(tokens):
    """The subcircuit name of an X line: the last token before params, that is not name=value."""
    names = [t for t in tokens[1:] if "=" not in t and t.lower() != "params:"]
    if not names:
        raise MismatchError(f"X line without a subcircuit name: {' '.join(tokens)}")
    return names[-1].lower()


def parse(text, base=None):
    """(top lines, {subckt name: (header line, body lines)}, order of definition). The first definition of a name
    wins, as in ngspice; nested definitions raise."""
    lines = _logical_lines(text, base=base)
    top, subckts, order = [], {}, []
    current = None
    for line in lines:
        low = line.strip().lower()
        if low.startswith(".subckt"):
            if current is not None:
                raise MismatchError(f"nested .subckt inside {current[0]}: {line.strip()}")
            name = low.split()[1]
            current = (name, line, [])
            continue
        if low.startswith(".ends"):
            if current is None:
                raise MismatchError(f".ends without .subckt: {line.strip()}")
            name, header, body = current
            if name not in subckts:
                subckts[name] = (header, body)
                order.append(name)
            current = None
            continue
        (current[2] if current is not None else top).append(line)
    if current is not None:
        raise MismatchError(f".subckt {current[0]} has no .ends")
    return top, subckts, order


def _with_draw(line, value):
    if re.search(rf"(?i)\b{PARAM}\s*=", line):
        raise MismatchError(f"device already carries {PARAM}: {line.strip()}")
    return f"{line.rstrip()} {PARAM}={value:.9g}"


def seeded_netlist(text, seed, sigma=SIGMA_V, base=None, cells=None):
    """The netlist with every N device drawn: returns (text, {device path: delvtrand in V}).

    Subcircuits instantiated inside other subcircuits are written once per instance path (name__k); the top
    cells (those no subcircuit instantiates) keep their names and are drawn once, as a bench instantiates each once.
    Each top cell draws from its own stream, numpy's default_rng([seed, crc32(cell name)]), in the order of its
    devices in the expansion (devices outside any subcircuit from default_rng([seed, 0])): a change in one cell
    leaves the other cells' draws of a seed as they were. cells: the top cells that draw (default all); the others'
    devices carry delvtrand=0 (to tell which cell a spread comes from).

    Note that the OSDI BSIM-CMG instance parameter delvtrand is a threshold shift of -delvtrand for both polarities.
    A normal draw is symmetric, so the sign does not matter for the rows."""
    if not isinstance(seed, int) or seed < 0:
        raise MismatchError(f"seed must be a non-negative integer, got {seed!r}")
    top, subckts, order = parse(text, base)
    if not any(_is_device(l) for l in top) and not subckts:
        raise MismatchError("netlist holds no subcircuit and no device")
    children = {name: {_subckt_of(_tokens(l)) for l in body if _is_instance(l)} for name, (_, body) in
                subckts.items()}
    used = set().union(*children.values()) if children else set()
    rng = np.random.default_rng([seed, 0])
    draws, written, counter = {}, [], {}

    def expand(name, new_name, path, stack, rng, scale=1.0):
        if name in stack:
            raise MismatchError(f"subcircuit {name} instantiates itself")
        header, body = subckts[name]
        head = header.split()
        head[1] = new_name
        out = [" ".join(head)]
        for line in body:
            if _is_device(line):
                dev = f"{path}.{line.split()[0].lower()}"
                value = float(f"{rng.normal(0.0, sigma) * scale:.9g}")  # as written
                if dev in draws:
                    raise MismatchError(f"device {dev} appears twice")
                draws[dev] = value
                out.append(_with_draw(line, value))
            elif _is_instance(line):
                tokens = _tokens(line)
                child = _subckt_of(tokens)
                if child in subckts:
                    counter[child] = counter.get(child, 0) + 1
                    unique = f"{child}__{counter[child]}"
                    inst = tokens[0].lower()
                    # the subcircuit name token is the last plain one: replace that occurrence only
                    idx = max(i for i, t in enumerate(tokens) if t.lower() == child)
                    tokens[idx] = unique
                    expand(child, unique, f"{path}.{inst}", stack | {name}, rng, scale)
                    out.append(" ".join(tokens))
                else:
                    out.append(line)
            else:
                out.append(line)
        out.append(f".ends {new_name}")
        written.append("\n".join(out))

    lines = [f"* seeded copy: every N device carries {PARAM} drawn from normal(0, {sigma * 1e3:g} mV), "
             f"numpy default_rng([{seed}, crc32(cell)]) a top cell"]
    for line in top:
        if _is_device(line):
            dev = line.split()[0].lower()
            if dev in draws:
                raise MismatchError(f"device {dev} appears twice")
            draws[dev] = value = float(f"{rng.normal(0.0, sigma):.9g}")  # as written
            lines.append(_with_draw(line, value))
        else:
            lines.append(line)
    for name in order:
        if name not in used:
            scale = 1.0 if cells is None or name in cells else 0.0
            expand(name, name, name, frozenset(), np.random.default_rng([seed, zlib.crc32(name.encode())]), scale)
    return "\n".join(lines + written) + "\n", draws


# decks
EDGE = 15e-12
LD_AT = 100e-12
DAC_PLATEAU = 0.5e-9       # settles to 0.004 uA of a 2 ns plateau (typ, band 7, seed 1); the cost is in the edges
DAC_LEAD = 2.5e-9          # from each ld pulse to the first plateau of its sweep
DAC_TMAX = 50e-12
TRIM_EDGE = 15e-12         # the trim bits' edges (a static measurement: slower edges take fewer time steps)
RING_SETTLE = 1.0e-9       # start-up before the first plateau
RING_PLATEAU = 1.5e-9      # a current step settles by a factor of about 0.3 a ring cycle (typ, band 8, 4.5 GHz)
RING_TMAX = 2e-12          # 100 steps a cycle at 5 GHz
RING_PLATEAUS = 8
RING_RUNS = 3
SLOW_GUESS = 3.0e9         # Hz: where the band search could not measure the ring (fewer than 3 edges in 0.56 ns)
KI_GUESS = 5.5e12          # Hz/A: measured 4.5 to 7.3 GHz/mA over the seeds and corners; at 8 GHz/mA every seed at
                           # typ and fast needed a second ring run
SEARCH_SETTLE = 0.6e-9     # band search: start-up, then one plateau measured from 30 % on
SEARCH_PLATEAU = 1.2e-9     # 0.84 ns measured: three edges at 3.6 GHz and above, whatever the start-up's phase (0.8 ns
                            # held two edges of a 4.85 GHz ring of the current-fed kind and misplaced the band)
CODE0_TRIMS = (0, 8, 16, 24, 32, 40, 48, 56, 63)  # code 0 carries only the off switches' leakage (nA at typ)


def _bits_text(prefix, levels, starts, vdd="vdd", edge=EDGE):
    """A bit source that holds levels[k] from starts[k] on (edges of `edge`)."""
    points = [f"0 {{{vdd}*{levels[0]}}}"]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            points += [f"{starts[k]:.6g} {{{vdd}*{levels[k - 1]}}}", f"{starts[k] + edge:.6g} {{{vdd}*{levels[k]}}}"]
    return f"V{prefix} {prefix}s 0 PWL(" + " ".join(points) + ")"


def dac_sweep_deck(band, vc, trims=tuple(range(TRIMS)), trims0=CODE0_TRIMS, plateau=DAC_PLATEAU, lead=DAC_LEAD,
                   edge=None, tmax=None, code=HOP_CODE, more=()):
    """DAC deck, as benches/dac.sp but with the seed's own ring as the DAC's reference and load: the bias cell (bench
    supply) feeds the ring's ib, the ring at vctrl = vc (the seed's lock of the hop pair's lower channel at code 0)
    sinks its copy of I_r from the DAC's ir, and the DAC sources into the ring's DAC diode behind a 0 V meter. The
    ring's rail is held at vss by the bench, so the ring does not oscillate and the run is static: the copy and the
    DAC diode carry what they carry in the running ring (neither depends on the rail). Code, trim and ld bits through
    500 ohm from static levels, 15 ps edges. `code` is loaded by an ld pulse at 0.1 ns and the trim steps through
    `trims` (one plateau each); then code 0 is loaded by a second ld pulse and the trims `trims0` are stepped; then
    each (code, trims) of `more` the same way. Returns (deck text, plateau starts in that order)."""
    sections = [(k, tuple(t)) for k, t in [(code, trims), (0, trims0), *more] if len(t)]
    if not sections or sections[0][0] != code:
        raise MismatchError("DAC sweep: no trim to step at the first code")
    lds, starts, levels = [], [], []
    for number, (_, section_trims) in enumerate(sections):
        ld = LD_AT if number == 0 else starts[-1] + plateau + 0.3e-9
        lds.append(ld)
        starts += [ld + lead + k * plateau for k in range(len(section_trims))]
        levels += list(section_trims)
    stop = starts[-1] + plateau
    order = " then ".join(f"code {k}" for k, _ in sections)
    lines = [f"mismatch DAC sweep: {order} over {len(trims)} trims, the ring in band {band} at vctrl {vc:.4f} V",
             '.include "header.spice"', '.include "cells.spice"', ".option method=trap rshunt=1e10",
             "* supplies: the DAC and the ring on one source, the bias cell on the bench's",
             "Vdd vdd 0 {vdd}", "Vbench vddb 0 {vdd}",
             "* code and trim bits, each through 500 ohm as from a logic output"]
    for k in range(4):
        bit = [(section_code >> k) & 1 for section_code, _ in sections]
        if not any(bit):
            src = "0"
        else:
            points = [f"0 {{vdd*{bit[0]}}}"]
            for number in range(1, len(sections)):
                if bit[number] != bit[number - 1]:
                    change = lds[number] - 0.2e-9
                    points += [f"{change:.6g} {{vdd*{bit[number - 1]}}}", f"{change + EDGE:.6g} {{vdd*{bit[number]}}}"]
            src = "PWL(" + " ".join(points) + ")"
        lines += [f"Vc{k} c{k}s 0 {src}", f"Rc{k} c{k}s c{k} 500"]
    for k in range(6):
        lines += [_bits_text(f"t{k}", [(t >> k) & 1 for t in levels], starts, edge=edge or TRIM_EDGE),
                  f"Rt{k} t{k}s t{k} 500"]
    for k in range(4):
        lines += [f"Vb{k} b{k}s 0 {{vdd*{(band >> k) & 1}}}", f"Rb{k} b{k}s b{k} 1k"]
    pulse = []
    for t in lds:
        pulse += [f"{t:.6g} 0", f"{t + EDGE:.6g} {{vdd}}", f"{t + 300e-12:.6g} {{vdd}}", f"{t + 300e-12 + EDGE:.6g} 0"]
    lines += ["* an ld pulse (15 ps edges, 300 ps wide) through 500 ohm loads the register for each code",
              "Vld lds 0 PWL(0 0 " + " ".join(pulse) + ")", "Rld lds ld 500",
              "Xbias 0 ibn ib vpre vddb 0 bias",
              "* the bias cell's other output into a stand-in for its load: ibn an nmos diode",
              "Nibn ibn ibn 0 0 nmos_lvt nfin=4",
              f"Vc vcs 0 {vc:.6g}", "Rc vcs vctrl 1k", "Cc vctrl 0 50f",
              "Xring vctrl idac ir ib b0 b1 b2 b3 osc vdd 0 ring",
              "* the ring's rail held at vss: a static run",
              "Vhold xring.vr 0 0",
              "Xdac c0 c1 c2 c3 t0 t1 t2 t3 t4 t5 ld ir idacd vdd 0 dac",
              "* 0 V meter between the DAC's output and the ring's DAC diode",
              "Vmeas idacd idac 0",
              ".control", f"tran {plateau / 5:.6g} {stop:.6g} 0 {tmax or DAC_TMAX:.6g}", "wrdata dac.txt i(vmeas)",
              "echo deck finished", ".endc", ".end"]
    return "\n".join(lines) + "\n", starts


def ring_sweep_deck(band, vc, currents, plateau=RING_PLATEAU, settle=RING_SETTLE, tmax=RING_TMAX, before=None,
                    vcs=None):
    """Ring deck, as benches/ring.sp (vctrl through 1 kohm and 50 fF, band bits through 1 kohm, two 4-fin inverter
    loads on osc, the DAC's reference diode as ir's load), with ib from the bias cell (its other outputs into stand-in
    diodes) and the current added at the summing node (the DAC's share) stepped through `currents`, one plateau each
    after `settle` of start-up at the current `before` (default currents[0]). vcs: a control voltage a plateau in
    place of the fixed vc (from the start at vcs[0], 20 ps ramps). Returns (deck text, plateau starts)."""
    starts = [settle + k * plateau for k in range(len(currents))]
    first = currents[0] if before is None else before
    points = [f"0 {first:.6g}", f"{starts[0] - 20e-12:.6g} {first:.6g}", f"{starts[0]:.6g} {currents[0]:.6g}"]
    for k in range(1, len(currents)):
        points += [f"{starts[k] - 20e-12:.6g} {currents[k - 1]:.6g}", f"{starts[k]:.6g} {currents[k]:.6g}"]
    lines = [f"mismatch ring sweep: band {band}, vctrl {vc:.4f} V, {len(currents)} summing-node currents",
             '.include "header.spice"', '.include "cells.spice"', ".option method=trap rshunt=1e10",
             "* the ring on its own supply, the loads and the bias cell on the bench's",
             "Vring vddr 0 {vdd}", "Vaux vdda 0 {vdd}",
             "Xbias 0 ibn ib vpre vdda 0 bias",
             "* the bias cell's other output into a stand-in for its load: ibn an nmos diode",
             "Nibn ibn ibn 0 0 nmos_lvt nfin=4",
             "* current added at the summing node, stepped (20 ps ramps)",
             "Iadd vdda idac PWL(" + " ".join(points) + ")"]
    if vcs is None:
        lines.append(f"Vc vcs 0 {vc:.6g}")
    else:
        steps = [f"0 {vcs[0]:.6g}"]
        for k in range(1, len(vcs)):
            steps += [f"{starts[k] - 20e-12:.6g} {vcs[k - 1]:.6g}", f"{starts[k]:.6g} {vcs[k]:.6g}"]
        lines.append("Vc vcs 0 PWL(" + " ".join(steps) + ")")
    lines += ["Rc vcs vctrl 1k", "Cc vctrl 0 50f",
              "* the DAC's reference diode as ir's load (12 pmos_slvt 1-fin units over 50 k each in cells/dac.sp, "
              "one device of their fins over 50 k / 12)",
              "Nirl ir ir irl vdda vdda pmos_slvt nfin=12", "Rirl irl vdda {4167*rscale}"]
    for k in range(4):
        lines += [f"Vb{k} b{k}s 0 {{vdd*{(band >> k) & 1}}}", f"Rb{k} b{k}s b{k} 1k"]
    stop = starts[-1] + plateau
    lines += ["Xring vctrl idac ir ib b0 b1 b2 b3 osc vddr 0 ring",
              "* loads: the presc and obuf inputs, one 4-fin inverter each, plus wire",
              "Nlp1 l1 osc vdda vdda pmos_lvt nfin=4", "Nln1 l1 osc 0 0 nmos_lvt nfin=4",
              "Nlp2 l2 osc vdda vdda pmos_lvt nfin=4", "Nln2 l2 osc 0 0 nmos_lvt nfin=4",
              "Cl1 l1 0 0.5f", "Cl2 l2 0 0.5f", "Cosc osc 0 1f",
              "* kick the ring off its metastable point: n1 held at 0.15 vdd at the start",
              ".ic v(xring.n1)={0.15*vdd}",
              ".control", f"tran {tmax:.6g} {stop:.6g} 0 {tmax:.6g}", "wrdata ring.txt v(osc) v(idac)",
              "echo deck finished", ".endc", ".end"]
    return "\n".join(lines) + "\n", starts


# reading the runs
def plateau_means(t, y, starts, plateau, tail=(0.6, 0.95)):
    """Time average of y over the settled end of every plateau (fractions `tail` of it)."""
    t, y = np.asarray(t, dtype=float), np.asarray(y, dtype=float)
    out = []
    for s in starts:
        a, b = s + tail[0] * plateau, s + tail[1] * plateau
        if t.size < 2 or a < t[0] or b > t[-1]:
            raise MismatchError(f"the plateau at {s * 1e9:.3f} ns lies outside the run")
        grid = np.linspace(a, b, 41)  # the simulator's own points, linearly interpolated
        out.append(float(np.trapezoid(np.interp(grid, t, y), grid) / (b - a)))
    return np.array(out)


def plateau_frequencies(t, v, level, starts, plateau, min_edges=2, after=0.6, slow=None):
    """Mean frequency over the rising edges of the settled end (after `after` of it) of every plateau. A plateau with
    fewer than min_edges edges raises, unless slow is given: then it reads as slow (NaN, say)."""
    edges = waveform.crossings(t, v, level, "rise")
    out = []
    for s in starts:
        e = edges[(edges > s + after * plateau) & (edges < s + plateau - 5e-12)]
        if len(e) < min_edges:
            if slow is not None:
                out.append(slow)
                continue
            raise MismatchError(f"{len(e)} rising edges in the plateau at {s * 1e9:.3f} ns: the ring runs too slow "
                                "or not at all")
        out.append((len(e) - 1) / (e[-1] - e[0]))
    return np.array(out)


# gain and calibration
def _table(values, name, length=TRIMS):
    """A finite float array of `length` entries, else MismatchError."""
    try:
        arr = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MismatchError(f"{name}: not a list of numbers") from None
    if arr.ndim != 1 or arr.size != length:
        raise MismatchError(f"{name}: expected {length} values, got shape {arr.shape}")
    if not np.all(np.isfinite(arr)):
        raise MismatchError(f"{name}: contains NaN or inf")
    return arr


class RingCurve:
    """f(I) of the ring at the summing node over the plateaus of one run: a cubic spline through the plateaus."""

    def __init__(self, currents, freqs):
        from scipy.interpolate import CubicSpline
        i = _table(currents, "ring currents", len(currents))
        f = _table(freqs, "ring frequencies", len(freqs))
        if i.size < 4 or i.size != f.size:
            raise MismatchError("ring curve: need at least 4 plateaus, as many currents as frequencies")
        if np.any(np.diff(i) <= 0):
            raise MismatchError("ring curve: currents must rise")
        if np.any(np.diff(f) <= 0):
            raise MismatchError(f"ring curve: frequency does not rise with the current: {np.round(f / 1e9, 4)}")
        self.i, self.f = i, f
        self.spline = CubicSpline(i, f)

    def __call__(self, current):
        current = np.asarray(current, dtype=float)
        if np.any(current < self.i[0] - 1e-12) or np.any(current > self.i[-1] + 1e-12):
            raise MismatchError(f"ring curve: current {np.max(current) * 1e6:.1f}/{np.min(current) * 1e6:.1f} uA "
                                f"outside the plateaus {self.i[0] * 1e6:.1f}..{self.i[-1] * 1e6:.1f} uA")
        return self.spline(current)

    def end_slope(self, *targets):
        """(slope, (I, f)) to place a next run from: where a target lies above the run, the slope of its top two
        plateaus anchored at the top; below it, of its bottom two anchored at the bottom; else the secant of the
        whole run anchored at the plateau nearest the targets' mean."""
        if max(targets) > self.f[-1]:
            k = -1
            slope = (self.f[-1] - self.f[-2]) / (self.i[-1] - self.i[-2])
        elif min(targets) < self.f[0]:
            k = 0
            slope = (self.f[1] - self.f[0]) / (self.i[1] - self.i[0])
        else:
            k = int(np.argmin(np.abs(self.f - np.mean(targets))))
            slope = (self.f[-1] - self.f[0]) / (self.i[-1] - self.i[0])
        return float(slope), (float(self.i[k]), float(self.f[k]))

    def current_at(self, f):
        """The current at which the ring runs at f (inside the plateaus, else MismatchError)."""
        from scipy.optimize import brentq
        if not self.f[0] <= f <= self.f[-1]:
            raise MismatchError(f"ring curve: {f / 1e9:.3f} GHz outside "
                                f"{self.f[0] / 1e9:.3f}..{self.f[-1] / 1e9:.3f} GHz")
        return float(brentq(lambda x: float(self.spline(x)) - f, self.i[0], self.i[-1], xtol=1e-12))


def needed_range(slope, at, step_max, margin=0.3, floor=0.0, pair=HOP_PAIR):
    """Summing-node currents (lo, hi) that hold the pair's two channels and both hops at the largest step, for
    a ring f(I) = at[1] + slope (I - at[0]), widened by `margin` of the span on either side; lo no lower than floor
    (0 A: the DAC only sources, and the ring's DAC diode carries the DAC's current alone; None: unclipped)."""
    if not (slope > 0 and math.isfinite(slope) and step_max > 0):
        raise MismatchError(f"cannot place the ring's plateaus: slope {slope}, largest step {step_max}")
    a = at[0] + (pair.f_low - at[1]) / slope
    b = at[0] + (pair.f_high - at[1]) / slope
    lo, hi = min(a, b - step_max), max(b, a + step_max)
    span = hi - lo
    lo = lo - margin * span
    return (lo if floor is None else max(lo, floor)), hi + margin * span


def hop_errors(curve, steps, pair=HOP_PAIR):
    """Gain errors of both hops for each DAC step (A): (up, down) arrays. Up: from the lower channel at code 0, the
    step added; down: from the upper channel at its code, the step removed. error = frequency change / 500 MHz - 1."""
    steps = np.asarray(steps, dtype=float)
    i_up, i_down = curve.current_at(pair.f_low), curve.current_at(pair.f_high)
    up = (curve(i_up + steps) - pair.f_low) / pair.f_step - 1
    down = (pair.f_high - curve(i_down - steps)) / pair.f_step - 1
    return np.asarray(up, dtype=float), np.asarray(down, dtype=float)


def calibrate(err_up, err_down, bits=6, check=2):
    """A stand-in for tilehop_gain_cal, on the errors of both hops at every trim (0..2**bits - 1): successive
    approximation MSB first, each bit kept while the evidence err_up + err_down (the up hop's overshoot less the
    down hop's, in units of the 500 MHz step) says the gain is still low, then a +-check code look that keeps the
    trim with the least |err_up + err_down| (the lower trim on a tie). The logic differs at that look: it keeps the
    approximation's result unless the check two codes away contradicts it, so it can end a code below the trim
    found here. Returns (trim, trims visited in order)."""
    n = 1 << bits
    up, down = _table(err_up, "up-hop errors", n), _table(err_down, "down-hop errors", n)
    evidence = up + down
    trim, visited = 0, []
    for bit in reversed(range(bits)):
        trial = trim | (1 << bit)
        visited.append(trial)
        if evidence[trial] < 0:
            trim = trial
    near = [t for t in range(trim - check, trim + check + 1) if 0 <= t < n]
    visited += [t for t in near if t not in visited]
    best = min(near, key=lambda t: (abs(evidence[t]), t))
    return best, visited


def worst_abs(values):
    """The value of largest magnitude (first on a tie), sign kept; an empty or non-finite input raises."""
    arr = [float(v) for v in values]
    if not arr:
        raise MismatchError("worst: no values")
    if not all(math.isfinite(v) for v in arr):
        raise MismatchError("worst: NaN or inf among the values")
    return waveform.worst(arr)


def step_worst_pct(gains):
    """The largest adjacent step of a gain over trim, in % of the gain below it, and the trim below that step."""
    g = _table(gains, "gains", len(gains))
    if g.size < 2 or np.any(g <= 0):
        raise MismatchError("gains: need two or more positive values")
    rel = np.abs(np.diff(g)) / g[:-1]
    k = int(np.argmax(rel))
    return float(rel[k] * 100), k


def seed_figures(up, down, trim_mid=TRIM_MID):
    """One seed's figures from its error tables: raw (worst |error| of both hops at mid trim, sign kept), the
    calibrated trim, the error after trim (worst of both hops, sign kept), the worst adjacent trim step (%) and
    cal_fail (the trim at an end with the evidence still of the same sign, as tilehop_gain_cal flags it)."""
    up, down = _table(up, "up-hop errors"), _table(down, "down-hop errors")
    trim, visited = calibrate(up, down)
    step_pct, step_at = max(step_worst_pct(up + 1), step_worst_pct(down + 1))
    evidence = up[trim] + down[trim]
    return {"raw": worst_abs([up[trim_mid], down[trim_mid]]), "trim": trim, "visited": visited,
            "after": worst_abs([up[trim], down[trim]]), "up": float(up[trim]), "down": float(down[trim]),
            "step_pct": step_pct, "step_at": step_at,
            "cal_fail": bool((trim == 0 and evidence > 0) or (trim == TRIMS - 1 and evidence < 0))}



def band_pick(lower, upper, pair=HOP_PAIR):
    """tilehop_band_search's choice on a ring's frequencies at the window centre: lower(band) with the DAC at code 0
    and upper(band) at the pair's code and mid trim (Hz, 0 where too slow to measure). Binary search MSB first on
    the lower channel (a bit kept while its count of 64 is at most 64) gives b; of b and b + 1 (b alone at 15) the
    one whose worse channel lies nearer a count of 64 wins, b on a tie. Returns (band, {candidate: (lower count,
    upper count)})."""
    def count(band, frequency, target):
        f = float(frequency(band))
        if not (math.isfinite(f) and f >= 0):
            raise MismatchError(f"band {band}: frequency {f!r} at the window centre")
        return COUNT_WINDOW * f / target

    base = 0
    for bit in (3, 2, 1, 0):
        if count(base | 1 << bit, lower, pair.f_low) <= COUNT_WINDOW:
            base |= 1 << bit

    candidates = [base] if base == 15 else [base, base + 1]
    counts = {b: (count(b, lower, pair.f_low), count(b, upper, pair.f_high)) for b in candidates}
    score = {b: max(abs(low - COUNT_WINDOW), abs(high - COUNT_WINDOW)) for b, (low, high) in counts.items()}
    return min(candidates, key=lambda b: (score[b], b)), counts


# composition of the other pairs (row gain_error_pairs)
# The band search centres every pair in the window, so a code's relative step is the same at every pair and the ring
# goes as a power BETA of its summing-node current. Over the measured BETA of 0.65 to 0.82, an error within 30 % of
# the right gain moves by under 1 % of the step.
BETA = 0.75


def composed_errors(up, down, pair, ratio=None, base=HOP_PAIR, beta=BETA):
    """Error tables (up, down) of `pair` composed from a seed's measured tables at `base`. ratio: the DAC's step at
    the pair's code over its step at the base's code, per trim (default 1: the same code)."""
    up, down = _table(up, "up-hop errors"), _table(down, "down-hop errors")
    ratio = np.ones(TRIMS) if ratio is None else _table(ratio, "code ratio")
    if not (0 < beta <= 1.5) or np.any(ratio <= 0):
        raise MismatchError(f"composition: beta {beta}, code ratio from {ratio.min():.3f}")
    rise = 1 + (1 + up) * base.f_step / base.f_low
    fall = 1 - (1 + down) * base.f_step / base.f_high
    if np.any(rise <= 0) or np.any(fall <= 0):
        raise MismatchError("composition: a hop of the base pair leaves the ring at or below 0 Hz")
    step_up = (rise ** (1 / beta) - 1) * ratio
    spread = (pair.f_low / pair.f_high) / (base.f_low / base.f_high)
    step_down = (1 - fall ** (1 / beta)) * ratio * spread ** (1 / beta)
    if np.any(step_down >= 1):
        raise MismatchError("composition: the down hop's step exceeds the ring's current")
    up_pair = ((1 + step_up) ** beta - 1) * pair.f_low / pair.f_step - 1
    down_pair = (1 - (1 - step_down) ** beta) * pair.f_high / pair.f_step - 1
    return up_pair, down_pair


def code_ratio(steps, trims, more_steps):
    """The DAC's step at another code over its step at the measured code, at every trim: the ratio at the trims
    `trims` where the other code was measured (its steps more_steps there), linear between them."""
    steps = _table(steps, "steps")
    trims = list(trims)
    more = _table(more_steps, "steps at the other code", len(trims))
    if len(trims) < 2 or trims != sorted(set(trims)) or trims[0] != 0 or trims[-1] != TRIMS - 1:
        raise MismatchError(f"code ratio: trims {trims} must rise from 0 to {TRIMS - 1}")
    if np.any(more <= 0):
        raise MismatchError("code ratio: a step at the other code is not positive")
    return np.interp(np.arange(TRIMS), trims, more / steps[trims])


def pair_figures(results):
    """Row gain_error_pairs' figures from {pair: [seed_figures of every seed]}: the worst |error| after trim over
    seeds and pairs, and for each pair its worst, the untrimmed spread (least and largest raw error, signed) and the
    trim codes to spare at each end (least 63 - trim, least trim) over seeds and pairs, and how many seeds and pairs
    end in cal_fail."""
    if not results or any(not rows for rows in results.values()):
        raise MismatchError("gain_error_pairs: a pair without seeds")
    figures = {"gain_err_pairs_pct": max(abs(r["after"]) for rows in results.values() for r in rows) * 100}
    for pair, rows in results.items():
        figures.update({f"gain_err_{pair.tag}_pct": max(abs(r["after"]) for r in rows) * 100,
                        f"gain_raw_{pair.tag}_min_pct": min(r["raw"] for r in rows) * 100,
                        f"gain_raw_{pair.tag}_max_pct": max(r["raw"] for r in rows) * 100,
                        f"gain_trim_{pair.tag}_min": min(r["trim"] for r in rows),
                        f"gain_trim_{pair.tag}_max": max(r["trim"] for r in rows)})
    trims = [r["trim"] for rows in results.values() for r in rows]
    figures.update({"gain_trim_spare_top": TRIMS - 1 - max(trims), "gain_trim_spare_bottom": min(trims),
                    "gain_cal_fail_pairs": sum(bool(r.get("cal_fail")) for rows in results.values() for r in rows)})
    return figures

# runs
def _run(c, label, text, netlist, timeout_s=spice.RUN_CPU_LIMIT_S):
    """Run a deck text in c.folder/mismatch/label with the seeded netlist as its cells (tilehop.sim.spice.run, at c's
    priority); returns the folder. A log without 'deck finished' or with an error line raises spice.SimulationFailed."""
    folder = Path(c.folder) / "mismatch" / label
    if PARAM not in netlist.lower():
        # no device carries a draw, so identical units fold exactly (tilehop.sim.fold)
        netlist = folding.fold(netlist, text)[0]
    start = time.time()
    print(f"[{c.name}] start mismatch/{label}", file=sys.stderr, flush=True)
    spice.run(f"{label}.sp", folder, c.name, text=text, timeout_s=timeout_s, where=getattr(c, "where", None),
              nice=getattr(c, "nice", 0), cells=netlist)
    took = time.time() - start
    print(f"[{c.name}] done  mismatch/{label} in {took:.0f} s", file=sys.stderr, flush=True)
    c.log.append(f"mismatch/{label}: {label}.sp in {took:.0f} s")
    return folder


def _centre(c):
    return c.vdd / 2  # window centre


# Take the ring's curve 120 mV below the window centre. The DAC only sources, so the curve starts at 0 A, and at the
# centre the down hop at trim 63 would need a negative current. Below the centre the ring runs 20 to 30 % slower and
# every hop lies at a positive current, while its Hz per ampere moves by only a few percent.
CURVE_BELOW = 0.12
CURVE_SLOWER = 0.72        # first guess of f at 0 A against the band search's
KVCO_PER_V = 2.3           # guess of Kvco / f until a run at 0 A measures it


class Centre:
    """One seed's ring at the window centre, kept across the pairs of that seed: its frequency in a band with a
    current added at the summing node (search runs), and the DAC's current at a code and mid trim with the ring as
    its reference (a short static DAC run)."""

    def __init__(self, c, tag, netlist):
        self.c, self.tag, self.netlist = c, tag, netlist
        self.vc = _centre(c)
        self.runs, self.dac = {}, {}

    def frequency(self, band, iadd=0.0):
        """The ring's frequency (Hz) in `band` at the centre with iadd (A) at the summing node; 0 where the measuring
        window holds fewer than 3 rising edges (below about 3 GHz)."""
        key = (band, round(iadd * 1e9))
        if key not in self.runs:
            text, starts = ring_sweep_deck(band, self.vc, [iadd], plateau=SEARCH_PLATEAU, settle=SEARCH_SETTLE)
            label = f"{self.tag}_band{band}" + (f"_i{iadd * 1e6:.0f}u" if iadd else "")
            folder = _run(self.c, label, text, self.netlist)
            t, (v, _) = waveform.read_wrdata(folder / "ring.txt", 2)
            edges = waveform.crossings(t, v, self.c.vdd / 2, "rise")
            e = edges[edges > starts[0] + 0.3 * SEARCH_PLATEAU]
            self.runs[key] = (len(e) - 1) / (e[-1] - e[0]) if len(e) >= 3 else 0.0
        return self.runs[key]

    def dac_current(self, code):
        """The DAC's output current (A) at `code` and mid trim with the ring at the centre as its reference."""
        if code not in self.dac:
            text, starts = dac_sweep_deck(SEARCH_DAC_BAND, self.vc, trims=(TRIM_MID,), trims0=(), code=code)
            folder = _run(self.c, f"{self.tag}_dacmid_c{code}", text, self.netlist)
            t, (i,) = waveform.read_wrdata(folder / "dac.txt", 1)
            self.dac[code] = float(plateau_means(t, i, starts, DAC_PLATEAU)[0])
            if not self.dac[code] > 0:
                raise MismatchError(f"{self.tag}: the DAC sources {self.dac[code] * 1e6:.2f} uA at code {code}, "
                                    "mid trim, at the window centre")
        return self.dac[code]


SEARCH_DAC_BAND = 8   # the ring's rail is held in the DAC run, so its band does not matter there


def band_search(c, tag, netlist, pair=HOP_PAIR, centre=None):
    """The band that tilehop_band_search picks (band_pick) on this seed's ring at the window centre: the lower
    channel's counts from the ring alone (the DAC at code 0 sources only its leakage), the upper channel's with the
    DAC's current at the pair's code and mid trim added at the summing node. Where the ring is too slow to measure
    even in band 15, band 15 is returned with f = 0 (the caller forces the current). Returns (band, f at the centre
    in that band, {candidate: (lower count, upper count)})."""
    centre = centre or Centre(c, tag, netlist)
    band, counts = band_pick(centre.frequency, lambda b: centre.frequency(b, centre.dac_current(pair.code)), pair)
    f_c = centre.frequency(band)
    if f_c == 0 and band != 15:
        raise MismatchError(f"{tag}: the ring runs below about 3 GHz (fewer than 3 rising edges in "
                            f"{0.7 * SEARCH_PLATEAU * 1e9:.1f} ns) at the window centre in band {band}")
    return band, f_c, counts


def lock_vctrl(c, tag, netlist, band, v_from, f_target=F_UP_FROM, plateaus=RING_PLATEAUS):
    """The control voltage at which this seed's ring runs at f_target in `band` with no DAC current (the hop pair's
    lower channel at code 0): one ring run whose vctrl steps from v_from to the window's top over `plateaus`
    plateaus, the frequency a plateau, linear between the two that bracket f_target. Raises where none does."""
    vcs = list(np.linspace(v_from, window(c)[1], plateaus))
    text, starts = ring_sweep_deck(band, vcs[0], [0.0] * plateaus, vcs=vcs)
    folder = _run(c, f"{tag}_lock_b{band}", text, netlist)
    t, (v, _) = waveform.read_wrdata(folder / "ring.txt", 2)
    freqs = plateau_frequencies(t, v, c.vdd / 2, starts, RING_PLATEAU, slow=np.nan)
    try:
        return level_at(vcs, freqs, f_target)
    except MismatchError as error:
        raise MismatchError(f"{tag}: band {band}, vctrl from {v_from:.3f} V to the window's top: {error}") from None


def level_at(levels, freqs, f_target):
    """The level at which a rising run of plateau frequencies (nan: too slow to measure) crosses f_target, linear
    between the two plateaus that bracket it. Raises MismatchError where none do."""
    if len(levels) != len(freqs) or len(levels) < 2:
        raise MismatchError(f"{len(levels)} levels against {len(freqs)} frequencies")
    for k in range(len(levels) - 1):
        a, b = freqs[k], freqs[k + 1]
        if np.isfinite(a) and np.isfinite(b) and a <= f_target <= b and b > a:
            return float(levels[k] + (f_target - a) / (b - a) * (levels[k + 1] - levels[k]))
    raise MismatchError(f"{f_target / 1e9:.2f} GHz is not between two rising plateaus "
                        f"({np.round(np.asarray(freqs, float) / 1e9, 3).tolist()} GHz)")


def dac_steps(c, tag, netlist, band, vc, code=HOP_CODE, more=()):
    """The DAC's step (A) at `code` and every trim 0..63 (code less code 0), and the code-0 current (A), with the
    seed's ring at control voltage vc as the DAC's reference and load; for each code of `more`, measured in the same
    run at CODE0_TRIMS, its step's ratio to the first code's at every trim (code_ratio). Returns (steps, i0,
    {code: ratio})."""
    text, starts = dac_sweep_deck(band, vc, code=code, more=[(k, CODE0_TRIMS) for k in more])
    folder = _run(c, f"{tag}_dac_b{band}", text, netlist)
    t, (i,) = waveform.read_wrdata(folder / "dac.txt", 1)
    means = plateau_means(t, i, starts, DAC_PLATEAU)
    n = len(CODE0_TRIMS)
    i0_at = means[TRIMS:TRIMS + n]
    i0 = np.interp(np.arange(TRIMS), CODE0_TRIMS, i0_at)  # between the measured trims: linear
    steps = means[:TRIMS] - i0
    if np.any(steps <= 0):
        raise MismatchError(f"{tag}: the DAC's code-{code} step is not positive at trims {np.nonzero(steps <= 0)[0]}")
    ratios = {}
    for number, other in enumerate(more):
        at = means[TRIMS + n * (number + 1):TRIMS + n * (number + 2)]
        ratios[other] = code_ratio(steps, CODE0_TRIMS, at - i0_at)
    return steps, i0, ratios


def ring_curve(c, tag, netlist, band, lo, hi, label="ring", vc=None):
    """One ring run of `band` at vctrl vc (default CURVE_BELOW under the window centre) with the summing-node current
    stepped over RING_PLATEAUS plateaus from lo to hi (A): the RingCurve and v(idac) on each plateau."""
    currents = list(np.linspace(lo, hi, RING_PLATEAUS))
    # start-up at one spacing below the first plateau, so that every plateau follows an equal step
    text, starts = ring_sweep_deck(band, _centre(c) - CURVE_BELOW if vc is None else vc, currents,
                                   before=max(2 * currents[0] - currents[1], 0.0))
    folder = _run(c, f"{tag}_{label}_b{band}", text, netlist)
    t, (v, vs) = waveform.read_wrdata(folder / "ring.txt", 2)
    freqs = plateau_frequencies(t, v, c.vdd / 2, starts, RING_PLATEAU, slow=np.nan)
    vsum = plateau_means(t, vs, starts, RING_PLATEAU)
    return _without_slow_start(currents, freqs, vsum, folder)


def _without_slow_start(currents, freqs, vsum, where):
    """The curve of a ring run whose lowest plateaus may hold a ring too slow to measure (the run's current range
    reached below where it runs): those are left out; a slow plateau above a running one raises."""
    freqs = np.asarray(freqs, dtype=float)
    slow = np.isnan(freqs)
    first = int(np.argmin(slow)) if not slow.all() else len(freqs)
    if slow[first:].any() or len(freqs) - first < 4:
        raise MismatchError(f"{where}: the ring runs too slow to measure on plateaus {np.nonzero(slow)[0].tolist()} "
                            f"of {len(freqs)}")
    return RingCurve(list(currents)[first:], freqs[first:]), np.asarray(vsum)[first:]


def pair_curve(c, tag, netlist, band, f_c, fail=MismatchError, pair=HOP_PAIR, more=()):
    """The ring runs and the DAC run of one band, placed so that the ring's curve holds the pair's two channels and
    both hops at every trim: {curve, pair (currents at the two channels), v_hop (the summing node there), steps and
    i0 (the DAC's, A), ratios (dac_steps' for the codes of `more`), up and down (gain errors a trim), runs,
    vctrl_curve}. f_c: the band's frequency at the window centre (0 where too slow to measure); fail: the error
    raised where the runs do not hold the pair."""
    # Where a run would need less than 0 A (a seed whose ring runs fast for its band), take the next one at a lower
    # vctrl, down to the window's bottom.
    centre, bottom = _centre(c), window(c)[0]
    at_vc = {"vc": max(centre - CURVE_BELOW, bottom), "kvco": KVCO_PER_V * (f_c or SLOW_GUESS)}

    def run(label, slope, at, step_max):
        lo, hi = needed_range(slope, at, step_max, floor=None, pair=pair)
        if lo < 0 and at_vc["vc"] > bottom:
            dv = min(at_vc["vc"] - bottom, 1.2 * -lo * slope / at_vc["kvco"])
            at_vc["vc"] -= dv
            # an estimate only, because Kvco falls towards the window's bottom
            lo, hi = 0.0, hi + dv * at_vc["kvco"] / slope
        if hi <= max(lo, 0.0):
            raise fail(f"{tag}: band {band} runs above the pair at 0 A at vctrl {at_vc['vc']:.3f} V, the lowest "
                       f"the window allows")
        curve, vsum = ring_curve(c, tag, netlist, band, max(lo, 0.0), hi, label=label, vc=at_vc["vc"])
        if f_c and curve.i[0] == 0.0 and curve.f[0] < f_c:
            at_vc["kvco"] = (f_c - curve.f[0]) / (centre - at_vc["vc"])
        return curve, vsum

    channels = (pair.f_low, pair.f_high)
    curve, vsum = run("ring1", KI_GUESS, (0.0, CURVE_SLOWER * (f_c or SLOW_GUESS)), 1.6 * pair.f_step / KI_GUESS)
    slope, at = curve.end_slope(*channels)
    runs = 1
    while True:
        try:
            points = [curve.current_at(f) for f in channels]
            break
        except MismatchError as error:
            if runs >= RING_RUNS:
                raise fail(f"{tag}: {runs} ring runs did not hold {pair.name} in band {band}: {error}") from None
        runs += 1
        curve, vsum = run(f"ring{runs}", slope, at, 1.6 * pair.f_step / slope)
        slope, at = curve.end_slope(*channels)
    v_hop = float(np.interp(points, curve.i, vsum).mean())
    # Measure the DAC's step at the lower channel's lock, where the hop starts, because the DAC multiplies the ring's
    # own current.
    v_lock = lock_vctrl(c, tag, netlist, band, at_vc["vc"], f_target=pair.f_low)
    steps, i0, ratios = dac_steps(c, tag, netlist, band, v_lock, code=pair.code, more=more)
    while True:
        try:
            up, down = hop_errors(curve, steps, pair)
            break
        except MismatchError as error:
            if runs >= 2 * RING_RUNS:
                raise fail(f"{tag}: {runs} ring runs did not hold both hops in band {band}: {error}") from None
        runs += 1
        curve, _ = run(f"ring{runs}", slope, at, steps.max())
        slope, at = curve.end_slope(*channels)
    return {"curve": curve, "pair": points, "v_hop": v_hop, "steps": steps, "i0": i0, "ratios": ratios, "up": up,
            "down": down, "runs": runs, "vctrl_curve": at_vc["vc"], "vctrl_lock": v_lock}


def measure_pair(c, tag, netlist, pair=HOP_PAIR, centre=None, more=()):
    """One pair of one seed: band search, ring runs, lock and DAC run in the pair's band; returns its tables and
    figures. more: codes whose step ratio (dac_steps) the DAC run also measures."""
    band, f_c, counts = band_search(c, tag, netlist, pair, centre)
    m = pair_curve(c, tag, netlist, band, f_c, pair=pair, more=more)
    up, down, curve, mid, i0 = m["up"], m["down"], m["curve"], m["steps"][TRIM_MID], m["i0"]
    fig = seed_figures(up, down)
    fig.update({"pair": pair, "band": band, "f_centre": f_c, "counts": counts[band], "vsum": m["v_hop"],
                "ring_runs": m["runs"], "vctrl_curve": m["vctrl_curve"], "vctrl_lock": m["vctrl_lock"],
                "step_mid_ua": mid * 1e6, "i0_max_ua": float(np.max(np.abs(i0))) * 1e6,
                "ki_ghz_per_ma": pair.f_step / (m["pair"][1] - m["pair"][0]) / 1e12,
                "up_table": up, "down_table": down, "ratios": m["ratios"]})
    return fig


def _seed_netlist(c, seed, text, sigma, cells):
    netlist, draws = seeded_netlist(text, seed, sigma, cells=cells)
    if sigma == 0:
        netlist = text   # nothing drawn: the plain cells, folded run by run
    (Path(c.folder) / "mismatch").mkdir(parents=True, exist_ok=True)
    return (f"seed{seed}" if sigma > 0 else "nominal"), netlist, len(draws)


def composed_pairs(r, pairs):
    """seed_figures of each pair composed from one seed's measured hop pair r (measure_pair with the pairs' codes in
    its DAC run)."""
    out = {}
    for pair in pairs:
        if pair == r["pair"]:
            out[pair] = {k: r[k] for k in ("raw", "trim", "after", "up", "down", "visited", "cal_fail")}
            continue
        ratio = None if pair.code == r["pair"].code else r["ratios"][pair.code]
        out[pair] = seed_figures(*composed_errors(r["up_table"], r["down_table"], pair, ratio, base=r["pair"]))
    return out


def measure_seed(c, seed, text, sigma=SIGMA_V, cells=None, compose=()):
    """Everything of one seed at the hop pair: band search, ring run, DAC run; returns its tables and figures, and
    under "pairs" those of the pairs of `compose` (composed_pairs). cells: the top cells that draw (default all: the
    rows' case)."""
    tag, netlist, devices = _seed_netlist(c, seed, text, sigma, cells)
    more = sorted({pair.code for pair in compose} - {HOP_PAIR.code})
    fig = measure_pair(c, tag, netlist, HOP_PAIR, more=more)
    fig.update({"seed": seed if sigma > 0 else 0, "devices": devices})
    if compose:
        fig["pairs"] = composed_pairs(fig, compose)
    return fig


def seed_line(r):
    """The comment line of one seed."""
    name = f"seed {r['seed']}" if r["seed"] else "no mismatch"
    pair = r.get("pair", HOP_PAIR)
    where = ""
    if r["f_centre"] == 0:
        where = (f" ({pair.f_low / 1e9:.1f} GHz not reached at the window centre of any band: below about 3 GHz at "
                 "band 15; the current at the summing node forced)")
    elif (r["band"] == 15 and r["f_centre"] < pair.f_low) or (r["band"] == 0 and r["f_centre"] > pair.f_low):
        where = f" ({pair.f_low / 1e9:.1f} GHz outside the band's window centre: {r['f_centre'] / 1e9:.2f} GHz there)"
    counts = f" (counts {r['counts'][0]:.1f}/{r['counts'][1]:.1f})" if "counts" in r else ""
    return (f"# {name}: raw {r['raw'] * 100:+.1f} %, trim {r['trim']}, after {r['after'] * 100:+.2f} % (up "
            f"{r['up'] * 100:+.2f}, down {r['down'] * 100:+.2f}); band {r['band']}{counts}{where}, code-{pair.code} "
            f"step at mid trim {r['step_mid_ua']:.1f} uA, ring {r['ki_ghz_per_ma']:.2f} GHz/mA between the pair, "
            f"worst trim step {r['step_pct']:.2f} % ({r['step_at']} to {r['step_at'] + 1}), summing node "
            f"{r['vsum']:.3f} V, {r['ring_runs']} ring run(s) at vctrl {r['vctrl_curve']:.3f} V, lock at "
            f"{r['vctrl_lock']:.3f} V; trims visited {r['visited']}")


def pairs_line(seed, composed):
    """The comment line of one seed's pairs."""
    parts = [f"{pair.name} raw {f['raw'] * 100:+.1f} %, trim {f['trim']}{' (cal_fail)' if f['cal_fail'] else ''}, "
             f"after {f['after'] * 100:+.2f} %" for pair, f in composed.items()]
    return f"# seed {seed} pairs: " + "; ".join(parts)


def gain_error(c, seeds=SEEDS, nominal=False, cells=None, pairs=PAIRS):
    """Figures of rows gain_error, gain_error_untrimmed and gain_error_pairs at this corner, with a comment line a
    seed. Where a seed cannot be measured, or cells limits the draws, the rows' figures are not printed, so the rows
    fail as not measured. nominal adds a reference run without mismatch."""
    start = time.time()
    text = spice.netlist_text()
    runs = [(s, SIGMA_V) for s in seeds] + ([(0, 0.0)] if nominal else [])
    if not seeds:
        raise MismatchError("no seed to run")

    def one(run):
        try:
            return measure_seed(c, run[0], text, run[1], cells, compose=pairs)
        except (MismatchError, waveform.MeasureError) as error:
            return {"seed": run[0], "error": str(error)}

    results = c.each(one, runs)
    seeded = [r for r, (_, sigma) in zip(results, runs) if sigma > 0]
    print(f"# mismatch loop at {c.name}, started {time.strftime('%Y-%m-%d %H:%M', time.localtime(start))}, schematic (transistors): netlist sha1 "
          f"{hashlib.sha1(text.encode()).hexdigest()[:12]}, {SIGMA_V * 1e3:g} mV per device"
          f"{'' if cells is None else ', drawn in ' + ','.join(cells) + ' only'}", flush=True)
    for r in results:
        print(f"# seed {r['seed']}: not measured: {r['error']}" if "error" in r else seed_line(r), flush=True)
        if "pairs" in r:
            print(pairs_line(r["seed"], r["pairs"]), flush=True)
    measured = [r for r in seeded if "error" not in r]
    figures = {"gain_err_seeds_measured": len(measured), "gain_err_seeds": len(seeded)}
    if len(measured) == len(seeded) and cells is None:
        figures.update({"gain_err_pct": max(abs(r["after"]) for r in measured) * 100,
                        "gain_err_raw_pct": max(abs(r["raw"]) for r in measured) * 100,
                        "trim_step_worst_pct": max(r["step_pct"] for r in measured)})
        if pairs:
            figures.update(pair_figures({pair: [r["pairs"][pair] for r in measured] for pair in pairs}))
    figures.update({f"gain_trim_seed{r['seed']}": r["trim"] for r in measured})
    figures["gain_mismatch_run_s"] = time.time() - start
    return figures


def full_pairs(c, seeds=SEEDS, pairs=PAIRS):
    """The full form of row gain_error_pairs: every pair measured whole beside the composed form, with the largest
    gaps between them. A pair that cannot be measured is said so and counted, and the figures are taken over the
    rest."""
    start = time.time()
    text = spice.netlist_text()
    more = sorted({pair.code for pair in pairs} - {HOP_PAIR.code})

    def one(seed):
        tag, netlist, _ = _seed_netlist(c, seed, text, SIGMA_V, None)
        centre = Centre(c, tag, netlist)
        full = {}
        for pair in sorted(pairs, key=lambda p: p != HOP_PAIR):
            try:
                full[pair] = measure_pair(c, tag if pair == HOP_PAIR else f"{tag}_{pair.tag}", netlist, pair,
                                          centre, more=more if pair == HOP_PAIR else ())
            except (MismatchError, waveform.MeasureError) as error:
                full[pair] = {"error": str(error)}
            full[pair]["seed"] = seed
        measured = "error" not in full[HOP_PAIR]
        return full, (composed_pairs(full[HOP_PAIR], pairs) if measured else None)

    results = c.each(one, list(seeds))
    print(f"# gain_error_pairs, full form, at {c.name}: schematic (transistors), {SIGMA_V * 1e3:g} mV per device, "
          f"netlist sha1 {hashlib.sha1(text.encode()).hexdigest()[:12]}", flush=True)
    for seed, (full, composed) in zip(seeds, results):
        for pair in pairs:
            r = full[pair]
            print(f"# {pair.name}: " + (f"seed {seed}: not measured: {r['error']}" if "error" in r else
                                        seed_line(r)[2:]), flush=True)
        if composed:
            print(pairs_line(seed, composed), flush=True)
    found_full = {p: [r[0][p] for r in results if "error" not in r[0][p]] for p in pairs}
    found_composed = {p: [r[1][p] for r in results if r[1]] for p in pairs}
    figures = {"full_pairs_measured": sum(len(rows) for rows in found_full.values()),
               "full_pairs_expected": len(seeds) * len(pairs)}
    for form, found in (("full", found_full), ("composed", found_composed)):
        found = {p: rows for p, rows in found.items() if rows}
        if found:
            figures.update({k.replace("gain_", f"{form}_", 1): v for k, v in pair_figures(found).items()})
    gaps = [(abs(r[0][p]["trim"] - r[1][p]["trim"]), abs(r[0][p]["raw"] - r[1][p]["raw"]),
             abs(r[0][p]["after"] - r[1][p]["after"])) for r in results if r[1] for p in pairs
            if "error" not in r[0][p]]
    if gaps:
        figures.update({"gap_trim_codes": max(g[0] for g in gaps), "gap_raw_pct": max(g[1] for g in gaps) * 100,
                        "gap_after_pct": max(g[2] for g in gaps) * 100})
    figures["pairs_full_run_s"] = time.time() - start
    return figures


def main():
    import argparse
    from tilehop.bench.common import Corner
    parser = argparse.ArgumentParser(description="The mismatch loop of rows gain_error, gain_error_untrimmed and "
                                                 "gain_error_pairs.")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typ"))
    parser.add_argument("--out", help="run folder (default build/mismatch/CORNER)")
    parser.add_argument("--seeds", default=",".join(map(str, SEEDS)), help="comma-separated seeds")
    parser.add_argument("--nominal", action="store_true", help="add a run without mismatch as a reference")
    parser.add_argument("--cells", help="comma-separated top cells that draw (default all; not the rows' case)")
    parser.add_argument("--full-pairs", action="store_true",
                        help="every pair measured whole beside its composed form (make gain-pairs)")
    args = parser.parse_args()
    folder = Path(args.out or spice.ROOT / "build" / "mismatch" / args.corner)
    c = Corner(args.corner, folder, int(os.environ.get("TILEHOP_JOBS", "2")))
    seeds = tuple(int(s) for s in args.seeds.split(",") if s)
    if args.full_pairs:
        return finish(c, lambda: full_pairs(c, seeds))
    return finish(c, lambda: gain_error(c, seeds, args.nominal, tuple(args.cells.split(",")) if args.cells else None))


if __name__ == "__main__":
    sys.exit(main())
