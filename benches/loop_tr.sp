* transistor run: the whole tilehop analog top on transistors, started in lock with a small phase offset
* vcinit and vc1init come from open-loop runs of this deck (no reference edge) that put the ring at N times the
* reference.
.include "header.spice"
.include "cells.spice"
.include "top.spice"

* ring and prescaler wire, 0.30 fF in the doubled-wire view
.param wire_rp = 0.15f
.param fref = 250e6

* ring state with osc high, from a ring_state deck run (tilehop/bench/transistor.py)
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

* timing and start
.param tref0 = 5n
.param thold = 0.85n
.param tpre = 100p
.param pre0 = 1
.param tstop = 60n
.param vcinit = 0.35
.param vc1init = 0.35

* band, code, trim and ratio P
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

* supplies, Vdd read as the IP's power
Vdd vdd 0 {vdd}
Vq vq 0 {vdd}

* reference, its first edge at tref0 setting the phase offset
Vref refs 0 PULSE(0 {vdd} {tref0} 20p 20p {0.5/fref-20p} {1/fref})
Rref refs ref 300

* pre, hold and pd
* pre0 = 0 keeps pre low, so that vctrl and the filter's C1 node keep their start voltages. A 100 ps preset pulse
* pulled vctrl 0.7 mV towards vpre, which then crept back through R1. The PFD starts reset either way, because ref
* and fb are low at the operating point.
Vpre pres 0 PWL(0 {pre0*vdd} {tpre} {pre0*vdd} {tpre+20p} 0)
Rpre pres pre 1k
Vhold holds 0 PWL(0 {vdd} {thold} {vdd} {thold+20p} 0)
Rhold holds hold 1k
Rpd pd 0 1k

* band, code, trim and ratio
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

* analog top and loads
Xtop ref fb early out pd pre hold b0 b1 b2 b3 c0 c1 c2 c3 t0 t1 t2 t3 t4 t5 p0 p1 p2 p3 vdd 0 tilehop_analog wire_rp={wire_rp}
Cout out 0 10f
Cfb fb 0 0.5f
Cearly early 0 0.5f

* start state
* The counter's seven flip-flops start in the state that hold gives them (m = D, s = not D), with the count register
* at its load value P, pre_r = 1, ld_r = 0 and out_r = 0. From a zero guess the operating point meets seven bistable
* latches, and Newton and gmin stepping failed for the whole top at every corner (source stepping too at fast).
* Where it passed, the latches came out in any state.
* The DAC's register starts at its code (gi = not c, gd = c). The ring starts where a ring run at the start voltage
* had it with osc high, and the prescaler as osc high leaves it (clock low, q3 low, a and b high), so that no ring or
* divider is solved at its metastable point. A kick on n1 alone left the operating point to chance, and at ss,
* -40 C and 0.665 V no kick found one (the design failures, the loop).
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
