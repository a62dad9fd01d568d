# tilehop: the loop model

`tilehop/model/pll.py` is the sampled loop model behind the specification's model rows and the logic's bench. The
loop is stepped one reference cycle (4 ns) at a time and is exact between events. Every parameter is measured on
the transistor block benches at the corner being modelled. Every figure the model makes is labelled as a model
figure.

## Equations

Phase is counted in ring cycles and time in seconds. Within a cycle the loop is linear, with inputs that are
constant between events. Each piece between two events is one exact step: a zero-order hold of the augmented state
space, with the matrix exponential that `scipy.signal.cont2discrete` uses for `zoh`. `tilehop.model.pll.expm`
computes it on numpy and is tested against `scipy.linalg.expm`.

| part | equation | parameters |
|---|---|---|
| PFD | a reference edge sets UP and an fb edge sets DN; once both are set, both stay on for `t_reset` and then clear. Edges that arrive during the reset are lost. | `t_reset` |
| charge pump | i_cp = Iup·UP − Idn·DN; a phase error e (fb late by e) gives Iup (e + t_reset) − Idn t_reset of charge in that cycle | `icp_up`, `icp_dn` |
| filter | R1 in series with C1 from vctrl, C2 shunt; states v(vctrl) and v(C1 node): C2 dv/dt = i_cp − (v − v1)/R1, C1 dv1/dt = (v − v1)/R1 (`Params.filter_ss`, a `control.StateSpace`) | `r1`, `c1`, `c2` |
| ring | dφ/dt = f(v) + ki (i0 + code·s·g(v)·kdac) + kick, f(v) = f0 + k1 (v − v0) + k2 (v − v0)², linearised at the start of each segment so that its slope is the measured Kvco(v); segments last at most 1 ns | per band `f0 v0 k1 k2 ki` |
| DAC | s = I_lsb(trim) at the control voltage `dac_vc` where the DAC was measured, following its target with time constant `tau_dac` (the bias line). I_lsb is half the measured code-2 minus code-0 current, interpolated over the measured trims. The DAC multiplies the ring's own current, so g(v) = I_r(v) / I_r(dac_vc), with I_r(v) a quadratic through the measured reference currents; no band enters (the block interfaces, The multiplying DAC). The code that the current uses follows the register `t_ld_freq` after ld. | `dac_band`, `dac_trims`, `dac_i0`, `dac_i2`, `dac_vc`, `ir_v`, `ir_a`, `tau_dac`, `t_ld_freq` |
| divider | an fb edge (and ld) where φ reaches N = 2P; at ld the counter takes P and the DAC's register the code | |
| early latch | UP sampled on DN's rising edge: early = 1 when fb came more than `latch_offset` after the reference edge | `latch_offset` |
| pre | PFD held reset, vctrl and the C1 node tied to `vpre` | `vpre` (vdd/2, the window centre) |

For the crossover and phase margin the model uses the continuous-time equivalent L(s) = Icp·Kvco(v)·Z(s)/(N s),
with Icp = (Iup + Idn)/2 and Z(s) the filter's impedance. It has no sampling delay and no reset pulse.
`Params.margins` takes fc and the phase margin from `control.margin`.

## Parameters

`tilehop.bench.model.measure_params` measures the parameters at the corner on transistor benches. Nothing is shared
with other benches and nothing is cached.

