"""The doubled-wire view's plumbing: the decks that hold the ring or the prescaler take their wire estimate as the
deck parameter wire_rp, and the runner sets a view's value only where a deck declares it."""
import re

import pytest

from tilehop.bench import common
from tilehop.sim import spice

RING_OR_PRESC = re.compile(r"^X\S*\s.*\s(ring|presc|tilehop_analog)\b(.*)$", re.I | re.M)


def test_every_deck_with_ring_or_prescaler_passes_wire_rp():
    found = 0
    for deck in sorted(common.BENCHES.glob("*.sp")):
        text = deck.read_text()
        for m in RING_OR_PRESC.finditer(text):
            found += 1
            wanted = "wire_rp={wire_rp}" if m[1].lower() == "tilehop_analog" else "wire={wire_rp}"
            assert wanted in m[2].replace(" ", ""), f"{deck.name}: {m[0]}"
            assert re.search(r"(?im)^\.param\s+wire_rp\s*=\s*0\.15f\s*$", text), deck.name
    assert found >= 6   # ring, ld_freq, ring_supply (ring and prescaler), presc, loop_tr, band_count


def test_top_gives_ring_prescaler_and_their_nets_the_view_wire():
    top = (spice.ROOT / "top" / "tilehop_analog.sp").read_text()
    for line in ("Xring vctrl idac ir ib b0 b1 b2 b3 osc vdd vss ring wire={wire_rp}",
                 "Xpresc osc pd div2 vdd vss presc wire={wire_rp}", "Cw_osc osc vss {wire_rp}",
                 "Cw_div2 div2 vss {wire_rp}"):
        assert line in top
    # every other block keeps the standard estimate
    assert top.count("{wire_rp}") == 4


def test_view_value_set_where_declared_and_required_value_refused_where_not(tmp_path):
    deck = tmp_path / "d.sp"
    deck.write_text("* d\n.param wire_rp = 0.15f\n.param vc = 0.3\n.end\n")
    path = spice.prepare(deck, tmp_path / "a", "typ", {"vc": 0.4}, optional={"wire_rp": "3e-16"})
    text = path.read_text()
    assert ".param wire_rp = 3e-16" in text and ".param vc = 0.4" in text
    other = tmp_path / "e.sp"
    other.write_text("* e\n.param vc = 0.3\n.end\n")
    path = spice.prepare(other, tmp_path / "b", "typ", optional={"wire_rp": "3e-16"})
    assert "wire_rp" not in path.read_text()
    with pytest.raises(KeyError):
        spice.prepare(other, tmp_path / "c", "typ", {"wire_rp": "3e-16"})


def test_where_replaces_the_corner_in_the_header(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    deck = tmp_path / "d.sp"
    deck.write_text("* d\n.end\n")
    path = spice.prepare(deck, tmp_path / "a", "slow", where={"temp": -40})
    header = (path.parent / "header.spice").read_text()
    assert ".temp -40" in header and "7nm_SS.pm" in header and ".param vdd=0.665" in header
    assert common.Corner("fast", tmp_path, 1, where={"vdd": 0.665}).vdd == 0.665


def test_divider_counts_right_only_within_a_hundredth_of_a_cycle():
    assert common.counts_right(6.00001, 6) and common.counts_right(11.999, 12)
    assert not common.counts_right(7.0, 6) and not common.counts_right(5.0, 6)
    assert not common.counts_right(6.0, 12) and not common.counts_right(12.0, 6)
    assert not common.counts_right(float("nan"), 6)
