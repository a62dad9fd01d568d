"""Tests of tilehop.bench.transistor's figures: the in-lock gate, the open-loop ppm, and the count and correction, on
synthetic waveforms of a transistor run (reference, divider and output edges made from known phases)."""
import numpy as np
import pytest

from tilehop.bench import transistor
from tilehop.measure.waveform import MeasureError

VDD = 0.7
FREF = 250e6
N = 24
T_REF0 = 5.9e-9
OFFSET = 60e-12
DT = 0.5e-12


def square(phase):
    """Rail-to-rail wave that rises where phase is a whole number (edges about 4 ps wide at 6 GHz)."""
    return VDD / 2 * (1 + np.tanh(30 * np.sin(2 * np.pi * phase)))


def run(open_ppm=0.0, lock_ppm=0.0, corrected=0.0, t_end=T_REF0 + 10.3 / FREF):
    """Waveforms of a run: the output at N fref (1 + open_ppm) before the first reference edge and N fref
    (1 + lock_ppm) after it, plus a phase step that moves the divider by `corrected` seconds (earlier) spread evenly
    over the ten cycles; the divider's first edge comes OFFSET after the first reference edge."""
    t = np.arange(0, t_end, DT)
    f = N * FREF
    t_fb0 = T_REF0 + OFFSET
    rate = np.where(t < T_REF0, f * (1 + open_ppm * 1e-6), f * (1 + lock_ppm * 1e-6))
    ramp = np.clip((t - T_REF0) / (10 / FREF), 0, 1) * corrected * f
    phase_out = np.concatenate([[0.0], np.cumsum((rate[1:] + rate[:-1]) / 2 * DT)]) + ramp
    phase_out -= np.interp(t_fb0, t, phase_out)
    out = square(phase_out)
    fb = np.where(t > T_REF0 - 1e-9, square(phase_out / N), 0.0)
    ref = np.where(t >= T_REF0 - 0.25 / FREF, square(FREF * (t - T_REF0)), 0.0)
    idd = np.full(t.shape, -10e-3)
    return t, ref, fb, out, idd


def figures(**kw):
    t, ref, fb, out, idd = run(**kw)
    return transistor.run_figures(t, ref, fb, out, idd, VDD, N, 1.85e-9, T_REF0)


def test_in_lock_run_counts_and_corrects():
    got = figures(corrected=30e-12)
    assert got["tr_count_err"] == 0
    assert abs(got["tr_open_ppm"]) < 5
    assert got["tr_offset_start_ps"] == pytest.approx(60, abs=1)
    assert got["tr_offset_end_ps"] == pytest.approx(30, abs=1.5)
    assert got["tr_correction_pct"] == pytest.approx(50, abs=3)
    # removing 30 ps over 40 ns moves the window's mean by +750 ppm (the output ran ahead)
    assert got["tr_window_ppm"] == pytest.approx(750, abs=40)
    assert got["power_mw"] == pytest.approx(7.0, rel=1e-3)


def test_open_loop_ppm_known_offset_and_sign():
    t, ref, fb, out, idd = run(open_ppm=300)
    ppm, edges = transistor.open_loop_ppm(t, out, VDD, 1e-9, T_REF0 - 10e-12, N)
    assert ppm == pytest.approx(300, abs=10)
    assert edges > 20
    t, ref, fb, out, idd = run(open_ppm=-300)
    assert transistor.open_loop_ppm(t, out, VDD, 1e-9, T_REF0 - 10e-12, N)[0] == pytest.approx(-300, abs=10)


def test_refused_when_not_started_in_lock():
    for ppm in (2 * transistor.WINDOW_PPM, -2 * transistor.WINDOW_PPM):
        with pytest.raises(MeasureError, match="not started in lock"):
            figures(open_ppm=ppm)


def test_refused_when_pulling_in_over_the_window():
    # started in lock, but the output runs 1 % fast over the ten cycles (a pull-in, as the slow run did)
    with pytest.raises(MeasureError, match="not in lock over the ten cycles"):
        figures(lock_ppm=1e4)


def test_too_short_run_raises():
    with pytest.raises(MeasureError):
        figures(t_end=T_REF0 + 5 / FREF)


def test_no_output_edges_raises():
    t, ref, fb, out, idd = run()
    with pytest.raises(MeasureError):
        transistor.open_loop_ppm(t, np.zeros_like(out), VDD, 1e-9, T_REF0, N)


