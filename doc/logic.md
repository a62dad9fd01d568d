# The control logic

The control logic is `rtl/tilehop_ctrl.sv` with one submodule per file: `tilehop_regs`, `tilehop_startup`,
`tilehop_band_search`, `tilehop_gain_cal`, `tilehop_lock_det` and `tilehop_hop_seq`. It is synthesisable
SystemVerilog with one clock (the 250 MHz reference) plus fb's own counter. It has no initial blocks, no delays
and no latches, and every flop has an asynchronous active-low reset. rst_n resets the fb counter directly, because
fb may not run, and the reference domain through a two-stage synchroniser (asserted at once, released on a rising
reference edge).

The logic reads in Yosys (`yosys -p "read_slang rtl/*.sv; synth -top tilehop_ctrl"`), in Verilator
(`verilator --lint-only -Wall rtl/*.sv --top-module tilehop_ctrl`, no warning) and in Icarus (`iverilog -g2012`).

## Ports

| port | direction | function |
|---|---|---|
| ref_clk | in | the reference clock, 250 MHz (`ref` is a SystemVerilog keyword) |
| rst_n | in | asynchronous reset, active low |
| fb | in | the counter's output; clocks an 8-bit Gray counter in its own domain |
| early | in | the PFD's sense latch (1 when the reference edge came first), passed through two synchronising stages |
| addr[3:0], wdata[7:0], we | in | register write on the rising reference edge |
| rdata[7:0] | out | registered read of the register that addr named at the last rising edge |
| hop_req, hop_ch[2:0] | in | hop request to channel hop_ch (3.0 + 0.5 hop_ch GHz), sampled on the rising edge |
| band[3:0], trim[5:0] | out | ring and DAC band, DAC gain trim (rising-edge registers; reset values 8 and 32) |
| p[3:0], code[3:0] | out | counter ratio P (N = 2P) and DAC code, both set on the falling reference edge |
| pre, hold, pd | out | PFD and filter preset; counter hold (its own port, the second design review, S1); power-down |
| locked | out | high only in READY (the second design review, S4) |
| status[7:0] | out | status bits (below) |

## Registers

Writes take effect on the rising reference edge while we is high. Widths are in bits. Addresses 14 and 15 read 0.

| addr | name | access | width | reset | content |
|---|---|---|---|---|---|
| 0 | CTRL | w; r [2:1] | 3 | 0b010 | [0] restart: write 1 for the start-up sequence from PD (a pulse, reads 0); [2:1] calibration pairs per trial minus one (1: two pairs) |
| 1 | PAIR | rw | 3 | 3 | [2:0] ch_lo, the lower channel of the hop pair (3: 4.5 / 5.0 GHz, N 18 / 20); a value above 5 is taken as 5 |
| 2 | STATUS | r; write 1 to clear | 8 | 0x40 (busy) | status[7:0] (below) |
| 3 | STATE | r | 4 | 0 | start-up state (below) |
| 4 | BAND | r | 4 | 8 | band |
| 5 | TRIM | r | 6 | 32 | trim |
| 6 | REACH_DOWN | rw | 8 | 28 | band search: how far the control window reaches below its centre, in counts of 64 |
| 7 | SETTLE | rw | 8 | 64 | wait after a band or trim change, in units of 4 reference cycles (64: 256 cycles, 1.02 µs) |
| 8 | BGTHR | rw | 4 | 1 | background-trim threshold on the evidence D |
| 9 | SLIP | r | 6, sign-extended to 8 | 0 | signed slip count since lock |
| 10 | LASTD | r | 8, signed | 0 | last calibration decision D |
| 11 | LASTCNT | r | 8 | 0 | band search's last fb count (64 is on the channel); after a search, the chosen band's lower-channel count |
| 12 | PCODE | r | 8 | 0x09 | [7:4] DAC code, [3:0] P |
| 13 | REACH_UP | rw | 8 | 8 | band search: how far the control window reaches above its centre, in counts of 64 |

## Status bits

