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

## Bench: slow-corner counter run stopped at a clock edge
- What failed: benches/counter.sp at slow, fin = 4.000 GHz, P = 12 stopped at 7.875 ns with
  "Timestep too small" (the same time with a shifted pre release).
- Cause: a simulator time-step collapse at one breakpoint of the PULSE clock (7.875 ns is exactly
  the start of a clock edge), not a fault of the counter: P = 6 at the same frequency ran.
- Fix: run at 4.01 GHz (P = 12 divides correctly there, and P = 6 at 5.01 GHz).

## Bench: fast-corner counter operating point
- What failed: benches/counter.sp at fast (-40 C), fin = 6.01 GHz, P = 6: the initial operating point
  did not converge ("trouble with node in").
- Cause: the DC solution of the bistable static flip-flops (clocked keepers) at -40 C.
- Fix: both counter decks start the transient from zero node voltages (`uic`); pre is held for t_rel,
  so the counter is at load before release. Fast P = 6 at 6.01 GHz then divides by 6; typ P = 12
  gives the same figures as from the operating point.
