# tilehop: the loop model

`tilehop/model.py` is the sampled loop model that the specification's model rows and the logic's bench use:
a loop stepped one reference cycle (4 ns) at a time, exact between events, with every parameter measured on the
transistor block benches at the corner it models. It is a model: every figure it makes says so.

## Equations

Phase is counted in ring cycles, time in seconds. Within a cycle the loop is linear with inputs that are
constant between events; every piece between two events is one exact step (zero-order hold of the augmented
state space, the matrix exponential that `scipy.signal.cont2discrete` uses for `zoh`; `model.expm` computes it
on numpy, tested against `scipy.linalg.expm`).

| part | equation | parameters |
|---|---|---|
| PFD | a reference edge sets UP, an fb edge sets DN; once both are set both stay on for `t_reset`, then both clear. Edges that arrive during the reset are lost. | `t_reset` |
| charge pump | i_cp = Iup·UP − Idn·DN; a phase error e (fb late by e) gives Iup (e + t_reset) − Idn t_reset of charge in that cycle | `icp_up`, `icp_dn` |
| filter | R1 in series with C1 from vctrl, C2 shunt; states v(vctrl), v(C1 node): C2 dv/dt = i_cp − (v − v1)/R1, C1 dv1/dt = (v − v1)/R1 (`Params.filter_ss`, a `control.StateSpace`) | `r1`, `c1`, `c2` |
| ring | dφ/dt = f0 + k1 (v − v0) + k2 (v − v0)² + ki (i0 + code·s·kdac) + kick, linearised at each segment's start (so its slope is the measured Kvco(v)); segments last at most 1 ns | per band `f0 v0 k1 k2 ki` |
| DAC | s = I_lsb(trim, band) follows its target with time constant `tau_dac` (the bias line); the code the current uses follows the register `t_ld_freq` after ld. I_lsb is half the measured code-2 minus code-0 current, interpolated over the measured trims and scaled to other bands as (27 − b)/(27 − b_dac) (the block contract, Band and DAC scaling) | `dac_band`, `dac_trims`, `dac_i0`, `dac_i2`, `tau_dac`, `t_ld_freq` |
| divider | an fb edge (and ld) where φ reaches N = 2P; at ld the counter takes P and the DAC's register the code | |
| early latch | UP sampled on DN's rising edge: early = 1 when fb came more than `latch_offset` after the reference edge | `latch_offset` |
| pre | PFD held reset, vctrl and the C1 node tied to `vpre` | `vpre` (vdd/2, the window centre) |

The continuous-time equivalent, for fc and phase margin: L(s) = Icp·Kvco(v)·Z(s)/(N s) with Icp = (Iup + Idn)/2,
Z(s) the filter's impedance, no sampling delay and no reset pulse; `Params.margins` takes fc and the phase margin
from `control.margin`.

## Where each parameter comes from

Measured by `tilehop.modelbench.measure_params` at the corner (transistor benches, nothing shared with other
benches, nothing cached):

