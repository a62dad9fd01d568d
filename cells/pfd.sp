* pfd: three-state phase-frequency detector of tilehop, with its early sense latch.
* ref sets UP and fb sets DN, and both reset when both are high or while pre is high.
* early = 1 when the reference edge came first, held until the next decision.
.subckt pfd ref fb pre up upb dn dnb early vdd vss params: wire=0.15f

* edge-triggered elements
Xffu ref rst yu vdd vss pfd_ff wire={wire}
Xffd fb rst yd vdd vss pfd_ff wire={wire}
Xiu1 yu uu vdd vss pfd_inv wire={wire} nn=2 np=2
Xid1 yd ud vdd vss pfd_inv wire={wire} nn=2 np=2

* reset path
Xnr uu ud rsb vdd vss pfd_nand2 wire={wire}
Xpri pre preb vdd vss pfd_inv wire={wire} nn=1 np=1
* no delay stage is added, because the loop through the elements already keeps UP and DN both high for about
* 30 ps at typ, several times the CP switches' turn-on. Two more inverters took it to 59 ps at slow.
Xnrst rsb preb rst vdd vss pfd_nand2 wire={wire}

* output drivers
* the last inverters are 4 fins for the 6-fin CP switch gates
Xiu2 uu u2 vdd vss pfd_inv wire={wire} nn=2 np=2
Xiu3 u2 up vdd vss pfd_inv wire={wire} nn=4 np=4
* the transmission gate stands in for an inverter, so that true and complement cross together
Xtgu uu u3 vdd vss pfd_tg wire={wire}
Xiu4 u3 upb vdd vss pfd_inv wire={wire} nn=4 np=4
Xid2 ud d2 vdd vss pfd_inv wire={wire} nn=2 np=2
Xid3 d2 dn vdd vss pfd_inv wire={wire} nn=4 np=4
Xtgd ud d3 vdd vss pfd_tg wire={wire}
Xid4 d3 dnb vdd vss pfd_inv wire={wire} nn=4 np=4

* early sense latch
* UP and DN enter on the outer input of each arbiter nand so that the two sides are alike
Xar1 uu bb aa vdd vss pfd_nand2 wire={wire}
Xar2 ud aa bb vdd vss pfd_nand2 wire={wire}
Xsr1 aa eb e vdd vss pfd_nand2 wire={wire}
Xsr2 bb e eb vdd vss pfd_nand2 wire={wire}
Xeo eb early vdd vss pfd_inv wire={wire} nn=2 np=2
* dummy load, so that the latch's two nodes carry equal load
Xed e edum vdd vss pfd_inv wire={wire} nn=2 np=2

* wire estimate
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

* pfd_ff: edge-triggered element with D tied high, yb falls on clk's rising edge and rises on rst
.subckt pfd_ff clk rst yb vdd vss params: wire=0.15f
Nff1 s1 clk vdd vdd pmos_lvt nfin=2
Nff2 x rst s1 vdd pmos_lvt nfin=2
* lvt rather than slvt keeps the leakage of the held x low
Nff3 x rst vss vss nmos_lvt nfin=2
Nff4 yb clk vdd vdd pmos_lvt nfin=2
Nff5 yb x vdd vdd pmos_lvt nfin=2
Nff6 yb clk s2 vss nmos_lvt nfin=2
Nff7 s2 x vss vss nmos_lvt nfin=2
Cw_s1 s1 vss {wire}
Cw_x x vss {wire}
Cw_s2 s2 vss {wire}
.ends pfd_ff

* pfd_inv: inverter of nn and np fins
.subckt pfd_inv a y vdd vss params: wire=0.15f nn=1 np=1
Nip y a vdd vdd pmos_lvt nfin={np}
Nin y a vss vss nmos_lvt nfin={nn}
.ends pfd_inv

* pfd_nand2: two-input nand, input a on the output-side nmos
.subckt pfd_nand2 a b y vdd vss params: wire=0.15f
Nnpa y a vdd vdd pmos_lvt nfin=2
Nnpb y b vdd vdd pmos_lvt nfin=2
Nnna y a m vss nmos_lvt nfin=2
Nnnb m b vss vss nmos_lvt nfin=2
Cw_m m vss {wire}
.ends pfd_nand2

* pfd_tg: always-on transmission gate, an inverter's delay without its inversion
.subckt pfd_tg a y vdd vss params: wire=0.15f
* 2 fins made upb lead up by 4 ps
Ntn a vdd y vss nmos_lvt nfin=1
Ntp a vss y vdd pmos_lvt nfin=1
.ends pfd_tg
