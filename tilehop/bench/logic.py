"""Command bench `logic`: the control logic's self-checking cocotb cases around the tile model, and its reset test,
on Icarus.

A simulation that cannot run ends the bench with a non-zero exit and no figure.
"""
import argparse
import ast
import os
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ET
from pathlib import Path

from tilehop.measure import cpu

ROOT = Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl"
TESTS = ROOT / "tests" / "logic"
CASES_MODULE = "ctrl_cases"
CORNERS = ("typ", "slow", "fast")


class BenchError(RuntimeError):
    """The bench could not run a simulation, or could not read what one left."""


# reading results
def parse_results(path):
    """[(case name, passed)] from a cocotb results file (JUnit XML). A case with a failure, an error or a skip
    element did not pass. Raises BenchError when the file is missing, is not XML, or names no case."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no results file: {path}")
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as error:
        raise BenchError(f"results file is not XML: {path}: {error}") from None
    out = []
    for case in root.iter("testcase"):
        name = case.get("name")
        if not name:
            raise BenchError(f"a test case without a name in {path}")
        bad = any(child.tag in ("failure", "error", "skipped") for child in case)
        out.append((name, not bad))
    if not out:
        raise BenchError(f"no test case in {path}")
    return out


def parse_reset(text):
    """(reset_unknowns, reset_checks) from the reset test's output. Raises BenchError unless the test finished
    and printed both, once each, as whole numbers."""
    found = {}
    finished = False
    for line in text.splitlines():
        line = line.strip()
        if line == "reset test finished":
            finished = True
        for key in ("reset_unknowns", "reset_checks"):
            if line.startswith(key + " ="):
                if key in found:
                    raise BenchError(f"{key} printed twice")
                value = line.split("=", 1)[1].strip()
                if not value.isdigit():
                    raise BenchError(f"{key} is not a count: {value!r}")
                found[key] = int(value)
    if not finished or len(found) != 2:
        raise BenchError("the reset test did not finish (no count or no end line)")
    if found["reset_checks"] == 0:
        raise BenchError("the reset test read no output")
    return found["reset_unknowns"], found["reset_checks"]


def case_names(module_path):
    """The names of the cocotb cases written in a module (functions decorated with cocotb.test), in order."""
    tree = ast.parse(Path(module_path).read_text())
    names = []
    for node in tree.body:
        if isinstance(node, ast.AsyncFunctionDef):
            for dec in node.decorator_list:
                target = dec.func if isinstance(dec, ast.Call) else dec
                if isinstance(target, ast.Attribute) and target.attr == "test":
                    names.append(node.name)
    return names


# The misses pending in the sign-off (row tilehop:spec:logic_bench) are kept as they are while they fail. Row
# logic_unlisted counts every other failed case, so a fault in the logic still fails a row (the design review, L16).
LISTED_MISSES = ("warm_tile_relock", "cool_tile_relock")


def unlisted(misses, listed=LISTED_MISSES):
    """The failed cases that are not listed misses, in order."""
    return [name for name in misses if name not in listed]


def tally(written, results):
    """(failures, misses): a case fails when its result failed or when it has no result at all."""
    passed = {name.split(".")[-1]: ok for name, ok in results}
    misses = [name for name in written if not passed.get(name, False)]
    extra = [name for name in passed if name not in written]
    if extra:
        raise BenchError(f"results name cases not written in {CASES_MODULE}: {', '.join(extra)}")
    return len(misses), misses


# running
def need(tool):
    if shutil.which(tool) is None:
        raise BenchError(f"{tool} is not on PATH")


def sources():
    files = sorted(RTL.glob("*.sv"))
    if not any(f.name == "tilehop_ctrl.sv" for f in files):
        raise BenchError(f"tilehop_ctrl.sv missing in {RTL}")
    return files


def run_reset(folder):
    need("iverilog")
    need("vvp")
    folder.mkdir(parents=True, exist_ok=True)
    vvp = folder / "reset_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), "-s", "reset_tb",
                            *map(str, sources()), str(TESTS / "reset_tb.sv")],
                           capture_output=True, text=True)
    (folder / "reset_build.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise BenchError(f"reset test does not compile:\n{build.stderr}")
    run = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, timeout=120)
    (folder / "reset_run.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"reset test run failed ({run.returncode}):\n{run.stderr}")
    return parse_reset(run.stdout)


def corners_of(names):
    """The corners a list of cases runs at: a name ending in _slow or _fast runs there, every other at typ."""
    return [c for c in CORNERS if any((n.endswith("_" + c) if c != "typ" else not n.endswith(("_slow", "_fast")))
                                      for n in names)]


def model_files(corners=CORNERS):
    paths = [ROOT / "tests" / "cases" / f"model_params_{c}.json" for c in corners]
    lost = [str(p) for p in paths if not p.is_file()]
    if lost:
        raise BenchError(f"model parameters missing: {', '.join(lost)}")
    try:
        import tilehop.model.pll  # noqa: F401
    except ImportError as error:
        raise BenchError(f"tilehop.model.pll cannot be imported: {error}") from None
    return paths


# case groups
# The cases run in groups side by side, each group one cocotb run in its own folder. One process for every case ran
# past the bench's 10 minutes under the sign-off's load, and a process a case takes three times the CPU because each
# repeats the model's start. The every-channel case, the longest, runs alone.
CASE_GROUPS = (("every_channel_up_and_down",),
               ("warm_tile_relock", "cool_tile_relock", "warm_tile_holds", "cool_tile_holds"),
               ("trim_end_relock_up", "trim_end_relock_down", "seed_die_every_pair_fast"))


def groups_of(names):
    """The written cases in CASE_GROUPS' groups, then every other case as one last group. Empty groups are left
    out."""
    grouped = {n for g in CASE_GROUPS for n in g}
    out = [[n for n in names if n in g] for g in CASE_GROUPS] + [[n for n in names if n not in grouped]]
    return [g for g in out if g]


def run_group(folder, names, label):
    """One cocotb run of names in folder/cases/label; returns [(case name, passed)]. The results must hold exactly
    those cases."""
    from cocotb_tools.runner import get_runner

    where = folder / "cases" / label
    where.mkdir(parents=True, exist_ok=True)
    results = where / "results.xml"
    if results.exists():
        results.unlink()
    runner = get_runner("icarus")
    try:
        runner.build(sources=sources(), hdl_toplevel="tilehop_ctrl", build_dir=str(where / "sim"),
                     timescale=("1ns", "1ps"), build_args=["-g2012"], always=True,
                     log_file=str(where / "cocotb_build.log"))
    except (SystemExit, subprocess.CalledProcessError, OSError) as error:
        raise BenchError(f"the logic does not compile for cocotb: {error}; see {where / 'cocotb_build.log'}") \
            from None
    try:
        runner.test(test_module=CASES_MODULE, hdl_toplevel="tilehop_ctrl", build_dir=str(where / "sim"),
                    test_dir=str(TESTS), results_xml=str(results), testcase=list(names),
                    log_file=str(where / "cocotb_run.log"), extra_env={"COCOTB_RANDOM_SEED": "1"})
    except (SystemExit, subprocess.CalledProcessError, OSError) as error:
        if not results.is_file():
            raise BenchError(f"the cocotb run of {label} stopped: {error}; see {where / 'cocotb_run.log'}") from None
    found = parse_results(results)
    if sorted(n.split(".")[-1] for n, _ in found) != sorted(names):
        raise BenchError(f"the run of {label} ({', '.join(names)}) gave results of "
                         f"{', '.join(n for n, _ in found) or 'no case'}")
    return found


def run_cases(folder, names):
    """Run every case of names, the groups side by side; returns [(case name, passed)] in the order of names."""
    need("iverilog")
    need("vvp")
    from concurrent.futures import ThreadPoolExecutor
    groups = groups_of(names)
    with ThreadPoolExecutor(len(groups)) as pool:
        done = list(pool.map(lambda g: run_group(folder, g[1], f"group{g[0]}"), enumerate(groups)))
    found = {n.split(".")[-1]: (n, ok) for results in done for n, ok in results}
    return [found[name] for name in names]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--out", help="run folder (default $SIGNOFF_DIR, else build/logic)")
    parser.add_argument("--case", action="append", help="run only this case (repeatable; for work on one case)")
    parser.add_argument("--rtl", help="the logic's folder (default rtl/; a patched copy for a fault run)")
    args = parser.parse_args(argv)
    global RTL
    if args.rtl:
        RTL = Path(args.rtl).resolve()
    folder = Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return cpu.recorded(folder, lambda start: _bench(args, folder, start))


def _bench(args, folder, start):
    try:
        written = case_names(TESTS / f"{CASES_MODULE}.py")
        if args.case:
            lost = [c for c in args.case if c not in written]
            if lost:
                raise BenchError(f"no such case: {', '.join(lost)}")
            written = [c for c in written if c in args.case]
        paths = model_files(corners_of(written))
        unknowns, checks = run_reset(folder / "reset")
        results = run_cases(folder, written)
        failures, misses = tally(written, results)
    except BenchError as error:
        print(f"bench failed: {error}", file=sys.stderr)
        return 2
    took = time.time() - start
    print(f"# run logic bench: Icarus + cocotb around tilehop.model.pll, parameters "
          f"{', '.join(p.name for p in paths)};"
          f" {time.strftime('%Y-%m-%d %H:%M')}; {took:.0f} s; folder {folder}")
    print(f"# run logic: {RTL}")
    print(f"# run reset test: {checks} output bits read (during reset, at release, 20 cycles after)")
    for name, ok in results:
        print(f"# case {name.split('.')[-1]}: {'pass' if ok else 'FAIL'}")
    print(f"failures = {failures}")
    print(f"unlisted = {len(unlisted(misses))}")
    print(f"reset_unknowns = {unknowns}")
    print(f"cases = {len(results)}")
    for name in misses:
        print(f"# miss: {name}{'' if name in LISTED_MISSES else ' (not a listed miss)'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
