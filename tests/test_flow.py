"""Reading in the flow command bench (tilehop.bench.flow): slack by corner, derate, violations, metrics, the whole run
folder. Inputs are typed-in excerpts in tests/cases/flow/ (see its README)."""
import json
import shutil
from pathlib import Path

import pytest

from tilehop.bench import flow

CASES = Path(__file__).resolve().parent / "cases" / "flow"
RUN_A = CASES / "run_a"
BASE = Path("asap7") / "tilehop_ctrl" / "base"


def test_run_folder_figures():
    values, notes = flow.figures(RUN_A)
    # worst setup 165.3 ps at slow (ref_clk), worst hold 20.4 ps at fast (ref_clk)
    assert values["setup_slack_ns"] == pytest.approx(0.1653)
    assert values["hold_slack_ns"] == pytest.approx(0.0204)
    # 2 routing violations + 1 antenna net (the last check, not the 3 before repair) + 0 placement + 1 max slew
    assert values["violations"] == 4
    assert values["derate_pct"] == pytest.approx(5.0)
    assert values["logic_area_um2"] == pytest.approx(372.811)
    assert any("worst setup at slow, worst hold at fast" in n for n in notes)


def test_slack_report_sections():
    sections, placement = flow.parse_slack_report((RUN_A / "reports" / BASE / "6_tilehop.rpt").read_text())
    assert placement == 0
    assert sections[("slow", "setup")]["path delay"] == pytest.approx(210.0)
    assert sections[("fast", "hold")] == {"asynchronous": 28.87, "fb_clk": 26.98, "ref_clk": 20.40}


def test_worst_slack_picks_the_smaller_in_both_orders():
    a = {("slow", "setup"): {"g": -5.0}, ("fast", "setup"): {"g": 10.0},
         ("slow", "hold"): {"g": 30.0}, ("fast", "hold"): {"g": -2.0}}
    b = {("slow", "setup"): {"g": 10.0}, ("fast", "setup"): {"g": -5.0},
         ("slow", "hold"): {"g": -2.0}, ("fast", "hold"): {"g": 30.0}}
    assert flow.worst_slacks(a) == {"setup": (-5.0, "slow"), "hold": (-2.0, "fast")}
    assert flow.worst_slacks(b) == {"setup": (-5.0, "fast"), "hold": (-2.0, "slow")}


def test_a_missing_corner_raises():
    sections, _ = flow.parse_slack_report((CASES / "slack_one_corner.rpt").read_text())
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(sections)


def test_garbled_slack_line_raises():
    with pytest.raises(flow.FlowError):
        flow.parse_slack_report((CASES / "slack_garbled.rpt").read_text())


def test_slack_report_without_placement_line_raises():
    text = (RUN_A / "reports" / BASE / "6_tilehop.rpt").read_text().replace("== placement_check_failed 0", "")
    with pytest.raises(flow.FlowError):
        flow.parse_slack_report(text)


def test_derate_both_edges():
    assert flow.parse_derate("set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n") == \
        pytest.approx(5.0)
    # a 10 % derate reads 10, not 5 or 20
    assert flow.parse_derate("set_timing_derate -early 0.90\nset_timing_derate -late 1.10\n") == \
        pytest.approx(10.0)


def test_derate_picks_the_smaller_edge_in_both_orders():
    assert flow.parse_derate("set_timing_derate -early 0.97\nset_timing_derate -late 1.05\n") == \
        pytest.approx(3.0)
    assert flow.parse_derate("set_timing_derate -early 0.95\nset_timing_derate -late 1.03\n") == \
        pytest.approx(3.0)


def test_derate_left_at_default_reads_zero():
    # no derate line (write_sdc writes none at the default): 0 %; one edge only: the other is 0 %
    assert flow.parse_derate("create_clock -name ref_clk -period 4000.0000 [get_ports {ref_clk}]\n") == 0.0
    assert flow.parse_derate("set_timing_derate -late 1.0500\n") == 0.0


