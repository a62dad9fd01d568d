"""Tests of tilehop.bench.mismatch: the seeded copy of the netlist, the decks' bit levels, the reading of the runs, the
gain of both hops and the calibration search."""
import re
import zlib
from pathlib import Path

import numpy as np
import pytest

from tilehop.bench import mismatch as mm
from tilehop.sim import spice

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


# ---------------------------------------------------------------- pairs of the channel plan
def test_pairs_and_their_codes():
    assert [(p.p_low, p.code) for p in mm.PAIRS] == [(6, 3), (9, 2), (11, 2)]
    assert mm.HOP_PAIR == mm.pair_at(4.5e9) == mm.Pair(9, 2)
    assert mm.PAIRS[0].f_low == 3.0e9 and mm.PAIRS[0].f_high == 3.5e9 and mm.PAIRS[2].name == "5.5/6.0 GHz"
    for bad in (6.0e9, 3.1e9, 2.5e9):
        with pytest.raises(mm.MismatchError):
            mm.pair_at(bad)


def test_hop_errors_at_another_pair():
    curve = linear_curve(f0=2.5e9)     # 10 GHz/mA from 2.5 GHz: 3.0 GHz at 50 uA, 3.5 GHz at 100 uA
    up, down = mm.hop_errors(curve, [50e-6, 40e-6], mm.PAIRS[0])
    assert up == pytest.approx([0.0, -0.2], abs=1e-9) and down == pytest.approx([0.0, -0.2], abs=1e-9)


def ring_bands(f0=3.0e9, per_band=1.07):
    return [f0 * per_band ** b for b in range(16)]


def test_band_pick_known_answer_and_the_upper_channel():
    lower = ring_bands()                # 4.5 GHz lies between bands 5 (4.21 GHz) and 6 (4.50 GHz)
    asked = []

    def at(b):
        asked.append(b)
        return lower[b]

    band, counts = mm.band_pick(at, lambda b: lower[b] * (1 + 1 / 9))
    assert asked[:4] == [8, 4, 6, 5] and band == 6
    assert counts[5][0] == pytest.approx(64 * lower[5] / 4.5e9) and counts[6][1] == pytest.approx(64 * lower[6] / 4.5e9)
    # a DAC step twice too large puts band 6's upper channel at 70 counts: band 5 wins, nearest in log or not
    band, counts = mm.band_pick(lambda b: lower[b], lambda b: lower[b] * (1 + 2 / 9))
    assert band == 5 and counts[6][1] == pytest.approx(64 * lower[6] * (1 + 2 / 9) / 5.0e9)


def test_band_pick_scores_in_both_orders_and_ties_low():
    def pick(lo5, lo6, hi5=64, hi6=64):
        lower = [0.0] * 5 + [4.5e9 * lo5 / 64, 4.5e9 * lo6 / 64] + [9e9] * 9
        upper = {5: 5e9 * hi5 / 64, 6: 5e9 * hi6 / 64}
        return mm.band_pick(lambda b: lower[b], lambda b: upper[b])[0]

    assert pick(62, 66) == 5            # a tie: the lower band
    assert pick(61, 66) == 6 and pick(62, 67) == 5
    assert pick(63, 65, hi5=60, hi6=66) == 6 and pick(63, 65, hi5=62, hi6=68) == 5


def test_band_pick_ends_and_garbled_input():
    slow = [1e9] * 16                   # below 4.5 GHz in every band: band 15 alone
    band, counts = mm.band_pick(lambda b: slow[b], lambda b: slow[b])
    assert band == 15 and list(counts) == [15]
    fast = [9e9] * 16                   # above it in every band: band 0 or 1
    assert mm.band_pick(lambda b: fast[b], lambda b: fast[b])[0] == 0
    with pytest.raises(mm.MismatchError):
        mm.band_pick(lambda b: float("nan"), lambda b: 5e9)
    with pytest.raises(mm.MismatchError):
        mm.band_pick(lambda b: ring_bands()[b], lambda b: -1.0)


def power_law_tables(pair, rel_step, beta):
    """Errors of a ring f = K I^beta whose DAC step is rel_step (per trim) of the lower channel's current."""
    up = ((1 + rel_step) ** beta - 1) * pair.f_low / pair.f_step - 1
    down_step = rel_step * (pair.f_low / pair.f_high) ** (1 / beta)
    down = (1 - (1 - down_step) ** beta) * pair.f_high / pair.f_step - 1
    return up, down


