"""The bench's parts side by side: each in its own run folder, a failing part logged and the others kept."""
from tilehop import loop
from tilehop.bench import WIRE2, Corner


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


def test_the_doubled_wire_model_part_names_its_figures_and_runs_in_the_view(tmp_path, monkeypatch):
    """Bench blocks' part for the model in the doubled-wire view: the view's corner (same folder, conditions, memo),
    and every figure of the model prefixed wire2_ (rows hop_settle_wire2 and lock_wire2 read blocks.wire2_*)."""
    from tilehop import bench, modelbench
    seen = {}

    def fake_rows(c, all_pairs=True):
        seen.update(view=dict(c.view), folder=c.folder, memo=c.memo, all_pairs=all_pairs)
        c.log.append("a run")
        return {"hop_settle_ns": 120.0, "model_lock_ppm": 0.1}

    monkeypatch.setattr(modelbench, "blocks_rows", fake_rows)
    c = bench.Corner("typ", tmp_path, 1)
    out = loop.wire2_model_rows(c)
    assert out == {"wire2_hop_settle_ns": 120.0, "wire2_model_lock_ppm": 0.1}
    # the view's model is the hop row's alone: every pair (row hop_settle_all) is the design's view only
    assert seen == {"view": bench.WIRE2, "folder": tmp_path, "memo": c.memo, "all_pairs": False}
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


def test_bench_blocks_leaves_the_doubled_wire_model_out_where_asked(tmp_path, monkeypatch):
    """loop.blocks(c, wire2_model=False): every part but the model in the doubled-wire view; with True, that part
    too; the mismatch loop at nice 5 (SHORT_LOOP_NICE) with MISMATCH_JOBS seeds at a time, the supply ripple at the
    normal priority."""
    seen = {}

    def fake_side_by_side(c, parts, jobs_each=1):
        seen["parts"] = [p[0] for p in parts]
        seen["mismatch"] = [p[2:] for p in parts if p[0] == "mismatch loop"][0]
        seen["supply"] = [p[2:] for p in parts if p[0] == "supply ripple"][0]
        return {}

    monkeypatch.setattr(loop, "side_by_side", fake_side_by_side)
    c = Corner("slow", tmp_path, 4)
    loop.blocks(c, wire2_model=False)
    assert "model wire2" not in seen["parts"] and "model" in seen["parts"] and "mismatch loop" in seen["parts"]
    assert seen["mismatch"] == (loop.SHORT_LOOP_NICE, loop.MISMATCH_JOBS) and seen["supply"] == (0,)
    loop.blocks(c, wire2_model=True)
    assert "model wire2" in seen["parts"]


def test_corner_sweeps_run_everywhere_by_hand_and_at_the_sweep_corners_under_the_sign_off():
    from tilehop import bench
    assert bench.SWEEP_CORNERS == ("typ",)
    assert bench.sweep_here("typ", True) and bench.sweep_here("slow", False) and bench.sweep_here("fast", False)
    assert not bench.sweep_here("slow", True) and not bench.sweep_here("fast", True)


def test_a_skipped_sweep_prints_no_figure_and_writes_its_cpu_record(tmp_path, capsys):
    import json
    from tilehop import bench, cpu
    c = Corner("fast", tmp_path, 1)
    assert bench.skipped_sweep(c, "warmtile") == 0
    out = capsys.readouterr().out
    assert out.startswith("# warmtile at fast: a corner sweep") and "make warmtile-corners" in out
    assert not [line for line in out.splitlines() if " = " in line and not line.startswith("#")]
    assert json.loads((tmp_path / cpu.BENCH_FILE).read_text())["wall_s"] == 0.0
