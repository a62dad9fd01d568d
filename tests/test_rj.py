"""Known answers for the random-jitter estimate's arithmetic (tilehop.bench.rj): the ISF's rms and dc, kicks' phase shifts
from crossing times, the phase-noise formula, the integral over 1-125 MHz, the loop's transfers, the .noise reader."""
import math
from pathlib import Path

import numpy as np
import pytest

from tilehop.bench import rj
from tilehop.measure import waveform
from tilehop.model import pll

CASES = Path(__file__).parent / "cases"
RAW = CASES / "rj"


# ---------------------------------------------------------------- the ISF's statistics
def sinusoid(x):
    return 0.3 + 0.8 * np.cos(x + 0.4) + 0.2 * np.cos(3 * x - 1.0)


def test_isf_rms_and_dc_of_a_sinusoid_exactly():
    x = 2 * math.pi * np.arange(36) / 36
    order = np.random.default_rng(3).permutation(36)      # any order of the samples
    rms, dc = rj.isf_stats(x[order], sinusoid(x)[order])
    assert rms == pytest.approx(math.sqrt(0.3 ** 2 + 0.8 ** 2 / 2 + 0.2 ** 2 / 2), rel=1e-12, abs=0)
    assert dc == pytest.approx(0.3, rel=1e-12, abs=0)


def test_isf_swapped_sign_shows_in_dc():
    x = 2 * math.pi * np.arange(36) / 36
    rms, dc = rj.isf_stats(x, -sinusoid(x))
    assert dc == pytest.approx(-0.3, rel=1e-12, abs=0)
    assert rms == pytest.approx(math.sqrt(0.3 ** 2 + 0.8 ** 2 / 2 + 0.2 ** 2 / 2), rel=1e-12, abs=0)


def test_gamma_from_kicks_scales():
    g = rj.gamma_from_kicks([0.001, -0.002], 2e-15, 400e-15)
    assert g == pytest.approx([2 * math.pi * 0.2, -2 * math.pi * 0.4], rel=1e-12, abs=0)
    g2 = rj.gamma_from_kicks([0.001], 4e-15, 400e-15)           # twice the charge: half the ISF
    assert g2[0] == pytest.approx(g[0] / 2, rel=1e-12, abs=0)


@pytest.mark.parametrize("bad", [[], [0.1, float("nan")], [[0.1, 0.2]], "abc"])
def test_isf_garbled_raises(bad):
    with pytest.raises(rj.RjError):
        rj.isf_stats(bad, bad)


def test_isf_wrong_length_raises():
    with pytest.raises(rj.RjError):
        rj.isf_stats([0.0, 1.0, 2.0, 3.0], [1.0, 2.0, 3.0])
    with pytest.raises(rj.RjError):
        rj.gamma_from_kicks([0.001], 0.0, 1e-13)


# ---------------------------------------------------------------- kicks' phase shifts from crossings
def synthetic(shifts, period=1 / 6e9, offsets=(0.0, 0.5, 1 / 3, 5 / 6, 2 / 3, 1 / 6), t_end=40e-9, t0=0.7e-9,
              spacing=5.1):
    """Crossing classes of an oscillator whose phase (cycles) is t / period plus the shifts of the kicks before t;
    class c crosses where the phase is a whole number plus offsets[c]. Kicks every `spacing` cycles from 2 ns."""
    kicks = 2e-9 + np.arange(len(shifts)) * spacing * period
    classes = []
    for o in offsets:
        n = np.arange(math.ceil((t0 / period) - o), math.floor(t_end / period - o))
        t = (n + o) * period
        for _ in range(3):       # the shift before a crossing depends on its time: settle it
            shift = np.array([np.sum(np.asarray(shifts)[kicks < tt]) for tt in t])
            t = (n + o - shift) * period
        classes.append(t)
    return classes, kicks


def test_kick_shifts_recover_known_shifts_and_signs():
    shifts = 0.002 * np.sin(np.arange(12) * 1.3) + np.array([0.001, -0.001] * 6)
    classes, kicks = synthetic(shifts)
    got = rj.kick_shifts(classes, kicks, 1 / 6e9, settle_cycles=1.5)
    assert got["dphi"] == pytest.approx(shifts, abs=1e-9)
    assert got["resid_rms"] < 1e-18
    # the kick's phase: 2 ns is 12 whole cycles at 6 GHz, then 5.1 cycles a kick plus the shifts before it
    expected = np.mod(np.arange(12) * 5.1 + np.concatenate([[0], np.cumsum(shifts)[:-1]]), 1.0) * 2 * math.pi
    diff = np.angle(np.exp(1j * (got["x"] - expected)))
    assert np.max(np.abs(diff)) < 1e-6


