# tilehop: random jitter at 6 GHz (an estimate)

Row random_jitter (figure blocks.rj_ps): integrated random jitter from 1 to 125 MHz at 6 GHz, at most 4 ps rms
(stretch 3 ps). ngspice has no periodic noise analysis and its devices are silent in transient, so every figure on
this page is an **estimate from the impulse sensitivity function and .noise**, built by `tilehop/rj.py` on schematic
benches; it is never the jitter of a noiseless transient. The loop's transfer is the model's
(`tilehop.model.Params.open_loop`), so the row's figure is a model figure with its parameters and densities from
this corner's transistor benches.

## Method

1. **Operating point.** The band of the 5.5/6.0 GHz pair by the bench's band search (`tilehop.bench.find_band`), the
   ring fit of that band (`ring_fit`), the DAC's code-2 current at mid trim (`benches/dac.sp`, bias cell), and the
   control voltage for 6 GHz from the fit, then solved on the ISF deck's own ring to within 0.2 % of 6 GHz (Newton
   steps on the fit's slope, one short run each).
2. **The ring's impulse sensitivity function** (`benches/ring_isf.sp`): the ring as `cells/ring.sp` with the loads
   of `benches/ring.sp` (two 4-fin inverters and wire on osc, an ideal 20 uA into ib, the DAC's current into the
   summing node), 6 GHz. One transient: after 2 ns of start-up, 36 kicks of 2 fC (a trapezoid of 0.67 mA, 1 ps
   edges, 2 ps top; 0.34 to 0.47 % of qmax) into n1, n2, n3 in turn, 5 + 1/36 cycles apart, so each node's 12 kicks
   fall at phases spread over one cycle and the three nodes interleave. Each stage node swings from vss to the
   ring's virtual rail (0.33 to 0.45 V over the control window), not to vdd, so it is read at the middle of its own
   swing: the mean of its least and greatest voltage from 1 to 2 ns, the settled start-up cycles before the first
   kick (0.17 to 0.19 V over the corners). The period runs that space the kicks are read the same way. The crossings
   of the three nodes (both edges) are fitted in one least-squares fit: each crossing class has its offset, each stretch between two kicks
   its own phase and period; the crossings within 1.5 cycles after a kick are left out. A kick's phase shift is the
   jump of the cycle count at the kick's time (cycles, positive: edges earlier), and
   Gamma(x) = 2 pi dphi / (q / qmax), x the kicked node's own phase (0 at its rising crossing). qmax is taken as
   the charge a stage node draws from the ring's supply a cycle, I_dd / (3 f); it only names Gamma's scale and
   cancels in the phase noise (Gamma / qmax = 2 pi dphi / q). The three nodes give one ISF (equal stages): their
   samples overlay within a few percent (build/rj/typ/rj.json).
3. **The ring's noise** (`benches/noise_ring.sp`): at 8 instants of the last cycle before the first kick, the three
   stage nodes are held by DC sources at that instant's voltages and .noise gives the short-circuit noise current
   into each (24 phases over the cycle); the stage devices' contributions (inverters, band switches, restoring
   inverters, and the rail source, whose noise current reaches the nodes through the conducting PMOS) are taken by
   name. The white density S_w is the density at 6 GHz, the flicker excess S_f(f)
   what lies above it at the offset. Hajimiri and Lee's formula with cyclostationary sources, per node:
   S_phi(f) = [<Gamma^2 S_w> + <Gamma sqrt(S_f(f))>^2] / (qmax^2 (2 pi f)^2), times three nodes; then the loop's
   high-pass |1 / (1 + L)|^2.
4. **The bias path at the summing node** (`benches/noise_sum.sp`): bias cell, DAC (code 2, mid trim, the band) and
   the ring with vctrl held and its stage nodes held; the output is the rail source's gate (vbp, the summing node)
   divided by its DC transresistance from a test current into idac, so a current into the DAC's input reads as
   itself. The frequency moves by ki (the ring fit's Hz per ampere) times that
   current: S_phi = (ki / f)^2 S_i |1 / (1 + L)|^2. These sources act on the ring's control, so the loop high-passes
   them as it does the ring's own.
5. **The loop's sources at vctrl** (`benches/noise_cp.sp`): bias cell, charge pump with UP and DN both on, and the
   loop filter, vctrl held at the lock voltage: the Norton noise current into vctrl. The charge pump and the bias
   cell (through it) reach vctrl only during the PFD's reset overlap (`benches/pfd.sp`, ref and fb together: 0.6
   to 1.1 % of the reference cycle): white by that share, flicker by its square; the filter resistor all the time.
   S_phi = (2 pi N / Icp)^2 |L / (1 + L)|^2 S_i (low-pass).
