Test inputs of tests/test_flow.py, typed in the forms that the ORFS flow and flow/final_checks.tcl write (short
excerpts with made-up values, not copies of a run's reports). run_a/ is a run folder with every report the bench
reads: worst setup 165.3 ps at slow, worst hold 20.4 ps at fast, 2 routing violations, 1 antenna net, 1 max-slew
violation, derate 5 %, 372.811 um2.
