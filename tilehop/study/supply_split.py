"""The ring's supply gain split by path: each group of devices gets a supply of its own, stepped by 10 mV while the
others stay at vdd, and the output's frequency change over the step is that path's share of the supply gain
(the ring's supply paths).
"""
import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from tilehop.measure import waveform
from tilehop.sim import spice
from tilehop.bench.common import F_LOCK, ROOT, Corner, bits, nearest_band, solve_vctrl_for, window

STEP = 10e-3            # each group's supply step (V)
T_START = 2e-9          # start-up left out
T_MEASURE = 4e-9        # 24 cycles at 6 GHz measured
STEPS = 100             # time steps a cycle at 6 GHz
SOLVE_TOL = 1e-3
SOLVE_TRIES = 6
KVCO_GUESS = 2.0        # Kvco / f (per V) for the first secant step

# Groups of the ring's devices by name, for both the first ring and the current-fed ring. A PMOS mirror's diode and
# its copies are one group, because stepping the diode's supply alone shows the mirror's offset (about -70 GHz/V at
# typ) rather than a supply path. The copies of vbp's diode are therefore in "summing".
GROUPS = {
    "v2i": r"^(nib|nibs|nibd|rf|cf|nt[12]|rdeg|np[12]|npd|npr|npm|ntpb|nptd|rfp|cfp|npfix|ntp[12]|rdegp|nq[12d]|"
           r"nv|rv|nfx[sd]|nib\d[sd]|rib\d|nfx\d+[sd]|rfx\d+|nv\d+|rv\d+|nvc|rvc|nfc[sd]|rfc)$",
    "vref": r"^(rr[12]|cr[12])$",
    "comp": r"^ncomp[ab]$",
    "summing": r"^(nsum[abds]|nmp[ab]|npb[abds]|ndc[sd]|nps[123][ab]|nns[123][ab]|nrs[sd]|cvr|cvbp|nsu\d[sd]|"
               r"ndc\d[sd])$",
    "stages": r"^(npi[123]|nni[123]|cfix[123]|cb[123][0-3]|nsw[123][0-3]|nr1[pn][123]|nop|non|nbi[pn][0-3])$",
}
LABELS = {"v2i": "V2I, its tail or fixed current, ib's filter and the copy of I_r into the DAC's reference", "vref": "the V2I's reference (vdd / 2 divider)",
          "comp": "supply compensation",
          "summing": "summing node, its mirror, and the PMOS copies of vbp (first ring: starvers; current-fed: rail "
                     "source)",
          "stages": "stages, band bank, restoring and output inverters, band bit inverters",
          "dac": "the DAC (its whole supply)", "bias": "the bias cell (its whole supply)",
          "loads": "prescaler and output buffer (the ring's loads)"}
OUTER = ("dac", "bias", "loads")


class SplitError(RuntimeError):
    """The ring cannot be split (a device in no group, no ring subcircuit) or a run cannot be read."""


def group_of(name):
    """The group of a ring device (its instance name), or raise SplitError."""
    found = [g for g, rx in GROUPS.items() if re.search(rx, name.lower())]
    if len(found) != 1:
        raise SplitError(f"ring device {name}: in {len(found)} groups ({found}); each device must be in one")
    return found[0]


