"""The divider's check (tilehop.bench.divides) on stand-in runs: the counter is asked only where the prescaler
divides, and each of the three divisions decides."""
from tilehop import bench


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
    assert bench.divides(c, 7.0e9)
    assert c.made == ["presc.sp", "counter.sp", "counter.sp"]


def test_prescaler_fails_and_the_counter_is_not_run():
    c = Runs(0, {6: 6.0, 12: 12.0})
    assert not bench.divides(c, 7.0e9)
    assert c.made == ["presc.sp"]
    assert "counter's runs not made" in c.log[0]


def test_either_counter_division_wrong():
    assert not bench.divides(Runs(1, {6: 7.0, 12: 12.0}), 7.0e9)
    assert not bench.divides(Runs(1, {6: 6.0, 12: 13.0}), 7.0e9)
    assert not bench.divides(Runs(1, {6: 6.0, 12: 6.0}), 7.0e9)
