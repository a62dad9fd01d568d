obuf bench: 6 GHz clock (15 ps edges) through a 4-fin driving inverter into obuf, 10 fF load
.include "header.spice"
.include "cells.spice"

* clock and load
.param fclk = 6e9
.param cload = 10f
* buffer supply offset, for the ripple budget
.param dvdd = 0
.option method=trap

* supplies, the buffer's own measured
Vdd vdd 0 {vdd}
Vddo vddo 0 {vdd+dvdd}

* clock, 15 ps edges
Vclk clk 0 PULSE(0 {vdd} 0 15p 15p {0.5/fclk-15p} {1/fclk})
* ring output stage stand-in, its 5-fin pmos for balance
Ndn in clk 0 0 nmos_lvt nfin=4
Ndp in clk vdd vdd pmos_lvt nfin=5

* buffer and load
Xo in out vddo 0 obuf
Cl out 0 {cload}

.csparam fclk = {fclk}
.tran 0.5p {20/fclk}
.control
run
let per = 1/fclk
let t0 = 10*per
let t1 = 16*per
let vh = v(vdd)[0]/2
let v20 = 0.2*v(vddo)[0]
let v80 = 0.8*v(vddo)[0]

* edges of one cycle after ten of settling, enough for a strictly periodic source
meas tran tri_i when v(in)=$&vh rise=1 td=$&t0
meas tran tri_o when v(out)=$&vh rise=1 td=$&tri_i
meas tran tfa_i when v(in)=$&vh fall=1 td=$&tri_i
meas tran tfa_o when v(out)=$&vh fall=1 td=$&tri_o
meas tran tri_i2 when v(in)=$&vh rise=1 td=$&tfa_i
meas tran tri_o2 when v(out)=$&vh rise=1 td=$&tfa_o
meas tran tr_a when v(out)=$&v20 rise=1 td=$&t0
meas tran tr_b when v(out)=$&v80 rise=1 td=$&tr_a
* power over six cycles
meas tran idd_a avg i(Vddo) from=$&t0 to=$&t1

* results
let duty_pct = (tfa_o - tri_o)/(tri_o2 - tri_o)*100
let duty_in_pct = (tfa_i - tri_i)/(tri_i2 - tri_i)*100
let delay_ps = (tri_o - tri_i)*1e12
let delay_f_ps = (tfa_o - tfa_i)*1e12
let idd_ua = -idd_a*1e6
let p_uw = idd_ua*v(vddo)[0]
echo "duty_pct = $&duty_pct"
echo "duty_in_pct = $&duty_in_pct"
echo "delay_ps = $&delay_ps"
echo "delay_f_ps = $&delay_f_ps"
let tr_ps = (tr_b - tr_a)*1e12
echo "tr_ps = $&tr_ps"
echo "idd_ua = $&idd_ua"
echo "p_uw = $&p_uw"
echo deck finished
.endc
.end
