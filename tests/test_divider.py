"""The divider's check (tilehop.bench.common.divides) on stand-in runs: the counter is asked only where the prescaler
divides, and each of the three divisions decides."""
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
    """A corner for the divider bench's margin: the prescaler divides where divides(f) says; the counter always; the
    ring reaches f_max."""

    def __init__(self, divides, f_max=11e9):
        self.divides, self.f_max, self.log, self.name, self.vdd = divides, f_max, [], "typ", 0.7

    def run(self, deck, label, **params):
        if deck == "presc.sp":
            return {"div_ok": 1.0 if self.divides(params["fin"] * 1e9) else 0.0}, None
        if deck == "counter.sp":
            return {"period_cycles": float(params["pval"])}, None
        if deck == "dac.sp":
            return {"idac_ua": 500.0}, None
        return {"f_ghz": self.f_max / 1e9}, None

    def each(self, function, items, jobs=None):
        return [function(item) for item in items]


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
