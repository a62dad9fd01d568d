* cp: current-steering charge pump of tilehop.
* Six copies of the ibn unit sink DN, and six pmos units on vbp source UP. A replica branch servoes vbp so that
* UP equals DN at vctrl over the whole window. Both sources always run and are steered to vctrl or to a dump node
* that a buffer holds at vctrl. A clamp sinks current from vctrl above vlim = 0.771 vdd.
.subckt cp up upb dn dnb vctrl ibn vdd vss params: wire=0.15f

* bias reference unit
* 2.5 uA a fin keeps the DN copies in saturation down to about 0.1 V (2 fins lost 12 % of DN at vctrl = 0.2 V)
Nbd1 ibn ibn nbd vss nmos_lvt nfin=4
Nbd2 nbd ibn vss vss nmos_lvt nfin=4
Cw_nbd nbd vss {wire}

* dn source, six units
* six separate copies of the reference unit, 60 uA
Ndn1a sn ibn dnm1 vss nmos_lvt nfin=4
Ndn1b dnm1 ibn vss vss nmos_lvt nfin=4
Ndn2a sn ibn dnm2 vss nmos_lvt nfin=4
Ndn2b dnm2 ibn vss vss nmos_lvt nfin=4
Ndn3a sn ibn dnm3 vss nmos_lvt nfin=4
Ndn3b dnm3 ibn vss vss nmos_lvt nfin=4
Ndn4a sn ibn dnm4 vss nmos_lvt nfin=4
Ndn4b dnm4 ibn vss vss nmos_lvt nfin=4
Ndn5a sn ibn dnm5 vss nmos_lvt nfin=4
Ndn5b dnm5 ibn vss vss nmos_lvt nfin=4
Ndn6a sn ibn dnm6 vss nmos_lvt nfin=4
Ndn6b dnm6 ibn vss vss nmos_lvt nfin=4
Cw_dnm1 dnm1 vss {wire}
Cw_dnm2 dnm2 vss {wire}
Cw_dnm3 dnm3 vss {wire}
Cw_dnm4 dnm4 vss {wire}
Cw_dnm5 dnm5 vss {wire}
Cw_dnm6 dnm6 vss {wire}
Cw_sn sn vss {wire}

* up source, six units on vbp
* 4 fins rather than 2 so that at slow and the window top (0.465 V) a unit still carries 10 uA with vbp above vss
Nup1b upm1 vbp vdd vdd pmos_lvt nfin=4
Nup1a sp vbp upm1 vdd pmos_lvt nfin=4
Nup2b upm2 vbp vdd vdd pmos_lvt nfin=4
Nup2a sp vbp upm2 vdd pmos_lvt nfin=4
Nup3b upm3 vbp vdd vdd pmos_lvt nfin=4
Nup3a sp vbp upm3 vdd pmos_lvt nfin=4
Nup4b upm4 vbp vdd vdd pmos_lvt nfin=4
Nup4a sp vbp upm4 vdd pmos_lvt nfin=4
Nup5b upm5 vbp vdd vdd pmos_lvt nfin=4
Nup5a sp vbp upm5 vdd pmos_lvt nfin=4
Nup6b upm6 vbp vdd vdd pmos_lvt nfin=4
Nup6a sp vbp upm6 vdd pmos_lvt nfin=4
Cw_upm1 upm1 vss {wire}
Cw_upm2 upm2 vss {wire}
Cw_upm3 upm3 vss {wire}
Cw_upm4 upm4 vss {wire}
Cw_upm5 upm5 vss {wire}
Cw_upm6 upm6 vss {wire}
Cw_sp sp vss {wire}

* steering switches
* 12 fins keep the drop under 0.1 V at the slow window top, where 6 fins left the UP stack without headroom
Nsup sp upb vctrl vdd pmos_slvt nfin=12
* each dump switch equals its vctrl switch, so the source sees the same drop either way
Nsud sp up dump vdd pmos_slvt nfin=12
Nsdn vctrl dn sn vss nmos_slvt nfin=12
Nsdd dump dnb sn vss nmos_slvt nfin=12

* replica branch, sets vbp
Nrn1 snr ibn rnm vss nmos_lvt nfin=4
Nrn2 rnm ibn vss vss nmos_lvt nfin=4
* always-on switches at the current density of Nsdn and Nsup (10 uA on 2 fins)
Nrsn x vdd snr vss nmos_slvt nfin=2
Nrsp spr vss x vdd pmos_slvt nfin=2
Nrp1 spr vbp rpm vdd pmos_lvt nfin=4
Nrp2 rpm vbp vdd vdd pmos_lvt nfin=4
Cw_rnm rnm vss {wire}
Cw_snr snr vss {wire}
Cw_spr spr vss {wire}
Cw_rpm rpm vss {wire}
Cw_x x vss {wire}
Cw_vbp vbp vss {wire}
* vctrl filtered at 20 ns, so that the replica ignores the zero resistor's ripple during a pulse. Unfiltered,
* a 90 mV step of vctrl pulled vbp down and UP delivered 50 % extra charge.
Rvf vctrl vcf {100k*rscale}
Cvf vcf vss {200f*cscale}
Cw_vcf vcf vss {wire}
Xrep x vcf vbp ibn vbpb vdd vss cp_rep wire={wire}
* miller compensation, unity gain near 50 MHz, between the loop bandwidth and the x node pole
Cc vbp ncz {1p*cscale}
* above 1/gm of the replica pmos (about 4 k), moves the zero into the left half plane
Rz ncz x {20k*rscale}
Cw_ncz ncz vss {wire}

