* presc: divide-by-two prescaler of tilehop.
* A self-biased NOR2 input amplifier, a TSPC divide-by-two of two-high stacks only and a two-inverter buffer.
* pd high forces ck and q3 low, so no node toggles.
.subckt presc in pd out vdd vss params: wire=0.15f

* input amplifier
* 4 fins so the two-high pull-up is as strong as a 2-fin device, slvt for the 10 GHz edge
Nap1 xa pd vdd vdd pmos_slvt nfin=4
Nap2 ck in xa vdd pmos_slvt nfin=4
* balances the pmos stack and drives the TSPC's 7 fins of clock gate
Nan1 ck in vss vss nmos_slvt nfin=3
Nan2 ck pd vss vss nmos_slvt nfin=1
* self-bias for an AC-coupled or reduced-swing input, at most 18 uA from the ring's output stage
Rfb ck in {40k*rscale}

* tspc divide-by-two, d = q3
* a third series device would cost too much speed at ss, 0.665 V
Nt1 x1 q3 vdd vdd pmos_slvt nfin=2
* rvt on both clock pmos that face a held node while ck is high (a low, b low): an off slvt pmos lifts a past Nt5's
* threshold within 170 ps at ff, 125 C, and rvt leaks about 30 times less for 0.7 of the drive
Nt2 a ck x1 vdd pmos_rvt nfin=2
Nt3 a q3 vss vss nmos_slvt nfin=1
* precharge has the whole low half-period
Nt4 b ck vdd vdd pmos_rvt nfin=1
* two-high stack must discharge b early in the ck-high half
Nt5 b a x2 vss nmos_slvt nfin=2
Nt6 x2 ck vss vss nmos_slvt nfin=2
Nt7 q3 b vdd vdd pmos_slvt nfin=2
Nt8 q3 ck x3 vss nmos_slvt nfin=2
Nt9 x3 b vss vss nmos_slvt nfin=2
* holds q3 low in power-down, where it would float with ck low
Nt10 q3 pd vss vss nmos_slvt nfin=1

* output buffer
* 1 fin keeps the load on the dynamic node q3 small
Nb1 qb q3 vdd vdd pmos_slvt nfin=1
Nb2 qb q3 vss vss nmos_slvt nfin=1
Nb3 out qb vdd vdd pmos_slvt nfin=3
Nb4 out qb vss vss nmos_slvt nfin=3

* wire estimate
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
