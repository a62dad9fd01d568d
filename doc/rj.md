# tilehop: random jitter at 6 GHz (an estimate)

Row random_jitter (figure blocks.rj_ps) is the integrated random jitter from 1 to 125 MHz at 6 GHz. The
specification's limit is 4 ps rms, with a stretch of 3 ps. ngspice has no periodic noise analysis and its devices
are silent in transient, so every figure on this page is an estimate from the impulse sensitivity function and
.noise. It is built by `tilehop/bench/rj.py` on schematic benches and is never the jitter of a noiseless transient.
The loop's transfer is the model's (`tilehop.model.pll.Params.open_loop`), so the row's figure is a model figure
whose parameters and noise densities come from the corner's transistor benches.

## Method

1. Operating point. The band of the 5.5 / 6.0 GHz pair is found by the bench's band search
   (`tilehop.bench.common.find_band`), with the ring fit of that band (`ring_fit`), the DAC's code-2 current at
   mid trim (`benches/dac.sp`, bias cell), and the control voltage for 6 GHz from the fit. That voltage is then
   solved on the ISF deck's own ring to within 0.2 % of 6 GHz by Newton steps on the fit's slope, one short run
   each.
2. The ring's impulse sensitivity function (`benches/ring_isf.sp`). The deck is `cells/ring.sp` with the loads of
   `benches/ring.sp` (two 4-fin inverters and wire on osc, an ideal 20 µA into ib, the DAC's current into the
   summing node) at 6 GHz. One transient is run: after 2 ns of start-up, 36 kicks of 2 fC (a trapezoid of 0.67 mA
   with 1 ps edges and a 2 ps top, 0.34 to 0.47 % of qmax) go into n1, n2 and n3 in turn, 5 + 1/36 cycles apart, so
   each node's 12 kicks fall at phases spread over one cycle and the three nodes interleave. Each stage node swings
   from vss to the ring's virtual rail (0.33 to 0.45 V over the control window), not to vdd, so it is read at the
   middle of its own swing: the mean of its least and greatest voltage from 1 to 2 ns, the settled start-up cycles
   before the first kick (0.17 to 0.19 V over the corners). The period runs that space the kicks are read the same
   way. The crossings of the three nodes (both edges) are fitted in one least-squares fit, in which each crossing
   class has its own offset and each stretch between two kicks its own phase and period. Crossings within 1.5
   cycles after a kick are left out. A kick's phase shift is the jump of the cycle count at the kick's time (in
   cycles, positive when the edges come earlier), and Gamma(x) = 2 pi dphi / (q / qmax), with x the kicked node's
   own phase (0 at its rising crossing). qmax is taken as the charge a stage node draws from the ring's supply in a
   cycle, I_dd / (3 f). It only names Gamma's scale and cancels in the phase noise (Gamma / qmax = 2 pi dphi / q).
   The three nodes give one ISF, since the stages are equal, and their samples overlay within a few percent
   (build/rj/typ/rj.json).
3. The ring's noise (`benches/noise_ring.sp`). At 8 instants of the last cycle before the first kick, the three
   stage nodes are held by DC sources at that instant's voltages and .noise gives the short-circuit noise current
   into each (24 phases over the cycle). The stage devices' contributions are taken by name: inverters, band
   switches, restoring inverters, and the rail source, whose noise current reaches the nodes through the
   conducting PMOS. The white density S_w is the density at 6 GHz, and the flicker excess S_f(f) is what lies above
   it at the offset. Hajimiri and Lee's formula with cyclostationary sources is applied per node,
   S_phi(f) = [<Gamma^2 S_w> + <Gamma sqrt(S_f(f))>^2] / (qmax^2 (2 pi f)^2), times three nodes, followed by the
   loop's high-pass |1 / (1 + L)|^2.
