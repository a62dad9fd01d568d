noise_cp bench: noise current that the charge pump, the loop filter and the bias cell put into vctrl (.noise)
* UP and DN are both on, as in the PFD's reset overlap, the only time in lock that the sources reach vctrl.
* tilehop/bench/rj.py scales their noise by that share of the reference cycle. The noise is small-signal at the
* operating point, so what is built on it is an estimate.
.include "header.spice"
.include "cells.spice"

* lock voltage and noise sweep
.param vc = 0.35
.param npd = 10
.param fstart = 1e6
.param fstop = 1e10
.csparam npd = {npd}
.csparam fstart = {fstart}
.csparam fstop = {fstop}

.option rshunt=1e10
* the default solver (sparse), because KLU breaks .noise (the kit notes, ngspice and ASAP7)
.option sparse

* supplies
Vdd vdd 0 {vdd}
Vq vq 0 {vdd}

* bias cell, pd low
Rpd pd 0 1k
Xbias pd ibn ib vpre vdd 0 bias
* ib into a stand-in for the ring's ib diode
Nib ib ib 0 0 nmos_lvt nfin=4

* UP and DN on
Rup vq up 1k
Rupb upb 0 1k
Rdn vq dn 1k
Rdnb dnb 0 1k
Xcp up upb dn dnb vctrl ibn vdd 0 cp

* loop filter, preset off
Rpre pre 0 1k
Xlf vctrl pre vpre 0 lf

* vctrl held at lock, its current read as 1 V an A
Vvc vctrl 0 dc {vc} ac 1
Hout out 0 Vvc 1

.control
set filetype=ascii
op
let inet = i(vvc)*1e6
echo "i_vctrl_ua = $&inet"
echo "vibn = $&v(ibn)"

* noise run
noise v(out) vvc dec $&npd $&fstart $&fstop 1
setplot previous
write noise_cp.raw
echo deck finished
.endc
.end