| parameter | bench and method |
|---|---|
| band, ring fit of that band (`f0 v0 k1 k2`) | `tilehop.bench.common.find_band` for 4.5 GHz (bisection at the window centre); `fitted_ring`: ring bench at five control voltages, and one with 40 µA added, whose slope is printed as `ki_fit_ghz_per_ma` |
| `ki` of that band (Hz per ampere of DAC current at the summing node) | `benches/ld_freq.sp`: the frequency step of the DAC and ring from code 0 to 2 at mid trim, over the DAC bench's code-2 minus code-0 current at mid trim. The fit's ideal 40 µA at the window centre gave 7 % (typ) and 16 % (slow) more than the DAC's own current does at the lock voltage, because at slow the DAC delivers 12 % less into the ring's summing node than into the DAC bench's load. The model therefore takes the step of the DAC and ring together. |
| other bands | ring bench at the window's ends and centre, a quadratic through the three; their `ki` is scaled from the fitted band by the ratio of centre frequencies (derived, not measured) |
| `icp_up`, `icp_dn` | `benches/cp.sp` at the lock voltage of 4.5 GHz, with an ideal 10 µA into ibn in place of the bias cell |
| `t_reset`, `latch_offset` | `benches/pfd.sp` (10 ns runs) at fb delays of ±3 ps, then ±1 ps (or ±12 ps when ±3 ps do not bracket the switch); the offset is the middle of the bracket (resolution ±1 ps) and the reset is the mean UP/DN overlap of the runs |
| `r1`, `c1`, `c2` | `cells/lf.sp` as written, times the corner's rscale and cscale |
| `dac_i0`, `dac_i2`, `dac_vc` | `benches/dac.sp` with the bias cell, codes 0 and 2, its reference at the lower channel's lock voltage (`dac_vc`), trims 0, 16, 32, 48 and 63, then every trim that the model's calibration visits |
| `ir_v`, `ir_a` | the DAC's reference current (the ring's copy of I_r) at the window's ends, its centre and the lock voltage |
| `t_ld_freq` | `benches/ld_freq.sp`: the DAC and the ring together at the 4.5 GHz lock voltage, with ld loading code 2 at 5 ns, after the ring's start-up. The ring's edge times over 2 ns before ld and from 2 ns after it are fitted with straight lines, which cross at the equivalent instant step. The delay is that crossing less ld's 50 % time. A window whose two halves' periods differ by more than 5 % of the step is refused as still settling. |
| `tau_dac` | the same deck, trim 32 → 40 without ld: the equivalent delay of the ring's frequency step (a first-order lag's equivalent delay is its time constant). It holds the DAC's bias line and the ring's own lag from summing-node current to frequency, as the frequency sees them. The DAC's static bias filter ahead of the band and trim switches (about 0.2 µs, moving only at power-up and pd) is not in the model. |

`tilehop/bench/params.py` (`make params`) writes these parameters for all 16 bands to
`tests/cases/model_params_<corner>.json` for the logic's bench. Each file names the command, date, commit and
circuit state it came from.

## Tile API

`Tile(params, seed)` is the analog tile as the logic sees it.

| call | effect |
|---|---|
| `cycle(band, code, trim, p, pre, hold, pd)` | runs one reference cycle from its reference edge; returns the fb edges in it (times from that edge), early, the ring frequency and vctrl at its end |
| `drift(k)` | multiplies the DAC path's gain from now on |
| `drift_band(band, k)` | multiplies the DAC path's gain in one band only, on top of `drift` |
| `warm(k)` | multiplies the ring's frequency at code 0 (f(v) + ki i0, so also its Kvco) at every band and trim |
| `kick(df)` | adds df to the ring's free-running frequency |

Band and trim act at once, and the DAC's unit current then settles with `tau_dac`. P (6..12, any other value is
taken as 12) and the code wait for the next ld. hold stops the counter, and at its fall restarts it at load with a
random prescaler phase of 0 to 2 ring cycles. pre holds the PFD reset and the filter at vpre, and early keeps its
last value. pd stops the ring and the DAC. Releasing pre in a cycle lets the PFD see that cycle's reference edge.

## Rows

