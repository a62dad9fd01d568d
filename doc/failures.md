# tilehop: design failures

Every version of the design that did not work, by block, with its cause, its fix and the run that showed it.

## Ring

### Ring barely starved
The inverter devices (256 N / 384 P fins) were weaker than the starvers, so the inverters set the edge current and
+36 % of summing current gave only +15 % of frequency. The inverter devices were made three times larger (later 960 N
/ 1440 P fins), and +50 % of current now gives about +50 % of frequency. Schematic at typ, first cut, recorded with
commit 9b52e36 (2026-12-20).

### V2I stuck at the top of the window
The NMOS pair drove a stacked pmos_lvt diode that needed 0.46 V of Vsg, so at vctrl = 0.5 V the input on the vctrl
side had no drain headroom and the V2I saturated (+6 % of frequency from 0.35 to 0.5 V). A single pmos_slvt diode and
mirror (Vsg about 0.25 V) replaced it. Schematic at typ, recorded with commit 9b52e36 (2026-12-20).

### NMOS pair collapsing at the bottom of the window
An NMOS pair with split tails and a degeneration resistor cannot stay linear at vctrl = 0.2 V, because its tail drops
out, so frequency fell 44 % from the centre to 0.2 V but rose only 10 % to 0.5 V. The fix is a complementary PMOS
pair for the lower half, smaller currents in both pairs, and a fixed PMOS copy of the tail bias carrying most of the
summing current. Schematic at typ, recorded with commit 9b52e36 (2026-12-20).

### Over-compensated supply
A gate-at-vss pmos_rvt of 6 fins (135 uA) into the summing node gave Kvdd = +6 GHz/V, because with vdd-independent
mirrors and a strongly starved ring the uncompensated ring is only slightly negative. The branch was cut to a stacked
2-fin pmos_rvt (about 23 uA), which brings Kvdd near zero. Schematic at typ, recorded with commit 9b52e36
(2026-12-20).

### Operating point fails at the fast corner
At ff and -40 C the operating point failed, gmin and source stepping included, because the node between each open
band switch and its capacitor has no DC path but leakage. The bench carries `.option rshunt=1e10` (100 pA at 1 V, far
below any bias). Ring bench at fast, schematic, recorded with commit 9b52e36 (2026-12-20).

### Too little range at the slow corner
With band 15 at 7.2 GHz (vctrl = 0.5 V) at typ, slow gave only 5.3 GHz, because cscale 1.15 on the capacitors and
slower devices at 0.665 V and 125 C cost 26 %. The fixed capacitor went from 340 to 270 fF (C0 about 10 Cu), so typ
reaches about 8.7 GHz, slow 6.33 GHz, and fast still reaches 1.85 GHz in band 0. Schematic, recorded with commit
9b52e36 (2026-12-20).

### Band span too small at the slow corner
With the V2I carrying about 40 % of the summing current, the slow corner spanned only 22 % a band against the 28 %
needed. Both pairs were given more tail current and less degeneration (NMOS 14 fins / 1.2 kohm, PMOS 42 fins / 0.6
kohm) and the fixed PMOS copy was cut to 40 fins, so slow spans 30 % or more, at the cost of a large Kvco at fast.
Schematic, recorded with commit 8070c61 (2026-12-20).

### Supply ripple through the V2I's reference (open, decoupling withdrawn)
supply_jitter was 4.7 / 26.8 / 20.2 ps at typ / slow / fast against the specification's 12 ps (bench blocks, sign-off
run recorded with commit f5b406c, 2026-12-20, schematic). The V2I's vdd/2 reference carried half the ripple, and its
output conductance and the starvers more at slow. Decoupling gave 10.8 / 17.3 / 7.9 ps (ring_supply deck by hand) but
slowed the DAC's step into the ring to about 2 ns (ld_freq deck at typ), so it was withdrawn (design review S3,
commit e3c3917, 2026-12-21). Changes to the starvers, inverters and V2I did not help at slow.

### Supply deck off 6 GHz by up to 5 %
The supply deck's ring ran at 5.64 GHz at fast and 6.29 GHz at slow, because its control voltage came from the ring
deck's fit with an ideal 20 uA bias. A secant search on the supply deck's own ring without ripple now sets it, and
the ripple run lies within 0.2 % of 6 GHz. Schematic, recorded with commit 0c88d12 (2026-12-20).

### The random-jitter estimate missed at typ and fast
random_jitter was 4.34 / 3.65 / 5.18 ps at typ / slow / fast against the specification's 4 ps (estimate from the
impulse sensitivity function and .noise, tilehop/bench/rj.py, 2026-12-21). The V2I's 100 kohm gate-filter resistors
and its 40 kohm vdd/2 divider (pole at 8 MHz, inside the band) dominated. Rf and Rfp at 20 kohm on 10 pF and Cr1 = Cr2
at 5 pF gave 3.07 / 2.87 / 3.43 ps (estimate by hand on a copy of the ring, 2026-12-21, the change of commit 0318c10),
with supply_jitter and the range unchanged within 0.6 %.

