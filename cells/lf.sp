* lf: second-order passive loop filter with preset switches to vpre.
* fc = 11 MHz with the zero at fc/4 and the pole at 4 fc, for Icp = 60 uA, N = 24 and about 14 GHz/V near 6 GHz.
* fc is 11 MHz rather than 10 because at 10 MHz the preset's tail at the slow corner left the 5.0 GHz lock
* 22 ppm off at 480 ns (11 ppm at 11 MHz).
* pre high ties vctrl and the R1-C1 node to vpre.
.subckt lf vctrl pre vpre vss params: wire=0.15f

* filter
* zero resistor, R1 = b / (wc C1) with b = 4
R1 vctrl n1 {2.1k*rscale}
* zero at 2.8 MHz (fc/4)
C1 n1 vss {27p*cscale}
* C1 / (b^2 - 1), pole near 4 fc
C2 vctrl vss {1.8p*cscale}
Cw_n1 n1 vss {wire}

* preset switches
* about 840 ohm at slow with the channel at vdd/2, enough to move C2 and help C1 through R1
Nsa vctrl pre vpre vss nmos_slvt nfin=16
* 48 fins because C1's current lifts the channel 90 to 120 mV above vdd/2 (about 2 k at 0.665 V and -40 C).
* Off, the two switches leak 1.9 nA at most.
Nsb n1 pre vpre vss nmos_slvt nfin=48
.ends lf
