"""Tests of tilehop.study.crossings (no ngspice): the case table against the specification's ranges, the pass/miss
judgement of each rule in both orders, garbled and missing figures, the DAC's code table, and the document."""
import json
import math
from pathlib import Path

import pytest

from tilehop.study import crossings as x
from tilehop.sim import spice
from tilehop.measure.waveform import MeasureError

CASES = Path(__file__).parent / "cases"


# ---------------------------------------------------------------- the case table
def test_cases_are_the_crossings_the_specification_allows():
    corners = spice.corners()
    vdds = [c["vdd"] for c in corners.values()]
    temps = [c["temp"] for c in corners.values()]
    scales = [c[k] for c in corners.values() for k in ("rscale", "cscale")]
    # the ranges of the case table are the locked corner table's extremes (0.7 V +- 5 %, -40..125 C, +-15 %)
    assert (min(vdds), max(vdds)) == pytest.approx(x.VDD_RANGE)
    assert (min(temps), max(temps)) == tuple(x.TEMP_RANGE)
    assert (min(scales), max(scales)) == pytest.approx(x.SCALE_RANGE)
    signoff = {(c["process"], c["vdd"], c["temp"], c["rscale"], c["cscale"]) for c in corners.values()}
    for name in x.CASES:
        k = x.conditions(name)
        assert k["process"] in x.PROCESSES
        assert x.VDD_RANGE[0] <= k["vdd"] <= x.VDD_RANGE[1]
        assert x.TEMP_RANGE[0] <= k["temp"] <= x.TEMP_RANGE[1]
        assert x.SCALE_RANGE[0] <= k["rscale"] <= x.SCALE_RANGE[1]
        assert x.SCALE_RANGE[0] <= k["cscale"] <= x.SCALE_RANGE[1]
        key = (k["process"], k["vdd"], k["temp"], k["rscale"], k["cscale"])
        assert (key in signoff) == (name == "typ"), name  # a crossing is none of the sign-off corners
    want = {"ss_cold": ("ss", -40, 0.665), "ff_hot_low": ("ff", 125, 0.665),
            "tt_rhi_clo": ("tt", 25, 0.70), "tt_rlo_chi": ("tt", 25, 0.70)}
    assert set(x.CROSSINGS) == set(want)
    for name, (process, temp, vdd) in want.items():
        k = x.conditions(name)
        assert (k["process"], k["temp"], k["vdd"]) == (process, temp, vdd)
    assert (x.conditions("tt_rhi_clo")["rscale"], x.conditions("tt_rhi_clo")["cscale"]) == (1.15, 0.85)
    assert (x.conditions("tt_rlo_chi")["rscale"], x.conditions("tt_rlo_chi")["cscale"]) == (0.85, 1.15)


def test_header_carries_the_case_conditions():
    k = x.CASES["ff_hot_low"]
    text = spice.header_text(k["base"], k["where"])
    assert "7nm_FF.pm" in text and ".temp 125" in text and ".param vdd=0.665" in text
    assert ".param rscale=0.85" in text and ".param cscale=0.85" in text


# ---------------------------------------------------------------- judgement
@pytest.mark.parametrize("rule, limit, good, bad", [
    ("max", 5.0, 4.9, 5.1),
    ("min", 12.0, 12.5, 11.5),
    ("absmax", 5.0, -4.0, -6.0),
    ("absmax", 5.0, 4.0, 6.0),
    ("eq", 1, 1.0, 0.0),
    ("range", (47.0, 53.0), 50.0, 53.5),
    ("range", (47.0, 53.0), 47.0, 46.5),
])
def test_judge_both_orders(rule, limit, good, bad):
    assert x.judge(good, rule, limit) is True
    assert x.judge(bad, rule, limit) is False


def test_max_and_min_are_not_swapped():
    # the same value against the same limit: a max row and a min row disagree
    assert x.judge(3.2, "max", 3.0) is False and x.judge(3.2, "min", 3.0) is True
    assert x.judge(2.8, "max", 3.0) is True and x.judge(2.8, "min", 3.0) is False


@pytest.mark.parametrize("value", [None, "abc", "", float("nan"), float("inf"), True, [1.0]])
def test_garbled_or_missing_value_raises(value):
    with pytest.raises(MeasureError):
        x.judge(value, "max", 5.0)


def test_unknown_rule_raises():
    with pytest.raises(MeasureError):
        x.judge(1.0, "about", 5.0)


