"""Tests of tilehop.bench.warmtile's own arithmetic: the window and its margin, vctrl read off a stepped sweep, the gain
error at a held trim, the worst of the directions and channels, and the vctrl sweep deck. No ngspice."""
import re

import numpy as np
import pytest

from tilehop.bench import mismatch
from tilehop.bench import warmtile as wt


# ---------------------------------------------------------------- window and margin
def test_window_follows_the_supply():
    assert wt.window(0.7) == pytest.approx((0.20, 0.50))
    assert wt.window(0.665) == pytest.approx((0.20, 0.465))


@pytest.mark.parametrize("vdd", [0.3, float("nan"), "0.7", None, -1.0])
def test_window_refuses_a_garbled_supply(vdd):
    with pytest.raises(wt.WarmError):
        wt.window(vdd)


def test_margin_known_answers_both_ends_and_sign():
    lo, hi = 0.20, 0.50
    assert wt.margin(0.35, lo, hi) == pytest.approx(0.15)
    assert wt.margin(0.25, lo, hi) == pytest.approx(0.05)   # nearer the bottom
    assert wt.margin(0.47, lo, hi) == pytest.approx(0.03)   # nearer the top
    assert wt.margin(0.15, lo, hi) == pytest.approx(-0.05)  # below: negative
    assert wt.margin(0.58, lo, hi) == pytest.approx(-0.08)  # above: negative


@pytest.mark.parametrize("args", [(0.3, 0.5, 0.2), (0.3, 0.2, 0.2), (float("nan"), 0.2, 0.5), ("0.3", 0.2, 0.5),
                                  (0.3, None, 0.5)])
def test_margin_refuses_garbled_input(args):
    with pytest.raises(wt.WarmError):
        wt.margin(*args)


# ---------------------------------------------------------------- vctrl off the sweep
LEVELS = np.linspace(0.05, 0.65, 12)


def linear(v, f0=4.0e9, v0=0.30, k=10e9):
    return f0 + k * (np.asarray(v) - v0)


def test_level_at_known_answer_on_a_straight_line():
    v, where = wt.level_at(LEVELS, linear(LEVELS), 4.5e9)
    assert where == "inside"
    assert v == pytest.approx(0.35, abs=1e-6)
    # twice the gain: half the distance from v0 (catches a factor of 2)
    v2, _ = wt.level_at(LEVELS, linear(LEVELS, k=20e9), 4.5e9)
    assert v2 == pytest.approx(0.325, abs=1e-6)


def test_level_at_on_a_curve_between_points():
    f = 3.0e9 + 8e9 * LEVELS + 6e9 * LEVELS ** 2      # rising, curved
    target = 3.0e9 + 8e9 * 0.41 + 6e9 * 0.41 ** 2
    v, where = wt.level_at(LEVELS, f, target)
    assert where == "inside" and v == pytest.approx(0.41, abs=2e-3)


def test_level_at_beyond_the_sweep_gives_its_end():
    f = linear(LEVELS)
    assert wt.level_at(LEVELS, f, f[0] - 1e8) == (pytest.approx(LEVELS[0]), "below")
    assert wt.level_at(LEVELS, f, f[-1] + 1e8) == (pytest.approx(LEVELS[-1]), "above")


def test_level_at_leaves_out_a_slow_start_only():
    f = linear(LEVELS)
    f[:2] = np.nan
    v, where = wt.level_at(LEVELS, f, 4.5e9)
    assert where == "inside" and v == pytest.approx(0.35, abs=1e-6)
    v, where = wt.level_at(LEVELS, f, 1.0e9)
    assert where == "below" and v == pytest.approx(LEVELS[2])
    # a slow level above a running one: the points below it are left out (a start-up's frequency there)
    g = linear(LEVELS)
    g[0], g[1:6] = 1.84e9, np.nan
    v, where = wt.level_at(LEVELS, g, 4.5e9)
    assert where == "below" and v == pytest.approx(LEVELS[6])
    v, where = wt.level_at(LEVELS, g, 5.0e9)
    assert where == "inside" and v == pytest.approx(0.40, abs=1e-6)
    g[9] = np.nan
    with pytest.raises(wt.WarmError):   # two points left above the last slow one
        wt.level_at(LEVELS, g, 6.0e9)


