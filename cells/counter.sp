* counter: programmable counter of tilehop, divide by P = 6..12 (P = p3 p2 p1 p0, p0 the LSB).
* Any P outside 6..12 loads 12.
* Structure: a 4-bit synchronous down-counter q3..q0 with synchronous load, and a pipelined
* terminal-count detect: det = (q == 2) is registered into ld_r, so ld_r is high for the one
* input period in which q = 1; at the input edge that ends it, the counter loads L (= P or 12).
* The count runs P, P-1, ..., 1, P, ...: one ld pulse (one input period wide) every P edges.
* out is registered at the same edge as ld (D = det or ld_r): it rises with ld and stays
* high two input periods, low P - 2 periods. ld and out come from two equal flip-flops and equal
* buffers, so their rising edges are a few ps apart.
* The load value L is taken at the input edge that ends ld_r (the edge after ld rises).
* pre: registered into pre_r. While pre_r is high the counter loads L at every edge and
* ld and out are held low. After pre falls, the first rising edge of in (edge 1) clears pre_r
* and loads L = P once more; the count then runs and out (and ld) rise exactly at the P-th
* rising input edge after pre fell (edges counted from 1 at the first edge after the release).
* The counter counts rising edges of in. All logic is static CMOS, at most two devices in series.
* Device speeds below: FO1 inverter delay of an 11-stage 1-fin ring run at design time (not kept):
* lvt 4.9 ps typ / 6.7 ps slow / 3.7 ps fast.

* ---------------- helper gates ----------------
.subckt counter_inv a y vdd vss params: wire=0.15f
* minimum logic inverter: 1 fin lvt each side, 1:1 since the ASAP7 pmos fin roughly matches the nmos fin
Np y a vdd vdd pmos_lvt nfin=1
* nmos of the minimum inverter: 1 fin
Nn y a vss vss nmos_lvt nfin=1
.ends counter_inv

.subckt counter_inv2 a y vdd vss params: wire=0.15f
* 2-fin inverter for nets with fan-out 3 to 6 (flip-flop outputs, select lines)
Np y a vdd vdd pmos_lvt nfin=2
* nmos of the 2-fin inverter: 2 fins
Nn y a vss vss nmos_lvt nfin=2
.ends counter_inv2

.subckt counter_inv4 a y vdd vss params: wire=0.15f
* 4-fin inverter: clock and port drivers (clock load about 30 fins of gate; ld drives 8 fins)
Np y a vdd vdd pmos_lvt nfin=4
* nmos of the 4-fin inverter: 4 fins
Nn y a vss vss nmos_lvt nfin=4
.ends counter_inv4

.subckt counter_nand2 a b y vdd vss params: wire=0.15f
* NAND2 pmos: 1 fin each, parallel, as strong as the minimum inverter
Npa y a vdd vdd pmos_lvt nfin=1
* NAND2 second pmos: 1 fin
Npb y b vdd vdd pmos_lvt nfin=1
* NAND2 nmos stack: 2 fins each so the two-high stack matches a 1-fin device
Nna y a x vss nmos_lvt nfin=2
* NAND2 lower nmos: 2 fins, series partner
Nnb x b vss vss nmos_lvt nfin=2
Cw_x x vss {wire}
.ends counter_nand2

.subckt counter_nor2 a b y vdd vss params: wire=0.15f
* NOR2 pmos stack: 2 fins each so the two-high stack matches a 1-fin device
Npa x a vdd vdd pmos_lvt nfin=2
* NOR2 lower pmos: 2 fins, series partner
Npb y b x vdd pmos_lvt nfin=2
* NOR2 nmos: 1 fin each, parallel
Nna y a vss vss nmos_lvt nfin=1
* NOR2 second nmos: 1 fin
Nnb y b vss vss nmos_lvt nfin=1
Cw_x x vss {wire}
.ends counter_nor2

.subckt counter_xor2 a ab b bb y vdd vss params: wire=0.15f
* static XOR of a and b, both polarities given; every path is a two-high stack of 1 fin
* (the XOR feeds only one NAND2 input of the load multiplexer)
* pull-up (a=1, b=0): pmos gated by ab in series with pmos gated by b
Np1 x1 ab vdd vdd pmos_lvt nfin=1
* series partner: 1 fin
Np2 y b x1 vdd pmos_lvt nfin=1
* pull-up (a=0, b=1): pmos gated by a in series with pmos gated by bb, 1 fin
Np3 x2 a vdd vdd pmos_lvt nfin=1
* series partner: 1 fin
Np4 y bb x2 vdd pmos_lvt nfin=1
* pull-down (a=1, b=1): 1 fin each
Nn1 y a x3 vss nmos_lvt nfin=1
* series partner: 1 fin
Nn2 x3 b vss vss nmos_lvt nfin=1
* pull-down (a=0, b=0): 1 fin each
Nn3 y ab x4 vss nmos_lvt nfin=1
* series partner: 1 fin
Nn4 x4 bb vss vss nmos_lvt nfin=1
Cw_x1 x1 vss {wire}
Cw_x2 x2 vss {wire}
Cw_x3 x3 vss {wire}
Cw_x4 x4 vss {wire}
.ends counter_xor2

