# ring: design failures and fixes

## 1. Ring barely starved (first cut)
Inverter devices (256 N / 384 P fins) were weaker than the starvers, so the inverters, not the starvers, set the
edge current: +36 % summing current gave only +15 % frequency. Fix: inverter devices three times larger
(later 960 N / 1440 P fins); now +50 % current gives about +50 % frequency, and the supply current hardly changes
with the band (the starvers set it).

## 2. V2I stuck at the top of the window
The NMOS pair drove a stacked pmos_lvt diode that needed 0.46 V of Vsg; at vctrl = 0.5 V the vctrl-side input had
no drain headroom and the V2I saturated (+6 % frequency from 0.35 V to 0.5 V). Fix: single pmos_slvt diode and
mirror (Vsg about 0.25 V).

## 3. NMOS pair collapsing at the bottom of the window
An NMOS pair with split tails and a degeneration resistor cannot stay linear at vctrl = 0.2 V: the vctrl-side
source is pushed to 0 V, its tail drops out and the pair's whole output vanishes. Frequency fell 44 % from the
centre to 0.2 V but rose only 10 % to 0.5 V. Fix: a complementary PMOS pair (linear in the lower half), smaller
currents in both pairs so that each is just fully steered at the far end, and a fixed PMOS copy of the tail bias
carrying most of the summing current.

## 4. Over-compensated supply
A gate-at-vss pmos_rvt of 6 fins (135 uA) into the summing node gave Kvdd = +6 GHz/V. With vdd-independent
mirrors and a strongly starved ring the uncompensated ring here is only slightly negative, so the branch was cut
to a stacked 2-fin pmos_rvt (about 23 uA); Kvdd is now near zero.

## 5. Operating point fails at the fast corner
At ff, -40 C the op (and gmin and source stepping) failed: the node between each off band switch and its capacitor
has no DC path except leakage. Fix in the bench: `.option rshunt=1e10` (100 pA at 1 V, far below any bias).

## 6. Too little range at the slow corner
With band 15 at 7.2 GHz (vctrl = 0.5 V) at typ, slow gave only 5.3 GHz: cscale 1.15 on the capacitors plus
slower devices at 0.665 V, 125 C cost 26 %. Fix: lower C0 (fixed capacitor 340 fF to 270 fF, C0 about 10 Cu) so that typ reaches about 8.7 GHz; slow then
clears 6 GHz (6.33 GHz) and fast still reaches below 3 GHz in band 0 (1.85 GHz).

## 7. Band span too small at the slow corner
With the V2I carrying about 40 % of the summing current, the slow corner (window 0.2 to 0.465 V, weaker
devices at 125 C) spanned only 22 % per band, below the 28 % needed. Fix: both pairs given more tail current and
less degeneration (NMOS 14 fins / 1.2 kohm, PMOS 42 fins / 0.6 kohm) and the fixed PMOS copy cut to 40 fins, so
the V2I swing is a larger share of the total; slow now spans 30 % or more, at the cost of a large Kvco at fast.
