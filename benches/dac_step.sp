dac_step: ld rising edge to 50% of the idac current step, code 0 -> 2, mid trim, the reference at vc
.include "header.spice"
.include "cells.spice"

* trim and the reference's control voltage
.param trim = 32
.param vc = 0.35

* ld pulse for code 2
.param tld = 1.2n
.param tedge = 15p
.param wld = 300p

* trim bits
.param t0v = {trim - 2*floor(trim/2)}
.param t1v = {floor(trim/2) - 2*floor(trim/4)}
.param t2v = {floor(trim/4) - 2*floor(trim/8)}
.param t3v = {floor(trim/8) - 2*floor(trim/16)}
.param t4v = {floor(trim/16) - 2*floor(trim/32)}
.param t5v = {floor(trim/32) - 2*floor(trim/64)}

.option method=trap

* supply
Vdd vdd 0 {vdd}

* code 2 from 0.6 ns and 0 from tld + 1 ns, each ahead of its ld pulse as in the logic
Vc0 c0s 0 0
Vc1 c1s 0 PWL(0 0 0.6n 0 {0.6n+tedge} {vdd} {tld+1e-9} {vdd} {tld+1e-9+tedge} 0)
Vc2 c2s 0 0
Vc3 c3s 0 0
Vt0 t0s 0 {vdd*t0v}
Vt1 t1s 0 {vdd*t1v}
Vt2 t2s 0 {vdd*t2v}
Vt3 t3s 0 {vdd*t3v}
Vt4 t4s 0 {vdd*t4v}
Vt5 t5s 0 {vdd*t5v}
Rc0 c0s c0 500
Rc1 c1s c1 500
Rc2 c2s c2 500
Rc3 c3s c3 500
Rt0 t0s t0 500
Rt1 t1s t1 500
Rt2 t2s t2 500
Rt3 t3s t3 500
Rt4 t4s t4 500
Rt5 t5s t5 500

* ld pulses load codes 0, 2 and 0
Vld lds 0 PWL(0 0 100p 0 {100p+tedge} {vdd} {100p+tedge+wld} {vdd} {100p+2*tedge+wld} 0
+ {tld} 0 {tld+tedge} {vdd} {tld+tedge+wld} {vdd} {tld+2*tedge+wld} 0
+ {tld+1.6n} 0 {tld+1.6n+tedge} {vdd} {tld+1.6n+tedge+wld} {vdd} {tld+1.6n+2*tedge+wld} 0)
Rld lds ld 500

* ib at the bias cell's 20 uA
Iib vdd ib 20u

* reference, the ring cell's ir copy at vc on its own ib diode, through a meter
Vvc vcs 0 {vc}
Rvcin vcs vcg 1k
NIB0s ib0m ib ib0r 0 nmos_slvt nfin=2
RIB0 ib0r 0 {8000*rscale}
NIB0d ib ib ib0m 0 nmos_slvt nfin=16
NIB1s ib1m ib ib1r 0 nmos_slvt nfin=2
RIB1 ib1r 0 {8000*rscale}
NIB1d ib ib ib1m 0 nmos_slvt nfin=16
NVC irc vcg svc 0 nmos_slvt nfin=5
RVC svc 0 {8400*rscale}
NFCs fcm ib fcr 0 nmos_slvt nfin=2
RFC fcr 0 {8000*rscale}
NFCd irc ib fcm 0 nmos_slvt nfin=16
Vmir ir irc 0
Xdac c0 c1 c2 c3 t0 t1 t2 t3 t4 t5 ld ir idac vdd 0 dac

* summing node load, the ring's eight DAC diode units drawn as one self-cascode, through a meter
Vmeas idac sum 0
Nloadd sum sum lm 0 nmos_slvt nfin=384
Nloads lm sum lr 0 nmos_slvt nfin=96
Rloads lr 0 {412.5*rscale}
Cw_lm lm 0 0.15f
Cw_lr lr 0 0.15f

.control
tran 0.5p 3.6n
* half the supply for the ld crossings
meas tran vddv avg v(vdd) from=0 to=1n
let vdd_half = vddv/2
let iout = i(vmeas)

* windows from the second ld pulse's 50 % crossing
meas tran tld50 when v(ld)=$&vdd_half rise=2
let ta = tld50 - 150e-12
let tb = tld50 - 20e-12
let tc = tld50 + 600e-12
let td = tld50 + 900e-12
meas tran i0 avg iout from=$&ta to=$&tb
meas tran i1 avg iout from=$&tc to=$&td
let imid = (i0 + i1) / 2
let i10 = i0 + 0.1*(i1 - i0)
let i90 = i0 + 0.9*(i1 - i0)
meas tran tstep when iout=$&imid rise=1 from=$&tb
meas tran t10 when iout=$&i10 rise=1 from=$&tb
meas tran t90 when iout=$&i90 rise=1 from=$&tb

* overshoot up to 50 ps before ld falls
meas tran tldf when v(ld)=$&vdd_half fall=2
let tp = tldf - 50e-12
meas tran ipk max iout from=$&tb to=$&tp

* feedthrough at ld's falling edge
let tq = tldf - 20e-12
let tr = tldf + 100e-12
meas tran iqmax max iout from=$&tq to=$&tr
meas tran iqmin min iout from=$&tq to=$&tr
meas tran qld integ iout from=$&tq to=$&tr

* down step on the third pulse
meas tran tld50d when v(ld)=$&vdd_half rise=3
let te = tld50d - 20e-12
let tf = tld50d + 600e-12
let tg = tld50d + 900e-12
meas tran i2 avg iout from=$&tf to=$&tg
let imidd = (i1 + i2) / 2
meas tran tstepd when iout=$&imidd fall=1 from=$&te

* results
let ld_to_down_ps = (tstepd - tld50d)*1e12
let ld_to_step_ps = (tstep - tld50)*1e12
let step_ua = (i1 - i0)*1e6
let rise_10_90_ps = (t90 - t10)*1e12
let overshoot_pct = 100*(ipk - i1)/(i1 - i0)
let i0_ua = i0*1e6
let ldfall_pk_ua = (iqmax - i1)*1e6
let ldfall_dip_ua = (iqmin - i1)*1e6
let ldfall_q_fc = (qld - i1*(tr - tq))*1e15
echo "ld_to_step_ps = $&ld_to_step_ps"
echo "step_ua = $&step_ua"
echo "rise_10_90_ps = $&rise_10_90_ps"
echo "overshoot_pct = $&overshoot_pct"
echo "i_before_ua = $&i0_ua"
echo "ld_to_down_ps = $&ld_to_down_ps"
echo "ldfall_pk_ua = $&ldfall_pk_ua"
echo "ldfall_dip_ua = $&ldfall_dip_ua"
echo "ldfall_q_fc = $&ldfall_q_fc"
wrdata dac_step_wave.txt iout v(ld) v(xdac.gi1) v(xdac.gd1) v(xdac.ck)
echo deck finished
.endc
.end
