pfd bench: up/dn widths, reset overlap, early latch, pre hold; PFD loaded by the CP
.include "header.spice"
.include "cells.spice"

* fb delay, preset and run length
.param dt_ps = 0
.param pre_on = 0
.param tstop_ns = 25
.option method=trap
* merge source breakpoints closer than 0.2 ps (ref and fb edges 0.75 ps apart stalled the time step)
.option minbreak=0.2p

* PFD and charge pump supplies
vsup vdd 0 {vdd}
vsupc vddc 0 {vdd}

* reference and fb, fb delayed by dt_ps
vref refs 0 PULSE(0 {vdd} 1n 20p 20p 1.98n 4n)
vfb fbs 0 PULSE(0 {vdd} {1n + dt_ps*1p} 20p 20p 1.98n 4n)
rref refs ref 500
rfb fbs fb 500

* preset level
vpre pre 0 {vdd*pre_on}

* PFD
xpfd ref fb pre up upb dn dnb early vdd 0 pfd

* charge pump load, vctrl at mid-window
iib vddc ibn 10u
xcp up upb dn dnb vctrl ibn vddc 0 cp
rvc vctrl vcs 1k
vvc vcs 0 {vdd/2}
* logic input on early
Nle_p earlyb early vdd vdd pmos_lvt nfin=2
Nle_n earlyb early 0 0 nmos_lvt nfin=2

* run length, handed to the control block as a voltage
vtst tst 0 {tstop_ns}

.tran 0.5p {tstop_ns*1n}
.control
set noaskquit
run

* window over the last 4.5 ns
let tsn = v(tst)[0]
let vd = v(vdd)[0]
let vh = vd/2
let t1 = (tsn - 4.5)*1n
let t2 = tsn*1n - 1p
let pon = v(pre)[0]
meas tran up_max_v max v(up) from=t1 to=t2
meas tran dn_max_v max v(dn) from=t1 to=t2
meas tran early_v find v(early) at=t2

* power
meas tran ivdd avg i(vsup) from=t1 to=t2
meas tran icp avg i(vsupc) from=t1 to=t2
let pw = -ivdd*vd*1e6
let pwc = -icp*vd*1e6
echo "pfd_power_uw = $&pw"
echo "cp_power_uw = $&pwc"
if pon > vh
* with pre high, no pulse may reach half the supply
  let pu = up_max_v/vd
  let pd = dn_max_v/vd
  echo "pre_up_max_frac = $&pu"
  echo "pre_dn_max_frac = $&pd"
else
  meas tran t_ur when v(up)=vh rise=1 from=t1
  meas tran t_uf when v(up)=vh fall=1 from=t1
  meas tran t_dr when v(dn)=vh rise=1 from=t1
  meas tran t_df when v(dn)=vh fall=1 from=t1
  meas tran t_ubf when v(upb)=vh fall=1 from=t1
  meas tran t_dbf when v(dnb)=vh fall=1 from=t1
  meas tran t_u10 when v(up)=0.1*vd rise=1 from=t1
  meas tran t_u90 when v(up)=0.9*vd rise=1 from=t1
* charge into vctrl over one reference period
  let tq1 = t1 - 0.25n
  let tq2 = t1 + 3.75n
  meas tran qv integ i(vvc) from=tq1 to=tq2
  let upw = (t_uf - t_ur)*1e12
  let dnw = (t_df - t_dr)*1e12
  let lo = t_ur
  if t_dr > t_ur
    let lo = t_dr
  end
  let hi = t_uf
  if t_df < t_uf
    let hi = t_df
  end
  let rs = (hi - lo)*1e12
  let skewu = (t_ubf - t_ur)*1e12
  let skewd = (t_dbf - t_dr)*1e12
  let ev = 0
  if early_v > vh
    let ev = 1
  end
  echo "up_width_ps = $&upw"
  echo "dn_width_ps = $&dnw"
  echo "reset_ps = $&rs"
  echo "upb_minus_up_ps = $&skewu"
  echo "dnb_minus_dn_ps = $&skewd"
  echo "early = $&ev"
  let urise = (t_u90 - t_u10)*1e12
  echo "up_rise_10_90_ps = $&urise"
  let qfc = qv*1e15
  echo "q_into_vctrl_fc = $&qfc"
end
echo "deck finished"
.endc
.end
