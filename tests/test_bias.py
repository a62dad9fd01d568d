"""Tests of tilehop.bench.bias's statistics: the spread and the worst deviation over the seeds, the temperature spread
and the supply sensitivity, on known answers; and the start-up deck. No ngspice."""
import math

import numpy as np
import pytest

from tilehop.bench import bias as bb

NOM = {"ibn": 10.0, "ib": 20.0, "ibp": 10.0}
# the statistics are generic over named outputs: three here, so that a worst among several is picked
NAMES = ("ibn", "ib", "ibp")


def seeds_with(ibn, ib, ibp):
    return [{"ibn": a, "ib": b, "ibp": c} for a, b, c in zip(ibn, ib, ibp)]


def test_spread_known_answer_and_worst_output():
    # ibn +-0.2 around 10 (sample sigma 0.2 * sqrt(8/7)), ib flat, ibp +-0.5 around 10: ibp is the worst
    ibn = [10.2, 9.8] * 4
    ibp = [10.5, 9.5] * 4
    each, worst = bb.spread_pct(NOM, names=NAMES, seeds=seeds_with(ibn, [20.0] * 8, ibp))
    assert each["ibn"] == pytest.approx(2.0 * math.sqrt(8 / 7))
    assert each["ib"] == pytest.approx(0.0)
    assert worst == pytest.approx(5.0 * math.sqrt(8 / 7))


def test_spread_is_relative_to_the_nominal_run():
    # the same absolute spread on ib (nominal 20) is half the percentage of ibn's (nominal 10)
    each, _ = bb.spread_pct(NOM, names=NAMES, seeds=seeds_with([10.4, 9.6], [20.4, 19.6], [10.0, 10.0]))
    assert each["ibn"] == pytest.approx(2 * each["ib"])


def test_spread_worst_in_both_orders():
    a = seeds_with([10.0, 10.0], [20.0, 21.0], [10.0, 10.2])   # ib the widest
    b = seeds_with([10.0, 10.0], [20.0, 20.2], [10.0, 11.0])   # ibp the widest
    assert bb.spread_pct(NOM, a, NAMES)[1] == pytest.approx(np.std([20, 21], ddof=1) / 20 * 100)
    assert bb.spread_pct(NOM, b, NAMES)[1] == pytest.approx(np.std([10, 11], ddof=1) / 10 * 100)


def test_worst_known_answer_sign_and_order():
    # a low seed counts as much as a high one: |-12 %| beats +8 %, in either order of outputs and seeds
    s = seeds_with([10.8, 10.0], [20.0, 17.6], [10.0, 10.0])
    each, worst = bb.worst_pct(NOM, s, NAMES)
    assert each["ibn"] == pytest.approx(8.0) and each["ib"] == pytest.approx(12.0) and worst == pytest.approx(12.0)
    s = seeds_with([10.0, 8.8], [20.0, 21.6], [10.0, 10.0])
    each, worst = bb.worst_pct(NOM, s, NAMES)
    assert each["ibn"] == pytest.approx(12.0) and each["ib"] == pytest.approx(8.0) and worst == pytest.approx(12.0)


@pytest.mark.parametrize("nominal, seeds", [
    ({"ibn": 10.0, "ib": 20.0}, seeds_with([10, 10], [20, 20], [10, 10])),            # nominal ibp missing
    ({"ibn": 10.0, "ib": 0.0, "ibp": 10.0}, seeds_with([10, 10], [20, 20], [10, 10])),  # nominal of zero
    (NOM, seeds_with([10, 10], [20, float("nan")], [10, 10])),                        # garbled seed
    (NOM, seeds_with([10, 10], [20, "x"], [10, 10])),                                 # not a number
    (NOM, [{"ibn": 10.0, "ib": 20.0}, {"ibn": 10.0, "ib": 20.0, "ibp": 10.0}]),       # seed without ibp
    (NOM, seeds_with([10], [20], [10])),                                              # one seed: no spread
])
def test_garbled_inputs_fail(nominal, seeds):
    with pytest.raises(bb.BiasError):
        bb.spread_pct(nominal, seeds, NAMES)
    with pytest.raises(bb.BiasError):
        bb.worst_pct(nominal, seeds, NAMES)


