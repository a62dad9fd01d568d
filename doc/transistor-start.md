# tilehop: the transistor run's start

The transistor run of bench loop puts the whole analog top on transistors and starts it in lock with a 60 ps preset
phase offset. It begins from a state taken from a short ring run, so no operating point of the whole top has to
find the ring's oscillation on its own. Figures here are schematic: every block on transistors, 0.15 fF of wire a
net.

## Ring state

A short ring run at the start voltage gives the ring's state. `benches/ring_state.sp` is the ring deck with the
bias cell's ib (from the bias deck), the DAC's code-2 current at that voltage and the input loads of the prescaler
and the buffer. Its ring supply rises from 0 V over 100 ps, so its own operating point holds every stage at 0 V and
the ring starts with no node held. After 2.5 ns the voltages of osc and of every stage, restoring, rail and
band-switch node are taken in the middle of the last whole high half-cycle of osc
(`tilehop.bench.transistor.ring_state`, about 1.3 CPU-seconds).

The whole top (`benches/loop_tr.sp`) holds these nodes with `.ic` for its operating point, together with:

| group | nodes held | state |
|---|---|---|
| ring | osc, n1 to n3, r1 to r3, vr, the twelve band-switch nodes | the ring run's values, osc high |
| prescaler | q3, a, b | q3 low, a and b high (the state that osc high gives it, its clock low) |
| counter | the seven flip-flops' master and slave nodes | the state that hold gives them (load value P) |
| DAC register | gi, gd of each bit | the code |
| PFD | e, eb | reset |
| filter | vctrl, C1 node | the start voltage |

The operating point then solves only the static blocks (bias cell, charge pump, DAC and the ring's current paths),
and the ring runs on from its held state when the transient starts. The output frequency lies within about
100 ppm of the open-loop window's mean from 1 ns on at typ and ss_cold (0.5 ns means), and within about 300 ppm at
fast around the counter's release. The top and its benches keep real source impedances on every input, and no
source or switch stands between the blocks.

## Start voltage

The chain (`tilehop.bench.loop.chain_start`, then `tilehop.bench.transistor.transistor_stage`) guesses the start
voltage from the ring deck fed by the bias cell's ib. One open-loop run of the top (no reference edge, counter
released at 2.35 ns, 6.75 ns long) is made at the guess. The next voltage is a Newton step whose slope comes from
two ring-deck runs 2 mV either side of the guess on whole millivolts, with the bias cell's ib and the DAC's current
at each voltage (`deck_slope`). Secant steps on the top's own runs follow where that step misses. A run counts as
the start only when its window (3.0 ns to 20 ps before the counter's first edge) lies within 50 ppm of 24 times
the reference, on the top itself. The largest time step of the transistor run is 3 ps.

The operating point with the ring held converges by dynamic gmin stepping, whereas a top started with a kick went
through failed gmin stepping to source stepping. The ring deck's slope at typ was 2,525 ppm/mV against the top's
2,523, so the step from it takes one open-loop run off the solve. The band count deck takes the same start, with
the ring's state at vdd/2 and DAC code 0.

## Results

Rows from the transistor run in the CI run of commit 927a965 (2026-12-24):

| row | typ | slow | fast |
|---|---|---|---|
| transistor_count (limit 0 cycles) | 0 | 0 | 0 |
| transistor_correction (limit ≥ 20 %) | 112.9 % | 113.4 % | 113.7 % |
| reference_spur (limit -32 dBc at slow) | | -52.4 dBc | |
| power (limit 20 mW at typ) | 5.95 mW | | |

Runs of the chain outside the sign-off on 2026-12-23 (`chain_start` then `transistor_stage` on a `tilehop.bench.common.Corner`
of the base corner, with a crossing's conditions as `where` as in `tilehop.study.crossings`; each chain one ngspice
run at a time, at most three chains at once, under `nice -n 5`, on 8 cores shared with other sign-off runs). These
are the cells before the degenerated DAC diode and the 100 fF band unit, and the crossings were not rerun. CPU is
the sum of the chain's ngspice records.

| commit | condition | band | start V | open-loop runs | start ppm | count error | correction | spur | power | CPU-minutes |
|---|---|---|---|---|---|---|---|---|---|---|
| 1674bc8 | typ | 11 | 0.335165 | 2 | +26.7 | 0 | 113.2 % | -57.8 dBc | 5.52 mW | 10.87 |
| 1674bc8 | slow | 13 | 0.333288 | 2 | -6.4 | 0 | 112.9 % | -52.6 dBc | 4.80 mW | 8.31 |
| 1674bc8 | fast | 7 | 0.354077 | 3 | +2.4 | 0 | 114.4 % | -51.6 dBc | 7.02 mW | 15.27 |
| 1674bc8 | ss_cold (ss, -40 C, 0.665 V, R and C +15 %) | 14 | 0.367656 | 2 | -12.4 | 0 | 111.5 % | -56.3 dBc | 4.52 mW | 11.59 |
| 1674bc8 | ff_hot_low (ff, 125 C, 0.665 V, R and C -15 %) | 5 | 0.316819 | 2 | +36.1 | 0 | 120.7 % | -53.6 dBc | 6.57 mW | 9.42 |
| 7f34ba3 | typ, kicked start | 11 | 0.334969 | 3 | -6.1 | 0 | 105.3 % | -52.5 dBc | 5.52 mW | 13.28 |

From the ring's state vctrl ends the ten cycles within 0.12 mV of where it began (+0.03 / +0.11 / +0.06 mV at typ /
slow / fast, -0.01 and +0.12 mV at ss_cold and ff_hot_low). With the kicked start the ring crept slower through the
whole run, so the loop raised vctrl to follow it (by 0.19 mV over the ten cycles at typ on commit 7f34ba3, 1.35 mV at
slow in earlier runs), and the phase error it removed carried that ramp. This is why the correction was 105.3 /
89.1 / 112.1 % and the spur -50.5 dBc at slow in the CI run of commit bb84360 (kicked start). The kicked start at
ss_cold found no operating point (the design failures).

The chain from the ring's state costs about 18 % less CPU than the kicked start, and the start solve about 45 %
less, on runs made side by side at the same load (typ, 10.87 against 13.28 CPU-minutes at a load of about 5, and
15.56 against 19.15 at a load of about 32). An open-loop run costs about 68 CPU-seconds at the lower load, against
81 to 89 for the kicked top. The start solve needs 2 open-loop runs at typ, slow and both crossings and 3 at fast.

The band count deck from the same start, at typ on commit 1ac14b5 (2026-12-23 17:00,
`tilehop.bench.loop.band_count_bench` outside the sign-off), counted 7 edges, with 7.47 output cycles over N against the 7.49
that the ring deck predicts at vpre 0.3517 V, vctrl within 0.016 mV of vpre, in 210 s.

## Not run from this start

The doubled-wire view's transistor run at slow and fast (`make wire2-transistor`, last run on commit 03068eb), the
band count at slow and fast (`make band-count`, last run on commit 355f3f1, 2026-12-21) and `make loop-full`
(`tilehop.bench.transistor.full` takes the ring's state at vdd/2, but has not been run) have not been run from the
ring's state. The settling and frequency-step runs of bench loop do not use this start.
