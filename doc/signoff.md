# tilehop: the sign-off

The sign-off is the `signoff` command run on the project's configuration (kind models, kit asap7). The
configuration includes the specification's locked limits, which set the corners and the specification's rows, and
adds the nine leaf cells, the command benches, the project's own rows and the faults. Every bench is a Python command
that builds its decks from the sign-off's header and netlist, runs ngspice, Icarus or the OpenROAD flow, and prints
its figures as `name = number` lines. The sign-off holds each figure to its row at each corner, then plants each
fault in a copy and checks that its row fails. Its last line is the verdict: SIGNOFF PASS is the only verdict that
signs the design off, and SIGNOFF OPEN means that every failure stands on the pending list.

CI runs the sign-off on every landing: `.ci/run` installs what it uses, then runs `make setup` and `make test` in a
clean clone with an empty HOME. `make test` runs the pytest cases, prints the pending list and runs
`signoff run signoff/tilehop.toml`. CI aims at 30 minutes and stops a run at 120.

## Corners and conditions

| corner | process | vdd | temperature | designed R and C |
|---|---|---|---|---|
| typ | tt | 0.70 V | 25 C | nominal |
| slow | ss | 0.665 V | 125 C | +15 % |
| fast | ff | 0.735 V | -40 C | -15 % |

Every net carries 0.15 fF of wire. The doubled-wire view puts 0.30 fF on every local net of the ring and the
prescaler and on osc and div2 (the deck parameter wire_rp), and stands in for the layout of the two fastest blocks.
Mismatch is a loop over fixed seeds 1 to 8 inside a bench, each seed a flattened copy of the netlist with DELVTRAND
drawn for every device at 15 mV sigma.

The corner reaches a bench as SIGNOFF_CORNER, _PROCESS, _VDD, _TEMP, _RSCALE and _CSCALE, with the corner's header
and the netlist in SIGNOFF_HEADER and SIGNOFF_NETLIST, and the bench works in SIGNOFF_DIR. Every ngspice run has one
thread and a run folder of its own. The simulator options are `method=trap chgtol=1e-18 rshunt=1e10`. The default
charge tolerance (1e-14 C) is blind to the charge of a 0.15 fF node, and the step control then walks through latch
edges and stops with "timestep too small". The shunt puts 100 pA/V from every node to ground, so that the node
between an off band switch and its capacitor has a DC path and the operating point converges at the fast corner.

## A sign-off run

| part | what it does | the CI run of commit 927a965 |
|---|---|---|
| pytest | the cases of the measurement, sizing and generator code (`make test`, before the sign-off) | 558 passed |
| lock | the project's copy of the limits against the locked file | passed |
| spec | every bench at each corner it runs, every figure against its row | 44 of 45 items in 2,229 s; logic_bench missed, listed |
| faults | each fault's patch applied to a copy, its bench rerun at every corner that bench runs | 6 of 6 caught in 724 s |

The sign-off starts the benches' runs in the order of the rows that need them, the longest benches first. Benches
share no results and nothing writes a cache. A bench whose simulation fails exits non-zero, and its rows fail. Where
one part of a bench fails, the other parts still print their figures for the record and the bench still exits
non-zero. The sign-off stops a bench at its budget, and a stopped bench prints nothing.

## The benches

