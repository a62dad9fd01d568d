* transistor run: the whole tilehop analog top on transistors, started in lock with a small phase offset
* The filter's two nodes start at one voltage (.ic), solved beforehand by open-loop runs of this deck (no reference
* edge) so that the transistor ring runs at N times the reference there; the DAC's register starts at its code, the
* counter's flip-flops at their held state, the ring and the prescaler mid-cycle. The counter is held (hold) until
* thold and its first edge comes P prescaler cycles later; the reference's first edge (tref0) sets the preset phase
* offset. The run goes on for tstop; the edges, the supply current and vctrl go to wrdata.
* Loads: 10 fF on out, a logic input on fb and early. Reference and static inputs through real source resistance.
.include "header.spice"
.include "cells.spice"
.include "top.spice"
* the ring's and prescaler's wire estimate (0.30 fF in the doubled-wire view)
.param wire_rp = 0.15f
.param fref = 250e6
* the ring's node voltages at an instant with osc high, from benches/ring_state.sp (tilehop.bench.transistor.ring_state)
.param ring_osc = 0
.param ring_n1 = 0
.param ring_n2 = 0
.param ring_n3 = 0
.param ring_r1 = 0
.param ring_r2 = 0
.param ring_r3 = 0
.param ring_vr = 0
.param ring_cb10 = 0
.param ring_cb11 = 0
.param ring_cb12 = 0
.param ring_cb13 = 0
.param ring_cb20 = 0
.param ring_cb21 = 0
.param ring_cb22 = 0
.param ring_cb23 = 0
.param ring_cb30 = 0
.param ring_cb31 = 0
.param ring_cb32 = 0
.param ring_cb33 = 0
.param tref0 = 5n
.param thold = 0.85n
.param tpre = 100p
.param pre0 = 1
.param tstop = 60n
.param vcinit = 0.35
.param vc1init = 0.35
.param bb0 = 1
.param bb1 = 1
.param bb2 = 1
.param bb3 = 1
.param cc0 = 0
.param cc1 = 1
.param cc2 = 0
.param cc3 = 0
.param tt0 = 0
.param tt1 = 0
.param tt2 = 0
.param tt3 = 0
.param tt4 = 0
.param tt5 = 1
.param pp0 = 0
.param pp1 = 0
.param pp2 = 1
.param pp3 = 1

* the IP's supply (its current is the IP's power)
Vdd vdd 0 {vdd}
Vq vq 0 {vdd}

* reference: 250 MHz with 20 ps edges through 300 ohm
Vref refs 0 PULSE(0 {vdd} {tref0} 20p 20p {0.5/fref-20p} {1/fref})
Rref refs ref 300
* pre: with pre0 = 1 a pulse of tpre at the start (the preset from vpre of the whole loop); with pre0 = 0 pre stays
* low, so that vctrl and the filter's C1 node keep their start voltages (a 100 ps pulse pulled vctrl 0.7 mV towards
* vpre, which then crept back through R1 over the next nanoseconds); the PFD's elements start reset either way,
* since ref and fb are low at the operating point. hold: the counter held until thold
Vpre pres 0 PWL(0 {pre0*vdd} {tpre} {pre0*vdd} {tpre+20p} 0)
Rpre pres pre 1k
Vhold holds 0 PWL(0 {vdd} {thold} {vdd} {thold+20p} 0)
Rhold holds hold 1k
Rpd pd 0 1k
* static codes through 1 kohm
Vb0 b0s 0 {bb0*vdd}
Rb0 b0s b0 1k
Vb1 b1s 0 {bb1*vdd}
Rb1 b1s b1 1k
Vb2 b2s 0 {bb2*vdd}
Rb2 b2s b2 1k
Vb3 b3s 0 {bb3*vdd}
Rb3 b3s b3 1k
Vc0 c0s 0 {cc0*vdd}
Rc0 c0s c0 1k
Vc1 c1s 0 {cc1*vdd}
Rc1 c1s c1 1k
Vc2 c2s 0 {cc2*vdd}
Rc2 c2s c2 1k
Vc3 c3s 0 {cc3*vdd}
Rc3 c3s c3 1k
Vt0 t0s 0 {tt0*vdd}
Rt0 t0s t0 1k
Vt1 t1s 0 {tt1*vdd}
Rt1 t1s t1 1k
Vt2 t2s 0 {tt2*vdd}
Rt2 t2s t2 1k
Vt3 t3s 0 {tt3*vdd}
Rt3 t3s t3 1k
Vt4 t4s 0 {tt4*vdd}
Rt4 t4s t4 1k
Vt5 t5s 0 {tt5*vdd}
Rt5 t5s t5 1k
Vp0 p0s 0 {pp0*vdd}
Rp0 p0s p0 1k
Vp1 p1s 0 {pp1*vdd}
Rp1 p1s p1 1k
Vp2 p2s 0 {pp2*vdd}
Rp2 p2s p2 1k
Vp3 p3s 0 {pp3*vdd}
Rp3 p3s p3 1k

