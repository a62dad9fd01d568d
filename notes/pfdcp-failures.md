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
