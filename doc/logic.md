# The control logic

`rtl/tilehop_ctrl.sv` and its submodules, one module a file: `tilehop_regs`, `tilehop_startup`,
`tilehop_band_search`, `tilehop_gain_cal`, `tilehop_lock_det`, `tilehop_hop_seq`. Synthesisable SystemVerilog: one
clock (the 250 MHz reference) plus fb's own counter, no initial blocks, no delays, an asynchronous active-low
reset on every flop, no latches. It reads in Yosys (`yosys -p "read_slang rtl/*.sv; synth -top tilehop_ctrl"`),
in Verilator (`verilator --lint-only -Wall rtl/*.sv --top-module tilehop_ctrl`, no warning) and in Icarus
(`iverilog -g2012`).

## Ports

| port | dir | meaning |
|---|---|---|
| ref_clk | in | the reference clock, 250 MHz (`ref` is a SystemVerilog keyword, hence the name) |
| rst_n | in | asynchronous reset, active low; the reference domain leaves it through a two-stage synchroniser |
| fb | in | the counter's output; clocks an 8-bit Gray counter in its own domain |
| early | in | the PFD's sense latch (1 = the reference edge came first); two synchronising stages inside |
| addr[3:0], wdata[7:0], we | in | register writes on the rising reference edge |
| rdata[7:0] | out | registered read of the register named by addr at the last rising edge |
| hop_req, hop_ch[2:0] | in | a hop request (sampled on the rising edge) to channel hop_ch (3.0 + 0.5 ch GHz) |
| band[3:0], trim[5:0] | out | ring and DAC band, DAC gain trim (rising-edge registers) |
| p[3:0], code[3:0] | out | counter ratio P (N = 2P) and DAC code, both set on the falling reference edge |
| pre, hold, pd | out | PFD and filter preset; counter hold (its own port, design review S1); power-down |
| locked | out | high only in READY (design review S4) |
| status[7:0] | out | [0] locked, [1] cal_fail, [2] band_fail, [3] lol, [4] timeout, [5] hop_refused, [6] busy, [7] trim_end |

Status bits 3, 4, 5 and 7 are sticky and cleared by writing 1s to STATUS; 1 and 2 stay until a restart.

## Registers

| addr | name | access | content (reset value) |
|---|---|---|---|
| 0 | CTRL | w / r | [0] restart (write 1: start-up from power-down), [2:1] calibration pairs a trial minus one (1: two pairs) |
| 1 | PAIR | rw | [2:0] ch_lo, lower channel of the hop pair (3: 4.5 / 5.0 GHz, N 18 / 20); above 5 is taken as 5 |
| 2 | STATUS | r / w1c | status as above |
| 3 | STATE | r | start-up state (below) |
| 4 | BAND | r | band |
| 5 | TRIM | r | trim |
| 6 | REACH_DOWN | rw | band search: how far the control window reaches below its centre, counts of 64 (28; below) |
| 7 | SETTLE | rw | wait after a band or trim change, units of 4 reference cycles (64: 256 cycles, 1.02 µs) |
| 8 | BGTHR | rw | background-trim threshold on the evidence D (1) |
| 9 | SLIP | r | signed slip count since lock |
| 10 | LASTD | r | last calibration decision D (signed) |
| 11 | LASTCNT | r | band search's last fb count (64 = on the channel); after a search, the chosen band's lower-channel count |
| 12 | PCODE | r | [7:4] code, [3:0] P |
| 13 | REACH_UP | rw | band search: how far the control window reaches above its centre, counts of 64 (8; below) |

## States (tilehop_startup)

