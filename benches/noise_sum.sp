noise_sum bench: noise of the ring's starving current from its bias path (.noise): bias cell, DAC, V2I, summing mirror
* vctrl and the stage nodes are held, because the loop's sources and the stages' own noise are counted in the
* noise_cp and noise_ring decks. The noise is small-signal at the operating point, so what is built on it is an
* estimate.
.include "header.spice"
.include "cells.spice"

* settings and stage node voltages
.param vc = 0.35
.param band = 13
.param code = 2
.param trim = 32
.param wire_rp = 0.15f
.param v1 = 0.35
.param v2 = 0.35
.param v3 = 0.35

* test current
.param itest = 1u

* noise sweep
.param npd = 10
.param fstart = 1e6
.param fstop = 1e10
.csparam npd = {npd}
.csparam fstart = {fstart}
.csparam fstop = {fstop}
.csparam itest = {itest}

* bits of the settings
.param c0v = {code - 2*floor(code/2)}
.param c1v = {floor(code/2) - 2*floor(code/4)}
.param c2v = {floor(code/4) - 2*floor(code/8)}
.param c3v = {floor(code/8) - 2*floor(code/16)}
.param t0v = {trim - 2*floor(trim/2)}
.param t1v = {floor(trim/2) - 2*floor(trim/4)}
.param t2v = {floor(trim/4) - 2*floor(trim/8)}
.param t3v = {floor(trim/8) - 2*floor(trim/16)}
.param t4v = {floor(trim/16) - 2*floor(trim/32)}
.param t5v = {floor(trim/32) - 2*floor(trim/64)}
.param b0v = {band - 2*floor(band/2)}
.param b1v = {floor(band/2) - 2*floor(band/4)}
.param b2v = {floor(band/4) - 2*floor(band/8)}
.param b3v = {floor(band/8) - 2*floor(band/16)}

.option rshunt=1e10
* the default solver (sparse), because KLU breaks .noise (the kit notes, ngspice and ASAP7)
.option sparse

* supplies
Vdd vdd 0 {vdd}
Vq vq 0 {vdd}

* code, trim and band bits, ld and pd low
Vc0 c0s 0 {vdd*c0v}
Vc1 c1s 0 {vdd*c1v}
Vc2 c2s 0 {vdd*c2v}
Vc3 c3s 0 {vdd*c3v}
Vt0 t0s 0 {vdd*t0v}
Vt1 t1s 0 {vdd*t1v}
Vt2 t2s 0 {vdd*t2v}
Vt3 t3s 0 {vdd*t3v}
Vt4 t4s 0 {vdd*t4v}
Vt5 t5s 0 {vdd*t5v}
Vb0 b0s 0 {vdd*b0v}
Vb1 b1s 0 {vdd*b1v}
Vb2 b2s 0 {vdd*b2v}
Vb3 b3s 0 {vdd*b3v}
Rc0 c0s c0 1k
Rc1 c1s c1 1k
Rc2 c2s c2 1k
Rc3 c3s c3 1k
Rt0 t0s t0 1k
Rt1 t1s t1 1k
Rt2 t2s t2 1k
Rt3 t3s t3 1k
Rt4 t4s t4 1k
Rt5 t5s t5 1k
Rb0 b0s b0 1k
Rb1 b1s b1 1k
Rb2 b2s b2 1k
Rb3 b3s b3 1k
Rld ld 0 1k
Rpd pd 0 1k

* bias cell, DAC and ring
Xbias pd ibn ib vpre vdd 0 bias
* charge pump diode stand-in on ibn
Nibna ibn ibn ibnm 0 nmos_lvt nfin=4
Nibnb ibnm ibn 0 0 nmos_lvt nfin=4
Xdac c0 c1 c2 c3 t0 t1 t2 t3 t4 t5 ld ir idacd vdd 0 dac
* DAC current meter
Vmdac idacd idac 0
Xring vctrl idac ir ib b0 b1 b2 b3 osc vdd 0 ring wire={wire_rp}
* ring loads, as in the ring bench
Nlp1 l1 osc vq vq pmos_lvt nfin=4
Nln1 l1 osc 0 0 nmos_lvt nfin=4
Nlp2 l2 osc vq vq pmos_lvt nfin=4
Nln2 l2 osc 0 0 nmos_lvt nfin=4
Cl1 l1 0 0.5f
Cl2 l2 0 0.5f
Cosc osc 0 {0.85f + wire_rp}

* vctrl and the stage nodes held
Vc vctrl 0 {vc}
Vh1 xring.n1 0 {v1}
Vh2 xring.n2 0 {v2}
Vh3 xring.n3 0 {v3}

* test current into the summing node, 0 A in the noise run
Itest 0 idac dc 0 ac 1
* Output gp v(vbp), with gp the inverse of vbp's DC transresistance from idac, set in the control block. A
* current into idac then reads as itself.
Eout out 0 xring.vbp 0 1

* The register's slave nodes are held at the code, because an operating point has no ld edge to load it. A
* nodeset did not hold the latches, and the sources overrule the 1-fin keepers.
Vgi0 xdac.gi0 0 {vdd*(1-c0v)}
Vgi1 xdac.gi1 0 {vdd*(1-c1v)}
Vgi2 xdac.gi2 0 {vdd*(1-c2v)}
Vgi3 xdac.gi3 0 {vdd*(1-c3v)}

.control
set filetype=ascii
op
let vn0 = v(idac)
let vp0 = v(xring.vbp)
let idac_ua = i(vmdac)*1e6
echo "idac_ua = $&idac_ua"
echo "vidac = $&vn0"
echo "vvbp = $&vp0"
* keep the first point's voltages as variables, because vectors belong to their own point's plot
set vn0v = "$&vn0"
set vp0v = "$&vp0"

* transresistance from a second point
alter itest dc = $&itest
op
let hp = (v(xring.vbp) - $vp0v)/itest
echo "hp_ohm = $&hp"
let gp = 1/hp
alter eout gain = $&gp

* noise run
alter itest dc = 0
noise v(out) itest dec $&npd $&fstart $&fstop 1
setplot previous
write noise_sum.raw
echo deck finished
.endc
.end
