"""The sampled loop model (tilehop.model.pll) and the model bench's measurement code (tilehop.bench.model).

Known answers: a slow type-II loop's phase-step response against control's continuous-time step response, the
crossover against tilehop.model.filter, the Tile's band search against its ring table, a mistrimmed hop against a
trimmed one, and the measurement helpers on signals with a known delay or switching point."""
import copy
import json
import math
from pathlib import Path

import control
import numpy as np
import pytest
import scipy.linalg

from tilehop.bench import model as modelbench
from tilehop.measure import waveform
from tilehop.model import filter as loopfilter
from tilehop.model.pll import Params, ParamsError, Tile, expm, run_edges

CASES = Path(__file__).parent / "cases"
FREF = 250e6


def params_dict(icp=60e-6, kvco=11e9, fc=None, n=24, **more):
    """A synthetic corner: 16 bands whose frequency goes as 1 / (12 + 15 - b); filter designed for fc if given."""
    parts = {"r1": 1.9e3, "c1": 33e-12, "c2": 2.2e-12} if fc is None else loopfilter.design(icp, kvco, n, fc)
    scale = lambda b: 16 / (27 - b)          # noqa: E731
    d = dict(corner="synth", fref=FREF, vdd=0.7, vlo=0.2, vhi=0.5, vpre=0.35, icp_up=icp, icp_dn=icp,
             t_reset=20e-12, latch_offset=1e-12, t_ld_freq=40e-12, tau_dac=100e-12,
             ring={str(b): dict(f0=6e9 * scale(b), v0=0.35, k1=kvco * scale(b), k2=0.0, ki=9.9e12 * scale(b))
                   for b in range(16)},
             dac_band=11, dac_trims=[0, 32, 63], dac_i0=[0.0, 0.0, 0.0],
             dac_i2=[2 * 250e6 / 9.9e12 * (32 + t) / 64 for t in (0, 32, 63)], dac_vc=0.35, ir_v=[0.2, 0.35, 0.5],
             ir_a=[20e-6, 20e-6, 20e-6], **parts)
    d.update(more)
    return d


def synth(**kw):
    return Params.from_dict(params_dict(**kw))


# ---------------------------------------------------------------- the exact step
def test_expm_matches_scipy():
    m = np.random.default_rng(3).normal(size=(5, 5)) * 4
    assert np.allclose(expm(m), scipy.linalg.expm(m), rtol=1e-12, atol=1e-12 * np.abs(scipy.linalg.expm(m)).max())
    assert np.allclose(expm(np.zeros((5, 5))), np.eye(5))


# ---------------------------------------------------------------- the loop against its closed form
def phase_step(p, e0=100e-12, cycles=300, band=11, n=24):
    """The model from lock with fb late by e0: its phase errors at the reference edges."""
    v = p.v_lock(band, n * FREF)
    refs = np.arange(cycles) / FREF
    f = p.ring_f(band, v)
    lp, _, _ = run_edges(p, band, 32, 0, n, v, n - f * e0, refs, refs[-1] + 0.5 / FREF)
    return np.array([e for _, e in lp.errors]), refs


def closed_form(p, refs, e0=100e-12, band=11, n=24):
    """e0 times the step response of 1 / (1 + L(s)) (a reference phase step seen as an fb delay)."""
    v = p.v_lock(band, n * FREF)
    s = control.feedback(1, p.open_loop(band, v, n))
    _, y = control.step_response(s, T=refs)
    return e0 * np.asarray(y).ravel()


def rms_share(a, b, e0=100e-12):
    k = min(a.size, b.size)
    return float(np.sqrt(np.mean((a[:k] - b[:k]) ** 2)) / e0)


TOL = 0.02   # 2 % of the step, RMS: the sampled loop at fc = fref / 100 against the continuous-time response


@pytest.fixture(scope="module")
def slow_reference():
    p = synth(fc=2.5e6)
    errs, refs = phase_step(p)
    return p, errs, closed_form(p, refs)


def test_slow_type2_loop_follows_its_continuous_step_response(slow_reference):
    p, errs, want = slow_reference
    fc, pm = p.margins(11, p.v_lock(11, 24 * FREF), 24)
    assert fc == pytest.approx(2.5e6, rel=0.02)
    assert errs[0] == pytest.approx(100e-12, rel=1e-3)
    assert rms_share(errs, want) < TOL
    assert abs(errs[-20:]).max() < 2e-12            # the type-II loop leaves no phase error