| state | outputs | leaves | bound, reference cycles |
|---|---|---|---|
| 0 PD | pd, pre, hold | after 16 cycles → BIAS | 16, its own wait |
| 1 BIAS | pre, hold (bias settles) | after 256 cycles → BAND | 256, its own wait |
| 2 BAND | pre; band search drives hold, band, P and code | done → CLOSE, or FAIL with band_fail | 16384: timeout, → BIAS |
| 3 CLOSE | pre, hold, lower channel, code 0 | after SETTLE → LOCK; pre and hold fall on the same rising edge | SETTLE, its own wait |
| 4 LOCK | loop closed, lock detector on | raw lock → CAL | 4096: timeout, → BAND |
| 5 CAL | calibration hops | done → READY, fail → FAIL with cal_fail; loss of lock → BAND | 65535: timeout, → FAIL |
| 6 READY | locked; user hops; background trim | loss of lock → BAND (lol); background trim at an end of its range → BAND (trim_end: the gain has drifted past the trim's reach in this band, second design review S2) | none: the operating state, watched by the lock detector |
| 7 FAIL | band_fail: pre and hold high; cal_fail: loop left closed, not locked | restart only | none: the end state |

A restart (CTRL[0]) returns to PD from any state. Every internal loop has its own count bound as well: the band
search makes at most 8 trials, the calibration at most 6 SAR trials and 15 check moves.

## Timing

- **Settling after a band or trim change.** SETTLE reference cycles (default 256 = 1.02 µs) before anything is
  judged: the DAC's bias line, filtered, needs about 1 µs to follow a band or trim change (the parameter sets of
  the record below still carry the unfiltered line, tau_dac 0.2 to 0.3 ns; the wait does not depend on them).
  A change of P and code alone (same band and trim) waits 4 cycles.
- **fb counting (R1, R8).** fb clocks an 8-bit binary counter whose registered Gray code is read on the falling
  reference edge through two falling-edge stages, then converted to binary (fb_cnt). At lock fb's edges sit
  near the rising reference edge, half a cycle from where the count is read; away from lock a Gray read is off
  by at most one and the error does not accumulate.
- **Band search.** pre stays high (PFD reset, vctrl at vpre, the window centre) throughout. A trial sets band,
  P and code with hold high, waits (SETTLE or 4), releases hold, discards one window of 64 cycles (the counter
  restarts at a random prescaler phase), counts fb over the next 64 cycles and raises hold. A count of 64 means
  the band's frequency at the window centre equals the channel's. Binary search MSB first on the lower channel at
  code 0 keeps a bit while the count is at most 64, giving b; then b and b + 1 are each counted at the lower
  channel (code 0) and at the upper channel (P + 1, its code: see Hops); a candidate's score is its worse |count - 64|; the
  smaller score wins (b on a tie): the candidate nearest the window centre. The winner holds the pair when the
  control window reaches its lower channel (design review L20): its count at code 0 within 64 - REACH_UP ..
  64 + REACH_DOWN (56 .. 92 at the defaults), else band_fail: no band of the ring holds the channel. A count above
  64 means the band runs fast at the centre and the loop pulls vctrl down to the channel, so REACH_DOWN is how far
  the window reaches below its centre, in counts of 64, short of its bottom by a margin; REACH_UP likewise above
  (the defaults are set below, "Band search's reach"). The upper channel is counted at the DAC's uncalibrated
  trim, so its count picks among the candidates but does not fail the search; calibration brings the code's step
  to the channel spacing at the lower channel's control voltage (the DAC multiplies the ring's own current), or
  sets cal_fail where the trim cannot reach it, so that a DAC whose gain is grossly off is reported at the DAC
  (case cal_fail_gain_high). A band that holds the pair ends the search on a lower-channel load (design review
  L19): the chosen band and the lower channel (P, code 0) with hold high for 4 cycles, then hold low for 8 cycles
  (pre still high: vctrl stays at vpre), so that the counter makes its loads and the DAC's register takes code 0
  (the last counted trial was an upper-channel one, code 2 or 3), then hold high and done. 8 counted trials and
  the load, about 3 100 cycles.
- **Closing the loop.** In CLOSE the band and the lower channel are set with pre and hold high for SETTLE cycles;
  pre and hold then fall on one rising reference edge, the DAC's register already at code 0 (band search's load,
  above; case dac_code_zero_at_close). Before that load the register kept the last counted trial's code through
  CLOSE (hold keeps ld low), and the first fb period after the release ran (P + 1) / P fast (review L19).
