"""The divider's check (tilehop.bench.common.divides) and the divider bench's margins at both ends on stand-in runs:
the counter is asked only where the prescaler divides, and each of the three divisions decides."""
from pathlib import Path

from tilehop.bench import common


class Runs:
    """A corner whose runs answer from a table: the prescaler's div_ok, the counter's period by P."""

    def __init__(self, presc_ok, periods):
        self.presc_ok, self.periods, self.made, self.log = presc_ok, periods, [], []

    def run(self, deck, label, **params):
        self.made.append(deck)
        if deck == "presc.sp":
            return {"div_ok": self.presc_ok}, None
        return {"period_cycles": self.periods[params["pval"]]}, None


def test_all_divide():
    c = Runs(1, {6: 6.00001, 12: 11.99999})
    assert common.divides(c, 7.0e9)
    assert c.made == ["presc.sp", "counter.sp", "counter.sp"]


def test_prescaler_fails_and_the_counter_is_not_run():
    c = Runs(0, {6: 6.0, 12: 12.0})
    assert not common.divides(c, 7.0e9)
    assert c.made == ["presc.sp"]
    assert "counter's runs not made" in c.log[0]


def test_either_counter_division_wrong():
    assert not common.divides(Runs(1, {6: 7.0, 12: 12.0}), 7.0e9)
    assert not common.divides(Runs(1, {6: 6.0, 12: 13.0}), 7.0e9)
    assert not common.divides(Runs(1, {6: 6.0, 12: 6.0}), 7.0e9)


class Sweep:
    """A corner for the divider bench's margins: the prescaler divides where divides(f) says; the counter always; the
    ring reaches f_max in band 15 and f_min in band 0."""

    def __init__(self, divides, f_max=11e9, f_min=2e9, name="typ"):
        self.divides, self.f_max, self.f_min, self.log, self.name, self.vdd = divides, f_max, f_min, [], name, 0.7
        self.folder, self.asked = Path("stand-in"), []

    def run(self, deck, label, **params):
        self.asked.append((deck, params))
        if deck == "presc.sp":
            return {"div_ok": 1.0 if self.divides(params["fin"] * 1e9) else 0.0}, None
        if deck == "counter.sp":
            return {"period_cycles": float(params["pval"])}, None
        if deck == "dac.sp":
            return {"idac_ua": 500.0}, None
        if deck == "bias.sp":
            return {"ib_ua": 23.0}, None
        band = sum(params[f"bit{k}"] << k for k in range(4))
        return {"f_ghz": (self.f_max if band == 15 else self.f_min) / 1e9}, None

    def each(self, function, items, jobs=None):
        return [function(item) for item in items]

    def in_view(self, view, folder=None):
        return self


def test_margin_needs_every_channel_divided():
    from tilehop.bench import divider
    good = divider.margin(Sweep(lambda f: f > 2.0e9))
    assert good["div_margin_pct"] == 5 and good["div_channels"] == 7
    gap = divider.margin(Sweep(lambda f: f > 8.0e9))    # divides the top, not the channels (a clock short of vdd)
    assert gap["div_margin_pct"] == -100 and gap["div_channels"] == 0
    one = divider.margin(Sweep(lambda f: abs(f - 4.5e9) > 1e6))   # one channel missed
    assert one["div_margin_pct"] == -100 and one["div_channels"] == 6
    top = divider.margin(Sweep(lambda f: f < 10e9))     # divides the channels, not the top
    assert top["div_margin_pct"] == -100 and top["div_channels"] == 7


def test_low_end_at_five_percent_under_band_0_and_at_3_ghz():
    from tilehop.bench import divider
    c = Sweep(lambda f: f > 1.85e9, f_min=2.0e9)
    low = divider.low_end(c)
    assert low["div_low_pct"] == 5 and low["f_ring_min_ghz"] == 2.0 and low["ib_ua"] == 23.0
    ring = [p for deck, p in c.asked if deck == "ring.sp"][0]
    assert ring["vc"] == 0.20 and ring["iadd"] == 0.0 and ring["ibias"] == 23.0e-6 and ring["bit0"] == 0
    fins = sorted(p["fin"] for deck, p in c.asked if deck == "presc.sp")
    assert fins == [1.9, 3.0]
    under = divider.low_end(Sweep(lambda f: f > 1.95e9, f_min=2.0e9))   # divides band 0, not 5 % under it
    assert under["div_low_pct"] == -100 and under["div_low_min"] == 0 and under["div_low_3g0"] == 1
    plan = divider.low_end(Sweep(lambda f: not 2.9e9 < f < 3.1e9, f_min=2.0e9))   # misses the 3.0 GHz channel
    assert plan["div_low_pct"] == -100 and plan["div_low_min"] == 1 and plan["div_low_3g0"] == 0


def test_low_margin_is_the_worst_case_at_fast_either_way(monkeypatch):
    from tilehop.bench import divider
    for own, hot, expect in ((2.0e9, 3.5e9, -100.0), (3.5e9, 2.0e9, -100.0), (2.0e9, 2.5e9, 5.0)):
        hot_corner = Sweep(lambda f, cut=hot: f > 0.9 * cut, f_min=hot, name="fast")
        monkeypatch.setattr(divider, "at", lambda c, where, folder, h=hot_corner: h)
        out = divider.figures(Sweep(lambda f, cut=own: f > 0.9 * cut, f_min=own, name="fast"))
        assert out["div_low_margin_pct"] == expect and out["div_low_margin_wire2_pct"] == expect
        assert "div_low_hot_low_pct" in out and "div_low_hot_high_wire2_pct" in out
    typ = divider.figures(Sweep(lambda f: f > 1.5e9, f_min=2.0e9))
    assert typ["div_low_margin_pct"] == 5 and "div_low_hot_low_pct" not in typ
