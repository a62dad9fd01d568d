# tilehop: design failures

Each version that did not work, block by block: what failed, its cause, its fix. Kept as they were met,
with the figures of the runs that showed them (schematic, typical corner unless stated).

## Ring


### 1. Ring barely starved (first cut)
Inverter devices (256 N / 384 P fins) were weaker than the starvers, so the inverters, not the starvers, set the
edge current: +36 % summing current gave only +15 % frequency. Fix: inverter devices three times larger
(later 960 N / 1440 P fins); now +50 % current gives about +50 % frequency, and the supply current hardly changes
with the band (the starvers set it).

### 2. V2I stuck at the top of the window
The NMOS pair drove a stacked pmos_lvt diode that needed 0.46 V of Vsg; at vctrl = 0.5 V the vctrl-side input had
no drain headroom and the V2I saturated (+6 % frequency from 0.35 V to 0.5 V). Fix: single pmos_slvt diode and
mirror (Vsg about 0.25 V).

### 3. NMOS pair collapsing at the bottom of the window
An NMOS pair with split tails and a degeneration resistor cannot stay linear at vctrl = 0.2 V: the vctrl-side
source is pushed to 0 V, its tail drops out and the pair's whole output vanishes. Frequency fell 44 % from the
centre to 0.2 V but rose only 10 % to 0.5 V. Fix: a complementary PMOS pair (linear in the lower half), smaller
currents in both pairs so that each is just fully steered at the far end, and a fixed PMOS copy of the tail bias
carrying most of the summing current.

### 4. Over-compensated supply
A gate-at-vss pmos_rvt of 6 fins (135 uA) into the summing node gave Kvdd = +6 GHz/V. With vdd-independent
mirrors and a strongly starved ring the uncompensated ring here is only slightly negative, so the branch was cut
to a stacked 2-fin pmos_rvt (about 23 uA); Kvdd is now near zero.

### 5. Operating point fails at the fast corner
At ff, -40 C the op (and gmin and source stepping) failed: the node between each off band switch and its capacitor
has no DC path except leakage. Fix in the bench: `.option rshunt=1e10` (100 pA at 1 V, far below any bias).

### 6. Too little range at the slow corner
With band 15 at 7.2 GHz (vctrl = 0.5 V) at typ, slow gave only 5.3 GHz: cscale 1.15 on the capacitors plus
slower devices at 0.665 V, 125 C cost 26 %. Fix: lower C0 (fixed capacitor 340 fF to 270 fF, C0 about 10 Cu) so that typ reaches about 8.7 GHz; slow then
clears 6 GHz (6.33 GHz) and fast still reaches below 3 GHz in band 0 (1.85 GHz).

### 7. Band span too small at the slow corner
With the V2I carrying about 40 % of the summing current, the slow corner (window 0.2 to 0.465 V, weaker
devices at 125 C) spanned only 22 % per band, below the 28 % needed. Fix: both pairs given more tail current and
less degeneration (NMOS 14 fins / 1.2 kohm, PMOS 42 fins / 0.6 kohm) and the fixed PMOS copy cut to 40 fins, so
the V2I swing is a larger share of the total; slow now spans 30 % or more, at the cost of a large Kvco at fast.

### 8. Supply ripple through the V2I's reference (design review L3): decoupling withdrawn (open)
Failed: supply_jitter 4.7 / 26.8 / 20.2 ps at typ / slow / fast against 12. Cause: the V2I's reference (vdd/2
from 40 kohm, decoupled 0.5 pF to vdd and 0.5 pF to vss) carried half the ripple at 100 MHz while vctrl sits on
capacitors to vss: -6.6 / -3.4 / -9.9 GHz/V through ref alone (split by path: each group's supply stepped by
+-10 mV and the frequency read 1 ns later), cancelled only at typ by the fixed compensation device. What is left
with the reference fixed all raises the frequency with vdd and is largest at slow (+7.0 / +11.5 / +2.5 GHz/V
with the compensation device removed): the V2I's PMOS output conductance (+4.3 GHz/V at slow) and the starvers,
whose gate lines the stages kick at 6 GHz. Tried: the reference's capacitor to vss, the compensation device
removed, and 4 pF on the summing node and on vbp: 10.8 / 17.3 / 7.9 ps (ring_supply deck, by hand). Withdrawn:
the capacitors made a step of the DAC's current reach the ring's frequency with a time constant of about 2 ns
(4.53 to 5.10 GHz over about 6 ns after ld, ld_freq deck at typ), against 0.27 ns before, and the ring settle for
about 8 ns after its start; that undoes the two-point path (second design review S3) and made the model's
ld-to-frequency measurement and the transistor run's start drift. Also tried without success at slow: wider or
slvt starvers, a larger inverter PMOS, half the fixed capacitance, a replica reference for the PMOS starvers, a
self-cascode on the vbp mirror, double-length V2I PMOS devices. The ring of the first loop is kept; the row
stays pending.

### 10. Supply deck off 6 GHz by up to 5 %
Failed: the supply deck's ring ran at 5.64 GHz at fast and 6.29 at slow. Cause: its control voltage came from the
ring deck's fit, taken with an ideal 20 uA bias and without the decoupling's start-up. Fix: a secant search on the
supply deck's own ring without ripple; the ripple run now lies within 0.2 % of 6 GHz.

## DAC


### Register too slow at the slow corner (first cut)
The first register used 1-fin lvt transmission gates and a 2/3-fin lvt clock buffer. The slave node s fell in
about 15 ps, and ld to 50% of the current step was 36.7 ps at typ and 47.8 ps at slow, too close to the 50 ps
limit. Cause: a weak master inverter driving s through a 1-2 fin TG, and slow ck/ckb edges. Fix: slvt for the
clock buffers (4 fins), the master inverter (2 fins), the slave TG (3 fins) and the output buffers/drivers:
28.8 ps typ, 37.8 ps slow, 22.8 ps fast.

### Down-step measurement read a stale code
The first down-step run gave a negative delay. Cause: the bench's c1 source never fell (a PWL edit did not
land), so the third ld pulse reloaded the same code and the .meas found an unrelated crossing. Fix: c1 falls at
tld + 1 ns (times written as 1e-9); the down step then reads 23.5 ps at typ.

### Trim span compressed (0.52x .. 1.43x instead of 0.5x .. 1.48x)
With single lvt output devices (10 fins) ratioed to a single-device pt diode (64 fins) and 4-fin steering
switches, I_lsb(t)/I_lsb(32) was 0.522 and 1.435 at band 15, 0.542 and 1.349 at band 0; the band ratio was 2.09
against 26/11 = 2.36. Probing the internal currents showed the trim stage itself was right (I_T 0.501x .. 1.482x
once its units were self-cascoded) and the loss was in the output mirror: the pt diode's |Vds| grows with
current (0.26 -> 0.43 V) while the output device's |Vds| is fixed by idac, and the 4-fin switches dropped 90 mV
at 36 uA. Fix: self-cascode (lvt source side, slvt drain side) output units and pt diode, both at half the
current density (20 fins, 128-fin diode), 8-fin switches, and a 40-fin dump diode (24 fins rose to 0.475 V).
Now 0.504x .. 1.472x at band 15 and 0.512x .. 1.426x at band 0 (code 2, typ).

### Dump diode too small
The 24-fin dump diode sat at 0.475 V at band 0, t = 32 (about 470 uA dumped), taking 60 mV of headroom from the
dumped units compared with the idac side. Fix: 40 fins, the same density as the summing-node stand-in.

### Device count too high for the loop runs (706 transistors)
The first cut built every weight from unit cells (2 + 26 band units, 32 + 32 + 63 trim units, 16 pt diode
pairs, each unit a stacked pair plus a switch) and a 44-device decoder: 706 flattened transistors, half of the
PLL, which made every transistor loop run several times slower. Fix (generated by tilehop/gen_dac.py): one
stacked pair of k fins per weight (band 12 fixed + 8/4/2/1, trim 4 + 7 weight-8 cells + 4/2/1), one pt diode
pair, a decoder sharing NOR/NAND terms (th4 = t5), and a 12-device static flop whose slave node drives the idac
switches directly: 214 transistors.

