# The doubled-wire view's transistor run at slow and fast

Written by tilehop/record.py (`make wire2-transistor`), a line a run, failures too, with the run's date, the commit it
ran on and the figures it printed; the outputs stay in build/wire2-transistor/. Schematic: every block on transistors,
the ring and the prescaler at 0.30 fF of wire. Bench wire2 runs the same at typ in the sign-off. The runs below ran
on commit 8258a0b, whose start solve began from the ring fit alone (later commits start it from the ring deck with
the bias cell's current, which changes the number of open-loop runs, not the run itself).

| date (UTC) | commit | command | exit | run time | figures |
|---|---|---|---|---|---|
| 2026-12-21 03:19 | 8258a0b | `python3 -m tilehop.blocks --wire2-transistor --corner slow --out build/wire2-transistor/slow` | 0 | 3212 s | tr_count_err = 0; tr_correction_pct = 48.1052; tr_start_ppm = -14.7009; tr_start_runs = 5; spur_dbc = -53.3163; power_mw = 5.94723; transistor_run_s = 1545.05 |
| 2026-12-21 03:19 | 8258a0b | `python3 -m tilehop.blocks --wire2-transistor --corner fast --out build/wire2-transistor/fast` | 0 | 5725 s | tr_count_err = 0; tr_correction_pct = 113.961; tr_start_ppm = 18.5885; tr_start_runs = 7; spur_dbc = -50.9297; power_mw = 8.49296; transistor_run_s = 2881.81 |