### The supply-noise budget missed at 10 MHz
With 5 mV of ripple at 10 MHz the closed-loop TIE was 50.5 / 281 / 149 ps (make supply-budget, schematic ring with
the model's loop, 2026-12-21). The ring's supply gain reaches 8.5 GHz/V at slow and the loop's crossover is 4.5 to
9.4 MHz, so the loop takes nothing back at 10 MHz. This is open, and the lever is supply rejection at the ring, not
the loop bandwidth.

### The rail source out of saturation at slow with lvt stages
In the current-fed ring with lvt inverters the rail settled at 0.42 V at 6 GHz at slow, leaving the rail source's
drain-side device 0.10 V, and supply jitter was 9.6 ps. The stages' threshold sets the rail, so slvt inverters of the
same fins put it about 50 mV lower and the supply jitter fell to 5.4 ps. By hand, 2026-12-21, schematic (commit
043387d).

### The restoring inverters did not switch on a low rail
At fast, band 15, vctrl 0.20 V the rail fell to 0.29 V and the restoring inverter swung only 0.49 to 0.74 V, so osc
stayed low and the ring deck found no edges. Its PMOS (3 fins lvt) beat the NMOS at -40 C and 0.735 V. 2 fins rvt
PMOS against 12 fins slvt NMOS now switch rail to rail at every band end, corner and crossing. By hand, 2026-12-21,
schematic (commit 043387d).

### The ring's kick aborted the deck at its first time point
The ring deck at typ, band 11, vctrl 0.275 V stopped with "timestep too small; initial timepoint", because n2 was
held at vdd and the stage's PMOS conducted backwards into the rail. Holding n1 alone at 0 V shorted its driver and
left the transistor top without an operating point at 0.334 V. Every deck now holds n1 alone at 0.15 vdd at the
start, which moves the ring deck's frequencies by under 0.1 %. By hand, 2026-12-21, schematic (commit 043387d).

### A capacitor on vbp did not take out the supply gain's quadrature part (not adopted)
0.5 pF from vbp to vdd moved the ripple's quadrature gain at slow only from -1.67 to -1.51 GHz/V, raised its supply
jitter from 9.64 to 9.88 ps and slowed ld to the frequency step from 293 to 448 ps. The quadrature part is a
capacitive path into the rail, not vbp lagging the supply. Not adopted, and not needed for the row. By hand,
2026-12-21, schematic (commit 043387d).

### The lowest band did not reach 3.0 GHz at fast process, 125 C and 0.665 V
At that crossing band 0 at the window's bottom ran 3.16 GHz against range_low's 3.0 GHz, and at slow, -40 C the ring
deck's 2 ns start-up showed too few edges to read band 0 (make crossings, commit ff51b06, schematic). The band
capacitor's unit became 100 fF (85 before), giving 2.83 GHz (make crossings, commit b465768), and the deck repeats
its start-up at 4 and 8 ns. A fixed current of four times ib was tried (2.69 GHz) and not kept, because the crossover
at slow and cold reached 14.6 MHz, over the plan's 14 MHz.

## DAC

### Register too slow at the slow corner
The first register (1-fin lvt transmission gates, 2/3-fin lvt clock buffer) took 36.7 ps at typ and 47.8 ps at slow
from ld to 50 % of the step, too close to dac_ld_step's 50 ps. slvt clock buffers, master inverter, slave TG and
output drivers brought it to 28.8 / 37.8 / 22.8 ps at typ / slow / fast. Schematic, recorded with commit 8070c61
(2026-12-20).

### Down-step measurement read a stale code
The first down-step run gave a negative delay, because the bench's c1 source never fell and the third ld pulse
reloaded the same code. c1 now falls at tld + 1 ns, and the down step reads 23.5 ps at typ. DAC step deck, schematic,
recorded with commit 8070c61 (2026-12-20).

### Trim span compressed
With single lvt output devices on a single-device pt diode and 4-fin switches, the trim spanned 0.522x to 1.435x at
band 15 instead of 0.5x to 1.48x. The loss was in the output mirror (the pt diode's |Vds| grows with current while
the output's is fixed by idac) and in 90 mV across the switches. Self-cascode output units and pt diode at half the
current density and 8-fin switches give 0.504x to 1.472x at band 15. Schematic at typ, recorded with commit 8070c61
(2026-12-20).

### Dump diode too small
The 24-fin dump diode sat at 0.475 V at band 0, t = 32, taking 60 mV of headroom from the dumped units. It became 40
fins, the density of the summing-node stand-in. Schematic, recorded with commit 8070c61 (2026-12-20).

### Device count too high for the loop runs
The first cut had 706 flattened transistors, half of the PLL, because every weight was built from unit cells, so
every transistor loop run was several times slower. The DAC generator (tilehop/cellgen/dac.py) now makes one stacked
pair a weight, identical weight-8 trim cells (the fixed 32 units as four of them), one pt diode pair, a shared
decoder and a 12-device flop, 214 transistors in all. Recorded with commit 8070c61 (2026-12-20).

### Dump diode sat 75 mV under the summing node
A 56-fin single lvt dump diode sat at 0.35 V at band 15 while the summing node sat at 0.42 V, because it was sized
for the ring's stacked devices. 28 fins put it at 0.40 to 0.42 V (codes 0 to 2, band 13). Schematic, recorded with
commit 8070c61 (2026-12-20).

### Output units of 24 fins compressed the top of trim at band 0
I_lsb at band 0, t = 63 was 6 % under its ratio, because at 64 uA a unit the output pair and switch had about 0.25 V
under idac while the pt diode sat at 0.35 V. 36-fin units on a 225-fin diode and 12-fin switches cut it to 3.5 %
(trim span at band 0 0.515x to 1.45x). Schematic at typ, recorded with commit 8070c61 (2026-12-20).

### Clock feedthrough at ld's falling edge (not fixed)
With the slave node driving the idac switches directly, the slave TGs couple the clock edges into idac, a doublet of
about +8/-10 uA for a few ps when ld falls (typ) whose net charge is about 0.001 fC. A gi buffer per bit would remove
it at 8 more devices and was not added. DAC step deck (ldfall_q_fc), schematic, recorded with commit 8070c61
(2026-12-20).

### Code-2 step spread of 27 % under mismatch (design review L1)
With 15 mV of DELVTRAND on every device the code-2 step spread with a sigma of 27 % over 8 seeds, because every
weight and diode was one device pair and the specification's mismatch is per device. Unit instances with their own
source resistors and half-LSB trim devices bring it to 8 % at typ and 5 % at slow (DAC alone, 8 seeds, by hand,
schematic, recorded with commit 0c88d12, 2026-12-20).

### Untrimmed gain 35 % low at the slow corner (design review L2)
On the 4.5/5.0 GHz pair the untrimmed step was -35 % at slow and +18 % at fast, against a trim reach of 0.50 to 1.48.
The ring's Hz per ampere follows the devices' drive, and the DAC followed only the bias current. The ibp diodes now
sit over a triode device whose resistance follows drive, giving +11.5 / +3.3 / +13.7 % at typ / slow / fast (DAC deck
and ring fit by hand, schematic, recorded with commit 0c88d12, 2026-12-20).

### Output ratio 11 to 15 % low at the slow corner
At slow the output units delivered 11 to 15 % less than the pt diode's ratio, because the pt diode sat at |Vds| = Vsg
while the outputs had only about 0.12 V under the summing node. A drain-side slvt device in the pt diode and 24-fin
switches fixed it. Schematic, recorded with commit 0c88d12 (2026-12-20).

### Band stage short at the slow corner in low bands (open)
Band 0 at slow came out about 25 % under the band law, because nb sat too high. slvt devices in the NMOS trim stage
gave 60 mV back, but 110.7 against 147.6 uA remains at band 0, and the upward trim is capped at 1.28 of mid there.
The 3.0/3.5 GHz pairs at slow stay out of reach. Schematic, recorded with commit 0c88d12 (2026-12-20).

### Half-LSB trim devices carried 25 % too much
Mid trim read 14 % high, because a 1-fin device at half the current with twice the resistor is not half a unit. 2-fin
LSB devices with 1-fin halves keep nfin times R equal in every device of a mirror, and a generator test checks that
product. Schematic, recorded with commit 0c88d12 (2026-12-20).

### The DAC's share at the summing node
With the current-fed ring the share of the DAC's current copied into the summing node sets the gain at mid trim at
every corner at once. Three quarters gave +21 / +75 / +18 % at typ / slow / fast, five eighths left lock at slow 29
ppm off, and half (adopted) gave -20 / +15 / -30 % but sent the logic bench's warm-tile cases to cal_fail (bench
twopoint and settling runs by hand, 2026-12-21, schematic), and those two cases were listed as misses. The fix is the
multiplying DAC, whose gain does not depend on the bias cell's corner.

### The first gain ratio put the hop's gain 11 to 31 % high
With 18 gain units on 12 reference units the multiplying DAC and ring gave 1.11 to 1.31 at mid trim over the corners
and temperatures, because the output stage's and the DAC diode's drain voltages put the code-2 output about 20 %
above the nominal ratios. 15 gain units give 0.97 to 1.13 (ld_freq deck by hand, 2026-12-22, schematic).

### The held gain moved 8 to 9 % over temperature
warm_gain was 8.89 / 7.70 / 7.80 % at typ / slow / fast (CI run of commit a85eb6c, schematic). The DAC's mirrors had
their diodes and copies at different drain voltages, so its share of I_r fell 5.6 % per 100 mV of vctrl and rose 15.4
% from -40 to 125 C. Self-cascoded gain and trim stages, an unmatched 11-fin output device and 16 gain units give
2.07 / 2.17 / 2.82 % on the DAC branch alone (bench warmtile by hand, commit 0a48110, schematic).

## Bias cell

### Start-up kick to vss fought a fixed pull-up
The core rang for about 10 ns after pd release and then crawled to its operating point, because the detector and the
fixed pull-up were close in strength and the kick stayed half on. The kick now goes from pb to na, against a pull-up
gated by na and an 8-fin detector, and sx rests at 3 to 6 mV. Schematic, recorded with commit 9b52e36 (2026-12-20).

### RC filter on the mirror gate lines stalled start-up
Gate lines filtered to their rails made the core take 40 to 60 ns to reach its current, because at start-up currents
it cannot charge the filter capacitors. The bias cell has no gate filter, and start-up is under 1 ns. The receiving
cells filter their own gate lines. Schematic, recorded with commit 9b52e36 (2026-12-20).

### First core resistor read from a start-up still in progress
With Rcore = 4.2 k a 50 ns run printed 9.6 uA while na was still rising, and a 150 ns run gave 21 uA. With start-up
repaired, Rcore is 5.8 k (10.0 uA at typ), and the bench prints ton_ns. Schematic, recorded with commit 9b52e36
(2026-12-20).

### Equal stacked devices made the currents follow vdd
Units of two equal 4-fin lvt devices gave ib about 88 %/V of supply sensitivity at typ. Self-cascode units (4-fin lvt
source side, wide slvt drain side) give 12 %/V with 32 fins at typ (32 %/V at slow). Bias bench, schematic, recorded
with commit 9b52e36 (2026-12-20).

### Fixed pull-up lost to the detector's weakness at the fast corner
With the pd-gated rvt pull-up, sx stayed at 0.40 V at fast (-40 C, na only 0.30 V), so the kick never turned fully
off. The na-gated pull-up replaced it. Schematic, recorded with commit 9b52e36 (2026-12-20).

### A .meas that cannot succeed aborts the run
Measuring the start time with `meas ... when` fails and prints an error line when pd is held high. The start time is
now the earliest sample above half current, printed as -1 when the current never gets there. Bias bench, recorded
with commit 9b52e36 (2026-12-20).

### Currents spread tens of percent under mismatch
Over 8 seeds of 15 mV a device ibp spread 0.53 to 32.7 uA and ib 2.0 to 55 uA (about 10 and 20 uA nominal), because
the constant-gm core rests on about 45 mV of dVgs and every unit was one instance (mismatch loop by hand at typ, slow
and fast, 2026-12-20, schematic). A Vgs-over-R core was tried and not adopted, because its currents follow 1/R over
the corners. The cell of two cores of unit devices (commit 87abfef, 2026-12-22) gives at most 2.8 / 2.6 / 2.9 % of
sigma at typ / slow / fast (bench bias, signoff sim, schematic), also answering design review L8 and L11.

### A bias cell flat over temperature held vctrl but not the two-point gain (not adopted)
A cell of two cores met warm_vctrl at every corner but left the held gain error at 6.7 / 7.9 / 4.4 % against 3 %,
because one slope on ibp cannot match the ring's Hz per ampere in every band, and its Vgs-over-R core ran short of
headroom at the crossings. Bench warmtile on a copy, 2026-12-21, schematic. Listed on the pending list as attempt 1
of warm_vctrl and warm_gain.

### ibp's spread over the seeds 4.5 % with a 16-unit summing diode
ibp's sigma over seeds 1 to 8 was 4.46 % at typ against 4 %, because it passes two ratios of units where ib passes
one. The feed doubled to 16 pairs and the diode to 32 units (2.3 %), later 64 units with a 32-unit output, gives 2.7
/ 2.4 / 2.9 % at typ / slow / fast. Bench bias by hand, 2026-12-22, schematic.

### A start-up that crawled for 20 ns at the slow corner
At slow the first cell of two cores took about 19 ns to reach its current, so the 20 ns runs read unsettled seeds
(5.6 % spread at slow), because 0.5 pF at d1 was charged by a kick that the reference units took back. With 0.1 pF, a
start-up that drives pc and 30 ns runs, the cell settles within 2 % in 5.5 to 12 ns. Bench bias by hand, recorded
with commit 6d32497 (2026-12-22), schematic.

### Two detector-and-kick start-ups left the operating point unfound
The bias deck at slow, -40 C and 0.665 V stopped with "Transient op failed", because with two detector-and-kick
start-ups the operating point was found or not by the kick's size and flavour alone. Resistor start-ups without a
detector (300 kohm from pc to vss, 2 Mohm from vdd into na) find it at 27 of 27 points and start at every corner and
crossing. By hand, recorded with commit 6d32497 (2026-12-22), schematic.

### A lvt detector that never let the kick go at the fast corner
In the first cell of two cores the 8-fin lvt detector held sx at 0.41 to 0.53 V at fast, so the kick stayed half on.
A slvt detector fixed it (sx 3 to 25 mV) until the detector and kick were removed. Schematic, recorded with commit
6d32497 (2026-12-22).

### Output currents of a 0 V meter after a power-down
Not a circuit fault. The meter of ib read 23.2 uA before a pd pulse and 19.9 uA after it with every node the same,
because trap integration rings point to point in a capacitive current. The bias benches average meter currents over 2
and 5 ns. Start-up deck at fast by hand, 2026-12-22, schematic.

## PFD and charge pump

### CP replica amplifier with a plain complementary five-transistor output
At vctrl = 0.5 V only the NMOS half was alive, and its output cannot fall below its tail (about 0.28 V) while vbp had
to reach about 0.18 V, so UP fell 16 % below DN at the window top. cp_rep mirrors both pair currents to the output,
and the mismatch is 2 % at the top. Static CP bench, schematic, recorded with commit 9b52e36 (2026-12-20).

### CP dump buffer with 10 uA tails
With one source on vctrl and the other dumping, the dump node must take a whole 60 uA, and a buffer of 10 uA tails
let it fall to 0.05 V or rise to the rail. cp_buf has 80 uA tails (16-fin tail devices). Static CP bench, schematic,
recorded with commit 9b52e36 (2026-12-20).

### PFD reset delay of two extra inverters
Two inverters in the reset path gave a both-high time of 43 ps at typ and 59 ps at slow, at the 60 ps limit. Without
them it is 30 ps at typ and 43 ps at slow. PFD bench, schematic, recorded with commit 9b52e36 (2026-12-20).

### CP clamp reference at vdd - 0.12 V, 16-fin sink
The clamp settled at vdd - 0.08 V, 35 to 70 mV above vlim, because the 16-fin sink at its possible |Vgs| carries only
about 40 uA. 32 fins and 16 kohm (vlim = vdd - 0.16 V) put the clamp at vdd - 0.12 V at typ. Static CP bench,
schematic, recorded with commit 9b52e36 (2026-12-20).

### CP UP source out of headroom at the slow corner
With 2-fin PMOS units and 6-fin UP switches the replica loop drove vbp to 0.03 V at slow and UP still fell 21 % below
DN at the window top. 4-fin units and 12-fin switches on both sides give 0.7 % at slow. Static CP bench, schematic,
recorded with commit 9b52e36 (2026-12-20).

### PFD bench time step stalled with ref and fb edges 0.75 ps apart
At dt_ps = -0.75 the two PULSE breakpoints fell 0.75 ps apart and ngspice stopped with "timestep too small", an
artefact of the sources. The bench carries `.option minbreak=0.2p`. Recorded with commit 9b52e36 (2026-12-20).

### CP replica following the fast vctrl ripple
A 500 ps UP pulse into 1 kohm raised vctrl by 90 mV, and the replica loop dragged vbp 50 mV down after it, so UP gave
44.6 fC instead of 30 fC. The replica's reference is vctrl through a 100 kohm / 200 fF low-pass, and the same pulse
gives 29.7 fC. CP bench, schematic, recorded with commit 8070c61 (2026-12-20).

### CP clamp reference from the real bias at slow
cp_loop at slow with vctrl at 0.45 V delivered no net charge, because the real bias gives 12 uA there and rscale is
1.15, so vlim fell inside the window. The ideal 10 uA of the CP bench hid it. vlim now comes from a 16k/54k divider,
and the sink is below 1 nA at 0.47 V at slow. cp_loop deck, schematic, recorded with commit 8070c61 (2026-12-20).

## Loop filter

### A driver held against the preset switch
With the 10 k driver on during preset, vctrl sat 14 mV above vpre at slow. The bench opens the driver at pre, since
the charge pump is idle then, and the vpre divider is 2 x 1.8 k (2 x 3 k left the C1 node 2.3 mV off after 100 ns at
slow). Filter bench, schematic, recorded with commit 9b52e36 (2026-12-20).

### Loop filter sized for the planned gain
The filter was sized for the planned 5 GHz/V, but the ring bench measured about 14 GHz/V near 6 GHz at typ, which
puts the crossover near 28 MHz. tilehop/model/filter.py resized it for 10 MHz (R1 1.9 kohm, C1 33 pF, C2 2.2 pF), and
the behavioural loop overshoots 17 % on a phase step. Recorded with commit 8070c61 (2026-12-20).

### The model's lock from the preset at slow missed 20 ppm
lock_wire2 gave 21.7 ppm at slow with the multiplying DAC and 22.2 ppm with the bias cell of units (signoff sim of
bench blocks at slow, 2026-12-22, model), because the tail from the preset decays with about 65 ns at slow and the
lock now lies 19 mV below the preset. The filter for fc 11 MHz (R1 2.1 k, C1 27 pF, C2 1.8 pF) gives 11.4 ppm at slow
and 61 to 62 degrees of phase margin at every corner (model by hand, 2026-12-22).

## Prescaler and counter

### Deck parameters not visible in the .control block
The first counter bench stopped with "TSTOP is invalid", because `.param` values are not vectors inside `.control`.
Each value the control block needs is exported with `.csparam`. Recorded with commit 9b52e36 (2026-12-20).

### A control vector named like a circuit node
Every `meas ... when v(in)=$&vh` failed, because after `tran` the exported name `vdd` is the node-voltage vector. The
supply is exported as `vsup`. Recorded with commit 9b52e36 (2026-12-20).

### Prescaler edge count with indexed node vectors
`v(in)[i0,i1]` was rejected and `linearize` lost the control vectors, because ngspice does not index an expression
and `linearize` starts a new plot. The bench copies the node vectors first and counts edges on the raw time points.
Recorded with commit 9b52e36 (2026-12-20).

### Counter runs too long
A counter run with four output periods at P = 12 took about 200 s on one core (20 ns at a 1 ps step). The deck stops
after the first edge plus two periods of the counted ratio, about 70 to 130 s a run. Recorded with commit 9b52e36
(2026-12-20).

### Slow-corner counter run stopped at a clock edge
The counter deck at slow, fin = 4.000 GHz, P = 12 stopped at 7.875 ns with "Timestep too small", a time-step collapse
at a breakpoint of the PULSE clock rather than a counter fault. The run is at 4.01 GHz (P = 6 at 5.01 GHz). Recorded
with commit 8070c61 (2026-12-20).

### Fast-corner counter operating point
The counter deck at fast (-40 C), 6.01 GHz, P = 6 did not converge at its operating point, because the static flops
are bistable at -40 C. Both counter decks start from zero node voltages (`uic`) with pre held for t_rel, and typ
gives the same figures as from the operating point. Recorded with commit 8070c61 (2026-12-20).

### Divider margin read a right division as wrong
The divider margin (design review R6) fell from 25 to 5 % at typ after the DAC was rebuilt, because the output period
read 6.00001 input cycles for a right division by 6 and was compared for equality. A division counts as right within
0.01 input cycle, and the same run gives 25 % at typ (bench divider by hand at typ, 2026-12-21, schematic).

### A prescaler deck that never started read as "does not divide"
For several trial sizings of the prescaler the deck's starting point failed, yet it printed div_ok = 0 and "deck
finished", because the runner only took error lines, an abort or a missing end as failure. "Transient solution
failed" and a transient with no data rows are now failed runs. Runs for the third fault by hand, 2026-12-21,
schematic.

### Prescaler passing its clock undivided on a fast, hot die
At fast process and 125 C the prescaler passed 3.0 GHz undivided at 0.665 V and at 0.735 V, and below about 3.3 GHz
the loop's feedback doubles, so N = 12 could not lock there. While ck is high after q3 has fallen, node a is held low
by its capacitance alone (Nt2 off with ck high, Nt3 off with q3 low), and the off slvt clock pmos Nt2 lifted it past
the threshold of the slvt stack Nt5/Nt6 within the half-period, which discharged b and pulled q3 high a second time.
No sign-off corner is fast and hot, so bench divider passed. Nt2 on rvt alone still failed at 0.5 GHz at 0.735 V,
through the precharge pmos Nt4 into a held-low b. Both clock pmos that face a held node while ck is high are now rvt,
which leaks about 30 times less (1.7 against 54 nA a fin at ff, 125 C) for 0.7 of the drive. The prescaler then
divides 0.3 GHz at fast process and 125 C at both supplies and 30 GHz at the fast corner (presc.sp by hand,
2026-12-25, schematic). Row divider_low_margin read -100 at fast on commit 9da2279 and is met at every corner with
the rvt devices (signoff sim divider, 2026-12-25, schematic).

## The loop

### Settling run stopped with "Timestep too small"
The settling run stopped at the first PFD event whenever its largest step was 10 ps or more, because the PFD's hold
latch started at its metastable point and the default chgtol (1e-14 C) hid a 0.15 fF node's charge from the step
control. The benches start the latch by .ic and the sign-off's options carry chgtol = 1e-18. Recorded with commit
8070c61 (2026-12-20).

### Settling run forced to 0.7 ps steps everywhere
10 ns of a settling run took 400 s and the charge pump's nodes swung at 18 GHz, because the ring's gain was typed as
1.1e16 Hz/A, a thousand times too large, so fb toggled every 53 ps and the charge pump only followed the PFD. The
loop bench takes every fitted figure from the ring bench at the same corner, and cp_loop shows every charge-pump node
settled within 0.5 ns of a pulse. Settling run by hand, recorded with commit 8070c61 (2026-12-20).

### Settling run needs steps of 5 ps or less
With the charge tolerance fixed, the settling run still stopped with "Timestep too small" at largest steps of 10, 20
or 40 ps, while the PFD alone ran with 40 ps. The cause was not found, beyond the kit's models being known to need
small steps. The largest step is 5 ps, about 2 s of run time per ns of loop time. Recorded with commit 8070c61
(2026-12-20).

### Transistor run a cycle short over the ten-cycle window
The first transistor run at typ counted 239 output cycles over ten reference cycles, not 240, because the counter's
release time alone set a preset offset of -124 ps. A first run without reference edges now finds the counter's first
edge, the reference edge is placed 60 ps before it, and the count is interpolated between edges. Transistor run at
typ, recorded with commit 5e986cf (2026-12-20).

### Settling run too short at the slow corner
300 ns from the preset left slow 599 ppm and fast 30 ppm from 6 GHz. The tail was taken for a slow pole (design
review L6) but is the loop's own second-order ringing at slow, where the ring's gain near 6 GHz is 6.4 GHz/V. A 480
ns settling run gives 4.3 ppm at slow and 0.69 ppm at typ (by hand, schematic, recorded with commits 5e986cf and
090a143, 2026-12-20).

### Hop run stopped the whole loop bench at the slow corner
At slow the hop had not settled to 200 ppm by the end of the hop run, and the bench exited without any figure,
because a figure without a row could fail the bench. The hop's settling time is printed only when it settles, with
hop_settled = 0 or 1. Recorded with commit 5e986cf (2026-12-20).

### Transistor run cannot start at the fast corner
At ff, 0.735 V, -40 C ngspice found no operating point for the analog top with any .ic, gmin, gear or .nodeset, and
`uic` started the V2I's filter from 0 V. The counter's seven flops had no initial condition (design review L5). .ic
on every counter flop at its held state lets source stepping finish at every corner. Sign-off run recorded with
commit f5b406c (2026-12-20).

### Transistor run pulled in at the slow corner
At slow the count was 3 cycles over and the 50 ps offset grew to -490 ps, because the start voltage came from a ring
fit with an ideal 20 uA bias. The start voltage is solved on the transistor top to 20 ppm, and the run's figures are
refused unless its open-loop stretch lies within 50 ppm. Sign-off run recorded with commit f5b406c (2026-12-20).

### Transistor run's start drifted
The open-loop runs drifted after their start, because a 100 ps pre pulse pulled vctrl 0.7 mV toward vpre. The
transistor and open-loop runs have no pre pulse. Recorded with commit 090a143 (2026-12-20).

### Operating points that only a transient finds
Where Newton, gmin and source stepping failed, ngspice's transient fallback (optran) let the transistor top at fast
"finish successfully" from a wrong state (vctrl at 0.03 to 0.10 V, no output edge, by hand, 2026-12-22). A run that
needed the fallback is refused (tilehop/sim/spice.py), the ring decks keep the kick at 0.15 vdd, and the top's start
runs try 0.25 vdd where 0.15 finds no point. The failures showed in the CI runs of commits 561b28d and 2d9b605
(schematic).

### The transistor top found no operating point at the slow-cold crossing
At slow, -40 C, 0.665 V the start solve's open-loop run stopped at every kick tried with "timestep too small; initial
timepoint" (bench loop at commit 7f34ba3), because the operating point from a zero guess holds regenerative loops at
their metastable points. The top now starts from a ring run's node voltages with osc high (ring_state deck), without
a kick. At the crossing it gives count error 0, correction 111.5 %, spur -56.3 dBc and 4.52 mW (commit 1674bc8,
2026-12-23).

## Control logic

### The warm tile stayed in READY with its trim at an end
Ramped to the hot end, background trim ran to 0 and set trim_end, but the tile stayed in READY at +22.3 % of gain
error, because start-up left READY only on loss of lock. trim_end in READY now returns start-up to band search (READY
again at -1.6 %). Logic bench, model at typ, 2026-12-21. The circuit's drift stays open (warm_vctrl, warm_gain).

### The logic bench's temperature cases no longer lose lock
With the multiplying DAC's parameters (make params, 2026-12-22), warm_tile_relock and cool_tile_relock no longer lose
lock, because background trim takes the drift. cal_fail_gain_high ended in band_fail, because band search counted the
upper channel at the uncalibrated trim. Band search now fails a band on the lower channel alone (logic bench by hand,
2026-12-22). The two temperature cases are kept as they are and listed as misses.

### The 3.0/3.5 GHz pair ran out of trim
With code 2 in every pair the 3.0/3.5 GHz pair's calibration ended at trim 63 at every corner (model on the make
params parameters, by hand, 2026-12-22), because the channel step is a share 1 / P of the lower channel. The upper
code goes as 1 / P (3 below 4.0 GHz, 2 above, tilehop/bench/model.py), and every pair calibrates at trims 16 to 39.

