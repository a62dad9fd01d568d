"""Tests of tilehop.measure.waveform: known waveforms and edge trains, and bad inputs."""
from pathlib import Path

import numpy as np
import pytest

from tilehop.measure import waveform
from tilehop.measure.waveform import (MeasureError, correction_pct, count_cycles, crossings, frequency, per_cycle_frequency,
                             phase_errors, power_mw, read_wrdata, settling_time, spur_dbc, tie, tie_pp, worst)

CASES = Path(__file__).parent / "cases"
PS = 1e-12
NS = 1e-9


def square_wave(f, duty, t_end, dt, t_rise0=50 * PS, ramp=10 * PS, vdd=0.7):
    """Trapezoid wave: ramps centred on t_rise0 + k/f (rising) and t_rise0 + (k + duty)/f (falling)."""
    period = 1 / f
    tv, vv = [0.0], [0.0]
    for k in range(int(t_end * f) + 2):
        r = t_rise0 + k * period
        fl = r + duty * period
        tv += [r - ramp / 2, r + ramp / 2, fl - ramp / 2, fl + ramp / 2]
        vv += [0.0, vdd, vdd, 0.0]
    t = np.arange(0, t_end, dt)
    return t, np.interp(t, tv, vv)


def pm_edges(f_out, n, f_mod, amp, phase=0.7, df_ppm=0.0, trend=None):
    """Edge train at f_out (offset by df_ppm), sinusoidal time modulation amp at f_mod, plus trend(t_ideal)."""
    t0 = np.arange(n) / (f_out * (1 + df_ppm * 1e-6))
    e = t0 + amp * np.sin(2 * np.pi * f_mod * t0 + phase)
    return e + (trend(t0) if trend else 0.0)


def dbc_of(amp, f_out):
    """Narrow-band PM sideband of a time amplitude amp on a carrier f_out."""
    return 20 * np.log10(2 * np.pi * f_out * amp / 2)


# ---------- read_wrdata ----------

def test_read_good_file():
    t, (v1, v2) = read_wrdata(CASES / "good_wrdata.txt", 2)
    np.testing.assert_allclose(t, np.arange(5) * PS)
    np.testing.assert_allclose(v1, [0, 0.2, 0.5, 0.7, 0.3])
    np.testing.assert_allclose(v2, [0.7, 0.5, 0.2, 0.0, 0.4])
    t2, vals = read_wrdata(str(CASES / "good_wrdata.txt"), ["v(a)", "v(b)"])
    assert len(vals) == 2 and np.array_equal(t, t2)


def test_read_good_file_crossings():
    t, (v1, v2) = read_wrdata(CASES / "good_wrdata.txt", 2)
    np.testing.assert_allclose(crossings(t, v1, 0.35, "rise"), [1.5 * PS], rtol=1e-12)
    np.testing.assert_allclose(crossings(t, v1, 0.35, "fall"), [3.875 * PS], rtol=1e-12)
    np.testing.assert_allclose(crossings(t, v2, 0.35, "fall"), [1.5 * PS], rtol=1e-12)
    np.testing.assert_allclose(crossings(t, v2, 0.35, "rise"), [3.875 * PS], rtol=1e-12)


@pytest.mark.parametrize("name", ["garbled_wrdata.txt", "ragged_wrdata.txt", "nan_wrdata.txt",
                                  "unsorted_wrdata.txt", "time_mismatch_wrdata.txt", "empty_wrdata.txt",
                                  "no_such_file.txt"])
def test_read_bad_files(name):
    with pytest.raises(MeasureError):
        read_wrdata(CASES / name, 2)


@pytest.mark.parametrize("name", ["inf_wrdata.txt", "repeated_time_wrdata.txt"])
def test_read_bad_single_vector_files(name):
    with pytest.raises(MeasureError):
        read_wrdata(CASES / name, 1)


@pytest.mark.parametrize("columns", [1, 3, 0])
def test_read_wrong_column_count(columns):
    with pytest.raises(MeasureError):
        read_wrdata(CASES / "good_wrdata.txt", columns)


def test_read_blank_file(tmp_path):
    p = tmp_path / "blank.txt"
    p.write_text("\n   \n\n")
    with pytest.raises(MeasureError):
        read_wrdata(p, 1)


