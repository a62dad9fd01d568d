* Test input of tests/test_area.py: a tiny typed-in netlist with a known area inventory (not a product cell).
* areatest_inv: 3 + 2 = 5 fins
.subckt areatest_inv a y vdd vss params: wire=0.15f
Np y a vdd vdd pmos_lvt nfin=3
Nn y a vss vss nmos_lvt nfin=2
Cw_y y vss {wire}
.ends areatest_inv
* areatest_inv2: 2 + nn fins
.subckt areatest_inv2 a y vdd vss params: wire=0.15f nn=1
Np y a vdd vdd pmos_lvt nfin=2
Nn y a vss vss nmos_lvt nfin={nn}
.ends areatest_inv2
* areatest_buf: two inverters, 10 fins; a floating 2 pF (metal-oxide-metal) and a 50 kohm resistor
.subckt areatest_buf a y vdd vss params: wire=0.15f
X1 a m vdd vss areatest_inv wire={wire}
X2 m y vdd vss areatest_inv wire={wire}
Cf a y {2p*cscale}
R1 a m {50k*rscale}
Cw_m m vss {wire}
.ends areatest_buf
