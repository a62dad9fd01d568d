"""What the cell generators share (tilehop.cellgen.dac, tilehop.cellgen.bias): a cell's lines with each device under its
reason, its local nets, the writer of the generated file, and two checks of a generated netlist."""
import sys
import textwrap
from pathlib import Path


class Cell:
    """A generated cell's lines (each device, resistor and capacitor under its reason, if it has one) and its local
    nets; value_text writes a resistor's value (the DAC writes plain ohms, the bias cell k and meg)."""

    def __init__(self, value_text=lambda value: f"{value:g}"):
        self.lines, self.nets, self.value_text = [], [], value_text

    def why(self, text):
        if not text:
            return
        # narrower lines where the widest would leave a last word or two alone
        for width in range(114, 80, -4):
            lines = textwrap.wrap(text, width)
            if len(lines) == 1 or len(lines[-1]) >= 20:
                break
        self.lines += [f"* {line}" for line in lines]

    def dev(self, why, name, d, g, s, model, nfin):
        body = "vss" if model.startswith("nmos") else "vdd"
        self.why(why)
        self.lines.append(f"N{name} {d} {g} {s} {body} {model} nfin={nfin}")

    def res(self, why, name, a, b, value):
        self.why(why)
        self.lines.append(f"R{name} {a} {b} {{{self.value_text(value)}*rscale}}")

    def cap(self, why, name, a, b, value):
        self.why(why)
        self.lines.append(f"C{name} {a} {b} {{{value * 1e15:g}f*cscale}}")

    def net(self, *names):
        self.nets += [n for n in names if n not in self.nets]

    def note(self, label):
        """A group's label, after a blank line."""
        self.lines += ["", f"* {label}"]


def unscaled_passives(lines):
    """The designed resistors and capacitors of a cell's lines that are not written {VALUE*rscale} or {VALUE*cscale}
    (wire capacitors, Cw_, are not scaled)."""
    return [line for line in lines if (line.startswith("R") and not line.endswith("*rscale}")) or
            (line.startswith("C") and not line.startswith("Cw_") and not line.endswith("*cscale}"))]


def unreasoned(lines):
    """The devices, designed resistors and capacitors that lack a reason: the first of every size in the cell (kind,
    model and fins, or value) must sit under a comment of more than ten characters; the later ones of that size are
    units of a set whose reason stands at its first."""
    missing, seen = [], set()
    for k, line in enumerate(lines):
        if not (line[:1] in ("N", "R") or (line.startswith("C") and not line.startswith("Cw_"))):
            continue
        fields = line.split()
        size = (line[0], *fields[5:]) if line[0] == "N" else (line[0], fields[-1])
        if size not in seen and not (k and lines[k - 1].startswith("* ") and len(lines[k - 1]) > 10):
            missing.append(line)
        seen.add(size)
    return missing


def count(text):
    """Transistors of a netlist text: the instance lines that start with N."""
    return sum(line.startswith("N") for line in text.splitlines())


def write(build_cell, default, argv=None):
    """Write a generated cell to default (or, with a path argument, a copy of it there for trials)."""
    argv = sys.argv[1:] if argv is None else argv
    out = Path(argv[0]) if argv else default
    text = build_cell()
    out.write_text(text)
    print(f"{out}: {count(text)} transistors")


