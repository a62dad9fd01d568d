* tilehop_analog: the analog top of the tilehop clock generator.
* Included by the loop decks (as top.spice); it is not a listed cell, since a listed parent would hide its leaves.
* Ports: ref fb early out pd pre hold b0..b3 c0..c3 t0..t5 p0..p3 vdd vss. Only vdd and vss feed the IP.
* hold is the counter's own hold (its port pre): band search holds the PFD and filter with pre while the counter
* runs and fb is counted, which one shared pre could not do.
* The nets between the leaves carry the same 0.15 fF wire estimate as the nets inside them; wire_rp is the estimate
* of the ring's and the prescaler's local nets and of osc and div2, the nets between them and their neighbours
* (0.30 fF in the doubled-wire view that stands for their layout; every other net keeps wire).
.subckt tilehop_analog ref fb early out pd pre hold b0 b1 b2 b3 c0 c1 c2 c3 t0 t1 t2 t3 t4 t5 p0 p1 p2 p3 vdd vss
+ params: wire=0.15f wire_rp=0.15f
* bias: constant-gm currents for the charge pump, the DAC and the ring's V2I, and vpre for the filter's preset
Xbias pd ibn ib vpre vdd vss bias
* phase-frequency detector with its early sense latch
Xpfd ref fb pre up upb dn dnb early vdd vss pfd
* current-steering charge pump
Xcp up upb dn dnb vctrl ibn vdd vss cp
* second-order passive filter with its preset switches
Xlf vctrl pre vpre vss lf
* current-starved ring with V2I, summing mirror, supply compensation and band bank
Xring vctrl idac ir ib b0 b1 b2 b3 osc vdd vss ring wire={wire_rp}
* two-point current DAC; its register takes the code on the counter's ld pulse
Xdac c0 c1 c2 c3 t0 t1 t2 t3 t4 t5 ld ir idac vdd vss dac
* /2 prescaler and programmable counter P = 6..12 (N = 2P)
Xpresc osc pd div2 vdd vss presc wire={wire_rp}
Xcnt div2 p0 p1 p2 p3 hold fb ld vdd vss counter
* output buffer driving the tile's clock (10 fF in the benches)
Xobuf osc out vdd vss obuf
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
