# tilehop: the ring's supply paths

Where the ring's frequency follows vdd, path by path, before and after the current-fed ring (cells/ring.sp), and with the multiplying DAC. The
budget (the plan's loop budget): peak-to-peak time interval error = K x 5 mV / (pi x fm x f0), 2.65 ps per GHz/V at
100 MHz, so row supply_jitter (12 ps) needs |K| at most 4.5 GHz/V; the plan asks |K| at most 3 GHz/V at every
corner.

## How the split is taken

`make supply-split` (tilehop.supplysplit, outside CI): the bias cell, the DAC (code 2, mid trim) and the ring with
its loads (prescaler and output buffer with 10 fF), vctrl held by a DC source through 1 kohm, every supply quiet.
The ring's subcircuit is rewritten with one supply port a group of devices; each group's supply (and the DAC's, the
bias cell's and the loads' whole supplies) is stepped by 10 mV alone, from the control voltage that puts this deck
at 6 GHz in the band whose window centre lies nearest 6 GHz, and the output's frequency change over the step is that
path's supply gain. "Sum" adds the paths; "all" steps every supply together (the two agree where the paths add).
A PMOS mirror's diode and its copies share their source node, so they are one group ("summing"): stepping the
diode's supply alone moves every copy by the step times its gm (-70 GHz/V, and +74 GHz/V for the copies alone, at
typ), which is the mirror's offset and not a path of the supply. The split is static; the ripple's own figure at
100 MHz (row supply_jitter, tilehop.supply) is beside it.

Groups: v2i (the V2I with its tails or the fixed current, and ib's filter), vref (the first ring's vdd / 2
reference), comp (the first ring's supply compensation), summing (the summing node, its mirror and the PMOS copies
of vbp: the first ring's PMOS starvers, the current-fed ring's rail source), stages (inverters, band bank,
restoring and output inverters, band bit inverters), dac, bias, loads.

## Before: the first ring (starved stages, a V2I of two pairs on a vdd / 2 divider)

`make supply-split RING_AT=2d1ee00` (the ring of commit 2d1ee00 in the split deck of commit 8145337, schematic,
2026-12-22 00:42 to 01:12 UTC), GHz/V:

| corner | band, vctrl | v2i | vref | comp | summing | stages | dac | bias | loads | sum | all | ripple at 100 MHz: K in phase; TIE |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 11, 0.356 V | +5.23 | -6.18 | +1.02 | +1.32 | -0.61 | -0.16 | +0.34 | -0.01 | +0.95 | +1.07 | +1.35; 4.28 ps |
| slow | 14, 0.330 V | +4.17 | -1.86 | +0.33 | +5.29 | -0.42 | +0.26 | +0.37 | 0.00 | +8.14 | +8.38 | +8.35; 25.6 ps |
| fast | 9, 0.374 V | +5.29 | -9.62 | +1.87 | -2.83 | -0.27 | +0.27 | +0.43 | +0.02 | -4.84 | -4.80 | -5.22; 16.5 ps |

(ripple: the CI run of commit 91625d5, in-phase K only.)

Reading: at every corner the first ring is a difference of large paths of both signs. The V2I's PMOS outputs into
the summing node add +4 to +5 GHz/V; its vdd / 2 reference takes -2 to -10 GHz/V; the compensation device was set
against their sum at typ. At slow the starving mirror's PMOS copies, with little headroom at 0.665 V and 125 C, add
+5.3 GHz/V; at fast the reference's -9.6 GHz/V wins. The corners span 13 GHz/V, so no fixed device could cancel
them (review L10).

## After: the current-fed ring

`make supply-split` at commit 8145337 (schematic, 2026-12-22 00:30 to 00:42 UTC), GHz/V:

