"""The ring deck's start-up run (benches/ring.sp): the period it reads, and its longer runs for a slow ring, on a
clock of known period in place of the ring."""
import re

import pytest

from tilehop.sim import spice
from tilehop.bench.common import BENCHES


def start_up_deck(period):
    """The deck's control block up to the period it reads, on a 0.7 V clock of the given period driving osc."""
    text = (BENCHES / "ring.sp").read_text()
    block = re.search(r"(?s)^\.control\n(.*?^let tper = tb - ta\n)", text, re.M)
    assert block, "benches/ring.sp: no start-up run ending in 'let tper = tb - ta'"
    edge = 20e-12
    return "\n".join([
        "ring deck start-up on a known clock",
        "Vring vddr 0 0.7",
        f"Vosc osc 0 PULSE(0 0.7 0 {edge:g} {edge:g} {period / 2 - edge:g} {period:g})",
        "Rosc osc 0 1k",
        ".control",
        block[1].rstrip("\n"),
        'echo "tper = $&tper"',
        'echo "tries = $&tries"',
        "echo deck finished",
        ".endc",
        ".end",
        ""])


@pytest.mark.parametrize("period, tries", [(0.3e-9, 1), (1.25e-9, 2), (3e-9, 3)])
def test_start_up_reads_the_period_and_runs_longer_only_for_a_slow_ring(tmp_path, period, tries):
    found, _ = spice.run(tmp_path / "ring_start.sp", tmp_path / "run", "typ", text=start_up_deck(period))
    assert found["tper"] == pytest.approx(period, rel=0.01)
    assert found["tries"] == tries


def test_a_ring_with_no_second_edge_in_the_longest_run_fails(tmp_path):
    with pytest.raises(spice.SimulationFailed):
        spice.run(tmp_path / "ring_start.sp", tmp_path / "run", "typ", text=start_up_deck(10e-9))
