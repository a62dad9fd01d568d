"""Run one of the project's plain ngspice decks at one corner, and read what it printed.

A deck in benches/ includes header.spice, cells.spice and top.spice, which the runner writes beside it. A log without
the deck's closing `echo deck finished` line is a failed run, because an aborted ngspice can exit 0.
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
# CPU-time backstop of one run, far past the longest run that ends (37.5 CPU-minutes, the settling form at fast)
RUN_CPU_LIMIT_S = 4 * 3600

SPICEINIT = f"""osdi {PDK_ROOT}/asap7/models/osdi/bsimcmg.osdi
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
"""

# Refuse a run whose transient start failed, because the control block goes on and its measures print nothing or
# old values. Refuse a run that needed ngspice's own optran too, because it can end in a state the deck's initial
# conditions never asked for (the transistor top at fast, vctrl at 0.03 V).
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
    """Write the deck, its three includes and the start-up file into folder; returns the deck's path there.

    params must name .param lines of the deck, optional ones are set only where the deck declares them. The
    project's netlist is written with identical units folded unless fold is false, and cells given are written
    as given."""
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
    """Run a deck in folder; returns (values printed as 'name = number', log text). Raises SimulationFailed."""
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
    """Run command in folder; returns (exit code, stdout then stderr) and writes its CPU record.

    The backstop is a limit on the run's own CPU time (RLIMIT_CPU), never the wall clock, because a loaded
    sign-off queues every run for the cores and a wall-clock limit would fail sound runs."""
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
