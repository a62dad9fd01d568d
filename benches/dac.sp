dac: static output current and supply current at one code, trim and band
.include "header.spice"
.include "cells.spice"

* settings (integers): code 0..15, trim 0..63, band 0..15
.param code = 2
.param trim = 32
.param band = 15
.param ibias = 10u
* use_bias = 1: the bias cell (cells/bias.sp) sinks ibp instead of the bench's 10 uA (on the bench supply)
.param use_bias = 1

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
.param b0v = {band - 2*floor(band/2)}
.param b1v = {floor(band/2) - 2*floor(band/4)}
.param b2v = {floor(band/4) - 2*floor(band/8)}
.param b3v = {floor(band/8) - 2*floor(band/16)}

.option method=trap

* supplies: the DAC on its own source so that its current can be read
Vdd vdd 0 {vdd}
Vbench vddb 0 {vdd}

* static bit levels, each through 500 ohm as from a logic output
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
Vb0 b0s 0 {vdd*b0v}
Vb1 b1s 0 {vdd*b1v}
Vb2 b2s 0 {vdd*b2v}
Vb3 b3s 0 {vdd*b3v}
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
Rb0 b0s b0 500
Rb1 b1s b1 500
Rb2 b2s b2 500
Rb3 b3s b3 500

* one ld pulse (15 ps edges, 300 ps wide) through 500 ohm loads the register
Vld lds 0 PULSE(0 {vdd} 100p 15p 15p 300p 10n)
Rld lds ld 500

* bias: 10 uA sunk out of the DAC's ibp diode, by the bench sink (use_bias = 0) or by the bias cell (use_bias = 1)
Ibp ibp 0 {ibias*(1-use_bias)}
Xbias 0 ibn ibpb ib vpre vddb 0 bias
Vmibp ibp ibpm 0
Rbsel ibpb ibpm {1e-3 + (1-use_bias)*1e12}
* the bias cell's other outputs into stand-ins for their loads: ibn and ib into nmos diodes, vpre open
Nibn ibn ibn 0 0 nmos_lvt nfin=4
Nib ib ib 0 0 nmos_lvt nfin=8

Xdac c0 c1 c2 c3 t0 t1 t2 t3 t4 t5 b0 b1 b2 b3 ld ibp idac vdd 0 dac

* summing node: 0 V meter, then the ring's DAC diode (NSUMs and NSUMd of cells/ring.sp: a self-cascode of
* 96 fins lvt under 384 fins slvt), which carries the DAC's current alone
Vmeas idac sum 0
Nloadd sum sum lm 0 nmos_slvt nfin=384
Nloads lm sum 0 0 nmos_lvt nfin=96
Cw_lm lm 0 0.15f

.control
* 5 ps steps: the figures are static averages after the ld pulse; 1 ps steps gave the same idac to 0.0001 uA in
* 2.5 times the run time (typ, band 8, code 2, mid trim)
tran 5p 1.2n
meas tran idac_a avg i(vmeas) from=1.0n to=1.2n
meas tran idd_a avg i(vdd) from=1.0n to=1.2n
meas tran vsum avg v(sum) from=1.0n to=1.2n
meas tran vdump avg v(xdac.dump) from=1.0n to=1.2n
meas tran vpt avg v(xdac.pt) from=1.0n to=1.2n
meas tran vnb avg v(xdac.nb) from=1.0n to=1.2n
meas tran vibp avg v(ibp) from=1.0n to=1.2n
meas tran vrs avg v(xdac.rs) from=1.0n to=1.2n
meas tran vibpf avg v(xdac.ibpf) from=1.0n to=1.2n
meas tran ibsel avg i(vmibp) from=1.0n to=1.2n
let idac_ua = idac_a*1e6
let idd_ua = -idd_a*1e6
echo "idac_ua = $&idac_ua"
echo "idd_ua = $&idd_ua"
echo "v_idac = $&vsum"
echo "v_dump = $&vdump"
echo "v_pt = $&vpt"
echo "v_nb = $&vnb"
echo "v_ibp = $&vibp"
echo "v_rs = $&vrs"
echo "v_ibpf = $&vibpf"
let ibp_cell_ua = ibsel*1e6
echo "ibp_from_bias_cell_ua = $&ibp_cell_ua"
echo deck finished
.endc
.end