### The 3.0 GHz channel fails band search at fast
hop_settle_all at fast failed, because band 0 counts 78.7 at the window centre against 64 and the margin of 8 (model,
2026-12-22). Band search now accepts a band within 64 - REACH_UP to 64 + REACH_DOWN (design review L20, commit
073468d). hop_settle_all is then met at 98.7 / 97.6 / 81.4 ns (signoff sim, model, 2026-12-23 and 24), with 0.25
count to spare at fast, a thin margin. A lower band 0 at fast remains the better fix.

### Band search refused the 3.0 GHz channel on a fast, hot die
With REACH_DOWN at 15 the 3.0/3.5 GHz pair still failed at fast and 125 C, where band 0 counts 82.9 to 89.7 (the design
review, reach-F1, ring deck and Icarus), because the default came from band 0 at slow, which
REACH_DOWN never judges. REACH_DOWN binds only in band 0 and its default is 28. Recorded with commit 37b1d24
(2026-12-24).

## Mismatch loop

### Gain error 41 to 71 % after trim
The mismatch loop gave gain_err_pct 70.8 / 40.8 / 65.7 % at typ / slow / fast with trims at 0 or 63 in most seeds
(tilehop/bench/mismatch.py by hand, 2026-12-20, schematic). The cause was the bias cell's spread (see Bias cell,
Currents spread tens of percent under mismatch). With the bias cell left nominal, 7 of 8 seeds at slow trimmed to
within 1.3 %.

