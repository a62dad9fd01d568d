"""The DAC generator: the cell it writes is the one in cells/, its devices are unique, commented and unit-built."""
import re
from collections import Counter

import pytest

from tilehop.cellgen import dac
from tilehop.cellgen.units import count, unreasoned, unscaled_passives

TEXT = dac.build()
LINES = TEXT.splitlines()
DEVICES = [line.split() for line in LINES if line.startswith("N")]


def by_prefix(prefix):
    """Device lines whose name (after N) matches prefix followed by u<digit>: the unit devices of one cell."""
    return [d for d in DEVICES if re.fullmatch(rf"N{prefix}u\d+", d[0])]


def test_cell_file_is_generated():
    assert (dac.OUT.read_text() == TEXT), "cells/dac.sp differs from the generator: run python3 -m tilehop.cellgen.dac"


def test_names_unique_and_commented():
    names = [d[0] for d in DEVICES] + [line.split()[0] for line in LINES if line[:1] in ("R", "C")]
    assert len(names) == len(set(names))
    assert [line for line in unreasoned(LINES) if line[0] == "N" or line.startswith(("Rf", "Cf"))] == []


def test_wire_on_every_local_net():
    ports = set(LINES[[k for k, l in enumerate(LINES) if l.startswith(".subckt")][0]].split()[2:-2])
    nets = {n for d in DEVICES for n in d[1:4]} - ports - {"vss", "vdd"}
    wired = {line.split()[1] for line in LINES if line.startswith("Cw_")}
    assert nets <= wired, sorted(nets - wired)


def test_designed_passives_scaled():
    assert unscaled_passives(LINES) == []


def test_trim_segmentation_units():
    # seven thermometer cells of eight identical unit devices, binary cells of 4, 2, 1 units
    for k in range(1, 8):
        cell = by_prefix(f"th{k}")
        assert len(cell) == 8 * dac.HALF and {d[-1] for d in cell} == {f"nfin={dac.NF_T // dac.HALF}"}
    for k, w in ((2, 4), (1, 2), (0, 1)):
        assert len(by_prefix(f"t{k}")) == w * dac.HALF
    # the fixed part is 32 units' worth
    fixed = by_prefix("tf")
    assert sum(int(d[-1].split("=")[1]) for d in fixed) == 32 * dac.NF_T


def resistor(name):
    line = next(line for line in LINES if line.startswith(f"R{name} "))
    return float(re.search(r"\{([0-9.e+-]+)\*rscale\}", line)[1])


@pytest.mark.parametrize("pattern", [r"N(nd\d+|tfu\d+|th\du\d+|t\du\d+)", r"N(pd\d+|o\du\d+[a-h])"])
def test_same_current_per_fin_and_drop(pattern):
    """Devices of one mirror carry the same current per fin at the same resistor drop: nfin times R is one value,
    so a device of half the fins with twice the resistor is exactly half a unit (not a quarter more)."""
    products = {round(int(d[-1].split("=")[1]) * resistor(d[0][1:]), 3)
                for d in DEVICES if re.fullmatch(pattern, d[0])}
    assert len(products) == 1, products


def test_reference_and_gain_units():
    # the reference diode and the gain stage: separate equal units on ir's gate line, each with its own resistor of
    # one value; no band law (no band bit reaches the cell) and no shared triode device
    ref = [d for d in DEVICES if re.fullmatch(r"Nr\d+", d[0])]
    gain = by_prefix("g")
    assert len(ref) == dac.K_REF and len(gain) == dac.F_GAIN
    assert {d[2] for d in ref} == {"ir"} and {d[2] for d in gain} == {"irf"}
    assert {(d[5], d[6]) for d in ref + gain} == {(dac.PMOS_B, f"nfin={dac.NF_B}")}
    # each unit a self-cascode: a drain-side slvt device on the unit's gate between the unit and ir or nb
    upper = {d[0]: d for d in DEVICES if re.fullmatch(r"N(r|gu)\d+c", d[0])}
    assert len(upper) == len(ref) + len(gain)
    for d in ref + gain:
        top = upper[f"{d[0]}c"]
        assert top[3] == d[1] == f"{d[0][1:]}_m" and top[2] == d[2]
        assert top[1] == ("ir" if d in ref else "nb") and top[5:] == ["pmos_slvt", f"nfin={dac.NF_BC}"]
    values = Counter(line.split()[-1] for line in LINES if re.match(r"R(r\d+|gu\d+) ", line))
    assert len(values) == 1 and sum(values.values()) == dac.K_REF + dac.F_GAIN
    ports = LINES[[k for k, l in enumerate(LINES) if l.startswith(".subckt")][0]].split()[2:]
    assert "ir" in ports and not any(re.fullmatch(r"b\d", n) for n in ports)


def test_trim_drain_sides_at_one_density():
    """The nb diode's units and every trim cell's units sit under one drain-side slvt device on nb, of NF_TC fins a
    unit fin, so that every unit of the trim ratio sees the same drain voltage."""
    cells = {"nb_d": "Nndc", "tf_d": "Ntfwc", **{f"th{k}_d": f"Nth{k}wc" for k in range(1, 8)},
             **{f"t{k}_d": f"Nt{k}wc" for k in range(3)}}
    tops = {d[0]: d for d in DEVICES if d[0] in cells.values()}
    assert len(tops) == len(cells)
    for cell, name in cells.items():
        units = [d for d in DEVICES if d[1] == cell and d[0] != name]
        fins = sum(int(d[-1].split("=")[1]) for d in units)
        top = tops[name]
        assert units and top[2] == "nb" and top[3] == cell and top[5] == "nmos_slvt"
        assert int(top[6].split("=")[1]) == dac.NF_TC * fins, name
    assert [d for d in DEVICES if d[0] == "Nndc"][0][1] == "nb"


def test_output_units_identical():
    units = [d for d in DEVICES if re.fullmatch(r"No\du\d+[a-h]", d[0])]
    assert len(units) == 15 * dac.N_SUB
    assert {(d[2], d[4], d[5], d[6]) for d in units} == {("pt", "vdd", "pmos_lvt", f"nfin={dac.NF_O}")}
    per_bit = Counter(d[0][2] for d in units)
    assert per_bit == {str(k): (1 << k) * dac.N_SUB for k in range(4)}


def test_no_multiplier():
    assert not any(re.search(r"\bm\s*=", line) for line in LINES if line.startswith("N"))


def test_count_and_main(tmp_path):
    path = tmp_path / "dac.sp"
    dac.main([str(path)])
    assert count(path.read_text()) == len(DEVICES)
    with pytest.raises(FileNotFoundError):
        dac.main([str(tmp_path / "missing" / "dac.sp")])