| bit | name | set by | cleared by |
|---|---|---|---|
| 0 | locked | READY | leaving READY |
| 1 | cal_fail | calibration failed | restart |
| 2 | band_fail | no band holds the pair | restart |
| 3 | lol | loss of lock in CAL or READY | writing 1, or restart |
| 4 | timeout | a state's time-out | writing 1, or restart |
| 5 | hop_refused | a hop request outside the pair | writing 1, or restart |
| 6 | busy | start-up running (any state but READY and FAIL) | |
| 7 | trim_end | background trim reached 0 or 63 | writing 1, or restart |

## States (tilehop_startup)

Bounds are in reference cycles of 4 ns. A restart (CTRL[0]) returns to PD from any state. The outputs of a state
change on the reference edge that enters it.

| state | outputs | leaves | bound |
|---|---|---|---|
| 0 PD | pd, pre, hold | after 16 cycles to BIAS | 16 |
| 1 BIAS | pre, hold (the bias cell settles) | after 256 cycles to BAND | 256 |
| 2 BAND | pre; band search drives hold, band, P and code | done to CLOSE; out of reach to FAIL (band_fail) | time-out 16,384 to BIAS |
| 3 CLOSE | pre, hold, the chosen band and lower channel, code 0 | after SETTLE to LOCK; pre and hold fall on one rising edge | SETTLE |
| 4 LOCK | loop closed, lock detector on | raw lock to CAL | time-out 4,096 to BAND |
| 5 CAL | calibration hops | done to READY; failure to FAIL (cal_fail); loss of lock to BAND | time-out 65,535 to FAIL |
| 6 READY | locked; user hops; background trim | loss of lock to BAND (lol); background trim at 0 or 63 to BAND (trim_end) | none |
| 7 FAIL | band_fail: pre and hold high; cal_fail: loop closed, not locked | restart only | none |

trim_end means that the gain has drifted past the trim's reach in the present band, for example as the tile warms
or cools (the second design review, S2). Band search and calibration then run again at the present temperature.
Each internal loop has its own count bound as well: band search makes at most 8 counted trials, and calibration at
most 6 SAR trials and 15 check moves.

## Operation

### fb counting

fb clocks an 8-bit binary counter whose registered Gray code is read on the falling reference edge through two
falling-edge stages and then converted to binary (fb_cnt). At lock fb's edges sit near the rising reference edge,
half a cycle from where the count is read. Away from lock a Gray read is off by at most one, and the error does not
accumulate (the design review, R1 and R8).

### Settling

After a band or trim change, nothing is judged for SETTLE reference cycles (default 256, 1.02 µs), because the
DAC's filtered bias line needs about 1 µs to follow. The model's parameter sets carry only the unfiltered line
(tau_dac 0.2 to 0.3 ns), and the wait does not depend on them. A change of P and code alone waits 4 cycles.

### Band search

pre stays high throughout, so the PFD is reset and vctrl sits at vpre, the window centre. A trial sets band, P and
code with hold high, waits (SETTLE, or 4 cycles), releases hold, discards one window of 64 cycles (the counter
restarts at a random prescaler phase), counts fb over the next 64 cycles and raises hold. A count of 64 means that
the band's frequency at the window centre equals the channel's.

1. A binary search, MSB first, on the lower channel at code 0 keeps a bit while the count is at most 64. This gives
   b, the highest such band.
2. Bands b and b + 1 (b alone when b = 15) are each counted at the lower channel (code 0) and at the upper
   channel (P + 1 and its code, see Hops). A candidate's score is the worse |count - 64| of its two channels.
3. The smaller score wins (b on a tie), which is the candidate nearest the window centre. The winner holds the
   pair when the control window reaches its lower channel, that is, when its count at code 0 lies within
   64 - REACH_UP .. 64 + REACH_DOWN (56 .. 92 at the defaults; the design review, L20). Otherwise band_fail is
   set, since no band of the ring holds the channel.
4. A band that holds the pair ends the search with a lower-channel load (the design review, L19). The chosen band
   and the lower channel (P, code 0) are set with hold high for 4 cycles, then hold is low for 8 cycles with pre
   still high, so that the counter makes its loads and the DAC's register takes code 0. Then hold rises and the
   search is done. LASTCNT then holds the chosen band's lower-channel count.

