tilehop design review: the current-fed ring
===========================================

The ring was rebuilt around a rail that does not follow vdd (cells/ring.sp: three inverter stages between vss and
a virtual rail fed by a self-cascoded PMOS copy of the summing node vbp, a V2I referred to vss, the DAC through a
diode of its own). One reviewer who had no part in the design, given only the specification, the plan and the new
cell (with the bias cell and the DAC beside it for its real inputs), worked concrete cases through it at the worst
corners and the two crossings at 0.665 V (slow process at -40 C, fast process at 125 C) on 2026-12-21, with decks
of its own (the real bias cell, DAC and ring; osc loaded by two 4-fin inverters and 1 fF), and reported only what
its runs showed. Each case says what was run and what it gave; each fault says what was done with it.

Cases that held
---------------

- Headroom at idac (vdd - v(idac) at 0.665 V, codes 0 to 2): 0.350 V at slow, band 0, code 2; 0.356 V at slow
  and -40 C; 0.381 V at fast and 125 C; 0.303 V at slow and -40 C with code 4 at trim 63.
- Supply ripple, 5 mV at 100 MHz on every block's supply, the time interval error at osc: 4.90 ps peak to peak at
  slow (band 13, 5.99 GHz, |K| 1.41 GHz/V) and 5.00 ps at fast (band 10, 6.47 GHz, 1.72 GHz/V), against 12 ps;
  static |K| at 6 GHz (vdd stepped by 10 mV both ways): 0.65 typ, 0.95 slow, 0.80 fast, 0.65 at fast and 125 C,
  0.80 at slow and -40 C.
- The DAC's step (code 0 to 2 on ld) to the ring's frequency: ld to 50 % of the step 227 / 216 / 188 ps at slow /
  typ / fast and 280 ps at slow and -40 C (the delay equivalent to the phase lag 245 / 238 / 215 / 302 ps), about
  the 0.3 ns the plan asks.
- osc rail to rail within 20 mV at bands 0, 7, 8, 14 and 15 at both window ends, five corners.
- The top of the range at slow and -40 C: band 15 at the window top 7.32 GHz.
- Start-up with the supply ramped over 10 ns: the ring starts at every corner tried; the fixed current waits on
  ib's filter (20 kohm, 10 pF): within 1 % of its value 1.85 us (slow) and 2.0 us (slow, -40 C) after pd falls,
  before band search's first count.
- The loop: Kvco / N of 448 to 790 MHz/V over the corners; with the project's filter, fc 7.4 to 12.6 MHz and
  phase margin 57 to 62 degrees.
- The trim's reach: at slow and -40 C, band 14, trim 63 makes 539 MHz against the channel's 500 MHz (mid trim
  375 MHz); at fast and 125 C, band 0, trim 0 makes 488 MHz (mid trim 889 MHz).

Faults
------

F1. 3.0 GHz out of reach at the fast-hot crossing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Fast process, 125 C, 0.665 V, the ring's ib from the bias cell, band 0, code 0, vctrl 0.20 V: 3.661 GHz, against
3.0 GHz at every corner and crossing. Cause: the bias cell's ib is 1.56 times its design there (the constant-gm
current, review L8) and the fixed current is six copies of it, and the slvt V2I still carries about 80 uA at
0.20 V. The reviewer's fix on copies of the cell (the V2I as nmos_lvt and Cu from 85 to 110 fF) gave 2.73 GHz and
kept slow and -40 C band 15 at 6.35 GHz; either alone was not enough. Not adopted here: both move Kvco, the band
law and the DAC's gain at every corner, and the cause is the bias cell's temperature slope, which the bias cell of
units (flat over temperature) takes out. Listed (signoff/pending: crossing-range, with this figure).

F2. The DAC diode's headroom short at code 4
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Slow, band 0, vctrl 0.465 V, code 4: vdd - v(idac) 0.292 V at mid trim and 0.271 V at trim 63, against 0.3 V, and
the cell's comment claimed 0.23 to 0.32 V for codes 0 to 4. Fixed: the DAC diode and its five-eighths copy twice
as wide (96 and 60 fins lvt under 384 and 240 fins slvt); the DAC bench with the ring's diode then gives 0.332 V
at slow, code 4, trim 63 (0.340 V at -40 C, 0.395 V at fast and 125 C) and 0.20 to 0.35 V over codes 0 to 4 at
every corner and trim (by hand, 2026-12-21).

F3. The rail source leaves saturation at the band's low end with a large DAC current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Slow, band 0, vctrl 0.465 V, code 4, trim 63 (3.83 GHz): |K| = 4.75 GHz/V; vdd - vr is 0.20 V and vr moves 8 mV
for 20 mV of vdd. At code 2 and mid trim the same point gives 2.25 GHz/V, band 10 at the window top (5.7 GHz)
1.6 GHz/V. The rows' ripple point (6 GHz) holds (5.8 ps at slow), so no row misses; the plan's 3 GHz/V is missed
at that low-band, high-current point. The reviewer's fix (the rail source 1.5 times wider, about 30 mV more
headroom) adds half again to vbp's capacitance and so to the DAC's step delay (already 280 ps at slow and -40 C).
Not adopted; listed (signoff/pending: ring-rail-headroom).

For the record
--------------

- Two comments of the cell did not match the runs (Kvco / f at typ 2.48 per V against "about 2.3"; the supply gain
  "under 0.6 GHz/V" against 0.65 to 0.95 static and 1.4 to 1.7 at 100 MHz). Both comments were corrected.
- The ring reaches 15.3 GHz at fast and 125 C (band 15, window top): bench divider judges the prescaler at the
  ring's highest reachable frequency at the three sign-off corners.
- Not run by the reviewer: ripple at the two crossings, mismatch, the output buffer in the ripple bench.
