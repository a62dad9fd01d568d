ring bench: frequency and supply current of the ring oscillator, loaded by two 4-fin inverters
.include "header.spice"
.include "cells.spice"

* control voltage, band and DAC current
.param vc = 0.35
.param bit0 = 1
.param bit1 = 1
.param bit2 = 1
.param bit3 = 1
.param iadd = 0

* ring and osc wire, 0.30 fF in the doubled-wire view
.param wire_rp = 0.15f

.option method=trap
* A 10 Gohm shunt on every node gives the nodes of the off band switches a DC path. Without it the operating point
* fails at fast.
.option rshunt=1e10

* ring supply, measured alone
Vring vddr 0 {vdd}
Vaux vdda 0 {vdd}

* bias, ibias the bias cell's typical 20 uA (the loop bench sets the corner's own)
.param ibias = 20u
Iib vdda ib {ibias}
Iadd vdda idac {iadd}

* control voltage
Vc vcs 0 {vc}
Rc vcs vctrl 1k
Cc vctrl 0 50f

* band bits
Vb0 b0s 0 {bit0*vdd}
Rb0 b0s b0 1k
Vb1 b1s 0 {bit1*vdd}
Rb1 b1s b1 1k
Vb2 b2s 0 {bit2*vdd}
Rb2 b2s b2 1k
Vb3 b3s 0 {bit3*vdd}
Rb3 b3s b3 1k

* ir load, the DAC's twelve 1-fin reference units over 50 k drawn as one
Nirl ir ir irl vdda vdda pmos_slvt nfin=12
Rirl irl vdda {4167*rscale}
Xring vctrl idac ir ib b0 b1 b2 b3 osc vddr 0 ring wire={wire_rp}

* prescaler and output buffer loads
Nlp1 l1 osc vdda vdda pmos_lvt nfin=4
Nln1 l1 osc 0 0 nmos_lvt nfin=4
Nlp2 l2 osc vdda vdda pmos_lvt nfin=4
Nln2 l2 osc 0 0 nmos_lvt nfin=4
Cl1 l1 0 0.5f
Cl2 l2 0 0.5f
* 1 fF at the standard wire, of which osc's own 0.15 fF doubles in the doubled-wire view
Cosc osc 0 {0.85f + wire_rp}

* n1 starts at 0.15 vdd to kick the ring off its metastable point. Held at 0 V it took the whole rail current, and
* the transistor top found no operating point at typ.
.ic v(xring.n1)={0.15*vdd}

.control
* start-up run for the step size
* A ring too slow for two rising edges after 0.6 ns in 2 ns (band 0 at the window's bottom at slow, cold and
* 0.665 V, about 1 GHz) runs again at twice the length, at most twice. The edges are counted before they are
* measured, because a measure that finds no edge is an error and the run is refused.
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

* measuring run, about 50 steps a cycle
* Steps are held to 3 ps, because 8 ps steps at 2.4 GHz aborted with "timestep too small" on ib at fast. 4 ps
* steps gave the frequency of 2 ps within 0.02 %.
let tmaxv = tper/50
if tmaxv > 3e-12
  let tmaxv = 3e-12
end
let tstopv = 1n + 10*tper
tran 1p $&tstopv 0 $&tmaxv
meas tran vsup avg v(vddr) from=0 to=0.2n
let vh = vsup/2

* frequency, supply current and swings over eight cycles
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
