* ring: three-stage current-fed ring oscillator of tilehop with a 4-bit band capacitor bank. The stages sit between
* vss and a rail vr fed by a cascoded pmos copy of the summing node vbp. Every current into vbp is referred to vss,
* so only that copy's output resistance ties the frequency to vdd. Each self-cascode is a source-side device under
* a drain-side slvt device of four or eight times its fins, so a copy barely moves with its drain voltage.
* ir, a twelfth of the ring's current less the DAC's, is the DAC's reference, so a hop's step is a fixed
* fraction of that current at any corner, temperature or seed.
.subckt ring vctrl idac ir ib b0 b1 b2 b3 osc vdd vss params: wire=0.15f

* ib diode, two units
* 10 uA a unit puts 80 mV on the resistor beside 45 mV of Id/gm, so a unit spreads about 12 %.
* slvt keeps ib near 0.33 V, under the bias cell's output headroom at 0.665 V
NIB0s ib0m ib ib0r vss nmos_slvt nfin=2
RIB0 ib0r vss {8000*rscale}
NIB0d ib ib ib0m vss nmos_slvt nfin=16
NIB1s ib1m ib ib1r vss nmos_slvt nfin=2
RIB1 ib1r vss {8000*rscale}
NIB1d ib ib ib1m vss nmos_slvt nfin=16

* gate filter
* a pole near 0.8 MHz takes the bias cell's noise out of the jitter band, and a small R on a large C keeps the
* resistor's own noise low
Rf ib ibf {20000*rscale}
Cf ibf vss {10000f*cscale}

* fixed current, twelve units
* each equal to an ib diode unit, 120 uA into vbp (about 9 % sigma for 12 to 2), which sets the band's bottom.
* The drain sits at vbp and follows vdd, so the self-cascode keeps the current.
NFX0s fx0m ibf fx0r vss nmos_slvt nfin=2
RFX0 fx0r vss {8000*rscale}
NFX0d vbp ibf fx0m vss nmos_slvt nfin=16
NFX1s fx1m ibf fx1r vss nmos_slvt nfin=2
RFX1 fx1r vss {8000*rscale}
NFX1d vbp ibf fx1m vss nmos_slvt nfin=16
NFX2s fx2m ibf fx2r vss nmos_slvt nfin=2
RFX2 fx2r vss {8000*rscale}
NFX2d vbp ibf fx2m vss nmos_slvt nfin=16
NFX3s fx3m ibf fx3r vss nmos_slvt nfin=2
RFX3 fx3r vss {8000*rscale}
NFX3d vbp ibf fx3m vss nmos_slvt nfin=16
NFX4s fx4m ibf fx4r vss nmos_slvt nfin=2
RFX4 fx4r vss {8000*rscale}
NFX4d vbp ibf fx4m vss nmos_slvt nfin=16
NFX5s fx5m ibf fx5r vss nmos_slvt nfin=2
RFX5 fx5r vss {8000*rscale}
NFX5d vbp ibf fx5m vss nmos_slvt nfin=16
NFX6s fx6m ibf fx6r vss nmos_slvt nfin=2
RFX6 fx6r vss {8000*rscale}
NFX6d vbp ibf fx6m vss nmos_slvt nfin=16
NFX7s fx7m ibf fx7r vss nmos_slvt nfin=2
RFX7 fx7r vss {8000*rscale}
NFX7d vbp ibf fx7m vss nmos_slvt nfin=16
NFX8s fx8m ibf fx8r vss nmos_slvt nfin=2
RFX8 fx8r vss {8000*rscale}
NFX8d vbp ibf fx8m vss nmos_slvt nfin=16
NFX9s fx9m ibf fx9r vss nmos_slvt nfin=2
RFX9 fx9r vss {8000*rscale}
NFX9d vbp ibf fx9m vss nmos_slvt nfin=16
NFX10s fx10m ibf fx10r vss nmos_slvt nfin=2
RFX10 fx10r vss {8000*rscale}
NFX10d vbp ibf fx10m vss nmos_slvt nfin=16
NFX11s fx11m ibf fx11r vss nmos_slvt nfin=2
RFX11 fx11r vss {8000*rscale}
NFX11d vbp ibf fx11m vss nmos_slvt nfin=16