| bench | command | corners | what it measures | rows | budget |
|---|---|---|---|---|---|
| loop | `python3 -m tilehop.bench.blocks --loop` | all | the settling, frequency-step and transistor runs and the model against them (below) | lock_typ, lock, transistor_count(_typ), transistor_correction(_typ), reference_spur, power, model_phase_step, model_freq_step | 110 min |
| blocks | `python3 -m tilehop.bench.blocks` | all | the ring deck at every band and both window ends, the supply ripple, the mismatch loop, the random-jitter estimate, the preset hold, the DAC's ld-to-step delay, the area estimate | range_low, range_high, band_overlap, supply_jitter, gain_error, gain_error_untrimmed, gain_error_pairs, random_jitter(_stretch), preset_hold, dac_ld_step, area | 90 min |
| wire2 | `python3 -m tilehop.bench.blocks --wire2` | all | the doubled-wire view: range, overlap and supply ripple, and at typ the transistor run | range_low_wire2, range_high_wire2, band_overlap_wire2, supply_jitter_wire2; transistor_count_wire2 and transistor_correction_wire2 at typ | 90 min |
| model | `python3 -m tilehop.bench.model` | all | the block decks for the model's parameters with every band's ring, in both views, and the model's rows on them | hop_settle(_stretch), hop_settle_all, hop_settle_wire2, lock_wire2 | 25 min |
| divider | `python3 -m tilehop.bench.divider` | all | the prescaler and counter at 5 % over the ring's highest reachable frequency (band 15, vctrl at vdd - 0.10 V, the DAC at full code and trim), the prescaler at every channel and at 5 % under the ring's lowest frequency (band 0, vctrl at 0.20 V, the bias cell's ib), at the fast corner also at 125 C with 0.665 V and 0.735 V, in both views | divider_margin, divider_margin_wire2, divider_low_margin, divider_low_margin_wire2 | 15 min |
| bias | `python3 -m tilehop.bench.bias` | all | the bias cell alone, nominal and seeds 1 to 8, each from a 1 ns supply ramp, and ib from -40 to 125 C | bias_spread, bias_worst, bias_temp | 10 min |
| warmtile | `python3 -m tilehop.bench.warmtile` | all | band and trim held from start-up at one end of the temperature range, read at the other, both ways | warm_vctrl, warm_gain | 10 min |
| twopoint | `python3 -m tilehop.bench.twopoint` | all | the two-point path of the 4.5/5.0 GHz pair without mismatch, after the calibration's search | two_point_nominal | 10 min |
| logic | `python3 -m tilehop.bench.logic` | none | the control logic in Icarus, its cocotb cases closed around the model at every corner's parameters, and the reset test | logic_bench, logic_reset, logic_unlisted | 20 min |
| flow | `python3 -m tilehop.bench.flow` | none | the control logic through the kit's OpenROAD flow, timed at the slow and fast library corners with a 5 % derate | flow_setup, flow_hold, flow_violations, flow_derate, flow_area_record | 40 min |

Every analog bench lists the leaf cells it simulates. The logic bench reads the model's parameters from the
committed files that `make params` writes (2026-12-24 00:31 UTC, commit 1386aee), not from the block benches of the
same run, and runs its 23 cases in four groups side by side. The flow runs on four threads and checks its
constraints after floorplan. Where the timer's own constraints lack the 5 % derate it stops there and prints the
derate alone, so the derate fault costs under a minute of CPU.

Each budget is the bench's wall time measured alone by `signoff sim` on 2026-12-23, times 2 for a whole sign-off's
load and times 3 for the machine's speed, which has moved that much between days. No budget is over 110 minutes,
because the faults must still end within CI's 120. Bench blocks has 90 minutes although it takes 4.9 alone at typ,
because its runs go behind the loop bench's and it did not end within 40 in the CI run of commit 8ddceb7.

The sign-off runs up to eight bench commands at once, each with its runs side by side, so the machine holds about
twice as many ngspice runs as cores, and priorities keep the longest serial paths on the cores. The loop bench's settling and frequency-step runs, the
transistor chains of benches loop and wire2, the supply-ripple runs, the flow and the short benches (divider, bias,
warmtile, twopoint) run at the normal priority. The mismatch loop runs four seeds at a time at nice 5, and the block
benches' other runs go four at a time at nice 10. The supply-ripple runs take 100 steps a cycle at 6 GHz instead of
the 200 that the kit notes give for jitter. On the typ deck of the CI run of commit 3305b8e this raised
supply_jitter by 1.9 % (5.128 against 5.031 ps) and moved the supply gain by under 0.5 %, and the run took 400
CPU-seconds alone against 897 at 200 steps under that run's load.

### The faults

| fault | the slip it plants | row that must fail | bench rerun | CPU-minutes in the CI run of 9c93045 |
|---|---|---|---|---|
| locked_in_calibration | locked raised as soon as calibration starts, not only in READY | logic_unlisted | logic | 5.0 |
| dac_unit_on_wrong_bit | a unit of code bit c1 steered by bit c0's register | two_point_nominal | twopoint | 2.4 |
| ir_copy_on_vbp | the ring's fixed-unit copy for the DAC's reference drained on vbp, not ir | two_point_nominal | twopoint | 2.4 |
| cp_diode_unit_six_wide | the charge pump's diode unit at 24 fins, the width of all six DN units | hop_settle_wire2 | model | 25.5 |
| presc_input_pmos_one_fin | the prescaler's input PMOS at 1 fin and its series PMOS at 2 | divider_low_margin | divider | 17.1 |
| flow_derate_left_at_default | the routed logic's timing derate left at its default (none) | flow_derate | flow | 0.7 |

Each patch's first lines say that it is a deliberate test bug. In the CI run of commit 927a965 the charge-pump fault
moved hop_settle_wire2 to 677 / 827 / 248 ns (typ / slow / fast, model). The prescaler fault divides the top of
the range, so its run makes the counter's runs as the bench does.

## The loop bench

The specification asks for the closed loop on transistors, reaching and holding lock at every corner, or two runs
in its place where that would take over 30 minutes a corner. The whole transistor loop takes about 0.4 to 0.5
CPU-minutes a nanosecond (the transistor runs of the CI run of commit 0a6ced2), and settling from the preset takes
about 250 ns, so one corner would take about two to three hours. The loop bench is therefore the two-run form, and
the whole loop on transistors is `make loop-full`, outside CI.

The bench finds the band of the 5.5/6.0 GHz pair and fits the ring deck in it at the corner (five control voltages
and one added current). It then runs three jobs side by side, each on a worker of its own, and last compares the
model with two of them.

| run | circuit | start and length | figures |
|---|---|---|---|
| settling run | bias, PFD, charge pump, filter and DAC on transistors, the ring and dividers as a phase integrator fitted to the ring deck (a quadratic in vctrl plus a slope per ampere of DAC current) | 6 GHz (N 24, code 2), from the preset (vctrl and C1 at vpre, pre high for 1.5 ns) with a phase error, 480 ns | lock_ppm: the mean output frequency over the last 20 reference cycles against N x 250 MHz |
| frequency-step run | the same form | locked at 5.5 GHz (N 22, code 0), a 0.5 % reference frequency step 12.25 reference cycles after the first edge, 150 ns after it | the model's agreement, model_freq_step |
| transistor run | every block on transistors (the analog top) | started in lock at 6 GHz with a 60 ps preset phase offset, ten reference cycles | count, correction, spur, power |
| model comparison | the z-domain model, its parameters from this corner's block decks | the settling run's start, and the frequency-step run's | model_phase_step, model_freq_step |

The settling run is 480 ns long because the slow loop rings from the preset (damping near 0.7, natural frequency
near 2.8 MHz, where the ring's gain is lowest). At slow its 20-cycle mean read 45.6 ppm at 320 ns, 19.0 at 400, 4.3
at 480 and 0.5 at 640 (settling form, a single run of 2026-12-20), and 440 ns gave 10.9 ppm against 5.8 at 480 in the waveforms of
the CI run of commit 3305b8e. Its largest step is 5 ps. At 10 or 20 ps it stops with "timestep too small" at the
first reference edge. The frequency-step run ends 150 ns after the step, because the loop settles within about
100 ns and a longer settled tail only lowers the RMS difference that model_freq_step reads.

The transistor run counts the output's cycles over ten reference cycles less ten times N (transistor_count, 0 to
pass) and the share of the preset offset removed after ten cycles (transistor_correction, at least 20 %). The bench
refuses its figures, and fails, unless the run started in lock. The open-loop stretch before the first reference
edge must lie within 50 ppm of N x 250 MHz (tr_open_ppm), and the ten cycles' mean within 50 ppm plus what removing
twice the preset offset can move it (tr_window_ppm). The ten cycles' mean cannot itself be held to tens of ppm,
because removing the 60 ps offset over the 40 ns window moves it by 1,500 ppm.

### The transistor top's start

No operating point of the whole top has to be found from scratch. A short ring run at the start voltage gives the
ring's state. It is the ring deck with the bias cell's ib, the DAC's code-2 current and the prescaler's and buffer's
input loads, its supply rising from 0 V over 100 ps, and after 2.5 ns the voltages of osc and of every stage,
restoring, rail and band-switch node are taken in the middle of the last whole high half-cycle of osc. The top then
holds these nodes with `.ic` for its operating point, together with the following.

| group | nodes held | state |
|---|---|---|
| ring | osc, n1 to n3, r1 to r3, vr, the twelve band-switch nodes | the ring run's values, osc high |
| prescaler | q3, a, b | q3 low, a and b high |
| counter | the seven flip-flops' master and slave nodes | the state that hold gives them (load value P) |
| DAC register | gi, gd of each bit | the code |
| PFD | e, eb | reset |
| filter | vctrl, C1 node | the start voltage |

The start voltage is solved on the top itself. The guess comes from the ring deck fed by the bias cell's ib. One
open-loop run of the top (no reference edge, the counter released at 2.35 ns, 6.75 ns long) is made at the guess,
and a Newton step follows whose slope comes from two ring-deck runs 2 mV either side of the guess. Secant steps on
the top's own runs follow where that step misses. A run counts as the start only when its window, from 3.0 ns to
20 ps before the counter's first edge, lies within 50 ppm of 24 x 250 MHz. The transistor run then starts there,
with the counter held until 2.35 ns and the first reference edge 60 ps before the counter's first edge.

Against the kicked start used before, the solve takes two open-loop runs at typ and slow and three at fast (three,
three and four before), and the chain at typ took 10.87 CPU-minutes against 13.28 (single runs of 2026-12-23 on
commit 1674bc8 and 7f34ba3). The transistor run's start describes the runs at every corner and crossing.

## The fold of identical units

The matched currents of the bias cell, the DAC and the ring are built of many separate unit devices, so that a seed
can draw each unit's threshold on its own. In a deck without mismatch the units of a set carry the same voltages and
currents at every instant, and k of them are folded into one unit with multiplicity m = k before the deck runs. A
unit is found from the netlist alone: a set of elements joined by nodes that nothing else touches, or one element
with no such node. Units fold when they are the same text on the same outside nets, so the fold is exact by
symmetry. Nodes that a deck reads are never folded away. Every deck without a mismatch draw is folded, bench
twopoint's and bench warmtile's included.

The fold does not apply to a seeded netlist. The mismatch loop of bench blocks, the seeds of bench bias and
`make gain-pairs` write their netlists as given, since every unit carries its own draw. These runs are the largest
part of the sign-off's CPU that the fold leaves.

The fold is exact but for the option rshunt, whose 100 pA/V from every node (the devices' inner nodes among them) k
folded units keep once. On the cells of commit 0a6ced2 it took the bias cell from 490 elements to 57, the DAC from
915 to 294, the ring from 234 to 111 and the charge pump from 88 to 58 (the counter, prescaler, PFD and buffer have
no two gates on the same nets), and the cells from 2,032 to 825. Single runs at typ on 2026-12-23 (schematic),
folded against every unit:

| deck | CPU-seconds folded | every unit | faster | largest difference of a printed figure |
|---|---:|---:|---:|---|
| settling deck (40 ns) | 71.1 | 175.6 | 2.47 | vctrl 11 uV over the run, 2 uV at its end |
| transistor top, open loop (4 ns) | 135.3 | 237.3 | 1.75 | none printed |
| bias deck at fast | 12.0 | 132.3 | 11.1 | ib 6e-5 of its value, its supply slope 1.3e-3 |
| DAC deck | 2.3 | 5.4 | 2.3 | idac 4e-5 (1.3e-6 without rshunt) |
| ring deck | 5.0 | 9.3 | 1.9 | frequency 78 ppm (168 ppm at slow), vbp 2e-6 |
| charge-pump deck | 1.0 | 1.1 | 1.15 | current 1e-5, leak 1e-3 of 0.17 nA |

In the sign-off (the CI run of commit 0a6ced2 against that of ef48e87, every unit) most figures moved by less than
their last digit. The supply ripple's peak-to-peak TIE moved by up to 3 %, about what its 100 steps a cycle
resolve, and hop_settle_all at typ by 5 %, a 200 ppm threshold crossing of the model on parameters that moved by
about 1e-4. Folding bench twopoint and bench warmtile later moved two_point_nominal from 0.651 / 0.109 / 0.249 % to
0.616 / 0.109 / 0.322 % and warm_gain at slow from 7.694 to 7.702 % (schematic, `signoff sim`, 2026-12-23), the rshunt leak
moving the calibration's landing by a few hundredths.

## Reading a run

`signoff run` and `signoff sim` leave every figure a corner in `build/signoff/tilehop/spec/table.md` and
`values.csv`, and each bench's runs in its own folder a corner. Every ngspice run writes its CPU time beside its log
(`ngspice.cpu.json`: user and system time from wait4, wall time and priority), and every command bench writes its
own and its children's CPU time when it ends (`bench.cpu.json`). `make cpu-table SPEC=...` reads a whole run's
folders into a table of benches, parts and corners, and refuses a folder in which a bench wrote no record, as a
stopped bench does.

A part is a bench's part folder and its deck, and "other" is the bench's work outside ngspice (its Python, Icarus
and cocotb, the flow's tools). The wall time of a part is the sum of its runs' own wall times, which run side by
side, so only a whole bench's wall time is a length of time.

## Outside CI

These targets run what the sign-off leaves out or does not need every time. Each long target appends a line for
every run, failures too, to its record with the date, the commit, the command, the exit code, the run time and the
figures.

| target | what it gives | latest record |
|---|---|---|
| `make loop-full` | the whole transistor loop at typ, 400 ns from the preset (6 GHz, N 24, code 2, mid trim): its lock, and its phase-step response against the model's and a settling run's from the same start | unfinished. The one run, on commit 0a6ced2, started 2026-12-23 05:35 UTC at nice 10 beside a CI run and was stopped at 06:46 after 1,543 CPU-seconds of the about three hours of one core that it needs; no figure (pending, loop-full). The ring-state start has not been run in it. |
| `make wire2-transistor` | the doubled-wire view's transistor run at slow and fast | 2026-12-23 08:06 UTC, commit 03068eb, exit 0 at both: count error 0 / 0, correction 90.2 / 112.9 %, spur -51.1 / -51.1 dBc, power 4.81 / 7.03 mW (slow / fast, schematic), before the ring-state start, the degenerated DAC diode and the 100 fF band unit |
| `make band-count` | fb counted over four reference cycles with pre high and the counter released, on the transistor top | 2026-12-21 13:41 UTC, commit 355f3f1, exit 0: band count 7 at every corner, output cycles over N 7.18 / 7.50 / 7.09 against 7.19 / 7.13 / 7.58 predicted by the ring bench (schematic) |
| `make gain-pairs` | row gain_error_pairs in full, every pair of every seed in its own band, beside the composed form | fast: 2026-12-24 01:47 UTC, commit 6258d04, 16 of 24 pairs, 1.31 % against the composed 1.11 %. Typ: 2026-12-24 01:16 UTC, commit f2e36c5, 16 of 24 pairs, 1.07 % both (schematic; pending, gain-pairs-full) |
| `make crossings` | every block's shortest bench at the five crossings of the specification's ranges | 2026-12-25 00:30 to 01:10 UTC, commit cb17224 (the cells of that commit; its working tree's other changes were documents and row texts), 39 minutes and 72.6 CPU-minutes beside one bench loop run: every check met but the filter's preset at slow and cold and the DAC's code steps at every case (schematic and model; pending, crossing-lf-preset, dac-top-codes) |
| `make supply-budget`, `make supply-budget-doc` | closed-loop TIE for 5 mV of ripple at 10 MHz, 100 MHz and 1 GHz at every corner | 2026-12-22 07:23 UTC, commit 760c316: typ and slow exit 0 (30.4 and 33.3 ps at 10 MHz), fast exit 1 after 53 s with no operating point for the supply deck. The budget still holds the runs of commit 8145337 (pending, supply-budget-10mhz). |
| `make supply-split` | the ring's static supply gain split by path at every corner | 2026-12-22 07:24 to 07:38 UTC, commit 2136ea5, on the cells of the CI run of commit 03b2db8: every path under 1 GHz/V, the whole under 1.4 GHz/V (schematic) |
| `make beta` | the ring's beta over bands, corners and temperature | 2026-12-22 04:27 UTC, commit 7aa6bec: 0.55 to 0.78 (schematic) |
| `make tables` | gm/ID and delay tables at the three corners | commit 9b52e36, 2026-12-20 |
| `make blocks`, `model`, `wire2`, `divider`, `logic` | one bench alone at one corner | not recorded |

## CPU time

The sign-off's time is measured against the machine of the day, whose speed moved by up to three times between
days. The same 770 runs took 311.5 CPU-minutes in the CI run of commit 63c201b and 489.5 in that of 5f36238 an hour
before, and one deck's CPU time moves by up to about 30 % from run to run. The yardstick is therefore bench bias at
typ, run alone by `signoff sim` on the idle machine just before the CI run, and the bar is 120 times its CPU time.

For the CI run of commit 9c93045 the yardstick was 2.42 CPU-minutes (145.2 CPU-seconds, 01:10 UTC, idle), so the bar
is 290 CPU-minutes. The run took 395.4 CPU-minutes (user 23,545 s, system 177 s) and 58 min 31 s on 8 cores, 105
CPU-minutes over the bar and 28 minutes over the 30-minute aim. On two cores its CPU alone is at least 198 minutes,
over CI's 120. The sign-off's time is not met and stands on the pending list as sign-off-time.

| bench | CPU-minutes (typ / slow / fast) | wall minutes of its command |
|---|---|---|
| blocks | 40.7 / 35.0 / 47.6 | 41.4 / 36.6 / 43.1 |
| loop | 32.1 / 30.2 / 34.6 | 32.2 / 30.8 / 30.7 |
| wire2 | 20.2 / 3.9 / 6.1 | 21.1 / 14.9 / 12.0 |
| model | 9.7 / 8.1 / 9.7 | 11.5 / 10.2 / 11.7 |
| flow | 14.0 | 12.5 |
| logic | 12.7 | 8.4 |
| divider | 4.8 / 4.8 / 6.5 | 2.3 / 2.3 / 2.7 |
| warmtile | 3.7 / 3.7 / 4.1 | 2.5 / 2.4 / 2.4 |
| bias | 2.1 / 2.0 / 2.0 | 1.0 / 0.9 / 1.0 |
| twopoint | 0.8 / 0.7 / 0.9 | 0.9 / 0.8 / 0.9 |
| all benches | 340.6 over 1,266 runs | |
| faults | 52.9 (cp_diode_unit_six_wide 25.5, presc_input_pmos_one_fin 17.1, locked_in_calibration 5.0, dac_unit_on_wrong_bit 2.4, ir_copy_on_vbp 2.4, flow_derate_left_at_default 0.7) | |

The runs before it, on the same benches at every corner:

| CI run | date (UTC) | wall time | CPU-minutes | yardstick | bar | verdict |
|---|---|---|---|---|---|---|
| commit f21c086 | 2026-12-23 18:33:45 to 19:25:26 | 51 min 40 s | 345.5 | 2.4 | 288 | SIGNOFF OPEN |
| commit a85eb6c | 2026-12-23 20:43:13 to 21:35:45 | 52 min 31 s | 343.4 | 2.36 | 283 | SIGNOFF OPEN |
| commit 927a965 | 2026-12-24 02:21:55 to 03:12:00 | 50 min 6 s | 336.4 | 2.04 | 245 | SIGNOFF OPEN |
| commit 3787a34 | 2026-12-24 06:44:30 to 07:25:45 | 41 min 15 s | not recorded | 2.20 | 264 | SIGNOFF FAIL: spec 44 of 45 (logic_bench, listed) with every figure equal to 927a965's, faults 2 of 6 (four patches did not apply) |
| commit afc0398 | 2026-12-24 09:11:15 to 10:05:58 | 54 min 43 s | 373.7 | 2.20 | 264 | SIGNOFF OPEN |
| commit 9c93045 | 2026-12-25 01:11:36 to 02:10:08 | 58 min 31 s | 395.4 | 2.42 | 290 | SIGNOFF OPEN |
| commit 138e2dd | 2026-12-25 02:31:03 to 03:28:33 | 57 min 30 s | 390.3 | 2.31 | 278 | SIGNOFF OPEN, every figure equal to 9c93045's |
| commit 92d4065 | 2026-12-24 from 03:19:04 | not recorded | not recorded | 1.75 | 210 | stopped in its faults' part; spec 43 of 45, flow_area_record missed (0.85 %) |

Commit a85eb6c changes records only, and its figures equal those of f21c086 to the last printed digit. The pick's
logic of commit 92d4065 was taken back as at 927a965 in commit 5744797, which has not been through the whole CI.

In the CI run of commit 927a965 `make cpu-table` (`--largest 12`) puts the largest parts at the settling and
frequency-step runs (34.4 CPU-minutes over the three corners), the transistor runs (28.2, and 15.6 in their start
solves' open-loop runs), the mismatch loop's DAC, ring, lock and band-search runs (21.7, 19.6, 17.2 and 14.4, and 7.4
in its band runs with an added current), the flow (12.7), the logic bench (12.2), the doubled-wire transistor run
(9.4) and the supply-ripple runs (7.3). The
largest part that the fold leaves is the mismatch loop, where every unit carries its own draw. Load is the next
lever. The same benches alone take about three quarters of this CPU (bench loop at typ 25.2 against 29.6, bench
blocks at typ 24.5 against 36.3, `signoff sim` on 2026-12-23), since under a load of 25 to 35 on 8 cores every run
is slower per instruction (one mismatch ring deck took 23.7 CPU-seconds alone, 27.8 each with four copies and 34 each
with eight, on 2026-12-22).

The model's parameter decks run in bench model alone, which holds row hop_settle with its own rows. Until the locked
limits named that row's figure in bench model, bench blocks ran the same decks for it (its PFD runs 1.7 and its
ld-to-frequency run 1.0 CPU-minutes a corner in the CI run of a85eb6c).

Tried and not adopted, each on single decks of the CI run of commit 3305b8e unless named:

- the mismatch ring runs at 4 ps steps (2 ps now): 19 % less CPU, but the plateaus' frequencies moved by up to
  540 ppm and the steps between plateaus by up to 0.9 %, as large as what the gain rows read;
- the settling run at 440 ns: lock at slow 10.9 ppm, for 8 % of the settling runs' CPU;
- the settling run with its largest step at 10 or 20 ps: "timestep too small" at the first reference edge;
- ngspice's bypass option and `.save` of the written vectors alone: no change;
- the KLU solver: the transistor top finds no operating point with it (the design failures).

The design failures keep the history of the earlier runs and what each one changed.
