* counter: programmable counter of tilehop, divide by P = 6..12 (P = p3 p2 p1 p0, p0 the LSB).
* A synchronous down-counter runs P, P-1, ..., 1 and then loads L (P, or 12 for any P outside 6..12), so ld comes
* once every P rising edges of in. out rises with ld and stays high for two input periods.
* After pre falls, out and ld rise exactly at the P-th rising edge of in.

* helper gates
.subckt counter_inv a y vdd vss params: wire=0.15f
Np y a vdd vdd pmos_lvt nfin=1
Nn y a vss vss nmos_lvt nfin=1
.ends counter_inv

.subckt counter_inv2 a y vdd vss params: wire=0.15f
Np y a vdd vdd pmos_lvt nfin=2
Nn y a vss vss nmos_lvt nfin=2
.ends counter_inv2

.subckt counter_inv4 a y vdd vss params: wire=0.15f
* clock and port drivers, about 30 fins of clock load
Np y a vdd vdd pmos_lvt nfin=4
Nn y a vss vss nmos_lvt nfin=4
.ends counter_inv4

.subckt counter_nand2 a b y vdd vss params: wire=0.15f
Npa y a vdd vdd pmos_lvt nfin=1
Npb y b vdd vdd pmos_lvt nfin=1
Nna y a x vss nmos_lvt nfin=2
Nnb x b vss vss nmos_lvt nfin=2
Cw_x x vss {wire}
.ends counter_nand2

.subckt counter_nor2 a b y vdd vss params: wire=0.15f
Npa x a vdd vdd pmos_lvt nfin=2
Npb y b x vdd pmos_lvt nfin=2
Nna y a vss vss nmos_lvt nfin=1
Nnb y b vss vss nmos_lvt nfin=1
Cw_x x vss {wire}
.ends counter_nor2

.subckt counter_xor2 a ab b bb y vdd vss params: wire=0.15f
* 1-fin stacks, because the xor feeds only one nand input of the load multiplexer
Np1 x1 ab vdd vdd pmos_lvt nfin=1
Np2 y b x1 vdd pmos_lvt nfin=1
Np3 x2 a vdd vdd pmos_lvt nfin=1
Np4 y bb x2 vdd pmos_lvt nfin=1
Nn1 y a x3 vss nmos_lvt nfin=1
Nn2 x3 b vss vss nmos_lvt nfin=1
Nn3 y ab x4 vss nmos_lvt nfin=1
Nn4 x4 bb vss vss nmos_lvt nfin=1
Cw_x1 x1 vss {wire}
Cw_x2 x2 vss {wire}
Cw_x3 x3 vss {wire}
Cw_x4 x4 vss {wire}
.ends counter_xor2

.subckt counter_dff d ck ckb q vdd vss params: wire=0.15f
* master latch
Nm1n d ckb m vss nmos_lvt nfin=1
Nm1p d ck m vdd pmos_lvt nfin=1
Nm2p mb m vdd vdd pmos_lvt nfin=1
Nm2n mb m vss vss nmos_lvt nfin=1
* clocked keeper, off while the master gate is open, so it never fights the data
Nk1p k1 mb vdd vdd pmos_lvt nfin=1
Nk2p m ckb k1 vdd pmos_lvt nfin=1
Nk2n m ck k2 vss nmos_lvt nfin=1
Nk1n k2 mb vss vss nmos_lvt nfin=1

* slave latch
Ns1n mb ck s vss nmos_lvt nfin=1
Ns1p mb ckb s vdd pmos_lvt nfin=1
* 2 fins for a fanout of 3 to 5
Nq1p q s vdd vdd pmos_lvt nfin=2
Nq1n q s vss vss nmos_lvt nfin=2
Nk3p k3 q vdd vdd pmos_lvt nfin=1
Nk4p s ck k3 vdd pmos_lvt nfin=1
Nk4n s ckb k4 vss nmos_lvt nfin=1
Nk3n k4 q vss vss nmos_lvt nfin=1
Cw_m m vss {wire}
Cw_mb mb vss {wire}
Cw_s s vss {wire}
Cw_k1 k1 vss {wire}
Cw_k2 k2 vss {wire}
Cw_k3 k3 vss {wire}
Cw_k4 k4 vss {wire}
.ends counter_dff

