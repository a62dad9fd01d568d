# tilehop: datasheet

tilehop is a per-tile clock generator for the compute tiles of an accelerator: an integer-N charge-pump PLL that
makes 3.0 to 6.0 GHz in 500 MHz channels from a 250 MHz reference (N = 12 to 24, even), on the ASAP7 predictive
7 nm kit at 0.7 V. It hops between the two channels of a pair by two-point control: on the same ld pulse of the
divider the programmable counter takes its new ratio and a current DAC steps the ring oscillator's rail current
by the new channel's share, so the loop has little left to correct. The DAC multiplies the ring's own current (its
reference is the ring's copy of its current less the DAC's), so the step is a fixed fraction of that current at any
corner, temperature or mismatch seed, and a six-bit trim takes what is left. The ring's stages run between ground and
a virtual rail fed by a cascoded copy of its summing current, so its frequency hardly follows the supply; the bias
cell is made of degenerated unit devices and sums a rising and a falling core, flat within 1 % over temperature.
Every analog block is a transistor subcircuit (BSIM-CMG, schematic level, no layout). The control logic is
synthesisable SystemVerilog clocked by the reference.

The figures quoted from a run, the power and area sections, the plot links and everything from "Figures against
the limits" on are filled in from a sign-off run's folder, and that run is named beside them.

## Operating conditions and corners

