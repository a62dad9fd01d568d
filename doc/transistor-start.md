# tilehop: the transistor run's start

The transistor run of bench loop (the whole analog top on transistors, started in lock with a 60 ps preset phase
offset) begins from a state that no operating point of the whole top has to find on its own. Figures here are
schematic: every block on transistors, 0.15 fF of wire a net.

## How the top starts

A short ring run at the start voltage gives the ring's state. `benches/ring_state.sp` is the ring deck with the bias
cell's ib (from the bias deck), the DAC's code-2 current at that voltage and the prescaler's and buffer's input loads.
Its ring supply rises from 0 V over 100 ps, so its own operating point holds every stage at 0 V and the ring starts
with no node held. After 2.5 ns the voltages of osc and of every stage, restoring, rail and band-switch node are
taken in the middle of the last whole high half-cycle of osc (`tilehop.transistor.ring_state`, about 1.3 CPU-seconds).

The whole top (`benches/loop_tr.sp`) then holds these nodes with `.ic` for its operating point, together with:

| group | nodes held | state |
|---|---|---|
| ring | osc, n1 to n3, r1 to r3, vr, the twelve band-switch nodes | the ring run's values, osc high |
| prescaler | q3, a, b | q3 low, a and b high (the state osc high gives it: its clock low) |
| counter | the seven flip-flops' master and slave nodes | the state hold gives them (load value P) |
| DAC register | gi, gd of each bit | the code |
| PFD | e, eb | reset |
| filter | vctrl, C1 node | the start voltage |

The operating point then solves only the static blocks (bias cell, charge pump, DAC, the ring's current paths) and
the ring runs on from its held state when the transient starts. The output frequency lies within about 100 ppm of
the open-loop window's mean from 1 ns on at typ and ss_cold (0.5 ns means), within about 300 ppm at fast around the
counter's release, where the kicked start fell about 6 % within 1 ns and crept by 150 to 200 ppm a nanosecond through
the window. The top and its benches keep real source impedances on every input; no
source or switch stands between the blocks.

## How the start voltage is solved

The chain (`tilehop.loop.chain_start`, then `tilehop.transistor.transistor_stage`) guesses the start voltage from the
ring deck fed by the bias cell's ib, as before. One open-loop run of the top (no reference edge, counter released at
2.35 ns, 6.75 ns long) is made at the guess. The next voltage is a Newton step whose slope comes from two ring-deck
runs 2 mV either side of the guess on whole millivolts, with the bias cell's ib and the DAC's current at each voltage
(`deck_slope`). Secant steps on the top's own runs follow where that step misses. A run counts as the start only
when its window (3.0 ns to 20 ps before the counter's first edge) lies within 50 ppm of 24 times the reference, on
the top itself. That gate, the 3 ps largest step and the transistor run are unchanged.

## Runs

Each run is the chain above, by hand: `tilehop.loop.chain_start` then `tilehop.transistor.transistor_stage` on a
`tilehop.bench.Corner` of the base corner with the crossing's conditions as `where` (the cases of
`tilehop.crossings`), each chain one ngspice run at a time and at most three at once, under `nice -n 5`, on 8
cores shared with other sign-off runs.
CPU is the sum of the chain's ngspice records (ring, bias and DAC decks, open-loop runs, transistor run).

| date (UTC) | commit | condition | band | start V | open-loop runs | start ppm | count error | correction | spur | power | CPU-minutes |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 2026-12-23 16:26 | 7f34ba3 | typ (kicked start, for comparison) | 11 | 0.334969 | 3 | -6.1 | 0 | 105.3 % | -52.5 dBc | 5.52 mW | 13.28 |
| 2026-12-23 16:33 | a04e6dd | typ (ring state, first pair of runs) | 11 | 0.335162 | 3 | +30.6 | 0 | 113.2 % | -57.6 dBc | 5.52 mW | 11.99 |
| 2026-12-23 16:38 | 1674bc8 | typ | 11 | 0.335165 | 2 | +26.7 | 0 | 113.2 % | -57.8 dBc | 5.52 mW | 10.87 |
| 2026-12-23 17:08 | 1ac14b5 | typ (again) | 11 | 0.335165 | 2 | +26.7 | 0 | 113.2 % | -57.8 dBc | 5.52 mW | 13.86 |
| 2026-12-23 17:27 | ae0ea53 | typ (again, beside the next row) | 11 | 0.335165 | 2 | +26.7 | 0 | 113.2 % | -57.8 dBc | 5.52 mW | 15.56 |
| 2026-12-23 17:27 | 7f34ba3 | typ (kicked start, beside the row above) | 11 | 0.334969 | 3 | -6.1 | 0 | 105.3 % | -52.5 dBc | 5.52 mW | 19.15 |
| 2026-12-23 16:46 | 1674bc8 | slow | 13 | 0.333288 | 2 | -6.4 | 0 | 112.9 % | -52.6 dBc | 4.80 mW | 8.31 |
| 2026-12-23 16:53 | 1674bc8 | fast | 7 | 0.354077 | 3 | +2.4 | 0 | 114.4 % | -51.6 dBc | 7.02 mW | 15.27 |
| 2026-12-23 16:40 | 1674bc8 | ss_cold (ss, -40 C, 0.665 V, R and C +15 %) | 14 | 0.367656 | 2 | -12.4 | 0 | 111.5 % | -56.3 dBc | 4.52 mW | 11.59 |
| 2026-12-23 16:53 | 1674bc8 | ff_hot_low (ff, 125 C, 0.665 V, R and C -15 %) | 5 | 0.316819 | 2 | +36.1 | 0 | 120.7 % | -53.6 dBc | 6.57 mW | 9.42 |

