* cp: current-steering charge pump of tilehop.
* ibn is a diode-connected NMOS unit (stack of two nmos_lvt, 4 fins each) fed 10 uA by the bias cell.
* The DN source is six copies of that unit (60 uA); a seventh copy feeds a replica branch whose PMOS
* unit (stack of two pmos_lvt) is servoed by an amplifier so that the replica node x sits at vctrl:
* the PMOS gate vbp then gives exactly the NMOS unit current at the same drain voltage, and the UP
* source (six PMOS units on vbp) matches DN over the whole control window.
* Both sources are always on; slvt switch pairs steer each to vctrl or to the dump node, which a
* unity-gain buffer (complementary five-transistor transconductors, cp_ota) holds at vctrl.
* Clamp: a comparator (NMOS pair) compares vctrl with vlim = 0.771 vdd (a resistor ratio, vdd - 0.16 V
* at typ) and opens a PMOS sink from vctrl to vss above it; below the limit the sink gate sits at vdd.
* Sizing figures are from doc/tables.md (typ unless noted) and from sweeps of this cell run at design time
* (not kept; benches/cp.sp and benches/cp_loop.sp remeasure the results).
.subckt cp up upb dn dnb vctrl ibn vdd vss params: wire=0.15f
* ---------------- bias reference (diode unit) ----------------
* diode unit, upper device: 4 fins of nmos_lvt stack at 10 uA = 2.5 uA/fin (gm/Id about 15, tables
* nmos_lvt stack 0.337 V / 2.35 uA); weak inversion so the DN copies stay in saturation down to
* about 0.1 V (2 fins lost 12 % of DN at vctrl = 0.2 V); V(ibn) about 0.35 V
Nbd1 ibn ibn nbd vss nmos_lvt nfin=4
* diode unit, lower device: stack partner (the long-device equivalent for output resistance)
Nbd2 nbd ibn vss vss nmos_lvt nfin=4
Cw_nbd nbd vss {wire}
* ---------------- DN source: six unit copies (60 uA) ----------------
* DN unit 1 upper: copy of Nbd1 (ratio 6 from six separate units)
Ndn1a sn ibn dnm1 vss nmos_lvt nfin=4
* DN unit 1 lower: copy of Nbd2
Ndn1b dnm1 ibn vss vss nmos_lvt nfin=4
* DN unit 2 upper
Ndn2a sn ibn dnm2 vss nmos_lvt nfin=4
* DN unit 2 lower
Ndn2b dnm2 ibn vss vss nmos_lvt nfin=4
* DN unit 3 upper
Ndn3a sn ibn dnm3 vss nmos_lvt nfin=4
* DN unit 3 lower
Ndn3b dnm3 ibn vss vss nmos_lvt nfin=4
* DN unit 4 upper
Ndn4a sn ibn dnm4 vss nmos_lvt nfin=4
* DN unit 4 lower
Ndn4b dnm4 ibn vss vss nmos_lvt nfin=4
* DN unit 5 upper
Ndn5a sn ibn dnm5 vss nmos_lvt nfin=4
* DN unit 5 lower
Ndn5b dnm5 ibn vss vss nmos_lvt nfin=4
* DN unit 6 upper
Ndn6a sn ibn dnm6 vss nmos_lvt nfin=4
* DN unit 6 lower
Ndn6b dnm6 ibn vss vss nmos_lvt nfin=4
Cw_dnm1 dnm1 vss {wire}
Cw_dnm2 dnm2 vss {wire}
Cw_dnm3 dnm3 vss {wire}
Cw_dnm4 dnm4 vss {wire}
Cw_dnm5 dnm5 vss {wire}
Cw_dnm6 dnm6 vss {wire}
Cw_sn sn vss {wire}
* ---------------- UP source: six PMOS units on vbp (60 uA) ----------------
* UP unit 1, device at vdd: pmos_lvt stack 4 fins at 10 uA = 2.5 uA/fin (weak inversion, tables
* pmos_lvt stack 1.32 uA/fin at gm/Id 15); 4 fins rather than 2 so that at slow (0.665 V, window top
* 0.465 V) the stack still carries 10 uA with vbp above vss; the replica loop sets vbp
Nup1b upm1 vbp vdd vdd pmos_lvt nfin=4
* UP unit 1, device at the output: stack partner
Nup1a sp vbp upm1 vdd pmos_lvt nfin=4
* UP unit 2 at vdd
Nup2b upm2 vbp vdd vdd pmos_lvt nfin=4
* UP unit 2 at output
Nup2a sp vbp upm2 vdd pmos_lvt nfin=4
* UP unit 3 at vdd
Nup3b upm3 vbp vdd vdd pmos_lvt nfin=4
* UP unit 3 at output
Nup3a sp vbp upm3 vdd pmos_lvt nfin=4
* UP unit 4 at vdd
Nup4b upm4 vbp vdd vdd pmos_lvt nfin=4
* UP unit 4 at output
Nup4a sp vbp upm4 vdd pmos_lvt nfin=4
* UP unit 5 at vdd
Nup5b upm5 vbp vdd vdd pmos_lvt nfin=4
* UP unit 5 at output
Nup5a sp vbp upm5 vdd pmos_lvt nfin=4
* UP unit 6 at vdd
Nup6b upm6 vbp vdd vdd pmos_lvt nfin=4
* UP unit 6 at output
Nup6a sp vbp upm6 vdd pmos_lvt nfin=4
Cw_upm1 upm1 vss {wire}
Cw_upm2 upm2 vss {wire}
Cw_upm3 upm3 vss {wire}
Cw_upm4 upm4 vss {wire}
Cw_upm5 upm5 vss {wire}
Cw_upm6 upm6 vss {wire}
Cw_sp sp vss {wire}
* ---------------- steering switches ----------------
* UP to vctrl (on while upb low): pmos_slvt 12 fins, 5 uA/fin at 60 uA (tables: 6.58 uA/fin at
* 0.329 V), so the switch drop stays under 0.1 V at the slow window top (6 fins left the UP stack
* without headroom there)
Nsup sp upb vctrl vdd pmos_slvt nfin=12
* UP to dump (on while up low): same size as Nsup (12 fins) so the source sees the same drop either way
Nsud sp up dump vdd pmos_slvt nfin=12
* DN from vctrl (on while dn high): nmos_slvt 12 fins, 5 uA/fin (tables 0.268 V at 4.49 uA/fin),
* small drop at the window bottom, and the same 12-fin gate load on dn/dnb as on upb/up
Nsdn vctrl dn sn vss nmos_slvt nfin=12
* DN from dump (on while dnb high): same size as Nsdn (12 fins)
Nsdd dump dnb sn vss nmos_slvt nfin=12
* ---------------- replica branch (sets vbp) ----------------
* replica NMOS unit upper: seventh copy of the diode unit (10 uA)
Nrn1 snr ibn rnm vss nmos_lvt nfin=4
* replica NMOS unit lower
Nrn2 rnm ibn vss vss nmos_lvt nfin=4
* replica DN switch, always on: 2 fins slvt at 10 uA = the 60 uA / 12 fins density of Nsdn
Nrsn x vdd snr vss nmos_slvt nfin=2
* replica UP switch, always on: 2 fins slvt at 10 uA = the 60 uA / 12 fins density of Nsup
Nrsp spr vss x vdd pmos_slvt nfin=2
* replica PMOS unit at the output: copy of an UP unit
Nrp1 spr vbp rpm vdd pmos_lvt nfin=4
* replica PMOS unit at vdd
Nrp2 rpm vbp vdd vdd pmos_lvt nfin=4
Cw_rnm rnm vss {wire}
Cw_snr snr vss {wire}
Cw_spr spr vss {wire}
Cw_rpm rpm vss {wire}
Cw_x x vss {wire}
Cw_vbp vbp vss {wire}
* replica reference: vctrl low-passed (100 kohm, 200 fF: 20 ns) so the replica follows the slow
* control voltage but not the ripple of the filter's zero resistor during a pulse (unfiltered, a
* 90 mV step of vctrl made the loop pull vbp down and UP delivered 50 % extra charge)
Rvf vctrl vcf {100k*rscale}
* filter capacitor of the replica reference
Cvf vcf vss {200f*cscale}
Cw_vcf vcf vss {wire}
* replica amplifier (cp_rep, output swings to near vss): x above vcf raises vbp, which cuts the
* PMOS replica current and lowers x
Xrep x vcf vbp ibn vbpb vdd vss cp_rep wire={wire}
* Miller compensation across the replica PMOS stage (vbp to x): the amplifier output becomes the
* dominant pole, unity gain near gm_ota / Cc = 3e-4 / 1 pF (about 50 MHz), far above the loop
* bandwidth and far below the x node pole
Cc vbp ncz {1p*cscale}
* nulling resistor: 20 kohm, above 1/gm of the replica PMOS (about 4 kohm), moves the Miller zero
* into the left half plane
Rz ncz x {20k*rscale}
Cw_ncz ncz vss {wire}
* ---------------- PMOS bias for the amplifier tails ----------------
* NMOS unit copy: pulls 10 uA out of the PMOS diode
Npbn1 vbpb ibn pbnm vss nmos_lvt nfin=4
* its stack partner
Npbn2 pbnm ibn vss vss nmos_lvt nfin=4
* PMOS diode unit at the output (stack of two pmos_lvt, 2 fins, 5 uA/fin; it only biases the
* amplifier tails, so it need not match the UP units)
Npbd1 vbpb vbpb pbdm vdd pmos_lvt nfin=2
* PMOS diode unit at vdd
Npbd2 pbdm vbpb vdd vdd pmos_lvt nfin=2
Cw_pbnm pbnm vss {wire}
Cw_pbdm pbdm vss {wire}
Cw_vbpb vbpb vss {wire}
* ---------------- dump buffer ----------------
* unity-gain buffer (cp_buf, 80 uA tails so it can source or sink the full 60 uA of a source that
* is steered away for a long pulse): dump follows vctrl
Xbuf vctrl dump dump ibn vbpb vdd vss cp_buf wire={wire}
* dump reservoir: 100 fF holds the dump node within about 30 mV while a 60 uA imbalance flows for
* 50 ps (3 fC), faster than the buffer can answer
Cdump dump vss {100f*cscale}
Cw_dump dump vss {wire}
* ---------------- clamp ----------------
* vlim = vdd 54k / 70k = 0.771 vdd (0.540 V at typ, vdd - 0.16 V); the comparator needs about 40 mV
* of overdrive to open the sink for the full 60 uA, which puts the clamp near vdd - 0.12 V (R6).
* A resistor ratio, so neither the resistor spread nor the bias current moves it (vdd - 16 kohm x
* the bias current fell to 0.44 V at slow with the real bias cell and cut the window top); 10 uA.
Rlim vdd vlim {16k*rscale}
* lower leg of the vlim divider
Rlimb vlim vss {54k*rscale}
* comparator tail: NMOS unit copy, 10 uA
Nct1 ctl ibn ctm vss nmos_lvt nfin=4
* its stack partner
Nct2 ctm ibn vss vss nmos_lvt nfin=4
* comparator pair on the vlim side (diode side): nmos_lvt 4 fins, 1.25 uA/fin near balance (weak
* inversion, gm/Id about 25 from the tables), so 80 mV below the limit steers about 90 % away
Ncp1 cdi vlim ctl vss nmos_lvt nfin=4
* comparator pair on the vctrl side: gate only, no load on vctrl
Ncp2 clo vctrl ctl vss nmos_lvt nfin=4
* PMOS mirror load, diode side: pmos_lvt 2 fins
Ncl1 cdi cdi vdd vdd pmos_lvt nfin=2
* PMOS mirror load, output side: pulls clo to vdd while vctrl is below vlim
Ncl2 clo cdi vdd vdd pmos_lvt nfin=2
* clamp sink: pmos_lvt 32 fins from vctrl to vss. Its gate clo cannot fall below the comparator's
* tail node (about vctrl - 0.3 V), so |Vgs| is at most about 0.3 V: 2.8 uA/fin (tables pmos_lvt
* 0.323 V), 90 uA for 32 fins, above the 60 uA UP current (16 fins left the clamp 70 mV above vlim).
* Off, its gate is at vdd, 0.2 V above its source at the window top.
Nclamp vss clo vctrl vdd pmos_lvt nfin=32
Cw_vlim vlim vss {wire}
Cw_ctl ctl vss {wire}
Cw_ctm ctm vss {wire}
Cw_cdi cdi vss {wire}
Cw_clo clo vss {wire}
.ends cp


