"""Run one of the project's plain ngspice decks at one corner, and read what it printed.

A deck in benches/ is a plain ngspice deck. It loads models, cells and the analog top by fixed names,
which the runner writes beside it in the run folder:

    .include "header.spice"   models, .temp, .param vdd, rscale, cscale
    .include "cells.spice"    the leaf cells
    .include "top.spice"      the analog top (only the decks that need it)

Under signoff, header.spice and cells.spice are signoff's own $SIGNOFF_HEADER and $SIGNOFF_NETLIST;
outside it they are built here from the corner table of signoff/tilehop.limits.toml and cells/*.sp.
A parameter given to run() replaces the value of the deck's own `.param NAME = VALUE` line; naming one
that the deck lacks is an error. A deck ends its .control block with `echo deck finished`: a log
without that line (an aborted run can exit 0) or with an error line is a failed run.
"""
import math
import os
import re
import resource
import signal
import subprocess
import tempfile
import time
import tomllib
from pathlib import Path

from tilehop.measure import cpu
from tilehop.sim import fold as folding

ROOT = Path(__file__).resolve().parents[2]
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LIMITS = ROOT / "signoff" / "tilehop.limits.toml"
CONFIG = ROOT / "signoff" / "tilehop.toml"
# A run's backstop: its own CPU time, never the wall clock (see _run_timed). The longest run of the sign-off, the
# settling form at fast, took 37.5 CPU-minutes on the slowest machine recorded; four hours is far past
# any run that ends.
RUN_CPU_LIMIT_S = 4 * 3600

SPICEINIT = f"""osdi {PDK_ROOT}/asap7/models/osdi/bsimcmg.osdi
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
"""

# A transient whose starting point fails prints "Transient solution failed" and no data rows, yet the deck's control
# block goes on to its end: its measures then print nothing or old values (a prescaler read as "does not divide").
# ngspice 45 looks for an operating point by a transient of its own (optran) where Newton, gmin and source stepping
# fail, and may end there in a state the deck's initial conditions never asked for (the transistor top at fast: vctrl
# at 0.03 V, no output edge): a run that needed it is refused.
_ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|Timestep too small|"
                    r"no such command|^Undefined parameter|Unable to open input file|Too (few|many) parameters|"
                    r"Transient solution failed|^No\. of Data Rows : 0\s*$|Transient op started", re.M)
_VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b", re.M)
_PARAM = r"(?im)^(\.param\s+{name}\s*=\s*)(\S+)"


class SimulationFailed(RuntimeError):
    """ngspice did not run a deck to its end."""


def corners():
    """The corners of the locked limits: name -> dict(process, vdd, temp, rscale, cscale)."""
    table = tomllib.loads(LIMITS.read_text())
    return {c["name"]: {"process": c["process"], "vdd": c["vdd"], "temp": c["temp"], **c.get("params", {})}
            for c in table["corner"]}


def corner_of_environment():
    """The corner that signoff names in the environment, else typ."""
    return os.environ.get("SIGNOFF_CORNER", "typ")


def options():
    """The simulator options of the sign-off configuration ([spice] options), so runs by hand match signoff's."""
    return tomllib.loads(CONFIG.read_text()).get("spice", {}).get("options", "")


def header_text(corner, where=None):
    """Models, options and corner parameters, as signoff's header gives them; where (a dict of process, vdd, temp,
    rscale, cscale) replaces the corner's own values, for a run at a crossing of the specification's ranges."""
    c = {**corners()[corner], **(where or {})}
    return (f"* {corner}\n.include {PDK_ROOT}/asap7/models/ngspice/7nm_{c['process'].upper()}.pm\n"
            f".option seed=1 {options()}\n"
            f".temp {c['temp']}\n.param vdd={c['vdd']}\n.param rscale={c['rscale']}\n.param cscale={c['cscale']}\n")


def netlist_text():
    """The leaf cells: signoff's netlist where signoff runs us, else the cells folder."""
    if os.environ.get("SIGNOFF_NETLIST"):
        return Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    return "\n".join(p.read_text() for p in sorted((ROOT / "cells").glob("*.sp")))


