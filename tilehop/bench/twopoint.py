"""Bench twopoint: the two-point path of the 4.5/5.0 GHz pair without mismatch, on transistors, in a few minutes.

    python3 -m tilehop.bench.twopoint [--corner C] [--out DIR]

The same measurement as one seed of the mismatch loop (tilehop.bench.mismatch.measure_seed) with no threshold offset
drawn: band search on the ring, the ring's frequency against current added at its summing node, the DAC's code-2
step at every trim with the bias cell, then the calibration's search. It prints the untrimmed gain error (mid trim,
worst of the up and down hop, sign kept), the trim that calibration reaches and the error left there. The project's
row two_point_nominal holds the error after trim to the specification's 3 %: a short bench that a fault in the DAC
or the ring can aim at, where the gain_error row itself needs the whole blocks bench with eight seeds.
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