def test_kick_shifts_delay_is_negative():
    classes, kicks = synthetic([-0.003, 0.003, -0.003])
    got = rj.kick_shifts(classes, kicks, 1 / 6e9)
    assert got["dphi"][0] == pytest.approx(-0.003, abs=1e-9)
    assert got["dphi"][1] == pytest.approx(0.003, abs=1e-9)


def test_kick_shifts_phase_of_the_kicked_class():
    classes, kicks = synthetic([0.001, 0.001])
    base = rj.kick_shifts(classes, kicks, 1 / 6e9)
    other = rj.kick_shifts(classes, kicks, 1 / 6e9, kicked_class=[2, 2])
    # class 2 crosses a third of a cycle after class 0: its own phase is a third of a cycle less
    diff = np.angle(np.exp(1j * (base["x"] - other["x"] - 2 * math.pi / 3)))
    assert np.max(np.abs(diff)) < 1e-6


def test_kick_shifts_garbled_raises():
    classes, kicks = synthetic([0.001, 0.002])
    bad = [c.copy() for c in classes]
    bad[1][5] = float("nan")
    with pytest.raises(rj.RjError):
        rj.kick_shifts(bad, kicks, 1 / 6e9)
    with pytest.raises(rj.RjError):
        rj.kick_shifts(classes, kicks[::-1], 1 / 6e9)           # kicks not increasing
    with pytest.raises(rj.RjError):
        rj.kick_shifts([], kicks, 1 / 6e9)
    with pytest.raises(rj.RjError):                             # kicks too close for their segments
        rj.kick_shifts(classes, kicks[0] + np.arange(3) * 0.5 / 6e9, 1 / 6e9)
    with pytest.raises(rj.RjError):
        rj.kick_shifts(classes, kicks, 1 / 6e9, kicked_class=[0])


# ---------------------------------------------------------------- the ISF deck's stage nodes
PERIOD = 1 / 6e9
NODE_OFFSETS = (0.0, 2 / 3, 1 / 3)      # cycles: n2 and n3 lag n1 as in a three-stage ring


def sine(u):
    return 0.15 + 0.15 * np.sin(2 * math.pi * u)      # 0 to 0.3 V: rises through 0.15 V at u = 0, falls at u = 0.5


def trapezoid(u):
    # 0.02 to 0.3 V: rises through 0.16 V at u = 0 (edge 0.1 cycle), falls through it at u = 0.3 (edge 0.2 cycle)
    w = np.mod(u + 0.05, 1.0)
    return np.interp(w, [0.0, 0.1, 0.25, 0.45, 1.0], [0.02, 0.3, 0.3, 0.02, 0.02])


def ring_waves(shifts, shape, step=1e-12):
    """Three stage nodes of a ring at 6 GHz whose phase (cycles) is t / PERIOD plus the shifts of the kicks before t,
    the kicks spaced as in the ISF run (kick j into node j mod 3)."""
    n = len(shifts)
    tsp = (rj.CYCLES_APART + 1 / n) * PERIOD
    kicks = rj.T_START + np.arange(n) * tsp
    t = np.arange(0.0, rj.T_START + n * tsp - 0.3 * PERIOD, step)
    phase = t / PERIOD + np.array([np.sum(np.asarray(shifts)[kicks < tt]) for tt in t])
    waves = [shape(phase - o) for o in NODE_OFFSETS]
    before = kicks / PERIOD + np.concatenate([[0.0], np.cumsum(shifts)[:-1]])
    x = 2 * math.pi * np.mod(before - np.array([NODE_OFFSETS[j % 3] for j in range(n)]), 1.0)
    return t, waves, kicks, x


KNOWN_SHIFTS = np.array([0.003, -0.002, 0.0015, -0.004, 0.0025, 0.001, -0.003, 0.002, -0.0015, 0.004, -0.001,
                         0.0035])


