# tilehop

tilehop is per-tile clock-generator IP for the compute tiles of an accelerator: an integer-N charge-pump PLL that
makes 3.0 to 6.0 GHz in 500 MHz channels from a 250 MHz reference (N = 12 to 24, even), on the ASAP7 predictive
7 nm kit at 0.7 V ± 5 %, -40 to 125 °C. It hops one channel in well under 200 ns by two-point control. At the same
divider edge the programmable counter takes its new ratio and a current DAC steps the ring oscillator's rail current
by the new channel's share, so the loop has almost nothing left to correct. The DAC multiplies the ring's own current
(its reference is the ring's copy of its current less the DAC's), so the step is a fixed fraction of that current at
any corner, temperature or mismatch seed, and a six-bit trim takes what is left. The ring's stages run between ground
and a virtual rail fed by a cascoded copy of its summing current, so its frequency hardly follows the supply. The bias
cell's currents are made of degenerated unit devices and summed from a rising and a falling core, flat within 1 %
over temperature. Every analog block is a hand-written transistor subcircuit, and the loop is closed and locked on
them in ngspice.

## Block diagram

```
           pre            pre                                   b[3:0]
            |              |                                      |
 ref -->+-------+ up,dn +----+ vctrl +----+        +----------------------+ osc +------+
 250MHz | PFD   |------>| CP |--+--->| LF |  vctrl>| RING: V2I to vss,    |--+->| OBUF |--> out
    +-->| early |       +----+  |    +----+  idac->| summing node, rail  |  |  +------+  10 fF
    |   +-------+                \________________^ | source, 3 current-  |  |
    | fb    | early -> logic                        | fed stages, 16 bands|  |
    |   +---------+ ld   +-------+                  +----------------------+  |
    +---| COUNTER |<-----| PRESC |<-------------------------------------------+
   hold>| P=6..12 |--ld->|  /2   |        +-----+  idac: DAC -> RING (the DAC's current)
        +---------+  |   +-------+   ld ->| DAC |  ir:   RING -> DAC (I_r / 12, the DAC's reference)
                     +------------------->+-----+  c[3:0] t[5:0]
   BIAS (two cores of unit devices, flat over temperature): ibn -> CP, ib -> RING fixed current, vpre -> LF
   LOGIC (rtl/, SystemVerilog, clocked by ref): band, code, trim, P, pre, hold, pd; reads early, fb
```

The electrical contract between the blocks is in the block interfaces, and the pins, registers and sequences are in
the datasheet.

## Results

Every figure in the table comes from the CI run of commit 9c93045, 2026-12-25 01:11:36 to 02:10:08 UTC, clean
clone, 8 cores: SIGNOFF OPEN, exit 0, unless a footnote names another run. Each equals the figure of the CI run of
commit 927a965 to the printed digit, except those that the prescaler's rvt clock pmos moved (supply_jitter,
reference_spur, transistor_correction and their doubled-wire copies) and the new divider_low_margin rows.

Schematic figures come from the SPICE netlists on BSIM-CMG transistors with 0.15 fF of wire a net, and no layout
(no analog block is drawn on ASAP7). The settling form has the ring and dividers as a phase integrator fitted to the
ring bench of the same corner and every other block on transistors. The model takes its parameters from the
transistor block benches of the same corner. Random jitter is an estimate from the ring's impulse sensitivity
function and each source's .noise density, through the model's loop. The doubled-wire column puts 0.30 fF on every
local net of the ring and the prescaler and on osc and div2. Limits are the specification's, except those of the
project's rows from gain_error_pairs on (the design review and the doubled-wire view).

