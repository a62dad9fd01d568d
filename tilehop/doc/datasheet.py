"""Writes doc/datasheet.md: the hand-written head (doc/datasheet-head.md) first, then, generated from a sign-off
run's folder, every row of the specification and of the project with its limit, its figure at each corner, the
margin, the source and the run that made it.
"""
import argparse
import csv
import fnmatch
import math
import re
import sys
import tomllib
from pathlib import Path

from tilehop.sim.spice import CONFIG, ROOT
from tilehop.doc.wire2 import CORNERS, DocError, figures_of, margin

HEAD = ROOT / "doc" / "datasheet-head.md"
PENDING = ROOT / "signoff" / "pending"
CSV_HEADER = ["row", "where", "value", "unit", "netlist"]
# units in which a share of the limit says no more than the margin
NO_SHARE = {"%", "dBc", "", "cycles"}
_MARKER = re.compile(r"^<!-- datasheet:(\w+)(.*?)-->\s*$")
_RUN = re.compile(r"^# run (\S+): (\S+) (\{.*\}) in [\d.]+ s$", re.M)


# rows
def load_rows(config=CONFIG, root=ROOT):
    """(rows, corners, name) from a sign-off configuration and the file it includes, relative to root. A row's part
    is 'specification' for the included file's rows and 'project' for the configuration's own."""
    config = Path(config)
    own = tomllib.loads(config.read_text())
    parts = []
    if "include" in own:
        includes = own["include"] if isinstance(own["include"], list) else [own["include"]]
        for inc in includes:
            parts.append(("specification", tomllib.loads((Path(root) / inc).read_text())))
    parts.append(("project", own))
    corners = [c["name"] for _, t in parts for c in t.get("corner", [])]
    if not corners:
        raise DocError(f"{config}: no [[corner]] in the configuration or the file it includes")
    vdd = {c["name"]: float(c["vdd"]) for _, t in parts for c in t.get("corner", []) if "vdd" in c}
    rows = []
    for part, table in parts:
        for spec in table.get("spec", []):
            if "name" not in spec or "figure" not in spec:
                raise DocError(f"a row without a name or figure in {config}: {spec}")
            lims = [(kind, float(spec[kind])) for kind in ("min", "max") if kind in spec]
            rows.append({"name": spec["name"], "figure": spec["figure"], "limits": lims,
                         "unit": spec.get("unit", ""), "about": spec.get("about", ""),
                         "corners": list(spec.get("corners", corners)), "stretch": bool(spec.get("stretch")),
                         "reason": spec.get("reason", ""), "part": part})
    names = [r["name"] for r in rows]
    twice = sorted({n for n in names if names.count(n) > 1})
    if twice:
        raise DocError(f"rows named twice: {', '.join(twice)}")
    name = config.name.split(".")[0]
    return rows, corners, vdd, name


# values
def read_values(path, rows, corners):
    """{(row, where): (value, netlist)} from the sign-off's values.csv; any line that cannot be read raises."""
    by_name = {r["name"]: r for r in rows}
    text = Path(path).read_text()
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != CSV_HEADER:
        raise DocError(f"{path}: the first line must be {','.join(CSV_HEADER)}")
    out = {}
    for number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(CSV_HEADER):
            raise DocError(f"{path}:{number}: {len(fields)} fields, not {len(CSV_HEADER)}: {fields}")
        name, where, value, unit, netlist = (f.strip() for f in fields)
        if name not in by_name:
            raise DocError(f"{path}:{number}: row {name!r} is not in the configuration")
        if where not in corners:
            raise DocError(f"{path}:{number}: corner {where!r} is not in the configuration")
        try:
            x = float(value)
        except ValueError:
            raise DocError(f"{path}:{number}: value {value!r} is not a number") from None
        if not math.isfinite(x):
            raise DocError(f"{path}:{number}: value {value!r} is not finite")
        if unit != by_name[name]["unit"]:
            raise DocError(f"{path}:{number}: unit {unit!r}, the row's is {by_name[name]['unit']!r}")
        if not netlist:
            raise DocError(f"{path}:{number}: no netlist")
        if (name, where) in out:
            raise DocError(f"{path}:{number}: row {name} at {where} given twice")
        out[(name, where)] = (x, netlist)
    return out