def test_composition_known_answers():
    rel = 0.15 * (32 + np.arange(64)) / 64 * 1.8
    up, down = power_law_tables(mm.HOP_PAIR, rel, 0.75)
    same = mm.composed_errors(up, down, mm.HOP_PAIR)
    assert same[0] == pytest.approx(up, abs=1e-12) and same[1] == pytest.approx(down, abs=1e-12)
    for pair, ratio in ((mm.PAIRS[0], 1.5), (mm.PAIRS[2], 1.0)):
        want = power_law_tables(pair, rel * ratio, 0.75)
        got = mm.composed_errors(up, down, pair, np.full(64, ratio))
        assert got[0] == pytest.approx(want[0], abs=1e-9) and got[1] == pytest.approx(want[1], abs=1e-9)
    # the 5.5/6.0 GHz pair at the same code needs 9/11 of the hop pair's relative step: its gain is 11/9 of it
    got = mm.composed_errors(up, down, mm.PAIRS[2])
    assert 1 + got[0][32] == pytest.approx((1 + up[32]) * 11 / 9, rel=0.02)
    # a code ratio twice as large doubles the step, not halves it
    double = mm.composed_errors(up, down, mm.PAIRS[2], np.full(64, 2.0))
    assert 1 + double[0][32] == pytest.approx(2 * (1 + got[0][32]), rel=0.05)


@pytest.mark.parametrize("beta", [0.65, 0.82])
def test_composition_holds_within_a_percent_over_beta(beta):
    rel = 0.2 * (32 + np.arange(64)) / 64
    up, down = power_law_tables(mm.HOP_PAIR, rel, beta)
    for pair, ratio in ((mm.PAIRS[0], 1.5), (mm.PAIRS[2], 1.0)):
        want = power_law_tables(pair, rel * ratio, beta)
        got = mm.composed_errors(up, down, pair, np.full(64, ratio))
        near = (np.abs(want[0]) < 0.3) & (np.abs(want[1]) < 0.3)     # where the calibration lands
        assert near.sum() > 10
        assert np.max(np.abs(got[0] - want[0])[near]) < 0.01 and np.max(np.abs(got[1] - want[1])[near]) < 0.01


def test_composition_refuses_garbled_tables():
    up = np.zeros(64)
    for bad in (np.full(63, 0.0), np.where(np.arange(64) == 5, np.nan, 0.0), "x"):
        with pytest.raises(mm.MismatchError):
            mm.composed_errors(bad, up, mm.PAIRS[0])
        with pytest.raises(mm.MismatchError):
            mm.composed_errors(up, bad, mm.PAIRS[0])
    with pytest.raises(mm.MismatchError):
        mm.composed_errors(up, up, mm.PAIRS[0], np.full(64, -1.0))
    with pytest.raises(mm.MismatchError):
        mm.composed_errors(up, np.full(64, 12.0), mm.PAIRS[0])     # a down hop past 0 Hz


def test_code_ratio_between_the_measured_trims():
    steps = np.linspace(50e-6, 150e-6, 64)
    trims = list(mm.CODE0_TRIMS)
    ratio = mm.code_ratio(steps, trims, 1.5 * steps[trims])
    assert ratio == pytest.approx(np.full(64, 1.5))
    tilted = np.array([1.4 + 0.2 * t / 63 for t in trims])
    ratio = mm.code_ratio(steps, trims, tilted * steps[trims])
    assert ratio[0] == pytest.approx(1.4) and ratio[63] == pytest.approx(1.6) and ratio[4] == pytest.approx(
        np.interp(4, trims, tilted))
    with pytest.raises(mm.MismatchError):
        mm.code_ratio(steps, trims[::-1], steps[trims])
    with pytest.raises(mm.MismatchError):
        mm.code_ratio(steps, trims, -steps[trims])
    with pytest.raises(mm.MismatchError):
        mm.code_ratio(steps, trims, steps[trims][:-1])


def test_pair_figures_worst_in_both_orders():
    a = {"raw": 0.30, "after": -0.021, "trim": 10}
    b = {"raw": -0.12, "after": 0.012, "trim": 58}
    for rows in ([a, b], [b, a]):
        fig = mm.pair_figures({mm.PAIRS[0]: rows, mm.PAIRS[2]: [{"raw": 0.05, "after": 0.004, "trim": 30}]})
        assert fig["gain_err_pairs_pct"] == pytest.approx(2.1) and fig["gain_err_5p5_pct"] == pytest.approx(0.4)
        assert fig["gain_raw_3p0_min_pct"] == pytest.approx(-12) and fig["gain_raw_3p0_max_pct"] == pytest.approx(30)
        assert fig["gain_trim_spare_top"] == 5 and fig["gain_trim_spare_bottom"] == 10
        assert fig["gain_cal_fail_pairs"] == 0
    with pytest.raises(mm.MismatchError):
        mm.pair_figures({mm.PAIRS[0]: []})
    with pytest.raises(mm.MismatchError):
        mm.pair_figures({})


