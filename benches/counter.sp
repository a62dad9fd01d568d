counter bench: programmable counter P = pval, clock fin, pre released at t_rel
.include "header.spice"
.include "cells.spice"

* clock, ratio and pre release
.param fin = 3.0
.param pval = 12
.param t_rel = 0.5n
.param tin = {1e-9/fin}

* P bits, p0 the LSB
.param b0 = {pval - 2*floor(pval/2)}
.param b1 = {floor(pval/2) - 2*floor(pval/4)}
.param b2 = {floor(pval/4) - 2*floor(pval/8)}
.param b3 = {floor(pval/8) - 2*floor(pval/16)}

* counted ratio, 12 for P outside 6 to 12
.param peff = {(pval >= 6 && pval <= 12) ? pval : 12}
.param tstop = {t_rel + (3*peff + 2.5) * tin}
.option method=trap
.csparam tstop = {tstop}
.csparam tin = {tin}
.csparam t_rel = {t_rel}
.csparam vsup = {vdd}

* supplies, the counter's own measured
Vddc vddc 0 {vdd}
Vdd vdd 0 {vdd}
Vss vss 0 0

* clock, edges 15 % of the period
Vclk clks 0 PULSE(0 {vdd} {0.5*tin} {0.15*tin} {0.15*tin} {0.35*tin} {tin})
Rclk clks in 500

* P bits
Vp0 p0s 0 {vdd*b0}
Vp1 p1s 0 {vdd*b1}
Vp2 p2s 0 {vdd*b2}
Vp3 p3s 0 {vdd*b3}
Rp0 p0s p0 1k
Rp1 p1s p1 1k
Rp2 p2s p2 1k
Rp3 p3s p3 1k

* pre, released at t_rel
Vpre pres 0 PWL(0 {vdd} {t_rel} {vdd} {t_rel+20p} 0)
Rpre pres pre 500

Xdut in p0 p1 p2 p3 pre out ld vddc vss counter

* PFD input load on out
Nlo1 lo out vdd vdd pmos_lvt nfin=2
Nlo2 lo out vss vss nmos_lvt nfin=2
* DAC register load on ld
Nl1p l1 ld vdd vdd pmos_lvt nfin=2
Nl1n l1 ld vss vss nmos_lvt nfin=2
Nl2p l2 ld vdd vdd pmos_lvt nfin=2
Nl2n l2 ld vss vss nmos_lvt nfin=2
Nl3p l3 ld vdd vdd pmos_lvt nfin=2
Nl3n l3 ld vss vss nmos_lvt nfin=2
Nl4p l4 ld vdd vdd pmos_lvt nfin=2
Nl4n l4 ld vss vss nmos_lvt nfin=2

.control
* Start from zero node voltages (uic), because the static flip-flops' operating point does not converge at fast.
* pre is held for t_rel so that the counter settles at its load first.
tran 1p $&tstop uic
let vh = vsup/2
let tr = t_rel

* out and ld while pre is held
meas tran out_pre_max max v(out) from=0.3n to=$&tr
meas tran ld_pre_max max v(ld) from=0.3n to=$&tr

* first out edge after release
meas tran te1 when v(in)=$&vh rise=1 td=$&tr
meas tran to1 when v(out)=$&vh rise=1 td=$&tr
let tinv = tin
let fe = floor((to1 - te1)/tinv) + 1
echo "first_edge_cycles = $&fe"

* period and high time
meas tran to2 when v(out)=$&vh rise=2 td=$&tr
meas tran to3 when v(out)=$&vh rise=3 td=$&tr
let per = (to3 - to2)/tinv
echo "period_cycles = $&per"
meas tran tof when v(out)=$&vh fall=2 td=$&tr
let hi = (tof - to2)/tinv
echo "out_high_cycles = $&hi"

* ld width and delay to out
meas tran tl2 when v(ld)=$&vh rise=2 td=$&tr
meas tran tl2f when v(ld)=$&vh fall=2 td=$&tr
let lw = (tl2f - tl2)*1e12
echo "ld_width_ps = $&lw"
let lo = (to2 - tl2)*1e12
echo "ld_to_out_ps = $&lo"

* supply current over one period
meas tran iavg avg i(Vddc) from=to2 to=to3
let idd = -iavg*1e6
echo "idd_ua = $&idd"

* ld and out levels
meas tran ld_hi max v(ld) from=tl2 to=tl2f
meas tran out_hi max v(out) from=to2 to=tof
echo deck finished
.endc
.end
