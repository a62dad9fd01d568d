# bias, lf, obuf: versions that did not work

## bias: start-up kick to vss fought a fixed pull-up
The first start-up had a 2-fin kick from pb to vss, a 4-fin detector on na and a pull-up of three rvt
devices with their gates on pd. The core rang for about 10 ns after pd release (sx swinging 0.3-0.5 V)
and then crawled towards its operating point. Cause: the detector and the fixed pull-up were close
in strength, so the kick stayed half on. Fix: kick from pb to na, and a pull-up whose gates sit on na
(it weakens by two decades once the core runs) against an 8-fin detector; sx now rests at 3-6 mV.

## bias: RC filter on the mirror gate lines stalled start-up
Gate lines filtered to their rails (20 k / 0.5 pF, then 10 k / 0.3 pF) made the core take 40-60 ns
to reach its current: at the low currents of start-up the core cannot charge the filter capacitors
quickly, even with a second kick on the filtered nodes. Shorting them (0.001 pF) brought start-up
back to under 1 ns. Fix: no gate filter in the bias cell; outputs come straight from the core gates.
The receiving cells filter their own gate lines where noise or supply rejection needs it.

## bias: first core resistor read from a start-up still in progress
With Rcore = 4.2 k the 50 ns run printed 9.6 uA, but na was still rising; a 150 ns run gave 21 uA.
Cause: the slow start-up above. Fix: start-up repaired first, then Rcore retuned to 5.8 k (10.0 uA
at typ) with the bench's ton_ns showing the current reached within 1 ns of pd release.

## bias: equal stacked devices made the currents follow vdd
Units of two equal 4-fin lvt devices gave ib a supply sensitivity of about 88 %/V at typ (the core's
mirror and degenerated branch see vdd through channel-length modulation). Fix: self-cascode units,
4-fin lvt on the source side and a wide slvt device on the drain side: 16 %/V with 16 fins, 12 %/V
with 32 fins at typ (32 %/V at slow). Printed by bench bias as ib_kvdd_pct_v and ibp_kvdd_pct_v.

## bias: fixed pull-up lost to the detector's weakness at the fast corner
With the pd-gated four-device rvt pull-up, sx stayed at 0.40 V at the fast corner (-40 C, na only
0.30 V), so the kick never fully turned off. Fix: the na-gated pull-up above.

## lf: a driver held against the preset switch
With the 10 k driver to 0.6 V left on during preset, vctrl sits 14 mV above vpre at the slow corner
(25 uA through about 0.6 k of switch and vpre source). In the loop the charge pump is idle while pre
is high, so the bench now opens the driver (a transmission gate) at pre; hold = 1 still prints the
static case. A 2 x 3 k vpre divider left the C1 node 2.3 mV off after 100 ns at slow: now 2 x 1.8 k.

## benches: a .meas that cannot succeed aborts the run
Measuring the start time with `meas ... when` fails, and prints an error line, when pd is held high.
Fix: the start time is the earliest sample above half current (vecmin over a masked time vector),
printed as -1 when the current never gets there.
