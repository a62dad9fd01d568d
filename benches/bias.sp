bias bench: power-up from 0 V (vdd ramps in 1 ns), pd release, loads = copies of the receiving diodes
.include "header.spice"
.include "cells.spice"

* pd level after trel (pdv) and during the ramp (pd0)
.param pdv = 0
.param pd0 = 1
.param trel = 10n
.param tend = 50n
.option method=trap

* cell and load supplies, ramped from 1 ns to 2 ns
Vddb vddb 0 PWL(0 0 1n 0 2n {vdd})
Vddl vddl 0 PWL(0 0 1n 0 2n {vdd})

* pd from the logic
Vpd pdsrc 0 PWL(0 0 1n 0 2n {vdd*pd0} {trel} {vdd*pd0} {trel+20p} {vdd*pdv})
Rpd pdsrc pd 500

* bias cell
Xb pd ibn_o ib_o vpre vddb 0 bias
* current meters
Vmn ibn_o ibn_l 0
Vmr ib_o ib_l 0

* charge pump input stand-in
Nl1a ibn_l ibn_l l1 0 nmos_lvt nfin=4
Nl1b l1 ibn_l 0 0 nmos_lvt nfin=4
* ring ib diode stand-in, 20 uA
Nl2a ib_l ib_l l2 0 nmos_lvt nfin=8
Nl2b l2 ib_l 0 0 nmos_lvt nfin=8
* vpre load, the filter through its preset switch
Cvp vpre 0 1p

* supply sensitivity copies at vdd +- 10 mV
Vdh vdh 0 {vdd+0.01}
Vdl vdl 0 {vdd-0.01}
Xbh 0 ibnh ibh vpreh vdh 0 bias
Xbl 0 ibnl ibl vprel vdl 0 bias
Vmrh ibh ibhl 0
Vmrl ibl ibll 0
Nh1a ibnh ibnh h1 0 nmos_lvt nfin=4
Nh1b h1 ibnh 0 0 nmos_lvt nfin=4
Nh2a ibhl ibhl h2 0 nmos_lvt nfin=8
Nh2b h2 ibhl 0 0 nmos_lvt nfin=8
Nk1a ibnl ibnl k1 0 nmos_lvt nfin=4
Nk1b k1 ibnl 0 0 nmos_lvt nfin=4
Nk2a ibll ibll k2 0 nmos_lvt nfin=8
Nk2b k2 ibll 0 0 nmos_lvt nfin=8

.tran 5p {tend}
.csparam tend = {tend}
.control
run

* averages over the last 5 ns
let t0 = tend - 5e-9
meas tran ibn_a avg i(Vmn) from=$&t0 to=$&tend
meas tran ib_a avg i(Vmr) from=$&t0 to=$&tend
meas tran vpre_a avg v(vpre) from=$&t0 to=$&tend
meas tran idd_a avg i(Vddb) from=$&t0 to=$&tend
meas tran ibh_a avg i(Vmrh) from=$&t0 to=$&tend
meas tran ibl_a avg i(Vmrl) from=$&t0 to=$&tend

* ib supply sensitivity in % per V
let ib_kvdd_pct_v = (ibh_a - ibl_a)/(ibh_a + ibl_a)*2/0.02*100

* start time, -1 if ibn never reaches half its value
let tt = time + 1e3*(i(Vmn) le 5e-6)
let ton_ns = vecmin(tt)*1e9
if ton_ns > 1e6
  let ton_ns = -1
end

* results
let ibn_ua = ibn_a*1e6
let ib_ua = ib_a*1e6
let vpre_v = vpre_a
let idd_ua = -idd_a*1e6
let vpre_off_mv = (vpre_a - v(vddb)[length(v(vddb))-1]/2)*1e3
let started = (ibn_ua gt 5) * (ib_ua gt 10)
echo "ibn_ua = $&ibn_ua"
echo "ib_ua = $&ib_ua"
echo "vpre_v = $&vpre_v"
echo "vpre_off_mv = $&vpre_off_mv"
echo "idd_ua = $&idd_ua"
echo "started = $&started"
echo "ton_ns = $&ton_ns"
echo "ib_kvdd_pct_v = $&ib_kvdd_pct_v"
echo deck finished
.endc
.end