- **Lock (R8).** Windows of 64 reference cycles; 4 windows in a row with exactly 64 fb edges raise the internal
  lock flag. From then on each reference cycle adds (fb edges read - 1) to a signed slip count; a net slip of
  +2 or -2 is a loss of lock. `locked` is high only in READY.
- **Hops (R3).** The sequencer keeps sel (lower or upper channel) as a rising-edge register; p and code follow it
  on the falling edge, in one flop stage, so the counter takes both on the next ld. The upper channel's code is 3
  in the pairs from 3.0 and 3.5 GHz (P 6 and 7) and 2 from 4.0 GHz on: the channel step (2 fref) is a share 1 / P of
  the lower channel and the DAC's step a share of the ring's own current, so the code goes as 1 / P (about 18 / P),
  which keeps every pair's calibrated trim inside its reach (with code 2 throughout, the 3.0/3.5 GHz pair needed
  trim 63 and more at every corner: doc/failures.md). A hop is taken only when the
  sequencer is idle, 64 cycles after the last one; a request that comes earlier waits (the latest wins). In READY a
  request for a channel outside the pair is refused (hop_refused) and changes nothing; requests outside READY are
  not taken.
- **Early evidence (R2).** early passes two rising-edge stages and so reaches the logic three edges after its
  reference cycle. For a hop taken at edge A the new ratio's first fb period ends in cycle A+2; the early values of
  cycles A+6 .. A+13 are counted (ev_cnt), and those of the 8 cycles before the hop give the baseline (ev_base).
  The first four periods after the hop are left out: there the phase step from the DAC's delay between ld and
  the ring's frequency step (240 to 300 ps in the model's parameters) reads as a low gain in both directions and
  outweighs a gain error of a few percent (see the findings below).
- **Gain calibration.** In CAL, at the lower channel and code 0. A trial sets trim, waits SETTLE, then makes two
  pairs of hops (up, wait for the sequencer, down, wait) and sums D = (ev_cnt - ev_base)_up - (ev_cnt - ev_base)_down
  and the baselines of the up and of the down hops. D > 0: the DAC step is small (fb lags after an up hop, leads
  after a down hop), trim must rise; D < 0: it must fall. The latch can stay at one value through a hop (fb ahead
  at lock before an up hop and a step too large keep it at 0; likewise at 1 before a down hop), so D = 0 is
  decided by the baselines: "gain high" can show only as far as base_up + (8 - base_dn), "gain low" as far as
  (8 - base_up) + base_dn, and D = 0 with base_up < base_dn is read as gain high (the reverse as gain low; equal
  baselines: balanced). SAR MSB first from 0 keeps a bit unless the decision is "high". Then the ±2-code check:
  at min(t + 2, 63) the decision must not be "low" (else t moves there and the check repeats), at max(t - 2, 0)
  not "high" (likewise). A check at 63 deciding "low" or at 0 deciding "high", the trim at its end with the sign
  unchanged, ends the calibration with cal_fail; so do 15 check moves. About 6 + 2 trials of SETTLE + 4 × 66
  cycles: about 4 200 cycles.
- **Background trim (R7, S5).** In READY every hop's evidence is kept when the trim had settled (SETTLE cycles
  since its last change) before the hop. When an up hop's and a down hop's evidence were both made at the present
  trim, D = u - d: D > BGTHR moves trim up one code, D < -BGTHR down one, D = 0 with unequal baselines moves it
  by the rule above, otherwise (balanced evidence) it holds; the pair is used once. A move waits until the DAC code is 0 and no evidence window is open; at 0 or 63 it sets trim_end instead, and start-up returns to band search and calibrates again at the present temperature (about 7,600 reference cycles, 31 µs, in the warm-tile case of the logic bench at typ).
- **Cold start** at the default registers: about 7 900 reference cycles (32 µs) from reset to `locked` on the
  logic bench's parameters (the count is set by the timers above, not by the loop).