Xtop ref fb early out pd pre hold b0 b1 b2 b3 c0 c1 c2 c3 t0 t1 t2 t3 t4 t5 p0 p1 p2 p3 vdd 0 tilehop_analog wire_rp={wire_rp}
Cout out 0 10f
Cfb fb 0 0.5f
Cearly early 0 0.5f

* the counter's seven static flip-flops at the state that hold gives them (master node m = D, slave node s = not D):
* the count register at its load value P (P = 6..12 as used here, so the load value is P itself), pre_r = 1,
* ld_r = 0, out_r = 0. Without these the operating point solves seven bistable latches from a zero guess: their
* metastable point has the highest loop gain at -40 C, Newton and gmin stepping fail for the whole top at every
* corner, and at fast source stepping failed too (band 9, vctrl 0.30 V); where it passed, the latches came out in
* any state (fb and ld high with hold high, in a run of the prescaler and counter alone at fast).
* start: filter nodes preset; the DAC's register holds its code from the start (its slave node gi = not c drives
* the idac switches, gd = c the dump switches). The ring's stage, restoring, rail and band-switch nodes and osc start
* where a ring run at the start voltage had them with osc high, the prescaler in the state that osc high gives it
* (clock low, q3 low, a and b high), so the operating point solves no ring or divider at its metastable point and
* holds no node against its driver. A kick on n1 alone left the top's operating point to chance, and at ss, -40 C,
* 0.665 V no kick found one (the design failures).
.ic v(xtop.vctrl)={vcinit} v(xtop.xlf.n1)={vc1init} v(xtop.xpfd.e)=0 v(xtop.xpfd.eb)={vdd}
+ v(xtop.osc)={ring_osc}
+ v(xtop.xring.n1)={ring_n1} v(xtop.xring.n2)={ring_n2} v(xtop.xring.n3)={ring_n3} v(xtop.xring.r1)={ring_r1}
+ v(xtop.xring.r2)={ring_r2} v(xtop.xring.r3)={ring_r3} v(xtop.xring.vr)={ring_vr} v(xtop.xring.cb10)={ring_cb10}
+ v(xtop.xring.cb11)={ring_cb11} v(xtop.xring.cb12)={ring_cb12}
+ v(xtop.xring.cb13)={ring_cb13} v(xtop.xring.cb20)={ring_cb20}
+ v(xtop.xring.cb21)={ring_cb21} v(xtop.xring.cb22)={ring_cb22}
+ v(xtop.xring.cb23)={ring_cb23} v(xtop.xring.cb30)={ring_cb30}
+ v(xtop.xring.cb31)={ring_cb31} v(xtop.xring.cb32)={ring_cb32} v(xtop.xring.cb33)={ring_cb33}
+ v(xtop.xpresc.q3)=0 v(xtop.xpresc.a)={vdd} v(xtop.xpresc.b)={vdd}
+ v(xtop.xdac.gi0)={(1-cc0)*vdd} v(xtop.xdac.gd0)={cc0*vdd}
+ v(xtop.xdac.gi1)={(1-cc1)*vdd} v(xtop.xdac.gd1)={cc1*vdd}
+ v(xtop.xdac.gi2)={(1-cc2)*vdd} v(xtop.xdac.gd2)={cc2*vdd}
+ v(xtop.xdac.gi3)={(1-cc3)*vdd} v(xtop.xdac.gd3)={cc3*vdd}
+ v(xtop.xcnt.xf0.m)={pp0*vdd} v(xtop.xcnt.xf0.s)={(1-pp0)*vdd}
+ v(xtop.xcnt.xf1.m)={pp1*vdd} v(xtop.xcnt.xf1.s)={(1-pp1)*vdd}
+ v(xtop.xcnt.xf2.m)={pp2*vdd} v(xtop.xcnt.xf2.s)={(1-pp2)*vdd}
+ v(xtop.xcnt.xf3.m)={pp3*vdd} v(xtop.xcnt.xf3.s)={(1-pp3)*vdd}
+ v(xtop.xcnt.xfp.m)={vdd} v(xtop.xcnt.xfp.s)=0
+ v(xtop.xcnt.xfl.m)=0 v(xtop.xcnt.xfl.s)={vdd}
+ v(xtop.xcnt.xfo.m)=0 v(xtop.xcnt.xfo.s)={vdd}
.tran 1p {tstop} 0 3p
.control
run
wrdata tr.txt v(ref) v(fb) v(out) i(Vdd) v(xtop.vctrl) v(xtop.ld)
echo deck finished
.endc
.end
