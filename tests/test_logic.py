"""Parsing in the logic command bench (tilehop.bench.logic): results files, the reset test's output, the tally."""
from pathlib import Path

import pytest

from tilehop.bench import logic as lb

CASES = Path(__file__).resolve().parent / "cases"


def test_good_results_file():
    got = lb.parse_results(CASES / "logic_results_good.xml")
    # one pass, one failure element, one error element: in file order
    assert got == [("cold_start_typ", True), ("hops_typ", False), ("band_none_holds", False)]


def test_garbled_results_file_raises():
    with pytest.raises(lb.BenchError):
        lb.parse_results(CASES / "logic_results_garbled.xml")


def test_missing_results_file_raises():
    with pytest.raises(lb.BenchError):
        lb.parse_results(CASES / "logic_results_absent.xml")


def test_results_file_with_no_case_raises():
    with pytest.raises(lb.BenchError):
        lb.parse_results(CASES / "logic_results_empty.xml")


def test_unlisted_leaves_out_the_listed_misses_only():
    misses = ["cold_start_typ", "warm_tile_relock", "cool_tile_relock", "hops_fast"]
    assert lb.unlisted(misses) == ["cold_start_typ", "hops_fast"]
    assert lb.unlisted(["warm_tile_relock", "cool_tile_relock"]) == []
    assert lb.unlisted([]) == []
    assert lb.unlisted(["a", "b"], listed=("b",)) == ["a"]
    # the listed misses are cases written in the bench
    written = lb.case_names(lb.TESTS / f"{lb.CASES_MODULE}.py")
    assert set(lb.LISTED_MISSES) <= set(written)


def test_tally_counts_failed_and_absent_cases():
    results = [("ctrl_cases.a", True), ("ctrl_cases.b", False)]
    # c was written but has no result: it counts as failed, and is listed
    assert lb.tally(["a", "b", "c"], results) == (2, ["b", "c"])
    assert lb.tally(["a"], [("ctrl_cases.a", True)]) == (0, [])
    with pytest.raises(lb.BenchError):
        lb.tally(["a"], [("ctrl_cases.a", True), ("ctrl_cases.z", True)])


def test_reset_output():
    assert lb.parse_reset((CASES / "logic_reset_good.txt").read_text()) == (1, 152)
    with pytest.raises(lb.BenchError):
        lb.parse_reset((CASES / "logic_reset_unfinished.txt").read_text())
    with pytest.raises(lb.BenchError):
        lb.parse_reset("reset_checks = 38\nreset_unknowns = x\nreset test finished\n")
    with pytest.raises(lb.BenchError):
        lb.parse_reset("")


def test_case_names_of_the_bench():
    names = lb.case_names(lb.TESTS / "ctrl_cases.py")
    assert "cal_fail_gain_low" in names and "cold_start_typ" in names
    assert len(names) == len(set(names))


def test_corners_of_cases():
    assert lb.corners_of(["hops_slow"]) == ["slow"]
    assert lb.corners_of(["cold_start_typ", "hops_fast"]) == ["typ", "fast"]
    assert lb.corners_of(["band_none_holds"]) == ["typ"]
    assert lb.corners_of(lb.case_names(lb.TESTS / "ctrl_cases.py")) == ["typ", "slow", "fast"]


def test_cases_fall_into_their_groups_in_written_order():
    names = ["cold_start_typ", "warm_tile_holds", "hops_typ", "every_channel_up_and_down", "warm_tile_relock"]
    assert lb.groups_of(names) == [["every_channel_up_and_down"], ["warm_tile_holds", "warm_tile_relock"],
                                   ["cold_start_typ", "hops_typ"]]
    assert lb.groups_of(["hops_typ"]) == [["hops_typ"]]
    assert lb.groups_of(["every_channel_up_and_down"]) == [["every_channel_up_and_down"]]
    # every grouped name is a case written in the bench (a renamed case would otherwise fall into the last group)
    written = set(lb.case_names(lb.TESTS / f"{lb.CASES_MODULE}.py"))
    assert {n for g in lb.CASE_GROUPS for n in g} <= written


def test_cases_run_side_by_side_and_their_results_come_back_in_written_order(tmp_path, monkeypatch):
    """run_cases: each group its own run (stand-in), the results in the order written whatever order they ran in;
    a group whose run cannot give results stops the bench."""
    import threading
    ran = []
    lock = threading.Lock()

    def fake_group(folder, names, label):
        with lock:
            ran.append(tuple(names))
        return [(f"ctrl_cases.{n}", n != "hops_typ") for n in reversed(names)]

    monkeypatch.setattr(lb, "run_group", fake_group)
    monkeypatch.setattr(lb, "need", lambda tool: None)
    names = ["cold_start_typ", "hops_typ", "warm_tile_relock", "every_channel_up_and_down"]
    out = lb.run_cases(tmp_path, names)
    assert [n for n, _ in out] == [f"ctrl_cases.{n}" for n in names]
    assert dict(out)["ctrl_cases.hops_typ"] is False and dict(out)["ctrl_cases.cold_start_typ"] is True
    assert sorted(ran) == sorted([("every_channel_up_and_down",), ("warm_tile_relock",),
                                  ("cold_start_typ", "hops_typ")])

    def broken(folder, names, label):
        raise lb.BenchError(f"the cocotb run of {label} stopped")

    monkeypatch.setattr(lb, "run_group", broken)
    import pytest
    with pytest.raises(lb.BenchError):
        lb.run_cases(tmp_path, names)
