"""Command bench `flow`: the control logic (rtl/, top tilehop_ctrl) through the kit's stock OpenROAD flow (ORFS,
platform asap7) to a routed design, and the flow's figures.

A missing or unreadable report, or a cross-check that disagrees, ends the bench with a non-zero exit and no
figure.
"""
import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from tilehop.measure import cpu

ROOT = Path(__file__).resolve().parents[2]
CORNERS = ("slow", "fast")
DESIGN = Path("asap7") / "tilehop_ctrl" / "base"
FLOW_FOLDERS = ("logs", "objects", "reports", "results")


class FlowError(RuntimeError):
    """The flow did not run, or a report it left is missing or cannot be read."""


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"not a number: {text!r} in {where}") from None
    if not math.isfinite(value):
        raise FlowError(f"not a finite number: {text!r} in {where}")
    return value


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing report: {path}")
    return path.read_text()


# slack by corner (6_tilehop.rpt)
def parse_slack_report(text, where="6_tilehop.rpt"):
    """({(corner, kind): {group: slack_ps}}, placement_check_failed) from the final hook's report, whose sections
    start with '== slack CORNER setup|hold' and hold OpenSTA's slack_only table. Raises FlowError on anything else."""
    sections, placement, current = {}, None, None
    for number, line in enumerate(text.splitlines(), 1):
        s = line.strip()
        if not s or set(s) == {"-"}:
            continue
        head = re.fullmatch(r"== slack (\S+) (setup|hold)", s)
        if head:
            current = (head.group(1), head.group(2))
            if current in sections:
                raise FlowError(f"section {current} twice in {where}")
            sections[current] = {}
            continue
        place = re.fullmatch(r"== placement_check_failed (\S+)", s)
        if place:
            if placement is not None:
                raise FlowError(f"two placement lines in {where}")
            placement = int(_number(place.group(1), where))
            current = None
            continue
        if re.fullmatch(r"Group\s+Slack", s):
            continue
        if current is None:
            raise FlowError(f"line {number} outside a slack section in {where}: {s!r}")
        parts = s.rsplit(None, 1)
        if len(parts) != 2:
            raise FlowError(f"line {number} is not 'GROUP SLACK' in {where}: {s!r}")
        sections[current][parts[0]] = _number(parts[1], f"{where} line {number}")
    for key, groups in sections.items():
        if not groups:
            raise FlowError(f"no path group in section {key} of {where}")
    if placement is None:
        raise FlowError(f"no placement check line in {where}")
    return sections, placement


def worst_slacks(sections, corners=CORNERS):
    """{'setup': (worst ps, corner), 'hold': (worst ps, corner)} over the corners."""
    out = {}
    for kind in ("setup", "hold"):
        worst = None
        for corner in corners:
            groups = sections.get((corner, kind))
            if not groups:
                raise FlowError(f"no {kind} slack at corner {corner}")
            value = min(groups.values())
            if worst is None or value < worst[0]:
                worst = (value, corner)
        out[kind] = worst
    return out


# derate (6_tilehop.sdc)
def parse_derate(text, where="6_tilehop.sdc"):
    """The least derate (%) that the design-wide set_timing_derate lines of a write_sdc dump set, early or late, over
    every delay kind. A kind that no line sets counts as 0 %, and lines on named objects or cell checks are skipped."""
    factors = {(edge, delay, path, rf): 1.0 for edge in ("early", "late")
               for delay in ("cell_delay", "net_delay") for path in ("clock", "data") for rf in ("rise", "fall")}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        edges, delays, paths, rfs, value, objects, check = [], [], [], [], None, False, False
        for word in words[1:]:
            flag = word.lstrip("-")
            if flag in ("early", "late"):
                edges.append(flag)
            elif flag in ("cell_delay", "net_delay"):
                delays.append(flag)
            elif flag == "cell_check":
                check = True
            elif flag in ("clock", "data"):
                paths.append(flag)
            elif flag in ("rise", "fall"):
                rfs.append(flag)
            elif word.startswith("-"):
                raise FlowError(f"unknown flag {word} on line {number} of {where}")
            elif value is None:
                value = _number(word, f"{where} line {number}")
            else:
                objects = True
        if value is None or len(edges) != 1:
            raise FlowError(f"line {number} of {where} has no single edge and value: {line.strip()!r}")
        if objects or check:
            continue
        for delay in delays or ("cell_delay", "net_delay"):
            for path in paths or ("clock", "data"):
                for rf in rfs or ("rise", "fall"):
                    factors[(edges[0], delay, path, rf)] = value
    pct = [(1.0 - f) * 100 if k[0] == "early" else (f - 1.0) * 100 for k, f in factors.items()]
    return round(min(pct), 6)


