dac: static output current and supply current at one code and trim, the reference the ring's copy of I_r at vc
.include "header.spice"
.include "cells.spice"

* code, trim and the reference's control voltage
.param code = 2
.param trim = 32
.param vc = 0.35

* bits of the settings
.param c0v = {code - 2*floor(code/2)}
.param c1v = {floor(code/2) - 2*floor(code/4)}
.param c2v = {floor(code/4) - 2*floor(code/8)}
.param c3v = {floor(code/8) - 2*floor(code/16)}
.param t0v = {trim - 2*floor(trim/2)}
.param t1v = {floor(trim/2) - 2*floor(trim/4)}
.param t2v = {floor(trim/4) - 2*floor(trim/8)}
.param t3v = {floor(trim/8) - 2*floor(trim/16)}
.param t4v = {floor(trim/16) - 2*floor(trim/32)}
.param t5v = {floor(trim/32) - 2*floor(trim/64)}

.option method=trap

* supplies, the DAC's own measured
Vdd vdd 0 {vdd}
Vbench vddb 0 {vdd}

* code and trim bits
Vc0 c0s 0 {vdd*c0v}
Vc1 c1s 0 {vdd*c1v}
Vc2 c2s 0 {vdd*c2v}
Vc3 c3s 0 {vdd*c3v}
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

* one ld pulse loads the register
Vld lds 0 PULSE(0 {vdd} 100p 15p 15p 300p 10n)
Rld lds ld 500

* bias cell, ibn into a charge pump stand-in
Xbias 0 ibn ib vpre vddb 0 bias
Nibn ibn ibn 0 0 nmos_lvt nfin=4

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
* 5 ps steps are enough for these static averages. 1 ps steps gave the same idac to 0.0001 uA in 2.5 times
* the run time.
tran 5p 1.2n
meas tran idac_a avg i(vmeas) from=1.0n to=1.2n
meas tran idd_a avg i(vdd) from=1.0n to=1.2n
meas tran vsum avg v(sum) from=1.0n to=1.2n
meas tran vdump avg v(xdac.dump) from=1.0n to=1.2n
meas tran vpt avg v(xdac.pt) from=1.0n to=1.2n
meas tran vnb avg v(xdac.nb) from=1.0n to=1.2n
meas tran vir avg v(ir) from=1.0n to=1.2n
meas tran virf avg v(xdac.irf) from=1.0n to=1.2n
meas tran iref avg i(vmir) from=1.0n to=1.2n

* results
let idac_ua = idac_a*1e6
let idd_ua = -idd_a*1e6
echo "idac_ua = $&idac_ua"
echo "idd_ua = $&idd_ua"
echo "v_idac = $&vsum"
echo "v_dump = $&vdump"
echo "v_pt = $&vpt"
echo "v_nb = $&vnb"
echo "v_ir = $&vir"
echo "v_irf = $&virf"
let ir_ua = iref*1e6
echo "ir_ua = $&ir_ua"
echo deck finished
.endc
.end
