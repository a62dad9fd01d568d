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
contract between the blocks in `doc/blocks.md`.

## Results

Schematic level throughout: every block simulated from its SPICE netlist, no layout. "Transistors" means every
device of the block or loop is a BSIM-CMG transistor; "settling form" means the settling run, with transistor
bias, PFD, charge pump, filter and DAC and the ring and dividers as a phase integrator fitted to the ring bench of
the same corner; "model" means tilehop/model.py with parameters from the transistor block benches of the same
corner; "estimate" means the random-jitter estimate from the ring's impulse sensitivity function and each source's
.noise density, carried through the model's loop (never a noiseless transient). The standard view carries 0.15 fF
of wire on every net; the doubled-wire view, which stands for the layout of the two fastest blocks (no analog block
is drawn on ASAP7), puts 0.30 fF on every local net of the ring and the prescaler and on osc and div2
(doc/wire2.md, side by side with margins). Every figure below comes from the CI run of commit 927a965 (`.ci/run` in a
clean clone with the shared folder beside it, an empty HOME, 8 cores, 2026-12-24 02:21:55 to 03:12:00 UTC: SIGNOFF OPEN, exit 0, 50 min 6 s, 336.4 CPU-minutes) unless its source says otherwise; the
doubled-wire view's transistor run at slow and fast is `make wire2-transistor` on commit 03068eb
(doc/wire2-transistor.md), before the transistor top's new start, the degenerated DAC and the 100 fF band unit.
doc/datasheet.md is generated from the same CI run; doc/wire2.md still from the CI run of commit f21c086 (not
regenerated). The sign-off run (`make test`)
leaves every figure per corner in build/signoff/tilehop/spec/table.md; its verdict is the last line of its output.