@pytest.mark.parametrize("case", ["falling_f", "flat_f", "short", "shape", "levels_fall", "nan_level", "target",
                                  "text", "inf"])
def test_level_at_refuses_garbled_input(case):
    x, f, target = LEVELS, linear(LEVELS), 4.5e9
    if case == "falling_f":
        f = f[::-1]
    elif case == "flat_f":
        f = f.copy()
        f[5] = f[4]
    elif case == "short":
        x, f = x[:2], f[:2]
    elif case == "shape":
        f = f[:-1]
    elif case == "levels_fall":
        x = x[::-1]
    elif case == "nan_level":
        x = x.copy()
        x[3] = np.nan
    elif case == "target":
        target = float("nan")
    elif case == "text":
        f = ["a"] * len(x)
    elif case == "inf":
        f = f.copy()
        f[-1] = np.inf
    with pytest.raises(wt.WarmError):
        wt.level_at(x, f, target)


def test_channel_margin_inside_and_bounds():
    assert wt.channel_margin(0.30, "inside", 0.2, 0.5) == pytest.approx(0.10)
    # beyond the sweep's end outside the window: the bound there, negative
    assert wt.channel_margin(0.05, "below", 0.2, 0.5) == pytest.approx(-0.15)
    assert wt.channel_margin(0.65, "above", 0.2, 0.5) == pytest.approx(-0.15)
    # beyond an end that is inside the window: the margin cannot be told
    with pytest.raises(wt.WarmError):
        wt.channel_margin(0.30, "below", 0.2, 0.5)
    with pytest.raises(wt.WarmError):
        wt.channel_margin(0.30, "sideways", 0.2, 0.5)


# ---------------------------------------------------------------- gain error at the held trim
def tables(up_at, down_at, trim):
    up = np.linspace(-0.3, 0.3, 64)
    down = np.linspace(-0.25, 0.35, 64)
    up[trim], down[trim] = up_at, down_at
    return up, down


def test_held_errors_reads_the_held_trim_and_keeps_the_sign_in_both_orders():
    up, down = tables(-0.05, 0.02, 17)
    assert wt.held_errors(up, down, 17) == (pytest.approx(-0.05), pytest.approx(0.02), pytest.approx(-0.05))
    up, down = tables(0.02, -0.05, 17)
    assert wt.held_errors(up, down, 17)[2] == pytest.approx(-0.05)
    up, down = tables(0.06, -0.01, 40)
    assert wt.held_errors(up, down, 40)[2] == pytest.approx(0.06)
    up, down = tables(-0.01, 0.06, 40)
    assert wt.held_errors(up, down, 40)[2] == pytest.approx(0.06)


@pytest.mark.parametrize("trim", [64, -1, True, 3.0, "5", None])
def test_held_errors_refuses_a_bad_trim(trim):
    up, down = tables(0.0, 0.0, 0)
    with pytest.raises(wt.WarmError):
        wt.held_errors(up, down, trim)


def test_held_errors_refuses_garbled_tables():
    up, down = tables(0.0, 0.0, 0)
    for bad_up, bad_down in ((up[:63], down), (up, np.append(down[:63], np.nan)), ("x", down)):
        with pytest.raises(mismatch.MismatchError):
            wt.held_errors(bad_up, bad_down, 5)


# ---------------------------------------------------------------- the worst over directions and channels
def test_worst_margin_in_both_orders():
    assert wt.worst_margin({"a": 0.05, "b": -0.02}) == ("b", pytest.approx(-0.02))
    assert wt.worst_margin({"b": -0.02, "a": 0.05}) == ("b", pytest.approx(-0.02))
    assert wt.worst_margin({"a": 0.03, "b": 0.08}) == ("a", pytest.approx(0.03))
    assert wt.worst_margin({"b": 0.08, "a": 0.03}) == ("a", pytest.approx(0.03))


def test_worst_error_by_magnitude_sign_kept_in_both_orders():
    assert wt.worst_error({"a": 0.02, "b": -0.07}) == ("b", pytest.approx(-0.07))
    assert wt.worst_error({"b": -0.07, "a": 0.02}) == ("b", pytest.approx(-0.07))
    assert wt.worst_error({"a": 0.09, "b": -0.07}) == ("a", pytest.approx(0.09))
    assert wt.worst_error({"b": -0.07, "a": 0.09}) == ("a", pytest.approx(0.09))


