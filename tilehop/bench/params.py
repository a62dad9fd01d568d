"""Write tests/cases/model_params_<corner>.json: the model's parameters at one corner, for the logic's bench.

The file is generated, so rerun this module instead of editing it.
"""
import argparse
import datetime
import json
import os
import subprocess
import sys
from pathlib import Path

from tilehop.bench import model as modelbench
from tilehop.sim import spice
from tilehop.bench.common import ROOT, Corner
from tilehop.model.pll import Params


def git(*args):
    try:
        return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default="typ", choices=sorted(spice.corners()))
    parser.add_argument("--out", required=True, help="run folder (build/<name>/...)")
    parser.add_argument("--dest", help="JSON path (default tests/cases/model_params_<corner>.json)")
    args = parser.parse_args()
    c = Corner(args.corner, Path(args.out), int(os.environ.get("TILEHOP_JOBS", "2")))
    params, extra = modelbench.measure_params(c, all_bands=True)
    changed = git("status", "--porcelain", "--", "cells", "benches")
    data = {
        "generated": "by tilehop/bench/params.py; do not edit, rerun the command",
        "command": "python3 -m tilehop.bench.params " + " ".join(sys.argv[1:]),
        "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
        "git_commit": git("rev-parse", "HEAD"),
        "circuits": ("cells and benches as committed" if not changed
                     else "cells and benches with uncommitted changes: " + "; ".join(changed.splitlines())),
        "level": "schematic (transistor block benches); ring at the window's ends and centre in every band, the "
                 "band of the 4.5/5.0 GHz pair fitted on five voltages and one added current",
        "measured": {k: v for k, v in extra.items()},
        "runs": c.log,
        "params": params.to_dict(),
    }
    dest = Path(args.dest) if args.dest else ROOT / "tests" / "cases" / f"model_params_{args.corner}.json"
    dest.write_text(json.dumps(data, indent=1) + "\n")
    Params.from_json(dest)     # what was written reads back
    print(f"wrote {dest}")
    for k, v in extra.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
