"""Known-answer tests of the pure-Python part of tilehop.study.tables (no ngspice needed)."""
import numpy as np
import pytest

from tilehop.study import tables
from tilehop.study.tables import TableError, crossing, device_summary, gm_over_id, interpolate, parse_wrdata


def test_square_law_gm_over_id():
    vt, k = 0.3, 2e-4
    vgs = np.arange(0.32, 0.7001, 0.005)
    current = k * (vgs - vt) ** 2
    gm, ratio = gm_over_id(vgs, current)
    assert np.allclose(gm, 2 * k * (vgs - vt), rtol=0.01)
    assert np.allclose(ratio, 2 / (vgs - vt), rtol=0.01)


def test_square_law_sign_does_not_matter():
    # a pmos drain current comes out negative: magnitudes are used
    vgs = np.linspace(0.4, 0.7, 61)
    _, ratio = gm_over_id(vgs, -3e-5 * (vgs - 0.25) ** 2)
    assert np.allclose(ratio, 2 / (vgs - 0.25), rtol=0.01)


def test_exponential_gives_constant_gm_over_id():
    slope = 0.065 / np.log(10)  # 65 mV/decade
    vgs = np.linspace(0.0, 0.3, 61)
    _, ratio = gm_over_id(vgs, 1e-9 * np.exp(vgs / slope))
    # central differences inside (within 1 %), one-sided second-order ends (within 2 %)
    assert np.allclose(ratio[1:-1], 1 / slope, rtol=0.01)
    assert np.allclose(ratio[[0, -1]], 1 / slope, rtol=0.02)
    assert np.ptp(ratio[1:-1]) < 1e-6 * ratio.mean()


def test_zero_current_gives_nan_not_error():
    vgs = np.linspace(0, 0.5, 11)
    _, ratio = gm_over_id(vgs, np.where(vgs > 0.2, vgs - 0.2, 0.0))
    assert np.isnan(ratio[0]) and np.isfinite(ratio[-1])


def test_gm_over_id_rejects_bad_input():
    with pytest.raises(TableError):
        gm_over_id([0, 0.1], [1, 2])
    with pytest.raises(TableError):
        gm_over_id([0, 0.1, 0.1], [1, 2, 3])


def test_crossing_rising_and_falling():
    x = np.array([0.0, 0.1, 0.2, 0.3])
    assert crossing(x, [0.0, 1.0, 2.0, 3.0], 1.5) == pytest.approx(0.15)
    assert crossing(x, [3.0, 2.0, 1.0, 0.0], 1.5) == pytest.approx(0.15)
    # Vgs given from high to low (a reversed sweep) gives the same answer
    assert crossing(x[::-1], [3.0, 2.0, 1.0, 0.0], 1.5) == pytest.approx(0.15)
    assert crossing(x[::-1], [0.0, 1.0, 2.0, 3.0], 1.5) == pytest.approx(0.15)
    # exactly on a sample
    assert crossing(x, [0.0, 1.0, 2.0, 3.0], 2.0) == pytest.approx(0.2)


def test_crossing_picks_the_largest_x():
    # gm/Id rises to a subthreshold peak and falls: the strong-inversion side is wanted
    x = np.linspace(0, 0.6, 7)
    y = np.array([10.0, 30.0, 38.0, 30.0, 20.0, 12.0, 8.0])
    assert crossing(x, y, 20.0) == pytest.approx(0.4)
    assert crossing(x, y, 34.0) == pytest.approx(0.25)
    assert crossing(x[::-1], y[::-1], 20.0) == pytest.approx(0.4)
    # the other order of unequal values: a dip, still the largest x
    assert crossing(x, -y, -20.0) == pytest.approx(0.4)


def test_crossing_out_of_range_and_nan():
    x = np.linspace(0, 0.3, 4)
    assert crossing(x, [1.0, 2.0, 3.0, 4.0], 5.0) is None
    assert crossing(x, [1.0, 2.0, 3.0, 4.0], 0.5) is None
    assert crossing(x, [np.nan, 2.0, 3.0, 4.0], 2.5) == pytest.approx(0.15)