@pytest.mark.parametrize("bad", [{}, {"a": float("nan")}, {"a": None}, {"a": "0.1"}])
def test_worst_refuses_garbled_input(bad):
    with pytest.raises(wt.WarmError):
        wt.worst_margin(bad)
    with pytest.raises(wt.WarmError):
        wt.worst_error(bad)


def test_combine_known_answer_both_orders():
    a = {"margins": {"4.5": 0.12, "5.0": 0.10}, "held": -0.045}
    b = {"margins": {"4.5": -0.015, "5.0": 0.02}, "held": 0.031}
    for dirs in ({"cold_hot": a, "hot_cold": b}, {"hot_cold": b, "cold_hot": a}):
        figs, where_m, where_e = wt.combine(dirs)
        assert figs["warm_vctrl_margin_mv"] == pytest.approx(-15.0)
        assert figs["warm_gain_err_pct"] == pytest.approx(4.5)
        assert where_m == "hot_cold 4.5" and where_e == "cold_hot"


@pytest.mark.parametrize("bad", [{}, {"x": {"held": 0.01}}, {"x": {"margins": {"4.5": 0.1}}}, {"x": None},
                                 {"x": {"margins": {"4.5": float("nan")}, "held": 0.0}}])
def test_combine_refuses_garbled_input(bad):
    with pytest.raises(wt.WarmError):
        wt.combine(bad)


def test_direction_figures_drifts_known_answer():
    r0 = {"band": 9, "trim": 17, "after": -0.001, "step_mid_ua": 60.0, "ki_ghz_per_ma": 10.0, "f_centre": 4.6e9}
    r1 = {"held": -0.06, "up": -0.06, "down": -0.05, "trim_other": 23, "levels": {"4.5": 0.31, "5.0": 0.33},
          "margins": {"4.5": 0.11, "5.0": 0.13}, "step_mid_ua": 66.0, "ki_ghz_per_ma": 8.0, "f_centre": 4.2e9}
    f = wt.direction_figures({"name": "cold_hot", "start": r0, "other": r1})
    assert f["cold_hot_step_drift_pct"] == pytest.approx(10.0)
    assert f["cold_hot_ki_drift_pct"] == pytest.approx(-20.0)
    assert f["cold_hot_gain_err_pct"] == pytest.approx(-6.0)
    assert f["cold_hot_err_start_pct"] == pytest.approx(0.1)
    assert f["cold_hot_margin_mv"] == pytest.approx(110.0)
    assert f["cold_hot_trim"] == 17 and f["cold_hot_trim_other"] == 23


# ---------------------------------------------------------------- the vctrl sweep deck
def test_vctrl_sweep_deck_steps_vctrl_up_then_down_with_both_currents():
    text, starts, vs, currents = wt.vctrl_sweep_deck(8, 0.7, 2e-9, 60e-6, points=5, rail=0.05)
    assert vs == pytest.approx([0.05, 0.2, 0.35, 0.5, 0.65, 0.65, 0.5, 0.35, 0.2, 0.05])
    assert currents == [2e-9] * 5 + [60e-6] * 5
    assert len(starts) == 10
    line = next(l for l in text.splitlines() if l.startswith("Vc "))
    nums = [float(x) for x in re.findall(r"[-+]?\d[\d.e+-]*", line.split("PWL(")[1])]
    times, values = nums[0::2], nums[1::2]
    # the level held just before each plateau's start is the one before, and at its start the new one
    for k in range(1, 10):
        assert values[times.index(pytest.approx(starts[k], abs=1e-15))] == pytest.approx(vs[k], abs=1e-5)
    assert "Iadd vdda idac PWL(" in text and "6e-05" in text
    assert "Xring vctrl idac ir ib b0 b1 b2 b3 osc" in text
    assert text.splitlines()[0].startswith("warm-tile vctrl sweep: band 8")


def test_vctrl_sweep_deck_refuses_a_ring_deck_without_its_vctrl_source(monkeypatch):
    def no_vc(band, vc, currents, **kw):
        return "title\nVx vcs 0 0\n.end\n", [1e-9 * k for k in range(len(currents))]
    monkeypatch.setattr(mismatch, "ring_sweep_deck", no_vc)
    with pytest.raises(wt.WarmError):
        wt.vctrl_sweep_deck(8, 0.7, 0.0, 60e-6)