def test_read_error_is_value_error():
    with pytest.raises(ValueError, match="non-numeric"):
        read_wrdata(CASES / "garbled_wrdata.txt", 2)


# ---------- crossings and frequency ----------

def test_sine_frequency():
    f = 5.37e9
    t = np.arange(0, 20 * NS, 0.5 * PS)
    v = 0.35 + 0.35 * np.sin(2 * np.pi * f * t + 0.3)
    rise = crossings(t, v, 0.35, "rise")
    fall = crossings(t, v, 0.35, "fall")
    assert abs(frequency(rise) / f - 1) < 1e-6
    assert abs(frequency(fall) / f - 1) < 1e-6
    # first rising zero crossing of sin(w t + 0.3) is at (2 pi - 0.3) / w
    assert rise[0] == pytest.approx((2 * np.pi - 0.3) / (2 * np.pi * f), abs=0.01 * PS)
    assert fall[0] == pytest.approx((np.pi - 0.3) / (2 * np.pi * f), abs=0.01 * PS)


def test_square_wave_30pct_duty_edges():
    f = 6e9
    t, v = square_wave(f, 0.3, 10 * NS, 0.25 * PS)
    rise = crossings(t, v, 0.35, "rise")
    fall = crossings(t, v, 0.35, "fall")
    n = min(rise.size, fall.size)
    assert n > 50
    np.testing.assert_allclose(rise, 50 * PS + np.arange(rise.size) / f, atol=1e-3 * PS)
    # falling edge follows its rising edge by 30% of a period (not 70%: a swapped edge fails)
    np.testing.assert_allclose(fall[:n] - rise[:n], 0.3 / f, atol=1e-3 * PS)
    assert abs(frequency(rise) / f - 1) < 1e-6
    assert abs(frequency(fall) / f - 1) < 1e-6
    # both edges together would read twice the frequency
    assert abs(frequency(np.sort(np.concatenate([rise, fall]))) / f - 2) < 0.01


def test_crossings_none():
    t = np.arange(10.0)
    assert crossings(t, np.zeros(10), 0.5).size == 0


@pytest.mark.parametrize("t, v, edge", [
    ([0, 1, 2], [0, 1], "rise"),
    ([0, 1, 2], [0, np.nan, 1], "rise"),
    ([0, 2, 1], [0, 1, 0], "rise"),
    ([0, 1, 1], [0, 1, 0], "fall"),
    ([0], [0], "rise"),
    ([0, np.inf, 2], [0, 1, 0], "fall"),
    ([0, 1, 2], [0, 1, 0], "both"),
    ([0, 1, 2], [0, 1, 0], "Rise"),
])
def test_crossings_bad_input(t, v, edge):
    with pytest.raises(MeasureError):
        crossings(t, v, 0.5, edge)


@pytest.mark.parametrize("edges", [[], [1.0], [1.0, 2.0], [1.0, 3.0, 2.0], [1.0, np.nan, 3.0]])
def test_frequency_bad_edges(edges):
    with pytest.raises(MeasureError):
        frequency(edges)


def test_per_cycle_frequency():
    edges = np.array([0.0, 1.0, 3.0, 7.0]) * NS
    t_mid, f = per_cycle_frequency(edges)
    np.testing.assert_allclose(t_mid, np.array([0.5, 2.0, 5.0]) * NS)
    np.testing.assert_allclose(f, [1e9, 0.5e9, 0.25e9])


# ---------- count_cycles ----------

def test_count_cycles_boundaries():
    edges = np.array([1.0, 2.0, 3.0, 4.0, 5.0]) * NS
    assert count_cycles(edges, 2 * NS, 4 * NS) == 2
    assert count_cycles(edges, 2 * NS, 4.001 * NS) == 3
    assert count_cycles(edges, 1.999 * NS, 4 * NS) == 2
    assert count_cycles(edges, 2.001 * NS, 4 * NS) == 1
    assert count_cycles(edges, 0, 1 * NS) == 0
    assert count_cycles(edges, 3 * NS, 3 * NS) == 0
    assert count_cycles(edges, 5 * NS, 6 * NS) == 1
    assert count_cycles(edges, 0, 10 * NS) == 5
    assert isinstance(count_cycles(edges, 0, 10 * NS), int)


