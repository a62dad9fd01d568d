"""Tests of tilehop.mismatch: the seeded copy of the netlist, the decks' bit levels, the reading of the runs, the
gain of both hops and the calibration search."""
import re
import zlib
from pathlib import Path

import numpy as np
import pytest

from tilehop import mismatch as mm
from tilehop import spice

CASES = Path(__file__).parent / "cases"
SMALL = CASES / "mismatch_netlist.sp"


def device_lines(text):
    return [l for l in text.splitlines() if l.strip()[:1] in ("N", "n")]


# ---------------------------------------------------------------- the seeded copy
def test_every_device_drawn_once_through_the_hierarchy():
    text, draws = mm.seeded_netlist(SMALL.read_text(), 3)
    # top: 2 pairs of (2 units of 2 devices + 1) + 1; other: 1
    assert len(draws) == 12
    assert "top.xp1.xu1.nu1" in draws and "top.xp2.xu2.nu2" in draws and "other.no" in draws
    lines = device_lines(text)
    assert len(lines) == 12
    for line in lines:
        assert len(re.findall(r"(?i)\bdelvtrand=", line)) == 1, line
    # the continuation line was joined, so its draw sits on the whole device line
    assert any(l.startswith("Nu2 m b vss vss nmos_lvt nfin=2 delvtrand=") for l in lines)
    # each unit instance has a subcircuit of its own; the top cells keep their names
    assert len(re.findall(r"(?im)^\.subckt unit__\d+ ", text)) == 4
    assert len(re.findall(r"(?im)^\.subckt pair__\d+ ", text)) == 2
    assert re.search(r"(?im)^\.subckt top ", text) and re.search(r"(?im)^\.subckt other ", text)
    # the values written are the values drawn, in the order of the expansion
    written = [float(re.search(r"delvtrand=(\S+)", l)[1]) for l in lines]
    assert sorted(written) == sorted(draws.values())


def test_draws_reproducible_and_different_between_seeds():
    a1 = mm.seeded_netlist(SMALL.read_text(), 1)
    a2 = mm.seeded_netlist(SMALL.read_text(), 1)
    b = mm.seeded_netlist(SMALL.read_text(), 2)
    assert a1 == a2
    assert a1[1].keys() == b[1].keys()
    assert all(a1[1][k] != b[1][k] for k in a1[1])
    # each top cell its own stream: top's 11 devices in the order of the expansion, other's one
    top = np.random.default_rng([1, zlib.crc32(b"top")]).normal(0.0, mm.SIGMA_V, 11)
    other = np.random.default_rng([1, zlib.crc32(b"other")]).normal(0.0, mm.SIGMA_V, 1)
    assert [a1[1][k] for k in a1[1] if k.startswith("top.")] == pytest.approx(list(top), abs=1e-10)
    assert a1[1]["other.no"] == pytest.approx(other[0], abs=1e-10)
    # a change in one cell leaves the draws of the others
    line = "No a a vss vss nmos_lvt nfin=1"
    changed = SMALL.read_text().replace(line, f"{line}\nNo2 a a vss vss nmos_lvt nfin=1")
    c1 = mm.seeded_netlist(changed, 1)[1]
    assert len(c1) == 13 and all(c1[k] == a1[1][k] for k in a1[1])


def test_sigma_of_the_project_netlist():
    text = spice.netlist_text()
    out, draws = mm.seeded_netlist(text, 5)
    source_devices = len(device_lines(text))
    assert len(draws) >= source_devices > 100
    for line in device_lines(out):
        assert len(re.findall(r"(?i)\bdelvtrand=", line)) == 1, line
    values = np.array(list(draws.values()))
    # 15 mV, not 30 or 7.5 (a factor 2 either way), and centred
    assert 0.012 < values.std() < 0.018
    assert abs(values.mean()) < 0.003
    # sigma 0 writes zeros on every device: the reference without mismatch
    _, zero = mm.seeded_netlist(text, 0, 0.0)
    assert set(zero.values()) == {0.0}


@pytest.mark.parametrize("case", ["mismatch_no_ends.sp", "mismatch_drawn.sp", "mismatch_include.sp"])
def test_garbled_netlist_raises(case):
    with pytest.raises(mm.MismatchError):
        mm.seeded_netlist((CASES / case).read_text(), 1, base=CASES)