### Dump diode sat 75 mV under the summing node
A 56-fin single lvt dump diode sat at 0.35 V at band 15 while the summing node (the ring's 56-fin stack) sat
at 0.42 V. Cause: sized for the stack's density, but a single device needs about half the fins. Fix: 28 fins
(0.40-0.42 V at codes 0-2, band 13).

### Output units of 24 fins compressed the top of trim at band 0
With 24-fin output pairs on a 150-fin pt diode, I_lsb at band 0, t = 63 was 6 % under I_T * 24/150 (probed
with 0 V meters in the nb and pt diodes: the band and trim stages were within 1.5 %). Cause: at 64 uA a unit
the output pair and its switch have about 0.25 V under idac while the pt diode sits at 0.35 V. Fix: 36-fin
units on a 225-fin diode (same ratio, lower density) and 12-fin switches: 3.5 %, trim span at band 0 from
0.512x..1.426x to 0.515x..1.45x, band ratio 2.156 -> 2.18 (ideal 2.25).

### Clock feedthrough at ld's falling edge
With the slave node driving the idac switch gates directly, the slave TGs of all four bits couple the ck/ckb
edges into the off and on idac switches: a doublet of about +8/-10 uA for a few ps on idac when ld falls
(typ, the old buffered design 0.2 uA), which the old overshoot window read as a 19 % overshoot. Its net charge
is about 0.001 fC (ldfall_q_fc of benches/dac_step.sp, which now measures it apart from the step's own
overshoot). Not fixed: a gi buffer per bit would remove it, and sharpen the slow-corner rise, at 8 more devices.

### Code-2 step spread of 27 % under mismatch (design review L1)
Failed: with DELVTRAND of 15 mV on every device, the code-2 step spread with a sigma of 27 % over 8 seeds and a
weight-8 trim cell was 1-2 LSB off. Cause: every weight and diode was one device pair at gm/Id 20 to 25, and the
specification's mismatch is per device whatever its fins. Fix: unit instances, each with its own source resistor,
and half-LSB trim devices; the step's sigma is now 8 % at typ and 5 % at slow (DAC alone, 8 seeds, run by hand).

### Untrimmed gain 35 % low at the slow corner (design review L2)
Failed: on the 4.5/5.0 GHz pair the untrimmed step was -35 % at slow and +18 % at fast, against a trim reach of
0.50 to 1.48 of mid. Cause: the ring's Hz per ampere follows the devices' drive (at band 12, slow gives 0.57 of
typ: process 1.24, temperature 1.21, supply 1.16, capacitance 1.09), while the DAC followed only the bias current;
the band law and the bias were within 5 %. Fix: the ibp diodes sit over a triode device whose resistance follows
drive (1.62 times at slow, 0.67 at fast) against resistor-degenerated band units: +11.5 / +3.3 / +13.7 %
untrimmed at typ / slow / fast (DAC deck and ring fit, run by hand).

### Output ratio 11 to 15 % low at the slow corner
Failed: the output units delivered 11-15 % less than the pt diode's ratio at slow. Cause: the pt diode sat at
|Vds| = Vsg while the outputs had only about 0.12 V under the summing node. Fix: a drain-side slvt device in each
pt diode device, and 24-fin steering switches.

### Band stage short at the slow corner in low bands
Failed: band 0 at slow came out about 25 % under the band law. Cause: nb sat too high for the band units. Fix:
slvt devices in the NMOS trim stage (+60 mV of headroom). Part of the shortfall remains (110.7 against 147.6 uA at
band 0): the output's headroom at slow is only vdd - v(idac), about 0.2 V, which also caps the upward trim at 1.28
times mid there. The 4.5/5.0 GHz pair is inside the reach; the 3.0/3.5 GHz pairs at slow are not (open).

### Half-LSB trim devices carried 25 % too much
Failed: mid trim read 14 % high. Cause: a 1-fin device at half the current with twice the resistor is not half a
unit. Fix: 2-fin LSB devices and 1-fin halves, so that nfin times R is the same in every device of a mirror; a
test of the generator now checks that product.

## Mismatch (the gain_error rows)

### Gain error 41 to 71 % after trim: the bias cell under mismatch
Failed: the mismatch loop (8 seeds, delvtrand of 15 mV sigma on every device of a flattened copy of the bias cell,
DAC and ring; tilehop.mismatch run by hand at typ, slow and fast, 2026-12-20) gave gain_err_pct 70.8 / 40.8 /
65.7 %, with trims at 0 or 63 in most seeds. Cause: the constant-gm core's current rests on dVgs = n Ut ln 4, about
45 mV, against 15 mV per device, and every core and output device was one instance: ibp spread 0.53 to 32.7 uA and
ib 2.0 to 55 uA over the seeds (about 10 and 20 uA nominal), beyond any trim. With the bias cell left without
mismatch, 7 of 8 seeds at slow trimmed to within 1.3 %. Fix: not made yet (open); see the bias cell's entry.

### Gain error of one seed with a nominal bias: the ring's starving mirrors
Failed: at slow with the bias cell left without mismatch, seed 5 stayed at -42 % after trim (-57 % raw): its
ring's gain per ampere between the pair was 2.96 GHz/mA against 6.0 nominal. Cause (suspected, not yet checked
device by device): the ring's summing and starving mirrors (NSUM, NMP, NPB and the starvers) are single devices, so
their ratios spread by tens of percent under 15 mV per device. Fix: not made yet (open).

### Trim step of 4.2 to 4.6 % at the 7 to 8 carry
Failed: in seeds with a normal bias cell, the worst adjacent trim step was 4.2-4.6 % of the gain, at the carry
from the binary 4/2/1 pairs into a weight-8 cell (review R9), above the 3.1 % step at trim 0. After the search's
+-2 check the error left in those seeds was 1.3 % or less. Fix: none needed for the row; a finer split of the
binary bits would shrink the step.

## Prescaler and counter


### Bench: deck parameters not visible in the .control block
- What failed: the first counter bench stopped with "TSTOP is invalid" and "&tstop: no such variable".
- Cause: `.param` values are not vectors inside `.control`, so `tran 1p $&tstop` had nothing to expand.
- Fix: each value the control block needs is exported with `.csparam` (tstop, tin, t_rel, ...).

### Bench: a control vector named like a circuit node
- What failed: every `meas ... when v(in)=$&vh` failed with "Cannot evaluate".
- Cause: the supply was exported as `.csparam vdd`, but after `tran` the name `vdd` is the node-voltage
  vector, so `vh = vdd/2` became a whole waveform instead of a number.
- Fix: the supply is exported as `vsup`; threshold `vh = vsup/2`.

### Bench: prescaler edge count with indexed node vectors
- What failed: `v(in)[i0,i1] gt vh` was rejected, then the linearized plot lost the control vectors.
- Cause: ngspice does not index an expression like `v(in)` directly, and `linearize` switches to a new
  plot that does not hold vectors made in the transient plot.
- Fix: copy the node vectors first (`let vin = v(in)`), index the copies, and count edges on the raw
  (non-uniform) time points, which needs no linearize; supply current from `meas avg`.

### Bench: counter runs too long
- What failed: a counter run with four output periods at P = 12 took about 200 s on one core.
- Cause: 20 ns of transient at a 1 ps step with the BSIM-CMG models.
- Fix: the deck stops after the first edge plus two periods of the counted ratio (3 P + 2.5 input
  periods after release), about 70 to 130 s a run.

### Bench: slow-corner counter run stopped at a clock edge
- What failed: benches/counter.sp at slow, fin = 4.000 GHz, P = 12 stopped at 7.875 ns with
  "Timestep too small" (the same time with a shifted pre release).
- Cause: a simulator time-step collapse at one breakpoint of the PULSE clock (7.875 ns is exactly
  the start of a clock edge), not a fault of the counter: P = 6 at the same frequency ran.
- Fix: run at 4.01 GHz (P = 12 divides correctly there, and P = 6 at 5.01 GHz).

### Bench: fast-corner counter operating point
- What failed: benches/counter.sp at fast (-40 C), fin = 6.01 GHz, P = 6: the initial operating point
  did not converge ("trouble with node in").
- Cause: the DC solution of the bistable static flip-flops (clocked keepers) at -40 C.
- Fix: both counter decks start the transient from zero node voltages (`uic`); pre is held for t_rel,
  so the counter is at load before release. Fast P = 6 at 6.01 GHz then divides by 6; typ P = 12
  gives the same figures as from the operating point.

## PFD and charge pump


### CP replica amplifier with a plain complementary five-transistor output
The first replica amplifier was two five-transistor halves (NMOS pair, PMOS pair) with their outputs tied.
At vctrl = 0.5 V only the NMOS half was alive, and its output cannot fall below its own tail node (about
0.28 V), while the UP gate vbp had to reach about 0.18 V. The replica node x stayed 70 mV below vctrl and
UP fell 16 % below DN at the window top. Fix: cp_rep, whose NMOS half mirrors both pair currents to the
output (output swings to near vss); mismatch came down to 2 % at the top.

### CP dump buffer with 10 uA tails
With one source steered to vctrl and the other still dumping, the dump node must absorb a whole 60 uA.
A buffer of 10 uA tails could not: in the static bench the dump node fell to 0.05 V (UP on) or rose to
the rail (DN on), which would have meant charge sharing after every long pulse. Fix: cp_buf with 80 uA
tails (tail devices 16 fins), each half able to carry the full source current.

