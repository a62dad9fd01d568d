# tilehop: the loop, how it was closed and what it gave

## How the loop was closed

1. **Behavioural loop** (`benches/loop_behav.sp`): averaged PFD and charge pump, the designed filter, a
   phase-integrating ring and an ideal divider, all behavioural. It fixed Icp = 60 µA and, once the ring bench
   had measured about 14 GHz/V near 6 GHz at typ, the filter R1 = 1.9 kΩ, C1 = 33 pF, C2 = 2.2 pF from
   `tilehop/loopfilter.py` (10 MHz crossover, zero at fc/4, pole at 4 fc, 62° margin). A 0.05-cycle phase step
   overshoots 17 % and leaves no residual (run by hand at typ).
2. **Settling form** (`benches/loop_settle.sp`): the bias, PFD, charge pump, filter and DAC on transistors; the
   ring and divider chain as a phase integrator whose frequency is a quadratic in vctrl plus a slope per ampere
   of DAC current, fitted to the ring bench at the same corner (five control voltages and one added current, in
   the band that band search would pick for the 5.5/6.0 GHz pair). The divider's phase sets fb and ld.
3. **Transistor run** (`benches/loop_tr.sp` on `top/tilehop_analog.sp`): every block on transistors. Its start
   voltage is solved on the transistor top itself, not taken from the settling run's fit (that fit is taken with an
   ideal 20 µA bias; at slow the transistor ring ran 1.4 % above it at the settling run's lock voltage): open-loop
   runs of the same deck (no reference edge, the counter released at 2.35 ns, both filter nodes at one voltage) give
   the ring's mean frequency from 3 ns to the counter's first edge, and secant steps from two runs 4 mV either side
   of the ring fit's voltage for 6 GHz with the DAC's code-2 current (run beside the settling and hop runs) move
   the voltage until it lies within 20 ppm of N fref. The transistor run
   then starts there, the DAC's register at code 2 and the counter's flip-flops at their held state, the counter
   held until 2.35 ns and the first reference edge put 60 ps before the counter's first edge (the preset phase
   offset), ten reference cycles after that edge. It gives the count, the correction, the spur and the power, and
   refuses them (the bench fails) unless the run started in lock: the open-loop stretch before its first reference
   edge must run within 50 ppm of N fref (printed as tr_open_ppm), and the ten cycles' mean frequency within 50 ppm
   plus what removing twice the preset offset can move it (printed as tr_window_ppm; a run that pulls in, as the
   slow run did at 1.4 %, lies far beyond). The ten cycles' mean cannot itself be held to tens of ppm: removing
   the 60 ps offset over the 40 ns window moves it by 1,500 ppm.

The blocks were not swapped into the loop one at a time: the settling form took all five non-ring blocks at
once, after each had its own bench at typ. The failures met on the way are in docs/failures.md (the loop).

## Why the two-run form

