# tilehop: block interfaces

The electrical contract between the leaf cells of `cells/`. Ports are in the order of each
`.subckt` line. Supply: vdd = 0.7 V ± 5 %, -40 to 125 °C. Currents are typical-corner design values;
the constant-gm bias makes them move over corners, and every figure that depends on them is
re-measured per corner by the benches.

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
| ibp | bias | dac | bias sinks 10 µA out of a diode-connected PMOS inside dac |
| ib | bias | ring | bias sources 20 µA into a self-cascode NMOS diode inside ring; six copies of it are the ring's fixed current (120 µA) |
| idac | dac | ring | the DAC sources its current into the ring's DAC diode, a self-cascode NMOS that carries the DAC's current alone (0.23 to 0.34 V over codes 0 to 4), five eighths of which the ring copies into its summing node |
| osc | ring | presc, obuf | ring output restored to rail to rail, 3.0 to 6.0 GHz |
| pd | logic | bias, presc | power down, active high |
| pre | logic | pfd, lf | preset: both PFD flip-flops held reset, vctrl tied to vpre |
| hold | logic | counter (its `pre` port) | counter held at load; a port of its own, so that band search can count fb while pre holds the PFD and filter |
| p0..p3 | logic | counter | divide ratio P = 6..12 of the counter (N = 2P), p0 the LSB; taken at the terminal count |
| ld | counter | dac | a pulse at the counter's terminal count: the counter takes P and the DAC register takes c[3:0] on it |
| fb | counter | pfd, logic | the divided clock, one rising edge per N ring cycles |
| b0..b3 | logic | ring, dac | band; code 0 = every band capacitor on = lowest frequency |
| c0..c3 | logic | dac | DAC code = N - N_base; one LSB is one reference step (250 MHz) at the trimmed gain |
| t0..t5 | logic | dac | trim t: I_lsb = I_u (32 + t) / 64 |

## Band and DAC scaling

Each ring stage carries a fixed capacitance C0 and binary band capacitors Cu (8, 4, 2, 1 units for b3..b0) that
are switched in while their band bit is 0, so C(b) = C0 + Cu (15 - b). The ring's gain at its summing node falls
as C(b) grows: the ring bench measured 11.9 GHz/mA at band 15, 11.1 at band 13 and 5.3 at band 0 (typ, vctrl
0.35 V), a ratio that fits C0 of about 12 Cu. The DAC's unit current therefore follows the band as
I_u(b) ∝ (12 + 15 - b), switched by the same bits, so that one LSB is about 250 MHz in every band: at mid trim
it is 22.5 µA at band 13, where 6 GHz sits at vctrl 0.34 V at typ.