@pytest.mark.parametrize("shape", [sine, trapezoid])
def test_isf_shifts_of_a_swing_below_half_vdd(shape):
    t, waves, kicks, x = ring_waves(KNOWN_SHIFTS, shape)
    assert all(waveform.crossings(t, v, 0.7 / 2, "rise").size == 0 for v in waves)    # never reaches vdd/2
    shifts, rises, levels = rj.isf_shifts(t, waves, kicks, PERIOD, 0.7)
    assert shifts["dphi"] == pytest.approx(KNOWN_SHIFTS, abs=2e-5)
    assert np.max(np.abs(np.angle(np.exp(1j * (shifts["x"] - x))))) < 2e-3
    assert levels == pytest.approx([0.15 if shape is sine else 0.16] * 3, abs=1e-4)
    # the ISF from those shifts: 2 fC kicks on a 400 fC swing
    gamma = rj.gamma_from_kicks(shifts["dphi"], 2e-15, 400e-15)
    assert gamma == pytest.approx(2 * math.pi * KNOWN_SHIFTS * 200, abs=2 * math.pi * 2e-5 * 200)


def test_stage_crossings_rise_and_fall_at_their_own_times():
    t, waves, kicks, _ = ring_waves(KNOWN_SHIFTS[:3], trapezoid)
    classes, levels = rj.stage_crossings(t, waves, rj.T_SETTLED, rj.T_START, 0.1, after=rj.T_SETTLED)
    for node, offset in enumerate(NODE_OFFSETS):
        rise, fall = classes[2 * node], classes[2 * node + 1]
        rise, fall = rise[rise < rj.T_START], fall[fall < rj.T_START]
        expected_rise = (np.arange(6, 13) + offset) * PERIOD
        expected_fall = (np.arange(6, 13) + offset + 0.3) * PERIOD
        expected_rise = expected_rise[(expected_rise > rj.T_SETTLED) & (expected_rise < rj.T_START)]
        expected_fall = expected_fall[(expected_fall > rj.T_SETTLED) & (expected_fall < rj.T_START)]
        assert rise == pytest.approx(expected_rise, abs=0.05e-12)
        assert fall == pytest.approx(expected_fall, abs=0.05e-12)


def test_isf_phase_is_taken_from_the_rising_edge():
    # the trapezoid falls 0.3 cycle after it rises: the kicks' phases read from the falling edge would be 0.3 cycle
    # less than the rising edge's
    t, waves, kicks, x = ring_waves(KNOWN_SHIFTS, trapezoid)
    shifts, _, _ = rj.isf_shifts(t, waves, kicks, PERIOD, 0.7)
    assert np.max(np.abs(np.angle(np.exp(1j * (shifts["x"] - x))))) < 2e-3
    inverted = [0.32 - v for v in waves]       # the same nodes upside down: rises where the original fell
    flipped, _, _ = rj.isf_shifts(t, inverted, kicks, PERIOD, 0.7)
    lag = np.angle(np.exp(1j * (flipped["x"] - x)))
    assert lag == pytest.approx(np.full(KNOWN_SHIFTS.size, -2 * math.pi * 0.3), abs=2e-3)
    assert flipped["dphi"] == pytest.approx(KNOWN_SHIFTS, abs=2e-5)


def test_mid_level_from_the_settled_window_only():
    t = np.linspace(0, 2e-9, 2001)
    v = 0.2 + 0.1 * np.sin(2 * math.pi * t / PERIOD)
    v[t < 0.5e-9] += 0.4 * np.exp(-t[t < 0.5e-9] / 0.1e-9)        # start-up overshoot outside the window
    assert rj.mid_level(t, v, 1e-9, 2e-9, 0.1) == pytest.approx(0.2, abs=1e-4)
    assert rj.mid_level(t, v[::-1], 0.0, 1e-9, 0.1) == pytest.approx(0.2, abs=1e-4)     # high first, then low


def test_stage_that_does_not_swing_raises():
    t = np.linspace(0, 2e-9, 2001)
    v = 0.2 + 0.01 * np.sin(2 * math.pi * t / PERIOD)
    with pytest.raises(rj.RjError):
        rj.mid_level(t, v, 1e-9, 2e-9, 0.1)
    with pytest.raises(rj.RjError):                 # no samples in the window
        rj.mid_level(t, v, 3e-9, 4e-9, 0.1)


