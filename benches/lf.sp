lf bench: preset of the loop filter to vpre (from the bias cell), and off leakage onto vctrl
.include "header.spice"
.include "cells.spice"

* hold = 1 leaves the vctrl driver on against the preset
.param hold = 0
.param vstart = 0.6
.param tpre = 30n
.param tend = 170n
.option method=trap

* supply
Vdd vdd 0 {vdd}

* bias cell for vpre, its current outputs into diode stand-ins
Vpd pd 0 0
Xb pd ibn ib vpre vdd 0 bias
Nl1 ibn ibn 0 0 nmos_lvt nfin=4
Nl2 ib ib 0 0 nmos_lvt nfin=8

* pre high for 110 ns from tpre, its fall giving the release step
Vpre presrc 0 PULSE(0 {vdd} {tpre} 20p 20p 110n 1)
Rpre presrc pre 500

* vctrl driver, cut off at pre unless hold = 1
Venb en 0 PULSE({vdd} {vdd*hold} {tpre} 20p 20p 1 2)
Ven enb 0 PULSE(0 {vdd*(1-hold)} {tpre} 20p 20p 1 2)
Vdrv drv 0 {vstart}
Rdrv drv dm 10k
Ntgn dm en vctrl 0 nmos_lvt nfin=4
Ntgp dm enb vctrl vdd pmos_lvt nfin=4

* loop filter
Xlf vctrl pre vpre 0 lf
.ic v(vctrl)={vstart} v(xlf.n1)={vstart}

* leakage copies at the window edges, pre low
Vvp2 vp2 0 {vdd/2}
Vlk1 lk1 0 0.2
Vlk2 lk2 0 {vdd-0.2}
Xlk1 lk1 0 vp2 0 lf
Xlk2 lk2 0 vp2 0 lf

.csparam tpre = {tpre}
.csparam tend = {tend}
.tran 10p {tend}
.control
run
* preset error 100 ns after tpre
let tm = tpre + 100e-9
meas tran vc_e find v(vctrl) at=$&tm
meas tran vp_e find v(vpre) at=$&tm
meas tran n1_e find v(xlf.n1) at=$&tm
meas tran vc_0 find v(vctrl) at=$&tpre

* release step
let tf = tpre + 109e-9
let tr2 = tend - 1e-9
meas tran vc_f find v(vctrl) at=$&tf
meas tran vc_r find v(vctrl) at=$&tr2

* leakage
let t1 = tend - 2e-9
meas tran ilk1 avg i(Vlk1) from=$&t1 to=$&tend
meas tran ilk2 avg i(Vlk2) from=$&t1 to=$&tend

* results
let vctrl_err_mv = (vc_e - vp_e)*1e3
let n1_err_mv = (n1_e - vp_e)*1e3
let vctrl_start_v = vc_0
let leak_lo_na = ilk1*1e9
let leak_hi_na = ilk2*1e9
let leak_na = max(abs(ilk1), abs(ilk2))*1e9
echo "vctrl_start_v = $&vctrl_start_v"
echo "vctrl_err_mv = $&vctrl_err_mv"
echo "n1_err_mv = $&n1_err_mv"
let release_step_mv = (vc_r - vc_f)*1e3
echo "release_step_mv = $&release_step_mv"
echo "leak_lo_na = $&leak_lo_na"
echo "leak_hi_na = $&leak_hi_na"
echo "leak_na = $&leak_na"
echo deck finished
.endc
.end