def read_pending(path):
    """[(key, reason)] from a pending list of `key  reason` lines."""
    out = []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        if not reason.strip():
            raise DocError(f"{path}:{number}: {key!r} has no reason")
        out.append((key, reason.strip()))
    return out


def pending_reason(row, pending, name, rows=()):
    """The pending list's reason for a row, by its key NAME:spec:ROW (wildcards allowed), by its name, or by another
    row with the same figure. None where the list holds none of these."""
    def own(row_name):
        for key, reason in pending:
            if fnmatch.fnmatchcase(f"{name}:spec:{row_name}", key):
                return reason
        for key, reason in pending:
            if key == row_name:
                return reason
        return None

    found = own(row)
    if found is None:
        figure = next((r["figure"] for r in rows if r["name"] == row), None)
        for other in rows:
            if other["name"] != row and other["figure"] == figure:
                found = own(other["name"])
                if found is not None:
                    return f"{found} (row {other['name']}, the same figure)"
    return found


# cells
def fmt(x):
    return f"{x:.4g}"


def limit_text(row):
    if not row["limits"]:
        return "none (reported)"
    return " and ".join(f"{'≥' if k == 'min' else '≤'} {b:g} {row['unit']}".rstrip() for k, b in row["limits"])


def row_margin(row, value):
    """(margin in the row's unit, share of the limit in % or None) against the worse of a row's limits, positive
    where met."""
    if not row["limits"]:
        return None, None
    worst = min(((margin(value, lim), lim) for lim in row["limits"]), key=lambda m: m[0])
    m, (_, bound) = worst
    share = None if row["unit"] in NO_SHARE or bound == 0 else 100.0 * m / abs(bound)
    return m, share


def source(row, netlist):
    """Where a row's figure comes from (model, schematic, RTL or the doubled-wire view), with the bench."""
    bench = row["figure"].split(".")[0]
    about = row["about"].lower()
    if row["name"].startswith("random_jitter") or "impulse sensitivity" in about:
        what = "estimate (ISF and .noise)"
    elif about.startswith("model against"):
        what = f"model against {netlist or 'schematic'}"
    elif "(model" in about:
        what = "model"
    elif "settling run" in about:
        what = f"{netlist or 'schematic'} (settling form)"
    elif bench == "flow":
        what = "routed logic"
    elif netlist == "configured" or bench == "logic":
        what = "RTL"
    elif about.startswith("estimated"):
        what = "estimate"
    else:
        what = netlist or "schematic"
    if row["name"].endswith("_wire2"):
        what = f"doubled-wire view, {what}"
    return f"{what}, bench {bench}"


def status(row, value, m, reason):
    if value is None:
        return "not measured: " + (f"signoff/pending: {reason}" if reason else "not on signoff/pending")
    if m is None:
        return "reported"
    met = m >= 0
    text = "met" if met else "missed"
    if row["stretch"]:
        text += " (stretch, gates nothing)"
    elif not met and reason:
        text += " (on signoff/pending)"
    return text


