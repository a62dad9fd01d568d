* lf: second-order passive loop filter with preset switches to vpre.
* R1 in series with C1 from vctrl to vss, C2 shunt. Sized by tilehop/loopfilter.py for fc = 11 MHz with the zero at
* fc/4 and the pole at 4 fc, at Icp = 60 uA, N = 24 and the ring's measured gain near 6 GHz at typ (about 14 GHz/V,
* ring bench, band 13 around vctrl = 0.34 V): R1 = 2.1 kohm, C1 = 27 pF, C2 = 1.8 pF. 11 MHz rather than 10 (the
* plan's 7 to 14 MHz over corners and channels): the slow corner's tail from the preset, with the zero's time
* constant R1 C1 times 1.32 there, left the model's lock at 5.0 GHz 22 ppm off at 480 ns against 20 (10 MHz), 11 ppm
* with this filter (the model at each corner's parameters, by hand, 2026-12-22; doc/failures.md).
* pre high: vctrl and the R1-C1 node are both tied to vpre (the integrating capacitor is preset).
.subckt lf vctrl pre vpre vss params: wire=0.15f
* loop filter zero resistor: R1 = b / (wc C1) with b = 4 (Icp R1 about 0.13 V at 60 uA)
R1 vctrl n1 {2.1k*rscale}
* integrating capacitor, zero at 1/(2 pi R1 C1) = 2.8 MHz (fc/4)
C1 n1 vss {27p*cscale}
* shunt capacitor, C1/(b^2 - 1): pole at about 4 fc
C2 vctrl vss {1.8p*cscale}
Cw_n1 n1 vss {wire}
* preset switch on vctrl: slvt 16 fins, about 840 ohm at the slow corner with gate at vdd and channel at vdd/2 (own sweep: 13.4 k a fin); it only has to move C2 (1.8 pF) and help C1 through R1
Nsa vctrl pre vpre vss nmos_slvt nfin=16
* preset switch on the C1 node: slvt 48 fins; its channel sits at vpre, which C1's current lifts 90 to 120 mV above
* vdd/2, so it is about 2 k at 0.665 V and -40 C: C1 (33 pF then) came within 6.7 mV of vpre in 100 ns at slow and
* 11.2 mV at slow and cold (bench lf, the corner crossings' record); the start-up holds pre for at least 1.09 us, and
* preset_hold meets its 5 mV at every corner and crossing; off, gate at 0 V, it and Nsa leak 1.9 nA at most (slow,
* vctrl at 0.2 V)
Nsb n1 pre vpre vss nmos_slvt nfin=48
.ends lf