| parameter | bench and how |
|---|---|
| band, ring fit of that band (`f0 v0 k1 k2`) | `tilehop.bench.find_band` for 4.5 GHz (bisection at the window centre), `fitted_ring`: ring bench at five control voltages (and one added 40 µA, whose slope is printed as `ki_fit_ghz_per_ma`) |
| `ki` of that band (Hz per ampere of DAC current at the summing node) | `benches/ld_freq.sp` (below): the DAC and ring's frequency step from code 0 to 2 at mid trim, over the DAC bench's code-2 minus code-0 current at mid trim. The fit's ideal 40 µA at the window centre gave 7 % (typ) and 16 % (slow) more than the DAC's own current does at the lock voltage (at slow the DAC delivers 12 % less into the ring's summing node than into the DAC bench's load), so the model takes the DAC and ring's own step |
| other bands | ring bench at the window's ends and centre, a quadratic through the three; their `ki` scaled from the fitted band by the ratio of centre frequencies (derived, not measured) |
| `icp_up`, `icp_dn` | `benches/cp.sp` at the lock voltage of 4.5 GHz |
| `t_reset`, `latch_offset` | `benches/pfd.sp` (10 ns runs) at fb delays of ±3 ps, then ±1 ps (or ±12 ps when ±3 ps do not bracket the switch): the offset is the middle of the bracket (resolution ±1 ps); the reset is the mean UP/DN overlap of the runs |
| `r1`, `c1`, `c2` | `cells/lf.sp` as written, times the corner's rscale and cscale |
| `dac_i0`, `dac_i2` | `benches/dac.sp` (bias cell) at codes 0 and 2 in the fitted band, trims 0, 16, 32, 48, 63 and then every trim that the model's calibration visits on that table |
| `t_ld_freq` | `benches/ld_freq.sp`: the DAC and the ring together at the 4.5 GHz lock voltage; ld loads code 2 at 5 ns, after the ring's start-up; the ring's edge times over 2 ns before and from 1.5 ns after are fitted with straight lines, which cross at the equivalent instant step; the delay is that crossing less ld's 50 % time. A window whose two halves' periods differ by over 5 % of the step is refused (a ring still settling). The typ and slow figures below were taken with ld at 3 ns and windows from 1.2 ns before and 0.8 ns after (the ring of 19ebd85 had settled by 1.2 ns there; at typ the same data give 269 ps and, with the after-window from 1.5 ns, 270 ps) |
| `tau_dac` | the same deck: trim 32 → 40 without ld; the equivalent delay of the ring's frequency step (a first-order lag's equivalent delay is its time constant). It holds the DAC's bias line and the ring's own lag from summing-node current to frequency, as the frequency sees them. The DAC's static bias filter ahead of the band and trim switches (about 0.2 µs, it only moves on power-up and pd) is not in the model |

`tilehop/write_params.py` writes these (and all 16 bands) to `tests/cases/model_params_<corner>.json` for the
logic's bench; the file says the command, date, commit and circuit state it came from.

## The Tile

`Tile(params, seed)` is the analog tile as the logic sees it. `cycle(band, code, trim, p, pre, hold, pd)` runs one
reference cycle from its reference edge and returns the fb edges in it (from that edge), early, the ring frequency
and vctrl at its end. Band and trim act at once (the DAC's unit current then settles with `tau_dac`); P (6..12,
else 12) and code wait for the next ld; hold stops the counter and, at its fall, restarts it at load with a random
prescaler phase of 0 to 2 ring cycles; pre holds the PFD reset and the filter at vpre (early keeps its last value);
pd stops the ring and the DAC. Pre released at a cycle lets the PFD see that cycle's reference edge. `drift(k)`
multiplies the DAC path's gain, `kick(df)` adds to the ring's free-running frequency.

## Rows

- hop_settle (bench blocks, `hop_settle_ns`): the Tile locked at 4.5 GHz in the fitted band; the gain calibration
  (successive approximation on trim, MSB first, each bit decided on early counts over the 8 cycles after an up hop
  minus those after a down hop, then a ±2-code check keeping the trim of least |score|); then a hop up (N 18 → 20,
  code 0 → 2) and a hop down from lock, each at the calibrated trim. The time from the ld that takes the new ratio
  until the mean frequency of each reference cycle stays within 200 ppm of N·fref; the worse direction is the row.
- hop_settle_all (bench model, `hop_settle_all_ns`; design review L13): the model's parameters with every band's
  ring (the window's ends and centre of each band; each band's Hz per ampere scaled from the fitted band's by their centre frequencies; the DAC's current at any control
  voltage from its reference's measured I_r(v), since it multiplies the ring's own current and no band enters it).
  For each adjacent pair, lower channel 3.0 to 5.5 GHz: band search as tilehop_band_search runs it on the model's
  ring (binary search on the lower channel's count at the window centre, candidates b and b + 1 scored on both
  channels, failing where the winner's lower channel lies more than MARGIN = 8 counts from 64), the gain
  calibration as above with the pair's upper code (3 for P 6 and 7, 2 above, as tilehop_hop_seq sets it; it fails
  where the trim ends at 0 or 63 with the step still long or short there), then the hop up and down. The row is the
  worst time of all twelve hops; a pair that band search or calibration fails has no hop and counts as 1000 ns (the
  model run's length). Figures beside it: the pair (hop_settle_all_from_ghz) and direction (hop_settle_all_up, +1
  or -1) that set it, the failed pairs, and each pair's band, trim and worse time (pair_30_* to pair_55_*).