* v2i, twelve units
* 5 fins over 8.4 k each, twelve separate units so that the copy into ir is a ratio of units. Rv sets most of the
* slope (Kvco/f about 2.2 to 2.5 /V at typ), 0 to 400 uA over the window.
NV0 vbp vctrl sv0 vss nmos_slvt nfin=5
Rv0 sv0 vss {8400*rscale}
NV1 vbp vctrl sv1 vss nmos_slvt nfin=5
Rv1 sv1 vss {8400*rscale}
NV2 vbp vctrl sv2 vss nmos_slvt nfin=5
Rv2 sv2 vss {8400*rscale}
NV3 vbp vctrl sv3 vss nmos_slvt nfin=5
Rv3 sv3 vss {8400*rscale}
NV4 vbp vctrl sv4 vss nmos_slvt nfin=5
Rv4 sv4 vss {8400*rscale}
NV5 vbp vctrl sv5 vss nmos_slvt nfin=5
Rv5 sv5 vss {8400*rscale}
NV6 vbp vctrl sv6 vss nmos_slvt nfin=5
Rv6 sv6 vss {8400*rscale}
NV7 vbp vctrl sv7 vss nmos_slvt nfin=5
Rv7 sv7 vss {8400*rscale}
NV8 vbp vctrl sv8 vss nmos_slvt nfin=5
Rv8 sv8 vss {8400*rscale}
NV9 vbp vctrl sv9 vss nmos_slvt nfin=5
Rv9 sv9 vss {8400*rscale}
NV10 vbp vctrl sv10 vss nmos_slvt nfin=5
Rv10 sv10 vss {8400*rscale}
NV11 vbp vctrl sv11 vss nmos_slvt nfin=5
Rv11 sv11 vss {8400*rscale}

* ir copy, one v2i and one fixed unit
* never a copy of vbp, which carries the DAC's current as well
* its drain sits at the DAC's reference diode, about 0.36 V, near vbp
NVC ir vctrl svc vss nmos_slvt nfin=5
RVC svc vss {8400*rscale}
NFCs fcm ibf fcr vss nmos_slvt nfin=2
RFC fcr vss {8000*rscale}
NFCd ir ibf fcm vss nmos_slvt nfin=16

