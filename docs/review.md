# tilehop: review table

The ten findings of the first design review of the plan (R1 to R10), where each is tested in this project and
what that test gave. A finding whose part is not built yet says so. The cases of the second round (S1 to S5) are
in the design review's second-round page (docs/design_review_2.rst).

| finding | what it asks | where it is tested | result |
|---|---|---|---|
| R1 band search with the loop closed | pre resets the PFD, holds vctrl at vpre; the counter loads every P at any phase | row preset_hold (bench pre_hold: bias, PFD, CP, filter, pre high, fb 230 MHz against 250 MHz); bench counter_load (P changed at pseudo-random times) | preset_hold met at every corner: 0.0005 mV typ, 0.015 mV slow, 0.00007 mV fast (bench blocks, sign-off run of this commit, 2026-12-20, schematic); counter_load by hand at typ: the period after the next terminal count was the new P in all six cases, out-of-range values counting as 12 |
| R2 gain calibration through a synthesised sampler | early from a sense latch in the PFD, offset ≤ 5 ps | bench pfd (offset found by sweeping the edge delay, by hand, not in the sign-off) | the arbiter latch flips within 1 ps of equal edges at typ, slow and fast (bench pfd, earlier charge-pump load); the sign-off figure per corner is not built yet (pending: blocks-rows) |
| R3 the DAC code arrives late | the DAC registers its code on ld; ld to 50 % of the step ≤ 50 ps | row dac_ld_step (bench dac_step) | dac_ld_step met at every corner: 24.2 ps typ, 32.7 ps slow, 20.0 ps fast (bench blocks, sign-off run of this commit, 2026-12-20, schematic) |
| R4 the loop bench does not fit | two-run form; run time recorded per corner | bench loop (settling run, hop run, transistor run); run times in docs/loop.md | two-run form in the loop bench; at typ the settling and hop runs took 1,475 s and the transistor run 1,394 s (sign-off run of this commit); transistor_count_typ and transistor_correction_typ met; at slow both missed and at fast the transistor run cannot start (pending) |
| R5 no supply compensation | compensation inside the ring; Kvdd budget | ring bench by hand (Kvdd near -0.75 GHz/V at 6 GHz, typ, ib held fixed); the supply_jitter row with bias and DAC on the rippled supply | supply_jitter met at typ (4.7 ps) and missed at slow (26.8 ps) and fast (20.2 ps) (bench blocks, sign-off run of this commit, 2026-12-20, schematic); pending, attempt 1 |
| R6 the ring can outrun the divider | the dividers divide the ring's highest reachable frequency plus 5 % | row divider_margin (benches ring, dac, presc, counter) | divider_margin met at every corner: both dividers still divide 25 % above the ring's highest reachable frequency (10.8 GHz typ, 7.3 GHz slow, 14.8 GHz fast) (bench blocks, sign-off run of this commit, 2026-12-20, schematic) |
| R7 DAC gain drifts with temperature | background trim in the logic; cocotb case | not built yet: the logic and the model are pending | not built |
| R8 lock detection blind to slow slips | signed slip count; cocotb cases | not built yet: the logic is pending | not built |
| R9 binary trim misses 3 % | identical unit cells, thermometer top bits; gain_error row over 8 seeds | the DAC's structure; the gain_error row is pending (mismatch loop not built) | not tested yet |
| R10 random-jitter budget 2x low | about 6 mW in the ring and starving path; random_jitter row with per-source breakdown | the ring draws about 5.7 mW at 6 GHz (ring bench, typ); the random_jitter row is pending (model not built) | not tested yet |