6. **The loop**: L(s) = Icp Kvco Z(s) / (N s) of `tilehop.model.Params.open_loop` (continuous-time equivalent, as
   the model's margins), N = 24, Icp from `benches/cp.sp` at the lock voltage, Kvco from the ring fit there, the
   filter as written at the corner's rscale and cscale.
7. **Jitter**: every source's S_phi at the output integrated from 1 to 125 MHz (power-law segments), sigma_t =
   sqrt(sum) / (2 pi 6 GHz); a source's share is its part of the phase variance.

## Sources

| source (figure rj_share_..._pct) | devices | enters |
|---|---|---|
| ring | the three stages: inverters, band switches, restoring inverters, and the rail source (NRSs, NRSd), whose noise current reaches the stage nodes through the conducting PMOS as the rail current does | stage nodes (ISF) |
| v2i | the V2I: its twelve degenerated NMOS units NV0..NV11 and their resistors | summing node vbp |
| fixed | the fixed current: the ring's ib diode of two units, its filter resistor Rf (20 kohm on 10 pF) and the twelve units into vbp | summing node vbp |
| summing | the DAC diode at idac (eight units), its copy into vbp (four units), vbp's PMOS diode | summing node vbp |
| dac_out | the DAC's output units and their resistors, steering switches, register, ld clock, dump diode | summing node |
| dac_bias | the DAC's reference path: the ring's copy of I_r into ir (one V2I unit, one fixed-current unit), the DAC's ir diode, its filter (20 kohm, 0.1 pF), the gain and trim stages, pt diode (first DAC: ibp diode, triode device, static filter, band and trim stages) | summing node |
| bias | the bias cell, through the ring's ib and the charge pump's ibn (the first bias cell also through the DAC's ibp) | summing node and vctrl |
| cp | the charge pump (sources, switches, replica amplifier, dump buffer, clamp) | vctrl, reset overlap only |
| filter | the loop filter's R1 (and the preset switches, off) | vctrl |

**Reference buffer.** The IP has no reference buffer cell, and the current-fed ring has no reference voltage: its
V2I is referred to vss. The first ring's V2I reference (vdd/2 from two resistors with 5 pF to each rail, the source
"vref" in the figures of the first ring below) stood for one. The reference clock drives the PFD's flip-flop
directly; the PFD's own timing noise is not estimated (below).

The output of the summing path's noise run (benches/noise_sum.sp) is vbp, the rail source's gate, divided by its
transresistance from a test current into idac, so a current into idac reads as itself and a source at vbp is
weighted by the ring's Hz per ampere there.

## Figures of the first ring

The first ring's estimate (starved stages, a V2I of two pairs on a vdd/2 reference), kept for the record; the
current-fed ring's figures are in the README's results table (the CI run it names) and in the last section below.
Estimate (ISF and .noise, schematic benches; loop transfer: model), `python3 -m tilehop.rj --corner C --out
build/rj/C` with TILEHOP_JOBS=1, 2026-12-21 (typ and slow 10:14 to 10:19, fast 10:19 to 10:23 UTC), cells of
commit 124ba42 (the same as c1b7266's).

| figure | typ | slow | fast |
|---|---|---|---|
| **rj_ps** (limit 4, stretch 3) | **4.34** | **3.65** | **5.18** |
| rj_ring_ps (the ring's stages alone) | 0.35 | 0.51 | 0.31 |
| share: ring | 0.7 % | 2.0 % | 0.4 % |
| share: V2I | 43.5 % | 37.7 % | 52.0 % |
| share: V2I reference (vdd/2) | 23.5 % | 17.7 % | 20.4 % |
| share: summing mirror | 8.0 % | 17.7 % | 5.5 % |
| share: DAC output | 0.8 % | 1.2 % | 0.6 % |
| share: DAC bias line | 5.0 % | 4.0 % | 3.7 % |
| share: bias cell | 15.0 % | 16.2 % | 14.9 % |
| share: charge pump | 0.8 % | 1.1 % | 0.4 % |
| share: filter resistor | 2.7 % | 2.4 % | 2.0 % |
| each alone (ps): V2I / vref / summing / DAC out / DAC bias / bias / CP / R1 | 2.86 / 2.10 / 1.22 / 0.39 / 0.97 / 1.68 / 0.38 / 0.71 | 2.24 / 1.54 / 1.54 / 0.40 / 0.73 / 1.47 / 0.39 / 0.56 | 3.73 / 2.34 / 1.22 / 0.40 / 1.00 / 2.00 / 0.35 / 0.74 |
| the bias cell through the charge pump (ps) | 0.19 | 0.22 | 0.16 |
| free-running ring L(1 MHz) (dBc/Hz); least for its power (7.33 kT/P) | -94.4; -97.8 | -93.7; -95.4 | -94.6; -99.6 |
| Gamma rms / dc / largest | 1.84 / 0.22 / 3.27 | 1.71 / 0.12 / 2.93 | 1.88 / 0.24 / 3.46 |
| band, vctrl (V), DAC code-2 current (uA) | 11, 0.356, 58.0 | 14, 0.374, 74.1 | 9, 0.355, 52.3 |
| ki (GHz/mA), Kvco (GHz/V), Icp (uA) | 9.90, 11.2, 59.7 | 6.78, 5.22, 59.4 | 11.4, 15.3, 59.9 |
| fc (MHz), phase margin (degrees) at 6 GHz | 8.09, 61.3 | 4.53, 58.6 | 9.65, 60.3 |
| charge pump's share of the reference cycle | 0.78 % | 1.06 % | 0.60 % |
| ISF fit residual (fs rms) | 8.7 | 32.9 | 4.8 |
| simulation CPU a corner, one core (s) | 177 to 210 | 130 to 153 | 194 to 201 |

The row is missed at typ (4.34 ps) and at fast (5.18 ps), the worst corner, and met at slow (3.65 ps); the stretch
(3 ps) is missed at every corner. The plot `doc/plots/phase_noise.png` shows the phase noise at the output by
source at typ (drawn by `tilehop.rj.plot_phase_noise` from build/rj/typ/rj.json).

### What the breakdown says

- The ring's own stages are small: 0.31 to 0.51 ps, against 1.0 ps in the plan's budget (the architecture's loop
  budget); free-running they sit 2 to 5 dB above the least phase noise a ring can have at their power.
- Before the change below (the ring with 100 kohm gate filters on 2 pF and 0.5 pF of reference decoupling a side;
  4.34 / 3.65 / 5.18 ps): the starving path is most of it: V2I, its reference, summing mirror, DAC and bias cell
  carry 95 to 97 % of the variance, about 4.2 ps at typ against the plan's 0.9 ps. Read device by device (typ,
  noise_sum), the largest are
  three resistors: the PMOS tails' gate filter Rfp (20.8 % of the variance), each of the two vdd/2 divider
  resistors Rr1, Rr2 (11.8 % each) and the NMOS tails' gate filter Rf (9.6 %); then the bias cell's core (nmp2s
  5.0 %, nmn1s 3.1 %, Rcore 3.1 %), the V2I's PMOS diode NPD and the summing diode's lower device (3 % each). The
  gate filters' poles (0.8 MHz) sit at the band's lower edge, so their 100 kohm thermal noise passes into the band;
  the divider's 20 kohm against 1 pF puts its pole at 8 MHz, inside the band.
- The change made (cells/ring.sp, 2026-12-21): a resistor's noise in the band above its pole falls as
  1 / (sqrt(R) C), so the gate filters are 20 kohm on 10 pF (the same 0.8 MHz pole and 0.2 us time constant, a fifth
  of the noise power) and the divider has 5 pF to each rail (its pole at 0.8 MHz, below the band; Cr1 = Cr2 keeps
  ref at vdd/2 at every frequency, the ratio the supply-ripple path needs). Run by hand on a copy of the ring
  (`python3 -m tilehop.rj`, 2026-12-21 10:27-10:40 UTC): 3.07 / 2.87 / 3.43 ps at typ / slow / fast; the vdd/2
  reference falls from 2.10 to 0.45 ps and the V2I from 2.86 to 1.86 ps at typ; Rfp 8.0 / 4.8 / 12.8 %, Rf 3.0 / 1.9
  / 4.5 %, Rr1 and Rr2 about 1 % each of the variance. The bias cell (25 to 29 %) and the V2I's PMOS diode and the
  summing diode are the largest left. Its costs: 25 pF more capacitance, the bias's settling after pd to 0.1 % of
  frequency 2.17 against 2.00 us at typ (within 0.3 % by band search's first count either way), supply_jitter
  within 0.6 %. In the sign-off (part "random jitter" of bench blocks, CI run of commit 91625d5, 2026-12-21): rj_ps
  3.07 / 2.87 / 3.43 ps, row random_jitter met at every corner, the stretch row (3 ps) missed at typ and fast; shares
  of the variance: V2I 37 / 30 / 40 %, bias cell 25 / 23 / 29 %, summing mirror 16 / 29 / 13 %, DAC bias line
  10 / 6 / 8 %, filter resistor 5 / 4 / 5 %, vdd/2 reference 2 / 1 / 2 %, ring 1 / 3 / 1 %.
- The filter resistor gives 0.56 to 0.74 ps (the plan's 0.7 ps) and the charge pump 0.35 to 0.39 ps (the plan's 0.3).
- The DAC: 0.73 to 1.00 ps from its bias line and 0.39 to 0.40 ps from its output; the bias cell 1.5 to 2.0 ps in
  all, of which 0.16 to 0.22 ps through the charge pump.

## Checks

- Tests (`tests/test_rj.py`, typed-in inputs in `tests/cases/rj/`): a sampled sinusoidal ISF gives its rms and dc
  exactly, in any sample order, and its negative the negative dc; synthetic crossing trains with known kicks give
  their shifts, signs and phases back; Hajimiri's formula against its closed form for white sources, a doubled
  density doubles it, flicker meets only the dc term; the integral of a 1/f^2 and a 1/f density over 1-125 MHz
  against their closed forms; the loop's transfers at their limits and |L| = 1 at the model's fc; the chopped
  charge-pump density; .noise files with a NaN, a missing value, a total that disagrees, no device lines, or none
  at all raise.
- Tests of the stage crossings: three stage nodes at 6 GHz, as sines (0 to 0.3 V) and as trapezoids (0.02 to
  0.3 V, rising in 0.1 cycle and falling in 0.2 cycle, 0.3 cycle apart), neither reaching vdd/2, with twelve kicks of
  known shift (±1 to 4 thousandths of a cycle, both signs), give their levels, their rising and falling crossings,
  the shifts within 2e-5 cycles and the kicks' phases within 2 mrad. The same nodes upside down give the phases 0.3
  cycle earlier, so a falling edge read as a rising one shows. A stage that swings less than a quarter of vdd over
  the settled cycles, a window without samples, an ISF file that is missing, garbled or ragged, and a ring that does
  not oscillate raise.
- Time step of the ISF run: at typ, 1 ps steps against the estimate's 2 ps gave Gamma rms 1.846 against 1.873
  (1.4 %) and dc 0.189 against 0.229; the residual of the crossing fit was 8.2 fs against 8.7 fs.
- Settling after a kick: at slow, leaving out 1.0 to 3.0 cycles after each kick moves the ISF's rms within 4 %; its
  dc moves by up to a factor of two (it is the difference of large positive and negative parts), which touches only
  the ring's flicker term (2 % of the variance at slow).

## What it does not cover

- The PFD's timing noise (the reference's path: no reference buffer cell), the dividers' and the output buffer's
  jitter, and the reference clock's own noise.
- Supply noise (row supply_jitter) and mismatch (nominal devices only).
- Correlation between the paths of one source: the bias cell's noise reaches the ring, the DAC and the charge pump;
  the three are added as powers.
- Noise at the harmonics of the ring: the white floor is the stage noise at 6 GHz for every harmonic of the ISF.
- The cycle's bias points are frozen: the stage nodes are held, the rail and the rail source's drain settle to DC.
- The summing node's effect on frequency: quasi-static, through vbp alone (the rail source's gate), ki from the
  ring fit (an ideal 40 uA at the window centre).
- The loop: the continuous-time equivalent (no sampling, no reset pulse in L).
- The ISF is taken at one amplitude of kick (2 fC); its linearity in the charge was not checked.

## Cost

Simulation CPU a corner on one core: 130 to 210 s (measured by `python3 -m tilehop.rj` as its children's CPU time,
on a machine under a load of about 11 on 8 cores): 11 ring-deck runs of band search and ring fit (about 100 s), the
ISF run (45 to 56 s) and its 1 to 3 period runs (5 s each), the PFD's reset (23 to 33 s), the DAC (7 s), 8 ring
noise runs (4 to 6 s each), the bias-path noise run (12 to 20 s), the charge pump (2 s).

## Figures of the current-fed ring

Estimate (ISF and .noise, schematic benches; loop transfer: model), part "random jitter" of bench blocks, CI run of
commit 561b28d (2026-12-22; the ring decks of the later CI run of commit f6c8da2 are the same, and its figures are
the README's):

| figure | typ | slow | fast |
|---|---|---|---|
| **rj_ps** (limit 4, stretch 3) | **2.69** | **2.93** | **2.59** |
| rj_ring_ps (the stages and the rail source) | 0.33 | 0.41 | 0.32 |
| each alone (ps): V2I / fixed / summing / DAC out / DAC bias / bias / CP / R1 | 0.67 / 1.05 / 1.43 / 0.27 / 0.68 / 1.48 / 0.42 / 0.79 | 0.72 / 1.17 / 1.56 / 0.32 / 0.78 / 1.55 / 0.54 / 0.82 | 0.60 / 0.98 / 1.36 / 0.23 / 0.60 / 1.55 / 0.34 / 0.72 |
| free-running ring L(1 MHz) (dBc/Hz); least for its power (7.33 kT/P) | -94.3; -96.2 | -93.0; -94.4 | -94.6; -98.3 |
| Gamma rms; ISF fit residual (fs rms) | 1.29; 23.5 | 1.35; 16.6 | 1.41; 41.8 |
| band, vctrl (V), DAC code-2 current (uA) | 11, 0.344, 62.0 | 13, 0.303, 90.7 | 7, 0.383, 61.2 |
| ki (GHz/mA), Kvco (GHz/V), fc (MHz), phase margin (degrees) | 7.21, 13.5, 9.55, 61.9 | 7.17, 10.8, 8.48, 61.8 | 6.27, 14.6, 9.33, 59.9 |

The row is met at every corner and so is the stretch (3 ps). The V2I, now a degenerated NMOS, gives 0.6 to 0.7 ps
(the first ring's two pairs and their reference 1.9 to 2.9 ps); the largest sources are the summing node's
mirrors (1.4 to 1.6 ps) and the bias cell (1.5 ps), then the fixed current (1.0 to 1.2 ps: ib's filter and its six
copies); the stages with the rail source stay under 0.5 ps.

## Figures of the multiplying DAC and the bias cell of units

Estimate (ISF and .noise, schematic benches; loop transfer: model), part "random jitter" of bench blocks, CI run of
commit 03b2db8 (2026-12-22; filter for fc 11 MHz):

| figure | typ | slow | fast |
|---|---|---|---|
| **rj_ps** (limit 4, stretch 3) | **2.22** | **2.36** | **2.09** |
| rj_ring_ps (the stages and the rail source) | 0.31 | 0.40 | 0.27 |
| each alone (ps): V2I / fixed / summing / DAC out / DAC reference path / bias / CP / R1 | 0.62 / 0.63 / 1.38 / 0.27 / 1.10 / 0.24 / 0.44 / 0.78 | 0.68 / 0.68 / 1.40 / 0.29 / 1.20 / 0.24 / 0.54 / 0.81 | 0.56 / 0.60 / 1.38 / 0.25 / 0.98 / 0.26 / 0.37 / 0.71 |
| Gamma rms; ISF fit residual (fs rms) | 1.31; 23.7 | 1.37; 16.0 | 1.30; 42.2 |
| band, vctrl (V), DAC code-2 current (uA) | 11, 0.334, 86.1 | 13, 0.315, 80.1 | 7, 0.367, 106.6 |
| ki (GHz/mA), Kvco (GHz/V), fc (MHz), phase margin (degrees) | 7.23, 13.3, 10.4, 61.9 | 7.11, 10.7, 9.31, 61.8 | 6.29, 14.5, 10.2, 59.8 |

The bias cell of units falls from 1.5 to 0.24 ps (its outputs are many degenerated units, and ib's fixed current is
filtered in the ring); the fixed current from 1.0 to 0.6 ps (its twelve degenerated units). The DAC's reference path
rises from 0.7 to 1.1 ps: at code 2 the DAC copies the ring's own current through the copy units, and its gate
filter's pole is now near 80 MHz (it was 0.8 MHz: a pole inside the loop's bandwidth would lag the DAC's share of
Kvco, doc/blocks.md). The summing node's mirrors stay the largest (1.4 ps).

## Figures with the stages read at the middle of their swing

Estimate from the ISF and .noise (schematic benches; loop transfer: model), `python3 -m tilehop.rj --corner C --out
build/rj/C` with TILEHOP_JOBS=1 on commit b3edc36, 2026-12-23 (typ and slow 16:08 to 16:10 UTC, fast 16:16 to 16:18
UTC). The crossing of fast process, 125 C and 0.665 V (R and C -15 %) is block rj of `python3 -m tilehop.crossings
--case ff_hot_low --block rj`, on the same commit, 2026-12-23 16:16 to 16:17 UTC.

| figure | typ | slow | fast | ff_hot_low |
|---|---|---|---|---|
| **rj_ps** (limit 4, stretch 3) | **2.27** | **2.36** | **2.11** | **2.38** |
| rj_ring_ps (the stages and the rail source) | 0.31 | 0.40 | 0.28 | 0.40 |
| each alone (ps): V2I / fixed / summing / DAC out / DAC reference path / bias / CP / R1 | 0.63 / 0.65 / 1.42 / 0.28 / 1.12 / 0.25 / 0.44 / 0.78 | 0.68 / 0.68 / 1.40 / 0.29 / 1.20 / 0.24 / 0.54 / 0.81 | 0.56 / 0.60 / 1.39 / 0.26 / 0.98 / 0.26 / 0.37 / 0.71 | 0.67 / 0.71 / 1.43 / 0.29 / 1.17 / 0.35 / 0.47 / 0.84 |
| stage swing from 1 to 2 ns (V); level read | 0.006 to 0.362; 0.184 | 0.015 to 0.355; 0.185 | 0.002 to 0.370; 0.186 | 0.018 to 0.326; 0.172 |
| Gamma rms; ISF fit residual (fs rms) | 1.28; 19.8 | 1.36; 38.5 | 1.28; 6.7 | 1.43; 8.9 |
| band, vctrl (V), DAC code-2 current (uA) | 11, 0.334, 86.1 | 13, 0.315, 80.1 | 7, 0.367, 106.6 | 5, 0.329, 119.8 |
| ki (GHz/mA), Kvco (GHz/V), fc (MHz), phase margin (degrees) | 7.23, 13.3, 10.4, 61.9 | 7.12, 10.7, 9.31, 61.8 | 6.31, 14.5, 10.2, 59.8 | 5.49, 11.6, 8.41, 57.5 |

The row is met at the three corners and at the crossing, and so is the stretch (3 ps). Read at vdd/2 (the same
commit's parent, 7f34ba3, run the same way on the same day) the corners gave 2.27 / 2.36 / 2.11 ps, the figures of
the CI run of commit bb84360, and the crossing gave no figure: its stages top out at 0.326 V, under vdd/2 (0.3325 V). The level
moves rj_ps by less than 0.01 ps at every corner. It moves the ISF's rms by up to 5 % (fast: 1.34 at vdd/2, 1.28 at
mid-swing) and the ring's own share with it (0.29 to 0.28 ps at fast), but the ring is under 3 % of the variance, and
the other sources do not use the ISF. The fit's residual changes from run to run with where the kicks fall (the
period that spaces them is now read at mid-swing too), 17 to 43 fs at vdd/2 and 7 to 39 fs at mid-swing. At the
crossing the summing node's mirrors stay the largest source (1.43 ps); the ring's gain per ampere is the lowest of
the four (5.5 GHz/mA), and the crossover the lowest (8.4 MHz).
