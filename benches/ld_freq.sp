ld_freq: the DAC and the ring together; ld edge to the ring's frequency step (code 0 -> 2), then a trim step
* The DAC (its own register, its reference the ring's own copy of I_r at its port ir) sources its current into the
* ring's DAC diode; the ring runs at a fixed control voltage in one band. The first ld pulse (0.1 ns) loads
* code 0, the second (tld, after the ring's start-up has settled) code 2: the ring's frequency steps. At ttrim the trim moves from trim to trim2 (no ld):
* the DAC's bias line settles to the new unit current. The ring's edges, ld and the DAC's current are written out;
* tilehop/bench/model.py reads the delay from ld to the frequency step off the ring's edge times, and the bias
* line's time constant off the current.
.include "header.spice"
.include "cells.spice"

.param vc = 0.35
.param band = 4
.param trim = 32
.param trim2 = 40
.param tld = 5n
.param ttrim = 10n
.param tstop = 14n
.param tedge = 15p
.param wld = 300p
* the ring's wire estimate, and osc's (0.30 fF in the doubled-wire view)
.param wire_rp = 0.15f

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
* a 10 Gohm shunt on every node: the off band switches leave nodes without a DC path (as in the ring bench)
.option rshunt=1e10

* the ring and the DAC on one supply, the bench's sources on another
Vdd vdd 0 {vdd}
Vaux vdda 0 {vdd}

* code: 0 until tld - 1.5 ns, then c1 rises (code 2), as the logic sets it on the falling reference edge before ld
Vc0 c0s 0 0
Vc1 c1s 0 PWL(0 0 {tld-1.5n} 0 {tld-1.5n+tedge} {vdd})
Vc2 c2s 0 0
Vc3 c3s 0 0
* trim: from trim to trim2 at ttrim, 15 ps edges
Vt0 t0s 0 PWL(0 {vdd*t0v} {ttrim} {vdd*t0v} {ttrim+tedge} {vdd*u0v})
Vt1 t1s 0 PWL(0 {vdd*t1v} {ttrim} {vdd*t1v} {ttrim+tedge} {vdd*u1v})
Vt2 t2s 0 PWL(0 {vdd*t2v} {ttrim} {vdd*t2v} {ttrim+tedge} {vdd*u2v})
Vt3 t3s 0 PWL(0 {vdd*t3v} {ttrim} {vdd*t3v} {ttrim+tedge} {vdd*u3v})
Vt4 t4s 0 PWL(0 {vdd*t4v} {ttrim} {vdd*t4v} {ttrim+tedge} {vdd*u4v})
Vt5 t5s 0 PWL(0 {vdd*t5v} {ttrim} {vdd*t5v} {ttrim+tedge} {vdd*u5v})
Vb0 b0s 0 {vdd*b0v}
Vb1 b1s 0 {vdd*b1v}
Vb2 b2s 0 {vdd*b2v}
Vb3 b3s 0 {vdd*b3v}
* every logic input through 500 ohm, as from a logic output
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

* ld: a first pulse at 0.1 ns loads code 0, the second at tld loads code 2; 15 ps edges through 500 ohm
Vld lds 0 PWL(0 0 100p 0 {100p+tedge} {vdd} {100p+tedge+wld} {vdd} {100p+2*tedge+wld} 0
+ {tld} 0 {tld+tedge} {vdd} {tld+tedge+wld} {vdd} {tld+2*tedge+wld} 0)
Rld lds ld 500

* bias: 20 uA into the ring's ib diode (the bias cell's current)
Iib vdda ib 20u

Xdac c0 c1 c2 c3 t0 t1 t2 t3 t4 t5 ld ir idacd vdd 0 dac
* 0 V meter between the DAC's output and the ring's summing node
Vmeas idacd idac 0

* control voltage through 1 kohm with a small capacitor (as in the ring bench)
Vc vcs 0 {vc}
Rc vcs vctrl 1k
Cc vctrl 0 50f

Xring vctrl idac ir ib b0 b1 b2 b3 osc vdd 0 ring wire={wire_rp}

* loads: the prescaler and output buffer inputs, one 4-fin inverter each, plus wire (as in the ring bench)
Nlp1 l1 osc vdda vdda pmos_lvt nfin=4
Nln1 l1 osc 0 0 nmos_lvt nfin=4
Nlp2 l2 osc vdda vdda pmos_lvt nfin=4
Nln2 l2 osc 0 0 nmos_lvt nfin=4
Cl1 l1 0 0.5f
Cl2 l2 0 0.5f
* 1 fF at the standard wire: the loads' input wiring and osc's own 0.15 fF, which the doubled-wire view doubles
Cosc osc 0 {0.85f + wire_rp}

* kick the ring off its metastable point: n1 held at 0.15 vdd at the start, below the stages' switching point but
* without shorting the stage that drives it (held at 0 V it took the whole rail current, and the transistor top found
* no operating point at typ); the other stage nodes start where the operating point puts them
.ic v(xring.n1)={0.15*vdd}

.tran 1p {tstop} 0 1p
.control
run
wrdata ld_freq.txt v(osc) v(ld) i(Vmeas)
echo deck finished
.endc
.end
