# loop: design failures and their fixes

## Settling run stopped with "Timestep too small"
What failed: the settling run (transistor bias, PFD, charge pump, filter and DAC) stopped at the first PFD event
with "Timestep too small; trouble with node ref" whenever the largest step was 10 ps or more; with 1 ps it ran,
but far too slowly. Cause: two things. The PFD's hold latch came out of the operating point at its metastable
point (both nodes at 0.34 V) and resolved during the run; and with ngspice's default charge tolerance
(chgtol = 1e-14 C) the step control cannot see the charge of a 0.15 fF node, so it took large steps through the
latches' regenerative edges and landed on states that Newton could not leave. Fix: the benches start the latch
from a defined state (.ic), and the sign-off's simulator options carry chgtol = 1e-18.

## Settling run forced to 0.7 ps steps everywhere
What failed: 10 ns of a settling run typed in by hand took 400 s, one time point every 0.74 ps from the first PFD
pulse on, and the charge pump's nodes swung at 18 GHz. Cause: the ring's gain at the summing node was typed as
1.1e16 Hz/A, a thousand times too large (11 GHz/mA is 1.1e13 Hz/A), so the phase integrator ran at 450 GHz and fb
toggled every 53 ps; the charge pump only followed the PFD. Fix: the loop bench takes every fitted figure from the
ring bench at the same corner, never by hand; the charge pump's own loop bench (cp_loop) shows every node settled
within 0.5 ns of a pulse and 40 ps steps between reference edges.

## The DAC's size set the loop's run time
What failed: the DAC had about 700 transistors, half of the whole PLL, and every transistor run evaluates each
device at every time step. Cause: every trim unit was its own pair of 1-fin devices (32 fixed and 7 x 8
thermometer units). Fix: identical weight-8 trim cells, each one device pair, and the fixed 32 units as four of
them; the output units stay 15 identical cells.

## Loop filter sized for the planned gain
What failed: the filter was first sized for the planned ring gain of about 5 GHz/V (R1 5 kohm, C1 13 pF,
C2 0.8 pF). The ring bench measured about 14 GHz/V near 6 GHz at typ, which would put the crossover near 28 MHz.
Fix: resized by tilehop/loopfilter.py for 10 MHz at 60 uA and 14 GHz/V: R1 1.9 kohm, C1 33 pF, C2 2.2 pF; the
behavioural loop (benches/loop_behav.sp) overshoots 17 % on a phase step, as a 62 degree margin should.

## Settling run needs steps of 5 ps or less
What failed: with the charge tolerance fixed, the settling run still stopped with "Timestep too small" within the
first reference cycles whenever its largest step was 10, 20 or 40 ps (trap or gear), at times that moved with
unrelated parts of the netlist; the PFD alone ran with 40 ps. Cause: not found; the kit's models (BSIM-CMG through
OSDI, without device-level voltage limiting) are known to need small steps (about 1 ps) in this kit. Fix: the
settling run's largest step is 5 ps, which ran every case tried; it costs about 2 s of run time per ns of loop time,
so the settling and hop runs are 300 and 330 ns long.