### PFD reset delay of two extra inverters
Two minimum inverters between NAND(UP, DN) and the reset NAND gave a both-high time of 43 ps at typ and
59 ps at slow, at the 60 ps limit. The element's own loop is already several times longer than the
4-5 ps turn-on of the CP switches. Fix: the delay inverters were removed (43 ps at slow, 30 ps at typ).

### CP clamp reference at vdd - 0.12 V, 16-fin sink
With vlim = vdd - 10 uA x 12 kohm the clamp settled at vdd - 0.08 V, 35-70 mV above vlim. The sink's
gate cannot fall below the comparator's tail node (about vctrl - 0.3 V), and 16 pmos_lvt fins at that
|Vgs| carry only about 40 uA, less than the UP current. Fix: 32 fins and 16 kohm (vlim = vdd - 0.16 V);
the clamp sits at vdd - 0.12 V at typ.

### CP UP source out of headroom at the slow corner
With 2-fin PMOS units and 6-fin UP switches, at slow (0.665 V, window top 0.465 V) the replica loop
drove vbp down to 0.03 V and still could not reach 10 uA: UP fell 21 % below DN at the window top.
Fix: UP and replica PMOS units 4 fins, UP switches 12 fins (replica switch 2 fins); mismatch 2.8 % at
slow, then 0.7 % after the NMOS side got the same treatment (4-fin units, 12-fin switches), which also
lifted DN at vctrl = 0.2 V from 52.7 to 56.7 uA at typ.

### PFD bench: time step stalled with ref and fb edges 0.75 ps apart
At dt_ps = -0.75 the two PULSE breakpoints fell 0.75 ps apart and ngspice stopped with "timestep too
small" (an artefact of the sources, not of the circuit). Fix: `.option minbreak=0.2p` in the bench.

### CP replica following the fast vctrl ripple
With the replica amplifier comparing x directly with vctrl, a 500 ps UP pulse into the bench's 1 kohm
raised vctrl by 90 mV; to drag x (and its 1 pF Miller capacitor) after it the loop pulled vbp 50 mV
down and UP delivered 89 uA, 44.6 fC instead of 30 fC. Fix: the replica's reference is vctrl through a
100 kohm / 200 fF low-pass (20 ns); the same pulse now gives 29.7 fC.

### CP "oscillating at 18 GHz" in a settling run: the divider model, not the CP
A settling run showed xcp.sn swinging 0.19-0.31 V with a 54 ps period and the solver at 0.7 ps steps. The
run's behavioural ring read f = f0 + k1 (vctrl - v0) + ki idac with ki = 1.1e16 Hz/A and the DAC's whole
40.6 uA, not its change: f = 453 GHz, so fb toggled every 53 ps and the PFD fired DN at 18.9 GHz; the CP
followed each pulse. benches/cp_loop.sp (real bias, PFD, filter, 250 MHz clocks) shows every CP node settled
within 0.5 ns of a pulse and 25 steps/ns between clock edges; with pfb=53p it repeats the symptom. No CP change.

### CP clamp reference vdd - 16 kohm x bias current, with the real bias at slow
cp_loop at slow with vctrl at 0.45 V delivered no net charge: the real bias cell gives 12 uA at slow and
rscale is 1.15, so vlim fell to 0.44 V and the clamp sank 9.5 uA at 0.45 V and 23 uA at 0.46 V, inside the
window (top 0.465 V). benches/cp.sp's ideal 10 uA hid it. Fix: vlim from a 16k/54k divider (0.771 vdd);
sink below 1 nA at 0.47 V at slow with the real bias, clamp vdd - 0.115 V at all three corners.

## Bias, loop filter and output buffer


### bias: start-up kick to vss fought a fixed pull-up
The first start-up had a 2-fin kick from pb to vss, a 4-fin detector on na and a pull-up of three rvt
devices with their gates on pd. The core rang for about 10 ns after pd release (sx swinging 0.3-0.5 V)
and then crawled towards its operating point. Cause: the detector and the fixed pull-up were close
in strength, so the kick stayed half on. Fix: kick from pb to na, and a pull-up whose gates sit on na
(it weakens by two decades once the core runs) against an 8-fin detector; sx now rests at 3-6 mV.

### bias: RC filter on the mirror gate lines stalled start-up
Gate lines filtered to their rails (20 k / 0.5 pF, then 10 k / 0.3 pF) made the core take 40-60 ns
to reach its current: at the low currents of start-up the core cannot charge the filter capacitors
quickly, even with a second kick on the filtered nodes. Shorting them (0.001 pF) brought start-up
back to under 1 ns. Fix: no gate filter in the bias cell; outputs come straight from the core gates.
The receiving cells filter their own gate lines where noise or supply rejection needs it.

### bias: first core resistor read from a start-up still in progress
With Rcore = 4.2 k the 50 ns run printed 9.6 uA, but na was still rising; a 150 ns run gave 21 uA.
Cause: the slow start-up above. Fix: start-up repaired first, then Rcore retuned to 5.8 k (10.0 uA
at typ) with the bench's ton_ns showing the current reached within 1 ns of pd release.

### bias: equal stacked devices made the currents follow vdd
Units of two equal 4-fin lvt devices gave ib a supply sensitivity of about 88 %/V at typ (the core's
mirror and degenerated branch see vdd through channel-length modulation). Fix: self-cascode units,
4-fin lvt on the source side and a wide slvt device on the drain side: 16 %/V with 16 fins, 12 %/V
with 32 fins at typ (32 %/V at slow). Printed by bench bias as ib_kvdd_pct_v and ibp_kvdd_pct_v.

### bias: fixed pull-up lost to the detector's weakness at the fast corner
With the pd-gated four-device rvt pull-up, sx stayed at 0.40 V at the fast corner (-40 C, na only
0.30 V), so the kick never fully turned off. Fix: the na-gated pull-up above.

### bias: currents spread tens of percent under mismatch (open)
Failed: over 8 seeds of 15 mV per device, ibp spread 0.53 to 32.7 uA and ib 2.0 to 55 uA (about 10 and 20 uA
nominal). Cause: the constant-gm core's current rests on dVgs = n Ut ln 4, about 45 mV, against 15 mV per device,
and every unit is one instance at gm/Id 15 to 20. Tried (by hand, 2026-12-20, benches/bias.sp over 8 seeds): a
core whose current rests on one unit's Vgs (about 0.29 V) across 28.1 kohm, each 10 uA unit made of 4 legs of two
stacked 1-fin slvt devices under a 128-fin slvt device (75 devices against 34): sigma 9 to 20 % over the seeds
(worst ibp -24 / +38 %), start-up and power-down as before, supply sensitivity halved. Not adopted: its currents
follow 1/R over the corners (slow -16 %, fast +20 % of typ, against +20 % and -9 % of the constant-gm cell), and
the DAC's corner tracking, the charge pump's current and the ring's range at slow were all set with the
constant-gm cell. Next: adopt it with those retuned, or keep the constant-gm law with more legs in its mirrors.
Fixed in the cell of two cores (entry below).

### bias: the mismatch spread and the temperature slope, fixed by two cores of unit devices
The entry above (open) and review findings L8 and L11 are answered by the cell of tilehop/gen_bias.py (commit
87abfef, 2026-12-22): a Vgs-over-R core (32 rvt reference units, about 0.30 V) and a constant-gm core (32 + 32 units,
density ratio 16 by fins) summed in pairs of 1-fin degenerated units (150 mV) at every output. Bench bias (signoff
sim, typ / slow / fast): sigma over seeds 1..8 at most 2.8 / 2.6 / 2.9 %, worst seed 4.5 / 4.3 / 4.7 %, ib over -40
to 125 C 0.76 / 1.00 / 0.69 %. The failures met on the way follow.

### bias: ibp's spread over the seeds 4.5 % with a 16-unit summing diode
Failed: with ibp as 16 NMOS units of a 16-unit summing diode fed by 8 pairs, ibp's sigma over seeds 1..8 was 4.46 %
at typ (bench bias by hand, 2026-12-22) against 4 %, ib's 2.8 %. Cause: ibp passes two ratios (the feed against the
cores' PMOS units, then the diode against the output) where ib passes one, each of units spreading about 8 %. Fix:
the feed doubled to 16 pairs and the diode to 32 units (2.3 %), later 64 units of 0.3125 uA and an output of 32
units, with the constant-gm pair at 32 + 32 units (ibp 2.7 / 2.4 / 2.9 %). A split of the spread by group (seeds
1..8, typ, offsets kept in one group at a time) gave the pair 2.2 %, the falling core 1.5 %, the output 2.4 %, the
feed 1.6 % and the diode 0.9 % of ibp before that change.

