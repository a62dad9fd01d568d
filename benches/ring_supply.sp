* supply-ripple jitter: bias, DAC, ring and output buffer on a supply with 5 mV peak of ripple (100 MHz by default)
* The ring runs at the band and code of the 6 GHz lock, with the prescaler as its second load.
.include "header.spice"
.include "cells.spice"

* lock voltage and ripple
.param vc = 0.35
.param ripple = 5m
* ripple frequency, 100 MHz for row supply_jitter, 10 MHz and 1 GHz for the supply-noise budget
.param fripple = 100e6

* band
.param bb0 = 1
.param bb1 = 1
.param bb2 = 1
.param bb3 = 1

* stop time and step, set by tilehop/bench/supply.py (200 steps a 6 GHz cycle with ripple, 50 without)
.param tstop = 40n
.param tmax = 0.833p

* ring, prescaler, osc and div2 wire, 0.30 fF in the doubled-wire view
.param wire_rp = 0.15f

* rippled supply
Vdd vdd 0 SIN({vdd} {ripple} {fripple} 0 0 0)
* quiet bench supply
Vq vq 0 {vdd}

* The loop filter alone holds vctrl at vc, as between reference edges when the charge pump is idle.
Xlf vctrl pre vpre 0 lf
Rpre pre 0 1k

* band, code 2, trim 32 and pd low
Vb0 b0s 0 {bb0*vdd}
Rb0 b0s b0 1k
Vb1 b1s 0 {bb1*vdd}
Rb1 b1s b1 1k
Vb2 b2s 0 {bb2*vdd}
Rb2 b2s b2 1k
Vb3 b3s 0 {bb3*vdd}
Rb3 b3s b3 1k
Rc0 c0 0 1k
Rc1 vq c1 1k
Rc2 c2 0 1k
Rc3 c3 0 1k
Rt0 t0 0 1k
Rt1 t1 0 1k
Rt2 t2 0 1k
Rt3 t3 0 1k
Rt4 t4 0 1k
Rt5 vq t5 1k
Rpd pd 0 1k
* one ld pulse loads code 2
Vld lds 0 PULSE(0 {vdd} 0.2n 20p 20p 300p 1)
Rld lds ld 500

* blocks
Xbias pd ibn ib vpre vdd 0 bias
Xdac c0 c1 c2 c3 t0 t1 t2 t3 t4 t5 ld ir idac vdd 0 dac
Xring vctrl idac ir ib b0 b1 b2 b3 osc vdd 0 ring wire={wire_rp}
Xpresc osc pd div2 vdd 0 presc wire={wire_rp}
Cwosc osc 0 {wire_rp}
Xobuf osc out vdd 0 obuf
* counter input on div2, 1 fF at the standard wire
Cdiv div2 0 {0.85f + wire_rp}
Cout out 0 10f

* start with n1 kicked and the filter at vc
.ic v(xring.n1)={0.15*vdd} v(vctrl)={vc} v(xlf.n1)={vc}
.tran {tmax} {tstop} 0 {tmax}
.control
run
wrdata supply.txt v(out)
echo deck finished
.endc
.end
