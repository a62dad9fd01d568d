"""The CPU records and their table (tilehop.measure.cpu): known sums and shares, a run's own CPU time, the largest part in
either order, and missing or garbled records refused."""
import json
import time

import pytest

from tilehop.measure import cpu
from tilehop.sim import spice


def bench_folder(spec, bench, corner, runs, self_s=1.0, children_s=None):
    """A bench's corner folder with runs [(relative folder, deck, cpu_s, wall_s)] and its bench record."""
    folder = spec / bench / corner
    folder.mkdir(parents=True)
    for relative, deck, cpu_s, wall_s in runs:
        run = folder / relative
        run.mkdir(parents=True)
        (run / f"{deck}.sp").write_text("* deck\n")
        (run / "ngspice.log").write_text("deck finished\n")
        cpu.write_run(run, cpu_s * 0.75, cpu_s * 0.25, wall_s, 0)
    (folder / "command.log").write_text("")
    kids = sum(r[2] for r in runs) if children_s is None else children_s
    (folder / cpu.BENCH_FILE).write_text(json.dumps({"self_s": self_s, "children_s": kids, "wall_s": 100.0}))
    return folder


def test_table_sums_and_shares(tmp_path):
    bench_folder(tmp_path, "loop", "typ", [("settle", "loop_settle", 600.0, 700.0),
                                           ("start_0.3500", "loop_tr", 120.0, 130.0),
                                           ("start_0.3540", "loop_tr", 120.0, 140.0),
                                           ("transistor", "loop_tr", 900.0, 1000.0)], self_s=60.0)
    bench_folder(tmp_path, "blocks", "slow", [("range/ring_b3_v0.200_i0", "ring", 30.0, 31.0),
                                              ("range/ring_b12_v0.500_i0", "ring", 30.0, 29.0),
                                              ("model/dac_c2_t32_b9", "dac", 60.0, 61.0)], self_s=180.0)
    rows, totals = cpu.bench_rows(tmp_path)
    got = {(b, p, c): (n, round(s, 6), round(w, 6)) for b, p, c, n, s, w in rows}
    assert got[("loop", "loop_tr (open loop)", "typ")] == (2, 240.0, 270.0)
    assert got[("loop", "loop_tr", "typ")] == (1, 900.0, 1000.0)
    assert got[("loop", "other", "typ")] == (0, 60.0, 0.0)
    assert got[("blocks", "range: ring", "slow")] == (2, 60.0, 60.0)
    assert got[("blocks", "model: dac", "slow")] == (1, 60.0, 61.0)
    assert got[("blocks", "other", "slow")] == (0, 180.0, 0.0)
    assert totals[("loop", "typ")][0] == pytest.approx(1800.0)
    assert totals[("blocks", "slow")][0] == pytest.approx(300.0)
    text = cpu.table(tmp_path)
    # 1,800 + 300 s of all benches: the transistor run is 900 of 2,100 s, 15.0 CPU-minutes
    assert "| loop | loop_tr | 1 / - | 15.0 / - | 16.7 / - | 42.9 % |" in text
    assert "| blocks | range: ring | - / 2 | - / 1.0 | - / 1.0 | 2.9 % |" in text
    assert "| **all benches** | | 7 runs | **35.0** in all | | 100 % |" in text
    # the larger bench first
    assert text.index("| loop |") < text.index("| blocks |")


@pytest.mark.parametrize("order", [(50.0, 500.0), (500.0, 50.0)])
def test_largest_part_in_either_order(tmp_path, order):
    bench_folder(tmp_path, "wire2", "typ", [("a/x", "ring", order[0], 1.0), ("b/y", "presc", order[1], 1.0)],
                 self_s=0.0)
    parts = cpu.by_part(tmp_path)
    largest = max(parts, key=parts.get)
    assert largest == (("wire2", "a: ring") if order[0] > order[1] else ("wire2", "b: presc"))
    assert parts[largest] == pytest.approx(500.0)