# violations
def count_drc_report(text):
    """The 'violation type:' entries of detailed routing's DRC report."""
    return sum(1 for line in text.splitlines() if line.strip().startswith("violation type:"))


def parse_route_log(text, where="5_2_route.log"):
    """(routing violations after the last iteration, antenna nets, antenna pins) from detailed routing's log."""
    drc = re.findall(r"Number of violations = (\d+)", text)
    nets = re.findall(r"Found (\d+) net violations", text)
    pins = re.findall(r"Found (\d+) pin violations", text)
    if not drc:
        raise FlowError(f"no 'Number of violations' line in {where}")
    if not nets or not pins:
        raise FlowError(f"no antenna check in {where}")
    return int(drc[-1]), int(nets[-1]), int(pins[-1])


def count_placement(failed, report_text):
    """Placement violations of the final check, counted from its JSON report where the check failed."""
    if failed == 0:
        return 0
    if report_text is None:
        raise FlowError("the placement check failed and left no report")
    try:
        data = json.loads(report_text)
    except json.JSONDecodeError as error:
        raise FlowError(f"placement report is not JSON: {error}") from None
    n = 0
    for tool in data.values():
        for category in tool.get("category", {}).values():
            n += len(category.get("violations", []))
    if n == 0:
        raise FlowError("the placement check failed but its report names no violation")
    return n


METRICS = {
    "max_slew": "finish__timing__drv__max_slew",
    "max_cap": "finish__timing__drv__max_cap",
    "max_fanout": "finish__timing__drv__max_fanout",
    "area": "finish__design__instance__area__stdcell",
    "setup_ws": "finish__timing__setup__ws",
    "hold_ws": "finish__timing__hold__ws",
}