| row (bench, figure) | what the model runs |
|---|---|
| hop_settle (model, `hop_settle_ns`) | the Tile locked at 4.5 GHz in the fitted band; a stand-in for the logic's gain calibration (successive approximation on trim, MSB first, each bit decided on early counts over the 8 cycles after an up hop minus those after a down hop, then the trim of least \|score\| within ±2 codes, where tilehop_gain_cal keeps the approximation's result unless the check two codes away contradicts it and can end a code lower); a hop up (N 18 → 20, code 0 → 2) and a hop down from lock at the calibrated trim. The time from the ld that takes the new ratio until the mean frequency of each reference cycle stays within 200 ppm of N·fref; the worse direction is the row. |
| hop_settle_all (model, `hop_settle_all_ns`; the design review, L13) | the parameters with every band's ring (each band's Hz per ampere scaled from the fitted band's by their centre frequencies; the DAC's current at any control voltage from the measured I_r(v)). For each adjacent pair with lower channel 3.0 to 5.5 GHz: band search as `tilehop_band_search` runs it on the model's ring (failing where the winner's lower-channel count lies outside 64 − REACH_UP .. 64 + REACH_DOWN, defaults 8 and 28), the calibration above with the pair's upper code (3 for P 6 and 7, else 2; it fails where the trim ends at 0 or 63 with the step still long or short), then the hop up and down. The row is the worst of all twelve hops; a pair that band search or calibration fails counts as 1000 ns, the model run's length. Beside it: the pair and direction that set it (`hop_settle_all_from_ghz`, `hop_settle_all_up`), the failed pairs, and each pair's band, trim and worse time (`pair_30_*` to `pair_55_*`). |
| hop_settle_wire2, lock_wire2 (model, `wire2_hop_settle_ns`, `wire2_model_lock_ppm`) | the hop pair's parameters measured again with the ring deck and the ld-to-frequency deck at the doubled-wire view's 0.30 fF, then hop_settle as above, and the lock from the preset at 5.0 GHz (N 20, code 2, calibrated trim, 480 ns): the mean output frequency over the last 20 reference cycles against N times the reference. The PFD, charge-pump and DAC decks carry no ring wire, so the view reuses the design view's runs where they match. |
| model_phase_step (loop, `phase_step_err_pct`) | the model from the settling run's start (its band and fit, N 24, code 2, mid trim, vctrl at vpre, pre until 1.5 ns, divider phase −0.6) against the run's phase error at its reference edges: the RMS difference over the whole run as a share of the run's first error |
| model_freq_step (loop, `freq_step_err_pct`) | a settling-form run (`benches/loop_settle.sp`) started in lock at 5.5 GHz (N 22, code 0, vctrl at the fitted lock voltage) with the reference stepped by 0.5 % of fref 12.25 reference cycles in, mid-way through the high half; the model from the same start against the run's mean output frequency per reference cycle, as a share of the step, RMS over the cycles after the step |

`benches/loop_settle.sp` keeps its pulse source for every run except the frequency-step run, which drives ref from
a stepping source.

## Results

Model figures with parameters from the corner's transistor block benches, schematic level, from the CI run of
commit 927a965 (2026-12-24):

| figure | typ | slow | fast |
|---|---|---|---|
| hop_settle, worse direction of 4.5 ↔ 5.0 GHz (limit 200 ns) | 77.4 ns | 86.1 ns | 70.3 ns |
| hop_settle_all, every pair (limit 200 ns) | 97.2 ns | 92.7 ns | 83.3 ns |
| hop_settle_wire2 | 73.3 ns | 88.0 ns | 75.3 ns |
| lock_wire2 (limit 20 ppm) | 0.132 ppm | 3.72 ppm | 0.0011 ppm |
| fc, phase margin (continuous-time equivalent, N 18 at 4.5 GHz) | 11.05 MHz, 61.9° | 10.08 MHz, 61.6° | 11.43 MHz, 60.8° |
| ld to the ring's frequency step (DAC and ring on transistors, deck ld_freq) | 215 ps | 260 ps | 190 ps |
| model_phase_step (limit 20 %) | 0.67 % | 2.13 % | 11.0 % |
| model_freq_step (limit 20 %) | 0.66 % | 2.72 % | 3.15 % |

Most of the delay from ld to the frequency step is the ring's own response from summing-node current to
frequency. The DAC's current steps about 22 ps after ld (row dac_ld_step, same run). Over the 8 cycles after a hop
the lag reads as a short step and pushes the calibration high.

The size of that effect was measured on earlier parameters and was not rerun: the parameter writer (`tilehop.bench.params`) on
commit 19ebd85, 2026-12-20 (at typ: fc 8.67 MHz, 269 ps from ld to the frequency step, a DAC and ring step of
514 MHz at mid trim, calibration at trim 31 with +1.4 % left, one code high, and a hop of 117.8 / 113.0 ns). On those
parameters the model settled the hop in 51 ns at trim 30 (−0.2 %), against 118 ns at the trim the calibration
reached, and in 7 ns with the lag taken out (a model run with t_ld_freq = tau_dac = 20 ps, not a circuit).
