* tilehop_analog: the analog top of the tilehop clock generator.
* The loop decks include it as top.spice. It is not a listed cell, since a listed parent would hide its leaves.
* hold is the counter's own pre, so that band search can hold the PFD and filter while the counter counts fb.
* wire_rp is the wire estimate of the ring's and the prescaler's nets and of osc and div2. It is 0.30 fF in the
* doubled-wire view, while every other net keeps wire.
.subckt tilehop_analog ref fb early out pd pre hold b0 b1 b2 b3 c0 c1 c2 c3 t0 t1 t2 t3 t4 t5 p0 p1 p2 p3 vdd vss
+ params: wire=0.15f wire_rp=0.15f

* leaves
Xbias pd ibn ib vpre vdd vss bias
Xpfd ref fb pre up upb dn dnb early vdd vss pfd
Xcp up upb dn dnb vctrl ibn vdd vss cp
Xlf vctrl pre vpre vss lf
Xring vctrl idac ir ib b0 b1 b2 b3 osc vdd vss ring wire={wire_rp}
Xdac c0 c1 c2 c3 t0 t1 t2 t3 t4 t5 ld ir idac vdd vss dac
Xpresc osc pd div2 vdd vss presc wire={wire_rp}
Xcnt div2 p0 p1 p2 p3 hold fb ld vdd vss counter
Xobuf osc out vdd vss obuf

* wire estimate
Cw_ibn ibn vss {wire}
Cw_ib ib vss {wire}
Cw_vpre vpre vss {wire}
Cw_up up vss {wire}
Cw_upb upb vss {wire}
Cw_dn dn vss {wire}
Cw_dnb dnb vss {wire}
Cw_vctrl vctrl vss {wire}
Cw_idac idac vss {wire}
Cw_osc osc vss {wire_rp}
Cw_div2 div2 vss {wire_rp}
Cw_ld ld vss {wire}
.ends tilehop_analog