def test_read_isf_good():
    t, waves = rj.read_isf(RAW / "isf_good.txt")
    assert t == pytest.approx(np.arange(6) * 1e-12, rel=1e-12, abs=0)
    assert len(waves) == 4
    assert waves[0] == pytest.approx(np.arange(6) * 0.01, rel=1e-12, abs=1e-15)
    assert waves[1] == pytest.approx(0.3 - np.arange(6) * 0.01, rel=1e-12, abs=0)


@pytest.mark.parametrize("name", ["isf_garbled.txt", "isf_ragged.txt", "isf_absent.txt"])
def test_read_isf_garbled_or_missing_raises(name):
    with pytest.raises(rj.RjError):
        rj.read_isf(RAW / name)


def test_isf_of_a_ring_that_does_not_oscillate_raises():
    t, waves = rj.read_isf(RAW / "isf_flat.txt")
    with pytest.raises(rj.RjError):
        rj.isf_shifts(t, waves[:3], rj.T_START + np.arange(3) * 0.85e-9, PERIOD, 0.7)


# ---------------------------------------------------------------- phase noise, integral, jitter
def test_ring_phase_psd_white_by_hajimiri():
    x = 2 * math.pi * np.arange(24) / 24
    gamma = sinusoid(x)
    f = np.array([1e6, 1e7])
    qmax, s = 400e-15, 1e-22
    got = rj.ring_phase_psd(f, x, gamma, qmax, x, np.full(24, s), np.zeros((24, 2)), nodes=3)
    rms2 = 0.3 ** 2 + 0.8 ** 2 / 2 + 0.2 ** 2 / 2
    assert got == pytest.approx(3 * rms2 * s / (qmax ** 2 * (2 * math.pi * f) ** 2), rel=1e-12, abs=0)
    doubled = rj.ring_phase_psd(f, x, gamma, qmax, x, np.full(24, 2 * s), np.zeros((24, 2)), nodes=3)
    assert doubled / got == pytest.approx([2.0, 2.0], rel=1e-12, abs=0)


def test_ring_phase_psd_flicker_meets_the_dc_term_only():
    x = 2 * math.pi * np.arange(24) / 24
    f = np.array([1e6])
    sf = np.full((24, 1), 1e-20)
    zero_dc = rj.ring_phase_psd(f, x, np.cos(x), 1e-13, x, np.zeros(24), sf, nodes=1)
    assert zero_dc[0] == pytest.approx(0.0, abs=1e-30)
    with_dc = rj.ring_phase_psd(f, x, 0.5 + np.cos(x), 1e-13, x, np.zeros(24), sf, nodes=1)
    assert with_dc[0] == pytest.approx(0.25 * 1e-20 / (1e-26 * (2 * math.pi * 1e6) ** 2), rel=1e-12, abs=0)
    flipped = rj.ring_phase_psd(f, x, -0.5 - np.cos(x), 1e-13, x, np.zeros(24), sf, nodes=1)
    assert flipped[0] == pytest.approx(with_dc[0], rel=1e-12, abs=0)


def test_ring_phase_psd_wrong_shape_raises():
    x = 2 * math.pi * np.arange(6) / 6
    with pytest.raises(rj.RjError):
        rj.ring_phase_psd([1e6], x, np.cos(x), 1e-13, x, np.ones(5), np.zeros((6, 1)))
    with pytest.raises(rj.RjError):
        rj.ring_phase_psd([1e6], x, np.cos(x), 1e-13, x, np.ones(6), np.zeros((6, 2)))


def test_integral_of_one_over_f_squared_against_closed_form():
    a = 3e-3
    f = np.logspace(5, 9, 21)                               # coarse: 5 points a decade
    got = rj.integrate_psd(f, a / f ** 2)
    assert got == pytest.approx(a * (1 / 1e6 - 1 / 125e6), rel=1e-9, abs=0)
    assert rj.integrate_psd(f, 2 * a / f ** 2) == pytest.approx(2 * got, rel=1e-12, abs=0)
    assert rj.integrate_psd(f, a / f) == pytest.approx(a * math.log(125), rel=1e-9, abs=0)


def test_integral_outside_the_density_raises():
    f = np.logspace(6.5, 9, 11)
    with pytest.raises(rj.RjError):
        rj.integrate_psd(f, 1 / f ** 2)
    with pytest.raises(rj.RjError):
        rj.integrate_psd(np.logspace(5, 9, 5), np.array([1.0, 2.0, float("nan"), 1.0, 1.0]))