def split_ring(text):
    """The ring subcircuit rewritten as ring_split, each device's vdd terminal on its group's own port vdd_<group>.
    Returns (subcircuit text, {group: number of devices})."""
    m = re.search(r"(?ims)^\.subckt\s+ring\s+(.*?)^\.ends\b[^\n]*", text)
    if not m:
        raise SplitError("no .subckt ring in the netlist")
    lines = m.group(0).splitlines()
    head = lines[0].split()
    if head[:12] != [".subckt", "ring", "vctrl", "idac", "ir", "ib", "b0", "b1", "b2", "b3", "osc", "vdd"] or \
            head[12] != "vss":
        raise SplitError(f"unexpected ring ports: {' '.join(head[:13])} (a ring without the DAC's reference port ir "
                         f"belongs with the DAC of its own commit, which this deck does not hold)")
    ports = [f"vdd_{g}" for g in GROUPS]
    out = [" ".join(head[:1] + ["ring_split"] + head[2:11] + ports + head[12:])]
    count = {g: 0 for g in GROUPS}
    for line in lines[1:]:
        tokens = line.split()
        if not tokens or tokens[0].startswith(("*", "+", ".")) or tokens[0].lower().startswith("cw_"):
            out.append(line)
            continue
        kind = tokens[0][0].lower()
        nodes = {"n": 4, "r": 2, "c": 2}.get(kind)
        if nodes is None:
            raise SplitError(f"ring line of an unknown kind: {line.strip()}")
        group = group_of(tokens[0])
        count[group] += 1
        tokens[1:1 + nodes] = [f"vdd_{group}" if t.lower() == "vdd" else t for t in tokens[1:1 + nodes]]
        out.append(" ".join(tokens))
    return "\n".join(out) + "\n", count


def deck(band, vc, steps=None, tstop=T_START + T_MEASURE, tmax=1 / (STEPS * F_LOCK)):
    """The split deck at a band and control voltage, steps giving {group: supply step (V)}."""
    steps = steps or {}
    unknown = set(steps) - set(GROUPS) - set(OUTER)
    if unknown:
        raise SplitError(f"no group {sorted(unknown)}")
    b = bits(band, 4)
    lines = [f"supply split: band {band}, vctrl {vc:.5f} V, steps {steps}",
             '.include "header.spice"', '.include "cells.spice"', '.include "ring_split.spice"',
             ".option method=trap rshunt=1e10",
             "* one supply a group, each at vdd plus its step; the bench's drivers on vq",
             "Vq vq 0 {vdd}"]
    for g in list(GROUPS) + list(OUTER):
        lines.append(f"V{g} vdd_{g} 0 {{vdd + {steps.get(g, 0.0):.6g}}}")
    lines += ["* vctrl held through 1 kohm, band, code 2 and mid trim through 1 kohm, pd low",
              f"Vc vcs 0 {vc:.6g}", "Rc vcs vctrl 1k", "Cc vctrl 0 50f"]
    lines += [f"Vb{k} b{k}s 0 {{vdd*{b[k]}}}\nRb{k} b{k}s b{k} 1k" for k in range(4)]
    lines += ["Rc0 c0 0 1k", "Rc1 vq c1 1k", "Rc2 c2 0 1k", "Rc3 c3 0 1k",
              "Rt0 t0 0 1k", "Rt1 t1 0 1k", "Rt2 t2 0 1k", "Rt3 t3 0 1k", "Rt4 t4 0 1k", "Rt5 vq t5 1k", "Rpd pd 0 1k",
              "* one ld pulse at the start so that the DAC's register takes code 2",
              "Vld lds 0 PULSE(0 {vdd} 0.2n 20p 20p 300p 1)", "Rld lds ld 500",
              "Xbias pd ibn ib vpre vdd_bias 0 bias",
              "Xdac c0 c1 c2 c3 t0 t1 t2 t3 t4 t5 ld ir idac vdd_dac 0 dac",
              "Xring vctrl idac ir ib b0 b1 b2 b3 osc " + " ".join(f"vdd_{g}" for g in GROUPS) + " 0 ring_split",
              "Xpresc osc pd div2 vdd_loads 0 presc", "Cwosc osc 0 0.15f", "Xobuf osc out vdd_loads 0 obuf",
              "Cdiv div2 0 1f", "Cout out 0 10f",
              ".ic v(xring.n1)={0.15*vdd}",
              f".tran {tmax:.6g} {tstop:.6g} 0 {tmax:.6g}",
              ".control", "run", "wrdata split.txt v(out)", "echo deck finished", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def frequency_of(folder, vdd, t0=T_START):
    """Mean frequency of the output's rising edges after t0 in a run's split.txt."""
    t, (out,) = waveform.read_wrdata(Path(folder) / "split.txt", 1)
    edges = waveform.crossings(t, out, vdd / 2, "rise")
    return waveform.frequency(edges[edges > t0])


def gains(f_base, f_stepped, step=STEP):
    """({group: supply gain in Hz/V}, their sum) from the base frequency and each group's stepped frequency."""
    if not (math.isfinite(f_base) and f_base > 0 and step > 0):
        raise SplitError(f"base frequency {f_base!r} or step {step!r} unusable")
    k = {}
    for g, f in f_stepped.items():
        if not (math.isfinite(f) and f > 0):
            raise SplitError(f"{g}: frequency {f!r}")
        k[g] = (f - f_base) / step
    return k, sum(k.values())


class Split:
    """The runs of one corner, each with the split ring beside its deck."""

    def __init__(self, c, ring_text):
        self.c, self.ring = c, ring_text

    def f(self, label, band, vc, steps=None, tstop=T_START + T_MEASURE, tmax=1 / (STEPS * F_LOCK)):
        folder = self.c.folder / label
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "ring_split.spice").write_text(self.ring)
        text = deck(band, vc, steps, tstop, tmax)
        spice.run(f"{label}.sp", folder, self.c.name, text=text, where=self.c.where, nice=self.c.nice)
        self.c.log.append(f"{label}: band {band}, vctrl {vc:.4f}, steps {steps or {}}")
        return frequency_of(folder, self.c.vdd)

    def band(self):
        """The band whose window centre lies nearest 6 GHz on this deck, by short runs."""
        lo, hi = window(self.c)
        return nearest_band(lambda b: self.f(f"band{b}", b, (lo + hi) / 2, tstop=T_START + 1e-9,
                                             tmax=1 / (50 * F_LOCK)), F_LOCK)

    def solve(self, band):
        """(vc, f, runs): vctrl for 6 GHz within SOLVE_TOL, by secant steps from the window centre."""
        lo, hi = window(self.c)
        return solve_vctrl_for(lambda vc, k: self.f(f"solve{k}", band, vc), (lo + hi) / 2, KVCO_GUESS * F_LOCK,
                               F_LOCK, SOLVE_TOL, SOLVE_TRIES, lo, hi, "supply split")