| row | limit | typ / slow / fast | doubled wire: typ / slow / fast | source | status |
|---|---|---|---|---|---|
| range_low | ≤ 3.0 GHz | 1.63 / 1.53 / 1.82 | 1.63 / 1.53 / 1.82 | transistors, ring bench | met |
| range_high | ≥ 6.0 GHz | 11.0 / 8.37 / 14.8 | 11.0 / 8.36 / 14.7 | transistors, ring bench | met |
| band_overlap | ≥ 12 % | 77.2 / 43.7 / 121.7 | 77.3 / 43.7 / 121.8 | transistors, ring bench | met |
| supply_jitter | ≤ 12 ps | 4.89 / 5.89 / 5.07 | 4.90 / 5.92 / 5.09 | transistors: bias, DAC, ring, prescaler, buffer on the rippled supply | met |
| random_jitter | ≤ 4 ps rms | 2.20 / 2.34 / 2.14 |  | estimate (doc/rj.md; each stage read at the middle of its own swing) | met |
| random_jitter_stretch | ≤ 3 ps | 2.20 / 2.34 / 2.14 |  | estimate | met (stretch) |
| gain_error | ≤ 3 % | 0.744 / 0.686 / 0.660 |  | transistors: bias, DAC, ring, 8 mismatch seeds, each seed's band chosen by the logic's rule | met |
| gain_error_untrimmed (stretch) | reported | 34.1 / 17.9 / 49.8 |  | as gain_error (the seeds' spread before trim: -15.9 to +34.1 % at typ, -20.1 to +49.8 % at fast) | reported |
| two_point_nominal (project) | ≤ 3 % | 0.028 / 0.366 / 0.292 |  | transistors, bench twopoint | met |
| gain_error_pairs (project, review L15) | ≤ 3 % | 1.20 / 1.15 / 1.11 |  | transistors, 8 seeds at the 3.0/3.5, 4.5/5.0 and 5.5/6.0 GHz pairs, composed from each seed's 4.5/5.0 GHz runs (full form: make gain-pairs, doc/gain-pairs.md); untrimmed at 5.5/6.0 GHz +3.9 to +65.0 / +8.6 to +45.0 / -1.8 to +84.4 %; trim codes to spare (bottom, top) 5, 18 / 10, 21 / 0, 14; one cal_fail at fast | met (the trim's ends: pending pair-trim-reach) |
| bias_spread, bias_worst, bias_temp (project) | ≤ 4 %, ≤ 10 %, ≤ 4 % | 2.98 / 2.74 / 3.09; 4.92 / 4.64 / 5.09; 0.76 / 1.00 / 0.69 |  | transistors, bench bias (the bias cell alone, seeds 1 to 8, -40 to 125 C) | met |
| hop_settle | ≤ 200 ns | 77.4 / 86.1 / 70.3 | 73.3 / 88.0 / 75.3 | model, parameters from the corner's block benches | met |
| hop_settle_stretch | ≤ 100 ns at typ | 77.4 |  | model | met (stretch) |
| hop_settle_all (project, review L13, L20) | ≤ 200 ns | 97.2 / 92.7 / 83.3 |  | model, bench model: every pair 3.0/3.5 to 5.5/6.0 GHz both ways after the logic's band search and calibration; at the crossings 63.5 to 99.0 ns (make crossings, 2026-12-24) | met |
| lock_typ, lock | ≤ 20 ppm | 0.018 / 1.05 / 0.031 |  | settling form, 480 ns | met |
| lock_wire2 (project) | ≤ 20 ppm |  | 0.132 / 3.72 / 0.0011 | model from the preset at 5.0 GHz, bench model | met |
| transistor_count(_typ) | 0 cycles | 0 / 0 / 0 | 0 / 0 / 0 | transistors, whole loop started in lock; doubled wire: typ in the sign-off, slow and fast make wire2-transistor | met |
| transistor_correction(_typ) | ≥ 20 % | 112.9 / 113.4 / 113.7 | 113.1 / 90.2 / 112.9 | as above; the top started from a ring run's state (doc/transistor-start.md); doubled wire at slow and fast from make wire2-transistor on commit 03068eb, before the changes of this release | met |
| reference_spur | ≤ -32 dBc at slow | -52.4 (slow) |  | as above | met |
| power | ≤ 20 mW at typ | 5.95 (typ) |  | as above | met |
| model_phase_step | ≤ 20 % | 0.672 / 2.13 / 11.0 |  | model against the settling run | met |
| model_freq_step | ≤ 20 % | 0.657 / 2.72 / 3.15 |  | model against a settling-form run with a 0.5 % reference step, 150 ns after it | met |
| preset_hold (review R1) | ≤ 5 mV | 1.9e-05 / 0.0033 / 7.4e-05 |  | transistors, bench pre_hold | met |
| dac_ld_step (review R3) | ≤ 50 ps | 22.0 / 22.6 / 21.6 |  | transistors, DAC deck | met |
| divider_margin (review R6) | ≥ 5 % | 5.00 / 5.00 / 5.00 | 5.00 / 5.00 / 5.00 | transistors, bench divider (the +5 % point over the highest reachable frequency, and every channel) | met |
| warm_vctrl (review S2) | ≥ 0 mV | 63.6 / 66.8 / 76.2 |  | transistors, bench warmtile | met |
| warm_gain (review S2) | ≤ 3 % | 0.817 / 1.98 / 2.28 |  | transistors, bench warmtile (band and trim held from one temperature end to the other) | met |
| logic_bench, logic_reset | 0 failures, 0 unknowns | 2 of 23 cases, 0 unknowns | | Icarus, cocotb around the model at the three corners' parameters | logic_bench missed: two cases written for the first DAC (pending) |
| logic_unlisted (project, review L16) | 0 | 0 |  | the logic bench's failed cases outside those two listed misses; the logic's fault aims at it | met |
| flow_setup, flow_hold | ≥ 0 ns | 0.093, 0.019 (each the worst of slow and fast) |  | the routed logic, OpenROAD flow on asap7, OpenSTA with the flow's parasitics (doc/flow.md) | met |
| flow_violations, flow_derate | 0; ≥ 5 % | 0; 5.00 % |  | as above | met |
| flow_area_record (project) | ≤ 0.5 % | 0 |  | the routed logic's area (402.8 um2) against its record | met |
| area (stretch) | reported | 10,246 um2 |  | estimate from the netlists and the routed logic (doc/area.md) | reported |

Figures without a row (same CI run, schematic): the model's crossover and phase margin at 4.5 GHz are 11.1 / 10.1 /
11.4 MHz and 61.9 / 61.6 / 60.8 degrees (typ / slow / fast, model; the filter is sized for 11 MHz, doc/failures.md);
the delay from ld to the ring's frequency step is 215 / 260 / 190 ps (transistors, deck ld_freq); the ring's supply
gain at 100 MHz is +0.76 / +0.68 / +1.04 GHz/V in phase and -1.40 / -1.40 / -1.45 GHz/V in quadrature (supply-ripple
run), and its static paths are split in doc/supply.md (`make supply-split`, outside CI, on the cells before this
release); the trim reaches 0.53 / 0.52 / 0.54 of mid at trim 0 and 1.44 / 1.43 / 1.44 at trim 63 (bench blocks,
model_trim_reach_*). The random jitter's sources by share are in doc/rj.md. The ring's beta, on which the
multiplying DAC is sized, is 0.55 to 0.78 over bands, corners and temperature (doc/beta.md, `make beta`). The
supply-noise budget (doc/supply-budget.md, `make supply-budget` at commit 8145337, before the multiplying DAC and
the bias cell of units; not rerun since) gave 27.3 / 36.9 / 33.7 ps of TIE at 10 MHz for 5 mV of ripple, 5.1 / 6.0 /
4.8 ps at 100 MHz and 3.1 / 2.6 / 3.2 ps at 1 GHz (pending, supply-budget-10mhz). The corner crossings
(doc/crossings.md, `make crossings` on these cells, 2026-12-24, outside CI; model figures at each case: the loop's
crossover and phase margin, and every pair's hop, 63.5 to 99.0 ns) pass everything but three checks: the filter's
preset at slow and cold (5.63 mV against a working 5 mV), the divider's margin at fast and hot over the DAC's full
scale (pending: crossing-lf-preset, crossing-divider) and the DAC's working linearity over codes 0 to 15 (0.65 to
0.67 LSB against half an LSB at every case, pending dac-top-codes). The lowest band reaches 2.83 GHz at fast, 125 C
and 0.665 V on the bias cell's ib.

