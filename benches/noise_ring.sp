noise_ring bench: short-circuit noise current into each stage node of the ring at one instant of its cycle (.noise)
* The ring of the ring_isf deck with its stage nodes held at one instant's voltages (v1, v2, v3), so that each
* holding source reads the noise current into its node. The noise is small-signal at a frozen bias point, so what
* is built on it is an estimate.
.include "header.spice"
.include "cells.spice"

* ring settings
.param vc = 0.35
.param bit0 = 1
.param bit1 = 1
.param bit2 = 1
.param bit3 = 1
.param iadd = 0
.param ibias = 20u
.param wire_rp = 0.15f

* stage node voltages at the instant
.param v1 = 0.35
.param v2 = 0.35
.param v3 = 0.35

* noise sweep
.param npd = 10
.param fstart = 1e6
.param fstop = 1e10
.csparam npd = {npd}
.csparam fstart = {fstart}
.csparam fstop = {fstop}

.option rshunt=1e10
* the default solver (sparse), because KLU breaks .noise (the kit notes, ngspice and ASAP7)
.option sparse

* supplies, bias, control and band
Vring vddr 0 {vdd}
Vaux vdda 0 {vdd}
Iib vdda ib {ibias}
Iadd vdda idac {iadd}
Vc vcs 0 {vc}
Rc vcs vctrl 1k
Cc vctrl 0 50f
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

* stage nodes held, each current read as 1 V an A
Vh1 xring.n1 0 dc {v1} ac 1
Vh2 xring.n2 0 dc {v2} ac 1
Vh3 xring.n3 0 dc {v3} ac 1
Ho1 o1 0 Vh1 1
Ho2 o2 0 Vh2 1
Ho3 o3 0 Vh3 1

.control
set filetype=ascii
op
echo "vidac = $&v(idac)"
echo "vvbp = $&v(xring.vbp)"
let i1 = i(vh1)*1e6
echo "i_n1_ua = $&i1"

* one noise run a node
noise v(o1) vh1 dec $&npd $&fstart $&fstop 1
setplot previous
write noise_n1.raw
noise v(o2) vh2 dec $&npd $&fstart $&fstop 1
setplot previous
write noise_n2.raw
noise v(o3) vh3 dec $&npd $&fstart $&fstop 1
setplot previous
write noise_n3.raw
echo deck finished
.endc
.end
