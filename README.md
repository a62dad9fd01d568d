# tilehop

tilehop is per-tile clock-generator IP for the compute tiles of an accelerator: an integer-N charge-pump PLL
that makes 3.0 to 6.0 GHz in 500 MHz channels from a 250 MHz reference (N = 12 to 24, even), on the ASAP7
predictive 7 nm kit at 0.7 V ± 5 %, -40 to 125 °C. It hops one channel in well under 200 ns by two-point
control: at the same divider edge the programmable counter takes its new ratio and a current DAC steps the
ring oscillator's rail current by the new channel's share, so the loop has almost nothing left to correct. The DAC
multiplies the ring's own current (its reference is the ring's copy of its current less the DAC's), so the step is a
fixed fraction of that current at any corner, temperature or mismatch seed, and a six-bit trim takes what is left.
The ring's stages run between ground and a virtual rail fed by a cascoded copy of its summing current, so its
frequency hardly follows the supply; the bias cell's currents are made of degenerated unit devices and summed from
a rising and a falling core, flat within 1 % over temperature.
Every analog block is a hand-written transistor subcircuit; the loop is closed and locked on them in ngspice.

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

The leaves are in `cells/` (one subcircuit a file), the analog top in `top/tilehop_analog.sp`, the electrical
contract between the blocks in `docs/blocks.md`.

## Results

Schematic level throughout: every block simulated from its SPICE netlist, no layout. "Transistors" means every
device of the block or loop is a BSIM-CMG transistor; "settling form" means the settling run, with transistor
bias, PFD, charge pump, filter and DAC and the ring and dividers as a phase integrator fitted to the ring bench of
the same corner; "model" means tilehop/model.py with parameters from the transistor block benches of the same
corner; "estimate" means the random-jitter estimate from the ring's impulse sensitivity function and each source's
.noise density, carried through the model's loop (never a noiseless transient). The standard view carries 0.15 fF
of wire on every net; the doubled-wire view, which stands for the layout of the two fastest blocks (no analog block
is drawn on ASAP7), puts 0.30 fF on every local net of the ring and the prescaler and on osc and div2
(docs/wire2.md, side by side with margins). Every figure below comes from the CI run of commit f21c086 (`.ci/run` in a
clean clone with the shared folder beside it, an empty HOME, 8 cores, 2026-12-23 18:33:45 to 19:25:26 UTC: SIGNOFF
OPEN, exit 0, 51 min 40 s, 345.5 CPU-minutes) unless its source says otherwise; the doubled-wire view's transistor run
at slow and fast is `make wire2-transistor` on commit 03068eb (docs/wire2-transistor.md), before the transistor top's
new start. docs/wire2.md is generated from the same CI run; docs/datasheet.md from the CI run of commit a85eb6c (the
same code, 2026-12-23 20:43:13 to 21:35:45 UTC: SIGNOFF OPEN, exit 0, 52 min 31 s, 343.4 CPU-minutes), whose
figures are the same to the last printed digit. The sign-off run (`make test`)
leaves every figure per corner in build/signoff/tilehop/spec/table.md; its verdict is the last line of its output.

