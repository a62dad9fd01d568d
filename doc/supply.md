# tilehop: the ring's supply paths

The current-fed ring (`cells/ring.sp`) is built so that its frequency hardly follows vdd. Its V2I is a
degenerated NMOS between vbp and vss, referred to vss, so it has no vdd terminal, and the ring has no reference
voltage and no compensation device. The stages run between ground and a virtual rail fed by a cascoded copy of the
summing current. What is left of the supply gain comes from a few small static paths and one capacitive path.

The loop budget in the architecture sets the scale. The peak-to-peak time interval error is
K × 5 mV / (pi × fm × f0), which is 2.65 ps per GHz/V at 100 MHz. Row supply_jitter (12 ps) therefore needs |K| at
most 4.5 GHz/V, and the architecture asks for |K| at most 3 GHz/V at every corner.

## Ripple at 100 MHz

Row supply_jitter and the figures kvdd_ghz_per_v and kvdd_quad_ghz_per_v of bench blocks, CI run of commit
927a965 (2026-12-24), transistors (bias, DAC, ring, prescaler and buffer on the rippled supply, control held at the
lock voltage):

| corner | K in phase | K in quadrature | supply_jitter (limit 12 ps) |
|---|---|---|---|
| typ | +0.76 GHz/V | -1.40 GHz/V | 4.89 ps |
| slow | +0.68 GHz/V | -1.40 GHz/V | 5.89 ps |
| fast | +1.04 GHz/V | -1.45 GHz/V | 5.07 ps |

The quadrature part leads the ripple. It is a capacitive path from the nodes that follow vdd into the rail, about
half of it through the rail source's drain-side device (the design failures). It grows with the ripple's frequency
(9 GHz/V at 1 GHz at typ, in the supply-noise budget), where the time interval error it gives falls as 1 / fm
(3.1 ps at 1 GHz). At 10 MHz the loop's crossover takes nothing back, and the time interval error there is well
above the 12 ps that supply_jitter sets at 100 MHz (pending item supply-budget-10mhz, the supply-noise budget).

## Static split by path

`make supply-split` (`tilehop.study.supply_split`, outside CI) builds a deck of the bias cell, the DAC (code 2, mid
trim) and the ring with its loads (prescaler, and output buffer with 10 fF), with vctrl held by a DC source through
1 kohm and every supply quiet. The ring's subcircuit is rewritten with one supply port per group of devices. Each
group's supply (and the DAC's, the bias cell's and the loads' whole supplies) is stepped by 10 mV alone, from the
control voltage that puts the deck at 6 GHz in the band whose window centre lies nearest 6 GHz. The output's
frequency change over the step is that path's supply gain. "Sum" adds the paths, and "all" steps every supply
together; the two agree where the paths add.

A PMOS mirror's diode and its copies share their source node, so they form one group ("summing"). Stepping the
diode's supply alone moves every copy by the step times its gm (-70 GHz/V, and +74 GHz/V for the copies alone, at
typ), which is the mirror's offset and not a path of the supply. The split is static.

| group | devices |
|---|---|
| v2i | the V2I with its tails, or the fixed current, and ib's filter |
| summing | the summing node, its mirror and the PMOS copies of vbp (in the current-fed ring, the rail source) |
| stages | inverters, band bank, restoring and output inverters, band bit inverters |
| dac | the DAC's whole supply |
| bias | the bias cell's whole supply |
| loads | prescaler and output buffer |
| vref, comp | the first ring's vdd / 2 reference and its supply compensation |

The latest split is `make supply-split` at commit 2136ea5, 2026-12-22 07:24 to 07:38 UTC, on the cells of the CI run
of commit 03b2db8 (the multiplying DAC and the bias cell of units; schematic). It was not rerun on the cells of
927a965 (the degenerated DAC diode and the 100 fF band unit). GHz/V:

| corner | band, vctrl | v2i | summing | stages | dac | bias | loads | sum | all | ripple at 100 MHz (CI run of 03b2db8): K in phase, quadrature; TIE |
|---|---|---|---|---|---|---|---|---|---|---|
| typ | 11, 0.335 V | 0 | +0.59 | -0.32 | +0.42 | +0.33 | -0.05 | +0.97 | +1.14 | +0.90, -1.42; 5.03 ps |
| slow | 13, 0.333 V | 0 | +0.82 | -0.53 | +0.44 | +0.62 | -0.00 | +1.35 | +1.36 | +0.81, -1.36; 5.73 ps |
| fast | 6, 0.378 V | 0 | +0.63 | -0.14 | +0.46 | +0.25 | +0.00 | +1.21 | +1.21 | +1.10, -1.27; 4.80 ps |