def test_temperature_spread_known_answer():
    # 19, 20, 21: (21 - 19) / 20 = 10 %, whatever the order
    assert bb.temp_spread_pct([19.0, 20.0, 21.0]) == pytest.approx(10.0)
    assert bb.temp_spread_pct([21.0, 19.0, 20.0]) == pytest.approx(10.0)
    assert bb.temp_spread_pct([20.0, 20.0]) == 0.0


@pytest.mark.parametrize("values", [[20.0], [], [20.0, None], [20.0, float("inf")], [20.0, -1.0], [20.0, "a"]])
def test_temperature_spread_refuses_garbled(values):
    with pytest.raises(bb.BiasError):
        bb.temp_spread_pct(values)


def test_supply_sensitivity_known_answer_and_sign():
    # 20.2 at +10 mV, 19.8 at -10 mV: 2 % over 20 mV = 100 %/V; swapped, the sign turns
    assert bb.supply_pct_v(20.2, 19.8) == pytest.approx(100.0)
    assert bb.supply_pct_v(19.8, 20.2) == pytest.approx(-100.0)
    with pytest.raises(bb.BiasError):
        bb.supply_pct_v(None, 20.0)
    with pytest.raises(bb.BiasError):
        bb.supply_pct_v(0.0, 20.0)


def test_startup_deck_ramps_the_supply_and_measures_every_output():
    deck = bb.startup_deck()
    assert "PWL(0 0 1n 0 2n {vdd})" in deck
    assert "Xb pd ibn_o ib_o vpre vddb 0 bias" in deck
    for name in bb.OUTPUTS:
        assert f'echo "{name}_ua = ' in deck and f'echo "{name}_settle_ns = ' in deck
    assert deck.rstrip().endswith(".end") and "echo deck finished" in deck


class Stub:
    """A corner whose runs answer from a table instead of ngspice (tilehop.bench.bias._run replaced)."""

    def __init__(self, name="typ"):
        self.name, self.where, self.log = name, {}, []

    def each(self, function, items):
        return [function(item) for item in items]


def _answers(dead=None):
    """_run's stand-in: seed k (1..8) has ib = 20 + (-1)^k * 0.4 uA (sample sigma 0.4 * sqrt(8/7) / 20), temperature
    run t has ib = 20 + t / 100, the supply runs 20.1 and 19.9; every other output at its nominal."""
    def run(c, label, netlist=None, where=None):
        ib = 20.0
        if label.startswith("seed") and label != "seed0":
            k = int(label[4:])
            ib += 0.4 * (-1) ** k
        if label.startswith("temp"):
            ib += float(label[4:].replace("m", "-")) / 100
        if label == "vdd_hi":
            ib = 20.1
        if label == "vdd_lo":
            ib = 19.9
        out = {"ibn_ua": 10.0, "ib_ua": ib, "ib_ripple_mv": 1e-4}
        out.update({f"{n}_settle_ns": 5.0 for n in bb.OUTPUTS})
        if label == dead:
            out["ibn_ua"] = 0.01
        return out
    return run


def test_figures_from_stub_runs(monkeypatch):
    monkeypatch.setattr(bb, "_run", _answers())
    f = bb.figures(Stub("typ"))
    assert f["bias_spread_pct"] == pytest.approx(0.4 * math.sqrt(8 / 7) / 20 * 100)
    assert f["bias_worst_pct"] == pytest.approx(2.0)
    # typ is 25 C: ib over -40..125 is 19.6 (at -40) .. 21.25 (at 125), 20.0 at 25 from the nominal run
    ib_t = [20.0 + t / 100 if t != 25 else 20.0 for t in bb.TEMPS]
    assert f["ib_temp_pct"] == pytest.approx((max(ib_t) - min(ib_t)) / np.mean(ib_t) * 100)
    assert f["ib_kvdd_pct_v"] == pytest.approx(50.0)


def test_a_dead_seed_fails_the_bench(monkeypatch):
    monkeypatch.setattr(bb, "_run", _answers(dead="seed5"))
    with pytest.raises(bb.BiasError, match="seed5"):
        bb.figures(Stub("slow"))