4. The bias path at the summing node (`benches/noise_sum.sp`). The deck holds the bias cell, the DAC (code 2, mid
   trim, the band) and the ring with vctrl held and its stage nodes held. The output is the rail source's gate (vbp,
   the summing node) divided by its DC transresistance from a test current into idac, so a current into the DAC's
   input reads as itself and a source at vbp is weighted by the ring's Hz per ampere there. The frequency moves by
   ki (the ring fit's Hz per ampere) times that current, S_phi = (ki / f)^2 S_i |1 / (1 + L)|^2. These sources act
   on the ring's control, so the loop high-passes them as it does the ring's own.
5. The loop's sources at vctrl (`benches/noise_cp.sp`). The deck holds the bias cell, the charge pump with UP and
   DN both on, and the loop filter, with vctrl held at the lock voltage. The output is the Norton noise current into
   vctrl. The charge pump and, through it, the bias cell reach vctrl only during the PFD's reset overlap
   (`benches/pfd.sp`, ref and fb together, 0.6 to 1.1 % of the reference cycle), so white noise is scaled by that
   share and flicker by its square. The filter resistor acts all the time.
   S_phi = (2 pi N / Icp)^2 |L / (1 + L)|^2 S_i (low-pass).
6. The loop. L(s) = Icp Kvco Z(s) / (N s) is the continuous-time equivalent of
   `tilehop.model.pll.Params.open_loop`, as in the model's margins, with N = 24, Icp from `benches/cp.sp` at the
   lock voltage, Kvco from the ring fit there, and the filter as written at the corner's rscale and cscale.
7. Jitter. Every source's S_phi at the output is integrated from 1 to 125 MHz over power-law segments, and
   sigma_t = sqrt(sum) / (2 pi 6 GHz). A source's share is its part of the phase variance.

## Sources

| source (figure rj_share_..._pct) | devices | enters at |
|---|---|---|
| ring | the three stages (inverters, band switches, restoring inverters) and the rail source (NRSs, NRSd), whose noise current reaches the stage nodes through the conducting PMOS as the rail current does | stage nodes (ISF) |
| v2i | the V2I: its twelve degenerated NMOS units NV0..NV11 and their resistors | summing node vbp |
| fixed | the fixed current: the ring's ib diode of two units, its filter resistor Rf (20 kohm on 10 pF) and the twelve units into vbp | summing node vbp |
| summing | the DAC diode at idac (eight units), its copy into vbp (four units), vbp's PMOS diode | summing node vbp |
| dac_out | the DAC's output units and their resistors, steering switches, register, ld clock, dump diode | summing node |
| dac_bias | the DAC's reference path: the ring's copy of I_r into ir (one V2I unit, one fixed-current unit), the DAC's ir diode, its filter (20 kohm, 0.1 pF), the gain and trim stages, the pt diode | summing node |
| bias | the bias cell, through the ring's ib and the charge pump's ibn | summing node and vctrl |
| cp | the charge pump (sources, switches, replica amplifier, dump buffer, clamp) | vctrl, during the reset overlap only |
| filter | the loop filter's R1 (and the preset switches, off) | vctrl |

The IP has no reference buffer cell, and the current-fed ring has no reference voltage, because its V2I is
referred to vss. The reference clock drives the PFD's flip-flop directly.

## Results

Row random_jitter in the CI run of commit 927a965 (2026-12-24), estimate: 2.20 / 2.34 / 2.14 ps at typ / slow /
fast. The row (4 ps) and the stretch (3 ps) are met at every corner.

The breakdown by source was last taken by `python3 -m tilehop.bench.rj --corner C --out build/rj/C` with
TILEHOP_JOBS=1 on commit b3edc36 (2026-12-23, typ and slow 16:08 to 16:10 UTC, fast 16:16 to 16:18 UTC) and was
not rerun on the cells of 927a965 (the degenerated DAC diode and the 100 fF band unit). The crossing of fast
process, 125 C and 0.665 V (R and C -15 %) is block rj of `python3 -m tilehop.study.crossings --case ff_hot_low
--block rj` on the same commit (2026-12-23 16:16 to 16:17 UTC). All figures are estimates (ISF and .noise,
schematic benches; loop transfer from the model).

| figure | typ | slow | fast | ff_hot_low |
|---|---|---|---|---|
| rj_ps (limit 4, stretch 3) | 2.27 | 2.36 | 2.11 | 2.38 |
| rj_ring_ps (the stages and the rail source) | 0.31 | 0.40 | 0.28 | 0.40 |
| each alone (ps): V2I / fixed / summing / DAC out / DAC reference path / bias / CP / R1 | 0.63 / 0.65 / 1.42 / 0.28 / 1.12 / 0.25 / 0.44 / 0.78 | 0.68 / 0.68 / 1.40 / 0.29 / 1.20 / 0.24 / 0.54 / 0.81 | 0.56 / 0.60 / 1.39 / 0.26 / 0.98 / 0.26 / 0.37 / 0.71 | 0.67 / 0.71 / 1.43 / 0.29 / 1.17 / 0.35 / 0.47 / 0.84 |
| stage swing from 1 to 2 ns (V); level read | 0.006 to 0.362; 0.184 | 0.015 to 0.355; 0.185 | 0.002 to 0.370; 0.186 | 0.018 to 0.326; 0.172 |
| Gamma rms; ISF fit residual (fs rms) | 1.28; 19.8 | 1.36; 38.5 | 1.28; 6.7 | 1.43; 8.9 |
| band, vctrl (V), DAC code-2 current (µA) | 11, 0.334, 86.1 | 13, 0.315, 80.1 | 7, 0.367, 106.6 | 5, 0.329, 119.8 |
| ki (GHz/mA), Kvco (GHz/V), fc (MHz), phase margin (degrees) | 7.23, 13.3, 10.4, 61.9 | 7.12, 10.7, 9.31, 61.8 | 6.31, 14.5, 10.2, 59.8 | 5.49, 11.6, 8.41, 57.5 |

The summing node's mirrors are the largest source (1.4 ps), then the DAC's reference path (1.0 to 1.2 ps) and the
filter resistor (0.7 to 0.8 ps). The stages with the rail source stay under 0.5 ps, below the 1.0 ps of the loop
budget in the architecture. At the crossing the ring's gain per ampere is the lowest of the four (5.5 GHz/mA) and so
is the crossover (8.4 MHz).

The DAC's reference path carries more noise than the first DAC's bias line (1.1 against 0.7 ps at typ), because at
code 2 the DAC copies the ring's own current through the copy units, and its gate filter's pole is near 80 MHz. A
pole inside the loop's bandwidth would lag the DAC's share of Kvco (the block interfaces, The multiplying DAC).

The level at which the stages are read moves rj_ps by less than 0.01 ps at every corner. Read at vdd/2 (commit
7f34ba3, the same day) the corners gave 2.27 / 2.36 / 2.11 ps, and the crossing gave no figure because its stages
top out at 0.326 V, under vdd/2 (0.3325 V). The level moves the ISF's rms by up to 5 % (fast: 1.34 at vdd/2, 1.28 at
mid-swing) and the ring's share with it, but the ring is under 3 % of the variance and the other sources do not use
the ISF. The fit's residual varies from run to run with where the kicks fall: 17 to 43 fs at vdd/2 and 7 to 39 fs at
mid-swing.

