"""Tests of tilehop.bench.supply: the ripple's frequency modulation (Kvdd) from edge times, and the secant search of the
supply deck's control voltage (on a stand-in frequency curve instead of ngspice)."""
import numpy as np
import pytest

from tilehop.bench import supply
from tilehop.bench.common import F_LOCK
from tilehop.measure.waveform import MeasureError

NS = 1e-9


def fm_edges(f0, df, f_mod, t_end, t0=2 * NS, phase0=0.3):
    """Rising edges of a clock whose frequency is f0 + df sin(2 pi f_mod t), from its phase on a fine grid."""
    w = 2 * np.pi * f_mod
    t = np.linspace(0, t_end, 2_000_001)
    cycles = f0 * t - df / w * (np.cos(w * t) - 1) + phase0
    k = np.arange(np.ceil(cycles[0]), np.floor(cycles[-1]) + 1)
    e = np.interp(k, cycles, t)
    return e[e > t0]


@pytest.mark.parametrize("df", [40e6, -25e6])
def test_ripple_fm_gain_and_sign(df):
    e = fm_edges(6e9, df, 100e6, 32 * NS)
    fm = supply.ripple_fm(e, 100e6, 5e-3)
    assert fm["kvdd"] == pytest.approx(df / 5e-3, rel=0.01)
    assert abs(fm["kvdd_quad"]) < 0.01 * abs(df / 5e-3)
    assert fm["f0"] == pytest.approx(6e9, rel=1e-4)


def test_ripple_fm_quadrature_is_lag():
    # a response 90 degrees late: frequency f0 - df cos(w t) is df sin(w t - 90 deg)
    w = 2 * np.pi * 100e6
    t = np.linspace(0, 32 * NS, 2_000_001)
    cycles = 6e9 * t - 30e6 / w * np.sin(w * t)
    e = np.interp(np.arange(1, np.floor(cycles[-1])), cycles, t)
    fm = supply.ripple_fm(e[e > 2 * NS], 100e6, 5e-3)
    assert abs(fm["kvdd"]) < 0.01 * 30e6 / 5e-3
    assert fm["kvdd_quad"] == pytest.approx(30e6 / 5e-3, rel=0.01)


def test_ripple_fm_amplitude_scales():
    e = fm_edges(6e9, 20e6, 100e6, 32 * NS)
    assert supply.ripple_fm(e, 100e6, 10e-3)["kvdd"] == pytest.approx(20e6 / 10e-3, rel=0.01)


@pytest.mark.parametrize("edges", [np.array([1.0, 2.0, np.nan] + [3.0 + k for k in range(8)]),
                                   np.arange(20)[::-1] * 1e-10, np.arange(5) * 1e-10, "garbled"])
def test_ripple_fm_bad_edges(edges):
    with pytest.raises(MeasureError):
        supply.ripple_fm(edges, 100e6, 5e-3)


def test_ripple_fm_short_window_and_bad_amplitude():
    e = fm_edges(6e9, 20e6, 100e6, 25 * NS)      # 2.3 ripple periods
    with pytest.raises(MeasureError):
        supply.ripple_fm(e, 100e6, 5e-3)
    e = fm_edges(6e9, 20e6, 100e6, 32 * NS)
    with pytest.raises(MeasureError):
        supply.ripple_fm(e, 100e6, 0.0)


class _Corner:
    vdd = 0.70


def test_solve_vctrl_converges(monkeypatch):
    calls = []

    def curve(c, band, vc, label):
        calls.append(vc)
        return 5.2e9 + 11e9 * (vc - 0.30) - 8e9 * (vc - 0.30) ** 2

    monkeypatch.setattr(supply, "deck_f", curve)
    # a first slope 40 % off, as from a fit with another bias
    vc, f, tries = supply.solve_vctrl(_Corner(), 11, 0.33, 6e9)
    assert abs(f / F_LOCK - 1) < supply.SOLVE_TOL
    assert tries == len(calls) and tries <= 5
    assert curve(None, 0, vc, "") == f


def test_solve_vctrl_refuses(monkeypatch):
    monkeypatch.setattr(supply, "deck_f", lambda c, band, vc, label: 5.0e9 - 1e9 * vc)   # falls with vctrl
    with pytest.raises(RuntimeError):
        supply.solve_vctrl(_Corner(), 11, 0.35, 10e9)
    monkeypatch.setattr(supply, "deck_f", lambda c, band, vc, label: 3.0e9 + 1e9 * vc)   # 6 GHz out of reach
    with pytest.raises(RuntimeError):
        supply.solve_vctrl(_Corner(), 11, 0.35, 1e9)
