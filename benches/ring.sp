ring bench: frequency and supply current of the ring oscillator, loaded by two 4-fin inverters
.include "header.spice"
.include "cells.spice"

.param vc = 0.35
.param bit0 = 1
.param bit1 = 1
.param bit2 = 1
.param bit3 = 1
.param iadd = 0
* the ring's wire estimate, and osc's (0.30 fF in the doubled-wire view)
.param wire_rp = 0.15f

.option method=trap
* a 10 Gohm shunt on every node: the off band switches leave nodes without a DC path (the op fails at fast)
.option rshunt=1e10

* the ring has its own supply source so that its current is measured alone
Vring vddr 0 {vdd}
Vaux vdda 0 {vdd}

* bias: ibias into ib (stands for the bias cell: 20 uA, its typical current; the loop bench's start guess sets the
* bias cell's own current at the corner), DAC current into idac
.param ibias = 20u
Iib vdda ib {ibias}
Iadd vdda idac {iadd}

* vctrl through 1 kohm with a small capacitor
Vc vcs 0 {vc}
Rc vcs vctrl 1k
Cc vctrl 0 50f

* band bits from static sources through 1 kohm
Vb0 b0s 0 {bit0*vdd}
Rb0 b0s b0 1k
Vb1 b1s 0 {bit1*vdd}
Rb1 b1s b1 1k
Vb2 b2s 0 {bit2*vdd}
Rb2 b2s b2 1k
Vb3 b3s 0 {bit3*vdd}
Rb3 b3s b3 1k

* the DAC's reference diode as the load of the ring's ir (12 pmos_slvt 1-fin units over 50 k each in cells/dac.sp,
* drawn here as one device of their fins over 50 k / 12)
Nirl ir ir irl vdda vdda pmos_slvt nfin=12
Rirl irl vdda {4167*rscale}
Xring vctrl idac ir ib b0 b1 b2 b3 osc vddr 0 ring wire={wire_rp}

* loads: the presc and obuf inputs, one 4-fin inverter each, plus wire
Nlp1 l1 osc vdda vdda pmos_lvt nfin=4
Nln1 l1 osc 0 0 nmos_lvt nfin=4
Nlp2 l2 osc vdda vdda pmos_lvt nfin=4
Nln2 l2 osc 0 0 nmos_lvt nfin=4
Cl1 l1 0 0.5f
Cl2 l2 0 0.5f
* 1 fF at the standard wire: the loads' input wiring and osc's own 0.15 fF, which the doubled-wire view doubles
Cosc osc 0 {0.85f + wire_rp}

* kick the ring off its metastable point: n1 held at 0.15 vdd at the start, below the stages' switching point but
* without shorting the stage that drives it (held at 0 V it took the whole rail current, and the transistor top found
* no operating point at typ); the other stage nodes start where the operating point puts them
.ic v(xring.n1)={0.15*vdd}

.control
* start-up run, 2 ps steps: the period to size the measuring run's step by (the band and vctrl set it, 90-600 ps).
* A ring too slow to show two rising edges after 0.6 ns in 2 ns (band 0 at the window's bottom, slow process, cold,
* 0.665 V: about 1 GHz) gets the run again at twice the length, at most twice; the edges are counted before measuring
* them, because a measure that finds no edge is an error and the run is refused.
let tstart = 2n
let tries = 0
let rises = 0
while rises lt 2
  tran 2p $&tstart 0 2p
  meas tran vsup avg v(vddr) from=0 to=0.2n
  let vh = vsup/2
  let above = v(osc) gt vh
  let later = time gt 0.6n
  let npts = length(above)
  let rises = mean(((above[1,npts-1] - above[0,npts-2]) gt 0.5) and later[0,npts-2]) * (npts - 1)
  let tries = tries + 1
  if tries ge 3
    break
  end
  let tstart = 2*tstart
end
meas tran ta when v(osc)=vh rise=1 td=0.6n
meas tran tb when v(osc)=vh rise=2 td=0.6n
let tper = tb - ta
* measuring run: about 50 steps a cycle (trap), at most 3 ps a step (steps of 8 ps at 2.4 GHz abort with "timestep too
* small" on ib at fast; 4 ps ran and gave the frequency of 2 ps within 0.02 %); 1 ns of start-up, then 8 cycles and two
* spare
let tmaxv = tper/50
if tmaxv > 3e-12
  let tmaxv = 3e-12
end
let tstopv = 1n + 10*tper
tran 1p $&tstopv 0 $&tmaxv
meas tran vsup avg v(vddr) from=0 to=0.2n
let vh = vsup/2
meas tran t1 when v(osc)=vh rise=1 td=1n
meas tran t9 when v(osc)=vh rise=9 td=1n
let f_ghz = 8/(t9-t1)/1e9
meas tran iavg avg i(vring) from=t1 to=t9
let idd_ma = -iavg*1e3
meas tran vsum avg v(idac) from=t1 to=t9
meas tran vbp avg v(xring.vbp) from=t1 to=t9
meas tran vosc_min min v(osc) from=t1 to=t9
meas tran vosc_max max v(osc) from=t1 to=t9
meas tran vn_min min v(xring.n1) from=t1 to=t9
meas tran vn_max max v(xring.n1) from=t1 to=t9
let ok = (t9 gt t1) & (vosc_max - vosc_min gt 0.8*vsup)
echo "f_ghz = $&f_ghz"
echo "idd_ma = $&idd_ma"
echo "vidac = $&vsum"
echo "vvbp = $&vbp"
echo "vn1_min = $&vn_min"
echo "vn1_max = $&vn_max"
echo "ok = $&ok"
echo deck finished
.endc
.end
