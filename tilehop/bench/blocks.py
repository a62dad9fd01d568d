"""tilehop's one command bench: the block decks and the loop runs at one corner.

The loop is run in the specification's two-run form, because its whole transistor form takes longer than the time budget.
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
    # block benches' short runs at a lower priority, behind the chains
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
