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

RESULTS_TABLE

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
| `doc/design_review.rst` | the second round of the design review |
