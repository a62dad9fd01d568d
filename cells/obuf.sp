* obuf: two-inverter tapered output buffer (even number of inversions keeps the duty cycle).
* in: the ring's rail-to-rail osc, 3 to 6 GHz; out drives 10 fF.
* Gate capacitance: about 0.046 fF a fin (own AC measurement at typ: 0.092 fF for a 1+1-fin lvt inverter).
.subckt obuf in out vdd vss params: wire=0.15f
* stage 1: small input (5 fins, about 0.25 fF, under one 4+4-fin inverter); P one fin wider than N to balance rise and
* fall (typ table: Id at vdd 29.6 uA a fin pmos_lvt against 37.3 uA nmos_lvt)
Ni1n x1 in vss vss nmos_lvt nfin=2
* stage 1 pull-up, balanced against the 2-fin NMOS
Ni1p x1 in vdd vdd pmos_lvt nfin=3
Cw_x1 x1 vss {wire}
* stage 2: fanout about 6 from stage 1; 12 fins into 10 fF is like 4 fins into 3.3 fF: tpd about 10 ps, slew about 12 ps
* (inv_lvt typ table: 4 fins at 4 fF 11.8 / 14.3 ps); bench obuf: 19.7 ps for both stages, 11.3 ps 20-80 % rise
Ni2n out x1 vss vss nmos_lvt nfin=12
* stage 2 pull-up, 17 fins: rise and fall delays within 0.6 ps at typ (bench obuf), duty 49.6 % at 6 GHz
Ni2p out x1 vdd vdd pmos_lvt nfin=17
.ends obuf
