* pfd: three-state phase-frequency detector of tilehop, with its early sense latch.
* Two edge-triggered elements (pfd_ff: a single-phase flop with D tied high, output yb low after
* the clock's rising edge, held until rst) set UP on ref and DN on fb. A NAND of UP and DN, two
* delay inverters and a NAND with pre (rst = UP.DN delayed OR pre) resets both: pre high holds
* up = dn = 0 whatever ref and fb do.
* Outputs: up and dn through three inverters, upb and dnb through inverter, transmission gate,
* inverter (the gate stands in for the missing inverter delay) so true and complement cross together.
* early: a symmetric arbiter (cross-coupled NAND pair) decides which of UP and DN rose first; the
* loser's side stays high, so the result is ready when DN rises (the later edge of a ref-first
* cycle, or the first edge of a fb-first one). A NAND set-reset latch keeps it while both arbiter
* outputs are high, until the next decision. early = 1: the reference edge came first.
* Device speeds: FO1 inverter delay 4.9 ps (lvt) and 4.1 ps (slvt) at typ (an 11-stage 1-fin ring run at
* design time, not kept; see cells/presc.sp); the reset timing is measured by benches/pfd.sp.
.subckt pfd ref fb pre up upb dn dnb early vdd vss params: wire=0.15f
* ---------------- edge-triggered elements ----------------
* UP element: clocked by ref; yu falls on a ref rising edge
Xffu ref rst yu vdd vss pfd_ff wire={wire}
* DN element: clocked by fb; yd falls on a fb rising edge
Xffd fb rst yd vdd vss pfd_ff wire={wire}
* first inverters: uu = UP, ud = DN (internal, equally loaded on both sides)
Xiu1 yu uu vdd vss pfd_inv wire={wire} nn=2 np=2
Xid1 yd ud vdd vss pfd_inv wire={wire} nn=2 np=2
* ---------------- reset path ----------------
* rsb = NAND(UP, DN)
Xnr uu ud rsb vdd vss pfd_nand2 wire={wire}
* preb = not pre
Xpri pre preb vdd vss pfd_inv wire={wire} nn=1 np=1
* rst = NAND(rsb, preb) = (UP and DN) or pre; drives the four reset gates of two elements.
* No extra delay stage: the loop yb -> uu -> rsb -> rst -> x -> yb already keeps UP and DN both high
* for about 30 ps at typ (benches/pfd.sp), several times the 4-5 ps turn-on of the CP switches, and
* two more inverters took it to 59 ps at slow (see notes/pfdcp-failures.md)
Xnrst rsb preb rst vdd vss pfd_nand2 wire={wire}
* ---------------- output drivers ----------------
* up: two more inverters after uu (three from yu); the last one 4 fins for the 6-fin CP switch gate
Xiu2 uu u2 vdd vss pfd_inv wire={wire} nn=2 np=2
Xiu3 u2 up vdd vss pfd_inv wire={wire} nn=4 np=4
* upb: transmission gate (1 fin each half) in place of one inverter, then a 4-fin inverter
Xtgu uu u3 vdd vss pfd_tg wire={wire}
Xiu4 u3 upb vdd vss pfd_inv wire={wire} nn=4 np=4
* dn: the same as up
Xid2 ud d2 vdd vss pfd_inv wire={wire} nn=2 np=2
Xid3 d2 dn vdd vss pfd_inv wire={wire} nn=4 np=4
* dnb: the same as upb
Xtgd ud d3 vdd vss pfd_tg wire={wire}
Xid4 d3 dnb vdd vss pfd_inv wire={wire} nn=4 np=4
* ---------------- early sense latch ----------------
* arbiter: aa = NAND(UP, bb), bb = NAND(DN, aa); UP and DN enter on the same (outer) input of
* each NAND so the two sides are alike; aa falls if UP came first, bb if DN came first
Xar1 uu bb aa vdd vss pfd_nand2 wire={wire}
Xar2 ud aa bb vdd vss pfd_nand2 wire={wire}
* hold latch: e = NAND(aa, eb), eb = NAND(bb, e); aa low sets e, bb low clears it, both high holds
Xsr1 aa eb e vdd vss pfd_nand2 wire={wire}
Xsr2 bb e eb vdd vss pfd_nand2 wire={wire}
* output: early = not eb (= e); 2 fins for the logic's input
Xeo eb early vdd vss pfd_inv wire={wire} nn=2 np=2
* dummy inverter on e so the latch's two nodes carry equal load
Xed e edum vdd vss pfd_inv wire={wire} nn=2 np=2
Cw_rst rst vss {wire}
Cw_yu yu vss {wire}
Cw_yd yd vss {wire}
Cw_uu uu vss {wire}
Cw_ud ud vss {wire}
Cw_rsb rsb vss {wire}
Cw_preb preb vss {wire}
Cw_u2 u2 vss {wire}
Cw_u3 u3 vss {wire}
Cw_d2 d2 vss {wire}
Cw_d3 d3 vss {wire}
Cw_aa aa vss {wire}
Cw_bb bb vss {wire}
Cw_e e vss {wire}
Cw_eb eb vss {wire}
Cw_edum edum vss {wire}
.ends pfd

