* preset hold (design review R1): bias, PFD, charge pump and filter with pre high while fb differs from ref
* Band search holds pre high while the divider runs off the reference, and vctrl must then stay at vpre. vctrl
* and the integrating node start far from vpre (vstart).
.include "header.spice"
.include "cells.spice"
.param vstart = 0.5

* supply
Vdd vdd 0 {vdd}

* reference and a 230 MHz fb
Vref refs 0 PULSE(0 {vdd} 1n 20p 20p 1.98n 4n)
Rref refs ref 300
Cref ref 0 1f
Vfb fbs 0 PULSE(0 {vdd} 1.3n 20p 20p {0.5/230e6-20p} {1/230e6})
Rfb fbs fb 300
Cfb fb 0 1f

* pre high, pd low
Rpre vdd pre 1k
Rpd pd 0 1k

* bias, PFD, charge pump and filter
Xbias pd ibn ib vpre vdd 0 bias
Xpfd ref fb pre up upb dn dnb early vdd 0 pfd
Xcp up upb dn dnb vctrl ibn vdd 0 cp
Xlf vctrl pre vpre 0 lf

* ring V2I gate and ib diode loads
Cvc vctrl 0 2f
Nibd ib ib 0 0 nmos_lvt nfin=4

.ic v(vctrl)={vstart} v(xlf.n1)={vstart} v(xpfd.e)=0 v(xpfd.eb)={vdd}
.tran 2p 400n 0 100p
.control
run
let dv = abs(v(vctrl) - v(vpre))
meas tran dvavg avg dv from=380n to=400n
let pre_hold_mv = dvavg*1e3
echo "pre_hold_mv = $&pre_hold_mv"
meas tran upmax max v(up) from=10n to=400n
meas tran dnmax max v(dn) from=10n to=400n
echo "pulse_max_v = $&upmax"
echo "pulse_max_dn_v = $&dnmax"
echo deck finished
.endc
.end