@pytest.mark.parametrize("change", [dict(icp=120e-6), dict(kvco=22e9), dict(icp=30e-6)])
def test_factor_of_two_in_icp_or_kvco_is_caught(slow_reference, change):
    p, _, want = slow_reference
    d = params_dict(fc=None)
    d.update({k: v for k, v in params_dict(fc=2.5e6).items() if k in ("r1", "c1", "c2")})
    if "icp" in change:
        d["icp_up"] = d["icp_dn"] = change["icp"]
    else:
        for fit in d["ring"].values():
            fit["k1"] *= change["kvco"] / 11e9
    errs, _ = phase_step(Params.from_dict(d))
    assert rms_share(errs, want) > 3 * TOL


def test_swapped_kvco_sign_is_caught(slow_reference):
    _, _, want = slow_reference
    d = params_dict(fc=2.5e6)
    for fit in d["ring"].values():
        fit["k1"] = -fit["k1"]
    errs, _ = phase_step(Params.from_dict(d), cycles=120)
    assert rms_share(errs, want) > 3 * TOL


def test_margins_agree_with_the_loop_filter_sizing():
    p = synth()
    fc, pm = p.margins(11, 0.35, 24)
    fc2, pm2 = loopfilter.crossover(60e-6, 11e9, 24, 1.9e3, 33e-12, 2.2e-12)
    assert fc == pytest.approx(fc2, rel=1e-3)
    assert pm == pytest.approx(pm2, abs=0.1)


def test_charge_per_cycle_includes_the_reset_overlap():
    # UP 10 % stronger: in lock fb must come first by e, DN on for e + tr and UP for tr: Iup tr = Idn (e + tr)
    p = Params.from_dict(params_dict(icp_up=66e-6, icp_dn=60e-6, t_reset=30e-12))
    errs, _ = phase_step(p, e0=0.0, cycles=400)
    want = -30e-12 * (66e-6 - 60e-6) / 60e-6
    assert errs[-1] == pytest.approx(want, abs=0.2e-12)


# ---------------------------------------------------------------- parameters
def write(tmp_path, d, name="p.json"):
    path = tmp_path / name
    path.write_text(json.dumps({"generated": "test", "params": d}))
    return path


def test_params_read_back(tmp_path):
    p = Params.from_json(write(tmp_path, params_dict()))
    assert p.icp_up == 60e-6 and sorted(p.ring) == list(range(16))
    assert Params.from_dict(p.to_dict()).to_dict() == p.to_dict()


@pytest.mark.parametrize("garble", [
    lambda d: d.pop("icp_up"),
    lambda d: d.update(r1=float("nan")),
    lambda d: d.update(c1=float("inf")),
    lambda d: d.update(icp_dn="60u"),
    lambda d: d.update(t_reset=True),
    lambda d: d.update(dac_band=3.5),
    lambda d: d["ring"].pop("7"),
    lambda d: d["ring"]["3"].pop("ki"),
    lambda d: d["ring"]["3"].update(k1=None),
    lambda d: d.update(dac_i2=[1e-6]),
    lambda d: d.update(dac_trims=[32, 0, 63]),
    lambda d: d.update(icp_up=-60e-6),
    lambda d: d.update(vlo=0.6),
])
def test_garbled_params_are_refused(tmp_path, garble):
    d = copy.deepcopy(params_dict())
    garble(d)
    with pytest.raises(ParamsError):
        Params.from_json(write(tmp_path, d))


def test_unreadable_params_are_refused(tmp_path):
    (tmp_path / "bad.json").write_text("{ not json")
    with pytest.raises(ParamsError):
        Params.from_json(tmp_path / "bad.json")
    with pytest.raises(ParamsError):
        Params.from_json(tmp_path / "missing.json")
    (tmp_path / "nop.json").write_text(json.dumps({"generated": "x"}))
    with pytest.raises(ParamsError):
        Params.from_json(tmp_path / "nop.json")


@pytest.mark.parametrize("corner", ["typ", "slow", "fast"])
def test_generated_params_of_each_corner_read(corner):
    path = CASES / f"model_params_{corner}.json"
    data = json.loads(path.read_text())
    assert "generated" in data and "tilehop.bench.params" in data["command"] and data["date"] and data["git_commit"]
    p = Params.from_json(path)
    assert p.corner == corner and sorted(p.ring) == list(range(16))


