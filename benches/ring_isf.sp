ring_isf bench: impulse sensitivity function of the ring from small charge kicks, in one transient
* The ring bench's ring at 6 GHz, kicked by current pulses into n1, n2 and n3 in turn. The spacing tsp is a whole
* number of cycles plus 1/nkick of one, so that the kicks fall at phases over a whole cycle and each settles before
* the next. The ISF is a deterministic sensitivity, and what is built on it is an estimate.
.include "header.spice"
.include "cells.spice"

* control voltage, band, DAC current and bias
.param vc = 0.35
.param bit0 = 1
.param bit1 = 1
.param bit2 = 1
.param bit3 = 1
.param iadd = 0
.param ibias = 20u

* ring and osc wire, 0.30 fF in the doubled-wire view
.param wire_rp = 0.15f

* kicks and run, nkick a multiple of three with tstop ending the trains after it
.param ik = 0.5m
.param tedge = 1p
.param tflat = 2p
.param tstart = 2n
.param tsp = 0.7n
.param nkick = 36
.param tstop = 28n
.param tmax = 1p

* stop time and step for the control block
.csparam tstop = {tstop}
.csparam tmax = {tmax}

.option method=trap
* A 10 Gohm shunt on every node gives the nodes of the off band switches a DC path. Without it the operating point
* fails at fast.
.option rshunt=1e10

* ring supply
Vring vddr 0 {vdd}
Vaux vdda 0 {vdd}

* bias, with the DAC's code-2 current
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

* ir load, the DAC's twelve 1-fin reference units over 50 k drawn as one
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

* one kick train a node, nkick / 3 pulses each
Ik1 0 xring.n1 PULSE(0 {ik} {tstart} {tedge} {tedge} {tflat} {3*tsp})
Ik2 0 xring.n2 PULSE(0 {ik} {tstart + tsp} {tedge} {tedge} {tflat} {3*tsp})
Ik3 0 xring.n3 PULSE(0 {ik} {tstart + 2*tsp} {tedge} {tedge} {tflat} {3*tsp})

* n1 starts at 0.15 vdd to kick the ring off its metastable point. Held at 0 V it took the whole rail current, and
* the transistor top found no operating point at typ.
.ic v(xring.n1)={0.15*vdd}

.control
tran 1p $&tstop 0 $&tmax
let vsup = v(vddr)

* supply current and idac
meas tran iavg avg i(vring) from=1n to=$&tstop
let idd_ma = -iavg*1e3
echo "idd_ma = $&idd_ma"
meas tran vsum avg v(idac) from=1n to=$&tstop
echo "vidac = $&vsum"

* node waveforms
option numdgt=12
wrdata isf.txt v(xring.n1) v(xring.n2) v(xring.n3) v(osc)
echo deck finished
.endc
.end
