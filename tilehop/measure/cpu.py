"""Where the sign-off's CPU goes: each run's own CPU time, each bench's, and the table of them.

A bench folder without its BENCH_FILE or a run folder without its RUN_FILE is an error, because a table with a
hole is no table.
"""
import json
import re
import resource
import sys
import time
from pathlib import Path

RUN_FILE = "ngspice.cpu.json"
BENCH_FILE = "bench.cpu.json"


class CpuError(RuntimeError):
    """A record is missing or garbled."""


def write_run(folder, user_s, system_s, wall_s, nice):
    """One ngspice run's record."""
    (Path(folder) / RUN_FILE).write_text(json.dumps(
        {"user_s": round(user_s, 3), "system_s": round(system_s, 3), "wall_s": round(wall_s, 3), "nice": nice}) + "\n")


def write_bench(folder, wall_s):
    """A command bench's record when it ends: its own CPU time and that of every child it waited for."""
    me = resource.getrusage(resource.RUSAGE_SELF)
    kids = resource.getrusage(resource.RUSAGE_CHILDREN)
    (Path(folder) / BENCH_FILE).write_text(json.dumps(
        {"self_s": round(me.ru_utime + me.ru_stime, 3), "children_s": round(kids.ru_utime + kids.ru_stime, 3),
         "wall_s": round(wall_s, 3), "ended_utc": time.strftime("%Y-%m-%d %H:%M:%S", time.gmtime())}) + "\n")


def recorded(folder, run):
    """Return run(start) for a command bench, its CPU record written into folder whichever way it ends."""
    start = time.time()
    try:
        return run(start)
    finally:
        write_bench(folder, time.time() - start)


def _read(path, keys):
    try:
        record = json.loads(Path(path).read_text())
        return {k: float(record[k]) for k in keys}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise CpuError(f"{path}: not a CPU record ({error})") from None


def run_part(relative, deck):
    """The part a run belongs to, from its part folder and its deck with numbers read as #. The transistor chain's
    open-loop runs are a part of their own."""
    parts = relative.parts
    kind = re.sub(r"\d+", "#", deck)   # the mismatch loop's decks are named by seed and band
    if deck == "loop_tr" and parts[-1].startswith("start_"):
        kind = "loop_tr (open loop)"
    return (f"{parts[0]}: " if len(parts) > 1 else "") + kind


def runs_of(corner_folder):
    """[(part, cpu_s, wall_s)] of every ngspice run under a bench's corner folder."""
    corner_folder = Path(corner_folder)
    found = []
    for log in sorted(corner_folder.rglob("ngspice.log")):
        folder = log.parent
        record = folder / RUN_FILE
        if not record.is_file():
            raise CpuError(f"{folder}: a run with a log and no {RUN_FILE}")
        r = _read(record, ("user_s", "system_s", "wall_s"))
        decks = sorted(p.stem for p in folder.glob("*.sp"))
        deck = decks[0] if decks else "?"
        found.append((run_part(folder.relative_to(corner_folder), deck), r["user_s"] + r["system_s"], r["wall_s"]))
    return found


def bench_rows(spec):
    """[(bench, part, corner, runs, cpu_s, wall_s)] of a sign-off's spec folder, and the benches' totals
    {(bench, corner): (cpu_s, wall_s)}."""
    spec = Path(spec)
    if not spec.is_dir():
        raise CpuError(f"{spec}: no such folder")
    rows, totals = [], {}
    for record in sorted(spec.glob(f"*/*/{BENCH_FILE}")):
        corner_folder = record.parent
        bench, corner = corner_folder.parent.name, corner_folder.name
        b = _read(record, ("self_s", "children_s", "wall_s"))
        whole = b["self_s"] + b["children_s"]
        totals[(bench, corner)] = (whole, b["wall_s"])
        grouped = {}
        for part, cpu, wall in runs_of(corner_folder):
            n, c, w = grouped.get(part, (0, 0.0, 0.0))
            grouped[part] = (n + 1, c + cpu, w + wall)
        spice_cpu = sum(c for _, c, _ in grouped.values())
        for part, (n, c, w) in grouped.items():
            rows.append((bench, part, corner, n, c, w))
        rows.append((bench, "other", corner, 0, max(whole - spice_cpu, 0.0), 0.0))
    # benches that did not end
    for corner_folder in sorted(p for p in spec.glob("*/*") if p.is_dir()):
        if not (corner_folder / BENCH_FILE).is_file() and (corner_folder / "command.log").is_file():
            raise CpuError(f"{corner_folder}: a bench run with no {BENCH_FILE}")
    if not rows:
        raise CpuError(f"{spec}: no bench records")
    return rows, totals


CORNERS = ("typ", "slow", "fast")