The sign-off's time. The CI run of commit 927a965 took 50 min 6 s and 336.4 CPU-minutes on 8 cores (benches 293.0
CPU-minutes over 1,343 runs, the faults 41.9), against a bar of 245 CPU-minutes on that day's machine (120 times bench
bias at typ, 2.04 CPU-minutes by `signoff sim`, 02:21 UTC, idle) and an aim of 30 minutes: not met (signoff/pending,
sign-off-time). The largest parts are the settling and frequency-step runs,
the transistor runs and the mismatch loop, where every unit carries its own draw and nothing folds; every other deck
runs the cells with identical units folded into one instance of multiplicity m (tilehop/fold.py, exact but for the
option rshunt's per-node leak). Every run writes its CPU time, and `make cpu-table` gives where it went
(doc/signoff.md).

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
at slow and fast, outside CI, recorded in doc/wire2-transistor.md), `make wire2-doc` (doc/wire2.md from a sign-off run's folders), `make
band-count` (the band count on the transistor top, second design review S1, outside CI, recorded in
doc/band-count.md), `make divider` (the divider's margin in both views), `make crossings` (the corner crossings,
doc/crossings.md), `make flow` (the control logic through the kit's OpenROAD flow, and the record of its routed
area, flow/routed_area.json), `make supply-budget` and `make supply-budget-doc` (the supply-noise budget, outside
CI, doc/supply-budget.md), `make supply-split` (the ring's supply gain split by path at every corner, outside CI,
doc/supply.md; `RING_AT=COMMIT` for the ring of an earlier commit that has the DAC's reference port ir), `make beta` (the
ring's beta over bands, corners and temperature, outside CI, doc/beta.md), `make area` (the area estimate), `make datasheet` (doc/datasheet.md from a sign-off
run's folder), `make logic` (the logic's bench), `make params` (the model's parameters for the logic's bench at
every corner), `make cpu-table` (where a sign-off's CPU went, bench by bench and part by part, from its run
folders), `make loop-full` (the whole transistor loop from a preset phase error, outside CI), `make tables`
(gm/ID and delay tables at the three corners, summary in `doc/tables.md`), `make plots`.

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
| `tilehop/wire2doc.py`, `tilehop/record.py` | doc/wire2.md's generator; the long make targets' recorder |
| `tilehop/crossings.py`, `doc/crossings.md` | the corner crossings and their record |
| `rtl/`, `tests/logic/`, `tilehop/logicbench.py` | the control logic, its cocotb bench and reset test, bench logic |
| `tilehop/gen_dac.py` | writes cells/dac.sp |
| `tests/faults/` | the planted faults, each a deliberate test bug applied to a copy by the sign-off |
| `tilehop/rj.py`, `benches/ring_isf.sp`, `benches/noise_*.sp`, `doc/rj.md` | the random-jitter estimate (impulse sensitivity function and .noise, through the model's loop) |
| `tilehop/supplybudget.py`, `doc/supply-budget.md` | the supply-noise budget (outside CI) |
| `tilehop/supplysplit.py`, `doc/supply.md` | the ring's supply gain split by path (outside CI) |
| `flow/`, `tilehop/flow.py`, `doc/flow.md` | the control logic through the kit's OpenROAD flow, bench flow |
| `tilehop/area.py`, `doc/area.md` | the area estimate |
| `tilehop/datasheet.py`, `doc/datasheet-head.md`, `doc/datasheet.md` | the datasheet and its generator |
| `tilehop/measure.py` | edge times, frequency, cycle count, correction, spur, power, settling (tested) |
| `tilehop/cpu.py` | each run's and each bench's CPU record, and where a sign-off's CPU went (`make cpu-table`, tested) |
| `tilehop/spice.py` | runs a deck at a corner outside the sign-off, as the sign-off would |
| `tilehop/tables.py`, `doc/tables.md` | sizing tables from ngspice sweeps |
| `tilehop/loopfilter.py` | the loop filter from the loop budget |
| `doc/` | block contract, loop record, model, logic, review table, failures, tables |
| `doc/design_review_2.rst`, `doc/design_review_3.rst` | the second round of the design review; the review of the current-fed ring |
