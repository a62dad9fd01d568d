* tilehop settling run: transistor bias, PFD, charge pump, filter and DAC; ring and dividers behavioural
* The ring and the divider chain stand as a phase integrator fitted to this corner's ring bench (the settling form
* that the specification allows where the whole transistor loop would take too long): frequency
*   f = f0 + k1 (vctrl - v0) + k2 (vctrl - v0)^2 + ki idac
* with idac the DAC's current into the ring's DAC diode (its two devices stand in the deck, so the DAC's output
* sits at the voltage that its own current gives, as in the ring).
* Everything else is the IP's own cells. The loop starts with pre high (vctrl and the integrating node tied to vpre,
* PFD reset), pre falls before the first reference edge, and the divider starts with a phase error.
* A hop: from divider cycle khop on, the divider divides by n1 instead of n0, and the DAC's code sources move from
* code a to code b at tcode (a falling reference edge before that cycle); the DAC takes the code on that ld pulse.
.include "header.spice"
.include "cells.spice"
.param fref = 250e6
.param tref0 = 2n
.param phd0 = -0.6
.param tpre = 1.5n
.param vcinit = 0.35
.param tstop = 800n
.param n0 = 24
.param n1 = 24
.param khop = 1e9
.param tcode = 1
.param bb0 = 1
.param bb1 = 1
.param bb2 = 1
.param bb3 = 1
.param ca0 = 0
.param ca1 = 1
.param ca2 = 0
.param ca3 = 0
.param cb0 = 0
.param cb1 = 1
.param cb2 = 0
.param cb3 = 0
.param tt0 = 0
.param tt1 = 0
.param tt2 = 0
.param tt3 = 0
.param tt4 = 0
.param tt5 = 1
.param f0 = 6e9
.param v0 = 0.35
.param k1 = 5e9
.param k2 = 0
.param ki = 1e13
.param cvc = 2f

* supply of the IP's blocks (its current is the blocks' power in this run)
Vdd vdd 0 {vdd}

* reference: 250 MHz with 20 ps edges through 300 ohm
Vref refs 0 PULSE(0 {vdd} {tref0} 20p 20p {0.5/fref-20p} {1/fref})
Rref refs ref {fstep == 0 ? 300 : 1e12}
* frequency-step run (fstep not 0): the reference comes instead from this source, with 16 ps (10-90 %) edges through
* 300 ohm, rising edges (50 %) at tref0 + 10 ps + k / fref and from tfstep on at fref (1 + fstep); low until its first
* edge. With fstep = 0 it is off and the plain clock above drives ref.
.param fstep = 0
.param tfstep = 1
Bstep srefs 0 V = (time > tref0 - 0.4/fref) ? {fstep == 0 ? 0 : 1}*vdd/2*(1 + tanh(87*sin(2*pi*(fref*(time - tref0 - 10p) + fref*fstep*max(time - tfstep, 0))))) : 0
Rstep srefs ref {fstep == 0 ? 1e12 : 300}

* static inputs through 1 kohm
Vpd pds 0 0
Rpd pds pd 1k
Vpre pres 0 PWL(0 {vdd} {tpre} {vdd} {tpre+20p} 0)
Rpre pres pre 1k
Vb0 b0s 0 {bb0*vdd}
Rb0 b0s b0 1k
Vb1 b1s 0 {bb1*vdd}
Rb1 b1s b1 1k
Vb2 b2s 0 {bb2*vdd}
Rb2 b2s b2 1k
Vb3 b3s 0 {bb3*vdd}
Rb3 b3s b3 1k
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
* the code moves from a to b at tcode, with 20 ps edges
Vc0 c0s 0 PWL(0 {ca0*vdd} {tcode} {ca0*vdd} {tcode+20p} {cb0*vdd})
Rc0 c0s c0 1k
Vc1 c1s 0 PWL(0 {ca1*vdd} {tcode} {ca1*vdd} {tcode+20p} {cb1*vdd})
Rc1 c1s c1 1k
Vc2 c2s 0 PWL(0 {ca2*vdd} {tcode} {ca2*vdd} {tcode+20p} {cb2*vdd})
Rc2 c2s c2 1k
Vc3 c3s 0 PWL(0 {ca3*vdd} {tcode} {ca3*vdd} {tcode+20p} {cb3*vdd})
Rc3 c3s c3 1k

