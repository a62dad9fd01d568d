# tilehop: review table

The ten findings of the first design review of the plan (R1 to R10), where each is tested in this project and
what that test gave. A finding whose part is not built yet says so. The cases of the second round (S1 to S5) are
in the design review's second-round page (doc/design_review_2.rst).

| finding | what it asks | where it is tested | result |
|---|---|---|---|
| R1 band search with the loop closed | pre resets the PFD, holds vctrl at vpre; the counter loads every P at any phase | row preset_hold (bench pre_hold: bias, PFD, CP, filter, pre high, fb 230 MHz against 250 MHz); bench counter_load (P changed at pseudo-random times) | preset_hold met at every corner: 0.0005 mV typ, 0.015 mV slow, 0.00007 mV fast (bench blocks, sign-off run of this commit, 2026-12-20, schematic); counter_load by hand at typ: the period after the next terminal count was the new P in all six cases, out-of-range values counting as 12 |
| R2 gain calibration through a synthesised sampler | early from a sense latch in the PFD, offset ≤ 5 ps | bench pfd (offset found by sweeping the edge delay, by hand, not in the sign-off) | the arbiter latch flips within 1 ps of equal edges at typ, slow and fast (bench pfd, earlier charge-pump load); the sign-off figure per corner is not built yet (pending: blocks-rows) |
| R3 the DAC code arrives late | the DAC registers its code on ld; ld to 50 % of the step ≤ 50 ps | row dac_ld_step (bench dac_step) | dac_ld_step met at every corner: 24.2 ps typ, 32.7 ps slow, 20.0 ps fast (bench blocks, sign-off run of this commit, 2026-12-20, schematic) |
| R4 the loop bench does not fit | two-run form; run time recorded per corner | bench loop (settling run, hop run, transistor run); run times in doc/signoff.md | two-run form in the loop bench; at typ the settling and hop runs took 1,475 s and the transistor run 1,394 s (sign-off run of this commit); transistor_count_typ and transistor_correction_typ met; at slow both missed and at fast the transistor run cannot start (pending) |
| R5 no supply compensation | compensation inside the ring; Kvdd budget | ring bench by hand (Kvdd near -0.75 GHz/V at 6 GHz, typ, ib held fixed); the supply_jitter row with bias and DAC on the rippled supply | supply_jitter met at typ (4.7 ps) and missed at slow (26.8 ps) and fast (20.2 ps) (bench blocks, sign-off run of this commit, 2026-12-20, schematic); pending, attempt 1 |
| R6 the ring can outrun the divider | the dividers divide the ring's highest reachable frequency plus 5 % | row divider_margin (benches ring, dac, presc, counter) | divider_margin met at every corner: both dividers still divide 25 % above the ring's highest reachable frequency (10.8 GHz typ, 7.3 GHz slow, 14.8 GHz fast) (bench blocks, sign-off run of this commit, 2026-12-20, schematic) |
| R7 DAC gain drifts with temperature | background trim in the logic; cocotb case | bench logic: case drift_long_hops (the model's DAC gain drifting 6 %); for the whole temperature range (second design review S2) cases warm_tile_holds and cool_tile_holds with the drift that bench warmtile measures on the multiplying DAC, and warm_tile_relock and cool_tile_relock with the drift measured on the first DAC; bench warmtile (rows warm_vctrl, warm_gain) | drift_long_hops, warm_tile_holds and cool_tile_holds pass: background trim holds lock and the gain error within 3 % (model). warm_tile_relock and cool_tile_relock fail, listed misses: they expect a loss of lock that background trim on the multiplying DAC now absorbs, so no case reaches trim_end and the relock (bench logic, CI run of commit f21c086, 2026-12-23) |
| R8 lock detection blind to slow slips | signed slip count; cocotb cases | bench logic: cases slow_slip_flagged and jitter_at_lock | both pass (model, logic bench run by hand 2026-12-21 04:21) |
| R9 binary trim misses 3 % | identical unit cells, thermometer top bits; gain_error row over 8 seeds | the DAC's structure; the gain_error row is pending (mismatch loop not built) | not tested yet |
| R10 random-jitter budget 2x low | about 6 mW in the ring and starving path; random_jitter row with per-source breakdown (tilehop.rj, doc/rj.md) | the ring draws about 5.7 mW at 6 GHz (ring bench, typ); estimate from the impulse sensitivity function and .noise through the model's loop, by hand 2026-12-21: the ring's own stages 0.31 to 0.51 ps (budget 1.0), the filter resistor 0.56 to 0.74 ps (0.7), the charge pump 0.35 to 0.39 ps (0.3); the starving path was 95 to 97 % of the variance (4.2 ps at typ against 0.9): the V2I's 100 kohm gate filters and its vdd/2 divider, so R10's 2x understated it; with those filters at 20 kohm on 10 pF and the divider decoupled 5 pF a side: 3.07 / 2.87 / 3.43 ps at typ / slow / fast | met: 3.07 / 2.87 / 3.43 ps in the CI run of commit 91625d5 (estimate) |

## Review of the first loop (L1 to L7)

Read from the netlists and the sign-off run of the first loop (commit bbd8180). Each finding, what was done, its
test and the figure that test gave. "By hand" means the run was made outside the sign-off with the project's own
bench functions on 2026-12-20 (schematic unless it says model); the sign-off run's figures are in the README's
results table.

| finding | what was done | test | figure (run) |
|---|---|---|---|
| L1 DAC mismatch | the DAC rebuilt from unit instances, each with its own source resistor; half-LSB trim devices; diodes of several units (cells/dac.sp, generated by tilehop/gen_dac.py); the bias cell, which the mismatch loop showed to be the larger spread, tried rebuilt (a Vgs/R core of unit instances: sigma 9-20 % against tens of percent) but not adopted, since its currents follow 1/R over the corners and the DAC, charge pump and ring were tuned to the constant-gm cell's | row gain_error (tilehop.mismatch, 8 seeds in bench blocks) and trim_step_worst_pct | DAC alone: code-2 step sigma 27 % before, 8.3 % typ and 5.1 % slow after (8 seeds, by hand); gain_error 70.8 / 40.8 / 65.7 % at typ / slow / fast (mismatch loop by hand), missed (pending, attempts 1 and 2); trim_step_worst 4.2-4.6 % at the 7 to 8 carry in seeds with a normal bias |
| L2 gain not trimmable at slow | cause found: the ring's Hz per ampere follows the devices' drive (slow gives 0.57 of typ at band 12), the DAC only the bias; the ibp diodes now sit over a triode device whose resistance follows drive | gain_err_raw_pct per corner (blocks), the calibrated trim per corner and seed (gain_trim_seedN), row two_point_nominal (bench twopoint) | untrimmed error of the pair at mid trim, no mismatch: -35 % at slow before; +11.5 / +3.3 / +13.7 % after on the ring of that time (DAC deck and ring fit by hand), +30.4 / -2.5 / +36.5 % on the ring with its decoupling (mismatch loop's nominal run by hand); the calibrated trim lands at 17 at typ with 0.01 % left (bench twopoint by hand) |
| L3 ripple through the V2I's reference | the sensitivity split by path (each group's supply stepped by 10 mV): the reference -6.6 / -3.4 / -9.9 GHz/V, the V2I's PMOS output conductance +4.7 / +4.3 / +4.0, the starvers +1.4 / +6.0 / -3.1 (typ / slow / fast); the supply deck's control voltage now solved on its own ring (it ran 5.64 GHz at fast and 6.11 at slow); the reference decoupled to vss with the summing node and vbp decoupled (4 pF) gave 10.8 / 17.3 / 7.9 ps but lagged the two-point step to about 2 ns (S3) and was withdrawn; the ring of the first loop is kept | row supply_jitter at every corner; kvdd_ghz_per_v per corner | missed at slow and fast (pending, attempt 2 recorded); the sign-off run's figures in the README |
| L4 summing-path noise | the DAC's static bias line filtered (100 kohm, 2 pF to vdd: pole 0.8 / 0.6 / 1.1 MHz at typ / slow / fast); the band, trim and code switches sit after it, so dac_ld_step is unchanged | dac_ld_step; the random-jitter breakdown (doc/rj.md) | dac_ld_step 23.8 / 23.0 / 19.0 ps (DAC deck by hand); breakdown (estimate, by hand 2026-12-21, ring before its filter change): the summing mirror 1.2 to 1.5 ps, the DAC 0.73 to 1.00 ps from its bias line and about 0.4 ps from its output: the DAC's path is no longer the main part |
| L5 transistor run out of lock at slow, no start at fast | .ic on every counter flip-flop at its held state; start voltage solved on the transistor top to 20 ppm; count, correction, spur and power refused unless the run's open-loop stretch lies within 50 ppm | rows transistor_count, transistor_correction at every corner, reference_spur at slow | count error 0 / 0 / 0, correction 100.6 / 48.1 / 113.8 %, spur -51.4 / -53.1 / -51.5 dBc at typ / slow / fast (loop functions by hand, DAC of 21:35) |
| L6 lock at slow | the 250 ns "pole" was the loop's own ringing at slow (damping 0.7, 2.8 MHz); settling run 480 ns; fc and phase margin printed per corner by the model | row lock at every corner; model_fc_mhz, model_pm_deg | lock 0.69 ppm typ, 4.3 ppm slow (settling runs by hand); fc 8.67 / 6.81 / 10.05 MHz, margin 61.6 / 61.8 / 60.6 degrees (model, parameters by hand) |
| L7 sign-off time | ring deck at 50 steps a cycle (9-19 s to 4-10 s a run); the settling-form hop run left out of the loop bench (the hop row is the model's); the transistor chain beside the settling run; the DAC's fault aimed at a short bench (twopoint, about 1.5 minutes a corner); chgtol measured on one ring deck: 1e-18 2,757 time points 5.8 s, 1e-16 2,187 points 4.9 s (-0.02 % in frequency), 1e-15 1,987 points 4.6 s (-0.035 %): kept at 1e-18, since the latch decks stalled with larger values in the first loop | the whole CI's time and each bench's time a corner (doc/signoff.md) | see the loop record |

## Review of the loop at every corner (L10, L12, L14)

The findings of that review that the current-fed ring answers. "By hand" means the project's own bench functions
run outside the sign-off on 2026-12-21 (schematic); the sign-off run's figures are in the README's results table.
The ring's own review (one reviewer who had no part in it, at the worst corners and crossings) is in the design
review's third page (doc/design_review_3.rst).

| finding | what was done | test | figure (run) |
|---|---|---|---|
| L10 the ring follows vdd through paths whose sign changes with the corner | the ring rebuilt: stages between vss and a virtual rail fed by a self-cascoded PMOS copy of the summing node vbp (a diode to vdd set by NMOS currents only); the V2I a degenerated NMOS referred to vss, with no reference voltage; no compensation device; slvt stages to keep the rail under the cascode at 0.665 V and 125 C | rows supply_jitter and supply_jitter_wire2; the supply split by path at every corner (make supply-split, doc/supply.md); the supply-noise budget (make supply-budget) | split, static: the sum of the paths +0.37 / +0.43 / +0.96 GHz/V at typ / slow / fast (first ring +1.01 / +8.23 / -4.95; by hand); ripple at 100 MHz: see the README (CI run); the budget's 10 MHz line: doc/supply-budget.md |
| L12 too little headroom at the summing node | the DAC sources into a diode of its own (96 fins lvt under 384 fins slvt), which carries the DAC's current alone; half of it is copied into vbp | vdd - v(idac) at 0.665 V at both temperature ends (DAC bench with the ring's diode); the trim's reach (bench blocks: model_trim_reach_low, model_trim_reach_high) | vdd - v(idac) 0.33 to 0.41 V at slow, 0.34 to 0.39 V at slow and -40 C, 0.40 to 0.46 V at fast and 125 C for codes 0 to 4 at any trim; 0.21 to 0.35 V at codes 14 and 15 at trim 63 (by hand); the trim's reach: see the README (CI run) |
| L14 the DAC's current rings point to point in the settling run | the settling run's DAC now sources into the ring's diode (its two devices in the deck) instead of an ideal voltage source | the settling run's DAC current at lock (by hand, typ, bench loop's settling run) | the point-to-point alternation after the ld edge is 0.54 uA peak to peak on 61.6 uA and gone within 2.5 ns (against 48.1 and 56.2 uA alternating for half the cycle at fast in the first ring's run); its mean equals the DAC's current to 0.01 uA. The ld-edge spike (55.2 to 68.4 uA for about 30 ps, no net charge) is physical: the register's clock and the switches' gate edges feed through their gate-drain capacitance into idac, as in the transistor DAC |

## Review of the loop at every corner: the two-point gain (L8, L9, L11)

The findings that the multiplying DAC and the bias cell of units answer (the ring's copy of its own current as the
DAC's reference, the ring's mirrors made of degenerated units, and a bias cell of two cores of unit devices). Figures
from the CI run of commit 03b2db8 (clean clone, 2026-12-22 05:43 to 06:28 UTC, schematic) unless said.

| finding | what was done | test | figure (run) |
|---|---|---|---|
| L8 the bias cell's mismatch sets the gain, the charge pump's current and the ring's range | a new bias cell (tilehop/gen_bias.py): a Vgs-over-R core resting on the Vgs of 32 rvt units (about 0.30 V) and a constant-gm core of 32 + 32 units (78 mV), summed in pairs of units at every output; every mirror and output unit a separate 1-fin slvt device over its own 150 mV resistor; resistor start-ups; no ibp output (the DAC no longer takes one) | rows bias_spread, bias_worst and bias_temp (bench bias: the cell alone, seeds 1 to 8, 15 mV on every device, and -40 to 125 C at each process); start-up at the corners and crossings (bench bias by hand) | sigma 2.98 / 2.74 / 3.09 %, worst seed 4.92 / 4.64 / 5.10 %, ib over temperature 0.76 / 1.00 / 0.69 % (typ / slow / fast; limits 4, 10, 4 %); no seed without an operating point; the model's crossover and phase margin with the charge pump's current moved by the worst seed's ibn deviation (3.8 / 3.4 / 4.1 %; a bound, since the charge pump's current moved only 59.1 to 60.3 uA over the crossings where ibn moved 8.6 to 11.9 uA): fc 10.7 to 11.5 / 10.2 to 10.8 / 10.8 to 11.6 MHz, phase margin 61.9 / 61.2 to 61.5 / 60.4 to 60.9 deg (model at the parameters of make params, by hand, 2026-12-22) |
| L9 the ring's summing and starving mirrors are single devices | the ring's V2I (twelve units), fixed current (twelve units on an ib diode of two) and DAC diode (eight units, four copying into vbp) made of separate degenerated units; the DAC multiplies the ring's own current, so the vbp diode and the rail source (single devices, whose ratio scales all of I_sum) no longer enter the hop's gain | gain_error over 8 seeds with the bias cell, DAC and ring all drawn (bench blocks, mismatch loop); the spread before trim printed beside it | gain_error 0.96 / 0.97 / 1.00 % after trim (limit 3 %); before trim 41.9 / 31.5 / 51.2 % worst (typ seeds -12.9 to +41.9 %, trims 12 to 43), within the trim's 0.52 to 1.44 of mid |
| L11 the DAC's and V2I's temperature slopes do not match the ring | ib flat over temperature (L8); the DAC's reference the ring's copy of I_r (ir = I_r / 12), so the step is a fraction of the ring's own current; beta measured first (doc/beta.md: 0.55 to 0.78 over bands, corners and temperature) and the DAC's ratio sized on it (doc/blocks.md) | warm_vctrl and warm_gain (bench warmtile); the hop's gain at mid trim over corners and temperature (ld_freq deck by hand) | warm_vctrl +53.8 / +47.6 / +77.2 mV (met); warm_gain 8.7 / 7.4 / 7.8 % (missed, limit 3 %; 117 to 133 % before); at a fixed vctrl the gain holds within 1.5 % from -40 to 125 C at each process (0.97 to 1.13 at mid trim over every corner and temperature, by hand), and what is left is the lock's move in vctrl with temperature (about 60 to 90 mV) against the gain's 7 % per 100 mV (pending) |

## Review of the loop at every corner: every channel pair (L13)

The hop judged at every adjacent pair of the channel plan rather than at 4.5/5.0 GHz alone.

| finding | what was done | test | figure (run) |
|---|---|---|---|
| L13 hops are judged on one channel pair | the model's parameters carry every band's ring (bench model measures each band at the window's ends and centre; the DAC's current at any control voltage from its reference's measured I_r(v), no band entering it); band search and calibration emulated on the model as the logic runs them, for each pair; the upper channel's DAC code made to go as 1 / P (3 in the pairs from 3.0 and 3.5 GHz, 2 from 4.0 GHz on), since with code 2 the 3.0/3.5 GHz pair ran out of trim at every corner; band search fails a band on its lower channel's count alone | row hop_settle_all (bench blocks, model, every pair both ways; a pair that band search or calibration fails counts as 1000 ns); logic case every_channel_up_and_down (cocotb, typ: a restart at each pair up through the plan and back, two hops each with background trim running, the gain error checked over the whole sequence) | hop_settle_all 94.1 ns at typ (signoff sim of bench blocks at typ, 2026-12-22 15:46, commit 56dd28e's code: the 3.5/4.0 GHz pair down; pairs 3.0 to 5.5 GHz in bands 1, 4, 7, 8, 10, 11 at trims 30, 21, 39, 30, 24, 19, worse direction 77.6, 94.1, 37.2, 34.9, 34.4, 75.4 ns); slow 97.5 ns and fast missed (the 3.0/3.5 GHz pair fails band search: band 0 counts 78.7 of 64 at the window centre; the other pairs 33.6 to 91.1 ns) on make params' parameters by hand (model, same code); not from a CI run (see the README). The spread of the pairs' times is the calibration's last step: pairs left 1.4 to 1.5 % off in gain (the ±2-code check's tie rule keeps the trim on the far side of zero) overshoot past 200 ppm about 60 ns after the hop and settle in 75 to 97 ns; those within 0.7 % settle in 33 to 37 ns (the model's hops of the 3.5/4.0, 4.5/5.0 and 5.5/6.0 GHz pairs at typ, plotted by hand). Logic case every_channel_up_and_down (logic bench by hand, 2026-12-22): READY at every pair up and back down, trims 18 to 39, worst gain error 1.27 % over 55 checks, every hop within 4 ppm 50 cycles after it |

## Review of the sign-off at every corner (L17, L18, L21 to L23)

Every project row gates at every corner it had at commit 0c03ea4 again. The model's rows have a short bench of
their own, bench model, which rows hop_settle_all, hop_settle_wire2 and lock_wire2 read; bench blocks keeps the hop
pair's model for row hop_settle. Figures are from the CI run of commit f21c086 (2026-12-23, 8 cores, schematic or
model as each row says) unless a row names another run.

| finding | what was done | test | figure (run) |
|---|---|---|---|
| L17 project rows narrowed to typ | every corner again for range_low_wire2, range_high_wire2, band_overlap_wire2, supply_jitter_wire2, divider_margin_wire2, hop_settle_wire2, lock_wire2, warm_vctrl, warm_gain and two_point_nominal; the doubled-wire transistor run stays at typ (`make wire2-transistor`); paid for by bench model, the fold of units in the runs without a draw, and the transistor top's new start | the CI run's table, with its CPU-minutes and the yardstick (doc/signoff.md) | met at every corner: range_low_wire2 1.83 / 1.72 / 2.04 GHz, supply_jitter_wire2 5.01 / 5.75 / 4.85 ps, hop_settle_wire2 34.7 / 37.3 / 35.3 ns, lock_wire2 0.067 / 11.2 / 0.0007 ppm, divider_margin_wire2 5 / 5 / 5 %, warm_vctrl 53.9 / 47.6 / 77.2 mV, two_point_nominal 0.616 / 0.109 / 0.322 %; warm_gain missed 8.89 / 7.70 / 7.80 % (listed); the whole CI 345.5 CPU-minutes and 51 min 40 s against a bar of 288 (bench bias at typ 2.4): sign-off-time listed |
| L18 no circuit fault moves a model row | fault cp_diode_unit_six_wide: the charge pump's diode unit drawn at 24 fins, six units wide, so UP and DN fall from 59.7 to 10.3 uA (cp deck, typ) and the crossover from 11.1 to 2.7 MHz; aimed at hop_settle_wire2 of bench model (4 to 5 wall minutes a corner); the comment of dac_unit_on_wrong_bit now names the row it is aimed at, two_point_nominal | the fault in the sign-off | caught at every corner: hop_settle_wire2 677 / 815 / 409 ns against 34.7 / 37.3 / 35.3 ns without it; 22.3 CPU-minutes |
| L21 the random-jitter estimate reads the stages at vdd/2 | each stage node of the ISF deck is read at the middle of its own swing (the midpoint of its least and greatest value over the unkicked start-up, 1 to 2 ns), in the ISF run and in the period runs that space the kicks; the estimate runs at the crossings too (`make crossings`, block rj) | tests/test_rj.py: stages swinging 0 to 0.3 V (sine and trapezoid) with known kicks of both signs, a swapped edge, inverted nodes, a stage with too little swing, a garbled, ragged or missing file (must fail) | random_jitter 2.27 / 2.36 / 2.11 ps (typ / slow / fast, `python3 -m tilehop.rj`, commit b3edc36, 2026-12-23, estimate), as before to 0.003 ps; at fast process, 125 C and 0.665 V 2.38 ps (crossing ff_hot_low, same commit; no figure before: no crossing at vdd/2, the stages swing 0.018 to 0.326 V) |
| L22 records | the pending list's warm_gain and hop_settle_all lines quote the runs that made their figures; the configuration's comments say what runs where and at what priority (the flow at the normal priority, four threads); R7 says what the warm-tile cases do | the CI run's table against the pending list | see the pending list and R7 |
| L23 the transistor run cannot start at the slow-cold crossing | the top starts from a ring run's state: benches/ring_state.sp runs the ring alone from its own supply ramp for 2.5 ns at the start voltage, and its node voltages with osc high hold the ring, with the prescaler's matching state, as .ic of the top; no kick and no retry; the start voltage's first step from the ring deck's slope (one open-loop run of the top less) (doc/transistor-start.md) | bench loop's transistor run at the three corners; at both crossings once (recorded) | count error 0 at typ, slow, fast, ss_cold and ff_hot_low; correction 113.2 / 112.9 / 114.4 %, 111.5 % at ss_cold, 120.7 % at ff_hot_low (transistors, commit 1674bc8, 2026-12-23; doc/transistor-start.md); the kicked start found no operating point at ss_cold |

## Review of every hop on every die (L15, L16, L19, L20)

Each row names the run of its figures. The changes to band search, the DAC diode and the band plan were reviewed
by one reviewer who had no part in them (doc/design_review_4.rst).

| finding | what was done | test | figure (run) |
|---|---|---|---|
| L20 the lowest channels cannot be acquired on a fast die | the band capacitor's unit 100 fF (85 before), so that band 0 reaches 3.0 GHz at fast process, 125 C and 0.665 V on the bias cell's ib; band search judges whether the control window reaches the chosen band's lower channel: its count at the window centre within 64 - REACH_UP .. 64 + REACH_DOWN (registers 13 and 6, defaults 8 and 28; REACH_DOWN binds only in band 0, where a refusal is the pair's failure; doc/logic.md, "Band search's reach"; the first default, 15, refused the pair on a fast, hot die: design review of band search's reach, F1); modelbench.band_pick mirrors it | row hop_settle_all at every corner; block hops of make crossings at every crossing; logic case reach_low_pair_fast (band 0 at 3.89 GHz, count 83); tests/test_model.py | hop_settle_all 97.2 / 92.7 / 83.3 ns at typ / slow / fast, no pair failed (signoff sim model on the cells of commit 0eb1309, 2026-12-24, model; 1000 ns at fast before); at the crossings 63.5 (ss_cold) to 99.0 ns (ff_hot_low, where the 3.0/3.5 GHz pair takes band 0 at count 79.8 and locks 40 mV above vlo), every pair passing (make crossings, 2026-12-24, model with the ring bench's 20 uA); range_low on the bias cell's ib at ff_hot_low 2.83 GHz (3.16 before) |
| L19 the DAC keeps band search's last code through the close | band search ends, when it holds the pair, on a lower-channel load: the chosen band at the lower channel (P, code 0) with hold high for 4 cycles, then hold low for 8 with pre still high, so the counter's loads put code 0 in the DAC's register before CLOSE | logic case dac_code_zero_at_close (the model's DAC register and its current's code at each close); it fails on the logic before the change ("the DAC's register holds code 3 as pre and hold fall", pair 3.0/3.5 GHz at typ) | DAC register 0 at the close after a search whose last counted trial had code 3 |
| L16 the relock path has no passing case; the logic fault has no live row | warm_tile_relock and cool_tile_relock kept as they are (listed misses); two cases past the trim's reach; row logic_unlisted (bench logic's failed cases outside the listed misses, at most 0) and fault locked_in_calibration aimed at it | cases trim_end_relock_up and _down; the fault on a copy of the tree | up: trim 7 -> 0, trim_end, locked fell, READY in band 7 (from band 8) 7 661 cycles later, gain -1.14 %, hops within 3 ppm after 50 cycles; down: trim 51 -> 63, READY in band 9, -1.47 %, 5 ppm; logic_unlisted 0 without the fault |
| L15 the trim does not reach across the channel plan on a mismatched die | the mismatch loop chooses each seed's band by the logic's rule; row gain_error_pairs (the 3.0/3.5, 4.5/5.0 and 5.5/6.0 GHz pairs over the 8 seeds, composed from each seed's 4.5/5.0 GHz runs, with the untrimmed spread, the spare codes and the cal_fail count beside it; `make gain-pairs` the full form); the ring's DAC diode and its copy into vbp degenerated (slvt source devices over 3.3 k), the DAC's gain and trim stages self-cascodes; the upper code per pair not built (pending pair-trim-reach) | row gain_error_pairs at every corner; make gain-pairs at typ and fast | gain_error_pairs 1.11 % at fast (signoff sim blocks at fast on the cells of commit 0eb1309, 2026-12-24; untrimmed -20.1 to +49.8 % at 4.5/5.0 GHz and up to +84.4 % at 5.5/6.0 GHz, 0 codes to spare at the bottom: seed 6 at 5.5/6.0 GHz at trim 0, flagged cal_fail, +0.77 % after trim); the DAC diode's ratio over the 8 seeds, sigma 15.3 / 11.6 / 19.5 % before and 6.5 / 5.4 / 7.7 % after (.op runs by hand); the seeds' spread did not fall with the logic's band rule alone (cells of adfca66): it belongs to the dice (pending pair-trim-reach). CI run of commit 927a965 (2026-12-24): gain_error_pairs 1.20 / 1.15 / 1.11 % at typ / slow / fast, gain_error 0.744 / 0.686 / 0.660 %; untrimmed at 4.5/5.0 GHz -15.9 to +34.1 / -11.9 to +17.9 / -20.1 to +49.8 % (-12.9 to +41.9 % at typ and 31.5 % worst at slow before the degenerated diode), at 5.5/6.0 GHz up to +65.0 / +45.0 / +84.4 %; trim codes to spare at the bottom and top 5, 18 / 10, 21 / 0, 14; one cal_fail at fast |