def test_dac_deck_steps_codes_in_order():
    deck, starts = mm.dac_sweep_deck(8, 0.35, trims=(0, 63), trims0=(32,), more=[(3, (5, 40))])
    assert len(starts) == 5 and all(b > a for a, b in zip(starts, starts[1:]))

    def code_at(t):
        return sum(_pwl_level(deck, f"c{k}", t) << k for k in range(4))

    mid = [s + mm.DAC_PLATEAU / 2 for s in starts]
    assert [code_at(t) for t in mid] == [2, 2, 0, 3, 3]
    assert [sum(_pwl_value(deck, f"t{k}", t) << k for k in range(6)) for t in mid] == [0, 63, 32, 5, 40]
    # one ld pulse a code: four points each after the start
    assert len(re.search(r"Vld lds 0 PWL\((.*)\)", deck)[1].split()) == 2 + 3 * 8
    only, one = mm.dac_sweep_deck(8, 0.35, trims=(32,), trims0=(), code=3)
    assert len(one) == 1 and re.search(r"(?m)^Vc0 c0s 0 PWL\(0 \{vdd\*1\}\)$", only)
    with pytest.raises(mm.MismatchError):
        mm.dac_sweep_deck(8, 0.35, trims=(), trims0=(0,))


def _pwl_level(deck, name, t):
    m = re.search(rf"(?m)^V{name} \S+ 0 (.*)$", deck)
    if m[1] == "0":
        return 0
    tokens = re.search(r"PWL\((.*)\)", m[1])[1].split()
    times = [float(x) for x in tokens[0::2]]
    levels = [1 if "*1" in x else 0 for x in tokens[1::2]]
    return levels[max(k for k, tk in enumerate(times) if tk <= t)]


def test_composed_pairs_keeps_the_measured_pair():
    rel = 0.15 * (32 + np.arange(64)) / 64 * 1.8
    up, down = power_law_tables(mm.HOP_PAIR, rel, 0.75)
    r = {"pair": mm.HOP_PAIR, "up_table": up, "down_table": down, "ratios": {3: np.full(64, 1.5)},
         **mm.seed_figures(up, down)}
    out = mm.composed_pairs(r, mm.PAIRS)
    assert out[mm.HOP_PAIR]["trim"] == r["trim"] and out[mm.HOP_PAIR]["after"] == r["after"]
    want = mm.seed_figures(*power_law_tables(mm.PAIRS[0], rel * 1.5, 0.75))
    assert out[mm.PAIRS[0]]["trim"] == want["trim"]
    with pytest.raises(KeyError):            # code 3 not measured: no ratio to compose from
        mm.composed_pairs({**r, "ratios": {}}, mm.PAIRS)


def test_cal_fail_at_either_end():
    high, low = monotone(-10, 0.005), monotone(80, 0.005)   # the gain too high at trim 0, too low at 63
    assert mm.seed_figures(*high)["trim"] == 0 and mm.seed_figures(*high)["cal_fail"]
    assert mm.seed_figures(*low)["trim"] == 63 and mm.seed_figures(*low)["cal_fail"]
    assert not mm.seed_figures(*monotone(0))["cal_fail"] and not mm.seed_figures(*monotone(63))["cal_fail"]
    rows = [mm.seed_figures(*high), mm.seed_figures(*monotone(30))]
    assert mm.pair_figures({mm.PAIRS[2]: rows})["gain_cal_fail_pairs"] == 1


def test_full_form_against_the_composed_one(monkeypatch, capsys):
    rel = 0.15 * (32 + np.arange(64)) / 64 * 1.8

    def fake_pair(c, tag, netlist, pair, centre, more=()):
        if pair == mm.PAIRS[0] and tag.startswith("seed2"):
            raise mm.MismatchError("band 0 runs above the pair at 0 A")
        scale = 1.5 if pair.code == 3 else 1.0
        up, down = power_law_tables(pair, rel * scale * (1.1 if tag.startswith("seed2") else 1.0), 0.75)
        return {"pair": pair, "up_table": up, "down_table": down, "ratios": {3: np.full(64, 1.5)}, "band": 5,
                "f_centre": 4.4e9, "counts": (62.0, 63.0), "step_mid_ua": 100.0, "ki_ghz_per_ma": 5.0,
                "vsum": 0.3, "ring_runs": 1, "vctrl_curve": 0.25, "vctrl_lock": 0.37, **mm.seed_figures(up, down)}

    monkeypatch.setattr(mm, "measure_pair", fake_pair)
    monkeypatch.setattr(mm, "_seed_netlist", lambda c, seed, text, sigma, cells: (f"seed{seed}", "", 0))
    monkeypatch.setattr(mm, "Centre", lambda c, tag, netlist: None)
    monkeypatch.setattr(mm.spice, "netlist_text", lambda: "* cells\n")

    class Corner:
        name = "typ"

        def each(self, function, items):
            return [function(item) for item in items]

    fig = mm.full_pairs(Corner(), seeds=(1, 2))
    assert fig["full_pairs_measured"] == 5 and fig["full_pairs_expected"] == 6
    # the composition is exact on a power-law ring, so the two forms agree
    assert fig["gap_trim_codes"] == 0 and fig["gap_raw_pct"] < 1e-6
    assert fig["full_err_pairs_pct"] == pytest.approx(fig["composed_err_pairs_pct"])
    assert fig["composed_raw_3p0_max_pct"] > fig["full_raw_3p0_max_pct"]    # seed 2 composed, not measured there
    assert "seed 2: not measured: band 0 runs above the pair" in capsys.readouterr().out
