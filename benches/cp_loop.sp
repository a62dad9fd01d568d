cp loop bench: bias, PFD, CP and the real loop filter; CP settling and solver step between PFD events
.include "header.spice"
.include "cells.spice"

.param dt_ps = 300
.param vc0 = 0.33
.param tref0 = 2n
.param tpre = 1.5n
* fb period, 4 ns in lock or short (53 ps) for a runaway divider
.param pfb = 4n

* supply
vsup vdd 0 {vdd}

* reference and fb, fb delayed by dt_ps
vref refs 0 PULSE(0 {vdd} {tref0} 20p 20p 1.98n 4n)
vfb fbs 0 PULSE(0 {vdd} {tref0 + dt_ps*1p} {min(20p, pfb/4)} {min(20p, pfb/4)} {pfb/2 - min(20p, pfb/4)} {pfb})
rref refs ref 300
rfb fbs fb 300
cwref ref 0 1f
cwfb fb 0 1f

* pd low, pre high until tpre
vpd pds 0 0
rpd pds pd 1k
vpre pres 0 PWL(0 {vdd} {tpre} {vdd} {tpre+20p} 0)
rpre pres pre 1k

* bias, PFD, charge pump and filter
xbias pd ibn ib vpre vdd 0 bias
xpfd ref fb pre up upb dn dnb early vdd 0 pfd
xcp up upb dn dnb vctrl ibn vdd 0 cp
xlf vctrl pre vpre 0 lf

* ring ib diode stand-in
nibd ib ib 0 0 nmos_lvt nfin=2
* logic input on early
nle_p earlyb early vdd vdd pmos_lvt nfin=2
nle_n earlyb early 0 0 nmos_lvt nfin=2

* start with the filter at vc0 and the PFD reset
.ic v(vctrl)={vc0} v(xlf.n1)={vc0}
.ic v(xpfd.e)=0 v(xpfd.eb)={vdd}

* third reference edge, handed to the control block as a voltage
vtr3 tr3 0 {tref0 + 8n}

.tran 2p 20n 0 40p
.control
set noaskquit
run
let tr = v(tr3)[0]
let t1 = tr + 1.5n
let t2 = tr + 3.5n

* accepted steps per ns in the quiet window
let inw = (time ge t1) and (time le t2)
let npts = mean(inw)*length(inw)
let spn = npts/((t2-t1)*1e9)
echo "steps_per_ns_quiet = $&spn"

* swings in the quiet window
meas tran sn_hi max v(xcp.sn) from=t1 to=t2
meas tran sn_lo min v(xcp.sn) from=t1 to=t2
meas tran du_hi max v(xcp.dump) from=t1 to=t2
meas tran du_lo min v(xcp.dump) from=t1 to=t2
meas tran sp_hi max v(xcp.sp) from=t1 to=t2
meas tran sp_lo min v(xcp.sp) from=t1 to=t2
meas tran x_hi max v(xcp.x) from=t1 to=t2
meas tran x_lo min v(xcp.x) from=t1 to=t2
meas tran vc_hi max v(vctrl) from=t1 to=t2
meas tran vc_lo min v(vctrl) from=t1 to=t2
meas tran vb_hi max v(xcp.vbp) from=t1 to=t2
meas tran vb_lo min v(xcp.vbp) from=t1 to=t2
let snpp = (sn_hi - sn_lo)*1e3
let dupp = (du_hi - du_lo)*1e3
let sppp = (sp_hi - sp_lo)*1e3
let xpp = (x_hi - x_lo)*1e3
let vcpp = (vc_hi - vc_lo)*1e3
let vbpp = (vb_hi - vb_lo)*1e3
echo "sn_pp_mv = $&snpp"
echo "dump_pp_mv = $&dupp"
echo "sp_pp_mv = $&sppp"
echo "x_pp_mv = $&xpp"
echo "vbp_pp_mv = $&vbpp"
echo "vctrl_pp_mv = $&vcpp"

* Ringing is taken against the voltage each node follows (vctrl, or vcf for x), so that the filter's own slow
* relaxation is not counted.
let rsn = v(xcp.sn) - v(vctrl)
let rdu = v(xcp.dump) - v(vctrl)
let rsp = v(xcp.sp) - v(vctrl)
let rx = v(xcp.x) - v(xcp.vcf)
meas tran rsn_hi max rsn from=t1 to=t2
meas tran rsn_lo min rsn from=t1 to=t2
meas tran rdu_hi max rdu from=t1 to=t2
meas tran rdu_lo min rdu from=t1 to=t2
meas tran rsp_hi max rsp from=t1 to=t2
meas tran rsp_lo min rsp from=t1 to=t2
meas tran rx_hi max rx from=t1 to=t2
meas tran rx_lo min rx from=t1 to=t2
let a1 = (rsn_hi - rsn_lo)*1e3
let a2 = (rdu_hi - rdu_lo)*1e3
let a3 = (rsp_hi - rsp_lo)*1e3
let a4 = (rx_hi - rx_lo)*1e3
echo "sn_rel_pp_mv = $&a1"
echo "dump_rel_pp_mv = $&a2"
echo "sp_rel_pp_mv = $&a3"
echo "x_rel_pp_mv = $&a4"

* settling, 1.0 to 1.5 ns after the edge
let t0 = tr + 1.0n
meas tran ssn_hi max rsn from=t0 to=t1
meas tran ssn_lo min rsn from=t0 to=t1
meas tran sdu_hi max rdu from=t0 to=t1
meas tran sdu_lo min rdu from=t0 to=t1
meas tran ssp_hi max rsp from=t0 to=t1
meas tran ssp_lo min rsp from=t0 to=t1
meas tran sx_hi max rx from=t0 to=t1
meas tran sx_lo min rx from=t0 to=t1
let b1 = (ssn_hi - ssn_lo)*1e3
let b2 = (sdu_hi - sdu_lo)*1e3
let b3 = (ssp_hi - ssp_lo)*1e3
let b4 = (sx_hi - sx_lo)*1e3
let bmax = b1
if b2 > bmax
  let bmax = b2
end
if b3 > bmax
  let bmax = b3
end
if b4 > bmax
  let bmax = b4
end
echo "settle_1ns_rel_pp_mv = $&bmax"

* steps per ns over the run
let nall = length(time)/20
echo "steps_per_ns_run = $&nall"

* charge into the filter over the third cycle
let ta = tr - 0.5n
meas tran n1a find v(xlf.n1) at=ta
meas tran n1b find v(xlf.n1) at=t2
meas tran vca find v(vctrl) at=ta
meas tran vcb find v(vctrl) at=t2
let c1 = @c.xlf.c1[capacitance]
let c2 = @c.xlf.c2[capacitance]
let dq = (c1*(n1b-n1a) + c2*(vcb-vca))*1e15
echo "dq_fc = $&dq"
echo "vctrl_end = $&vcb"

* power and bias in the quiet window
meas tran ivdd avg i(vsup) from=t1 to=t2
let pw = -ivdd*v(vdd)[0]*1e6
echo "power_quiet_uw = $&pw"
meas tran ibn_v avg v(ibn) from=t1 to=t2
echo "v_ibn = $&ibn_v"
wrdata cp_loop.txt v(vctrl) v(xcp.sn) v(xcp.dump) v(xcp.sp) v(xcp.x) v(xcp.vbp) v(up) v(dn) v(xlf.n1)
echo deck finished
.endc
.end
