ld_freq: the DAC and the ring together; ld edge to the ring's frequency step (code 0 -> 2), then a trim step
* The trim step at ttrim comes without ld, to show the DAC's bias line settling to the new unit current.
.include "header.spice"
.include "cells.spice"

* settings and timing
.param vc = 0.35
.param band = 4
.param trim = 32
.param trim2 = 40
.param tld = 5n
.param ttrim = 10n
.param tstop = 14n
.param tedge = 15p
.param wld = 300p

* ring and osc wire, 0.30 fF in the doubled-wire view
.param wire_rp = 0.15f

* trim, trim2 and band bits
.param t0v = {trim - 2*floor(trim/2)}
.param t1v = {floor(trim/2) - 2*floor(trim/4)}
.param t2v = {floor(trim/4) - 2*floor(trim/8)}
.param t3v = {floor(trim/8) - 2*floor(trim/16)}
.param t4v = {floor(trim/16) - 2*floor(trim/32)}
.param t5v = {floor(trim/32) - 2*floor(trim/64)}
.param u0v = {trim2 - 2*floor(trim2/2)}
.param u1v = {floor(trim2/2) - 2*floor(trim2/4)}
.param u2v = {floor(trim2/4) - 2*floor(trim2/8)}
.param u3v = {floor(trim2/8) - 2*floor(trim2/16)}
.param u4v = {floor(trim2/16) - 2*floor(trim2/32)}
.param u5v = {floor(trim2/32) - 2*floor(trim2/64)}
.param b0v = {band - 2*floor(band/2)}
.param b1v = {floor(band/2) - 2*floor(band/4)}
.param b2v = {floor(band/4) - 2*floor(band/8)}
.param b3v = {floor(band/8) - 2*floor(band/16)}

.option method=trap
* 10 Gohm on every node, as in the ring bench, because the off band switches leave nodes without a DC path
.option rshunt=1e10

* ring and DAC supply, and the bench's
Vdd vdd 0 {vdd}
Vaux vdda 0 {vdd}

* code 2 from tld - 1.5 ns, ahead of ld as in the logic
Vc0 c0s 0 0
Vc1 c1s 0 PWL(0 0 {tld-1.5n} 0 {tld-1.5n+tedge} {vdd})
Vc2 c2s 0 0
Vc3 c3s 0 0
* trim to trim2 at ttrim
Vt0 t0s 0 PWL(0 {vdd*t0v} {ttrim} {vdd*t0v} {ttrim+tedge} {vdd*u0v})
Vt1 t1s 0 PWL(0 {vdd*t1v} {ttrim} {vdd*t1v} {ttrim+tedge} {vdd*u1v})
Vt2 t2s 0 PWL(0 {vdd*t2v} {ttrim} {vdd*t2v} {ttrim+tedge} {vdd*u2v})
Vt3 t3s 0 PWL(0 {vdd*t3v} {ttrim} {vdd*t3v} {ttrim+tedge} {vdd*u3v})
Vt4 t4s 0 PWL(0 {vdd*t4v} {ttrim} {vdd*t4v} {ttrim+tedge} {vdd*u4v})
Vt5 t5s 0 PWL(0 {vdd*t5v} {ttrim} {vdd*t5v} {ttrim+tedge} {vdd*u5v})
* band
Vb0 b0s 0 {vdd*b0v}
Vb1 b1s 0 {vdd*b1v}
Vb2 b2s 0 {vdd*b2v}
Vb3 b3s 0 {vdd*b3v}
* logic output resistance
Rc0 c0s c0 500
Rc1 c1s c1 500
Rc2 c2s c2 500
Rc3 c3s c3 500
Rt0 t0s t0 500
Rt1 t1s t1 500
Rt2 t2s t2 500
Rt3 t3s t3 500
Rt4 t4s t4 500
Rt5 t5s t5 500
Rb0 b0s b0 500
Rb1 b1s b1 500
Rb2 b2s b2 500
Rb3 b3s b3 500

* ld pulses load codes 0 and 2
Vld lds 0 PWL(0 0 100p 0 {100p+tedge} {vdd} {100p+tedge+wld} {vdd} {100p+2*tedge+wld} 0
+ {tld} 0 {tld+tedge} {vdd} {tld+tedge+wld} {vdd} {tld+2*tedge+wld} 0)
Rld lds ld 500

* ib at the bias cell's 20 uA
Iib vdda ib 20u

* DAC, metered into the summing node
Xdac c0 c1 c2 c3 t0 t1 t2 t3 t4 t5 ld ir idacd vdd 0 dac
Vmeas idacd idac 0

* control voltage
Vc vcs 0 {vc}
Rc vcs vctrl 1k
Cc vctrl 0 50f

Xring vctrl idac ir ib b0 b1 b2 b3 osc vdd 0 ring wire={wire_rp}

* prescaler and output buffer loads
Nlp1 l1 osc vdda vdda pmos_lvt nfin=4
Nln1 l1 osc 0 0 nmos_lvt nfin=4
Nlp2 l2 osc vdda vdda pmos_lvt nfin=4
Nln2 l2 osc 0 0 nmos_lvt nfin=4
Cl1 l1 0 0.5f
Cl2 l2 0 0.5f
* 1 fF at the standard wire, of which osc's own 0.15 fF doubles in the doubled-wire view
Cosc osc 0 {0.85f + wire_rp}

* n1 starts at 0.15 vdd to kick the ring off its metastable point. Held at 0 V it took the whole rail current, and
* the transistor top found no operating point at typ.
.ic v(xring.n1)={0.15*vdd}

.tran 1p {tstop} 0 1p
.control
run
wrdata ld_freq.txt v(osc) v(ld) i(Vmeas)
echo deck finished
.endc
.end