The upper channel is counted at the DAC's uncalibrated trim, so its count picks among the candidates but does not
fail the search. Calibration brings the code's step to the channel spacing at the lower channel's control voltage
(the DAC multiplies the ring's own current), or sets cal_fail where the trim cannot reach it. A DAC whose gain is
grossly off is therefore reported as cal_fail, at the block at fault (case cal_fail_gain_high). The search takes 8
counted trials and the load, about 3,100 cycles.

### Closing the loop

In CLOSE the band and the lower channel are set with pre and hold high for SETTLE cycles. pre and hold then fall on
one rising reference edge, with the DAC's register already at code 0 from band search's load (case
dac_code_zero_at_close). Without that load the register would keep the last counted trial's code (2 or 3) through
CLOSE, because hold keeps ld low, and the first fb period after the release would run (P + 1) / P fast.

### Lock detection

The lock detector counts windows of 64 reference cycles. Four windows in a row with exactly 64 fb edges raise the
internal lock flag. From then on each reference cycle adds (fb edges read - 1) to a signed slip count, and a net
slip of +2 or -2 is a loss of lock (the design review, R8). A step of more than 3 edges in one cycle counts as 3.
`locked` is high only in READY.

### Hops

The sequencer keeps sel (lower or upper channel) as a rising-edge register. p and code follow it on the falling
edge in one flop stage, so the counter takes both on the next ld (the design review, R3).

| pair (lower channel) | ch_lo | lower: P, code | upper: P, code |
|---|---|---|---|
| 3.0 / 3.5 GHz | 0 | 6, 0 | 7, 3 |
| 3.5 / 4.0 GHz | 1 | 7, 0 | 8, 3 |
| 4.0 / 4.5 GHz to 5.5 / 6.0 GHz | 2 to 5 | 6 + ch_lo, 0 | 7 + ch_lo, 2 |

The channel step (2 fref) is a share 1 / P of the lower channel, and the DAC's step is a share of the ring's own
current, so the upper code goes as 1 / P (about 18 / P). This keeps every pair's calibrated trim inside its reach.
With code 2 at every pair, the 3.0 / 3.5 GHz pair needed trim 63 and more at every corner (the design failures).

A hop is taken only when the sequencer is idle, 64 cycles after the last hop. A request that comes earlier waits,
and the latest one wins. In READY a request for a channel outside the pair is refused (hop_refused) and changes
nothing. Requests outside READY are not taken.

### Early evidence

early passes two rising-edge stages and reaches the logic three edges after its reference cycle. For a hop taken
at edge A the new ratio's first fb period ends in cycle A+2. The early values of cycles A+6 .. A+13 are counted
(ev_cnt), and those of the 8 cycles before the hop give the baseline (ev_base). The first four periods after the
hop are left out because there the phase step from the DAC's delay between ld and the ring's frequency step reads
as a low gain in both directions and outweighs a gain error of a few percent (see Design notes).

### Gain calibration

Calibration runs in CAL at the lower channel and code 0. A trial sets the trim, waits SETTLE cycles, then makes the
number of hop pairs that CTRL sets (up, wait for the sequencer, down, wait) and sums
D = (ev_cnt - ev_base)_up - (ev_cnt - ev_base)_down together with the baselines of the up and down hops.

| evidence | decision |
|---|---|
| D > 0, or D = 0 and base_up > base_dn | gain low: the trim must rise |
| D < 0, or D = 0 and base_up < base_dn | gain high: the trim must fall |
| D = 0 and equal baselines | balanced |

The baseline rule is needed because the latch can stay at one value through a hop. With fb ahead at lock before an
up hop, a step that is too large keeps the latch at 0, and likewise at 1 before a down hop. "Gain high" can show
only as far as base_up + (8 - base_dn), and "gain low" only as far as (8 - base_up) + base_dn.

The successive approximation starts from 0, MSB first, and keeps a bit unless the decision is "gain high". The
±2-code check follows: at min(t + 2, 63) the decision must not be "gain low", else t moves there and the check
repeats; at max(t - 2, 0) it must not be "gain high", likewise. A check at 63 deciding "gain low" or at 0 deciding
"gain high" (the trim at its end with the sign unchanged) ends the calibration with cal_fail, and so do 15 check
moves. With two pairs per trial this takes about 6 + 2 trials of SETTLE + 4 × 66 cycles, about 4,200 cycles.

### Background trim

In READY every hop's evidence is kept when the trim had settled (SETTLE cycles since its last change) before the
hop (the design review, R7, and the second design review, S5). When an up hop's and a down hop's evidence were both
made at the present trim, D = u - d. D > BGTHR moves the trim up one code and D < -BGTHR down one code. D = 0 with
unequal baselines moves it by the rule above, and otherwise (balanced evidence) it holds. Each pair of evidence is
used once. A move waits until the DAC code is 0 and no evidence window is open. At 0 or 63 the trim does not move,
trim_end is set instead, and start-up returns to band search.

### Timing

| sequence | reference cycles | source |
|---|---|---|
| cold start to `locked` at the default registers | about 7,900 (32 µs) | logic bench, every corner's parameters; set by the timers, not by the loop |
| band search | about 3,100 | 8 counted trials and the load |
| calibration | about 4,200 | two pairs per trial |
| relock after trim_end (band search and calibration) | about 7,600 (31 µs) | logic bench, warm-tile case at typ (model) |
| move to another pair (restart with PAIR written) | about 8,000 (32 µs) | logic bench at typ (model) |

## Band search's reach (REACH_DOWN, REACH_UP)

The logic can count only at the window centre, because pre ties vctrl to vpre and the cells have no preset at the
window's ends. It therefore judges a band by whether the window, seen from its centre, reaches the channel. The
reach below the centre is 64 (f(vpre) / f(vlo) - 1) counts, and above it 64 (1 - f(vpre) / f(vhi)). A count above
64 means that the band runs fast at the centre and the loop pulls vctrl down to the channel, so REACH_DOWN is how
far the window reaches below its centre, short of its bottom by a margin. REACH_UP is the same above the centre.

The reach was taken from the model's every-band ring (`tests/cases/model_params_{typ,slow,fast}.json`, `make params`
on the cells of commit d60bc6e, 2026-12-24) and from the fast, hot, low-supply crossing (ring deck on the bias cell's
own ib, R and C -15 %):

