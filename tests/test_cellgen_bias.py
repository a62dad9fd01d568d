"""The bias cell's generator: the cell it writes is the one in cells/, its ports are the architecture's, and every
core and output group is made of separate degenerated unit devices."""
import re

import pytest

from tilehop.cellgen import bias
from tilehop.cellgen.units import unreasoned, unscaled_passives

TEXT = bias.build()
LINES = TEXT.splitlines()
DEVICES = [line.split() for line in LINES if line.startswith("N")]


def test_cell_file_is_generated():
    assert bias.OUT.read_text() == TEXT, "cells/bias.sp differs from the generator: run python3 -m tilehop.cellgen.bias"


def test_ports_kept():
    # no DAC output: the multiplying DAC takes its reference from the ring
    assert ".subckt bias pd ibn ib vpre vdd vss params: wire=0.15f" in LINES


def test_names_unique_commented_and_no_multiplier():
    names = [d[0] for d in DEVICES] + [line.split()[0] for line in LINES if line[:1] in ("R", "C")]
    assert len(names) == len(set(names))
    assert unreasoned(LINES) == []
    assert not any(re.search(r"\bm\s*=", line) for line in LINES if line[:1] in "NRC")


def test_designed_passives_scaled():
    assert unscaled_passives(LINES) == []


def test_wire_on_every_local_net():
    ports = {"pd", "ibn", "ib", "vpre", "vdd", "vss"}
    nets = {n for d in DEVICES for n in d[1:4]} - ports
    wired = {line.split()[1] for line in LINES if line.startswith("Cw_")}
    assert nets <= wired, sorted(nets - wired)


def group(prefix):
    """The unit devices of one group: N<prefix>u<k>."""
    return [d for d in DEVICES if re.fullmatch(rf"N{prefix}u\d+", d[0])]


def resistor(name):
    line = next(line for line in LINES if line.startswith(f"R{name} "))
    return float(re.search(r"\{([0-9.]+)k\*rscale\}", line)[1]) * 1e3


def test_every_core_and_output_group_has_eight_units_or_more_with_their_own_resistor():
    for prefix in ("n1", "mp1", "mpx", "n3", "mp2", "na", "nb", "mpa", "mpb", "ibc", "ibr", "inc", "inp"):
        units = group(prefix)
        assert len(units) >= 8, prefix
    for prefix in ("mp1", "mpx", "mp2", "mpa", "mpb", "ibc", "ibr", "inc", "inp"):
        sources = [d[3] for d in group(prefix)]
        assert len(set(sources)) == len(sources), prefix  # each unit its own source node
        for d in group(prefix):
            k = d[0][len(prefix) + 2:]
            assert resistor(f"{prefix}{k}") > 0


def test_degeneration_about_150_mv_and_output_currents():
    # each mirror unit drops DROP at its design current; ib = 16 pairs of 1.25 uA, ibn 8
    for prefix, current in (("mpx", bias.I_C), ("mpb", bias.I_P)):
        for d in group(prefix):
            assert resistor(f"{prefix}{d[0][len(prefix) + 2:]}") * current == pytest.approx(0.15, rel=0.01)
    assert len(group("ibc")) * bias.I_C + len(group("ibr")) * bias.I_P == pytest.approx(20e-6)
    assert len(group("inc")) * bias.I_C + len(group("inp")) * bias.I_P == pytest.approx(10e-6)