### bias: a start-up that crawled for 20 ns at the slow corner
Failed: at slow the first cell's falling core took about 19 ns to reach its current from the supply ramp (vr
wandering 0.11 to 0.15 V while d1 rose about 13 mV/ns), so the 20 ns runs of bench bias read unsettled seeds (5.6 %
spread at slow). Cause: 0.5 pF of loop compensation at d1, charged by a kick device whose current the reference units
took back as vr rose. Fix: 0.1 pF (the loop settles without ringing at every corner: vr's peak-to-peak under a
microvolt after start-up), a start-up that drives pc (next entry), 30 ns runs, and the bench prints each run's
settling time (within 2 % of its final value: 5.5 to 12 ns after the ramp's start) and ib's ripple.

### bias: two detector-and-kick start-ups left the operating point unfound
Failed: benches/bias.sp at slow process, -40 C and 0.665 V stopped with "Transient op failed" (its copies on steady
supplies at vdd +- 10 mV need an operating point: Newton, gmin and source stepping all failed at 0.655 V), and an
.op sweep over temperature failed at ss, -40 C. Cause: each core had the old cell's start-up (a detector whose
pull-up weakens as the core runs, switching a kick device); with both networks the operating point was found or not
by the kick's flavour and fins alone (found at 26 or 27 of 27 supply, process and temperature points as the kick
went from rvt to lvt or slvt and from 2 to 8 fins, with no pattern to trust). Tried: a 10 Mohm resistor into d1 (found everywhere, but the
core took over 50 ns to start: d1 rose 2.5 mV/ns). Fix: resistor start-ups without a detector: the falling core by
300 kohm from the pc diode to vss (gated by pd; once the core runs the loop sets pc, so the resistor only takes a
share of the amplifier's current and costs the core's current nothing), the rising core by 2 Mohm from vdd into na
(0.2 uA, 0.4 % of its current). The operating point is found at 27 of 27 points (typ, slow, fast, both crossings,
ss at 125 C and 0.665 V, tt at -40 and 125 C, ff at -40 C and 0.665 V, each at vdd and +- 10 mV), and benches/bias.sp
starts at every corner and crossing from the ramp and after pd.

### bias: a lvt detector that never let the kick go at the fast corner
Failed: in the first cell of two cores the constant-gm core's detector (8 lvt fins, gate na) held sx at 0.41 to 0.53 V
at fast (na only 0.24 V), so the kick stayed half on. Fix at the time: a slvt detector (sx 3 to 25 mV); the detector
was later removed with the kick (entry above).

### bias: the output currents of a 0 V meter after a power-down
Seen, not a circuit fault: in a start-up deck with pd pulsed, the current through the 0 V meter of ib read 23.2 uA
before the pulse and 19.9 uA after it with every node voltage the same to 0.01 mV (fast, 2026-12-22). Cause: trap
integration's point-to-point ringing in the capacitive current through the meter, which does not decay; its mean is
right. The bias bench and benches/bias.sp average the meters' currents over 2 and 5 ns (the averages agree with .op
within 0.1 %); a single sample of a meter's current is not read.

### lf: a driver held against the preset switch
With the 10 k driver to 0.6 V left on during preset, vctrl sits 14 mV above vpre at the slow corner
(25 uA through about 0.6 k of switch and vpre source). In the loop the charge pump is idle while pre
is high, so the bench now opens the driver (a transmission gate) at pre; hold = 1 still prints the
static case. A 2 x 3 k vpre divider left the C1 node 2.3 mV off after 100 ns at slow: now 2 x 1.8 k.

### benches: a .meas that cannot succeed aborts the run
Measuring the start time with `meas ... when` fails, and prints an error line, when pd is held high.
Fix: the start time is the earliest sample above half current (vecmin over a masked time vector),
printed as -1 when the current never gets there.

## The loop


### Settling run stopped with "Timestep too small"
What failed: the settling run (transistor bias, PFD, charge pump, filter and DAC) stopped at the first PFD event
with "Timestep too small; trouble with node ref" whenever the largest step was 10 ps or more; with 1 ps it ran,
but far too slowly. Cause: two things. The PFD's hold latch came out of the operating point at its metastable
point (both nodes at 0.34 V) and resolved during the run; and with ngspice's default charge tolerance
(chgtol = 1e-14 C) the step control cannot see the charge of a 0.15 fF node, so it took large steps through the
latches' regenerative edges and landed on states that Newton could not leave. Fix: the benches start the latch
from a defined state (.ic), and the sign-off's simulator options carry chgtol = 1e-18.

### Settling run forced to 0.7 ps steps everywhere
What failed: 10 ns of a settling run typed in by hand took 400 s, one time point every 0.74 ps from the first PFD
pulse on, and the charge pump's nodes swung at 18 GHz. Cause: the ring's gain at the summing node was typed as
1.1e16 Hz/A, a thousand times too large (11 GHz/mA is 1.1e13 Hz/A), so the phase integrator ran at 450 GHz and fb
toggled every 53 ps; the charge pump only followed the PFD. Fix: the loop bench takes every fitted figure from the
ring bench at the same corner, never by hand; the charge pump's own loop bench (cp_loop) shows every node settled
within 0.5 ns of a pulse and 40 ps steps between reference edges.

### The DAC's size set the loop's run time
What failed: the DAC had about 700 transistors, half of the whole PLL, and every transistor run evaluates each
device at every time step. Cause: every trim unit was its own pair of 1-fin devices (32 fixed and 7 x 8
thermometer units). Fix: identical weight-8 trim cells, each one device pair, and the fixed 32 units as four of
them; the output units stay 15 identical cells.

### Loop filter sized for the planned gain
What failed: the filter was first sized for the planned ring gain of about 5 GHz/V (R1 5 kohm, C1 13 pF,
C2 0.8 pF). The ring bench measured about 14 GHz/V near 6 GHz at typ, which would put the crossover near 28 MHz.
Fix: resized by tilehop/loopfilter.py for 10 MHz at 60 uA and 14 GHz/V: R1 1.9 kohm, C1 33 pF, C2 2.2 pF; the
behavioural loop (benches/loop_behav.sp) overshoots 17 % on a phase step, as a 62 degree margin should.

### Settling run needs steps of 5 ps or less
What failed: with the charge tolerance fixed, the settling run still stopped with "Timestep too small" within the
first reference cycles whenever its largest step was 10, 20 or 40 ps (trap or gear), at times that moved with
unrelated parts of the netlist; the PFD alone ran with 40 ps. Cause: not found; the kit's models (BSIM-CMG through
OSDI, without device-level voltage limiting) are known to need small steps (about 1 ps) in this kit. Fix: the
settling run's largest step is 5 ps, which ran every case tried; it costs about 2 s of run time per ns of loop time,
so the settling and hop runs are 300 and 330 ns long.

### Transistor run: a cycle short over the ten-cycle window
What failed: the first transistor run at typ counted 239 output cycles over ten reference cycles, not 240
(transistor_count_typ missed). Cause: the counter's release time alone set the preset offset, and it came out at
-124 ps, 0.74 of an output cycle; the loop removed 90 % of it inside the window, so the output really ran 0.67
cycle short there, and the edge count fell to 239. Fix: a short run without reference edges first finds the
counter's first edge (the runs are deterministic), and the run proper puts the first reference edge 60 ps before
it; the count is the output's phase difference across the window, interpolated between edges and rounded.

### Settling run too short at the slow corner
What failed: 300 ns from the preset left the slow corner 599 ppm and the fast corner 30 ppm from 6 GHz over the
last 20 reference cycles (typ: 0.1 ppm). Cause: at slow the ring's gain near 6 GHz is 6.4 GHz/V against 10.9 at
typ, so the loop is slower and the preset at vpre starts 4.8 % low; the frequency overshoots 1.1 % and comes back
in a tail that is still 73 ppm off over the last 20 cycles of a 480 ns run (fast: 0.2 ppm at 480 ns). The tail
was taken for a pole at about 250 ns (design review L6); written out at slow, no bias, replica or DAC line moves
slowly: it is the loop's own second-order ringing (damping near 0.7, natural frequency near 2.8 MHz at Kvco
4.6 GHz/V), whose 80 ns means at 320 and 480 ns straddled a zero crossing and an undershoot. Fix: a 480 ns
settling run (slow 4.3 ppm, typ 0.69 ppm, run by hand), with the transistor run now beside it instead of after it.

### Hop run stopped the whole loop bench at the slow corner
What failed: at slow the hop had not settled to 200 ppm by the end of the hop run, measure raised "never
settles", and the bench exited without any of its figures. Cause: a figure without a row was allowed to fail the
bench. Fix: the hop's settling time is printed only when it settles within the run, with hop_settled = 0 or 1.