def test_empty_netlist_and_bad_seed_raise():
    with pytest.raises(mm.MismatchError):
        mm.seeded_netlist("* nothing here\n", 1)
    with pytest.raises(mm.MismatchError):
        mm.seeded_netlist(SMALL.read_text(), -1)
    with pytest.raises(mm.MismatchError):
        mm.seeded_netlist(SMALL.read_text(), "1")


# ---------------------------------------------------------------- decks
def _pwl_value(deck, name, t):
    m = re.search(rf"(?m)^V{name} \S+ 0 PWL\((.*)\)$", deck)
    tokens = m[1].split()
    times = [float(x) for x in tokens[0::2]]
    levels = [1 if "*1" in x else 0 for x in tokens[1::2]]
    return levels[max(k for k, tk in enumerate(times) if tk <= t)]


def test_dac_deck_sets_each_trim_on_its_plateau():
    trims = [0, 1, 2, 31, 32, 33, 62, 63, 5]
    deck, starts = mm.dac_sweep_deck(8, 0.43, trims=trims, trims0=(0, 63))
    assert len(starts) == len(trims) + 2
    for t_expected, start in zip(trims + [0, 63], starts):
        mid = start + mm.DAC_PLATEAU / 2
        got = sum(_pwl_value(deck, f"t{k}", mid) << k for k in range(6))
        assert got == t_expected
    # band 8 = b3 only, code 2 = c1 only (until the second sweep)
    assert re.search(r"(?m)^Vb3 b3s 0 \{vdd\*1\}", deck) and re.search(r"(?m)^Vb0 b0s 0 \{vdd\*0\}", deck)
    assert re.search(r"(?m)^Vc1 c1s 0 PWL", deck) and re.search(r"(?m)^Vc0 c0s 0 0$", deck)
    # the seed's ring at the lock voltage as the reference and load, its rail held: a static run
    assert re.search(r"(?m)^Vc vcs 0 0.43$", deck) and "Vhold xring.vr 0 0" in deck and "Vmeas idacd idac 0" in deck
    assert deck.rstrip().endswith(".end") and "echo deck finished" in deck


def test_ring_deck_steps_the_current():
    deck, starts = mm.ring_sweep_deck(5, 0.35, [10e-6, 20e-6, 30e-6], before=0.0)
    pwl = [float(x) for x in re.search(r"Iadd vdda idac PWL\((.*)\)", deck)[1].split()]
    t, i = pwl[0::2], pwl[1::2]
    assert np.interp(starts[1] + 0.5e-9, t, i) == pytest.approx(20e-6)
    assert np.interp(starts[0] - 0.1e-9, t, i) == pytest.approx(0.0)
    assert re.search(r"(?m)^Vb0 b0s 0 \{vdd\*1\}", deck) and re.search(r"(?m)^Vb1 b1s 0 \{vdd\*0\}", deck)


# ---------------------------------------------------------------- reading the runs
def test_plateau_frequencies_known_square_wave():
    plateau, starts = 1.5e-9, [1e-9, 2.5e-9, 4e-9]
    freqs = [4.0e9, 4.5e9, 5.0e9]
    t = np.arange(0, 5.5e-9, 0.5e-12)
    phase = np.zeros_like(t)
    f_of_t = np.select([t < 2.5e-9, t < 4e-9], freqs[:2], freqs[2])
    phase[1:] = np.cumsum(f_of_t[1:] * np.diff(t))
    v = 0.35 + 0.35 * np.sin(2 * np.pi * phase)
    got = mm.plateau_frequencies(t, v, 0.35, starts, plateau)
    assert got == pytest.approx(freqs, rel=2e-4)
    with pytest.raises(mm.MismatchError):  # a ring that stops
        mm.plateau_frequencies(t, np.full_like(t, 0.1), 0.35, starts, plateau)


def test_plateau_means_and_outside():
    t = np.linspace(0, 2e-9, 201)
    y = np.where(t < 1e-9, 1.0, 3.0)
    assert mm.plateau_means(t, y, [0.0, 1e-9], 1e-9) == pytest.approx([1.0, 3.0])
    with pytest.raises(mm.MismatchError):
        mm.plateau_means(t, y, [1.5e-9], 1e-9)


