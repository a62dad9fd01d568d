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
once, after each had its own bench at typ. The failures met on the way are in doc/failures.md (the loop).

## Why the two-run form

The whole transistor loop runs at about 30 to 40 s of wall time per ns of loop time at typ (one thread; the
transistor run's 45.6 ns took 1,795 s in the loop bench run by hand at typ, with other runs beside it). Settling from the preset takes about 250 ns (settling run below), so
the whole transistor loop from a preset phase error would take about 2 to 2.5 hours a corner, far over the
25 minutes that would let it replace the settling run. The two-run form is therefore the loop bench.
`make loop-full` runs the whole transistor loop (400 ns from the preset at typ) and compares its phase-step
response with the model's and a settling run's (doc/loop-full.md). It has not run to its end: a run on commit
0a6ced2 (folded cells) started on 2026-12-23 at 05:35 UTC at nice 10 beside a whole CI run was stopped at 06:46
after 1,543 CPU-seconds, since at about 0.4 to 0.5 CPU-minutes a nanosecond (the transistor runs of that CI) its
400 ns need about three hours of one core and could not end within the session; its result is not known.

## The loop bench as it runs now

`python3 -m tilehop.blocks --loop` (bench loop): the ring fit of the 5.5/6.0 GHz band, then side by side, each on
a worker of its own: the transistor chain (open-loop runs of the transistor top that solve its start voltage, then
the transistor run), the 480 ns settling run from the preset, and the settling-form run started in lock at 5.5 GHz
with a 0.5 % reference frequency step (for model_freq_step); last the model's parameter runs and its comparisons
with the settling and frequency-step runs. The chain and the settling run go at the normal priority, the
frequency-step run and the supply-ripple parts of benches blocks and wire2 (their ripple run is about 11 minutes of
one core) at nice 5, every other bench's runs at nice 10 (four at a time a bench), so that the sign-off's two longest
paths take the cores first. The band count (the whole top with pre high and the counter released, second design review S1; no
row's figure, about 14 minutes of one core a corner) left the bench for `make band-count` (doc/band-count.md), and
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

doc/plots/settle.png and hop.png come from the loop bench run by hand at typ (`signoff sim ... loop --corner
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


## Where the sign-off's CPU goes

Every ngspice run now writes its own CPU time beside its log (`ngspice.cpu.json`: user and system time from
wait4 on its process, its wall time and its priority), and every command bench writes its own and its children's
CPU time when it ends (`bench.cpu.json`); `make cpu-table` (tilehop/cpu.py, tested) reads a whole sign-off's run
folders into the tables below. A part is the part folder of a bench (tilehop.loop.side_by_side) and the deck; "other"
is the bench's work outside ngspice (its Python, Icarus and cocotb, the flow's tools); "wall minutes" of a part is
the sum of its runs' own wall times, which run side by side, so only a whole bench's wall time (its command's, from
start to end) is a length of time. Shares are of all benches together; the faults' runs are listed apart.

### Before: the baseline run (commit 1da993a)

Commit 1da993a is the code of the review run (commit 0c03ea4) with the CPU records added and nothing else, so its
runs are the review run's; its figures equal the README's results table (the CI run of commit 91625d5, the same
circuits and decks) at every row and corner that the table prints (read by a script against its values.csv).
`.ci/run` in a clean clone with the shared folder beside it, an empty HOME and CI=true, 8 cores, 2026-12-21
17:25:04 to 18:50:06 UTC: 85 min 2 s, 629 CPU-minutes (`time` around `.ci/run`: user 625.3, system 3.7), SIGNOFF
OPEN, exit 0; the rows' part 4,640 s, the faults 432 s. Benches 588.0 CPU-minutes, faults 39.3, pytest and set-up
about 2. Parts under 0.5 % of the whole folded into one line a bench:

| bench | part | runs (typ / slow / fast) | CPU-minutes (typ / slow / fast) | wall minutes (typ / slow / fast) | share |
|---|---|---|---|---|---:|
| loop | loop_settle | 2 / 2 / 2 | 38.2 / 38.3 / 40.1 | 76.8 / 77.2 / 79.5 | 19.8 % |
| loop | loop_tr | 1 / 1 / 1 | 26.7 / 23.1 / 32.0 | 31.5 / 28.6 / 36.7 | 13.9 % |
| loop | loop_tr (open loop) | 3 / 3 / 3 | 13.9 / 12.1 / 14.8 | 20.6 / 17.9 / 21.9 | 6.9 % |
| loop | ring | 11 / 12 / 11 | 1.5 / 1.0 / 1.5 | 1.6 / 1.0 / 1.5 | 0.7 % |
| loop | other | 0 / 0 / 0 | 0.1 / 0.1 / 0.1 | 0.0 / 0.0 / 0.0 | 0.0 % |
| loop | smaller parts | 9 / 9 / 9 | 1.8 / 1.1 / 1.7 | 1.8 / 1.1 / 1.7 | 0.8 % |
| **loop** | **whole bench** (wall: its command) | | 82.1 / 75.7 / 90.0 | 48.4 / 44.9 / 54.0 | **42.2 %** |
| blocks | supply_ripple: ring_supply | 3 / 4 / 3 | 13.9 / 13.7 / 14.9 | 51.1 / 54.2 / 50.7 | 7.2 % |
| blocks | mismatch_loop: seed#_dac_b# | 8 / 8 / 8 | 5.6 / 5.1 / 5.7 | 28.9 / 31.0 / 26.5 | 2.8 % |
| blocks | mismatch_loop: seed#_ring#_b# | 12 / 9 / 15 | 5.1 / 3.4 / 7.0 | 25.2 / 19.5 / 33.3 | 2.6 % |
| blocks | model: ld_freq | 1 / 1 / 1 | 4.2 / 3.9 / 4.3 | 14.6 / 16.1 / 14.7 | 2.1 % |
| blocks | range: ring | 28 / 28 / 28 | 3.7 / 2.8 / 4.3 | 6.7 / 6.5 / 6.5 | 1.8 % |
| blocks | model: pfd | 4 / 4 / 4 | 3.6 / 3.3 / 3.6 | 25.1 / 24.2 / 24.0 | 1.8 % |
| blocks | mismatch_loop: seed#_band# | 34 / 34 / 34 | 2.4 / 1.6 / 2.8 | 12.4 / 8.8 / 11.4 | 1.2 % |
| blocks | model: dac | 20 / 22 / 22 | 1.8 / 2.0 / 2.2 | 9.8 / 11.8 / 10.6 | 1.0 % |
| blocks | supply_ripple: ring | 11 / 12 / 11 | 1.5 / 1.2 / 1.7 | 14.3 / 11.0 / 16.9 | 0.7 % |
| blocks | dac_step: dac_step | 1 / 1 / 1 | 1.0 / 0.9 / 1.0 | 1.9 / 1.9 / 1.0 | 0.5 % |
| blocks | other | 0 / 0 / 0 | 0.2 / 0.2 / 0.2 | 0.0 / 0.0 / 0.0 | 0.1 % |
| blocks | smaller parts | 26 / 26 / 26 | 4.5 / 3.6 / 4.7 | 23.6 / 18.0 / 24.5 | 2.2 % |
| **blocks** | **whole bench** (wall: its command) | | 47.5 / 41.8 / 52.4 | 72.7 / 70.9 / 73.9 | **24.1 %** |
| wire2 | supply_ripple: ring_supply | - / 4 / 3 | - / 13.6 / 14.2 | - / 31.7 / 25.9 | 4.7 % |
| wire2 | transistor_run: loop_tr | 1 / - / - | 26.9 / - / - | 29.6 / - / - | 4.6 % |
| wire2 | transistor_run: loop_tr (open loop) | 3 / - / - | 13.7 / - / - | 19.1 / - / - | 2.3 % |
| wire2 | rest: ring_supply | 3 / - / - | 13.6 / - / - | 59.1 / - / - | 2.3 % |
| wire2 | model: ld_freq | - / 1 / 1 | - / 4.6 / 4.5 | - / 12.4 / 10.4 | 1.6 % |
| wire2 | model: pfd | - / 4 / 4 | - / 3.1 / 3.5 | - / 11.5 / 8.5 | 1.1 % |
| wire2 | range: ring | - / 28 / 28 | - / 2.5 / 4.0 | - / 16.4 / 11.5 | 1.1 % |
| wire2 | rest: ring | 36 / - / - | 4.6 / - / - | 48.4 / - / - | 0.8 % |
| wire2 | rest: ld_freq | 1 / - / - | 4.3 / - / - | 13.7 / - / - | 0.7 % |
| wire2 | model: dac | - / 22 / 22 | - / 1.7 / 2.3 | - / 4.6 / 4.6 | 0.7 % |
| wire2 | rest: pfd | 4 / - / - | 3.7 / - / - | 23.4 / - / - | 0.6 % |
| wire2 | other | 0 / 0 / 0 | 0.1 / 0.1 / 0.1 | 0.0 / 0.0 / 0.0 | 0.1 % |
| wire2 | smaller parts | 33 / 21 / 22 | 3.4 / 2.1 / 3.2 | 10.3 / 17.6 / 10.1 | 1.5 % |
| **wire2** | **whole bench** (wall: its command) | | 70.2 / 27.7 / 32.0 | 63.2 / 44.2 / 32.3 | **22.1 %** |
| warmtile | cold_hot: held_vctrl_b#_t# | 1 / 1 / 1 | 1.3 / 1.3 / 1.2 | 2.5 / 2.3 / 1.2 | 0.6 % |
| warmtile | hot_cold: held_vctrl_b#_t# | 1 / 1 / 1 | 1.2 / 1.2 / 0.9 | 2.4 / 2.2 / 0.9 | 0.6 % |
| warmtile | other | 0 / 0 / 0 | 0.0 / 0.0 / 0.0 | 0.0 / 0.0 / 0.0 | 0.0 % |
| warmtile | smaller parts | 20 / 20 / 20 | 5.3 / 4.9 / 6.3 | 11.8 / 10.5 / 8.6 | 2.8 % |
| **warmtile** | **whole bench** (wall: its command) | | 7.8 / 7.5 / 8.3 | 8.4 / 7.8 / 5.5 | **4.0 %** |
| flow | other | 0 / - / - | 18.6 / - / - | 0.0 / - / - | 3.2 % |
| **flow** | **whole bench** (wall: its command) | | 18.6 / - / - | 29.3 / - / - | **3.2 %** |
| divider | wire2: counter | 2 / 2 / 2 | 2.3 / 2.9 / 2.4 | 6.4 / 6.8 / 5.7 | 1.3 % |
| divider | counter | 2 / 2 / 2 | 2.3 / 2.9 / 2.4 | 6.2 / 6.9 / 5.8 | 1.3 % |
| divider | other | 0 / 0 / 0 | 0.0 / 0.0 / 0.0 | 0.0 / 0.0 / 0.0 | 0.0 % |
| divider | smaller parts | 5 / 5 / 5 | 0.7 / 0.5 / 0.9 | 2.2 / 1.3 / 2.3 | 0.4 % |
| **divider** | **whole bench** (wall: its command) | | 5.4 / 6.3 / 5.7 | 7.7 / 7.7 / 7.2 | **3.0 %** |
| logic | other | 0 / - / - | 4.6 / - / - | 0.0 / - / - | 0.8 % |
| **logic** | **whole bench** (wall: its command) | | 4.6 / - / - | 6.6 / - / - | **0.8 %** |
| twopoint | other | 0 / 0 / 0 | 0.0 / 0.0 / 0.0 | 0.0 / 0.0 / 0.0 | 0.0 % |
| twopoint | smaller parts | 6 / 6 / 6 | 1.5 / 1.2 / 1.6 | 2.3 / 1.9 / 2.2 | 0.7 % |
| **twopoint** | **whole bench** (wall: its command) | | 1.5 / 1.3 / 1.6 | 2.3 / 1.9 / 2.2 | **0.7 %** |
| **all benches** | | 881 runs | **588.0** in all | | 100 % |

What the table shows:

- Four kinds of run hold 62 % of the benches' CPU: the settling form's two runs a corner (the 480 ns settling run
  and the frequency-step run, 116.6 CPU-minutes), the transistor runs (loop 81.7, the doubled-wire view's at typ
  26.9), the start solves' open-loop runs of the whole top (40.7 and 13.7) and the supply-ripple decks (ripple runs
  and their control-voltage solves, 84.0 in both views).
- Each of these holds the DAC, whose 386 devices are 60 % of the leaf cells' 642. In the settling form the DAC is
  about four fifths of a run's CPU: a 60 ns cut of the typ settling deck took 186 s with the DAC and 41 s with an
  ideal 40 uA in its place, over about the same number of time steps (14,207 and 13,912; by hand, 2026-12-21, a
  timing test only, no figure taken from it). The mismatch loop's and ld_freq's decks hold it too.
- Runs that two benches repeat (the same deck, parameters, corner header and cells, compared by their files'
  hashes over the baseline's run folders): 23.1 CPU-minutes, of which bench wire2 repeated 16.1 of bench blocks'
  (the model's DAC currents, PFD and charge-pump decks, which do not declare the view's wire, and the supply part's
  bias and DAC runs), bench blocks 5.6 of bench loop's (band search, ring fit, bias and DAC of the 5.5/6.0 GHz band,
  made by the supply-ripple and random-jitter parts) and bench wire2 1.3 of bench loop's.
- The 8 cores were busy: 588 CPU-minutes of benches in the rows' 77 minutes is 7.6 cores on average; the load stood
  at 16 to 27. Running more runs than cores costs no CPU here: 1, 4, 8 and 16 copies of one ring deck side by side
  took 8.05, 7.46, 7.73 and 8.00 s of CPU each (by hand on the idle machine, 2026-12-21), so a limit on the runs
  at once would not cut CPU time. One deck's CPU time moves by up to about 30 % from run to run on this machine
  (the ring deck 6.5 to 9.5 s), the same order as the review run's 645 against this run's 629 CPU-minutes.
- The sign-off's length is therefore its CPU time over eight cores, and the CPU time is the loop decks' DAC: the
  largest cut that the benches' structure allows is the repeated runs (23 CPU-minutes, 4 %) and the faults' runs.

The cut (no deck changed, so no figure may move):

1. The model with the ring in the doubled-wire view is a part of bench blocks (tilehop.loop.wire2_model_rows) in
   place of bench wire2: the runs that the view does not change are made once for both views (tilehop.bench.RunMemo),
   and rows hop_settle_wire2 and lock_wire2 read blocks.wire2_hop_settle_ns and blocks.wire2_model_lock_ppm.
2. The flow checks its constraints after floorplan: where the timer's own write-back (2_floorplan.sdc) lacks the
   specification's 5 % derate, it stops there and prints the derate alone (the fourth fault's run, which is that
   case: 51 s against 15.5 CPU-minutes; by hand on a copy with the fault's patch, 2026-12-21). Where the derate holds,
   `make finish` goes on from the floorplan's results: the flow's figures are those of one `make finish` (setup
   0.15836 ns, hold 0.01896 ns, 0 violations, 5 %, 374.487 um2, by hand 2026-12-21 and in the CI run below).
3. The divider makes the counter's runs only where the prescaler divides (where it does not, the margin fails
   whatever the counter does): the prescaler fault's run at slow drops its four counter runs.
4. The schedule: the supply-ripple parts at nice 5 (their ripple runs of about 11 CPU-minutes, left at nice 10,
   ended the baseline's rows: at 18:41 UTC the doubled-wire view's at fast was the only run on the machine, and its
   bench ended the rows at 18:42:54), and the block benches' runs four at a time.

Candidates not taken, with the reason:

- The blocks bench's heavy parts as benches of their own: the rows gain_error, random_jitter and hop_settle are
  locked on figures of bench blocks (blocks.gain_err_pct, blocks.rj_ps, blocks.hop_settle_ns), so the parts stay in
  it; and with the cores busy a split would move work, not cut it (bench blocks' 71 to 74 minutes were its share of
  busy cores at nice 10, not a path of its own: 42 to 52 CPU-minutes a corner, three runs at a time then).
- Bench blocks' 5.6 CPU-minutes of bench loop's runs: both benches' figures are locked names (blocks.*, loop.*), so
  the two cannot be one bench.
- The start solve's third open-loop run (4.5 CPU-minutes a chain) is the transistor run's own first 6.2 ns. Dropping
  it needs the counter's first edge predicted from the other two runs, which moves the start and every transistor
  figure; and where the secant misses 50 ppm (fast in the CI run of commit f277226 took four runs) the transistor
  run is refused and a whole one (27 CPU-minutes) is lost instead of a 4.5-minute open-loop run. Not adopted.
- `.save` of the written vectors only: the open-loop run took 0.6 % more CPU with it and the settling deck (120 ns)
  2 % less, over the same time steps (by hand, 2026-12-21, side by side): within the runs' spread. Not adopted.
- The KLU solver: the transistor top finds no operating point with it (doc/failures.md).
- A larger step in the settling form: it stops with "timestep too small" (doc/failures.md).

### After: the CI run of commit 5f36238

`.ci/run` in a clean clone with the shared folder beside it, an empty HOME and CI=true, 8 cores, 2026-12-21
19:15:24 to 20:28:13 UTC: 72 min 49 s, 540 CPU-minutes (`time` around `.ci/run`: user 537.7, system 2.7), SIGNOFF
OPEN, exit 0, 430 pytest cases passed; the rows' part 4,100 s, the faults 244 s with all four caught. Benches 521.0
CPU-minutes, faults 18.0. Parts under 0.5 % of the whole folded into one line a bench:

| bench | part | runs (typ / slow / fast) | CPU-minutes (typ / slow / fast) | wall minutes (typ / slow / fast) | share |
|---|---|---|---|---|---:|
| loop | loop_settle | 2 / 2 / 2 | 35.7 / 35.7 / 37.5 | 79.1 / 79.6 / 82.1 | 20.9 % |
| loop | loop_tr | 1 / 1 / 1 | 25.8 / 21.2 / 31.6 | 31.3 / 28.0 / 37.0 | 15.1 % |
| loop | loop_tr (open loop) | 3 / 3 / 3 | 12.4 / 9.8 / 13.1 | 19.7 / 16.0 / 20.8 | 6.8 % |
| loop | ring | 11 / 12 / 11 | 1.3 / 1.0 / 1.4 | 1.4 / 1.0 / 1.6 | 0.7 % |
| loop | other | 0 / 0 / 0 | 0.1 / 0.1 / 0.1 | 0.0 / 0.0 / 0.0 | 0.0 % |
| loop | smaller parts | 9 / 9 / 9 | 1.5 / 1.4 / 1.5 | 1.5 / 1.4 / 1.6 | 0.8 % |
| **loop** | **whole bench** (wall: its command) | | 76.7 / 69.1 / 85.2 | 48.2 / 49.6 / 53.8 | **44.4 %** |
| blocks | supply_ripple: ring_supply | 3 / 4 / 3 | 12.6 / 12.5 / 13.3 | 42.3 / 43.1 / 43.6 | 7.4 % |
| blocks | mismatch_loop: seed#_dac_b# | 8 / 8 / 8 | 4.8 / 4.5 / 5.1 | 27.5 / 29.8 / 25.4 | 2.7 % |
| blocks | mismatch_loop: seed#_ring#_b# | 12 / 9 / 15 | 4.5 / 3.1 / 6.1 | 26.2 / 22.0 / 31.7 | 2.6 % |
| blocks | model_wire2: ld_freq | 1 / 1 / 1 | 4.0 / 3.8 / 4.1 | 17.9 / 19.0 / 17.6 | 2.3 % |
| blocks | model: ld_freq | 1 / 1 / 1 | 4.1 / 3.7 / 4.0 | 18.2 / 18.9 / 17.5 | 2.3 % |
| blocks | range: ring | 28 / 28 / 28 | 3.2 / 2.4 / 3.5 | 7.7 / 6.6 / 7.9 | 1.8 % |
| blocks | mismatch_loop: seed#_band# | 34 / 34 / 34 | 2.1 / 1.5 / 2.4 | 12.6 / 10.5 / 11.2 | 1.2 % |
| blocks | model: pfd | 2 / 2 / 3 | 1.6 / 1.5 / 2.3 | 20.8 / 13.1 / 22.2 | 1.0 % |
| blocks | model_wire2: pfd | 2 / 2 / 1 | 1.6 / 1.5 / 0.7 | 4.1 / 12.1 / 1.8 | 0.7 % |
| blocks | supply_ripple: ring | 10 / 10 / 11 | 1.2 / 0.9 / 1.4 | 5.3 / 3.8 / 5.4 | 0.7 % |
| blocks | model_wire2: dac | 13 / 15 / 13 | 1.0 / 1.1 / 1.0 | 6.0 / 7.3 / 6.0 | 0.6 % |
| blocks | model_wire2: ring | 9 / 9 / 9 | 1.0 / 0.7 / 1.1 | 12.8 / 9.1 / 14.6 | 0.6 % |
| blocks | other | 0 / 0 / 0 | 0.3 / 0.3 / 0.3 | 0.0 / 0.0 / 0.0 | 0.2 % |
| blocks | smaller parts | 36 / 37 / 37 | 5.4 / 4.8 / 5.8 | 26.4 / 22.1 / 27.7 | 3.1 % |
| **blocks** | **whole bench** (wall: its command) | | 47.3 / 42.4 / 51.1 | 66.3 / 64.3 / 68.3 | **27.0 %** |
| wire2 | transistor_run: loop_tr | 1 / - / - | 24.9 / - / - | 28.2 / - / - | 4.8 % |
| wire2 | supply_ripple: ring_supply | - / 4 / 3 | - / 11.5 / 11.8 | - / 19.7 / 12.7 | 4.5 % |
| wire2 | transistor_run: loop_tr (open loop) | 3 / - / - | 13.0 / - / - | 19.4 / - / - | 2.5 % |
| wire2 | rest: ring_supply | 3 / - / - | 12.4 / - / - | 40.4 / - / - | 2.4 % |
| wire2 | range: ring | - / 30 / 30 | - / 2.6 / 3.9 | - / 19.1 / 12.7 | 1.3 % |
| wire2 | rest: ring | 35 / - / - | 4.2 / - / - | 42.5 / - / - | 0.8 % |
| wire2 | other | 0 / 0 / 0 | 0.0 / 0.0 / 0.0 | 0.0 / 0.0 / 0.0 | 0.0 % |
| wire2 | smaller parts | 8 / 14 / 13 | 1.1 / 1.4 / 1.8 | 2.0 / 4.8 / 3.0 | 0.8 % |
| **wire2** | **whole bench** (wall: its command) | | 55.6 / 15.5 / 17.6 | 45.9 / 24.5 / 15.7 | **17.0 %** |
| warmtile | hot_cold: held_vctrl_b#_t# | 1 / 1 / 1 | 0.9 / 1.0 / 1.0 | 1.9 / 1.6 / 1.0 | 0.6 % |
| warmtile | cold_hot: held_vctrl_b#_t# | 1 / 1 / 1 | 1.0 / 0.9 / 1.0 | 2.0 / 1.8 / 1.0 | 0.6 % |
| warmtile | other | 0 / 0 / 0 | 0.0 / 0.0 / 0.0 | 0.0 / 0.0 / 0.0 | 0.0 % |
| warmtile | smaller parts | 20 / 20 / 20 | 5.1 / 4.8 / 5.4 | 13.0 / 11.9 / 11.7 | 2.9 % |
| **warmtile** | **whole bench** (wall: its command) | | 7.1 / 6.8 / 7.4 | 8.6 / 8.0 / 7.0 | **4.1 %** |
| flow | other | 0 / - / - | 17.6 / - / - | 0.0 / - / - | 3.4 % |
| **flow** | **whole bench** (wall: its command) | | 17.6 / - / - | 32.2 / - / - | **3.4 %** |
| divider | wire2: counter | 2 / 2 / 2 | 2.0 / 2.2 / 2.1 | 6.3 / 6.6 / 5.8 | 1.2 % |
| divider | counter | 2 / 2 / 2 | 2.0 / 2.2 / 2.1 | 6.5 / 6.5 / 5.8 | 1.2 % |
| divider | other | 0 / 0 / 0 | 0.0 / 0.0 / 0.0 | 0.0 / 0.0 / 0.0 | 0.0 % |
| divider | smaller parts | 5 / 5 / 5 | 0.6 / 0.5 / 0.7 | 2.7 / 1.6 / 2.0 | 0.3 % |
| **divider** | **whole bench** (wall: its command) | | 4.6 / 4.9 / 4.8 | 8.1 / 7.6 / 7.0 | **2.8 %** |
| logic | other | 0 / - / - | 3.8 / - / - | 0.0 / - / - | 0.7 % |
| **logic** | **whole bench** (wall: its command) | | 3.8 / - / - | 5.8 / - / - | **0.7 %** |
| twopoint | other | 0 / 0 / 0 | 0.0 / 0.0 / 0.0 | 0.0 / 0.0 / 0.0 | 0.0 % |
| twopoint | smaller parts | 6 / 6 / 6 | 1.2 / 0.9 / 1.1 | 2.7 / 1.8 / 1.7 | 0.6 % |
| **twopoint** | **whole bench** (wall: its command) | | 1.2 / 1.0 / 1.2 | 2.7 / 1.8 / 1.7 | **0.6 %** |
| **all benches** | | 817 runs | **521.0** in all | | 100 % |

The faults' runs (each fault reruns its bench at every corner that bench runs, in a patched copy):

| fault | before: CPU-minutes | before: its longest bench, wall minutes | after: CPU-minutes | after: wall minutes |
|---|---:|---:|---:|---:|
| dac_unit_on_wrong_bit (bench twopoint) | 4.3 | 1.8 | 3.7 | 1.3 |
| flow_derate_left_at_default (bench flow) | 15.5 | 7.2 | 0.9 | 0.9 |
| locked_in_calibration (bench logic) | 4.0 | 4.1 | 3.4 | 3.4 |
| presc_input_pmos_one_fin (bench divider) | 15.5 | 3.3 | 10.1 | 2.3 |
| all faults | 39.3 | 7.2 (the faults' part: 432 s) | 18.0 | 3.4 (the faults' part: 244 s) |

What the cut gave, and what this machine gave. The 724 runs that both runs made alike (the same run folder, deck and
parameters) took 522.1 CPU-minutes in the baseline and 474.9 in the CI run of 5f36238: 9 % less for the same work,
which is this machine's run-to-run spread, not the cut. The cut itself: the runs the baseline made and the CI run did
not (bench wire2's model part) were 41.4 CPU-minutes, those the CI run made and the baseline did not (bench blocks'
model part in the view, whose view-free runs the standard view's part had made) 23.3: 18.1 CPU-minutes fewer in the
rows, and 21.3 fewer in the faults. So of the 89 CPU-minutes less, about 39 are the cut and about 50 the machine's;
of the 12 minutes less, about 3 are the faults' part (432 to 244 s) and the rest the rows' part (4,640 to 4,100 s:
its CPU over the same 7.6 busy cores, and the supply-ripple runs no longer left to the end: the last bench ended at
20:24:08, 69 minutes in, against the baseline's 78).

Every figure of the CI run of 5f36238 equals the baseline's, and so the review run's: the 97 row figures of the two
runs' values.csv are equal as written, and so are all 623 other figures that the benches printed (every `name =
number` line of every bench and corner, the run times left out), with the doubled-wire model's figures read from
bench wire2 in the baseline and as wire2_* from bench blocks in the CI run (compared by a script over the two runs'
folders, 2026-12-21). The README's results table, from the CI run of commit 91625d5 of the same circuits and benches,
equals the baseline's figures at every row and corner that it prints as typ / slow / fast (read by a script against
the baseline's values.csv). No figure moved, so none needs explaining.

### The CI run of the final code (commit 63c201b)

The code of 5f36238 with the CPU table's reader, one helper that benches flow and logic share for their CPU record,
and docs (no deck, no bench's figures, no schedule changed): `.ci/run` as above, 2026-12-21 20:34:36 to 21:20:49 UTC:
46 min 13 s, 347 CPU-minutes (user 345.1, system 1.8), SIGNOFF OPEN, exit 0, 431 pytest cases passed; the rows' part
2,594 s, the faults 146 s with all four caught; benches 334.8 CPU-minutes, faults 11.0. Every figure equals the CI
run of 5f36238's (the 97 row figures and the 623 others, compared as above). Each bench's CPU-minutes (typ / slow /
fast) and its command's wall minutes:

| bench | CPU-minutes | wall minutes |
|---|---|---|
| loop | 50.3 / 45.7 / 54.6 | 31.5 / 31.6 / 33.9 |
| blocks | 30.1 / 26.5 / 32.5 | 42.2 / 40.7 / 43.2 |
| wire2 | 35.0 / 8.8 / 10.3 | 28.2 / 12.6 / 8.7 |
| warmtile | 4.5 / 4.3 / 4.9 | 5.2 / 5.2 / 4.5 |
| flow | 13.3 | 23.6 |
| divider | 2.6 / 3.0 / 2.8 | 4.5 / 4.5 / 4.2 |
| logic | 3.5 | 4.9 |
| twopoint | 0.8 / 0.7 / 0.8 | 1.8 / 1.3 / 1.3 |

It is under 60 minutes and 400 CPU-minutes, but not by the cut: the 770 runs that it and the CI run of 5f36238 made
alike took 311.5 CPU-minutes here against 489.5 an hour before (0.64 times; the transistor run at typ 911 against
1,547 s, the settling run at typ 905 against 1,375 s). This machine's speed moved by that much between two runs of
the same work, so one run under the bounds does not show that the sign-off holds them: at the speed of the baseline
and of the CI run of 5f36238 the same work is about 540 CPU-minutes and 73 minutes.

### The CI run of commit d5dac7a

The code of 63c201b with one Corner.in_view for a corner in another view (no deck, no bench's figures, no schedule
changed): `.ci/run` in a clean clone with the shared folder beside it, an empty HOME and CI=true, 8 cores,
2026-12-21 22:20:45 to 22:45:37 UTC: 24 min 52 s, 175.4 CPU-minutes (`/usr/bin/time -v` around `.ci/run`: user
10,487 s, system 37 s), SIGNOFF OPEN, exit 0, 432 pytest cases passed; the rows' part 1,388 s, the faults 87 s
with all four caught; benches 168.9 CPU-minutes over the same 817 runs, faults 6.0. Single ring decks of another
piece of work ran beside it on the same machine for part of the run (a few CPU-minutes, not counted above). Every
one of the 97 row figures equals the datasheet's (the CI run of commit 91625d5) to the four digits that the
datasheet prints (compared by a script over the run's values.csv and doc/datasheet.md, 2026-12-21); the earlier
runs' folders were not kept, so the other 623 figures were not compared this time. Each bench's CPU-minutes
(typ / slow / fast) and its command's wall minutes (`make cpu-table` over the run's folder):

| bench | CPU-minutes | wall minutes |
|---|---|---|
| loop | 23.8 / 21.2 / 25.8 | 15.6 / 15.4 / 16.1 |
| blocks | 16.0 / 14.2 / 17.4 | 22.4 / 21.2 / 23.1 |
| wire2 | 17.3 / 5.1 / 5.9 | 14.4 / 6.8 / 5.5 |
| warmtile | 2.5 / 2.4 / 2.6 | 3.4 / 3.0 / 3.1 |
| flow | 7.7 | 12.3 |
| divider | 1.5 / 1.7 / 1.6 | 2.9 / 3.1 / 3.0 |
| logic | 1.1 | 1.6 |
| twopoint | 0.4 / 0.4 / 0.5 | 1.2 / 0.9 / 1.0 |

The same runs as in the CI run of 63c201b took half its CPU (168.9 against 334.8 CPU-minutes), a third of that of
5f36238 (521.0): the machine's speed again, not a change of the work. The largest parts keep their shares (the
settling form 19.9 %, the transistor runs 13.9 %, the supply-ripple deck of bench blocks 7.3 %).

### The CI run of the current-fed ring (commit f6c8da2)

The ring rebuilt (cells/ring.sp, doc/supply.md): `.ci/run` in a clean clone with the shared folder beside it, an
empty HOME and CI=true, 8 cores, 2026-12-22 02:12:50 to 02:42:15 UTC: 29 min 25 s, 221.1 CPU-minutes (user
13,223 s, system 44 s), SIGNOFF OPEN, exit 0, 447 pytest cases passed; the rows' part 1,627 s, the faults 123 s
(three caught; the logic fault listed, its row failing without it); benches 210.3 CPU-minutes over 867 runs,
faults 10.3. Each bench's CPU-minutes (typ / slow / fast) and its command's wall minutes (`make cpu-table`):

| bench | CPU-minutes | wall minutes |
|---|---|---|
| loop | 32.0 / 28.8 / 36.9 | 20.3 / 20.3 / 22.9 |
| blocks | 18.0 / 16.5 / 19.0 | 26.7 / 25.8 / 27.1 |
| wire2 | 21.6 / 5.0 / 5.5 | 18.2 / 6.6 / 5.1 |
| flow | 9.8 | 16.6 |
| divider | 2.6 / 2.5 / 2.7 | 3.4 / 3.2 / 2.6 |
| warmtile | 2.1 / 2.0 / 2.0 | 2.8 / 2.3 / 2.3 |
| logic | 1.8 | 2.6 |
| twopoint | 0.5 / 0.5 / 0.6 | 0.6 / 0.5 / 0.6 |

Against the first ring's run of commit d5dac7a (168.9 CPU-minutes of benches over 817 runs, on a machine of the
same evening): the loop bench grew from 70.8 to 97.7 CPU-minutes (the transistor top's start runs that the kick
search repeats where the operating point is not found, and longer settling and transistor runs), the divider from 4.8
to 7.8 (the prescaler at every channel). Under 60 minutes and 400 CPU-minutes on 8 cores, as the issue on the
sign-off's time reached; the machine's speed between the two runs was not measured.

### The CI run of the multiplying DAC and the bias cell of units (commit 03b2db8)

As CI runs it (`cp -r ../shared`, `git clone`, `CI=true HOME=$(mktemp -d) bash .ci/run`, `/usr/bin/time -v` around
it), 8 cores, 2026-12-22 05:43:25 to 06:28:20 UTC: 44 min 55 s, 292.2 CPU-minutes (user 17,488 s, system 46 s),
SIGNOFF OPEN, exit 0, 491 pytest cases; spec 40 of 42 items (logic_bench and warm_gain, both pending), faults 4 of 5
(ir_copy_on_vbp, the new one, caught; locked_in_calibration pending). Benches 273.6 CPU-minutes over 980 runs
(`make cpu-table` on the run's folders), faults 18.1. Each bench's CPU-minutes (typ / slow / fast) and its command's
wall minutes: loop 32.4 / 27.4 / 36.3 and 20.9 / 20.2 / 23.0; blocks 30.1 / 24.6 / 32.3 and 38.7 / 34.7 / 39.7;
wire2 22.6 / 6.9 / 8.9 and 18.9 / 11.1 / 8.1; warmtile 8.5 / 7.6 / 9.0 and 6.4 / 6.1 / 6.5; flow 7.6 and 12.6;
divider 2.1 / 2.1 / 2.4; bias 2.0 / 2.0 / 2.0; twopoint 1.8 / 1.2 / 1.9; logic 1.9. Against the run of commit 666d873
(201.5 CPU-minutes): the loop decks hold the bias cell of units (233 devices against 34) and the ring's unit mirrors
(105 against 47), the DAC 372 against 386: loop +22 %, blocks +77 % (the mismatch loop's DAC run now holds the seed's
ring, and each seed adds a run that finds its lock voltage); warmtile 1.9 -> 8.5 CPU-minutes a corner (it now
measures at the other temperature end, where it stopped before); bias, a new bench, 6 CPU-minutes. Under the 60
minutes and 400 CPU-minutes of the sign-off's targets on 8 cores; on two cores the CPU alone is about 146 minutes,
over CI's 120 (sign-off-time stays pending).

### The CI runs of 2026-12-22, afternoon (commits 412436f and 3305b8e)

The code of these runs adds to that of 03b2db8 every band's ring in bench blocks' model (the window centre of each
band; its ends are the range rows' runs) and row hop_settle_all, and logic case every_channel_up_and_down (about 4
minutes of one core on this machine). The machine's speed had moved: `signoff sim` of bench bias at typ took 4.5
CPU-minutes (2.0 in the CI run of 03b2db8), the logic bench 7.2 (1.9), and bench blocks at typ 84.4 CPU-minutes and
49 min of wall time alone on the machine (30.1 and 38.7 in that CI run beside the other benches): the mismatch loop's
serial seeds 40 CPU-minutes (ring runs 17.0, lock 8.6, DAC 7.5, band search 6.9), the supply ripple 15.9, the model's
ring runs 5.4 over 40 runs (`make cpu-table` on its folder).

The CI run of commit 412436f, as CI runs it (clean clone, empty HOME, CI=true), started 16:38:32 UTC: 501 pytest
cases passed, the lock check passed; with about 22 runs on 8 cores (load average 20 to 23) bench loop at slow failed
at about 75 minutes in, its frequency-step run killed by the wall-clock limit of 3,600 s, and the run was stopped at
17:55. At that point the mismatch loops of bench blocks were at seed 1 to 2 of 8 at every corner, each of their runs
taking up to 20 minutes of wall time (1,163 s for one ring run at fast). The limit is now the run's own CPU time
(doc/failures.md). The CI run of commit 3305b8e started at 17:57:13 UTC; its end is after this record was written,
and its result is not in this tree. What it had given at 19:18 UTC (81 minutes in, read from its run folders): 501
pytest cases passed; the lock check passed; bench loop done at every corner with the figures of the CI run of
03b2db8 (lock 0.552 / 5.84 / 0.215 ppm, transistor count error 0 / 0 / 0, correction 105.6 / 89.8 / 112.0 %,
model_phase_step 1.41 / 7.81 / 1.85 %, model_freq_step 0.58 / 2.30 / 2.78 %, spur -53.4 / -50.8 dBc at typ / slow,
power 5.52 mW at typ); the frequency-step runs took 3,587 s of wall time at fast and passed the slow one's 3,600 s
that failed the run before; bench wire2 done at typ and slow (transistor count error 0 and correction 105.5 % at typ,
supply jitter 5.01 / 5.73 ps); bench divider 5 % at typ and slow in both views; bench flow's area against its record
0 %; the logic bench's first 15 cases as by hand (13 pass, warm_tile_relock and cool_tile_relock fail, the listed
misses; cal_fail_gain_high passes), its last three still running; bench blocks at every corner in its mismatch loop
(seed 2 to 3 of 8), so hop_settle_all had no figure from it yet. At 19:34 UTC: bench bias done at every corner (bias_spread 2.98 / 2.74 / 3.09 %, bias_worst 4.92 / 4.64 / 5.10 %, bias_temp 0.76 / 1.00 / 0.69 %) and bench twopoint at typ and slow (0.730 / 0.226 %), as in the run of 03b2db8; no bench had failed; the mismatch loop at slow at seed 4 of 8. It ended at 19:53:45 UTC: exit 2, SIGNOFF FAIL, 1 h 56 min 32 s of wall time and 838.9 CPU-minutes (user
50,155 s, system 181 s; 719 % of a core on average) on 8 cores. Spec 28 of 43 items passed; every row of bench
blocks (at every corner) and logic_reset had no value: the sign-off stopped bench blocks, which had not finished
within its budget (`minutes = 90`, its patience tripling), and bench logic (budget 10 minutes) with it, so neither
printed its figures nor wrote its CPU record (`make cpu-table` refuses the folder for that reason, so no per-bench
table of this run). Faults 4 of 5 as before (locked_in_calibration listed), 49.3 CPU-minutes, 800 s. The benches'
budgets were not raised: at this machine's speed the work itself is over CI's time (on 2 cores about 420 minutes of
CPU alone against 120), and the cut is the sign-off's CPU (signoff/pending, sign-off-time).

### The cut of 2026-12-22, evening (commits 0a85a5a and f4c3445)

Where the CPU went in the CI run of commit 3305b8e (each run's own CPU record, `ngspice.cpu.json`, summed from its
run folders by hand, since the benches stopped by the sign-off wrote no bench record; bench blocks is short of its
unfinished runs): bench loop 101 / 84 / 118 CPU-minutes (typ / slow / fast: the transistor runs 97 in all, the
settling runs 90, the frequency-step runs 50, the start solves' open-loop runs 49), bench blocks 66 / 60 / 68 (the
supply-ripple runs 45, the mismatch loop's ring, lock, DAC and band runs 44 of about 140 that its eight seeds would
have taken, the model's ld_freq runs 13 in each view), bench wire2 71 / 24 / 33, bench warmtile 27 / 24 / 28, bench
divider 7 to 8 a corner, bench bias 7, bench twopoint 4 to 7; the faults 42 (ngspice runs alone). The CPU time of one
run also grows with the load: one mismatch ring deck (13 ns, 343 devices) took 23.7 s of CPU alone, 27.8 s each with
four copies side by side and 34 s each with eight (by hand, 2026-12-22; 16 MB each, so not the memory), and most of a
run's CPU is the devices' evaluation (21.7 of 23.7 s of a 4 ns cut: ngspice's `rusage`), in the bias cell's 233 and the
DAC's 372 devices where they are in the deck.

What changed (every row kept, at every corner that the specification names):
- The doubled-wire view (bench wire2, the model in the view in bench blocks, bench divider's view) and bench warmtile
  run in the sign-off at typ alone (tilehop.bench.SWEEP_CORNERS, the commands' `--sign-off`); at slow and fast they
  are `make wire2-corners` and `make warmtile-corners`, recorded with date and commit in doc/corner-sweeps.md. Those
  were about 140 CPU-minutes of the run of 3305b8e. The project's rows of both (range_low_wire2 to
  divider_margin_wire2, warm_vctrl and warm_gain) hold at typ in the sign-off, each with its reason.
- The mismatch loop runs four seeds at a time (one before) at nice 5 (the lowest, 10, before); the supply-ripple
  runs and the loop bench's frequency-step runs go at the normal priority with the chains (nice 5 before, where
  they were still running after 65 minutes on a fifth of a core each in the CI run of f4c3445).
  Its first ring run is placed at 5.5 GHz/mA (8 before; the seeds measured 4.5 to 7.3), so that it mostly holds both
  hops at trim 63 without a second: at typ by hand (`python3 -m tilehop.mismatch --corner typ`, 2026-12-22 22:28,
  8 min 46 s) 33.3 CPU-minutes against about 40, one ring run a seed against two (in the CI run of f4c3445 two seeds
  at slow and three at fast still needed a second). Its figures moved with the
  plateaus the curve passes through: gain_err_pct 1.07 % (0.96 in `signoff sim` of bench blocks at 15:46), seed 4's
  trim 42 (43), every other seed's trim as before, each seed's error after trim within 0.12 % of before except seed
  4's (-0.58 against +0.63 %, the other side of the same tie); bench twopoint at typ 0.651 % (0.730 in the CI run of
  3305b8e), trim 29.
- The logic cases run in three groups side by side (the every-channel case, the four warm-tile cases, the rest):
  4 min 54 s of wall time and 12.6 CPU-minutes alone (by hand, 2026-12-22 22:34), the same 16 passes and 2 listed
  misses; a process a case took 21.7 CPU-minutes, since each repeats the model's start.
- Benches loop, wire2 and blocks are stopped at 110 minutes (100, 100 and 90 before; 105 for loop and blocks in
  the CI run of ef48e87), bench logic at 20 (10 before its every-channel case): the rows' part ends when the CPU is
  spent, whatever bench waits last, and the faults' part (about 8 to 13 minutes) must still fit CI's 120.

- The supply-ripple runs take 100 steps a cycle at 6 GHz (200 before, the kit notes' figure for jitter): on the
  typ deck of the CI run of 3305b8e by hand, 400 s of CPU alone (897 s at 200 steps under that run's load),
  supply_jitter 5.128 ps against 5.031 (1.9 % higher), the supply gain within 0.5 % and the mean frequency 167 ppm
  lower. These runs, at nice 5, were the last of bench blocks in the CI run of f4c3445.
- Bench twopoint (row two_point_nominal, the DAC faults' short bench) runs at typ in the sign-off, at slow and fast
  `make twopoint-corners`; the gain rows hold its measurement with eight seeds at every corner. The two DAC faults
  rerun it at typ alone.
- The frequency-step run ends 150 ns after the step (200 before): the loop has settled within about 100 ns, and
  the settled tail only lowered the RMS difference that model_freq_step reads.

The CI run of commit f4c3445 (the first four items above, with the supply-ripple and frequency-step runs still at
nice 5; as CI runs it, started 2026-12-22 22:52:10 UTC, 8 cores) was stopped at 00:13 UTC, 81 minutes in, when no bench at any corner had ended
but bench logic (687 s of wall time, 16.4 CPU-minutes under load, the same 16 passes and 2 listed misses), and the
supply-ripple runs (nice 5) had had 5 to 10 CPU-minutes of their about 15 and the frequency-step runs (nice 5) 16 of
about 17, after 30 and 65 minutes: the rows would have ended past 100 minutes, and the faults' part after them near
CI's 120. From its ended runs (CPU records, under that load): the settling runs 34 CPU-minutes each, the start
solves' open-loop runs 4.2 each, the mismatch loop 123 CPU-minutes over the three corners (ring 39, lock 34, DAC 28,
band search 22; one ring run a seed at typ, a second one for two seeds at slow and three at fast). The mend: those
runs at the normal priority and the last three items above.

The CI run of commit ef48e87 (all of the above but the 110-minute budgets; as CI runs it, 2026-12-23 00:14:26 to
02:03:55 UTC, 8 cores): exit 2, SIGNOFF FAIL, 1 h 49 min 28 s, 762 CPU-minutes (user 45,585 s, system 148 s), 507
pytest cases passed, lock PASS; spec 35 of 43 items (the rows' part 6,127 s): bench flow, at nice 5, had reached its
last report stage (6_report) but not ended within its 60 minutes, so its five rows had no value; every other row gave
its value, the misses being the listed ones (logic_bench 2, hop_settle_all 1000 ns at fast, warm_gain 8.94 % at typ).
Faults 3 of 5 in 365 s (flow_derate_left_at_default could show nothing without the flow; locked_in_calibration
listed). Figures (typ / slow / fast): gain_error 1.07 / 0.99 / 1.01 %, hop_settle 34.9 / 37.4 / 35.0 ns,
hop_settle_all 94.1 / 97.5 / 1000 ns, supply_jitter 5.13 / 5.73 / 4.92 ps, model_freq_step 0.66 / 2.68 / 3.24 %
(150 ns after the step; 0.58 / 2.30 / 2.78 at 200 ns), lock 0.55 / 5.84 / 0.22 ppm, transistor count error 0 / 0 /
0, correction 105.6 / 89.8 / 112.0 %; at typ in the doubled-wire view supply_jitter_wire2 5.05 ps, hop_settle_wire2
34.7 ns, transistor correction 105.5 %; two_point_nominal 0.651 %. Benches' wall time: logic 834 s, loop 74 / 87 /
102 min, blocks 92 / 91 / 93 min, wire2 at typ 76 min, bias 4.8 / 4.2 / 3.9 min, divider 18.9 / 7.5 / 6.5 min,
twopoint at typ 4.2 min, warmtile at typ 11.8 min (bench records); on two cores the same work is about 380 minutes
of CPU alone, against CI's 120. Mended after it, not rerun in this session: the flow at the
normal priority with a 90-minute budget, and benches loop, wire2 and blocks stopped at 110 minutes (the loop bench at
fast ended at 102 of its 105).

Tried and not adopted, each by hand on a deck of the CI run of 3305b8e (2026-12-22):
- The mismatch ring runs at 4 ps steps (2 ps now): 19 % less CPU, but the plateaus' frequencies moved by up to 540
  ppm and the steps between plateaus by up to 0.9 %, as large as what the gain rows read.
- The settling run at 440 ns (480): lock at slow 10.9 ppm (5.8 at 480 ns; 27.7 at 400 ns), read from the CI run's
  waveforms; 8 % of the settling runs' CPU.
- The settling run with its largest step at 10 or 20 ps (5 now): "timestep too small" at the first reference edge
  (2.3 ns, node ref), as in doc/failures.md.
- ngspice's bypass option (no change: 23.2 against 23.1 s on a ring deck) and `.save` of the written vectors alone
  (no change with eight copies side by side); the operating point is 4.3 s of a 61 s ring run (0.7 s with gmin
  stepping off), not worth a change of solver path.

### The fold of identical units (commit 0a6ced2)

The CI run of commit 0f70967 (the code of 18ef0bc, as the project's CI ran it, 2026-12-23) ended with SIGNOFF FAIL
after 7,131 s, 9 s short of CI's 120 minutes: bench divider at typ (both views) went past its 20 minutes, so row
divider_margin had no value (doc/failures.md). The machine's speed that morning: bench bias at typ 6.05
CPU-minutes by `signoff sim` (2026-12-23 05:01; 2.0 in the CI run of 03b2db8, 5.3 on 2026-12-22 21:57).

Per-run CPU of the CI run of ef48e87 (`python3 -m tilehop.cpu` on its spec folder without bench flow, which had not
ended): bench loop 110 / 93 / 123 CPU-minutes at typ / slow / fast, of which the settling and frequency-step runs
51 / 49 / 49, the transistor run 32 / 25 / 39 and the start solve's open-loop runs 20 / 13 / 29 (4 / 3 / 6 runs, two
of them the kick's retries at fast); bench blocks 89 / 75 / 95, of which the mismatch loop's ring, lock, DAC and
band runs 40 / 37 / 49; bench wire2 73 at typ (its transistor chain 50); 734 CPU-minutes over 786 runs in all. The
loop bench at fast, the longest path, took 102 minutes of wall time: each of its runs had about 40 % of a core.

What changed: every deck whose cells carry no mismatch draw runs the cells with their identical units folded into
one instance of multiplicity m (tilehop/fold.py, applied by tilehop.spice.prepare to the project's or the sign-off's
netlist; a seeded netlist of the mismatch loop is written as given). A unit is a set of elements joined by nodes
that nothing else touches; units fold when they are the same text on the same outside nets, so the fold is exact by
symmetry, but for the option rshunt's 100 pA/V from every node (the devices' own inner nodes too), of which k folded
units keep one set. Elements: bias cell 490 to 57, DAC 915 to 294, ring 234 to 111, charge pump 88 to 58; the
counter, prescaler, PFD and buffer are unchanged (no two of their gates share all their nets); the cells in all
2,032 to 825.

By hand on this machine (2026-12-23, each deck folded and with every unit, at its own parameters; typ unless
named), CPU seconds and the largest difference of a printed figure:

| deck | folded | every unit | faster | largest difference |
|---|---:|---:|---:|---|
| loop_settle.sp (40 ns) | 71.1 | 175.6 | 2.47 | vctrl 11 uV over the run, its end 2 uV |
| loop_tr.sp (open loop, 4 ns) | 135.3 | 237.3 | 1.75 | (no printed figure) |
| bias.sp at fast | 12.0 | 132.3 | 11.1 | ib 6e-5 of its value; its supply slope 1.3e-3 |
| dac.sp | 2.3 | 5.4 | 2.3 | idac 4e-5 (1.3e-6 without rshunt) |
| ring.sp | 5.0 | 9.3 | 1.9 | frequency 78 ppm (168 ppm at slow), vbp 2e-6 |
| cp.sp | 1.0 | 1.1 | 1.15 | current 1e-5, leak 1e-3 of 0.17 nA |

tests/test_fold.py holds the fold's cases and the DAC deck both ways. `signoff sim` at typ after the fold
(2026-12-23): bench divider 5.2 CPU-minutes, 5 % in both views (as before); bench twopoint 0.651 % (as before: its
nominal netlist is the mismatch loop's with every draw zero, written as given, so not folded).

### The CI run of the fold (commit 0a6ced2)

As CI runs it (clean clone, `cp -r ../shared`, `CI=true HOME=$(mktemp -d) bash .ci/run` under `/usr/bin/time -v`),
8 cores, 2026-12-23 05:22:33 to 06:42:55 UTC: exit 2, SIGNOFF FAIL, 1 h 20 min 21 s, 545 CPU-minutes (user 32,501
s, system 174 s), 515 pytest cases passed, lock PASS; spec 38 of 43 items in 4,350 s, faults 3 of 5 in 395 s. The one
failure off the pending list: bench divider at typ past its 30 minutes, its runs at nice 10 on a tenth of a core
(doc/failures.md), so divider_margin and divider_margin_wire2 had no value and fault presc_input_pmos_one_fin could
show nothing; the misses are the listed ones (logic_bench 2, hop_settle_all 1000 ns at fast, warm_gain 8.94 %).
Benches 509 CPU-minutes over 760 runs without the stopped divider run (734 over 786 in the CI run of ef48e87), from
`python3 -m tilehop.cpu` on the run's spec folder (bench divider at typ left out: it wrote no record). CPU-minutes
(typ / slow / fast) and each command's wall minutes: loop 57.8 / 49.2 / 67.9 and 53.8 / 45.9 / 62.9 (its settling and
frequency-step runs 22 to 23 a corner, 49 to 51 before; the transistor run 23.0 / 17.5 / 27.2; the start solve's
open-loop runs 10.1 / 7.8 / 15.2); blocks 67.5 / 60.2 / 75.0 and 63.6 / 63.7 / 64.0, of which the mismatch loop,
which the fold does not touch, 44.6 / 42.2 / 52.8; wire2 at typ 42.4 and 41.2; flow 25.1 and 25.8; warmtile at typ
22.6 and 12.4; logic 17.5 and 17.7; bias 4.1 / 3.9 / 3.7; divider - / 3.6 / 3.7; twopoint at typ 4.7. The mismatch
loop is now the largest part (140 CPU-minutes, 28 %).

Figures (typ / slow / fast; schematic) against the CI run of ef48e87 (every unit): gain_error 1.07 / 0.99 / 1.01 %
(the same: the mismatch loop's decks are not folded), hop_settle 34.7 / 37.4 / 34.1 ns (34.9 / 37.4 / 35.0),
hop_settle_all 98.7 / 97.6 / 1000 ns (94.1 / 97.5 / 1000), lock 0.33 / 6.05 / 0.033 ppm (0.55 / 5.84 / 0.22),
transistor count error 0 / 0 / 0, correction 105.3 / 89.1 / 112.1 % (105.6 / 89.8 / 112.0), model_phase_step 1.40 /
7.83 / 1.85 % (1.41 / 7.81 / 1.85), model_freq_step 0.66 / 2.69 / 3.23 % (0.66 / 2.68 / 3.24), random_jitter 2.27 /
2.36 / 2.11 ps (2.22 / 2.36 / 2.09), supply_jitter 5.00 / 5.75 / 4.76 ps (5.13 / 5.73 / 4.92), spur -50.5 dBc at
slow (-50.8), power 5.52 mW, range and overlap as before (the ring decks at 1e-4). Most move by less than their last
digit; the supply jitter's peak-to-peak TIE moved by up to 3 %, the size of its time-step resolution (100 against
200 steps a cycle moved it by 1.9 %, above), and hop_settle_all at typ by 5 % (a 200 ppm threshold crossing of the
model on parameters that moved by about 1e-4).

### The CI run of the short benches at the normal priority (commit bb84360)

As CI runs it, 8 cores, 2026-12-23 06:45:27 to 07:58:47 UTC: exit 0, SIGNOFF OPEN, 1 h 13 min 19 s, 538 CPU-minutes
(user 32,127 s, system 156 s), 515 pytest cases passed, lock PASS; spec 40 of 43 items in 3,921 s (the misses the
listed logic_bench, hop_settle_all at fast and warm_gain), faults 4 of 5 in 393 s (locked_in_calibration listed).
Every figure equals that of the CI run of 0a6ced2 where both have it, and divider_margin is 5 / 5 / 5 % (5 % in the
doubled-wire view at typ). Benches 508 CPU-minutes over 784 runs (`python3 -m tilehop.cpu` on the run's spec
folder, parts under 1 % folded): CPU-minutes (typ / slow / fast) and each command's wall minutes: loop 56.2 / 48.3 /
66.7 and 55.6 / 48.3 / 64.6 (settling and frequency-step runs 22.6 / 21.7 / 23.7, the transistor run 20.4 / 16.6 /
23.9, the start solve's open-loop runs 10.8 / 8.1 / 16.9 over 3 / 3 / 4 runs); blocks 64.9 / 56.4 / 72.5 and 64.4 /
64.7 / 65.3 (the mismatch loop 42.6 / 39.3 / 50.9, the supply-ripple runs 4.8 / 3.8 / 5.7); wire2 at typ 39.0 and
41.2 (its transistor chain 29.7); flow 26.9 and 27.5; warmtile at typ 25.9 and 15.7; logic 19.2 and 20.0; divider
7.7 / 3.8 / 4.4 and 5.6 / 4.5 / 4.3; bias 4.4 / 3.9 / 3.1 and 2.2 / 2.0 / 1.6; twopoint at typ 4.8 and 6.4. The
short benches now end by 07:42, beside the chains; the rows' part ends with blocks and the loop bench at fast (65
minutes after its start). Inside the 75 minutes on 8 cores, by under two, at this machine's speed; on two cores the
same CPU is about 270 minutes against CI's 120 (signoff/pending, sign-off-time).

### The final CI run of the session (commit 666d873)

As CI runs it (`cp -r ../shared`, `git clone`, `CI=true HOME=$(mktemp -d) bash .ci/run`, `/usr/bin/time` around it),
8 cores, 2026-12-22 02:44:15 to 03:11:10 UTC: 26 min 55 s, 201.5 CPU-minutes (user 12,047 s, system 41 s), SIGNOFF
OPEN, exit 0, 447 pytest cases; the rows' part 1,481 s, the faults 120 s (three caught, the logic fault listed);
benches 191.1 CPU-minutes over 867 runs, faults 9.9. Each bench's CPU-minutes (typ / slow / fast) and its command's
wall minutes: loop 28.3 / 25.1 / 32.6 and 18.5 / 18.1 / 20.1; blocks 16.9 / 15.5 / 17.9 and 24.4 / 23.5 / 24.7;
wire2 19.6 / 4.8 / 5.3 and 16.3 / 6.4 / 4.8; flow 8.9 and 14.7; divider 2.6 / 2.5 / 2.5 and 3.3 / 3.1 / 2.7;
warmtile 1.9 / 1.9 / 1.9 and 2.5 / 2.1 / 2.2; twopoint 0.5 / 0.4 / 0.5 and 0.7 / 0.6 / 0.5; logic 1.4 and 2.1.
Under CI's 75 minutes on 8 cores. On a machine of two cores the same CPU alone is about 100 minutes of its 120, before
the faults' part (each [[fault]] reruns its bench at every corner that bench runs: the divider and two-point benches
three times, the flow and logic benches once; 9.9 CPU-minutes here) and at this evening's machine speed only (the
same work took 0.5 to 3 times as long on other runs): sign-off-time stays on the pending list.

### Where the sign-off's time stands

The whole CI on 8 cores: 72 min 49 s and 540 CPU-minutes (5f36238), 46 min 13 s and 347 (63c201b), 24 min 52 s and
175 (d5dac7a) for the first ring's work; 44 min 55 s and 292 (03b2db8) for the multiplying DAC and the bias cell of
units; 1 h 13 min 19 s and 538 (bb84360) for the same circuits with the corner sweeps at typ and the decks' units
folded, on a machine about three times slower than that of 03b2db8. The machine's speed moves by that much between
days, so the sign-off's CPU time is not a property of the code alone (signoff/pending, sign-off-time).

On a machine of two cores the work cannot pass CI: 538 CPU-minutes over two cores is about 270 minutes against CI's
120, before the faults' part (each [[fault]] reruns its bench at every corner that bench runs; 393 s on 8 cores in
the run of bb84360). Two cores need the whole CI near 200 CPU-minutes. The lever named here before, the DAC's and
the bias cell's device count in every loop deck, is taken by the fold (tilehop/fold.py) without a change to either
cell. What is left, from the CI run of bb84360: bench blocks' mismatch loop, 133 CPU-minutes over the three corners,
where every unit carries its own draw and nothing folds (its ring, lock, DAC and band-search runs, eight seeds); the
loop bench's settling and frequency-step runs (68) and transistor runs (61) and their start solves' open-loop runs
(36); the doubled-wire view's transistor chain at typ (30); the flow (27) and the warm tile at typ (26).

### Every corner again (commit f21c086)

The doubled-wire view's range, overlap, supply-jitter and divider rows, the model's hop and lock in that view,
warm_vctrl, warm_gain and two_point_nominal gate at typ, slow and fast again; only the doubled-wire view's
transistor run stays at typ (`make wire2-transistor` at slow and fast). What paid for them:

- bench model (tilehop/modelbench.py) holds the model's rows that bench blocks held at every corner (hop_settle_all)
  or at typ (the doubled-wire view's hop and lock); bench blocks keeps the hop pair's model for hop_settle;
- the runs without a mismatch draw (bench twopoint, bench warmtile) fold identical units as every other deck
  without draws does: bench twopoint at slow 2.1 to 0.5 CPU-minutes, bench warmtile at slow 11.3 to 2.7 (signoff
  sim, 2026-12-23); two_point_nominal moved from 0.651 / 0.109 / 0.249 % to 0.616 / 0.109 / 0.322 %, warm_gain at
  slow from 7.694 to 7.702 %, the rshunt leak of the fold moving the calibration's landing by a few hundredths;
- the transistor top starts from a ring run's state, with one open-loop run fewer and no kick retried
  (doc/transistor-start.md): the open-loop runs at typ 2.26 CPU-minutes against 4.26 with the kicked start, the
  chain 10.87 against 13.28 (by hand, 2026-12-23).

The CI run of commit 8ddceb7 (2026-12-23 17:41 UTC) was stopped after 52 minutes: bench blocks had not ended at 40
(doc/failures.md). The CI run of commit f21c086, as CI runs it (clean clone, `cp -r ../shared`, `CI=true
HOME=$(mktemp -d) bash .ci/run` under `/usr/bin/time -v`), 8 cores, 2026-12-23 18:33:45 to 19:25:26 UTC: exit 0,
SIGNOFF OPEN, 51 min 40 s, 345.5 CPU-minutes (user 20,580 s, system 153 s); 536 pytest cases passed; spec 40 of 43
items in 2,286 s (the misses the listed logic_bench, hop_settle_all at fast, warm_gain), faults 5 of 6 in 759 s
(cp_diode_unit_six_wide caught at every corner: hop_settle_wire2 677 / 815 / 409 ns; locked_in_calibration
listed). The yardstick: bench bias at typ 2.4 CPU-minutes by `signoff sim` on the idle machine (16:00 and 19:32
UTC), so the bar is 120 times that, 288 CPU-minutes, and the run is 58 over it, and 22 minutes over the 30-minute
aim on 8 cores.

| bench | CPU-minutes (typ / slow / fast) | wall minutes of its command |
|---|---|---|
| blocks | 36.3 / 32.7 / 40.3 | 37.8 / 37.6 / 38.0 |
| loop | 29.6 / 26.1 / 34.2 | 28.0 / 24.4 / 33.3 |
| wire2 | 19.5 / 3.9 / 5.5 | 22.2 / 15.1 / 13.0 |
| model | 7.3 / 6.2 / 7.9 | 4.7 / 4.1 / 5.0 |
| flow | 13.4 | 13.4 |
| logic | 10.1 | 9.4 |
| divider | 3.4 / 3.4 / 3.7 | 1.9 / 1.8 / 1.9 |
| warmtile | 3.4 / 3.4 / 3.7 | 1.8 / 1.8 / 2.0 |
| bias | 1.8 / 1.8 / 2.0 | 0.8 / 0.8 / 0.8 |
| twopoint | 0.7 / 0.6 / 0.8 | 0.7 / 0.6 / 0.8 |
| all benches | 301.6 over 1,241 runs | |
| faults | 42.3 (cp_diode_unit_six_wide 22.3, presc_input_pmos_one_fin 11.5, locked_in_calibration 3.9, the two DAC faults 2.0 each, flow_derate_left_at_default 0.7) | |

The largest parts (`make cpu-table`): the settling and frequency-step runs 37.6, the transistor runs 33.2, the
mismatch loop's ring, lock, DAC and band-search runs 24.4, 20.4, 17.0 and 16.7, the flow 13.4, the open-loop runs
13.4, the doubled-wire transistor run 10.7. The same benches measured alone take about three quarters of this CPU
(bench loop at typ 25.2 against 29.6, bench blocks at typ 24.5 against 36.3, signoff sim 2026-12-23): under a load
of 25 to 35 on 8 cores every run is slower per instruction. Fewer runs at once, so that the load stays near the
cores, is the next lever after the mismatch loop (signoff/pending, sign-off-time).

### The same code again (commit a85eb6c)

Commit a85eb6c changes records only after f21c086. Its CI run, as CI runs it (clean clone, `cp -r ../shared`,
`CI=true HOME=$(mktemp -d) bash .ci/run` under `/usr/bin/time -v`), 8 cores, 2026-12-23 20:43:13 to 21:35:45 UTC:
exit 0, SIGNOFF OPEN, 52 min 31 s, 343.4 CPU-minutes (user 20,446 s, system 160 s); 536 pytest cases passed; spec
40 of 43 items in 2,263 s (the same three misses), faults 5 of 6 in 817 s. Every figure equals that of the CI run
of f21c086 to its last printed digit (the datasheet generated from both runs' folders differs only in its pending
list's text). The yardstick: bench bias at typ 2.36 CPU-minutes (141.6 CPU-seconds by `signoff sim`, 21:39 UTC, the
machine idle after the run), so the bar is 283 CPU-minutes; the run is 60 over it and 22.5 minutes over the
30-minute aim. On two cores its CPU alone is at least 172 minutes, over CI's 120.

| bench | CPU-minutes (typ / slow / fast) | wall minutes of its command |
|---|---|---|
| blocks | 34.6 / 31.7 / 40.6 | 37.6 / 37.4 / 37.7 |
| loop | 28.5 / 24.9 / 33.0 | 26.9 / 23.0 / 31.8 |
| wire2 | 18.7 / 3.5 / 5.4 | 22.7 / 14.3 / 14.2 |
| model | 7.8 / 6.9 / 9.1 | 4.8 / 4.6 / 5.8 |
| flow | 13.6 | 13.5 |
| logic | 8.8 | 7.7 |
| divider | 4.2 / 4.1 / 4.4 | 2.2 / 2.2 / 2.1 |
| warmtile | 3.6 / 3.6 / 3.9 | 2.0 / 1.9 / 2.1 |
| bias | 1.9 / 2.0 / 1.9 | 0.9 / 0.9 / 0.8 |
| twopoint | 0.6 / 0.5 / 0.7 | 0.6 / 0.5 / 0.6 |
| all benches | 298.8 over 1,241 runs | |
| faults | 42.8 (cp_diode_unit_six_wide 24.6, presc_input_pmos_one_fin 10.9, locked_in_calibration 3.3, dac_unit_on_wrong_bit 1.8, ir_copy_on_vbp 1.7, flow_derate_left_at_default 0.5); each reruns its bench at every corner | |

Work done twice, read in this table: bench blocks runs the model's parameter decks at every corner for row
hop_settle (its PFD runs 1.7 and its ld-to-frequency run 1.0 CPU-minutes a corner), and bench model runs the same
decks again for its rows (1.5 to 1.8 and 0.9 to 1.1). The locked limits name row hop_settle's figure in bench blocks,
so the row cannot move to bench model without a change of the lock.

### Every hop on every die (commit 927a965)

Commit 927a965 carries band search's reach, the degenerated DAC diode with the self-cascoded DAC, the 100 fF band
unit, row gain_error_pairs (the mismatch loop's code-3 steps and its upper-channel counts) and row logic_unlisted
with five more logic cases. Its CI run, as CI runs it, 8 cores, 2026-12-24 02:21:55 to 03:12:00 UTC: exit 0,
SIGNOFF OPEN, 50 min 6 s, 336.4 CPU-minutes (user 20,028 s, system 155 s); 558 pytest cases passed; spec 44 of 45
items in 2,229 s (logic_bench, listed), faults 6 of 6 in 724 s. The yardstick: bench bias at typ 2.04 CPU-minutes
(122.6 CPU-seconds by `signoff sim`, 02:21 UTC, the machine idle just before the run), so the bar is 245
CPU-minutes; the run is 91 over it and 20 minutes over the 30-minute aim. On two cores its CPU alone is at least
168 minutes, over CI's 120.

| bench | CPU-minutes (typ / slow / fast) | wall minutes of its command |
|---|---|---|
| blocks | 36.7 / 31.9 / 42.8 | 37.0 / 36.9 / 37.1 |
| loop | 27.6 / 23.0 / 32.3 | 26.4 / 21.6 / 32.9 |
| wire2 | 16.7 / 3.2 / 4.6 | 18.7 / 13.1 / 14.8 |
| model | 7.1 / 6.1 / 7.3 | 5.2 / 4.6 / 5.2 |
| flow | 12.7 | 13.1 |
| logic | 12.2 | 8.7 |
| divider | 3.4 / 3.6 / 3.9 | 1.6 / 1.9 / 2.2 |
| warmtile | 3.1 / 3.1 / 3.3 | 1.8 / 1.8 / 1.9 |
| bias | 2.1 / 2.1 / 2.0 | 1.2 / 1.2 / 1.0 |
| twopoint | 0.6 / 0.6 / 0.8 | 0.7 / 0.6 / 0.8 |
| all benches | 293.0 over 1,343 runs | |
| faults | 41.9 (cp_diode_unit_six_wide 21.4, presc_input_pmos_one_fin 10.8, locked_in_calibration 4.7, dac_unit_on_wrong_bit 2.2, ir_copy_on_vbp 2.1, flow_derate_left_at_default 0.6) | |

Against the CI run of a85eb6c, bench blocks grew by 4.5 CPU-minutes over the three corners (the code-3 DAC steps
and the upper-channel counts of row gain_error_pairs) and bench logic by 3.4 (five cases); the other benches fell by
13.7 on a machine that was faster that day, so the total moved little while the bar
fell with the yardstick.

A later CI run, of commit 92d4065 (records, a shared ramp step in the logic cases and a rewritten band-search pick),
2026-12-24 from 03:19:04 UTC, as CI runs it: spec 43 of 45 in 2,505 s, flow_area_record missed (0.85 % against 0.5
%, the pick's rewrite moved the routed area; doc/failures.md); stopped by hand in its faults' part, so its wall
time and CPU were not recorded. The yardstick before it: bench bias at typ 1.75 CPU-minutes (105.0 CPU-seconds by
`signoff sim`, 03:18 UTC, load 1.5), a bar of 210 CPU-minutes. The pick's logic went back as at 927a965 (commit
5744797); that commit was not run through the whole CI.
