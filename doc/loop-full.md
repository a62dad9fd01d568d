# The whole transistor loop, once

Written by tilehop/sim/record.py (`make loop-full CORNER=...`), a line a run, failures too, with the run's date, the commit
it ran on and the figures it printed; the outputs stay in build/loop-full/. Schematic: every block on transistors
(benches/loop_tr.sp, the analog top), 6 GHz (N 24, DAC code 2, mid trim), from the preset (pre high for 1.5 ns, vctrl
and C1 at vpre) with the divider where the counter's preset puts it, 400 ns. It is outside CI and gates nothing: it
says whether the settling form (behavioural ring and dividers) stands in for the transistors where the sign-off uses
it. Figures (tilehop.bench.loop.full_bench): full_lock_ppm, the mean output frequency over the last 20 reference cycles
against 24 x 250 MHz; full_e0_ps, the transistor run's first phase error; full_vs_model_pct and full_vs_settle_pct,
the RMS difference of the phase errors at the reference edges between the transistor run and the model, and between
it and a settling run from the same start (the divider's start phase at which the model's first divider edge falls on
the transistor run's), as a share of full_e0_ps, the form of row model_phase_step.

| date (UTC) | commit | command | exit | run time | figures |
|---|---|---|---|---|---|

No run has ended yet. One on commit 0a6ced2 (`python3 -m tilehop.bench.blocks --loop-full --corner typ`, the code before the
comparison was added; the same deck and parameters) was started on 2026-12-23 at 05:35 UTC at nice 10 beside a whole
CI run and stopped by hand at 06:46 after 1,543 CPU-seconds of the about three hours of one core that its 400 ns
need, since it could not end within that session: no figure.
