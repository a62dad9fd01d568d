# Plots

The PNG files in this folder are generated and are not edited by hand. `make plots SPEC=FOLDER RUN="NAME"` draws four
of them from a whole sign-off run's folder: the tuning curves from bench model's ring runs at typ, the lock transient
from bench loop's settling run at typ, the hop from the model on `tests/cases/model_params_typ.json`, and the phase
noise by source from the random-jitter record of bench blocks at typ. `flow/plot_layout.py FOLDER` draws the fifth
from a flow run's routed GDS (the GDS itself is never committed). Each plot's title names the run it comes from.

| plot | content | level |
|---|---|---|
| tuning.png | ring frequency against vctrl for every band at DAC code 0, at vctrl 0.20, 0.35 and 0.50 V | schematic |
| settle.png | lock from the preset at 6 GHz: frequency per reference cycle and vctrl | settling form |
| hop.png | one-channel hop 4.5 to 5.0 GHz and back at the trim that the model's calibration reaches | model |
| phase_noise.png | phase noise at 6 GHz by source at typ, each source carried through the model's loop | estimate from the impulse sensitivity function and .noise |
| flow_layout.png | the control logic's routed layout, metal 2 to 6 | routed logic (OpenROAD flow) |

All five were drawn from the CI run of commit afc0398 (2026-12-24): `make plots
SPEC=build/signoff/tilehop/spec RUN="CI run of commit afc0398"` and `flow/plot_layout.py` on that run's
`spec/flow/typ` folder.
