"""Writes doc/wire2.md: every row and review figure of the doubled-wire view beside the same figure at the standard
wire estimate, at every corner, with the margin each leaves.
"""
import argparse
import re
import sys
import tomllib
from pathlib import Path

from tilehop.bench.divider import TRIED
from tilehop.sim.spice import CONFIG, LIMITS

CORNERS = ("typ", "slow", "fast")
_LINE = re.compile(r"^([A-Za-z_]\w*) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|nan|inf|-inf)\s*$", re.M)

# (what, figure at 0.15 fF, figure at 0.30 fF, row whose limit applies (None: a review figure), unit)
FIGURES = [
    ("range_low", "blocks.f_low_ghz", "wire2.f_low_ghz", "range_low", "GHz"),
    ("range_high", "blocks.f_high_ghz", "wire2.f_high_ghz", "range_high", "GHz"),
    ("band_overlap", "blocks.overlap_pct", "wire2.overlap_pct", "band_overlap", "%"),
    ("supply_jitter", "blocks.supply_jitter_pp_ps", "wire2.supply_jitter_pp_ps", "supply_jitter", "ps"),
    ("divider_margin (R6)", "divider.div_margin_pct", "divider.div_margin_wire2_pct", "divider_margin", "%"),
    ("divider_low_margin (L35)", "divider.div_low_margin_pct", "divider.div_low_margin_wire2_pct", "divider_low_margin",
     "%"),
    ("hop_settle (model)", "model.hop_settle_ns", "model.wire2_hop_settle_ns", "hop_settle", "ns"),
    ("lock from the preset (model, 5.0 GHz)", "model.model_lock_ppm", "model.wire2_model_lock_ppm", "lock_wire2", "ppm"),
    ("transistor_count", "loop.tr_count_err", "wire2.tr_count_err", "transistor_count", "cycles"),
    ("transistor_correction", "loop.tr_correction_pct", "wire2.tr_correction_pct", "transistor_correction", "%"),
    ("crossover at 4.5 GHz (model)", "model.fc_mhz", "model.wire2_fc_mhz", None, "MHz"),
    ("phase margin at 4.5 GHz (model)", "model.pm_deg", "model.wire2_pm_deg", None, "deg"),
    ("ring's highest reachable frequency", "divider.f_ring_max_ghz", "divider.f_ring_max_wire2_ghz", None, "GHz"),
    ("ring gain per DAC ampere, hop band", "model.model_ki_dac_ghz_per_ma", "model.wire2_model_ki_dac_ghz_per_ma", None,
     "GHz/mA"),
    ("ld to the ring's frequency step", "model.model_ld_to_freq_ps", "model.wire2_model_ld_to_freq_ps", None, "ps"),
    ("supply gain Kvdd at 6 GHz", "blocks.kvdd_ghz_per_v", "wire2.kvdd_ghz_per_v", None, "GHz/V"),
    ("vctrl for 6 GHz in the supply deck", "blocks.supply_vctrl_v", "wire2.supply_vctrl_v", None, "V"),
    ("calibrated trim (model)", "model.hop_trim", "model.wire2_hop_trim", None, ""),
]
TRANSISTOR = ("tr_count_err", "tr_correction_pct")   # the figures that the make target gives at slow and fast


class DocError(ValueError):
    """A figure or a limit that the table needs is missing or cannot be read."""


def figures_of(text):
    """Every `name = number` line of a bench's output, the last of each name winning. A value that is not a number
    raises DocError."""
    found = {m[1]: float(m[2]) for m in _LINE.finditer(text)}
    for line in text.splitlines():
        m = re.match(r"^([A-Za-z_]\w*) = (.*)$", line)
        if m and m[1] not in found:
            raise DocError(f"unreadable figure line: {line!r}")
    return found


def limits():
    """{row: (kind, value)} with kind 'min' or 'max', from the project's configuration and the file it includes."""
    rows = tomllib.loads(LIMITS.read_text()).get("spec", []) + tomllib.loads(CONFIG.read_text()).get("spec", [])
    out = {}
    for row in rows:
        for kind in ("min", "max"):
            if kind in row:
                out[row["name"]] = (kind, float(row[kind]))
    return out


def margin(value, limit):
    """What the figure leaves against its limit, in the figure's unit: positive where met."""
    kind, bound = limit
    if kind == "min":
        return value - bound
    if kind == "max":
        return bound - value
    raise DocError(f"unknown limit kind {kind!r}")


