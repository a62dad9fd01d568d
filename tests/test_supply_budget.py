"""Tests of tilehop.study.supply_budget's arithmetic: the supply gain and TIE of a fitted ripple, the loop's error transfer,
a spur as deterministic jitter, the dual-Dirac total, and the budget rows from run results."""
import json
import math

import control
import numpy as np
import pytest

from tilehop.measure import waveform
from tilehop.study import supply_budget as sb
from tilehop.measure.waveform import MeasureError

NS = 1e-9


def fm_edges(f0, df, f_mod, t_end, t0=3 * NS, lag=0.0):
    """Rising edges of a clock whose frequency is f0 + df sin(2 pi f_mod t - lag), from its phase on a fine grid."""
    w = 2 * np.pi * f_mod
    t = np.linspace(0, t_end, 4_000_001)
    cycles = f0 * t - df / w * (np.cos(w * t - lag) - np.cos(-lag)) + 0.3
    k = np.arange(np.ceil(cycles[0]), np.floor(cycles[-1]) + 1)
    e = np.interp(k, cycles, t)
    return e[e > t0]


@pytest.mark.parametrize("df", [8e6, -5e6])
def test_supply_gain_two_periods_known_answer_and_sign(df):
    f_mod = 10e6
    e = fm_edges(6e9, df, f_mod, 3 * NS + 2 / f_mod)
    g = sb.supply_gain(e, f_mod, 5e-3, min_periods=2)
    assert g["kvdd"] == pytest.approx(df / 5e-3, rel=0.01)       # a factor 2 or a sign would miss by 50 % or more
    assert abs(g["kvdd_quad"]) < 0.01 * abs(df / 5e-3)
    # the TIE of f0 + df sin: df / (w f0) peak, twice that peak to peak
    assert g["tie_pp"] == pytest.approx(2 * abs(df) / (2 * np.pi * f_mod * 6e9), rel=0.01)
    # the direct TIE of the same edges, its line fitted over two periods only, reads a few per cent off
    assert g["tie_pp"] == pytest.approx(waveform.tie_pp(e), rel=0.1)


def test_supply_gain_quadrature_is_lag():
    f_mod = 100e6
    e = fm_edges(6e9, 20e6, f_mod, 3 * NS + 2 / f_mod, lag=np.pi / 2)
    g = sb.supply_gain(e, f_mod, 5e-3, min_periods=2)
    assert abs(g["kvdd"]) < 0.02 * 20e6 / 5e-3
    assert g["kvdd_quad"] == pytest.approx(20e6 / 5e-3, rel=0.02)
    assert g["lag_deg"] == pytest.approx(90, abs=2)


def test_supply_gain_refuses_short_or_garbled_edges():
    e = fm_edges(6e9, 8e6, 10e6, 3 * NS + 1 / 10e6)
    with pytest.raises(MeasureError):
        sb.supply_gain(e, 10e6, 5e-3, min_periods=2)           # one period where two are needed
    with pytest.raises(MeasureError):
        sb.supply_gain(e[::-1], 10e6, 5e-3, min_periods=1)     # edges out of order
    with pytest.raises(MeasureError):
        sb.supply_gain([1e-9, float("nan")] + list(e[:10]), 10e6, 5e-3, min_periods=0.1)
    with pytest.raises(sb.BudgetError):
        sb.supply_gain(e, 10e6, 0.0, min_periods=1)
    with pytest.raises(sb.BudgetError):
        sb.supply_gain(e, "10e6", 5e-3, min_periods=1)


def test_tie_from_gain_known_answer():
    # 1.64 GHz/V in phase, 5 mV, 100 MHz, 6 GHz: 2 * 1.64e9 * 5e-3 / (2 pi 1e8 6e9) = 4.350 ps
    assert sb.tie_from_gain(1.64e9, 0.0, 5e-3, 100e6, 6e9) == pytest.approx(4.3501e-12, rel=1e-4)
    # the quadrature part adds in magnitude; a sign of either does not change the peak to peak
    assert sb.tie_from_gain(-3e9, 4e9, 5e-3, 10e6, 6e9) == pytest.approx(2 * 5e9 * 5e-3 / (2 * np.pi * 10e6 * 6e9))
    with pytest.raises(sb.BudgetError):
        sb.tie_from_gain(1e9, 0.0, 5e-3, 0.0, 6e9)
    with pytest.raises(sb.BudgetError):
        sb.tie_from_gain(float("inf"), 0.0, 5e-3, 1e6, 6e9)


def test_error_transfer_known_answers():
    # L = 2 (flat): 1 / (1 + 2) = 1/3; a swapped sign, 1 / (1 - L), would give 1
    assert sb.error_transfer(lambda s: 2.0, 1e6) == pytest.approx(1 / 3)
    # an integrator L = w0 / s with w0 = 2 pi 10 MHz: |1 / (1 + w0 / (j w))| = f / hypot(f, f0)
    s = control.tf("s")
    lint = 2 * np.pi * 10e6 / s
    for f in (1e6, 10e6, 100e6):
        assert sb.error_transfer(lint, f) == pytest.approx(f / math.hypot(f, 10e6), rel=1e-9)
    # a quarter period of delay turns the flat L = 1 into -j: |1 / (1 - j)| = 0.7071 against 0.5 without
    assert sb.error_transfer(lambda s: 1.0, 1e6) == pytest.approx(0.5)
    assert sb.error_transfer(lambda s: 1.0, 1e6, delay=0.25e-6) == pytest.approx(1 / math.sqrt(2))
    with pytest.raises(sb.BudgetError):
        sb.error_transfer(lambda s: float("nan"), 1e6)
    with pytest.raises(sb.BudgetError):
        sb.error_transfer(lint, -1e6)