### Transistor run cannot start at the fast corner
What failed: at the fast corner (ff, 0.735 V, -40 C) ngspice finds no operating point for the whole analog top,
with or without the initial conditions ("Transient op failed, timestep too small"): with .ic on the latches, with
gmin = 1e-10, with gear, with more gmin and source steps, with .nodeset in place of .ic, all failed. Starting from
uic instead runs, but the ring's V2I bias filter (100 kohm, 2 pF) then starts from 0 V and the ring ran at
1.25 GHz for the whole run at typ. Cause (design review L5): the counter's seven static flip-flops had no initial
condition; with the clock still they are bistable latches solved from a zero guess, and only source stepping
carried the whole top, which failed at fast. Fix: .ic on every counter flip-flop at its held state (load value P);
source stepping then completes at every corner.

### Transistor run pulled in at the slow corner
What failed: at slow the count was 3 cycles over and the 50 ps offset grew to -490 ps. Cause: the run started at
the settling run's lock voltage, taken from a ring fit made with an ideal 20 uA bias; the transistor top ran 1.2 to
1.4 % above it there. Fix: the start voltage is solved on the transistor top itself (open-loop runs, secant steps
to 20 ppm of N fref), and the run's figures are refused unless its open-loop stretch lies within 50 ppm.

### Transistor run's start drifted
What failed: the open-loop runs drifted after their start. Cause: a 100 ps pre pulse at the start pulled vctrl
0.7 mV toward vpre, which then crept back. Fix: no pre pulse in the transistor and open-loop runs (pre0 = 0).

### Divider margin read a right division as wrong
What failed: the divider's margin (review R6) at typ fell from 25 to 5 % after the DAC was rebuilt, and stayed at
5 % at fast. Cause: the counter deck's output period is measured between interpolated crossings and printed as
6.00001 input cycles for a right division by 6 (typ, 6.80 GHz, bench divider run by hand 2026-12-21); the margin
compared it with 6 for equality. Fix: a division counts as right within 0.01 input cycle (a wrong one is off by a
whole cycle); the same run then gives 25 % at typ. The margin is now bench divider's, short, so that a prescaler
fault can aim at it.

### The warm tile stayed in READY with its trim at an end
What failed: the logic bench's warm-tile case (model, typ parameters, 2026-12-21): ramped to the hot end that
bench warmtile measures (the ring 1.40 times faster at fixed vctrl, the DAC's step 2.3 times larger in the band
held from start-up), background trim ran down to 0 and set trim_end, and the tile stayed in READY with a gain error
of +22.3 %, never losing lock. Cause: start-up left READY only on loss of lock; trim_end was a status bit. Fix:
trim_end in READY returns start-up to band search, which calibrates again at the present temperature (READY
again about 7,600 reference cycles later, gain error -1.6 %). The circuit's cause, the bias cell's current rising
with absolute temperature, is open (pending rows warm_vctrl and warm_gain).

### A prescaler deck that never started read as "does not divide"
What failed: for several trial sizings of the prescaler (its feedback resistor at 12 or 20 kohm, other pull-up
sizes) the presc deck's starting point failed ("Transient solution failed", no data rows), yet its control block
ran on, printed div_ok = 0 and "deck finished" (runs for the third fault, 2026-12-21). Cause: the runner took a run
as failed only on error lines, an abort or a missing "deck finished". Fix: "Transient solution failed" and a
transient with no data rows are failed runs; the divider bench then fails instead of reading a margin. No run of
the sign-off's benches on this commit's circuits printed either line.

