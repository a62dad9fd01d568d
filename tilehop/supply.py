"""The supply-ripple run: time interval error of the output at 6 GHz with 5 mV of 100 MHz ripple (row supply_jitter)."""
from tilehop import measure
from tilehop.bench import (CODE_HOP, F_BASE, F_LOCK, TRIM_MID, bits, dac_current, find_band, fitted_ring,
                           vctrl_for)


def supply_jitter(c):
    """Time interval error, peak to peak, of the output at 6 GHz with 5 mV peak of 100 MHz on the supply: the band of
    the 5.5/6.0 GHz pair, DAC code 2 at mid trim, vctrl held where the fitted ring with the DAC's measured current
    runs at 6 GHz. The edges after the first 2 ns (start-up) are used, three ripple periods and more."""
    band = find_band(c, F_BASE)
    fit = fitted_ring(c, band)
    i_code = dac_current(c, CODE_HOP, TRIM_MID, band)
    vc = vctrl_for(fit, F_LOCK - fit["ki"] * i_code)
    params = {f"bb{k}": v for k, v in enumerate(bits(band, 4))}
    _, folder = c.run("ring_supply.sp", "supply", vc=vc, **params)
    t, (out,) = measure.read_wrdata(folder / "supply.txt", 1)
    edges = measure.crossings(t, out, c.vdd / 2, "rise")
    edges = edges[edges > 2e-9]
    return {"supply_jitter_pp_ps": measure.tie_pp(edges) * 1e12, "supply_f_ghz": measure.frequency(edges) / 1e9,
            "supply_vctrl_v": vc}
