# tilehop: the area estimate

Stretch row `area` (figure `blocks.area_est_um2`, typical corner, reported). An estimate from the schematic: no
analog block is drawn on ASAP7, so no figure here is a layout area. The code is tilehop/bench/area.py (`figures()`);
`python3 -m tilehop.bench.area --logic FILE` prints it, with a line for each block of the analog top.

## How it is counted

The analog top (top/tilehop_analog.sp, subcircuit `tilehop_analog`) is flattened through the cells (cells/*.sp):
every device, designed capacitor (`{VALUE*cscale}`) and designed resistor (`{VALUE*rscale}`) counts as often as its
subcircuit is placed (the counter's flip-flops and gates, the PFD's inverters with their per-instance fin counts).
The wire estimates (`{wire}`, `{wire_rp}`) are not devices and are left out. A line that the count cannot read
(a device without a whole-number `nfin`, a model that is not the kit's, a capacitor or resistor that is neither
designed nor a wire estimate, a source, an undefined subcircuit) stops it with an error.

| part | rule | assumption and its source |
|---|---|---|
| devices | fins x fin pitch x gate pitch x 3 | fin pitch 27 nm: ASAP7 PDK design rule manual (release 1p7), section 3.3, Table 3.3.1, FIN.S.1. Gate pitch 54 nm: same manual, section 3.4, Table 3.4.1, GATE.S.1. One fin under one gate (nfin counts fins, nf = 1) is one fin pitch by one gate pitch, source and drain shared with the next finger. Overhead 3 (assumed): dummy gates at diffusion breaks, the n-to-p well spacing, taps and local routing of an analog layout. |
| capacitors to vss or vdd | MOS capacitor, 12.2 fF/um2, x 1.2 | thin-oxide nmos_lvt, gate against source, drain and body: Cgg 0.0535 fF a fin at Vgs = 0.35 V (the kit's TT model at 25 C; the deck CGG_DECK in tilehop/area.py, run `python3 -m tilehop.area --cgg build/budget/cgg`, 2026-12-21, schematic), over one fin pitch by one gate pitch 36.7 fF/um2 of active area, with the device overhead of 3 taken as 12.2 fF/um2. 20 % (assumed) for edges, spacing and terminals. |
| floating capacitors | metal-oxide-metal, 2 fF/um2, x 1.2 | finger capacitor over M1 to M5, assumed about 0.4 fF/um2 a layer: the kit's documents give no density, metal thickness or dielectric constant, only the pitches (36 nm on M1 to M3, section 3.12, M1.W.1 and M1.S.1; 48 nm on M4 and M5, section 3.14, M4.W.1 and M4.S.1). The band capacitors of the ring (between a stage node and its switch) and the charge pump's compensation capacitor are of this kind. |
| resistors | squares x width squared x 2.5 | 500 ohm/sq at 100 nm width, assumed: ASAP7 has no resistor device or layer (design rule manual, section 2, Tables 2.1.1 to 2.4.1). Overhead 2.5: pitch twice the width, 25 % for heads and contacts. |
| logic | the routed logic's area | read from the flow's JSON (`logic_area_um2`, written by the logic's flow script), whose path is given; missing, unreadable or not a positive number stops the estimate with an error (never a zero). |

## Figures

Schematic inventory, run `python3 -m tilehop.bench.area --logic tests/cases/area/logic_area.json` (the test's 100 um2
stands in for the logic, whose figure is not yet written), 2026-12-21, cells as in the working tree of that date:

| block | fins | devices (um2) | MOS C (pF) | MOM C (pF) | capacitors (um2) | R (kohm) | resistors (um2) | total (um2) |
|---|---|---|---|---|---|---|---|---|
| bias | 494 | 2.2 | 0 | 0 | 0 | 9.4 | 0.5 | 3 |
| pfd | 138 | 0.6 | 0 | 0 | 0 | 0 | 0.0 | 1 |
| cp | 472 | 2.1 | 0.3 | 1 | 630 | 190 | 9.5 | 641 |
| lf | 64 | 0.3 | 35.2 | 0 | 3462 | 1.9 | 0.1 | 3463 |
| ring | 29200 | 127.7 | 5.81 | 2.25 | 1921 | 281.8 | 14.1 | 2063 |
| dac | 1905 | 8.3 | 2 | 0 | 197 | 1.15e+04 | 574.9 | 780 |
| presc | 37 | 0.2 | 0 | 0 | 0 | 40 | 2.0 | 2 |
| counter | 420 | 1.8 | 0 | 0 | 0 | 0 | 0.0 | 2 |
| obuf | 34 | 0.1 | 0 | 0 | 0 | 0 | 0.0 | 0 |
| analog, all (965 devices, 25 capacitors, 248 resistors) | 32764 | 143.3 | 43.31 | 3.25 | 6210 | 12020 | 601 | 6954 |
| logic (routed, from the flow) | | | | | | | | not yet written |

The estimate is dominated by the capacitors (the loop filter's 33 pF and 2.2 pF and the ring's stage capacitors),
then by the DAC's degeneration resistors (11.5 Mohm in all); the devices, the ring's 29,200 fins among them, take
about 2 %. The figure of row `area` (analog parts plus the routed logic) is not printed yet: the flow's
`logic_area_um2` does not exist at the time of this document, and bench blocks does not call `figures()` yet.

## What is not done

- No layout: every overhead above is an assumption, not a measured ratio of drawn to counted area.
- The MOS capacitor's density is taken at |Vgs| = 0.35 V (the middle of the control window); the loop filter's
  C1 node runs over 0.2 to 0.5 V, where an inversion-mode capacitor's Cgg changes: 0.0267 fF a fin at 0.2 V, 0.0636 at 0.5 V, 0.0689 at 0.7 V (same runs). At the window's bottom the 33 pF would need twice the area; an accumulation-mode or PMOS capacitor is not evaluated.
- The logic's area comes from the flow, which another part of the project builds.