def test_derate_split_by_kind_takes_the_least():
    # net delays on data paths late by 2 % only; the 10 % on one named cell is not design-wide
    assert flow.parse_derate((CASES / "derate_split.sdc").read_text()) == pytest.approx(2.0)


def test_derate_on_one_edge_direction_only_reads_zero():
    # late derate on rising transitions only: falling ones are not derated
    assert flow.parse_derate("set_timing_derate -early 0.95\nset_timing_derate -late -rise 1.05\n") == 0.0


def test_garbled_derate_raises():
    with pytest.raises(flow.FlowError):
        flow.parse_derate((CASES / "derate_garbled.sdc").read_text())
    with pytest.raises(flow.FlowError):
        flow.parse_derate("set_timing_derate -early -sideways 0.95\n")


def test_route_log_takes_the_last_lines():
    text = (RUN_A / "logs" / BASE / "5_2_route.log").read_text()
    assert flow.parse_route_log(text) == (2, 1, 2)
    with pytest.raises(flow.FlowError):
        flow.parse_route_log("[INFO DRT-0199]   Number of violations = 0.\n")
    with pytest.raises(flow.FlowError):
        flow.parse_route_log("[INFO ANT-0002] Found 0 net violations.\n[INFO ANT-0001] Found 0 pin violations.\n")


def test_drc_report_count():
    assert flow.count_drc_report((RUN_A / "reports" / BASE / "5_route_drc.rpt").read_text()) == 2
    assert flow.count_drc_report("") == 0


def test_placement_count():
    assert flow.count_placement(0, None) == 0
    assert flow.count_placement(1, (CASES / "placement_failed.json").read_text()) == 3
    with pytest.raises(flow.FlowError):
        flow.count_placement(1, None)
    with pytest.raises(flow.FlowError):
        flow.count_placement(1, "{not json")
    with pytest.raises(flow.FlowError):
        flow.count_placement(1, json.dumps({"DPL": {"category": {}}}))


def test_metrics_missing_or_not_a_number_raises():
    data = json.loads((RUN_A / "logs" / BASE / "6_report.json").read_text())
    assert flow.parse_metrics(json.dumps(data))["area"] == pytest.approx(372.811)
    missing = dict(data)
    del missing["finish__timing__drv__max_cap"]
    with pytest.raises(flow.FlowError):
        flow.parse_metrics(json.dumps(missing))
    with pytest.raises(flow.FlowError):
        flow.parse_metrics(json.dumps(dict(data, finish__timing__hold__ws="N/A")))
    with pytest.raises(flow.FlowError):
        flow.parse_metrics("{")