# ---------------------------------------------------------------- the Tile
def count_fb(tile, band, p_ratio, cycles=128):
    """Band search's count: pre high, the counter released from hold, fb edges over `cycles` reference cycles."""
    tile.cycle(band=band, code=0, trim=32, p=p_ratio, pre=1, hold=1)
    r = tile.cycle(band=band, code=0, trim=32, p=p_ratio, pre=1, hold=0)
    assert r.vctrl == pytest.approx(0.35)
    n = 0
    for _ in range(cycles):
        r = tile.cycle(band=band, code=0, trim=32, p=p_ratio, pre=1, hold=0)
        n += len(r.fb_times)
        assert all(0 <= t < 1 / FREF for t in r.fb_times)
    return n


def band_search(tile, p_ratio, cycles=128):
    low, high = 0, 15
    counts = {}
    while high - low > 1:
        mid = (low + high) // 2
        counts[mid] = count_fb(tile, mid, p_ratio, cycles)
        low, high = (mid, high) if counts[mid] <= cycles else (low, mid)
    for b in (low, high):
        counts.setdefault(b, count_fb(tile, b, p_ratio, cycles))
    return min((low, high), key=lambda b: abs(counts[b] - cycles))


def test_band_search_on_the_tile_finds_the_band_of_the_ring_table():
    p = synth()
    for f_target, p_ratio in ((4.5e9, 9), (6.0e9, 12), (3.5e9, 7)):
        want = min(range(16), key=lambda b: abs(math.log(p.ring_f(b, p.vpre) / f_target)))
        assert band_search(Tile(p, seed=2), p_ratio) == want


def test_hold_gives_no_fb_and_pd_stops_the_ring():
    p = synth()
    tile = Tile(p, seed=1)
    r = tile.cycle(band=8, code=0, trim=32, p=9, pre=1, hold=1)
    assert r.fb_times == [] and r.f_out > 1e9
    r = tile.cycle(band=8, code=0, trim=32, p=9, pre=1, hold=0, pd=1)
    assert r.fb_times == [] and r.f_out == 0


def test_early_reads_which_edge_came_first():
    p = synth()
    for late, want in ((+20e-12, 1), (-20e-12, 0)):
        tile = modelbench.locked_tile(p, 8, 32, 9, cycles=0)
        tile.loop.x[2] = 18 - p.ring_f(8, tile.loop.x[0]) * late
        r = tile.cycle(band=8, code=0, trim=32, p=9)
        assert r.early == want


def test_kick_and_drift_act():
    p = synth()
    # with pre high the filter sits at vpre, so the ring's frequency shows the kick and the drift alone
    tile = Tile(p, seed=1)
    for _ in range(5):
        f = tile.cycle(band=8, code=2, trim=32, p=9, pre=1).f_out
    assert f == pytest.approx(p.ring_f(8, p.vpre, 2 * p.i_lsb(32)), rel=1e-6)
    tile.kick(10e6)
    assert tile.cycle(band=8, code=2, trim=32, p=9, pre=1).f_out == pytest.approx(f + 10e6, rel=1e-6)
    tile.drift(1.1)
    i = 2 * p.i_lsb(32)
    want = f + 10e6 + 0.1 * p.fit(8)["ki"] * i
    assert tile.cycle(band=8, code=2, trim=32, p=9, pre=1).f_out == pytest.approx(want, rel=1e-6)


def test_warm_scales_the_ring_at_code_0_and_leaves_the_code_step_to_drift():
    p = synth()
    tile = Tile(p, seed=1)
    for _ in range(5):
        f = tile.cycle(band=8, code=2, trim=32, p=9, pre=1).f_out
    step = p.fit(8)["ki"] * 2 * p.i_lsb(32)
    f_code0 = p.ring_f(8, p.vpre, p.i_zero(32))
    assert f == pytest.approx(f_code0 + step, rel=1e-9)
    tile.warm(1.4)
    assert tile.cycle(band=8, code=2, trim=32, p=9, pre=1).f_out == pytest.approx(1.4 * f_code0 + step, rel=1e-9)
    tile.warm(0.5)                      # calls multiply: 1.4 x 0.5 = 0.7
    assert tile.cycle(band=8, code=2, trim=32, p=9, pre=1).f_out == pytest.approx(0.7 * f_code0 + step, rel=1e-9)
    tile.drift(2.0)
    assert tile.cycle(band=8, code=2, trim=32, p=9, pre=1).f_out == pytest.approx(0.7 * f_code0 + 2 * step,
                                                                                  rel=1e-9)


