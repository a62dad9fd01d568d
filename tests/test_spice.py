"""The deck runner's reading of ngspice's log: a run that did not simulate is a failed run."""
from tilehop.sim import spice


def problems(log):
    return [line for line in log.splitlines() if spice._ERROR.search(line)]


def test_failed_transient_start_is_a_failure_even_with_deck_finished():
    log = "Transient solution failed -\n\nNo. of Data Rows : 0\ndiv_ok = 0\ndeck finished\n"
    assert len(problems(log)) == 2


def test_a_clean_run_has_no_problem_lines():
    log = "Doing analysis at TEMP = 25.000000\nNo. of Data Rows : 12345\ndiv_ok = 1\nerror_pct = 0.5\ndeck finished\n"
    assert problems(log) == []


def test_a_run_at_lower_priority_runs_at_it_and_reads_its_values(tmp_path):
    import os
    deck = tmp_path / "tiny.sp"
    deck.write_text("* tiny\nR1 a 0 1k\nV1 a 0 1\n.control\nop\nshell nice\necho x = 2.5\n"
                    "echo deck finished\n.endc\n.end\n")
    found, log = spice.run(deck, tmp_path / "run", "typ", nice=10)
    assert found["x"] == 2.5
    assert str(min(os.nice(0) + 10, 19)) in [line.strip() for line in log.splitlines()]   # nice(1) prints it


def test_a_run_whose_operating_point_needed_a_transient_is_refused():
    log = "Note: Starting source stepping\nWarning: source stepping failed\nNote: Transient op started\n" \
          "Note: Transient op finished successfully\ndeck finished\n"
    assert [line for line in log.splitlines() if spice._ERROR.search(line)] == ["Note: Transient op started"]
