* small netlist for tests/test_mismatch.py: a top cell with two unit instances, a nested cell, continuation lines
.subckt unit a b vdd vss params: wire=0.15f
* source side
Nu1 a b m vss nmos_lvt nfin=2
* drain side, written over two lines
Nu2 m b
+ vss vss nmos_lvt nfin=2
Cw_m m vss {wire}
.ends unit
.subckt pair a b c vdd vss params: wire=0.15f
Xu1 a b vdd vss unit wire={wire}
Xu2 a c vdd vss unit wire={wire}
Np a a vdd vdd pmos_lvt nfin=4
.ends pair
.subckt top in out vdd vss params: wire=0.15f
Xp1 in out n1 vdd vss pair wire={wire}
Xp2 out in n1 vdd vss pair
Nt out in vss vss nmos_lvt nfin=1
Rload out vdd {1k*rscale}
Cw_n1 n1 vss {wire}
.ends top
.subckt other a vdd vss
No a a vss vss nmos_lvt nfin=1
.ends other
