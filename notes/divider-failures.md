# Divider (presc, counter): failures met and their fixes

## Bench: deck parameters not visible in the .control block
- What failed: the first counter bench stopped with "TSTOP is invalid" and "&tstop: no such variable".
- Cause: `.param` values are not vectors inside `.control`, so `tran 1p $&tstop` had nothing to expand.
- Fix: each value the control block needs is exported with `.csparam` (tstop, tin, t_rel, ...).

## Bench: a control vector named like a circuit node
- What failed: every `meas ... when v(in)=$&vh` failed with "Cannot evaluate".
- Cause: the supply was exported as `.csparam vdd`, but after `tran` the name `vdd` is the node-voltage
  vector, so `vh = vdd/2` became a whole waveform instead of a number.
- Fix: the supply is exported as `vsup`; threshold `vh = vsup/2`.

## Bench: prescaler edge count with indexed node vectors
- What failed: `v(in)[i0,i1] gt vh` was rejected, then the linearized plot lost the control vectors.
- Cause: ngspice does not index an expression like `v(in)` directly, and `linearize` switches to a new
  plot that does not hold vectors made in the transient plot.
- Fix: copy the node vectors first (`let vin = v(in)`), index the copies, and count edges on the raw
  (non-uniform) time points, which needs no linearize; supply current from `meas avg`.

## Bench: counter runs too long
- What failed: a counter run with four output periods at P = 12 took about 200 s on one core.
- Cause: 20 ns of transient at a 1 ps step with the BSIM-CMG models.
- Fix: the deck stops after the first edge plus two periods of the counted ratio (3 P + 2.5 input
  periods after release), about 70 to 130 s a run.