def test_jitter_of_a_known_variance():
    assert rj.jitter_ps((2 * math.pi * 6e9 * 1e-12) ** 2) == pytest.approx(1.0, rel=1e-12, abs=0)
    assert rj.jitter_ps(4 * (2 * math.pi * 6e9 * 1e-12) ** 2) == pytest.approx(2.0, rel=1e-12, abs=0)
    with pytest.raises(rj.RjError):
        rj.jitter_ps(float("nan"))


# ---------------------------------------------------------------- the loop's transfers
def test_transfers_high_and_low_pass():
    p = pll.Params.from_json(CASES / "model_params_typ.json")
    band = p.dac_band
    v = p.v_lock(band, 6e9)
    f = np.array([1e4, 1e10])
    h = rj.transfers(p, band, v, 24, f, ki=1e13)
    assert h["vco"][0] < 1e-4 and h["vco"][1] == pytest.approx(1.0, rel=1e-3, abs=0)
    icp = (p.icp_up + p.icp_dn) / 2
    assert h["vctrl"][0] == pytest.approx((2 * math.pi * 24 / icp) ** 2, rel=1e-3, abs=0)
    assert h["vctrl"][1] < 1e-4 * h["vctrl"][0]
    assert h["sum"] == pytest.approx((1e13 / f) ** 2 * h["vco"], rel=1e-12, abs=0)
    fc, _ = p.margins(band, v, 24)
    at_fc = rj.loop_gain(p, band, v, 24, [fc])
    assert abs(at_fc[0]) == pytest.approx(1.0, rel=1e-3, abs=0)


def test_chopped_psd_white_by_duty_flicker_by_duty_squared():
    f = np.logspace(6, 9, 4)
    white = np.full(4, 1e-22)
    assert rj.chopped_psd(f, white, 0.01, 1e9) == pytest.approx(white * 0.01, rel=1e-12, abs=0)
    flick = white * (1 + 1e9 / f)
    got = rj.chopped_psd(f, flick, 0.01, 1e9)
    # the white floor is the density at 1 GHz, 2e-22: the duty scales it, duty^2 the excess above it
    assert got[0] == pytest.approx(2e-22 * 0.01 + (1001e-22 - 2e-22) * 1e-4, rel=1e-9, abs=0)
    with pytest.raises(rj.RjError):
        rj.chopped_psd(f, white, 0.0, 1e9)


# ---------------------------------------------------------------- .noise output
def test_read_raw_good():
    f, total, devices = rj.read_raw(RAW / "good_noise.txt")
    assert f == pytest.approx([1e6, 1e7, 1e8], rel=1e-12, abs=0)
    assert total == pytest.approx([5e-12, 10e-12, 1e-12], rel=1e-12, abs=0)
    assert sorted(devices) == ["n.xa.nm1", "r.xb.r1"]          # the generator line nm1_id is not a device
    assert devices["n.xa.nm1"] == pytest.approx([3e-12, 6e-12, 0.0], rel=1e-12, abs=0)
    assert rj.group_psd(devices, r"^n\.xa\.") == pytest.approx([9e-24, 36e-24, 0.0], rel=1e-12, abs=0)
    assert rj.group_psd(devices, r"xa|xb") == pytest.approx(total ** 2, rel=1e-12, abs=0)


@pytest.mark.parametrize("name", ["nan_noise.txt", "missing_line_noise.txt", "bad_total_noise.txt",
                                  "no_devices_noise.txt", "absent_noise.txt"])
def test_read_raw_garbled_or_missing_raises(name):
    with pytest.raises(rj.RjError):
        rj.read_raw(RAW / name)


def test_group_without_devices_raises():
    _, _, devices = rj.read_raw(RAW / "good_noise.txt")
    with pytest.raises(rj.RjError):
        rj.group_psd(devices, r"^n\.xcp\.", "cp")


def test_interp_loglog_exact_on_a_power_law_and_bounded():
    f = np.logspace(6, 10, 5)
    assert rj.interp_loglog([3e7], f, 1 / f) == pytest.approx([1 / 3e7], rel=1e-12, abs=0)
    with pytest.raises(rj.RjError):
        rj.interp_loglog([2e10], f, 1 / f)