* the IP's transistor blocks of this run
Xbias pd ibn ib vpre vdd 0 bias
Xpfd ref fb pre up upb dn dnb early vdd 0 pfd
Xcp up upb dn dnb vctrl ibn vdd 0 cp
Xlf vctrl pre vpre 0 lf
Xdac c0 c1 c2 c3 t0 t1 t2 t3 t4 t5 ld ir idac vdd 0 dac

* behavioural ring, fitted: vctrl sees the V2I's gate; idac the ring's DAC diode (eight NSU units of cells/ring.sp,
* drawn as one self-cascode of their fins over their resistors in parallel) through a 0 V meter; ib is sunk by the ring's ib diode (its two units), so
* the bias cell carries its real load; the DAC's reference ir is the ring's own copy of I_r (one V2I unit on vctrl and
* one fixed-current unit on the ib diode, the devices of cells/ring.sp), so the DAC's current follows vctrl as in the ring
Cvc vctrl 0 {cvc}
Vsum idac sumd 0
Nsumd sumd sumd summ 0 nmos_slvt nfin=384
Nsums summ sumd sumr 0 nmos_slvt nfin=96
Rsums sumr 0 {412.5*rscale}
Cw_summ summ 0 0.15f
Cw_sumr sumr 0 0.15f
NIB0s ib0m ib ib0r 0 nmos_slvt nfin=2
RIB0 ib0r 0 {8000*rscale}
NIB0d ib ib ib0m 0 nmos_slvt nfin=16
NIB1s ib1m ib ib1r 0 nmos_slvt nfin=2
RIB1 ib1r 0 {8000*rscale}
NIB1d ib ib ib1m 0 nmos_slvt nfin=16
NVC ir vctrl svc 0 nmos_slvt nfin=5
RVC svc 0 {8400*rscale}
NFCs fcm ib fcr 0 nmos_slvt nfin=2
RFC fcr 0 {8000*rscale}
NFCd ir ib fcm 0 nmos_slvt nfin=16
Cw_ib0m ib0m 0 0.15f
Cw_ib1m ib1m 0 0.15f
Cw_fcm fcm 0 0.15f
Cw_ir ir 0 0.15f
Bfq fq 0 V = (f0 + k1*(v(vctrl)-v0) + k2*(v(vctrl)-v0)*(v(vctrl)-v0) + ki*i(Vsum))*1e-9
* behavioural divider chain: its phase in divider cycles; n1 from cycle khop on
Bphd 0 phd I = v(fq)/(v(phd) >= khop ? n1 : n0)
Cphd phd 0 1n
* fb rises where the divider's phase is whole; ld is high for the first 7% of each divider cycle
Bfb fbi 0 V = vdd/2*(1+tanh(200*sin(2*pi*v(phd))))
Rfb fbi fb 300
Bld ldi 0 V = vdd/2*(1+tanh(200*(cos(2*pi*(v(phd)-0.035)) - cos(2*pi*0.035))))
Rld ldi ld 300
* the ring's output buffer and the counter's fb load stand as these
Cfbl fb 0 0.5f

* start: filter nodes preset; the DAC's register holds its code from the start (its slave node gi = not c drives the idac switches, gd = c the dump switches)
.ic v(phd)={phd0} v(vctrl)={vcinit} v(xlf.n1)={vcinit} v(xpfd.e)=0 v(xpfd.eb)={vdd}
+ v(xdac.gi0)={(1-ca0)*vdd} v(xdac.gd0)={ca0*vdd}
+ v(xdac.gi1)={(1-ca1)*vdd} v(xdac.gd1)={ca1*vdd}
+ v(xdac.gi2)={(1-ca2)*vdd} v(xdac.gd2)={ca2*vdd}
+ v(xdac.gi3)={(1-ca3)*vdd} v(xdac.gd3)={ca3*vdd}
.tran 2p {tstop} 0 5p
.control
run
wrdata settle.txt v(fq) v(vctrl) v(phd) v(ref) v(fb) i(Vsum) i(Vdd) v(xlf.n1)
echo deck finished
.endc
.end
