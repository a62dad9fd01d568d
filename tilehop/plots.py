"""The committed plots (docs/plots/*.png), drawn from the run folders of a loop bench and a blocks bench.

    python3 -m tilehop.plots [--loop DIR] [--blocks DIR]

Defaults are the folders that `make loop` and `make blocks` leave at the typical corner. Each plot's title names
the run it comes from; all are schematic-level (transistor or settling-form) simulations.
"""
import argparse
import re
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from tilehop import measure  # noqa: E402
from tilehop.bench import ROOT, read_settle  # noqa: E402

OUT = ROOT / "docs" / "plots"
LOOP = ROOT / "build/signoff/tilehop.sim.loop/spec/loop/typ"
BLOCKS = ROOT / "build/signoff/tilehop.sim.blocks/spec/blocks/typ"


def per_cycle(w, vdd):
    """Mean frequency over each reference cycle, at the cycle's end."""
    ref = measure.crossings(w["t"], w["ref"], vdd / 2, "rise")
    f = []
    for a, b in zip(ref[:-1], ref[1:]):
        keep = (w["t"] >= a) & (w["t"] <= b)
        f.append(np.trapezoid(w["f"][keep], w["t"][keep]) / (w["t"][keep][-1] - w["t"][keep][0]))
    return ref[1:], np.array(f)


def tuning(blocks, out):
    """Band tuning curves from the ring runs of the blocks bench (f at both ends of the window per band)."""
    points = {}
    for folder in sorted(blocks.glob("ring_b*_v*_i0")):
        match = re.fullmatch(r"ring_b(\d+)_v([\d.]+)_i0", folder.name)
        values = dict(re.findall(r"^(f_ghz)\s*=\s*(\S+)", (folder / "ngspice.log").read_text(), re.M))
        if match and "f_ghz" in values:
            points.setdefault(int(match[1]), []).append((float(match[2]), float(values["f_ghz"])))
    if not points:
        raise SystemExit(f"no ring runs in {blocks}")
    fig, ax = plt.subplots(figsize=(5, 3.6), dpi=100)
    for band, pts in sorted(points.items()):
        v, f = zip(*sorted(pts))
        ax.plot(v, f, marker="o", ms=3, lw=1, label=f"{band}" if band % 3 == 0 else None)
    ax.axhspan(3.0, 6.0, color="0.9", zorder=0)
    ax.set(xlabel="vctrl (V)", ylabel="f (GHz)", title="ring bands, typ, DAC code 0 (bench blocks, schematic)")
    ax.legend(title="band", fontsize=7, ncol=2)
    fig.tight_layout()
    fig.savefig(out / "tuning.png")


def lock_and_hop(loop, out, vdd=0.7):
    """Lock transient of the settling run and the hop of the hop run."""
    for name, title, f_target in (("settle", "lock from the preset, 6 GHz", 6.0), ("hop", "hop 5.5 -> 6.0 GHz", 6.0)):
        w = read_settle(loop / name)
        t, f = per_cycle(w, vdd)
        fig, (a1, a2) = plt.subplots(2, 1, figsize=(5, 4.2), dpi=100, sharex=True)
        a1.plot(t * 1e9, f / 1e9, lw=1)
        a1.axhline(f_target, color="0.5", lw=0.5)
        a1.set(ylabel="f per ref cycle (GHz)",
               title=f"{title}, typ\nbench loop, settling form: transistor PFD, CP, LF, bias, DAC")
        a1.title.set_fontsize(8)
        a2.plot(w["t"] * 1e9, w["vctrl"], lw=0.6)
        a2.set(xlabel="time (ns)", ylabel="vctrl (V)")
        fig.tight_layout()
        fig.savefig(out / f"{name}.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--loop", type=Path, default=LOOP)
    parser.add_argument("--blocks", type=Path, default=BLOCKS)
    args = parser.parse_args()
    OUT.mkdir(parents=True, exist_ok=True)
    tuning(args.blocks, OUT)
    lock_and_hop(args.loop, OUT)


if __name__ == "__main__":
    main()
