"""Runs a long make target's command and records its result, failures too, with date and commit."""
import argparse
import datetime
import re
import subprocess
import sys
import time
from pathlib import Path

from tilehop.sim.spice import ROOT

HEADER = ("| date (UTC) | commit | command | exit | run time | figures |\n"
          "|---|---|---|---|---|---|\n")


def commit():
    """The checkout's short commit, with '+changes' where the tree differs from it; 'no git' outside a clone."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "no git"
    return head + ("+changes" if dirty else "")


def kept(text, names):
    """'name = value' for each kept name as printed (the last of each), 'name missing' where it was not."""
    out = []
    for name in names:
        found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.M)
        out.append(f"{name} = {found[-1]}" if found else f"{name} missing")
    return "; ".join(out)


def line(date, rev, command, code, seconds, figures):
    return f"| {date} | {rev} | `{command}` | {code} | {seconds:.0f} s | {figures} |\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--log", required=True)
    parser.add_argument("--keep", default="")
    parser.add_argument("--out")
    parser.add_argument("command", nargs=argparse.REMAINDER)
    args = parser.parse_args(argv)
    command = args.command[1:] if args.command[:1] == ["--"] else args.command
    if not command:
        parser.error("no command given")
    now = datetime.datetime.now(datetime.timezone.utc)
    rev = commit()   # at the start: the code that runs
    out = Path(args.out or ROOT / "build" / "record" / f"{now:%Y%m%dT%H%M%S}.out")
    out.parent.mkdir(parents=True, exist_ok=True)
    start = time.time()
    with open(out, "w") as stream:
        code = subprocess.run(command, cwd=ROOT, stdout=stream).returncode
    text = out.read_text()
    names = [n for n in args.keep.split(",") if n]
    log = Path(args.log)
    if not log.exists():
        log.write_text(HEADER)
    with open(log, "a") as stream:
        stream.write(line(f"{now:%Y-%m-%d %H:%M}", rev, " ".join(command), code, time.time() - start,
                          kept(text, names)))
    return code


if __name__ == "__main__":
    sys.exit(main())
