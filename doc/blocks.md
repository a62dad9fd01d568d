# tilehop: block interfaces

This page is the electrical contract between the leaf cells in `cells/`. The supply is vdd = 0.7 V ± 5 % over
-40 to 125 °C. Currents are typical-corner design values. The bias cell's currents follow 1/R over the corners
(about -12 % at slow and +16 % at fast) and stay within 1 % from -40 to 125 °C. Every figure that depends on them
is measured again at each corner by the benches.

## Cell conventions

- Each leaf cell is one file, `cells/NAME.sp`, holding `.subckt NAME <ports> params: wire=0.15f`. Helper
  subcircuits inside a cell file carry the cell's name as a prefix (`counter_dff`), because every cell file is
  loaded into one netlist.
- Every local net carries one `C... net vss {wire}` for 0.15 fF of estimated wire.
- Designed resistors and capacitors are ideal elements written `{VALUE*rscale}` and `{VALUE*cscale}`.
- Devices are BSIM-CMG instances named `N...` and sized by `nfin`. A longer device is a stack of two. Matched
  devices (mirrors, DAC and trim units, charge-pump sources) are separate instances and never use `m=`.
- A cell contains no ideal source, switch, delay or amplifier.
- Digital inputs are rail to rail, and a 1 is vdd.

## Cell ports

Ports are listed in the order of each `.subckt` line.

| cell | ports |
|---|---|
| bias | pd ibn ib vpre vdd vss |
| pfd | ref fb pre up upb dn dnb early vdd vss |
| cp | up upb dn dnb vctrl ibn vdd vss |
| lf | vctrl pre vpre vss |
| ring | vctrl idac ir ib b0 b1 b2 b3 osc vdd vss |
| dac | c0 c1 c2 c3 t0 t1 t2 t3 t4 t5 ld ir idac vdd vss |
| presc | in pd out vdd vss |
| counter | in p0 p1 p2 p3 pre out ld vdd vss |
| obuf | in out vdd vss |

## Signals between the blocks

| net | from | to | function |
|---|---|---|---|
| ref | outside | pfd | 250 MHz reference, rail to rail |
| up, upb, dn, dnb | pfd | cp | up high sources Icp into vctrl, dn high sinks Icp; upb and dnb are their complements |
| early | pfd | logic | sense latch: UP sampled on DN's rising edge, 1 when the reference edge came first |
| vctrl | cp, lf | ring | control voltage, window 0.20 V to vdd - 0.20 V; a higher voltage is faster |
| vpre | bias | lf | the window centre, vdd / 2; lf ties vctrl to it while pre is high |
| ibn | bias | cp | 10 µA sourced into a diode-connected NMOS inside cp |
| ib | bias | ring | 20 µA sourced into the ring's ib diode of two degenerated self-cascode units; twelve units on it carry the ring's fixed current (120 µA) |
| ir | ring | dac | the ring sinks a twelfth of its own current less the DAC's (one V2I unit and one fixed-current unit, I_r / 12, 13 to 34 µA over the window at typ) out of the DAC's reference diode of twelve degenerated PMOS self-cascode units (0.31 to 0.47 V over the window and temperature at typ) |
| idac | dac | ring | the DAC sources its current into the ring's DAC diode of eight self-cascode NMOS units over 3.3 k each, which carry the DAC's current alone (0.23 to 0.26 V at code 2, mid trim and vctrl 0.35 V over the corners); four of the units copy half of it into the summing node |
| osc | ring | presc, obuf | ring output restored to rail to rail, 3.0 to 6.0 GHz |
| pd | logic | bias, presc | power-down, active high |
| pre | logic | pfd, lf | preset: both PFD flip-flops held reset and vctrl tied to vpre |
| hold | logic | counter (its `pre` port) | holds the counter at load; it has a port of its own so that band search can count fb while pre holds the PFD and filter |
| p0..p3 | logic | counter | divide ratio P = 6..12 of the counter (N = 2P), p0 the LSB, taken at the terminal count |
| ld | counter | dac | pulse at the counter's terminal count; the counter takes P and the DAC register takes c[3:0] on it |
| fb | counter | pfd, logic | the divided clock, one rising edge per N ring cycles |
| b0..b3 | logic | ring | band; code 0 switches every band capacitor on and is the lowest frequency |
| c0..c3 | logic | dac | DAC code; one LSB is one reference step (250 MHz) at the trimmed gain |
| t0..t5 | logic | dac | trim t: I_lsb = ir (16 / 12) (32 + t) / 16 (3 / 10) |