# ---------------------------------------------------------------- gain of both hops
def linear_curve(ki=10e12, f0=4.0e9):
    currents = np.linspace(0, 150e-6, 8)
    return mm.RingCurve(currents, f0 + ki * currents)


def test_hop_errors_known_answers():
    curve = linear_curve()          # 10 GHz/mA: 50 uA is exactly 500 MHz
    up, down = mm.hop_errors(curve, [50e-6, 60e-6, 45e-6])
    assert up == pytest.approx([0.0, 0.2, -0.1], abs=1e-9)
    assert down == pytest.approx([0.0, 0.2, -0.1], abs=1e-9)
    # a ring whose gain falls with frequency: the down hop (near 5 GHz) gains less than the up hop (near 4.5 GHz)
    i = np.linspace(0, 200e-6, 9)
    concave = mm.RingCurve(i, 4.0e9 + 12e12 * i - 2e16 * i ** 2)
    up, down = mm.hop_errors(concave, [50e-6])
    assert up[0] > down[0]
    i45 = concave.current_at(4.5e9)
    assert up[0] == pytest.approx((12e12 * 50e-6 - 2e16 * ((i45 + 50e-6) ** 2 - i45 ** 2)) / 500e6 - 1, abs=1e-6)


def test_ring_curve_rejects_bad_input():
    with pytest.raises(mm.MismatchError):
        mm.RingCurve([0, 1e-5, 2e-5], [4e9, 4.1e9, 4.2e9])            # too few plateaus
    with pytest.raises(mm.MismatchError):
        mm.RingCurve([0, 1e-5, 2e-5, 3e-5], [4e9, 4.1e9, 4.05e9, 4.2e9])  # falls
    with pytest.raises(mm.MismatchError):
        mm.RingCurve([0, 1e-5, 2e-5, 3e-5], [4e9, np.nan, 4.1e9, 4.2e9])
    with pytest.raises(mm.MismatchError):
        mm.hop_errors(linear_curve(f0=4.6e9), [50e-6])               # 4.5 GHz below the run
    with pytest.raises(mm.MismatchError):
        mm.hop_errors(linear_curve(), [200e-6])                      # the step runs past the plateaus


def test_needed_range_holds_both_hops():
    lo, hi = mm.needed_range(10e12, (0.0, 3.9e9), 80e-6)
    a, b = 60e-6, 110e-6                                              # 4.5 and 5.0 GHz
    assert 0 <= lo < b - 80e-6 and hi > a + 80e-6


def test_needed_range_asks_no_negative_current():
    lo, hi = mm.needed_range(10e12, (0.0, 4.4e9), 80e-6)             # 4.5 GHz at 10 uA: the down hop runs below 0 A
    assert lo == 0.0 and hi > 10e-6 + 80e-6
    with pytest.raises(mm.MismatchError):
        mm.needed_range(-1e12, (0.0, 4.4e9), 80e-6)


# ---------------------------------------------------------------- calibration search
def monotone(target, per_code=0.015):
    e = np.array([(t - target) * per_code for t in range(64)])
    return e + 0.004, e - 0.004      # an offset between the directions, cancelled by the evidence


@pytest.mark.parametrize("target", [0, 1, 17, 31, 32, 41, 63])
def test_search_finds_known_trim(target):
    up, down = monotone(target)
    trim, visited = mm.calibrate(up, down)
    assert trim == target
    assert visited[0] == 32 and len(visited) >= 6


def test_search_worst_in_both_orders():
    up, down = monotone(41)
    up, down = up.copy(), down.copy()
    up[41], down[41] = 0.012, -0.02  # the down hop is the worse one, negative
    a = mm.seed_figures(up, down)
    b = mm.seed_figures(down, up)
    assert a["trim"] == b["trim"] == 41
    assert a["after"] == pytest.approx(-0.02) and b["after"] == pytest.approx(-0.02)
    assert mm.worst_abs([0.01, -0.03, 0.02]) == -0.03 and mm.worst_abs([0.02, -0.03, 0.01]) == -0.03
    assert mm.worst_abs([0.03, -0.01]) == 0.03 and mm.worst_abs([-0.01, 0.03]) == 0.03
    # raw is taken at mid trim
    assert a["raw"] == pytest.approx(mm.worst_abs([up[32], down[32]]))