### Gain error of one seed with a nominal bias (open)
At slow with a nominal bias cell, seed 5 stayed at -42 % after trim, its ring giving 2.96 GHz/mA against 6.0. The
suspected cause, not checked device by device, is the ring's single-device summing and starving mirrors. Mismatch
loop by hand, schematic, recorded with commit 0c88d12 (2026-12-20).

### Trim step of 4.2 to 4.6 % at the 7 to 8 carry
The worst adjacent trim step was 4.2 to 4.6 % of the gain at the carry from the binary bits into a weight-8 cell
(design review R9), but the error left after the search was 1.3 % or less, so no fix was needed. Mismatch loop by
hand, schematic, recorded with commit 0c88d12 (2026-12-20).

### The mismatch bench asked the DAC's input for negative current
Bench twopoint at typ stopped with "ring curve: current 49.5/-14.2 uA outside the plateaus", because in the
current-fed ring the DAC diode carries the DAC's current alone. The curve is taken 120 mV below the window centre. By
hand, 2026-12-21, schematic (commit 043387d).

### The mismatch bench's band search misplaced the band
Bench twopoint at typ chose band 11 for 4.5 GHz where band 9 holds it, because a 0.8 ns plateau could show too few
edges of band 10's ring and read as 0 Hz. A 1.2 ns plateau fixed it. By hand, 2026-12-21, schematic (commit 043387d).