# ---------- phase_errors and correction_pct ----------

@pytest.mark.parametrize("offset", [12 * PS, -12 * PS])
def test_phase_error_sign(offset):
    ref = np.arange(20) * 4 * NS + 1 * NS
    np.testing.assert_allclose(phase_errors(ref, ref + offset), offset, atol=1e-6 * PS)


def test_phase_error_no_double_pairing():
    ref = np.array([0.0, 4.0, 8.0]) * NS
    fb = np.array([4.012]) * NS
    np.testing.assert_allclose(phase_errors(ref, fb), [12 * PS], atol=1e-6 * PS)
    # an extra feedback edge is not paired, and none is paired twice
    fb2 = np.array([0.010, 2.9, 4.012, 8.0]) * NS
    np.testing.assert_allclose(phase_errors(ref, fb2), np.array([10, 12, 0]) * PS, atol=1e-6 * PS)


def test_correction_pct():
    assert correction_pct(10 * PS, 4 * PS) == pytest.approx(60)
    assert correction_pct(-10 * PS, -4 * PS) == pytest.approx(60)
    assert correction_pct(10 * PS, 15 * PS) == pytest.approx(-50)
    assert correction_pct(10 * PS, -2 * PS) == pytest.approx(120)
    with pytest.raises(MeasureError):
        correction_pct(0.0, 4 * PS)


# ---------- tie and spur ----------

def test_tie_pp_sinusoidal_jitter():
    e = pm_edges(6e9, 6000, 237e6, 3 * PS)
    assert tie_pp(e) == pytest.approx(6 * PS, rel=0.02)
    assert tie_pp(e, f=6e9) == pytest.approx(6 * PS, rel=0.02)
    assert abs(np.mean(tie(e))) < 1e-3 * PS


def test_tie_ideal_and_given_frequency():
    e = np.arange(100) / 6e9 + 7 * PS
    assert tie_pp(e) < 1e-6 * PS
    # against a clock 100 ppm slow the error ramps by 100 ppm of the span
    span = e[-1] - e[0]
    assert tie_pp(e, f=6e9 * (1 - 100e-6)) == pytest.approx(100e-6 * span, rel=1e-3)


@pytest.mark.parametrize("target", [-40.0, -60.0])
def test_spur_dbc_plain(target):
    f_out = 6e9
    amp = 2 * 10 ** (target / 20) / (2 * np.pi * f_out)
    assert dbc_of(amp, f_out) == pytest.approx(target)
    e = pm_edges(f_out, 1200, 250e6, amp)
    assert spur_dbc(e, 250e6) == pytest.approx(target, abs=0.2)


@pytest.mark.parametrize("df_ppm, trend", [
    (40.0, None),
    (-25.0, lambda t: 20 * PS * (1 - t / (200 * NS)) ** 2),
    (40.0, lambda t: -20 * PS * (1 - t / (200 * NS)) ** 2),
    (10.0, lambda t: 30 * PS * np.exp(-t / (400 * NS))),
])
def test_spur_dbc_with_offset_and_trend(df_ppm, trend):
    f_out = 6e9
    amp = 2 * 0.01 / (2 * np.pi * f_out)
    e = pm_edges(f_out, 1200, 250e6, amp, df_ppm=df_ppm, trend=trend)
    assert spur_dbc(e, 250e6) == pytest.approx(-40.0, abs=0.2)


def test_spur_dbc_trend_only_is_low():
    e = pm_edges(6e9, 1200, 250e6, 0.0, df_ppm=30, trend=lambda t: 20 * PS * (1 - t / (200 * NS)) ** 2)
    assert spur_dbc(e, 250e6) < -120


def test_spur_dbc_short_window():
    e = pm_edges(6e9, 60, 250e6, 1 * PS)  # 10 ns = 2.5 periods of 250 MHz
    with pytest.raises(MeasureError):
        spur_dbc(e, 250e6)


# ---------- power ----------

def test_power_constant_current():
    t = np.linspace(0, 10 * NS, 1001)
    i = np.full(t.size, 1.5e-3)
    assert power_mw(t, i, 0.7, 2.05 * NS, 7.33 * NS) == pytest.approx(1.05, rel=1e-12)
    assert power_mw(t, i, np.full(t.size, 0.7), 0, 10 * NS) == pytest.approx(1.05, rel=1e-12)