def test_count_figures_known_counts():
    t = np.arange(0, 21e-9, DT)
    f_out = 5.5e9
    out = square(f_out * t)
    fb = square(f_out * t / 12)
    ref = np.where(t >= 3.5e-9, square(FREF * (t - 4e-9)), 0.0)
    vpre = np.full(t.shape, 0.35)
    vctrl = vpre + np.where((t > 10e-9) & (t < 11e-9), 2e-3, 0.0) + np.where(t > 20.5e-9, 9e-3, 0.0)
    got = transistor.count_figures(t, ref, fb, out, vctrl, vpre, VDD, 12)
    # fb at 458.3 MHz over 16 ns: edges at k * 2.18 ns, 4 ns <= t < 20 ns holds k = 2..9
    assert got["band_count"] == 8
    assert got["band_count_out"] == pytest.approx(16e-9 * f_out / 12, abs=0.01)
    assert got["band_vctrl_dist_mv"] == pytest.approx(2.0, abs=0.01)
    assert got["band_vpre_v"] == pytest.approx(0.35)


def test_count_figures_without_reference_raises():
    t = np.arange(0, 21e-9, DT)
    with pytest.raises(MeasureError):
        transistor.count_figures(t, np.zeros_like(t), square(t * 4e8), square(t * 5e9), t * 0, t * 0, VDD, 12)


class FakeCorner:
    """Stands in for tilehop.bench.common.Corner: runs nothing, its window is the slow corner's."""
    vdd = 0.665

    def each(self, function, items):
        return [function(item) for item in items]


STATE = {"ring_osc": 0.665}


def no_state(monkeypatch, slope=550e3):
    monkeypatch.setattr(transistor, "ring_state", lambda c, band, v: STATE)
    monkeypatch.setattr(transistor, "deck_slope", lambda c, band, v: slope)


def test_solve_start_finds_the_voltage_of_a_curved_ring(monkeypatch):
    # open-loop ppm of a ring with the slope (550 ppm/mV) and curvature of the slow corner, on target at 0.35 V
    def fake_run(c, band, v, label, state):
        return {"v": v, "ppm": 550e3 * (v - 0.35) - 2.0e6 * (v - 0.35) ** 2, "fb0": 6.2e-9}
    monkeypatch.setattr(transistor, "start_run", fake_run)
    no_state(monkeypatch)
    found, tried = transistor.solve_start(FakeCorner(), 14, 0.362)
    assert abs(found["ppm"]) <= transistor.SOLVE_PPM
    assert found["state"] == STATE
    assert found["v"] == pytest.approx(0.35, abs=1e-4)
    assert tried[0]["v"] == 0.362
    assert len(tried) <= 5


def test_solve_start_takes_one_newton_step_with_a_true_deck_slope(monkeypatch):
    # a straight ring whose deck slope is the top's: the second run lands on the target
    monkeypatch.setattr(transistor, "start_run",
                        lambda c, band, v, label, state: {"v": v, "ppm": 2.5e6 * (v - 0.335), "fb0": 6.1e-9})
    no_state(monkeypatch, slope=2.5e6)
    found, tried = transistor.solve_start(FakeCorner(), 11, 0.334)
    assert [round(r["v"], 6) for r in tried] == [0.334, 0.335]
    assert found["ppm"] == pytest.approx(0, abs=1e-6)


def test_solve_start_recovers_from_a_deck_slope_a_fifth_off(monkeypatch):
    monkeypatch.setattr(transistor, "start_run",
                        lambda c, band, v, label, state: {"v": v, "ppm": 2.5e6 * (v - 0.335), "fb0": 6.1e-9})
    no_state(monkeypatch, slope=2.0e6)
    found, tried = transistor.solve_start(FakeCorner(), 11, 0.334)
    assert abs(found["ppm"]) <= transistor.SOLVE_PPM
    assert len(tried) == 3


def test_solve_start_refuses_a_voltage_outside_the_window(monkeypatch):
    monkeypatch.setattr(transistor, "start_run",
                        lambda c, band, v, label, state: {"v": v, "ppm": 1e4 + 100 * v, "fb0": 6e-9})
    no_state(monkeypatch)
    with pytest.raises(MeasureError):
        transistor.solve_start(FakeCorner(), 14, 0.36)


