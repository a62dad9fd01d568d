"""tilehop.sim.fold: identical units fold into one instance of multiplicity m, and nothing else does."""
import subprocess

import pytest

from tilehop.sim import fold, spice

UNITS = """* four units of a current source, each with its own source resistor, and one that differs
.subckt src out g vdd vss
N0 out g s0 vss nmos_slvt nfin=1
R0 s0 vss {50000*rscale}
N1 out g s1 vss nmos_slvt nfin=1
R1 s1 vss {50000*rscale}
N2 out g s2 vss nmos_slvt nfin=1
R2 s2 vss {50000*rscale}
N3 out g s3 vss nmos_slvt nfin=1
+ m=2
R3 s3 vss {50000*rscale}
N4 out g s4 vss nmos_slvt nfin=2
R4 s4 vss {50000*rscale}
.ends src
"""


def lines_of(text, name):
    body = text[text.index(f".subckt {name}"):]
    return [l for l in body[:body.index(".ends")].splitlines()[1:]]


def test_identical_units_fold_into_one_with_m():
    text, counts = fold.fold(UNITS)
    body = lines_of(text, "src")
    # units 0..2 fold (k = 3); unit 3 carries m=2 already, unit 4 two fins: both stay as they are
    assert "N0 out g s0 vss nmos_slvt nfin=1 m=3" in body
    assert "R0 s0 vss {50000*rscale} m=3" in body
    assert "N3 out g s3 vss nmos_slvt nfin=1 m=2" in body
    assert "N4 out g s4 vss nmos_slvt nfin=2" in body
    assert not any(l.startswith(("N1", "N2", "R1", "R2")) for l in body)
    assert counts["src"] == (10, 6)


def test_an_existing_multiplicity_is_multiplied():
    text, _ = fold.fold(UNITS.replace("nfin=2", "nfin=1\n+ m=2"))
    body = lines_of(text, "src")
    assert "N3 out g s3 vss nmos_slvt nfin=1 m={(2)*2}" in body
    assert not any(l.startswith("N4") for l in body)


def test_drawn_units_do_not_fold():
    drawn = UNITS.replace("nfin=1\nR1", "nfin=1 delvtrand=0.013\nR1").replace("nfin=1\nR2", "nfin=1 delvtrand=-0.004\nR2")
    text, _ = fold.fold(drawn)
    body = lines_of(text, "src")
    assert "N0 out g s0 vss nmos_slvt nfin=1" in body   # alone now: 1 and 2 carry their draws
    assert any(l.startswith("N1") for l in body) and any(l.startswith("N2") for l in body)


def test_ports_and_shared_nets_never_fold_and_a_probed_node_stays():
    # two inverters on different nets: same shape, other outside nets
    inv = ".subckt two a b y z vdd vss\nN0 y a vss vss nmos_lvt nfin=1\nN1 z b vss vss nmos_lvt nfin=1\n.ends two\n"
    assert lines_of(fold.fold(inv)[0], "two") == ["N0 y a vss vss nmos_lvt nfin=1", "N1 z b vss vss nmos_lvt nfin=1"]
    # a node that the deck reads keeps its unit whole
    text, _ = fold.fold(UNITS, ".ic v(x1.s1)=0.1")
    body = lines_of(text, "src")
    assert any(l.startswith("N1") for l in body) and "N0 out g s0 vss nmos_slvt nfin=1 m=2" in body


def test_a_device_the_deck_reads_is_kept():
    text, _ = fold.fold(UNITS, "let c = @n.x1.n2[gm]")
    body = lines_of(text, "src")
    assert any(l.startswith("N2 ") for l in body)


def test_garbled_netlists_fail():
    with pytest.raises(fold.FoldError):
        fold.fold(".subckt a x y\nR0 x y 1k\n")            # no .ends
    with pytest.raises(fold.FoldError):
        fold.fold("+ R0 x y 1k\n")                          # a continuation with nothing before it
    # a line it does not read leaves its subcircuit as it was
    same = ".subckt a x y\n.param p=1\nR0 x y 1k\nR1 x y 1k\n.ends a\n"
    assert lines_of(fold.fold(same)[0], "a") == [".param p=1", "R0 x y 1k", "R1 x y 1k"]
    braces = ".subckt b x y\nR0 x y {1k\nR1 x y 1k\n.ends b\n"
    assert lines_of(fold.fold(braces)[0], "b") == ["R0 x y {1k", "R1 x y 1k"]


def test_the_project_cells_fold_where_units_are():
    _, counts = fold.fold(spice.netlist_text())
    assert counts["bias"][1] < counts["bias"][0] / 4
    assert counts["dac"][1] < counts["dac"][0] / 2
    assert counts["counter"][0] == counts["counter"][1]     # logic: no two gates on the same nets


def test_folded_dac_deck_gives_the_units_currents(tmp_path):
    found = {}
    for folded in (True, False):
        folder = tmp_path / ("f" if folded else "u")
        path = spice.prepare(spice.ROOT / "benches" / "dac.sp", folder, "typ", fold=folded)
        out = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=600)
        assert "deck finished" in out.stdout + out.stderr
        found[folded] = spice.values(out.stdout)
    for name in ("idac_ua", "ir_ua", "idd_ua", "v_idac"):
        # the option rshunt's leak on the nodes that folding removes: about 4e-5 (module text)
        assert found[True][name] == pytest.approx(found[False][name], rel=2e-4), name
    assert "m=12" in (tmp_path / "f" / "cells.spice").read_text()
    assert "m=12" not in (tmp_path / "u" / "cells.spice").read_text()
