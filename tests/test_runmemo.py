"""The bench's run memo: a run asked for twice (side by side or after) is made once; a failed run fails for both;
another view, condition or parameter is another run."""
import threading
import time

import pytest

from tilehop.bench import common
from tilehop.sim import spice
from tilehop.bench.common import WIRE2, Corner


@pytest.fixture
def counted(monkeypatch):
    calls = []
    lock = threading.Lock()

    def fake_run(deck, folder, corner, params, where=None, optional=None, nice=0):
        with lock:
            calls.append((deck.name, folder, dict(params), dict(optional or {})))
        time.sleep(0.05)   # long enough for a second part to ask while the first runs
        if float(params.get("vc", 0)) == -1:
            raise spice.SimulationFailed("no deck finished line")
        return {"f_ghz": 6.0 + float(params.get("vc", 0))}, ""

    monkeypatch.setattr(common.spice, "run", fake_run)
    return calls


def test_the_same_run_side_by_side_is_made_once_and_read_by_both(tmp_path, counted):
    c = Corner("typ", tmp_path, 2)
    a = Corner("typ", tmp_path / "a", 1, memo=c.memo)
    b = Corner("typ", tmp_path / "b", 1, memo=c.memo)
    out = c.each(lambda s: s.run("ring.sp", "ring_x", vc=0.25), [a, b])
    assert len(counted) == 1
    assert out[0] == out[1] == ({"f_ghz": 6.25}, counted[0][1])
    assert any("the run in" in line for line in a.log + b.log)


def test_another_view_condition_or_parameter_is_another_run(tmp_path, counted):
    c = Corner("typ", tmp_path, 1)
    c.run("ring.sp", "r", vc=0.25)
    c.run("ring.sp", "r", vc=0.30)
    Corner("typ", tmp_path / "w", 1, view=WIRE2, memo=c.memo).run("ring.sp", "r", vc=0.25)
    Corner("typ", tmp_path / "t", 1, where={"temp": -40}, memo=c.memo).run("ring.sp", "r", vc=0.25)
    Corner("slow", tmp_path / "s", 1, memo=c.memo).run("ring.sp", "r", vc=0.25)
    assert len(counted) == 5
    c.run("ring.sp", "again", vc=0.30)
    assert len(counted) == 5


def test_a_failed_run_fails_for_every_part_that_asks(tmp_path, counted):
    c = Corner("typ", tmp_path, 2)
    parts = [Corner("typ", tmp_path / n, 1, memo=c.memo) for n in "ab"]

    def ask(s):
        try:
            s.run("ring.sp", "bad", vc=-1)
        except spice.SimulationFailed as error:
            return str(error)
        return "ran"

    assert c.each(ask, parts) == ["no deck finished line"] * 2
    assert len(counted) == 1


def test_separate_benches_do_not_share(tmp_path, counted):
    Corner("typ", tmp_path / "a", 1).run("ring.sp", "r", vc=0.25)
    Corner("typ", tmp_path / "b", 1).run("ring.sp", "r", vc=0.25)
    assert len(counted) == 2


def test_a_deck_without_the_views_parameter_is_one_run_in_both_views(tmp_path, counted):
    assert common.declared("pfd.sp", WIRE2) == {} and common.declared("ring.sp", WIRE2) == WIRE2
    c = Corner("typ", tmp_path, 1)
    w = Corner("typ", tmp_path / "w", 1, view=WIRE2, memo=c.memo)
    c.run("pfd.sp", "pfd", dt_ps=1.0)
    w.run("pfd.sp", "pfd", dt_ps=1.0)
    c.run("ring.sp", "r", vc=0.25)
    w.run("ring.sp", "r", vc=0.25)
    assert [call[0] for call in counted] == ["pfd.sp", "ring.sp", "ring.sp"]
