* tilehop settling run: transistor bias, PFD, charge pump, filter and DAC; ring and dividers behavioural
* The ring and the divider chain are a phase integrator fitted to this corner's ring bench, because the whole loop
* on transistors would take too long.
.include "header.spice"
.include "cells.spice"

* reference, start and run length
.param fref = 250e6
.param tref0 = 2n
.param phd0 = -0.6
.param tpre = 1.5n
.param vcinit = 0.35
.param tstop = 800n

* hop, ratio n1 from cycle khop and code b from tcode
.param n0 = 24
.param n1 = 24
.param khop = 1e9
.param tcode = 1

* band, codes a and b, trim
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

* ring fit and its gate load on vctrl
.param f0 = 6e9
.param v0 = 0.35
.param k1 = 5e9
.param k2 = 0
.param ki = 1e13
.param cvc = 2f

* supply of the blocks, read for their power
Vdd vdd 0 {vdd}

* reference
Vref refs 0 PULSE(0 {vdd} {tref0} 20p 20p {0.5/fref-20p} {1/fref})
Rref refs ref {fstep == 0 ? 300 : 1e12}

* Reference for a frequency step, which replaces the clock above when fstep is not 0. Its rising edges cross 50 %
* at tref0 + 10 ps + k / fref, and from tfstep on at fref (1 + fstep).
.param fstep = 0
.param tfstep = 1
Bstep srefs 0 V = (time > tref0 - 0.4/fref) ? {fstep == 0 ? 0 : 1}*vdd/2*(1 + tanh(87*sin(2*pi*(fref*(time - tref0 - 10p) + fref*fstep*max(time - tfstep, 0))))) : 0
Rstep srefs ref {fstep == 0 ? 1e12 : 300}

* pd, pre, band and trim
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

* code a, then b from tcode
Vc0 c0s 0 PWL(0 {ca0*vdd} {tcode} {ca0*vdd} {tcode+20p} {cb0*vdd})
Rc0 c0s c0 1k
Vc1 c1s 0 PWL(0 {ca1*vdd} {tcode} {ca1*vdd} {tcode+20p} {cb1*vdd})
Rc1 c1s c1 1k
Vc2 c2s 0 PWL(0 {ca2*vdd} {tcode} {ca2*vdd} {tcode+20p} {cb2*vdd})
Rc2 c2s c2 1k
Vc3 c3s 0 PWL(0 {ca3*vdd} {tcode} {ca3*vdd} {tcode+20p} {cb3*vdd})
Rc3 c3s c3 1k

* transistor blocks
Xbias pd ibn ib vpre vdd 0 bias
Xpfd ref fb pre up upb dn dnb early vdd 0 pfd
Xcp up upb dn dnb vctrl ibn vdd 0 cp
Xlf vctrl pre vpre 0 lf
Xdac c0 c1 c2 c3 t0 t1 t2 t3 t4 t5 ld ir idac vdd 0 dac

* behavioural ring
* Its DAC diode (the eight units as one self-cascode), ib diode and ir copy are the ring cell's own devices, so that
* the bias cell and the DAC carry their real loads and the DAC's current follows vctrl as in the ring.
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

* fitted frequency in GHz
Bfq fq 0 V = (f0 + k1*(v(vctrl)-v0) + k2*(v(vctrl)-v0)*(v(vctrl)-v0) + ki*i(Vsum))*1e-9

* divider phase, n1 from cycle khop on
Bphd 0 phd I = v(fq)/(v(phd) >= khop ? n1 : n0)
Cphd phd 0 1n
* fb at whole divider cycles, ld high over the first 7 % of each
Bfb fbi 0 V = vdd/2*(1+tanh(200*sin(2*pi*v(phd))))
Rfb fbi fb 300
Bld ldi 0 V = vdd/2*(1+tanh(200*(cos(2*pi*(v(phd)-0.035)) - cos(2*pi*0.035))))
Rld ldi ld 300
* fb load
Cfbl fb 0 0.5f

* start with the filter at vcinit and the DAC's register at code a (gi = not c, gd = c)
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
