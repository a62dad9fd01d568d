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
   LOGIC (not built yet): band, code, trim, P, pre, hold, pd; reads early, fb
```

The leaves are in `cells/` (one subcircuit a file), the analog top in `top/tilehop_analog.sp`, the electrical
contract between the blocks in `docs/blocks.md`.

## Results

Figures of the sign-off run of this commit (`make test`, CI run on 2026-12-20), schematic level: every block
simulated from its SPICE netlist with 0.15 fF of wire a net, no layout. "Transistors" means every device of the
block or loop is a BSIM-CMG transistor; "settling form" means the settling run, with transistor bias, PFD, charge
pump, filter and DAC and the ring and dividers as a phase integrator fitted to the ring bench of the same corner.
Worst of the three corners unless a corner is named. The full table per corner is left by the run in
build/signoff/tilehop/spec/table.md.

| row | limit | value | corner | source | status |
|---|---|---|---|---|---|
| range_low | ≤ 3.0 GHz | 1.85 GHz | fast | transistors, ring bench | met |
| range_high | ≥ 6.0 GHz | 6.33 GHz | slow | transistors, ring bench | met |
| band_overlap | ≥ 12 % | 29.1 % | slow | transistors, ring bench | met |
| supply_jitter | ≤ 12 ps | 4.7 / 26.8 / 20.2 ps | typ / slow / fast | transistors, ring, DAC, bias, buffer | missed at slow and fast (pending) |
| lock_typ | ≤ 20 ppm | 1.66 ppm | typ | settling form | met |
| lock | ≤ 20 ppm | 1.66 / 140 / not measured | typ / slow / fast | settling form | missed at slow, not measured at fast (pending) |
| transistor_count_typ | 0 cycles | 0 (240.5 cycles) | typ | transistors, whole loop | met |
| transistor_correction_typ | ≥ 20 % | 161 % (+50 ps to -31 ps) | typ | transistors, whole loop | met |
| transistor_count, transistor_correction | as above | slow: 3 cycles and 1082 % (the offset grew from +50 to -490 ps); fast: not measured | slow / fast | transistors, whole loop | missed at slow, not measured at fast (pending) |
| reference_spur | ≤ -32 dBc | -37.0 dBc | slow | transistors, whole loop | met |
| power | ≤ 20 mW | 7.35 mW | typ | transistors, whole loop | met |
| preset_hold (review R1) | ≤ 5 mV | 0.015 mV | slow | transistors, bias, PFD, CP, filter | met |
| dac_ld_step (review R3) | ≤ 50 ps | 32.7 ps | slow | transistors, DAC | met |
| divider_margin (review R6) | ≥ 5 % | 25 % (largest tried) | every corner | transistors, ring, DAC, dividers | met |
| gain_error, hop_settle, random_jitter, model_phase_step, model_freq_step | | not built | | | pending |
| logic and flow rows | | not built | | | pending |

Figures without a row, from the same run at typ: the hop 5.5 → 6.0 GHz (N 22 → 24, DAC code 0 → 2 at mid
trim, settling form) settles within 200 ppm 96 ns after the hop, with an untrimmed DAC step 1.6 % large; the ring's gain near 6 GHz is 10.9 GHz/V at vctrl 0.36 V in band 11, and 9.9 GHz/mA at the summing node.

## Commands

Set up and run the main job (the loop bench at the typical corner: ring fit, settling run, hop run and the
transistor run, through the sign-off command):

    make setup loop

Run the tests (the pytest cases of the measurement and sizing code, then the whole sign-off, which prints the
pending list before its verdict); CI runs this through `.ci/run`:

    make test

Other targets: `make blocks` (the block bench at one corner, `CORNER=slow`), `make loop-full` (the whole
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
| `tilehop/blocks.py`, `tilehop/loop.py` | the one command bench: block figures and the loop runs |
| `tilehop/measure.py` | edge times, frequency, cycle count, correction, spur, power, settling (tested) |
| `tilehop/spice.py` | runs a deck at a corner outside the sign-off, as the sign-off would |
| `tilehop/tables.py`, `docs/tables.md` | sizing tables from ngspice sweeps |
| `tilehop/loopfilter.py` | the loop filter from the loop budget |
| `docs/` | block contract, loop record, review table, failures, tables |
| `docs/design_review_2.rst` | the second round of the design review |