| row | limit | typ | slow | fast | doubled wire (typ / slow / fast) | level | bench | status |
|---|---|---|---|---|---|---|---|---|
| range_low | ≤ 3.0 GHz | 1.63 | 1.53 | 1.82 | 1.63 / 1.53 / 1.82 | schematic | blocks, wire2 | met |
| range_high | ≥ 6.0 GHz | 11.0 | 8.37 | 14.8 | 11.0 / 8.36 / 14.7 | schematic | blocks, wire2 | met |
| band_overlap | ≥ 12 % | 77.2 | 43.7 | 121.7 | 77.3 / 43.7 / 121.8 | schematic | blocks, wire2 | met |
| gain_error | ≤ 3 % | 0.744 | 0.686 | 0.660 | | schematic, 8 seeds | blocks | met |
| gain_error_untrimmed | reported | 34.1 | 17.9 | 49.8 | | schematic, 8 seeds | blocks | reported |
| hop_settle, hop_settle_stretch | ≤ 200 ns, stretch ≤ 100 ns at typ | 77.4 | 86.1 | 70.3 | 73.3 / 88.0 / 75.3 | model | model | met, stretch met |
| random_jitter, random_jitter_stretch | ≤ 4 ps rms, stretch ≤ 3 ps rms | 2.20 | 2.34 | 2.14 | | estimate | blocks | met, stretch met |
| supply_jitter | ≤ 12 ps | 4.91 | 5.89 | 5.12 | 4.90 / 5.91 / 5.15 | schematic | blocks, wire2 | met |
| reference_spur | ≤ -32 dBc at slow | | -52.3 | | | schematic | loop | met |
| power | ≤ 20 mW at typ | 5.95 | | | | schematic | loop | met |
| lock_typ, lock | ≤ 20 ppm | 0.018 | 1.05 | 0.031 | | settling form | loop | met |
| transistor_count_typ, transistor_count | 0 cycles | 0 | 0 | 0 | 0 / 0 / 0 [2] | schematic | loop, wire2 | met |
| transistor_correction_typ, transistor_correction | ≥ 20 % | 114.0 | 113.4 | 113.6 | 113.2 / 90.2 / 112.9 [2] | schematic | loop, wire2 | met |
| model_phase_step | ≤ 20 % | 0.672 | 2.13 | 11.0 | | model against settling form | loop | met |
| model_freq_step | ≤ 20 % | 0.657 | 2.72 | 3.15 | | model against settling form | loop | met |
| logic_bench | 0 failed cases | 2 of 23 [3] | | | | RTL | logic | missed (pending) |
| logic_reset | 0 unknowns | 0 [3] | | | | RTL | logic | met |
| flow_setup | ≥ 0 ns | 0.093 [3] | | | | layout | flow | met |
| flow_hold | ≥ 0 ns | 0.019 [3] | | | | layout | flow | met |
| flow_violations | 0 | 0 [3] | | | | layout | flow | met |
| flow_derate | ≥ 5 % | 5.00 [3] | | | | layout | flow | met |
| area | reported | 10,246 um² | | | | estimate | blocks | reported |
| gain_error_pairs | ≤ 3 % | 1.20 | 1.15 | 1.11 | | schematic, 8 seeds [1] | blocks | met |
| two_point_nominal | ≤ 3 % | 0.028 | 0.366 | 0.292 | | schematic | twopoint | met |
| hop_settle_all | ≤ 200 ns | 97.2 | 92.7 | 83.3 | | model | model | met |
| lock_wire2 | ≤ 20 ppm | | | | 0.132 / 3.72 / 0.0011 | model | model | met |
| preset_hold | ≤ 5 mV | 1.9e-05 | 0.0033 | 7.4e-05 | | schematic | blocks | met |
| dac_ld_step | ≤ 50 ps | 22.0 | 22.6 | 21.6 | | schematic | blocks | met |
| divider_margin | ≥ 5 % | 5.00 | 5.00 | 5.00 | 5.00 / 5.00 / 5.00 | schematic | divider | met |
| divider_low_margin | ≥ 5 % | 5.00 | 5.00 | 5.00 | 5.00 / 5.00 / 5.00 | schematic | divider | met |
| warm_vctrl | ≥ 0 mV | 63.6 | 66.8 | 76.2 | | schematic | warmtile | met |
| warm_gain | ≤ 3 % | 0.817 | 1.98 | 2.28 | | schematic | warmtile | met |
| bias_spread | ≤ 4 % | 2.98 | 2.74 | 3.09 | | schematic, 8 seeds | bias | met |
| bias_worst | ≤ 10 % | 4.92 | 4.64 | 5.09 | | schematic, 8 seeds | bias | met |
| bias_temp | ≤ 4 % | 0.76 | 1.00 | 0.69 | | schematic | bias | met |
| logic_unlisted | 0 | 0 [3] | | | | RTL | logic | met |
| flow_area_record | ≤ 0.5 % | 0 [3] | | | | layout | flow | met |

1. Composed from each seed's 4.5/5.0 GHz runs. One seed flags cal_fail at fast, and the trim's ends stand on the
   pending list (pair-trim-reach). The full form is `make gain-pairs` (pending, gain-pairs-full).
