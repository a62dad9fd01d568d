# Corner sweeps outside CI

Two sweeps of figures that the rows at every corner already hold run in the sign-off at the typical corner alone
(tilehop.bench.SWEEP_CORNERS, the commands' `--sign-off`): the doubled-wire view (ring and prescaler at 0.30 fF of
wire: bench wire2, bench blocks' model in the view, bench divider's view; rows range_low_wire2, range_high_wire2,
band_overlap_wire2, supply_jitter_wire2, hop_settle_wire2, lock_wire2, divider_margin_wire2) and the warm tile
(band and trim held from one end of the temperature range to the other: bench warmtile; rows warm_vctrl and
warm_gain), and the nominal two-point figure (bench twopoint, row two_point_nominal: the DAC faults' short bench,
whose measurement the gain rows hold with eight mismatch seeds at every corner). At slow and fast they are make
targets:

    make wire2-corners       bench wire2, the model in the view and bench divider at slow and fast
    make warmtile-corners    bench warmtile at slow and fast
    make twopoint-corners    bench twopoint at slow and fast

Why: with both at every corner the whole sign-off took 116 minutes and 839 CPU-minutes on 8 cores in the CI run
of commit 3305b8e (2026-12-22), past CI's 75 minutes, and two of its benches ran past their budgets (docs/loop.md).
At slow and fast the sweeps took about 150 of those CPU-minutes (bench wire2 57, its model and divider parts
about 25, bench warmtile 52, bench twopoint 11, by the run folders' CPU records), and the two DAC faults, which rerun
bench twopoint at each of its corners, about 17 more.

Each make run appends a line below (tilehop/record.py: date, commit, command, exit code, run time and the figures),
failures too; the outputs stay in build/corners/. Schematic level: transistors, 0.15 fF of wire a net (0.30 fF on
the ring's and the prescaler's nets in the doubled-wire view), no layout.

## The last sign-off run with the sweeps at every corner

The CI run of commit 3305b8e (2026-12-22 17:57 to 19:53 UTC, the same circuits and bench code as the make targets
below), slow / fast, read from its table of values: range_low_wire2 1.718 / 2.039 GHz, range_high_wire2 8.373 /
14.79 GHz, band_overlap_wire2 46.1 / 125.5 %, supply_jitter_wire2 5.729 / 4.810 ps, divider_margin_wire2 5 / 5 %,
warm_vctrl 47.6 / 77.2 mV, warm_gain 7.44 / 7.77 % (missed, on the pending list), two_point_nominal 0.226 / 0.387 %. Its bench blocks did not finish
(past its budget), so hop_settle_wire2 and lock_wire2 have no figure from that run.

## Runs of make wire2-corners, make warmtile-corners and make twopoint-corners

None yet: the targets were written on 2026-12-22 and not run that day (the machine's time went to the CI run of
the cut); the figures above, from the sign-off run of commit 3305b8e, are the last at slow and fast. Since then
the supply-ripple run takes 100 steps a cycle (200 before) and the mismatch-style ring runs are placed at 5.5
GHz/mA; at typ, by hand, these moved supply_jitter by +1.9 % (5.031 to 5.128 ps) and two_point_nominal from 0.730
to 0.651 % (docs/loop.md); their effect at slow and fast was not measured.


| date (UTC) | commit | command | exit | run time | figures |
|---|---|---|---|---|---|