def test_warm_tile_locks_where_the_scaled_law_meets_the_channel():
    # closed loop: the Kvco term is scaled too, so the loop settles at the vctrl where 1.4 f(v) = N fref
    p = synth()
    tile = modelbench.locked_tile(p, 8, 32, 9)
    v_cold = tile.cycle(band=8, code=0, trim=32, p=9).vctrl
    tile.warm(1.4)
    for _ in range(3000):
        r = tile.cycle(band=8, code=0, trim=32, p=9)
    want = p.v_lock(8, 18 * FREF / 1.4, p.i_zero(32))
    assert v_cold == pytest.approx(p.v_lock(8, 18 * FREF, p.i_zero(32)), abs=2e-3)
    assert want < v_cold - 0.05
    assert r.vctrl == pytest.approx(want, abs=2e-3)
    assert r.f_out == pytest.approx(18 * FREF, rel=2e-3)


def test_drift_band_scales_the_code_step_in_its_band_only():
    p = synth()
    tile = Tile(p, seed=1)
    f_code0 = {b: p.ring_f(b, p.vpre, p.i_zero(32)) for b in (7, 8)}
    step = {b: p.fit(b)["ki"] * 2 * p.i_lsb(32) for b in (7, 8)}
    tile.drift(1.5)
    tile.drift_band(8, 2.0)
    tile.drift_band(8, 0.75)            # calls multiply: 1.5 x 2.0 x 0.75 = 2.25 in band 8
    for band, scale in ((8, 2.25), (7, 1.5)):
        for _ in range(5):
            f = tile.cycle(band=band, code=2, trim=32, p=9, pre=1).f_out
        assert f == pytest.approx(f_code0[band] + scale * step[band], rel=1e-9)
    for bad in ((16, 1.0), (-1, 1.0), (8, 0.0), (8, float("nan")), (8.0, 1.0)):
        with pytest.raises((ValueError, ParamsError)):
            tile.drift_band(*bad)


