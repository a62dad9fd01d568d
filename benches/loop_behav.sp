* tilehop behavioural loop: averaged PFD and charge pump, the designed filter, a phase-integrating ring, a divider
* Icp, R1, C1 and C2 are set with it from the loop budget, before any block is on transistors. Every element is
* behavioural and none is the IP. Phases are in cycles, as volts on 1 nF integrators.
.include "header.spice"

* loop values
.param icp = 60u
.param r1 = 1.9k
.param c1 = 33p
.param c2 = 2.2p
.param kvco = 14e9
.param n = 24
.param fref = 250e6
.param v0 = 0.35

* reference phase, a 0.05 cycle step at 100 ns
Bphr phr 0 V = fref*time + (time > 100n ? 0.05 : 0)
* ring phase in output cycles
Bvco 0 pho I = (n*fref + kvco*(v(vc) - v0))*1e-9
Cpho pho 0 1n
* averaged PFD and charge pump
Bcp 0 vc I = icp*(v(phr) - v(pho)/n)
* loop filter
Rf1 vc x {r1}
Cf1 x 0 {c1}
Cf2 vc 0 {c2}
* phase error at the divider
Be e 0 V = v(phr) - v(pho)/n

.ic v(vc)={v0} v(x)={v0} v(pho)=0
.tran 0.1n 600n 0 0.1n
.control
run
meas tran e_min min v(e) from=100n to=600n
meas tran e_end avg v(e) from=550n to=600n
let over = -e_min/0.05*100
let endpct = e_end/0.05*100
echo "overshoot_pct = $&over"
echo "residual_pct = $&endpct"
wrdata loop_behav v(e)
echo deck finished
.endc
.end
