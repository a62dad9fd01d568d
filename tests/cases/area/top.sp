* Test input of tests/test_area.py: the top of the tiny netlist, 10 + 6 = 16 fins, 10 pF to vss (MOS), 2 pF floating
* (metal-oxide-metal), 50 kohm.
.subckt areatest_top a y vdd vss
+ params: wire=0.15f
Xb a m vdd vss areatest_buf wire={wire}
Xi m y vdd vss areatest_inv2 wire={wire} nn=4
C1 m vss {10p*cscale}
Cw_m m vss {wire}
.ends areatest_top