def test_interpolate():
    x = np.array([0.3, 0.2, 0.1])
    assert interpolate(x, [3.0, 2.0, 1.0], 0.25) == pytest.approx(2.5)
    assert interpolate(x, [3.0, 2.0, 1.0], 0.35) is None


def test_device_summary_square_law():
    vt, k = 0.3, 1e-4
    vgs = np.arange(0.0, 0.7001, 0.005)
    current = np.where(vgs > vt, k * (vgs - vt) ** 2, 0.0)
    s = device_summary(vgs, current, 0.7)
    for g in tables.GMID_POINTS:
        v, i = s[g]
        assert v == pytest.approx(vt + 2 / g, rel=0.01)
        assert i == pytest.approx(k * (2 / g) ** 2, rel=0.03)
    assert s["vt"] == pytest.approx(vt + 0.1, rel=0.01)  # 1 uA = k * 0.1^2
    assert s["id_vdd"] == pytest.approx(k * 0.16)


def write(tmp_path, text):
    path = tmp_path / "out.txt"
    path.write_text(text)
    return path


def test_parse_wrdata_with_names(tmp_path):
    path = write(tmp_path, " v-sweep  i(vd0)  i(vd1)\n 0.0 -1e-9 2e-9\n 0.1 -1e-6 2e-6\n 0.2 -1e-5 2e-5\n")
    data = parse_wrdata(path)
    assert np.allclose(data["x"], [0.0, 0.1, 0.2])
    assert np.allclose(data["i(vd1)"], [2e-9, 2e-6, 2e-5])
    named = parse_wrdata(path, ["a", "b"])
    assert np.allclose(named["a"], [-1e-9, -1e-6, -1e-5])


def test_parse_wrdata_plain_pairs(tmp_path):
    path = write(tmp_path, "0 1 0 5\n0.1 2 0.1 6\n0.2 3 0.2 7\n")
    data = parse_wrdata(path, ["a", "b"])
    assert np.allclose(data["b"], [5, 6, 7])
    assert np.allclose(parse_wrdata(path)["y1"], [1, 2, 3])


@pytest.mark.parametrize("text", [
    "",                                               # empty
    " v-sweep i(vd0)\n",                              # header only
    " v-sweep i(vd0)\n 0.0 1e-9\n 0.1\n",             # short row
    " v-sweep i(vd0)\n 0.0 1e-9\n 0.1 1.2e-9x\n",     # not a number
    " v-sweep i(vd0)\n 0.0 nan\n 0.1 1e-9\n",          # not finite
    " v-sweep i(vd0) i(vd1)\n 0.0 1e-9\n 0.1 1e-9\n",  # header and rows disagree
    "0 1 0.5 2\n0.1 2 0.6 3\n",                        # pairs with different scales
    "0 1 2\n0.1 2 3\n",                                # odd plain columns
])
def test_parse_wrdata_garbled(tmp_path, text):
    with pytest.raises(TableError):
        parse_wrdata(write(tmp_path, text))


def test_parse_wrdata_wrong_names_count(tmp_path):
    path = write(tmp_path, " v-sweep i(vd0)\n 0.0 1e-9\n 0.1 1e-8\n")
    with pytest.raises(TableError):
        parse_wrdata(path, ["a", "b"])


def test_parse_wrdata_missing(tmp_path):
    with pytest.raises(TableError):
        parse_wrdata(tmp_path / "nothing.txt")


def test_decks_are_complete():
    text, names = tables.device_deck(0.7)
    assert len(names) == len(set(names)) == 18
    assert text.rstrip().endswith(".end") and "echo deck finished" in text
    delay = tables.delay_deck(0.7)
    assert "echo deck finished" in delay
    assert delay.count("meas tran tphl_") == len(tables.delay_cases()) == 40