.subckt counter_dff d ck ckb q vdd vss params: wire=0.15f
* static master-slave flip-flop, rising edge of ck: transmission gates and clocked keepers
* master transmission gate (open while ck low): 1 fin each, it drives only node m
Nm1n d ckb m vss nmos_lvt nfin=1
* master gate pmos: 1 fin
Nm1p d ck m vdd pmos_lvt nfin=1
* master inverter: 1 fin, drives the slave gate and the master keeper
Nm2p mb m vdd vdd pmos_lvt nfin=1
* master inverter nmos: 1 fin
Nm2n mb m vss vss nmos_lvt nfin=1
* master keeper (clocked inverter mb -> m, on while ck high): 1 fin, two-high stacks, no fight
* with the data path since it is off while the master gate is open
Nk1p k1 mb vdd vdd pmos_lvt nfin=1
* keeper clock pmos: 1 fin
Nk2p m ckb k1 vdd pmos_lvt nfin=1
* keeper clock nmos: 1 fin
Nk2n m ck k2 vss nmos_lvt nfin=1
* keeper data nmos: 1 fin
Nk1n k2 mb vss vss nmos_lvt nfin=1
* slave transmission gate (open while ck high): 1 fin each
Ns1n mb ck s vss nmos_lvt nfin=1
* slave gate pmos: 1 fin
Ns1p mb ckb s vdd pmos_lvt nfin=1
* output inverter: 2 fins, q fans out to 3-5 gate inputs
Nq1p q s vdd vdd pmos_lvt nfin=2
* output inverter nmos: 2 fins
Nq1n q s vss vss nmos_lvt nfin=2
* slave keeper (clocked inverter q -> s, on while ck low): 1 fin, two-high stacks
Nk3p k3 q vdd vdd pmos_lvt nfin=1
* keeper clock pmos: 1 fin
Nk4p s ck k3 vdd pmos_lvt nfin=1
* keeper clock nmos: 1 fin
Nk4n s ckb k4 vss nmos_lvt nfin=1
* keeper data nmos: 1 fin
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
* y = sel ? l : dec, as three NAND2 gates (two-high stacks only)
Xa l sel na vdd vss counter_nand2 wire={wire}
Xb dec selb nb vdd vss counter_nand2 wire={wire}
Xc na nb y vdd vss counter_nand2 wire={wire}
Cw_na na vss {wire}
Cw_nb nb vss {wire}
.ends counter_mux

* ---------------- the counter ----------------
.subckt counter in p0 p1 p2 p3 pre out ld vdd vss params: wire=0.15f
* clock: in -> ckn (2-fin input inverter, the load seen by the prescaler) -> ck -> ckb
Xc1 in ckn vdd vss counter_inv2 wire={wire}
Xc2 ckn ck vdd vss counter_inv4 wire={wire}
Xc3 ck ckb vdd vss counter_inv4 wire={wire}
* load value L: P when 6 <= P <= 12, else 12 (static decode, settles long before the load edge)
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
* state complements
Xq0 q0 q0b vdd vss counter_inv wire={wire}
Xq1 q1 q1b vdd vss counter_inv wire={wire}
Xq2 q2 q2b vdd vss counter_inv wire={wire}
Xq3 q3 q3b vdd vss counter_inv wire={wire}
* decrement: bit i toggles when all lower bits are 0 (z1 = ~q0, z2 = ~q0~q1, z3 = ~q0~q1~q2)
Xz2 q0 q1 z2 vdd vss counter_nor2 wire={wire}
Xz2b z2 z2b vdd vss counter_inv wire={wire}
Xz3 z2b q2 z3 vdd vss counter_nor2 wire={wire}
Xz3b z3 z3b vdd vss counter_inv wire={wire}
* dec1 = q1 ^ ~q0, dec2 = q2 ^ z2, dec3 = q3 ^ z3; dec0 = ~q0
Xx1 q1 q1b q0b q0 dec1 vdd vss counter_xor2 wire={wire}
Xx2 q2 q2b z2 z2b dec2 vdd vss counter_xor2 wire={wire}
Xx3 q3 q3b z3 z3b dec3 vdd vss counter_xor2 wire={wire}
* load select: sel = ld_r | pre_r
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
* terminal-count detect det = (q == 2) = ~q3 ~q2 q1 ~q0, pipelined into ld_r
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
* pre_r (pre sampled at each rising edge)
Xfp pre ck ckb prq vdd vss counter_dff wire={wire}
* equal output buffers for ld and out (rising edges matched)
Xbl1 ldq ldn vdd vss counter_inv wire={wire}
Xbl2 ldn ld vdd vss counter_inv4 wire={wire}
Xbo1 oq outn vdd vss counter_inv wire={wire}
Xbo2 outn out vdd vss counter_inv4 wire={wire}
* wire estimates of every local net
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
