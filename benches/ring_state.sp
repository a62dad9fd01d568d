ring state: the ring at the transistor top's start voltage, from a ramp of its supply, for the top's initial state
* The ring bench's ring and loads, started by a ramp of the ring's own supply rather than a kick, so that no node
* is held. At the operating point every stage then sits at 0 V.
.include "header.spice"
.include "cells.spice"

* settings as in the ring bench
.param vc = 0.35
.param bit0 = 1
.param bit1 = 1
.param bit2 = 1
.param bit3 = 1
.param iadd = 0
.param ibias = 20u
.param wire_rp = 0.15f
.param tstop = 2.5n

.option method=trap
.option rshunt=1e10

* ring supply ramped from 0 V over 100 ps, the rest steady
Vring vddr 0 PWL(0 0 50p 0 150p {vdd})
Vaux vdda 0 {vdd}

* bias
Iib vdda ib {ibias}
Iadd vdda idac {iadd}

* control voltage
Vc vcs 0 {vc}
Rc vcs vctrl 1k
Cc vctrl 0 50f

* band bits
Vb0 b0s 0 {bit0*vdd}
Rb0 b0s b0 1k
Vb1 b1s 0 {bit1*vdd}
Rb1 b1s b1 1k
Vb2 b2s 0 {bit2*vdd}
Rb2 b2s b2 1k
Vb3 b3s 0 {bit3*vdd}
Rb3 b3s b3 1k

* ir load and ring
Nirl ir ir irl vdda vdda pmos_slvt nfin=12
Rirl irl vdda {4167*rscale}
Xring vctrl idac ir ib b0 b1 b2 b3 osc vddr 0 ring wire={wire_rp}

* prescaler and output buffer loads
Nlp1 l1 osc vdda vdda pmos_lvt nfin=4
Nln1 l1 osc 0 0 nmos_lvt nfin=4
Nlp2 l2 osc vdda vdda pmos_lvt nfin=4
Nln2 l2 osc 0 0 nmos_lvt nfin=4
Cl1 l1 0 0.5f
Cl2 l2 0 0.5f
Cosc osc 0 {0.85f + wire_rp}

* last nanosecond kept
.tran 1p {tstop} {tstop-1n} 2p
.control
run
wrdata state.txt v(osc) v(xring.n1) v(xring.n2) v(xring.n3) v(xring.r1) v(xring.r2) v(xring.r3) v(xring.vr)
+ v(xring.cb10) v(xring.cb11) v(xring.cb12) v(xring.cb13) v(xring.cb20) v(xring.cb21) v(xring.cb22) v(xring.cb23)
+ v(xring.cb30) v(xring.cb31) v(xring.cb32) v(xring.cb33)
echo deck finished
.endc
.end