.subckt counter_mux l sel dec selb y vdd vss params: wire=0.15f
* y = sel ? l : dec
Xa l sel na vdd vss counter_nand2 wire={wire}
Xb dec selb nb vdd vss counter_nand2 wire={wire}
Xc na nb y vdd vss counter_nand2 wire={wire}
Cw_na na vss {wire}
Cw_nb nb vss {wire}
.ends counter_mux

* counter
.subckt counter in p0 p1 p2 p3 pre out ld vdd vss params: wire=0.15f

* clock
* the 2-fin input inverter is the prescaler's load
Xc1 in ckn vdd vss counter_inv2 wire={wire}
Xc2 ckn ck vdd vss counter_inv4 wire={wire}
Xc3 ck ckb vdd vss counter_inv4 wire={wire}

* load value decode
Xd1 p3 p3b vdd vss counter_inv wire={wire}
Xd2 p2 p2b vdd vss counter_inv wire={wire}
Xd3 p1 p1b vdd vss counter_inv wire={wire}
Xd4 p0 p0b vdd vss counter_inv wire={wire}
* t1 = ~p3 p2 p1 (6, 7)
Xd5 p2 p1 na21 vdd vss counter_nand2 wire={wire}
Xd6 p3 na21 t1 vdd vss counter_nor2 wire={wire}
* t2 = p3 ~p2 (8..11)
Xd7 p3b p2 t2 vdd vss counter_nor2 wire={wire}
* t3 = p3 p2 ~p1 ~p0 (12)
Xd8 p3 p2 na32 vdd vss counter_nand2 wire={wire}
Xd9 p1 p0 no10 vdd vss counter_nor2 wire={wire}
Xd10 no10 or10 vdd vss counter_inv wire={wire}
Xd11 na32 or10 t3 vdd vss counter_nor2 wire={wire}
* valid = t1 | t2 | t3
Xd12 t1 t2 n12 vdd vss counter_nor2 wire={wire}
Xd13 t3 t3b vdd vss counter_inv wire={wire}
Xd14 n12 t3b valid vdd vss counter_nand2 wire={wire}
Xd15 valid inval vdd vss counter_inv wire={wire}
* L3 = p3 | ~valid, L2 = p2 | ~valid, L1 = p1 & valid, L0 = p0 & valid
Xd16 p3b valid l3 vdd vss counter_nand2 wire={wire}
Xd17 p2b valid l2 vdd vss counter_nand2 wire={wire}
Xd18 p1b inval l1 vdd vss counter_nor2 wire={wire}
Xd19 p0b inval l0 vdd vss counter_nor2 wire={wire}

* state and decrement
Xq0 q0 q0b vdd vss counter_inv wire={wire}
Xq1 q1 q1b vdd vss counter_inv wire={wire}
Xq2 q2 q2b vdd vss counter_inv wire={wire}
Xq3 q3 q3b vdd vss counter_inv wire={wire}
* z2 = ~q0 ~q1, z3 = ~q0 ~q1 ~q2
Xz2 q0 q1 z2 vdd vss counter_nor2 wire={wire}
Xz2b z2 z2b vdd vss counter_inv wire={wire}
Xz3 z2b q2 z3 vdd vss counter_nor2 wire={wire}
Xz3b z3 z3b vdd vss counter_inv wire={wire}
* dec1 = q1 ^ ~q0, dec2 = q2 ^ z2, dec3 = q3 ^ z3, dec0 = ~q0
Xx1 q1 q1b q0b q0 dec1 vdd vss counter_xor2 wire={wire}
Xx2 q2 q2b z2 z2b dec2 vdd vss counter_xor2 wire={wire}
Xx3 q3 q3b z3 z3b dec3 vdd vss counter_xor2 wire={wire}