| quantity | value |
|---|---|
| output | 3.0 to 6.0 GHz in 500 MHz channels (channel c: 3.0 + 0.5 c GHz, c = 0..6), N = 2P, P = 6..12 |
| reference | 250 MHz, rail to rail |
| supply | vdd = 0.70 V ± 5 %, one supply for the whole IP |
| temperature | -40 to 125 C |
| output load | 10 fF (the benches' load on out) |
| sign-off corners | typ: tt, 0.70 V, 25 C; slow: ss, 0.665 V, 125 C, designed R and C +15 %; fast: ff, 0.735 V, -40 C, designed R and C -15 % |

```
           pre            pre                                   b[3:0]
            |              |                                      |
 ref -->+-------+ up,dn +----+ vctrl +----+        +----------------------+ osc +------+
 250MHz | PFD   |------>| CP |--+--->| LF |  vctrl>| RING: V2I to vss,    |--+->| OBUF |--> out
    +-->| early |       +----+  |    +----+  idac->| summing node, rail  |  |  +------+  10 fF
    |   +-------+                \________________^ | source, 3 current-  |  |
    | fb    | early -> logic                        | fed stages, 16 bands|  |
    |   +---------+ ld   +-------+                  +----------------------+  |
    +---| COUNTER |<-----| PRESC |<-------------------------------------------+
   hold>| P=6..12 |--ld->|  /2   |        +-----+  idac: DAC -> RING (the DAC's current)
        +---------+  |   +-------+   ld ->| DAC |  ir:   RING -> DAC (I_r / 12, the DAC's reference)
                     +------------------->+-----+  c[3:0] t[5:0]
   BIAS (two cores of unit devices, flat over temperature): ibn -> CP, ib -> RING fixed current, vpre -> LF
   LOGIC (SystemVerilog, clocked by ref): band, code, trim, P, pre, hold, pd; reads early, fb
```

## Pins

The IP is the analog top and the control logic; the nets between them stay inside. Levels: every digital pin is
rail to rail and a 1 is vdd (the block interfaces, Cell conventions). Input thresholds and pin capacitances are
not characterised.

| pin | direction | level and timing | function |
|---|---|---|---|
| vdd | supply | 0.70 V ± 5 % | the IP's only supply (analog top and logic) |
| vss | ground | 0 V | |
| ref | in | 250 MHz, rail to rail (benches: 20 ps edges through 300 ohm) | the PFD's reference and the logic's clock (ref_clk) |
| out | out | rail to rail, 3.0 to 6.0 GHz, into 10 fF | the tile's clock, from the output buffer |
| rst_n | in | asynchronous, active low; released into the logic through a two-stage synchroniser | reset of the logic (registers to their reset values, start-up from PD) |
| addr[3:0], wdata[7:0], we | in | sampled on the rising edge of ref | register write (below) |
| rdata[7:0] | out | registered: the register that addr named at the last rising edge | register read |
| hop_req, hop_ch[2:0] | in | sampled on the rising edge of ref | a hop to channel hop_ch (3.0 + 0.5 hop_ch GHz); taken only in READY and inside the pair |
| locked | out | a register of ref | high only in READY |
| status[7:0] | out | registers of ref | [0] locked, [1] cal_fail, [2] band_fail, [3] lol, [4] timeout, [5] hop_refused, [6] busy, [7] trim_end |

Nets between the logic and the analog top (not pins of the IP):

| net | from | to | function |
|---|---|---|---|
| fb | counter | PFD, logic | the divided clock, one rising edge per N ring cycles (the logic counts it in its own Gray-coded domain) |
| early | PFD | logic | the sense latch: 1 when the reference edge came first (two synchronising stages in the logic) |
| b[3:0] | logic | ring, DAC | band; 0 = every band capacitor on = lowest frequency |
| c[3:0] | logic | DAC | DAC code (0 at the pair's lower channel, 2 at the upper), taken by the DAC's register on ld |
| t[5:0] | logic | DAC | gain trim t: one LSB = I_u (32 + t) / 64 |
| p[3:0] | logic | counter | P = 6..12 (N = 2P); taken at the counter's terminal count (ld); a value outside 6..12 counts as 12 |
| pre | logic | PFD, filter | preset: both PFD flip-flops held reset, vctrl tied to vpre (the window centre) |
| hold | logic | counter | the counter held at load |
| pd | logic | bias, prescaler | power-down, active high |
| ld | counter | DAC | pulse at the terminal count: the counter takes P and the DAC its code on it |

## Registers

Writes take effect on the rising reference edge while we is high, and rdata is registered (the control logic,
Registers).

| addr | name | access | bits (reset value) |
|---|---|---|---|
| 0 | CTRL | w; r [2:1] | [0] restart: write 1 for the start-up sequence from PD; [2:1] calibration pairs a trial minus one (1: two pairs) |
| 1 | PAIR | rw | [2:0] ch_lo, the lower channel of the hop pair (3: 4.5 / 5.0 GHz, N 18 / 20); above 5 is taken as 5 |
| 2 | STATUS | r; write 1 to clear | status[7:0] as above; bits 3, 4, 5 and 7 are sticky and cleared by writing 1; bits 1 and 2 stay until a restart |
| 3 | STATE | r | [3:0] start-up state (below) |
| 4 | BAND | r | [3:0] band |
| 5 | TRIM | r | [5:0] trim |
| 6 | REACH_DOWN | rw | band search: how far the control window reaches below its centre, in counts of 64 (28) |
| 7 | SETTLE | rw | wait after a band or trim change, in units of 4 reference cycles (64: 256 cycles, 1.02 us) |
| 8 | BGTHR | rw | [3:0] background-trim threshold on the evidence D (1) |
| 9 | SLIP | r | signed slip count since lock (6 bits, sign-extended) |
| 10 | LASTD | r | last calibration decision D (signed) |
| 11 | LASTCNT | r | band search's last fb count (64 = on the channel); after a search, the chosen band's lower-channel count |
| 12 | PCODE | r | [7:4] DAC code, [3:0] P |
| 13 | REACH_UP | rw | band search: how far the control window reaches above its centre, in counts of 64 (8) |
| 14, 15 | | r | read 0 |

## Start-up sequence

From reset or a restart, at the default registers; bounds in reference cycles of 4 ns (the control logic,
States and Timing).

| state | what happens | leaves | bound |
|---|---|---|---|
| 0 PD | pd, pre and hold high | after 16 cycles to BIAS | 16 |
| 1 BIAS | the bias cell starts; pre and hold high | after 256 cycles to BAND | 256 |
| 2 BAND | pre high (vctrl at the window centre); binary search on the band: each trial sets band, P and code, waits (SETTLE, or 4 cycles when only P and code change), discards one window of 64 cycles and counts fb over the next 64; then the two candidate bands are counted at both channels of the pair and the one with the smaller worse error wins, if the window reaches its lower channel (its count within 64 - REACH_UP .. 64 + REACH_DOWN); then the chosen band at the lower channel, code 0, with hold low for 8 cycles, so that the DAC's register holds code 0 at the close | done to CLOSE; out of reach to FAIL (band_fail) | 8 trials and the load, about 3,100 cycles; time-out 16,384 to BIAS |
| 3 CLOSE | band and lower channel set, pre and hold high for SETTLE cycles; pre and hold fall on one rising reference edge | to LOCK | SETTLE (256) |
| 4 LOCK | loop closed; lock after 4 windows of 64 cycles in a row with exactly 64 fb edges | to CAL | time-out 4,096 to BAND |
| 5 CAL | gain calibration: successive approximation on trim, MSB first, each trial two pairs of hops up and down, decided on the early latch's counts against a no-hop baseline, then a ±2-code check | done to READY; trim at an end with the sign unchanged to FAIL (cal_fail); loss of lock to BAND | about 4,200 cycles; time-out 65,535 to FAIL |
| 6 READY | locked high; user hops; background trim by one code on a hop pair's evidence | loss of lock (net slip of 2 fb edges) to BAND (lol); background trim at 0 or 63 to BAND (trim_end) | none |
| 7 FAIL | band_fail: pre and hold high; cal_fail: loop closed, not locked | restart only | none |

Cold start to locked: about 7,900 reference cycles (32 us) on the logic bench's model parameters at each corner; the
count is set by the timers above, not by the loop (the control logic, Timing). A relock after trim_end, band search
and calibration at the present temperature, takes about 7,600 cycles (31 us) in the logic bench's warm-tile case at
typ (model).

## Hop sequence

A hop moves between the two channels of the pair that PAIR names (lower: P = 6 + ch_lo, DAC code 0; upper:
P = 7 + ch_lo, code 3 in the pairs from 3.0 and 3.5 GHz and code 2 from 4.0 GHz on), within the band and trim that
start-up chose for that pair. A move to another pair is a restart with PAIR written (band search and calibration
on the new pair, about 8,000 reference cycles, 32 us, in the logic bench at typ; model).

1. hop_req with hop_ch is sampled on a rising reference edge (edge A). In READY, a channel outside the pair is
   refused (status bit 5) and changes nothing; a request arriving within 64 reference cycles (256 ns) of the last
   hop waits, and the latest waiting request wins.
2. The sequencer's channel register changes at edge A; P and the DAC code follow on the falling edge after it, in
   one flop stage.
3. The counter takes its new P, and the DAC's register its new code, on the same ld pulse: the counter's next
   terminal count, so within one divider period (one reference period at lock) after the falling edge. The new
   ratio's first fb period ends in cycle A+2.
4. The DAC's current steps: ld's rising edge to 50 % of the step (row dac_ld_step, transistors):
   <!-- datasheet:figure blocks.dac_ld_step_ps ps -->
5. The ring's frequency follows the DAC's current with an equivalent delay after ld (deck ld_freq, DAC and ring on
   transistors; nearly all of it the ring's own response from summing-node current to frequency):
   <!-- datasheet:figure model.model_ld_to_freq_ps ps -->
6. The loop corrects what the DAC's step leaves: time from ld until every reference cycle's mean frequency stays
   within 200 ppm of N x fref, the worse direction of the 4.5 <-> 5.0 GHz hop at the trim of least hop evidence
   within two codes of the calibration's successive approximation, where tilehop_gain_cal can end a code lower (row
   hop_settle, model with parameters from the corner's transistor benches):
   <!-- datasheet:figure model.hop_settle_ns ns -->
7. In READY the early latch's counts over cycles A+6 .. A+13, against the 8 cycles before the hop, are the evidence
   for the background trim; a trim move waits until the DAC code is 0 and no evidence window is open.

The loop's continuous-time equivalent at 4.5 GHz (model, parameters from the corner's transistor benches):

- crossover:
  <!-- datasheet:figure model.fc_mhz MHz -->
- phase margin:
  <!-- datasheet:figure model.pm_deg deg -->

## Power by block

<!-- datasheet:power -->

Where a block says not measured, no bench of the sign-off run prints its current at the locked condition; the
prescaler's and the counter's figures of bench divider are at the input frequencies of its margin tests (the channels,
the ring's lowest frequency less 5 % and its highest plus 5 %), and are not added. The control logic is not in
the transistor run's figure.

## Area

<!-- datasheet:area -->

## Plots

<!-- datasheet:plot tuning.png | tuning curves: ring frequency against vctrl for every band at DAC code 0 (bench blocks, typ, schematic) -->
<!-- datasheet:plot settle.png | lock transient from the preset at 6 GHz: frequency per reference cycle and vctrl (bench loop, typ, settling form) -->
<!-- datasheet:plot hop.png | one-channel hop 4.5 <-> 5.0 GHz both ways at the trim of least hop evidence (model, typ parameters) -->
<!-- datasheet:plot phase_noise.png | phase noise by source (model estimate from the impulse sensitivity function and .noise) -->
<!-- datasheet:plot flow_layout.png | the routed control logic -->

The plots' own notes name the run folders they were drawn from; they need not be the run named below.