## Band search's reach (REACH_DOWN, REACH_UP)

The logic can count only at the window centre (pre ties vctrl to vpre; the cells have no preset at the window's
ends), so it judges a band by whether the window, seen from its centre, reaches the channel. The reach below the
centre is 64 (f(vpre) / f(vlo) - 1) counts and above it 64 (1 - f(vpre) / f(vhi)); with the model's every-band ring
(`tests/cases/model_params_{typ,slow,fast}.json`, make params on the cells of commit d60bc6e, 2026-12-24) and the
fast, hot, low-supply crossing (ring deck on the bias cell's own ib, R and C -15 %):

| condition | band 0 at vpre, GHz | band 0 below the centre | least below, any band | least above, any band |
|---|---|---|---|---|
| typ | 2.52 | 34.5 | 32.3 | 15.5 |
| slow | 2.05 | 21.6 | 19.7 | 11.5 |
| fast | 3.30 | 51.8 | 48.9 | 18.5 |
| fast, 125 C, 0.665 V | 3.89 | 23.9 | | |

The registers bind only at the ends of the band range: a band other than 0 is taken with a count above 64 only as
the candidate b + 1 next to a band that counted at most 64, so its count lies at most one band step above;
likewise a band other than 15 lies at most one band step below. REACH_DOWN binds in band 0, REACH_UP in band 15.
Because no band lies below band 0, a refusal there is the pair's failure, and a band 0 taken for a channel its
window cannot reach ends the same way later (no lock, the start-up's time-out). The defaults are therefore set to
take the lowest channel wherever band 0 can reach it:

- **REACH_DOWN = 28** (counts up to 92). Band 0 runs above the plan's lowest channel only on a fast die, where the
  3.0 GHz channel counts 70.4 at fast, and 82.9, 86.3 and 89.7 at fast process and 125 C with 0.665, 0.70 and 0.735
  V (design review of the band plan: the ring on the bias cell's ib, R and C -15 %); it locks there 18 to 23 mV above
  vlo, the window's own bottom at that condition. A count of 92 leaves one count for the read. At slow, band 0's
  centre (2.05 GHz) lies below the plan, so its shorter reach is never asked. The first default, 15, refused the
  pair at every one of those hot conditions.
- **REACH_UP = 8.** The lower channel locks at least 47 mV below vhi (band 15 at slow; 35 mV with the count read
  one low). No pair of the plan comes near it.

The count itself is exact to one (the Gray reads, R1), and it is taken at the DAC's code 0, whose current is the
switches' leakage. A band judged this way holds the lower channel; the upper one follows at the same vctrl once
calibration has brought the code's step to the channel spacing. On the model every pair of the plan passes band
search at every corner with these defaults (bench model, hop_settle_all, and the record below).

## The logic bench

`python3 -m tilehop.logicbench` (bench `logic`; no corners; works in $SIGNOFF_DIR, else build/logic) runs the
reset test and the cocotb cases, and prints `failures`, `unlisted`, `reset_unknowns`, `cases` and a `# miss: NAME`
line per failed case. `unlisted` counts the failed cases outside the misses listed in signoff/pending under
logic_bench (`LISTED_MISSES` in tilehop/logicbench.py: warm_tile_relock and cool_tile_relock, kept as they are):
row logic_unlisted (max 0), the row that the logic's fault (tests/faults/locked_in_calibration.patch) aims at, since
logic_bench itself fails while those misses stand (design review L16). It exits non-zero without figures when a simulation cannot run (a missing tool or parameter file, a
compile error, a missing or garbled results file, a reset test that did not finish); a case written in
`tests/logic/ctrl_cases.py` and absent from the results counts as failed.

The cases (`tests/logic/ctrl_cases.py`, harness in `tests/logic/harness.py`) close the logic's loops around
`tilehop.model.Tile` with `tests/cases/model_params_<corner>.json`: each reference cycle the harness reads the
logic's outputs after the rising edge, runs one `Tile.cycle`, drives fb as a 500 ps pulse at each `fb_times` with
ps resolution and early as a level 1 ns into the cycle. It checks two rules on every cycle of every case: no P or
code change while `locked` is high unless the bench asked for a hop in the last 80 cycles (S4), and no trim change
while the code is not 0 (S5). Frequency error is read from fb's periods (T_ref / T_fb - 1).

| case | what it asserts |
|---|---|
| cold_start_typ / _slow / _fast | READY and `locked` within 40 000 cycles; no fail bit; mean error of the last 32 fb periods ≤ 20 ppm; vctrl inside the window (vlo .. vhi); calibration hopped before `locked` rose and no hop while it was high |
| hops_typ / _slow / _fast | three hops up and three down: every fb period 50 to 90 cycles after each hop within 200 ppm, vctrl inside the window 90 cycles after; a request outside the pair is refused and moves nothing |
| drift_long_hops | 60 hops, the DAC gain drifting up 6 % in 0.5 % steps: the gain error at every hop's trim (the ring's step for code 2 from the model's parameters, times the drift the bench applied, against 2 fref) within 3 %; the output's frequency step over each hop is logged as an estimate, not judged (r.f_out is an instantaneous sample and can fall inside a charge-pump pulse) |
| loss_of_lock_and_relock | ring kicked +50 % (beyond what vctrl can pull back): lol within 2 000 cycles, back to preset and band search; the kick taken away: READY again within 20 ppm |
| jitter_at_lock | fb edges delayed one reference cycle and jittered (σ 60 ps, clipped at 3σ): locked, then 3 000 cycles with no flicker and no lol; between 10 and 90 % of the edges land before their reference edge |
| slow_slip_flagged | fb driven by the bench at 1.003 reference periods after lock (the lock detector's input, not the model's loop): lol within 2 / 0.003 + 120 cycles |
| cal_fail_gain_low / _high | the model's DAC gain scaled by 0.4 / 2.5 before start: state FAIL, cal_fail, trim at 63 / 0, `locked` never high |
| band_none_holds | pair 3.0 / 3.5 GHz with the ring kicked 2 GHz fast: band_fail, pre and hold left high |
| every_channel_up_and_down | second design review S5 and review L13: from a cold start at typ, through every pair of the channel plan and back (lower channel 3.0, 3.5, … 5.5 GHz, then down to 3.0): at each a restart with the pair written, READY within the cold start's checks (lock within 20 ppm, vctrl in the window, gain error within 3 %), then two hops up and down with background trim running, each within 200 ppm 50 to 90 cycles after the hop; the gain error at every hop's trim within 3 % over the whole sequence |
| warm_tile_relock | second design review S2, cold to hot: after READY the model is ramped in 40 steps, 150 cycles apart with a hop at each, to the hot end that bench warmtile measured at typ (the ring ×1.40 at fixed vctrl; the code step ×2.3 in the band held from start-up and ×1.31 in the others, the step a fresh start-up's band gives at the hot end): background trim reaches its end, start-up returns to band search and relocks; READY again, gain error after the new calibration within 3 %, hops within the hop row (model, typ parameters) |
| cool_tile_relock | the same, hot to cold (ring ×0.70, code step ×0.55 in the held band and ×0.71 in the others): lock is lost at the window's top on an up hop, band search and calibration again, READY within the same bounds |
| reach_low_pair_fast | design review L20: at fast, pair 3.0/3.5 GHz (a restart with PAIR 0): band search takes band 0, whose lower count at the window centre (LASTCNT) lies beyond the old margin of 8 and within REACH_DOWN (the ring x1.18: band 0 at 3.89 GHz, as at fast process, 125 C and 0.665 V); READY with the cold start's checks (lock within 20 ppm, vctrl in the window, gain error within 3 %); two hops up and down, each within 200 ppm 50 cycles after the hop |
| dac_code_zero_at_close | design review L19: on the bench the case before left (else a start on pair 3.0/3.5 GHz at typ): band search's last counted trial had code 3, and when pre and hold fall (on one edge) the model's DAC register and the code its current follows are 0, P the lower channel's |
| trim_end_relock_up / _down | design review L16: a stress past the trim's reach (0.524 and 1.444 of mid at trims 0 and 63, model parameters at typ): the die's step ×1.5 / ×0.75 before the start (calibration at trim 7 / 51), then, ramped with the tile locked and hopping, the held band's step ×1.7 / ×0.6 more (its gain +23 % at trim 0 / -23 % at trim 63) and the ring ×1.10 / ×0.90 at fixed vctrl: background trim walks to 0 / 63, trim_end, locked falls, band search again (pre high), a band other than the held one, READY within the cold start's bound and checks, a hop up and down that settle |
| seed_die_every_pair_fast | a die of the mismatch loop: seed 7, the largest untrimmed gain error at every corner (bench blocks, CI run of a85eb6c: +41.8 / +31.5 / +51.3 % at typ / slow / fast), at fast: the model's DAC step scaled so that its untrimmed gain at 4.5/5.0 GHz is the seed's (×1.423); every pair 3.0/3.5 to 5.5/6.0 GHz, each after a restart on it (band search and calibration), READY with the cold start's checks, a hop up and a hop down within 200 ppm 50 cycles after, the gain error at each hop's trim within 3 % |

Cases marked "takes over" in their text go on with the tile and logic the case before them left in READY, so one
cold start serves several cases; when that state is not READY they start cold. A case that fails stays in and
is listed as a miss.

The reset test (`tests/logic/reset_tb.sv`, plain SystemVerilog in Icarus) drives every input but the clock to X,
applies the reset between clock edges, releases it on a falling edge with the inputs still X, then rests the
inputs for 20 cycles; it reads all 38 output bits just after the reset is applied, after 5 cycles of reset, just
after the release and at the end, and counts every bit found X or Z once. A copy of the logic with rdata left
out of the reset (a throw-away copy, not kept) gave reset_unknowns = 8.

`--rtl FOLDER` runs the bench on a patched copy of the logic (a fault run). Two throw-away copies (of the logic
before the evidence-window change of the record) were run this way on parameters typed in for the logic bench before the model's own were written (files since removed): `locked` raised in CAL as well as READY failed cold_start_typ ("a hop while locked
was high") and cal_fail_gain_low ("locked rose"); background trim allowed at any DAC code failed
drift_long_hops ("trim changed while the DAC code was not 0", cold_start_typ and hops_typ passing).

## Findings from the bench

- The DAC's delay from ld to the ring's frequency step (t_ld_freq: 272 ps typ, 302 ps slow, 242 ps fast in the
  first parameter sets) biases early evidence: for that time after an up hop the counter already counts the new
  N while the ring still runs at the old frequency, so fb lags by about 25 to 30 ps, and after a down hop it leads
  by as much; both read as "gain low". Counting the first 8 cycles after the hop, calibration ended at +0.1 %
  (typ), +0.5 % (slow) and +5.3 % (fast, a miss of the 3 % row). Counting cycles A+6 .. A+13 instead (the choice
  now in the logic) it ends at -1.3 %, -0.3 % and +0.2 %; A+10 .. A+17 gave -1.3, -0.3 and -1.5 %.
- At fast the model locks with fb ahead at the lower channel and behind at the upper one, so the latch keeps its
  value through every hop whose step is too large: D was 0 at every trial and the SAR (which then kept every bit)
  ended at trim 63, +69 % gain error. The baseline rule for D = 0 (above) fixed it.
- The background trim moves at most one code per about 600 reference cycles with a hop every 150 cycles (a trim
  change waits for code 0, then SETTLE cycles, then a fresh up and down hop at the new trim). In the drift case
  it follows 6.2 % of drift with the gain error within 1.8 %.

## Record

- 2026-12-24 00:10 UTC, `signoff sim signoff/tilehop.toml logic` on commit 4c1d2f4 (band search's reach, the load at
  its end, the new cases; parameters of make params, 2026-12-22): 21 of 23 pass, the two listed misses
  (warm_tile_relock, cool_tile_relock) fail as before, unlisted 0, reset_unknowns 0; 305 s of wall and 11.1
  CPU-minutes on a shared machine (again at 00:25 with the cases in their present four groups, commit b2f8499: the
  same results, 203 s and 9.6 CPU-minutes). Cold start at typ locked at cycle 7 934 (band 8, trim 29, -0.85 %).
  reach_low_pair_fast: band 0, LASTCNT 79, trim 30, vctrl 0.297 V, gain -1.72 %, hops within 1 ppm 50 cycles after.
  dac_code_zero_at_close: the close at cycle 3 142 with the DAC's register at 0 after a last counted code of 3 (the
  logic before the load: register at 3 there, case failed). trim_end_relock_up: trim 7 -> 0, trim_end and the fall
  at cycle 12 648, READY in band 7 at trim 12 7 661 cycles later, -1.14 %; _down: trim 51 -> 63, fall at 15 628,
  READY in band 9 at trim 41, -1.47 %. seed_die_every_pair_fast (DAC step x1.423): bands 0, 0, 2, 4, 6, 7 and trims
  10, 2, 14, 8, 4, 0 for the pairs from 3.0 to 5.5 GHz, worst gain error 1.42 %, worst hop 1 ppm after 50 cycles:
  at the 5.5/6.0 GHz pair this die calibrates at trim 0 (-0.85 % left), the end of the trim's reach.
  The fault locked_in_calibration on a copy of this tree: see the review table (L16).

Runs of `python3 -m tilehop.logicbench` on 2026-12-20: model level (tilehop.model, Icarus 13.0, cocotb 2.1.0),
not transistor figures. Parameters `tests/cases/model_params_{typ,slow,fast}.json` as written by write_params at
21:49, 21:50 and 22:01 ("first rough set, to be rewritten").

- 22:17, the logic as it stands in this folder: 13 of 13 pass, reset_unknowns 0, 127 s. Cold start to `locked` in 7 920
  cycles at each corner: typ band 8, trim 36, gain error -1.30 %, vctrl 0.364 V; slow band 12, trim 49, -0.27 %,
  0.315 V; fast band 5, trim 22, +0.19 %, 0.370 V. Hops: worst error 50 to 90 cycles after a hop 11 ppm (typ),
  44 ppm (slow), 4 ppm (fast). Drift: gain error at every hop's trim within 1.76 % (trim 37 → 33 over a 6.2 %
  drift). Loss of lock 8 cycles after a +50 % kick, relock in band 8; 0.3 % slip flagged after 507 cycles (bound
  786); jittered fb (±180 ps, 49 % of the edges before their reference edge): no flicker in 3 000 cycles; cal_fail
  at trim 63 (gain × 0.4) and 0 (× 2.5); band_fail for 3.0 / 3.5 GHz with the ring 2 GHz fast.
- 22:08 and 22:12, the two logic versions before (evidence over cycles A+2 .. A+9; without and with the baseline
  rule for D = 0): 11 of 13, misses cold_start_fast and hops_fast (gain error +69.4 % at trim 63, then +5.3 % at
  trim 25).

Synthesis (`yosys -p "read_slang rtl/*.sv; synth -top tilehop_ctrl; stat"`, Yosys 0.69): 2 289 generic cells,
362 of them flip-flops (all with an asynchronous reset), no latch, no warning. Verilator 5.046 `--lint-only -Wall`:
no warning.
With band search's reach and load (commit 073468d, 2026-12-24): 2 465 generic cells (2 303 just before), 387
flip-flops (371), all with an asynchronous reset, no latch, no warning from the read (ABC's note that the network
is combinational, as before); Verilator 5.046 `--lint-only -Wall`: no warning.
- 22:19, the same logic on parameters typed in for the logic bench (files since removed): 13 of 13 pass, 139 s.