* cp_rep: replica amplifier, out rises with inp, output range about vss + 0.05 V to vdd - 0.05 V for
* inputs 0.2 V to vdd - 0.1 V. Two halves with outputs tied:
* - an nmos_slvt pair (alive for inputs above about 0.25 V) with diode loads on both sides, whose
*   currents are mirrored to the output (so the output is not tied to the pair's tail node);
* - a pmos_slvt five-transistor half (alive for inputs below about 0.45 V), whose output already
*   swings down to vss.
* Tails are 10 uA unit copies (ibn, vbpb).
.subckt cp_rep inp inn out ibn vbpb vdd vss params: wire=0.15f
* NMOS tail, upper: unit copy of the CP diode (10 uA)
Nnt1 tn ibn tnm vss nmos_lvt nfin=4
* NMOS tail, lower
Nnt2 tnm ibn vss vss nmos_lvt nfin=4
* NMOS pair, inp side: nmos_slvt 4 fins at 1.25 uA/fin, Vgs about 0.2 V (tables: 1 uA/fin at 0.195 V)
Nna1 da inp tn vss nmos_slvt nfin=4
* NMOS pair, inn side
Nna2 db inn tn vss nmos_slvt nfin=4
* PMOS diode load of the inp side: pmos_lvt 2 fins
Nda da da vdd vdd pmos_lvt nfin=2
* PMOS diode load of the inn side
Ndb db db vdd vdd pmos_lvt nfin=2
* PMOS mirror of the inp side current, sourcing into out (1:1, same size as Nda)
Nma out da vdd vdd pmos_lvt nfin=2
* PMOS mirror of the inn side current into the NMOS diode dc (1:1)
Nmb dc db vdd vdd pmos_lvt nfin=2
* NMOS diode taking the inn side current: nmos_lvt 2 fins
Ndc dc dc vss vss nmos_lvt nfin=2
* NMOS mirror sinking the inn side current from out (1:1)
Nmc out dc vss vss nmos_lvt nfin=2
* PMOS tail at the output: unit copy of the PMOS diode (10 uA)
Npt1 tp vbpb tpm vdd pmos_lvt nfin=2
* PMOS tail at vdd
Npt2 tpm vbpb vdd vdd pmos_lvt nfin=2
* PMOS pair, inp side: pmos_slvt 4 fins at 1.25 uA/fin (tables: 1 uA/fin at 0.204 V)
Npa1 dp inp tp vdd pmos_slvt nfin=4
* PMOS pair, inn side
Npa2 out inn tp vdd pmos_slvt nfin=4
* NMOS mirror load, diode side: nmos_lvt 2 fins
Npl1 dp dp vss vss nmos_lvt nfin=2
* NMOS mirror load, output side
Npl2 out dp vss vss nmos_lvt nfin=2
Cw_tn tn vss {wire}
Cw_tnm tnm vss {wire}
Cw_da da vss {wire}
Cw_db db vss {wire}
Cw_dc dc vss {wire}
Cw_tp tp vss {wire}
Cw_tpm tpm vss {wire}
Cw_dp dp vss {wire}
.ends cp_rep

* cp_buf: unity-gain dump buffer, out rises with inp; two five-transistor halves with outputs tied
* (an nmos_slvt pair for inputs above about 0.25 V, a pmos_slvt pair for inputs below about
* 0.45 V). Each tail is 80 uA (tail devices 8 x the fins of the diode units: a bias ratio,
* not a matched pair), so either half alone can source or sink a whole 60 uA source.
.subckt cp_buf inp inn out ibn vbpb vdd vss params: wire=0.15f
* NMOS tail, upper: 32 fins = 8 x the 4-fin CP diode unit, 80 uA
Nnt1 tn ibn tnm vss nmos_lvt nfin=32
* NMOS tail, lower
Nnt2 tnm ibn vss vss nmos_lvt nfin=32
* NMOS pair, inp side: nmos_slvt 16 fins at 2.5 uA/fin near balance, Vgs about 0.23 V
* (tables: 2.44 uA/fin at 0.233 V)
Nna1 dna inp tn vss nmos_slvt nfin=16
* NMOS pair, inn side
Nna2 out inn tn vss nmos_slvt nfin=16
* PMOS mirror load, diode side: pmos_slvt 8 fins at 5 uA/fin, Vsg about 0.3 V (tables: 0.329 V
* at 6.58 uA/fin), leaving the pair its drain headroom up to inputs of 0.6 V
Nnl1 dna dna vdd vdd pmos_slvt nfin=8
* PMOS mirror load, output side
Nnl2 out dna vdd vdd pmos_slvt nfin=8
* PMOS tail at the output: 16 fins = 8 x the PMOS diode unit, 80 uA
Npt1 tp vbpb tpm vdd pmos_lvt nfin=16
* PMOS tail at vdd
Npt2 tpm vbpb vdd vdd pmos_lvt nfin=16
* PMOS pair, inp side: pmos_slvt 16 fins at 2.5 uA/fin, Vsg about 0.24 V (tables: 2.9 uA/fin at 0.262 V)
Npa1 dpa inp tp vdd pmos_slvt nfin=16
* PMOS pair, inn side
Npa2 out inn tp vdd pmos_slvt nfin=16
* NMOS mirror load, diode side: nmos_slvt 8 fins at 5 uA/fin, Vgs about 0.27 V (tables 0.268 V
* at 4.49 uA/fin)
Npl1 dpa dpa vss vss nmos_slvt nfin=8
* NMOS mirror load, output side
Npl2 out dpa vss vss nmos_slvt nfin=8
Cw_tn tn vss {wire}
Cw_tnm tnm vss {wire}
Cw_dna dna vss {wire}
Cw_tp tp vss {wire}
Cw_tpm tpm vss {wire}
Cw_dpa dpa vss {wire}
.ends cp_buf
