"""The long make targets' recorder: figures kept as printed, missing ones said, failures recorded."""
import sys

from tilehop.sim import record


def test_kept_figures_as_printed_last_wins_and_missing_said():
    text = "# run x\ntr_count_err = 1\ntr_count_err = 0\ntr_correction_pct = 97.5\n"
    assert record.kept(text, ["tr_count_err", "tr_correction_pct", "spur_dbc"]) == \
        "tr_count_err = 0; tr_correction_pct = 97.5; spur_dbc missing"


def test_a_failing_command_is_recorded_with_its_exit_code(tmp_path):
    log = tmp_path / "runs.md"
    code = record.main(["--log", str(log), "--keep", "a", "--out", str(tmp_path / "o.out"), "--",
                        sys.executable, "-c", "print('a = 2'); raise SystemExit(3)"])
    assert code == 3
    text = log.read_text()
    assert text.startswith(record.HEADER)
    assert "| 3 |" in text and "a = 2" in text
    code = record.main(["--log", str(log), "--keep", "a", "--out", str(tmp_path / "p.out"), "--",
                        sys.executable, "-c", "print('b = 1')"])
    assert code == 0 and text.count("\n") + 1 == log.read_text().count("\n") and "a missing" in log.read_text()
