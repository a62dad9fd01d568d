ring_isf bench: impulse sensitivity function of the ring from small charge kicks, in one transient
* The ring of benches/ring.sp with the same loads and bias (ib from an ideal 20 uA, the DAC's current added at the
* summing node), at the band and control voltage that put it at 6 GHz. After a start-up of tstart, nkick charge
* kicks: kick j (j = 0, 1, ...) goes into stage node n1, n2, n3 in turn (node j mod 3) at
* tstart + j tsp. tsp is a whole number of cycles plus 1/nkick of a cycle (of this deck's own period, measured by a
* run without kicks, ik = 0), so the kicks of each node fall at phases spread over one cycle, and each kick is
* followed by several cycles in which its phase shift settles.
* Each kick is a trapezoid of current from vss into the node (rise and fall tedge, flat top tflat): charge
* ik (tflat + tedge). The phase shift of each kick is read (tilehop.bench.rj) from the nodes' crossings against the
* edge train before it; nothing here is a noise run: the ISF is a deterministic sensitivity, and what is built
* on it is an estimate.
.include "header.spice"
.include "cells.spice"

.param vc = 0.35
.param bit0 = 1
.param bit1 = 1
.param bit2 = 1
.param bit3 = 1
.param iadd = 0
.param ibias = 20u
* the ring's wire estimate, and osc's (0.30 fF in the doubled-wire view)
.param wire_rp = 0.15f
* kicks: current, edges, flat top, first kick, spacing, count (a multiple of 3: the record's; tstop ends the
* trains after it), stop time, largest step
.param ik = 0.5m
.param tedge = 1p
.param tflat = 2p
.param tstart = 2n
.param tsp = 0.7n
.param nkick = 36
.param tstop = 28n
.param tmax = 1p
* the stop time and step for the control block
.csparam tstop = {tstop}
.csparam tmax = {tmax}

.option method=trap
* a 10 Gohm shunt on every node: the off band switches leave nodes without a DC path (the op fails at fast)
.option rshunt=1e10

* the ring has its own supply source, as in benches/ring.sp
Vring vddr 0 {vdd}
Vaux vdda 0 {vdd}

* bias as in benches/ring.sp: ibias into ib, the DAC's code-2 current into idac
Iib vdda ib {ibias}
Iadd vdda idac {iadd}

* vctrl through 1 kohm with a small capacitor
Vc vcs 0 {vc}
Rc vcs vctrl 1k
Cc vctrl 0 50f

* band bits from static sources through 1 kohm
Vb0 b0s 0 {bit0*vdd}
Rb0 b0s b0 1k
Vb1 b1s 0 {bit1*vdd}
Rb1 b1s b1 1k
Vb2 b2s 0 {bit2*vdd}
Rb2 b2s b2 1k
Vb3 b3s 0 {bit3*vdd}
Rb3 b3s b3 1k

* the DAC's reference diode as the load of the ring's ir (12 pmos_slvt 1-fin units over 50 k each in cells/dac.sp,
* drawn here as one device of their fins over 50 k / 12)
Nirl ir ir irl vdda vdda pmos_slvt nfin=12
Rirl irl vdda {4167*rscale}
Xring vctrl idac ir ib b0 b1 b2 b3 osc vddr 0 ring wire={wire_rp}

* loads: the presc and obuf inputs, one 4-fin inverter each, plus wire (as benches/ring.sp)
Nlp1 l1 osc vdda vdda pmos_lvt nfin=4
Nln1 l1 osc 0 0 nmos_lvt nfin=4
Nlp2 l2 osc vdda vdda pmos_lvt nfin=4
Nln2 l2 osc 0 0 nmos_lvt nfin=4
Cl1 l1 0 0.5f
Cl2 l2 0 0.5f
Cosc osc 0 {0.85f + wire_rp}

* the kicks: one pulse train a node, period 3 tsp, node k first at tstart + k tsp; a train's last pulse is cut
* by tstop (nkick / 3 pulses a node)
Ik1 0 xring.n1 PULSE(0 {ik} {tstart} {tedge} {tedge} {tflat} {3*tsp})
Ik2 0 xring.n2 PULSE(0 {ik} {tstart + tsp} {tedge} {tedge} {tflat} {3*tsp})
Ik3 0 xring.n3 PULSE(0 {ik} {tstart + 2*tsp} {tedge} {tedge} {tflat} {3*tsp})

* kick the ring off its metastable point: n1 held at 0.15 vdd at the start, below the stages' switching point but
* without shorting the stage that drives it (held at 0 V it took the whole rail current, and the transistor top found
* no operating point at typ); the other stage nodes start where the operating point puts them
.ic v(xring.n1)={0.15*vdd}

.control
tran 1p $&tstop 0 $&tmax
let vsup = v(vddr)
meas tran iavg avg i(vring) from=1n to=$&tstop
let idd_ma = -iavg*1e3
echo "idd_ma = $&idd_ma"
meas tran vsum avg v(idac) from=1n to=$&tstop
echo "vidac = $&vsum"
option numdgt=12
wrdata isf.txt v(xring.n1) v(xring.n2) v(xring.n3) v(osc)
echo deck finished
.endc
.end