def read_runs(spec, transistor=None):
    """{(bench, corner): figures} from the sign-off's run folders, with the transistor outputs {corner: text} added
    to bench wire2's."""
    runs = {}
    for bench in ("blocks", "loop", "divider", "wire2", "model"):
        for corner in CORNERS:
            log = Path(spec) / bench / corner / "command.log"
            if not log.exists():
                raise DocError(f"no output of bench {bench} at {corner}: {log}")
            runs[(bench, corner)] = figures_of(log.read_text())
    for corner, text in (transistor or {}).items():
        found = figures_of(text)
        missing = [name for name in TRANSISTOR if name not in found]
        if missing:
            raise DocError(f"the view's transistor run at {corner} printed no {', '.join(missing)}")
        runs[("wire2", corner)].update({name: found[name] for name in TRANSISTOR})
    return runs


def value(runs, figure, corner):
    bench, name = figure.split(".")
    return runs[(bench, corner)].get(name)


def fmt(x):
    if x is None:
        return "not run"
    return f"{x:.4g}"


def table(runs, lims):
    """The table's lines: one row a figure and corner."""
    lines = ["| figure | corner | limit | at 0.15 fF | margin | at 0.30 fF | margin | moved |",
             "|---|---|---|---|---|---|---|---|"]
    for what, std, w2, row, unit in FIGURES:
        for corner in CORNERS:
            a, b = value(runs, std, corner), value(runs, w2, corner)
            if a is None:
                if std.startswith("loop.tr_") and corner != "typ" and b is None:
                    continue
                raise DocError(f"{std} missing at {corner}")
            if b is None and not (w2.startswith("wire2.tr_") and corner != "typ"):
                raise DocError(f"{w2} missing at {corner}")
            lim = lims.get(row) if row else None
            if row and lim is None:
                raise DocError(f"row {row} has no limit")
            limit_text = f"{'>=' if lim[0] == 'min' else '<='} {lim[1]:g} {unit}" if lim else "(review figure)"
            ma = fmt(margin(a, lim)) if lim else ""
            mb = fmt(margin(b, lim)) if lim and b is not None else ""
            moved = f"{(b - a):+.3g} {unit}" if b is not None else ""
            lines.append(f"| {what} | {corner} | {limit_text} | {fmt(a)} {unit} | {ma} | {fmt(b)} {unit} | {mb} | "
                         f"{moved} |")
    return lines


def change_pct(runs, std, w2, corner):
    """The doubled-wire figure against the standard one, in percent (None where either is missing)."""
    a, b = value(runs, std, corner), value(runs, w2, corner)
    if a is None or b is None or a == 0:
        return None
    return (b / a - 1) * 100


def reading(runs):
    """The short reading: what moved, by how much (from the table's own values), and why."""
    def moved(std, w2):
        vals = [change_pct(runs, std, w2, c) for c in CORNERS]
        return " / ".join("n/a" if v is None else f"{v:+.2f} %" for v in vals)

    def delta(std, w2, unit, digits=3):
        out = []
        for c in CORNERS:
            a, b = value(runs, std, c), value(runs, w2, c)
            out.append("n/a" if a is None or b is None else f"{b - a:+.{digits}g} {unit}")
        return " / ".join(out)

    return ["## Reading", "",
            "Figures at typ / slow / fast, the doubled-wire view against the standard wire estimate.", "",
            f"- The ring's frequency: range_high moves {moved('blocks.f_high_ghz', 'wire2.f_high_ghz')}, range_low "
            f"{moved('blocks.f_low_ghz', 'wire2.f_low_ghz')}, the highest reachable frequency (band 15, DAC at full "
            f"code) {moved('divider.f_ring_max_ghz', 'divider.f_ring_max_wire2_ghz')}. Each stage node of the ring "
            "carries its band bank and 270 fF of fixed capacitance (the ring cell), so the few tenths of a "
            "femtofarad that the doubled estimate adds per stage are a fraction of a percent of its load; the "
            "overlap of adjacent bands moves with both of their ends and keeps its margin.",
            f"- Its gain: the Hz per ampere of the DAC's step in the hop band moves "
            f"{moved('model.model_ki_dac_ghz_per_ma', 'model.wire2_model_ki_dac_ghz_per_ma')}, and with Kvco so does the "
            f"model's crossover at 4.5 GHz ({moved('model.fc_mhz', 'model.wire2_fc_mhz')}; phase margin "
            f"{delta('model.pm_deg', 'model.wire2_pm_deg', 'deg')}); the model's hop settling moves "
            f"{delta('model.hop_settle_ns', 'model.wire2_hop_settle_ns', 'ns')} and the calibrated trim "
            f"{delta('model.hop_trim', 'model.wire2_hop_trim', 'codes', 2)}" + trim_note(runs) + ". The delay from ld to the ring's frequency "
            f"step moves {delta('model.model_ld_to_freq_ps', 'model.wire2_model_ld_to_freq_ps', 'ps')}.",
            f"- The divider's margin: {delta('divider.div_margin_pct', 'divider.div_margin_wire2_pct', 'points', 2)} "
            + (f"(the figure is the largest of the tried margins, {' and '.join(str(m) for m in TRIED)} %, so a move "
               "between them does not show). " if len(TRIED) > 1 else
               f"(the bench tries the {TRIED[0]} % point alone, so a move above it does not show). ")
            + "The prescaler's own nets are small (a few femtofarads of gate each), so the doubled wire loads them by "
            "several percent, while the ring's highest frequency, the divider's input, falls by the amount above.",
            f"- The supply sensitivity: Kvdd moves {delta('blocks.kvdd_ghz_per_v', 'wire2.kvdd_ghz_per_v', 'GHz/V')}"
            f" and supply_jitter {delta('blocks.supply_jitter_pp_ps', 'wire2.supply_jitter_pp_ps', 'ps')}: the "
            "supply's paths into the ring are its summing node's mirror and rail source, band switches, DAC and "
            "bias cell (the ring's supply paths), whose nets the view loads little. "
            + together(runs, "blocks.supply_jitter_pp_ps", "wire2.supply_jitter_pp_ps", 12.0),
            "- The transistor run started in lock (typ in the sign-off; slow and fast from make wire2-transistor "
            "where given): count error "
            f"{delta('loop.tr_count_err', 'wire2.tr_count_err', 'cycles', 2)}, correction "
            f"{delta('loop.tr_correction_pct', 'wire2.tr_correction_pct', 'points', 3)}.", ""]


