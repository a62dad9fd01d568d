* presc: divide-by-two prescaler of tilehop.
* Input amplifier: a self-biased NOR2 (an inverter with a feedback resistor, gated by pd),
* then a true-single-phase-clock (TSPC) divide-by-two built of two-transistor stacks only
* (no three-high stack: at ss, 0.665 V a third series device would cost too much speed),
* then a two-inverter output buffer driving the counter's clock input.
* pd high: the amplifier output ck is forced low, the TSPC output node q3 is pulled low,
* so every node is static (no toggling, leakage current only).
* Device speeds quoted below are FO1 inverter delays from an 11-stage 1-fin ring run at design time (not
* kept): slvt 4.1 ps typ / 5.6 ps slow / 3.2 ps fast; lvt 4.9 / 6.7 / 3.7 ps.
.subckt presc in pd out vdd vss params: wire=0.15f
* ---- input amplifier (NOR2 of in and pd, self-biased by Rfb) ----
* pd pmos in series with the input pmos: 4 fins so the two-high pull-up stays as strong as a
* 2-fin single device; slvt (fastest flavour, 4.1 ps FO1 at typ) since it carries the 10 GHz edge
Nap1 xa pd vdd vdd pmos_slvt nfin=4
* input pmos: 4 fins, as its series partner; it switches ck up at up to 12 GHz
Nap2 ck in xa vdd pmos_slvt nfin=4
* input nmos: 3 fins, a single device about balancing the 4-fin two-high pmos stack, and
* enough drive for the 4 clock gates of the TSPC (7 fins of gate)
Nan1 ck in vss vss nmos_slvt nfin=3
* pd pull-down: 1 fin, it only holds ck low when pd is high (static, no speed needed)
Nan2 ck pd vss vss nmos_slvt nfin=1
* feedback resistor: self-biases the amplifier at its switching point when the input is AC-coupled
* or of reduced swing; 40 kohm loads the ring's output stage with at most 18 uA (0.7 V / 40 k)
Rfb ck in {40k*rscale}
* ---- TSPC divide-by-two (D = q3; each stage one clock phase) ----
* stage 1 (p-latch, transparent while ck low): pull-up of D and ck in series, 2 fins each
* so the two-high stack charges node a in under a quarter of a 10 GHz period
Nt1 x1 q3 vdd vdd pmos_slvt nfin=2
* stage 1 clock pmos: 2 fins, series partner of Nt1
Nt2 a ck x1 vdd pmos_slvt nfin=2
* stage 1 pull-down by D: 1 fin, a single device against the 2-high pmos pair
Nt3 a q3 vss vss nmos_slvt nfin=1
* stage 2 precharge pmos (ck low): 1 fin, it has the whole low half-period to precharge b
Nt4 b ck vdd vdd pmos_slvt nfin=1
* stage 2 evaluate nmos (gate a): 2 fins, two-high stack that must discharge b early in the ck-high half
Nt5 b a x2 vss nmos_slvt nfin=2
* stage 2 clock nmos: 2 fins, series partner of Nt5
Nt6 x2 ck vss vss nmos_slvt nfin=2
* stage 3 pull-up (gate b): 2 fins, drives q3 (stage 1 inputs plus the output inverter)
Nt7 q3 b vdd vdd pmos_slvt nfin=2
* stage 3 clock nmos: 2 fins, two-high stack pulling q3 low while ck is high
Nt8 q3 ck x3 vss nmos_slvt nfin=2
* stage 3 data nmos (gate b): 2 fins, series partner of Nt8
Nt9 x3 b vss vss nmos_slvt nfin=2
* pd clamp: 1 fin, holds q3 low in power down (q3 would float with ck low); static only
Nt10 q3 pd vss vss nmos_slvt nfin=1
* ---- output buffer ----
* first buffer inverter: 1 fin each, keeps the load on the dynamic node q3 small
Nb1 qb q3 vdd vdd pmos_slvt nfin=1
* first buffer inverter nmos: 1 fin
Nb2 qb q3 vss vss nmos_slvt nfin=1
* output inverter: 3 fins, drives the counter's 2-fin clock input inverter plus wire with
* edges well under a quarter of a 6 GHz output period
Nb3 out qb vdd vdd pmos_slvt nfin=3
* output inverter nmos: 3 fins, as the pmos
Nb4 out qb vss vss nmos_slvt nfin=3
* wire estimates of every local net
Cw_ck ck vss {wire}
Cw_xa xa vss {wire}
Cw_x1 x1 vss {wire}
Cw_a a vss {wire}
Cw_b b vss {wire}
Cw_x2 x2 vss {wire}
Cw_q3 q3 vss {wire}
Cw_x3 x3 vss {wire}
Cw_qb qb vss {wire}
.ends presc