def table(rows, values, pending, name, run, part):
    lines = ["| row | corner | limit | figure | margin | share of limit | status | source | run |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in (r for r in rows if r["part"] == part):
        reason = pending_reason(row["name"], pending, name, rows)
        unit = f" {row['unit']}" if row["unit"] else ""
        munit = {"%": " points", "dBc": " dB"}.get(row["unit"], unit)
        for corner in row["corners"]:
            value, netlist = values.get((row["name"], corner), (None, None))
            m, share = row_margin(row, value) if value is not None else (None, None)
            figure = "not measured" if value is None else fmt(value) + unit
            margin_text = "" if m is None else f"{m:+.3g}{munit}"
            share_text = "" if share is None else f"{share:+.3g} %"
            made = run if value is not None else ""
            lines.append(f"| {row['name']} | {corner} | {limit_text(row)} | {figure} | {margin_text} | {share_text} "
                         f"| {status(row, value, m, reason)} | {source(row, netlist)} | {made} |")
    return lines


# Rows of the specification whose text says less than the project's run of them holds: (the specification's words,
# the run's). Words that the row no longer has raise, so that a changed lock is read again.
RING_BENCH = ("(transistors, ring bench)",
              "(transistors, ring bench with an ideal 20 µA on ib in place of the bias cell)")
AFTER_TRIM = ("after trim", "at the trim of least hop evidence within two codes of the calibration's successive "
                            "approximation (tilehop_gain_cal can end a code lower)")
AS_RUN = {"range_low": RING_BENCH, "range_high": RING_BENCH, "band_overlap": RING_BENCH,
          "gain_error": AFTER_TRIM, "hop_settle": AFTER_TRIM}


def as_run(row):
    """A row's about text in the words of the project's run (AS_RUN)."""
    if row["part"] != "specification" or row["name"] not in AS_RUN:
        return row["about"]
    said, run = AS_RUN[row["name"]]
    if said not in row["about"]:
        raise DocError(f"row {row['name']}: its text no longer says {said!r}; read it against its run again")
    return row["about"].replace(said, run)


def about_table(rows, corners):
    lines = ["| row | part | what it measures | corners |", "|---|---|---|---|"]
    for row in rows:
        where = ", ".join(row["corners"])
        if row["corners"] != corners and row["reason"]:
            where += f" ({row['reason']})"
        stretch = "stretch: " if row["stretch"] and not row["about"].startswith("stretch") else ""
        about = as_run(row).replace("|", "\\|")
        lines.append(f"| {row['name']} | {row['part']} | {stretch}{about} | {where} |")
    return lines


# head markers
def bench_figures(spec, bench, corner):
    log = Path(spec) / bench / corner / "command.log"
    return figures_of(log.read_text()) if log.exists() else None


def figure_line(spec, corners, figure, unit, run):
    bench, fig = figure.split(".", 1)
    vals = []
    for corner in corners:
        found = bench_figures(spec, bench, corner)
        vals.append("not run" if found is None else fmt(found[fig]) if fig in found else "not printed")
    unit = f" {unit}" if unit else ""
    return f"{' / '.join(vals)}{unit} at {' / '.join(corners)}: figure {figure}, {run}."


def area_line(spec, rows, values, pending, name):
    rows_area = [r for r in rows if r["figure"].split(".")[-1] == "area_est_um2"]
    for row in rows_area:
        for corner in row["corners"]:
            if (row["name"], corner) in values:
                return f"Estimated area: {fmt(values[(row['name'], corner)][0])} um2 (row {row['name']})."
    bench = rows_area[0]["figure"].split(".")[0] if rows_area else "blocks"
    for corner in CORNERS:
        found = bench_figures(spec, bench, corner)
        if found and "area_est_um2" in found:
            return f"Estimated area: {fmt(found['area_est_um2'])} um2 (bench {bench}, {corner})."
    reason = pending_reason(rows_area[0]["name"], pending, name, rows) if rows_area else None
    return "Estimated area: not measured" + (f"; signoff/pending: {reason}." if reason else ".")


def deck_figures(folder):
    """The figures of one deck's run folder; a log that does not reach the deck's end raises."""
    log = Path(folder) / "ngspice.log"
    text = log.read_text()
    if "deck finished" not in text:
        raise DocError(f"{log}: the deck did not finish")
    return figures_of(text)


def need(figures, key, folder):
    """A figure that a deck's log must hold."""
    if key not in figures:
        raise DocError(f"{folder}: the log prints no {key}")
    return figures[key]


def runs_of(command_log):
    """{run name: (deck, {parameter: text})} from a command bench's `# run NAME: DECK {...} in N s` lines."""
    out = {}
    for m in _RUN.finditer(command_log):
        params = dict(re.findall(r"'(\w+)': (?:np\.float64\()?([-+\w.]+)\)?", m[3]))
        out[m[1]] = (m[2], params)
    return out


def power_rows(spec, vdd, corner="typ"):
    """[(block, mW or None, where it comes from)] at a corner, from the loop bench's decks at the transistor run's
    settings and the divider bench's decks, then the transistor run's whole-IP figure. The divider's figures are at
    their own input frequency and are not added."""
    loop = Path(spec) / "loop" / corner
    log = loop / "command.log"
    if not log.exists():
        raise DocError(f"no output of bench loop at {corner}: {log}")
    text = log.read_text()
    figs = figures_of(text)
    runs = runs_of(text)
    if "transistor" not in runs:
        raise DocError(f"{log}: no `# run transistor:` line (the transistor run's settings)")
    p = runs["transistor"][1]

    def bits(prefix, n):
        return sum(int(float(p[f"{prefix}{i}"])) << i for i in range(n))

    try:
        band, code, trim = bits("bb", 4), bits("cc", 4), bits("tt", 6)
    except KeyError as missing:
        raise DocError(f"{log}: the transistor run's line lacks {missing}") from None
    target = figs.get("settle_f_ghz")
    out = []

    # ring run nearest the lock frequency
    rings = []
    for folder in sorted(loop.glob(f"ring_b{band}_v*_i*_ib*")):
        f = deck_figures(folder)
        if "f_ghz" in f and "idd_ma" in f:
            rings.append((abs(f["f_ghz"] - target) if target else 0.0, folder, f))
    if rings and target:
        _, folder, f = min(rings, key=lambda r: r[0])
        out.append(("ring (V2I, summing node, rail source, current-fed stages, band bank, output stage)", f["idd_ma"] * vdd,
                    f"{f['idd_ma']:.4g} mA at {f['f_ghz']:.4g} GHz, band {band}, with the DAC's current and the bias "
                    f"cell's ib (deck ring.sp, run {folder.name}); loads on another supply"))
    else:
        out.append(("ring", None, "no ring run at the lock's band and currents in bench loop"))

    # DAC run nearest the ring run's control voltage, because its reference follows vctrl
    dacs = sorted(loop.glob(f"dac_c{code}_t{trim}_v*"))
    v_ring = float(re.search(r"_v([0-9.]+)_", folder.name)[1]) if rings and target else None
    dac = min(dacs, key=lambda d: abs(float(d.name.rsplit("_v", 1)[1]) - v_ring)) if dacs and v_ring else None
    if dac is not None and (dac / "ngspice.log").exists():
        f = deck_figures(dac)
        out.append(("DAC", need(f, "idd_ua", dac) * vdd / 1000,
                    f"{f['idd_ua']:.4g} uA at code {code}, trim {trim}, its reference at vctrl "
                    f"{dac.name.rsplit('_v', 1)[1]} V (deck dac.sp, run {dac.name}); holds the "
                    f"{f.get('idac_ua', float('nan')):.3g} uA it sources into the ring"))
    else:
        out.append(("DAC", None, f"no DAC run at code {code}, trim {trim} beside the ring's run in bench loop"))

    cps = sorted(loop.glob("cp_v*"))
    if cps:
        f = deck_figures(cps[0])
        out.append(("charge pump", need(f, "power_uw", cps[0]) / 1000,
                    f"static, vctrl {cps[0].name[4:]} V, 10 uA ibn from the bench (deck cp.sp, run {cps[0].name})"))
    else:
        out.append(("charge pump", None, "no charge-pump run in bench loop"))

    pfds = sorted(loop.glob("pfd_dt*"))
    if pfds:
        f = deck_figures(pfds[0])
        out.append(("PFD with its early latch", need(f, "pfd_power_uw", pfds[0]) / 1000,
                    f"250 MHz, fb {pfds[0].name[6:]} ps from the reference (deck pfd.sp, run {pfds[0].name})"))
    else:
        out.append(("PFD", None, "no PFD run in bench loop"))

    if (loop / "bias" / "ngspice.log").exists():
        f = deck_figures(loop / "bias")
        out.append(("bias cell", need(f, "idd_ua", loop / "bias") * vdd / 1000,
                    f"{f['idd_ua']:.4g} uA, its outputs into stand-ins for their loads (deck bias.sp, run bias)"))
    else:
        out.append(("bias cell", None, "no bias run in bench loop"))

    out.append(("loop filter", None, "passive: no supply pin"))

    div = Path(spec) / "divider" / corner
    for block, pattern, what in (("prescaler", "presc_*", "input"), ("counter", "counter_p12_*", "clock, P 12")):
        seen = []
        for folder in sorted(div.glob(pattern)):
            f = deck_figures(folder)
            if "idd_ua" in f:
                seen.append(f"{f['idd_ua']:.3g} uA at {folder.name.rsplit('_', 1)[1]} GHz {what}")
        note = ("; bench divider ran it at the input frequencies of its margin tests: " + ", ".join(seen)
                + " (not added)") if seen else ""
        out.append((block, None, f"not measured at the lock's frequency{note}"))

    obufs = [d for d in sorted(loop.glob("obuf*")) + sorted((Path(spec) / "blocks" / corner).glob("obuf*"))]
    if obufs:
        f = deck_figures(obufs[0])
        out.append(("output buffer", need(f, "idd_ua", obufs[0]) * vdd / 1000, f"deck obuf.sp, run {obufs[0].name}"))
    else:
        out.append(("output buffer", None, "not measured: no bench of the sign-off runs the buffer's deck"))
    out.append(("control logic", None, "not measured: the logic is not synthesised for power (flow not built)"))
    whole = figs.get("power_mw")
    out.append(("whole IP, analog top", whole,
                f"transistor run locked at {fmt(figs['tr_f_ghz']) if 'tr_f_ghz' in figs else '?'} GHz, every "
                "analog block on transistors, 10 fF on out (bench loop, row power)" if whole is not None else
                "the transistor run printed no power_mw"))
    return out


def power_table(spec, vdd, run, corner="typ"):
    rows = power_rows(spec, vdd, corner)
    lines = [f"Typical corner ({vdd:g} V, 25 C), from {run}; power = supply current x vdd. Block figures come from "
             "the block decks that bench loop ran at the transistor run's settings, each on its own supply; the "
             "whole-IP figure is the transistor run's mean over its window.", "",
             "| block | power | where the figure comes from |", "|---|---|---|"]
    added = 0.0
    for block, mw, where in rows[:-1]:
        lines.append(f"| {block} | {power_text(mw)} | {where} |")
        added += mw or 0.0
    block, whole, where = rows[-1]
    lines.append(f"| sum of the blocks above that have a figure | {added:.3g} mW | |")
    lines.append(f"| {block} | {power_text(whole)} | {where} |")
    return lines


def power_text(mw):
    if mw is None:
        return "not measured"
    return f"{mw * 1000:.3g} uW" if abs(mw) < 0.01 else f"{mw:.3g} mW"


def fill_head(head_text, spec, rows, corners, vdd, values, pending, name, run, out):
    lines = []
    plots = Path(out).parent / "plots"
    for line in head_text.splitlines():
        m = _MARKER.match(line.strip())
        if not m:
            lines.append(line)
            continue
        indent = line[:len(line) - len(line.lstrip())]
        kind, arg = m[1], m[2].strip()
        if kind == "power":
            typ = corners[0]
            if typ not in vdd:
                raise DocError(f"corner {typ} has no vdd")
            lines += power_table(spec, vdd[typ], run, typ)
        elif kind == "area":
            lines.append(area_line(spec, rows, values, pending, name))
        elif kind == "figure":
            parts = arg.split()
            if not parts or "." not in parts[0]:
                raise DocError(f"marker {line.strip()!r}: give BENCH.NAME [UNIT]")
            lines.append(indent + figure_line(spec, corners, parts[0], " ".join(parts[1:]), run))
        elif kind == "plot":
            file, _, caption = (s.strip() for s in arg.partition("|"))
            if not file or not caption:
                raise DocError(f"marker {line.strip()!r}: give FILE | CAPTION")
            if (plots / file).exists():
                lines.append(f"- {caption}: ![{Path(file).stem}](plots/{file})")
            else:
                lines.append(f"- {caption}: not made yet (plots/{file} did not exist when this file was written)")
        else:
            raise DocError(f"unknown marker {line.strip()!r}")
    return lines


# document
def write(spec, run, out, config=CONFIG, root=ROOT, head=HEAD, pending_path=PENDING):
    rows, corners, vdd, name = load_rows(config, root)
    values = read_values(Path(spec) / "values.csv", rows, corners)
    pending = read_pending(pending_path)
    command = f"python3 -m tilehop.doc.datasheet --spec {spec} --run \"{run}\" --out {out}"
    top = [f"Generated by tilehop/doc/datasheet.py, do not edit by hand (edit doc/datasheet-head.md or the generator): "
           f"`{command}`", ""]
    body = fill_head(Path(head).read_text(), spec, rows, corners, vdd, values, pending, name, run, out)
    legend = ["", "## Figures against the limits", "",
              f"Generated from the sign-off's values (values.csv) of {run}. Margin: what the figure leaves against "
              "its limit, in the row's unit (negative: missed); share of limit: the margin over the limit's size, "
              "where the unit is not already a share, a log unit or a count. Source: \"schematic\" is every device "
              "of the blocks named in the row's text as a BSIM-CMG transistor, 0.15 fF of wire a net; \"model\" the "
              "sampled loop model with parameters from the transistor block benches of the same corner; "
              "\"settling form\" transistor PFD, charge pump, filter, bias and DAC with the ring and dividers fitted "
              "to the ring bench of the corner; \"doubled-wire view\" the ring's and prescaler's local nets at "
              "0.30 fF; \"estimate\" the random-jitter estimate from the ring's impulse sensitivity function and each "
              "source's .noise density through the model's loop; \"RTL\" the control logic in Icarus; \"routed "
              "logic\" the control logic through the kit's OpenROAD flow, timed with the flow's parasitics. No analog "
              "block is drawn: no analog figure is from a layout.", "",
              "### Rows of the specification", ""]
    legend += table(rows, values, pending, name, run, "specification")
    legend += ["", "### Rows of the project (design review and the doubled-wire view)", ""]
    legend += table(rows, values, pending, name, run, "project")
    legend += ["", "### What each row measures", ""] + about_table(rows, corners)
    legend += ["", "## Open items", "",
               "Every entry of the pending list (signoff/pending) as it stood when this file was written: rows not met "
               "or not measured, and parts not built.", ""]
    legend += [f"- **{key}**: {reason}" for key, reason in pending]
    Path(out).write_text("\n".join(top + body + legend) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--spec", required=True, help="the sign-off's spec folder (build/signoff/tilehop/spec)")
    parser.add_argument("--run", required=True, help="the run's name for the document (command, commit, date)")
    parser.add_argument("--out", default="doc/datasheet.md")
    args = parser.parse_args(argv)
    try:
        write(args.spec, args.run, args.out)
    except (DocError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