## Bands

Each ring stage carries a fixed capacitance C0 and binary band capacitors Cu (8, 4, 2 and 1 units for b3..b0).
A band capacitor is switched in while its band bit is 0, so C(b) = C0 + Cu (15 - b).

## The multiplying DAC

The DAC multiplies the ring's own current. Its reference is ir, the ring's copy of I_r (the V2I and fixed
currents, which is the ring's current less the DAC's). The summing node therefore carries I_sum = I_r (1 + code a(t)),
where a(t) is a fraction set by the DAC's unit ratios and the trim and never by the bias cell's currents. Where the
ring's frequency goes as I_sum^beta, a hop from code 0 to code 2 multiplies the frequency by (1 + 2 a)^beta at any
I_r. The band, corner, temperature, seed and the ring's Hz per ampere do not enter, and vctrl stays where it was.
The trim takes up what is left, which is beta's spread and the ratios' mismatch. No band law is left in the DAC.

The 4.5 / 5.0 GHz pair needs (1 + 2 a)^beta = 10 / 9, so a = ((10 / 9)^(1 / beta) - 1) / 2. The other pairs need
(1 + k a)^beta = (P + 1) / P at their upper code k. The channel step is a share 1 / P of the lower channel, so the
logic uses code 3 in the pairs from 3.0 and 3.5 GHz (P 6 and 7) and code 2 from 4.0 GHz on. This keeps every
pair's calibrated trim inside its reach: trims 16 to 39 over the pairs and corners in the model (parameters of
`make params`, 2026-12-22). With code 2 at every pair, the 3.0 / 3.5 GHz pair ran out of trim at every corner
(the design failures).

### Beta

beta = d ln f / d ln I_sum was measured by `make beta` (`tilehop/study/beta.py`): the ring bench with a meter in the
summing diode, 0 and 60 µA into idac, bands 0, 4, 8, 12 and 15, vctrl 0.25, 0.35 and 0.45 V, at the three corners
and at the typical process at -40 and 125 °C. The table is in the ring's beta table (commit 7aa6bec, 2026-12-22,
schematic, not rerun on later cells).

| condition | beta |
|---|---|
| typ | 0.64 to 0.74 |
| slow | 0.55 to 0.69 |
| fast | 0.68 to 0.78 |
| tt, -40 °C | 0.69 to 0.78 |
| tt, 125 °C | 0.57 to 0.68 |

Beta is lowest in band 15 at the top of the window and nearly constant over the DAC's current at each point. The
same method applied outside the benches to the ring before its mirrors were made of units agreed to 0.02. With the DAC's
fraction fixed, a held trim would drift between the temperature ends by the ratio of (10/9)^(1/beta) - 1, about
12 %. The fraction is not quite fixed, as described under "Temperature" below.

### Sizing

a = 0.155 at beta 0.73 (typ) for the 4.5 / 5.0 GHz pair. Half of the DAC's current reaches vbp, so the code-2 step is
2 × 2 a I_r / 2 = 0.31 I_r and I_lsb = 0.155 I_r = 1.86 ir. The chain gives I_lsb = ir (F_GAIN / K_REF) (64 / 16)
(3 / 10) at mid trim, so F_GAIN / K_REF = 1.55 by design. The output ratio runs about 20 % above its 3 / 10, because
the pt diode's devices sit at a lower |Vds| than the output devices, so 16 gain units on 12 are used. This puts the
calibrated trim of the pair at 28 to 33 at the three corners and both temperature ends (bench warmtile, commit
0a48110, schematic).

### Terms of the fraction

The DAC's fraction a (its current into vbp over I_r) was measured stage by stage with 0 V meters in copies of the
cells: the ring's rail held at vss, the bias cell, band 8, code 2, mid trim, and a static run at each vctrl (typ,
schematic, commits adfca66 and 0a48110). A ratio moves with vctrl wherever its diode and its copies sit at
different drain voltages, because I_r moves those voltages. The slope is taken from vctrl 0.30 to 0.40 V at 25 °C,
and the temperature change from -40 to 125 °C at vctrl 0.35 V.

