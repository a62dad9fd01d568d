# PFD and charge pump: versions that did not work

## CP replica amplifier with a plain complementary five-transistor output
The first replica amplifier was two five-transistor halves (NMOS pair, PMOS pair) with their outputs tied.
At vctrl = 0.5 V only the NMOS half was alive, and its output cannot fall below its own tail node (about
0.28 V), while the UP gate vbp had to reach about 0.18 V. The replica node x stayed 70 mV below vctrl and
UP fell 16 % below DN at the window top. Fix: cp_rep, whose NMOS half mirrors both pair currents to the
output (output swings to near vss); mismatch came down to 2 % at the top.

## CP dump buffer with 10 uA tails
With one source steered to vctrl and the other still dumping, the dump node must absorb a whole 60 uA.
A buffer of 10 uA tails could not: in the static bench the dump node fell to 0.05 V (UP on) or rose to
the rail (DN on), which would have meant charge sharing after every long pulse. Fix: cp_buf with 80 uA
tails (tail devices 16 fins), each half able to carry the full source current.

## PFD reset delay of two extra inverters
Two minimum inverters between NAND(UP, DN) and the reset NAND gave a both-high time of 43 ps at typ and
59 ps at slow, at the 60 ps limit. The element's own loop is already several times longer than the
4-5 ps turn-on of the CP switches. Fix: the delay inverters were removed (43 ps at slow, 30 ps at typ).

## CP clamp reference at vdd - 0.12 V, 16-fin sink
With vlim = vdd - 10 uA x 12 kohm the clamp settled at vdd - 0.08 V, 35-70 mV above vlim. The sink's
gate cannot fall below the comparator's tail node (about vctrl - 0.3 V), and 16 pmos_lvt fins at that
|Vgs| carry only about 40 uA, less than the UP current. Fix: 32 fins and 16 kohm (vlim = vdd - 0.16 V);
the clamp sits at vdd - 0.12 V at typ.

## CP UP source out of headroom at the slow corner
With 2-fin PMOS units and 6-fin UP switches, at slow (0.665 V, window top 0.465 V) the replica loop
drove vbp down to 0.03 V and still could not reach 10 uA: UP fell 21 % below DN at the window top.
Fix: UP and replica PMOS units 4 fins, UP switches 12 fins (replica switch 2 fins); mismatch 2.8 % at
slow, then 0.7 % after the NMOS side got the same treatment (4-fin units, 12-fin switches), which also
lifted DN at vctrl = 0.2 V from 52.7 to 56.7 uA at typ.

## PFD bench: time step stalled with ref and fb edges 0.75 ps apart
At dt_ps = -0.75 the two PULSE breakpoints fell 0.75 ps apart and ngspice stopped with "timestep too
small" (an artefact of the sources, not of the circuit). Fix: `.option minbreak=0.2p` in the bench.

## CP replica following the fast vctrl ripple
With the replica amplifier comparing x directly with vctrl, a 500 ps UP pulse into the bench's 1 kohm
raised vctrl by 90 mV; to drag x (and its 1 pF Miller capacitor) after it the loop pulled vbp 50 mV
down and UP delivered 89 uA, 44.6 fC instead of 30 fC. Fix: the replica's reference is vctrl through a
100 kohm / 200 fF low-pass (20 ns); the same pulse now gives 29.7 fC.

## CP "oscillating at 18 GHz" in a settling run: the divider model, not the CP
A settling run showed xcp.sn swinging 0.19-0.31 V with a 54 ps period and the solver at 0.7 ps steps. The
run's behavioural ring read f = f0 + k1 (vctrl - v0) + ki idac with ki = 1.1e16 Hz/A and the DAC's whole
40.6 uA, not its change: f = 453 GHz, so fb toggled every 53 ps and the PFD fired DN at 18.9 GHz; the CP
followed each pulse. benches/cp_loop.sp (real bias, PFD, filter, 250 MHz clocks) shows every CP node settled
within 0.5 ns of a pulse and 25 steps/ns between clock edges; with pfb=53p it repeats the symptom. No CP change.

## CP clamp reference vdd - 16 kohm x bias current, with the real bias at slow
cp_loop at slow with vctrl at 0.45 V delivered no net charge: the real bias cell gives 12 uA at slow and
rscale is 1.15, so vlim fell to 0.44 V and the clamp sank 9.5 uA at 0.45 V and 23 uA at 0.46 V, inside the
window (top 0.465 V). benches/cp.sp's ideal 10 uA hid it. Fix: vlim from a 16k/54k divider (0.771 vdd);
sink below 1 nA at 0.47 V at slow with the real bias, clamp vdd - 0.115 V at all three corners.
