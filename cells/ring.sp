* ring: three-stage current-starved ring oscillator of tilehop (both rails starved),
* V2I from vctrl, summing node at idac, supply compensation, 4-bit band capacitor bank.
* Sizes from sweeps of the ASAP7 models at 0.7 V (see comments); fins are per device.
.subckt ring vctrl idac ib b0 b1 b2 b3 osc vdd vss params: wire=0.15f
*
* ---- V2I: tail reference from ib (20 uA from the bias cell)
* ib diode: 20 uA at 4 fins puts ib near 0.38 V, same device as the tail mirrors
NIB ib ib vss vss nmos_lvt nfin=4
* tail gate filter to vss (the tail devices sit on vss): removes bias-cell noise above ~1 MHz
Rf ib ibf {100000*rscale}
* filter capacitor, to vss like the tail devices' sources
Cf ibf vss {2000f*cscale}
* tail of the vctrl side: single device (headroom at vctrl 0.2 V), 14 fins
NT1 s1 ibf vss vss nmos_lvt nfin=14
* tail of the reference side: equal to T1
NT2 s2 ibf vss vss nmos_lvt nfin=14
* degeneration between the split tails: widens the linear range of the pair to about the 0.3 V window
Rdeg s1 s2 {1200*rscale}
* reference near vdd/2: equal resistors, so rscale cancels; draws about vdd/(2*RREF)
Rr1 vdd ref {40000*rscale}
Rr2 ref vss {40000*rscale}
* reference decoupled to both rails so it stays at vdd/2 at high frequency
Cr1 ref vdd {500f*cscale}
Cr2 ref vss {500f*cscale}
* vctrl input: slvt keeps the pair on at vctrl = 0.2 V; 48 fins
NP1 pd vctrl s1 vss nmos_slvt nfin=48
* reference input: equal to P1
NP2 pr ref s2 vss nmos_slvt nfin=48
* PMOS diode of the vctrl-side current: slvt, single, low Vsg for the pair's headroom
NPD pd pd vdd vdd pmos_slvt nfin=20
* dummy diode: equal drain voltage on the reference side
NPR pr pr vdd vdd pmos_slvt nfin=20
* V2I output into the summing node: 40/20 of the vctrl-side current
NPM idac pd vdd vdd pmos_slvt nfin=40
* ---- PMOS half of the V2I (carries the lower half of the window, where the NMOS pair runs out of headroom)
* copy of ib for the PMOS tails: 26/4 of ib
NTPB ptg ibf vss vss nmos_lvt nfin=26
* PMOS diode for the PMOS tails
NPTD ptg ptg vdd vdd pmos_lvt nfin=40
* PMOS tail gate filter, to vdd (the PMOS tails sit on vdd)
Rfp ptg ptf {100000*rscale}
* filter capacitor, to vdd like the PMOS tails' sources
Cfp ptf vdd {2000f*cscale}
* fixed current into the summing node, a copy of the filtered PMOS tail bias: 40/40 of the diode current
NPFIX idac ptf vdd vdd pmos_lvt nfin=40
* PMOS tail, vctrl side: 42/40 of the diode current
NTP1 q1 ptf vdd vdd pmos_lvt nfin=42
* PMOS tail, reference side: equal to TP1
NTP2 q2 ptf vdd vdd pmos_lvt nfin=42
* degeneration between the PMOS split tails
Rdegp q1 q2 {600*rscale}
* PMOS vctrl input: slvt; conducts well at vctrl = 0.2 V
NQ1 qd vctrl q1 vdd pmos_slvt nfin=48
* PMOS reference input: its drain current rises with vctrl and goes straight into the summing node
NQ2 idac ref q2 vdd pmos_slvt nfin=48
* dummy NMOS diode: gives Q1 a drain voltage like Q2's (the summing node)
NQD qd qd vss vss nmos_lvt nfin=20
*
* ---- supply compensation: current into the summing node that grows with vdd
* gate at vss: its current rises with vdd - v(idac) and cancels the ring's falling f vs vdd (stack of two: double length for flicker noise and matching)
NCOMPa idac vss comp_m vdd pmos_rvt nfin=2
NCOMPb comp_m vss vdd vdd pmos_rvt nfin=2
*
* ---- summing node (idac): V2I + compensation + DAC current in one diode; no filter after it
* summing diode: about 400 uA at the window centre at 6 GHz, idac near 0.4 V (stack of two: double length for flicker noise and matching)
NSUMa idac idac sum_m vss nmos_lvt nfin=56
NSUMb sum_m idac vss vss nmos_lvt nfin=56
* copy of the summing current for the PMOS starvers: 1:1 (stack of two: double length for flicker noise and matching)
NMPa vbp idac mp_m vss nmos_lvt nfin=56
NMPb mp_m idac vss vss nmos_lvt nfin=56
* PMOS diode setting the PMOS starvers' gate (stack of two: double length for flicker noise and matching)
NPBa vbp vbp pb_m vdd pmos_lvt nfin=96
NPBb pb_m vbp vdd vdd pmos_lvt nfin=96
*
* ---- band bit inverters: switch gates are the inverted bits (bit 0 -> capacitor in)
* static inverter of the band bit: minimum-ish size
NBIP0 bb0 b0 vdd vdd pmos_lvt nfin=2
* static inverter of the band bit: minimum-ish size
NBIN0 bb0 b0 vss vss nmos_lvt nfin=2
* static inverter of the band bit: minimum-ish size
NBIP1 bb1 b1 vdd vdd pmos_lvt nfin=2
* static inverter of the band bit: minimum-ish size
NBIN1 bb1 b1 vss vss nmos_lvt nfin=2
* static inverter of the band bit: minimum-ish size
NBIP2 bb2 b2 vdd vdd pmos_lvt nfin=2
* static inverter of the band bit: minimum-ish size
NBIN2 bb2 b2 vss vss nmos_lvt nfin=2
* static inverter of the band bit: minimum-ish size
NBIP3 bb3 b3 vdd vdd pmos_lvt nfin=2
* static inverter of the band bit: minimum-ish size
NBIN3 bb3 b3 vss vss nmos_lvt nfin=2
*
* ---- ring: three stages, starved to vdd and to vss
* stage 1
* PMOS starver: 1920/96 of the PMOS diode current (stack of two: double length for flicker noise and matching)
NPS1a vp1 vbp ps1_m vdd pmos_lvt nfin=1920
NPS1b ps1_m vbp vdd vdd pmos_lvt nfin=1920
* inverter PMOS: strong enough that the starver sets the current
NPI1 n1 n3 vp1 vdd pmos_lvt nfin=1440
* inverter NMOS: strong enough that the starver sets the current
NNI1 n1 n3 vn1 vss nmos_lvt nfin=960
* NMOS starver: 1280/56 of the summing current (stack of two: double length for flicker noise and matching)
NNS1a vn1 idac ns1_m vss nmos_lvt nfin=1280
NNS1b ns1_m idac vss vss nmos_lvt nfin=1280
* fixed capacitance: sets C0 of the stage
Cfix1 n1 vss {270f*cscale}
* band capacitor, weight 1 Cu (bit b0)
Cb10 n1 cb10 {50f*cscale}
* band switch: 40 fins a unit, so every weight has the same RC
NSW10 cb10 bb0 vss vss nmos_lvt nfin=40
* band capacitor, weight 2 Cu (bit b1)
Cb11 n1 cb11 {100f*cscale}
* band switch: 40 fins a unit, so every weight has the same RC
NSW11 cb11 bb1 vss vss nmos_lvt nfin=80
* band capacitor, weight 4 Cu (bit b2)
Cb12 n1 cb12 {200f*cscale}
* band switch: 40 fins a unit, so every weight has the same RC
NSW12 cb12 bb2 vss vss nmos_lvt nfin=160
* band capacitor, weight 8 Cu (bit b3)
Cb13 n1 cb13 {400f*cscale}
* band switch: 40 fins a unit, so every weight has the same RC
NSW13 cb13 bb3 vss vss nmos_lvt nfin=320
* first restoring inverter (on every stage: equal load)
NR1P1 r1 n1 vdd vdd pmos_lvt nfin=6
* first restoring inverter (on every stage: equal load)
NR1N1 r1 n1 vss vss nmos_lvt nfin=4
* stage 2
* PMOS starver: 1920/96 of the PMOS diode current (stack of two: double length for flicker noise and matching)
NPS2a vp2 vbp ps2_m vdd pmos_lvt nfin=1920
NPS2b ps2_m vbp vdd vdd pmos_lvt nfin=1920
* inverter PMOS: strong enough that the starver sets the current
NPI2 n2 n1 vp2 vdd pmos_lvt nfin=1440
* inverter NMOS: strong enough that the starver sets the current
NNI2 n2 n1 vn2 vss nmos_lvt nfin=960
* NMOS starver: 1280/56 of the summing current (stack of two: double length for flicker noise and matching)
NNS2a vn2 idac ns2_m vss nmos_lvt nfin=1280
NNS2b ns2_m idac vss vss nmos_lvt nfin=1280
* fixed capacitance: sets C0 of the stage
Cfix2 n2 vss {270f*cscale}
* band capacitor, weight 1 Cu (bit b0)
Cb20 n2 cb20 {50f*cscale}
* band switch: 40 fins a unit, so every weight has the same RC
NSW20 cb20 bb0 vss vss nmos_lvt nfin=40
* band capacitor, weight 2 Cu (bit b1)
Cb21 n2 cb21 {100f*cscale}
* band switch: 40 fins a unit, so every weight has the same RC
NSW21 cb21 bb1 vss vss nmos_lvt nfin=80
* band capacitor, weight 4 Cu (bit b2)
Cb22 n2 cb22 {200f*cscale}
* band switch: 40 fins a unit, so every weight has the same RC
NSW22 cb22 bb2 vss vss nmos_lvt nfin=160
* band capacitor, weight 8 Cu (bit b3)
Cb23 n2 cb23 {400f*cscale}
* band switch: 40 fins a unit, so every weight has the same RC
NSW23 cb23 bb3 vss vss nmos_lvt nfin=320
* first restoring inverter (on every stage: equal load)
NR1P2 r2 n2 vdd vdd pmos_lvt nfin=6
* first restoring inverter (on every stage: equal load)
NR1N2 r2 n2 vss vss nmos_lvt nfin=4
* stage 3
* PMOS starver: 1920/96 of the PMOS diode current (stack of two: double length for flicker noise and matching)
NPS3a vp3 vbp ps3_m vdd pmos_lvt nfin=1920
NPS3b ps3_m vbp vdd vdd pmos_lvt nfin=1920
* inverter PMOS: strong enough that the starver sets the current
NPI3 n3 n2 vp3 vdd pmos_lvt nfin=1440
* inverter NMOS: strong enough that the starver sets the current
NNI3 n3 n2 vn3 vss nmos_lvt nfin=960
* NMOS starver: 1280/56 of the summing current (stack of two: double length for flicker noise and matching)
NNS3a vn3 idac ns3_m vss nmos_lvt nfin=1280
NNS3b ns3_m idac vss vss nmos_lvt nfin=1280
* fixed capacitance: sets C0 of the stage
Cfix3 n3 vss {270f*cscale}
* band capacitor, weight 1 Cu (bit b0)
Cb30 n3 cb30 {50f*cscale}
* band switch: 40 fins a unit, so every weight has the same RC
NSW30 cb30 bb0 vss vss nmos_lvt nfin=40
* band capacitor, weight 2 Cu (bit b1)
Cb31 n3 cb31 {100f*cscale}
* band switch: 40 fins a unit, so every weight has the same RC
NSW31 cb31 bb1 vss vss nmos_lvt nfin=80
* band capacitor, weight 4 Cu (bit b2)
Cb32 n3 cb32 {200f*cscale}
* band switch: 40 fins a unit, so every weight has the same RC
NSW32 cb32 bb2 vss vss nmos_lvt nfin=160
* band capacitor, weight 8 Cu (bit b3)
Cb33 n3 cb33 {400f*cscale}
* band switch: 40 fins a unit, so every weight has the same RC
NSW33 cb33 bb3 vss vss nmos_lvt nfin=320
* first restoring inverter (on every stage: equal load)
NR1P3 r3 n3 vdd vdd pmos_lvt nfin=6
* first restoring inverter (on every stage: equal load)
NR1N3 r3 n3 vss vss nmos_lvt nfin=4
* ---- output: second inverter, rail to rail, drives presc and obuf
* output inverter: drives two 4-fin inputs plus wire
NOP osc r3 vdd vdd pmos_lvt nfin=12
* output inverter: drives two 4-fin inputs plus wire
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