* dac input, diode of eight units and copy of four into vbp
* 3.3 k gives about 40 mV at the code-2 step beside 40 mV of Id/gm, so the copy's ratio spreads about 11 %
* rather than 24 %. slvt pays for the drop, keeping vdd - v(idac) above 0.3 V at 0.665 V for code 3 up to trim 40
* at slow and both temperature ends (0.295 V at trim 63, -40 C and the window's top).
NSU0s su0m idac su0r vss nmos_slvt nfin=12
RSU0 su0r vss {3300*rscale}
NSU0d idac idac su0m vss nmos_slvt nfin=48
NSU1s su1m idac su1r vss nmos_slvt nfin=12
RSU1 su1r vss {3300*rscale}
NSU1d idac idac su1m vss nmos_slvt nfin=48
NSU2s su2m idac su2r vss nmos_slvt nfin=12
RSU2 su2r vss {3300*rscale}
NSU2d idac idac su2m vss nmos_slvt nfin=48
NSU3s su3m idac su3r vss nmos_slvt nfin=12
RSU3 su3r vss {3300*rscale}
NSU3d idac idac su3m vss nmos_slvt nfin=48
NSU4s su4m idac su4r vss nmos_slvt nfin=12
RSU4 su4r vss {3300*rscale}
NSU4d idac idac su4m vss nmos_slvt nfin=48
NSU5s su5m idac su5r vss nmos_slvt nfin=12
RSU5 su5r vss {3300*rscale}
NSU5d idac idac su5m vss nmos_slvt nfin=48
NSU6s su6m idac su6r vss nmos_slvt nfin=12
RSU6 su6r vss {3300*rscale}
NSU6d idac idac su6m vss nmos_slvt nfin=48
NSU7s su7m idac su7r vss nmos_slvt nfin=12
RSU7 su7r vss {3300*rscale}
NSU7d idac idac su7m vss nmos_slvt nfin=48
NDC0s dc0m idac dc0r vss nmos_slvt nfin=12
RDC0 dc0r vss {3300*rscale}
NDC0d vbp idac dc0m vss nmos_slvt nfin=48
NDC1s dc1m idac dc1r vss nmos_slvt nfin=12
RDC1 dc1r vss {3300*rscale}
NDC1d vbp idac dc1m vss nmos_slvt nfin=48
NDC2s dc2m idac dc2r vss nmos_slvt nfin=12
RDC2 dc2r vss {3300*rscale}
NDC2d vbp idac dc2m vss nmos_slvt nfin=48
NDC3s dc3m idac dc3r vss nmos_slvt nfin=12
RDC3 dc3r vss {3300*rscale}
NDC3d vbp idac dc3m vss nmos_slvt nfin=48

* summing node vbp
* 2.5 uA a fin at 400 uA, vbp = vdd - 0.31 V
NPBs pbm vbp vdd vdd pmos_lvt nfin=160
NPBd vbp vbp pbm vdd pmos_slvt nfin=640

* rail source
* 20 times the vbp diode, about 6.5 mA at 6 GHz and typ
NRSs rsm vbp vdd vdd pmos_lvt nfin=3200
* the cascode's Rout x I above 2 V holds the supply gain to about 1 GHz/V at 6 GHz. At the band's low end with
* the DAC at its top it is left less than 0.2 V and the gain rises.
NRSd vr vbp rsm vdd pmos_slvt nfin=12800
* holds vr within a cycle, a pole near 3 GHz with the ring's own 50 ohm, well inside the DAC's 0.3 ns step
Cvr vr vss {1000f*cscale}

* band bit inverters, a bit of 0 puts its capacitors in
NBIP0 bb0 b0 vdd vdd pmos_lvt nfin=2
NBIN0 bb0 b0 vss vss nmos_lvt nfin=2
NBIP1 bb1 b1 vdd vdd pmos_lvt nfin=2
NBIN1 bb1 b1 vss vss nmos_lvt nfin=2
NBIP2 bb2 b2 vdd vdd pmos_lvt nfin=2
NBIN2 bb2 b2 vss vss nmos_lvt nfin=2
NBIP3 bb3 b3 vdd vdd pmos_lvt nfin=2
NBIN3 bb3 b3 vss vss nmos_lvt nfin=2

* stage 1
* slvt stages hold the rail low (0.33 to 0.45 V), which leaves the rail source's cascode in saturation at
* 0.665 V and 125 C. lvt stages sat 50 mV higher and gave 3.1 GHz/V of supply gain at slow.
NPI1 n1 n3 vr vdd pmos_slvt nfin=1440
NNI1 n1 n3 vss vss nmos_slvt nfin=960
* with the band bank, 6 GHz falls near the middle band at every corner
Cfix1 n1 vss {460f*cscale}
* Cu is 100 fF rather than 85, so that band 0 at the window's bottom stays under 3.0 GHz at ff, 125 C and
* 0.665 V (2.83 GHz, against 3.16 at 85 fF)
Cb10 n1 cb10 {100f*cscale}
* 80 fins a Cu, the same R*C (about 10 ps) at every weight
NSW10 cb10 bb0 vss vss nmos_lvt nfin=80
Cb11 n1 cb11 {200f*cscale}
NSW11 cb11 bb1 vss vss nmos_lvt nfin=160
Cb12 n1 cb12 {400f*cscale}
NSW12 cb12 bb2 vss vss nmos_lvt nfin=320
Cb13 n1 cb13 {800f*cscale}
NSW13 cb13 bb3 vss vss nmos_lvt nfin=640
* restoring inverter, one on every stage for equal load. 2 rvt against 12 slvt fins puts its threshold
* (about 0.2 V) inside the stage's swing at every corner and band, where 3 lvt against 12 lvt did not switch
* with the rail at 0.29 V.
NR1P1 r1 n1 vdd vdd pmos_rvt nfin=2
NR1N1 r1 n1 vss vss nmos_slvt nfin=12

* stage 2, equal to stage 1
NPI2 n2 n1 vr vdd pmos_slvt nfin=1440
NNI2 n2 n1 vss vss nmos_slvt nfin=960
Cfix2 n2 vss {460f*cscale}
Cb20 n2 cb20 {100f*cscale}
NSW20 cb20 bb0 vss vss nmos_lvt nfin=80
Cb21 n2 cb21 {200f*cscale}
NSW21 cb21 bb1 vss vss nmos_lvt nfin=160
Cb22 n2 cb22 {400f*cscale}
NSW22 cb22 bb2 vss vss nmos_lvt nfin=320
Cb23 n2 cb23 {800f*cscale}
NSW23 cb23 bb3 vss vss nmos_lvt nfin=640
NR1P2 r2 n2 vdd vdd pmos_rvt nfin=2
NR1N2 r2 n2 vss vss nmos_slvt nfin=12

* stage 3, equal to stage 1
NPI3 n3 n2 vr vdd pmos_slvt nfin=1440
NNI3 n3 n2 vss vss nmos_slvt nfin=960
Cfix3 n3 vss {460f*cscale}
Cb30 n3 cb30 {100f*cscale}
NSW30 cb30 bb0 vss vss nmos_lvt nfin=80
Cb31 n3 cb31 {200f*cscale}
NSW31 cb31 bb1 vss vss nmos_lvt nfin=160
Cb32 n3 cb32 {400f*cscale}
NSW32 cb32 bb2 vss vss nmos_lvt nfin=320
Cb33 n3 cb33 {800f*cscale}
NSW33 cb33 bb3 vss vss nmos_lvt nfin=640
NR1P3 r3 n3 vdd vdd pmos_rvt nfin=2
NR1N3 r3 n3 vss vss nmos_slvt nfin=12

* output inverter
* about fan-out 1 into the presc and obuf inputs
NOP osc r3 vdd vdd pmos_lvt nfin=12
NON osc r3 vss vss nmos_lvt nfin=8

* wire estimate
Cw_ib0m ib0m vss {wire}
Cw_ib1m ib1m vss {wire}
Cw_ib0r ib0r vss {wire}
Cw_ib1r ib1r vss {wire}
Cw_ibf ibf vss {wire}
Cw_fx0m fx0m vss {wire}
Cw_fx1m fx1m vss {wire}
Cw_fx2m fx2m vss {wire}
Cw_fx3m fx3m vss {wire}
Cw_fx4m fx4m vss {wire}
Cw_fx5m fx5m vss {wire}
Cw_fx6m fx6m vss {wire}
Cw_fx7m fx7m vss {wire}
Cw_fx8m fx8m vss {wire}
Cw_fx9m fx9m vss {wire}
Cw_fx10m fx10m vss {wire}
Cw_fx11m fx11m vss {wire}
Cw_fx0r fx0r vss {wire}
Cw_fx1r fx1r vss {wire}
Cw_fx2r fx2r vss {wire}
Cw_fx3r fx3r vss {wire}
Cw_fx4r fx4r vss {wire}
Cw_fx5r fx5r vss {wire}
Cw_fx6r fx6r vss {wire}
Cw_fx7r fx7r vss {wire}
Cw_fx8r fx8r vss {wire}
Cw_fx9r fx9r vss {wire}
Cw_fx10r fx10r vss {wire}
Cw_fx11r fx11r vss {wire}
Cw_sv0 sv0 vss {wire}
Cw_sv1 sv1 vss {wire}
Cw_sv2 sv2 vss {wire}
Cw_sv3 sv3 vss {wire}
Cw_sv4 sv4 vss {wire}
Cw_sv5 sv5 vss {wire}
Cw_sv6 sv6 vss {wire}
Cw_sv7 sv7 vss {wire}
Cw_sv8 sv8 vss {wire}
Cw_sv9 sv9 vss {wire}
Cw_sv10 sv10 vss {wire}
Cw_sv11 sv11 vss {wire}
Cw_svc svc vss {wire}
Cw_fcm fcm vss {wire}
Cw_fcr fcr vss {wire}
Cw_ir ir vss {wire}
Cw_su0r su0r vss {wire}
Cw_su1r su1r vss {wire}
Cw_su2r su2r vss {wire}
Cw_su3r su3r vss {wire}
Cw_su4r su4r vss {wire}
Cw_su5r su5r vss {wire}
Cw_su6r su6r vss {wire}
Cw_su7r su7r vss {wire}
Cw_dc0r dc0r vss {wire}
Cw_dc1r dc1r vss {wire}
Cw_dc2r dc2r vss {wire}
Cw_dc3r dc3r vss {wire}
Cw_su0m su0m vss {wire}
Cw_su1m su1m vss {wire}
Cw_su2m su2m vss {wire}
Cw_su3m su3m vss {wire}
Cw_su4m su4m vss {wire}
Cw_su5m su5m vss {wire}
Cw_su6m su6m vss {wire}
Cw_su7m su7m vss {wire}
Cw_dc0m dc0m vss {wire}
Cw_dc1m dc1m vss {wire}
Cw_dc2m dc2m vss {wire}
Cw_dc3m dc3m vss {wire}
Cw_pbm pbm vss {wire}
Cw_vbp vbp vss {wire}
Cw_rsm rsm vss {wire}
Cw_vr vr vss {wire}
Cw_bb0 bb0 vss {wire}
Cw_bb1 bb1 vss {wire}
Cw_bb2 bb2 vss {wire}
Cw_bb3 bb3 vss {wire}
Cw_n1 n1 vss {wire}
Cw_cb10 cb10 vss {wire}
Cw_cb11 cb11 vss {wire}
Cw_cb12 cb12 vss {wire}
Cw_cb13 cb13 vss {wire}
Cw_r1 r1 vss {wire}
Cw_n2 n2 vss {wire}
Cw_cb20 cb20 vss {wire}
Cw_cb21 cb21 vss {wire}
Cw_cb22 cb22 vss {wire}
Cw_cb23 cb23 vss {wire}
Cw_r2 r2 vss {wire}
Cw_n3 n3 vss {wire}
Cw_cb30 cb30 vss {wire}
Cw_cb31 cb31 vss {wire}
Cw_cb32 cb32 vss {wire}
Cw_cb33 cb33 vss {wire}
Cw_r3 r3 vss {wire}
.ends ring
