tilehop design review: band search's reach, the degenerated DAC diode and the band plan
==========================================================================================

Three changes to the architecture were reviewed together on 2026-12-24: band search judges whether the control
window reaches the chosen band's lower channel (registers REACH_DOWN and REACH_UP in place of MARGIN) and ends on a
lower-channel load before the loop closes; the ring's DAC diode and its copy into vbp are degenerated and the
multiplying DAC's gain and trim stages are self-cascodes; the band capacitor's unit is 100 fF. One reviewer who had
no part in them, given only the specification, the plan and the changed files (commit 1386aee against adfca66),
worked concrete cases through them with decks and logic runs of its own and reported only what its runs showed.
Each fault says what was done with it.

Cases that held
---------------

- REACH registers at 0 and 255: the compares do not wrap (REACH_DOWN 255 takes count 83, REACH_DOWN 0 refuses
  count 74; the logic in Icarus).
- The count's read error of one is about 1.3 % of frequency, about 5 mV at the window's bottom; the model's band
  search agrees with the logic's at a count of 79.8 (both refused it with the first default).
- The close-out load: code 0 and P 6 are set after the pick, hold is released 4 cycles later for 8, and the DAC's
  register is at 0 when pre and hold fall, also after a change from band b + 1 back to b. The lock detector stays
  off until LOCK; band search takes about 2,620 reference cycles (about 7,200 at SETTLE 255) against the
  16,383-cycle time-out.
- Band 15 at slow runs 6.64 GHz at the window centre and 8.19 GHz at its top; at slow process, -40 C and 0.665 V
  5.58 and 7.59 GHz (5.5 GHz counts 64.9). No count wraps (band 8 at fast counts 118 at N 12).
- The dividers at fast divide the ring's highest frequency (21.7 GHz) with 5 % to spare in both wire views.
- The ring's DAC diode and its copy: the nominal ratio stays within 0.996 to 1.024 for vbp from 0.297 to 0.437 V
  and 100 to 220 uA; over 400 seeds (15 mV a device) its sigma is 10.2 % at typ, 8.6 to 8.8 % at slow and at fast,
  125 C, 0.665 V, 12.4 % at slow, -40 C, 0.665 V (16.8 % at the window's bottom, 38 uA, where the degeneration
  fades), against about 24 % before.
- The DAC's codes 2 and 3 are linear within 2.6 % at the crossings and 6.6 % at slow, trim 63, the window's top.
- code_high in the model matches the logic's hop sequencer.

Faults
------

F1. The 3.0/3.5 GHz pair still failed band search on a fast, hot die
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At fast process and 125 C (R and C -15 %) band 0 runs 3.886 / 4.046 / 4.205 GHz at the window centre with 0.665 /
0.70 / 0.735 V on the bias cell's ib, so the 3.0 GHz channel counts 82.9 / 86.3 / 89.7, though band 0 reaches it
near 0.22 V, inside the window. With the first REACH_DOWN (15: counts up to 79) band search ended in band_fail
(the logic in Icarus on a ring of those frequencies), and a tile that lost lock while hot could not find the pair
again. Fixed: REACH_DOWN binds only in band 0, where a refusal is the pair's failure, so its default is 28 (counts
up to 92; doc/logic.md, "Band search's reach"); case reach_low_pair_fast runs band 0 at 3.89 GHz (count 83) and
passes; at fast process, 125 C and 0.665 V the model takes every pair (make crossings, block hops; the record in
doc/crossings.md).

F2. The logic bench ran on model parameters from before the change
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

tests/cases/model_params_*.json came from commit 52a82da, before the 100 fF unit and the new DAC; regenerated at
the change, band 0 at fast counts 70.4 and case reach_low_pair_fast failed its own precondition (a count beyond the
old margin of 8). Fixed: the parameters regenerated on the changed cells (make params), and the case's die states
its ring's offset (x1.18, band 0 at 3.89 GHz as at the fast, hot, low-supply crossing).

F3. The trim's upward reach at slow, and a 0.78 die at the 4.0/4.5 GHz pair
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At slow (0.665 V, 125 C) trim 63 gives 1.435 of mid trim's current at code 2 and the window centre and 1.364 at
code 3 and vctrl 0.465 V, against the 1.45 that review L12 asks; at slow, -40 C and 0.665 V, code 3, trim 63 and
vctrl 0.465 V, vdd - v(idac) is 0.294 V against 0.30 V. On the model at slow the 4.0/4.5 GHz pair calibrates at
trim 44; with the DAC's step scaled x0.82 it lands at trim 62 and at x0.80 and x0.78 calibration fails, and the
400-seed estimate of the DAC diode's copy alone reaches 0.796 of nominal. Listed: the pending rows low-band-trim and
pair-trim-reach (the upper code per pair, which would keep a nominal die's trim near mid at every pair, is not
built).

Not checked by the review: the gain after trim over the seeds of the whole DAC path, warm_gain, the decks
dac_step and loop_settle, any transistor loop run, the divider's margin at typ and slow, the doubled-wire view,
the supply jitter and the flow.