def _copy(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(RUN_A, folder)
    return folder


def test_missing_report_raises(tmp_path):
    for name in ("reports/asap7/tilehop_ctrl/base/6_tilehop.sdc", "reports/asap7/tilehop_ctrl/base/5_route_drc.rpt",
                 "logs/asap7/tilehop_ctrl/base/6_report.json", "logs/asap7/tilehop_ctrl/base/5_2_route.log",
                 "reports/asap7/tilehop_ctrl/base/6_tilehop.rpt"):
        folder = _copy(tmp_path)
        (folder / name).unlink()
        with pytest.raises(flow.FlowError):
            flow.figures(folder)
        shutil.rmtree(folder)


def test_cross_checks_raise(tmp_path):
    # the DRC report and the route log disagree
    folder = _copy(tmp_path)
    (folder / "reports" / BASE / "5_route_drc.rpt").write_text("")
    with pytest.raises(flow.FlowError):
        flow.figures(folder)
    shutil.rmtree(folder)
    # the metrics' worst hold is not the report's
    folder = _copy(tmp_path)
    path = folder / "logs" / BASE / "6_report.json"
    data = json.loads(path.read_text())
    data["finish__timing__hold__ws"] = -20.4
    path.write_text(json.dumps(data))
    with pytest.raises(flow.FlowError):
        flow.figures(folder)


def test_failed_placement_check_counts(tmp_path):
    folder = _copy(tmp_path)
    rpt = folder / "reports" / BASE / "6_tilehop.rpt"
    rpt.write_text(rpt.read_text().replace("placement_check_failed 0", "placement_check_failed 1"))
    with pytest.raises(flow.FlowError):
        flow.figures(folder)
    shutil.copy(CASES / "placement_failed.json", folder / "reports" / BASE / "6_placement.json")
    values, _ = flow.figures(folder)
    assert values["violations"] == 4 + 3


def test_the_routed_area_against_its_record(tmp_path):
    record = tmp_path / "routed_area.json"
    flow.write_record(record, 400.0, tmp_path)
    assert flow.against_record(400.0, record) == 0
    assert flow.against_record(404.0, record) == pytest.approx(1.0)
    assert flow.against_record(396.0, record) == pytest.approx(1.0)   # a smaller area is a change too
    with pytest.raises(flow.FlowError):
        flow.against_record(400.0, tmp_path / "missing.json")
    record.write_text('{"logic_area_um2": 0}')
    with pytest.raises(flow.FlowError):
        flow.against_record(400.0, record)
    record.write_text('{"logic_area": 400}')
    with pytest.raises(flow.FlowError):
        flow.against_record(400.0, record)


def _floorplan_folder(tmp_path, derate_lines):
    results = tmp_path / "results" / BASE
    results.mkdir(parents=True)
    (results / "2_floorplan.sdc").write_text("create_clock -name ref_clk -period 4000 [get_ports ref]\n"
                                             + "".join(line + "\n" for line in derate_lines))
    return tmp_path


def test_flow_stops_after_floorplan_where_the_derate_is_missing(tmp_path, monkeypatch, capsys):
    folder = _floorplan_folder(tmp_path, [])
    targets = []
    monkeypatch.setattr(flow, "run_flow", lambda f, target="finish", fresh=True: targets.append(target))
    assert flow.main(["--out", str(folder)]) == 0
    out = capsys.readouterr().out
    assert targets == ["floorplan"]
    assert "derate_pct = 0\n" in out
    assert "setup_slack_ns" not in out
    assert (folder / "bench.cpu.json").is_file()


def test_flow_goes_on_where_the_derate_holds(tmp_path, monkeypatch, capsys):
    folder = _floorplan_folder(tmp_path, ["set_timing_derate -early 0.9500", "set_timing_derate -late 1.0500"])
    assert flow.floorplan_derate(folder) == pytest.approx(5.0)
    targets = []

    def fake_run(f, target="finish", fresh=True):
        targets.append((target, fresh))
        if target == "finish":   # the finished run's reports, as the flow would leave them
            for name in ("reports", "logs"):
                shutil.copytree(RUN_A / name, Path(f) / name, dirs_exist_ok=True)

    monkeypatch.setattr(flow, "run_flow", fake_run)
    record = tmp_path / "routed_area.json"
    record.write_text(json.dumps({"logic_area_um2": 372.811}))
    monkeypatch.setattr(flow, "RECORD", record)
    code = flow.main(["--out", str(folder)])
    out = capsys.readouterr().out
    assert targets == [("floorplan", True), ("finish", False)]
    assert code == 0, out
    assert "setup_slack_ns = 0.1653" in out and "derate_pct = 5" in out


def test_a_half_derate_stops_the_flow_too(tmp_path, monkeypatch, capsys):
    folder = _floorplan_folder(tmp_path, ["set_timing_derate -early 0.9500"])
    monkeypatch.setattr(flow, "run_flow", lambda f, target="finish", fresh=True: None)
    assert flow.main(["--out", str(folder)]) == 0
    assert "derate_pct = 0\n" in capsys.readouterr().out
