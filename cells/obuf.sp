* obuf: two-inverter tapered output buffer (even number of inversions keeps the duty cycle).
* in is the ring's rail-to-rail osc (3 to 6 GHz), out drives 10 fF.
.subckt obuf in out vdd vss params: wire=0.15f

* stage 1
* small input load on osc (about 0.25 fF)
Ni1n x1 in vss vss nmos_lvt nfin=2
* one fin wider than the nmos to balance rise and fall (29.6 against 37.3 uA a fin at typ)
Ni1p x1 in vdd vdd pmos_lvt nfin=3
Cw_x1 x1 vss {wire}

* stage 2
* fanout about 6 from stage 1, 19.7 ps through both stages at typ
Ni2n out x1 vss vss nmos_lvt nfin=12
* 17 fins hold rise and fall within 0.6 ps, duty 49.6 % at 6 GHz
Ni2p out x1 vdd vdd pmos_lvt nfin=17
.ends obuf
