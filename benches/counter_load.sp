counter load bench (review case R1): P changes from p_old to p_new at t_change, at any counter phase
.include "header.spice"
.include "cells.spice"
.param fin = 3.0
.param p_old = 12
.param p_new = 6
.param t_change = 2.345n
.param t_rel = 0.5n
.param tin = {1e-9/fin}
* P bits of p_old (a) and p_new (b), p0 the LSB; values 0..15
.param a0 = {p_old - 2*floor(p_old/2)}
.param a1 = {floor(p_old/2) - 2*floor(p_old/4)}
.param a2 = {floor(p_old/4) - 2*floor(p_old/8)}
.param a3 = {floor(p_old/8) - 2*floor(p_old/16)}
.param b0 = {p_new - 2*floor(p_new/2)}
.param b1 = {floor(p_new/2) - 2*floor(p_new/4)}
.param b2 = {floor(p_new/4) - 2*floor(p_new/8)}
.param b3 = {floor(p_new/8) - 2*floor(p_new/16)}
* the counted ratios: P, or 12 when P is outside 6..12
.param pe_old = {(p_old >= 6 && p_old <= 12) ? p_old : 12}
.param pe_new = {(p_new >= 6 && p_new <= 12) ? p_new : 12}
.param tstop = {t_change + (pe_old + 2*pe_new + 2.5) * tin}
.option method=trap
.csparam tstop = {tstop}
.csparam tin = {tin}
.csparam t_rel = {t_rel}
.csparam t_change = {t_change}
.csparam vsup = {vdd}
* supplies: the counter has its own (measured) supply
Vddc vddc 0 {vdd}
Vdd vdd 0 {vdd}
Vss vss 0 0
* clock: rail-to-rail pulse, edges 15% of the period, through 500 ohm
Vclk clks 0 PULSE(0 {vdd} {0.5*tin} {0.15*tin} {0.15*tin} {0.35*tin} {tin})
Rclk clks in 500
* P bits: p_old, then p_new from t_change (20 ps edges), through 1 kohm
Vp0 p0s 0 PWL(0 {vdd*a0} {t_change} {vdd*a0} {t_change+20p} {vdd*b0})
Vp1 p1s 0 PWL(0 {vdd*a1} {t_change} {vdd*a1} {t_change+20p} {vdd*b1})
Vp2 p2s 0 PWL(0 {vdd*a2} {t_change} {vdd*a2} {t_change+20p} {vdd*b2})
Vp3 p3s 0 PWL(0 {vdd*a3} {t_change} {vdd*a3} {t_change+20p} {vdd*b3})
Rp0 p0s p0 1k
Rp1 p1s p1 1k
Rp2 p2s p2 1k
Rp3 p3s p3 1k
* pre: high, released at t_rel with a 20 ps edge, through 500 ohm
Vpre pres 0 PWL(0 {vdd} {t_rel} {vdd} {t_rel+20p} 0)
Rpre pres pre 500
Xdut in p0 p1 p2 p3 pre out ld vddc vss counter
* PFD-like load on out: one 2-fin inverter
Nlo1 lo out vdd vdd pmos_lvt nfin=2
Nlo2 lo out vss vss nmos_lvt nfin=2
* DAC-register-like load on ld: four 2-fin inverter inputs
Nl1p l1 ld vdd vdd pmos_lvt nfin=2
Nl1n l1 ld vss vss nmos_lvt nfin=2
Nl2p l2 ld vdd vdd pmos_lvt nfin=2
Nl2n l2 ld vss vss nmos_lvt nfin=2
Nl3p l3 ld vdd vdd pmos_lvt nfin=2
Nl3n l3 ld vss vss nmos_lvt nfin=2
Nl4p l4 ld vdd vdd pmos_lvt nfin=2
Nl4n l4 ld vss vss nmos_lvt nfin=2
.control
* start from zero node voltages (uic): the DC operating point of the static flip-flops does not
* converge at the fast corner; pre is held for t_rel so the counter settles at load first
tran 1p $&tstop uic
let vh = vsup/2
let tinv = tin
let tc = t_change
* the out period that contains t_change (old ratio expected, or new if t_change is before its load edge)
meas tran tb1 when v(out)=$&vh rise=1 td=$&tc
* first terminal count (ld rising) after t_change; its out period is the first with the new ratio
meas tran tl1 when v(ld)=$&vh rise=1 td=$&tc
let tda = tl1 - tinv/2
meas tran to_a when v(out)=$&vh rise=1 td=$&tda
meas tran to_b when v(out)=$&vh rise=2 td=$&tda
meas tran to_c when v(out)=$&vh rise=3 td=$&tda
let pa = (to_b - to_a)/tinv
let pb = (to_c - to_b)/tinv
echo "period_after_cycles = $&pa"
echo "period_after2_cycles = $&pb"
let lo = (to_a - tl1)*1e12
echo "ld_to_out_ps = $&lo"
echo deck finished
.endc
.end