| corner | band, vctrl | v2i | summing | stages | dac | bias | loads | sum | all | ripple at 100 MHz: K in phase, quadrature; TIE |
|---|---|---|---|---|---|---|---|---|---|---|
| typ | 11, 0.344 V | 0 | +0.64 | -0.27 | -0.17 | +0.29 | +0.01 | +0.50 | +0.45 | +0.79, -1.45; 4.96 ps |
| slow | 12, 0.326 V | 0 | +1.01 | -0.77 | -0.43 | +0.70 | +0.01 | +0.51 | +0.49 | +0.90, -1.35; 5.85 ps |
| fast | 8, 0.368 V | 0 | +0.63 | -0.12 | +0.14 | +0.19 | -0.01 | +0.84 | +0.87 | +1.00, -1.29; 4.62 ps |

(ripple: row supply_jitter and the figures kvdd_ghz_per_v and kvdd_quad_ghz_per_v of bench blocks, CI run of commit f6c8da2, 2026-12-22.)

Reading: the V2I has no vdd terminal (a degenerated NMOS between vbp and vss, referred to vss), and there is no
reference and no compensation device. What is left is about 1 GHz/V or less at every corner: the rail source's
output conductance through the self-cascode (+0.6 to +1.0 GHz/V: the slvt stages keep the rail 0.11 V or more under
the cascode at 0.665 V and 125 C), the stages' band switches, whose gates the band bits drive from vdd (-0.1 to
-0.8: a higher gate lowers the switch's resistance and adds the band capacitor), the DAC's output and the bias
cell's ib into the fixed current (each under 0.8 GHz/V); the paths add (sum and all within 0.05 GHz/V). At 100 MHz a
quadrature part of about -1.3 to -1.5 GHz/V leads the ripple (a capacitive path from the nodes that follow vdd into
the rail, about half of it through the rail source's drain-side device, doc/failures.md); it grows with the
ripple's frequency (9 GHz/V at 1 GHz at typ, the supply-noise budget), where the time interval error it gives falls
as 1 / fm (3.1 ps at 1 GHz).

## After: the multiplying DAC and the bias cell of units

`make supply-split` at commit 2136ea5, 2026-12-22 07:24 to 07:38 UTC (the cells of the CI run of commit 03b2db8;
schematic), GHz/V:

| corner | band, vctrl | v2i | summing | stages | dac | bias | loads | sum | all | ripple at 100 MHz: K in phase, quadrature; TIE |
|---|---|---|---|---|---|---|---|---|---|---|
| typ | 11, 0.335 V | 0 | +0.59 | -0.32 | +0.42 | +0.33 | -0.05 | +0.97 | +1.14 | +0.90, -1.42; 5.03 ps |
| slow | 13, 0.333 V | 0 | +0.82 | -0.53 | +0.44 | +0.62 | -0.00 | +1.35 | +1.36 | +0.81, -1.36; 5.73 ps |
| fast | 6, 0.378 V | 0 | +0.63 | -0.14 | +0.46 | +0.25 | +0.00 | +1.21 | +1.21 | +1.10, -1.27; 4.80 ps |

(ripple: row supply_jitter and the figures kvdd_ghz_per_v and kvdd_quad_ghz_per_v of bench blocks, CI run of commit
03b2db8, 2026-12-22.)

Reading: every path stays under 1 GHz/V and the whole under 1.4 GHz/V at every corner (the plan's 3 GHz/V). The DAC's
path changes sign and grows (-0.17 / -0.43 / +0.14 before, +0.42 to +0.46 now): its reference diode sits on the DAC's
supply, so the ring's copy of I_r into it, and with it the DAC's code-2 current, moves with that supply; at code 0
the DAC adds nothing and this path is gone. The bias cell of units' path is about what the first cell's was (+0.25 to
+0.62), its outputs' larger supply sensitivity (15 to 29 %/V) filtered by ib's 0.8 MHz gate filter in the ring only
at the ripple's frequencies, not in this static split. The ripple's figures at 100 MHz moved by 0.1 GHz/V or less.
