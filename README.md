# tilehop

tilehop is per-tile clock-generator IP for the compute tiles of an accelerator: an integer-N charge-pump PLL
that makes 3.0 to 6.0 GHz in 500 MHz channels from a 250 MHz reference (N = 12 to 24, even), on the ASAP7
predictive 7 nm kit at 0.7 V ± 5 %, -40 to 125 °C. It hops one channel in well under 200 ns by two-point
control: at the same divider edge the programmable counter takes its new ratio and a current DAC steps the
ring oscillator's starving current by the new channel's share, so the loop has almost nothing left to correct.
Every analog block is a hand-written transistor subcircuit; the loop is closed and locked on them in ngspice.

## Block diagram

```
           pre            pre                                   b[3:0]
            |              |                                      |
 ref -->+-------+ up,dn +----+ vctrl +----+        +----------------------+ osc +------+
 250MHz | PFD   |------>| CP |--+--->| LF |  vctrl>| RING: V2I + summing  |--+->| OBUF |--> out
    +-->| early |       +----+  |    +----+  idac->| mirror, vdd comp,    |  |  +------+  10 fF
    |   +-------+                \________________^ | 3 starved stages,  |  |
    | fb    | early -> logic                        | 16 cap bands       |  |
    |   +---------+ ld   +-------+                  +----------------------+  |
    +---| COUNTER |<-----| PRESC |<-------------------------------------------+
   hold>| P=6..12 |--ld->|  /2   |        +-----+ idac
        +---------+  |   +-------+   ld ->| DAC | c[3:0] t[5:0] b[3:0]
                     +------------------->+-----+
   BIAS (constant gm, start-up): ibn -> CP, ibp -> DAC, ib -> RING V2I, vpre -> LF
   LOGIC (rtl/, SystemVerilog, clocked by ref): band, code, trim, P, pre, hold, pd; reads early, fb
```

The leaves are in `cells/` (one subcircuit a file), the analog top in `top/tilehop_analog.sp`, the electrical
contract between the blocks in `docs/blocks.md`.

## Results

Schematic level throughout: every block simulated from its SPICE netlist with 0.15 fF of wire a net, no layout.
"Transistors" means every device of the block or loop is a BSIM-CMG transistor; "settling form" means the
settling run, with transistor bias, PFD, charge pump, filter and DAC and the ring and dividers as a phase
integrator fitted to the ring bench of the same corner; "model" means tilehop/model.py with parameters from the
transistor block benches of the same corner. The figures below come from the runs named in the last column, all
of 2026-12-20; "by hand" means the project's own bench functions run outside the sign-off on the circuits of this
commit or the commit named (docs/review.md and docs/model.md say which). The sign-off run (`make test`) leaves
every figure per corner in build/signoff/tilehop/spec/table.md; its verdict is the last line of its output.