def test_missing_or_garbled_records_fail(tmp_path):
    folder = bench_folder(tmp_path / "one", "divider", "typ", [("presc_6.80", "presc", 10.0, 10.0)])
    (folder / "presc_6.80" / cpu.RUN_FILE).unlink()
    with pytest.raises(cpu.CpuError, match="no ngspice.cpu.json"):
        cpu.bench_rows(tmp_path / "one")
    folder = bench_folder(tmp_path / "two", "divider", "typ", [("presc_6.80", "presc", 10.0, 10.0)])
    (folder / cpu.BENCH_FILE).write_text('{"self_s": "fast"}')
    with pytest.raises(cpu.CpuError, match="not a CPU record"):
        cpu.bench_rows(tmp_path / "two")
    folder = bench_folder(tmp_path / "three", "divider", "typ", [("presc_6.80", "presc", 10.0, 10.0)])
    (folder / cpu.BENCH_FILE).unlink()
    with pytest.raises(cpu.CpuError):
        cpu.bench_rows(tmp_path / "three")
    with pytest.raises(cpu.CpuError, match="no such folder"):
        cpu.bench_rows(tmp_path / "none")
    assert cpu.main([str(tmp_path / "none")]) == 1


def test_a_run_records_its_own_cpu_time(tmp_path):
    """A busy loop of about 0.3 s of CPU in a child: its record holds that, not the parent's time, and a sleep of the
    same length holds almost none (the wall time it does hold)."""
    busy = ["python3", "-c", "import time\nt=time.process_time()\nwhile time.process_time()-t<0.3: pass"]
    code, _ = spice._run_timed(busy, tmp_path, 60, 0)
    record = json.loads((tmp_path / cpu.RUN_FILE).read_text())
    assert code == 0
    assert 0.25 < record["user_s"] + record["system_s"] < 0.6
    start = time.process_time()
    sleep = tmp_path / "sleep"
    sleep.mkdir()
    spice._run_timed(["sleep", "0.3"], sleep, 60, 0)
    record = json.loads((sleep / cpu.RUN_FILE).read_text())
    assert record["user_s"] + record["system_s"] < 0.1
    assert record["wall_s"] >= 0.3
    assert time.process_time() - start < 0.2


def test_a_run_past_its_cpu_time_fails_and_a_waiting_run_does_not(tmp_path):
    """The limit is the run's own CPU time: a busy run past 1 s of it is killed and fails; a run that waits 1.5 s of
    wall time (as a run queued behind others on a loaded machine does) with a limit of 1 s ends normally."""
    busy = ["python3", "-c", "while True: pass"]
    with pytest.raises(spice.SimulationFailed, match="ran past 1 s of its own CPU time"):
        spice._run_timed(busy, tmp_path, 1, 0)
    assert (tmp_path / cpu.RUN_FILE).is_file()
    waits = tmp_path / "waits"
    waits.mkdir()
    code, _ = spice._run_timed(["sleep", "1.5"], waits, 1, 0)
    assert code == 0 and json.loads((waits / cpu.RUN_FILE).read_text())["wall_s"] >= 1.5


def test_fault_totals(tmp_path):
    bench_folder(tmp_path / "flow_fault" / "run" / "spec", "flow", "typ", [], self_s=51.0, children_s=9.0)
    spec = tmp_path / "divider_fault" / "run" / "spec"
    bench_folder(spec, "divider", "typ", [("presc_6.80", "presc", 6.0, 6.0)], self_s=0.0)
    bench_folder(spec, "divider", "slow", [("presc_6.80", "presc", 114.0, 6.0)], self_s=0.0)
    found = cpu.fault_totals(tmp_path)
    assert found["flow_fault"][0] == pytest.approx(60.0)
    assert found["divider_fault"][0] == pytest.approx(120.0)
    with pytest.raises(cpu.CpuError):
        cpu.fault_totals(tmp_path / "divider_fault")
