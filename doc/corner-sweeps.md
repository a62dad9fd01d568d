# Corner sweeps: the record of their runs outside CI

The sign-off runs these benches at every corner again from commit 54a095a on: the doubled-wire view (bench wire2,
bench divider's view, and the model in the view in bench model), the warm tile (bench warmtile) and the nominal
two-point figure (bench twopoint). The make targets that ran them at slow and fast were removed with that change.
The records below are those runs, kept for the history of the figures.

The model's two rows in the view, hop_settle_wire2 and lock_wire2, are no longer a sweep: bench model runs them at
every corner. The records below from `tilehop.bench.blocks --wire2-model` are those of the earlier form.

Why: with both at every corner the whole sign-off took 116 minutes and 839 CPU-minutes on 8 cores in the CI run
of commit 3305b8e (2026-12-22), past CI's 75 minutes, and two of its benches ran past their budgets (the sign-off, CPU time).
At slow and fast the sweeps took about 150 of those CPU-minutes (bench wire2 57, its model and divider parts
about 25, bench warmtile 52, bench twopoint 11, by the run folders' CPU records), and the two DAC faults, which rerun
bench twopoint at each of its corners, about 17 more.

Each make run appends a line below (tilehop/sim/record.py: date, commit, command, exit code, run time and the figures),
failures too; the outputs stay in build/corners/. Schematic level: transistors, 0.15 fF of wire a net (0.30 fF on
the ring's and the prescaler's nets in the doubled-wire view), no layout.

## The last sign-off run with the sweeps at every corner

The CI run of commit 3305b8e (2026-12-22 17:57 to 19:53 UTC, the same circuits and bench code as the make targets
below), slow / fast, read from its table of values: range_low_wire2 1.718 / 2.039 GHz, range_high_wire2 8.373 /
14.79 GHz, band_overlap_wire2 46.1 / 125.5 %, supply_jitter_wire2 5.729 / 4.810 ps, divider_margin_wire2 5 / 5 %,
warm_vctrl 47.6 / 77.2 mV, warm_gain 7.44 / 7.77 % (missed, on the pending list), two_point_nominal 0.226 / 0.387 %. Its bench blocks did not finish
(past its budget), so hop_settle_wire2 and lock_wire2 have no figure from that run.

## Runs of make wire2-corners, make warmtile-corners and make twopoint-corners

The first runs, on 2026-12-23, ran on commit 03068eb (the folded decks: tilehop/sim/fold.py, the sign-off), the three
targets side by side; "+changes" marks the lines written after the same targets' earlier lines had changed this
file, not a change of code. Against the CI run of 3305b8e (every unit in the decks, the supply ripple at 200 steps
a cycle, the mismatch-style ring runs placed at 8 GHz/mA): supply_jitter_wire2 5.746 / 4.846 ps (5.729 / 4.810),
two_point_nominal 0.109 / 0.249 % (0.226 / 0.387), warm_gain at slow 7.69 % (7.44), the range rows and
divider_margin_wire2 as before; hop_settle_wire2 37.3 / 35.3 ns and lock_wire2 11.2 / 0.0007 ppm (no figure then).

| date (UTC) | commit | command | exit | run time | figures |
|---|---|---|---|---|---|
| 2026-12-23 08:06 | 03068eb | `python3 -m tilehop.blocks --wire2 --corner slow --out build/corners/wire2-slow` | 0 | 256 s | f_low_ghz = 1.71768; f_high_ghz = 8.37317; overlap_pct = 46.0611; supply_jitter_pp_ps = 5.74649 |
| 2026-12-23 08:06 | 03068eb | `python3 -m tilehop.twopoint --corner slow --out build/corners/twopoint-slow` | 0 | 259 s | err_pct = 0.108681; trim = 30; band = 11 |
| 2026-12-23 08:10 | 03068eb+changes | `python3 -m tilehop.blocks --wire2-model --corner slow --out build/corners/wire2-model-slow` | 0 | 217 s | wire2_hop_settle_ns = 37.2906; wire2_model_lock_ppm = 11.2113 |
| 2026-12-23 08:10 | 03068eb+changes | `python3 -m tilehop.twopoint --corner fast --out build/corners/twopoint-fast` | 0 | 341 s | err_pct = 0.24863; trim = 29; band = 3 |
| 2026-12-23 08:13 | 03068eb+changes | `python3 -m tilehop.divider --corner slow --out build/corners/divider-slow` | 0 | 200 s | div_margin_pct = 5; div_margin_wire2_pct = 5 |
| 2026-12-23 08:06 | 03068eb | `python3 -m tilehop.warmtile --corner slow --out build/corners/warmtile-slow` | 0 | 753 s | warm_vctrl_margin_mv = 47.583; warm_gain_err_pct = 7.69426 |
| 2026-12-23 08:17 | 03068eb+changes | `python3 -m tilehop.blocks --wire2 --corner fast --out build/corners/wire2-fast` | 0 | 434 s | f_low_ghz = 2.03925; f_high_ghz = 14.7902; overlap_pct = 125.49; supply_jitter_pp_ps = 4.84618 |
| 2026-12-23 08:24 | 03068eb+changes | `python3 -m tilehop.blocks --wire2-model --corner fast --out build/corners/wire2-model-fast` | 0 | 235 s | wire2_hop_settle_ns = 35.3393; wire2_model_lock_ppm = 0.000705068 |
| 2026-12-23 08:28 | 03068eb+changes | `python3 -m tilehop.divider --corner fast --out build/corners/divider-fast` | 0 | 148 s | div_margin_pct = 5; div_margin_wire2_pct = 5 |
| 2026-12-23 08:18 | 03068eb+changes | `python3 -m tilehop.warmtile --corner fast --out build/corners/warmtile-fast` | 0 | 851 s | warm_vctrl_margin_mv = 77.2126; warm_gain_err_pct = 7.7629 |