| row | limit | typ | slow | fast | source | status |
|---|---|---|---|---|---|---|
| range_low | ≤ 3.0 GHz | 1.79 | 1.74 | 1.85 | transistors, ring bench; slow from the CI rehearsal, typ and fast from the first loop's sign-off run (same ring) | met |
| range_high | ≥ 6.0 GHz | 8.72 | 6.32 | 11.26 | as range_low | met |
| band_overlap | ≥ 12 % | 76 | 29.0 | 132 | as range_low | met |
| supply_jitter | ≤ 12 ps | 4.33 | 25.6 | 16.3 | transistors: bias, DAC, ring, dividers, buffer on the rippled supply; slow from the CI rehearsal, typ and fast by hand (2026-12-21, same deck) | missed at slow and fast (pending, attempt 2 withdrawn) |
| gain_error | ≤ 3 % | 70.8 | 43.2 | 65.7 | transistors: bias, DAC, ring, 8 mismatch seeds; slow from the CI rehearsal, typ and fast by hand (2026-12-20) | missed (pending, attempts 1 and 2) |
| gain_error_untrimmed (stretch) | reported | 190.6 | 68.7 | 225.7 | as gain_error | reported |
| two_point_nominal (project) | ≤ 3 % | 0.26 | 0.77 | 0.69 | transistors, bench twopoint, CI rehearsal (sign-off run of commit c9a241c in a clean clone, 2026-12-21) | met |
| hop_settle | ≤ 200 ns | 124 | 138.4 | not run on this commit's circuits | model; slow from the CI rehearsal, typ from the model's parameters of this commit (docs/plots/hop.png) | met at typ and slow |
| hop_settle_stretch | ≤ 100 ns at typ | 124 | | | model | missed (stretch, gates nothing) |
| lock_typ, lock | ≤ 20 ppm | 0.022 | 3.99 | 0.054 | settling form, 480 ns, CI rehearsal (sign-off run of commit c9a241c in a clean clone, 2026-12-21) | met |
| transistor_count(_typ) | 0 cycles | 0 | 0 | 0 | transistors, whole loop, started in lock from a start solved on the top; CI rehearsal (sign-off run of commit c9a241c in a clean clone, 2026-12-21) | met |
| transistor_correction(_typ) | ≥ 20 % | 101.4 | 50.2 | 115.6 | as above | met |
| reference_spur | ≤ -32 dBc at slow | -51.4 | -53.3 | -51.6 | as above | met |
| power | ≤ 20 mW at typ | 7.28 | 5.94 | 8.49 | as above | met |
| model_phase_step | ≤ 20 % | 0.53 | 17.4 | 5.08 | model against the settling run, CI rehearsal (sign-off run of commit c9a241c in a clean clone, 2026-12-21) | met |
| model_freq_step | ≤ 20 % | 0.54 | 4.45 | 2.29 | model against a settling-form run with a 0.5 % reference step, CI rehearsal (sign-off run of commit c9a241c in a clean clone, 2026-12-21) | met |
| logic_bench | 0 failures | 0 of 13 | | | Icarus, cocotb around the model at the three corners' parameters; CI rehearsal (sign-off run of commit c9a241c in a clean clone, 2026-12-21) | met |
| logic_reset | 0 unknowns | 0 of 152 bits | | | Icarus; CI rehearsal (sign-off run of commit c9a241c in a clean clone, 2026-12-21) | met |
| preset_hold (review R1) | ≤ 5 mV | 0.0005 | 0.015 | 0.00007 | transistors, bench pre_hold; slow from the CI rehearsal, typ and fast from the first loop's sign-off run | met |
| dac_ld_step (review R3) | ≤ 50 ps | 23.8 | 23.0 | 19.0 | transistors, DAC deck; slow from the CI rehearsal, typ and fast by hand | met |
| divider_margin (review R6) | ≥ 5 % | 5 | 25 | 25 | transistors; slow from the CI rehearsal, typ from the blocks bench by hand (2026-12-21, the largest tried margin that passes fell from 25 to 5 % with the new DAC's full-code current), fast from the first loop's sign-off run | met |
| random_jitter, flow rows | | | | | | not built (pending) |

Figures without a row: the model's crossover and phase margin at 5.5 GHz are 8.57 / 5.18 / 10.34 MHz and 61.6 /
60.1 / 60.8 degrees (typ / slow / fast, model, CI rehearsal; at 4.5 GHz 6.79 MHz and 61.7 degrees at slow); the
delay from ld to the ring's frequency step is 270 / 292 / 242 ps (transistors, DAC and ring, deck ld_freq, by hand
2026-12-21); the band count with pre high counts 7 fb edges in four reference cycles at every corner with vctrl
within 0.024 mV of vpre (transistors, whole top, CI rehearsal).

The CI rehearsal (`.ci/run` in a clean clone of commit c9a241c, 2026-12-21) ended SIGNOFF FAIL: the blocks bench
ran past its 45-minute time-out at typ and fast (its model part measured the ld-to-frequency step on a 40 ns deck,
about 15 minutes under load), so those corners gave no block figures; both faults were caught. This commit gives
the blocks bench 90 minutes and the ld-to-frequency deck 17 ns (270 / 292 / 242 ps at typ / slow / fast, as the
40 ns deck gave 290 ps at slow); the whole CI was not run again on it.

## Commands

Set up and run the main job at the typical corner: first the model bench (block parameters, fc and phase
margin, the calibration and the hop, within minutes), then the loop bench (settling, frequency-step, band-count
and transistor runs, and the model against them); each run is said as it starts and ends:

    make setup loop

Run the tests (the pytest cases of the measurement and sizing code, then the whole sign-off, which prints the
pending list before its verdict); CI runs this through `.ci/run`:

    make test

Other targets: `make blocks` (the block bench at one corner, `CORNER=slow`), `make logic` (the logic's bench),
`make params` (the model's parameters for the logic's bench at every corner), `make loop-full` (the whole
transistor loop from a preset phase error, outside CI), `make tables` (gm/ID and delay tables at the three
corners, summary in `docs/tables.md`), `make plots`.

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
| `tilehop/model.py`, `tilehop/modelbench.py`, `tilehop/write_params.py` | the z-domain loop model, its parameters and rows, its parameter files for the logic's bench |
| `tilehop/twopoint.py` | bench twopoint: the two-point path without mismatch, a short bench |
| `rtl/`, `tests/logic/`, `tilehop/logicbench.py` | the control logic, its cocotb bench and reset test, bench logic |
| `tilehop/gen_dac.py` | writes cells/dac.sp |
| `tests/faults/` | the planted faults, each a deliberate test bug applied to a copy by the sign-off |
| `tilehop/measure.py` | edge times, frequency, cycle count, correction, spur, power, settling (tested) |
| `tilehop/spice.py` | runs a deck at a corner outside the sign-off, as the sign-off would |
| `tilehop/tables.py`, `docs/tables.md` | sizing tables from ngspice sweeps |
| `tilehop/loopfilter.py` | the loop filter from the loop budget |
| `docs/` | block contract, loop record, model, logic, review table, failures, tables |
| `docs/design_review_2.rst` | the second round of the design review |