def test_solve_start_stops_when_the_secant_steps_onto_a_voltage_already_run(monkeypatch):
    # a noisy ring (the fast corner's time-step noise): the ppm jumps by +-40 around a slope of 1100 ppm/mV, so the
    # secant of the two nearest runs can point back at one of them; the solve must not rerun it but take the nearest
    # within the window bound
    calls = []

    def fake_run(c, band, v, label, state):
        calls.append(v)
        noise = 40.0 if round(v * 1e6) % 2 else -40.0
        return {"v": v, "ppm": 1.1e6 * (v - 0.3747) + noise, "fb0": 6.2e-9}
    monkeypatch.setattr(transistor, "start_run", fake_run)
    no_state(monkeypatch, slope=1.1e6)
    found, tried = transistor.solve_start(FakeCorner(), 9, 0.3745)
    assert abs(found["ppm"]) <= transistor.WINDOW_PPM
    assert len(calls) == len(set(round(v, 7) for v in calls)) == len(tried)
    assert len(tried) <= 1 + transistor.SOLVE_RUNS


class DeckCorner(FakeCorner):
    """Runs the bias and ring decks as formulas: ib 20 uA, the ring at 6 GHz (1 + 2.5 (v - 0.335) / mV x 1e-3)."""

    def __init__(self, falling=False):
        self.runs = []
        self.sign = -1 if falling else 1

    def run(self, deck, label, **params):
        self.runs.append((deck, label, params))
        if deck == "bias.sp":
            return {"ib_ua": 20.0}, None
        assert params["ibias"] == pytest.approx(20e-6) and params["iadd"] == 80e-6
        return {"f_ghz": 6.0 * (1 + self.sign * 2.5 * (params["vc"] - 0.335))}, None


def test_deck_slope_known_answer_on_whole_millivolts(monkeypatch):
    monkeypatch.setattr(transistor, "dac_current", lambda c, code, trim, v: 80e-6)
    c = DeckCorner()
    assert transistor.deck_slope(c, 11, 0.33412) == pytest.approx(2.5e6)
    assert [params["vc"] for deck, _, params in c.runs if deck == "ring.sp"] == [0.332, 0.336]
    assert [label for deck, label, _ in c.runs if deck == "ring.sp"] == ["slope_b11_v0.332", "slope_b11_v0.336"]


def test_deck_slope_refuses_a_ring_that_runs_slower_with_vctrl(monkeypatch):
    monkeypatch.setattr(transistor, "dac_current", lambda c, code, trim, v: 80e-6)
    with pytest.raises(MeasureError, match="no faster"):
        transistor.deck_slope(DeckCorner(falling=True), 11, 0.335)


def ring_run(t_end=2.5e-9, swing=VDD, period=166e-12):
    """A ring state run's columns: osc a square wave rising at whole periods from 0.1 ns, and n1 its phase in
    cycles, so a node's value tells the instant it was taken at."""
    t = np.arange(1.5e-9, t_end, 0.5e-12)
    phase = (t - 0.1e-9) / period
    osc = swing / VDD * square(phase)
    return t, (osc, phase) + tuple(np.zeros_like(t) for _ in transistor.RING_NODES[2:])


def test_ring_state_taken_mid_way_through_the_last_high_half_cycle():
    t, values = ring_run()
    state = transistor.state_at_osc_high(t, values, VDD)
    assert set(state) == {f"ring_{name}" for name in transistor.RING_NODES}
    # last rise before 2.5 ns at 0.1 + 14 periods = 2.424 ns, but its fall comes after the end: the high half-cycle
    # before it (13 periods) is the last whole one, and its middle lies a quarter cycle after the rise
    assert state["ring_n1"] == pytest.approx(13.25, abs=0.01)
    assert state["ring_osc"] == pytest.approx(VDD, abs=1e-3)


def test_ring_state_refused_when_the_ring_does_not_run():
    t, values = ring_run()
    flat = (np.full_like(t, 0.3),) + values[1:]
    with pytest.raises(MeasureError, match="rail to rail"):
        transistor.state_at_osc_high(t, flat, VDD)
    t, values = ring_run(swing=0.4)
    with pytest.raises(MeasureError, match="rail to rail"):
        transistor.state_at_osc_high(t, values, VDD)
    # two edges only: a ring still starting
    t, values = ring_run(period=500e-12)
    with pytest.raises(MeasureError, match="fewer than 3"):
        transistor.state_at_osc_high(t, values, VDD)