def prepare(deck, folder, corner=None, params=None, text=None, where=None, optional=None, cells=None, fold=True):
    """Write the deck, its three includes and the start-up file into folder; return the deck's path there.
    where: conditions that replace the corner's (see header_text; signoff's header is then not used). optional:
    parameters set only in a deck that declares them (a view's value, such as the ring's wire). cells: the cells'
    netlist text in place of the project's (a seeded copy of the mismatch loop), written as given. The project's
    netlist is written with its identical units folded (tilehop.sim.fold: exact where no device carries a draw of its
    own) unless fold is false."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    body = text if text is not None else Path(deck).read_text()
    for name, value in (params or {}).items():
        body, count = re.subn(_PARAM.format(name=re.escape(name)), lambda m: m[1] + str(value), body, count=1)
        if count != 1:
            raise KeyError(f"{deck}: no '.param {name} = ...' line to set")
    for name, value in (optional or {}).items():
        body = re.sub(_PARAM.format(name=re.escape(name)), lambda m: m[1] + str(value), body, count=1)
    if os.environ.get("SIGNOFF_HEADER") and corner in (None, os.environ.get("SIGNOFF_CORNER")) and not where:
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    else:
        header = header_text(corner or corner_of_environment(), where)
    (folder / "header.spice").write_text(header)
    if cells is None:
        cells = netlist_text()
        if fold:
            cells = folding.fold(cells, body)[0]
    (folder / "cells.spice").write_text(cells)
    (folder / "top.spice").write_text((ROOT / "top" / "tilehop_analog.sp").read_text()
                                      if (ROOT / "top" / "tilehop_analog.sp").exists() else "* no analog top yet\n")
    if not os.environ.get("SPICE_USERINIT_DIR"):
        (folder / ".spiceinit").write_text(SPICEINIT)
    path = folder / Path(deck).name
    path.write_text(body)
    return path


def run(deck, folder, corner=None, params=None, text=None, timeout_s=RUN_CPU_LIMIT_S, where=None, optional=None, nice=0,
        cells=None):
    """Run a deck in folder and return (values printed as 'name = number', log text). Raises SimulationFailed.
    nice: the run's scheduling priority (nice(1) increment; 0 runs it as the caller runs); cells: see prepare."""
    path = prepare(deck, folder, corner, params, text, where, optional, cells)
    command = ["ngspice", "-b", path.name]
    if nice:
        command = ["nice", "-n", str(int(nice))] + command
    code, log = _run_timed(command, path.parent, timeout_s, nice)
    (path.parent / "ngspice.log").write_text(log)
    problems = [line.strip() for line in log.splitlines() if _ERROR.search(line)]
    if code != 0 or problems or "deck finished" not in log:
        raise SimulationFailed(f"{path}: exit {code}; "
                               f"{problems[:3] or 'no deck finished line'}; see {path.parent / 'ngspice.log'}")
    return values(log), log


def _run_timed(command, folder, cpu_limit_s, nice):
    """Run command in folder; return (exit code, stdout then stderr). The run's own CPU time (wait4 on its process,
    which nice(1) replaces by ngspice) and its wall time go to the folder's CPU record (tilehop.measure.cpu.RUN_FILE).

    The backstop against a run that never ends is a limit on the run's own CPU time (RLIMIT_CPU, set in the child),
    not on the wall clock: a sign-off of many benches on a few cores queues every run for the cores, and a wall-clock
    limit then fails sound runs by the machine's load (a settling-form run at slow went past 3,600 s of wall time in
    a CI run of 2026-12-22 with about 22 runs on 8 cores). A run past its CPU limit is killed by the kernel and fails
    (SimulationFailed), never passes."""
    start = time.time()
    limit = max(1, int(math.ceil(cpu_limit_s)))

    def cap():
        resource.setrlimit(resource.RLIMIT_CPU, (limit, limit + 5))

    with tempfile.TemporaryFile("w+", errors="replace") as out, \
            tempfile.TemporaryFile("w+", errors="replace") as err:
        process = subprocess.Popen(command, cwd=folder, stdout=out, stderr=err, stdin=subprocess.DEVNULL, text=True,
                                   preexec_fn=cap)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = code = os.waitstatus_to_exitcode(status)
        wall = time.time() - start
        used = usage.ru_utime + usage.ru_stime
        cpu.write_run(folder, usage.ru_utime, usage.ru_stime, wall, nice)
        if code in (-signal.SIGXCPU, -signal.SIGKILL) and used >= limit - 0.5:
            raise SimulationFailed(f"{folder}: ngspice ran past {limit} s of its own CPU time")
        out.seek(0)
        err.seek(0)
        return code, out.read() + err.read()


def values(log):
    """Every 'name = number' line of a log, the last of each name winning."""
    return {m[1].lower(): float(m[2]) for m in _VALUE.finditer(log)}


def main():
    import argparse
    parser = argparse.ArgumentParser(description="Run one bench deck at one corner and print its values.")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="typ", choices=sorted(corners()))
    parser.add_argument("--out", help="run folder (default build/run/DECK-CORNER)")
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE", help="replace a .param of the deck")
    args = parser.parse_args()
    params = dict(item.split("=", 1) for item in args.set)
    out = args.out or ROOT / "build" / "run" / f"{Path(args.deck).stem}-{args.corner}"
    found, _ = run(args.deck, out, args.corner, params)
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
