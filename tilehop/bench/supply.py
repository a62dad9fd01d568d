"""The supply-ripple run: time interval error of the output at 6 GHz with 5 mV of 100 MHz ripple (row supply_jitter),
and the supply gain Kvdd that the same run shows."""
import numpy as np

from tilehop.measure import waveform
from tilehop.bench.common import (CODE_HOP, F_BASE, F_LOCK, TRIM_MID, bias_guess, bits, dac_at, find_band, fitted_ring,
                           kvco_at, solve_vctrl_for, vctrl_for)

F_RIPPLE = 100e6       # ripple frequency of the row
RIPPLE = 5e-3          # ripple, peak
T_START = 3e-9         # start-up left out, the ring being steady after about 1 ns
PERIODS = 3            # ripple periods measured after the start-up
STEPS_JITTER = 100     # Half the kit notes' 200 steps a cycle, because the run set bench blocks' end. The TIE read
                       # 1.9 % higher than at 200 (typ, by hand, 2026-12-22) for half the CPU.
STEPS_FREQ = 50        # time steps a cycle where frequency is measured (kit notes)
SOLVE_TOL = 1e-3       # the solved control voltage puts the deck's ring within 0.1 % of 6 GHz
RUN_TOL = 5e-3         # the ripple run's mean frequency must sit within 0.5 % of 6 GHz
SOLVE_STOP = T_START + 2e-9   # no-ripple run of the search: start-up and 2 ns (12 cycles) of frequency
SOLVE_TRIES = 6


def ripple_fm(edges, f_mod, amplitude, min_periods=2.5):
    """Frequency modulation of an edge train by a supply ripple amplitude * sin(2 pi f_mod t), t the simulation's
    time.

    The edges are fitted by least squares to a + b k + S sin(w t) + C cos(w t). A frequency f0 + df sin(w t) gives
    edge times k / f0 + df / (w f0) cos(w t), so kvdd = C w f0 / amplitude (positive where faster at a higher supply)
    and kvdd_quad = S w f0 / amplitude. Returns dict kvdd, kvdd_quad (Hz/V), f0 (Hz), tie_pp (s), lag_deg and
    periods."""
    e = waveform._increasing(edges, "edges", min_len=8)
    if not (np.isfinite(f_mod) and f_mod > 0 and np.isfinite(amplitude) and amplitude != 0):
        raise waveform.MeasureError(f"f_mod {f_mod!r} and amplitude {amplitude!r} must be finite and non-zero")
    periods = (e[-1] - e[0]) * f_mod
    if periods < min_periods:
        raise waveform.MeasureError(f"edges span {periods:.2f} periods of f_mod, need {min_periods:.1f}")
    k = np.arange(e.size, dtype=float)
    w = 2 * np.pi * f_mod
    basis = np.column_stack([np.ones_like(k), k, np.sin(w * e), np.cos(w * e)])
    coef = np.linalg.lstsq(basis, e - e[0], rcond=None)[0]
    f0 = 1.0 / coef[1]
    s, c = coef[2], coef[3]
    return {"kvdd": float(c * w * f0 / amplitude), "kvdd_quad": float(s * w * f0 / amplitude), "f0": float(f0),
            "tie_pp": float(2 * np.hypot(s, c)), "lag_deg": float(np.degrees(np.arctan2(s, c))),
            "periods": float(periods)}


def deck_params(c, band, vc, ripple, tstop, steps=STEPS_JITTER):
    """Parameters of the supply deck, its largest time step `steps` to a cycle at 6 GHz."""
    params = {f"bb{k}": v for k, v in enumerate(bits(band, 4))}
    params.update(vc=float(vc), ripple=float(ripple), tstop=float(tstop), tmax=1.0 / (steps * F_LOCK))
    return params


def out_edges(c, folder, t0):
    """Rising edges of the buffer's output after t0."""
    t, (out,) = waveform.read_wrdata(folder / "supply.txt", 1)
    edges = waveform.crossings(t, out, c.vdd / 2, "rise")
    return edges[edges > t0]


def deck_f(c, band, vc, label):
    """Mean frequency (Hz) of the supply deck's ring without ripple at control voltage vc."""
    _, folder = c.run("ring_supply.sp", label, **deck_params(c, band, vc, 0.0, SOLVE_STOP, STEPS_FREQ))
    return waveform.frequency(out_edges(c, folder, T_START))


def solve_vctrl(c, band, vc0, slope):
    """(vc, f, tries): the control voltage at which the supply deck's ring runs within SOLVE_TOL of 6 GHz without
    ripple, by a secant search from vc0."""
    return solve_vctrl_for(lambda vc, k: deck_f(c, band, vc, f"supply_solve{k}"), vc0, slope, F_LOCK, SOLVE_TOL,
                           SOLVE_TRIES, 0.20, c.vdd - 0.20, "supply deck")


def supply_jitter(c):
    """Peak-to-peak time interval error of the output at 6 GHz with the row's ripple on the supply, and the supply
    gain Kvdd of the same run. vctrl is solved on the deck's own ring without ripple, at DAC code 2."""
    band = find_band(c, F_BASE)
    fit = fitted_ring(c, band)
    _, i_code = dac_at(c, fit, F_LOCK, CODE_HOP, TRIM_MID)
    vc_fit = vctrl_for(fit, F_LOCK - fit["ki"] * i_code)
    # Start from the ring deck fed by the bias cell's ib, because the fit's guess lay 20 to 30 mV off at slow and
    # fast (CI run of commit f277226).
    vc0 = bias_guess(c, band, fit, i_code)
    vc, f_solved, tries = solve_vctrl(c, band, vc0, kvco_at(fit, vc0))
    _, folder = c.run("ring_supply.sp", "supply", **deck_params(c, band, vc, RIPPLE, T_START + PERIODS / F_RIPPLE))
    edges = out_edges(c, folder, T_START)
    f_run = waveform.frequency(edges)
    if abs(f_run / F_LOCK - 1) > RUN_TOL:
        raise waveform.MeasureError(f"supply run at {f_run / 1e9:.4f} GHz, more than {RUN_TOL:.1%} from 6 GHz")
    fm = ripple_fm(edges, F_RIPPLE, RIPPLE)
    return {"supply_jitter_pp_ps": waveform.tie_pp(edges) * 1e12, "supply_f_ghz": f_run / 1e9,
            "supply_vctrl_v": vc, "supply_vctrl_fit_v": vc_fit, "supply_solve_runs": tries,
            "kvdd_ghz_per_v": fm["kvdd"] / 1e9, "kvdd_quad_ghz_per_v": fm["kvdd_quad"] / 1e9}
