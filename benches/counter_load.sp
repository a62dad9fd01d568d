counter load bench (review case R1): P changes from p_old to p_new at t_change, at any counter phase
.include "header.spice"
.include "cells.spice"

* clock, ratios and times
.param fin = 3.0
.param p_old = 12
.param p_new = 6
.param t_change = 2.345n
.param t_rel = 0.5n
.param tin = {1e-9/fin}

* bits of p_old (a) and p_new (b), p0 the LSB
.param a0 = {p_old - 2*floor(p_old/2)}
.param a1 = {floor(p_old/2) - 2*floor(p_old/4)}
.param a2 = {floor(p_old/4) - 2*floor(p_old/8)}
.param a3 = {floor(p_old/8) - 2*floor(p_old/16)}
.param b0 = {p_new - 2*floor(p_new/2)}
.param b1 = {floor(p_new/2) - 2*floor(p_new/4)}
.param b2 = {floor(p_new/4) - 2*floor(p_new/8)}
.param b3 = {floor(p_new/8) - 2*floor(p_new/16)}

* counted ratios, 12 for P outside 6 to 12
.param pe_old = {(p_old >= 6 && p_old <= 12) ? p_old : 12}
.param pe_new = {(p_new >= 6 && p_new <= 12) ? p_new : 12}
.param tstop = {t_change + (pe_old + 2*pe_new + 2.5) * tin}
.option method=trap
.csparam tstop = {tstop}
.csparam tin = {tin}
.csparam t_rel = {t_rel}
.csparam t_change = {t_change}
.csparam vsup = {vdd}

* supplies, the counter's own measured
Vddc vddc 0 {vdd}
Vdd vdd 0 {vdd}
Vss vss 0 0

* clock, edges 15 % of the period
Vclk clks 0 PULSE(0 {vdd} {0.5*tin} {0.15*tin} {0.15*tin} {0.35*tin} {tin})
Rclk clks in 500

* P bits, p_new from t_change
Vp0 p0s 0 PWL(0 {vdd*a0} {t_change} {vdd*a0} {t_change+20p} {vdd*b0})
Vp1 p1s 0 PWL(0 {vdd*a1} {t_change} {vdd*a1} {t_change+20p} {vdd*b1})
Vp2 p2s 0 PWL(0 {vdd*a2} {t_change} {vdd*a2} {t_change+20p} {vdd*b2})
Vp3 p3s 0 PWL(0 {vdd*a3} {t_change} {vdd*a3} {t_change+20p} {vdd*b3})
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
let tinv = tin
let tc = t_change

* out period that holds t_change
meas tran tb1 when v(out)=$&vh rise=1 td=$&tc

* two periods after the first ld past t_change
meas tran tl1 when v(ld)=$&vh rise=1 td=$&tc
let tda = tl1 - tinv/2
meas tran to_a when v(out)=$&vh rise=1 td=$&tda
meas tran to_b when v(out)=$&vh rise=2 td=$&tda
meas tran to_c when v(out)=$&vh rise=3 td=$&tda
let pa = (to_b - to_a)/tinv
let pb = (to_c - to_b)/tinv
echo "period_after_cycles = $&pa"
echo "period_after2_cycles = $&pb"

* ld to out delay
let lo = (to_a - tl1)*1e12
echo "ld_to_out_ps = $&lo"
echo deck finished
.endc
.end