2. Slow and fast: `make wire2-transistor` on commit 03068eb, 2026-12-23, before the transistor top's start from a
   ring run's state, the degenerated DAC diode and the 100 fF band unit. Typ is the CI run's.
3. No process corner. The logic bench runs the model at every corner's parameters, and the flow times the slow and
   fast library corners in one run (the worse of the two is given).

Figures without a row:

| figure | typ / slow / fast | level | run |
|---|---|---|---|
| loop crossover and phase margin at 4.5 GHz | 11.1 / 10.1 / 11.4 MHz, 61.9 / 61.6 / 60.8 deg | model | CI run of 927a965 |
| delay from ld to the ring's frequency step | 215 / 260 / 190 ps | schematic | CI run of 927a965 (deck ld_freq) |
| ring's supply gain at 100 MHz, in phase and in quadrature | +0.76 / +0.68 / +1.04, -1.40 / -1.40 / -1.45 GHz/V | schematic | CI run of 927a965 (supply ripple) |
| DAC step at trim 0 and at trim 63, of mid trim | 0.53 / 0.52 / 0.54, 1.44 / 1.43 / 1.44 | schematic | CI run of 927a965 (bench blocks) |
| ring's beta over bands, corners and temperature | 0.55 to 0.78 | schematic | `make beta`, commit 7aa6bec, 2026-12-22 |
| closed-loop TIE for 5 mV of ripple at 10 MHz, 100 MHz, 1 GHz | 27.3 / 36.9 / 33.7, 5.1 / 6.0 / 4.8, 3.1 / 2.6 / 3.2 ps | schematic through the model | `make supply-budget`, commit 8145337, 2026-12-22, before the multiplying DAC (pending, supply-budget-10mhz) |
| every pair's hop at the five corner crossings | 63.5 to 99.0 ns | model | `make crossings`, commit cb17224, 2026-12-25 00:30 to 01:10 UTC |
| crossing checks missed | 2 (pending: crossing-lf-preset, dac-top-codes) | schematic | `make crossings`, as above |
| band 0 at fast process, 125 C, 0.665 V, on the bias cell's ib | 2.83 GHz | schematic | `make crossings`, as above |

## Commands

Set up and run the main job at the typical corner (the model bench, then the loop bench, each run said as it
starts and ends):

    make setup loop

Run the tests, which is what CI runs through `.ci/run`: the pytest cases of the measurement and sizing code, the
pending list, then the whole sign-off:

    make test

Other targets (every bench and study also runs as a module, for example `python3 -m tilehop.bench.blocks --loop`):

| target | what it does | CI | record |
|---|---|---|---|
| `make blocks`, `model`, `wire2`, `divider`, `logic` | one bench alone at one corner (`CORNER=slow`) | outside | `build/` |
| `make params` | the model's parameters for the logic bench at every corner | outside | `tests/cases/model_params_*.json`, 2026-12-24 00:31 UTC, commit 1386aee |
| `make flow` | the control logic through the kit's OpenROAD flow, and its routed-area record | outside | `flow/routed_area.json`, 2026-12-24 01:31 UTC, commit 42731b7, 402.8 um² |
| `make loop-full` | the whole transistor loop from a preset phase error, about three hours of one core | outside | `doc/loop-full.md`: no run has ended (pending, loop-full) |
| `make wire2-transistor` | the doubled-wire view's transistor run at slow and fast | outside | `doc/wire2-transistor.md`: 2026-12-23, commit 03068eb, met at both |
| `make band-count` | the band count on the transistor top | outside | `doc/band-count.md`: 2026-12-21, commit 355f3f1, 7 at every corner |
| `make gain-pairs` | row gain_error_pairs in its full form at typ and fast | outside | `doc/gain-pairs.md`: 2026-12-24 01:47, commit 6258d04, 16 of 24 pairs (pending, gain-pairs-full) |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges | outside | `doc/crossings.md`: 2026-12-25 00:30 to 01:10 UTC, commit cb17224, two checks missed (pending) |
| `make supply-budget`, `make supply-budget-doc` | the supply-noise budget at 10 MHz, 100 MHz and 1 GHz | outside | `doc/supply-budget-runs.md`: 2026-12-22 07:23, commit 760c316, fast failed (pending, supply-budget-10mhz) |
| `make supply-split` | the ring's supply gain split by path at every corner (`RING_AT=COMMIT` for an earlier ring) | outside | `doc/supply.md`: 2026-12-22, commit 2136ea5 |
| `make beta` | the ring's beta over bands, corners and temperature | outside | `doc/beta.md`: 2026-12-22, commit 7aa6bec |
| `make tables` | gm/ID and delay tables at the three corners | outside | `doc/tables.md`: 2026-12-20, commit 9b52e36 |
| `make area` | the area estimate with the routed logic's recorded area | outside | printed only |
| `make datasheet` | the datasheet from a sign-off run's folder (`SPEC`, `RUN`) | outside | `doc/datasheet.md`: CI run of 9c93045 |
| `make wire2-doc` | the doubled-wire comparison from a sign-off run's folders | outside | `doc/wire2.md`: CI run of 9c93045 |
| `make cpu-table` | where a sign-off's CPU went, bench by bench and part by part | outside | the sign-off manual: CI run of 9c93045 (bench table), 927a965 (largest parts) |
| `make plots` | the committed plots from a loop and a blocks bench at typ | outside | `doc/plots/`: CI run of 9c93045 |