def parse_metrics(text, where="6_report.json"):
    """The figures of METRICS from the flow's final metrics file."""
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"{where} is not JSON: {error}") from None
    out = {}
    for name, key in METRICS.items():
        if key not in data:
            raise FlowError(f"no {key} in {where}")
        value = data[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise FlowError(f"{key} is not a number in {where}: {value!r}")
        out[name] = _number(str(value), where)
    return out


# whole reading
def figures(folder):
    """(figures, notes) from a finished run in folder."""
    folder = Path(folder)
    reports = folder / "reports" / DESIGN
    logs = folder / "logs" / DESIGN
    sections, placement_failed = parse_slack_report(_read(reports / "6_tilehop.rpt"))
    worst = worst_slacks(sections)
    metrics = parse_metrics(_read(logs / "6_report.json"))
    for kind, key in (("setup", "setup_ws"), ("hold", "hold_ws")):
        if abs(worst[kind][0] - metrics[key]) > 0.5:
            raise FlowError(f"worst {kind} slack {worst[kind][0]} ps of 6_tilehop.rpt against {metrics[key]} ps "
                            f"of 6_report.json")
    drc_report = count_drc_report(_read(reports / "5_route_drc.rpt"))
    drc_log, ant_nets, ant_pins = parse_route_log(_read(logs / "5_2_route.log"))
    if drc_report != drc_log:
        raise FlowError(f"5_route_drc.rpt holds {drc_report} violations, 5_2_route.log ends with {drc_log}")
    placement_json = reports / "6_placement.json"
    placement = count_placement(placement_failed,
                                placement_json.read_text() if placement_json.is_file() else None)
    drv = int(metrics["max_slew"] + metrics["max_cap"] + metrics["max_fanout"])
    derate = parse_derate(_read(reports / "6_tilehop.sdc"))
    out = {
        "setup_slack_ns": worst["setup"][0] / 1000.0,
        "hold_slack_ns": worst["hold"][0] / 1000.0,
        "violations": drc_report + ant_nets + placement + drv,
        "derate_pct": derate,
        "logic_area_um2": metrics["area"],
    }
    notes = []
    for corner in CORNERS:
        for kind in ("setup", "hold"):
            groups = sections[(corner, kind)]
            text = ", ".join(f"{g} {v:.1f}" for g, v in groups.items())
            notes.append(f"{kind} slack at {corner}, ps by path group: {text}")
    notes.append(f"worst setup at {worst['setup'][1]}, worst hold at {worst['hold'][1]}")
    notes.append(f"violations: routing DRC {drc_report} (5_route_drc.rpt; 5_2_route.log ends with {drc_log}), "
                 f"antenna nets {ant_nets} (pins {ant_pins}, 5_2_route.log), placement {placement} (final "
                 f"check_placement), max slew {int(metrics['max_slew'])}, max capacitance "
                 f"{int(metrics['max_cap'])}, max fanout {int(metrics['max_fanout'])} (6_report.json)")
    return out, notes


def run_flow(folder, target="finish", fresh=True):
    """Run flow/run.sh into folder up to the make target, from empty flow folders where fresh. A later target goes
    on from the stages an earlier one made."""
    if fresh:
        for name in FLOW_FOLDERS:
            shutil.rmtree(folder / name, ignore_errors=True)
    log = folder / "flow.log"
    with open(log, "w" if fresh else "a") as handle:
        done = subprocess.run(["sh", str(ROOT / "flow" / "run.sh"), str(folder), target], stdout=handle,
                              stderr=subprocess.STDOUT, cwd=ROOT)
    if done.returncode != 0:
        raise FlowError(f"flow/run.sh {target} exited with {done.returncode}; its output is in {log}")


# The flow places and routes only constraints that hold the specification's derate (the specification, the sign-off
# check). It is read from the floorplan's written-back constraints, so a missing derate is seen a minute into the
# flow rather than after placement and routing.
DERATE_PCT = 5.0


def floorplan_derate(folder):
    """The derate (%) of the constraints as the floorplan wrote them back."""
    return parse_derate(_read(Path(folder) / "results" / DESIGN / "2_floorplan.sdc"), "2_floorplan.sdc")


# The area estimate reads the routed logic's area from this record, which `make flow` writes. Every run of this
# bench compares against it (row flow_area_record), so a changed logic shows until the record is rewritten.
RECORD = ROOT / "flow" / "routed_area.json"


def write_record(path, area_um2, folder):
    """Write the record: the routed logic's area with the command, date and commit that made it."""
    try:
        rev = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                             check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        rev = "no git"
    path.write_text(json.dumps({
        "generated_by": "python3 -m tilehop.bench.flow --record (make flow); do not edit by hand",
        "date_utc": time.strftime("%Y-%m-%d %H:%M", time.gmtime()), "commit": rev, "run_folder": str(folder.name),
        "logic_area_um2": area_um2}, indent=1) + "\n")


def against_record(area_um2, path):
    """|routed area - recorded area| / recorded area, in percent."""
    try:
        recorded = float(json.loads(Path(path).read_text())["logic_area_um2"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise FlowError(f"{path}: cannot read the recorded logic area ({error})") from None
    if not (math.isfinite(recorded) and recorded > 0):
        raise FlowError(f"{path}: recorded logic area {recorded!r} is not a positive number")
    return abs(area_um2 - recorded) / recorded * 100


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--out", help="run folder (default $SIGNOFF_DIR, else build/flow)")
    parser.add_argument("--no-run", action="store_true", help="read a finished run's reports only")
    parser.add_argument("--record", help="write the routed logic's area to this JSON record (make flow: "
                        "flow/routed_area.json, which the area estimate of bench blocks reads)")
    args = parser.parse_args(argv)
    folder = Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return cpu.recorded(folder, lambda start: _bench(args, folder, start))


def _bench(args, folder, start):
    cpu0 = os.times()
    stamp = time.strftime('%Y-%m-%d %H:%M')
    try:
        if not args.no_run:
            run_flow(folder, "floorplan")
            early = floorplan_derate(folder)
            if early < DERATE_PCT:
                # Without the specification's derate the flow stops before placement and only the derate is
                # printed, so rows flow_setup, flow_hold and flow_violations have no figure.
                print(f"# run flow bench: flow/run.sh up to floorplan, started {stamp}; stopped there: the "
                      f"constraints' derate is {early:g} %, under the specification's {DERATE_PCT:g} %; the flow "
                      f"does not place or route them; folder {folder}")
                print(f"derate_pct = {early:.6g}")
                return 0
            run_flow(folder, "finish", fresh=False)
        values, notes = figures(folder)
        if args.record:
            write_record(Path(args.record), values["logic_area_um2"], folder)
        values["logic_area_vs_record_pct"] = against_record(values["logic_area_um2"], RECORD)
    except FlowError as error:
        print(f"bench failed: {error}", file=sys.stderr)
        return 2
    cpu1 = os.times()
    used = (cpu1.children_user - cpu0.children_user) + (cpu1.children_system - cpu0.children_system)
    what = "reports read only" if args.no_run else f"{time.time() - start:.0f} s wall, {used:.0f} s CPU"
    print(f"# run flow bench: flow/run.sh (ORFS asap7, corners slow and fast), "
          f"started {stamp}; {what}; folder {folder}")
    for note in notes:
        print(f"# {note}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
