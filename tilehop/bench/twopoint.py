"""Bench twopoint: the two-point path of the 4.5/5.0 GHz pair without mismatch, on transistors, in a few minutes.

It is one seed of the mismatch loop without a threshold offset, short enough for a fault to aim at.
"""
import sys
import time

from tilehop.bench import mismatch
from tilehop.sim import spice
from tilehop.bench.common import command


def figures(c):
    """{figure: value} of the nominal two-point path at this corner."""
    start = time.time()
    r = mismatch.measure_seed(c, 0, spice.netlist_text(), sigma=0.0)
    print(mismatch.seed_line(r))
    return {"raw_err_pct": r["raw"] * 100, "trim": r["trim"], "err_pct": abs(r["after"]) * 100,
            "up_err_pct": r["up"] * 100, "down_err_pct": r["down"] * 100, "band": r["band"],
            "step_mid_ua": r["step_mid_ua"], "ki_ghz_per_ma": r["ki_ghz_per_ma"], "run_s": time.time() - start}


def main():
    return command(__doc__, "twopoint", figures)


if __name__ == "__main__":
    sys.exit(main())
