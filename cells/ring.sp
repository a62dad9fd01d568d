* ring: three-stage current-fed ring oscillator of tilehop with a 4-bit band capacitor bank. The stages sit between
* vss and a virtual rail vr fed by a cascoded PMOS copy of the summing current, so nothing in the ring's frequency
* path is referred to vdd except through that copy's output resistance: the V2I is twelve degenerated NMOS units
* (referred to vss, no reference voltage), the fixed current twelve units on ib's diode of two, and the DAC's current
* enters through an NMOS diode of eight units at idac, four of which copy half of it into the summing node vbp. vbp is
* a PMOS diode to vdd whose source-gate voltage the NMOS currents set, and the rail source copies it twenty times.
* ir: one V2I unit and one fixed-current unit, a twelfth of the ring's own current less the DAC's (I_r), sunk from
* the DAC's reference: the DAC multiplies it, so a hop's step is a fixed fraction of I_r at any corner, temperature
* or seed (doc/blocks.md, the multiplying DAC).
* Sizes cite doc/tables.md (ASAP7 typ) and the operating point at vctrl = 0.35 V, band 12, typ (about 6 GHz with the
* first band bank, 5.8 GHz with this one); fins are per device. Self-cascode unit: a source-side device and a
* drain-side slvt device of four or eight times its fins on one gate (as the bias cell's units), so a copy's current
* barely moves with its drain voltage.
.subckt ring vctrl idac ir ib b0 b1 b2 b3 osc vdd vss params: wire=0.15f
*
* ---- ib: 20 uA from the bias cell into a diode of two units, filtered; the gate of the fixed current and its copy
* A unit (ib diode, fixed current, the copy into ir): a source-side slvt device of 2 fins over an 8 k resistor and a
* drain-side slvt device of 16 fins on one gate (self-cascode: the wider device holds the narrow one's drain near its
* source, so a unit's current barely moves with its drain voltage). 10 uA a unit at typ: 80 mV on the resistor beside
* the device's own Id/gm of about 45 mV, so a unit spreads about 15 mV / 0.125 V = 12 % under the specification's
* 15 mV, and a ratio of n to m units by 12 % x sqrt(1/n + 1/m). Separate instances, never one wide device.
* ib diode unit 1 of 2, source side: 2 fins slvt at 10 uA; slvt keeps ib near 0.33 V, under the bias cell's output headroom at 0.665 V
NIB0s ib0m ib ib0r vss nmos_slvt nfin=2
* ib diode unit 1, source resistor: 80 mV at 10 uA (the unit's degeneration)
RIB0 ib0r vss {8000*rscale}
* ib diode unit 1, drain side: 16 fins slvt (self-cascode)
NIB0d ib ib ib0m vss nmos_slvt nfin=16
* ib diode unit 2 of 2, source side: equal to unit 1
NIB1s ib1m ib ib1r vss nmos_slvt nfin=2
* ib diode unit 2, source resistor: 80 mV at 10 uA (the unit's degeneration)
RIB1 ib1r vss {8000*rscale}
* ib diode unit 2, drain side: 16 fins slvt (self-cascode)
NIB1d ib ib ib1m vss nmos_slvt nfin=16
* gate filter, 20 kohm on 10 pF to vss (the devices sit on vss): a pole near 0.8 MHz takes the bias cell's noise
* out of the jitter band; small R on a large C for the resistor's own noise (rj estimate of the first ring)
Rf ib ibf {20000*rscale}
* filter capacitor, 10 pF to vss
Cf ibf vss {10000f*cscale}
*
* ---- fixed current: twelve units on ibf, 120 uA sunk from vbp (six times ib); sets the band's bottom (vctrl 0.2 V)
* fixed current unit 1 of 12, source side: equal to an ib diode unit (ratio 12 : 2 to the diode, about 9 % sigma)
NFX0s fx0m ibf fx0r vss nmos_slvt nfin=2
* fixed current unit 1, source resistor
RFX0 fx0r vss {8000*rscale}
* fixed current unit 1, drain side: its drain at vbp follows vdd, the self-cascode keeps the current
NFX0d vbp ibf fx0m vss nmos_slvt nfin=16
* fixed current unit 2 of 12, source side: equal to unit 1
NFX1s fx1m ibf fx1r vss nmos_slvt nfin=2
* fixed current unit 2, source resistor
RFX1 fx1r vss {8000*rscale}
* fixed current unit 2, drain side: its drain at vbp follows vdd, the self-cascode keeps the current
NFX1d vbp ibf fx1m vss nmos_slvt nfin=16
* fixed current unit 3 of 12, source side: equal to unit 1
NFX2s fx2m ibf fx2r vss nmos_slvt nfin=2
* fixed current unit 3, source resistor
RFX2 fx2r vss {8000*rscale}
* fixed current unit 3, drain side: its drain at vbp follows vdd, the self-cascode keeps the current
NFX2d vbp ibf fx2m vss nmos_slvt nfin=16
* fixed current unit 4 of 12, source side: equal to unit 1
NFX3s fx3m ibf fx3r vss nmos_slvt nfin=2
* fixed current unit 4, source resistor
RFX3 fx3r vss {8000*rscale}
* fixed current unit 4, drain side: its drain at vbp follows vdd, the self-cascode keeps the current
NFX3d vbp ibf fx3m vss nmos_slvt nfin=16
* fixed current unit 5 of 12, source side: equal to unit 1
NFX4s fx4m ibf fx4r vss nmos_slvt nfin=2
* fixed current unit 5, source resistor
RFX4 fx4r vss {8000*rscale}
* fixed current unit 5, drain side: its drain at vbp follows vdd, the self-cascode keeps the current
NFX4d vbp ibf fx4m vss nmos_slvt nfin=16
* fixed current unit 6 of 12, source side: equal to unit 1
NFX5s fx5m ibf fx5r vss nmos_slvt nfin=2
* fixed current unit 6, source resistor
RFX5 fx5r vss {8000*rscale}
* fixed current unit 6, drain side: its drain at vbp follows vdd, the self-cascode keeps the current
NFX5d vbp ibf fx5m vss nmos_slvt nfin=16
* fixed current unit 7 of 12, source side: equal to unit 1
NFX6s fx6m ibf fx6r vss nmos_slvt nfin=2
* fixed current unit 7, source resistor
RFX6 fx6r vss {8000*rscale}
* fixed current unit 7, drain side: its drain at vbp follows vdd, the self-cascode keeps the current
NFX6d vbp ibf fx6m vss nmos_slvt nfin=16
* fixed current unit 8 of 12, source side: equal to unit 1
NFX7s fx7m ibf fx7r vss nmos_slvt nfin=2
* fixed current unit 8, source resistor
RFX7 fx7r vss {8000*rscale}
* fixed current unit 8, drain side: its drain at vbp follows vdd, the self-cascode keeps the current
NFX7d vbp ibf fx7m vss nmos_slvt nfin=16
* fixed current unit 9 of 12, source side: equal to unit 1
NFX8s fx8m ibf fx8r vss nmos_slvt nfin=2
* fixed current unit 9, source resistor
RFX8 fx8r vss {8000*rscale}
* fixed current unit 9, drain side: its drain at vbp follows vdd, the self-cascode keeps the current
NFX8d vbp ibf fx8m vss nmos_slvt nfin=16
* fixed current unit 10 of 12, source side: equal to unit 1
NFX9s fx9m ibf fx9r vss nmos_slvt nfin=2
* fixed current unit 10, source resistor
RFX9 fx9r vss {8000*rscale}
* fixed current unit 10, drain side: its drain at vbp follows vdd, the self-cascode keeps the current
NFX9d vbp ibf fx9m vss nmos_slvt nfin=16
* fixed current unit 11 of 12, source side: equal to unit 1
NFX10s fx10m ibf fx10r vss nmos_slvt nfin=2
* fixed current unit 11, source resistor
RFX10 fx10r vss {8000*rscale}
* fixed current unit 11, drain side: its drain at vbp follows vdd, the self-cascode keeps the current
NFX10d vbp ibf fx10m vss nmos_slvt nfin=16
* fixed current unit 12 of 12, source side: equal to unit 1
NFX11s fx11m ibf fx11r vss nmos_slvt nfin=2
* fixed current unit 12, source resistor
RFX11 fx11r vss {8000*rscale}
* fixed current unit 12, drain side: its drain at vbp follows vdd, the self-cascode keeps the current
NFX11d vbp ibf fx11m vss nmos_slvt nfin=16
*
* ---- V2I: twelve NMOS units degenerated by Rv, referred to vss: I = (vctrl - Vgs) / Rv, about 0 to 400 uA over the
* window. Unit: slvt, 5 fins over 8.4 k (twelve in parallel: 60 fins over 700 ohm, gm/Id about 20 at the window
* centre, so Rv sets most of the slope: Kvco/f about 2.2 to 2.5 /V at typ). Twelve separate units so that the copy
* into ir (one unit) is a ratio of units (about 10 % sigma at the window centre, less above it)
* V2I unit 1 of 12: 5 fins slvt, 10 uA at the window centre, typ
NV0 vbp vctrl sv0 vss nmos_slvt nfin=5
* V2I unit 1, degeneration 8.4 k (twelve times the single device's 700 ohm)
Rv0 sv0 vss {8400*rscale}
* V2I unit 2 of 12
NV1 vbp vctrl sv1 vss nmos_slvt nfin=5
* V2I unit 2, degeneration 8.4 k
Rv1 sv1 vss {8400*rscale}
* V2I unit 3 of 12
NV2 vbp vctrl sv2 vss nmos_slvt nfin=5
* V2I unit 3, degeneration 8.4 k
Rv2 sv2 vss {8400*rscale}
* V2I unit 4 of 12
NV3 vbp vctrl sv3 vss nmos_slvt nfin=5
* V2I unit 4, degeneration 8.4 k
Rv3 sv3 vss {8400*rscale}
* V2I unit 5 of 12
NV4 vbp vctrl sv4 vss nmos_slvt nfin=5
* V2I unit 5, degeneration 8.4 k
Rv4 sv4 vss {8400*rscale}
* V2I unit 6 of 12
NV5 vbp vctrl sv5 vss nmos_slvt nfin=5
* V2I unit 6, degeneration 8.4 k
Rv5 sv5 vss {8400*rscale}
* V2I unit 7 of 12
NV6 vbp vctrl sv6 vss nmos_slvt nfin=5
* V2I unit 7, degeneration 8.4 k
Rv6 sv6 vss {8400*rscale}
* V2I unit 8 of 12
NV7 vbp vctrl sv7 vss nmos_slvt nfin=5
* V2I unit 8, degeneration 8.4 k
Rv7 sv7 vss {8400*rscale}
* V2I unit 9 of 12
NV8 vbp vctrl sv8 vss nmos_slvt nfin=5
* V2I unit 9, degeneration 8.4 k
Rv8 sv8 vss {8400*rscale}
* V2I unit 10 of 12
NV9 vbp vctrl sv9 vss nmos_slvt nfin=5
* V2I unit 10, degeneration 8.4 k
Rv9 sv9 vss {8400*rscale}
* V2I unit 11 of 12
NV10 vbp vctrl sv10 vss nmos_slvt nfin=5
* V2I unit 11, degeneration 8.4 k
Rv10 sv10 vss {8400*rscale}
* V2I unit 12 of 12
NV11 vbp vctrl sv11 vss nmos_slvt nfin=5
* V2I unit 12, degeneration 8.4 k
Rv11 sv11 vss {8400*rscale}
*
* ---- ir: the ring's own current less the DAC's (I_r = V2I + fixed), one twelfth of it, sunk from the DAC's
* reference diode: the multiplying DAC's reference, so that its step is a fixed fraction of I_r (doc/blocks.md).
* Never a copy of vbp, which carries the DAC's own current as well.
* copy of one V2I unit: equal to a V2I unit, its drain at the DAC's reference diode (about 0.36 V, near vbp's)
NVC ir vctrl svc vss nmos_slvt nfin=5
* copy's degeneration, equal to a V2I unit's
RVC svc vss {8400*rscale}
* copy of one fixed-current unit, source side: equal to a fixed unit
NFCs fcm ibf fcr vss nmos_slvt nfin=2
* copy of one fixed-current unit, source resistor
RFC fcr vss {8000*rscale}
* copy of one fixed-current unit, drain side
NFCd ir ibf fcm vss nmos_slvt nfin=16
*
* ---- DAC input: the DAC sources into idac; an NMOS diode of eight units there, and a copy of four units into vbp
* A unit is a self-cascode with its own 3.3 k source resistor: about 40 mV on it at the code-2 step (typ) beside
* the device's Id/gm of about 40 mV, so the copy's ratio to the diode spreads about 11 % rather than 24 %. slvt
* on the source side pays for the drop: vdd - v(idac) stays above 0.3 V at 0.665 V for code 3 up to trim 40 over
* the window at slow and both temperature ends (0.295 V at trim 63, -40 C and the window's top)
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
*
* ---- summing node vbp: PMOS self-cascode diode; the rail source copies it 20 times into vr
* vbp diode, source side: 160 fins lvt, 2.5 uA a fin at 400 uA (tables: pmos_lvt gm/Id about 15); vbp = vdd - 0.31
NPBs pbm vbp vdd vdd pmos_lvt nfin=160
* vbp diode, drain side: 640 fins slvt
NPBd vbp vbp pbm vdd pmos_slvt nfin=640
* rail source, source side: 20 x 160 fins lvt (about 6.5 mA at 6 GHz, typ); its drain sits about 0.13 V below vdd
NRSs rsm vbp vdd vdd pmos_lvt nfin=3200
* rail source, drain side: 20 x 640 fins slvt, the cascode of the self-cascode: Rout x I above 2 V, so the ring's
* frequency moves about 1 GHz/V or less with vdd at 6 GHz (supply split, every corner, doc/supply.md); at the band's
* low end with the DAC at its top the rail leaves the cascode less than 0.2 V and the gain rises (signoff/pending)
NRSd vr vbp rsm vdd pmos_slvt nfin=12800
* rail capacitor, 1 pF to vss: holds vr within a cycle (the stages take their current in bursts); with the ring's
* own resistance (vr / I, about 50 ohm) a pole near 3 GHz, well inside the DAC's 0.3 ns step
Cvr vr vss {1000f*cscale}
*
* ---- band bit inverters: switch gates are the inverted bits (bit 0 -> capacitor in)
* band bit b0 inverter: static, 2 fins drive the switch gates of all three stages in well under 1 ns
NBIP0 bb0 b0 vdd vdd pmos_lvt nfin=2
* band bit b0 inverter, NMOS half
NBIN0 bb0 b0 vss vss nmos_lvt nfin=2
* band bit b1 inverter: static, 2 fins drive the switch gates of all three stages in well under 1 ns
NBIP1 bb1 b1 vdd vdd pmos_lvt nfin=2
* band bit b1 inverter, NMOS half
NBIN1 bb1 b1 vss vss nmos_lvt nfin=2
* band bit b2 inverter: static, 2 fins drive the switch gates of all three stages in well under 1 ns
NBIP2 bb2 b2 vdd vdd pmos_lvt nfin=2
* band bit b2 inverter, NMOS half
NBIN2 bb2 b2 vss vss nmos_lvt nfin=2
* band bit b3 inverter: static, 2 fins drive the switch gates of all three stages in well under 1 ns
NBIP3 bb3 b3 vdd vdd pmos_lvt nfin=2
* band bit b3 inverter, NMOS half
NBIN3 bb3 b3 vss vss nmos_lvt nfin=2
*
* ---- ring: three stages between vr and vss
* stage 1
* inverter PMOS, stage 1: 1440 fins slvt, source at vr: low-threshold stages hold the rail low (0.33 to 0.45 V over
* the window), which leaves the rail source's cascode in saturation at 0.665 V and 125 C (with lvt stages the rail sat
* 50 mV higher and the supply gain at slow was 3.1 GHz/V against 0.25, supply split of 2026-12-21)
NPI1 n1 n3 vr vdd pmos_slvt nfin=1440
* inverter NMOS, stage 1: 960 fins slvt (about 1.5 times the PMOS's strength per fin)
NNI1 n1 n3 vss vss nmos_slvt nfin=960
* fixed capacitance, stage 1: 460 fF; with the devices' and wire's about 7.7 Cu, so band 15 runs about 3.3 times band
* 0 at the window's centre; with the band bank it puts 6 GHz near the middle band at every corner (the prescaler
* divides the fastest band)
* Cu is 100 fF rather than 85 so that band 0 at the window's bottom stays under 3.0 GHz at ff, 125 C and 0.665 V,
* where the V2I still conducts at 0.20 V: 2.83 GHz there on the bias cell's ib, against 3.16 at 85 fF. The top bands
* then step by 11 to 16 % at the window's centre, well inside the bands' overlap of 44 % or more.
Cfix1 n1 vss {460f*cscale}
* band capacitor, stage 1, bit b0: 1 Cu (Cu = 100 fF), in while b0 = 0
Cb10 n1 cb10 {100f*cscale}
* band switch, stage 1, bit b0: 80 fins per Cu, so every weight has the same R*C (roughly 10 ps)
NSW10 cb10 bb0 vss vss nmos_lvt nfin=80
* band capacitor, stage 1, bit b1: 2 Cu (Cu = 100 fF), in while b1 = 0
Cb11 n1 cb11 {200f*cscale}
* band switch, stage 1, bit b1: 80 fins per Cu, so every weight has the same R*C (roughly 10 ps)
NSW11 cb11 bb1 vss vss nmos_lvt nfin=160
* band capacitor, stage 1, bit b2: 4 Cu (Cu = 100 fF), in while b2 = 0
Cb12 n1 cb12 {400f*cscale}
* band switch, stage 1, bit b2: 80 fins per Cu, so every weight has the same R*C (roughly 10 ps)
NSW12 cb12 bb2 vss vss nmos_lvt nfin=320
* band capacitor, stage 1, bit b3: 8 Cu (Cu = 100 fF), in while b3 = 0
Cb13 n1 cb13 {800f*cscale}
* band switch, stage 1, bit b3: 80 fins per Cu, so every weight has the same R*C (roughly 10 ps)
NSW13 cb13 bb3 vss vss nmos_lvt nfin=640
* restoring inverter on stage 1 (one on every stage for equal load), on vdd: 2 fins rvt PMOS against 12 fins slvt
* NMOS, so its threshold (about 0.2 V) lies inside the stage's swing of 0 to vr at every corner and band (the rail
* falls to 0.29 V at fast, band 15, vctrl 0.2 V, where 3 lvt against 12 lvt fins did not switch)
NR1P1 r1 n1 vdd vdd pmos_rvt nfin=2
* restoring inverter on stage 1, NMOS half
NR1N1 r1 n1 vss vss nmos_slvt nfin=12
* stage 2
* inverter PMOS, stage 2: equal to stage 1
NPI2 n2 n1 vr vdd pmos_slvt nfin=1440
* inverter NMOS, stage 2: equal to stage 1
NNI2 n2 n1 vss vss nmos_slvt nfin=960
* fixed capacitance, stage 2: equal to stage 1
Cfix2 n2 vss {460f*cscale}
* band capacitor, stage 2, bit b0: 1 Cu (Cu = 100 fF), in while b0 = 0
Cb20 n2 cb20 {100f*cscale}
* band switch, stage 2, bit b0: 80 fins per Cu, so every weight has the same R*C (roughly 10 ps)
NSW20 cb20 bb0 vss vss nmos_lvt nfin=80
* band capacitor, stage 2, bit b1: 2 Cu (Cu = 100 fF), in while b1 = 0
Cb21 n2 cb21 {200f*cscale}
* band switch, stage 2, bit b1: 80 fins per Cu, so every weight has the same R*C (roughly 10 ps)
NSW21 cb21 bb1 vss vss nmos_lvt nfin=160
* band capacitor, stage 2, bit b2: 4 Cu (Cu = 100 fF), in while b2 = 0
Cb22 n2 cb22 {400f*cscale}
* band switch, stage 2, bit b2: 80 fins per Cu, so every weight has the same R*C (roughly 10 ps)
NSW22 cb22 bb2 vss vss nmos_lvt nfin=320
* band capacitor, stage 2, bit b3: 8 Cu (Cu = 100 fF), in while b3 = 0
Cb23 n2 cb23 {800f*cscale}
* band switch, stage 2, bit b3: 80 fins per Cu, so every weight has the same R*C (roughly 10 ps)
NSW23 cb23 bb3 vss vss nmos_lvt nfin=640
* restoring inverter on stage 2: equal to stage 1
NR1P2 r2 n2 vdd vdd pmos_rvt nfin=2
* restoring inverter on stage 2, NMOS half
NR1N2 r2 n2 vss vss nmos_slvt nfin=12
* stage 3
* inverter PMOS, stage 3: equal to stage 1
NPI3 n3 n2 vr vdd pmos_slvt nfin=1440
* inverter NMOS, stage 3: equal to stage 1
NNI3 n3 n2 vss vss nmos_slvt nfin=960
* fixed capacitance, stage 3: equal to stage 1
Cfix3 n3 vss {460f*cscale}
* band capacitor, stage 3, bit b0: 1 Cu (Cu = 100 fF), in while b0 = 0
Cb30 n3 cb30 {100f*cscale}
* band switch, stage 3, bit b0: 80 fins per Cu, so every weight has the same R*C (roughly 10 ps)
NSW30 cb30 bb0 vss vss nmos_lvt nfin=80
* band capacitor, stage 3, bit b1: 2 Cu (Cu = 100 fF), in while b1 = 0
Cb31 n3 cb31 {200f*cscale}
* band switch, stage 3, bit b1: 80 fins per Cu, so every weight has the same R*C (roughly 10 ps)
NSW31 cb31 bb1 vss vss nmos_lvt nfin=160
* band capacitor, stage 3, bit b2: 4 Cu (Cu = 100 fF), in while b2 = 0
Cb32 n3 cb32 {400f*cscale}
* band switch, stage 3, bit b2: 80 fins per Cu, so every weight has the same R*C (roughly 10 ps)
NSW32 cb32 bb2 vss vss nmos_lvt nfin=320
* band capacitor, stage 3, bit b3: 8 Cu (Cu = 100 fF), in while b3 = 0
Cb33 n3 cb33 {800f*cscale}
* band switch, stage 3, bit b3: 80 fins per Cu, so every weight has the same R*C (roughly 10 ps)
NSW33 cb33 bb3 vss vss nmos_lvt nfin=640
* restoring inverter on stage 3: equal to stage 1
NR1P3 r3 n3 vdd vdd pmos_rvt nfin=2
* restoring inverter on stage 3, NMOS half
NR1N3 r3 n3 vss vss nmos_slvt nfin=12
* ---- output: second inverter, rail to rail, drives presc and obuf
* output inverter: 12 fins drive the two 4-fin inputs (presc, obuf) plus wire at about fan-out 1, rail to rail
NOP osc r3 vdd vdd pmos_lvt nfin=12
* output inverter, NMOS half: 8 fins
NON osc r3 vss vss nmos_lvt nfin=8
*
* ---- wire estimate on every local net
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