| condition | band 0 at vpre, GHz | band 0 below the centre | least below, any band | least above, any band |
|---|---|---|---|---|
| typ | 2.52 | 34.5 | 32.3 | 15.5 |
| slow | 2.05 | 21.6 | 19.7 | 11.5 |
| fast | 3.30 | 51.8 | 48.9 | 18.5 |
| fast, 125 C, 0.665 V | 3.89 | 23.9 | | |

The registers bind only at the ends of the band range. A band other than 0 is taken with a count above 64 only as
the candidate b + 1 next to a band that counted at most 64, so its count lies at most one band step above 64.
Likewise a band other than 15 lies at most one band step below. REACH_DOWN binds in band 0 and REACH_UP in band 15.
Because no band lies below band 0, a refusal there is the pair's failure, and a band 0 taken for a channel that its
window cannot reach fails later in the same way (no lock, then the start-up's time-out). The defaults are set to
take the lowest channel wherever band 0 can reach it:

- REACH_DOWN = 28 (counts up to 92). Band 0 runs above the plan's lowest channel only on a fast die, where the
  3.0 GHz channel counts 70.4 at fast, and 82.9, 86.3 and 89.7 at fast process and 125 C with 0.665, 0.70 and
  0.735 V (the design review of band search's reach, the band plan: the ring on the bias cell's ib, R and C -15 %).
  It locks there 18 to 23 mV above vlo, the window's bottom at that condition. A count of 92 leaves one count for
  the read. At slow, band 0's centre (2.05 GHz) lies below the plan, so its shorter reach is never asked for. A
  default of 15 would refuse the pair at every one of those hot conditions.
- REACH_UP = 8. The lower channel locks at least 47 mV below vhi (band 15 at slow; 35 mV with the count read one
  low). No pair of the plan comes near it.

The count is exact to one (the Gray reads) and is taken at code 0, where the DAC's current is only its switches'
leakage. A band judged this way holds the lower channel, and the upper one follows at the same vctrl once
calibration has brought the code's step to the channel spacing. On the model every pair of the plan passes band
search at every corner with these defaults (bench model, row hop_settle_all).

## Design notes

- The DAC's delay from ld to the ring's frequency step biases the early evidence. For that time after an up hop the
  counter already counts the new N while the ring still runs at the old frequency, so fb lags by about 25 to 30 ps,
  and after a down hop it leads by as much. Both read as "gain low". On the first parameter sets (2026-12-20,
  t_ld_freq 272 / 302 / 242 ps at typ / slow / fast), counting the first 8 cycles after the hop ended calibration at
  +0.1 %, +0.5 % and +5.3 % (a miss of the 3 % row at fast). Counting cycles A+6 .. A+13 ended it at -1.3 %, -0.3 %
  and +0.2 %, and A+10 .. A+17 gave -1.3 %, -0.3 % and -1.5 %. The logic counts A+6 .. A+13.
- At fast the model locks with fb ahead at the lower channel and behind at the upper one, so the latch keeps its
  value through every hop whose step is too large. Without the baseline rule D was 0 at every trial, the SAR kept
  every bit and calibration ended at trim 63 with +69 % gain error (same parameter sets).
- Background trim moves at most one code per about 600 reference cycles with a hop every 150 cycles, because a trim
  change waits for code 0, then SETTLE cycles, then a fresh up and down hop at the new trim. In the drift case it
  follows 6.2 % of drift with the gain error within 1.8 %.

## The logic bench

`python3 -m tilehop.bench.logic` (`make logic`, bench `logic`; no corners; it works in $SIGNOFF_DIR, else
build/logic) runs the reset test and the cocotb cases. It prints `failures`, `unlisted`, `reset_unknowns`, `cases`
and a `# miss: NAME` line per failed case. `unlisted` counts the failed cases outside the misses listed in
signoff/pending under logic_bench (`LISTED_MISSES` in `tilehop/bench/logic.py`: warm_tile_relock and
cool_tile_relock). It is row logic_unlisted (at most 0), which the logic's fault
(`tests/faults/locked_in_calibration.patch`) aims at, because logic_bench itself fails while those misses stand
(the design review, L16). The bench exits non-zero without figures when a simulation cannot run: a missing tool or
parameter file, a compile error, a missing or garbled results file, or a reset test that did not finish. A case
written in `tests/logic/ctrl_cases.py` and absent from the results counts as failed.

The cases (`tests/logic/ctrl_cases.py`, harness in `tests/logic/harness.py`) close the logic's loops around
`tilehop.model.pll.Tile` with `tests/cases/model_params_<corner>.json`. In each reference cycle the harness reads
the logic's outputs after the rising edge, runs one `Tile.cycle`, drives fb as a 500 ps pulse at each of
`fb_times` with ps resolution, and drives early as a level 1 ns into the cycle. Two rules are checked in every
cycle of every case: no P or code change while `locked` is high unless the bench asked for a hop in the last 80
cycles (S4), and no trim change while the code is not 0 (S5). Frequency error is read from fb's periods
(T_ref / T_fb - 1).

Cases run in the order written. A case marked "takes over" goes on with the tile and logic that the case before it
left in READY, so that one cold start serves several cases. When that state is not READY the case starts cold.

| case | what it asserts |
|---|---|
| cold_start_typ / _slow / _fast | READY and `locked` within 40,000 cycles; no fail bit; mean error of the last 32 fb periods at most 20 ppm; vctrl inside the window (vlo .. vhi); calibration hopped before `locked` rose and no hop while it was high |
| hops_typ / _slow / _fast | three hops up and three down: every fb period 50 to 90 cycles after each hop within 200 ppm, vctrl inside the window 90 cycles after; a request outside the pair is refused and moves nothing |
| drift_long_hops | 60 hops with the DAC gain drifting up 6 % in 0.5 % steps: the gain error at every hop's trim (the ring's step for code 2 from the model's parameters, times the applied drift, against 2 fref) within 3 %; the output's frequency step over each hop is logged as an estimate and not judged, because r.f_out is an instantaneous sample and can fall inside a charge-pump pulse |
| loss_of_lock_and_relock | ring kicked +50 %, beyond what vctrl can pull back: lol within 2,000 cycles, back to preset and band search; with the kick removed, READY again within 20 ppm |
| jitter_at_lock | fb edges delayed one reference cycle and jittered (σ 60 ps, clipped at 3σ): locked, then 3,000 cycles with no flicker and no lol; between 10 and 90 % of the edges land before their reference edge |
| slow_slip_flagged | fb driven by the bench at 1.003 reference periods after lock (the lock detector's input, not the model's loop): lol within 2 / 0.003 + 120 cycles |
| cal_fail_gain_low / _high | the model's DAC gain scaled by 0.4 / 2.5 before the start: state FAIL, cal_fail, trim at 63 / 0, `locked` never high |
| band_none_holds | pair 3.0 / 3.5 GHz with the ring kicked 2 GHz fast: band_fail, pre and hold left high |
| warm_tile_relock | the second design review, S2, cold to hot: after READY the model is ramped in 40 steps, 150 cycles apart with a hop at each, to the hot end that bench warmtile measured at typ on the first ring's DAC (the ring ×1.40 at fixed vctrl; the code step ×2.3 in the band held from start-up and ×1.31 in the others); background trim reaches its end, start-up returns to band search and relocks; READY again, gain error after the new calibration within 3 %, hops within the hop row (model, typ parameters) |
| cool_tile_relock | the same, hot to cold (ring ×0.70, code step ×0.55 in the held band and ×0.71 in the others): lock is lost at the window's top on an up hop, band search and calibration run again, READY within the same bounds |
| warm_tile_holds | cold start at typ, then the tile warms from -40 to 125 °C with the multiplying DAC's drift measured by bench warmtile at typ (code step ×1.087, ring ×1.239 at fixed vctrl): lock holds, background trim brings the gain back within 3 %, and the hops settle |
| cool_tile_holds | the same, hot to cold (code step ×0.947, ring ×0.807) |
| every_channel_up_and_down | the second design review, S5, and the design review, L13: from a cold start at typ, through every pair of the plan and back (lower channel 3.0, 3.5, … 5.5 GHz, then down to 3.0); at each a restart with the pair written, READY with the cold start's checks (lock within 20 ppm, vctrl in the window, gain error within 3 %), then two hops up and down with background trim running, each within 200 ppm 50 to 90 cycles after the hop; the gain error at every hop's trim within 3 % over the whole sequence |
| reach_low_pair_fast | the design review, L20: at fast, pair 3.0 / 3.5 GHz (a restart with PAIR 0); band search takes band 0, whose lower count at the window centre (LASTCNT) lies above 64 + 8 and within REACH_DOWN (the ring ×1.18, so band 0 is at 3.89 GHz as at fast process, 125 C and 0.665 V); READY with the cold start's checks; two hops up and down, each within 200 ppm 50 cycles after the hop |
| dac_code_zero_at_close | the design review, L19: takes over (else starts on pair 3.0 / 3.5 GHz at typ); band search's last counted trial had code 3, and when pre and hold fall on one edge the model's DAC register and the code its current follows are 0, with P at the lower channel's value |
| trim_end_relock_up / _down | the design review, L16: a stress past the trim's reach (0.524 and 1.444 of mid at trims 0 and 63, model parameters at typ): the die's step ×1.5 / ×0.75 before the start (calibration at trim 7 / 51), then, ramped with the tile locked and hopping, the held band's step ×1.7 / ×0.6 more (its gain +23 % at trim 0, -23 % at trim 63) and the ring ×1.10 / ×0.90 at fixed vctrl; background trim walks to 0 / 63, trim_end, locked falls, band search runs again with pre high, a band other than the held one is taken, READY within the cold start's bound and checks, and a hop up and down settle |
| seed_die_every_pair_fast | a die of the mismatch loop: seed 7, the largest untrimmed gain error at every corner (bench blocks, CI run of commit a85eb6c: +41.8 / +31.5 / +51.3 % at typ / slow / fast), at fast: the model's DAC step scaled so that its untrimmed gain at 4.5 / 5.0 GHz is the seed's (×1.423); every pair 3.0 / 3.5 to 5.5 / 6.0 GHz, each after a restart on it, READY with the cold start's checks, a hop up and a hop down within 200 ppm 50 cycles after, the gain error at each hop's trim within 3 % |

warm_tile_relock and cool_tile_relock fail and are listed as misses. Their drift was measured by bench warmtile on
the first ring's DAC, and their checks expect the tile to lose lock under it. On the multiplying DAC, background
trim takes that drift inside its range and lock is never lost. The drift of the multiplying DAC is covered by
warm_tile_holds and cool_tile_holds, and the relock past the trim's reach by trim_end_relock_up and _down.

The reset test (`tests/logic/reset_tb.sv`, plain SystemVerilog in Icarus) drives every input but the clock to X,
applies the reset between clock edges, releases it on a falling edge with the inputs still X, and then rests the
inputs for 20 cycles. It reads all 38 output bits just after the reset is applied, after 5 cycles of reset, just
after the release and at the end, and counts every bit found X or Z once. A throw-away copy of the logic with rdata
left out of the reset gave reset_unknowns = 8.

`--rtl FOLDER` runs the bench on a patched copy of the logic (a fault run). Two throw-away copies of an earlier
logic (before the evidence window moved to A+6 .. A+13), run on parameters typed in before the model's own were
written, failed as intended: `locked` raised in CAL as well as READY failed cold_start_typ ("a hop while locked was
high") and cal_fail_gain_low ("locked rose"), and background trim allowed at any DAC code failed drift_long_hops
("trim changed while the DAC code was not 0"). The fault locked_in_calibration on the present logic is recorded in
the design review, L16.

## Results

| figure | value | run |
|---|---|---|
| logic_bench | 21 of 23 cases pass; the two listed misses fail; 0 unknowns (missed, pending) | CI run of commit 927a965, 2026-12-24 |
| logic_unlisted | 0 (limit 0) | the same |
| logic_reset | 0 unknowns | the same |
| bench CPU | 12.2 CPU-minutes, 8.7 minutes of wall time | the same (the sign-off manual, Every hop on every die) |

Case figures of `signoff sim signoff/tilehop.toml logic` on commit 4c1d2f4 (2026-12-24 00:10 UTC, parameters of
`make params` of 2026-12-22; model level, not transistor figures), not rerun for this table:

| case | figures |
|---|---|
| cold_start_typ | locked at cycle 7,934: band 8, trim 29, gain -0.85 % |
| reach_low_pair_fast | band 0, LASTCNT 79, trim 30, vctrl 0.297 V, gain -1.72 %, hops within 1 ppm 50 cycles after |
| dac_code_zero_at_close | the close at cycle 3,142 with the DAC's register at 0 after a last counted code of 3 (the logic without the load left 3 there and failed the case) |
| trim_end_relock_up | trim 7 → 0, trim_end and the fall of locked at cycle 12,648; READY in band 7 at trim 12 7,661 cycles later, -1.14 % |
| trim_end_relock_down | trim 51 → 63, the fall at cycle 15,628; READY in band 9 at trim 41, -1.47 % |
| seed_die_every_pair_fast | bands 0, 0, 2, 4, 6, 7 and trims 10, 2, 14, 8, 4, 0 for the pairs from 3.0 to 5.5 GHz; worst gain error 1.42 %, worst hop 1 ppm after 50 cycles; at 5.5 / 6.0 GHz this die calibrates at trim 0 (-0.85 % left), the end of the trim's reach |

That run took 305 s of wall time and 11.1 CPU-minutes on a shared machine. Run again at 00:25 with the cases in four
groups (commit b2f8499), it gave the same results in 203 s and 9.6 CPU-minutes.

Synthesis of the logic with band search's reach and load (commit 073468d, 2026-12-24, Yosys 0.69,
`yosys -p "read_slang rtl/*.sv; synth -top tilehop_ctrl; stat"`): 2,465 generic cells and 387 flip-flops, all with
an asynchronous reset, no latch and no warning from the read (ABC notes that the network is combinational).
Verilator 5.046 `--lint-only -Wall` gives no warning. The routed figures are in the control logic through the
OpenROAD flow.
