"""Tests of tilehop.study.supply_split: the ring's subcircuit rewritten with one supply a group, the gains from the stepped
frequencies, and the deck's frequency read back (a clock of known frequency written as ngspice writes it)."""
import numpy as np
import pytest

from tilehop.study import supply_split as ss
from tilehop.measure.waveform import MeasureError

RING = """* a ring of the current-fed kind, cut down
.subckt ring vctrl idac ir ib b0 b1 b2 b3 osc vdd vss params: wire=0.15f
* V2I
NV vbp vctrl sv vss nmos_slvt nfin=64
Rv sv vss {700*rscale}
NPBs pbm vbp vdd vdd pmos_lvt nfin=160
NRSs rsm vbp vdd vdd pmos_lvt nfin=3200
NPI1 n1 n3 vr vdd pmos_lvt nfin=1440
NOP osc r3 vdd vdd pmos_lvt nfin=12
Cw_n1 n1 vss {wire}
.ends ring
"""


def test_split_ring_moves_each_vdd_terminal_to_its_group():
    text, count = ss.split_ring(RING)
    lines = {line.split()[0]: line.split() for line in text.splitlines() if line and not line.startswith("*")}
    assert lines[".subckt"][1] == "ring_split"
    assert lines[".subckt"][11:11 + len(ss.GROUPS)] == [f"vdd_{g}" for g in ss.GROUPS]
    assert lines["NPBs"][1:5] == ["pbm", "vbp", "vdd_summing", "vdd_summing"]
    assert lines["NRSs"][3:5] == ["vdd_summing", "vdd_summing"]
    assert lines["NPI1"][1:5] == ["n1", "n3", "vr", "vdd_stages"]       # the rail, not vdd, stays
    assert lines["NOP"][3:5] == ["vdd_stages", "vdd_stages"]
    assert lines["NV"][1:5] == ["vbp", "vctrl", "sv", "vss"]             # no vdd terminal: unchanged
    assert lines["Cw_n1"][1:3] == ["n1", "vss"]
    assert count["summing"] == 2 and count["v2i"] == 2 and count["stages"] == 2 and count["vref"] == 0


def test_split_ring_refuses_a_device_in_no_group():
    with pytest.raises(ss.SplitError):
        ss.split_ring(RING.replace("NOP osc", "NXTRA osc"))


def test_split_ring_refuses_a_netlist_without_the_ring():
    with pytest.raises(ss.SplitError):
        ss.split_ring(RING.replace(".subckt ring ", ".subckt rung "))


def test_split_ring_refuses_other_ports():
    with pytest.raises(ss.SplitError):
        ss.split_ring(RING.replace("osc vdd vss", "osc vss vdd"))


def test_gains_known_answer_and_sign():
    k, k_sum = ss.gains(6.0e9, {"a": 6.0e9 + 30e6, "b": 6.0e9 - 10e6}, step=10e-3)
    assert k["a"] == pytest.approx(3e9) and k["b"] == pytest.approx(-1e9)   # 30 MHz over 10 mV: 3 GHz/V
    assert k_sum == pytest.approx(2e9)


@pytest.mark.parametrize("base, stepped", [(float("nan"), {"a": 6e9}), (6e9, {"a": float("nan")}),
                                           (0.0, {"a": 6e9}), (6e9, {"a": -1.0})])
def test_gains_refuse_unusable_frequencies(base, stepped):
    with pytest.raises(ss.SplitError):
        ss.gains(base, stepped)


def test_deck_sets_only_the_named_step_and_refuses_an_unknown_group():
    text = ss.deck(11, 0.35, {"dac": 0.01})
    assert "Vdac vdd_dac 0 {vdd + 0.01}" in text and "Vbias vdd_bias 0 {vdd + 0}" in text
    with pytest.raises(ss.SplitError):
        ss.deck(11, 0.35, {"nogroup": 0.01})


def write_clock(path, f, t_end=6e-9, step=1e-12, vdd=0.7):
    t = np.arange(0, t_end, step)
    v = vdd / 2 * (1 + np.sin(2 * np.pi * f * t))
    path.write_text("".join(f"{a:.15e} {b:.15e}\n" for a, b in zip(t, v)))


def test_frequency_of_reads_a_known_clock(tmp_path):
    write_clock(tmp_path / "split.txt", 5.8e9)
    assert ss.frequency_of(tmp_path, 0.7) == pytest.approx(5.8e9, rel=1e-4)


def test_frequency_of_refuses_a_missing_or_garbled_file(tmp_path):
    with pytest.raises((MeasureError, FileNotFoundError, OSError)):
        ss.frequency_of(tmp_path, 0.7)
    (tmp_path / "split.txt").write_text("0 0.1\n1e-12 garbled\n")
    with pytest.raises(MeasureError):
        ss.frequency_of(tmp_path, 0.7)


def test_split_ring_refuses_a_ring_without_the_dac_reference_port():
    with pytest.raises(ss.SplitError):
        ss.split_ring(RING.replace("idac ir ib", "idac ib"))