Every path stays under 1 GHz/V, and the whole under 1.4 GHz/V at every corner, against the architecture's
3 GHz/V. The paths are as follows.

- Summing (+0.6 to +0.8 GHz/V): the rail source's output conductance through the self-cascode. The slvt stages keep
  the rail 0.11 V or more under the cascode at 0.665 V and 125 C.
- Stages (-0.1 to -0.5 GHz/V): the band switches, whose gates the band bits drive from vdd. A higher gate lowers
  the switch's resistance and adds the band capacitor.
- DAC (+0.42 to +0.46 GHz/V): the DAC's reference diode sits on the DAC's supply, so the ring's copy of I_r into it,
  and with it the DAC's code-2 current, moves with that supply. At code 0 the DAC adds nothing and this path is
  gone.
- Bias (+0.25 to +0.62 GHz/V): the bias cell's ib into the fixed current. Its outputs' larger supply sensitivity
  (15 to 29 %/V) is filtered by ib's 0.8 MHz gate filter in the ring at the ripple's frequencies, but not in this
  static split.

The rail source's output conductance and the band switches' gate drive are the largest static paths left. At a
low-band, high-current point (slow, band 0, vctrl 0.465 V, code 4 at trim 63) the supply gain reaches 4.75 GHz/V
(pending item ring-rail-headroom).

## Earlier rings

These splits were made on superseded cells and show why the ring was changed (the design review, L10, and the
design failures). GHz/V.

The first ring (starved stages, a V2I of two pairs on a vdd / 2 divider), `make supply-split RING_AT=2d1ee00` (the
ring of commit 2d1ee00 in the split deck of commit 8145337, schematic, 2026-12-22 00:42 to 01:12 UTC):

| corner | band, vctrl | v2i | vref | comp | summing | stages | dac | bias | loads | sum | all | ripple at 100 MHz (CI run of 91625d5): K in phase; TIE |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 11, 0.356 V | +5.23 | -6.18 | +1.02 | +1.32 | -0.61 | -0.16 | +0.34 | -0.01 | +0.95 | +1.07 | +1.35; 4.28 ps |
| slow | 14, 0.330 V | +4.17 | -1.86 | +0.33 | +5.29 | -0.42 | +0.26 | +0.37 | 0.00 | +8.14 | +8.38 | +8.35; 25.6 ps |
| fast | 9, 0.374 V | +5.29 | -9.62 | +1.87 | -2.83 | -0.27 | +0.27 | +0.43 | +0.02 | -4.84 | -4.80 | -5.22; 16.5 ps |

At every corner the first ring was a difference of large paths of both signs. The V2I's PMOS outputs into the
summing node added +4 to +5 GHz/V, its vdd / 2 reference took -2 to -10 GHz/V, and the compensation device was set
against their sum at typ. At slow the starving mirror's PMOS copies, with little headroom at 0.665 V and 125 C,
added +5.3 GHz/V, and at fast the reference's -9.6 GHz/V won. The corners spanned 13 GHz/V, so no fixed device
could cancel them.

The current-fed ring before the multiplying DAC, `make supply-split` at commit 8145337 (schematic, 2026-12-22
00:30 to 00:42 UTC):

| corner | band, vctrl | v2i | summing | stages | dac | bias | loads | sum | all | ripple at 100 MHz (CI run of f6c8da2): K in phase, quadrature; TIE |
|---|---|---|---|---|---|---|---|---|---|---|
| typ | 11, 0.344 V | 0 | +0.64 | -0.27 | -0.17 | +0.29 | +0.01 | +0.50 | +0.45 | +0.79, -1.45; 4.96 ps |
| slow | 12, 0.326 V | 0 | +1.01 | -0.77 | -0.43 | +0.70 | +0.01 | +0.51 | +0.49 | +0.90, -1.35; 5.85 ps |
| fast | 8, 0.368 V | 0 | +0.63 | -0.12 | +0.14 | +0.19 | -0.01 | +0.84 | +0.87 | +1.00, -1.29; 4.62 ps |

With the multiplying DAC the DAC's path changed sign and grew (from -0.17 / -0.43 / +0.14 to +0.42 to +0.46),
because its reference diode moved onto the DAC's supply. The ripple's figures at 100 MHz moved by 0.1 GHz/V or less.
