presc bench: divide-by-two prescaler driven at fin through a ring-like output stage
.include "header.spice"
.include "cells.spice"

* prescaler and top wire on osc and div2, 0.30 fF in the doubled-wire view
.param wire_rp = 0.15f

* clock, pd and measuring window
.param fin = 10
.param pdv = 0
.param ncyc = 40
.param nskip = 8
.param tin = {1e-9/fin}
.param tstop = {ncyc*tin}
.param tw0 = {nskip*tin}
.option method=trap
.csparam tin = {tin}
.csparam tstop = {tstop}
.csparam tw0 = {tw0}
.csparam ncyc = {ncyc}
.csparam nskip = {nskip}
.csparam vsup = {vdd}
.csparam fin = {fin}

* supplies, the prescaler's own measured
Vddp vddp 0 {vdd}
Vdd vdd 0 {vdd}
Vss vss 0 0
Vpd pd 0 {vdd*pdv}

* clock through a copy of the ring's output stage
Vclk clks 0 PULSE(0 {vdd} {0.5*tin} {0.15*tin} {0.15*tin} {0.35*tin} {tin})
Nd1p d1 clks vdd vdd pmos_lvt nfin=4
Nd1n d1 clks vss vss nmos_lvt nfin=4
Nd2p in d1 vdd vdd pmos_lvt nfin=4
Nd2n in d1 vss vss nmos_lvt nfin=4

* prescaler
Xdut in pd out vddp vss presc wire={wire_rp}
Cwin in vss {wire_rp}
Cwout out vss {wire_rp}

* counter clock input stage as load
Xl1 out ckn vdd vss counter_inv2
Xl2 ckn ck vdd vss counter_inv4
Xl3 ck ckb vdd vss counter_inv4
.control
tran 0.5p $&tstop
let vh = vsup/2

* samples after nskip cycles
let n = length(time)
let after = time gt tw0
let i0 = n - mean(after)*n
let i1 = n - 1
let win = time[i1] - time[i0]
let vin = v(in)
let vout = v(out)
let wi = vin[i0,i1]
let wo = vout[i0,i1]

* rising edges of in and out
let oi = wi gt vh
let oo = wo gt vh
let m = length(oi)
let m1 = m - 1
let m2 = m - 2
let oia = oi[1,m1]
let oib = oi[0,m2]
let ooa = oo[1,m1]
let oob = oo[0,m2]
let ri = mean(oia gt oib) * m1
let ro = mean(ooa gt oob) * m1

* division check
let omax = vecmax(wo)
let omin = vecmin(wo)
let ok = 0
if (ri > 0) & (abs(ri - 2*ro) < 0.5) & (omax > 0.9*vsup) & (omin < 0.1*vsup)
  let ok = 1
end
echo "in_rises = $&ri"
echo "out_rises = $&ro"
echo "out_max = $&omax"
echo "out_min = $&omin"
echo "div_ok = $&ok"
let fo = ro/win*1e-9
echo "fout_ghz = $&fo"

* supply current
meas tran iavg avg i(Vddp) from=$&tw0 to=$&tstop
let idd = -iavg*1e6
echo "idd_ua = $&idd"
echo deck finished
.endc
.end