def test_spur_as_jitter_known_answer_and_round_trip():
    # -53.2 dBc at 6 GHz: beta = 2 * 10^(-2.66) = 4.376e-3 rad, / (pi 6e9) = 0.2322 ps peak to peak
    assert sb.spur_dj_pp(-53.2, 6e9) == pytest.approx(0.23215e-12, rel=1e-3)
    assert sb.spur_dj_pp(-32, 6e9) == pytest.approx(2.6653e-12, rel=1e-3)
    # 6 dB more spur is twice the jitter
    assert sb.spur_dj_pp(-40 + 20 * math.log10(2), 6e9) == pytest.approx(2 * sb.spur_dj_pp(-40, 6e9))
    # round trip through the project's spur measurement: edges moved by a = 0.3 ps peak at 250 MHz
    a, f0, fm = 0.3e-12, 6e9, 250e6
    k = np.arange(6000)
    e = k / f0
    e = e + a * np.sin(2 * np.pi * fm * e)
    dbc = waveform.spur_dbc(e, fm)
    assert sb.spur_dj_pp(dbc, f0) == pytest.approx(2 * a, rel=0.01)


def test_spur_refuses_garbled():
    for bad in (float("nan"), 0.0, 3.0, "-50", None):
        with pytest.raises(sb.BudgetError):
            sb.spur_dj_pp(bad, 6e9)


def test_total_jitter_dual_dirac():
    assert sb.q_ber(1e-12) == pytest.approx(7.034, abs=0.001)
    assert sb.total_jitter_pp(1e-12, [2e-12, 3e-12]) == pytest.approx(5e-12 + 2 * 7.0344e-12, rel=1e-4)
    with pytest.raises(sb.BudgetError):
        sb.total_jitter_pp(-1e-12, [1e-12])
    with pytest.raises(sb.BudgetError):
        sb.total_jitter_pp(1e-12, [-1e-12])
    with pytest.raises(sb.BudgetError):
        sb.q_ber(0.7)


def test_worst_both_orders():
    assert sb.worst({"a": 1.0, "b": 3.0}) == ("b", 3.0)
    assert sb.worst({"b": 3.0, "a": 1.0}) == ("b", 3.0)
    assert sb.worst({"a": 3.0, "b": 1.0}) == ("a", 3.0)
    with pytest.raises(sb.BudgetError):
        sb.worst({})
    with pytest.raises(sb.BudgetError):
        sb.worst({"a": float("nan")})


def test_parse_corner_values():
    assert sb.parse_corner_values("typ=-51.4, slow=-53.2,fast=-51.1", "s") == {"typ": -51.4, "slow": -53.2,
                                                                               "fast": -51.1}
    for bad in ("typ:-51", "slow=abc", "nokit=1", "typ=nan"):
        with pytest.raises(sb.BudgetError):
            sb.parse_corner_values(bad, "s")


def fake_result(corner, closed):
    runs = {label: {"tie_closed_ps": v} for label, v in zip(("r10", "r100", "r1g"), closed)}
    return {"corner": corner, "runs": runs}


def test_budget_rows_margins_and_worst_frequency():
    results = {"typ": fake_result("typ", (20.0, 4.0, 1.0)), "slow": fake_result("slow", (3.0, 9.0, 1.0))}
    rows = sb.budget_rows(results, {"typ": -51.4, "slow": -53.2}, rj={"typ": 1.0, "slow": 2.0})
    assert rows["typ"]["supply_at"] == "r10" and rows["typ"]["supply_ps"] == 20.0
    assert rows["typ"]["supply_margin_ps"] == pytest.approx(-8.0)          # a miss shows as a negative margin
    assert rows["slow"]["supply_at"] == "r100" and rows["slow"]["supply_margin_ps"] == pytest.approx(3.0)
    assert rows["slow"]["spur_margin_ps"] == pytest.approx(2.6653 - 0.23215, rel=1e-3)
    assert rows["slow"]["rj_margin_ps"] == pytest.approx(2.0)
    assert rows["slow"]["tj_ps"] == pytest.approx(9.0 + 0.23215 + 2 * 7.0344 * 2.0, rel=1e-4)
    with pytest.raises(sb.BudgetError):
        sb.budget_rows(results, {"typ": -51.4})                             # no spur figure at slow


def test_load_runs_missing_and_wrong_corner(tmp_path):
    with pytest.raises(sb.BudgetError):
        sb.load_runs(tmp_path)
    for corner in ("typ", "slow", "fast"):
        (tmp_path / corner).mkdir()
        (tmp_path / corner / "budget.json").write_text(json.dumps({"corner": "typ"}))
    with pytest.raises(sb.BudgetError):
        sb.load_runs(tmp_path)                                              # slow's folder holds typ


def test_closed_tie_sweep_known_answer():
    # flat L = 1: every point is half the open-loop TIE, which falls as 1 / f
    got = sb.closed_tie_sweep(1.64e9, 0.0, 5e-3, 6e9, lambda s: 1.0, [10e6, 100e6])
    assert got[0][1] == pytest.approx(0.5 * 43.501e-12, rel=1e-4)
    assert got[1][1] == pytest.approx(0.5 * 4.3501e-12, rel=1e-4)
    assert got[0][0] == 10e6