* pmos bias for the amplifier tails
Npbn1 vbpb ibn pbnm vss nmos_lvt nfin=4
Npbn2 pbnm ibn vss vss nmos_lvt nfin=4
* 2 fins, it only biases the tails and need not match the UP units
Npbd1 vbpb vbpb pbdm vdd pmos_lvt nfin=2
Npbd2 pbdm vbpb vdd vdd pmos_lvt nfin=2
Cw_pbnm pbnm vss {wire}
Cw_pbdm pbdm vss {wire}
Cw_vbpb vbpb vss {wire}

* dump buffer
Xbuf vctrl dump dump ibn vbpb vdd vss cp_buf wire={wire}
* holds dump within about 30 mV for a 60 uA imbalance over 50 ps, faster than the buffer can answer
Cdump dump vss {100f*cscale}
Cw_dump dump vss {wire}

* clamp
* vlim is a resistor ratio, so neither the resistor spread nor the bias current moves it. A drop of 16 k times
* the bias current fell to 0.44 V at slow and cut the window top. With 40 mV of overdrive the clamp sits near
* vdd - 0.12 V.
Rlim vdd vlim {16k*rscale}
Rlimb vlim vss {54k*rscale}
Nct1 ctl ibn ctm vss nmos_lvt nfin=4
Nct2 ctm ibn vss vss nmos_lvt nfin=4
* weak inversion (gm/Id about 25), so 80 mV below the limit steers about 90 % away
Ncp1 cdi vlim ctl vss nmos_lvt nfin=4
Ncp2 clo vctrl ctl vss nmos_lvt nfin=4
Ncl1 cdi cdi vdd vdd pmos_lvt nfin=2
Ncl2 clo cdi vdd vdd pmos_lvt nfin=2
* its gate cannot fall below the tail node (about vctrl - 0.3 V), so 32 fins are needed for 90 uA, above the
* 60 uA of UP (16 fins left the clamp 70 mV above vlim)
Nclamp vss clo vctrl vdd pmos_lvt nfin=32
Cw_vlim vlim vss {wire}
Cw_ctl ctl vss {wire}
Cw_ctm ctm vss {wire}
Cw_cdi cdi vss {wire}
Cw_clo clo vss {wire}
.ends cp

* cp_rep: replica amplifier with an nmos and a pmos half tied at out, so that it works for inputs of 0.2 V to
* vdd - 0.1 V and its output swings to near vss
.subckt cp_rep inp inn out ibn vbpb vdd vss params: wire=0.15f

* nmos half
Nnt1 tn ibn tnm vss nmos_lvt nfin=4
Nnt2 tnm ibn vss vss nmos_lvt nfin=4
Nna1 da inp tn vss nmos_slvt nfin=4
Nna2 db inn tn vss nmos_slvt nfin=4
* diode loads mirrored to out, so that the output is not tied to the pair's tail node
Nda da da vdd vdd pmos_lvt nfin=2
Ndb db db vdd vdd pmos_lvt nfin=2
Nma out da vdd vdd pmos_lvt nfin=2
Nmb dc db vdd vdd pmos_lvt nfin=2
Ndc dc dc vss vss nmos_lvt nfin=2
Nmc out dc vss vss nmos_lvt nfin=2

* pmos half
Npt1 tp vbpb tpm vdd pmos_lvt nfin=2
Npt2 tpm vbpb vdd vdd pmos_lvt nfin=2
Npa1 dp inp tp vdd pmos_slvt nfin=4
Npa2 out inn tp vdd pmos_slvt nfin=4
Npl1 dp dp vss vss nmos_lvt nfin=2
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

* cp_buf: unity-gain dump buffer of two five-transistor halves with their outputs tied
.subckt cp_buf inp inn out ibn vbpb vdd vss params: wire=0.15f

* nmos half
* 80 uA tails (8 times the diode unit, a bias ratio and not a matched pair), so either half alone can take a
* whole 60 uA source
Nnt1 tn ibn tnm vss nmos_lvt nfin=32
Nnt2 tnm ibn vss vss nmos_lvt nfin=32
Nna1 dna inp tn vss nmos_slvt nfin=16
Nna2 out inn tn vss nmos_slvt nfin=16
* about 0.3 V of Vsg leaves the pair its headroom up to inputs of 0.6 V
Nnl1 dna dna vdd vdd pmos_slvt nfin=8
Nnl2 out dna vdd vdd pmos_slvt nfin=8

* pmos half
Npt1 tp vbpb tpm vdd pmos_lvt nfin=16
Npt2 tpm vbpb vdd vdd pmos_lvt nfin=16
Npa1 dpa inp tp vdd pmos_slvt nfin=16
Npa2 out inn tp vdd pmos_slvt nfin=16
Npl1 dpa dpa vss vss nmos_slvt nfin=8
Npl2 out dpa vss vss nmos_slvt nfin=8
Cw_tn tn vss {wire}
Cw_tnm tnm vss {wire}
Cw_dna dna vss {wire}
Cw_tp tp vss {wire}
Cw_tpm tpm vss {wire}
Cw_dpa dpa vss {wire}
.ends cp_buf
