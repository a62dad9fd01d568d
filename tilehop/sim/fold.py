"""Fold identical units of the cells' netlist into one instance of multiplicity m, for the decks without mismatch.

The fold is exact by symmetry except through the option rshunt and the solver's time steps, which moved a static
figure by about 1e-4 and the supply ripple's TIE by up to 3 % (by hand, 2026-12-23).
"""
import re
import sys
from collections import defaultdict
from pathlib import Path

# A private node touches at most this many elements. A unit's inner nodes touch two to four, and a net that units
# share touches many more.
PRIVATE_DEGREE = 4
FOLDABLE = {"n": 4, "r": 2, "c": 2}
GROUND = {"0", "gnd", "gnd!"}
_HIER = re.compile(r"\b[vi]\s*\(\s*([^)\s,]+)", re.I)
_DEVICE = re.compile(r"@[a-z]\.([\w.]+)\[", re.I)


class FoldError(ValueError):
    """The netlist could not be read."""


def _tokens(line):
    """Split a netlist line into tokens, keeping {expressions} and quoted strings whole."""
    tokens, depth, word = [], 0, ""
    for ch in line:
        if ch in "{(":
            depth += 1
        elif ch in "})":
            depth -= 1
        if ch.isspace() and depth == 0:
            if word:
                tokens.append(word)
            word = ""
        else:
            word += ch
    if word:
        tokens.append(word)
    if depth != 0:
        raise FoldError(f"unbalanced braces: {line}")
    return tokens


def logical_lines(text):
    """The netlist's lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(" $ ")[0].split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise FoldError("a continuation line opens the netlist")
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line.strip())
    return lines


class Element:
    def __init__(self, line):
        self.line = line
        self.tokens = _tokens(line)
        self.kind = self.tokens[0][0].lower()
        n = FOLDABLE.get(self.kind)
        self.m = "1"
        self.foldable = n is not None and len(self.tokens) > n + 1 and not any("=" in t for t in self.tokens[1:n + 2])
        if self.foldable:
            self.nodes = [t.lower() for t in self.tokens[1:n + 1]]
            rest = self.tokens[n + 1:]
            kept = []
            for t in rest:
                if t.lower().startswith("m="):
                    self.m = t[2:]
                else:
                    kept.append(t)
            self.rest = kept
        else:
            # Every token that is not a parameter is taken as a node. A token wrongly taken only keeps a unit from
            # folding.
            self.nodes = [t.lower() for t in self.tokens[1:] if "=" not in t]

    def text(self, mult=1):
        if mult == 1 and self.m == "1":
            return self.line
        m = self.m
        if mult != 1:
            m = str(mult) if m == "1" else f"{{({m.strip('{}')})*{mult}}}"
        return " ".join([self.tokens[0], *self.tokens[1:len(self.nodes) + 1], *self.rest, f"m={m}"])


def fold_subckt(ports, body, protected, named=()):
    """Fold one subcircuit's element lines; returns the new lines and the (before, after) element counts."""
    elements = [Element(line) for line in body]
    for e in elements:
        if e.tokens[0].lower() in named:    # a device the deck reads (@c.xlf.c1[capacitance]) is kept as it is
            e.foldable = False
    degree = defaultdict(set)
    fixed = set(GROUND) | set(ports)
    for i, e in enumerate(elements):
        for node in e.nodes:
            degree[node].add(i)
            if not e.foldable:
                fixed.add(node)
    private = {n for n, users in degree.items()
               if n not in fixed and n not in protected and len(users) <= PRIVATE_DEGREE}
    # units: elements joined through private nodes
    parent = list(range(len(elements)))

    def find(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    for node in private:
        users = sorted(degree[node])
        for j in users[1:]:
            parent[find(j)] = find(users[0])
    units = defaultdict(list)
    for i, e in enumerate(elements):
        if e.foldable:
            units[find(i)].append(i)
    # a unit's signature: its elements' texts with the private nodes renamed in order of appearance
    by_sig = defaultdict(list)
    for root, members in units.items():
        names = {}
        texts = []
        for i in members:
            e = elements[i]
            nodes = [names.setdefault(n, f"#{len(names)}") if n in private else n for n in e.nodes]
            texts.append(" ".join([e.kind, *nodes, *e.rest, "m=" + e.m]))
        by_sig["\n".join(texts)].append(members)
    keep = {}
    drop = set()
    for groups in by_sig.values():
        for i in groups[0]:
            keep[i] = len(groups)
        for members in groups[1:]:
            drop.update(members)
    out = [e.text(keep.get(i, 1)) for i, e in enumerate(elements) if i not in drop]
    return out, (len(elements), len(out))


def fold(text, deck_text=""):
    """(text, {subcircuit: (elements before, after)}) of the netlist with identical units folded. Devices that
    deck_text reads are kept as they are, and nodes it reads stay in the netlist."""
    protected = {ref.split(".")[-1].lower() for ref in _HIER.findall(deck_text) if "." in ref}
    named = {ref.split(".")[-1].lower() for ref in _DEVICE.findall(deck_text)}
    lines = logical_lines(text)
    out = ["* cells folded by tilehop.sim.fold: identical units as one instance of multiplicity m (a deck without "
           "mismatch)"]
    counts = {}
    i = 0
    while i < len(lines):
        line = lines[i]
        if not line.lower().startswith(".subckt"):
            out.append(line)
            i += 1
            continue
        head = _tokens(line)
        name = head[1].lower()
        ports = [t.lower() for t in head[2:] if "=" not in t and t.lower() != "params:"]
        body = []
        i += 1
        while i < len(lines) and not lines[i].lower().startswith(".ends"):
            body.append(lines[i])
            i += 1
        if i == len(lines):
            raise FoldError(f"{name}: no .ends")
        try:
            if any(line.startswith(".") for line in body):
                raise FoldError(f"{name}: a dot line inside the subcircuit")   # a nested .subckt, a .param
            folded, counts[name] = fold_subckt(ports, body, protected, named)
        except FoldError:
            folded, counts[name] = body, (len(body), len(body))
        out += [line, *folded, lines[i]]
        i += 1
    return "\n".join(out) + "\n", counts


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    cells = sorted((Path(__file__).resolve().parents[2] / "cells").glob("*.sp"))
    text = open(argv[0]).read() if argv else "\n".join(p.read_text() for p in cells)
    _, counts = fold(text)
    for name, (before, after) in counts.items():
        print(f"{name:16s} {before:5d} -> {after:5d}")
    print(f"{'all':16s} {sum(b for b, _ in counts.values()):5d} -> {sum(a for _, a in counts.values()):5d}")


if __name__ == "__main__":
    main()
