* dac: two-point current DAC of tilehop.
* I_out = code * I_lsb sourced into idac (the ring's summing node, a diode-connected NMOS at 0.30-0.45 V).
* I_lsb = I_u(b) * (32 + t) / 64; I_u(b) proportional to (11 + 15 - b).
* Chain: ibp diode (10 uA from the bias cell, 2 PMOS stack units of 5 uA)
*   -> band stage: 11 fixed + 8/4/2/1 switched PMOS stack units (5 uA each, ON while their band bit is 0) into nb,
*      an NMOS diode of 32 trim-type units: each trim unit carries I_band/32
*   -> trim stage: 32 fixed + 7 thermometer cells of 8 units (t5..t3) + 4/2/1 units (t2..t0) into pt,
*      a PMOS diode of 16 self-cascode pairs of 8 fins = 128 fins
*   -> code stage: 15 identical PMOS output units (1, 2, 4, 8 for c0..c3), each current-steered between idac and
*      the dump node by its registered code bit; the dump node is a diode-connected NMOS that sits near the ring's
*      summing-node voltage, so a unit's drain barely moves when it is steered (fast, small glitch).
* Register: 4 static transmission-gate master-slave flip-flops take c[3:0] on the rising edge of ld.
* Sizing figures are from docs/tables.md (typ, |Vds| = vdd/2, per fin) unless marked as measured.

* ---------------------------------------------------------------- band unit (PMOS stack + switch)
.subckt dac_bunit out sw ibp vdd vss params: wire=0.15f
* mirror top of a 2-stack (longer L for matching and output resistance): 1 fin carries 5 uA,
* pmos_lvt stack gm/Id about 8 there (between gm/Id 5 at 9.2 uA and 10 at 3.2 uA per fin)
Nm1 m1 ibp vdd vdd pmos_lvt nfin=1
* drain-side device of the 2-stack: slvt (about 60 mV lower threshold, docs/tables.md Vt1u 0.204 against 0.266)
* makes a self-cascode: the source-side lvt device sits at small |Vds| and the slvt device holds it there,
* so the unit current moves far less with its drain voltage than a plain stack of two lvt devices
Nm2 m2 ibp m1 vdd pmos_slvt nfin=1
* band switch, ON while its gate (band bit) is 0; 2 fins keep its drop under 20 mV at 5 uA with |Vgs| about 0.35 V
Nsw out sw m2 vdd pmos_lvt nfin=2
Cw_m1 m1 vss {wire}
Cw_m2 m2 vss {wire}
.ends dac_bunit

* ---------------------------------------------------------------- trim unit (NMOS stack + switch)
.subckt dac_tunit out sw nb vss params: wire=0.15f
* mirror bottom of a 2-stack: 1 fin at 1.7-4.1 uA (I_band/32 over the bands), nmos_lvt stack gm/Id 10-16
* (gm/Id 10 at 4.9 uA, 15 at 2.35 uA per fin)
Nm1 m1 nb vss vss nmos_lvt nfin=1
* drain-side device of the 2-stack: slvt (Vt1u 0.195 against 0.258 V, docs/tables.md) makes a self-cascode,
* so the unit current follows its drain voltage (the pt node moves 0.32-0.44 V with trim and band) far less
Nm2 m2 nb m1 vss nmos_slvt nfin=1
* trim switch, ON while its gate is 1; gate at vdd and source near vss: 1 fin drops a few mV at 4 uA
Nsw out sw m2 vss nmos_lvt nfin=1
Cw_m1 m1 vss {wire}
Cw_m2 m2 vss {wire}
.ends dac_tunit

* ---------------------------------------------------------------- output unit (PMOS source + steering pair)
.subckt dac_ounit io dump gi gd pt vdd vss params: wire=0.15f
* SCALE KNOB: output unit fins. I_lsb = I_T * NFO / 128 (pt diode is 128 fins), I_T = 5 uA * (26 - b) * (32 + t) / 32.
* NFO = 20 gives I_lsb = 17.2 uA at t = 32, band 15; retune this one number to the ring's measured Hz per ampere.
* Source-side device: 0.4-2.9 uA per fin over trim and band, pmos_lvt gm/Id about 15-25 (docs/tables.md: gm/Id 15 at
* 2.8 uA, 20 at 1.3 uA per fin); 10 fins (5 uA per fin at band 0, t = 63) ran out of headroom and lost 12%
Nm mc pt vdd vdd pmos_lvt nfin=20
* drain-side device, slvt, same fins: a self-cascode (the lvt device sits at small |Vds|). A single lvt device
* lost 7% of its ratio to the pt diode between t = 0 and t = 63 (diode |Vds| 0.26 -> 0.32 V, output |Vds| fixed
* by idac); the self-cascode needs only ~0.1 V more headroom than one device (0.2-0.25 V are there)
Nmc m pt mc vdd pmos_slvt nfin=20
* steering switch to idac, ON while gi = 0; slvt because its source sits only about 0.5 V above its gate.
* Measured: 4 fins dropped 90 mV at 36 uA (band 0, t = 32) and starved the output pair; 8 fins halve that
Nsi io gi m vdd pmos_slvt nfin=8
* steering switch to the dump node, ON while gd = 0; same device as the idac switch so the unit sees the same drop
Nsd dump gd m vdd pmos_slvt nfin=8
Cw_m m vss {wire}
Cw_mc mc vss {wire}
.ends dac_ounit


* ---------------------------------------------------------------- register bit (static TG master-slave, rising edge)
* d -> master (transparent while ck = 0) -> slave (transparent while ck = 1). After the rising edge s = not d,
* sb = d. Minimum devices everywhere except where noted.
.subckt dac_dff d ck ckb s sb vdd vss params: wire=0.15f
* master input TG nmos, ON while ck = 0 (gate ckb); 1 fin: d is a static level settled long before ld
Nt1n d ckb m vss nmos_lvt nfin=1
* master input TG pmos, ON while ck = 0 (gate ck); 1 fin as its nmos
Nt1p d ck m vdd pmos_lvt nfin=1
* master inverter m -> mb: it drives s through the slave TG when ld rises (the ld-to-current path),
* so 2 fins of slvt (slvt tpd about 20% under lvt in docs/tables.md figures at equal load)
Ni1n mb m vss vss nmos_slvt nfin=2
* master inverter pmos, 2 fins slvt as its nmos
Ni1p mb m vdd vdd pmos_slvt nfin=2
* master keeper inverter mb -> mf, 1 fin pair (only has to hold m)
Ni2n mf mb vss vss nmos_lvt nfin=1
* master keeper pmos, 1 fin
Ni2p mf mb vdd vdd pmos_lvt nfin=1
* master feedback TG nmos, ON while ck = 1; 1 fin
Nt2n mf ck m vss nmos_lvt nfin=1
* master feedback TG pmos, ON while ck = 1; 1 fin
Nt2p mf ckb m vdd pmos_lvt nfin=1
* slave TG nmos, ON while ck = 1: in the ld-to-current path; 3 fins slvt for a sharp edge on s (1 fin gave a
* 15 ps fall on s)
Nt3n mb ck s vss nmos_slvt nfin=3
* slave TG pmos, ON while ck = 1 (gate ckb, which switches one stage before ck); 3 fins slvt as its nmos
Nt3p mb ckb s vdd pmos_slvt nfin=3
* slave inverter s -> sb, 1 fin pair: drives the keeper and one output buffer
Ni3n sb s vss vss nmos_lvt nfin=1
* slave inverter pmos, 1 fin
Ni3p sb s vdd vdd pmos_lvt nfin=1
* slave keeper inverter sb -> sf, 1 fin pair
Ni4n sf sb vss vss nmos_lvt nfin=1
* slave keeper pmos, 1 fin
Ni4p sf sb vdd vdd pmos_lvt nfin=1
* slave feedback TG nmos, ON while ck = 0; 1 fin
Nt4n sf ckb s vss nmos_lvt nfin=1
* slave feedback TG pmos, ON while ck = 0; 1 fin
Nt4p sf ck s vdd pmos_lvt nfin=1
Cw_m m vss {wire}
Cw_mb mb vss {wire}
Cw_mf mf vss {wire}
Cw_sf sf vss {wire}
.ends dac_dff


* ---------------------------------------------------------------- static gates for the trim thermometer decoder
.subckt dac_inv a y vdd vss params: wire=0.15f
* decoder output inverter, 1 fin pair: drives 8 trim switch gates (8 fins), a static level
Nn y a vss vss nmos_lvt nfin=1
* pmos of the same inverter, 1 fin
Np y a vdd vdd pmos_lvt nfin=1
.ends dac_inv

.subckt dac_nor3 a b c y vdd vss params: wire=0.15f
* nor3 pull-down, 1 fin each (static decode of t5..t3)
Nna y a vss vss nmos_lvt nfin=1
* nor3 pull-down b, 1 fin
Nnb y b vss vss nmos_lvt nfin=1
* nor3 pull-down c, 1 fin
Nnc y c vss vss nmos_lvt nfin=1
* nor3 pull-up stack, 1 fin each: speed does not matter for a static trim
Npa p1 a vdd vdd pmos_lvt nfin=1
* nor3 pull-up stack b, 1 fin
Npb p2 b p1 vdd pmos_lvt nfin=1
* nor3 pull-up stack c, 1 fin
Npc y c p2 vdd pmos_lvt nfin=1
Cw_p1 p1 vss {wire}
Cw_p2 p2 vss {wire}
.ends dac_nor3

.subckt dac_nor2 a b y vdd vss params: wire=0.15f
* nor2 pull-down a, 1 fin (static decode)
Nna y a vss vss nmos_lvt nfin=1
* nor2 pull-down b, 1 fin
Nnb y b vss vss nmos_lvt nfin=1
* nor2 pull-up stack a, 1 fin
Npa p1 a vdd vdd pmos_lvt nfin=1
* nor2 pull-up stack b, 1 fin
Npb y b p1 vdd pmos_lvt nfin=1
Cw_p1 p1 vss {wire}
.ends dac_nor2

.subckt dac_nand2 a b y vdd vss params: wire=0.15f
* nand2 pull-down stack a, 1 fin (static decode)
Nna y a n1 vss nmos_lvt nfin=1
* nand2 pull-down stack b, 1 fin
Nnb n1 b vss vss nmos_lvt nfin=1
* nand2 pull-up a, 1 fin
Npa y a vdd vdd pmos_lvt nfin=1
* nand2 pull-up b, 1 fin
Npb y b vdd vdd pmos_lvt nfin=1
Cw_n1 n1 vss {wire}
.ends dac_nand2

.subckt dac_nand3 a b c y vdd vss params: wire=0.15f
* nand3 pull-down stack a, 1 fin (static decode)
Nna y a n1 vss nmos_lvt nfin=1
* nand3 pull-down stack b, 1 fin
Nnb n1 b n2 vss nmos_lvt nfin=1
* nand3 pull-down stack c, 1 fin
Nnc n2 c vss vss nmos_lvt nfin=1
* nand3 pull-up a, 1 fin
Npa y a vdd vdd pmos_lvt nfin=1
* nand3 pull-up b, 1 fin
Npb y b vdd vdd pmos_lvt nfin=1
* nand3 pull-up c, 1 fin
Npc y c vdd vdd pmos_lvt nfin=1
Cw_n1 n1 vss {wire}
Cw_n2 n2 vss {wire}
.ends dac_nand3

* aoi21: y = not(a & b | c)
.subckt dac_aoi21 a b c y vdd vss params: wire=0.15f
* pull-down a (series with b), 1 fin (static decode)
Nna y a n1 vss nmos_lvt nfin=1
* pull-down b, 1 fin
Nnb n1 b vss vss nmos_lvt nfin=1
* pull-down c (parallel), 1 fin
Nnc y c vss vss nmos_lvt nfin=1
* pull-up a (parallel with b, in series with c), 1 fin
Npa p1 a vdd vdd pmos_lvt nfin=1
* pull-up b, 1 fin
Npb p1 b vdd vdd pmos_lvt nfin=1
* pull-up c, 1 fin
Npc y c p1 vdd pmos_lvt nfin=1
Cw_n1 n1 vss {wire}
Cw_p1 p1 vss {wire}
.ends dac_aoi21

* oai21: y = not((a | b) & c)
.subckt dac_oai21 a b c y vdd vss params: wire=0.15f
* pull-down a (parallel with b, in series with c), 1 fin (static decode)
Nna n1 a vss vss nmos_lvt nfin=1
* pull-down b, 1 fin
Nnb n1 b vss vss nmos_lvt nfin=1
* pull-down c, 1 fin
Nnc y c n1 vss nmos_lvt nfin=1
* pull-up a (series with b), 1 fin
Npa p1 a vdd vdd pmos_lvt nfin=1
* pull-up b, 1 fin
Npb y b p1 vdd pmos_lvt nfin=1
* pull-up c (parallel), 1 fin
Npc y c vdd vdd pmos_lvt nfin=1
Cw_n1 n1 vss {wire}
Cw_p1 p1 vss {wire}
.ends dac_oai21


* ================================================================ the DAC
.subckt dac c0 c1 c2 c3 t0 t1 t2 t3 t4 t5 b0 b1 b2 b3 ld ibp idac vdd vss params: wire=0.15f
* ---- reference: ibp diode, 2 band-type units (switch held ON) share the bias cell's 10 uA: 5 uA each
* reference unit 1 of 2 (same cell as a band unit, so the mirror ratio is exactly one unit)
Xref1 ibp vss ibp vdd vss dac_bunit wire={wire}
* reference unit 2 of 2
Xref2 ibp vss ibp vdd vss dac_bunit wire={wire}

* band fixed unit 1 of 11 (always ON, gate at vss): 5 uA
Xbf0 nb vss ibp vdd vss dac_bunit wire={wire}
* band fixed unit 2 of 11 (always ON, gate at vss): 5 uA
Xbf1 nb vss ibp vdd vss dac_bunit wire={wire}
* band fixed unit 3 of 11 (always ON, gate at vss): 5 uA
Xbf2 nb vss ibp vdd vss dac_bunit wire={wire}
* band fixed unit 4 of 11 (always ON, gate at vss): 5 uA
Xbf3 nb vss ibp vdd vss dac_bunit wire={wire}
* band fixed unit 5 of 11 (always ON, gate at vss): 5 uA
Xbf4 nb vss ibp vdd vss dac_bunit wire={wire}
* band fixed unit 6 of 11 (always ON, gate at vss): 5 uA
Xbf5 nb vss ibp vdd vss dac_bunit wire={wire}
* band fixed unit 7 of 11 (always ON, gate at vss): 5 uA
Xbf6 nb vss ibp vdd vss dac_bunit wire={wire}
* band fixed unit 8 of 11 (always ON, gate at vss): 5 uA
Xbf7 nb vss ibp vdd vss dac_bunit wire={wire}
* band fixed unit 9 of 11 (always ON, gate at vss): 5 uA
Xbf8 nb vss ibp vdd vss dac_bunit wire={wire}
* band fixed unit 10 of 11 (always ON, gate at vss): 5 uA
Xbf9 nb vss ibp vdd vss dac_bunit wire={wire}
* band fixed unit 11 of 11 (always ON, gate at vss): 5 uA
Xbf10 nb vss ibp vdd vss dac_bunit wire={wire}
* band unit 1 of 8 switched by b3 (ON while b3 = 0): 5 uA
Xb3u0 nb b3 ibp vdd vss dac_bunit wire={wire}
* band unit 2 of 8 switched by b3 (ON while b3 = 0): 5 uA
Xb3u1 nb b3 ibp vdd vss dac_bunit wire={wire}
* band unit 3 of 8 switched by b3 (ON while b3 = 0): 5 uA
Xb3u2 nb b3 ibp vdd vss dac_bunit wire={wire}
* band unit 4 of 8 switched by b3 (ON while b3 = 0): 5 uA
Xb3u3 nb b3 ibp vdd vss dac_bunit wire={wire}
* band unit 5 of 8 switched by b3 (ON while b3 = 0): 5 uA
Xb3u4 nb b3 ibp vdd vss dac_bunit wire={wire}
* band unit 6 of 8 switched by b3 (ON while b3 = 0): 5 uA
Xb3u5 nb b3 ibp vdd vss dac_bunit wire={wire}
* band unit 7 of 8 switched by b3 (ON while b3 = 0): 5 uA
Xb3u6 nb b3 ibp vdd vss dac_bunit wire={wire}
* band unit 8 of 8 switched by b3 (ON while b3 = 0): 5 uA
Xb3u7 nb b3 ibp vdd vss dac_bunit wire={wire}
* band unit 1 of 4 switched by b2 (ON while b2 = 0): 5 uA
Xb2u0 nb b2 ibp vdd vss dac_bunit wire={wire}
* band unit 2 of 4 switched by b2 (ON while b2 = 0): 5 uA
Xb2u1 nb b2 ibp vdd vss dac_bunit wire={wire}
* band unit 3 of 4 switched by b2 (ON while b2 = 0): 5 uA
Xb2u2 nb b2 ibp vdd vss dac_bunit wire={wire}
* band unit 4 of 4 switched by b2 (ON while b2 = 0): 5 uA
Xb2u3 nb b2 ibp vdd vss dac_bunit wire={wire}
* band unit 1 of 2 switched by b1 (ON while b1 = 0): 5 uA
Xb1u0 nb b1 ibp vdd vss dac_bunit wire={wire}
* band unit 2 of 2 switched by b1 (ON while b1 = 0): 5 uA
Xb1u1 nb b1 ibp vdd vss dac_bunit wire={wire}
* band unit 1 of 1 switched by b0 (ON while b0 = 0): 5 uA
Xb0u0 nb b0 ibp vdd vss dac_bunit wire={wire}
* ---- nb: NMOS diode of 32 trim-type units (switch held ON), so one trim unit carries I_band / 32
* nb diode unit 1 of 32, identical to a trim unit
Xnd0 nb vdd nb vss dac_tunit wire={wire}
* nb diode unit 2 of 32, identical to a trim unit
Xnd1 nb vdd nb vss dac_tunit wire={wire}
* nb diode unit 3 of 32, identical to a trim unit
Xnd2 nb vdd nb vss dac_tunit wire={wire}
* nb diode unit 4 of 32, identical to a trim unit
Xnd3 nb vdd nb vss dac_tunit wire={wire}
* nb diode unit 5 of 32, identical to a trim unit
Xnd4 nb vdd nb vss dac_tunit wire={wire}
* nb diode unit 6 of 32, identical to a trim unit
Xnd5 nb vdd nb vss dac_tunit wire={wire}
* nb diode unit 7 of 32, identical to a trim unit
Xnd6 nb vdd nb vss dac_tunit wire={wire}
* nb diode unit 8 of 32, identical to a trim unit
Xnd7 nb vdd nb vss dac_tunit wire={wire}
* nb diode unit 9 of 32, identical to a trim unit
Xnd8 nb vdd nb vss dac_tunit wire={wire}
* nb diode unit 10 of 32, identical to a trim unit
Xnd9 nb vdd nb vss dac_tunit wire={wire}
* nb diode unit 11 of 32, identical to a trim unit
Xnd10 nb vdd nb vss dac_tunit wire={wire}
* nb diode unit 12 of 32, identical to a trim unit
Xnd11 nb vdd nb vss dac_tunit wire={wire}
* nb diode unit 13 of 32, identical to a trim unit
Xnd12 nb vdd nb vss dac_tunit wire={wire}
* nb diode unit 14 of 32, identical to a trim unit
Xnd13 nb vdd nb vss dac_tunit wire={wire}
* nb diode unit 15 of 32, identical to a trim unit
Xnd14 nb vdd nb vss dac_tunit wire={wire}
* nb diode unit 16 of 32, identical to a trim unit
Xnd15 nb vdd nb vss dac_tunit wire={wire}
* nb diode unit 17 of 32, identical to a trim unit
Xnd16 nb vdd nb vss dac_tunit wire={wire}
* nb diode unit 18 of 32, identical to a trim unit
Xnd17 nb vdd nb vss dac_tunit wire={wire}
* nb diode unit 19 of 32, identical to a trim unit
Xnd18 nb vdd nb vss dac_tunit wire={wire}
* nb diode unit 20 of 32, identical to a trim unit
Xnd19 nb vdd nb vss dac_tunit wire={wire}
* nb diode unit 21 of 32, identical to a trim unit
Xnd20 nb vdd nb vss dac_tunit wire={wire}
* nb diode unit 22 of 32, identical to a trim unit
Xnd21 nb vdd nb vss dac_tunit wire={wire}
* nb diode unit 23 of 32, identical to a trim unit
Xnd22 nb vdd nb vss dac_tunit wire={wire}
* nb diode unit 24 of 32, identical to a trim unit
Xnd23 nb vdd nb vss dac_tunit wire={wire}
* nb diode unit 25 of 32, identical to a trim unit
Xnd24 nb vdd nb vss dac_tunit wire={wire}
* nb diode unit 26 of 32, identical to a trim unit
Xnd25 nb vdd nb vss dac_tunit wire={wire}
* nb diode unit 27 of 32, identical to a trim unit
Xnd26 nb vdd nb vss dac_tunit wire={wire}
* nb diode unit 28 of 32, identical to a trim unit
Xnd27 nb vdd nb vss dac_tunit wire={wire}
* nb diode unit 29 of 32, identical to a trim unit
Xnd28 nb vdd nb vss dac_tunit wire={wire}
* nb diode unit 30 of 32, identical to a trim unit
Xnd29 nb vdd nb vss dac_tunit wire={wire}
* nb diode unit 31 of 32, identical to a trim unit
Xnd30 nb vdd nb vss dac_tunit wire={wire}
* nb diode unit 32 of 32, identical to a trim unit
Xnd31 nb vdd nb vss dac_tunit wire={wire}
* ---- trim thermometer decoder: th_k = 1 while t[5:3] >= k (k = 1..7); static 1-fin gates (a static setting)
Xd1 t3 t4 t5 th1n vdd vss dac_nor3 wire={wire}
Xi1 th1n th1 vdd vss dac_inv wire={wire}
Xd2 t4 t5 th2n vdd vss dac_nor2 wire={wire}
Xi2 th2n th2 vdd vss dac_inv wire={wire}
Xd3 t4 t3 t5 th3n vdd vss dac_aoi21 wire={wire}
Xi3 th3n th3 vdd vss dac_inv wire={wire}
Xd4 t5 th4n vdd vss dac_inv wire={wire}
Xi4 th4n th4 vdd vss dac_inv wire={wire}
Xd5 t4 t3 t5 th5n vdd vss dac_oai21 wire={wire}
Xi5 th5n th5 vdd vss dac_inv wire={wire}
Xd6 t5 t4 th6n vdd vss dac_nand2 wire={wire}
Xi6 th6n th6 vdd vss dac_inv wire={wire}
Xd7 t5 t4 t3 th7n vdd vss dac_nand3 wire={wire}
Xi7 th7n th7 vdd vss dac_inv wire={wire}

* ---- trim units into pt: 32 fixed, 7 x 8 thermometer (th1..th7), 4 + 2 + 1 binary (t2, t1, t0)
* trim fixed unit 1 of 32 (switch held ON): the 32 of (32 + t)
Xtf0 pt vdd nb vss dac_tunit wire={wire}
* trim fixed unit 2 of 32 (switch held ON): the 32 of (32 + t)
Xtf1 pt vdd nb vss dac_tunit wire={wire}
* trim fixed unit 3 of 32 (switch held ON): the 32 of (32 + t)
Xtf2 pt vdd nb vss dac_tunit wire={wire}
* trim fixed unit 4 of 32 (switch held ON): the 32 of (32 + t)
Xtf3 pt vdd nb vss dac_tunit wire={wire}
* trim fixed unit 5 of 32 (switch held ON): the 32 of (32 + t)
Xtf4 pt vdd nb vss dac_tunit wire={wire}
* trim fixed unit 6 of 32 (switch held ON): the 32 of (32 + t)
Xtf5 pt vdd nb vss dac_tunit wire={wire}
* trim fixed unit 7 of 32 (switch held ON): the 32 of (32 + t)
Xtf6 pt vdd nb vss dac_tunit wire={wire}
* trim fixed unit 8 of 32 (switch held ON): the 32 of (32 + t)
Xtf7 pt vdd nb vss dac_tunit wire={wire}
* trim fixed unit 9 of 32 (switch held ON): the 32 of (32 + t)
Xtf8 pt vdd nb vss dac_tunit wire={wire}
* trim fixed unit 10 of 32 (switch held ON): the 32 of (32 + t)
Xtf9 pt vdd nb vss dac_tunit wire={wire}
* trim fixed unit 11 of 32 (switch held ON): the 32 of (32 + t)
Xtf10 pt vdd nb vss dac_tunit wire={wire}
* trim fixed unit 12 of 32 (switch held ON): the 32 of (32 + t)
Xtf11 pt vdd nb vss dac_tunit wire={wire}
* trim fixed unit 13 of 32 (switch held ON): the 32 of (32 + t)
Xtf12 pt vdd nb vss dac_tunit wire={wire}
* trim fixed unit 14 of 32 (switch held ON): the 32 of (32 + t)
Xtf13 pt vdd nb vss dac_tunit wire={wire}
* trim fixed unit 15 of 32 (switch held ON): the 32 of (32 + t)
Xtf14 pt vdd nb vss dac_tunit wire={wire}
* trim fixed unit 16 of 32 (switch held ON): the 32 of (32 + t)
Xtf15 pt vdd nb vss dac_tunit wire={wire}
* trim fixed unit 17 of 32 (switch held ON): the 32 of (32 + t)
Xtf16 pt vdd nb vss dac_tunit wire={wire}
* trim fixed unit 18 of 32 (switch held ON): the 32 of (32 + t)
Xtf17 pt vdd nb vss dac_tunit wire={wire}
* trim fixed unit 19 of 32 (switch held ON): the 32 of (32 + t)
Xtf18 pt vdd nb vss dac_tunit wire={wire}
* trim fixed unit 20 of 32 (switch held ON): the 32 of (32 + t)
Xtf19 pt vdd nb vss dac_tunit wire={wire}
* trim fixed unit 21 of 32 (switch held ON): the 32 of (32 + t)
Xtf20 pt vdd nb vss dac_tunit wire={wire}
* trim fixed unit 22 of 32 (switch held ON): the 32 of (32 + t)
Xtf21 pt vdd nb vss dac_tunit wire={wire}
* trim fixed unit 23 of 32 (switch held ON): the 32 of (32 + t)
Xtf22 pt vdd nb vss dac_tunit wire={wire}
* trim fixed unit 24 of 32 (switch held ON): the 32 of (32 + t)
Xtf23 pt vdd nb vss dac_tunit wire={wire}
* trim fixed unit 25 of 32 (switch held ON): the 32 of (32 + t)
Xtf24 pt vdd nb vss dac_tunit wire={wire}
* trim fixed unit 26 of 32 (switch held ON): the 32 of (32 + t)
Xtf25 pt vdd nb vss dac_tunit wire={wire}
* trim fixed unit 27 of 32 (switch held ON): the 32 of (32 + t)
Xtf26 pt vdd nb vss dac_tunit wire={wire}
* trim fixed unit 28 of 32 (switch held ON): the 32 of (32 + t)
Xtf27 pt vdd nb vss dac_tunit wire={wire}
* trim fixed unit 29 of 32 (switch held ON): the 32 of (32 + t)
Xtf28 pt vdd nb vss dac_tunit wire={wire}
* trim fixed unit 30 of 32 (switch held ON): the 32 of (32 + t)
Xtf29 pt vdd nb vss dac_tunit wire={wire}
* trim fixed unit 31 of 32 (switch held ON): the 32 of (32 + t)
Xtf30 pt vdd nb vss dac_tunit wire={wire}
* trim fixed unit 32 of 32 (switch held ON): the 32 of (32 + t)
Xtf31 pt vdd nb vss dac_tunit wire={wire}
* trim thermometer cell 1 of 7, unit 1 of 8 (ON while th1 = 1)
Xth1u0 pt th1 nb vss dac_tunit wire={wire}
* trim thermometer cell 1 of 7, unit 2 of 8 (ON while th1 = 1)
Xth1u1 pt th1 nb vss dac_tunit wire={wire}
* trim thermometer cell 1 of 7, unit 3 of 8 (ON while th1 = 1)
Xth1u2 pt th1 nb vss dac_tunit wire={wire}
* trim thermometer cell 1 of 7, unit 4 of 8 (ON while th1 = 1)
Xth1u3 pt th1 nb vss dac_tunit wire={wire}
* trim thermometer cell 1 of 7, unit 5 of 8 (ON while th1 = 1)
Xth1u4 pt th1 nb vss dac_tunit wire={wire}
* trim thermometer cell 1 of 7, unit 6 of 8 (ON while th1 = 1)
Xth1u5 pt th1 nb vss dac_tunit wire={wire}
* trim thermometer cell 1 of 7, unit 7 of 8 (ON while th1 = 1)
Xth1u6 pt th1 nb vss dac_tunit wire={wire}
* trim thermometer cell 1 of 7, unit 8 of 8 (ON while th1 = 1)
Xth1u7 pt th1 nb vss dac_tunit wire={wire}
* trim thermometer cell 2 of 7, unit 1 of 8 (ON while th2 = 1)
Xth2u0 pt th2 nb vss dac_tunit wire={wire}
* trim thermometer cell 2 of 7, unit 2 of 8 (ON while th2 = 1)
Xth2u1 pt th2 nb vss dac_tunit wire={wire}
* trim thermometer cell 2 of 7, unit 3 of 8 (ON while th2 = 1)
Xth2u2 pt th2 nb vss dac_tunit wire={wire}
* trim thermometer cell 2 of 7, unit 4 of 8 (ON while th2 = 1)
Xth2u3 pt th2 nb vss dac_tunit wire={wire}
* trim thermometer cell 2 of 7, unit 5 of 8 (ON while th2 = 1)
Xth2u4 pt th2 nb vss dac_tunit wire={wire}
* trim thermometer cell 2 of 7, unit 6 of 8 (ON while th2 = 1)
Xth2u5 pt th2 nb vss dac_tunit wire={wire}
* trim thermometer cell 2 of 7, unit 7 of 8 (ON while th2 = 1)
Xth2u6 pt th2 nb vss dac_tunit wire={wire}
* trim thermometer cell 2 of 7, unit 8 of 8 (ON while th2 = 1)
Xth2u7 pt th2 nb vss dac_tunit wire={wire}
* trim thermometer cell 3 of 7, unit 1 of 8 (ON while th3 = 1)
Xth3u0 pt th3 nb vss dac_tunit wire={wire}
* trim thermometer cell 3 of 7, unit 2 of 8 (ON while th3 = 1)
Xth3u1 pt th3 nb vss dac_tunit wire={wire}
* trim thermometer cell 3 of 7, unit 3 of 8 (ON while th3 = 1)
Xth3u2 pt th3 nb vss dac_tunit wire={wire}
* trim thermometer cell 3 of 7, unit 4 of 8 (ON while th3 = 1)
Xth3u3 pt th3 nb vss dac_tunit wire={wire}
* trim thermometer cell 3 of 7, unit 5 of 8 (ON while th3 = 1)
Xth3u4 pt th3 nb vss dac_tunit wire={wire}
* trim thermometer cell 3 of 7, unit 6 of 8 (ON while th3 = 1)
Xth3u5 pt th3 nb vss dac_tunit wire={wire}
* trim thermometer cell 3 of 7, unit 7 of 8 (ON while th3 = 1)
Xth3u6 pt th3 nb vss dac_tunit wire={wire}
* trim thermometer cell 3 of 7, unit 8 of 8 (ON while th3 = 1)
Xth3u7 pt th3 nb vss dac_tunit wire={wire}
* trim thermometer cell 4 of 7, unit 1 of 8 (ON while th4 = 1)
Xth4u0 pt th4 nb vss dac_tunit wire={wire}
* trim thermometer cell 4 of 7, unit 2 of 8 (ON while th4 = 1)
Xth4u1 pt th4 nb vss dac_tunit wire={wire}
* trim thermometer cell 4 of 7, unit 3 of 8 (ON while th4 = 1)
Xth4u2 pt th4 nb vss dac_tunit wire={wire}
* trim thermometer cell 4 of 7, unit 4 of 8 (ON while th4 = 1)
Xth4u3 pt th4 nb vss dac_tunit wire={wire}
* trim thermometer cell 4 of 7, unit 5 of 8 (ON while th4 = 1)
Xth4u4 pt th4 nb vss dac_tunit wire={wire}
* trim thermometer cell 4 of 7, unit 6 of 8 (ON while th4 = 1)
Xth4u5 pt th4 nb vss dac_tunit wire={wire}
* trim thermometer cell 4 of 7, unit 7 of 8 (ON while th4 = 1)
Xth4u6 pt th4 nb vss dac_tunit wire={wire}
* trim thermometer cell 4 of 7, unit 8 of 8 (ON while th4 = 1)
Xth4u7 pt th4 nb vss dac_tunit wire={wire}
* trim thermometer cell 5 of 7, unit 1 of 8 (ON while th5 = 1)
Xth5u0 pt th5 nb vss dac_tunit wire={wire}
* trim thermometer cell 5 of 7, unit 2 of 8 (ON while th5 = 1)
Xth5u1 pt th5 nb vss dac_tunit wire={wire}
* trim thermometer cell 5 of 7, unit 3 of 8 (ON while th5 = 1)
Xth5u2 pt th5 nb vss dac_tunit wire={wire}
* trim thermometer cell 5 of 7, unit 4 of 8 (ON while th5 = 1)
Xth5u3 pt th5 nb vss dac_tunit wire={wire}
* trim thermometer cell 5 of 7, unit 5 of 8 (ON while th5 = 1)
Xth5u4 pt th5 nb vss dac_tunit wire={wire}
* trim thermometer cell 5 of 7, unit 6 of 8 (ON while th5 = 1)
Xth5u5 pt th5 nb vss dac_tunit wire={wire}
* trim thermometer cell 5 of 7, unit 7 of 8 (ON while th5 = 1)
Xth5u6 pt th5 nb vss dac_tunit wire={wire}
* trim thermometer cell 5 of 7, unit 8 of 8 (ON while th5 = 1)
Xth5u7 pt th5 nb vss dac_tunit wire={wire}
* trim thermometer cell 6 of 7, unit 1 of 8 (ON while th6 = 1)
Xth6u0 pt th6 nb vss dac_tunit wire={wire}
* trim thermometer cell 6 of 7, unit 2 of 8 (ON while th6 = 1)
Xth6u1 pt th6 nb vss dac_tunit wire={wire}
* trim thermometer cell 6 of 7, unit 3 of 8 (ON while th6 = 1)
Xth6u2 pt th6 nb vss dac_tunit wire={wire}
* trim thermometer cell 6 of 7, unit 4 of 8 (ON while th6 = 1)
Xth6u3 pt th6 nb vss dac_tunit wire={wire}
* trim thermometer cell 6 of 7, unit 5 of 8 (ON while th6 = 1)
Xth6u4 pt th6 nb vss dac_tunit wire={wire}
* trim thermometer cell 6 of 7, unit 6 of 8 (ON while th6 = 1)
Xth6u5 pt th6 nb vss dac_tunit wire={wire}
* trim thermometer cell 6 of 7, unit 7 of 8 (ON while th6 = 1)
Xth6u6 pt th6 nb vss dac_tunit wire={wire}
* trim thermometer cell 6 of 7, unit 8 of 8 (ON while th6 = 1)
Xth6u7 pt th6 nb vss dac_tunit wire={wire}
* trim thermometer cell 7 of 7, unit 1 of 8 (ON while th7 = 1)
Xth7u0 pt th7 nb vss dac_tunit wire={wire}
* trim thermometer cell 7 of 7, unit 2 of 8 (ON while th7 = 1)
Xth7u1 pt th7 nb vss dac_tunit wire={wire}
* trim thermometer cell 7 of 7, unit 3 of 8 (ON while th7 = 1)
Xth7u2 pt th7 nb vss dac_tunit wire={wire}
* trim thermometer cell 7 of 7, unit 4 of 8 (ON while th7 = 1)
Xth7u3 pt th7 nb vss dac_tunit wire={wire}
* trim thermometer cell 7 of 7, unit 5 of 8 (ON while th7 = 1)
Xth7u4 pt th7 nb vss dac_tunit wire={wire}
* trim thermometer cell 7 of 7, unit 6 of 8 (ON while th7 = 1)
Xth7u5 pt th7 nb vss dac_tunit wire={wire}
* trim thermometer cell 7 of 7, unit 7 of 8 (ON while th7 = 1)
Xth7u6 pt th7 nb vss dac_tunit wire={wire}
* trim thermometer cell 7 of 7, unit 8 of 8 (ON while th7 = 1)
Xth7u7 pt th7 nb vss dac_tunit wire={wire}
* trim binary unit 1 of 4 switched by t2
Xt2u0 pt t2 nb vss dac_tunit wire={wire}
* trim binary unit 2 of 4 switched by t2
Xt2u1 pt t2 nb vss dac_tunit wire={wire}
* trim binary unit 3 of 4 switched by t2
Xt2u2 pt t2 nb vss dac_tunit wire={wire}
* trim binary unit 4 of 4 switched by t2
Xt2u3 pt t2 nb vss dac_tunit wire={wire}
* trim binary unit 1 of 2 switched by t1
Xt1u0 pt t1 nb vss dac_tunit wire={wire}
* trim binary unit 2 of 2 switched by t1
Xt1u1 pt t1 nb vss dac_tunit wire={wire}
* trim binary unit 1 of 1 switched by t0
Xt0u0 pt t0 nb vss dac_tunit wire={wire}
* ---- pt: PMOS diode, 16 identical self-cascode pairs of 8 fins = 128 fins (the output unit's NFO fins are ratioed to it)
* pt diode pair 1 of 16, source side: 8 fins lvt, 0.9 uA per fin at t = 32, band 15, like the output unit
Npd0 pd0 pt vdd vdd pmos_lvt nfin=8
* pt diode pair 1 of 16, drain side: 8 fins slvt, the same self-cascode as the output unit
Npc0 pt pt pd0 vdd pmos_slvt nfin=8
* pt diode pair 2 of 16, source side: 8 fins lvt, 0.9 uA per fin at t = 32, band 15, like the output unit
Npd1 pd1 pt vdd vdd pmos_lvt nfin=8
* pt diode pair 2 of 16, drain side: 8 fins slvt, the same self-cascode as the output unit
Npc1 pt pt pd1 vdd pmos_slvt nfin=8
* pt diode pair 3 of 16, source side: 8 fins lvt, 0.9 uA per fin at t = 32, band 15, like the output unit
Npd2 pd2 pt vdd vdd pmos_lvt nfin=8
* pt diode pair 3 of 16, drain side: 8 fins slvt, the same self-cascode as the output unit
Npc2 pt pt pd2 vdd pmos_slvt nfin=8
* pt diode pair 4 of 16, source side: 8 fins lvt, 0.9 uA per fin at t = 32, band 15, like the output unit
Npd3 pd3 pt vdd vdd pmos_lvt nfin=8
* pt diode pair 4 of 16, drain side: 8 fins slvt, the same self-cascode as the output unit
Npc3 pt pt pd3 vdd pmos_slvt nfin=8
* pt diode pair 5 of 16, source side: 8 fins lvt, 0.9 uA per fin at t = 32, band 15, like the output unit
Npd4 pd4 pt vdd vdd pmos_lvt nfin=8
* pt diode pair 5 of 16, drain side: 8 fins slvt, the same self-cascode as the output unit
Npc4 pt pt pd4 vdd pmos_slvt nfin=8
* pt diode pair 6 of 16, source side: 8 fins lvt, 0.9 uA per fin at t = 32, band 15, like the output unit
Npd5 pd5 pt vdd vdd pmos_lvt nfin=8
* pt diode pair 6 of 16, drain side: 8 fins slvt, the same self-cascode as the output unit
Npc5 pt pt pd5 vdd pmos_slvt nfin=8
* pt diode pair 7 of 16, source side: 8 fins lvt, 0.9 uA per fin at t = 32, band 15, like the output unit
Npd6 pd6 pt vdd vdd pmos_lvt nfin=8
* pt diode pair 7 of 16, drain side: 8 fins slvt, the same self-cascode as the output unit
Npc6 pt pt pd6 vdd pmos_slvt nfin=8
* pt diode pair 8 of 16, source side: 8 fins lvt, 0.9 uA per fin at t = 32, band 15, like the output unit
Npd7 pd7 pt vdd vdd pmos_lvt nfin=8
* pt diode pair 8 of 16, drain side: 8 fins slvt, the same self-cascode as the output unit
Npc7 pt pt pd7 vdd pmos_slvt nfin=8
* pt diode pair 9 of 16, source side: 8 fins lvt, 0.9 uA per fin at t = 32, band 15, like the output unit
Npd8 pd8 pt vdd vdd pmos_lvt nfin=8
* pt diode pair 9 of 16, drain side: 8 fins slvt, the same self-cascode as the output unit
Npc8 pt pt pd8 vdd pmos_slvt nfin=8
* pt diode pair 10 of 16, source side: 8 fins lvt, 0.9 uA per fin at t = 32, band 15, like the output unit
Npd9 pd9 pt vdd vdd pmos_lvt nfin=8
* pt diode pair 10 of 16, drain side: 8 fins slvt, the same self-cascode as the output unit
Npc9 pt pt pd9 vdd pmos_slvt nfin=8
* pt diode pair 11 of 16, source side: 8 fins lvt, 0.9 uA per fin at t = 32, band 15, like the output unit
Npd10 pd10 pt vdd vdd pmos_lvt nfin=8
* pt diode pair 11 of 16, drain side: 8 fins slvt, the same self-cascode as the output unit
Npc10 pt pt pd10 vdd pmos_slvt nfin=8
* pt diode pair 12 of 16, source side: 8 fins lvt, 0.9 uA per fin at t = 32, band 15, like the output unit
Npd11 pd11 pt vdd vdd pmos_lvt nfin=8
* pt diode pair 12 of 16, drain side: 8 fins slvt, the same self-cascode as the output unit
Npc11 pt pt pd11 vdd pmos_slvt nfin=8
* pt diode pair 13 of 16, source side: 8 fins lvt, 0.9 uA per fin at t = 32, band 15, like the output unit
Npd12 pd12 pt vdd vdd pmos_lvt nfin=8
* pt diode pair 13 of 16, drain side: 8 fins slvt, the same self-cascode as the output unit
Npc12 pt pt pd12 vdd pmos_slvt nfin=8
* pt diode pair 14 of 16, source side: 8 fins lvt, 0.9 uA per fin at t = 32, band 15, like the output unit
Npd13 pd13 pt vdd vdd pmos_lvt nfin=8
* pt diode pair 14 of 16, drain side: 8 fins slvt, the same self-cascode as the output unit
Npc13 pt pt pd13 vdd pmos_slvt nfin=8
* pt diode pair 15 of 16, source side: 8 fins lvt, 0.9 uA per fin at t = 32, band 15, like the output unit
Npd14 pd14 pt vdd vdd pmos_lvt nfin=8
* pt diode pair 15 of 16, drain side: 8 fins slvt, the same self-cascode as the output unit
Npc14 pt pt pd14 vdd pmos_slvt nfin=8
* pt diode pair 16 of 16, source side: 8 fins lvt, 0.9 uA per fin at t = 32, band 15, like the output unit
Npd15 pd15 pt vdd vdd pmos_lvt nfin=8
* pt diode pair 16 of 16, drain side: 8 fins slvt, the same self-cascode as the output unit
Npc15 pt pt pd15 vdd pmos_slvt nfin=8
* ---- dump node: diode-connected NMOS carrying the steered-away current, so that a unit's drain sits near
* the summing-node voltage in both positions. 40 fins, the same density as the ring-node stand-in (40 fins at
* 400 uA, 0.40 V): measured 0.34 V at 0, 0.39 V at 255 uA (15 units, t = 32, band 15), 0.45 V near 800 uA;
* 24 fins rose to 0.475 V at band 0 and cost the dumped units headroom
Ndump dump dump vss vss nmos_lvt nfin=40
* ---- register clock: ld -> ckb -> ck, slvt (ld-to-current path).
* ckb drives the ck inverter (8 fins) and 4 x 6 fins of TG gate: 4 fins, fanout about 4
Nckbn ckb ld vss vss nmos_slvt nfin=4
* ckb pmos, 4 fins
Nckbp ckb ld vdd vdd pmos_slvt nfin=4
* ck inverter drives 4 x 6 fins of TG gate: 4 fins, fanout 3
Nckn ck ckb vss vss nmos_slvt nfin=4
* ck pmos, 4 fins
Nckp ck ckb vdd vdd pmos_slvt nfin=4

* ---- code bit c0: register, output buffers, 1 output unit(s)
Xff0 c0 ck ckb s0 sb0 vdd vss dac_dff wire={wire}
* c0 buffer s -> xd (= c0): 1 fin(s), drives the gi driver (2 fin pair)
Nxd0n xd0 s0 vss vss nmos_slvt nfin=1
* c0 buffer s -> xd pmos, 1 fin(s)
Nxd0p xd0 s0 vdd vdd pmos_slvt nfin=1
* c0 buffer sb -> xb (= not c0): 1 fin(s), drives the gd driver
Nxb0n xb0 sb0 vss vss nmos_slvt nfin=1
* c0 buffer sb -> xb pmos, 1 fin(s)
Nxb0p xb0 sb0 vdd vdd pmos_slvt nfin=1
* c0 gi driver (gi = not c0, low steers to idac): 2 fins for 1 x 8 fins of slvt switch gate (fanout 4-5);
* it is one stage shorter from s than gd, so the idac switch turns on before the dump switch turns off
Ngi0n gi0 xd0 vss vss nmos_slvt nfin=2
* c0 gi driver pmos, 2 fins
Ngi0p gi0 xd0 vdd vdd pmos_slvt nfin=2
* c0 gd driver (gd = c0, low steers to dump): 2 fins, as gi
Ngd0n gd0 xb0 vss vss nmos_slvt nfin=2
* c0 gd driver pmos, 2 fins
Ngd0p gd0 xb0 vdd vdd pmos_slvt nfin=2
* output unit 1 of 1 of code bit c0
Xo0u0 idac dump gi0 gd0 pt vdd vss dac_ounit wire={wire}
* ---- code bit c1: register, output buffers, 2 output unit(s)
Xff1 c1 ck ckb s1 sb1 vdd vss dac_dff wire={wire}
* c1 buffer s -> xd (= c1): 1 fin(s), drives the gi driver (3 fin pair)
Nxd1n xd1 s1 vss vss nmos_slvt nfin=1
* c1 buffer s -> xd pmos, 1 fin(s)
Nxd1p xd1 s1 vdd vdd pmos_slvt nfin=1
* c1 buffer sb -> xb (= not c1): 1 fin(s), drives the gd driver
Nxb1n xb1 sb1 vss vss nmos_slvt nfin=1
* c1 buffer sb -> xb pmos, 1 fin(s)
Nxb1p xb1 sb1 vdd vdd pmos_slvt nfin=1
* c1 gi driver (gi = not c1, low steers to idac): 3 fins for 2 x 8 fins of slvt switch gate (fanout 4-5);
* it is one stage shorter from s than gd, so the idac switch turns on before the dump switch turns off
Ngi1n gi1 xd1 vss vss nmos_slvt nfin=3
* c1 gi driver pmos, 3 fins
Ngi1p gi1 xd1 vdd vdd pmos_slvt nfin=3
* c1 gd driver (gd = c1, low steers to dump): 3 fins, as gi
Ngd1n gd1 xb1 vss vss nmos_slvt nfin=3
* c1 gd driver pmos, 3 fins
Ngd1p gd1 xb1 vdd vdd pmos_slvt nfin=3
* output unit 1 of 2 of code bit c1
Xo1u0 idac dump gi1 gd1 pt vdd vss dac_ounit wire={wire}
* output unit 2 of 2 of code bit c1
Xo1u1 idac dump gi1 gd1 pt vdd vss dac_ounit wire={wire}
* ---- code bit c2: register, output buffers, 4 output unit(s)
Xff2 c2 ck ckb s2 sb2 vdd vss dac_dff wire={wire}
* c2 buffer s -> xd (= c2): 2 fin(s), drives the gi driver (5 fin pair)
Nxd2n xd2 s2 vss vss nmos_slvt nfin=2
* c2 buffer s -> xd pmos, 2 fin(s)
Nxd2p xd2 s2 vdd vdd pmos_slvt nfin=2
* c2 buffer sb -> xb (= not c2): 2 fin(s), drives the gd driver
Nxb2n xb2 sb2 vss vss nmos_slvt nfin=2
* c2 buffer sb -> xb pmos, 2 fin(s)
Nxb2p xb2 sb2 vdd vdd pmos_slvt nfin=2
* c2 gi driver (gi = not c2, low steers to idac): 5 fins for 4 x 8 fins of slvt switch gate (fanout 4-5);
* it is one stage shorter from s than gd, so the idac switch turns on before the dump switch turns off
Ngi2n gi2 xd2 vss vss nmos_slvt nfin=5
* c2 gi driver pmos, 5 fins
Ngi2p gi2 xd2 vdd vdd pmos_slvt nfin=5
* c2 gd driver (gd = c2, low steers to dump): 5 fins, as gi
Ngd2n gd2 xb2 vss vss nmos_slvt nfin=5
* c2 gd driver pmos, 5 fins
Ngd2p gd2 xb2 vdd vdd pmos_slvt nfin=5
* output unit 1 of 4 of code bit c2
Xo2u0 idac dump gi2 gd2 pt vdd vss dac_ounit wire={wire}
* output unit 2 of 4 of code bit c2
Xo2u1 idac dump gi2 gd2 pt vdd vss dac_ounit wire={wire}
* output unit 3 of 4 of code bit c2
Xo2u2 idac dump gi2 gd2 pt vdd vss dac_ounit wire={wire}
* output unit 4 of 4 of code bit c2
Xo2u3 idac dump gi2 gd2 pt vdd vss dac_ounit wire={wire}
* ---- code bit c3: register, output buffers, 8 output unit(s)
Xff3 c3 ck ckb s3 sb3 vdd vss dac_dff wire={wire}
* c3 buffer s -> xd (= c3): 3 fin(s), drives the gi driver (8 fin pair)
Nxd3n xd3 s3 vss vss nmos_slvt nfin=3
* c3 buffer s -> xd pmos, 3 fin(s)
Nxd3p xd3 s3 vdd vdd pmos_slvt nfin=3
* c3 buffer sb -> xb (= not c3): 3 fin(s), drives the gd driver
Nxb3n xb3 sb3 vss vss nmos_slvt nfin=3
* c3 buffer sb -> xb pmos, 3 fin(s)
Nxb3p xb3 sb3 vdd vdd pmos_slvt nfin=3
* c3 gi driver (gi = not c3, low steers to idac): 8 fins for 8 x 8 fins of slvt switch gate (fanout 4-5);
* it is one stage shorter from s than gd, so the idac switch turns on before the dump switch turns off
Ngi3n gi3 xd3 vss vss nmos_slvt nfin=8
* c3 gi driver pmos, 8 fins
Ngi3p gi3 xd3 vdd vdd pmos_slvt nfin=8
* c3 gd driver (gd = c3, low steers to dump): 8 fins, as gi
Ngd3n gd3 xb3 vss vss nmos_slvt nfin=8
* c3 gd driver pmos, 8 fins
Ngd3p gd3 xb3 vdd vdd pmos_slvt nfin=8
* output unit 1 of 8 of code bit c3
Xo3u0 idac dump gi3 gd3 pt vdd vss dac_ounit wire={wire}
* output unit 2 of 8 of code bit c3
Xo3u1 idac dump gi3 gd3 pt vdd vss dac_ounit wire={wire}
* output unit 3 of 8 of code bit c3
Xo3u2 idac dump gi3 gd3 pt vdd vss dac_ounit wire={wire}
* output unit 4 of 8 of code bit c3
Xo3u3 idac dump gi3 gd3 pt vdd vss dac_ounit wire={wire}
* output unit 5 of 8 of code bit c3
Xo3u4 idac dump gi3 gd3 pt vdd vss dac_ounit wire={wire}
* output unit 6 of 8 of code bit c3
Xo3u5 idac dump gi3 gd3 pt vdd vss dac_ounit wire={wire}
* output unit 7 of 8 of code bit c3
Xo3u6 idac dump gi3 gd3 pt vdd vss dac_ounit wire={wire}
* output unit 8 of 8 of code bit c3
Xo3u7 idac dump gi3 gd3 pt vdd vss dac_ounit wire={wire}
* ---- wire estimate on every local net
Cw_nb nb vss {wire}
Cw_pt pt vss {wire}
Cw_dump dump vss {wire}
Cw_ck ck vss {wire}
Cw_ckb ckb vss {wire}
Cw_pd0 pd0 vss {wire}
Cw_pd1 pd1 vss {wire}
Cw_pd2 pd2 vss {wire}
Cw_pd3 pd3 vss {wire}
Cw_pd4 pd4 vss {wire}
Cw_pd5 pd5 vss {wire}
Cw_pd6 pd6 vss {wire}
Cw_pd7 pd7 vss {wire}
Cw_pd8 pd8 vss {wire}
Cw_pd9 pd9 vss {wire}
Cw_pd10 pd10 vss {wire}
Cw_pd11 pd11 vss {wire}
Cw_pd12 pd12 vss {wire}
Cw_pd13 pd13 vss {wire}
Cw_pd14 pd14 vss {wire}
Cw_pd15 pd15 vss {wire}
Cw_th1 th1 vss {wire}
Cw_th2 th2 vss {wire}
Cw_th3 th3 vss {wire}
Cw_th4 th4 vss {wire}
Cw_th5 th5 vss {wire}
Cw_th6 th6 vss {wire}
Cw_th7 th7 vss {wire}
Cw_th1n th1n vss {wire}
Cw_th2n th2n vss {wire}
Cw_th3n th3n vss {wire}
Cw_th4n th4n vss {wire}
Cw_th5n th5n vss {wire}
Cw_th6n th6n vss {wire}
Cw_th7n th7n vss {wire}
Cw_s0 s0 vss {wire}
Cw_sb0 sb0 vss {wire}
Cw_xd0 xd0 vss {wire}
Cw_xb0 xb0 vss {wire}
Cw_gi0 gi0 vss {wire}
Cw_gd0 gd0 vss {wire}
Cw_s1 s1 vss {wire}
Cw_sb1 sb1 vss {wire}
Cw_xd1 xd1 vss {wire}
Cw_xb1 xb1 vss {wire}
Cw_gi1 gi1 vss {wire}
Cw_gd1 gd1 vss {wire}
Cw_s2 s2 vss {wire}
Cw_sb2 sb2 vss {wire}
Cw_xd2 xd2 vss {wire}
Cw_xb2 xb2 vss {wire}
Cw_gi2 gi2 vss {wire}
Cw_gd2 gd2 vss {wire}
Cw_s3 s3 vss {wire}
Cw_sb3 sb3 vss {wire}
Cw_xd3 xd3 vss {wire}
Cw_xb3 xb3 vss {wire}
Cw_gi3 gi3 vss {wire}
Cw_gd3 gd3 vss {wire}
.ends dac