def record(figures=None, error=None, block="pre_hold"):
    return {"case": "ss_cold", "blocks": {block: {"figures": figures or {}, "error": error}}}


def test_verdict_pass_miss_and_fail():
    assert x.verdict(record({"pre_hold_mv": 0.01}), "pre_hold", "pre_hold_mv", "max", 5.0) == "pass"
    assert x.verdict(record({"pre_hold_mv": 9.0}), "pre_hold", "pre_hold_mv", "max", 5.0) == "miss"
    # missing figure, garbled figure, failed run, block not run, no record at all: each fails
    assert x.verdict(record({}), "pre_hold", "pre_hold_mv", "max", 5.0).startswith("FAIL")
    assert x.verdict(record({"pre_hold_mv": float("nan")}), "pre_hold", "pre_hold_mv", "max", 5.0).startswith("FAIL")
    assert x.verdict(record(error="SimulationFailed: x"), "pre_hold", "pre_hold_mv", "max", 5.0).startswith("FAIL")
    assert x.verdict(record({"x": 1}, block="obuf"), "pre_hold", "pre_hold_mv", "max", 5.0).startswith("FAIL")
    assert x.verdict(None, "pre_hold", "pre_hold_mv", "max", 5.0).startswith("FAIL")


def test_every_check_names_a_known_block_rule_and_basis():
    for block, figure, rule, limit, basis in x.CHECKS:
        assert block in x.BLOCKS
        assert rule in ("max", "min", "absmax", "eq", "range")
        assert basis.startswith("row ") or basis.startswith("working")
    # the rows of the limits keep the limits' own values
    rows = {(b, f): (r, l) for b, f, r, l, _ in x.CHECKS}
    assert rows[("ring", "f_low_ghz")] == ("max", 3.0)
    assert rows[("ring", "f_high_ghz")] == ("min", 6.0)
    assert rows[("ring", "overlap_pct")] == ("min", 12.0)
    assert rows[("dac", "dac_ld_step_ps")] == ("max", 50.0)
    assert rows[("divider", "div_margin_pct")] == ("min", 5.0)
    assert rows[("pre_hold", "pre_hold_mv")] == ("max", 5.0)
    assert rows[("twopoint", "err_pct")] == ("max", 3.0)
    assert rows[("rj", "rj_ps")] == ("max", 4.0)


# ---------------------------------------------------------------- the DAC's code table
def test_dac_codes_linear():
    found = x.dac_codes([10.0 + 20.0 * k for k in range(16)])
    assert found["monotonic"] == 1
    assert found["lsb"] == pytest.approx(20.0)
    assert found["dnl_max_lsb"] == pytest.approx(0.0, abs=1e-12)


def test_dac_codes_swapped_codes_are_not_monotonic():
    i = [20.0 * k for k in range(16)]
    i[7], i[8] = i[8], i[7]
    found = x.dac_codes(i)
    assert found["monotonic"] == 0
    assert found["min_step"] == pytest.approx(-20.0)
    assert found["dnl_max_lsb"] == pytest.approx(2.0)


def test_dac_codes_half_step():
    i = [20.0 * k for k in range(16)]
    i[8:] = [v - 10.0 for v in i[8:]]  # the step from code 7 to 8 is half an LSB
    found = x.dac_codes(i)
    assert found["monotonic"] == 1
    assert found["lsb"] == pytest.approx(290.0 / 15)
    assert found["dnl_max_lsb"] == pytest.approx(1 - 10.0 / (290.0 / 15))


@pytest.mark.parametrize("currents", [[1.0, 2.0], [5.0, 4.0, 3.0], [1.0, "x", 3.0], [1.0, None, 3.0],
                                      [1.0, float("nan"), 3.0]])
def test_dac_codes_garbled_raises(currents):
    with pytest.raises(MeasureError):
        x.dac_codes(currents)


# ---------------------------------------------------------------- records and the document
def test_load_case_garbled_and_foreign_records_raise():
    with pytest.raises(MeasureError):
        x.load_case(CASES / "crossings_record_garbled.json")
    with pytest.raises(MeasureError):
        x.load_case(CASES / "crossings_record_other.json")
    with pytest.raises(MeasureError):
        x.load_case(CASES / "no_such_record.json")