def figures(c, ring_text=None):
    """The band, vctrl, the base frequency, each group's supply gain and their sum. A group with no device in this
    ring has no figure."""
    text, count = split_ring(ring_text or spice.netlist_text())
    s = Split(c, text)
    band = s.band()
    vc, f_base, runs = s.solve(band)
    groups = [g for g in GROUPS if count[g]] + list(OUTER)
    stepped = c.each(lambda g: s.f(f"step_{g}", band, vc, {g: STEP}), groups)
    k, k_sum = gains(f_base, dict(zip(groups, stepped)))
    all_steps = s.f("step_all", band, vc, {g: STEP for g in groups})
    out = {"band": band, "vctrl_v": vc, "f_base_ghz": f_base / 1e9, "solve_runs": runs}
    out.update({f"k_{g}_ghz_per_v": v / 1e9 for g, v in k.items()})
    out["k_sum_ghz_per_v"] = k_sum / 1e9
    out["k_all_ghz_per_v"] = (all_steps - f_base) / STEP / 1e9
    return out


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default="typ", choices=sorted(spice.corners()))
    parser.add_argument("--ring", help="a file whose .subckt ring is split in place of the cells folder's")
    parser.add_argument("--out", help="run folder (default build/supplysplit/CORNER)")
    args = parser.parse_args()
    folder = Path(args.out or ROOT / "build" / "supplysplit" / args.corner)
    c = Corner(args.corner, folder, 4, nice=5)
    ring_text = Path(args.ring).read_text() if args.ring else None
    try:
        found = figures(c, ring_text)
    except (RuntimeError, ValueError) as error:
        print("\n".join(c.log), file=sys.stderr)
        print(f"split failed: {error}", file=sys.stderr)
        return 1
    for line in c.log:
        print(f"# run {line}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