def table(spec, least_share=0.0):
    """The Markdown table of runs, CPU-minutes and wall minutes a bench and part at each corner, with each bench's
    totals after its parts. Parts under least_share percent are folded into one line a bench."""
    rows, totals = bench_rows(spec)
    whole = sum(cpu for cpu, _ in totals.values())
    corners = [c for c in CORNERS if any(r[2] == c for r in rows)]
    corners += sorted({r[2] for r in rows} - set(corners))
    by = {}
    for bench, part, corner, n, cpu_s, wall_s in rows:
        by.setdefault((bench, part), {})[corner] = (n, cpu_s, wall_s)

    def cells(per):
        return [" / ".join(str(per[c][0]) if c in per else "-" for c in corners),
                " / ".join(f"{per[c][1] / 60:.1f}" if c in per else "-" for c in corners),
                " / ".join(f"{per[c][2] / 60:.1f}" if c in per else "-" for c in corners)]

    head = " / ".join(corners)
    lines = [f"| bench | part | runs ({head}) | CPU-minutes ({head}) | wall minutes ({head}) | share |",
             "|---|---|---|---|---|---:|"]
    for bench in sorted({b for b, _ in by}, key=lambda b: -sum(t[0] for (bb, _), t in totals.items() if bb == b)):
        parts = sorted((k for k in by if k[0] == bench), key=lambda k: (k[1] == "other",
                                                                         -sum(v[1] for v in by[k].values())))
        small = {}
        for key in parts:
            cpu_s = sum(v[1] for v in by[key].values())
            if key[1] != "other" and 100 * cpu_s / whole < least_share:
                for c, (n, s_, w) in by[key].items():
                    m = small.setdefault(c, [0, 0.0, 0.0])
                    m[0] += n
                    m[1] += s_
                    m[2] += w
                continue
            lines.append(f"| {bench} | {key[1]} | " + " | ".join(cells(by[key])) + f" | {100 * cpu_s / whole:.1f} % |")
        if small:
            cpu_s = sum(v[1] for v in small.values())
            lines.append(f"| {bench} | smaller parts | " + " | ".join(cells(small)) + f" | {100 * cpu_s / whole:.1f} % |")
        mine = {c: totals[(bench, c)] for c in corners if (bench, c) in totals}
        cpu_s = sum(v[0] for v in mine.values())
        lines.append(f"| **{bench}** | **whole bench** (wall: its command) | | "
                     + " / ".join(f"{mine[c][0] / 60:.1f}" if c in mine else "-" for c in corners) + " | "
                     + " / ".join(f"{mine[c][1] / 60:.1f}" if c in mine else "-" for c in corners)
                     + f" | **{100 * cpu_s / whole:.1f} %** |")
    lines.append(f"| **all benches** | | {sum(r[3] for r in rows)} runs | **{whole / 60:.1f}** in all | | 100 % |")
    return "\n".join(lines)


def fault_totals(faults):
    """{fault: (cpu_s, longest bench wall_s)} of a sign-off's faults folder, summed over the corners."""
    faults = Path(faults)
    if not faults.is_dir():
        raise CpuError(f"{faults}: no such folder")
    out = {}
    for spec in sorted(faults.glob("*/run/spec")):
        _, totals = bench_rows(spec)
        out[spec.parent.parent.name] = (sum(c for c, _ in totals.values()), max(w for _, w in totals.values()))
    if not out:
        raise CpuError(f"{faults}: no fault's run")
    return out


def by_part(spec):
    """{(bench, part): cpu_s} summed over the corners."""
    rows, _ = bench_rows(spec)
    out = {}
    for bench, part, _, _, cpu, _ in rows:
        out[(bench, part)] = out.get((bench, part), 0.0) + cpu
    return out


def main(argv=None):
    import argparse
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("spec", nargs="?", default="build/signoff/tilehop/spec")
    parser.add_argument("--least", type=float, default=0.0, help="fold a bench's parts under this share (%%)")
    parser.add_argument("--largest", type=int, default=0, help="print the N largest parts over the corners instead")
    parser.add_argument("--faults", help="print each fault's CPU-minutes from this faults folder instead")
    args = parser.parse_args(argv)
    try:
        if args.faults:
            found = fault_totals(args.faults)
            print("| fault | CPU-minutes | its longest bench, wall minutes |\n|---|---:|---:|")
            for name, (cpu_s, wall_s) in found.items():
                print(f"| {name} | {cpu_s / 60:.1f} | {wall_s / 60:.1f} |")
            print(f"| **all faults** | **{sum(c for c, _ in found.values()) / 60:.1f}** | |")
        elif args.largest:
            parts = by_part(args.spec)
            items = sorted(parts.items(), key=lambda kv: -kv[1])
            whole = sum(parts.values())
            for (bench, part), cpu in items[:args.largest]:
                print(f"{bench:10s} {part:45s} {cpu / 60:8.1f} CPU-min {100 * cpu / whole:5.1f} %")
        else:
            print(table(args.spec, args.least))
    except CpuError as error:
        print(f"cpu table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
