# Plots

The PNG files in this folder are generated and are not edited by hand. `make plots` (`tilehop/doc/plots.py`) draws
three of them from the run folders of a loop bench and a blocks bench at the typical corner and from the model's
parameters of that corner. Each plot's title names the run it comes from.

| plot | content | source | drawn from |
|---|---|---|---|
| tuning.png | ring frequency against vctrl for every band at DAC code 0; the window's ends for every band, the centre and the fit's points where the bench ran them | bench blocks, schematic | `make plots` |
| settle.png | lock from the preset at 6 GHz: frequency per reference cycle and vctrl | bench loop, settling form | `make plots` |
| hop.png | one-channel hop 4.5 ↔ 5.0 GHz both ways at the trim that the model's calibration reaches | model, `tests/cases/model_params_typ.json` | `make plots` |
| phase_noise.png | phase noise at 6 GHz by source at typ, each source carried through the model's loop (an estimate from the impulse sensitivity function and .noise) | bench rj | `python3 -m tilehop.bench.rj --corner typ --out build/rj/typ --plot doc/plots/phase_noise.png`, or `--from-run FOLDER` for a finished run's record |
| flow_layout.png | the control logic's routed layout from the kit's OpenROAD flow | bench flow | `flow/plot_layout.py` on a flow run's folder (the control logic through the OpenROAD flow, Layout plot) |

The committed plots are older than the latest CI run (commit 927a965) and were not redrawn from it:

| plot | run drawn from |
|---|---|
| tuning.png, settle.png, hop.png | the CI rehearsal's run folders, sign-off run of commit c9a241c in a clean clone, 2026-12-21 (`python3 -m tilehop.doc.plots --loop .../spec/loop/typ --blocks .../spec/blocks/typ`) |
| phase_noise.png | the random-jitter part of bench blocks at typ, CI run of commit 91625d5, 2026-12-21 (3.07 ps, the first ring with its filters changed) |
| flow_layout.png | the flow run of 2026-12-21 10:36 (`build/flow/final`) |