def trim_note(runs):
    """Where calibration lands on another trim code in the view, the hop settling follows the code, not the wire."""
    apart = [c for c in CORNERS if value(runs, "model.hop_trim", c) != value(runs, "model.wire2_hop_trim", c)]
    if not apart:
        return ""
    return (f" (at {', '.join(apart)} calibration lands one code or more apart, and the settling moves with the step "
            "error left at that code, about 3 % of the step a code, rather than with the wire)")


def together(runs, std, w2, bound):
    """Whether a max row's two views meet or miss together at every corner, said plainly."""
    apart = []
    for c in CORNERS:
        a, b = value(runs, std, c), value(runs, w2, c)
        if a is not None and b is not None and (a <= bound) != (b <= bound):
            apart.append(c)
    return ("The two views meet or miss the row together at every corner." if not apart else
            f"The two views differ on the row at {', '.join(apart)}.")


def write(spec, run_name, transistor_files, out):
    transistor = {corner: Path(path).read_text() for corner, path in transistor_files.items()}
    runs = read_runs(spec, transistor)
    lines = table(runs, limits())
    not_run = [c for c in CORNERS if c != "typ" and c not in transistor]
    head = ["# The doubled-wire view beside the standard wire estimate",
            "",
            "Generated by `python3 -m tilehop.doc.wire2` (tilehop/doc/wire2.py) from the figures that the benches printed"
            f" in {run_name}; do not edit by hand. Schematic figures unless marked model. Margin: what the figure "
            "leaves against its row's limit, in its unit (negative: missed).",
            "",
            "The view: every local net of the ring and of the prescaler, and osc and div2 between them and their "
            "neighbours in the analog top, carries 0.30 fF of wire in place of 0.15 fF; every other net keeps 0.15 fF "
            "(the decks' parameter wire_rp). The doubled-wire figures come from bench wire2, bench divider and the "
            "model's doubled-wire part of bench model (its figures named wire2_*); the standard ones from benches "
            "blocks, loop and divider of the same run.",
            ""]
    if not_run:
        head += [f"The view's transistor run at {' and '.join(not_run)} was not run for this table (it is `make "
                 "wire2-transistor`, outside the sign-off); those cells say so.", ""]
    for corner, path in transistor_files.items():
        head += [f"The view's transistor run at {corner}: from {path} (make wire2-transistor, not the run named above; "
                 "its date and commit are in the doubled-wire view's transistor run).", ""]
    Path(out).write_text("\n".join(head + lines + [""] + reading(runs)) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--spec", required=True, help="the sign-off's spec folder (build/signoff/tilehop/spec)")
    parser.add_argument("--run", required=True, help="the run's name for the document (command, commit, date)")
    parser.add_argument("--transistor", action="append", default=[], metavar="CORNER=FILE")
    parser.add_argument("--out", default="doc/wire2.md")
    args = parser.parse_args(argv)
    files = {}
    for item in args.transistor:
        corner, _, path = item.partition("=")
        if corner not in CORNERS or not path:
            parser.error(f"--transistor {item!r}: give CORNER=FILE with CORNER one of {', '.join(CORNERS)}")
        files[corner] = path
    try:
        write(args.spec, args.run, files, args.out)
    except (DocError, OSError) as error:
        print(f"wire2doc: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
