cp bench: static UP/DN currents, mismatch over the window, idle leakage, clamp level
.include "header.spice"
.include "cells.spice"

* vctrl and the up and dn states
.param vc = 0.35
.param upon = 0
.param dnon = 0
.option method=trap

* supply
vsup vdd 0 {vdd}

* 10 uA bias into the cell's ibn diode
iib vdd ibn 10u

* up and dn levels through 1 kohm
vup upd 0 {vdd*upon}
vupb upbd 0 {vdd*(1-upon)}
vdn dnd 0 {vdd*dnon}
vdnb dnbd 0 {vdd*(1-dnon)}
rup upd up 1k
rupb upbd upb 1k
rdn dnd dn 1k
rdnb dnbd dnb 1k

* vctrl held, positive i(vvc) into vctrl
vvc vctrl 0 {vc}
xcp up upb dn dnb vctrl ibn vdd 0 cp

.control
set noaskquit

* operating point
op
let vd = v(vdd)
let i_param = i(vvc)
let i_param_ua = i_param*1e6
echo "i_vctrl_param_ua = $&i_param_ua"
let pw = -i(vsup)*vd*1e6
echo "power_uw = $&pw"
echo "v_ibn = $&v(ibn)"

* window top for the sweeps
let top = vd - 0.2
set vds = "$&vd"
set tops = "$&top"

* up on
alter vup dc = $vds
alter vupb dc = 0
alter vdn dc = 0
alter vdnb dc = $vds
op
let iu0 = i(vvc)*1e6
echo "i_up_ua = $&iu0"
dc vvc 0.2 $tops 0.01
let iup = i(vvc)*1e6

* dn on
alter vup dc = 0
alter vupb dc = $vds
alter vdn dc = $vds
alter vdnb dc = 0
op
let id0 = -i(vvc)*1e6
echo "i_dn_ua = $&id0"
dc vvc 0.2 $tops 0.01
let idn = -i(vvc)*1e6

* both idle
alter vdn dc = 0
alter vdnb dc = $vds
op
let lk0 = i(vvc)*1e9
echo "leak_na = $&lk0"
dc vvc 0.2 $tops 0.01
let lk = i(vvc)*1e9
let lkmax = maximum(abs(lk))
echo "leak_max_window_na = $&lkmax"
let lkb = lk[0]
let lkt = lk[length(lk)-1]
echo "leak_bottom_na = $&lkb"
echo "leak_top_na = $&lkt"

* mismatch over the window
let iupv = dc2.iup
let idnv = dc3.idn
let mm = 200*(iupv-idnv)/(iupv+idnv)
let mmax = maximum(abs(mm))
echo "mismatch_max_pct = $&mmax"
let n = length(mm)
let k = 0
while k < n
  let vv = 0.2 + 0.01*k
  let a = iupv[k]
  let b = idnv[k]
  let c = mm[k]
  echo "  vc $&vv  iup $&a  idn $&b  mism% $&c"
  let k = k + 5
end
let a = iupv[n-1]
let b = idnv[n-1]
let c = mm[n-1]
echo "  vc top  iup $&a  idn $&b  mism% $&c"
let iupmin = minimum(iupv)
let iupmax = maximum(iupv)
let idnmin = minimum(idnv)
let idnmax = maximum(idnv)
echo "i_up_min_ua = $&iupmin"
echo "i_up_max_ua = $&iupmax"
echo "i_dn_min_ua = $&idnmin"
echo "i_dn_max_ua = $&idnmax"

* clamp level with UP on
alter vup dc = $vds
alter vupb dc = 0
dc vvc 0.4 $vds 0.002
meas dc clamp_v when i(vvc)=0 cross=1
let cm = clamp_v - $vds
echo "clamp_minus_vdd = $&cm"
echo "deck finished"
.endc
.end