The phase noise by source at typ is plotted in `doc/plots/phase_noise.png`, drawn by
`tilehop.bench.rj.plot_phase_noise` from build/rj/typ/rj.json (see the plots' notes for the run).

## Checks

- Tests (`tests/test_rj.py`, typed-in inputs in `tests/cases/rj/`): a sampled sinusoidal ISF gives its rms and dc
  exactly, in any sample order, and its negative gives the negative dc; synthetic crossing trains with known kicks
  give their shifts, signs and phases back; Hajimiri's formula agrees with its closed form for white sources, a
  doubled density doubles it, and flicker meets only the dc term; the integrals of a 1/f^2 and a 1/f density over
  1 to 125 MHz agree with their closed forms; the loop's transfers hold at their limits, with |L| = 1 at the model's
  fc; the chopped charge-pump density is checked; .noise files with a NaN, a missing value, a total that
  disagrees, no device lines or none at all raise.
- Tests of the stage crossings: three stage nodes at 6 GHz, as sines (0 to 0.3 V) and as trapezoids (0.02 to
  0.3 V, rising in 0.1 cycle and falling in 0.2 cycle, 0.3 cycle apart), neither reaching vdd/2, with twelve kicks
  of known shift (±1 to 4 thousandths of a cycle, both signs), give their levels, their rising and falling
  crossings, the shifts within 2e-5 cycles and the kicks' phases within 2 mrad. The same nodes upside down give the
  phases 0.3 cycle earlier, so a falling edge read as a rising one shows. A stage that swings less than a quarter of
  vdd over the settled cycles, a window without samples, an ISF file that is missing, garbled or ragged, and a ring
  that does not oscillate raise.
- Time step of the ISF run: at typ, 1 ps steps against the estimate's 2 ps gave Gamma rms 1.846 against 1.873
  (1.4 %) and dc 0.189 against 0.229, and the residual of the crossing fit was 8.2 fs against 8.7 fs (the first
  ring).
- Settling after a kick: at slow, leaving out 1.0 to 3.0 cycles after each kick moves the ISF's rms by less than
  4 %. Its dc moves by up to a factor of two, since it is the difference of large positive and negative parts, but
  it touches only the ring's flicker term (2 % of the variance at slow; the first ring).

## Limits of the estimate

- The PFD's timing noise (the reference's path, with no reference buffer cell), the dividers' and the output
  buffer's jitter, and the reference clock's own noise are not estimated.