* pfd_ff: edge-triggered element with D tied high and an active-high reset.
* x = high while clk is low and rst is low (held dynamically while clk is high);
* yb = NAND(clk, x): falls on clk's rising edge, rises when rst pulls x low, and stays high until
* clk has been low again. The clock input loads the source with 6 fins.
.subckt pfd_ff clk rst yb vdd vss params: wire=0.15f
* precharge of x while clk is low: pmos_lvt 2 fins (two-high stack with Nff2)
Nff1 s1 clk vdd vdd pmos_lvt nfin=2
* reset blocks the precharge: pmos_lvt 2 fins, series partner of Nff1
Nff2 x rst s1 vdd pmos_lvt nfin=2
* reset discharges x: nmos_lvt 2 fins (lvt rather than slvt to keep the leakage of the held x low)
Nff3 x rst vss vss nmos_lvt nfin=2
* yb pull-up by clk low: pmos_lvt 2 fins
Nff4 yb clk vdd vdd pmos_lvt nfin=2
* yb pull-up by x low (reset): pmos_lvt 2 fins
Nff5 yb x vdd vdd pmos_lvt nfin=2
* yb pull-down, clk: nmos_lvt 2 fins (the set edge runs through this two-high stack)
Nff6 yb clk s2 vss nmos_lvt nfin=2
* yb pull-down, x: nmos_lvt 2 fins
Nff7 s2 x vss vss nmos_lvt nfin=2
Cw_s1 s1 vss {wire}
Cw_x x vss {wire}
Cw_s2 s2 vss {wire}
.ends pfd_ff

* pfd_inv: inverter, nn and np fins
.subckt pfd_inv a y vdd vss params: wire=0.15f nn=1 np=1
* pull-up: pmos_lvt, np fins (set per instance by its load)
Nip y a vdd vdd pmos_lvt nfin={np}
* pull-down: nmos_lvt, nn fins
Nin y a vss vss nmos_lvt nfin={nn}
.ends pfd_inv

* pfd_nand2: two-input NAND, 2 fins each device; input a is the outer (output-side) nmos
.subckt pfd_nand2 a b y vdd vss params: wire=0.15f
* pull-up by a: pmos_lvt 2 fins
Nnpa y a vdd vdd pmos_lvt nfin=2
* pull-up by b: pmos_lvt 2 fins
Nnpb y b vdd vdd pmos_lvt nfin=2
* pull-down, a: nmos_lvt 2 fins (two-high stack)
Nnna y a m vss nmos_lvt nfin=2
* pull-down, b: nmos_lvt 2 fins
Nnnb m b vss vss nmos_lvt nfin=2
Cw_m m vss {wire}
.ends pfd_nand2

* pfd_tg: always-on transmission gate, the delay of one inverter without its inversion
.subckt pfd_tg a y vdd vss params: wire=0.15f
* nmos half, gate at vdd: nmos_lvt 1 fin (2 fins made upb lead up by 4 ps)
Ntn a vdd y vss nmos_lvt nfin=1
* pmos half, gate at vss: pmos_lvt 1 fin
Ntp a vss y vdd pmos_lvt nfin=1
.ends pfd_tg
