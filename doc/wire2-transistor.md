# The doubled-wire view's transistor run at slow and fast

Written by tilehop/sim/record.py (`make wire2-transistor`), a line a run, failures too, with the run's date, the commit it
ran on and the figures it printed; the outputs stay in build/wire2-transistor/. Schematic: every block on transistors,
the ring and the prescaler at 0.30 fF of wire. Bench wire2 runs the same at typ in the sign-off. The runs below ran
on commit 8258a0b, whose start solve began from the ring fit alone (later commits start it from the ring deck with
the bias cell's current, which changes the number of open-loop runs, not the run itself). The runs of 2026-12-23 ran
on commit 03068eb: the multiplying DAC, the bias cell of units and the current-fed ring, with the decks' identical
units folded (tilehop/sim/fold.py, the sign-off); the slow and fast runs went side by side, by hand with the make
target's command lines.

| date (UTC) | commit | command | exit | run time | figures |
|---|---|---|---|---|---|
| 2026-12-21 03:19 | 8258a0b | `python3 -m tilehop.blocks --wire2-transistor --corner slow --out build/wire2-transistor/slow` | 0 | 3212 s | tr_count_err = 0; tr_correction_pct = 48.1052; tr_start_ppm = -14.7009; tr_start_runs = 5; spur_dbc = -53.3163; power_mw = 5.94723; transistor_run_s = 1545.05 |
| 2026-12-21 03:19 | 8258a0b | `python3 -m tilehop.blocks --wire2-transistor --corner fast --out build/wire2-transistor/fast` | 0 | 5725 s | tr_count_err = 0; tr_correction_pct = 113.961; tr_start_ppm = 18.5885; tr_start_runs = 7; spur_dbc = -50.9297; power_mw = 8.49296; transistor_run_s = 2881.81 |
| 2026-12-23 08:06 | 03068eb | `python3 -m tilehop.blocks --wire2-transistor --corner slow --out build/wire2-transistor/slow` | 0 | 1212 s | tr_count_err = 0; tr_correction_pct = 90.2268; tr_start_ppm = 34.3567; tr_start_runs = 3; spur_dbc = -51.0692; power_mw = 4.80801; transistor_run_s = 876.218 |
| 2026-12-23 08:06 | 03068eb | `python3 -m tilehop.blocks --wire2-transistor --corner fast --out build/wire2-transistor/fast` | 0 | 1797 s | tr_count_err = 0; tr_correction_pct = 112.852; tr_start_ppm = 8.15306; tr_start_runs = 3; spur_dbc = -51.1109; power_mw = 7.02721; transistor_run_s = 1288.37 |
