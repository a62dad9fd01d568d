# tilehop: block interfaces

The electrical contract between the leaf cells of `cells/`. Ports are in the order of each
`.subckt` line. Supply: vdd = 0.7 V ± 5 %, -40 to 125 °C. Currents are typical-corner design values;
the bias cell's currents follow 1/R over the corners (about -12 % at slow, +16 % at fast) and stay within
1 % from -40 to 125 °C, and every figure that depends on them is re-measured per corner by the benches.

## Conventions of every cell

- One leaf a file, `cells/NAME.sp`, holding `.subckt NAME <ports> params: wire=0.15f`. Helper
  subcircuits inside a cell file carry the cell's name as prefix (`counter_dff`), since every cell
  file is loaded into one netlist.
- Every local net carries one `C... net vss {wire}` (0.15 fF of estimated wire).
- Designed resistors and capacitors are ideal elements written `{VALUE*rscale}` and `{VALUE*cscale}`.
- Devices are BSIM-CMG instances named `N...`, sized by `nfin`; a longer device is a stack of two.
  Matched devices (mirrors, DAC and trim units, CP sources) are separate instances, never `m=`.
- No ideal source, switch, delay or amplifier inside a cell.
- Digital inputs are rail to rail; a 1 is vdd.

## Signals between the blocks

| net | from | to | what it is |
|---|---|---|---|
| ref | outside | pfd | 250 MHz reference, rail to rail |
| up, upb, dn, dnb | pfd | cp | up high: source Icp into vctrl; dn high: sink Icp; upb, dnb their complements |
| early | pfd | logic | sense latch: UP sampled on DN's rising edge; 1 = the reference edge came first |
| vctrl | cp, lf | ring | control voltage, window 0.20 V to vdd - 0.20 V; higher is faster |
| vpre | bias | lf | the window centre, vdd / 2; lf ties vctrl to it while pre is high |
| ibn | bias | cp | bias sources 10 µA into a diode-connected NMOS inside cp |
| ib | bias | ring | bias sources 20 µA into the ring's ib diode of two degenerated self-cascode units; twelve units on it are the ring's fixed current (120 µA) |
| ir | ring | dac | the ring sinks a twelfth of its own current less the DAC's (one V2I unit and one fixed-current unit: I_r / 12, 13 to 34 µA over the window at typ) out of the DAC's reference diode of twelve degenerated PMOS self-cascode units (0.31 to 0.47 V over the window and temperature at typ) |
| idac | dac | ring | the DAC sources its current into the ring's DAC diode, eight self-cascode NMOS units over 3.3 k each that carry the DAC's current alone (0.23 to 0.26 V at code 2, mid trim and vctrl 0.35 V over the corners), four units of which copy half of it into the summing node |
| osc | ring | presc, obuf | ring output restored to rail to rail, 3.0 to 6.0 GHz |
| pd | logic | bias, presc | power down, active high |
| pre | logic | pfd, lf | preset: both PFD flip-flops held reset, vctrl tied to vpre |
| hold | logic | counter (its `pre` port) | counter held at load; a port of its own, so that band search can count fb while pre holds the PFD and filter |
| p0..p3 | logic | counter | divide ratio P = 6..12 of the counter (N = 2P), p0 the LSB; taken at the terminal count |
| ld | counter | dac | a pulse at the counter's terminal count: the counter takes P and the DAC register takes c[3:0] on it |
| fb | counter | pfd, logic | the divided clock, one rising edge per N ring cycles |
| b0..b3 | logic | ring | band; code 0 = every band capacitor on = lowest frequency |
| c0..c3 | logic | dac | DAC code = N - N_base; one LSB is one reference step (250 MHz) at the trimmed gain |
| t0..t5 | logic | dac | trim t: I_lsb = ir (16 / 12) (32 + t) / 16 (3 / 10) |

## Band scaling and the multiplying DAC

Each ring stage carries a fixed capacitance C0 and binary band capacitors Cu (8, 4, 2, 1 units for b3..b0) that
are switched in while their band bit is 0, so C(b) = C0 + Cu (15 - b).

The DAC multiplies the ring's own current. Its reference is ir, the ring's copy of I_r (its V2I and fixed currents,
the ring's current less the DAC's), so the summing node carries I_sum = I_r (1 + code a(t)), a(t) a fraction set by
the DAC's unit ratios and the trim, never by the bias cell's currents. Where the ring's frequency goes as
I_sum^beta, a hop from code 0 to code 2 multiplies the frequency by (1 + 2 a)^beta at any I_r: the band, corner,
temperature, seed or the ring's Hz per ampere do not enter, and vctrl stays where it was. The trim takes what is
left: beta's spread and the ratios' mismatch. The pair 4.5 / 5.0 GHz needs (1 + 2 a)^beta = 10 / 9, so
a = ((10 / 9)^(1 / beta) - 1) / 2. The other pairs need (1 + k a)^beta = (P + 1) / P at their upper code k:
the channel step is a share 1 / P of the lower channel, so the logic takes code 3 in the pairs from 3.0 and 3.5 GHz
(P 6 and 7) and code 2 from 4.0 GHz on, which keeps every pair's calibrated trim inside its reach (trims 16 to 39
over the pairs and corners in the model, make params' parameters, 2026-12-22; with code 2 throughout the 3.0/3.5 GHz
pair ran out of trim at every corner: doc/failures.md). No band law is left in the DAC: the step a channel needs is a fraction of I_r
that goes with the channel's ratio and beta, not with the band.