* load select, sel = ld_r | pre_r
Xs1 ldq prq selb vdd vss counter_nor2 wire={wire}
Xs2 selb sel vdd vss counter_inv2 wire={wire}
Xm0 l0 sel q0b selb dq0 vdd vss counter_mux wire={wire}
Xm1 l1 sel dec1 selb dq1 vdd vss counter_mux wire={wire}
Xm2 l2 sel dec2 selb dq2 vdd vss counter_mux wire={wire}
Xm3 l3 sel dec3 selb dq3 vdd vss counter_mux wire={wire}
Xf0 dq0 ck ckb q0 vdd vss counter_dff wire={wire}
Xf1 dq1 ck ckb q1 vdd vss counter_dff wire={wire}
Xf2 dq2 ck ckb q2 vdd vss counter_dff wire={wire}
Xf3 dq3 ck ckb q3 vdd vss counter_dff wire={wire}

* terminal count, det = (q == 2)
Xt1 q3 q2 n32 vdd vss counter_nor2 wire={wire}
Xt2 q0 q1b n10 vdd vss counter_nor2 wire={wire}
Xt3 n32 n10 detb vdd vss counter_nand2 wire={wire}
Xt4 detb det vdd vss counter_inv wire={wire}
* ld_r D = det & ~pre_r
Xt5 detb prq dld vdd vss counter_nor2 wire={wire}
Xfl dld ck ckb ldq vdd vss counter_dff wire={wire}
* out_r D = (det | ld_r) & ~pre_r
Xo1 det ldq no1 vdd vss counter_nor2 wire={wire}
Xo2 no1 prq dout vdd vss counter_nor2 wire={wire}
Xfo dout ck ckb oq vdd vss counter_dff wire={wire}
Xfp pre ck ckb prq vdd vss counter_dff wire={wire}

* output buffers
* ld and out get equal buffers so that their rising edges match
Xbl1 ldq ldn vdd vss counter_inv wire={wire}
Xbl2 ldn ld vdd vss counter_inv4 wire={wire}
Xbo1 oq outn vdd vss counter_inv wire={wire}
Xbo2 outn out vdd vss counter_inv4 wire={wire}

* wire estimate
Cw_ckn ckn vss {wire}
Cw_ck ck vss {wire}
Cw_ckb ckb vss {wire}
Cw_p3b p3b vss {wire}
Cw_p2b p2b vss {wire}
Cw_p1b p1b vss {wire}
Cw_p0b p0b vss {wire}
Cw_na21 na21 vss {wire}
Cw_t1 t1 vss {wire}
Cw_t2 t2 vss {wire}
Cw_na32 na32 vss {wire}
Cw_no10 no10 vss {wire}
Cw_or10 or10 vss {wire}
Cw_t3 t3 vss {wire}
Cw_n12 n12 vss {wire}
Cw_t3b t3b vss {wire}
Cw_valid valid vss {wire}
Cw_inval inval vss {wire}
Cw_l3 l3 vss {wire}
Cw_l2 l2 vss {wire}
Cw_l1 l1 vss {wire}
Cw_l0 l0 vss {wire}
Cw_q0 q0 vss {wire}
Cw_q1 q1 vss {wire}
Cw_q2 q2 vss {wire}
Cw_q3 q3 vss {wire}
Cw_q0b q0b vss {wire}
Cw_q1b q1b vss {wire}
Cw_q2b q2b vss {wire}
Cw_q3b q3b vss {wire}
Cw_z2 z2 vss {wire}
Cw_z2b z2b vss {wire}
Cw_z3 z3 vss {wire}
Cw_z3b z3b vss {wire}
Cw_dec1 dec1 vss {wire}
Cw_dec2 dec2 vss {wire}
Cw_dec3 dec3 vss {wire}
Cw_selb selb vss {wire}
Cw_sel sel vss {wire}
Cw_dq0 dq0 vss {wire}
Cw_dq1 dq1 vss {wire}
Cw_dq2 dq2 vss {wire}
Cw_dq3 dq3 vss {wire}
Cw_n32 n32 vss {wire}
Cw_n10 n10 vss {wire}
Cw_detb detb vss {wire}
Cw_det det vss {wire}
Cw_dld dld vss {wire}
Cw_ldq ldq vss {wire}
Cw_no1 no1 vss {wire}
Cw_dout dout vss {wire}
Cw_oq oq vss {wire}
Cw_prq prq vss {wire}
Cw_ldn ldn vss {wire}
Cw_outn outn vss {wire}
.ends counter
