* Test input of tests/test_area.py: the tiny netlist with one garbled device line (nfin not a number).
.subckt areatest_inv a y vdd vss params: wire=0.15f
Np y a vdd vdd pmos_lvt nfin=three
Nn y a vss vss nmos_lvt nfin=2
.ends areatest_inv
.subckt areatest_inv2 a y vdd vss params: wire=0.15f nn=1
Np y a vdd vdd pmos_lvt nfin=2
Nn y a vss vss nmos_lvt nfin={nn}
.ends areatest_inv2
.subckt areatest_buf a y vdd vss params: wire=0.15f
X1 a m vdd vss areatest_inv wire={wire}
X2 m y vdd vss areatest_inv wire={wire}
Cf a y {2p*cscale}
R1 a m {50k*rscale}
.ends areatest_buf