def test_power_linear_current_window_mean():
    t = np.linspace(0, 10 * NS, 1001)
    i = 1e-3 + 1e-3 * t / (10 * NS)  # 1 mA rising to 2 mA
    # mean current over [2, 6] ns = 1.4 mA
    assert power_mw(t, i, 0.7, 2.005 * NS, 5.995 * NS) == pytest.approx(0.7 * 1.4, rel=1e-9)


@pytest.mark.parametrize("t0, t1", [(5 * NS, 5 * NS), (6 * NS, 5 * NS), (-1 * NS, 5 * NS), (5 * NS, 11 * NS)])
def test_power_bad_window(t0, t1):
    t = np.linspace(0, 10 * NS, 101)
    with pytest.raises(MeasureError):
        power_mw(t, np.ones(t.size), 0.7, t0, t1)


# ---------- settling ----------

def test_settling_exponential():
    tau, t_start, f_final = 10 * NS, 5 * NS, 5e9
    t = np.arange(0, 200 * NS, 0.2 * NS)
    f = np.where(t < t_start, 4e9, f_final * (1 + 0.01 * np.exp(-(t - t_start) / tau)))
    assert settling_time(t, f, f_final, 100, t_start) == pytest.approx(tau * np.log(100), rel=0.005)
    assert settling_time(t, f, f_final, 1000, t_start) == pytest.approx(tau * np.log(10), rel=0.005)


def test_settling_ringing_uses_last_excursion():
    tau, f_final = 10 * NS, 5e9
    t = np.arange(0, 200 * NS, 0.05 * NS)
    f = f_final * (1 - 0.01 * np.exp(-t / tau) * np.cos(2 * np.pi * t / (8 * NS)))
    ts = settling_time(t, f, f_final, 100, 0.0)
    assert ts <= tau * np.log(100)
    assert ts > tau * np.log(100) - 8 * NS
    assert np.all(np.abs(f[t > ts + 0.1 * NS] / f_final - 1) <= 100e-6)


def test_settling_already_settled_and_never():
    t = np.arange(0, 100 * NS, 1 * NS)
    assert settling_time(t, np.full(t.size, 5e9 * (1 + 5e-6)), 5e9, 10, 20 * NS) == 0.0
    with pytest.raises(MeasureError, match="never settles"):
        settling_time(t, np.full(t.size, 5e9 * (1 + 50e-6)), 5e9, 10, 20 * NS)
    with pytest.raises(MeasureError):
        settling_time(t, np.full(t.size, 5e9), 5e9, 10, 200 * NS)


# ---------- worst ----------

def test_worst_both_orders():
    assert worst([-3.0, 2.0]) == -3.0
    assert worst([2.0, -3.0]) == -3.0
    assert worst([3.0, -2.0]) == 3.0
    assert worst([-2.0, 3.0]) == 3.0
    assert worst(np.array([1.0, -7.5, 4.0])) == -7.5
    assert worst([-3.0, 2.0], key=lambda x: x) == 2.0
    with pytest.raises(MeasureError):
        worst([])


# ---------------------------------------------------------------- cycles_between
def test_cycles_between_counts_whole_and_fractional_cycles():
    edges = np.arange(0, 200) / 6e9 + 13e-12
    assert waveform.cycles_between(edges, 20e-9, 30e-9) == pytest.approx(60.0, abs=1e-9)
    # a quarter-period shift of the window's end adds a quarter cycle, whatever the edges' own phase
    assert waveform.cycles_between(edges, 20e-9, 30e-9 + 0.25 / 6e9) == pytest.approx(60.25, abs=1e-9)
    # half the frequency gives half the cycles (a factor of 2 is caught)
    assert waveform.cycles_between(np.arange(0, 200) / 3e9, 20e-9, 30e-9) == pytest.approx(30.0, abs=1e-9)


def test_cycles_between_outside_the_edges_fails():
    edges = np.arange(0, 10) * 1e-9
    with pytest.raises(MeasureError):
        waveform.cycles_between(edges, -1e-9, 5e-9)
    with pytest.raises(MeasureError):
        waveform.cycles_between(edges, 5e-9, 4e-9)