The whole transistor loop runs at about 30 to 40 s of wall time per ns of loop time at typ (one thread; the
transistor run's 45.6 ns took 1,795 s in the loop bench run by hand at typ, with other runs beside it). Settling from the preset takes about 250 ns (settling run below), so
the whole transistor loop from a preset phase error would take about 2 to 2.5 hours a corner, far over the
25 minutes that would let it replace the settling run. The two-run form is therefore the loop bench.
`make loop-full` runs the whole transistor loop (400 ns from the preset at typ); it was not run in this
session, since its estimated 3 hours did not fit beside the sign-off runs, and its result is not known.

## The loop bench as it runs now

`python3 -m tilehop.blocks --loop` (bench loop): the ring fit of the 5.5/6.0 GHz band, then side by side, each on
a worker of its own: the transistor chain (open-loop runs of the transistor top that solve its start voltage, then
the transistor run), the 480 ns settling run from the preset, and the settling-form run started in lock at 5.5 GHz
with a 0.5 % reference frequency step (for model_freq_step); last the model's parameter runs and its comparisons
with the settling and frequency-step runs. The chain and the settling run go at the normal priority, the
frequency-step run and the supply-ripple parts of benches blocks and wire2 (their ripple run is about 11 minutes of
one core) at nice 5, every other bench's runs at nice 10 (four at a time a bench), so that the sign-off's two longest
paths take the cores first. The band count (the whole top with pre high and the counter released, second design review S1; no
row's figure, about 14 minutes of one core a corner) left the bench for `make band-count` (docs/band-count.md), and
the divider bench tries the +5 % point alone, to bring the sign-off's CPU time down: the whole CI ran about 600
core-minutes (the loop bench at typ alone 88 core-minutes with the band count, `signoff sim` by hand 2026-12-21
10:01-10:50), so on 8 cores its length is set by its CPU time rather than by its longest path. The settling-form hop run (5.5 to 6.0 GHz, a figure without a row in
the first loop) is no longer in the bench: the hop row is the model's (hop_settle, bench blocks).

## Results of the first loop (commit bbd8180)

From the loop bench of the first loop's sign-off run (2026-12-20), schematic level; kept for comparison. The
present figures are in the README's results table and in the design review table (L5, L6).

| figure | typ | slow | fast | run |
|---|---|---|---|---|
| band of the 5.5/6.0 GHz pair | 11 | 14 | 9 | ring bench (band search by bisection at the window centre) |
| ring gain near 5.5 GHz, Kvco | 10.9 GHz/V | 6.4 GHz/V | 15.0 GHz/V | ring bench fit |
| lock_ppm, last 20 reference cycles of 320 ns from vpre | 1.66 | 140 (missed) | 12.0 | settling run |
| hop: untrimmed DAC step error | +1.6 % | -37 % | not printed (bench stopped) | hop run |
| hop 5.5 -> 6.0 GHz, time to stay within 200 ppm | 96 ns | not settled by 172 ns after the hop | 144 ns | hop run (settling form; a figure without a row) |
| transistor run | count 240.5 cycles (error 0), offset +50 -> -31 ps (161 %), spur -57.6 dBc, power 7.35 mW, 1,394 s | count 243.3 (error 3), offset +50 -> -490 ps (1082 %, wrong sign: the transistor ring runs 1.4 % above the fit), spur -37.0 dBc, power 5.94 mW, 1,147 s | cannot start: no operating point at -40 C | transistor run |

## Run times measured by hand (2026-12-20, machine loaded 8 to 10, so longer than on an idle machine)

| run | typ | slow | fast |
|---|---|---|---|
| open-loop runs of the start solve (each) | 4 runs, 922 s in all | 5 runs, 1,531 s | 7 runs, about 2,400 s |
| transistor run (ten cycles) | 1,594 s | 1,401 s | 1,939 s |
| band count | 755 s | 427 s | not timed |
| settling run, 480 ns | 1,078 s | 1,106 s | 1,057 s (320 ns) |
| frequency-step run | 760 s | 598 s | 780 s |
| ring deck (each, blocks) | 4-10 s (9-19 s before the 50-steps-a-cycle change) | | |
| supply part of blocks (solve and ripple run) | 948 s | 1,285 s | 1,028 s |
| mismatch loop (8 seeds and a nominal run) | 318 s | 350 s | 487 s |
| bench twopoint | 94 s | | |
| bench logic | 127 s (no corners) | | |

## The CI rehearsal (commit c9a241c, 2026-12-21, 8 cores)

`.ci/run` in a clean clone with the shared folder beside it, started 00:19, ended 01:31 (about 72 minutes; the
spec check 4,071 s, the faults 168 s). Verdict SIGNOFF FAIL: the blocks bench ran past its 45-minute time-out at
typ and fast, inside its model part (the ld-to-frequency deck was then 40 ns, about 15 minutes under load); slow
finished in about 43 minutes (mismatch loop 368 s, model part 777 s). Both faults were caught. The next commit
gives the blocks bench 90 minutes and the ld-to-frequency deck 17 ns (about 3.5 minutes); the whole CI was not run
again on it, and with the blocks bench finishing at typ and fast the whole CI is expected near or over the
75-minute target (the loop bench alone took 58 to 65 minutes).

| run (wall time, machine loaded) | typ | slow | fast |
|---|---|---|---|
| loop bench's runs after the ring fit (loop_runs_s) | 3,490 s | 3,316 s | 3,906 s |
| start solve (open-loop runs) | 1,176 s, 4 runs | 1,303 s, 5 runs | 1,733 s, 5 runs |
| transistor run | 1,963 s | 1,584 s | 2,173 s |
| band count | | 605 s | |
| bench twopoint | 92 s | 128 s | 135 s |
| bench logic | about 4 minutes (no corners) | | |

## The sign-off with the doubled-wire view: load and the start solve (commits 813de60 and f277226, 2026-12-21)

A CI run of commit 813de60 (`.ci/run` in a clean clone, started 04:29) was stopped at 52 minutes: with bench
wire2 (and benches divider and warmtile) beside blocks and loop, the load stood at 15 to 21 on 8 cores, an
open-loop run of the start solve took 685 to 964 s (240 to 500 s before), and the fast corner's solve was on its
fifth run at 51 minutes (+50.6 ppm, then +32.5 ppm, both short of the 20 ppm target it then had). Commit f277226
takes the transistor run's own 50 ppm gate as the solve's target (the transistor run at the solved voltage
reproduces that open-loop figure exactly) and ends each open-loop run 4.4 ns after the counter's release
(it ended 5.5 ns after); the start guess from the ring deck with the bias cell's ib (commit 46b9559) had already
cut the slow corner's solve from five runs to four (by hand) and three (in the CI run of f277226).

The CI run of commit f277226 (`.ci/run` in a clean clone, 05:21 to 06:46, 85 minutes; spec check 4,741 s,
faults 339 s, SIGNOFF OPEN, the three faults caught) ran with the load at 15 to 21 for its first hour:

| run (wall time, machine loaded) | typ | slow | fast |
|---|---|---|---|
| start solve (open-loop runs) | 1,159 s, 3 runs | 928 s, 3 runs | 1,818 s, 4 runs |
| transistor run | 2,583 s | 2,393 s | 2,457 s |
| settling run, 480 ns | 2,932 s | 2,902 s | 3,077 s |
| frequency-step run | 771 s | 784 s | 730 s |
| band count | 602 s | 480 s | 686 s |
| loop bench's runs after the ring fit (loop_runs_s) | 4,313 s | 3,805 s | 4,505 s |
| bench wire2 at typ: start solve, transistor run | 1,137 s (3 runs), 2,597 s | | |

Each bench a corner in that run (wall time from its start to its end, read from the run folders' times; the
sign-off runs at most 8 commands at once, each with TILEHOP_JOBS = 2 ngspice runs):

| bench | typ | slow | fast |
|---|---|---|---|
| loop | 75 min (05:21-06:37) | 66 min | 79 min |
| wire2 (typ with the view's transistor run) | 64 min | 26 min | 25 min |
| blocks | 43 min | 36 min | 48 min |
| warmtile | 6 min | 7 min | 7 min |
| divider | 4 min | 5 min | 4 min |
| twopoint | 2 min | 1 min | 1 min |
| logic (no corners) | 9 min | | |

The faults ran after the rows, side by side, each rerunning its bench at every corner: presc_input_pmos_one_fin
(bench divider) 5 minutes, dac_unit_on_wrong_bit (bench twopoint) 3 minutes, locked_in_calibration (bench logic)
4 minutes; 339 s together. The whole CI: 85 minutes (05:21:29 to 06:46:30), against the 75-minute target.

The loop bench's second worker (settling, frequency-step and band-count runs, one after the other) was longer than
its transistor chain at every corner; the settling run has had a worker of its own since (see above).

## Lock at slow: the tail was the loop's own ringing

The slow settling run kept 140 ppm at 320 ns and 73 ppm at 480 ns (80 ns means). Re-run at slow to 480 ns with
the bias, charge-pump and DAC lines written out (settling form, schematic, cells of this commit with the DAC of
2026-12-20 21:35, run by hand 2026-12-20): no line moves slowly. ibn stays at 0.3629-0.3630 V and the DAC's
current at 46.2 ± 0.2 µA throughout; the replica's filtered reference vcf, x, vbp and the dump node follow vctrl
within the replica filter's 26 ns. The frequency instead overshoots to +1.1 % at 100 ns after the pull-in from
vpre (5.8 % low with that run's DAC), crosses zero at 290 ns, undershoots to -306 ppm at 340 ns and returns: a
second-order response with damping near 0.7 and a natural frequency near 2.8 MHz (Kvco 4.6 GHz/V at the slow
lock point, against 10.9 at typ), whose 80 ns means at 320 and 480 ns straddle the zero crossing and the
undershoot; the 250 ns "time constant" of two such means was not a pole. With the DAC of 21:35 (start 2.8 %
low at slow) the 640 ns run gave 45.6 ppm at 320 ns, 19.5 at 360, 19.0 at 400, 12.3 at 440, 4.3 at 480 and
0.5 at 640 (2,054 s of wall time with the machine fully loaded): the settling run is 480 ns long.

## Plots

docs/plots/settle.png and hop.png come from the loop bench run by hand at typ (`signoff sim ... loop --corner
typ`, 2026-12-20) before the settling runs were lengthened from 300 to 320 ns (same circuits, same fit);
tuning.png from the blocks bench of a whole sign-off run of the same day (schematic).

Run times of the sign-off run (8 cores, both benches at three corners side by side): the settling and hop runs
took 1,475 s together at typ, the transistor run 1,394 s at typ and 1,147 s at slow; the whole sign-off 3,162 s.

## The sign-off's time (CI run of commit 91625d5)

`.ci/run` in a clean clone, 2026-12-21 12:24:25 to 13:37:20 UTC on 8 cores: 72 min 55 s, 529 CPU-minutes (`time`
around `.ci/run`), SIGNOFF OPEN, exit 0, the four faults caught in 424 s. The rows' benches ended about 68 minutes
in. The loop bench's start solves took 3 open-loop runs at every corner (615 to 709 s), its transistor runs 1,523 to
2,084 s and its settling runs 1,804 to 1,899 s (at the normal priority, beside each other); the loop bench was done
about 50 minutes in and the block benches, the doubled-wire view at slow and fast, the divider, warm-tile and
two-point benches filled the rest at nice 10. The machine's load stood at 20 to 27 until the loop bench ended.

Each bench a corner in that run (wall time from its run folder's first file to its command log's last line, read from
the run folders after the run):

| bench | typ | slow | fast |
|---|---|---|---|
| loop | 45 min (12:24-13:10) | 40 min (12:24-13:05) | 49 min (12:24-13:13) |
| blocks (nice 10 from the start) | 62 min (12:24-13:27) | 60 min (12:24-13:25) | 63 min (12:24-13:28) |
| wire2 (typ with the view's transistor run) | 54 min (12:30-13:25) | 35 min (12:53-13:28) | 24 min (13:05-13:30) |
| divider | 7 min | 7 min | 4 min |
| warmtile | 4 min | 4 min | 3 min |
| twopoint | 1 min | 1 min | 1 min |
| logic (no corners) | 5 min (12:24-12:30) | | |
| flow (no corners, nice 5) | 28 min (12:24-12:53) | | |

The faults ran after the rows (13:30:18), side by side, each rerunning its bench at every corner the bench runs:
dac_unit_on_wrong_bit (bench twopoint, three corners) 2.5 minutes, locked_in_calibration (bench logic) 3.7 minutes,
presc_input_pmos_one_fin (bench divider, three corners) 5 minutes, flow_derate_left_at_default (bench flow, one run)
7 minutes, to 13:37:19; 424 s together.