| term of a | adfca66, per 100 mV | 0a48110, per 100 mV | adfca66, -40 to 125 °C | 0a48110, -40 to 125 °C |
|---|---|---|---|---|
| gain stage, nb / ir | -2.1 % | -0.4 % | +3.0 % | +1.2 % |
| trim stage | -1.6 % | -0.4 % | +2.1 % | +0.8 % |
| output stage | -1.6 % | -2.2 % | +9.0 % | +6.2 % |
| the ring's copy of I_r | -0.4 % | -0.3 % | 0.0 % | 0.0 % |
| share reaching vbp | -0.2 % | -0.4 % | +0.8 % | +1.1 % |
| a | -5.6 % | -3.7 % | +15.4 % | +9.4 % |

### Temperature

With band and trim held, the lock moves 80 to 95 mV in vctrl between the temperature ends at typ (lower when hot),
and the ring's need rises about as 1 / beta, by about 13 % from cold to hot. The DAC's fraction at the two locks
must rise by as much. On adfca66 it rose by about 23 % and the held gain moved +8.9 %. The gain and trim stages are
now self-cascodes whose units all see one drain voltage, and the output stage keeps its drain-voltage difference on
purpose. The drain-side device of the pt diode (11 fins) sets how far the output ratio rises with temperature. The
fraction at the two locks now rises by about 13 % (9.4 % with temperature, and 3.7 % per 100 mV over about 90 mV).

Bench warmtile (`signoff sim signoff/tilehop.toml warmtile --corner C`, schematic) holds band and trim from one
temperature end to the other. Rows warm_gain and warm_vctrl of the CI run of commit 927a965 (2026-12-24):

| corner | warm_gain | warm_vctrl |
|---|---|---|
| typ | 0.82 % | 63.6 mV |
| slow | 1.98 % | 66.8 mV |
| fast | 2.28 % | 76.2 mV |

The held gain in each direction was recorded on commit 0a48110 and was not rerun:

| corner | held gain, cold start read hot | held gain, hot start read cold | warm_gain | warm_vctrl |
|---|---|---|---|---|
| typ | +0.26 % | -2.07 % | 2.07 % | 56.4 mV |
| slow | -1.26 % | -2.17 % | 2.17 % | 50.0 mV |
| fast | -1.75 % | +2.82 % | 2.82 % | 80.8 mV |

### Mismatch of the summing copy

The ring's DAC diode and its copy into vbp (NSU, NDC) are self-cascode units with slvt source devices over 3.3 k
each, about 40 mV at the code-2 step beside an Id/gm of about 40 mV. The copy's share was estimated to spread
about 11 % (24 % with lvt devices and no resistor). The spread over the 8 seeds was taken with
`tilehop.bench.mismatch.seeded_netlist` of the ring, .op, 90 µA into idac and vctrl 0.35 V (schematic):

| corner | adfca66, sigma | adfca66, worst | 0a48110, sigma | 0a48110, worst |
|---|---|---|---|---|
| typ | 15.3 % | 37.2 % | 6.5 % | 18.3 % |
| slow | 11.6 % | 29.0 % | 5.4 % | 15.0 % |
| fast | 19.5 % | 45.7 % | 7.7 % | 21.9 % |

### Headroom and the top codes

At slow and 0.665 V, vdd - v(idac) is at least 0.33 V for code 3 up to trim 40 over the window at both temperature
ends, and 0.295 V at trim 63, -40 °C and the top of the window. The resistors' drop costs the top codes their
headroom. At mid trim and vctrl 0.35 V, code 15 gives 573 / 475 / 681 µA at typ / slow / fast against
653 / 619 / 737 µA without the resistors, and the last code step falls to 0.46 LSB at slow (DAC deck run outside the benches,
commit 0a48110). The steps from code 0 to 4, which the hops use, stay within 3.2 % of their mean at every corner.
The working linearity check over codes 0 to 15 is not met (pending item dac-top-codes).