def test_warm_unused_or_one_changes_nothing():
    p = synth()
    a, b = modelbench.locked_tile(p, 8, 32, 9, cycles=0), modelbench.locked_tile(p, 8, 32, 9, cycles=0)
    b.warm(1.0)
    b.drift_band(8, 1.0)
    ra = [a.cycle(band=8, code=2 * (k // 40 % 2), trim=32, p=9 + k // 40 % 2) for k in range(160)]
    rb = [b.cycle(band=8, code=2 * (k // 40 % 2), trim=32, p=9 + k // 40 % 2) for k in range(160)]
    assert [(r.vctrl, r.f_out, r.fb_times, r.early) for r in ra] == [(r.vctrl, r.f_out, r.fb_times, r.early)
                                                                    for r in rb]


@pytest.mark.parametrize("bad", [0.0, -1.4, float("nan"), float("inf")])
def test_warm_refuses_a_scale_that_is_not_a_positive_number(bad):
    tile = Tile(synth(), seed=1)
    with pytest.raises(ValueError):
        tile.warm(bad)


def test_mistrimmed_hop_settles_slower_than_the_calibrated_one():
    p = synth()
    band = 8
    trim, _ = modelbench.calibrate(p, band)
    step = p.fit(band)["ki"] * 2 * p.i_lsb(trim)
    assert step == pytest.approx(2 * FREF, rel=0.03)
    for up in (True, False):
        good, _, _ = modelbench.hop_settle(p, band, trim, up=up)
        bad, _, _ = modelbench.hop_settle(p, band, min(trim + 10, 63), up=up)
        assert good < 60e-9 < bad


def test_calibration_follows_a_weaker_dac():
    p = synth()
    d = params_dict()
    d["dac_i2"] = [v * 0.9 for v in d["dac_i2"]]
    weak = Params.from_dict(d)
    assert modelbench.calibrate(weak, 8)[0] >= modelbench.calibrate(p, 8)[0] + 5


# ---------------------------------------------------------------- measurement helpers
def stepped_edges(f0, f1, t_step, delay, t_end):
    edges, t, phase = [], 0.0, 0.0
    dt = 0.05e-12
    while t < t_end:
        f = f0 if t < t_step + delay else f1
        new = phase + f * dt
        if math.floor(new) > math.floor(phase):
            edges.append(t + (math.floor(new) - phase) / f)
        phase, t = new, t + dt
    return np.array(edges)


@pytest.mark.parametrize("delay", [30e-12, -20e-12])
def test_step_delay_known_answer(delay):
    edges = stepped_edges(4.5e9, 5.0e9, 3e-9, delay, 6e-9)
    d, f0, f1 = modelbench.step_delay(edges, 3e-9, (1e-9, 3e-9 - 0.1e-9), (3.5e-9, 6e-9))
    assert d == pytest.approx(delay, abs=0.5e-12)
    assert f0 == pytest.approx(4.5e9, rel=1e-4) and f1 == pytest.approx(5.0e9, rel=1e-4)


def test_step_delay_refuses_a_frequency_still_moving():
    edges = stepped_edges(4.5e9, 5.0e9, 3e-9, 30e-12, 6e-9)
    # the period grows by about 4 % through the first window (a ring still settling from its start-up)
    creep = edges + np.where(edges < 3e-9, 1e-2 * (edges - 1e-9) ** 2 / 1e-9, 1e-2 * 4e-9 + 4e-2 * (edges - 3e-9))
    modelbench.step_delay(edges, 3e-9, (1e-9, 2.9e-9), (3.5e-9, 6e-9))
    with pytest.raises(waveform.MeasureError, match="not steady"):
        modelbench.step_delay(creep, 3e-9, (1e-9, 2.9e-9), (3.5e-9, 6e-9))


def test_step_delay_refuses_no_step_and_empty_windows():
    edges = np.arange(100) / 4.5e9
    with pytest.raises(waveform.MeasureError):
        modelbench.step_delay(edges, 10e-9, (1e-9, 9e-9), (11e-9, 20e-9))
    with pytest.raises(waveform.MeasureError):
        modelbench.step_delay(edges, 10e-9, (1e-9, 9e-9), (30e-9, 40e-9))


def test_latch_offset_brackets():
    assert modelbench.latch_offset({-3e-12: 0, 3e-12: 1, 1e-12: 1, -1e-12: 0}) == pytest.approx((0.0, 1e-12))
    assert modelbench.latch_offset({1.0: 1, -3.0: 0, 3.0: 1, -1.0: 0}) == (0.0, 1.0)
    assert modelbench.latch_offset({-1.0: 0, 1.0: 0, 3.0: 1, -3.0: 0}) == (2.0, 1.0)
    for bad in ({-3.0: 1, 3.0: 0}, {-3.0: 0, 3.0: 0}, {-3.0: 0, -1.0: 1, 1.0: 0, 3.0: 1}):
        with pytest.raises(waveform.MeasureError):
            modelbench.latch_offset(bad)


def test_lf_values_at_a_corner():
    text = "R1 vctrl n1 {1.9k*rscale}\nC1 n1 vss {33p*cscale}\nC2 vctrl vss {2.2p*cscale}\n"
    import tilehop.sim.spice as spice
    for corner, c in spice.corners().items():
        got = loopfilter.lf_values(corner, text)
        assert got["r1"] == pytest.approx(1.9e3 * c["rscale"])
        assert got["c1"] == pytest.approx(33e-12 * c["cscale"])
        assert got["c2"] == pytest.approx(2.2e-12 * c["cscale"])
    with pytest.raises(loopfilter.FilterError):
        loopfilter.lf_values("typ", "R1 vctrl n1 {1.9k*rscale}\n")


def test_spice_number():
    assert loopfilter.spice_number("1.9k") == pytest.approx(1900)
    assert loopfilter.spice_number("2.2p") == pytest.approx(2.2e-12)
    assert loopfilter.spice_number("3meg") == pytest.approx(3e6)
    with pytest.raises(ValueError):
        loopfilter.spice_number("abc")


def test_reference_edges_of_the_frequency_step():
    e = modelbench.ref_edges(2.01e-9, FREF, 100e-9, fstep=0.01, t_fstep=50e-9)
    d = np.diff(e)
    assert d[0] == pytest.approx(4e-9) and d[-1] == pytest.approx(4e-9 / 1.01)


# ---------------------------------------------------------------- the loop rows' comparisons
def edge_wave(t, edges, vdd, width=0.5e-9, ramp=20e-12):
    """A clock with linear 20 ps edges whose rising half-supply crossings fall exactly on `edges`."""
    v = np.zeros_like(t)
    for e in edges:
        rise = np.clip((t - e) / ramp + 0.5, 0, 1)
        fall = np.clip((t - e - width) / ramp + 0.5, 0, 1)
        v = np.maximum(v, rise - fall)
    return v * vdd


def model_as_run(p, band, shift=0.0):
    """A settling 'run' made of the model's own edges (fb shifted by `shift`), as tilehop.bench.common.read_settle gives."""
    refs = 2.01e-9 + np.arange(40) / FREF
    lp, _, _ = run_edges(p, band, 32, 2, 24, 0.35, 0.4 * 24, refs, refs[-1] + 2e-9, pre_until=1.51e-9)
    t = np.arange(0, refs[-1] + 2e-9, 1e-12)
    return {"t": t, "ref": edge_wave(t, refs, 0.7), "fb": edge_wave(t, np.array(lp.fb_times) + shift, 0.7)}


def test_phase_step_compare_known_offset():
    p = synth()
    err, run, mod = modelbench.phase_step_compare(p, 11, model_as_run(p, 11), 0.7)
    assert err < 0.05 and run[0] > 100e-12
    err, run, _ = modelbench.phase_step_compare(p, 11, model_as_run(p, 11, shift=5e-12), 0.7)
    assert err == pytest.approx(5e-12 / run[0] * 100, rel=0.02)


def test_freq_step_compare_known_answer():
    p = synth()
    n, t_fstep = 22, 2e-9 + 12.5 / FREF
    vc = p.v_lock(11, n * FREF)
    refs = modelbench.ref_edges(2.01e-9, FREF, t_fstep + 120e-9, modelbench.FSTEP, t_fstep)
    _, ends, fs = run_edges(p, 11, 32, 0, n, vc, (1 - 2.01e-9 * FREF) * n, refs, refs[-1])
    t = np.arange(0, refs[-1] + 1e-12, 1e-12)
    for scale, want in ((1.0, 0.0), (1.2, None)):
        share = (fs / (n * FREF) - 1)
        # a frequency constant over each reference cycle: the step of per-cycle means, held from each cycle's start
        f = n * FREF * (1 + scale * share[np.clip(np.searchsorted(ends, t, side="right"), 0, len(share) - 1)])
        w = {"t": t, "ref": edge_wave(t, refs, 0.7), "f": f}
        err, _, run, mod = modelbench.freq_step_compare(p, 11, w, 0.7, vc, n, t_fstep)
        if want is not None:
            assert err < 0.5
        else:
            assert err == pytest.approx(20 * np.sqrt(np.mean(mod ** 2)), rel=0.05)


def test_the_dac_multiplies_the_reference_that_follows_vctrl():
    # reference current 10, 20, 30 uA at 0.2, 0.35, 0.5 V (a line): at 0.5 V the step is 1.5 times that at dac_vc
    p = synth(ir_v=[0.2, 0.35, 0.5], ir_a=[10e-6, 20e-6, 30e-6])
    assert p.g(0.35) == pytest.approx(1.0)
    assert p.g(0.5) == pytest.approx(1.5)
    assert p.g(0.2) == pytest.approx(0.5)
    assert p.dg(0.3) == pytest.approx(1 / 0.15 * 0.5)
    assert p.i_lsb(32, 0.5) == pytest.approx(1.5 * p.i_lsb(32))
    # with pre high vctrl sits at vpre; a tile whose vpre lies above dac_vc runs the step at g(vpre)
    q = synth(ir_v=[0.2, 0.35, 0.5], ir_a=[10e-6, 20e-6, 30e-6], dac_vc=0.3)
    tile = Tile(q, seed=1)
    for _ in range(5):
        f = tile.cycle(band=8, code=2, trim=32, p=9, pre=1).f_out
    want = q.ring_f(8, q.vpre, q.i_zero(32) + 2 * q.i_lsb(32) * q.g(q.vpre))
    assert q.g(q.vpre) == pytest.approx(20 / (10 + 20 * 0.1 / 0.3))
    assert f == pytest.approx(want, rel=1e-6)


@pytest.mark.parametrize("bad", [dict(ir_v=[0.35, 0.2]), dict(ir_a=[1e-6, -1e-6, 1e-6]), dict(ir_v=[0.2]),
                                 dict(dac_vc=0.9), dict(ir_a=[1e-6, 2e-6])])
def test_a_bad_reference_table_is_refused(bad):
    with pytest.raises(ParamsError):
        synth(**bad)


# ---------------------------------------------------------------- every adjacent pair (row hop_settle_all)
def test_upper_code_goes_as_one_over_the_lower_channel():
    """3 for the 3.0 and 3.5 GHz pairs, 2 from 4.0 GHz on: code x P stays within 16 .. 22 (about 18), so the DAC's
    share of the ring's current follows the channel step's share 1 / P."""
    assert [modelbench.code_high(p) for p in range(6, 12)] == [3, 3, 2, 2, 2, 2]
    assert all(16 <= modelbench.code_high(p) * p <= 22 for p in range(6, 12))


def test_band_pick_follows_the_logic_on_known_counts():
    """synth's band b runs 6 GHz x 16 / (27 - b) at the window centre, and its DAC step at mid trim is 500 MHz x
    16 / (27 - b) at code 2. 4.5/5.0 GHz: the binary search keeps band 5 (4.364 GHz, count 62.1); candidate 5 scores
    3.5 (its upper channel 4.727 GHz, count 60.5), candidate 6 scores 2.0 (4.571 GHz, 66.0; 4.952, 63.4): band 6.
    3.0/3.5 GHz: band 0 runs 3.556 GHz, count 75.9: 11.9 above 64, beyond the old margin of 8 but within REACH_DOWN
    (28): the window reaches 3.0 GHz at 0.265 V in band 0, and the search takes it (review L20)."""
    p = synth()
    band, failed, counts = modelbench.band_pick(p, 9)
    assert (band, failed) == (6, False)
    assert counts[5][0] == pytest.approx(64 * 96 / 22 / 4.5, rel=1e-9)
    assert counts[6] == pytest.approx((64 * 96 / 21 / 4.5, 64 * (96 + 8) / 21 / 5.0), rel=1e-9)
    band, failed, counts = modelbench.band_pick(p, 6)
    assert (band, failed) == (0, False) and counts[0][0] == pytest.approx(64 * 96 / 27 / 3.0, rel=1e-9)
    assert (modelbench.REACH_DOWN, modelbench.REACH_UP) == (28, 8)
    # a shorter reach below the centre refuses it; none at all refuses the 4.5/5.0 GHz pair's band (count 65.02) too
    assert modelbench.band_pick(p, 6, reach_down=11)[:2] == (0, True)
    assert modelbench.band_pick(p, 9, reach_down=0)[:2] == (6, True)
    assert modelbench.band_pick(p, 9, reach_down=2)[:2] == (6, False)


def test_band_pick_judges_the_reach_above_the_centre():
    """The ring 0.6 times synth's in every band: band 15 runs 4.8 GHz at the centre, and 5.5 GHz counts 55.85, below
    64 - REACH_UP (56): refused; a reach of 9 above the centre takes it. The binary search keeps every bit (b = 15,
    the only candidate)."""
    d = params_dict()
    for fit in d["ring"].values():
        fit.update(f0=fit["f0"] * 0.6, k1=fit["k1"] * 0.6)
    p = Params.from_dict(d)
    band, failed, counts = modelbench.band_pick(p, 11)
    assert (band, failed) == (15, True) and list(counts) == [15]
    assert counts[15][0] == pytest.approx(64 * 4.8 / 5.5, rel=1e-9)
    assert modelbench.band_pick(p, 11, reach_up=9)[:2] == (15, False)


@pytest.mark.parametrize("order", ["worst first", "worst last"])
def test_worst_hop_finds_the_worst_in_either_order(order):
    pairs = {6: {"up_ns": 40.0, "down_ns": 90.0}, 7: {"up_ns": 35.0, "down_ns": 30.0},
             8: {"up_ns": 120.0, "down_ns": 60.0}}
    if order == "worst last":
        pairs = {6: {"up_ns": 60.0, "down_ns": 120.0}, 7: {"up_ns": 35.0, "down_ns": 30.0},
                 8: {"up_ns": 90.0, "down_ns": 40.0}}
        assert modelbench.worst_hop(pairs) == (120.0, 6, "down")
    else:
        assert modelbench.worst_hop(pairs) == (120.0, 8, "up")
    with pytest.raises(modelbench.ModelError):
        modelbench.worst_hop({})


def test_calibration_says_when_the_trim_runs_out():
    p = synth()
    trim, _, failed = modelbench.calibrate(p, 8, with_fail=True)
    assert abs(trim - 44) <= 1 and not failed              # band 8: (32 + t) / 64 x 16 / 19 = 1 at t = 44
    d = params_dict()
    d["dac_i2"] = [v * 0.4 for v in d["dac_i2"]]          # the top trim gives 0.4 x 95 / 64 of the step: short
    trim, _, failed = modelbench.calibrate(Params.from_dict(d), 8, with_fail=True)
    assert trim == 63 and failed


def test_every_pair_hops_or_is_counted_as_not_settled(monkeypatch):
    """On synth: the 3.0/3.5 GHz pair's band 0 (count 75.9) is taken at the default reach and hops both ways; with
    band search's reach below the centre cut to 11 it fails there and counts as NOT_SETTLED_NS both ways; the
    4.5/5.0 GHz pair calibrates and settles both ways well inside the hop row; the worst of all is the failed pair."""
    p = synth()
    low = modelbench.pair_hops(p, 6)
    assert low["failed"] is None and low["band"] == 0 and 0 < low["up_ns"] < 200 and 0 < low["down_ns"] < 200
    assert low["vlock"] == pytest.approx(0.35 - (6e9 * 16 / 27 - 3e9) / (11e9 * 16 / 27), abs=2e-3)
    band_pick = modelbench.band_pick
    monkeypatch.setattr(modelbench, "band_pick", lambda p, p_low: band_pick(p, p_low, reach_down=11))
    low = modelbench.pair_hops(p, 6)
    assert low["failed"] == "band search" and low["up_ns"] == low["down_ns"] == modelbench.NOT_SETTLED_NS
    mid = modelbench.pair_hops(p, 9)
    assert mid["failed"] is None and mid["band"] == 6 and 0 < mid["up_ns"] < 100 and 0 < mid["down_ns"] < 100
    logged = []
    out = modelbench.all_pairs_figures(p, log=logged.append)
    assert out["hop_settle_all_ns"] == modelbench.NOT_SETTLED_NS and out["hop_settle_all_from_ghz"] == 3.0
    assert out["hop_settle_all_failed_pairs"] >= 1 and out["pair_45_settle_ns"] == max(mid["up_ns"], mid["down_ns"])
    assert out["pair_30_count_lo"] == pytest.approx(64 * 96 / 27 / 3.0, rel=1e-9)
    assert any("3.0/3.5 GHz pair fails in band search" in line for line in logged)
    # the window figure is the passing pairs' least distance of the lock voltage from the window's ends
    inside = [min(out[f"pair_{t}_vlock_mv"] - 200, 500 - out[f"pair_{t}_vlock_mv"]) for t in (35, 40, 45, 50, 55)]
    assert out["hop_settle_all_window_mv"] == pytest.approx(min(inside))


# ---------------------------------------------------------------- the start phase of the whole-loop comparison
def first_fb(p, phd0, band=11, n=24, tpre=1.5e-9):
    lp, _, _ = run_edges(p, band, 32, 2, n, 0.35, (1 + phd0) * n, [], 20e-9, pre_until=tpre + 10e-12)
    return lp.fb_times[0]


@pytest.mark.parametrize("phd0", [-0.6, -0.15, -1.3])
def test_start_phase_finds_the_phase_of_a_known_first_edge(phd0):
    from tilehop.bench.model import start_phase
    p = synth()
    t_fb = first_fb(p, phd0)
    # to 0.1 ps of the edge: 2.5e-5 of a divider cycle
    assert start_phase(p, 11, t_fb, 0.7) == pytest.approx(phd0, abs=1e-4)


def test_start_phase_orders_later_edges_to_lower_phases():
    from tilehop.bench.model import start_phase
    p = synth()
    early, late = first_fb(p, -0.3), first_fb(p, -0.7)
    assert early < late
    assert start_phase(p, 11, late, 0.7) < start_phase(p, 11, early, 0.7)


def test_start_phase_refuses_an_edge_out_of_reach():
    from tilehop.measure import waveform
    from tilehop.bench.model import start_phase
    p = synth()
    with pytest.raises(waveform.MeasureError):
        start_phase(p, 11, first_fb(p, -1.9) + 30e-9, 0.7)
