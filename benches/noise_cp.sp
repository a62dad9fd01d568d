noise_cp bench: noise current that the charge pump, the loop filter and the bias cell put into vctrl (.noise)
* The bias cell feeds the charge pump (ibn); UP and DN are both on (as during the PFD's reset overlap, the only time
* in lock that the sources reach vctrl), driven statically through 1 kohm; the loop filter hangs on vctrl with pre
* low; vctrl is held at the lock voltage by a DC source, a probe whose current is the Norton noise current into
* vctrl: the charge pump's and the bias cell's sources (scaled in tilehop.bench.rj by the share of the reference cycle that
* they reach vctrl) and the filter resistor's (all the time). The contribution of every device is written out
* (noise_cp.raw). Small-signal noise at the operating point: what is built on it is an estimate.
.include "header.spice"
.include "cells.spice"

.param vc = 0.35
.param npd = 10
.param fstart = 1e6
.param fstop = 1e10
.csparam npd = {npd}
.csparam fstart = {fstart}
.csparam fstop = {fstop}

.option rshunt=1e10
* the default solver (Sparse): KLU breaks .noise (the kit notes, ngspice and ASAP7)
.option sparse

Vdd vdd 0 {vdd}
Vq vq 0 {vdd}

Rpd pd 0 1k
Xbias pd ibn ib vpre vdd 0 bias
* the bias cell's other outputs into stand-ins for their loads: ib into an nmos diode (the ring's ib diode), vpre into
* the filter's preset switches
Nib ib ib 0 0 nmos_lvt nfin=4

* UP and DN on, through 1 kohm as from the PFD's drivers
Rup vq up 1k
Rupb upb 0 1k
Rdn vq dn 1k
Rdnb dnb 0 1k
Xcp up upb dn dnb vctrl ibn vdd 0 cp
* the loop filter, preset off
Rpre pre 0 1k
Xlf vctrl pre vpre 0 lf

* the probe: vctrl held at the lock voltage; the current through it, as a voltage (1 V an A), is the noise output
Vvc vctrl 0 dc {vc} ac 1
Hout out 0 Vvc 1

.control
set filetype=ascii
op
let inet = i(vvc)*1e6
echo "i_vctrl_ua = $&inet"
echo "vibn = $&v(ibn)"
noise v(out) vvc dec $&npd $&fstart $&fstop 1
setplot previous
write noise_cp.raw
echo deck finished
.endc
.end