### Seeds of the mismatch loop that the ring curve cannot measure
The loop measured 6 of 8 seeds at typ, 8 at slow and 3 at fast (by hand, 2026-12-21, schematic), because the bias
cell's mismatch moved the ring's whole band plan. No fix was made in that ring. The bench names the seeds it could
not measure, and the rows then fail as not measured.

### The mismatch loop's DAC run held the summing node at a fixed voltage
The DAC run fed the DAC from ibp and held idac, which leaves the multiplying DAC without its reference. The DAC run
now takes the seed's own ring as reference and load at its 4.5 GHz control voltage. Recorded with commit 82be977
(2026-12-22).

## Sign-off run time

### The flow ran past its sign-off time at the lowest priority
In a sign-off run of commit 0318c10 (2026-12-21, stopped by hand after 35 minutes) the 30-minute bound ended the flow
during global routing, because at nice 10 beside the loop chains it got little of the machine. The flow runs at nice
5 with a 60-minute bound.

### A faster matrix solver could not start the top (not adopted)
The KLU solver found no operating point for a copy of the transistor top's open-loop run (typ, by hand, 2026-12-21),
though it ran the ring deck 10 % faster. It was not looked into further, and the decks keep the default solver (the
sign-off manual, Where the sign-off's CPU goes).

### A loaded sign-off failed a sound run on the wall clock
The CI run of commit 412436f (2026-12-22, 8 cores) failed bench loop at slow with "ngspice ran past 3600 s", because
the limit was on the wall clock and the loaded machine was 2.2 to 2.7 times slower. The backstop is the run's own CPU
time (RLIMIT_CPU, four hours, tilehop/sim/spice.py).

### The sign-off ran past its budgets on a loaded, slower machine
The CI run of commit 3305b8e (2026-12-22, 8 cores) took 1 h 56 min and ended SIGNOFF FAIL, bench blocks and bench
logic having no value, because the machine ran about 2.7 times slower and the whole CPU time set its length. The
sweeps moved to make targets (the corner sweeps record), the mismatch loop runs four seeds at a time, the logic cases
run in three groups, and the long benches stop at 110 minutes (commits 0a85a5a, f4c3445, ef48e87 and 680370b).

### The sign-off ended at CI's limit with the divider past its budget
The CI run of commit 0f70967 (2026-12-23) ended SIGNOFF FAIL after 7,131 s with divider_margin without a value,
because it needed about 760 CPU-minutes. Decks without mismatch fold identical units (tilehop/sim/fold.py). The
fold's CI run (commit 0a6ced2, 2026-12-23) still lost bench divider at nice 10, so the short benches run at normal
priority.

### Bench blocks past a budget set from its time alone
The CI run of commit 8ddceb7 (2026-12-23, stopped by hand after 52 minutes) had no value for bench blocks' rows after
its 40 minutes, because that budget came from the bench's time alone while its runs go at nice 5 and 10 under a load
of 25 to 35. Bench blocks stops at 90 minutes.

### A logic change without the area record's rerun
The CI run of commit 92d4065 (2026-12-24, stopped by hand in its faults' part) missed flow_area_record at 0.85 %
against 0.5 %, because band search's pick was rewritten and `make flow` was not rerun. The pick is back as at commit
927a965 (commit 5744797), and a logic change must come with `make flow` in the same commit.

### Fault patches left on the cells' old comments
The CI run of commit 3787a34 (2026-12-24 06:44 to 07:25 UTC) passed spec 44 of 45 with every figure equal to the CI
run of commit 927a965, but four faults could not be planted (faults 2 of 6, SIGNOFF FAIL), because their patches'
context lines were the cells' comments, which had just been rewritten. Each patch was written again on the new cells
with the same device change; the patched netlists equal the old ones line for line without comments.
