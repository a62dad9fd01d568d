"""tilehop's one command bench: the block decks and the loop runs at one corner.

    python3 -m tilehop.bench.blocks            bench blocks: block decks, the range rows and the review figures
    python3 -m tilehop.bench.blocks --loop     bench loop: ring fit, settling run, hop run, transistor run
    python3 -m tilehop.bench.blocks --loop-full    the whole transistor loop from a preset phase error (outside CI)
    python3 -m tilehop.bench.blocks --wire2    bench wire2: the doubled-wire view (ring and prescaler at 0.30 fF of wire)
    python3 -m tilehop.bench.blocks --wire2-transistor    that view's transistor run alone (outside CI at slow and fast)
    python3 -m tilehop.bench.blocks --band-count    the band count on the transistor top (second review S1, outside CI)

Under signoff the corner, the header and the netlist come from SIGNOFF_* and the runs live in $SIGNOFF_DIR; by hand, --corner names the corner and --out the run folder (default build/blocks/CORNER). Every figure is printed as
`name = number`; each run is said on stderr as it starts and ends; a simulation that fails ends the bench with a
non-zero exit. Runs that do not depend on each other go side by side, each ngspice run on one thread, TILEHOP_JOBS
at a time (default 2 for the loop bench, 4 for the others, whose runs go at a lower priority: see
tilehop.bench.common.BACKGROUND_NICE).

The loop is the specification's two-run form (its whole transistor form takes longer than the budget, see
the loop record):
  (a) settling run: transistor bias, PFD, charge pump, filter and DAC, with the ring and dividers as a phase
      integrator fitted to this corner's ring bench, from vctrl preset to vpre with a phase error, at 6 GHz;
  hop run: the same form, locked at 5.5 GHz, hops to 6.0 GHz (N 22 -> 24, DAC code 0 -> 2 at mid trim);
  (c) transistor run: every block on transistors, started from (a)'s locked state with a small phase offset.
"""
import argparse
import os
import sys
from pathlib import Path

from tilehop.bench import loop
from tilehop.bench.common import BACKGROUND_NICE, ROOT, WIRE2, Corner, finish


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--loop", action="store_true", help="bench loop")
    parser.add_argument("--loop-full", action="store_true", help="the whole transistor loop (outside CI)")
    parser.add_argument("--wire2", action="store_true", help="bench wire2: the doubled-wire view")
    parser.add_argument("--wire2-transistor", action="store_true",
                        help="the doubled-wire view's transistor run alone (make wire2-transistor, outside CI)")
    parser.add_argument("--band-count", action="store_true",
                        help="the band count on the transistor top (make band-count, outside CI)")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typ"))
    parser.add_argument("--out", help="run folder (default $SIGNOFF_DIR, else build/blocks/CORNER)")
    args = parser.parse_args()
    folder = Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "blocks" / args.corner)
    folder.mkdir(parents=True, exist_ok=True)
    view = WIRE2 if args.wire2 or args.wire2_transistor else None
    # the loop bench's runs and the transistor chains go first; the block benches' many short runs fill in behind
    background = not (args.loop or args.loop_full or args.wire2_transistor or args.band_count)
    c = Corner(args.corner, folder, int(os.environ.get("TILEHOP_JOBS", "4" if background else "2")), view=view,
               nice=BACKGROUND_NICE if background else 0)
    if args.wire2_transistor:
        return finish(c, lambda: loop.wire2_transistor(c))
    if args.band_count:
        return finish(c, lambda: loop.band_count_bench(c))
    if args.wire2:
        return finish(c, lambda: loop.wire2(c))
    if args.loop_full:
        return finish(c, lambda: loop.full_bench(c))
    return finish(c, lambda: loop.bench(c) if args.loop else loop.blocks(c))


if __name__ == "__main__":
    sys.exit(main())
