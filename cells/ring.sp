* ring: three-stage current-starved ring oscillator of tilehop (both rails starved),
* V2I from vctrl, summing node at idac, supply compensation, 4-bit band capacitor bank.
* Sizes cite docs/tables.md (ASAP7 typ) and the operating point at vctrl = 0.35 V, typ; fins are per device.
.subckt ring vctrl idac ib b0 b1 b2 b3 osc vdd vss params: wire=0.15f
*
* ---- V2I: tail reference from ib (20 uA from the bias cell)
* ib diode: 20 uA on 4 fins = 5 uA/fin, gm/Id about 15 (tables: nmos_lvt 4.45 uA/fin at 0.331 V); ib = 0.339 V
NIB ib ib vss vss nmos_lvt nfin=4
* tail gate filter, 20 kohm: with Cf a pole near 0.8 MHz, removes bias-cell noise upstream of the summing node; its
* time constant (0.2 us) sets the bias's settling after pd falls. The resistor's own noise in the jitter band falls
* as 1/(sqrt(R) C), so at a fixed time constant a small R on a large C: 20 kohm on 10 pF gives a fifth of the power
* of 100 kohm on 2 pF (rj estimate, typ: Rf 9.6 % -> 3.0 % of the variance)
Rf ib ibf {20000*rscale}
* filter capacitor, 10 pF, to vss: the NMOS tail devices sit on vss; with Rf the pole near 0.8 MHz
Cf ibf vss {10000f*cscale}
* NMOS tail, vctrl side: 14/4 of ib (70 uA nominal, 62 uA at the window centre); single device because its drain sits near 0.15 V
NT1 s1 ibf vss vss nmos_lvt nfin=14
* NMOS tail, reference side: equal to NT1
NT2 s2 ibf vss vss nmos_lvt nfin=14
* 1.2 kohm degeneration between the split NMOS tails: spreads the NMOS pair's steering over the upper half of the window
Rdeg s1 s2 {1200*rscale}
* reference at vdd/2: two equal 40 kohm resistors (rscale cancels), about 9 uA
Rr1 vdd ref {40000*rscale}
* lower half of the vdd/2 divider: equal to Rr1
Rr2 ref vss {40000*rscale}
* reference decoupling to vdd, 5 pF: keeps ref at vdd/2 at high frequency; with Cr2 the divider's pole at 0.8 MHz
* (20 kohm on 10 pF), below the jitter band, where the resistors' noise falls as 1/C (rj estimate, typ: Rr1 and
* Rr2 11.8 % each of the variance with 0.5 pF a side, 1.1 % each with 5 pF)
Cr1 ref vdd {5000f*cscale}
* reference decoupling to vss, 5 pF: equal to Cr1, so ref stays at vdd/2 at every frequency (as the divider does at DC)
Cr2 ref vss {5000f*cscale}
* NMOS pair, vctrl input: slvt, 48 fins, 1.29 uA/fin at the centre (weak inversion; tables: nmos_slvt gm/Id 20 at 2.44 uA/fin), so that it still conducts with its source near 0.15 V
NP1 pd vctrl s1 vss nmos_slvt nfin=48
* NMOS pair, reference input: equal to NP1
NP2 pr ref s2 vss nmos_slvt nfin=48
* PMOS diode of the vctrl-side current: slvt, 20 fins, 3.1 uA/fin (tables: pmos_slvt gm/Id 15 at 2.9 uA/fin, |Vgs| 0.26 V); single, low Vsg keeps NP1 out of triode; pd = 0.430 V
NPD pd pd vdd vdd pmos_slvt nfin=20
* dummy PMOS diode on the reference side: equal drain voltage for NP2
NPR pr pr vdd vdd pmos_slvt nfin=20
* NMOS-pair output into the summing node: 40/20 of the vctrl-side current (123 uA at the centre)
NPM idac pd vdd vdd pmos_slvt nfin=40
* ---- PMOS half of the V2I (carries the lower half of the window, where the NMOS pair runs out of headroom)
* copy of ib for the PMOS tails and the fixed current: 26/4 of ib (130 uA nominal, 131 uA)
NTPB ptg ibf vss vss nmos_lvt nfin=26
* PMOS diode for the PMOS tails: 40 fins, 3.3 uA/fin (tables: pmos_lvt gm/Id 10-15 at 6.5-2.8 uA/fin)
NPTD ptg ptg vdd vdd pmos_lvt nfin=40
* PMOS tail gate filter, 20 kohm: pole near 0.8 MHz with Cfp (0.2 us, the bias's settling, as Rf); small R on a
* large C for its noise in the band, as Rf (rj estimate, typ: Rfp 20.8 % -> 8.0 % of the variance)
Rfp ptg ptf {20000*rscale}
* filter capacitor, 10 pF, to vdd: the PMOS tails and NPFIX sit on vdd; with Rfp the pole near 0.8 MHz
Cfp ptf vdd {10000f*cscale}
* fixed (vdd-independent) current into the summing node: 40/40 of the PMOS diode current (126 uA); carries the part of the summing current that needs no tuning
NPFIX idac ptf vdd vdd pmos_lvt nfin=40
* PMOS tail, vctrl side: 42/40 of the diode current (102 uA)
NTP1 q1 ptf vdd vdd pmos_lvt nfin=42
* PMOS tail, reference side: equal to NTP1
NTP2 q2 ptf vdd vdd pmos_lvt nfin=42
* 0.6 kohm degeneration between the PMOS split tails: spreads the PMOS pair's steering over the lower half of the window
Rdegp q1 q2 {600*rscale}
* PMOS pair, vctrl input: slvt, 48 fins (2.18 uA/fin at the centre); conducts well down to vctrl = 0.2 V
NQ1 qd vctrl q1 vdd pmos_slvt nfin=48
* PMOS pair, reference input: its drain current (99 uA at the centre) rises with vctrl and goes straight into the summing node
NQ2 idac ref q2 vdd pmos_slvt nfin=48
* dummy NMOS diode: gives NQ1 a drain voltage like NQ2's (the summing node)
NQD qd qd vss vss nmos_lvt nfin=20
*
* ---- supply compensation: current into the summing node that grows with vdd
* supply compensation: gate at vss, so its current (23 uA) rises with vdd - v(idac); 2 fins rvt set from the measured Kvdd (a larger device over-compensated); stack of two for flicker noise
NCOMPa idac vss comp_m vdd pmos_rvt nfin=2
* second device of the stack above (same fins: double length)
NCOMPb comp_m vss vdd vdd pmos_rvt nfin=2
*
* ---- summing node (idac): V2I + compensation + DAC current in one diode; no filter after it
* summing diode: 373 uA at the window centre on 56 fins = 6.7 uA/fin (tables: nmos_lvt stack gm/Id 10 at 4.9 uA/fin); idac = 0.429 V; stack of two for flicker noise
NSUMa idac idac sum_m vss nmos_lvt nfin=56
* second device of the stack above (same fins: double length)
NSUMb sum_m idac vss vss nmos_lvt nfin=56
* copy of the summing current for the PMOS starvers: 1:1 with NSUM; stack of two for flicker noise
NMPa vbp idac mp_m vss nmos_lvt nfin=56
* second device of the stack above (same fins: double length)
NMPb mp_m idac vss vss nmos_lvt nfin=56
* PMOS diode for the PMOS starvers: 96 fins, 3.8 uA/fin (tables: pmos_lvt stack gm/Id 10 at 3.2 uA/fin); vbp = 0.289 V; stack of two
NPBa vbp vbp pb_m vdd pmos_lvt nfin=96
* second device of the stack above (same fins: double length)
NPBb pb_m vbp vdd vdd pmos_lvt nfin=96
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
* ---- ring: three stages, starved to vdd and to vss
* stage 1
* PMOS starver, stage 1: 1920/96 = 20x the PMOS diode current (about 8 mA peak), stack of two for flicker noise
NPS1a vp1 vbp ps1_m vdd pmos_lvt nfin=1920
* second device of the stack above (same fins: double length)
NPS1b ps1_m vbp vdd vdd pmos_lvt nfin=1920
* inverter PMOS, stage 1: 1440 fins give about 40 mA at full Vgs (tables: pmos_lvt 29.6 uA/fin), 4x the starver, so the starver sets the edge current
NPI1 n1 n3 vp1 vdd pmos_lvt nfin=1440
* inverter NMOS, stage 1: 960 fins give about 36 mA at full Vgs (tables: nmos_lvt 37.3 uA/fin), 4x the starver
NNI1 n1 n3 vn1 vss nmos_lvt nfin=960
* NMOS starver, stage 1: 1280/56 = 22.9x the summing current (about 9 mA peak), stack of two for flicker noise
NNS1a vn1 idac ns1_m vss nmos_lvt nfin=1280
* second device of the stack above (same fins: double length)
NNS1b ns1_m idac vss vss nmos_lvt nfin=1280
* fixed capacitance, stage 1: 270 fF; with the device and wire capacitance C0 is about 10 Cu (measured from f of band 15 against band 0)
Cfix1 n1 vss {270f*cscale}
* band capacitor, stage 1, bit b0: 1 Cu (Cu = 50 fF), in while b0 = 0
Cb10 n1 cb10 {50f*cscale}
* band switch, stage 1, bit b0: 40 fins per Cu, so every weight has the same R*C (roughly 10 ps: a few hundred ohm against 50 fF a unit)
NSW10 cb10 bb0 vss vss nmos_lvt nfin=40
* band capacitor, stage 1, bit b1: 2 Cu (Cu = 50 fF), in while b1 = 0
Cb11 n1 cb11 {100f*cscale}
* band switch, stage 1, bit b1: 40 fins per Cu, so every weight has the same R*C (roughly 10 ps: a few hundred ohm against 50 fF a unit)
NSW11 cb11 bb1 vss vss nmos_lvt nfin=80
* band capacitor, stage 1, bit b2: 4 Cu (Cu = 50 fF), in while b2 = 0
Cb12 n1 cb12 {200f*cscale}
* band switch, stage 1, bit b2: 40 fins per Cu, so every weight has the same R*C (roughly 10 ps: a few hundred ohm against 50 fF a unit)
NSW12 cb12 bb2 vss vss nmos_lvt nfin=160
* band capacitor, stage 1, bit b3: 8 Cu (Cu = 50 fF), in while b3 = 0
Cb13 n1 cb13 {400f*cscale}
* band switch, stage 1, bit b3: 40 fins per Cu, so every weight has the same R*C (roughly 10 ps: a few hundred ohm against 50 fF a unit)
NSW13 cb13 bb3 vss vss nmos_lvt nfin=320
* first restoring inverter on stage 1 (one on every stage for equal load): 6 fins, 10 fins of load against about 2400 on the node
NR1P1 r1 n1 vdd vdd pmos_lvt nfin=6
* first restoring inverter on stage 1, NMOS half: 4 fins
NR1N1 r1 n1 vss vss nmos_lvt nfin=4
* stage 2
* PMOS starver, stage 2: 1920/96 = 20x the PMOS diode current (about 8 mA peak), stack of two for flicker noise
NPS2a vp2 vbp ps2_m vdd pmos_lvt nfin=1920
* second device of the stack above (same fins: double length)
NPS2b ps2_m vbp vdd vdd pmos_lvt nfin=1920
* inverter PMOS, stage 2: 1440 fins give about 40 mA at full Vgs (tables: pmos_lvt 29.6 uA/fin), 4x the starver, so the starver sets the edge current
NPI2 n2 n1 vp2 vdd pmos_lvt nfin=1440
* inverter NMOS, stage 2: 960 fins give about 36 mA at full Vgs (tables: nmos_lvt 37.3 uA/fin), 4x the starver
NNI2 n2 n1 vn2 vss nmos_lvt nfin=960
* NMOS starver, stage 2: 1280/56 = 22.9x the summing current (about 9 mA peak), stack of two for flicker noise
NNS2a vn2 idac ns2_m vss nmos_lvt nfin=1280
* second device of the stack above (same fins: double length)
NNS2b ns2_m idac vss vss nmos_lvt nfin=1280
* fixed capacitance, stage 2: 270 fF; with the device and wire capacitance C0 is about 10 Cu (measured from f of band 15 against band 0)
Cfix2 n2 vss {270f*cscale}
* band capacitor, stage 2, bit b0: 1 Cu (Cu = 50 fF), in while b0 = 0
Cb20 n2 cb20 {50f*cscale}
* band switch, stage 2, bit b0: 40 fins per Cu, so every weight has the same R*C (roughly 10 ps: a few hundred ohm against 50 fF a unit)
NSW20 cb20 bb0 vss vss nmos_lvt nfin=40
* band capacitor, stage 2, bit b1: 2 Cu (Cu = 50 fF), in while b1 = 0
Cb21 n2 cb21 {100f*cscale}
* band switch, stage 2, bit b1: 40 fins per Cu, so every weight has the same R*C (roughly 10 ps: a few hundred ohm against 50 fF a unit)
NSW21 cb21 bb1 vss vss nmos_lvt nfin=80
* band capacitor, stage 2, bit b2: 4 Cu (Cu = 50 fF), in while b2 = 0
Cb22 n2 cb22 {200f*cscale}
* band switch, stage 2, bit b2: 40 fins per Cu, so every weight has the same R*C (roughly 10 ps: a few hundred ohm against 50 fF a unit)
NSW22 cb22 bb2 vss vss nmos_lvt nfin=160
* band capacitor, stage 2, bit b3: 8 Cu (Cu = 50 fF), in while b3 = 0
Cb23 n2 cb23 {400f*cscale}
* band switch, stage 2, bit b3: 40 fins per Cu, so every weight has the same R*C (roughly 10 ps: a few hundred ohm against 50 fF a unit)
NSW23 cb23 bb3 vss vss nmos_lvt nfin=320
* first restoring inverter on stage 2 (one on every stage for equal load): 6 fins, 10 fins of load against about 2400 on the node
NR1P2 r2 n2 vdd vdd pmos_lvt nfin=6
* first restoring inverter on stage 2, NMOS half: 4 fins
NR1N2 r2 n2 vss vss nmos_lvt nfin=4
* stage 3
* PMOS starver, stage 3: 1920/96 = 20x the PMOS diode current (about 8 mA peak), stack of two for flicker noise
NPS3a vp3 vbp ps3_m vdd pmos_lvt nfin=1920
* second device of the stack above (same fins: double length)
NPS3b ps3_m vbp vdd vdd pmos_lvt nfin=1920
* inverter PMOS, stage 3: 1440 fins give about 40 mA at full Vgs (tables: pmos_lvt 29.6 uA/fin), 4x the starver, so the starver sets the edge current
NPI3 n3 n2 vp3 vdd pmos_lvt nfin=1440
* inverter NMOS, stage 3: 960 fins give about 36 mA at full Vgs (tables: nmos_lvt 37.3 uA/fin), 4x the starver
NNI3 n3 n2 vn3 vss nmos_lvt nfin=960
* NMOS starver, stage 3: 1280/56 = 22.9x the summing current (about 9 mA peak), stack of two for flicker noise
NNS3a vn3 idac ns3_m vss nmos_lvt nfin=1280
* second device of the stack above (same fins: double length)
NNS3b ns3_m idac vss vss nmos_lvt nfin=1280
* fixed capacitance, stage 3: 270 fF; with the device and wire capacitance C0 is about 10 Cu (measured from f of band 15 against band 0)
Cfix3 n3 vss {270f*cscale}
* band capacitor, stage 3, bit b0: 1 Cu (Cu = 50 fF), in while b0 = 0
Cb30 n3 cb30 {50f*cscale}
* band switch, stage 3, bit b0: 40 fins per Cu, so every weight has the same R*C (roughly 10 ps: a few hundred ohm against 50 fF a unit)
NSW30 cb30 bb0 vss vss nmos_lvt nfin=40
* band capacitor, stage 3, bit b1: 2 Cu (Cu = 50 fF), in while b1 = 0
Cb31 n3 cb31 {100f*cscale}
* band switch, stage 3, bit b1: 40 fins per Cu, so every weight has the same R*C (roughly 10 ps: a few hundred ohm against 50 fF a unit)
NSW31 cb31 bb1 vss vss nmos_lvt nfin=80
* band capacitor, stage 3, bit b2: 4 Cu (Cu = 50 fF), in while b2 = 0
Cb32 n3 cb32 {200f*cscale}
* band switch, stage 3, bit b2: 40 fins per Cu, so every weight has the same R*C (roughly 10 ps: a few hundred ohm against 50 fF a unit)
NSW32 cb32 bb2 vss vss nmos_lvt nfin=160
* band capacitor, stage 3, bit b3: 8 Cu (Cu = 50 fF), in while b3 = 0
Cb33 n3 cb33 {400f*cscale}
* band switch, stage 3, bit b3: 40 fins per Cu, so every weight has the same R*C (roughly 10 ps: a few hundred ohm against 50 fF a unit)
NSW33 cb33 bb3 vss vss nmos_lvt nfin=320
* first restoring inverter on stage 3 (one on every stage for equal load): 6 fins, 10 fins of load against about 2400 on the node
NR1P3 r3 n3 vdd vdd pmos_lvt nfin=6
* first restoring inverter on stage 3, NMOS half: 4 fins
NR1N3 r3 n3 vss vss nmos_lvt nfin=4
* ---- output: second inverter, rail to rail, drives presc and obuf
* output inverter: 12 fins drive the two 4-fin inputs (presc, obuf) plus wire at about fan-out 1, rail to rail
NOP osc r3 vdd vdd pmos_lvt nfin=12
* output inverter, NMOS half: 8 fins
NON osc r3 vss vss nmos_lvt nfin=8
*
* ---- wire estimate on every local net
Cw_ibf ibf vss {wire}
Cw_s1 s1 vss {wire}
Cw_s2 s2 vss {wire}
Cw_ref ref vss {wire}
Cw_pd pd vss {wire}
Cw_pr pr vss {wire}
Cw_ptg ptg vss {wire}
Cw_ptf ptf vss {wire}
Cw_q1 q1 vss {wire}
Cw_q2 q2 vss {wire}
Cw_qd qd vss {wire}
Cw_comp_m comp_m vss {wire}
Cw_sum_m sum_m vss {wire}
Cw_mp_m mp_m vss {wire}
Cw_pb_m pb_m vss {wire}
Cw_vbp vbp vss {wire}
Cw_bb0 bb0 vss {wire}
Cw_bb1 bb1 vss {wire}
Cw_bb2 bb2 vss {wire}
Cw_bb3 bb3 vss {wire}
Cw_ps1_m ps1_m vss {wire}
Cw_ns1_m ns1_m vss {wire}
Cw_n1 n1 vss {wire}
Cw_vp1 vp1 vss {wire}
Cw_vn1 vn1 vss {wire}
Cw_cb10 cb10 vss {wire}
Cw_cb11 cb11 vss {wire}
Cw_cb12 cb12 vss {wire}
Cw_cb13 cb13 vss {wire}
Cw_r1 r1 vss {wire}
Cw_ps2_m ps2_m vss {wire}
Cw_ns2_m ns2_m vss {wire}
Cw_n2 n2 vss {wire}
Cw_vp2 vp2 vss {wire}
Cw_vn2 vn2 vss {wire}
Cw_cb20 cb20 vss {wire}
Cw_cb21 cb21 vss {wire}
Cw_cb22 cb22 vss {wire}
Cw_cb23 cb23 vss {wire}
Cw_r2 r2 vss {wire}
Cw_ps3_m ps3_m vss {wire}
Cw_ns3_m ns3_m vss {wire}
Cw_n3 n3 vss {wire}
Cw_vp3 vp3 vss {wire}
Cw_vn3 vn3 vss {wire}
Cw_cb30 cb30 vss {wire}
Cw_cb31 cb31 vss {wire}
Cw_cb32 cb32 vss {wire}
Cw_cb33 cb33 vss {wire}
Cw_r3 r3 vss {wire}
.ends ring