- hop_settle_wire2 and lock_wire2 (bench model, `wire2_hop_settle_ns` and `wire2_model_lock_ppm`): the hop pair's
  parameters measured again with the ring's decks (the ring and the ld-to-frequency deck) at the doubled-wire view's
  0.30 fF, then hop_settle as above and the lock from the preset at 5.0 GHz (N 20, code 2, the calibrated trim,
  480 ns), the mean output frequency over the last 20 reference cycles against N times the reference. The PFD's, the
  charge pump's and the DAC's decks carry no ring wire, so the view takes the design view's runs where they match.
- model_phase_step (bench loop, `phase_step_err_pct`): the model from the settling run's start (its band and fit,
  N 24, code 2, mid trim, vctrl at vpre, pre until 1.5 ns, divider phase −0.6) against the run's phase error at its
  reference edges: RMS difference over the whole run as a share of the run's first error.
- model_freq_step (bench loop, `freq_step_err_pct`): a settling-form run (`benches/loop_settle.sp`) started in lock
  at 5.5 GHz (N 22, code 0, vctrl at the fitted lock voltage) with the reference stepped by 0.5 % of fref 12.25
  reference cycles in; the model from the same start against the run's mean output frequency per reference cycle,
  as a share of the step, RMS over the cycles after the step.

## What it gave

Model figures, parameters from the transistor block benches of the corner (schematic level), measured on
2026-12-20 by `python3 -m tilehop.write_params --corner C --out build/model/final-params-C` (commit 19ebd85 with
the DAC cell of that commit; the model's code as in this tree). The hop rows below are the model's on those
parameters, with the same code as bench blocks' `hop_settle_ns`. * fast: from an earlier run (21:48-22:01, the DAC
cell before 19ebd85); the run on 19ebd85 stopped in the ring bench on the working copy's changed ring cell.

| figure | typ | slow | fast |
|---|---|---|---|
| band of the 4.5/5.0 GHz pair | 8 | 12 | 5 * |
| fc, phase margin (continuous-time equivalent, N 18 at 4.5 GHz) | 8.67 MHz, 61.6° | 6.81 MHz, 61.8° | 10.05 MHz, 60.6° * |
| ld to the ring's frequency step (DAC and ring on transistors) | 269 ps | 298 ps | 242 ps * |
| DAC and ring step, code 0 → 2 at mid trim | 514 MHz | 438 MHz | 586 MHz * |
| trim that calibration reaches, step error left at it | 31, +1.4 % | 47, +1.2 % | 22, +0.2 % * |
| hop 4.5 → 5.0 / 5.0 → 4.5 GHz, 200 ppm | 117.8 / 113.0 ns | 137.2 / 132.2 ns | 42.7 / 40.8 ns * |

The DAC's step lags ld by about 270 ps at typ, nearly all of it the ring's own response from summing-node current
to frequency (the DAC's current steps about 20 ps after ld, dac_step bench). Over the 8 cycles after a hop that lag
reads as a short step, so the calibration lands one code high (+1.4 % at typ). At typ the model settles the hop in
51 ns at trim 30 (−0.2 %) against 118 ns at the trim calibration reaches, and in 7 ns with the lag taken out
(a model run with t_ld_freq = tau_dac = 20 ps, not a circuit).

Against the settling form (`python3 -m tilehop.modelbench --corner C --out build/model/loop-C --rows loop`,
2026-12-20: the settling run of 320 ns from the preset and the frequency-step run of 252 ns, 0.5 % of fref after
12.5 reference cycles (now 12.25: mid-way through the high half), in the band of the 5.5/6.0 GHz pair; limit 20 %
each):

| corner | phase step (share of the initial error) | frequency step (share of the step) | circuits |
|---|---|---|---|
| typ | 3.5 % of 423 ps | 0.48 % (overshoot 19.5 % run, 18.9 % model) | DAC cell of the working copy just before 19ebd85, other cells of afb8612 |
| slow | 7.6 % of 345 ps | 4.1 % (17.7 % / 18.3 %) | 19ebd85 with the working copy's changed ring cell |
| fast | 1.5 % of 383 ps | 2.2 % (21.4 % / 19.8 %) | 19ebd85 with the working copy's changed ring cell; step at 12.25 cycles, pulse source in the settling run (a first try with the step on a falling edge stopped at node ref) |

The typ and slow runs above drove ref from the stepping source in both runs (a smooth clock, 50 % crossings within
0.2 ps of the pulse source's); `benches/loop_settle.sp` now keeps its pulse source for every run but the
frequency-step run.