| row | limit | typ / slow / fast | doubled wire: typ / slow / fast | source | status |
|---|---|---|---|---|---|
| range_low | ≤ 3.0 GHz | 1.83 / 1.72 / 2.04 | 1.83 / 1.72 / 2.04 | transistors, ring bench | met |
| range_high | ≥ 6.0 GHz | 11.0 / 8.38 / 14.8 | 11.0 / 8.37 / 14.8 | transistors, ring bench | met |
| band_overlap | ≥ 12 % | 80.2 / 46.0 / 125.4 | 80.3 / 46.1 / 125.5 | transistors, ring bench | met |
| supply_jitter | ≤ 12 ps | 5.00 / 5.75 / 4.76 | 5.01 / 5.75 / 4.85 | transistors: bias, DAC, ring, prescaler, buffer on the rippled supply | met |
| random_jitter | ≤ 4 ps rms | 2.27 / 2.36 / 2.11 |  | estimate (docs/rj.md; each stage read at the middle of its own swing) | met |
| random_jitter_stretch | ≤ 3 ps | 2.27 / 2.36 / 2.11 |  | estimate | met (stretch) |
| gain_error | ≤ 3 % | 1.07 / 0.99 / 1.01 |  | transistors: bias, DAC, ring, 8 mismatch seeds | met |
| gain_error_untrimmed (stretch) | reported | 41.8 / 31.5 / 51.3 |  | as gain_error (the seeds' spread before trim: -12.9 to +41.9 % at typ) | reported |
| two_point_nominal (project) | ≤ 3 % | 0.616 / 0.109 / 0.322 |  | transistors, bench twopoint | met |
| bias_spread, bias_worst, bias_temp (project) | ≤ 4 %, ≤ 10 %, ≤ 4 % | 2.98 / 2.74 / 3.09; 4.92 / 4.64 / 5.09; 0.76 / 1.00 / 0.69 |  | transistors, bench bias (the bias cell alone, seeds 1 to 8, -40 to 125 C) | met |
| hop_settle | ≤ 200 ns | 34.7 / 37.4 / 34.1 | 34.7 / 37.3 / 35.3 | model, parameters from the corner's block benches | met |
| hop_settle_stretch | ≤ 100 ns at typ | 34.7 |  | model | met (stretch) |
| hop_settle_all (project, review L13) | ≤ 200 ns | 98.7 / 97.6 / 1000 (fast: the 3.0/3.5 GHz pair fails band search) |  | model, bench model: every pair 3.0/3.5 to 5.5/6.0 GHz both ways after the logic's band search and calibration | missed at fast (pending) |
| lock_typ, lock | ≤ 20 ppm | 0.329 / 6.05 / 0.033 |  | settling form, 480 ns | met |
| lock_wire2 (project) | ≤ 20 ppm |  | 0.067 / 11.2 / 0.0007 | model from the preset at 5.0 GHz, bench model | met |
| transistor_count(_typ) | 0 cycles | 0 / 0 / 0 | 0 / 0 / 0 | transistors, whole loop started in lock; doubled wire: typ in the sign-off, slow and fast make wire2-transistor | met |
| transistor_correction(_typ) | ≥ 20 % | 113.2 / 112.9 / 114.4 | 112.8 / 90.2 / 112.9 | as above; the top started from a ring run's state (docs/transistor-start.md); doubled wire at slow and fast from the kicked start | met |
| reference_spur | ≤ -32 dBc at slow | -52.6 (slow) |  | as above | met |
| power | ≤ 20 mW at typ | 5.52 (typ) |  | as above | met |
| model_phase_step | ≤ 20 % | 1.40 / 7.83 / 1.85 |  | model against the settling run | met |
| model_freq_step | ≤ 20 % | 0.660 / 2.69 / 3.23 |  | model against a settling-form run with a 0.5 % reference step, 150 ns after it | met |
| preset_hold (review R1) | ≤ 5 mV | 1.9e-05 / 0.0033 / 7.4e-05 |  | transistors, bench pre_hold | met |
| dac_ld_step (review R3) | ≤ 50 ps | 21.8 / 22.6 / 21.2 |  | transistors, DAC deck | met |
| divider_margin (review R6) | ≥ 5 % | 5.00 / 5.00 / 5.00 | 5.00 / 5.00 / 5.00 | transistors, bench divider (the +5 % point over the highest reachable frequency, and every channel) | met |
| warm_vctrl (review S2) | ≥ 0 mV | 53.9 / 47.6 / 77.2 |  | transistors, bench warmtile | met |
| warm_gain (review S2) | ≤ 3 % | 8.89 / 7.70 / 7.80 |  | transistors, bench warmtile (band and trim held from one temperature end to the other) | missed (pending) |
| logic_bench, logic_reset | 0 failures, 0 unknowns | 2 of 18 cases, 0 unknowns | | Icarus, cocotb around the model at the three corners' parameters | logic_bench missed: two cases written for the first DAC (pending) |
| flow_setup, flow_hold | ≥ 0 ns | 0.235, 0.019 (each the worst of slow and fast) |  | the routed logic, OpenROAD flow on asap7, OpenSTA with the flow's parasitics (docs/flow.md) | met |
| flow_violations, flow_derate | 0; ≥ 5 % | 0; 5.00 % |  | as above | met |
| flow_area_record (project) | ≤ 0.5 % | 0 |  | the routed logic's area (374.5 um2) against its record | met |
| area (stretch) | reported | 9,807 um2 |  | estimate from the netlists and the routed logic (docs/area.md) | reported |

Figures without a row (same CI run, schematic): the model's crossover and phase margin at 4.5 GHz are 11.1 / 10.5 /
11.2 MHz and 61.9 / 61.4 / 60.7 degrees (typ / slow / fast, model; the filter is sized for 11 MHz, docs/failures.md);
the delay from ld to the ring's frequency step is 228 / 271 / 196 ps (transistors, deck ld_freq); the ring's supply
gain at 100 MHz is +0.90 / +0.81 / +1.08 GHz/V in phase and -1.42 / -1.36 / -1.27 GHz/V in quadrature (supply-ripple
run), and its static paths are split in docs/supply.md (`make supply-split` on these cells, outside CI: every path
under 1 GHz/V and the sum +0.97 / +1.35 / +1.21 GHz/V, against +8.2 GHz/V at slow and -4.8 at fast in the first
ring); the trim reaches 0.52 / 0.52 / 0.53 of mid at trim 0 and 1.44 / 1.43 / 1.44 at trim 63 (bench blocks,
model_trim_reach_*). The random jitter's largest sources (shares of the variance, typ / slow / fast): the summing
node's mirrors 39 / 35 / 43 %, the DAC's reference path (the ring's copy of I_r and the DAC's chain, at code 2) 24 /
26 / 22 %, the filter's resistor 12 / 12 / 12 %, the fixed current 8 / 8 / 8 %, the V2I 8 / 8 / 7 %, the charge pump 4 / 5 /
3 %, the bias cell 1.2 / 1.0 / 1.6 % (docs/rj.md). The ring's beta, on which the multiplying DAC is sized, is 0.55 to 0.78
over bands, corners and temperature (docs/beta.md, `make beta`). The supply-noise budget (docs/supply-budget.md,
`make supply-budget` at commit 8145337, before the multiplying DAC and the bias cell of units; not rerun since)
gave 27.3 / 36.9 / 33.7 ps of TIE at 10 MHz for 5 mV of ripple (first ring: 50.5 / 281 / 149 ps), 5.1 / 6.0 / 4.8 ps
at 100 MHz and 3.1 / 2.6 / 3.2 ps at 1 GHz (pending, supply-budget-10mhz: 0.45 GHz/V at 10 MHz is a goal). The
corner crossings (docs/crossings.md, `make crossings`, rerun on these cells on 2026-12-22, outside CI; the loop's
crossover and phase margin at each case 9.05 to 12.6 MHz and 58.5 to 61.9 deg, model) pass everything but four
checks: range_low with the bias cell's ib at fast, 125 C and 0.665 V (3.16 GHz), the same at slow
and cold (no figure: the deck cannot read band 0's bottom), the filter's preset at slow and cold (5.6 mV against a
working 5 mV) and the divider's margin at fast and hot over the multiplying DAC's full scale (pending: crossing-range,
crossing-lf-preset, crossing-divider).

The sign-off's time. The CI run of commit f21c086, every row at every corner it had at commit 0c03ea4, took 51 min
40 s and 345.5 CPU-minutes on 8 cores (benches 301.6 CPU-minutes over 1,241 runs, the faults 42.3), against a bar of
288 CPU-minutes on that day's machine (120 times bench bias at typ, 2.4 CPU-minutes by `signoff sim`) and an aim of
30 minutes: not met (signoff/pending, sign-off-time); the CI run of commit a85eb6c, the same code, took 52 min 31 s
and 343.4 CPU-minutes against a bar of 283 (bench bias at typ 2.36 CPU-minutes). The largest parts are the settling and frequency-step runs,
the transistor runs and the mismatch loop, where every unit carries its own draw and nothing folds; every other deck
runs the cells with identical units folded into one instance of multiplicity m (tilehop/fold.py, exact but for the
option rshunt's per-node leak). Every run writes its CPU time, and `make cpu-table` gives where it went
(docs/loop.md).

## Commands

Set up and run the main job at the typical corner: first the model bench (block parameters in the design's and the
doubled-wire view, every pair's hop, the view's hop and lock), then the loop bench (settling, frequency-step and transistor
runs, and the model against them); each run is said as it starts and ends:

    make setup loop

Run the tests (the pytest cases of the measurement and sizing code, then the whole sign-off, which prints the
pending list before its verdict); CI runs this through `.ci/run`:

    make test

Other targets: `make blocks` (the block bench at one corner, `CORNER=slow`), `make model` (the model bench at one
corner, through the sign-off command), `make wire2` (the doubled-wire
view's bench at one corner), `make wire2-transistor` (that view's transistor run
at slow and fast, outside CI, recorded in docs/wire2-transistor.md), `make wire2-doc` (docs/wire2.md from a sign-off run's folders), `make
band-count` (the band count on the transistor top, second design review S1, outside CI, recorded in
docs/band-count.md), `make divider` (the divider's margin in both views), `make crossings` (the corner crossings,
docs/crossings.md), `make flow` (the control logic through the kit's OpenROAD flow, and the record of its routed
area, flow/routed_area.json), `make supply-budget` and `make supply-budget-doc` (the supply-noise budget, outside
CI, docs/supply-budget.md), `make supply-split` (the ring's supply gain split by path at every corner, outside CI,
docs/supply.md; `RING_AT=COMMIT` for the ring of an earlier commit that has the DAC's reference port ir), `make beta` (the
ring's beta over bands, corners and temperature, outside CI, docs/beta.md), `make area` (the area estimate), `make datasheet` (docs/datasheet.md from a sign-off
run's folder), `make logic` (the logic's bench), `make params` (the model's parameters for the logic's bench at
every corner), `make cpu-table` (where a sign-off's CPU went, bench by bench and part by part, from its run
folders), `make loop-full` (the whole transistor loop from a preset phase error, outside CI), `make tables`
(gm/ID and delay tables at the three corners, summary in `docs/tables.md`), `make plots`.

## Sign-off

The project needs `signoff`, the sign-off command, on PATH (with ngspice 45, and Python 3 with the packages in
`requirements.txt`). `signoff run signoff/tilehop.toml` runs every bench at the typical, slow and fast corners
and holds each figure to the specification's locked limits (`signoff/tilehop.limits.toml`, an equal copy of the
locked file). Its last line is the verdict: only SIGNOFF PASS is signed off; SIGNOFF OPEN means everything that
failed is on the pending list, `signoff/pending`, which holds every row not met yet with its reason and every
part of the specification not built yet.

## Where things are

| path | what |
|---|---|
| `cells/` | the nine leaf blocks (pfd, cp, lf, ring, dac, presc, counter, bias, obuf) |
| `top/tilehop_analog.sp` | the analog top, included by the loop decks |
| `benches/` | plain ngspice decks, one or more a block, and the loop decks |
| `tilehop/blocks.py`, `tilehop/loop.py`, `tilehop/bench.py` | the one command bench (benches blocks and loop): its entry, its runs, the helpers they share |
| `tilehop/supply.py`, `tilehop/transistor.py`, `tilehop/mismatch.py` | the supply-ripple run, the transistor run, the mismatch loop |
| `tilehop/model.py`, `tilehop/modelbench.py`, `tilehop/write_params.py` | the z-domain loop model; bench model (its parameters and rows in both views; bench blocks runs its hop row); its parameter files for the logic's bench |
| `tilehop/twopoint.py` | bench twopoint: the two-point path without mismatch, a short bench |
| `tilehop/divider.py`, `tilehop/warmtile.py` | bench divider (R6 in both views), bench warmtile (second design review S2) |
| `tilehop/wire2doc.py`, `tilehop/record.py` | docs/wire2.md's generator; the long make targets' recorder |
| `tilehop/crossings.py`, `docs/crossings.md` | the corner crossings and their record |
| `rtl/`, `tests/logic/`, `tilehop/logicbench.py` | the control logic, its cocotb bench and reset test, bench logic |
| `tilehop/gen_dac.py` | writes cells/dac.sp |
| `tests/faults/` | the planted faults, each a deliberate test bug applied to a copy by the sign-off |
| `tilehop/rj.py`, `benches/ring_isf.sp`, `benches/noise_*.sp`, `docs/rj.md` | the random-jitter estimate (impulse sensitivity function and .noise, through the model's loop) |
| `tilehop/supplybudget.py`, `docs/supply-budget.md` | the supply-noise budget (outside CI) |
| `tilehop/supplysplit.py`, `docs/supply.md` | the ring's supply gain split by path (outside CI) |
| `flow/`, `tilehop/flow.py`, `docs/flow.md` | the control logic through the kit's OpenROAD flow, bench flow |
| `tilehop/area.py`, `docs/area.md` | the area estimate |
| `tilehop/datasheet.py`, `docs/datasheet-head.md`, `docs/datasheet.md` | the datasheet and its generator |
| `tilehop/measure.py` | edge times, frequency, cycle count, correction, spur, power, settling (tested) |
| `tilehop/cpu.py` | each run's and each bench's CPU record, and where a sign-off's CPU went (`make cpu-table`, tested) |
| `tilehop/spice.py` | runs a deck at a corner outside the sign-off, as the sign-off would |
| `tilehop/tables.py`, `docs/tables.md` | sizing tables from ngspice sweeps |
| `tilehop/loopfilter.py` | the loop filter from the loop budget |
| `docs/` | block contract, loop record, model, logic, review table, failures, tables |
| `docs/design_review_2.rst`, `docs/design_review_3.rst` | the second round of the design review; the review of the current-fed ring |
