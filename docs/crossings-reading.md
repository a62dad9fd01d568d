The ring bench (benches/ring.sp) feeds the ring's ib from an ideal 20 uA that stands for the bias cell, and so do
the range rows. With ib at the bias cell's own current of the case (block ring_ib: bias bench's ib, then the ring
deck's range ends with that current) two crossings lose the range:

- ss_cold: ib 14.0 uA (0.70 of design): band 15 at the window's top runs 5.95 GHz, under range_high's 6.0 GHz
  (6.67 GHz with 20 uA). Band 0 at the bottom gives no figure in the ring deck (its 2 ns start-up run sees under two
  edges); the same deck with an 8 ns start-up run, by hand (build/crossings/diag), gives 1.02 GHz, well under 3.0.
- ff_hot_low: ib 31.2 uA (1.56 of design): band 0 at the window's bottom runs 3.54 GHz, over range_low's 3.0 GHz
  (2.58 GHz with 20 uA): the 3.0 and 3.5 GHz channels are out of reach.

Cause: the constant-gm core's current goes as 1 / (mobility Rcore^2). The sign-off corners pair ss with 125 C and
ff with -40 C, where temperature moves the bias current against the process (the same check at the plain corners,
by hand: slow ib 23.9 uA, band 15 top 6.51 GHz; fast ib 18.1 uA, band 0 bottom 1.70 GHz: both rows met); the
crossings pair them the other way, and with R at +15 % (ss_cold) or -15 % (ff_hot_low) the current spreads from 14
to 31 uA, and the ring's range with it. The rows measured with the bias cell's own current are the binding view of
the IP (the ring takes ib from the bias cell in the top); the 20 uA bench figures below (block ring) meet the rows.

With the ring bench's 20 uA, every row of the locked limits and of the sign-off configuration that a leaf bench
here measures is met at all four crossings: range_low, range_high and band_overlap (ring), dac_ld_step, divider_margin (25 %, the largest tried),
preset_hold and two_point_nominal (after the calibration's search: untrimmed -22.7 / +51.6 / +10.6 / +31.4 % against
+16.9 % at typ, the trim landing at 51 / 10 / 26 / 17 of 0-63 against 23, so the trim keeps reach at both ends). The tightest row figure is
range_high at ss_cold, 6.67 GHz against 6.0 (the sign-off slow corner gives 6.32). The misses are all of working
criteria:

- bias at ff_hot_low: ibn, ib and ibp at 1.56 times their design values (15.6 / 31.2 / 15.7 uA), just past the
  +-50 % working span. Cause: the constant-gm core's current goes as 1 / (mobility R^2): Rcore (bias cell, 5.8 k
  times rscale) at -15 % gives 1.38 times, and the hot, fast devices add the rest; the sign-off fast corner pairs ff
  with -40 C, where the higher mobility cancels part of it. The blocks fed by it still work here (their benches at
  this crossing run on the bias cell where they include it: the DAC, pre_hold, twopoint), but in the loop the
  charge pump's current follows ibn (6 x 15.6 = 94 uA against 60), which the cp bench with its ideal 10 uA reference
  does not show; with R1 at -15 % the loop gain is about 1.33 times typ's at equal Kvco. The loop's fc and phase
  margin at this crossing were not run (the model bench at ff_hot_low would give them: the architecture's budget
  keeps the phase margin for fc 6.5 to 17 MHz).
- lf at ss_cold: 100 ns after pre rises, vctrl is 11.2 mV from vpre (n1 23 mV) and vctrl steps 7.9 mV at the
  release (the unsettled C1 charge reaching vctrl through R1, not charge injection). Cause (lf deck rerun with
  waveforms at ss_cold and at the plain slow corner, build/crossings/diag): the C1 preset switch Nsb (lf cell, nmos_slvt 48 fins, gate at
  vdd) has its channel at vpre, which the C1 current itself lifts 90 to 120 mV above vdd/2 through the bias cell's
  divider (about 1 k); at 0.665 V and -40 C its overdrive is near zero and it is about 2 k, several times the 280 ohm
  that the cell's sizing note assumes, so the preset's time constant is 46 ns (typ: 29 ns). The same deck at the
  plain slow corner misses too (6.7 mV), so the lf cell's note "within 0.8 mV of vpre in 100 ns at the slow corner"
  does not hold on this commit's circuits. Nsb at 144 fins, tried on a copy of the netlist in the run folder only,
  gives 3.98 mV and a 0.08 mV release step at ss_cold. The function is kept: the start-up sequencer holds pre for at
  least 272 reference cycles (1.09 us) before the first band count, and pre_hold (400 ns) meets 5 mV at every case.
  In every case vpre itself is still 13 to 63 mV above vdd/2 at 100 ns (typ 27, ss_cold 63), recovering from the
  C1 current through the divider (the lf bench judges vctrl against vpre, not against vdd/2).
- dac at ff_hot_low and tt_rlo_chi: monotonic, but the last code steps of band 0 shrink to 0.44 and 0.48 of the mean
  step (|DNL| 0.73 and 0.52 LSB). Cause: the code-15 current (705 and 663 uA, against 577 at typ) lifts the summing
  diode to 0.57-0.60 V, which leaves under 0.1 V across the output units, their resistors and switches at the
  0.665 V supply (ff_hot_low), below the 0.12 V that their sizing note gives the devices; both crossings have R at -15 %, which raises the bias current (above) and the
  band units' current. The hop sequencer uses codes 0 and 2 only (its two steps differ by 6 % at ff_hot_low, 3 % at
  tt_rlo_chi; the calibration trims the code-2 step as a whole, and two_point_nominal is met there), and the
  divider's margin (DAC at full code) is met, so no row moves; it is a miss of the DAC as a 4-bit DAC at its top
  codes.

Everything else passes in every case: the PFD's reset stays 31-36 ps and its early latch decides correctly at
+-5 ps; the charge pump's UP/DN currents at the lock voltage stay within 2.1 % of 60 uA and match within 0.41 %
(2.25 % over the window at ff_hot_low); the buffer's duty is 49.5-49.8 %.

Runs: every block but twopoint in one pass over the cases (2026-12-21, about 03:17 to 04:08 UTC), twopoint in a
second pass (04:09 to 04:17 UTC); the run column above gives the second pass's time. The lf diagnosis ran the lf
deck with waveforms written, by hand, in build/crossings/diag (ss_cold, slow, typ, and ss_cold with Nsb at 144 fins).
