"""The beta arithmetic and the metered copy of the cells."""
import math

import pytest

from tilehop.study import beta


def test_beta_known_answer_and_order():
    # f = k I^0.7: beta 0.7 whichever point comes first; f = k I (a factor of two off) gives 1.0
    f = lambda i: 3e9 * (i / 300e-6) ** 0.7     # noqa: E731
    assert beta.beta(f(300e-6), 300e-6, f(345e-6), 345e-6) == pytest.approx(0.7, abs=1e-12)
    assert beta.beta(f(345e-6), 345e-6, f(300e-6), 300e-6) == pytest.approx(0.7, abs=1e-12)
    assert beta.beta(3e9, 300e-6, 6e9, 600e-6) == pytest.approx(1.0)
    # a falling frequency with a rising current: negative, not folded into a positive figure
    assert beta.beta(3e9, 300e-6, 2.5e9, 350e-6) < 0


@pytest.mark.parametrize("args", [(0.0, 1e-4, 1e9, 2e-4), (1e9, -1e-4, 1e9, 2e-4), (1e9, 1e-4, math.nan, 2e-4),
                                  (1e9, 1e-4, 2e9, 1e-4), ("1e9", 1e-4, 2e9, 2e-4)])
def test_beta_refuses_garbled_points(args):
    with pytest.raises(beta.BetaError):
        beta.beta(*args)


def test_meter_goes_into_the_summing_diode_once():
    text = "x\nNPBs pbm vbp vdd vdd pmos_lvt nfin=160\ny\n"
    got = beta.metered_cells(text)
    assert "Vmsum vdd vsm 0\nNPBs pbm vbp vsm vdd pmos_lvt nfin=160" in got
    with pytest.raises(beta.BetaError):
        beta.metered_cells("x\n")
    with pytest.raises(beta.BetaError):
        beta.metered_cells(text + text)


def test_deck_prints_the_metered_current():
    got = beta.metered_deck('a\necho "f_ghz = $&f_ghz"\nb\n')
    assert 'meas tran isum avg i(v.xring.vmsum)' in got and 'echo "isum = $&isum"' in got
    with pytest.raises(beta.BetaError):
        beta.metered_deck("a\n")