def test_search_on_a_non_monotone_curve():
    # a gap at the MSB carry: the gain drops by 4 codes from trim 31 to 32
    e = np.array([(t - 30) * 0.015 - (0.06 if t >= 32 else 0.0) for t in range(64)])
    trim, visited = mm.calibrate(e, e)
    # SAR: 32 kept (-0.03), 48, 40, 36, 34 (0.0, not low) refused, 33 kept; the +-2 look finds 34 at 0.0
    assert visited[:6] == [32, 48, 40, 36, 34, 33]
    assert trim == 34


def test_trim_step_worst():
    g = np.linspace(1.0, 1.63, 64)
    g[40] += 0.05                    # a 5 % jump up into trim 40 and back down after it
    pct, at = mm.step_worst_pct(g)
    assert at == 39 and pct == pytest.approx((g[40] - g[39]) / g[39] * 100)
    g2 = g[::-1].copy()
    pct2, at2 = mm.step_worst_pct(g2)
    assert pct2 == pytest.approx(max(abs(np.diff(g2)) / g2[:-1]) * 100)


@pytest.mark.parametrize("bad", [[0.0] * 63, [0.0] * 63 + [np.nan], ["x"] * 64, None, [[0.0] * 64]])
def test_search_garbled_input_raises(bad):
    good = [0.0] * 64
    with pytest.raises(mm.MismatchError):
        mm.calibrate(bad, good)
    with pytest.raises(mm.MismatchError):
        mm.calibrate(good, bad)


def test_worst_of_nothing_raises():
    with pytest.raises(mm.MismatchError):
        mm.worst_abs([])
    with pytest.raises(mm.MismatchError):
        mm.worst_abs([0.1, float("nan")])


def test_draw_in_chosen_cells_only():
    full = mm.seeded_netlist(SMALL.read_text(), 4)[1]
    text, only = mm.seeded_netlist(SMALL.read_text(), 4, cells=("other",))
    assert only["other.no"] == full["other.no"] != 0.0
    assert all(v == 0.0 for k, v in only.items() if k.startswith("top."))
    for line in device_lines(text):      # still exactly one on every device
        assert len(re.findall(r"(?i)\bdelvtrand=", line)) == 1, line


def test_slow_plateaus_left_out_only_at_the_bottom():
    i = [0.0, 10e-6, 20e-6, 30e-6, 40e-6, 50e-6]
    f = [np.nan, np.nan, 4.2e9, 4.3e9, 4.4e9, 4.5e9]
    curve, v = mm._without_slow_start(i, f, [0.1, 0.2, 0.3, 0.4, 0.5, 0.6], "test")
    assert list(curve.i) == i[2:] and list(v) == [0.3, 0.4, 0.5, 0.6]
    with pytest.raises(mm.MismatchError):      # a slow plateau above a running one
        mm._without_slow_start(i, [4.0e9, np.nan, 4.2e9, 4.3e9, 4.4e9, 4.5e9], [0.0] * 6, "test")
    with pytest.raises(mm.MismatchError):      # too few left
        mm._without_slow_start(i, [np.nan] * 3 + [4.3e9, 4.4e9, 4.5e9], [0.0] * 6, "test")


def test_level_at_interpolates_between_the_bracketing_plateaus():
    levels = [0.20, 0.25, 0.30, 0.35]
    freqs = [float("nan"), 4.0e9, 4.4e9, 4.8e9]
    assert mm.level_at(levels, freqs, 4.5e9) == pytest.approx(0.3125)
    assert mm.level_at(levels, freqs, 4.4e9) == pytest.approx(0.30)
    with pytest.raises(mm.MismatchError):
        mm.level_at(levels, freqs, 5.0e9)          # above every plateau
    with pytest.raises(mm.MismatchError):
        mm.level_at(levels, [4.8e9, 4.4e9, 4.0e9, 3.6e9], 4.5e9)   # falling: not a ring's rise
    with pytest.raises(mm.MismatchError):
        mm.level_at(levels, freqs[:3], 4.5e9)