## Sign-off

The project needs `signoff`, the sign-off command, as a tool on PATH, with ngspice 45 and Python 3 with the
packages of `requirements.txt`. `signoff run signoff/tilehop.toml` runs every bench at the typical, slow and fast
corners and holds each figure to the specification's locked limits, of which `signoff/tilehop.limits.toml` is an
equal copy. Its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is
on the pending list, `signoff/pending`, which gives a reason for every row not met yet and every part not built yet.
The sign-off manual describes the benches and what runs outside CI.

The sign-off's time is not met. The CI run of commit 9c93045 took 395.4 CPU-minutes and 58 min 31 s against a bar of
290 CPU-minutes (120 times bench bias at typ, 2.42 CPU-minutes at 01:10 UTC, idle) and the aim of 30 minutes on 8
cores (pending, sign-off-time). The sign-off manual, CPU time, shows where the CPU goes.

## Where things are

| path | what |
|---|---|
| `cells/`, `top/` | the nine leaf blocks (pfd, cp, lf, ring, dac, presc, counter, bias, obuf), one subcircuit a file, and the analog top |
| `benches/` | the ngspice decks, one or more a block, and the loop decks |
| `rtl/`, `flow/` | the control logic, and its flow script, configuration, constraints and routed-area record |
| `tests/` | the pytest cases, `tests/logic/` (the logic's cocotb bench and reset test), `tests/faults/` (the planted faults, each a deliberate test bug applied to a copy), `tests/cases/` (inputs written here) |
| `signoff/` | the sign-off configuration, the copy of the locked limits and the pending list |
| `tilehop/measure/` | `waveform.py` (edge times, frequency, settling and the other measurements), `cpu.py` (CPU records and `make cpu-table`) |
| `tilehop/sim/` | `spice.py` (runs a deck at a corner as the sign-off does), `fold.py` (folds identical units), `record.py` (the long targets' recorder) |
| `tilehop/model/` | `pll.py` (the z-domain loop model), `filter.py` (the loop filter from the loop budget) |
| `tilehop/bench/` | the benches the sign-off runs: `blocks.py`, `loop.py`, `common.py`, `supply.py`, `transistor.py`, `mismatch.py`, `model.py` (bench model), `params.py` (the model's parameters for the logic bench), `rj.py`, `area.py`, `twopoint.py`, `divider.py`, `warmtile.py`, `bias.py`, `logic.py`, `flow.py` |
| `tilehop/study/` | make targets outside CI: `crossings.py`, `supply_budget.py`, `supply_split.py`, `beta.py`, `tables.py` |
| `tilehop/cellgen/` | `units.py`, `dac.py` (writes `cells/dac.sp`), `bias.py` (writes `cells/bias.sp`) |
| `tilehop/doc/` | `datasheet.py`, `plots.py`, `wire2.py` |
| `doc/` | the sign-off manual (`signoff.md`), the datasheet (`datasheet.md`, head `datasheet-head.md`), the design review (`design_review.rst`), the design failures (`failures.md`), the block interfaces, the loop model, the control logic, the random-jitter estimate, the supply paths and budget, the corner crossings, and the records of the targets above |