- Supply noise (row supply_jitter) and mismatch are not included; the devices are nominal.
- Correlation between the paths of one source is ignored. The bias cell's noise reaches the ring, the DAC and the
  charge pump, and the three are added as powers.
- Noise at the harmonics of the ring is not resolved: the white floor is the stage noise at 6 GHz for every
  harmonic of the ISF.
- The cycle's bias points are frozen: the stage nodes are held, and the rail and the rail source's drain settle to
  DC.
- The summing node acts on frequency quasi-statically, through vbp alone (the rail source's gate), with ki from the
  ring fit.
- The loop is the continuous-time equivalent, with no sampling and no reset pulse in L.
- The ISF is taken at one kick amplitude (2 fC); its linearity in the charge was not checked.

## Cost

Simulation CPU per corner on one core was 130 to 210 s on the first ring (measured by the bench as its children's
CPU time, on a machine at a load of about 11 on 8 cores): 11 ring-deck runs for band search and the ring fit (about
100 s), the ISF run (45 to 56 s) and its 1 to 3 period runs (5 s each), the PFD's reset (23 to 33 s), the DAC (7 s),
8 ring noise runs (4 to 6 s each), the bias-path noise run (12 to 20 s) and the charge pump (2 s).

## Earlier circuits

These estimates were made on superseded cells and are kept for comparison. Why each circuit was replaced is in the
design failures.

| circuit, run | typ | slow | fast | largest sources |
|---|---|---|---|---|
| first ring (starved stages, a V2I of two pairs on a vdd/2 reference), `python3 -m tilehop.bench.rj`, cells of commit 124ba42, 2026-12-21 | 4.34 ps | 3.65 ps | 5.18 ps | V2I 38 to 52 % of the variance, its vdd/2 reference 18 to 24 %, bias cell 15 to 16 %, summing mirror 6 to 18 %; the ring's stages 0.31 to 0.51 ps |
| first ring with 20 kohm on 10 pF gate filters and 5 pF on each side of the vdd/2 divider, bench blocks, CI run of commit 91625d5, 2026-12-21 | 3.07 ps | 2.87 ps | 3.43 ps | V2I 30 to 40 %, bias cell 23 to 29 %, summing mirror 13 to 29 %, DAC bias line 6 to 10 % |
| current-fed ring, bench blocks, CI run of commit 561b28d, 2026-12-22 | 2.69 ps | 2.93 ps | 2.59 ps | summing mirrors 1.4 to 1.6 ps, bias cell 1.5 ps, fixed current 1.0 to 1.2 ps |
| multiplying DAC and the bias cell of units, bench blocks, CI run of commit 03b2db8, 2026-12-22 | 2.22 ps | 2.36 ps | 2.09 ps | summing 1.4 ps, DAC reference path 1.0 to 1.2 ps, filter resistor 0.7 to 0.8 ps |

On the first ring the three resistors of the starving path dominated (typ, noise_sum): the PMOS tails' gate filter
Rfp (20.8 % of the variance), each of the two vdd/2 divider resistors (11.8 % each) and the NMOS tails' gate filter
Rf (9.6 %). A resistor's noise in the band above its pole falls as 1 / (sqrt(R) C), so the gate filters became
20 kohm on 10 pF (the same 0.8 MHz pole, a fifth of the noise power). The bias cell of units later fell from 1.5 to
0.24 ps, because its outputs are many degenerated units and ib's fixed current is filtered in the ring, and the
fixed current from 1.0 to 0.6 ps with its twelve degenerated units.