beta = d ln f / d ln I_sum was measured first (`make beta`, tilehop/beta.py; its table is doc/beta.md, generated):
the ring bench with a meter in the summing diode, 0 and 60 µA into idac, bands 0, 4, 8, 12 and 15, vctrl 0.25,
0.35 and 0.45 V, at the three corners and at the typical process at -40 and 125 °C. On the ring of the
multiplying DAC (doc/beta.md, the run it names): 0.64 to 0.74 at typ, 0.55 to 0.69 at slow, 0.68 to 0.78 at
fast, 0.69 to 0.78 at tt, -40 °C and 0.57 to 0.68 at tt, 125 °C, lowest in band 15 at the window's top and
nearly constant over the DAC's current at each point (the same method by hand on the ring before its mirrors
were made of units gave the same to 0.02). So a held trim would drift by the ratio of (10/9)^(1/beta) - 1 between the temperature ends, about 12 %, were the DAC's
fraction fixed: it is not quite (below).

Sizing: a = 0.155 at beta 0.73 (typ) for the pair; with half of the DAC's current reaching vbp, the code-2 step is
2 x 2 a I_r / 2 = 0.31 I_r, I_lsb = 0.155 I_r = 1.86 ir. The chain gives I_lsb = ir (F_GAIN / K_REF) (64 / 16)
(3 / 10) at mid trim, so F_GAIN / K_REF = 1.55 by design. The output ratio runs about 20 % above its 3 / 10, because
the pt diode's devices sit at a lower |Vds| than the output devices, so 16 gain units on 12 are used. They put the
calibrated trim of the pair at 28 to 33 at the three corners and both temperature ends (bench warmtile, commit
0a48110).

The DAC's fraction a (its current into vbp over I_r) was measured stage by stage with 0 V meters in copies of the
cells: the ring's rail held at vss, bias cell, band 8, code 2, mid trim, a static run at each vctrl (typ, schematic,
commits adfca66 and 0a48110). A ratio moves with vctrl wherever its diode and its copies sit at different drain
voltages, since I_r moves those voltages. The slope is taken from vctrl 0.30 to 0.40 V at 25 °C, the temperature
change from -40 to 125 °C at vctrl 0.35 V.

| term of a | adfca66, per 100 mV | 0a48110, per 100 mV | adfca66, -40 to 125 °C | 0a48110, -40 to 125 °C |
|---|---|---|---|---|
| gain stage, nb / ir | -2.1 % | -0.4 % | +3.0 % | +1.2 % |
| trim stage | -1.6 % | -0.4 % | +2.1 % | +0.8 % |
| output stage | -1.6 % | -2.2 % | +9.0 % | +6.2 % |
| the ring's copy of I_r | -0.4 % | -0.3 % | 0.0 % | 0.0 % |
| share reaching vbp | -0.2 % | -0.4 % | +0.8 % | +1.1 % |
| a | -5.6 % | -3.7 % | +15.4 % | +9.4 % |

With band and trim held, the lock moves 80 to 95 mV in vctrl between the temperature ends at typ (lower when hot),
and the ring's need rises about as 1 / beta, by about 13 % from cold to hot. The DAC's fraction at the two locks must rise
by as much. On adfca66 it rose by about 23 % and the held gain moved +8.9 %. The gain and trim stages are now
self-cascodes whose units all see one drain voltage, and the output stage keeps its drain-voltage difference on
purpose. The drain-side device of the pt diode (11 fins) sets how far the output ratio rises with temperature, and
the fraction at the two locks now rises by about 13 % (9.4 % with temperature and 3.7 % a 100 mV over about
90 mV). Bench warmtile (`signoff sim signoff/tilehop.toml warmtile
--corner C`, commit 0a48110, schematic):

| corner | held gain, cold start read hot | held gain, hot start read cold | warm_gain | warm_vctrl |
|---|---|---|---|---|
| typ | +0.26 % | -2.07 % | 2.07 % | 56.4 mV |
| slow | -1.26 % | -2.17 % | 2.17 % | 50.0 mV |
| fast | -1.75 % | +2.82 % | 2.82 % | 80.8 mV |

The ring's DAC diode and its copy into vbp (NSU, NDC) are self-cascode units with slvt source devices over 3.3 k
each, about 40 mV at the code-2 step beside an Id/gm of about 40 mV. The copy's share is estimated to spread about
11 % (24 % with lvt devices and no resistor). Over the 8 seeds (tilehop.mismatch.seeded_netlist of the ring, .op,
90 µA into idac, vctrl 0.35 V, schematic):

| corner | adfca66, sigma | adfca66, worst | 0a48110, sigma | 0a48110, worst |
|---|---|---|---|---|
| typ | 15.3 % | 37.2 % | 6.5 % | 18.3 % |
| slow | 11.6 % | 29.0 % | 5.4 % | 15.0 % |
| fast | 19.5 % | 45.7 % | 7.7 % | 21.9 % |

At slow and 0.665 V, vdd - v(idac) is at least 0.33 V for code 3 up to trim 40 over the window at both temperature
ends, and 0.295 V at trim 63, -40 °C and the window's top. The resistors' drop costs the top codes their headroom:
at mid trim and vctrl 0.35 V code 15 gives 573 / 475 / 681 µA at typ / slow / fast against 653 / 619 / 737 µA
before, and the last code step falls to 0.46 LSB at slow (DAC deck, by hand). The steps from code 0 to 4, which the hops use, stay
within 3.2 % of their mean at every corner.