def fake_results(overrides=None):
    results = {}
    for name in x.CASES:
        blocks = {}
        for block, figure, rule, limit, _ in x.CHECKS:
            if rule in ("max", "absmax"):
                value = 0.5 * limit
            elif rule == "min":
                value = 2 * limit if limit > 0 else 1.0
            elif rule == "eq":
                value = limit
            else:
                value = sum(limit) / 2
            blocks.setdefault(block, {"figures": {}, "error": None})["figures"][figure] = value
        results[name] = {"case": name, "conditions": x.conditions(name), "date": "2026-12-21 04:00 UTC",
                         "commit": "abc1234", "cells_sha256": "0" * 16, "folder": f"build/crossings/{name}",
                         "blocks": blocks}
    for (name, block, figure), value in (overrides or {}).items():
        results[name]["blocks"][block]["figures"][figure] = value
    return results


def test_write_doc_marks_misses_and_failures(tmp_path):
    results = fake_results({("ss_cold", "ring", "f_high_ghz"): 5.2})
    results["ff_hot_low"]["blocks"]["obuf"] = {"figures": {}, "error": "SimulationFailed: no deck finished line"}
    path = tmp_path / "crossings.md"
    bad = x.write_doc(results, path, "A reading.")
    text = path.read_text()
    assert text.startswith("<!-- generated by `python3 -m tilehop.study.crossings`")
    assert "abc1234" in text and "A reading." in text
    assert "5.2 **miss**" in text
    assert ("ss_cold", "ring", "f_high_ghz", 5.2, "miss") in bad
    assert {(n, b, f) for n, b, f, _, v in bad if v.startswith("FAIL")} == {
        ("ff_hot_low", "obuf", "duty_pct"), ("ff_hot_low", "obuf", "tr_ps")}
    assert len(bad) == 3


def test_write_doc_clean_and_missing_case(tmp_path):
    assert x.write_doc(fake_results(), tmp_path / "a.md") == []
    assert "None: every check passes" in (tmp_path / "a.md").read_text()
    results = fake_results()
    del results["tt_rlo_chi"]
    with pytest.raises(MeasureError):
        x.write_doc(results, tmp_path / "b.md")


def test_record_round_trip(tmp_path):
    r = fake_results()["ss_cold"]
    (tmp_path / "figures.json").write_text(json.dumps(r))
    assert x.load_case(tmp_path / "figures.json")["blocks"]["ring"]["figures"]["f_high_ghz"] == 12.0
    assert math.isfinite(x.number("3.5"))


# ---------------------------------------------------------------- the loop at a crossing (model)
def test_loop_model_takes_the_crossings_passives_and_its_own_pump_and_ring():
    """A known loop: the filter as the typical corner's netlist writes it, Icp 60 uA, Kvco 11 GHz/V, N 22, against
    tilehop.model.filter.crossover on the same values; the resistors +15 % against the capacitors -15 % (tt_rhi_clo)
    move fc; twice the charge pump's current raises fc; a missing or garbled figure is refused."""
    from tilehop.model.filter import crossover, lf_values
    ring = {"kvco_5g5_ghz_v": 11.0}
    cp = {"i_up_ua": 58.0, "i_dn_ua": 62.0}
    got = x.loop_model("typ", ring, cp)
    fc, pm = crossover(60e-6, 11e9, 22, **lf_values("typ"))
    assert got["fc_mhz"] == pytest.approx(fc / 1e6, rel=1e-9) and got["pm_deg"] == pytest.approx(pm, rel=1e-9)
    assert got["icp_ua"] == pytest.approx(60.0)
    skew = x.loop_model("tt_rhi_clo", ring, cp)
    parts = lf_values("typ")
    assert skew["r1_kohm"] == pytest.approx(parts["r1"] * 1.15e-3) and skew["c1_pf"] == pytest.approx(parts["c1"] * 0.85e12)
    assert skew["fc_mhz"] != pytest.approx(got["fc_mhz"], rel=1e-3)
    double = x.loop_model("typ", ring, {"i_up_ua": 116.0, "i_dn_ua": 124.0})
    assert double["fc_mhz"] > 1.4 * got["fc_mhz"]
    for bad_ring, bad_cp in (({}, cp), ({"kvco_5g5_ghz_v": "x"}, cp), (ring, {"i_up_ua": 58.0}),
                             (ring, {"i_up_ua": float("nan"), "i_dn_ua": 62.0})):
        with pytest.raises(MeasureError):
            x.loop_model("typ", bad_ring, bad_cp)