### A bias cell flat over temperature held vctrl but not the two-point gain (attempt, not adopted)
What failed: a bias cell of two cores (ib a quarter from the constant-gm core and three quarters from a Vgs-over-R
core; ibp from the Vgs-over-R core; a copy in a run folder, schematic, bench warmtile, 2026-12-21) met warm_vctrl at
every corner (+82 / +53 / +125 mV) but left the held gain error at 6.7 / 7.9 / 4.4 % against 3 %. Cause: ibp times
the DAC reference's triode device still raises the code-2 step by 12 to 19 % from -40 to 125 C while the ring's Hz
per ampere needs anywhere from +7 to +20 % by corner and band: one slope on ibp cannot match every band; and the
Vgs-over-R core ran short of headroom at slow and cold and at fast and hot (ib's supply sensitivity 29 %/V there).
Fix: not made yet (pending rows warm_vctrl and warm_gain, attempt 1): headroom for that core, then ibp's slope set
against the ring's, or background trim left to follow the drift.

### The random-jitter estimate missed at typ and fast
What failed: row random_jitter, 4.34 / 3.65 / 5.18 ps at typ / slow / fast against 4 ps (estimate from the impulse
sensitivity function and .noise, tilehop.rj, 2026-12-21). Cause: the starving path is 95 to 97 % of the variance:
the thermal noise of the V2I's 100 kohm gate-filter resistors (poles at 0.8 MHz) and of its 40 kohm vdd/2 divider
(pole at 8 MHz, inside the band), and the bias cell. Fix: pending (those poles well below 1 MHz, the reference
decoupled more, keeping the supply-ripple ratio of design review L3). Made: Rf and Rfp 100 -> 20 kohm on Cf and Cfp
2 -> 10 pF (the same 0.8 MHz pole and 0.2 us, a fifth of the resistors' noise power in the band), Cr1 = Cr2
0.5 -> 5 pF (the divider's pole from 8 to 0.8 MHz, ref at vdd/2 at every frequency); by hand (python3 -m tilehop.rj,
a copy of the ring, 2026-12-21 10:27-10:40 UTC): 3.07 / 2.87 / 3.43 ps, met at every corner; supply_jitter,
the DAC's step into the ring and the range unchanged within 0.6 %; the bias settles to 0.1 % of frequency in 2.17
against 2.00 us at typ (within 0.3 % by band search's first count either way); 25 pF more capacitance.

### The supply-noise budget missed at 10 MHz
What failed: with 5 mV of ripple at 10 MHz the output's closed-loop TIE is 50.5 / 281 / 149 ps (make
supply-budget, schematic ring with the model's loop, 2026-12-21). Cause: the ring's supply gain (up to 8.5 GHz/V at
slow) and a loop crossover of 4.5 to 9.4 MHz: the loop's error transfer is about 1 at 10 MHz and peaks near its
crossover, so the loop takes nothing back there. Fix: pending (supply rejection at the ring, with supply_jitter's
attempts); the loop bandwidth is not the lever.

### The flow ran past its sign-off time at the lowest priority
What failed: bench flow in a sign-off run of 2026-12-21 (commit 0318c10, stopped by hand after 35 minutes): the
sign-off's 30-minute bound ended the flow during global routing. Cause: flow/run.sh ran the flow at nice 10, the
block benches' priority, and beside the loop bench's chains (at normal priority) and some twenty short runs it got
little of the machine. Fix: the flow at nice 5 (between the chains and the short runs) with a 60-minute bound.

### The sign-off's time: a faster matrix solver could not start the top
What failed: ngspice's KLU solver (`.option klu`), tried by hand on a copy of an open-loop run of the transistor
top (typ, 2026-12-21) as a way to cut the sign-off's CPU time, found no operating point: gmin and source stepping
failed and the transient's own operating point stopped with "timestep too small" (the default solver, Sparse 1.3,
starts the same deck). On the ring deck alone it ran 10 % faster and moved the printed figures in their fifth
digit. Cause: not looked into further (the kit notes already record that KLU breaks .noise). Fix: none; the
decks keep the default solver, and the sign-off's time was cut where the runs themselves repeat or are not needed
(doc/signoff.md, where the sign-off's CPU goes).

## The current-fed ring (the third attempt at supply_jitter)

The ring's stages between vss and a virtual rail fed by a self-cascoded PMOS copy of the summing node (cells/ring.sp,
doc/supply.md); what failed on the way, by hand, 2026-12-21, schematic.

### The rail source out of saturation at slow with lvt stages
What failed: with lvt inverters (1440 P / 960 N fins) the rail settled at 0.42 V at 6 GHz at slow (0.665 V, 125 C),
leaving the rail source's drain-side device 0.10 V: its output conductance gave the ring +3.7 GHz/V of supply gain
through the summing mirror and 3.1 GHz/V in all (supply split at slow), 9.6 ps of supply jitter (row limit 12).
Cause: the stages' threshold sets the rail, and the cascode needs the rest of the supply. Fix: slvt inverters of the
same fins: the rail sits about 50 mV lower for the same current, the split's sum at slow fell to 0.25 GHz/V and the
supply jitter to 5.4 ps.

### The restoring inverters did not switch on a low rail
What failed: at fast, band 15, vctrl 0.20 V the rail fell to 0.29 V and the stage nodes swung 0 to 0.305 V, but the
restoring inverter on vdd (3 fins lvt PMOS, 12 fins lvt NMOS) swung only 0.49 to 0.74 V: osc stayed low and the ring
deck stopped (no edges). Cause: at -40 C and 0.735 V the PMOS, with 0.43 V of Vsg at the input's high level, beat
the NMOS at 0.305 V of Vgs. Fix: 2 fins rvt PMOS against 12 fins slvt NMOS: threshold about 0.2 V; osc rail to rail
at every band end, corner and the two crossings at 0.665 V (rail 0.27 to 0.41 V).

### The ring's kick aborted the deck at its first time point
What failed: the ring deck at typ, band 11, vctrl 0.275 V stopped with "timestep too small; initial timepoint"
(and once the supply-split deck at typ with every supply stepped). Cause: the decks started the ring with n2 held at
vdd, 0.4 V above the rail: the stage's PMOS conducted backwards into the rail at the first step. Then, with n1 held
at 0 V alone, the transistor top found no operating point at typ at one of its three start voltages (0.334 V; Newton,
gmin and source stepping all failed): the held node shorted the stage that drives it and took the whole rail
current. Fix: every deck holds n1 at 0.15 vdd alone at the start, below the stages' switching point but without
shorting its driver; the other stage nodes start where the operating point puts them (the same top then started
at its three voltages, the ring deck's frequencies moved by under 0.1 %).

### Operating points that only a transient finds
What failed: the mismatch bench's ring deck at fast, seed 1, band 0 (the bias cell drawn with mismatch), and the
transistor top's open-loop start runs at fast (vctrl 0.3905 and 0.3945 V, CI run of commit 561b28d) found no
operating point by Newton, gmin or source stepping; ngspice 45 then looks for one by a transient of its own
(optran). With that fallback the top at fast "finished successfully" in a state its initial conditions never asked
for (vctrl at 0.03 to 0.10 V, no output edge: by hand, 2026-12-22), so a figure could be taken from a wrong start
without any error. A kick at 0.3 vdd (near the stages' switching point) let the top at fast find its point, but
then the top at typ (vctrl 0.3438 V) found none and the random-jitter estimate at slow read an impulse sensitivity
function of 116 rms (CI run of commit 2d9b605). Cause: the held node fights the stage that drives it; which kick
the solver accepts changes from deck to deck. Fix: a run whose operating point needed the transient fallback is
refused (tilehop.spice), the ring decks keep the kick at 0.15 vdd (every ring deck of the CI run of 561b28d found
its point without the fallback), and the transistor top's start runs try 0.25 vdd where 0.15 finds no point (by
hand: the two tops above then converge by source stepping), the transistor run taking its start run's kick.

### The transistor top found no operating point at the slow-cold crossing
What failed: bench loop at slow process, -40 C, 0.665 V, R and C +15 % (commit 7f34ba3): the start solve's open-loop
run at vctrl 0.370 V stopped at every kick tried with "timestep too small; initial timepoint: trouble with node pre",
so the transistor run's count, correction, spur and power were not made there. The line is the end of ngspice's own
transient search (optran), which runs after Newton, gmin stepping and source stepping have all failed; the log's last
node voltages were NaN on every node. Cause: the top's operating point is solved from a zero guess with regenerative
loops at or against their metastable points (the ring with n1 held against the stage that drives it, the prescaler's
TSPC loop with its clock at mid-rail), and whether Newton reaches it is chance. At that crossing it failed with each
kick from 0.15 to 0.3 vdd, with no ring node held, at -30 C, and with the supply at 0.3, 0.5 or 0.6 V, while the same
top with its supply at 0 V converged by Newton alone. Taking blocks or groups of .ic out showed no culprit: the top
without its ring failed too, yet the top with the counter's .ic alone, or with the ring's three stage nodes held at a
ring run's values, converged (operating points of copies of the failing deck, by hand, 2026-12-23). Fix: the top no
longer solves a ring or a divider at its operating point. A ring run at the start voltage (benches/ring_state.sp: the
ring with the bias cell's ib and the DAC's current, started by a ramp of its own supply, 2.5 ns, about 1.3 CPU-
seconds) gives every stage, restoring, rail and band-switch node and osc at an instant with osc high; the top holds
them there for its operating point with the prescaler in the state that osc high gives it, and runs from there
(tilehop.transistor, ring_state). The kick and its retries are gone. The crossing's transistor run then started and
gave its figures: count error 0, correction 111.5 %, spur -56.3 dBc, power 4.52 mW (commit 1674bc8, 2026-12-23; the
transistor run's start, section "Runs").

### Seeds of the mismatch loop that the ring curve cannot measure
What failed: the mismatch loop (rows gain_error, gain_error_untrimmed) measured 6 of 8 seeds at typ, 8 at slow and
3 at fast (by hand, 2026-12-21): at typ seed 2's band 0 runs at 4.52 GHz with no DAC current at the window's bottom,
above the pair's 4.5 GHz; seed 5's ring stops below 56 uA of DAC current at vctrl 0.20 V (its rail current too low
to switch the stages); at fast four seeds fail alike. Cause: the bias cell's mismatch (its currents spread 0.05 to
3 times over the seeds, review L8) moves the ring's fixed current, six copies of ib, and so its whole band plan; the
first ring took a negative current at its summing node, which stood for a lower vctrl, so its curve reached such
seeds. Fix: none in this ring (the bias cell of units is the next work); the bench says which seeds it could not
measure, and the rows are not printed where a seed is missing, so they fail as not measured (signoff/pending).

### The mismatch bench asked the DAC's input for negative current
What failed: bench twopoint at typ stopped: "ring curve: current 49.5/-14.2 uA outside the plateaus". Cause: the
ring curve was taken at the window centre with the DAC's current added; in the first ring the V2I's 370 uA flowed
through the same diode, so a current below the DAC's own stood for a lower vctrl, but the current-fed ring's DAC diode
carries the DAC's current alone, and the down hop at trim 63 needs less than none there. Fix: the curve is taken
120 mV below the window centre (tilehop.mismatch.CURVE_BELOW: 20 to 30 % slower), where both channels and both
hops at every trim lie at positive currents, and no range asks for less than 0 A.

### The mismatch bench's band search misplaced the band
What failed: bench twopoint at typ chose band 11 for 4.5 GHz where band 9 holds it (4.49 GHz at the centre). Cause:
the search measured 0.56 ns of a 0.8 ns plateau, and the 4.85 GHz ring of band 10 put two rising edges in it after
its start-up, which read as "too slow to measure" (0 Hz), so the bisection went above. Fix: a 1.2 ns plateau
(0.84 ns measured: three edges at 3.6 GHz and above whatever the start's phase).

### A capacitor on vbp did not take out the supply gain's quadrature part (not adopted)
What failed: 0.5 pF from vbp to vdd, meant to make the rail source's gate follow the supply at 100 MHz, moved the
ripple's quadrature gain at slow from -1.67 to -1.51 GHz/V and its supply jitter from 9.64 to 9.88 ps, and slowed the
DAC's step: ld to the ring's frequency step 448 ps against 293 ps (slow). Cause: the quadrature part does not come
from vbp lagging the supply (it leads the ripple, a capacitive path into the rail, about half of it through the
rail source's drain-side device). Fix: none needed for the row (5.4 ps at slow with slvt stages); not adopted.

### The DAC's share at the summing node: the slow corner's lock against the warm tile's calibration
What failed: the share of the DAC's current that the ring copies into its summing node sets the two-point path's
gain at mid trim at every corner at once (the ring's Hz per ampere is nearly the same at every corner, the DAC's
step follows the bias cell's ibp, largest at slow). Tried by hand, 2026-12-21, schematic: three quarters gave +21 /
+75 / +18 % at typ / slow / fast (bench twopoint); five eighths +1 / +46 / -12 %, and the settling run at slow then
locked at 0.289 V, 43 mV under the preset, and was 29 ppm off at 480 ns (row lock, 20 ppm) with the model 32 % off
the run (row model_phase_step, 20 %); five eighths with the filter's zero at fc/3.5 (R1 2.0 kohm, C1 27 pF, C2
2.4 pF) brought the lock to 10.6 ppm but left the model 31 % off; half gave -20 / +15 / -30 % (trims 49 / 23 / 62),
the lock at slow 18.2 ppm and the model 19.3 % off (adopted), but then the logic bench's warm-tile cases, whose
temperature scalings were measured on the first ring, end in cal_fail after the relock (typ's mid-trim gain of 0.8
times the cold end's 0.71 needs more than trim 63) or run out of time before the trim's end. Cause: the DAC's
corner slope against a ring whose Hz per ampere no longer follows the corner, which the first ring's starving
mirrors had matched; the trim's range (0.5 to 1.48 of mid) cannot centre all three corners and the warm tile's
drift at once. Fix: the DAC that multiplies the ring's current (its gain then independent of the bias cell's
corner), the next work; meanwhile half, with the two warm-tile cases listed as misses (signoff/pending).

## The multiplying DAC (the third attempt at gain_error)

### The first gain ratio put the hop's gain 11 to 31 % high
What failed: with 18 gain units on the 12 reference units (sized on beta 0.73 and the chain's nominal ratios), the
ring and DAC together (ld_freq deck, band 8, vctrl 0.30 and 0.40 V, by hand, 2026-12-22) gave a gain of 1.11 to 1.31
at mid trim over the three corners and the typical process at -40 and 125 C. Cause: the DAC's output at code 2 was
about 20 % above the chain's nominal ratios (90 against the 73 uA that 0.31 I_r gives at typ, vctrl 0.35 V), from
the output stage's and the DAC diode's drain voltages. Fix: 15 gain units (0.97 to 1.13 in the same runs).

### The mismatch loop's DAC run held the summing node at a fixed voltage
What failed: the DAC run of the mismatch loop fed the DAC from the bias cell's ibp and held idac at the ring's
voltage, which leaves the multiplying DAC without its reference. Cause: the DAC's reference is now the seed's own
ring (its copy of I_r at the lock), which the bench did not hold. Fix: the DAC run takes the seed's ring as the DAC's
reference and load, at the control voltage where that ring runs 4.5 GHz with no DAC current (one ring run stepping
vctrl, tilehop.mismatch.lock_vctrl), the ring's rail held at vss by the bench so that the run stays static.

### The logic bench's temperature cases no longer lose lock
What failed: warm_tile_relock and cool_tile_relock (tests/logic/ctrl_cases.py) expect the tile to lose lock as it
warms or cools with band and trim held, under the drift that bench warmtile measured on the first ring (the code's
step x2.3 and x0.55 in the held band). With the multiplying DAC's parameters (make params, 2026-12-22) the gain at mid
trim is 1.0 at typ (trim 29 after calibration), so background trim takes that drift inside its range (trim 29 to 8
warm, 29 to 41 cool, gain error +1.3 % and +0.1 % at the end) and lock is never lost. cal_fail_gain_high (the DAC's
gain x2.5) now ends in band_fail: band search, which counts the upper channel at code 2 at the window centre, finds
no band for the pair before calibration runs. Cause: the two temperature cases' scalings and expected outcomes belong
to the first ring's DAC; cal_fail_gain_high's outcome is the logic's: band search failed the pair on a count taken
at the DAC's uncalibrated trim, so a DAC fault was reported as the ring's. Fix: band search still picks its band on
both channels' counts but fails it on the lower channel's alone (code 0, no DAC current), leaving the code's step to
calibration, which flags cal_fail where the trim cannot reach it (rtl/tilehop_band_search.sv; logic bench by hand
2026-12-22: cal_fail_gain_high passes, the other 14 cases as before). The two temperature cases stay as they are,
listed as misses (signoff/pending); the multiplying DAC's own measured drift is cases warm_tile_holds and
cool_tile_holds.

### The model's lock from the preset at slow missed 20 ppm
What failed: row lock_wire2 (the model locking from the preset at 5.0 GHz, 480 ns, in the doubled-wire view) gave
21.7 ppm at slow with the multiplying DAC and 22.2 ppm with the bias cell of units as well (signoff sim of bench
blocks at slow, 2026-12-22), against 10.3 ppm in the CI run of commit f6c8da2. Cause: the loop's tail from the preset
decays with about 65 ns at slow (the filter's zero R1 C1 times 1.32 there, against 42 ns at typ), and the slow corner's
band for the pair now locks 19 mV below the preset (7 mV at typ, 2 mV at fast); the multiplying DAC adds a little
Kvco at code 2 (about 12 % at slow: its current follows vctrl), which damps the loop a little more (18.5 ppm with
the model's reference held flat). Fix: the filter for fc 11 MHz (R1 2.1 k, C1 27 pF, C2 1.8 pF, zero at fc/4 and pole at
4 fc as before; the plan allows 7 to 14 MHz): the model at each corner's parameters gives 11.4 ppm at slow and a phase
margin of 61 to 62 deg at every corner (by hand, 2026-12-22); a zero at fc/3.5 at 10 MHz gave 9.3 ppm but hop_settle
at slow 80 ns (phase margin 57 deg), not adopted.

### The 3.0/3.5 GHz pair ran out of trim
What failed: the model on the committed parameters of every corner (tests/cases/model_params_*.json, make params
2026-12-22), each adjacent pair calibrated as the logic does it with the upper channel at code 2 (a script by hand,
2026-12-22): the 3.0/3.5 GHz pair's calibration ended at trim 63 at typ, slow and fast with the step still short,
which tilehop_gain_cal reports as cal_fail, so that pair could never reach READY; the 5.5/6.0 GHz pair sat at trim
16 to 19. Cause: the channel step is a fixed 500 MHz, a share 1 / P of the lower channel (1/6 at 3.0 GHz, 1/11 at
5.5 GHz), while the multiplying DAC's step is a fixed share of the ring's own current at a code: with one code the
pairs need gains from about 0.8 to 1.5 of mid trim, and the trim reaches 0.52 to 1.44. Fix: the upper channel's code
goes as 1 / P: 3 in the pairs from 3.0 and 3.5 GHz, 2 from 4.0 GHz on (tilehop_hop_seq, tilehop.modelbench.code_high).
The model then calibrates every pair at trims 16 to 39 at every corner, and logic case every_channel_up_and_down
(logic bench by hand, 2026-12-22, typ) reached READY at every pair, trims 18 to 39, gain error within 1.3 %.

### The 3.0 GHz channel fails band search at fast
What failed: row hop_settle_all at fast (model, every pair after the logic's band search, 2026-12-22): the 3.0/3.5 GHz
pair fails band search. Band 0 runs 3.69 GHz at the window centre there, a count of 78.7 against 64 and the margin of
8, though it reaches 3.0 GHz at 0.297 V, inside the window (2.04 GHz at its bottom, CI run of commit 03b2db8). Cause:
at fast the bands sit higher, so the channel plan's lowest channel lies below band 0's centre by more than the
margin; at typ and slow it lies in bands 1 and 5. Not mended: the ring's lowest band lower at fast (the band
capacitors' steps, a ring change that moves every row) or a band-search acceptance that reads the control voltage's
distance to the window's ends rather than a count at its centre. Listed (signoff/pending, hop_settle_all).
Mended (review L20, commit 073468d): band search accepts the chosen band when its lower count lies within
64 - REACH_UP .. 64 + REACH_DOWN, the window's reach from its centre (8 and 15 by default; doc/logic.md, "Band
search's reach"). hop_settle_all is then met at every corner: 98.7 / 97.6 / 81.4 ns (signoff sim model, 2026-12-23 and
24); at fast the 3.0/3.5 GHz pair takes band 0 at count 78.75 with 0.25 count to spare, locks at 0.297 V, calibrates
at trim 30 (gain -0.25 %: the multiplying DAC's step falls with vctrl, g = 0.78 there, and band 0's code 3 makes up for
it) and settles in 34.0 ns (crossover 13.4 MHz, phase margin 62 degrees at that lock). The lowest band lower at fast
remains the better fix: the spare 0.25 count is a thin margin, and the lock 97 mV above vlo leaves less room for a
warming tile.

### A loaded sign-off failed a sound run on the wall clock
What failed: the CI run of commit 412436f (2026-12-22 16:38 UTC, 8 cores, stopped at 17:55): bench loop at slow
failed with "ngspice ran past 3600 s" in its frequency-step run, a settling-form run that takes about 28 CPU-minutes
on this machine. Cause: the per-run limit was on the wall clock; with about 22 runs queued on 8 cores (load average
20 to 23 for an hour) and the machine about 2.2 to 2.7 times slower than in the CI run of commit 03b2db8 (bench bias
at typ 4.5 CPU-minutes against 2.0, bench blocks at typ 84 against 30), a sound run waited past it. Fix: the
backstop is the run's own CPU time (RLIMIT_CPU in the child, four hours; tilehop/spice.py), which the machine's load
does not move; a run past it is killed and fails (tests/test_cpu.py).

### The sign-off ran past its budgets on a loaded, slower machine
What failed: the CI run of commit 3305b8e (2026-12-22 17:57 to 19:53 UTC, 8 cores): 1 h 56 min, 839 CPU-minutes,
SIGNOFF FAIL: bench blocks had not ended after its 90 minutes at any corner and bench logic after its 10, so their
rows had no value. Cause: the machine ran about 2.7 times slower than in the CI run of commit 03b2db8 (bench bias at
typ 5.3 CPU-minutes against 2.0, `signoff sim` 2026-12-22 21:57), and slower again under load: one mismatch ring
deck took 23.7 s of CPU alone, 27.8 s with four copies side by side and 34 s with eight (by hand, 2026-12-22), so
the whole CI's CPU time, not its longest path, set its length. Inside it, bench blocks' mismatch loop ran its eight
seeds one at a time at the lowest priority (about 40 CPU-minutes a corner, every seed at typ and fast needing a
second ring run because the first was placed at 8 GHz/mA against the 4.5 to 7.3 measured), and bench logic ran its
18 cases in one Icarus process, its new every-channel case alone about 5 minutes of one core. A first mend (commits
0a85a5a and f4c3445: the sweeps below, the mismatch loop four seeds at a time at nice 5, the logic cases in groups)
still left the supply-ripple and frequency-step runs at nice 5 on a fifth of a core each after 65 minutes, the
sign-off's tail (CI run of f4c3445, doc/signoff.md). Fix: the doubled-wire view, the warm tile and the nominal
two-point figure, sweeps of figures that the rows at every corner already hold, run in the sign-off at typ and at
slow and fast as make targets (doc/corner-sweeps.md); the mismatch loop four seeds at a time at nice 5, its first
ring run placed at 5.5 GHz/mA (one ring run a seed: 33.3 against about 40 CPU-minutes at typ); the supply-ripple and
frequency-step runs at the normal priority with the chains, the ripple run at 100 steps a cycle (1.9 % more TIE at
typ), the frequency-step run 150 ns after its step; the logic cases in three groups side by side (4 min 54 s of wall
time alone); benches loop, wire2 and blocks stopped at 110 minutes, bench logic at 20. Tried and not adopted
(doc/signoff.md): the mismatch ring runs at 4 ps steps, the settling run at 440 ns.

### The sign-off ended at CI's limit with the divider past its budget
What failed: the CI run of commit 0f70967 (the code of 18ef0bc; 2026-12-23, as the project's CI ran it): exit 2,
SIGNOFF FAIL after 7,131 s, 9 s short of CI's 120 minutes; row divider_margin had no value (bench divider at typ,
both views, past its 20 minutes: it had taken 18.9 of them under the same load in the CI run of ef48e87), so fault
presc_input_pmos_one_fin could show nothing; its end lies past the part of its output on record. Cause: the sign-off
needed about 760 CPU-minutes on the machine's present speed (about three times slower than in the CI run of
03b2db8: bench bias at typ 6.05 CPU-minutes by `signoff sim`, 2026-12-23 05:01, against 2.0), more than 8 cores give
in 95 minutes; most of it was the devices' evaluation of the bias cell's and the DAC's units (233 and 372 devices)
in every loop deck. Fix: the decks without mismatch run the cells with identical units folded into one instance of
multiplicity m (tilehop/fold.py; exact by symmetry but for the option rshunt's leak, about 1e-4 of a figure): bias
cell 490 elements to 57, DAC 915 to 294, ring 234 to 111; a settling-form deck 2.5 times, the transistor top 1.75
times, the bias deck 11 times faster (by hand, 2026-12-23). The mismatch decks, where every unit carries its own
draw, run every unit as before. Bench divider stopped at 30 minutes. The CI run of the fold (commit 0a6ced2, as CI
runs it, 2026-12-23 05:22 to 06:42 UTC, 8 cores): 1 h 20 min 21 s, 545 CPU-minutes, every row with a value but
divider_margin and divider_margin_wire2: bench divider at typ went past its 30 minutes again, its runs at nice 10
(the short command benches' priority then) on about a tenth of a core each (a counter run 46 CPU-seconds in 485 s of
wall time) beside the chains. Fix: the short command benches (divider, bias, warmtile, twopoint) at the normal
priority (tilehop.bench.SHORT_BENCH_NICE); bench divider at typ is about 6 CPU-minutes.

### Bench blocks past a budget set from its time alone
What failed: the CI run of commit 8ddceb7 (2026-12-23 17:41 UTC, as CI runs it, 8 cores; stopped by hand after 52
minutes, in its faults' part): bench blocks had not ended at any corner after its 40 minutes, so the range, gain,
hop, jitter, preset and DAC-step rows had no value. Cause: the budget was six times the bench's wall time alone (4.9
minutes at typ), but its runs go at nice 5 and 10, behind the loop bench's chains, the doubled-wire view and the
flow at the normal priority, under a load of 25 to 35 on 8 cores; alone is no measure of a low-priority bench. Fix:
bench blocks stopped at 90 minutes, as the longest benches.

## Every hop on every die (design review L15, L16, L19, L20)

### The held gain moved 8 to 9 % over temperature
What failed: row warm_gain, second attempt: 8.89 / 7.70 / 7.80 % at typ / slow / fast (CI run of commit a85eb6c).
Cause: in every mirror of the multiplying DAC the diode and its copies sat at different drain voltages, so its
share of I_r fell 5.6 % per 100 mV of vctrl (gain stage -2.1 %, trim stage -1.6 %, output stage -1.6 %, the copy of
I_r -0.4 %; metered cell copies at typ, band 8, code 2, mid trim) and rose 15.4 % from -40 to 125 C. With band and
trim held the lock moves 83 to 93 mV, so the share rose about 23 % between the two ends where the ring needs about
13 % (about 1 / beta). Fix: the gain and trim stages are self-cascodes whose units all see one drain voltage, the
output diode's drain-side device (11 fins, kept unmatched) sets the output ratio's rise with temperature, and 16
gain units in place of 15 bring the calibrated trim back near mid. warm_gain 2.07 / 2.17 / 2.82 % on the DAC
branch alone (bench warmtile by hand, commit 0a48110); 8 and 12 fins on that device gave 3.67 % at typ and 3.20 %
at fast.

### The lowest band did not reach 3.0 GHz at fast process, 125 C and 0.665 V
What failed: at that crossing band 0 at the window's bottom ran 3.16 GHz on the bias cell's ib (range_low's limit
is 3.0 GHz), and at slow process, -40 C and 0.665 V the ring deck gave no figure for band 0 (make crossings, commit
ff51b06). Cause: fast and hot, the V2I still conducts at vctrl 0.20 V and ib is 1.15 of design there; the deck's
2 ns start-up run cannot show two edges of a 1 GHz ring. Fix: the band capacitor's unit is 100 fF (85 before, its
switch 80 fins so that R C holds): 2.83 GHz there (make crossings, commit b465768); the deck repeats its start-up
run at 4 and 8 ns where it counts fewer than two edges (1.03 GHz read at slow and cold). A fixed current of four
times ib in place of six was tried (2.69 GHz) and not kept: the ring's gain at the 5.5 GHz lock rose by 15 % and
the loop's crossover reached 14.6 MHz at slow and cold, over the plan's 14 MHz.

### Band search refused the 3.0 GHz channel on a fast, hot die
What failed: with band search judging the window's reach from its centre (REACH_DOWN, first default 15: counts up
to 79), the 3.0/3.5 GHz pair still failed band search at fast process and 125 C: band 0 runs 3.89 / 4.05 / 4.21
GHz at the window centre with 0.665 / 0.70 / 0.735 V (ring deck on the bias cell's ib, R and C -15 %), counts 82.9
/ 86.3 / 89.7, though its window reaches 3.0 GHz near 0.22 V (design review of band search's reach, F1: the logic in Icarus on
a ring of those frequencies: band_fail). Cause: the default was set as the least reach of any band at the three
corners with 30 to 50 mV kept from the window's end, and the least was band 0 at slow, whose centre (2.05 GHz) lies
below every channel of the plan and so is never judged by REACH_DOWN. Fix: REACH_DOWN binds only in band 0, where a
refusal is the pair's failure since no band lies below, so its default is 28 (counts up to 92): it takes the
lowest channel wherever band 0 reaches it (case reach_low_pair_fast with band 0 at 3.89 GHz).

### A logic change without the area record's rerun
What failed: the CI run of commit 92d4065 (2026-12-24, as CI runs it, 8 cores, started 03:19:04 UTC, stopped by hand
in its faults' part after spec ended at 43 of 45): row flow_area_record read 0.85 % against 0.5 %. Cause: band
search's pick was rewritten with one wire for both phases (the reach had been tested twice), which moved the routed
cell area, and `make flow` was not rerun to rewrite flow/routed_area.json. Fix: the pick's logic back as at commit
927a965, whose CI run was green and whose area the record holds (commit 5744797); a logic change must come with
`make flow` in the same commit.
