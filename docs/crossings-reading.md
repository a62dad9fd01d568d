This run is of the multiplying DAC, the ring's unit mirrors, the bias cell of units and the 11 MHz filter (the
figures of the first ring and first bias cell are in the git history of this page, run of 2026-12-21).

The bias cell of units keeps its currents within 0.86 to 1.19 of design at every case (ib 17.2 to 23.8 uA, ibn 8.6
to 11.9 uA; the first bias cell spread 0.70 to 1.56), and the charge pump's current stays 59.1 to 60.3 uA. The DAC is
monotonic at every case with its reference at both ends of the window, |DNL| at most 0.08 LSB (the first DAC's top
codes shrank to 0.73 LSB at ff_hot_low for lack of headroom; the multiplying DAC's code-15 current at mid trim is
0.28 to 0.61 mA at the window's bottom and 0.65 to 1.08 mA at its top over the cases, in the DAC bench with the ring's
DAC diode as its load). two_point_nominal is met at every case (0.12 to 0.73 % after
the calibration's search, untrimmed +0.4 to +4.6 %: the multiplying DAC's gain no longer follows the bias cell's
corner). preset_hold, dac_ld_step, range_high and band_overlap are met at every case.

Four checks are not passed:

- ff_hot_low, range_low with the bias cell's own ib (block ring_ib): band 0 at the window's bottom runs 3.16 GHz,
  over range_low's 3.0 GHz (2.99 GHz with the ring bench's ideal 20 uA, block ring). Cause: ib is 22.9 uA there
  (1.15 of design; the first bias cell gave 31.2 uA and 3.54 GHz), and the V2I's units, fast and hot, still carry
  current at vctrl 0.20 V. The 3.0 GHz channel lies just out of reach at this crossing (signoff/pending,
  crossing-range).
- ss_cold, range_low with the bias cell's ib: no figure (FAIL): band 0 at the window's bottom runs too slowly for the
  ring deck's 2 ns start-up run to see two edges, as with the first ring (an 8 ns run by hand then gave 1.02 GHz).
  The figure is under 3.0 GHz whenever the deck cannot read it, but the check cannot pass without one.
- ss_cold, lf: 100 ns after pre rises vctrl is 5.6 mV from vpre against the working 5 mV (11.2 mV with the first
  filter's 33 pF; C1 is now 27 pF). Cause: the C1 preset switch Nsb has its channel at vpre, lifted by C1's current,
  so at 0.665 V and -40 C it is about 2 k (signoff/pending, crossing-lf-preset). preset_hold (400 ns) is met.
- ff_hot_low, divider: the prescaler does not divide 1.05 times the ring's highest reachable frequency there
  (21.2 GHz: band 15, vctrl at vdd - 0.10 V, the DAC at code 15 and trim 63), so the margin prints -100. Cause: the
  multiplying DAC's full-scale current is a multiple of the ring's own current, about 3.3 times I_r at code 15 and
  trim 63, so at the top of the window it lifts the ring to 17.5 GHz at typ, 25.8 GHz at the fast corner (where the
  prescaler still divides 5 % above it, CI run of commit 03b2db8) and 21.2 GHz here, where the prescaler at 0.665 V
  and 125 C falls short. The hop uses codes 0 and 2 and the trim's calibrated value; the divider's margin (design
  review R6) is about any state the ring can reach (signoff/pending, crossing-divider).

The loop's crossover and phase margin at each case (block loop: the model's continuous-time loop at the case's
ring gain at the 5.5 GHz lock, its charge pump's current there and its passives at the case's own rscale and
cscale, N 22; make crossings rerun 2026-12-22 15:55 to 16:27 UTC on the cells of commit c5b9ebb, which are those
of the CI run of commit 03b2db8): fc 9.05 to 12.6 MHz and phase margin 58.5 to 61.9 deg over the cases, inside
the plan's 7 to 14 MHz and 55 deg. The least margin is fast process, 125 C and 0.665 V (9.05 MHz, 58.5 deg: the
ring's gain there 11.5 GHz/V against 13.4 at typ, and R1 15 % low). The ring's gain is taken at code 0: the
multiplying DAC adds about a tenth at code 2, which raises fc a little. Every other figure of this rerun equals
that of the run on commit ff51b06.

The random-jitter estimate (block rj: tilehop.rj, an estimate from the ISF and .noise on schematic benches, the loop
transfer from the model, checked against row random_jitter's 4 ps) was added after the run above and has been run
at ff_hot_low alone (`python3 -m tilehop.crossings --case ff_hot_low --block rj`, commit b3edc36, 2026-12-23 16:16
to 16:17 UTC): rj_ps 2.38 ps, met (typ 2.27 ps), the ring's stages 0.40 ps, band 5 at vctrl 0.329 V, fc 8.41 MHz
and 57.5 deg. Its stages swing from 0.018 to 0.326 V and are read at 0.172 V, the middle of that swing. The other
cases have no rj figure until the whole set is run again.