The CI run of commit bb84360 (kicked start) gave count error 0 / 0 / 0, correction 105.3 / 89.1 / 112.1 %, spur
-50.5 dBc at slow and power 5.52 mW at typ (typ / slow / fast). The kicked start at ss_cold found no operating
point (design failures record, section "The transistor top found no operating point at the slow-cold crossing").

## What moved, and why

Count error and power hold at every corner (power 5.52 mW at typ to its last printed digit). The correction moves
from 105.3 to 113.2 % at typ and from 89.1 to 112.9 % at slow, and the spur from -52.5 to -57.8 dBc at typ and from
-50.5 to -52.6 dBc at slow. The cause is the start: after the kick the ring crept slower through the whole run, so
the loop raised vctrl to follow it (by 0.19 mV over the ten cycles at typ on commit 7f34ba3, 1.35 mV at slow in
earlier runs) and the phase error it removed carried that ramp. From the ring's state vctrl ends the ten cycles
within 0.12 mV of where it began (+0.03 / +0.11 / +0.06 mV at typ / slow / fast, -0.01 and +0.12 mV at ss_cold and
ff_hot_low), and the correction is 111 to 114 % at the corners and ss_cold, 121 % at ff_hot_low. Fast moves from
112.1 to 114.4 % and its spur is -51.6 dBc.

## CPU of the chain at typ

The CPU-minutes of a run rise with the machine's load: the same chain on the same circuit took 10.87, 13.86 and 15.56
CPU-minutes over the afternoon as the load on the 8 cores rose from about 5 to about 32. The comparison is therefore
made twice: the first two typ runs, both at a load of about 5, and the two typ runs made side by side from 17:27.

| part | runs | kicked start, 16:26 | kicked start, 17:27 | runs | ring state, 16:38 | ring state, 17:27 |
|---|---|---|---|---|---|---|
| band search, ring fit, guess, deck slope (ring, bias, DAC decks) | 14 | 0.60 | 0.72 | 19 | 0.71 | 0.87 |
| ring state | | | | 1 | 0.02 | 0.02 |
| open-loop runs | 3 | 4.26 | 5.60 | 2 | 2.26 | 3.00 |
| transistor run | 1 | 8.42 | 12.83 | 1 | 7.88 | 11.67 |
| chain | | 13.28 | 19.15 | | 10.87 | 15.56 |

The chain costs about 18 % less CPU (13.28 to 10.87 and 19.15 to 15.56 CPU-minutes), the start solve about 45 % less.
An open-loop run costs about 68 CPU-seconds against 81 to 89 at the lower load: the operating point with the ring
held converges by dynamic gmin stepping, where the kicked top went through failed gmin stepping to source stepping.
The step from the ring deck's slope takes one open-loop run off the solve (2 runs at typ, slow and both crossings, 3
at fast, against 3 / 3 / 4 in CI); the ring deck's slope at typ was 2,525 ppm/mV against the top's 2,523. No kick is
retried. Commits 1ac14b5 and ae0ea53 change the transistor run's deck in layout only, and their typ runs repeat every
figure of commit 1674bc8 to its last digit.

The band count deck takes the same start (the ring's state at vdd/2 and DAC code 0). Its run at typ on commit
1ac14b5 (2026-12-23 17:00, `tilehop.loop.band_count_bench` by hand) counted 7 edges, with 7.47 output cycles over N
against the 7.49 that the ring deck predicts at vpre 0.3517 V, vctrl within 0.016 mV of vpre, in 210 s.

## Not run

The whole bench loop (its settling and frequency-step runs do not use this start), the doubled-wire view's
transistor run, the band count at slow and fast, and `make loop-full` (`tilehop.transistor.full` takes the ring's
state at vdd/2 but was not run).
