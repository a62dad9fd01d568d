"""The committed plots (doc/plots/*.png), drawn from the run folders of a loop bench and a model bench."""
import argparse
import re
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from tilehop.measure import waveform  # noqa: E402
from tilehop.bench.common import ROOT, read_settle  # noqa: E402

OUT = ROOT / "doc" / "plots"
LOOP = ROOT / "build/signoff/tilehop.sim.loop/spec/loop/typ"
RINGS = ROOT / "build/signoff/tilehop.sim.model/spec/model/typ/design"


def per_cycle(w, vdd):
    """Mean frequency over each reference cycle, at the cycle's end."""
    ref = waveform.crossings(w["t"], w["ref"], vdd / 2, "rise")
    f = []
    for a, b in zip(ref[:-1], ref[1:]):
        keep = (w["t"] >= a) & (w["t"] <= b)
        f.append(np.trapezoid(w["f"][keep], w["t"][keep]) / (w["t"][keep][-1] - w["t"][keep][0]))
    return ref[1:], np.array(f)


def tuning(rings, out, run):
    """Band tuning curves from the ring runs of a folder (bench model's design folder has every band)."""
    points = {}
    for folder in sorted(rings.glob("ring_b*_v*_i0")):
        match = re.fullmatch(r"ring_b(\d+)_v([\d.]+)_i0", folder.name)
        values = dict(re.findall(r"^(f_ghz)\s*=\s*(\S+)", (folder / "ngspice.log").read_text(), re.M))
        if match and "f_ghz" in values:
            points.setdefault(int(match[1]), []).append((float(match[2]), float(values["f_ghz"])))
    if not points:
        raise SystemExit(f"no ring runs in {rings}")
    fig, ax = plt.subplots(figsize=(5, 3.6), dpi=100)
    for band, pts in sorted(points.items()):
        v, f = zip(*sorted(pts))
        ax.plot(v, f, marker="o", ms=3, lw=1, label=f"{band}" if band % 3 == 0 else None)
    ax.axhspan(3.0, 6.0, color="0.9", zorder=0)
    ax.set(xlabel="vctrl (V)", ylabel="f (GHz)", title=f"ring bands, typ, DAC code 0\n{run}, schematic")
    ax.title.set_fontsize(8)
    ax.legend(title="band", fontsize=7, ncol=2)
    fig.tight_layout()
    fig.savefig(out / "tuning.png")


def lock(loop, out, run, vdd=0.7):
    """Lock transient of the settling run from the preset."""
    w = read_settle(loop / "settle")
    t, f = per_cycle(w, vdd)
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(5, 4.2), dpi=100, sharex=True)
    a1.plot(t * 1e9, f / 1e9, lw=1)
    a1.axhline(6.0, color="0.5", lw=0.5)
    a1.set(ylabel="f per ref cycle (GHz)",
           title=f"lock from the preset, 6 GHz, typ, {run}\nbench loop, settling form: transistor PFD, CP, LF, bias, DAC")
    a1.title.set_fontsize(8)
    a2.plot(w["t"] * 1e9, w["vctrl"], lw=0.6)
    a2.set(xlabel="time (ns)", ylabel="vctrl (V)")
    fig.tight_layout()
    fig.savefig(out / "settle.png")


def hop(params, out):
    """The model's 4.5/5.0 GHz hop both ways at the trim its calibration reaches, on a corner's parameters."""
    from tilehop.bench import model as modelbench
    from tilehop.model import pll
    p = pll.Params.from_json(params)
    band = p.dac_band      # the band of the 4.5/5.0 GHz pair, where the DAC was measured
    trim, _ = modelbench.calibrate(p, band)
    fig, ax = plt.subplots(figsize=(5, 3.4), dpi=100)
    for up, target in ((True, 5.0e9), (False, 4.5e9)):
        settle, ends, fs = modelbench.hop_settle(p, band, trim, up=up)
        t0 = ends[0]
        ax.plot((ends - t0) * 1e9, (fs / target - 1) * 1e6, lw=1,
                label=f"{'up to 5.0' if up else 'down to 4.5'} GHz: {settle * 1e9:.0f} ns to 200 ppm")
    ax.axhspan(-200, 200, color="0.9", zorder=0)
    ax.set(xlim=(0, 400), ylim=(-3000, 3000), xlabel="time after the hop (ns)", ylabel="f per ref cycle, ppm of the channel",
           title=f"one-channel hop, band {band}, trim {trim} (model, {Path(params).stem})")
    ax.title.set_fontsize(8)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out / "hop.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--loop", type=Path, default=LOOP)
    parser.add_argument("--rings", type=Path, default=RINGS)
    parser.add_argument("--run", default="signoff sim", help="the run named in the titles")
    parser.add_argument("--params", type=Path, default=ROOT / "tests" / "cases" / "model_params_typ.json")
    args = parser.parse_args()
    OUT.mkdir(parents=True, exist_ok=True)
    tuning(args.rings, OUT, args.run)
    lock(args.loop, OUT, args.run)
    hop(args.params, OUT)


if __name__ == "__main__":
    main()
