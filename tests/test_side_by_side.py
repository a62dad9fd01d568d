"""The bench's parts side by side: each in its own run folder, a failing part logged and the others kept."""
import pytest

from tilehop.bench import loop
from tilehop.bench.common import WIRE2, Corner


def test_parts_get_own_folders_view_and_failures_are_logged(tmp_path):
    c = Corner("slow", tmp_path, 2, where={"temp": -40}, view=WIRE2)
    seen = {}

    def good(s):
        seen[s.folder.name] = (s.jobs, s.where, s.view, s.vdd)
        s.log.append("a run")
        return {"x": 1.0}

    def bad(s):
        raise ValueError("no edge")

    out = loop.side_by_side(c, [("supply ripple", good), ("model", bad)], jobs_each=1)
    assert out == {"x": 1.0}
    assert seen == {"supply_ripple": (1, {"temp": -40}, WIRE2, 0.665)}
    assert "a run" in c.log
    assert any(line.startswith("PART FAILED: model: no edge") for line in c.log)


def test_a_part_runs_at_its_own_priority_or_the_benchs(tmp_path):
    c = Corner("typ", tmp_path, 2, nice=10)
    seen = {}

    def note(s):
        seen[s.folder.name] = s.nice
        return {}

    loop.side_by_side(c, [("transistor run", note, 0), ("rest", note)])
    assert seen == {"transistor_run": 0, "rest": 10}



def test_a_corner_at_another_priority_shares_folder_and_log(tmp_path):
    c = Corner("slow", tmp_path, 2, where={"temp": -40}, view=WIRE2)
    d = c.at_priority(5)
    d.log.append("a run")
    assert (d.nice, c.nice) == (5, 0)
    assert (d.folder, d.where, d.view, d.jobs) == (c.folder, c.where, c.view, c.jobs)
    assert c.log == ["a run"]


def test_bench_model_runs_both_views_in_own_folders_with_one_memo(tmp_path, monkeypatch):
    """Bench model: every pair in the design's view, then the hop pair alone in the doubled-wire view, each in its own
    folder and with the bench's RunMemo, the view's figures prefixed wire2_ (rows hop_settle_wire2 and lock_wire2
    read model.wire2_*)."""
    from tilehop.bench import common, model as modelbench
    seen = []

    def fake_rows(c, all_pairs=False):
        seen.append((dict(c.view), c.folder, c.memo, all_pairs))
        c.log.append(f"a run in {c.folder.name}")
        return {"hop_settle_ns": 120.0 if c.view else 35.0, "model_lock_ppm": 0.1}

    monkeypatch.setattr(modelbench, "blocks_rows", fake_rows)
    c = common.Corner("typ", tmp_path, 1)
    out = modelbench.bench_rows(c)
    assert out == {"hop_settle_ns": 35.0, "model_lock_ppm": 0.1, "wire2_hop_settle_ns": 120.0,
                   "wire2_model_lock_ppm": 0.1}
    assert seen == [({}, tmp_path / "design", c.memo, True), (common.WIRE2, tmp_path / "wire2", c.memo, False)]
    assert c.log == ["a run in design", "a run in wire2"]


def test_a_failed_view_keeps_its_runs_in_the_log(tmp_path, monkeypatch):
    from tilehop.bench import common, model as modelbench

    def failing(c, all_pairs=False):
        c.log.append("a run")
        raise modelbench.ModelError("no lock")

    monkeypatch.setattr(modelbench, "blocks_rows", failing)
    c = common.Corner("typ", tmp_path, 1)
    with pytest.raises(modelbench.ModelError):
        modelbench.bench_rows(c)
    assert c.log == ["a run"]


def test_a_corner_in_another_view_shares_conditions_and_memo(tmp_path):
    c = Corner("fast", tmp_path, 3, where={"temp": 125}, nice=10)
    v = c.in_view(WIRE2, tmp_path / "wire2")
    assert (v.name, v.folder, v.jobs, v.where, v.view, v.nice) == ("fast", tmp_path / "wire2", 3, {"temp": 125},
                                                                  WIRE2, 10)
    assert v.memo is c.memo and v.log is not c.log
    assert c.in_view(WIRE2).folder == tmp_path and c.view == {}


def test_a_part_runs_its_own_number_of_runs_at_a_time(tmp_path):
    """(name, function, nice, jobs): the mismatch loop's seeds side by side inside its part; other parts keep
    jobs_each, and a part given with a priority alone keeps it."""
    c = Corner("typ", tmp_path, 2, nice=10)
    seen = {}

    def note(s):
        seen[s.folder.name] = (s.nice, s.jobs)
        return {}

    loop.side_by_side(c, [("mismatch loop", note, 0, 4), ("supply ripple", note, 5), ("rest", note)], jobs_each=1)
    assert seen == {"mismatch_loop": (0, 4), "supply_ripple": (5, 1), "rest": (10, 1)}


def test_bench_blocks_leaves_the_model_to_bench_model(tmp_path, monkeypatch):
    """loop.blocks(c): no model part (the hop rows are bench model's); the mismatch loop at nice 5 (SHORT_LOOP_NICE)
    with MISMATCH_JOBS seeds at a time, the supply ripple at the normal priority."""
    seen = {}

    def fake_side_by_side(c, parts, jobs_each=1):
        seen["parts"] = [p[0] for p in parts]
        seen["mismatch"] = [p[2:] for p in parts if p[0] == "mismatch loop"][0]
        seen["supply"] = [p[2:] for p in parts if p[0] == "supply ripple"][0]
        return {}

    monkeypatch.setattr(loop, "side_by_side", fake_side_by_side)
    loop.blocks(Corner("slow", tmp_path, 4))
    assert "model" not in seen["parts"] and "mismatch loop" in seen["parts"]
    assert seen["mismatch"] == (loop.SHORT_LOOP_NICE, loop.MISMATCH_JOBS) and seen["supply"] == (0,)
